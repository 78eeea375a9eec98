Common-centroid PNP array
=========================

``pnp_array`` draws the two bipolar devices of a PTAT core as one matched
array. Q1 is k units and Q2 is N k units of one modelled
sky130_fd_pr__pnp_05v5 unit, all in one grid. The units of Q1 sit in pairs
mirrored through the centre of the grid, so the centroids of Q1 and Q2 both
fall on the centre and a linear gradient of temperature or doping shifts both
devices alike. A full ring of dummy units surrounds the active grid, so each
active unit has a unit of the same geometry on all four sides. Neighbouring
units share their collector taps, and a separate p-substrate guard ring
closes the array. The emitters are picked up on metal2 tracks, one track per
device and row, which run to a bus for each device outside the ring.

In the bandgap we use it as ``pnp_core``, with k = 4 and N = 8 of the
0.68 um unit (the plan, "Bandgap reference on zebkit primitives", section
Core). Base and collector of all units are on VSS, so each device is a
diode-connected PNP between its emitter port and VSS.

.. figure:: pnp_core.png
   :width: 600px
   :alt: Layout of pnp_core, an 8 x 8 array of PNP units in a guard ring

   ``pnp_core`` as built by ``python3 design/bandgap/cells.py pnp_core`` and
   drawn by ``klayout -zz -r doc/render_layout.py -rd
   gds=build/gds/pnp_core.gds -rd png=doc/pnp_core.png``. Only n-well, the
   pnp marker, diffusion, tap, li, metal1, via and metal2 are shown, with li
   and metal1 as outlines. The units without emitter metal in the outer ring
   are the dummies. E1 is the bus on the left and E2 the bus on the right.

Unit
----

Each unit is drawn from its layers with the emitter at exactly the modelled
size, so Magic extracts it under the fixed-size model name of the kit. The
offsets of base well, base ring and collector tap in zebkit follow the layout
that the kit itself gives for the modelled device. The figures below are the
ones that the code computes for the two units.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Feature
     - W0p68L0p68
     - W3p40L3p40
   * - Emitter, p+ diffusion square
     - 0.68 um
     - 3.40 um
   * - Emitter contacts
     - 2 x 2 at 0.34 um
     - 7 x 7 at 0.45 um
   * - Base well (n-well) square, 0.885 um beyond the emitter
     - 2.45 um
     - 5.17 um
   * - Base ring (n+ tap), 0.345 um from the emitter and 0.36 um wide,
       outer square
     - 2.09 um
     - 4.81 um
   * - Unit pitch, base well plus n-well spacing (nwell.2a, 1.27 um)
     - 3.72 um
     - 6.44 um
   * - Shared collector stripe (p+ tap), 0.13 um from each base well
       (difftap.11)
     - 1.01 um
     - 1.01 um

The base well is painted as Magic's pnp layer, which Magic writes to GDS as
n-well together with the pnp marker.

Array
-----

The collector is one p+ tap sheet over the whole array, with an opening
for each base well. Between two neighbouring units it is a single stripe that
both of them use as collector. A local interconnect sheet on VSS covers the
taps and the base rings. It is opened only around the emitter of each active
unit, which keeps a separate li square. The dummies have no opening, so their
emitter, base and collector are all tied to VSS through that sheet. A metal1
strap of 0.6 um runs along each collector stripe in both directions and
joins a metal1 frame over the guard ring.

The guard ring is a p+ tap ring of 0.6 um, placed 0.4 um outside the
collector sheet, with its licon and mcon rows along the middle and li and
metal1 over the full width.

An active emitter has a metal1 pad, a metal1 stub and one via1 to the
metal2 track of its device in its row. Both tracks are 0.32 um wide and lie
0.795 um from the centre line of the row. In the upper half of the array the
Q1 track is above the centre line and the Q2 track below it, and in the lower
half the other way round, so the vias and tracks map onto themselves under the
half turn that pairs the units of Q1.
The Q1 tracks run to the left and end on the E1 bus, and the Q2 tracks run to
the right and end on the E2 bus. Both buses are metal2, 0.5 um wide, placed
0.4 um outside the guard ring and as tall as the grid of units.

Placement
---------

The active grid holds k (N + 1) units in ``rows`` rows. Without ``rows``
zebkit takes the largest divisor of k (N + 1) that does not exceed its
square root, so the grid is as square as the count allows. The dummies then
add one row and one column on each side.

