Bandgap reference at transistor level
=====================================

The bandgap is drawn in xschem as a top cell ``bandgap`` (ports VDD, VSS and
VREF) built from the six cells of the plan's layout table. VREF is fed
through the filter resistor Rc, so it must drive a high-impedance input such
as a MOS gate and supply no DC current. Every figure on this page is measured
with no DC load and at most 1 pF on VREF. Every element is a kit device. The
cell schematics are written by ``design/bandgap/schematics.py``
from the sizes in ``design/bandgap/sizes.py``, which the layouts read too,
and ``pnp_core`` is the hand-drawn schematic of the signed-off PNP array. The
figures on this page come from the runs named in the caption of each table in
the included tables, which ``make figures`` writes from runs of the committed
sources.

Circuit
-------

M1 (eight 20/16 pfet_01v8_lvt units) feeds VBG. R4 drops from VBG to VA, and from
VA one branch runs through R1 into Q1 (four pnp_05v5 units of 0.68 um, at node
X) and the other through R2 and R3 into Q2 (thirty-two units, Y is between R2
and R3). A1 holds X equal to Y, so I1 R1 = I2 R2 and I2 R3 = VT ln(8 R2/R1).
All four resistors are units of one res_high_po resistor (1.41 by 7.5 um, about
2 kohm), R1, R2, R3 and R4 being 28, 112, 26 and 3 units in series.

We chose R2/R1 = 4. The PTAT voltage across R3 then is VT ln(32) instead of
VT ln(16), so the gain G = (R2 + (1 + R2/R1) R4)/R3 falls to 4.9 and a source
at A1's input reaches VBG with G + 1 + R4/R1, about 6.0, where the plan's
R2/R1 = 2 gives about 7.4. This is the noise lever that the plan names, and it
costs nothing in the current budget. Q1's units carry four times the current
of Q2's, about 1.8 uA each at tt, well below the model's knee. One unit of R2
moves G by 1/127, about 0.8 %, which is finer than the 1 % step that the TC
window of the plan needs.

We took R2 = 112. In a sweep of R2 with R1 held at 28 (design runs of the tc bench's deck on this netlist at tt, ss_cold and ff_cold, not
committed) 112 units gave at most 34.1 ppm/C and 113 units 44.5 ppm/C, both at
ff_cold. 111 units gave 27.5 ppm/C at tt and 25.4 ppm/C at ff_cold, but its
ss_cold run landed on a false solution of the simulator (section Operating
points and false solutions), and an
earlier sizing had put it 10 ppm/C above 112 units at ss_cold, so it was not
taken.

A1 is a single-stage amplifier. Its input is an nfet_01v8_lvt quad of four
60/8 devices (960 um2 of gate per side) in ABBA order, the Y side draining into
the diode of a 35/8 pfet_01v8_lvt load and the X side into the load's output,
which is the gate bus GATE of M1 to M4. A rise at Y therefore raises the gates
and cuts the core current, which closes the negative loop (finding DR-10 of the
design review of the plan). The tail is a 1 : 14 nfet_01v8 mirror fed by M2, a
half mirror unit of 10/16, and carries 7.7 uA at tt, 3.8 uA per side
(``xmir.XML1`` and ``xmir.XML2`` in the table of ``make branches``). The noise
study (its own page) chose these sizes and the 20/16 mirror units. The mirror
units run near the current density of A1's load, so the load's diode and the
gate bus sit at nearly the same level and the two halves of the pair see the
same drain-source voltage, which the PSRR needs at the cold corners. The gate
bus carries 32 pfet_01v8_lvt MOS capacitors of 20/8 returned to VDD, which set
the dominant pole together with the gates of the mirror. Above that pole the
gates follow VDD, as the plan's PSRR argument needs (section PSRR below).

Every p-channel device of the mirror is pfet_01v8_lvt: M1 to M4, M10, the gate
capacitor and the loads of A1 and A2. With pfet_01v8 units the gate bus needs
about 1.27 V of VSG at -40 C, and at 1.62 V it sat only 0.03 V above A1's tail
node, so the pair fell into triode (DR-34). With lvt units the gate bus sits
0.48 V above the tail at ss_cold_1v62 and 0.59 V at ff_cold_1v62, the two
lowest of the twelve corners (``make branches`` with every corner). A1's
loads follow the mirror, because a pfet_01v8 load under an lvt mirror holds the
load's diode node low.

