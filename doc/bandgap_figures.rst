.. Written by doc/figures.py from the runs named in each caption; do not edit.

.. list-table:: tc, from signoff run on the schematic of 6be9ab2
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

.. list-table:: loop, from signoff run on the schematic of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``pm_deg``
     - 62.26
     - 62.24
     - 59.46
     - 64.12
     - 62.48
   * - ``ugf_khz``
     - 172.5
     - 145.7
     - 172.5
     - 166.5
     - 195.1
   * - ``gain_lf_db``
     - 40.93
     - 39.18
     - 42.5
     - 37.95
     - 41.94
   * - ``loop_10k_db``
     - 24.88
     - 23.34
     - 24.86
     - 24.58
     - 26.06

.. list-table:: psrr, from signoff run on the schematic of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``psrr_db``
     - 72.56
     - 62.44
     - 88.32
     - 56.4
     - 84.26
   * - ``psrr_vbg_db``
     - 64.55
     - 53.46
     - 76.46
     - 51.21
     - 77.01
   * - ``gate_follow``
     - 1.003
     - 1.003
     - 1.003
     - 1.003
     - 1.003

.. list-table:: noise, from signoff run on the schematic of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``vn_uv``
     - 26.1
     - 21.52
     - 29.11
     - 24.5
     - 33.5
   * - ``vn_hf_uv``
     - 4.205
     - 2.951
     - 4.295
     - 4.405
     - 6.323

.. list-table:: tran, from signoff run on the schematic of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``t_settle_us``
     - 56.73
     - 63.03
     - 79.8
     - 36.9
     - 49.18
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
     - 1.497
     - 1.664
     - 1.376
     - 1.512
   * - ``t_release_us``
     - 10.84
     - 17.55
     - 14.67
     - 8.964
     - 8.198

.. list-table:: op, from signoff sim op on the schematic of 6be9ab2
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
     - 6.235e-11
     - 4.95e-11
     - 8.176e-09
     - 1.27e-11
     - 1.447e-08
   * - ``i_branches_ua``
     - 19.2
     - 13.52
     - 21.19
     - 17.8
     - 28.13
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
   * - ``a2out_v``
     - 1.78
     - 1.782
     - 1.779
     - 1.78
     - 1.777

.. list-table:: gate, from signoff sim gate on the schematic of 6be9ab2
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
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
   * - ``gate_stable_v``
     - 0.6031
     - 0.5319
     - 0.7137
     - 0.5321
     - 0.7006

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
     - res_xhigh_po_1p41
     - 1.41
     - 46.0
     - 7 in series
   * - rc_filter
     - C0
     - cap_mim_m3_1
     - 25.0
     - 25.0
     - 49 in parallel
   * - pmos_mirror
     - M1
     - pfet_01v8
     - 20.0
     - 16.0
     - 8
   * - pmos_mirror
     - M2 (A1 tail reference)
     - pfet_01v8
     - 10.0
     - 16.0
     - 1
   * - pmos_mirror
     - M3, M4
     - pfet_01v8
     - 5.0
     - 16.0
     - 1 each
   * - pmos_mirror
     - ML1, ML2 (A1 load)
     - pfet_01v8
     - 35.0
     - 8.0
     - 1 each
   * - pmos_mirror
     - ML3, ML4 (A2 load)
     - pfet_01v8
     - 4.0
     - 2.0
     - 1 each
   * - pmos_mirror
     - MC (gate capacitor)
     - pfet_01v8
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
     - M10
     - pfet_01v8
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
