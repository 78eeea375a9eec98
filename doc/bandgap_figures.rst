.. Written by doc/figures.py from the runs named in each caption; do not edit.

.. list-table:: tc, from signoff run on the schematic of 7e31585
   :header-rows: 1

   * - Corner
     - ``vref_min``
     - ``vref_max``
     - ``tc_ppm``
     - ``idd_max_ua``
   * - tt
     - 1.217
     - 1.222
     - 25.57
     - 24.04
   * - ss_cold
     - 1.216
     - 1.222
     - 30.28
     - 21.16
   * - ss_hot
     - 1.216
     - 1.222
     - 30.28
     - 21.16
   * - ff_cold
     - 1.217
     - 1.223
     - 30.82
     - 28.13
   * - ff_hot
     - 1.217
     - 1.223
     - 30.82
     - 28.13
   * - ss_cold_1v62
     - 1.216
     - 1.222
     - 30.34
     - 21.12
   * - ss_hot_1v62
     - 1.216
     - 1.222
     - 30.34
     - 21.12
   * - ff_cold_1v62
     - 1.217
     - 1.223
     - 30.85
     - 28.12
   * - ff_hot_1v62
     - 1.217
     - 1.223
     - 30.85
     - 28.12
   * - ff_hot_1v98
     - 1.217
     - 1.223
     - 30.83
     - 28.21
   * - ss_cold_low_rc
     - 1.219
     - 1.225
     - 31.71
     - 28.26
   * - ff_hot_high_rc
     - 1.214
     - 1.221
     - 31.95
     - 21.07

.. list-table:: loop, from signoff run on the schematic of 7e31585
   :header-rows: 1

   * - Corner
     - ``pm_deg``
     - ``ugf_khz``
     - ``gain_lf_db``
     - ``loop_10k_db``
   * - tt
     - 64.44
     - 157
     - 41.09
     - 24.2
   * - ss_cold
     - 59.87
     - 171.6
     - 40.7
     - 24.89
   * - ss_hot
     - 62.05
     - 154.4
     - 42.35
     - 23.98
   * - ff_cold
     - 67.16
     - 153.1
     - 39.51
     - 24.07
   * - ff_hot
     - 67.2
     - 151.1
     - 39.94
     - 23.92
   * - ss_cold_1v62
     - 59.83
     - 171.1
     - 40.43
     - 24.86
   * - ss_hot_1v62
     - 62.38
     - 151
     - 42.03
     - 23.77
   * - ff_cold_1v62
     - 67.16
     - 152.5
     - 39.28
     - 24.03
   * - ff_hot_1v62
     - 67.8
     - 144.1
     - 39.41
     - 23.49
   * - ff_hot_1v98
     - 67.2
     - 151.4
     - 40.05
     - 23.94
   * - ss_cold_low_rc
     - 64.19
     - 183.9
     - 40.18
     - 25.7
   * - ff_hot_high_rc
     - 64.04
     - 138
     - 40.44
     - 22.95

.. list-table:: psrr, from signoff run on the schematic of 7e31585
   :header-rows: 1

   * - Corner
     - ``psrr_db``
     - ``psrr_vbg_db``
     - ``gate_follow``
   * - tt
     - 73.44
     - 67.78
     - 1.002
   * - ss_cold
     - 70.75
     - 64.05
     - 1.002
   * - ss_hot
     - 76.38
     - 68.8
     - 1.002
   * - ff_cold
     - 71.97
     - 67.89
     - 1.002
   * - ff_hot
     - 86.95
     - 81.07
     - 1.003
   * - ss_cold_1v62
     - 72.09
     - 65.32
     - 1.003
   * - ss_hot_1v62
     - 69.85
     - 63.28
     - 1.006
   * - ff_cold_1v62
     - 80.03
     - 75.35
     - 1.003
   * - ff_hot_1v62
     - 56.83
     - 52.82
     - 1.014
   * - ff_hot_1v98
     - 74.07
     - 69.47
     - 1.002
   * - ss_cold_low_rc
     - 71.12
     - 67.4
     - 1.002
   * - ff_hot_high_rc
     - 77.6
     - 69.48
     - 1.003

