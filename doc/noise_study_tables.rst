.. Written by design/bandgap/noise_study.py from the runs named in each caption; do not edit.

.. list-table:: Worst corner of each sizing, study run of b5d1cd4
   :header-rows: 1

   * - Sizing
     - Simulation
     - vn_uv (worst corner)
     - vn_hf_uv (worst corner)
     - psrr_db (worst corner)
     - idd_max_ua (worst corner)
     - tc_ppm (worst corner)
     - pm_deg (worst corner)
     - ugf_khz (worst corner)
   * - issue6
     - signoff
     - 41.8 (ff_hot)
     - 8.62 (ff_hot)
     - 43.4 (ff_cold)
     - 24 (ff_hot)
     - 34.1 (ff_hot)
     - 58.9 (ss_hot)
     - 192 (ss_cold)
   * - issue6
     - second
     - 47.5 (ff_hot)
     - 11 (ff_hot)
     - 44.3 (ff_cold)
     - 24 (ff_hot)
     - 34.1 (ff_hot)
     - 59.6 (ss_hot)
     - 195 (ss_cold)
   * - mirror8
     - signoff
     - 41.5 (ff_hot)
     - 7.34 (ff_hot)
     - 46.5 (ff_cold)
     - 23.9 (ff_hot)
     - 31.5 (ff_hot)
     - 68.6 (ss_hot)
     - 134 (ss_cold)
   * - mirror8
     - second
     - 47 (ff_hot)
     - 9.4 (ff_hot)
     - 47.3 (ff_cold)
     - 23.9 (ff_hot)
     - 31.5 (ff_hot)
     - 69.1 (ss_hot)
     - 137 (ss_cold)
   * - mirror16
     - signoff
     - 41.1 (ff_hot)
     - 5.53 (ff_hot)
     - 61.9 (ff_cold)
     - 23.7 (ff_hot)
     - 31.2 (ff_hot)
     - 76.6 (ss_hot)
     - 79.7 (ss_cold)
   * - mirror16
     - second
     - 46.4 (ff_hot)
     - 7.16 (ff_hot)
     - 62.5 (ff_hot)
     - 23.7 (ff_hot)
     - 31.2 (ff_hot)
     - 76.8 (ss_hot)
     - 81.2 (ss_cold)
   * - core125
     - signoff
     - 39.1 (ff_hot)
     - 7.98 (ff_hot)
     - 40.5 (ff_cold)
     - 29.2 (ff_hot)
     - 61.2 (ff_hot)
     - 60 (ss_hot)
     - 221 (ss_cold)
   * - core125
     - second
     - 44.5 (ff_hot)
     - 10.3 (ff_hot)
     - 41.3 (ff_cold)
     - 29.2 (ff_hot)
     - 61.2 (ff_hot)
     - 60.5 (ss_hot)
     - 224 (ss_cold)
   * - tail6
     - both
     - no figures: signoff tc at tt: ngspice: Error: 8.35043e+208, 2 out of range for ^; Error: The operating point could not be simulated successfully.; Error: RHS "v(vref)" invalid
     - 
     - 
     - 
     - 
     - 
     - 
   * - m16_tail6
     - both
     - no figures: signoff tc at tt: ngspice: Error: The operating point could not be simulated successfully.; Error: RHS "v(vref)" invalid; Error: RHS "v(xdut.vbg)" invalid
     - 
     - 
     - 
     - 
     - 
     - 
   * - m16_tail6_load30
     - signoff
     - 38.3 (ff_hot)
     - 6.27 (ff_hot)
     - 61.7 (ff_cold)
     - 26.9 (ff_hot)
     - 31 (ff_hot)
     - 70.9 (ss_hot)
     - 115 (ss_cold)
   * - m16_tail6_load30
     - second
     - 43.6 (ff_hot)
     - 8.08 (ff_hot)
     - 62.7 (ff_cold)
     - 26.9 (ff_hot)
     - 31 (ff_hot)
     - 71.2 (ss_hot)
     - 117 (ss_cold)
   * - m16_tail7_load35
     - signoff
     - 37.5 (ff_hot)
     - 6.53 (ff_hot)
     - 61.4 (ff_cold)
     - 28.5 (ff_hot)
     - 31 (ff_hot)
     - 68.1 (ss_hot)
     - 132 (ss_cold)
   * - m16_tail7_load35
     - second
     - 42.7 (ff_hot)
     - 8.41 (ff_hot)
     - 62.3 (ff_cold)
     - 28.5 (ff_hot)
     - 31 (ff_hot)
     - 68.5 (ss_hot)
     - 135 (ss_cold)
   * - m16_tail6_in80
     - signoff
     - 36.2 (ff_hot)
     - 7.19 (ff_hot)
     - 52.4 (ff_cold)
     - 27 (ff_hot)
     - 31.2 (ff_hot)
     - 58.3 (ss_hot)
     - 123 (ss_cold)
   * - m16_tail6_in80
     - second
     - 41.5 (ff_hot)
     - 9.2 (ff_hot)
     - 53.3 (ff_cold)
     - 27 (ff_hot)
     - 31.2 (ff_hot)
     - 58.9 (ss_hot)
     - 125 (ss_cold)
   * - half_ref
     - signoff
     - 35.3 (ff_hot)
     - 7.99 (ff_hot)
     - 51.8 (ff_cold)
     - 28.2 (ff_hot)
     - 30.8 (ff_hot)
     - 52.6 (ss_hot)
     - 147 (ss_cold)
   * - half_ref
     - second
     - 40.6 (ff_hot)
     - 10.2 (ff_hot)
     - 52.7 (ff_cold)
     - 28.2 (ff_hot)
     - 30.8 (ff_hot)
     - 53.3 (ss_hot)
     - 149 (ss_cold)
   * - half_ref_tail16
     - signoff
     - 34.7 (ff_hot)
     - 8.43 (ff_hot)
     - 51.7 (ff_cold)
     - 29.8 (ff_hot)
     - 30.8 (ff_hot)
     - 48 (ss_hot)
     - 166 (ss_cold)
   * - half_ref_tail16
     - second
     - 40 (ff_hot)
     - 10.7 (ff_hot)
     - 52.6 (ff_cold)
     - 29.8 (ff_hot)
     - 30.8 (ff_hot)
     - 48.8 (ss_hot)
     - 168 (ss_cold)
   * - half_ref_rc7
     - signoff
     - 32.9 (ff_hot)
     - 6.91 (ff_hot)
     - 52.7 (ff_cold)
     - 28.2 (ff_hot)
     - 30.8 (ff_hot)
     - 52.2 (ss_hot)
     - 149 (ss_cold)
   * - half_ref_rc7
     - second
     - 37.9 (ff_hot)
     - 8.84 (ff_hot)
     - 53.6 (ff_cold)
     - 28.2 (ff_hot)
     - 30.8 (ff_hot)
     - 52.9 (ss_hot)
     - 151 (ss_cold)
   * - half_ref_rc7_load28
     - both
     - no figures: runs/signoff/groups/ss_cold: the noise bench printed no figure
     - 
     - 
     - 
     - 
     - 
     - 
   * - chosen
     - signoff
     - 33.5 (ff_hot)
     - 6.32 (ff_hot)
     - 56.4 (ff_cold)
     - 28.1 (ff_hot)
     - 30.8 (ff_hot)
     - 59.5 (ss_hot)
     - 146 (ss_cold)
   * - chosen
     - second
     - 38.5 (ff_hot)
     - 8.15 (ff_hot)
     - 57.4 (ff_cold)
     - 28.1 (ff_hot)
     - 30.8 (ff_hot)
     - 60 (ss_hot)
     - 148 (ss_cold)
   * - chosen_load16
     - both
     - no figures: runs/signoff/groups/ff_hot: the noise bench printed no figure
     - 
     - 
     - 
     - 
     - 
     - 
   * - chosen_r2r1_2
     - signoff
     - 34.9 (ff_hot)
     - 5.38 (ff_hot)
     - 66.6 (ff_cold)
     - 29.3 (ff_hot)
     - 37.3 (ss_hot)
     - 72.4 (ss_hot)
     - 124 (ss_cold)
   * - chosen_r2r1_2
     - second
     - 39.9 (ff_hot)
     - 7.01 (ff_hot)
     - 67.7 (ff_cold)
     - 29.3 (ff_hot)
     - 37.3 (ss_hot)
     - 72.7 (ss_hot)
     - 126 (ss_cold)
   * - chosen_flat_tail
     - signoff
     - 33.1 (ff_hot)
     - 5.67 (ff_hot)
     - 41.1 (ff_cold)
     - 28.1 (ff_hot)
     - 34.6 (ss_hot)
     - 58 (ss_cold)
     - 193 (ff_hot)
   * - chosen_flat_tail
     - second
     - 38 (ff_hot)
     - 7.35 (ff_hot)
     - 42 (ff_cold)
     - 28.1 (ff_hot)
     - 34.6 (ss_hot)
     - 57.5 (ss_cold)
     - 188 (ff_hot)