The filter is Rc, eight res_high_po units of 0.35 by 47 um, and C0, 49
cap_mim_m3_1 units of 25 by 25 um with the top plate on VREF. Rc is sized for
a tau of at most 35 us at ss, 125 C and high passives, where the settling
budget binds (DR-36). ``design/bandgap/pole.py`` (``make pole``) computes Rc,
C0, tau and the pole at each corner of ``signoff/bandgap.toml`` from the unit
counts in ``sizes.py`` and from the model files that a run at that corner
reads: the sheet resistance and heads of the resistor, its temperature
coefficients, the passives spreads, and the MiM capacitance per area and per
perimeter. ``tests/test_pole.py`` compares each computed pole with an AC run of
the ``rc_filter`` netlist, driven from an ideal source at VBG, and passes
within 0.5 %. It also holds a res_high_po Rc to a hand calculation from the
kit's sheet resistance. The table below is the output of ``make pole`` at
6d9dd38, which runs the same AC runs beside the computed poles. It gives the
filter alone, without the benches' 1 pF on VREF and without the output
impedance at VBG. Each pole lies within 0.008 % of its AC run.

.. list-table:: Filter pole, from ``make pole`` at 6d9dd38 (schematic)
   :header-rows: 1

   * - Corner
     - Rc (kohm)
     - C0 (pF)
     - tau (us)
     - Pole (kHz)
   * - tt
     - 381.8
     - 61.99
     - 23.67
     - 6.725
   * - ss_cold, ss_cold_1v62
     - 408.7
     - 69.64
     - 28.46
     - 5.592
   * - ss_hot, ss_hot_1v62
     - 445.9
     - 69.64
     - 31.05
     - 5.125
   * - ff_cold, ff_cold_1v62
     - 327.4
     - 54.75
     - 17.93
     - 8.879
   * - ff_hot, ff_hot_1v62, ff_hot_1v98
     - 357.2
     - 54.75
     - 19.56
     - 8.137
   * - ss_cold_low_rc
     - 306.1
     - 54.75
     - 16.76
     - 9.495
   * - ff_hot_high_rc
     - 476.9
     - 69.64
     - 33.21
     - 4.792

The laid-out ``rc_filter`` is compared the same way. ``make pole`` reads the
wiring capacitance that Magic's extraction adds from VREF to VSS, 2.809 pF,
from ``build/extracted/rc_filter.spice`` and adds it to C0 (the page on MiM
arrays explains where it comes from). The extracted tau is then 32.31 us at
ss_hot and 34.55 us at ff_hot_high_rc, and each extracted pole lies within
0.010 % of the AC run of the extracted netlist.

