.. Written by zebkit/linear_sim.py (make figures) from the run named in each caption; do not edit.

.. list-table:: Every row on the schematic of 6be9ab2, in signoff run and in the second simulation (101 runs in 48 s on 8 cores)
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
     - 1.21751
     - 1.21751
     - V
     - met
   * - vref_min
     - at least 1.15
     - ss_cold
     - 1.21643
     - 1.21643
     - V
     - met
   * - vref_min
     - at least 1.15
     - ss_hot
     - 1.21643
     - 1.21643
     - V
     - met
   * - vref_min
     - at least 1.15
     - ff_cold
     - 1.21732
     - 1.21732
     - V
     - met
   * - vref_min
     - at least 1.15
     - ff_hot
     - 1.21732
     - 1.21732
     - V
     - met
   * - vref_max
     - at most 1.3
     - tt
     - 1.22268
     - 1.22268
     - V
     - met
   * - vref_max
     - at most 1.3
     - ss_cold
     - 1.22254
     - 1.22254
     - V
     - met
   * - vref_max
     - at most 1.3
     - ss_hot
     - 1.22254
     - 1.22254
     - V
     - met
   * - vref_max
     - at most 1.3
     - ff_cold
     - 1.22353
     - 1.22353
     - V
     - met
   * - vref_max
     - at most 1.3
     - ff_hot
     - 1.22353
     - 1.22353
     - V
     - met
   * - tc
     - at most 50
     - tt
     - 25.7047
     - 25.7044
     - ppm/C
     - met
   * - tc
     - at most 50
     - ss_cold
     - 30.3439
     - 30.3443
     - ppm/C
     - met
   * - tc
     - at most 50
     - ss_hot
     - 30.3439
     - 30.3443
     - ppm/C
     - met
   * - tc
     - at most 50
     - ff_cold
     - 30.798
     - 30.7978
     - ppm/C
     - met
   * - tc
     - at most 50
     - ff_hot
     - 30.798
     - 30.7978
     - ppm/C
     - met
   * - psrr
     - at least 50
     - tt
     - 72.5551
     - 72.5192
     - dB
     - met
   * - psrr
     - at least 50
     - ss_cold
     - 62.4355
     - 63.8214
     - dB
     - met
   * - psrr
     - at least 50
     - ss_hot
     - 88.3242
     - 85.6528
     - dB
     - met
   * - psrr
     - at least 50
     - ff_cold
     - 56.4028
     - 57.3921
     - dB
     - met
   * - psrr
     - at least 50
     - ff_hot
     - 84.2626
     - 82.6047
     - dB
     - met
   * - noise
     - at most 40
     - tt
     - 26.1035
     - 27.361
     - uV
     - met
   * - noise
     - at most 40
     - ss_cold
     - 21.5163
     - 21.0966
     - uV
     - met
   * - noise
     - at most 40
     - ss_hot
     - 29.1052
     - 34.0421
     - uV
     - met
   * - noise
     - at most 40
     - ff_cold
     - 24.4973
     - 24.1437
     - uV
     - met
   * - noise
     - at most 40
     - ff_hot
     - 33.5004
     - 38.5014
     - uV
     - met
   * - noise_hf
     - at most 30
     - tt
     - 4.20513
     - 4.44515
     - uV
     - met
   * - noise_hf
     - at most 30
     - ss_cold
     - 2.95138
     - 2.68997
     - uV
     - met
   * - noise_hf
     - at most 30
     - ss_hot
     - 4.29509
     - 5.71367
     - uV
     - met
   * - noise_hf
     - at most 30
     - ff_cold
     - 4.40543
     - 4.06732
     - uV
     - met
   * - noise_hf
     - at most 30
     - ff_hot
     - 6.32286
     - 8.14522
     - uV
     - met
   * - settling
     - at most 100
     - tt
     - 56.7301
     - 56.5263
     - us
     - met
   * - settling
     - at most 100
     - ss_cold
     - 63.0327
     - 68.7956
     - us
     - met
   * - settling
     - at most 100
     - ss_hot
     - 79.8025
     - 65.3058
     - us
     - met
   * - settling
     - at most 100
     - ff_cold
     - 36.9002
     - 41.849
     - us
     - met
   * - settling
     - at most 100
     - ff_hot
     - 49.1768
     - 40.2684
     - us
     - met
   * - supply_current
     - at most 30
     - tt
     - 24.0695
     - 24.0695
     - uA
     - met
   * - supply_current
     - at most 30
     - ss_cold
     - 21.1929
     - 21.1929
     - uA
     - met
   * - supply_current
     - at most 30
     - ss_hot
     - 21.1929
     - 21.1929
     - uA
     - met
   * - supply_current
     - at most 30
     - ff_cold
     - 28.1293
     - 28.1293
     - uA
     - met
   * - supply_current
     - at most 30
     - ff_hot
     - 28.1293
     - 28.1293
     - uA
     - met
   * - vref_sigma
     - at most 0.008
     - tt, sigma of 30 samples
     - 0.00304392
     - 0.00326241
     - V
     - met
   * - phase_margin
     - at least 45
     - tt
     - 62.2585
     - 62.2649
     - deg
     - met
   * - phase_margin
     - at least 45
     - ss_cold
     - 62.2407
     - 62.0118
     - deg
     - met
   * - phase_margin
     - at least 45
     - ss_hot
     - 59.459
     - 60.015
     - deg
     - met
   * - phase_margin
     - at least 45
     - ff_cold
     - 64.1229
     - 63.9418
     - deg
     - met
   * - phase_margin
     - at least 45
     - ff_hot
     - 62.4791
     - 62.8448
     - deg
     - met

