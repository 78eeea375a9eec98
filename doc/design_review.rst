Design review
=============

The plan of the bandgap was reviewed by reviewers who had no part in it and
who got only the requirements and the plan, and each of their findings (DR-1
to DR-9) was fixed in the plan before design work began.
Rows R2-1 and R2-2 are two cases from a second review, which read the plan and
the specification and simulated nothing, and both cases hold for the plan as
written. Rows DR-10 to DR-40 come from later reviews of the plan's changes, as
recorded in the design review of the plan, and the plan was fixed for each of
them. DR-19 was found by simulating the plan rather than by a reviewer. Rows
D-1 to D-8 come from the design runs of the transistor-level schematic, of
the second simulation and of the noise study, and D-7 and D-8 were also found
by the review of the study's change, which saw only the requirements and the
plan. Rows D-9 to D-11 come from the runs of the power-up bench and its cases,
D-12 and D-13 from the layouts of the resistor strings and the filter and
from their layout check, and D-14 from design runs, not committed, of a
supply that stalls below the core's headroom. Rows R3-1 to R3-5 come from
the review of the supply-range change (DR-34 to DR-40) by a reviewer who saw
only the requirements and the plan and ran small decks of its own. Their
severity is the reviewer's, and each row says whether the case holds for the
design.

The PNP core, the resistor string (with its res_xhigh_po copy) and the
output filter are laid out, and the top cell is drawn at transistor level
in xschem with the ``op``, ``tc``, ``loop``, ``gate``, ``psrr``, ``noise`` and
``tran`` benches. signoff holds this schematic to each row as
``ROW/schematic`` at twelve corners: the five of the specification and the
project's seven at 1.62 and 1.98 V and at both passives crossings. Where a
test or run is not built yet, we name the row of ``signoff/pending`` that
tracks it. The figures of the signoff run of the transistor-level schematic
are on the design page of the bandgap, section Results on the schematic.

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
       steady state and pushes I_on (about 6 uA at tt) into VREF and on through
       Rc into VBG, which lifts VREF to about 1.7 V and fails ``tc.vref_max``
       at all corners. At power-up the fast path stays off.
     - serious
     - A2 now takes VREF on its + input and VA on its - input, and its output
       is low only while VREF is below VA (the plan, section Fast turn-on). The
       output of A2 is labelled in the top cell.
     - ``tc`` on the schematic at twelve corners, with VREF on the design page,
       and ``op``, which prints the output of A2 as ``a2out``. ``tran`` prints
       no settling figure unless the output of A2 ends within 0.1 V of VDD, and
       it ends 2.0 to 6.6 mV under VDD at the twelve corners in the signoff run
       of the schematic at e3f87b8. ``tests/test_tran_bench.py`` runs its guard
       at 1.699 and 1.701 V on a stand-in core.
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
     - The current budget left out two branches that conduct all the time, the
       NMOS diode fed by M2 and the turn-on reference M4. With both at unit
       size the static current is 17.8 uA at tt and about 36 uA at ff and 125
       C, above the specification's 30 uA.
     - serious
     - All VDD branches are now listed in the plan, section Budgets. M2 feeds a
       1 : 4 mirror and M4 is a quarter unit with the gain in the ratio of M10,
       which gives 13.8 uA at tt and 28 uA at ff and 125 C.
     - ``make branches`` lists the current of each VDD branch by device and
       fails when their sum differs from ``idd_ua`` by more than 0.1 %, and
       ``tests/test_branches.py`` runs it at tt and ss_cold. ``tc.idd_max_ua``
       at twelve corners gives ``supply_current/schematic``, at most 28.26 uA
       (ss_cold_low_rc) in the signoff run of the schematic at e3f87b8.
   * - DR-5
     - An input quad of four 20/4 nfet_01v8 at 1 uA adds about 72 uVrms at ff
       and 125 C. About 40 uV of that lies between 100 Hz and 1 kHz, where no
       filter that the settling row allows can reach, and the total is about 76
       uV against the specification's 40 uV.
     - blocker
     - A1 gets a separate line in the noise budget, 28 uV at ff and 125 C or
       about 3.4 uV at its input, and its pair is nfet_01v8_lvt, whose input
       noise at 100 Hz is about 2.7 times lower. The other levers are about 640
       um2 of gate and 2.5 uA per input device, a long-channel load, R2/R1 = 4
       and possibly a temperature-flat Rc, and the row is recorded as at the
       edge of feasibility.
     - The noise study (``make study``, ``doc/noise_study.rst``), with the
       contribution of each device group at ff_hot and ss_cold and A1 alone in
       a unity-gain follower, from its run of b5d1cd4 on the mirror and Rc of
       that time. ``noise`` at twelve corners gives ``noise/schematic``, at
       most 35.57 uV (ff_hot_1v98) in the signoff run of the schematic at
       e3f87b8.
   * - DR-6
     - Sizing the tail of A1 for its thermal noise takes about 14 uA at ff and
       125 C, and with a 1 : 1 reference mirror the static current comes to
       about 44 uA. Even the best split of 30 uA leaves A1 only 15 uV for
       flicker noise.
     - serious
     - The 1 : 4 reference mirror, a lower noise gain and a bias for A2 and the
       references that grows less with temperature make room. The study closes
       noise and current together, and if no sizing meets both, the noise row
       stays open with its best figure.
     - ``tc.idd_max_ua`` at twelve corners with all bias branches drawn, on the
       design page, and the noise study, which ran each lever with the supply
       current beside the noise. The design takes at most 28.26 uA
       (ss_cold_low_rc) and meets the noise row at every corner. The bias that
       grows less than PTAT was run with an ideal source and bought nothing at
       ff_hot, where the supply row binds.
   * - DR-7
     - The plan gave tau at ff and 125 C as 17 us. Scaling the 39 us of ss and
       -40 C by the Rc and C0 factors of the two corners gives 15.1 us, which
       puts the pole at 10.5 kHz and leaves only 2.8 dB of filtering at 10 kHz.
       A pole test at tt alone cannot see such an error.
     - serious
     - The filter table in the plan, section Output filter, gives all five
       corners, and the core must supply 47.2 dB of PSRR at 10 kHz at ff and
       125 C. The pole test compares the code with AC runs at all five corners.
     - ``make pole`` gives tau and the pole at the twelve corners, and
       ``tests/test_pole.py`` holds each within 0.5 % of an AC run of the
       ``rc_filter`` netlist, with cases just past the limit in both
       directions. It holds the extracted ``rc_filter`` the same way, with the
       wiring capacitance that the extraction adds (D-12). ``psrr`` is at least
       56.83 dB (ff_hot_1v62) in the signoff run of the schematic at e3f87b8.
   * - DR-8
     - The start-up let go at VBG = 0.6 V, where the core is still stalled at
       -40 C because the PNPs need 0.85 V. Q1 then carries about 35 pA and the
       error signal of A1 is about 80 uV, so an adverse offset of A1 larger
       than that holds the core and the settling bench settles onto the wrong
       value.
     - blocker
     - The start-up senses a copy of the mirror current and releases only above
       about a quarter of the working current at ss and -40 C. The design
       senses M4, a quarter unit, mirrored four times against a weak pfet
       reference, and releases at about a fifth of it (the design page, section
       Circuit). ``tran`` prints no settling figure unless the run ends in a
       running core (DR-16).
     - Two cases in ``tests/test_guard_cases.py`` run ``tc`` from VBG at 0 V
       with 1 mV of adverse offset at A1's Y input. Without the start-up ``tc``
       must withhold its figures (``tc_startup_removed``), and with it ``tc``
       must find the working point (``tc_startup_offset``). ``make turnon`` at
       6d9dd38 powers the core up at ss_cold and ff_cold with 1 mV at A1's Y
       input in each polarity, and over 30 mismatch samples (seeds 1 to 30) at
       both corners. Every run reaches the working point and settles, in at
       most 35.5 us with the offset and 44.0 us over the samples (seed 5 at
       ss_cold). The case ``tran_startup_removed`` shows that the core stays
       stalled at every corner without the start-up.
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
     - The plan stated the loop polarity backwards. At tt (I1 = 4 uA, I2 = 2
       uA, R1 about 100 k, R2 about 200 k, R3 about 36 k) a change at VA moves
       X by 0.061 of it and Y by 0.196, so the path through Q2 is the negative
       one. Wired as the plan said, the working point is unstable, yet a DC
       solver still finds it and the guards of ``op``, ``tc``, ``psrr`` and
       ``noise`` accept their figures there.
     - serious
     - The input of A1 that raises the mirror gates is on Y. ``loop`` prints no
       figure unless the loop gain at 1 Hz is positive, real within 5 degrees
       and above 20 dB.
     - The guard tests of ``tests/test_loop.py`` (just past 20 dB, wrong
       polarity, 5 degrees), the case ``loop_inputs_swapped`` in
       ``tests/test_guard_cases.py``, where ``loop`` must withhold with A1's
       inputs swapped, and ``loop.pm_deg`` at twelve corners.
   * - DR-11
     - Rows were to count on the schematic before A2, M10, M11 and the start-up
       were drawn, which take up to 3.5 uA at ff and 125 C. The noise study
       would then see 5.5 uA of headroom where 2 uA exists, and the guards of
       ``psrr`` and ``noise`` need the output of A2.
     - serious
     - All cells, the turn-on path and the start-up included, are drawn at
       transistor level before a schematic row counts (the plan, section Order
       of work).
     - All VDD branches are drawn in the top cell. ``make branches`` finds
       every device with a terminal on VDD in the netlist and checks that their
       currents add up to the supply current, and ``tc.idd_max_ua`` gives
       ``supply_current/schematic``.
   * - DR-12
     - The overshoot rule was checked at the wrong corner. At ff and -40 C I_on
       of about 4.7 uA into about 55 pF raises VREF at 84 mV/us against 49
       mV/us at ss and -40 C, so a delay that suits the slow corner lets VREF
       overshoot by about 31 mV.
     - minor
     - The overshoot limit holds at all corners, and the delay of A2 stays
       under about 0.3 us at ff and -40 C. DR-24 later restated the limit.
     - ``tran.overshoot_mv``, 0 at twelve corners, and the overshoot study of
       ``make turnon`` at 6d9dd38, which reads A2's delay and the rise of VREF
       during it at each corner (DR-24).
   * - DR-13
     - The noise budget had no term for M1. With a finite loop, M1's channel
       noise of about 1 to 2 pA/rtHz into about 55 kohm at VBG gives 2.3 to 3.9
       uV at ff and 125 C for a unity-gain frequency of 300 down to 100 kHz,
       and more below.
     - minor
     - A term of 3 uV for M1 and the mirror, and a lower bound of 100 kHz on
       the unity-gain frequency of the loop at ff and 125 C.
     - ``loop.ugf_khz`` is 138 to 184 kHz at the twelve corners in the signoff
       run of the schematic at e3f87b8, above the 100 kHz bound. The noise
       study gives M1's share at ff_hot (its run of b5d1cd4), under 0.5 % of
       the noise power.
   * - DR-14
     - With Rc shorted, C0 sits on VBG inside the loop. With a unity-gain
       frequency near 50 kHz at ff and 125 C the fault gives about 24 uV of
       high-frequency noise and goes uncaught. It is caught only above about 80
       to 100 kHz.
     - minor
     - The same 100 kHz bound as DR-13, and a recorded run of the fault's patch
       at each corner shows its margin.
     - ``loop.ugf_khz`` at ff_hot, as for DR-13, the fault entry
       ``rc_shorted_noise_hf`` caught in CI, and the fault's ``vn_hf_uv`` at
       each of the twelve corners on the design page (66 to 163 uV, section
       Noise and PSRR).
   * - DR-15
     - The PSRR split was not budgeted. Without loop gain M1 alone would need
       about 12.6 Mohm at 12 uA (an Early voltage near 150 V) to give 47.2 dB
       at ff and 125 C.
     - minor
     - The 47.2 dB is split between the loop (about 30 dB at 10 kHz) and the
       output resistance of M1, and the design page shows the split from one
       run.
     - ``psrr`` at twelve corners, and the split at ff_hot from one run of the
       noise study at b5d1cd4 (M1's output conductance alone 36.2 dB, loop 26.1
       dB, closed loop at VBG 77.0 dB), on the design page, section Noise and
       PSRR. The split has not been run again on the lvt mirror.
   * - DR-16
     - The guards reused the VREF limits. A core that runs but misses the VREF
       row at one corner would lose its PSRR, noise and settling figures there,
       and no best figure could be printed for those rows.
     - minor
     - The guards test only for a running core. VBG must be above 1.0 V, M1's
       current above 1 uA and the output of A2 within 0.1 V of VDD, and
       ``tran`` also needs VREF within 2 mV of VBG at the end. M1's current is
       read as (VBG - VA) / R4 with R4's nominal value, so the guards read only
       labelled nets (DR-39).
     - The guard of ``tc`` is tested at 0.999 V and 1.001 V in
       ``tests/test_benches.py`` and by the case ``tc_startup_removed``. The
       guards of ``psrr`` and ``noise`` use no limit of the specification.
       ``tests/test_benches.py`` runs both benches on a stand-in core just past
       each of their three limits (VBG at 0.999 and 1.001 V, M1 read across R4
       at 0.999 and 1.001 uA, A2's output 99 and 101 mV under VDD), and the
       case ``r2_stalled_ac`` holds a real core stalled.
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
       temperature coefficient. One unit of w = 1 um, l = 50 um gives 121.8
       kohm at ss at both -40 C and 125 C and 1.3 to 1.8 nV/rtHz at 1 kHz,
       where 4kTR gives about 42 nV/rtHz. In a run of the core with a linear
       copy of the model, R3, R2 and Rc carry up to 40 % of the output noise
       power at ff and 125 C.
     - serious
     - R1 to R4 move to res_high_po (DR-20). Rc stayed res_xhigh_po, each bench
       also ran in a second simulation with a linear copy of the kit's model,
       and all rows had to hold in both, with the defect as a ``tool:`` row. Rc
       later moved to res_high_po too (DR-35), and the second simulation, the
       copy and the row were removed.
     - ``make resistor-note`` runs one unit of each body against 4kTR and the
       kit's coefficients and shows the defect of res_xhigh_po, and
       ``tests/test_resistor_note.py`` holds the design's own res_high_po units
       of Rc and R1 to R4 to 4kTR. The last run of the second simulation,
       ``make linear`` at e3f87b8, gave the same figure as signoff's simulation
       for all 109 row figures at the twelve corners.
   * - DR-20
     - With R1 to R4 in xhigh_po the PTAT current follows T in signoff's
       simulation and T / R(T) in the linear copy, which shifts the slope of
       VEB1 by about 54 ppm/C. An ideal-op-amp core meets 50 ppm/C at all
       corners only with R4 of 8.0 k or more in the kit's model and 5.45 k or
       less in the copy.
     - blocker
     - R1 to R4 are res_high_po, which both simulations modelled alike. Rc
       stayed xhigh_po until DR-35.
     - The ``rstring`` schematic draws R1 to R4 in res_high_po, and ``tc``
       passes at twelve corners (``tc/schematic``, at most 31.95 ppm/C at
       ff_hot_high_rc in the signoff run of the schematic at e3f87b8).
   * - DR-21
     - A linear copy with its own .param block aborted ngspice 45 with a
       parameter-count mismatch, placed before or after the kit's library. Only
       inline expressions ahead of all kit includes took effect (184.8, 156.9
       and 123.0 kohm at -40, 27 and 125 C through the ``_0p69`` wrapper), and
       the redefinition warning appears either way.
     - serious
     - The copy has inline expressions and stands ahead of all kit includes,
       and its test runs through the fixed-width wrappers.
     - While the copy stood, ``tests/test_linear_model.py`` ran it through
       every fixed-width wrapper against 4kTR and R(125)/R(25) of about 0.78,
       held it free of .param cards, and showed that the copy read behind the
       kit's files makes ngspice abort. The copy and its test left with the
       second simulation after e3f87b8 (DR-35).
   * - DR-22
     - Pole code that applies Rc's temperature coefficient differs from
       signoff's AC run by +29 % at 125 C and -15 % at -40 C, so the pole test
       either fails or is loosened until it catches nothing.
     - serious
     - The pole is computed as the simulation applies the model and compared
       with an AC run. With Rc in res_high_po (DR-35) signoff's simulation
       applies the body's coefficients, and there is one simulation.
     - ``tests/test_pole.py`` at the twelve corners. In ``make pole`` at
       6d9dd38 the pole moves from 5.59 kHz at ss_cold to 5.13 kHz at ss_hot,
       and each lies within 0.008 % of its AC run.
   * - DR-23
     - The settling budget was given for one corner only. With a gap of 66 mV
       the final approach at ss and 125 C takes 1.7 tau, not 1.4 tau.
     - minor
     - The settling budget is given for the slow corners at -40 C and at 125 C.
     - ``tran.t_settle_us`` at twelve corners. The design page, section
       Power-up and settling, splits ss_cold_1v62, ss_hot_1v62 and
       ff_hot_high_rc into the budget's phases from the signoff run of the
       schematic at e3f87b8. The approach takes 0.81, 1.51 and 1.53 tau there.
   * - DR-24
     - The overshoot rule named ff and 125 C and a fixed 25 mV. The rise during
       the delay of A2 is fastest there, but the gap is 66 mV, while ff and -40
       C has a gap of only 39 mV.
     - minor
     - The rise stays at least 10 mV under the gap at all corners, which binds
       at ff and -40 C.
     - The overshoot study of ``make turnon`` at 6d9dd38: the rise of VREF
       while A2 lets go of M11 is 11.3 to 13.2 mV against gaps of 42.0 to 73.5
       mV, at least 29.6 mV under the gap (ff_cold). With the second stage
       (DR-37) M11 stays fully on until VREF passes VA, and A2's delay is 0.10
       to 0.21 us, under the plan's 0.37 us at every corner.
       ``tran.overshoot_mv`` is 0 at twelve corners in the signoff run of the
       schematic at e3f87b8.
   * - DR-25
     - The kit's xhigh_po body stays at its 25 C value, so at 27 C a correct
       copy reads 0.49 % below the kit and a test at 27 C fails it.
     - minor
     - The copy was compared with the kit at 25 C. It left with the second
       simulation (DR-35).
     - While the copy stood, ``tests/test_linear_model.py`` compared it with
       the kit at 25 C through every wrapper. That test left with the copy
       after e3f87b8.
   * - DR-26
     - The tc1 of xhigh_po is -2.62e-3 with high and -2.32e-3 with low
       passives, which moves Rc at ff and 125 C from 0.66 to 0.68 of its tt
       value.
     - minor
     - The copy and the pole code took tc1 from the sheet resistance of each
       corner. With Rc in res_high_po (DR-35) the pole code takes the
       coefficients of res_high_po's body from the kit's models.
     - ``design/bandgap/pole.py`` reads the body's tc1 (5.14e-4) and tc2 from
       the kit's models, and ``tests/test_pole.py`` holds a res_high_po Rc to a
       hand calculation from the kit's sheet resistance and its poles within
       0.5 % of the AC runs. ``make resistor-note`` checks R(-40 C) / R(25 C)
       and R(125 C) / R(25 C) of res_high_po at each passives corner against
       the kit's coefficients.
   * - DR-27
     - With Rc in res_high_po the highest filter pole moves to ff and -40 C,
       where the filter gives only 4.6 dB at 10 kHz.
     - minor
     - None needed. Rc is res_high_po since DR-35, and the highest pole lies at
       ss_cold_low_rc (9.5 kHz). The PSRR row holds at every corner.
     - ``psrr`` at twelve corners, at least 56.83 dB (ff_hot_1v62) in the
       signoff run of the schematic at e3f87b8.
   * - DR-28
     - The kit's defect does not clear by itself, so a ``tool:`` row would
       stand at each release.
     - minor
     - The defect stood as a ``tool:`` row until Rc moved to res_high_po
       (DR-35). No simulated cell holds an xhigh_po device now, so the row left
       ``signoff/pending``.
     - ``signoff/pending`` holds no ``tool:`` row. The extra cell
       ``rstring_xhigh`` is laid out and signed off for DRC, LVS and
       extraction, and no bench simulates it.
   * - DR-29
     - With res_high_po the best gain gives 28.5 ppm/C at tt and 33.9 and 32.6
       ppm/C at the ss and ff corners. The row holds at all corners only within
       about -2 % to +2 % of the best gain, and one R4 unit of the review's
       geometry moved the gain by 6.7 %.
     - serious
     - The estimate is redone, the unit counts set the gain in steps of at most
       1 %, and the TC study lowers the curvature first.
     - ``tc.tc_ppm`` at twelve corners, at most 31.95 ppm/C. R1 to R4 are 28,
       112, 26 and 3 units of res_high_po 1.41/7.5, so R2/R1 = 4, and the
       design page gives the gain step as about 0.8 % per unit of R2.
   * - DR-30
     - At ff and 125 C an ideal-op-amp core at 6 uA gives 31.5 uV at VREF
       against the 25 uV of the budget. A1's share falls to 24.5 uV, and its
       estimate of 28 uV brings the total to about 42 uV.
     - serious
     - The budget uses 30 uV for the core at 6 uA, and the core current must
       rise (about 24 uV at 9 uA) within the 9 uA left at ff and 125 C.
     - The noise study with the contribution of each device group, from its run
       of b5d1cd4. The core current stayed, because 1.25 times the current
       lowered the noise only from 47.5 to 44.5 uV for 5.2 uA more at ff_hot.
       A1's tail, its tail reference, its devices and Rc carried the rest
       (``doc/noise_study.rst``).
   * - DR-31
     - M1 carries 4.6 uA at ss and -40 C, and at 4/4 it needs 1.47 V of VSG.
       The gate bus then sits at 0.33 V, below A1's tail node (0.375 V), and
       the core cannot reach its current. At ff and 125 C the same M1 is near
       triode (0.74 Mohm).
     - serious
     - M1 is at least six 20/4 units, and the gate bus stays at least 0.15 V
       above A1's tail node at ss and -40 C.
     - M1 is eight 20/16 pfet_01v8_lvt units. ``make branches`` at the twelve
       corners puts the gate bus at least 0.48 V above A1's tail node
       (ss_cold_1v62), and ``tests/test_branches.py`` holds the 0.15 V at
       ss_cold.
   * - DR-32
     - Charging 69.4 pF to 1.184 V in 25 us needs 3.29 uA at ss and -40 C,
       which is 4.7 uA at tt. With the plan's 4.5 uA the charge takes 26.1 us.
     - minor
     - I_on is 4.7 uA at tt, and the delay limit for overshoot at ff and -40 C
       is 0.37 us.
     - M10 is five units, about 4.0 uA at ss_cold from M1's branch in ``make
       branches`` (6.35 uA over M1's eight units). ``tran`` charges C0 to VA in
       11.1 us at ss_cold and 12.5 us at ss_cold_1v62 (``t_release_us`` -
       ``t_core_us``) in the signoff run of the schematic at e3f87b8, within
       the 25 us of the budget.
   * - DR-33
     - With res_high_po VBG lies between 1.222 and 1.229 V at all corners, not
       near 1.19 V, and the headroom and charge figures used the old value.
     - minor
     - The headroom and charge figures use about 1.224 V.
     - ``op`` and ``tc`` at twelve corners.
   * - DR-34
     - The block stopped working inside a 10 % supply range. At 1.62 V and -40
       C the pfet_01v8 mirror needed about 1.27 V of VSG, so the gate bus sat
       0.03 V above A1's tail and A1's pair was in triode. At ff_cold and 1.62
       V VBG spread from 1.18 to 1.27 V over mismatch, A2's output fell low and
       the turn-on source pulled VREF up, and ``tc`` read 163 ppm/C there.
     - serious
     - M1 to M4, M10, the gate capacitor and the loads of A1 and A2 are
       pfet_01v8_lvt, and A2's pair stays nfet_01v8. ``signoff/bandgap.toml``
       adds the project's seven corners: ss and ff at -40 C and 125 C at 1.62
       V, ff at 125 C at 1.98 V, ss_cold_low_rc and ff_hot_high_rc. The gate
       bus now sits at least 0.48 V above A1's tail node (ss_cold_1v62).
     - Every row at the twelve corners in CI (``ROW/schematic``), met in the
       signoff run of the schematic at e3f87b8, with the worst figure of each
       row on the design page, section Results on the schematic. ``make
       branches`` at the twelve corners gives the gate bus over the tail.
   * - DR-35
     - The kit's res_xhigh_po made ngspice fail or converge falsely. Newton's
       steps overflowed the body of an Rc unit (``out of range for ^``) in 2 of
       1,500 mismatch runs of ``op``, and one run printed VREF at -112 kV with
       no error line. A nodeset, source stepping, gmin stepping and a retry
       each moved the failures without removing them.
     - serious
     - Rc is eight res_high_po units of 0.35 by 47 um. No simulated cell holds
       an xhigh_po device, so after one run of ``make linear`` at e3f87b8 gave
       the same figure in both simulations for all 109 row figures at the
       twelve corners, the second simulation, the linear copy and the ``tool:``
       row were removed. ``op``, ``psrr`` and ``noise`` withhold their figures
       when a node lies more than 0.5 V outside the rails, as ``tc`` does.
     - ``make solver-count`` on the schematic, outside CI (design page, section
       Solver failures), and the rails cases of ``op``, ``psrr`` and ``noise``
       in ``tests/test_benches.py``, each node just inside and just past each
       rail.
   * - DR-36
     - Settling at 125 C with high passives was not budgeted again after Rc's
       change. With tau of about 40 us the budget closed at about 94 us at 1.8
       V and 99 us at 1.62 V.
     - serious
     - Rc is sized for a tau of at most 35 us at ss, 125 C, high passives.
       ``make pole`` gives 31.05 us there on the schematic and 32.31 us with
       the extracted ``rc_filter``. ss at 125 C at 1.62 V is a corner of the
       configuration.
     - ``tran`` at the twelve corners: at most 58.0 us at ss_hot_1v62 and 60.2
       us at ff_hot_high_rc, the largest tau (33.2 us), in the signoff run of
       the schematic at e3f87b8.
   * - DR-37
     - A one-stage A2 pulled M11's gate only to about VREF - VGS of its pair,
       so at ss, -40 C and 1.62 V the turn-on current fell as VREF rose and the
       charge of C0 took 28.8 us against the plan's 25 us.
     - serious
     - A second stage drives M11's gate from rail to rail: MD, a pfet_01v8_lvt
       of the load's size on the first stage's output, against MK1, one unit of
       A2's tail mirror fed from M3. A2's inputs are swapped onto its load, VA
       on the diode side, so the first stage rises while VREF is below VA.
       A2OUT, the net on M11's gate, is the labelled output of A2.
     - ``tran`` at ss_cold_1v62 charges C0 to VA in 12.5 us and at ss_hot_1v62
       in 9.3 us (``t_release_us`` - ``t_core_us``) in the signoff run of the
       schematic at e3f87b8. A2's output ends 2.0 to 6.6 mV under VDD at the
       twelve corners.
   * - DR-38
     - The leakage limit on VREF did not follow Rc, and M11's device was not
       named. An lvt M11 leaks 3 to 22 nA at ff, 125 C and 1.98 V.
     - minor
     - M11 is a pfet_01v8 of 2/2, off with its gate at VDD, and the leakage
       limit is 170 pA.
     - The leakage study of ``make turnon`` at 6d9dd38: M10 and M11 put 0.60 pA
       into VREF at ff_hot and 1.8 V and 0.78 pA at 1.98 V, against the limit
       of 170 pA, and the current times Rc gives VREF - VBG within 0.1 % of the
       simulated difference.
   * - DR-39
     - Two benches still named devices. ``op`` printed the current of every VDD
       branch from device reads, and the guards of ``psrr`` and ``noise``
       summed M1's drain currents, which a run on the extracted netlist cannot
       read.
     - minor
     - Every bench reads only nets labelled in the top cell, bench sources and
       the supply current. ``op`` prints VREF, the supply current and the
       labelled nets. ``psrr``, ``noise`` and ``tran`` read M1's current as
       (VBG - VA) / R4 with R4's nominal 6.0 kohm. The branch table is ``make
       branches`` on the schematic, and the loop split moves every MOS gate on
       GATE.
     - The bench decks hold no device read (``tests/test_benches.py``), a test
       holds R4's nominal value within 2 % of an ngspice run of R4's units, and
       ``tests/test_branches.py`` checks that the branches add up to the supply
       current. ``op`` and ``loop`` on the extracted top cell wait for its
       layout (``zebkit:cell:bandgap``).
   * - DR-40
     - The CI time budget still counted five corners. Each ngspice start loads
       the kit's library, so six benches at twelve corners cost far more CPU
       before any transient, Monte Carlo, extraction or fault run.
     - minor
     - The time of one extracted corner is measured as soon as the top cell
       exists, and the Monte Carlo and fault runs are held to it.
     - The CI time in each closing note. ``signoff run`` at twelve corners took
       4 min 51 s at e3f87b8 on this machine. The extracted corner waits for
       the top cell (``zebkit:cell:bandgap``).
   * - D-1
     - In the first sizing, with A1's tail fed from M2 through a 1 : 4 NMOS
       mirror, a sweep of the gate bus with a forcing source at tt showed a
       second stable crossing near 0.11 V. M2 fully on sends about 120 uA into
       A1's tail, the pfet load of A1 cannot carry half of it, and the pair
       falls into triode and holds the gates low. The block then draws about
       220 uA from VDD with VREF near 1.8 V, and a DC sweep of temperature from
       -40 C fell into this state.
     - serious
     - A current limiter MLIM (nfet_01v8, W/L = 1/4, gate on VDD) is placed in
       series between M2 and the diode of the tail mirror. It caps the branch
       of M2 at a few times its working current, so A1 keeps sourcing into the
       gate bus below the working point.
     - The ``gate`` bench, which finds one stable point at each of the twelve
       corners (``tests/test_guard_cases.py``), and the case
       ``gate_limiter_shorted``, which shorts MLIM in a copy and no longer
       finds the latch (D-6).
   * - D-2
     - In signoff's ngspice set-up (hsa compatibility), Newton's steps from an
       all-zero start and a continued DC sweep of temperature reach hundreds of
       volts across an Rc unit. The voltage term of the kit's res_xhigh_po
       body, ``1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)`` with bp2 = -0.1228,
       then turns the resistance negative above about 275 V per 46 um unit or
       overflows. ngspice reports ``out of range for ^`` or settles on a false
       point (VBG near -4000 V). One of 30 mismatch samples of ``op`` and one
       corner of ``loop`` failed this way.
     - serious
     - Every bench starts Newton from VBG and VREF at 1.2 V (``.nodeset``), and
       ``tc`` solves one operating point per temperature instead of a continued
       sweep. A nodeset is only the starting guess, so the guard of ``tc``
       still withholds its figures when VBG ends below 1.0 V, and the guard
       cases start VBG at 0 V. ``tc`` also counts a point that failed, or that
       lies more than 0.5 V outside the rails, as failed and then prints no
       figure, and ``op`` prints none when its operating point fails. ngspice's
       transient fallback for a failed operating point is turned off in both.
       The risk is lower, not gone: with R2 at 111 units a design run still
       found VBG at -2217 V at one temperature at ss_cold.
     - The signoff run of the transistor-level schematic, clean at twelve
       corners and over 30 mismatch samples of ``op``, ``make solver-count``
       over the supply range, the failed-point cases in
       ``tests/test_benches.py``, and the guard cases in
       ``tests/test_guard_cases.py``.
   * - D-3
     - The inline copy of res_xhigh_po read behind the kit's files does not
       stand in silently. ngspice 45 keeps the kit's subcircuit, loses its
       .param block and aborts with undefined parameters (``rbody0``,
       ``weff``).
     - minor
     - The copy stayed ahead of every kit file, and a run that aborted failed
       the second simulation. The copy left after e3f87b8 (DR-35).
     - While the copy stood, ``tests/test_linear_model.py`` read it behind the
       kit's files. That test left with the copy.
   * - D-4
     - The 30 mismatch samples of ``op`` in the second simulation are not
       signoff's samples. The copy evaluates its mismatch terms inline, in
       another order than the kit's .param block, so ``vref_sigma`` reads 3.0
       mV there against 4.0 mV in signoff's run, although Rc carries no DC
       current.
     - minor
     - None. Both were samples of the same distribution and under the stretch
       row's 8 mV. With Rc in res_high_po the last run of ``make linear`` at
       e3f87b8 gave the same 30 samples in both simulations (2.94 mV), and the
       second simulation then left (DR-35).
     - ``make linear`` at e3f87b8, the last run of the second simulation.
   * - D-5
     - The schematic missed the PSRR row at the cold corners, 43.4 dB at
       ff_cold and 51.1 dB at ss_cold in signoff's simulation (44.3 and 52.3 dB
       in the second). The A1 load ran at four times the current density of the
       20/4 mirror units, so the two halves of the pair sat at 0.19 and 0.27 V
       of drain-source voltage at ff_cold, and their output conductances
       differed by 0.083 uS. Against the pair's 54 uS that is an input offset
       of 1.5 mV per volt of VDD.
     - serious
     - Mirror units of 20/16 bring M1 to the load's current density. The PSRR
       is at least 56.4 dB with the chosen sizes.
     - ``psrr`` at twelve corners, at least 56.83 dB (ff_hot_1v62) in the
       signoff run of the schematic at e3f87b8, and the sizing ``mirror16`` in
       the noise study.
   * - D-6
     - With the noise study's sizes, the core no longer latches with MLIM
       shorted, so the guard case ``gate_limiter_shorted`` no longer shows the
       gate bench finding a second stable point.
     - minor
     - None. The case stays in ``tests/test_guard_cases.py`` as a listed miss
       (an expected failure). With MLIM shorted in a copy of 541f3a9, ``tran``
       powers up and settles at every one of the twelve corners (17.4 to 60.2
       us) and the gate bench finds one stable point at each, so the start-up
       does not need MLIM with these sizes. MLIM stays, because it removes the
       latch of the first sizing at the cost of one small device.
     - The case, marked as an expected failure that must fail, and the ``tran``
       run of its copy on the design page, section Power-up and settling.
   * - D-7
     - The seventh unit of Rc, which the noise row needs, raises every tau of
       the plan's filter table by 7/6, to about 46 us at ss_cold in the second
       simulation, above the 39 us of the plan's settling budget. With the
       plan's other allotments the budget closes at about 88 us there and at
       about 92 us at ss_hot in signoff's simulation (1.7 tau of 38.3 us), 8 us
       under the row (review of the change by a helper that read only the
       requirements and the plan).
     - serious
     - None needed. The power-up bench showed the row met with at least 20 us
       of margin with that Rc. Rc is now eight res_high_po units sized for a
       tau of at most 35 us at ss_hot (DR-36), and the row holds with at least
       39.8 us of margin.
     - ``tran`` at twelve corners, at most 60.23 us (ff_hot_high_rc) in the
       signoff run of the schematic at e3f87b8, and the budget on the design
       page, section Power-up and settling.
   * - D-8
     - The 20/16 mirror units put about 4.2 times the gate capacitance of the
       20/4 units on the gate bus (14 pF of M1 to M4 against 3.4 pF in the
       review's runs), so the start-up must pull about 10 to 15 pC off the bus,
       about 1 to 1.5 uA on average over the 10 us of the settling budget. The
       drawn gate area grows by about 4700 um2, which moves the area stretch
       row further out of reach.
     - minor
     - None yet. MPD, an nfet_01v8 of 1/1 with its gate near VDD, sinks a few
       hundred uA by a square-law estimate, and the area row is a stretch row.
     - ``tran`` at twelve corners: VBG is within 1 % of its end value 1.2 to
       1.7 us after the start of the ramp (``t_core_us``). The area row waits
       for the top cell's layout.
   * - D-9
     - A small positive phase margin does not rule out a ring from power-up.
       The case ``tran_small_margin`` takes the gate capacitor off the gate bus
       and puts about 2.5 pF at Y. On its copy (``signoff sim
       signoff/bandgap.toml loop`` and ``tran`` with ``--schematic``) the loop
       bench prints 4.7 to 18.6 degrees of phase margin, positive at every
       corner, yet after power-up the core rings at ss_cold and ff_cold as a
       limit cycle with VBG swinging about 1.1 V. The other three corners
       settle, with 17 to 80 mV of overshoot, and ss_hot takes 111.5 us.
     - minor
     - None needed for the design, whose phase margin is 59.8 to 67.8 degrees
       at the twelve corners. The stretch row of 45 degrees and the guard of
       ``tran``, which runs at every corner, stand against such a ring.
     - ``loop.pm_deg`` and ``tran`` at twelve corners, and the case
       ``tran_small_margin`` in ``tests/test_guard_cases.py``: the loop bench's
       margin lies between 0 and 45 degrees at each of the five locked corners,
       and ``tran`` withholds its settling figure at ss_cold. With the lvt
       mirror the copy no longer rings at ff_cold, which stands as a listed
       miss (an expected failure).
   * - D-10
     - No case on the real core shows the guard's 1 mV peak-to-peak limit
       alone. Every ring found on the real core is a limit cycle of about 1 V.
       In the end states that the cases ``tran_oscillation`` (five corners) and
       ``tran_small_margin`` (ss_cold and ff_cold) print (``signoff sim
       signoff/bandgap.toml tran --schematic`` on each case's copy), VBG moves
       by 853 to 1138 mV peak to peak and VREF ends 62 to 336 mV from VBG, so
       each run also breaks the guard's 2 mV condition and would be withheld
       without the peak-to-peak condition.
     - minor
     - None. The limit is shown on a stand-in core whose VBG carries 1.001 and
       0.999 mV of ripple, and the case shows the guard on a real ring.
     - ``tests/test_tran_bench.py`` (the ripple cases) and
       ``tran_oscillation``.
   * - D-11
     - The fault ``turnon_open`` does not miss the settling row at every
       corner. With the first Rc it missed by only 3 to 5 us at the ff corners
       (103.3 and 104.5 us). With Rc in res_high_po (DR-36) it settles within
       the row at the five corners with low passives (78.99 us at
       ss_cold_low_rc, 84.2 to 92.2 us at the ff corners), because tau is
       smallest there.
     - minor
     - None. signoff counts the fault as caught when any corner fails the row,
       and seven corners fail it, the least by 11.0 us (tt, 111.0 us) and the
       most by 55.2 us (ff_hot_high_rc). A shorter Rc would weaken the catch
       further.
     - The faults check of ``signoff run``, whose logs give each corner's
       figure, on the design page, section Power-up and settling, from the
       signoff run of the schematic at e3f87b8.
   * - D-12
     - Magic's extraction of ``rc_filter`` adds 2.81 pF from VREF to VSS, 4.5 %
       of C0 at tt. It is the overlap capacitance of metal4 over the metal3
       sheet (0.084 fF/um2), which Magic counts over the contacts of every
       plate, where the kit's MiM model already holds the capacitance between
       the plates, so much of it is likely counted twice. An extracted top cell
       will see its pole 3.9 to 4.9 % lower than the schematic.
     - minor
     - None in the layout, because the error lies toward a lower pole, less
       noise and a slower approach, and the settling budget at ss and 125 C
       must allow for it once the top cell is extracted. The pole code reads
       the wiring capacitance from the extracted netlist and adds it to C0.
     - ``tests/test_pole.py`` compares the code with AC runs of the extracted
       ``rc_filter`` at every corner, and checks that leaving the wiring out
       breaks the 0.5 % tolerance. ``make pole`` prints both. With Rc in
       res_high_po the extraction adds 2.809 pF, and the extracted tau at
       ss_hot is 32.31 us, under the 35 us of DR-36.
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
   * - D-14
     - VDD stalls near 1.2 V, then returns within microseconds. VREF
       rises above 1.30 V and settles slowly.
     - minor
     - None. No row binds such a recovery. The design page says so.
     - None. ``tran`` starts from 0 V.
   * - R2-1
     - At ff and 125 C the PSRR budget asks for about 50 dB of loop gain at 10
       kHz, which puts unity gain near 2 to 3 MHz. About 3.5 pF of input gate
       on Y with about 26 kohm adds a pole near 1.7 MHz, and with the positive
       feedback through X about 7 degrees of phase margin remain before the
       mirror and VBG poles. A 30 mV peak oscillation of VBG at 2 MHz then
       leaves about 0.16 mV peak (110 uVrms) on VREF, against the
       specification's 40 uVrms, yet passes all binding rows, because settling
       and A2 pass, the DC, AC and noise benches linearise a steady operating
       point and phase margin is only a stretch row.
     - serious
     - ``tran`` withholds its settling figure unless VBG moves by less than 1
       mV peak to peak over the last 50 us of the run, with a time step of at
       most 20 ns, at all corners.
     - ``loop.pm_deg`` at twelve corners, on the design page, and the case
       ``tran_oscillation`` in ``tests/test_guard_cases.py``. About 100 pF of
       MiM from Y to VSS rings the core at every one of the five locked
       corners, where ``tran`` withholds its settling figure, while the copy
       still prints the figures of ``tc``, ``psrr`` and ``noise``, as the case
       foresaw. The ringing copy also breaks the guard's other conditions, so
       the 1 mV limit itself is shown only on a stand-in (D-10).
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
   * - R3-1
     - The kit's fixed-width res_high_po models draw the body as a resistor
       whose value reads the voltage across it, which ngspice 45 would run
       without thermal noise, so signoff's noise after extraction would leave
       out R1 to R4 and Rc (review of the supply-range change, with the
       reviewer's own model library).
     - serious as reported
     - None needed. In the models that signoff loads, the design's own units
       ``res_high_po_0p35`` (Rc) and ``res_high_po_1p41`` (R1 to R4) give 4kTR
       of their resistance within 1 % at tt and 27 C, and Magic extracts the
       same models.
     - ``tests/test_resistor_note.py`` runs one unit of each of the design's
       res_high_po models with signoff's model header and holds its noise to
       4kTR, and ``make resistor-note`` runs the _0p69 unit of both bodies.
   * - R3-2
     - A long-channel M11 limits the turn-on current at ss, 125 C, high
       passives and 1.62 V: the reviewer's 0.42/8 device gave 0.59 uA and a
       charge of 47 us, where 4/4 gave 4.4 uA.
     - medium as reported
     - None needed. M11 is 2/2 (W/L of 1, as the review advises), and leakage
       does not need a long channel.
     - ``tran`` at ss_hot_1v62 releases at 10.9 us and settles in 58.0 us, and
       at ss_cold_1v62 the charge takes 12.5 us, in the signoff run of the
       schematic at e3f87b8.
   * - R3-3
     - A second stage drawn as an nfet common source on the first stage's
       output would conduct at ff, 125 C and 1.98 V, where that output sits at
       0.58 V, and hold M11 on in a settled core.
     - medium as reported
     - The second stage is a pfet_01v8_lvt common source on the first stage's
       output with an nfet sink from A2's tail mirror, VA is on the diode side,
       and M11's gate is labelled as A2's output (DR-37).
     - The running-core guards of ``psrr``, ``noise`` and ``tran`` need A2's
       output within 0.1 V of VDD, and it ends 2.0 to 6.6 mV under VDD at the
       twelve corners in the signoff run of the schematic at e3f87b8.
   * - R3-4
     - Twelve corners in CI: one ngspice start with the kit's library took 34
       to 39 s of CPU in the reviewer's runs, about 20 to 23 minutes on two
       cores for 72 starts before any analysis.
     - medium as reported
     - None needed on this machine, where a start takes a few seconds. The time
       is recorded in each closing note (DR-40).
     - ``signoff run`` at twelve corners took 4 min 51 s at e3f87b8, and CI's
       whole time is in the closing note.
   * - R3-5
     - The plan's filter table, settling table and leakage limit still use the
       tau of the earlier Rc.
     - minor
     - The design page gives the pole code's output for the present Rc instead
       (section Circuit) and the settling budget from the ``tran`` run (section
       Power-up and settling).
     - ``make pole`` at 6d9dd38 and the signoff run of the schematic at
       e3f87b8.
