Bandgap reference at transistor level
=====================================

The bandgap is drawn in xschem as a top cell ``bandgap`` (ports VDD, VSS and
VREF) built from the six cells of the plan's layout table. Every element is a
kit device. The cell schematics are written by ``design/bandgap/schematics.py``
from the sizes in ``design/bandgap/sizes.py``, which the layouts read too,
and ``pnp_core`` is the hand-drawn schematic of the signed-off PNP array. The
figures on this page come from the runs named in the caption of each table in
the included tables, which ``make figures`` writes from runs of the committed
sources.

Circuit
-------

M1 (eight 20/16 pfet_01v8 units) feeds VBG. R4 drops from VBG to VA, and from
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
ss_cold run landed on a false solution of the simulator (see below), and an
earlier sizing had put it 10 ppm/C above 112 units at ss_cold, so it was not
taken.

A1 is a single-stage amplifier. Its input is an nfet_01v8_lvt quad of four
60/8 devices (960 um2 of gate per side) in ABBA order, the Y side draining into
the diode of a 35/8 pfet load and the X side into the load's output, which is
the gate bus GATE of M1 to M4. A rise at Y therefore raises the gates and cuts
the core current, which closes the negative loop (finding DR-10 of the design
review of the plan). The tail is a 1 : 14 nfet_01v8 mirror fed by M2, a half
mirror unit of 10/16, and carries 8.0 uA at tt, 4.0 uA per side (``xmir.XML1``
and ``xmir.XML2`` in the table of ``make branches``). The noise study (its own
page) chose these sizes, the 20/16 mirror units and the seventh unit of Rc.
The mirror units run near the current density of A1's load, so the load's
diode and the gate bus sit at nearly the same level and the two halves of the
pair see the same drain-source voltage, which the PSRR needs at the cold
corners. The gate bus carries 32 pfet_01v8 MOS
capacitors of 20/8 returned to VDD, which set the dominant pole together with
the gates of the mirror. Above that pole the gates follow VDD, as the plan's
PSRR argument needs (section PSRR below).

The filter is Rc, seven res_xhigh_po units of 1.41 by 46 um, and C0, 49
cap_mim_m3_1 units of 25 by 25 um with the top plate on VREF.
``design/bandgap/pole.py`` (``make pole``) computes Rc, C0, tau and the pole at
each corner from the unit counts in ``sizes.py`` and from the model files that a
run at that corner reads: the sheet resistance and heads of the resistor, its
temperature coefficients, the passives spreads, and the MiM capacitance per
area and per perimeter. It applies Rc's model as ngspice 45 does, which turns
the body of the kit's res_xhigh_po into a behavioural source, so only the heads
move with temperature and the ss and ff poles stay put from -40 to 125 C. The
corners are those of ``signoff/bandgap.toml`` and the file it includes, so the
project's own corners join the table once they are written there.
``tests/test_pole.py`` compares each computed pole with an AC run of the
``rc_filter`` netlist, driven from an ideal source at VBG, and passes within
0.5 %. It also holds Rc in res_high_po units, whose head and body are plain
resistors of a sheet model, to a hand calculation from the kit's sheet
resistance and to AC runs at ss_hot and ff_cold. The table below is the output
of ``make pole``, which runs the same AC runs beside the computed poles. It gives the filter
alone, without the benches' 1 pF on VREF and without the output impedance at
VBG. The largest difference is 0.028 %, the poly-to-substrate capacitance of
Rc, which the code leaves out.

The laid-out ``rc_filter`` is compared the same way. ``make pole`` reads the
wiring capacitance that Magic's extraction adds from VREF to VSS, 2.808 pF,
from ``build/extracted/rc_filter.spice`` and adds it to C0 (the page on MiM
arrays explains where it comes from). The extracted pole is then 5.161 kHz at
tt, 4.014 and 4.015 kHz at ss and 6.834 and 6.836 kHz at ff (-40 and 125 C),
3.9 to 4.9 % below the schematic's. Each lies within 0.030 % of the AC run of
the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rc (kohm)
     - C0 (pF)
     - tau (us)
     - Pole (kHz)
     - AC run (kHz)
   * - tt
     - 476.0
     - 61.99
     - 29.50
     - 5.394
     - 5.393
   * - ss_cold
     - 547.3
     - 69.64
     - 38.11
     - 4.176
     - 4.175
   * - ss_hot
     - 547.2
     - 69.64
     - 38.10
     - 4.177
     - 4.176
   * - ff_cold
     - 404.6
     - 54.75
     - 22.15
     - 7.185
     - 7.183
   * - ff_hot
     - 404.5
     - 54.75
     - 22.14
     - 7.187
     - 7.185

