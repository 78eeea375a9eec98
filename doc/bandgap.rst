Bandgap reference at transistor level
=====================================

The bandgap is drawn in xschem as a top cell ``bandgap`` (ports VDD, VSS and
VREF) built from the six cells of the plan's layout table. Every element is a
kit device. The cell schematics are written by ``design/bandgap/schematics.py``
from the sizes in ``design/bandgap/sizes.py``, which the layouts will read too,
and ``pnp_core`` is the hand-drawn schematic of the signed-off PNP array. The
figures on this page come from the runs named in the caption of each table in
the included tables, which ``make figures`` writes from runs of the committed
sources.

Circuit
-------

M1 (eight 20/4 pfet_01v8 units) feeds VBG. R4 drops from VBG to VA, and from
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
40/8 devices (640 um2 of gate per side) in ABBA order, the Y side draining into
the diode of a 20/8 pfet load and the X side into the load's output, which is
the gate bus GATE of M1 to M4. A rise at Y therefore raises the gates and cuts
the core current, which closes the negative loop (finding DR-10 of the design review of the
plan).
The tail is a 1 : 4 nfet_01v8 mirror fed by M2, one mirror unit, and
carries 4.4 uA at tt, 2.2 uA per side (op table, ``i_a1_ua``), a little under
the plan's 2.5 uA per side. The noise study, still to be built, can raise it
within the 6 uA that the supply row leaves at the ff corners. The gate bus
carries 32 pfet_01v8 MOS capacitors of 20/8 returned to VDD, which set the
dominant pole. The kit's model gives one of them 0.88 pF at the bus level of
tt (0.713 V), about 28 pF for the 32, where Cox W L with the model's 4.23 nm
oxide gives 1.31 pF each: at a source-gate voltage of 1.09 V the device sits
near threshold (an AC run of one unit at tt, not committed). Above that pole
the gates follow VDD, as the plan's PSRR argument needs.

The filter is Rc, six res_xhigh_po units of 1.41 by 46 um (408 kohm at tt and
27 C in signoff's simulation and 406 kohm in the second, an operating point of
the ``rc_filter`` netlist in both, not committed), and C0, 49 cap_mim_m3_1
units of 25 by 25 um with the top plate on VREF. An AC run of the filter alone
gave the poles below (a design run of the ``rc_filter`` netlist driven from VBG
in both simulations, not committed). In signoff's simulation Rc has no
temperature coefficient, so the ss and ff poles do not move with temperature.
The linear copy of the model (section Second simulation) gives the spread of
the plan's filter table. No row reads the pole yet. The pole code, still to be
built, will compute it per corner in both simulations.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Pole in signoff's simulation (kHz)
     - 6.30
     - 4.87
     - 4.88
     - 8.39
     - 8.39
   * - Pole in the second simulation (kHz)
     - 6.32
     - 4.12
     - 6.37
     - 7.21
     - 10.5

The turn-on path follows the plan's section Fast turn-on. A2 is an nfet_01v8
quad of 2/2 devices with VREF on the side of its load's diode and VA on the
output side, so A2's output (A2OUT) is low only while VREF is below VA. A2's
tail is a 1 : 2 mirror of M3, a quarter unit. M10 is five mirror units on the
gate bus, which give about 4.0 uA at ss_cold (the unit current there is
i_core_ua / 8 in the op table), above the 3.3 uA of DR-32. M11 (2/2) switches
it onto VREF, and both use long channels.

