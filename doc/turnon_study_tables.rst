.. Written by design/bandgap/turnon_study.py from the run named in each caption; do not edit.

.. list-table:: Rise of VREF while A2 lets go of M11, against the gap VBG - VA, signoff's simulation, make turnon at d768769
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
     - 1.076
     - 62.99
     - 17.08
     - 13.72
     - 10.84
     - 11
     - 0.163
     - 1.78
     - 54.7
     - 52.93
     - met
   * - ss_cold
     - 0.1894
     - 70.64
     - 2.681
     - 12.22
     - 17.55
     - 18.04
     - 0.494
     - 1.31
     - 42.03
     - 40.72
     - met
   * - ss_hot
     - 0.5618
     - 70.64
     - 7.953
     - 6.226
     - 14.67
     - 14.94
     - 0.261
     - 1.62
     - 72.88
     - 71.26
     - met
   * - ff_cold
     - 0.7849
     - 55.75
     - 14.08
     - 16.43
     - 8.964
     - 9.116
     - 0.151
     - 1.41
     - 42.12
     - 40.72
     - met
   * - ff_hot
     - 1.785
     - 55.75
     - 32.02
     - 10.4
     - 8.198
     - 8.33
     - 0.133
     - 2.75
     - 73.48
     - 70.73
     - met

.. list-table:: Slew of VREF at the crossing, hand formula against the simulation, ff_cold, signoff's simulation, make turnon at d768769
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
     - 0.7849
     - 0.104
     - 55.75
     - 14.08
     - 15.94
     - 15.73
     - 1.013
     - met within 10%

.. list-table:: Off-state current of M10 and M11 into VREF at the working point, signoff's simulation, make turnon at d768769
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
     - 0.6037
     - 0.0146
     - 170
     - met
     - 0.244
     - 404.5
     - 0.2442
     - 1.001
     - met within 10%
   * - ff_hot, 1.98 V
     - 0.7838
     - 0.0146
     - 170
     - met
     - 0.3168
     - 404.5
     - 0.317
     - 1.001
     - met within 10%

.. list-table:: A2's decision with VREF forced across VA at ss_cold, signoff's simulation, make turnon at d768769
   :header-rows: 1

   * - Figure
     - ss_cold
   * - VA at the working point (V)
     - 1.176
   * - Gap VBG - VA (mV)
     - 42.03
   * - Trip point, VREF where A2's output passes VDD / 2 (V)
     - 1.17823
   * - Input offset, trip point - VA (mV)
     - 2.22
   * - A2's output at VA - 50 mV (V)
     - 0.4311
   * - A2's output at VA - 10 mV (V)
     - 0.4901
   * - A2's output at VA + 10 mV (V)
     - 1.711
   * - A2's output at VA + 50 mV (V)
     - 1.787
   * - VREF - VA where A2's output comes within 0.1 V of VDD (mV)
     - 9.51
   * - Verdict
     - met

.. list-table:: Power-up with 1 mV in series with A1's Y input, signoff's simulation, make turnon at d768769
   :header-rows: 1

   * - Corner
     - Offset at Y (mV)
     - t_settle (us)
     - End state
     - Verdict, at most 100 us
   * - ss_cold
     - +1
     - 62.48
     - VBG 1.2112 V, VREF 1.2112 V, VA 1.1700 V, A2 1.781 V
     - met
   * - ss_cold
     - -1
     - 63.58
     - VBG 1.2248 V, VREF 1.2248 V, VA 1.1820 V, A2 1.782 V
     - met
   * - ff_cold
     - +1
     - 36.44
     - VBG 1.2105 V, VREF 1.2105 V, VA 1.1691 V, A2 1.780 V
     - met
   * - ff_cold
     - -1
     - 37.37
     - VBG 1.2241 V, VREF 1.2241 V, VA 1.1813 V, A2 1.780 V
     - met

.. list-table:: Mismatch power-up, seeds 1 to 30, signoff's simulation, make turnon at d768769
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
     - 57.44 (14)
     - 69.15 (11)
     - seed 11, 69.15
     - VBG 1.2175 V, VREF 1.2175 V, VA 1.1754 V, A2 1.785 V
     - none
     - met
   * - ff_cold
     - 30 of 30
     - 32.83 (16)
     - 39.94 (11)
     - seed 11, 39.94
     - VBG 1.2171 V, VREF 1.2171 V, VA 1.1749 V, A2 1.783 V
     - none
     - met

