Noise study of the bandgap
==========================

The noise row (at most 40 uVrms at VREF from 100 Hz to 10 MHz) is the hardest
row of the specification, and the supply row (at most 30 uA) bounds every lever
that lowers it. This study sizes A1, the core current and the filter against
both rows together. ``design/bandgap/noise_study.py`` runs it, and ``make
study`` writes ``noise_study_tables.rst``, which is included at the end of this
page, from the committed sources. The figures on this page come from that run,
whose commit the captions name, unless the text names another run.

Method
------

Each sizing is a set of overrides of ``design/bandgap/sizes.py``. The script
copies the project into its own folder, writes the overrides into the copy's
``sizes.py``, rebuilds the schematics and bench netlists there with ``make``,
and runs the benches ``tc``, ``psrr``, ``noise`` and ``loop`` at the five
corners with the kit's models, in decks built as signoff builds them. For the
sizing before this study and the chosen one, the script also

- splits the block's noise from 100 Hz to 10 MHz by device group at ff_hot and
  ss_cold, from ngspice's per-device noise summary,
- runs A1 alone as a unity-gain follower (the quad and its tail mirror with two
  load pfets, X tied to the output, Y held at the block's Y level and the tail
  reference fed with the block's M2 current at that corner) and splits its
  input noise into pair, load and tail,
- splits the rejection of VDD at ff_hot between M1's output conductance, the
  loop gain and the filter, and
- compares Rc's noise density at VREF at 100 Hz, far below the filter pole,
  with sqrt(4kTR) of Rc's DC resistance. The check fails the study if it is
  more than 5 % off, and
- compares the quad's noise density at VREF at 100 Hz with A1 alone's pair
  noise times the gain G + 1 + R4/R1, worked out by hand from the operating
  point (VBG, X and VT ln(8 R2/R1)). The hand gain leaves out the change of
  VEB with the branch currents, so this check allows 15 %.

A sizing whose netlists or runs fail keeps its row in the table with the reason.
A bench that withholds its figures (its guard found no running core) is such a
failure.

The run of b5d1cd4, whose tables close this page, was made while Rc was
res_xhigh_po. signoff's ngspice leaves the body of that model without thermal
noise and temperature coefficients, so that run also ran every bench in a
second simulation with a linear copy of the model, and its tables and this
page give both ("signoff" and "second"). The design page, section Resistor
model, explains why Rc is now res_high_po and the script runs signoff's
simulation alone. Each sizing also takes the devices of today's ``sizes.py``
that it does not override: the pfet_01v8_lvt mirror and loads, A2's second
stage, and Rc's unit of res_high_po 0.35 by 47 um, so that the sizing
``chosen`` (eight units of Rc) is the design. The study has not been run again
since that change, so the tables describe the run of b5d1cd4.

Where the noise comes from
--------------------------

Before this study the block read 47.5 uV at ff_hot in the second simulation and
41.8 uV in signoff's. A1 gave 61 % of the noise power there (input quad 43 %,
load 18 %), R3 22 %, R2 8 %, the PNPs 5 % and Rc 4 % (groups table of sizing
``issue6``). The quad's share is almost all channel thermal noise, so it falls
with the pair's current and with a higher gm/Id. The load adds thermal and
flicker noise in the ratio of its gm to the pair's.

The same run showed that the schematic missed the PSRR row at the cold corners
(43.4 dB at ff_cold, 51.1 dB at ss_cold), which the plan had not expected. The
A1 load (20/8 at 2 uA) ran at four times the current density of the 20/4
mirror units, so its diode node LD sat 82 mV below the gate bus at ff_cold.
The two halves of the lvt pair then had drain-source voltages of 0.19 and
0.27 V and output conductances of 0.43 and 0.35 uS. That difference, divided by
the pair's gm of 54 uS, acts as an input offset of 1.5 mV per volt of VDD, the
same as the difference between X and Y in an AC run (design runs of the psrr
deck at ff_cold that also printed the devices' gm and gds, not committed). Mirror
units of 20/16 bring M1 to the load's density and the PSRR to 62 dB at the worst
corner (sizing ``mirror16``), at the cost of more gate capacitance, which lowers
the loop's unity-gain frequency.

Levers
------

Each lever below was run in both simulations. The first table at the end of
the page gives every sizing's worst corner.

- Core current (``core125``). All core resistor units 6 um long instead of
  7.5 um raise the core current by 1.25 times, and every mirrored branch with
  it. The noise fell only from 47.5 to 44.5 uV for 5.2 uA more at ff_hot, and
  the TC rose to 61 ppm/C at ff_hot. We did not look for the cause of the TC
  change, because the lever had already failed on noise and current. The core
  current stays as it was.
- Tail current. A 1 : 6 tail mirror with the old load (``tail6``) left the tc
  bench without an operating point at tt, because the 20/8 load could not carry
  the larger tail. With wider loads (``m16_tail6_load30``,
  ``m16_tail7_load35``) the noise fell to 43.6 and 42.7 uV.
- Tail reference. M2 as a half unit (10/16) into a 1 : 14 mirror gives each
  side of the pair 3.5 times a mirror unit's current while the reference costs
  half a unit (``half_ref``). A 1 : 16 mirror (``half_ref_tail16``) reached
  40.0 uV at 29.8 uA and 48 degrees of phase margin, too close to both limits.
- Quad gate area. 80/8 devices (``m16_tail6_in80``, ``half_ref``) lowered the
  noise by about 2 uV but the PSRR to 52 dB at ff_cold. We did not split that
  loss further. 60/8 (``chosen``) keeps 57 dB.
- Load length. A 35/16 load (``chosen_load16``) sent the core at ff_hot to a
  state with VBG at 1.74 V and M1 at 23.7 uA, which the noise bench's guard
  refused. Longer loads need M1 longer still to keep the densities matched.
- R2/R1 = 2 against 4 (``chosen_r2r1_2``, R1 to R4 of 32, 64, 12 and 3 units,
  the same PTAT voltage and gap). It read 39.9 uV against 38.5 uV for R2/R1 = 4,
  with 1.1 uA more at ff_hot and 37 ppm/C. R2/R1 = 4 stays.
- A1's tail from a bias that grows less than PTAT (``chosen_flat_tail``, an
  ideal 0.875 uA source, M2's current at ff_hot, at every temperature and
  process). ff_hot keeps its tail, so its noise hardly moves (38.0 against
  38.5 uV in the second simulation), while the cold corners get more tail
  current than the PTAT tail gives them and the PSRR falls to 41 dB at
  ff_cold. The supply row binds at ff_hot, where a PTAT tail already gives its
  largest current, so the lever buys nothing, and it has no drawn circuit.