The turn-on path follows the plan's section Fast turn-on. A2's first stage is
an nfet_01v8 quad of 2/2 devices on a pfet_01v8_lvt load of 4/2, with VA on
the side of the load's diode (A2D) and VREF on the output side (A2S). A2S
therefore rises while VREF is below VA. A second stage swings M11's gate
(A2OUT) from rail to rail: MD, a pfet_01v8_lvt of the load's size with its
gate on A2S, against MK1, one unit of A2's tail mirror. While VREF is below VA,
MD is off and MK1 pulls A2OUT to VSS. Once VREF passes VA, MD pulls A2OUT to
within a few mV of VDD (``a2out`` in the op table). MD at the load's size
into one unit of a two-unit tail keeps the stage balanced, so the second
stage adds no offset of its own. A2's tail is a 1 : 2 mirror of M3, a quarter
unit. M10 is five mirror units on the gate bus, which give about 4.0 uA at
ss_cold (M1's branch over 8 in the table of ``make branches``), above the
3.3 uA of DR-32. M11, a pfet_01v8 of 2/2, switches it onto VREF. It is a
standard-threshold device so that it stays off with its gate at VDD (DR-38).

The start-up senses current, as the plan asks. M4, a quarter unit on the gate
bus, feeds the diode MS0, which MS1 to MS4 mirror four times onto the node ST.
Three 0.42/16 pfets in series with their gates on VSS pull ST up with a weak
fixed current. While the mirror current is small, ST is high and MPD pulls the
gate bus down. Once four times M4's current exceeds the reference, ST falls and
MPD lets go. At ss_cold the reference is 0.22 uA against 0.86 uA of mirrored
sense current, so the start-up releases at about a quarter of the working
current (``xton.XMR1`` and four times ``xmir.XM4`` in the table of
``make branches``). Once released it leaves only the reference current, at
most 0.34 uA over the twelve corners (ff_hot_1v98), and it adds nothing at
VREF.

Devices
-------

The device table is part of the included file below. The schematics have no
``m=`` on any subcircuit of ours: every unit is an instance of its own.

The latched state and the tail limiter
--------------------------------------

The first sizing had A1's tail fed straight from M2. The bench ``tb_gate``
holds the gate bus with a source from 0 to 1.8 V and reads the current that the
circuit pushes into it. Each fall of that current through zero is a stable
operating point. That sizing had two: the working point and a latched state
with the gates near 0.11 V, where M2, fully on, drives a tail current that A1's
load cannot carry. The pair falls into triode and holds the gates low, so about
220 uA flows from VDD. A DC sweep of temperature fell into that state. MLIM, an
nfet_01v8 of 1/4 with its gate on VDD, now sits between M2 and the tail
mirror's diode and caps that branch at a few times its working current, so A1
keeps pushing the gates up below the working point. ``tb_gate`` finds one
stable point at each corner (gate table), a test in ``make test``. With the
sizes of the earlier sizing, the guard case with MLIM shorted in a copy found
two again, the second with the gate bus near 0.11 V. With the noise study's
sizes (20/16 mirror units, M2 a half unit) the copy no longer latches at any
corner, so that case now stands as a listed miss in ``make test`` (an expected
failure). The bench's ability to tell the states apart has no passing case
with the present sizes. The power-up bench shows the start-up working without
MLIM (section Power-up and settling), and MLIM stays as a cheap guard against
the latch.

Operating points and false solutions
------------------------------------

While Rc was res_xhigh_po, the kit's body model made the operating point
fragile. Its value falls with the voltage across it and turns negative above
about 275 V across one Rc unit, and with signoff's ngspice settings Newton's
steps from an all-zero start sometimes reached such voltages. ngspice then
reported an overflow, which voids the run, or settled on a false point with
VBG near -4000 V. With R2 at 111 units the ss_cold run of ``tc`` found VBG at
-2217 V at one temperature, which is why that sizing was not taken. Rc is now
res_high_po (section Resistor model), and no simulated cell holds an xhigh_po
device.

The benches keep their defences, because a false solution can converge
without an error line. Every bench starts Newton from VBG and VREF at 1.2 V
with ``.nodeset``, and ``tb_tc`` solves one operating point per temperature,
because a continued DC sweep of temperature can fall into the core's
zero-current state at one temperature and climb out at the next. A nodeset is
only the starting guess, so the result is still a solution of the circuit.
``tb_tc`` withholds its figures when VBG ends below 1.0 V, and the guard cases
start VBG at 0 V to show that. ``tb_tc``, ``tb_op``, ``tb_psrr`` and
``tb_noise`` also withhold their figures when an operating point fails or when
VREF or a labelled net lies more than 0.5 V outside the rails. Each turns off
ngspice's fallback for a failed operating point, a short transient whose end
state would otherwise pass as one. ``make solver-count`` counts the failures
that remain (section Solver failures).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Prints
     - Guard
   * - ``tb_op``
     - operating point at the corner
     - ``vref``, ``idd_ua`` and the levels of the labelled nets (``vbg``,
       ``va``, ``x``, ``y``, ``gate``, ``a2out``)
     - nothing when the operating point fails or a node lies more than
       0.5 V outside the rails
   * - ``tb_tc``
     - one operating point per 5 C from -40 to 125 C
     - ``vref_min``, ``vref_max``, ``tc_ppm`` (box method), ``idd_max_ua``
     - nothing when VBG is below 1.0 V anywhere, or when a point fails
       or lies more than 0.5 V outside the rails
   * - ``tb_loop``
     - two AC runs, Tian's method at the gate bus
     - ``pm_deg``, ``ugf_khz``, ``gain_lf_db``, and ``loop_10k_db``, the
       magnitude of 1 + T at 10 kHz
     - nothing unless the loop gain at 1 Hz is positive, real within
       5 degrees and above 20 dB
   * - ``tb_gate``
     - DC sweep of a source on the gate bus
     - ``stable_points``, ``unstable_points``, ``gate_stable_v``
     - none
   * - ``tb_psrr``
     - operating point, then AC from VDD at 10 kHz, VREF loaded by 1 pF
     - ``psrr_db`` at VREF, ``psrr_vbg_db`` at VBG, and ``gate_follow``,
       the gate bus over VDD
     - nothing unless the operating point is a running core: VBG above
       1.0 V, M1's current above 1 uA and A2's output within 0.1 V of VDD,
       and nothing when a node lies more than 0.5 V outside the rails
   * - ``tb_noise``
     - operating point, then output noise at VREF, VREF loaded by 1 pF
     - ``vn_uv`` (100 Hz to 10 MHz), ``vn_hf_uv`` (100 kHz to 10 MHz)
     - the same as ``tb_psrr``
   * - ``tb_tran``
     - power-up, VDD from 0 V in 1 us, 400 us with a 20 ns maximum step,
       VREF loaded by 1 pF
     - ``t_settle_us``, ``overshoot_mv``, ``gap_mv``, ``t_core_us``,
       ``t_release_us``
     - no settling figure unless the run ends in a running, steady core:
       VBG above 1.0 V, M1's current above 1 uA, A2's output within 0.1 V of
       VDD, VREF within 2 mV of VBG, VBG under 1 mV peak to peak over the
       last 50 us

Every bench reads only the nets labelled in the top cell (VBG, VA, X, Y,
GATE, A2OUT and VREF), its own sources and the supply current, so that the same
deck runs on the extracted netlist. The guards of ``tb_psrr``, ``tb_noise`` and
``tb_tran`` read M1's current as the voltage across R4 over R4's nominal
6.0 kohm, three res_high_po units at tt and 27 C. A test holds that value
within 2 % of an ngspice run of the unit with the kit's models, so a change of
R4's units shows.

The current of every VDD branch by device comes from ``make branches``, a run
on the schematic outside signoff (``design/bandgap/branches.py``). It follows
the port map of every instance down from the top cell, takes each device with a
terminal on VDD whatever its model, and puts a zero-volt source in series with
that terminal. It then runs the op bench with those sources at tt and ss_cold
(``CORNER=`` picks others) and fails when the branches do not add up to the
supply current within 0.1 %, so a device that the search misses shows. The same
run gives the gate bus over A1's tail node, which must be at least 0.15 V.

The loop bench runs as a signoff command, ``python3 -m zebkit.loop``. It
flattens the top cell's netlist and moves every MOS gate on GATE onto a second
node GATE_B, so that A1's output and every drain stay on one side of the break
and the gates of M1 to M4, M10 and the gate capacitor are on the other. The
same rule serves the extracted netlist, where the bus is one node. The two
injections give the return ratio exactly, whatever loads the break.

Results on the schematic
------------------------

signoff holds the schematic to every row at the twelve corners of
``signoff/bandgap.toml``: the locked five at 1.8 V, and the project's own
seven, which are ss and ff at -40 C and 125 C at 1.62 V, ff at 125 C at 1.98 V,
ss at -40 C with low passives (ss_cold_low_rc) and ff at 125 C with high
passives (ff_hot_high_rc). Every row is met at every corner. The table gives
the worst figure of each row and where it lies, and the tables after it give
each corner. The crossings of the specification's ranges therefore run in
every CI run rather than once outside it.

.. list-table:: Worst figure of each row over the twelve corners, from the signoff run of the schematic at e3f87b8
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - VREF, lowest
     - at least 1.15 V
     - 1.2144 V
     - ff_hot_high_rc
   * - VREF, highest
     - at most 1.30 V
     - 1.2251 V
     - ss_cold_low_rc
   * - Temperature coefficient
     - at most 50 ppm/C
     - 31.95 ppm/C
     - ff_hot_high_rc
   * - PSRR at 10 kHz
     - at least 50 dB
     - 56.83 dB
     - ff_hot_1v62
   * - Noise, 100 Hz to 10 MHz
     - at most 40 uV
     - 35.57 uV
     - ff_hot_1v98
   * - Noise, 100 kHz to 10 MHz
     - at most 30 uV
     - 6.70 uV
     - ff_hot_1v98
   * - Settling to 1 %
     - at most 100 us
     - 60.23 us
     - ff_hot_high_rc
   * - Supply current
     - at most 30 uA
     - 28.26 uA
     - ss_cold_low_rc
   * - Sigma of VREF, 30 samples (stretch)
     - at most 8 mV
     - 2.94 mV
     - tt
   * - Phase margin (stretch)
     - at least 45 degrees
     - 59.83 degrees
     - ss_cold_1v62

The supply current peaks at the hot end of the ``tc`` sweep with low
passives, where the PTAT currents are highest. At ff, 125 C and 1.98 V the op
bench reads 28.21 uA. The PSRR is lowest at ff, 125 C and 1.62 V, where M1 has
the least drain-source voltage. The loop's unity-gain frequency stays between
138 and 184 kHz, above the 100 kHz that the plan asks at ff_hot. The gate bus
sits at least 0.48 V above A1's tail node (ss_cold_1v62, section Circuit).
Corners that differ only in temperature give the same ``tc`` figures, because
each sweep spans both temperatures at its process and supply.

.. include:: bandgap_figures.rst

Resistor model
--------------

signoff runs ngspice 45, which turns the body of the kit's res_xhigh_po into a
behavioural source without thermal noise and without temperature
coefficients. The page on the resistor string shows this on one unit against
4kTR and against the kit's coefficients (``make resistor-note``). While Rc was
res_xhigh_po, signoff's figures left out Rc's thermal noise, the kT/C of C0
that comes with it and the fall of Rc with temperature, so every bench also
ran in a second simulation with a linear copy of the kit's model. Newton's
steps also reached voltages at which that body overflows or turns negative
(section Operating points and false solutions), which no bench could work
round.
Rc is therefore res_high_po, like R1 to R4. Its head and body are plain
resistors, which signoff's simulation gives their thermal noise and
temperature coefficients, so signoff's figures include Rc's noise and its
change with temperature, and the second simulation and the linear copy were
removed.

Noise and PSRR
--------------

The noise study (its own page) sized A1, the tail reference, the mirror units
and Rc against the noise and supply rows together, on the pfet_01v8 mirror and
the res_xhigh_po Rc of its time. Before it (sizing ``issue6`` of the study's
run of b5d1cd4), the schematic read 41.8 uV of noise at ff_hot and missed the
PSRR row at ff_cold with 43.4 dB. The study's page gives the contribution of
each device group, A1 alone, and the check of Rc's noise against 4kTR, all
from that run. The move to lvt units and to Rc in res_high_po kept both rows.
The noise is highest at ff, 125 C and 1.98 V (35.57 uV), where the filter's
pole is high and every resistor is hot, and now includes Rc's own noise, which
the res_xhigh_po model of the study's run left out. The PSRR is lowest at ff,
125 C and 1.62 V (56.83 dB).

At ff_hot the filter gives only 7.3 dB at 10 kHz, so the core must give most
of the rejection. The study's split at that corner (the b5d1cd4 run, sizing
``chosen``) showed 36.2 dB from M1's output conductance alone (the gates held
exactly on VDD), 26.1 dB of loop gain, and 77.0 dB for the closed loop at VBG,
14.7 dB more than the two together. The gates in the closed loop moved
3159 ppm more than VDD, 99.3 % of the gds / gm of M1 that cancels its output
conductance. By an estimate from the magnitudes, most of that excess comes
from A1's own path from VDD to the gate bus rather than from an error at VBG.
That path rests on the balance of the pair's two halves. The split has not
been run again on the lvt mirror.