The turn-on path follows the plan's section Fast turn-on. A2 is an nfet_01v8
quad of 2/2 devices with VREF on the side of its load's diode and VA on the
output side, so A2's output (A2OUT) is low only while VREF is below VA. A2's
tail is a 1 : 2 mirror of M3, a quarter unit. M10 is five mirror units on the
gate bus, which give about 4.0 uA at ss_cold (the unit current there is M1's
branch over 8 in the table of ``make branches``), above the 3.3 uA of DR-32.
M11 (2/2) switches it onto VREF, and both use long channels.

The start-up senses current, as the plan asks. M4, a quarter unit on the gate
bus, feeds the diode MS0, which MS1 to MS4 mirror four times onto the node ST.
Three 0.42/16 pfets in series with their gates on VSS pull ST up with a weak
fixed current. While the mirror current is small, ST is high and MPD pulls the
gate bus down. Once four times M4's current exceeds the reference, ST falls and
MPD lets go. At ss_cold the reference is 0.22 uA against 0.96 uA of mirrored
sense current, so the start-up releases at about a fifth of the working
current (``xton.XMR1`` and four times ``xmir.XM4`` in the table of
``make branches``). Once released it leaves only the reference current, at
most 0.26 uA over the corners, and it adds nothing at VREF.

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
with the present sizes, and MLIM may no longer be needed. We keep it until the
power-up bench shows the start-up without it.

Simulation hazard of res_xhigh_po
---------------------------------

The body of the kit's res_xhigh_po is a resistor whose value falls with the
voltage across it and turns negative above about 275 V across one of our Rc
units. With signoff's ngspice settings, Newton's steps from an all-zero start
sometimes reach such voltages. ngspice then reports an overflow, which voids the
run, or settles on a false point with VBG near -4000 V. A continued DC sweep
of temperature did the same at 5 C and above 110 C. Every bench therefore
starts Newton from VBG and VREF at 1.2 V with ``.nodeset``, and ``tb_tc``
solves one operating point per temperature. A nodeset is only the starting
guess, so the result is still a solution of the circuit, and the tc bench still
withholds its figures when VBG ends below 1.0 V. The guard cases start VBG at
0 V to show that. ``tb_tc``, ``tb_op``, ``tb_psrr`` and ``tb_noise`` also
withhold their figures when an operating point fails or when VREF or a labelled
net lies more than 0.5 V outside the rails. Each turns off ngspice's fallback
for a failed operating point, a short transient whose end state would
otherwise pass as one.

The nodeset lowers the risk but does not remove it. With R2 at 111 units the
ss_cold run still found VBG at -2217 V at one temperature. Such a point never
passes a row, because the rails check or the VREF limits catch it, but a change
of sizing can make a bench fail that way, and the benches still to be built
will meet the same model.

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

At every corner the rows that these benches measure are met on the schematic:
VREF stays between 1.216 and 1.224 V, the TC is 26 to 31 ppm/C, the supply
current is at most 28.1 uA (ff corners), the PSRR at 10 kHz is at least
56.4 dB (ff_cold), the noise from 100 Hz to 10 MHz at most 33.5 uV and from
100 kHz to 10 MHz at most 6.3 uV (both ff_hot), and the loop has 59 to 64
degrees of phase margin with a unity-gain frequency of 146 to 195 kHz, above
the 100 kHz that the plan asks at ff_hot. The tables below give each corner.
The gate bus sits 0.21 V above A1's tail node at ss_cold (``make branches``), above the
0.15 V of DR-31. A1's tail node is lowest at ss_hot, 0.177 V. ss_cold and
ss_hot give the same tc figures, and so do ff_cold and ff_hot, because each
sweep spans both temperatures at its process.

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
(section Simulation hazard of res_xhigh_po), which no bench could work round.
Rc is therefore res_high_po, like R1 to R4. Its head and body are plain
resistors, which signoff's simulation gives their thermal noise and
temperature coefficients, so signoff's figures include Rc's noise and its
change with temperature, and the second simulation and the linear copy were
removed.

Noise and PSRR
--------------

