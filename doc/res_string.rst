Interdigitated poly resistor string
===================================

``res_string`` draws several resistors of one string as one row of identical
res_high_po or res_xhigh_po units, so that a gradient along the row shifts
every resistor alike and their ratios hold. Each resistor is a whole number of
units in series. Pairs of slots mirrored about the centre of the row go to
the resistors in turn, and a resistor with an odd count also takes the centre
slot, so every resistor's centroid falls on the centre. At least one dummy
unit closes each end of the row with both heads on VSS, and a p-substrate
guard ring surrounds the row and its tracks.

In the bandgap we use it twice. ``rstring`` holds R1 to R4 of the core in
res_high_po, and ``rc_filter`` holds Rc as a string of its own with C0 beside
it (see the page on MiM arrays). A third cell, ``rstring_xhigh``, draws the
same four resistors in res_xhigh_po. No bench simulates it, because the kit's
xhigh_po model loses its body noise and temperature coefficient in signoff's
ngspice (section Models in simulation), but it proves that string in DRC, LVS
and extraction.

.. figure:: rstring.png
   :width: 600px
   :alt: Left end of rstring, with two dummies, the first active units, their tracks and the guard ring

   The left end of ``rstring``, 36 um of its 331 um, as built by ``make`` and
   drawn by ``make pictures``. Poly and the resistor body are red, metal1 and
   li are outlines, metal2 is magenta. The two units next to the ring are the
   dummies, strapped to the ring on metal1 at both heads. The net tracks run
   out over the ring to the ports on the left (VBG above the row, VA, X, Y
   and E2 below it), and the shorter tracks nearer the row are the links
   between the units of each resistor.

Unit
----

A unit is a poly bar of one of the kit's modelled widths (0.35, 0.69, 1.41,
2.85 or 5.73 um), with a body covered by the resistor implant and a head of
2.16 um at each end, as the kit's own resistor layouts draw it. Magic
extracts the length of the body plus 0.16 um, so zebkit draws the body 0.16
um shorter than the modelled length. The bandgap's unit is 1.41 um wide and
7.5 um long, which draws a body of 7.34 um.

Each head carries an mcon row 0.08 um inside its sides and 0.09 um inside
its ends, under a metal1 pad that reaches 0.06 um beyond the mcons. The units
sit 0.48 um apart (poly.9), so the pitch is the width plus 0.48 um, 1.89 um
for the 1.41 um unit.

Routing
-------

The units of one resistor are chained from left to right. The link from the
first unit to the second lies at one end of the row, the next link at the
other end, and so on, so the links of one resistor at one end never overlap
and one metal2 track per resistor and end carries all of them. Each head
reaches its track through a metal1 stub of 0.32 um and one via1. The tracks
are 0.32 um wide at a pitch of 0.6 um, starting 0.6 um beyond the heads, the
links nearest the row and the nets outside them.

A resistor with an even count starts and ends at the same end of the row,
and one with an odd count ends at the other end. zebkit picks, for each
resistor, the end of its first link and the direction of its chain, so that
every net of the string ends at only one end of the row. The net tracks then
run out over the ring to a metal2 port on the left. A string in which some
net would have to end at both ends is refused.

For the bandgap's string (R4 = 3, R1 = 28, R2 = 112 and R3 = 26 units) the
row holds 169 active units and the centre slot goes to R4. The first half of
the row reads as follows from the left (``1`` to ``4`` are R1 to R4), the
centre slot is R4, and the second half is the mirror image.

.. code-block:: text

   212232212232212232212232212232242122322122232122232122232122232122232122232122232122

VBG ends above the row and VA, X, Y and E2 below it.

Use
---

``res_string(name, resistors, device="res_high_po", width=1.41, length=7.5,
dummies=2, kit="sky130A")`` returns a cell with its Magic Tcl, its ports, its
bounding box and the role and centre of each unit. ``resistors`` is a list of
``(name, units, start_net, end_net)``. ``res_string_spice`` takes the same
parameters and returns the subcircuit that the layout must match, each unit
an instance of the kit's fixed-width model with its body on VSS, as in
``XR4_1 NR4_1 VBG VSS sky130_fd_pr__res_high_po_1p41 L=7.5 mult=1 m=1``. The
dummies are left out, because LVS drops them as shorted devices.
``draw_string`` draws the same row into a script that holds other devices
too, which is how ``rc_filter`` is built.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Parameter
     - Default
     - Meaning
   * - ``resistors``
     -
     - Resistors of the string, at most eight, each a whole number of units
       between two nets other than VSS
   * - ``device``
     - ``"res_high_po"``
     - ``"res_high_po"`` or ``"res_xhigh_po"``
   * - ``width``
     - ``1.41``
     - Unit width in um, one of the modelled widths
   * - ``length``
     - ``7.5``
     - Modelled unit length in um, at least 0.51 um so that the drawn body
       stays 0.35 um long
   * - ``dummies``
     - ``2``
     - Dummy units at each end, at least 1
   * - ``kit``
     - ``"sky130A"``
     - PDK, only ``"sky130A"`` is supported