.. list-table:: noise, from signoff run on the schematic of 7e31585
   :header-rows: 1

   * - Corner
     - ``vn_uv``
     - ``vn_hf_uv``
   * - tt
     - 28.94
     - 5.176
   * - ss_cold
     - 24.58
     - 4.314
   * - ss_hot
     - 32.11
     - 5.171
   * - ff_cold
     - 26.9
     - 5.289
   * - ff_hot
     - 35.57
     - 6.687
   * - ss_cold_1v62
     - 24.57
     - 4.317
   * - ss_hot_1v62
     - 32.11
     - 5.115
   * - ff_cold_1v62
     - 26.9
     - 5.28
   * - ff_hot_1v62
     - 35.52
     - 6.535
   * - ff_hot_1v98
     - 35.57
     - 6.697
   * - ss_cold_low_rc
     - 27.88
     - 6.053
   * - ff_hot_high_rc
     - 31.05
     - 4.633

.. list-table:: tran, from signoff run on the schematic of 7e31585
   :header-rows: 1

   * - Corner
     - ``t_settle_us``
     - ``overshoot_mv``
     - ``gap_mv``
     - ``t_core_us``
     - ``t_release_us``
   * - tt
     - 33.49
     - 0
     - 54.68
     - 1.335
     - 8.826
   * - ss_cold
     - 34.9
     - 0
     - 42.01
     - 1.331
     - 12.44
   * - ss_hot
     - 55.52
     - 0
     - 72.86
     - 1.473
     - 9.751
   * - ff_cold
     - 17.92
     - 0
     - 42.1
     - 1.234
     - 7.697
   * - ff_hot
     - 33.69
     - 0
     - 73.45
     - 1.341
     - 6.457
   * - ss_cold_1v62
     - 37.1
     - 0
     - 42.01
     - 1.506
     - 14.05
   * - ss_hot_1v62
     - 57.98
     - 0
     - 72.86
     - 1.647
     - 10.93
   * - ff_cold_1v62
     - 20.6
     - 0
     - 42.1
     - 1.374
     - 9.159
   * - ff_hot_1v62
     - 36.78
     - 0
     - 73.45
     - 1.48
     - 7.58
   * - ff_hot_1v98
     - 32.59
     - 0
     - 73.46
     - 1.242
     - 5.921
   * - ss_cold_low_rc
     - 17.35
     - 0
     - 42.14
     - 1.34
     - 8.096
   * - ff_hot_high_rc
     - 60.23
     - 0
     - 72.78
     - 1.327
     - 9.478

.. list-table:: op, from signoff sim op on the schematic of 7e31585
   :header-rows: 1

   * - Corner
     - ``vref``
     - ``idd_ua``
     - ``vbg``
     - ``va``
     - ``x``
     - ``y``
     - ``gate``
     - ``a2out``
   * - tt
     - 1.222
     - 19.07
     - 1.222
     - 1.168
     - 0.7594
     - 0.7594
     - 1.131
     - 1.797
   * - ss_cold
     - 1.218
     - 13.31
     - 1.218
     - 1.176
     - 0.8622
     - 0.8621
     - 0.9869
     - 1.798
   * - ss_hot
     - 1.216
     - 21.16
     - 1.216
     - 1.143
     - 0.5993
     - 0.5993
     - 1.187
     - 1.796
   * - ff_cold
     - 1.217
     - 17.59
     - 1.217
     - 1.175
     - 0.8607
     - 0.8607
     - 1.114
     - 1.798
   * - ff_hot
     - 1.22
     - 28.13
     - 1.22
     - 1.147
     - 0.5986
     - 0.5986
     - 1.292
     - 1.795
   * - ss_cold_1v62
     - 1.218
     - 13.23
     - 1.218
     - 1.176
     - 0.8622
     - 0.8621
     - 0.8066
     - 1.617
   * - ss_hot_1v62
     - 1.216
     - 21.12
     - 1.216
     - 1.143
     - 0.5993
     - 0.5993
     - 1.006
     - 1.614
   * - ff_cold_1v62
     - 1.217
     - 17.5
     - 1.217
     - 1.175
     - 0.8607
     - 0.8607
     - 0.9334
     - 1.617
   * - ff_hot_1v62
     - 1.221
     - 28.12
     - 1.221
     - 1.147
     - 0.5986
     - 0.5986
     - 1.11
     - 1.613
   * - ff_hot_1v98
     - 1.221
     - 28.21
     - 1.221
     - 1.147
     - 0.5986
     - 0.5986
     - 1.472
     - 1.976
   * - ss_cold_low_rc
     - 1.219
     - 17.65
     - 1.219
     - 1.177
     - 0.8619
     - 0.8619
     - 0.9632
     - 1.797
   * - ff_hot_high_rc
     - 1.214
     - 21.07
     - 1.214
     - 1.142
     - 0.5982
     - 0.5982
     - 1.336
     - 1.796