The fault ``rc_shorted_noise_hf`` shorts Rc in a copy of the ``rc_filter``
schematic, and ``rc_shorted_noise`` uses the same patch against the noise row.
signoff's faults check catches both at every corner. The table gives the
figures of the fault run, at least 2.2 times the noise_hf limit at every
corner (66.2 uV at ff_hot_high_rc). With C0 directly on VBG the loop itself
carries the fault's noise, and the loop's unity-gain frequency of 138 to
184 kHz stays above the 80 to 100 kHz where DR-14 puts the edge of the catch.

.. list-table:: Noise with Rc shorted, from the fault run of ``rc_shorted_noise_hf`` in the signoff run at e3f87b8
   :header-rows: 1

   * - Corner
     - vn_uv (uV)
     - vn_hf_uv (uV)
   * - tt
     - 210.3
     - 122.1
   * - ss_cold
     - 231.0
     - 113.3
   * - ss_hot
     - 279.0
     - 87.3
   * - ff_cold
     - 159.7
     - 119.5
   * - ff_hot
     - 219.2
     - 150.4
   * - ss_cold_1v62
     - 230.0
     - 113.4
   * - ss_hot_1v62
     - 272.9
     - 86.1
   * - ff_cold_1v62
     - 159.5
     - 119.3
   * - ff_hot_1v62
     - 210.5
     - 141.6
   * - ff_hot_1v98
     - 219.6
     - 150.5
   * - ss_cold_low_rc
     - 188.9
     - 162.6
   * - ff_hot_high_rc
     - 251.0
     - 66.2

