.. Written by design/bandgap/solver_count.py (make solver-count) from the run named in the first caption; do not edit.

.. list-table:: Solver failures by bench on the schematic, make solver-count at 541f3a9, 1590 runs, 2 at once, in 15 min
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
     - 0
     - 0
     - 0
     - vref, vbg, va, x, y, gate, a2out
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
     - 0
     - 0
     - none
     - 0
   * - psrr
     - 15
     - 0
     - 0
     - 0
     - none
     - 0
   * - noise
     - 15
     - 0
     - 0
     - 0
     - none
     - 0
   * - tran
     - 15
     - 0
     - 0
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
     - 0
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
     - none
     - none
     - none
     - none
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
     - none
     - none
     - none
     - none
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