The start-up senses current, as the plan asks. M4, a quarter unit on the gate
bus, feeds the diode MS0, which MS1 to MS4 mirror four times onto the node ST.
Three 0.42/16 pfets in series with their gates on VSS pull ST up with a weak
fixed current. While the mirror current is small, ST is high and MPD pulls the
gate bus down. Once four times M4's current exceeds the reference, ST falls and
MPD lets go. At ss_cold the reference is 0.22 uA against 1.06 uA of mirrored
sense current, so the start-up releases at about a fifth of the working
current (op table, i_startup_ua and four times i_sense_ua). Once released it
leaves only the reference current, at most 0.26 uA over the corners, and it
adds nothing at VREF.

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
stable point at each corner (gate table). The guard case with MLIM shorted in a
copy finds two again, the second with the gate bus near 0.11 V, which shows
that the bench tells the states apart. Both are tests in ``make test``.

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
0 V to show that. ``tb_tc`` also withholds its figures when an operating point
fails or lies more than 0.5 V outside the rails, and ``tb_op`` when its
operating point fails. Both turn off ngspice's fallback for a failed operating
point, a short transient whose end state would otherwise pass as one.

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
     - ``vref``, ``idd_ua``, each VDD branch (``i_*_ua``) and their sum,
       and the levels of VBG, VA, X, Y, the gate bus, A1's tail and A2OUT
     - nothing when the operating point fails
   * - ``tb_tc``
     - one operating point per 5 C from -40 to 125 C
     - ``vref_min``, ``vref_max``, ``tc_ppm`` (box method), ``idd_max_ua``
     - nothing when VBG is below 1.0 V anywhere, or when a point fails
       or lies more than 0.5 V outside the rails
   * - ``tb_loop``
     - two AC runs, Tian's method at the gate bus
     - ``pm_deg``, ``ugf_khz``, ``gain_lf_db``
     - nothing unless the loop gain at 1 Hz is positive, real within
       5 degrees and above 20 dB
   * - ``tb_gate``
     - DC sweep of a source on the gate bus
     - ``stable_points``, ``unstable_points``, ``gate_stable_v``
     - none

The loop bench runs as a signoff command, ``python3 -m zebkit.loop``. It
flattens the top cell's netlist and moves every MOS gate on GATE onto a second
node GATE_B, so that A1's output and every drain stay on one side of the break
and the gates of M1 to M4, M10 and the gate capacitor are on the other. The
same rule serves the extracted netlist, where the bus is one node. The two
injections give the return ratio exactly, whatever loads the break.

Results on the schematic
------------------------

At every corner the rows that these benches measure are met on the schematic:
VREF stays between 1.222 and 1.229 V, the TC is 25 to 34 ppm/C, the supply
current is at most 24.0 uA (ff corners), and the loop has 59 to 64 degrees of
phase margin with a unity-gain frequency of 190 to 290 kHz, above the 100 kHz
that the plan asks at ff_hot. The loop sees Rc as a load at VBG, so its figures
move a little in the second simulation, to 59.6 to 63.9 degrees and 195 to 284
kHz (section Second simulation). The tables below give each corner. The gate
bus sits 0.28 V above A1's tail node at ss_cold (op table), above the 0.15 V of
DR-31. A1's tail node is lowest at ss_hot, 0.186 V, where the model gives the
tail devices a saturation voltage of 0.098 V (a design run of the op deck that
also printed vdsat, not committed). ss_cold and ss_hot give the same tc
figures, and so do ff_cold and ff_hot, because each sweep spans both
temperatures at its process.

.. include:: bandgap_figures.rst

Second simulation
-----------------

signoff simulates res_xhigh_po with the kit's model, whose body ngspice 45
turns into a behavioural source without thermal noise and without temperature
coefficients. Rc is the only res_xhigh_po in the block, so signoff's figures
leave out Rc's thermal noise, the kT/C of C0 that comes with it, and the fall
of Rc with temperature. We therefore run every bench a second time with a
linear copy of the kit's model, as the plan's section Resistor model asks.

``design/models/res_xhigh_po_linear.py`` writes the copy,
``design/models/res_xhigh_po_linear.spice``, from the kit's model files, and a
test holds the committed copy equal to its output. The copy keeps the
subcircuit's name, ports and parameters, the two heads, the body with its sheet
resistance and mismatch term, tc1 (which follows the sheet resistance, so
-2.62e-3 with high and -2.32e-3 with low passives), tc2, tnom = 25 C and the
poly-to-substrate capacitance at both ends. It drops the voltage coefficients,
and every expression is written inline. ngspice keeps the first definition of
a subcircuit, so the copy is read ahead of every kit file. Read behind them, it
makes ngspice 45 abort with undefined parameters, and the warning about the
redefinition appears in both cases, so the warning proves nothing.