Power-up and settling
---------------------

``tb_tran`` ramps VDD from 0 V to its corner value in 1 us and runs for
400 us with a maximum step of 20 ns, starting from every node at 0 V. VREF
carries the benches' 1 pF. The settling time ``t_settle_us`` is the last time
that VREF lies more than 1 % from its value at the end of the run, and
``overshoot_mv`` is how far VREF rises above that value. ``t_core_us`` (VBG
first within 1 % of its end value) and ``t_release_us`` (VREF last rising
through VA, where A2 lets go of the turn-on source) split the time into the
phases of the settling budget. The bench reads only labelled nets: M1's
current is the voltage across R4 over R4's nominal 6.0 kohm.

The bench prints no settling figure unless the run ends in a running, steady
core: VBG above 1.0 V, M1's current above 1 uA, A2's output within 0.1 V of
VDD and VREF within 2 mV of VBG at the end, and VBG moving by less than 1 mV
peak to peak over the last 50 us. A stalled core would otherwise settle onto a
wrong value, and a ringing loop would pass every DC, AC and noise bench.
``tests/test_tran_bench.py`` runs the bench on stand-in cores just past each
of these limits, checks its figures against hand calculations of a one-pole
rise, and checks ``t_settle_us`` of the schematic at tt against the same
figure computed from the written waveform. Three guard cases in
``tests/test_guard_cases.py`` run it on planted copies, the first two at all
five corners. ``tran_startup_removed`` takes MPD off the gate bus, and the
core then stays stalled at every corner with VBG a few mV above VSS.
``tran_oscillation`` puts about 100 pF of MiM from Y to VSS, which drives the
loop's phase margin negative, and the core then rings on VBG at every corner,
where ``tran`` withholds its figure. That copy still prints every figure of
``op``, ``tc``, ``psrr`` and ``noise``, as the second review foresaw (R2-1),
so only the guard of ``tran`` and the phase margin row catch it.
``tran_small_margin`` takes the gate capacitor off the gate bus and puts
about 2.5 pF at Y. Its loop keeps a positive phase margin under 45 degrees at
every corner, yet the core rings at ss_cold, where ``tran`` withholds its
figure (design review, D-9). With the lvt mirror the same copy no longer rings
at ff_cold. It overshoots VREF by about 0.41 V there and then settles, so that
corner of the case stands as a listed miss in ``make test``.