The units of Q1 are chosen in pairs, a cell and its mirror through the
centre of the grid, starting with the cells nearest the centre (ties go to the
lower row, then the lower column). The remaining active cells belong to Q2.
An odd k needs one Q1 unit on the centre cell itself, so it needs a grid with
an odd number of rows and an odd number of columns. After placement zebkit
checks that the two centroids coincide.

For the bandgap, ``placement(4, 8)`` gives a 6 x 6 active grid inside an
8 x 8 array with 28 dummies, and Q1 is the block of four cells at the centre
(``1`` is Q1, ``2`` is Q2 and ``D`` a dummy).

.. code-block:: text

   D D D D D D D D
   D 2 2 2 2 2 2 D
   D 2 2 2 2 2 2 D
   D 2 2 1 1 2 2 D
   D 2 2 1 1 2 2 D
   D 2 2 2 2 2 2 D
   D 2 2 2 2 2 2 D
   D D D D D D D D

The map can be printed from Python as follows.

.. code-block:: python

   from zebkit.pnp_array import placement

   plan = placement(4, 8)
   symbol = {"Q1": "1", "Q2": "2", "dummy": "D"}
   for row in reversed(plan.roles):
       print(" ".join(symbol[role] for role in row))

Use
---

``pnp_array(name, k, n, unit="W0p68L0p68", rows=None, kit="sky130A")``
returns a cell with its Magic Tcl, its ports, its bounding box and the role
and centre of each unit. ``pnp_array_spice(name, k, n, unit="W0p68L0p68",
rows=None, kit="sky130A")`` returns the subcircuit that the layout must match. It is
written without the dummies, because LVS drops them as shorted devices.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Parameter
     - Default
     - Meaning
   * - ``name``
     -
     - Cell and subcircuit name, a plain identifier (checked by
       ``pnp_array``)
   * - ``k``
     -
     - Units of Q1, a whole number of at least 1
   * - ``n``
     -
     - Ratio N, so Q2 has N k units, a whole number of at least 1
   * - ``unit``
     - ``"W0p68L0p68"``
     - Modelled unit, ``"W0p68L0p68"`` or ``"W3p40L3p40"``
   * - ``rows``
     - ``None``
     - Rows of the active grid, dummies not counted
   * - ``kit``
     - ``"sky130A"``
     - PDK, only ``"sky130A"`` is supported

Each unit in the subcircuit is one instance of the kit's model with
collector and base on VSS and the emitter on E1 or E2, as in
``XQ1_0 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - E1
     - metal2
     - Emitter of Q1, the bus on the left of the guard ring
   * - E2
     - metal2
     - Emitter of Q2, the bus on the right of the guard ring
   * - VSS
     - metal1
     - Base, collector, dummies and guard ring, labelled on a 0.6 um strip
       along the bottom side of the ring (port use ground)

To build the array of the bandgap, run ``python3 design/bandgap/cells.py
pnp_core`` from the repository root. It writes ``build/tcl/pnp_core.tcl`` and
has Magic write the .mag file and ``build/gds/pnp_core.gds``.

Errors
------

Bad parameters raise ``LayoutError``, a ``ValueError``, before any Tcl is
written.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Message
   * - ``kit`` other than sky130A
     - kit 'nokit' is not supported; zebkit draws for sky130A
   * - ``unit`` without a model
     - PNP unit 'W1p00L1p00' has no model; the modelled units are W0p68L0p68
       and W3p40L3p40
   * - ``k``, ``n`` or ``rows`` not a whole number of at least 1 (a bool
       counts as not whole)
     - k must be a whole number of at least 1, not 0
   * - ``rows`` does not divide k (N + 1)
     - 36 active units do not fill 5 rows
   * - Odd ``k`` on a grid without a centre cell
     - k = 1 is odd, so one Q1 unit must sit on the centre, but the 2 x 4
       grid has no centre cell; the centroids cannot coincide
   * - ``name`` not a plain identifier
     - cell name 'pnp core' is not a plain identifier

``pnp_array_spice`` takes the same parameters and refuses the same ones,
because it checks them through the same placement before it writes the
subcircuit.

Sign-off of pnp_core
--------------------

The figures come from ``signoff run signoff/bandgap.toml --only drc,lvs,pex``
(sign-off version 1.6c) on the GDS built as above.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - No violation, with the kit's KLayout deck and Magic's full rules
   * - LVS
     - 36 devices and 3 ports match, 4 and 32 units of
       sky130_fd_pr__pnp_05v5_W0p68L0p68 on E1 and E2. The 28 dummies are
       dropped as shorted.
   * - ``pnp_core.area_um2``
     - 1141.5
   * - ``pnp_core.wiring_fF``
     - 40.65 fF of extracted wiring capacitance