- Filter. Rc of 7 units instead of 6 (``half_ref_rc7``, ``chosen``) lowers the
  pole by 7/6 and the noise by about 7 %. It raises tau at ss_cold in the
  second simulation from about 38.6 to 46 us, above the plan's 39 us, and a
  review of the change put the budget's total at about 92 us at ss_hot in
  signoff's simulation (design review, D-7). The settling bench of the next
  issue must show that the turn-on path still settles within 100 us.

Choice
------

We chose the sizing ``chosen``: mirror units of 20/16 (M1 eight units, M10
five, M3 and M4 quarter units of 5/16), M2 a half unit of 10/16 into a 1 : 14
tail mirror, an A1 load of 35/8, quad devices of 60/8 and Rc of 7 units. It
meets every row in both simulations. The noise reads at most 33.5 uV in
signoff's simulation and 38.5 uV in the second, both at ff_hot, and 100 kHz to
10 MHz at most 6.3 and 8.1 uV. PSRR at 10 kHz is at least 56.4 and 57.4 dB
(ff_cold), the supply current at most 28.1 uA (ff corners), the TC at most
30.8 ppm/C, and the loop keeps 59 degrees of phase margin with a unity-gain
frequency of at least 146 kHz. The gate bus sits 0.20 V above A1's tail node
at ss_cold. The margin to the noise row is 1.5 uV in the second simulation, so
a layout that adds noise (a longer Rc string's parasitics, or wiring at the
inputs of A1) has little room.

At ff_hot the quad now gives 33 % of the noise power, R3 28 %, the load 14 %,
R2 10 %, Rc 7 % and the PNPs 6 %. Resistor noise has become as large as A1's,
and the next step down would need more core current, which the PNP array's
knee and the supply row both bound.

A1 alone reads 87 nV/rtHz at 100 Hz (the load gives 57 % of it)
and 30 nV/rtHz at 10 kHz (the pair gives 76 %) at ff_hot, referred to its
input. Both simulations give the same figures, because A1 has no res_xhigh_po.

Rejection of VDD
----------------

At ff_hot the filter gives 7.3 dB at 10 kHz in signoff's simulation and 5.6 dB
in the second, so the core must give the rest. With the gates held exactly on
VDD, M1's output conductance (0.336 uS) into the open loop at VBG gives
36.2 dB. The loop gain adds 26.1 dB (mag(1 + T) at 10 kHz from the loop
bench), 62.3 dB for both. The closed loop reaches 77.0 dB at VBG. The gates in
the closed loop move 3159 ppm more than VDD, 99.3 % of the 3180 ppm (gds / gm
of M1) that would cancel M1's output conductance. From the magnitudes, the loop
error at VBG accounts for about a fifth of that excess through A1's gain, and
A1's own path from VDD to the gate bus gives the rest. That path rests on the
balance of the two halves of the pair, so it is the same balance that sets the
PSRR at ff_cold, where the chosen sizing has its worst figure.

Hand check
----------

In the second simulation Rc's noise at VREF at 100 Hz equals sqrt(4kTR) of its
DC resistance within 0.1 % at both corners (84.1 nV/rtHz for 321.7 kohm at
ff_hot). signoff's simulation gives 3.9 nV/rtHz there, the defect of
res_xhigh_po that the page on the resistor string shows on one unit.

The quad's noise at VREF at 100 Hz is 7.02 times A1 alone's pair noise at
ff_hot and 6.81 times at ss_cold, where the hand gain G + 1 + R4/R1 gives 6.34
and 6.22. An AC run with a source in series with Y gave 6.97 and 6.78 (a design
run on a copy with that source, not committed), so the hand gain is about 9 %
low, as expected, and the A1 follower and the block agree.

Not done
--------

The start-up and the turn-on path were not rerun with the new sizes beyond the
guards of the benches, and the settling row has no bench yet. The PSRR and
noise figures are on the schematic only.

.. include:: noise_study_tables.rst