The settling row holds at every corner, with the worst at ff_hot_high_rc
(60.2 us), where high passives give the largest tau. A2 releases the source
5.9 to 14.0 us after the start, and in this power-up from 0 V VREF never
rises above its end value (``overshoot_mv`` 0 at every corner). When the
supply stalls below the core's headroom (near 1.2 V) and returns within a few
microseconds, VREF was seen to rise above the specification's 1.30 V and to
settle more slowly than after a power-up from 0 V (design runs, not
committed). On the plateau A1 holds the gate bus low. When VDD returns, the
gate capacitor carries the bus up with it, and the turn-on source charges C0
above VBG. C0 then discharges only through Rc. The tables are in the included
files.

The budget below splits three slow corners into the plan's phases, from the
``tran`` figures of the signoff run at e3f87b8 and the tau of ``make pole``.
ss_cold_1v62 is where the charge binds and ss_hot_1v62 where the plan puts
the binding settling, and ff_hot_high_rc has the largest tau. The core comes
up within 1.7 us, far under the plan's 10 us, because the start-up pulls the
gate bus down while VDD ramps. The approach is the time from the release to the
end of settling. It takes fewer tau than ln(gap / 12 mV), because A2 lets go a
little after VREF passes VA, so VREF starts its approach nearer VBG than the
full gap.

