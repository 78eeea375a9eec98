.. Written by zebkit/linear_sim.py (make figures) from the run named in each caption; do not edit.

.. list-table:: Every row on the schematic of 63f534b, in signoff run and in the second simulation (86 runs in 6 s on 8 cores)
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

.. list-table:: One res_xhigh_po unit of l = 50 um in the kit's model and in the linear copy, from the same run of 63f534b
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

.. list-table:: op in the second simulation, from the same run of 63f534b
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``vref``
     - 1.228
     - 1.222
     - 1.222
     - 1.222
     - 1.227
   * - ``idd_ua``
     - 16.4
     - 11.56
     - 18.14
     - 15.21
     - 24.03
   * - ``i_core_ua``
     - 9.183
     - 6.425
     - 10.27
     - 8.44
     - 13.57
   * - ``i_tailref_ua``
     - 1.154
     - 0.8076
     - 1.291
     - 1.06
     - 1.705
   * - ``i_a1_ua``
     - 4.429
     - 3.065
     - 4.907
     - 4.063
     - 6.524
   * - ``i_a2ref_ua``
     - 0.3525
     - 0.2644
     - 0.3712
     - 0.3476
     - 0.4942
   * - ``i_a2_ua``
     - 0.7015
     - 0.5206
     - 0.7424
     - 0.6864
     - 0.9906
   * - ``i_sense_ua``
     - 0.3525
     - 0.2644
     - 0.3712
     - 0.3476
     - 0.4942
   * - ``i_startup_ua``
     - 0.2261
     - 0.2152
     - 0.1908
     - 0.2638
     - 0.2513
   * - ``i_turnon_ua``
     - 4.001e-11
     - 1.678e-10
     - 8.131e-09
     - 1.668e-11
     - 1.481e-08
   * - ``i_branches_ua``
     - 16.4
     - 11.56
     - 18.14
     - 15.21
     - 24.03
   * - ``gate_v``
     - 0.7128
     - 0.6114
     - 0.8556
     - 0.6184
     - 0.8541
   * - ``tail_v``
     - 0.2859
     - 0.3269
     - 0.1856
     - 0.3485
     - 0.2037
   * - ``vbg``
     - 1.228
     - 1.222
     - 1.222
     - 1.222
     - 1.227
   * - ``va``
     - 1.172
     - 1.18
     - 1.149
     - 1.179
     - 1.153
   * - ``x``
     - 0.7597
     - 0.8624
     - 0.5997
     - 0.861
     - 0.599
   * - ``y``
     - 0.7605
     - 0.8631
     - 0.6006
     - 0.8617
     - 0.5999
   * - ``a2out_v``
     - 1.78
     - 1.781
     - 1.779
     - 1.78
     - 1.777

.. list-table:: tc in the second simulation, from the same run of 63f534b
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``vref_min``
     - 1.222
     - 1.222
     - 1.222
     - 1.222
     - 1.222
   * - ``vref_max``
     - 1.228
     - 1.228
     - 1.228
     - 1.229
     - 1.229
   * - ``tc_ppm``
     - 28.64
     - 25.3
     - 25.3
     - 34.1
     - 34.1
   * - ``idd_max_ua``
     - 20.58
     - 18.14
     - 18.14
     - 24.03
     - 24.03

.. list-table:: gate in the second simulation, from the same run of 63f534b
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``gate_stable_v``
     - 0.7133
     - 0.6118
     - 0.856
     - 0.6187
     - 0.8545
   * - ``stable_points``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``unstable_points``
     - 0
     - 0
     - 0
     - 0
     - 0

.. list-table:: loop in the second simulation, from the same run of 63f534b
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``pm_deg``
     - 62.39
     - 63.31
     - 59.57
     - 63.92
     - 61.43
   * - ``ugf_khz``
     - 241.5
     - 195
     - 239
     - 234
     - 283.5
   * - ``gain_lf_db``
     - 44.6
     - 43.13
     - 45.8
     - 42.97
     - 45.74