.. list-table:: Share of the noise power from 100 Hz to 10 MHz by device group, sizing issue6, study run of b5d1cd4
   :header-rows: 1

   * - Group
     - signoff, ff_hot
     - signoff, ss_cold
     - second, ff_hot
     - second, ss_cold
   * - A1 input quad
     - 44.6 %
     - 37.0 %
     - 43.1 %
     - 34.1 %
   * - A1 load
     - 19.3 %
     - 28.8 %
     - 17.5 %
     - 28.0 %
   * - A1 tail
     - 0.4 %
     - 0.6 %
     - 0.5 %
     - 0.6 %
   * - M1
     - 0.1 %
     - 0.1 %
     - 0.2 %
     - 0.1 %
   * - M2 to M4, gate capacitor
     - 0.0 %
     - 0.0 %
     - 0.1 %
     - 0.0 %
   * - R1
     - 0.3 %
     - 0.2 %
     - 0.3 %
     - 0.2 %
   * - R2
     - 8.1 %
     - 7.6 %
     - 7.8 %
     - 6.9 %
   * - R3
     - 22.1 %
     - 20.5 %
     - 21.5 %
     - 18.7 %
   * - R4
     - 0.1 %
     - 0.1 %
     - 0.1 %
     - 0.1 %
   * - PNPs
     - 4.9 %
     - 5.0 %
     - 4.7 %
     - 4.6 %
   * - Rc
     - 0.0 %
     - 0.0 %
     - 4.3 %
     - 6.6 %
   * - start-up
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - A2 and turn-on
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - total
     - 41.8 uV
     - 27.0 uV
     - 47.5 uV
     - 26.0 uV