.. list-table:: Settling budget, from the signoff run at e3f87b8 and ``make pole``
   :header-rows: 1

   * - Phase
     - ss_cold_1v62
     - ss_hot_1v62
     - ff_hot_high_rc
   * - Core and A1 up (``t_core_us``)
     - 1.5 us
     - 1.6 us
     - 1.3 us
   * - Charge of C0 to VA (``t_release_us`` - ``t_core_us``)
     - 12.5 us
     - 9.3 us
     - 8.2 us
   * - Approach to 1 % (``t_settle_us`` - ``t_release_us``)
     - 23.1 us
     - 47.0 us
     - 50.8 us
   * - tau of the filter alone (``make pole``)
     - 28.5 us
     - 31.1 us
     - 33.2 us
   * - Approach in tau
     - 0.81
     - 1.51
     - 1.53
   * - Gap VBG - VA (``gap_mv``)
     - 42.0 mV
     - 72.9 mV
     - 72.8 mV
   * - Settling (``t_settle_us``)
     - 37.1 us
     - 58.0 us
     - 60.2 us
   * - Margin to the row's 100 us
     - 62.9 us
     - 42.0 us
     - 39.8 us

Rc was sized for a tau of at most 35 us at ss_hot, and the budget now closes
with about 40 us of margin at every corner. The charge at 1.62 V and -40 C
takes 12.5 us, half of the plan's 25 us, because A2's second stage drives
M11's gate to VSS, so M10's whole current reaches C0 (DR-37).

The fault ``turnon_open`` (``tests/cases/turnon_open.patch``) takes M11's
drain off VREF in a copy of the ``turnon`` schematic, so VREF reaches VBG
through Rc alone. signoff's faults check catches it on ``spec:settling``. In
the run of the fault by ``signoff run`` at e3f87b8 (its logs under
``build/signoff/bandgap/faults/turnon_open``) the bench printed 111.0 us at tt,
133.2 and 133.3 us at ss_cold and ss_cold_1v62, 145.4 and 145.7 us at ss_hot
and ss_hot_1v62, and 155.2 us at ff_hot_high_rc, so the fault misses the row at
seven of the twelve corners. At the ff corners with low passives (84.2 to
92.2 us) and at ss_cold_low_rc (79.0 us) it settles within the row, because
tau is smallest there. The catch rests on the corners with high passives.

With the tail limiter MLIM shorted (the patch ``gate_limiter_shorted`` applied
to a copy of 541f3a9 and ``signoff sim signoff/bandgap.toml tran gate
--schematic`` run on it), the core powers up and settles at every one of the
twelve corners, in 17.4 to 60.2 us, and the gate bench finds one stable point
at each. The start-up therefore does not need MLIM with these sizes. MLIM
stays, because it removes the latched state that the gate bench found with the
first sizing at the cost of one small device (design review, D-6).

Turn-on limits and start-up studies
-----------------------------------

``make turnon`` (``design/bandgap/turnon_study.py``) runs the plan's three
limits of the turn-on path and its two start-up studies on the schematic
with the kit's models, and writes the tables included at the end of this
section (72 runs, the run named in each caption). Each run is built from the top cell's netlist and the ``tran``
bench as signoff builds them, with the study's own sources and measures added
to the text: a zero-volt source in M11's drain, 1 mV in series with A1's Y
input, and measures of M11's current while A2 lets go. The hand figures take
Rc and C0 from ``make pole``.
``tests/test_turnon_study.py`` checks each verdict on figures just past its
limit and on missing or garbled run output.

*Rise during A2's delay.* Once VREF passes VA, A2 needs a time td to turn M11
off, and VREF goes on rising while it does. The study takes td from the
crossing of VA to the time when M11's current falls under 10 % of its value
at the crossing, and sets the rise of VREF in that time against the gap
VBG - VA at the end of the run. With the second stage M11 stays fully on until
the crossing and is then cut within 0.10 to 0.21 us, under the plan's 0.37 us
at every corner. The rise is 11.3 to 13.2 mV against gaps of 42.0 to
73.5 mV, so it stays at least 29.6 mV under the gap (ff_cold), where the limit
asks 10 mV. At ff_cold the slew of VREF at the crossing, 98.5 mV/us, matches
the hand formula (M11's current plus Rc's) / (C0 + 1 pF) within 0.1 %.