The noise study (its own page) sized A1, the tail reference, the mirror units
and Rc against the noise and supply rows together. Before it (sizing
``issue6`` of the study's run of b5d1cd4), the schematic read 41.8 uV of noise
at ff_hot and missed the PSRR row at ff_cold with 43.4 dB. The chosen sizes
meet both rows (the tables above). The study's page gives the contribution of each device group, A1 alone, and the
check of Rc's noise against 4kTR.

At ff_hot the filter gives only 7.3 dB at 10 kHz, so the core must give most
of the rejection. The study's
split at that corner (the same run, sizing ``chosen``) shows 36.2 dB from M1's
output conductance alone (the gates held exactly on VDD), 26.1 dB of loop gain,
and 77.0 dB for the closed loop at VBG, 14.7 dB more than the two together.
The gates in the closed loop
move 3159 ppm more than VDD, 99.3 % of the gds / gm of M1 that cancels its
output conductance. By an estimate from the magnitudes, most of that excess
comes from A1's own path from VDD to the gate bus rather than from an error at
VBG. That path rests on the balance of the pair's two halves, which set the
worst PSRR, 56.4 dB at ff_cold.

The fault ``rc_shorted_noise_hf`` shorts Rc in a copy of the ``rc_filter``
schematic, and ``rc_shorted_noise`` uses the same patch against the noise row.
signoff's faults check catches both. With the patch, the noise bench gave the
figures below (``signoff sim signoff/bandgap.toml noise --schematic`` on a
copy with the patch, run again at 5557ab2 with the same figures), at least
2.1 times the noise_hf limit at every
corner. With C0 directly on VBG the loop itself carries the fault's noise.
With the sizes before the study, the spectrum with the patch peaked between 100
and 141 kHz (a run of the patch's copy, not committed), near the loop's
unity-gain frequency, which is 146 to 195 kHz here, above the 80 to 100 kHz
where DR-14 puts the edge of the catch.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vn_uv with Rc shorted (uV)
     - 228.2
     - 192.1
     - 311.1
     - 176.8
     - 273.6
   * - vn_hf_uv with Rc shorted (uV)
     - 151.1
     - 64.4
     - 112.0
     - 142.4
     - 233.9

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
loop's phase margin to -25 to -46 degrees, and the core then rings with 853
to 1049 mV peak to peak on VBG at every corner (``signoff sim
signoff/bandgap.toml loop`` and ``tran`` with ``--schematic`` on the case's
copy). That copy still prints every figure of ``op``, ``tc``, ``psrr`` and
``noise`` and meets their rows on the schematic, as the second review foresaw
(R2-1). Only the guard of ``tran`` and the phase margin row catch it.
``tran_small_margin`` takes the gate capacitor off the gate bus and puts
about 2.5 pF at Y. Its loop keeps 4.7 to 18.6 degrees of phase margin, yet
the core rings at ss_cold and ff_cold, where ``tran`` withholds its figure
(design review, D-9).

The settling row holds at every corner, with the worst at ss_hot (79.8 us).
A2 releases the source 7.9 to 18.1 us after the start, and VREF never rises
above its end value (``overshoot_mv`` 0 at every corner). The tables are in
the included files.

The budget below splits the two slow corners into the plan's phases, from
the ``tran`` table (``make figures`` at 6be9ab2, whose figures the runs at
5b099f8 gave too) and the tau of ``make pole``. The
core comes up within 1.7 us, far under the plan's 10 us, because the start-up
pulls the gate bus down while VDD ramps. The approach is the time from the
release to the end of settling, and its count of tau follows from the gap
VBG - VA at the end, ln(gap / 12 mV), with the output impedance and the
benches' 1 pF adding a little to tau.

.. list-table::
   :header-rows: 1

   * - Phase
     - ss_cold
     - ss_hot
   * - Core and A1 up (``t_core_us``)
     - 1.5 us
     - 1.7 us
   * - Charge of C0 to VA (``t_release_us`` - ``t_core_us``)
     - 16.1 us
     - 13.0 us
   * - Approach to 1 % (``t_settle_us`` - ``t_release_us``)
     - 45.5 us
     - 65.1 us
   * - tau of the filter alone (``make pole``)
     - 38.1 us
     - 38.1 us
   * - Approach in tau
     - 1.19
     - 1.71
   * - Gap VBG - VA (``gap_mv``)
     - 42.0 mV
     - 72.9 mV
   * - Settling (``t_settle_us``)
     - 63.0 us
     - 79.8 us
   * - Margin to the row's 100 us
     - 37.0 us
     - 20.2 us

The binding corner is ss_hot, where Rc keeps its 27 C value at 125 C and the
gap is widest, so the approach takes 1.7 tau of 38 us. The seventh unit of Rc
that the noise row needs (design review, D-7) therefore leaves 20 us of
margin.

The fault ``turnon_open`` (``tests/cases/turnon_open.patch``) takes M11's
drain off VREF in a copy of the ``turnon`` schematic, so VREF reaches VBG
through Rc alone. signoff's faults check catches it on ``spec:settling``. In
the run of the fault by ``signoff run`` (its logs under
``build/signoff/bandgap/faults/turnon_open``) the bench printed 138.3, 178.0,
178.5, 103.3 and 104.5 us at tt, ss_cold, ss_hot, ff_cold and ff_hot. The
catch rests on the ss corners and tt. At the ff corners the fault misses the
row by only 3 to 5 us, because tau is smallest there.

With the tail limiter MLIM shorted (the patch ``gate_limiter_shorted`` applied
to a copy and ``signoff sim signoff/bandgap.toml tran --schematic`` run on it),
the core powers up and settles at every corner, in 34.1 to 79.8 us. The
start-up therefore does not need MLIM with these sizes. MLIM stays, because it
removes the latched state that the gate bench found with the first sizing, and
the supply range of the plan will move the mirror to other devices (design
review, D-6).

Turn-on limits and start-up studies
-----------------------------------

``make turnon`` (``design/bandgap/turnon_study.py``) runs the plan's three
limits of the turn-on path and its two start-up studies on the schematic
with the kit's models, and writes the tables included at the end of this
section (72 runs, four at once, the run named in each caption). Each run is built from the top cell's netlist and the ``tran``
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
VBG - VA at the end of the run. The rise is 1.31 to 2.75 mV against gaps of
42.0 to 73.5 mV, so it stays at least 40.7 mV under the gap (ss_cold and
ff_cold), where the limit asks 10 mV. td is 0.15 us at ff_cold, where the plan
binds it to about 0.37 us. At ss_cold it is 0.49 us, above that figure, but A2
is a single stage and turns M11 off gradually as VREF nears VA: M11 carries
12.2 uA with VREF at VA / 2 and only 0.19 uA at the crossing, so the rise
there is 1.3 mV. At ff_cold the slew of VREF at the crossing, 15.4 mV/us,
matches the hand formula (M11's current plus Rc's) / (C0 + 1 pF) within 2 %.

*Leakage.* With the core at its working point at ff_hot, the current of M10
and M11 into VREF is 0.60 pA at 1.8 V and 0.78 pA at 1.98 V. The study holds
it to 170 pA, under the plan's 0.2 nA; with Rc at 547 kohm, its value at
125 C with high passives, that keeps the drop across Rc under 0.1 mV. As a
hand check, the current times Rc from ``make pole`` gives VREF - VBG within
0.1 % of the simulated difference.

*A2's decision.* At ss_cold, with VREF forced across VA by a DC sweep and the
core at its working point, A2's output passes VDD / 2 at 1.17823 V, 2.22 mV
above VA, and comes within 0.1 V of VDD 9.5 mV above VA. The trip lies well inside the gap of 42.0 mV, so
A2 lets go before VREF reaches VBG and holds M11 off at the working point
(A2's output 1.787 V at VA + 50 mV).

*Start-up with offset and mismatch.* The plan asks for power-up at -40 C with
1 mV in series with one input of A1, in each polarity, and over 30 mismatch
samples with fixed seeds. The study runs both at ss_cold and ff_cold. Every
run reaches the working point and settles. With the offset it settles in
36.4 to 63.6 us. Over seeds 1 to 30 it settles in 57.4 to 69.2 us at ss_cold
and 32.8 to 39.9 us at ff_cold (seed 11 the slowest at both). No sample
stalled, so the start-up was not changed. The
case that removes the start-up (``tran_startup_removed``, section Power-up
and settling) shows that these runs rest on it.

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

The run in the tables took 18 minutes. The ``op`` bench of that commit
prints the gate and A2's output as ``gate_v`` and ``a2out_v``, so only the
five nodes in the first table were held to the rails. One of the 1,500
``op`` runs failed with an error line, at ss_cold and 1.98 V (sample 92),
where Newton's steps overflowed the body of an Rc unit in res_xhigh_po
(``out of range for ^``). The run still printed VREF at 1.224 V after gmin
stepping. No node of any run lay outside the rails. The eight runs that
withheld their figures are those of ``loop``, ``psrr``, ``noise`` and
``tran`` at ss_cold and ff_cold at 1.62 V, and each was withheld by the
bench's own guard. The core runs there (VBG 1.2136 to 1.2145 V, M1 at 6.3 to 8.2 uA in the
operating points of ``psrr`` and ``noise``), but A2's output stays at 0.53 to
0.64 V instead of within 0.1 V of VDD. M11 therefore still feeds VREF, and
at ff_cold the power-up ends with VREF at 1.252 V against VBG at 1.214 V.
These are failures of the running-core test at the low supply, not of the
solver.

.. include:: solver_count_tables.rst

Open
----

Every row is met on the schematic at the five corners, and each stands in ``signoff/pending`` until the top cell is laid out. The
project's own corners at 1.62 and 1.98 V and the passives crossings are not
in the configuration yet, so no row has been held there.
