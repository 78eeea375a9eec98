.. Written by design/bandgap/turnon_study.py from the run named in each caption; do not edit.

.. list-table:: Rise of VREF while A2 lets go of M11, against the gap VBG - VA, make turnon at 6d9dd38
   :header-rows: 1

   * - Corner
     - I_on (uA)
     - C0 + load (pF)
     - I_on / C (mV/us)
     - M11 at VA/2 (uA)
     - VREF crosses VA (us)
     - M11 under 10 % (us)
     - td (us)
     - Rise in td (mV)
     - Gap VBG - VA (mV)
     - Gap - rise (mV), at least 10
     - Verdict
   * - tt
     - 5.813
     - 62.99
     - 92.29
     - 6.748
     - 8.826
     - 8.982
     - 0.155
     - 13
     - 54.68
     - 41.71
     - met
   * - ss_cold
     - 4.051
     - 70.64
     - 57.34
     - 4.23
     - 12.44
     - 12.65
     - 0.211
     - 11.3
     - 42.01
     - 30.71
     - met
   * - ss_hot
     - 6.46
     - 70.64
     - 91.45
     - 6.684
     - 9.751
     - 9.906
     - 0.155
     - 13.2
     - 72.86
     - 59.66
     - met
   * - ff_cold
     - 5.364
     - 55.75
     - 96.21
     - 9.642
     - 7.697
     - 7.835
     - 0.138
     - 12.5
     - 42.1
     - 29.56
     - met
   * - ff_hot
     - 8.27
     - 55.75
     - 148.3
     - 10.67
     - 6.457
     - 6.559
     - 0.102
     - 12.5
     - 73.45
     - 61
     - met

.. list-table:: Slew of VREF at the crossing, hand formula against the simulation, ff_cold, make turnon at 6d9dd38
   :header-rows: 1

   * - Corner
     - I_on (uA)
     - Rc's current, lag / Rc (uA)
     - C0 + load (pF)
     - I_on / C (mV/us)
     - (I_on + Rc's) / C (mV/us)
     - dV/dt of VREF, simulated (mV/us)
     - Formula over simulated
     - Verdict
   * - ff_cold
     - 5.364
     - 0.132
     - 55.75
     - 96.21
     - 98.57
     - 98.52
     - 1.000
     - met within 10%

.. list-table:: Off-state current of M10 and M11 into VREF at the working point, make turnon at 6d9dd38
   :header-rows: 1

   * - Point
     - Into VREF (pA)
     - M11's channel (pA)
     - Limit (pA)
     - Verdict
     - VREF - VBG, simulated (uV)
     - Rc, make pole (kohm)
     - Leakage x Rc (uV)
     - Formula over simulated
     - Hand check
   * - ff_hot, 1.8 V
     - 0.5992
     - 0.00969
     - 170
     - met
     - 0.2141
     - 357.2
     - 0.2141
     - 1.000
     - met within 10%
   * - ff_hot, 1.98 V
     - 0.7789
     - 0.0095
     - 170
     - met
     - 0.2783
     - 357.2
     - 0.2783
     - 1.000
     - met within 10%

.. list-table:: A2's decision with VREF forced across VA at ss_cold, make turnon at 6d9dd38
   :header-rows: 1

   * - Figure
     - ss_cold
   * - VA at the working point (V)
     - 1.17583
   * - Gap VBG - VA (mV)
     - 42.01
   * - Trip point, VREF where A2's output passes VDD / 2 (V)
     - 1.17583
   * - Input offset, trip point - VA (mV)
     - 0.008
   * - A2's output at VA - 50 mV (V)
     - 2.985e-07
   * - A2's output at VA - 10 mV (V)
     - 3.036e-07
   * - A2's output at VA + 10 mV (V)
     - 1.798
   * - A2's output at VA + 50 mV (V)
     - 1.798
   * - VREF - VA where A2's output comes within 0.1 V of VDD (mV)
     - 0.473
   * - Verdict
     - met

.. list-table:: Power-up with 1 mV in series with A1's Y input, make turnon at 6d9dd38
   :header-rows: 1

   * - Corner
     - Offset at Y (mV)
     - t_settle (us)
     - End state
     - Verdict, at most 100 us
   * - ss_cold
     - +1
     - 34.23
     - VBG 1.2110 V, VREF 1.2110 V, VA 1.1698 V, A2 1.798 V
     - met
   * - ss_cold
     - -1
     - 35.51
     - VBG 1.2246 V, VREF 1.2246 V, VA 1.1819 V, A2 1.798 V
     - met
   * - ff_cold
     - +1
     - 17.34
     - VBG 1.2103 V, VREF 1.2103 V, VA 1.1689 V, A2 1.798 V
     - met
   * - ff_cold
     - -1
     - 18.52
     - VBG 1.2239 V, VREF 1.2239 V, VA 1.1811 V, A2 1.798 V
     - met

.. list-table:: Mismatch power-up, seeds 1 to 30, make turnon at 6d9dd38
   :header-rows: 1

   * - Corner
     - Samples settled
     - Fastest (us, seed)
     - Slowest (us, seed)
     - Worst sample
     - Worst sample's end state
     - Failed seeds
     - Verdict, at most 100 us
   * - ss_cold
     - 30 of 30
     - 25.85 (28)
     - 43.95 (5)
     - seed 5, 43.95
     - VBG 1.2160 V, VREF 1.2160 V, VA 1.1742 V, A2 1.798 V
     - none
     - met
   * - ff_cold
     - 30 of 30
     - 11.31 (28)
     - 24.45 (5)
     - seed 5, 24.45
     - VBG 1.2161 V, VREF 1.2161 V, VA 1.1741 V, A2 1.798 V
     - none
     - met
