Design review
=============

The plan of the bandgap was reviewed by reviewers who had no part in it and
who got only the requirements and the plan, and each of their findings (DR-1
to DR-9) was fixed in the plan before design work began.
Rows R2-1 and R2-2 are two cases from a second review, which read the plan and
the specification and simulated nothing, and both cases hold for the plan as
written. Rows DR-10 to DR-33 come from three later reviews of the plan's
changes, as recorded in the design review of the plan, and the plan was fixed
for each of them except DR-28, which has no fix. DR-19 was found by simulating
the plan rather than by a reviewer. Rows D-1 to D-8 come from the design runs
of the transistor-level schematic, of the second simulation and of the noise
study, and D-7 and D-8 were also found by the review of the study's change,
which saw only the requirements and the plan. Rows D-9 to D-11 come from the
runs of the power-up bench and its cases, and D-12 and D-13 from the layouts
of the resistor strings and the filter and from their layout check.

The PNP core, the resistor string (with its res_xhigh_po copy) and the
output filter are laid out, and the top cell is drawn at transistor level
in xschem with the ``op``, ``tc``, ``loop``, ``gate``, ``psrr``, ``noise`` and
``tran`` benches. signoff holds this
schematic to each row as ``ROW/schematic`` at five corners, and ``make linear``
holds it to the same rows in the second simulation, with a linear copy of
res_xhigh_po. Where a test or
run is not built yet, we name the row of ``signoff/pending`` that tracks it.
The figures of the signoff run of the transistor-level schematic are on the
design page of the bandgap, section Results on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 7 35 8 27 23

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-1
     - A2 had its inputs swapped. With VA on the + input, M11 conducts in
       steady state and pushes I_on (about 6 uA at tt) into VREF and on
       through Rc into VBG, which lifts VREF to about 1.7 V and fails
       ``tc.vref_max`` at all corners. At power-up the fast path stays off.
     - serious
     - A2 now takes VREF on its + input and VA on its - input, and its
       output is low only while VREF is below VA (the plan, section Fast
       turn-on). The output of A2 is labelled in the top cell.
     - ``tc`` on the schematic at five corners, with VREF on the design
       page, and ``op``, which prints the output of A2 as ``a2out_v``.
       ``tran`` prints no settling figure unless the output of A2 ends
       within 0.1 V of VDD, and ends at 1.777 to 1.782 V at the five
       corners; ``tests/test_tran_bench.py`` runs its guard at 1.699 and
       1.701 V on a stand-in core.
   * - DR-2
     - A planted short of Rc goes unnoticed while the noise row is open.
       The sign-off tool counts a fault only when it turns a passing item
       into a failing one, and on the clean build the noise row does not
       pass yet.
     - serious
     - A binding row for the noise from 100 kHz to 10 MHz (at most
       30 uVrms) was added. The intact filter gives about 12 uV there at ff
       and 125 C and a shorted Rc about 300 uV. The fault has one entry on
       ``spec:noise_hf`` and one on ``spec:noise``, which stays pending until
       that row passes.
     - The ``noise`` bench printing ``vn_hf_uv`` and ``vn_uv``, and the
       fault entries ``rc_shorted_noise_hf`` and ``rc_shorted_noise``
       (``tests/cases/rc_shorted_noise_hf.patch``), which signoff's faults
       check catches on the schematic in every CI run. The noise row passes
       on the schematic, so both entries stand. They move into the layout
       script once the top cell is laid out.
   * - DR-3
     - A MiM array of 62 pF in 20 um units laid over the circuits crosses
       n-well, tap, poly and metal1 at each unit edge, which rule capm.10
       forbids. Neither the main KLayout deck of the kit nor the rules of
       Magic check capm.10, so DRC would still report zero errors.
     - serious
     - C0 is placed beside the other cells, and the layout check tests
       capm.10 as the rule is written (the plan, section Layout). The area
       estimate rises to about 50,000 um2 as a result.
     - ``make check-layout`` (``design/bandgap/layout_check.py``) checks
       capm.10 on the built GDS of every cell, as the kit's own KLayout deck
       writes the rule, and passes on ``rc_filter``. The fault
       ``mim_over_device`` moves the VSS tie of ``rc_filter`` under C0's
       first plate, and the check reports that met1 straddles a capm edge.
       ``tests/test_layout_check.py`` holds the check to a met1 bar that
       crosses a capm edge by one grid step and one that clears it.
   * - DR-4
     - The current budget left out two branches that conduct all the time,
       the NMOS diode fed by M2 and the turn-on reference M4. With both at
       unit size the static current is 17.8 uA at tt and about 36 uA at ff
       and 125 C, above the specification's 30 uA.
     - serious
     - All VDD branches are now listed in the plan, section Budgets. M2 feeds
       a 1 : 4 mirror and M4 is a quarter unit with the gain in the ratio of
       M10, which gives 13.8 uA at tt and 28 uA at ff and 125 C.
     - ``op`` prints the current of each VDD branch, and a test in
       ``tests/test_benches.py`` checks that their sum equals ``idd_ua``.
       ``tc.idd_max_ua`` at five corners gives
       ``supply_current/schematic``, with the figure on the design page.
   * - DR-5
     - An input quad of four 20/4 nfet_01v8 at 1 uA adds about 72 uVrms at
       ff and 125 C. About 40 uV of that lies between 100 Hz and 1 kHz,
       where no filter that the settling row allows can reach, and the total
       is about 76 uV against the specification's 40 uV.
     - blocker
     - A1 gets a separate line in the noise budget, 28 uV at ff and 125 C
       or about 3.4 uV at its input, and its pair is nfet_01v8_lvt, whose
       input noise at 100 Hz is about 2.7 times lower. The other levers are
       about 640 um2 of gate and 2.5 uA per input device, a long-channel
       load, R2/R1 = 4 and possibly a temperature-flat Rc, and the row is
       recorded as at the edge of feasibility.
     - The noise study (``make study``, ``doc/noise_study.rst``) with the
       contribution of each device group at ff_hot and ss_cold and A1 alone
       in a unity-gain follower, in both simulations. ``noise`` at five
       corners gives ``noise/schematic``, met in both simulations (at most
       33.5 and 38.5 uV).
   * - DR-6
     - Sizing the tail of A1 for its thermal noise takes about 14 uA at ff
       and 125 C, and with a 1 : 1 reference mirror the static current comes
       to about 44 uA. Even the best split of 30 uA leaves A1 only 15 uV for
       flicker noise.
     - serious
     - The 1 : 4 reference mirror, a lower noise gain and a bias for A2 and
       the references that grows less with temperature make room. The study
       closes noise and current together, and if no sizing meets both, the
       noise row stays open with its best figure.
     - ``tc.idd_max_ua`` at five corners with all bias branches drawn, in
       the design page, and the noise study, which ran each lever with the
       supply current beside the noise. The chosen sizing takes 28.1 uA at
       the ff corners and meets the noise row in both simulations. The bias
       that grows less than PTAT was run with an ideal source and bought
       nothing at ff_hot, where the supply row binds.
   * - DR-7
     - The plan gave tau at ff and 125 C as 17 us. Scaling the 39 us of ss
       and -40 C by the Rc and C0 factors of the two corners gives 15.1 us,
       which puts the pole at 10.5 kHz and leaves only 2.8 dB of filtering
       at 10 kHz. A pole test at tt alone cannot see such an error.
     - serious
     - The filter table in the plan, section Output filter, gives all five
       corners, and the core must supply 47.2 dB of PSRR at 10 kHz at ff and
       125 C. The pole test compares the code with AC runs at all five
       corners.
     - ``make pole`` gives tau and the pole at all five corners in both
       simulations, and ``tests/test_pole.py`` holds each within 0.5 % of an
       AC run of the ``rc_filter`` netlist in the same simulation, with cases
       just past the limit in both directions. It holds the extracted
       ``rc_filter`` the same way at all five corners in both simulations,
       with the wiring capacitance that the extraction adds (D-12). ``psrr`` at ff_hot gives 84.3 dB in signoff's simulation.
   * - DR-8
     - The start-up let go at VBG = 0.6 V, where the core is still stalled
       at -40 C because the PNPs need 0.85 V. Q1 then carries about 35 pA
       and the error signal of A1 is about 80 uV, so an adverse offset of A1
       larger than that holds the core and the settling bench settles onto
       the wrong value.
     - blocker
     - The start-up senses a copy of the mirror current and releases only
       above about a quarter of the working current at ss and -40 C. The
       design senses M4, a quarter unit, mirrored four times against a weak
       pfet reference, and releases at about a fifth of it (the design
       page, section Circuit). ``tran`` prints no settling figure unless the
       run ends in a running core (DR-16).
     - Two cases in ``tests/test_guard_cases.py`` run ``tc`` from VBG at
       0 V with 1 mV of adverse offset at A1's Y input. Without the
       start-up ``tc`` must withhold its figures (``tc_startup_removed``),
       and with it ``tc`` must find the working point
       (``tc_startup_offset``). ``make turnon`` powers the core up at
       ss_cold and ff_cold with 1 mV at A1's Y input in each polarity, and
       over 30 mismatch samples (seeds 1 to 30) at both corners, in both
       simulations. Every run reaches the working point and settles, in at
       most 63.6 us with the offset and 69.2 us over the samples (seed 11 at
       ss_cold) in signoff's simulation, and 69.8 and 76.0 us (seed 30 at
       ss_cold) in the second. The case
       ``tran_startup_removed`` shows that the core stays stalled at every
       corner without the start-up.
   * - DR-9
     - A C0 of 70 pF with a dummy row and column takes about 45,400 um2
       before any other cell is placed, more than the specification's
       40,000 um2 for the whole top cell.
     - minor
     - C0 has no dummies, because it is matched to nothing. Nothing more is
       done, since area is a stretch row, and it is expected to stay unmet
       with C0 beside the core.
     - ``bandgap.area_um2`` from the sign-off LVS of the top cell, which is
       not built yet and is tracked by ``zebkit:cell:bandgap``. The area of
       the PNP core alone, ``pnp_core.area_um2``, is reported now.
   * - DR-10
     - The plan stated the loop polarity backwards. At tt (I1 = 4 uA,
       I2 = 2 uA, R1 about 100 k, R2 about 200 k, R3 about 36 k) a change
       at VA moves X by 0.061 of it and Y by 0.196, so the path through Q2
       is the negative one. Wired as the plan said, the working point is
       unstable, yet a DC solver still finds it and the guards of ``op``,
       ``tc``, ``psrr`` and ``noise`` accept their figures there.
     - serious
     - The input of A1 that raises the mirror gates is on Y. ``loop``
       prints no figure unless the loop gain at 1 Hz is positive, real
       within 5 degrees and above 20 dB.
     - The guard tests of ``tests/test_loop.py`` (just past 20 dB, wrong
       polarity, 5 degrees), the case ``loop_inputs_swapped`` in
       ``tests/test_guard_cases.py``, where ``loop`` must withhold with
       A1's inputs swapped, and ``loop.pm_deg`` at five corners.
   * - DR-11
     - Rows were to count on the schematic before A2, M10, M11 and the
       start-up were drawn, which take up to 3.5 uA at ff and 125 C. The
       noise study would then see 5.5 uA of headroom where 2 uA exists, and
       the guards of ``psrr`` and ``noise`` need the output of A2.
     - serious
     - All cells, the turn-on path and the start-up included, are drawn at
       transistor level before a schematic row counts (the plan, section
       Order of work).
     - All VDD branches are drawn in the top cell. ``op`` prints each one
       (``i_core_ua``, ``i_tailref_ua``, ``i_a1_ua``, ``i_a2ref_ua``,
       ``i_a2_ua``, ``i_sense_ua``, ``i_startup_ua``, ``i_turnon_ua``) and
       their sum ``i_branches_ua``, and ``tc.idd_max_ua`` gives
       ``supply_current/schematic``.
   * - DR-12
     - The overshoot rule was checked at the wrong corner. At ff and -40 C
       I_on of about 4.7 uA into about 55 pF raises VREF at 84 mV/us
       against 49 mV/us at ss and -40 C, so a delay that suits the slow
       corner lets VREF overshoot by about 31 mV.
     - minor
     - The overshoot limit holds at all corners, and the delay of A2 stays
       under about 0.3 us at ff and -40 C. DR-24 later restated the limit.
     - ``tran.overshoot_mv``, 0 at five corners, and the overshoot study
       of ``make turnon``, which reads A2's delay and the rise of VREF
       during it at each corner (DR-24).
   * - DR-13
     - The noise budget had no term for M1. With a finite loop, M1's
       channel noise of about 1 to 2 pA/rtHz into about 55 kohm at VBG
       gives 2.3 to 3.9 uV at ff and 125 C for a unity-gain frequency of
       300 down to 100 kHz, and more below.
     - minor
     - A term of 3 uV for M1 and the mirror, and a lower bound of 100 kHz
       on the unity-gain frequency of the loop at ff and 125 C.
     - ``loop.ugf_khz`` is 195 kHz at ff_hot in the signoff run of the
       transistor-level schematic and 190 kHz in the second simulation, above
       the 100 kHz bound. The noise study
       gives M1's share at ff_hot, under 0.5 % of the noise power.
   * - DR-14
     - With Rc shorted, C0 sits on VBG inside the loop. With a unity-gain
       frequency near 50 kHz at ff and 125 C the fault gives about 24 uV of
       high-frequency noise and goes uncaught. It is caught only above about
       80 to 100 kHz.
     - minor
     - The same 100 kHz bound as DR-13, and a recorded run of the fault's
       patch at each corner shows its margin.
     - ``loop.ugf_khz`` at ff_hot, as for DR-13, the fault entry
       ``rc_shorted_noise_hf`` caught in CI, and the fault's ``vn_hf_uv`` at
       each corner on the design page (64 to 234 uV, section Noise and
       PSRR).
   * - DR-15
     - The PSRR split was not budgeted. Without loop gain M1 alone would
       need about 12.6 Mohm at 12 uA (an Early voltage near 150 V) to give
       47.2 dB at ff and 125 C.
     - minor
     - The 47.2 dB is split between the loop (about 30 dB at 10 kHz) and
       the output resistance of M1, and the design page shows the split
       from one run.
     - ``psrr`` at five corners, and the split at ff_hot from one run of the
       noise study (M1's output conductance alone 36.2 dB, loop 26.1 dB,
       closed loop at VBG 77.0 dB), on the design page, section Noise and
       PSRR.
   * - DR-16
     - The guards reused the VREF limits. A core that runs but misses the
       VREF row at one corner would lose its PSRR, noise and settling
       figures there, and no best figure could be printed for those rows.
     - minor
     - The guards test only for a running core. VBG must be above 1.0 V,
       M1's current above 1 uA and the output of A2 within 0.1 V of VDD,
       and ``tran`` also needs VREF within 2 mV of VBG at the end.
     - The guard of ``tc`` is tested at 0.999 V and 1.001 V in
       ``tests/test_benches.py`` and by the case ``tc_startup_removed``.
       The guards of ``psrr`` and ``noise`` use no limit of the
       specification. ``tests/test_benches.py`` runs both benches on a
       stand-in core just past each of their three limits (VBG at 0.999
       and 1.001 V, M1 at 0.999 and 1.001 uA, A2's output 99 and 101 mV
       under VDD), and the case ``r2_stalled_ac`` holds a real core stalled.
       ``tests/test_tran_bench.py`` runs ``tran`` on stand-in cores just past
       each of its limits (VBG, M1's current and A2's output as above, VREF
       2.002 and 1.998 mV from VBG on both sides, and 1.001 and 0.999 mV of
       ripple on VBG), and the cases ``tran_startup_removed`` and
       ``tran_oscillation`` hold a real core stalled or ringing at five
       corners.
   * - DR-17
     - The gain from A1's input to VBG was overstated. G =
       (1.19 - 0.74)/0.0717 is 6.3, not 8.2, and a source at A1's input
       reaches VBG multiplied by G + 1 + R4/R1, about 7.4.
     - minor
     - The plan uses 6.3 and 7.4. A1's share of the noise becomes about
       28 uV and the offset target for the sigma row about 1 mV.
     - The case ``tc_startup_offset`` in ``tests/test_guard_cases.py`` puts
       1 mV at A1's Y input and lowers ``vref_min`` at ss_cold from 1.2224 V
       (signoff run) to 1.2155 V (the case's run), a gain of about 6.9, with
       R2/R1 = 4 (the design page, section Circuit), with the sizes before
       the noise study. The noise study gives each device group's
       contribution at VREF.
   * - DR-18
     - Tian's method needs a break in the mirror gate bus, which is one
       node in the extracted netlist, so the loop bench could not run there
       as described.
     - minor
     - The bench splits the bus by moving the gates onto a second node.
     - ``zebkit.loop`` moves every MOS gate on the bus, and
       ``tests/test_loop.py`` tests the split on a hierarchical and on a
       flat extraction-like netlist. ``loop`` on the extracted top cell
       waits for its layout, tracked by ``zebkit:cell:bandgap``.
   * - DR-19
     - signoff's simulation of res_xhigh_po has no body noise and no body
       temperature coefficient. One unit of w = 1 um, l = 50 um gives
       121.8 kohm at ss at both -40 C and 125 C and 1.3 to 1.8 nV/rtHz at
       1 kHz, where 4kTR gives about 42 nV/rtHz. In a run of the core with
       a linear copy of the model, R3, R2 and Rc carry up to 40 % of the
       output noise power at ff and 125 C.
     - serious
     - R1 to R4 move to res_high_po (DR-20). Rc stays res_xhigh_po, each
       bench also runs in a second simulation with a linear copy of the
       kit's model, and all rows must hold in both. The defect stands as a
       ``tool:`` row.
     - ``tests/test_linear_model.py`` tests the copy through every
       fixed-width wrapper against 4kTR, the kit's resistance at 25 C and
       the slope that the kit's coefficients give, and ``make linear``
       checks the same unit before it runs every bench at five corners with
       the copy (run by CI). The noise study compares Rc's noise at VREF
       with 4kTR in both simulations. The defect
       stands as ``zebkit:tool:res_xhigh_po``.
   * - DR-20
     - With R1 to R4 in xhigh_po the PTAT current follows T in signoff's
       simulation and T / R(T) in the linear copy, which shifts the slope
       of VEB1 by about 54 ppm/C. An ideal-op-amp core meets 50 ppm/C at
       all corners only with R4 of 8.0 k or more in the kit's model and
       5.45 k or less in the copy.
     - blocker
     - R1 to R4 are res_high_po, which both simulations model alike. Rc
       stays xhigh_po.
     - The ``rstring`` schematic draws R1 to R4 in res_high_po, and
       ``tc`` passes at five corners in signoff's simulation
       (``tc/schematic``) and in the second simulation (``make linear``).
   * - DR-21
     - A linear copy with its own .param block aborted ngspice 45 with a
       parameter-count mismatch, placed before or after the kit's library.
       Only inline expressions ahead of all kit includes took effect
       (184.8, 156.9 and 123.0 kohm at -40, 27 and 125 C through the
       ``_0p69`` wrapper), and the redefinition warning appears either way.
     - serious
     - The copy has inline expressions and stands ahead of all kit
       includes, and its test runs through the fixed-width wrappers.
     - ``tests/test_linear_model.py`` runs the copy through every
       fixed-width wrapper against 4kTR and R(125)/R(25) of about 0.78,
       holds the copy free of .param cards, and shows that the copy read
       behind the kit's files makes ngspice abort with undefined
       parameters. ``make linear`` repeats the unit check in the same
       header as its benches.
   * - DR-22
     - Pole code that applies Rc's temperature coefficient differs from
       signoff's AC run by +29 % at 125 C and -15 % at -40 C, so the pole
       test either fails or is loosened until it catches nothing.
     - serious
     - The pole is computed for each simulation as that simulation applies
       the model, and compared with the AC run of the same simulation.
     - ``tests/test_pole.py`` in both simulations at five corners. signoff's
       poles stay at 4.18 kHz (ss) and 7.19 kHz (ff) at both temperatures,
       and the second simulation's move from 3.54 to 5.46 kHz (ss) and
       6.18 to 9.04 kHz (ff), each within 0.03 % of its own AC run.
   * - DR-23
     - The settling budget was given for one corner only. With a gap of
       66 mV the final approach at ss and 125 C takes 1.7 tau, not 1.4 tau.
     - minor
     - The settling budget is given for ss at -40 C and at 125 C, in both
       simulations.
     - ``tran.t_settle_us`` at five corners in both simulations (``signoff
       run`` and ``make linear``). The design page, section Power-up and
       settling, splits ss_cold and ss_hot into the budget's phases in both
       simulations. The approach takes 1.19 and 1.13 tau at ss_cold and 1.71
       and 1.85 tau at ss_hot.
   * - DR-24
     - The overshoot rule named ff and 125 C and a fixed 25 mV. The rise
       during the delay of A2 is fastest there, but the gap is 66 mV, while
       ff and -40 C has a gap of only 39 mV.
     - minor
     - The rise stays at least 10 mV under the gap at all corners, which
       binds at ff and -40 C.
     - The overshoot study of ``make turnon``: the rise of VREF while A2
       lets go of M11 is 1.05 to 2.83 mV over both simulations against gaps
       of 42.0 to 73.5 mV, at least 40.7 mV under the gap (ss_cold and
       ff_cold). A2's delay is 0.13 to 0.49 us, above the plan's 0.37 us
       only at ss_cold in signoff's simulation, but the one-stage A2 has
       already cut M11's current to 0.19 to 1.8 uA by the time VREF passes
       VA, so the rise stays small. ``tran.overshoot_mv`` is 0 at five
       corners in both simulations.
   * - DR-25
     - The kit's xhigh_po body stays at its 25 C value, so at 27 C a
       correct copy reads 0.49 % below the kit and a test at 27 C fails it.
     - minor
     - The copy is compared with the kit at 25 C.
     - ``tests/test_linear_model.py`` compares the copy with the kit at
       25 C through every wrapper, and checks that at 27 C the copy reads
       2 K times tc1 below the kit.
   * - DR-26
     - The tc1 of xhigh_po is -2.62e-3 with high and -2.32e-3 with low
       passives, which moves Rc at ff and 125 C from 0.66 to 0.68 of its tt
       value.
     - minor
     - The copy and the pole code take tc1 from the sheet resistance of
       each corner, and the filter table of the plan uses it.
     - The copy's tc1 is the kit's expression of the sheet resistance,
       and ``tests/test_linear_model.py`` checks R(-40 C) / R(25 C) and
       R(125 C) / R(25 C) at nominal, high and low passives against the
       tc1 of each. ``design/bandgap/pole.py`` reads tc1 of each corner from
       the copy (-2.62e-3 with high and -2.32e-3 with low passives), and
       ``tests/test_pole.py`` holds its poles within 0.5 % of the AC runs,
       tighter than the 1.9 % that a single tc1 would move the pole at
       ff_hot.
   * - DR-27
     - With Rc in res_high_po the highest filter pole moves to ff and
       -40 C, where the filter gives only 4.6 dB at 10 kHz.
     - minor
     - Moot, because Rc stays xhigh_po. The PSRR split covers both ff
       corners.
     - ``psrr`` at five corners, at least 56.4 dB in signoff's simulation
       and 57.4 dB in the second, both at ff_cold.
   * - DR-28
     - The kit's defect does not clear by itself, so a ``tool:`` row would
       stand at each release.
     - minor
     - None. The specification allows no release while a row stands, and
       a figure that the sign-off cannot simulate stays open with its
       reason.
     - The row ``zebkit:tool:res_xhigh_po`` in ``signoff/pending``,
       printed by CI.
   * - DR-29
     - With res_high_po the best gain gives 28.5 ppm/C at tt and 33.9 and
       32.6 ppm/C at the ss and ff corners. The row holds at all corners
       only within about -2 % to +2 % of the best gain, and one R4 unit of
       the review's geometry moved the gain by 6.7 %.
     - serious
     - The estimate is redone, the unit counts set the gain in steps of at
       most 1 %, and the TC study lowers the curvature first.
     - ``tc.tc_ppm`` at five corners. R1 to R4 are 28, 112, 26 and 3 units
       of res_high_po 1.41/7.5, so R2/R1 = 4, and the design page gives the
       gain step as about 0.9 % per unit of R2. ``tc`` passes at five
       corners in the second simulation too (``make linear``).
   * - DR-30
     - At ff and 125 C an ideal-op-amp core at 6 uA gives 31.5 uV at VREF
       against the 25 uV of the budget. A1's share falls to 24.5 uV, and
       its estimate of 28 uV brings the total to about 42 uV.
     - serious
     - The budget uses 30 uV for the core at 6 uA, and the core current
       must rise (about 24 uV at 9 uA) within the 9 uA left at ff and
       125 C.
     - The noise study with the contribution of each device group in both
       simulations. The core current stayed, because 1.25 times the current
       lowered the noise only from 47.5 to 44.5 uV for 5.2 uA more at
       ff_hot. A1's tail, its tail reference, its devices and Rc carried the
       rest (``doc/noise_study.rst``).
   * - DR-31
     - M1 carries 4.6 uA at ss and -40 C, and at 4/4 it needs 1.47 V of
       VSG. The gate bus then sits at 0.33 V, below A1's tail node
       (0.375 V), and the core cannot reach its current. At ff and 125 C
       the same M1 is near triode (0.74 Mohm).
     - serious
     - M1 is at least six 20/4 units, and the gate bus stays at least
       0.15 V above A1's tail node at ss and -40 C.
     - M1 is eight 20/16 units. ``op`` at ss_cold gives ``gate_v`` 0.532 V
       and ``tail_v`` 0.320 V, and a test in ``tests/test_benches.py``
       holds the 0.15 V at ss_cold. ``psrr`` with the split is on the design
       page, section Noise and PSRR.
   * - DR-32
     - Charging 69.4 pF to 1.184 V in 25 us needs 3.29 uA at ss and -40 C,
       which is 4.7 uA at tt. With the plan's 4.5 uA the charge takes
       26.1 us.
     - minor
     - I_on is 4.7 uA at tt, and the delay limit for overshoot at ff and
       -40 C is 0.37 us.
     - M10 is five units, about 4.0 uA at ss_cold from the unit current in
       ``op`` (6.43 uA over M1's eight units). ``tran`` charges C0 to VA in
       16.1 us at ss_cold (``t_release_us`` - ``t_core_us``), within the 25 us
       of the budget.
   * - DR-33
     - With res_high_po VBG lies between 1.222 and 1.229 V at all corners,
       not near 1.19 V, and the headroom and charge figures used the old
       value.
     - minor
     - The headroom and charge figures use about 1.224 V.
     - ``op`` and ``tc`` at five corners.
   * - D-1
     - In the first sizing, with A1's tail fed from M2 through a 1 : 4 NMOS
       mirror, a sweep of the gate bus with a forcing source at tt showed a
       second stable crossing near 0.11 V. M2 fully on sends about 120 uA
       into A1's tail, the pfet load of A1 cannot carry half of it, and the
       pair falls into triode and holds the gates low. The block then draws
       about 220 uA from VDD with VREF near 1.8 V, and a DC sweep of temperature
       from -40 C fell into this state.
     - serious
     - A current limiter MLIM (nfet_01v8, W/L = 1/4, gate on VDD) is placed
       in series between M2 and the diode of the tail mirror. It caps the
       branch of M2 at a few times its working current, so A1 keeps
       sourcing into the gate bus below the working point.
     - The ``gate`` bench, which finds one stable point at each of the five
       corners, and the case ``gate_limiter_shorted``, which shorts MLIM in a
       copy and finds the latch again as a second stable point (both in
       ``tests/test_guard_cases.py``).
   * - D-2
     - In signoff's ngspice set-up (hsa compatibility), Newton's steps from
       an all-zero start and a continued DC sweep of temperature reach
       hundreds of volts across an Rc unit. The voltage term of the kit's
       res_xhigh_po body, ``1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)`` with
       bp2 = -0.1228, then turns the resistance negative above about 275 V
       per 46 um unit or overflows. ngspice reports ``out of range for ^``
       or settles on a false point (VBG near -4000 V). One of 30 mismatch
       samples of ``op`` and one corner of ``loop`` failed this way.
     - serious
     - Every bench starts Newton from VBG and VREF at 1.2 V (``.nodeset``),
       and ``tc`` solves one operating point per temperature instead of a
       continued sweep. A nodeset is only the starting guess, so the guard
       of ``tc`` still withholds its figures when VBG ends below 1.0 V, and
       the guard cases start VBG at 0 V. ``tc`` also counts a point that
       failed, or that lies more than 0.5 V outside the rails, as failed and
       then prints no figure, and ``op`` prints none when its operating point
       fails. ngspice's transient fallback for a failed operating point is
       turned off in both. The risk is lower, not gone: with R2 at 111 units
       a design run still found VBG at -2217 V at one temperature at
       ss_cold.
     - The signoff run of the transistor-level schematic, clean at five
       corners and over 30 mismatch samples of ``op``, the failed-point
       cases in ``tests/test_benches.py``, and the guard cases in
       ``tests/test_guard_cases.py``.
   * - D-3
     - The inline copy of res_xhigh_po read behind the kit's files does not
       stand in silently. ngspice 45 keeps the kit's subcircuit, loses its
       .param block and aborts with undefined parameters (``rbody0``,
       ``weff``).
     - minor
     - The copy stays ahead of every kit file, and a run that aborts fails
       the second simulation.
     - ``tests/test_linear_model.py``, the copy read behind the kit's
       files.
   * - D-4
     - The 30 mismatch samples of ``op`` in the second simulation are not
       signoff's samples. The copy evaluates its mismatch terms inline, in
       another order than the kit's .param block, so ``vref_sigma`` reads
       3.0 mV there against 4.0 mV in signoff's run, although Rc carries no
       DC current.
     - minor
     - None. Both are samples of the same distribution, both are under the
       stretch row's 8 mV, and with an empty file in place of the copy the
       same decks give signoff's 30 samples exactly (a design run, not
       committed).
     - ``make linear``, which prints both figures, and the design page,
       section Second simulation.
   * - D-5
     - The schematic missed the PSRR row at the cold corners, 43.4 dB at
       ff_cold and 51.1 dB at ss_cold in signoff's simulation (44.3 and
       52.3 dB in the second). The A1 load ran at four times the
       current density of the 20/4 mirror units, so the two halves of the
       pair sat at 0.19 and 0.27 V of drain-source voltage at ff_cold, and
       their output conductances differed by 0.083 uS. Against the pair's
       54 uS that is an input offset of 1.5 mV per volt of VDD.
     - serious
     - Mirror units of 20/16 bring M1 to the load's current density. The
       PSRR is at least 56.4 dB with the chosen sizes.
     - ``psrr`` at five corners in both simulations, and the sizing
       ``mirror16`` in the noise study.
   * - D-6
     - With the noise study's sizes, the core no longer latches with MLIM
       shorted, so the guard case ``gate_limiter_shorted`` no longer shows
       the gate bench finding a second stable point.
     - minor
     - None. The case stays in ``tests/test_guard_cases.py`` as a listed
       miss (an expected failure). With MLIM shorted in a copy, ``tran``
       powers up and settles at every corner (34.1 to 79.8 us), so the
       start-up does not need MLIM with these sizes. MLIM stays, because it
       removes the latch of the first sizing at the cost of one small
       device, and the supply-range change of the plan moves the mirror to
       other devices.
     - The case, marked as an expected failure that must fail, and the
       ``tran`` run of its copy on the design page, section Power-up and
       settling.
   * - D-7
     - The seventh unit of Rc, which the noise row needs, raises every tau
       of the plan's filter table by 7/6, to about 46 us at ss_cold in the
       second simulation, above the 39 us of the plan's settling budget.
       With the plan's other allotments the budget closes at about 88 us
       there and at about 92 us at ss_hot in signoff's simulation (1.7 tau
       of 38.3 us), 8 us under the row (review of the change by a helper
       that read only the requirements and the plan).
     - serious
     - None needed. The power-up bench shows the row met with at least
       20 us of margin: 79.8 us at ss_hot in signoff's simulation and
       68.8 us at ss_cold in the second. The charge is faster and the core
       comes up sooner than the plan's budget allowed.
     - ``tran`` at five corners in both simulations, and the budget on the
       design page, section Power-up and settling.
   * - D-8
     - The 20/16 mirror units put about 4.2 times the gate capacitance of
       the 20/4 units on the gate bus (14 pF of M1 to M4 against 3.4 pF in
       the review's runs), so the start-up must pull about 10 to 15 pC off
       the bus, about 1 to 1.5 uA on average over the 10 us of the settling
       budget. The drawn gate area grows by about 4700 um2, which moves the
       area stretch row further out of reach.
     - minor
     - None yet. MPD, an nfet_01v8 of 1/1 with its gate near VDD, sinks a
       few hundred uA by a square-law estimate, and the area row is a
       stretch row.
     - ``tran`` at five corners: VBG is within 1 % of its end value 1.4 to
       1.7 us after the start of the ramp (``t_core_us``). The area row
       waits for the top cell's layout.
   * - D-9
     - A small positive phase margin does not rule out a ring from
       power-up. The case ``tran_small_margin`` takes the gate capacitor
       off the gate bus and puts about 2.5 pF at Y. On its copy (``signoff
       sim signoff/bandgap.toml loop`` and ``tran`` with ``--schematic``)
       the loop bench prints 4.7 to 18.6 degrees of phase margin, positive
       at every corner, yet after power-up the core rings at ss_cold and
       ff_cold as a limit cycle with VBG swinging about 1.1 V. The other
       three corners settle, with 17 to 80 mV of overshoot, and ss_hot
       takes 111.5 us.
     - minor
     - None needed for the design, whose phase margin is 59.5 to 64.1
       degrees. The stretch row of 45 degrees and the guard of ``tran``,
       which runs at every corner, stand against such a ring.
     - ``loop.pm_deg`` and ``tran`` at five corners, and the case
       ``tran_small_margin`` in ``tests/test_guard_cases.py``: the loop
       bench's margin lies between 0 and 45 degrees at every corner, and
       ``tran`` withholds its settling figure at ss_cold and ff_cold.
   * - D-10
     - No case on the real core shows the guard's 1 mV peak-to-peak limit
       alone. Every ring found on the real core is a limit cycle of about
       1 V. In the end states that the cases ``tran_oscillation`` (five
       corners) and ``tran_small_margin`` (ss_cold and ff_cold) print
       (``signoff sim signoff/bandgap.toml tran --schematic`` on each case's
       copy), VBG moves by 853 to 1138 mV peak to peak and VREF ends 62 to
       336 mV from VBG, so each run also breaks the guard's 2 mV condition
       and would be withheld without the peak-to-peak condition.
     - minor
     - None. The limit is shown on a stand-in core whose VBG carries 1.001
       and 0.999 mV of ripple, and the case shows the guard on a real ring.
     - ``tests/test_tran_bench.py`` (the ripple cases) and
       ``tran_oscillation``.
   * - D-11
     - The fault ``turnon_open`` misses the settling row by only 3 to 5 us at
       the ff corners (103.3 and 104.5 us), where tau is smallest. The catch
       rests on tt and the ss corners (138.3 to 178.5 us).
     - minor
     - None. signoff counts the fault as caught when any corner fails the
       row, and the ss corners fail it by more than 38 us. A shorter Rc
       would weaken the catch at ff first.
     - The faults check of ``signoff run``, whose logs give each corner's
       figure.
   * - D-12
     - Magic's extraction of ``rc_filter`` adds 2.81 pF from VREF to VSS,
       4.5 % of C0 at tt. It is the overlap capacitance of metal4 over the
       metal3 sheet (0.084 fF/um2), which Magic counts over the contacts of
       every plate, where the kit's MiM model already holds the capacitance
       between the plates, so much of it is likely counted twice. An
       extracted top cell will see its pole 3.9 to 4.9 % lower than the
       schematic.
     - minor
     - None in the layout, because the error lies toward a lower pole, less
       noise and a slower approach, and the settling budget at ss and 125 C
       must allow for it once the top cell is extracted. The pole code reads
       the wiring capacitance from the extracted netlist and adds it to C0.
     - ``tests/test_pole.py`` compares the code with AC runs of the
       extracted ``rc_filter`` at all five corners, and checks that leaving
       the wiring out breaks the 0.5 % tolerance. ``make pole`` prints both.
   * - D-13
     - The layout check takes every net that carries a VSS or VDD label as
       that rail. Two pieces of metal that are not joined but are both
       labelled VSS count as one rail, so a dummy or a ring tied only to a
       stray VSS label passes. It also checks only that each side of a ring
       holds at least one licon, not how they are spaced, and a ring that
       misses a whole side is reported only as a ring short of the table,
       without a place.
     - minor
     - None yet. LVS joins nets by connection and not by label, so a split
       rail in a signed-off cell shows there as an extra port net. The
       ring's contact spacing follows from zebkit's ring, which Magic fills
       with cuts at its own pitch.
     - The listed miss ``test_rail_split_by_a_stray_label`` in
       ``tests/test_layout_check.py``, which fails and does not fail CI.
   * - R2-1
     - At ff and 125 C the PSRR budget asks for about 50 dB of loop gain at
       10 kHz, which puts unity gain near 2 to 3 MHz. About 3.5 pF of input
       gate on Y with about 26 kohm adds a pole near 1.7 MHz, and with the
       positive feedback through X about 7 degrees of phase margin remain
       before the mirror and VBG poles. A 30 mV peak oscillation of VBG at
       2 MHz then leaves about 0.16 mV peak (110 uVrms) on VREF, against the
       specification's 40 uVrms, yet passes all binding rows, because
       settling and A2 pass, the DC, AC and noise benches linearise a steady
       operating point and phase margin is only a stretch row.
     - serious
     - ``tran`` withholds its settling figure unless VBG moves by less than
       1 mV peak to peak over the last 50 us of the run, with a time step of
       at most 20 ns, at all corners.
     - ``loop.pm_deg`` at five corners, on the design page, and the case
       ``tran_oscillation`` in ``tests/test_guard_cases.py``. About 100 pF
       of MiM from Y to VSS rings the core with 853 to 1049 mV peak to peak
       on VBG at every corner (the end state that the case prints). The
       copy still meets the rows of
       ``tc``, ``psrr`` and ``noise`` on the schematic, as the case foresaw,
       and ``tran`` withholds its settling figure at all five corners. The
       ringing copy also breaks the guard's other conditions, so the 1 mV
       limit itself is shown only on a stand-in (D-10).
   * - R2-2
     - The ``noise`` and ``psrr`` benches solve their operating point without
       the guard that ``tc`` and ``tran`` have. At ss and -40 C a stalled
       core leaves little more than the kT/C noise of Rc on C0, about 7 uV,
       so both noise rows pass. In ``psrr`` VDD reaches VREF mainly through
       the drain capacitance of M1, 0.1 pF against 69 pF or about 57 dB,
       which also passes.
     - serious
     - ``noise`` and ``psrr`` print no figure unless their operating point
       is a running core: VBG above 1.0 V, M1's current above 1 uA and the
       output of A2 within 0.1 V of VDD. The guard uses no limit of the
       specification (DR-16).
     - The operating-point guard in ``noise`` and ``psrr``, and the case
       ``r2_stalled_ac`` in ``tests/test_guard_cases.py``, which holds the
       core stalled at ss_cold in a copy (VBG 0.66 V) and checks that both
       benches print no figure. With the guard forced open, the stalled core
       printed 108.0 uV and 0.43 uV of noise and 77.4 dB of PSRR in
       signoff's simulation, and 1.56 uV, 0.89 uV and 58.0 dB in the second
       (runs of the case's copy, not committed). The two simulations stall
       at different points (VBG 0.67 and 0.43 V). Without the guard,
       noise_hf and psrr would have passed in both, and noise too in the
       second, as the case foresaw.