.. list-table:: gate, from signoff sim gate on the schematic of 7e31585
   :header-rows: 1

   * - Corner
     - ``stable_points``
     - ``unstable_points``
     - ``gate_stable_v``
   * - tt
     - 1
     - 0
     - 1.131
   * - ss_cold
     - 1
     - 0
     - 0.9873
   * - ss_hot
     - 1
     - 0
     - 1.187
   * - ff_cold
     - 1
     - 0
     - 1.114
   * - ff_hot
     - 1
     - 0
     - 1.292
   * - ss_cold_1v62
     - 1
     - 0
     - 0.8069
   * - ss_hot_1v62
     - 1
     - 0
     - 1.007
   * - ff_cold_1v62
     - 1
     - 0
     - 0.9337
   * - ff_hot_1v62
     - 1
     - 0
     - 1.11
   * - ff_hot_1v98
     - 1
     - 0
     - 1.472
   * - ss_cold_low_rc
     - 1
     - 0
     - 0.9635
   * - ff_hot_high_rc
     - 1
     - 0
     - 1.336

.. list-table:: Devices, from design/bandgap/sizes.py
   :header-rows: 1

   * - Cell
     - Device
     - Kit device
     - W (um)
     - L (um)
     - Units
   * - pnp_core
     - Q1, Q2
     - pnp_05v5_W0p68L0p68
     - 0.68
     - 0.68
     - 4 and 32
   * - rstring
     - R1, R2, R3, R4
     - res_high_po_1p41
     - 1.41
     - 7.5
     - 28, 112, 26, 3 in series
   * - rc_filter
     - Rc
     - res_high_po_0p35
     - 0.35
     - 47.0
     - 8 in series
   * - rc_filter
     - C0
     - cap_mim_m3_1
     - 25.0
     - 25.0
     - 49 in parallel
   * - pmos_mirror
     - M1
     - pfet_01v8_lvt
     - 20.0
     - 16.0
     - 8
   * - pmos_mirror
     - M2 (A1 tail reference)
     - pfet_01v8_lvt
     - 10.0
     - 16.0
     - 1
   * - pmos_mirror
     - M3, M4
     - pfet_01v8_lvt
     - 5.0
     - 16.0
     - 1 each
   * - pmos_mirror
     - ML1, ML2 (A1 load)
     - pfet_01v8_lvt
     - 35.0
     - 8.0
     - 1 each
   * - pmos_mirror
     - ML3, ML4 (A2 load)
     - pfet_01v8_lvt
     - 4.0
     - 2.0
     - 1 each
   * - pmos_mirror
     - MD (A2's second stage)
     - pfet_01v8_lvt
     - 4.0
     - 2.0
     - 1
   * - pmos_mirror
     - MC (gate capacitor)
     - pfet_01v8_lvt
     - 20.0
     - 8.0
     - 32
   * - input_quad
     - MA1, MA2 (Y), MB1, MB2 (X)
     - nfet_01v8_lvt
     - 60.0
     - 8.0
     - 4
   * - input_quad
     - MT0 (diode), MT1 to MT14 (tail)
     - nfet_01v8
     - 5.0
     - 2.0
     - 1 and 14
   * - input_quad
     - MLIM (tail limiter)
     - nfet_01v8
     - 1.0
     - 4.0
     - 1
   * - turnon
     - MP1, MP2 (VREF), MN1, MN2 (VA)
     - nfet_01v8
     - 2.0
     - 2.0
     - 4
   * - turnon
     - MB0 (diode), MB1, MB2 (A2 tail)
     - nfet_01v8
     - 2.0
     - 4.0
     - 1 and 2
   * - turnon
     - MK1 (sink of A2's second stage)
     - nfet_01v8
     - 2.0
     - 4.0
     - 1
   * - turnon
     - M10
     - pfet_01v8_lvt
     - 20.0
     - 16.0
     - 5
   * - turnon
     - M11
     - pfet_01v8
     - 2.0
     - 2.0
     - 1
   * - turnon
     - MS0 (diode), MS1 to MS4 (sense)
     - nfet_01v8
     - 2.0
     - 4.0
     - 1 and 4
   * - turnon
     - MR1 to MR3 (reference)
     - pfet_01v8
     - 0.42
     - 16.0
     - 3 in series
   * - turnon
     - MPD (pull-down)
     - nfet_01v8
     - 1.0
     - 1.0
     - 1