.. list-table:: One res_xhigh_po unit of l = 50 um in the kit's model and in the linear copy, from the same run of 6be9ab2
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

.. list-table:: op in the second simulation, from the same run of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``vref``
     - 1.223
     - 1.218
     - 1.216
     - 1.217
     - 1.221
   * - ``idd_ua``
     - 19.2
     - 13.52
     - 21.19
     - 17.8
     - 28.13
   * - ``i_core_ua``
     - 9.093
     - 6.354
     - 10.18
     - 8.339
     - 13.45
   * - ``i_tailref_ua``
     - 0.5969
     - 0.4214
     - 0.6609
     - 0.5538
     - 0.8751
   * - ``i_a1_ua``
     - 7.996
     - 5.572
     - 8.787
     - 7.399
     - 11.73
   * - ``i_a2ref_ua``
     - 0.3226
     - 0.2399
     - 0.3433
     - 0.3133
     - 0.4579
   * - ``i_a2_ua``
     - 0.6419
     - 0.4722
     - 0.6868
     - 0.6196
     - 0.9181
   * - ``i_sense_ua``
     - 0.3226
     - 0.2399
     - 0.3433
     - 0.3133
     - 0.4579
   * - ``i_startup_ua``
     - 0.2261
     - 0.2152
     - 0.1908
     - 0.2638
     - 0.2513
   * - ``i_turnon_ua``
     - 7.44e-12
     - 4.852e-11
     - 8.115e-09
     - 1.117e-10
     - 1.455e-08
   * - ``i_branches_ua``
     - 19.2
     - 13.52
     - 21.19
     - 17.8
     - 28.13
   * - ``gate_v``
     - 0.6028
     - 0.5316
     - 0.7135
     - 0.5319
     - 0.7005
   * - ``tail_v``
     - 0.2782
     - 0.3202
     - 0.1768
     - 0.3414
     - 0.1943
   * - ``vbg``
     - 1.223
     - 1.218
     - 1.216
     - 1.217
     - 1.221
   * - ``va``
     - 1.168
     - 1.176
     - 1.144
     - 1.175
     - 1.147
   * - ``x``
     - 0.7594
     - 0.8622
     - 0.5994
     - 0.8607
     - 0.5987
   * - ``y``
     - 0.7594
     - 0.8622
     - 0.5993
     - 0.8607
     - 0.5987
   * - ``a2out_v``
     - 1.78
     - 1.782
     - 1.779
     - 1.78
     - 1.777