.. list-table:: A1 alone as a unity-gain follower, input noise density and its shares, sizing issue6, study run of b5d1cd4
   :header-rows: 1

   * - Simulation, corner
     - Gate (V)
     - nV/rtHz at 100 Hz
     - pair at 100 Hz
     - load at 100 Hz
     - tail at 100 Hz
     - nV/rtHz at 10000 Hz
     - pair at 10000 Hz
     - load at 10000 Hz
     - tail at 10000 Hz
   * - signoff, ff_hot
     - 0.601
     - 109.6
     - 38 %
     - 61 %
     - 1 %
     - 39.4
     - 76 %
     - 24 %
     - 0 %
   * - signoff, ss_cold
     - 0.860
     - 96.6
     - 32 %
     - 68 %
     - 0 %
     - 32.7
     - 67 %
     - 33 %
     - 0 %
   * - second, ff_hot
     - 0.601
     - 109.6
     - 38 %
     - 61 %
     - 1 %
     - 39.4
     - 76 %
     - 24 %
     - 0 %
   * - second, ss_cold
     - 0.860
     - 96.6
     - 32 %
     - 68 %
     - 0 %
     - 32.7
     - 67 %
     - 33 %
     - 0 %

.. list-table:: Rejection of VDD at ff_hot split between M1's output conductance, the loop and the filter, sizing issue6, study run of b5d1cd4
   :header-rows: 1

   * - Figure at 10 kHz, ff_hot
     - signoff
     - second
   * - M1's output conductance gds (uS)
     - 0.1776
     - 0.1776
   * - M1's transconductance gm (uS)
     - 160.4
     - 160.4
   * - gds / gm, the gate excess that cancels gds (ppm)
     - 1107
     - 1107
   * - Gate excess in the closed loop, mag(v(gate) / v(vdd)) - 1 (ppm)
     - 1243
     - 1243
   * - Open loop, gates exactly on VDD, -20 log10 of VBG / VDD (dB)
     - 41.71
     - 41.73
   * - Loop, 20 log10 of mag(1 + T) (dB)
     - 29.63
     - 29.6
   * - Open loop and loop together (dB)
     - 71.34
     - 71.34
   * - Closed loop at VBG (dB)
     - 59.35
     - 59.34
   * - Filter, -20 log10 of VREF / VBG (dB)
     - 4.057
     - 2.963
   * - PSRR at VREF (dB)
     - 63.41
     - 62.31

