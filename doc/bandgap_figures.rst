.. Written by doc/figures.py from the runs named in each caption; do not edit.

.. list-table:: tc, from signoff run on the schematic of 63f534b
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

.. list-table:: loop, from signoff run on the schematic of 63f534b
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``pm_deg``
     - 62.38
     - 63.56
     - 58.93
     - 64.13
     - 60.92
   * - ``ugf_khz``
     - 241.6
     - 191.7
     - 247.5
     - 230.1
     - 292.7
   * - ``gain_lf_db``
     - 44.6
     - 43.13
     - 45.8
     - 42.97
     - 45.74

.. list-table:: op, from signoff sim op on the schematic of 63f534b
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
     - 0.6875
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
     - 3.074e-11
     - 2.313e-11
     - 8.168e-09
     - 1.105e-10
     - 1.473e-08
   * - ``i_branches_ua``
     - 16.4
     - 11.56
     - 18.14
     - 15.21
     - 24.03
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
   * - ``a2out_v``
     - 1.78
     - 1.781
     - 1.779
     - 1.779
     - 1.777

.. list-table:: gate, from signoff sim gate on the schematic of 63f534b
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
     - 0.7133
     - 0.6118
     - 0.856
     - 0.6187
     - 0.8545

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
     - 6 in series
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
     - 4.0
     - 8
   * - pmos_mirror
     - M2
     - pfet_01v8
     - 20.0
     - 4.0
     - 1
   * - pmos_mirror
     - M3, M4
     - pfet_01v8
     - 5.0
     - 4.0
     - 1 each
   * - pmos_mirror
     - ML1, ML2 (A1 load)
     - pfet_01v8
     - 20.0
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
     - 40.0
     - 8.0
     - 4
   * - input_quad
     - MT0 (diode), MT1 to MT4 (tail)
     - nfet_01v8
     - 5.0
     - 2.0
     - 1 and 4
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
     - 4.0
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