.. list-table:: tc in the second simulation, from the same run of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``vref_min``
     - 1.218
     - 1.216
     - 1.216
     - 1.217
     - 1.217
   * - ``vref_max``
     - 1.223
     - 1.223
     - 1.223
     - 1.224
     - 1.224
   * - ``tc_ppm``
     - 25.7
     - 30.34
     - 30.34
     - 30.8
     - 30.8
   * - ``idd_max_ua``
     - 24.07
     - 21.19
     - 21.19
     - 28.13
     - 28.13

.. list-table:: gate in the second simulation, from the same run of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``gate_stable_v``
     - 0.6031
     - 0.5319
     - 0.7137
     - 0.5321
     - 0.7006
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

.. list-table:: loop in the second simulation, from the same run of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``pm_deg``
     - 62.26
     - 62.01
     - 60.02
     - 63.94
     - 62.84
   * - ``ugf_khz``
     - 172.5
     - 148
     - 167.3
     - 168.9
     - 190.1
   * - ``gain_lf_db``
     - 40.93
     - 39.18
     - 42.5
     - 37.95
     - 41.94
   * - ``loop_10k_db``
     - 24.88
     - 23.43
     - 24.7
     - 24.62
     - 26.01

.. list-table:: psrr in the second simulation, from the same run of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``psrr_db``
     - 72.52
     - 63.82
     - 85.65
     - 57.39
     - 82.6
   * - ``psrr_vbg_db``
     - 64.55
     - 53.46
     - 76.45
     - 51.21
     - 77
   * - ``gate_follow``
     - 1.003
     - 1.003
     - 1.003
     - 1.003
     - 1.003

.. list-table:: noise in the second simulation, from the same run of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``vn_uv``
     - 27.36
     - 21.1
     - 34.04
     - 24.14
     - 38.5
   * - ``vn_hf_uv``
     - 4.445
     - 2.69
     - 5.714
     - 4.067
     - 8.145

.. list-table:: tran in the second simulation, from the same run of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``vref_end``
     - 1.223
     - 1.218
     - 1.216
     - 1.217
     - 1.221
   * - ``vbg_end``
     - 1.223
     - 1.218
     - 1.216
     - 1.217
     - 1.221
   * - ``a2out_end``
     - 1.78
     - 1.782
     - 1.779
     - 1.78
     - 1.777
   * - ``vdd_end``
     - 1.8
     - 1.8
     - 1.8
     - 1.8
     - 1.8
   * - ``gap_end``
     - 0.0547
     - 0.04203
     - 0.07288
     - 0.04212
     - 0.07348
   * - ``vref_off_end``
     - 1.345e-07
     - -8.597e-06
     - 1.508e-07
     - 1.366e-07
     - 1.448e-07
   * - ``t_settle``
     - 5.653e-05
     - 6.88e-05
     - 6.531e-05
     - 4.185e-05
     - 4.027e-05
   * - ``t_core``
     - 1.499e-06
     - 1.496e-06
     - 1.667e-06
     - 1.375e-06
     - 1.515e-06
   * - ``t_release``
     - 1.083e-05
     - 1.81e-05
     - 1.141e-05
     - 9.04e-06
     - 7.923e-06
   * - ``t_settle_us``
     - 56.53
     - 68.8
     - 65.31
     - 41.85
     - 40.27
   * - ``overshoot_mv``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``gap_mv``
     - 54.7
     - 42.03
     - 72.88
     - 42.12
     - 73.48
   * - ``t_core_us``
     - 1.499
     - 1.496
     - 1.667
     - 1.375
     - 1.515
   * - ``t_release_us``
     - 10.83
     - 18.1
     - 11.41
     - 9.04
     - 7.923