.. list-table:: The quad's noise at VREF at 100 Hz against A1 alone times the noise gain, second simulation, sizing issue6, study run of b5d1cd4
   :header-rows: 1

   * - Corner
     - Quad at VREF (nV/rtHz)
     - A1 alone, pair (nV/rtHz)
     - Ratio
     - G + 1 + R4/R1 by hand
   * - ff_hot
     - 476.2
     - 67.83
     - 7.02
     - 6.39
   * - ss_cold
     - 371.1
     - 54.33
     - 6.83
     - 6.28

.. list-table:: Rc's noise at VREF at 100 Hz against 4kTR, sizing issue6, study run of b5d1cd4
   :header-rows: 1

   * - Simulation
     - Corner
     - Rc (kohm)
     - sqrt(4kTR) (nV/rtHz)
     - Simulated (nV/rtHz)
   * - signoff
     - ff_hot
     - 346.6
     - 87.29
     - 3.61
   * - signoff
     - ss_cold
     - 469.0
     - 77.71
     - 3.39
   * - second
     - ff_hot
     - 275.7
     - 77.86
     - 77.86
   * - second
     - ss_cold
     - 554.2
     - 84.47
     - 84.45

.. list-table:: Share of the noise power from 100 Hz to 10 MHz by device group, sizing chosen, study run of b5d1cd4
   :header-rows: 1

   * - Group
     - signoff, ff_hot
     - signoff, ss_cold
     - second, ff_hot
     - second, ss_cold
   * - A1 input quad
     - 35.6 %
     - 29.5 %
     - 33.3 %
     - 26.4 %
   * - A1 load
     - 16.0 %
     - 23.6 %
     - 14.0 %
     - 22.2 %
   * - A1 tail
     - 1.0 %
     - 1.5 %
     - 1.0 %
     - 1.3 %
   * - M1
     - 0.2 %
     - 0.2 %
     - 0.2 %
     - 0.1 %
   * - M2 to M4, gate capacitor
     - 0.1 %
     - 0.1 %
     - 0.1 %
     - 0.1 %
   * - R1
     - 0.4 %
     - 0.3 %
     - 0.4 %
     - 0.3 %
   * - R2
     - 10.7 %
     - 10.2 %
     - 10.2 %
     - 9.0 %
   * - R3
     - 29.3 %
     - 27.6 %
     - 27.9 %
     - 24.3 %
   * - R4
     - 0.1 %
     - 0.1 %
     - 0.1 %
     - 0.1 %
   * - PNPs
     - 6.6 %
     - 6.9 %
     - 6.2 %
     - 6.2 %
   * - Rc
     - 0.0 %
     - 0.0 %
     - 6.6 %
     - 10.0 %
   * - start-up
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - A2 and turn-on
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - total
     - 33.5 uV
     - 21.5 uV
     - 38.5 uV
     - 21.1 uV