Every net of the string is a port on metal2 at the left end of its track,
in the order in which the nets first appear in ``resistors``. VSS is
labelled on metal1 along the bottom side of the guard ring and carries the
ring, the dummies and the resistor bodies.

Errors
------

``LayoutError`` is raised before any Tcl is written for two or more odd
counts (only one resistor can hold the centre slot, so the centroids cannot
coincide), a count that is not a whole number of at least 1, a width under
0.35 um or without a model, a length under 0.51 um, an unknown device, no
dummies, a string whose nets cannot each end at one end of the row, and any
kit other than sky130A.

Sign-off
--------

``rstring``, ``rstring_xhigh`` and ``rc_filter`` pass DRC (the kit's KLayout
deck and Magic's full rules), LVS and extraction in ``signoff run
signoff/bandgap.toml``. The layout check (``make check-layout``) finds one
p-substrate ring of 0.6 um and four dummies in each of them.

``tests/test_magic.py`` also runs Magic's full rules on the smallest string
that zebkit draws, res_xhigh_po units of 0.35 by 0.51 um, and finds no
violation.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Units, dummies included
     - Area (um2)
     - Wiring capacitance (fF)
   * - ``rstring``
     - 173
     - 7,966
     - 509
   * - ``rstring_xhigh``
     - 173
     - 7,966
     - 509

The areas and wiring capacitances are the figures ``rstring.area_um2`` and
``rstring.wiring_fF`` (and those of ``rstring_xhigh``) of ``signoff run
signoff/bandgap.toml``.

Models in simulation
--------------------

The kit draws the body of res_xhigh_po as a resistor whose value depends on
the voltage across it. ngspice 45, which signoff runs, turns such a resistor
into a behavioural source, so the body has no thermal noise and ignores its
temperature coefficients, and only the two heads keep theirs. res_high_po
draws its head and body as plain resistors of a sheet model, which keep both.
The bandgap therefore simulates only res_high_po strings.

``make resistor-note`` shows the difference on one unit of each model, through
the kit's ``_0p69`` wrapper with l = 50 um, in decks with the model header that
signoff writes for the corner. It compares the noise density at 1 kHz and
27 C with 4kTR of the unit's own resistance, and R(-40 C) / R(25 C) and
R(125 C) / R(25 C) at each passives corner of ``signoff/bandgap.toml`` with
the ratio that the kit's tc1, tc2 and tnom of that body give. res_high_po must
meet the noise within 1 % and each ratio within 0.5 %, and the target fails
if it does not, because the design relies on that model. Its head has no
temperature coefficients, which puts the unit's ratios about 0.1 % off those
of the body alone. res_xhigh_po misses every check, which is the defect the
note documents, and does not fail the target.

The table gives the figures of ``make resistor-note`` at 7e31585, with the
value from the kit's coefficients in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Check
     - Corner
     - res_xhigh_po
     - res_high_po
   * - Resistance at 27 C
     - tt
     - 157.73 kohm
     - 24.07 kohm
   * - Noise at 1 kHz, 27 C (nV/rtHz)
     - tt
     - 1.75 (51.13)
     - 19.98 (19.98)
   * - R(-40 C) / R(25 C)
     - tt, res nom
     - 1.0000 (1.1720)
     - 0.9729 (0.9725)
   * - R(125 C) / R(25 C)
     - tt, res nom
     - 0.9998 (0.7800)
     - 1.0615 (1.0625)
   * - R(-40 C) / R(25 C)
     - ss, res high
     - 1.0000 (1.1817)
     - 0.9729 (0.9725)
   * - R(125 C) / R(25 C)
     - ss, res high
     - 0.9998 (0.7650)
     - 1.0615 (1.0625)
   * - R(-40 C) / R(25 C)
     - ff, res low
     - 1.0000 (1.1622)
     - 0.9730 (0.9725)
   * - R(125 C) / R(25 C)
     - ff, res low
     - 0.9998 (0.7950)
     - 1.0615 (1.0625)

res_xhigh_po's body follows neither 4kTR nor its coefficients, whose tc1 of
-2.47e-3 (res nom) would lower a unit by 22 % from 25 to 125 C. res_high_po
follows both, with tc1 = 0.514e-3 and tc2 = 1.22e-6 from 30 C at every
passives corner. ``tests/test_resistor_note.py`` runs the same units and
holds the checks to cases just past each tolerance and to missing or garbled
run output.
