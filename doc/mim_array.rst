MiM capacitor array
===================

``mim_array`` draws a capacitor as an nx x ny array of cap_mim_m3_1 units of
one size. One metal3 sheet under the whole array is the bottom plate of every
unit, and metal4 bars join the top plates through their mimcc contacts. With
``dummies=True`` a ring of units of the same size surrounds the array, their
top plates tied to the bottom-plate sheet, for a capacitor that is matched
to another. In the bandgap the array is C0, which is matched to nothing, so
it has no dummies.

.. figure:: rc_filter.png
   :width: 600px
   :alt: Layout of rc_filter, the Rc string in its guard ring on the left and the 7 x 7 C0 array on the right

   ``rc_filter`` as built by ``make`` and drawn by ``make pictures``. The Rc
   string (eight res_high_po units of 0.35 by 47 um and two dummies at each
   end, in a p-substrate ring) is at the lower left, and C0, 49 units of
   25 x 25 um, on the right, its sheet level with the bottom of the string's
   ring. The capm plates are outlines and metal4 is hatched. VBG and VREF
   leave the string at its top left. VREF also runs right on metal2 to a via
   stack, down on metal4 beside the string and into the first column of C0,
   and a metal1 strap from the ring's right side reaches the C0 sheet through
   a via stack under its margin.

Unit and array
--------------

The kit allows units from 2 to 30 um on a side. The mimcc contact of each
unit lies 0.2 um inside its capm plate, as in the kit's own MiM layouts, and
metal4 covers the contact and reaches 5 nm past it, which Magic's rules ask
for. The plates are 1.2 um apart (capm.2a asks for 0.84 um), and the metal3
sheet reaches 1.5 um beyond the outer plates (capm.3 asks for 0.14 um).
Neighbouring top plates are joined by metal4 bars of 2 um across each gap in
both directions. The top plate leaves the array on a metal4 tab over the
sheet's left margin. With dummies, that tab runs out through the gap above
the first row, the one dummy bar that would cross it is left out, and a via3
beside the lower left dummy ties the dummy top plates to the sheet.

Use
---

``mim_array(name, nx, ny, width, length, dummies=False, kit="sky130A")``
returns a cell with ports TOP (metal4, on the tab) and BOTTOM (metal3, along
the bottom of the sheet). ``mim_array_spice`` takes the same parameters and
a pair of port names, and returns the subcircuit that the layout must match,
top plate first, dummies left out, as in ``XC_1 VREF VSS
sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1``. ``draw_array`` draws the
array into a script that holds other devices too. ``LayoutError`` is raised
before any Tcl is written for a side under 2 um or over 30 um, a side off the
0.01 um grid, a count that is not a whole number of at least 1, and any kit
other than sky130A.

The option with dummies is not part of a signed-off cell yet.
``tests/test_magic.py`` runs Magic's full rules on a 2 x 3 array of 5 x 4 um
units with dummies and finds no violation, but no LVS or KLayout DRC has
judged it. The primitive sweep (``zebkit:config:primitive_sweep``) is where
it will be signed off.

Output filter
-------------

``rc_filter`` is built in ``design/bandgap/cells.py`` from one Rc string
(``draw_string``, see the page on resistor strings) and C0 (``draw_array``)
side by side, so that no shape of the circuit lies under a capm edge. The C0
sheet, the bottom plate, is on VSS, so its substrate capacitance goes to
ground. The layout check finds one ring, four dummies and no capm.10
finding in it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure of ``signoff run signoff/bandgap.toml`` at e3f87b8
     - Value
     - Note
   * - ``rc_filter.area_um2``
     - 37,469 um2
     - C0 alone covers 30,625 um2 of plates
   * - ``rc_filter.wiring_fF``
     - 2,817 fF
     - 2,809 fF of it between VREF and VSS (``make pole``)

Magic's extraction adds 2.81 pF from VREF to VSS, 4.5 % of C0 at tt. It
comes from the metal4 over the metal3 sheet, which Magic counts over the
contacts of every plate as well as over the bars. A hand estimate from the
extraction rules of the kit's Magic technology file gives 2.49 pF of overlap
(0.084 fF/um2 over 49 contacts of 24.6 um) and 0.34 pF of fringe along their
edges (0.0705 fF/um), 2.85 pF in all. The kit's cap_mim_m3_1 model already
holds the capacitance between the plates, so much of this figure is likely
counted twice. It lowers the pole of the
extracted filter by 3.9 to 4.9 % (``make pole``), which errs toward less noise and slower
settling. The pole code reads it from the extracted netlist and adds it to
C0, and ``tests/test_pole.py`` compares the result with AC runs of the
extracted filter at every corner of the configuration (``make pole`` prints
both).
