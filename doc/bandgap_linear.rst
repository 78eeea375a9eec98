.. Written by zebkit/linear_sim.py (make figures) from the run named in each caption; do not edit.

.. list-table:: Every row on the schematic of d78b66e, in signoff run and in the second simulation (86 runs in 6 s on 8 cores)
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - signoff run
     - Second simulation
     - Unit
     - Status
   * - vref_min
     - at least 1.15
     - tt
     - 1.222
     - 1.222
     - V
     - met
   * - vref_min
     - at least 1.15
     - ss_cold
     - 1.22239
     - 1.22239
     - V
     - met
   * - vref_min
     - at least 1.15
     - ss_hot
     - 1.22239
     - 1.22239
     - V
     - met
   * - vref_min
     - at least 1.15
     - ff_cold
     - 1.22204
     - 1.22204
     - V
     - met
   * - vref_min
     - at least 1.15
     - ff_hot
     - 1.22204
     - 1.22204
     - V
     - met
   * - vref_max
     - at most 1.3
     - tt
     - 1.2278
     - 1.2278
     - V
     - met
   * - vref_max
     - at most 1.3
     - ss_cold
     - 1.22751
     - 1.22751
     - V
     - met
   * - vref_max
     - at most 1.3
     - ss_hot
     - 1.22751
     - 1.22751
     - V
     - met
   * - vref_max
     - at most 1.3
     - ff_cold
     - 1.22894
     - 1.22894
     - V
     - met
   * - vref_max
     - at most 1.3
     - ff_hot
     - 1.22894
     - 1.22894
     - V
     - met
   * - tc
     - at most 50
     - tt
     - 28.6422
     - 28.642
     - ppm/C
     - met
   * - tc
     - at most 50
     - ss_cold
     - 25.302
     - 25.3018
     - ppm/C
     - met
   * - tc
     - at most 50
     - ss_hot
     - 25.302
     - 25.3018
     - ppm/C
     - met
   * - tc
     - at most 50
     - ff_cold
     - 34.1043
     - 34.1041
     - ppm/C
     - met
   * - tc
     - at most 50
     - ff_hot
     - 34.1043
     - 34.1041
     - ppm/C
     - met
   * - supply_current
     - at most 30
     - tt
     - 20.5758
     - 20.5758
     - uA
     - met
   * - supply_current
     - at most 30
     - ss_cold
     - 18.1423
     - 18.1423
     - uA
     - met
   * - supply_current
     - at most 30
     - ss_hot
     - 18.1423
     - 18.1423
     - uA
     - met
   * - supply_current
     - at most 30
     - ff_cold
     - 24.0273
     - 24.0273
     - uA
     - met
   * - supply_current
     - at most 30
     - ff_hot
     - 24.0273
     - 24.0273
     - uA
     - met
   * - vref_sigma
     - at most 0.008
     - tt, sigma of 30 samples
     - 0.00399498
     - 0.0030085
     - V
     - met
   * - phase_margin
     - at least 45
     - tt
     - 62.3811
     - 62.3886
     - deg
     - met
   * - phase_margin
     - at least 45
     - ss_cold
     - 63.5575
     - 63.3129
     - deg
     - met
   * - phase_margin
     - at least 45
     - ss_hot
     - 58.9277
     - 59.5716
     - deg
     - met
   * - phase_margin
     - at least 45
     - ff_cold
     - 64.131
     - 63.9225
     - deg
     - met
   * - phase_margin
     - at least 45
     - ff_hot
     - 60.9189
     - 61.4258
     - deg
     - met

.. list-table:: One res_xhigh_po unit of l = 50 um in the kit's model and in the linear copy, from the same run of d78b66e
   :header-rows: 1

   * - Check
     - Wrapper
     - Corner
     - Temp (C)
     - Kit's model
     - Linear copy
     - Expected
     - Status
   * - noise at 1 kHz, 4kTR
     - _0p35
     - tt, res nom
     - 27
     - 1.9256 nV/rtHz
     - 77.972 nV/rtHz
     - 77.972 nV/rtHz within 5%
     - met
   * - noise at 1 kHz, 4kTR
     - _0p69
     - tt, res nom
     - 27
     - 1.7463 nV/rtHz
     - 51.006 nV/rtHz
     - 51.006 nV/rtHz within 5%
     - met
   * - noise at 1 kHz, 4kTR
     - _1p41
     - tt, res nom
     - 27
     - 1.5017 nV/rtHz
     - 34.914 nV/rtHz
     - 34.914 nV/rtHz within 5%
     - met
   * - noise at 1 kHz, 4kTR
     - _2p85
     - tt, res nom
     - 27
     - 1.2177 nV/rtHz
     - 24.313 nV/rtHz
     - 24.313 nV/rtHz within 5%
     - met
   * - noise at 1 kHz, 4kTR
     - _5p73
     - tt, res nom
     - 27
     - 0.93805 nV/rtHz
     - 17.066 nV/rtHz
     - 17.066 nV/rtHz within 5%
     - met
   * - resistance, kit's at 25 C
     - _0p35
     - tt, res nom
     - 25
     - 368.58 kohm
     - 368.58 kohm
     - 368.58 kohm within 1%
     - met
   * - resistance, kit's at 25 C
     - _0p69
     - tt, res nom
     - 25
     - 157.73 kohm
     - 157.73 kohm
     - 157.73 kohm within 1%
     - met
   * - resistance, kit's at 25 C
     - _1p41
     - tt, res nom
     - 25
     - 73.904 kohm
     - 73.904 kohm
     - 73.904 kohm within 1%
     - met
   * - resistance, kit's at 25 C
     - _2p85
     - tt, res nom
     - 25
     - 35.838 kohm
     - 35.838 kohm
     - 35.838 kohm within 1%
     - met
   * - resistance, kit's at 25 C
     - _5p73
     - tt, res nom
     - 25
     - 17.657 kohm
     - 17.657 kohm
     - 17.657 kohm within 1%
     - met
   * - R(-40 C) / R(25 C)
     - _1p41
     - tt, res nom
     - -40
     - 0.99995
     - 1.1716
     - 1.172 within 1%
     - met
   * - R(125 C) / R(25 C)
     - _1p41
     - tt, res nom
     - 125
     - 0.99968
     - 0.78009
     - 0.78 within 1%
     - met
   * - resistance, kit's at 25 C
     - _1p41
     - ss, res high
     - 25
     - 84.986 kohm
     - 84.986 kohm
     - 84.986 kohm within 1%
     - met
   * - R(-40 C) / R(25 C)
     - _1p41
     - ss, res high
     - -40
     - 0.99995
     - 1.1813
     - 1.1817 within 1%
     - met
   * - R(125 C) / R(25 C)
     - _1p41
     - ss, res high
     - 125
     - 0.99969
     - 0.76511
     - 0.765 within 1%
     - met
   * - resistance, kit's at 25 C
     - _1p41
     - ff, res low
     - 25
     - 62.822 kohm
     - 62.822 kohm
     - 62.822 kohm within 1%
     - met
   * - R(-40 C) / R(25 C)
     - _1p41
     - ff, res low
     - -40
     - 0.99995
     - 1.1618
     - 1.1622 within 1%
     - met
   * - R(125 C) / R(25 C)
     - _1p41
     - ff, res low
     - 125
     - 0.99967
     - 0.79506
     - 0.795 within 1%
     - met