.. list-table:: A1 alone as a unity-gain follower, input noise density and its shares, sizing chosen, study run of b5d1cd4
   :header-rows: 1

   * - Simulation, corner
     - Gate (V)
     - nV/rtHz at 100 Hz
     - pair at 100 Hz
     - load at 100 Hz
     - tail at 100 Hz
     - nV/rtHz at 10000 Hz
     - pair at 10000 Hz
     - load at 10000 Hz
     - tail at 10000 Hz
   * - signoff, ff_hot
     - 0.599
     - 87.0
     - 41 %
     - 57 %
     - 2 %
     - 30.2
     - 76 %
     - 24 %
     - 0 %
   * - signoff, ss_cold
     - 0.860
     - 75.1
     - 34 %
     - 65 %
     - 0 %
     - 24.7
     - 67 %
     - 33 %
     - 0 %
   * - second, ff_hot
     - 0.599
     - 87.0
     - 41 %
     - 57 %
     - 2 %
     - 30.2
     - 76 %
     - 24 %
     - 0 %
   * - second, ss_cold
     - 0.860
     - 75.1
     - 34 %
     - 65 %
     - 0 %
     - 24.7
     - 67 %
     - 33 %
     - 0 %

.. list-table:: Rejection of VDD at ff_hot split between M1's output conductance, the loop and the filter, sizing chosen, study run of b5d1cd4
   :header-rows: 1

   * - Figure at 10 kHz, ff_hot
     - signoff
     - second
   * - M1's output conductance gds (uS)
     - 0.3361
     - 0.3361
   * - M1's transconductance gm (uS)
     - 105.7
     - 105.7
   * - gds / gm, the gate excess that cancels gds (ppm)
     - 3180
     - 3180
   * - Gate excess in the closed loop, mag(v(gate) / v(vdd)) - 1 (ppm)
     - 3159
     - 3159
   * - Open loop, gates exactly on VDD, -20 log10 of VBG / VDD (dB)
     - 36.2
     - 36.24
   * - Loop, 20 log10 of mag(1 + T) (dB)
     - 26.06
     - 26.01
   * - Open loop and loop together (dB)
     - 62.26
     - 62.25
   * - Closed loop at VBG (dB)
     - 77.01
     - 77
   * - Filter, -20 log10 of VREF / VBG (dB)
     - 7.256
     - 5.603
   * - PSRR at VREF (dB)
     - 84.26
     - 82.6

.. list-table:: The quad's noise at VREF at 100 Hz against A1 alone times the noise gain, second simulation, sizing chosen, study run of b5d1cd4
   :header-rows: 1

   * - Corner
     - Quad at VREF (nV/rtHz)
     - A1 alone, pair (nV/rtHz)
     - Ratio
     - G + 1 + R4/R1 by hand
   * - ff_hot
     - 390.6
     - 55.69
     - 7.02
     - 6.34
   * - ss_cold
     - 300.3
     - 44.09
     - 6.81
     - 6.22

.. list-table:: Rc's noise at VREF at 100 Hz against 4kTR, sizing chosen, study run of b5d1cd4
   :header-rows: 1

   * - Simulation
     - Corner
     - Rc (kohm)
     - sqrt(4kTR) (nV/rtHz)
     - Simulated (nV/rtHz)
   * - signoff
     - ff_hot
     - 404.3
     - 94.29
     - 3.89
   * - signoff
     - ss_cold
     - 547.1
     - 83.93
     - 3.66
   * - second
     - ff_hot
     - 321.7
     - 84.10
     - 84.10
   * - second
     - ss_cold
     - 646.6
     - 91.24
     - 91.21