``make linear`` runs ``zebkit/linear_sim.py``. It reads the corners, benches
and rows from ``signoff/bandgap.toml`` and builds each run as signoff does,
from the same cell netlist, bench deck, kit files and ngspice start-up file,
with the copy ahead of the kit files. Every bench runs at the five corners, and
``op`` also runs the 30 mismatch samples of ``vref_sigma`` at tt. Each run has
one ngspice thread, and the runs share the cores.

Before the benches, the same command checks one unit of l = 50 um through each
of the kit's fixed-width wrappers, in the kit's model and in the copy:

- the copy's noise at 1 kHz and 27 C within 5 % of 4kTR,
- its resistance at 25 C within 1 % of the kit's, because the kit's body stays
  at its 25 C value and a correct copy reads 0.49 % below the kit at 27 C,
- R(-40 C) / R(25 C) and R(125 C) / R(25 C) within 1 % of what the kit's
  coefficients give at each passives corner.

It then prints every row beside signoff's figure for the same corner. It fails
on a run that does not finish, a figure that cannot be read, signoff figures
made from other netlists, a row that misses without a row
``zebkit:linear:ROW`` in ``signoff/pending``, and such a row while the row is
met. CI runs it after signoff.

Every row that ``op``, ``tc`` and ``loop`` measure is met in both simulations
at every corner, as the first table below shows. VREF and the supply current
agree to six digits and the TC to 0.001 ppm/C, because Rc carries no DC
current. The phase margin moves by up to 0.6 degrees, because Rc sets how much
of C0 the loop sees at VBG, and the unity-gain frequency spans 195 to 284 kHz
there (loop table of the second simulation). With an empty file in place of the
copy, the decks of the second simulation give signoff's figures exactly, which
a test checks for ``tc`` and ``loop`` at one corner each.

``vref_sigma`` reads 3.0 mV in the second simulation against 4.0 mV in
signoff's. Rc carries no DC current there either, but the copy draws its
mismatch terms inline, in another order than the kit's .param block, so the
two runs draw different sets of 30 samples from the same distribution. With
the kit's model in place of the copy, the 30 samples of the second simulation
are signoff's, with the same 3.995 mV (a design run, not committed). Both
figures are well under the stretch row's 8 mV.

The second table shows the defect that the copy works around. Through the
``_0p69`` wrapper the kit's model gives 1.75 nV/rtHz where 4kTR gives
51.0 nV/rtHz, and R(125 C) / R(25 C) of 0.9997 where its coefficients give
0.780. The defect stands in ``signoff/pending`` as ``zebkit:tool:res_xhigh_po``,
with the second simulation as the check that stands in for signoff's. The
tables after these two give every figure of each bench in the second
simulation, as the tables of section Results on the schematic give them for
signoff's.

.. include:: bandgap_linear.rst

Open
----

PSRR, noise and settling have no bench yet, and their rows stand in
``signoff/pending``. A draft noise deck, with VREF loaded by 1 pF and run in
both simulations with the header of ``zebkit/linear_sim.py`` on this schematic
(a design run, not committed), gave the integrated noise at VREF below, against
the specification's 40 uV and 30 uV. signoff's figures leave out the thermal
noise of Rc. With it, the second simulation reads up to 5.7 uV more at the hot
corners, and both simulations exceed 40 uV at ff_hot. At ss_hot the second
simulation exceeds it too. At the cold corners the second simulation reads
slightly less, because Rc is larger there and lowers the filter pole. The noise
study therefore starts above the limit, as the plan expects, and the hot
corners bind.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 100 Hz to 10 MHz, signoff's simulation (uV)
     - 32.6
     - 27.0
     - 36.3
     - 30.7
     - 41.8
   * - 100 Hz to 10 MHz, second simulation (uV)
     - 33.6
     - 26.0
     - 41.9
     - 29.7
     - 47.5
   * - 100 kHz to 10 MHz, signoff's simulation (uV)
     - 5.6
     - 3.8
     - 5.7
     - 5.9
     - 8.6
   * - 100 kHz to 10 MHz, second simulation (uV)
     - 5.8
     - 3.4
     - 7.5
     - 5.3
     - 11.0
