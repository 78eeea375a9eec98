.. Written by design/bandgap/solver_count.py (make solver-count) from the run named in the first caption; do not edit.

.. list-table:: Solver failures by bench on the schematic, make solver-count at 5c3b2d9-dirty, 1590 runs, 2 at once, in 18 min
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice error
     - Figures withheld
     - Node outside the rails
     - Nodes read
     - Unread
   * - op
     - 1500
     - 1
     - 0
     - 0
     - vref, vbg, va, x, y
     - 0
   * - tc
     - 15
     - 0
     - 0
     - 0
     - none
     - 0
   * - gate
     - 15
     - 0
     - 0
     - 0
     - none
     - 0
   * - loop
     - 15
     - 0
     - 2
     - 0
     - none
     - 0
   * - psrr
     - 15
     - 0
     - 2
     - 0
     - none
     - 0
   * - noise
     - 15
     - 0
     - 2
     - 0
     - none
     - 0
   * - tran
     - 15
     - 0
     - 2
     - 0
     - none
     - 0

.. list-table:: op with 100 mismatch samples at each corner and supply, from the same run
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Runs
     - ngspice error
     - Figures withheld
     - Node outside the rails
     - Unread
   * - tt
     - 1.62
     - 100
     - 0
     - 0
     - 0
     - 0
   * - tt
     - 1.8
     - 100
     - 0
     - 0
     - 0
     - 0
   * - tt
     - 1.98
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ss_cold
     - 1.62
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ss_cold
     - 1.8
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ss_cold
     - 1.98
     - 100
     - 1
     - 0
     - 0
     - 0
   * - ss_hot
     - 1.62
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ss_hot
     - 1.8
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ss_hot
     - 1.98
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ff_cold
     - 1.62
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ff_cold
     - 1.8
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ff_cold
     - 1.98
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ff_hot
     - 1.62
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ff_hot
     - 1.8
     - 100
     - 0
     - 0
     - 0
     - 0
   * - ff_hot
     - 1.98
     - 100
     - 0
     - 0
     - 0
     - 0

.. list-table:: The other benches, one run at each corner and supply without mismatch, from the same run
   :header-rows: 1

   * - Corner
     - Supply (V)
     - tc
     - gate
     - loop
     - psrr
     - noise
     - tran
   * - tt
     - 1.62
     - none
     - none
     - none
     - none
     - none
     - none
   * - tt
     - 1.8
     - none
     - none
     - none
     - none
     - none
     - none
   * - tt
     - 1.98
     - none
     - none
     - none
     - none
     - none
     - none
   * - ss_cold
     - 1.62
     - none
     - none
     - withheld
     - withheld
     - withheld
     - withheld
   * - ss_cold
     - 1.8
     - none
     - none
     - none
     - none
     - none
     - none
   * - ss_cold
     - 1.98
     - none
     - none
     - none
     - none
     - none
     - none
   * - ss_hot
     - 1.62
     - none
     - none
     - none
     - none
     - none
     - none
   * - ss_hot
     - 1.8
     - none
     - none
     - none
     - none
     - none
     - none
   * - ss_hot
     - 1.98
     - none
     - none
     - none
     - none
     - none
     - none
   * - ff_cold
     - 1.62
     - none
     - none
     - withheld
     - withheld
     - withheld
     - withheld
   * - ff_cold
     - 1.8
     - none
     - none
     - none
     - none
     - none
     - none
   * - ff_cold
     - 1.98
     - none
     - none
     - none
     - none
     - none
     - none
   * - ff_hot
     - 1.62
     - none
     - none
     - none
     - none
     - none
     - none
   * - ff_hot
     - 1.8
     - none
     - none
     - none
     - none
     - none
     - none
   * - ff_hot
     - 1.98
     - none
     - none
     - none
     - none
     - none
     - none

.. list-table:: Failed runs, from the same run
   :header-rows: 1

   * - Bench
     - Corner
     - Supply (V)
     - Sample
     - Failure
   * - op
     - ss_cold
     - 1.98
     - 92
     - ngspice error: Error: 1.14778e+222, 2 out of range for ^
   * - loop
     - ss_cold
     - 1.62
     - none
     - withheld: loop: the loop gain at 1 Hz is not positive, real and above 20 dB, so no figure is printed; no pm_deg
   * - loop
     - ff_cold
     - 1.62
     - none
     - withheld: loop: the loop gain at 1 Hz is not positive, real and above 20 dB, so no figure is printed; no pm_deg
   * - psrr
     - ss_cold
     - 1.62
     - none
     - withheld: psrr: the operating point is not a running core, so no figure is printed; no psrr_db
   * - psrr
     - ff_cold
     - 1.62
     - none
     - withheld: psrr: the operating point is not a running core, so no figure is printed; no psrr_db
   * - noise
     - ss_cold
     - 1.62
     - none
     - withheld: noise: the operating point is not a running core, so no figure is printed; no vn_hf_uv; no vn_uv
   * - noise
     - ff_cold
     - 1.62
     - none
     - withheld: noise: the operating point is not a running core, so no figure is printed; no vn_hf_uv; no vn_uv
   * - tran
     - ss_cold
     - 1.62
     - none
     - withheld: tran: the run does not end in a running, steady core, so no settling figure is printed; no t_settle_us
   * - tran
     - ff_cold
     - 1.62
     - none
     - withheld: tran: the run does not end in a running, steady core, so no settling figure is printed; no t_settle_us