*Leakage.* With the core at its working point at ff_hot, the current of M10
and M11 into VREF is 0.60 pA at 1.8 V and 0.78 pA at 1.98 V. The study holds
it to 170 pA, under the plan's 0.2 nA, which keeps the drop across Rc under
0.1 mV at Rc's highest value. As a hand check, the current times Rc from
``make pole`` gives VREF - VBG within 0.1 % of the simulated difference.

*A2's decision.* At ss_cold, with VREF forced across VA by a DC sweep and the
core at its working point, A2's output passes VDD / 2 at 1.17583 V, 8 uV from
VA, and comes within 0.1 V of VDD 0.47 mV above VA. Below VA the second stage
holds A2's output at VSS, and at VA + 10 mV it is already at 1.798 V. The trip
lies far inside the gap of 42.0 mV, so A2 lets go before VREF reaches VBG and
holds M11 off at the working point.

*Start-up with offset and mismatch.* The plan asks for power-up at -40 C with
1 mV in series with one input of A1, in each polarity, and over 30 mismatch
samples with fixed seeds. The study runs both at ss_cold and ff_cold. Every
run reaches the working point and settles. With the offset it settles in
17.3 to 35.5 us. Over seeds 1 to 30 it settles in 25.9 to 44.0 us at ss_cold
and 11.3 to 24.5 us at ff_cold (seed 5 the slowest at both). No sample
stalled, so the start-up was not changed. The case that removes the start-up
(``tran_startup_removed``, section Power-up and settling) shows that these
runs rest on it. The study runs at the five locked corners, and the tran bench
covers the project's seven.

.. include:: turnon_study_tables.rst

Solver failures
---------------

A Newton step can void a run with an ngspice error, and a false operating
point can converge without one, so ``make solver-count``
(``design/bandgap/solver_count.py``) counts both over the supply range on
the schematic, outside CI. It runs ``signoff sim --schematic`` twice, two
simulations at a time. The first run is the ``op`` bench with 100 mismatch
samples (signoff's samples 1 to 100 of seed 0) at the five corners of the
specification, each at 1.62, 1.8 and 1.98 V. The second is every other bench
of ``signoff/bandgap.toml`` once at the same 15 points without mismatch. That
makes 1,590 runs.

The count reads the log of each run and counts three kinds of failure:

- an ngspice error line, which starts with ``Error`` or ``Fatal`` or reports
  an aborted simulation or a time step too small (a failed measure counts
  too);
- figures that the bench withheld, which is its own guard line ("so no
  figure is printed"), a figure that a row of the specification reads and the
  run does not print, a figure printed without a number, a node that other
  runs of the bench print and this one does not, or no figure at all;
- a node voltage printed as ``vref``, ``vbg``, ``va``, ``x``, ``y``, ``gate``
  or ``a2out`` that lies more than 0.5 V below VSS or above the supply of its
  point. Current figures such as ``idd_ua`` are not held to the rails.

A log that is missing, stops before ngspice finished or is no ngspice log
counts as unread, and so does a sample without a folder. The script exits
non-zero on any failure or unread run, and with ``RST=FILE`` it writes the
tables below, whose first caption names the commit and the time of the run.
``tests/test_solver_count.py`` checks each count on logs in ``tests/cases``,
with a node just past and just inside each rail at each supply.

The run in the tables took 15 minutes and counted no failure: no ngspice
error line, no withheld figure and no node outside the rails in any of the
1,590 runs. Over the 1,500 mismatch samples of ``op`` VREF lay between 1.2074
and 1.2295 V, with a sigma of 3.06 to 3.53 mV at each of the 15 points (the
``vref`` figures in the same run's ``op`` logs under ``build/solver_count``).
The design before the supply-range change, with a pfet_01v8 mirror and Rc in
res_xhigh_po, failed this count (``make solver-count`` on the sources of
5c3b2d9): one ``op``
run overflowed the body of an Rc unit at ss_cold and 1.98 V, and ``loop``,
``psrr``, ``noise`` and ``tran`` withheld their figures at ss_cold and ff_cold
at 1.62 V, where A2's output stayed at 0.53 to 0.64 V and M11 never turned off
(DR-34, DR-35). ``op``'s sigma at ff_cold and 1.62 V was then 47 mV.

.. include:: solver_count_tables.rst

Open
----

Every row is met on the schematic at the twelve corners, and each stands in
``signoff/pending`` until the top cell is laid out and meets it after
extraction. The noise study and the PSRR split on its page were run on the
mirror and Rc of their time and have not been run again on the lvt mirror.
