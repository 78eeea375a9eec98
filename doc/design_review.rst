Design review
=============

The plan of the bandgap was reviewed by reviewers who had no part in it and
who got only the requirements and the plan, and each of their findings (DR-1
to DR-9) was fixed in the plan before design work began.
Rows R2-1 and R2-2 are two cases from a second review, which read the plan and
the specification and simulated nothing, and both cases hold for the plan as
written. Only the PNP core cell is built so far, so where a test or run is not
built yet we name the pending row that tracks it.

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
     - ``tc`` on the schematic at tt, which should give about 1.2 V, and
       ``tran``, which fails unless the output of A2 ends within 0.1 V of
       VDD. Not built yet, tracked by ``zebkit:bench:tc`` and
       ``zebkit:bench:tran``.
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
     - The ``noise`` bench printing ``vn_hf_uv`` and both fault entries, run
       at each landing once the filter exists. Not built yet, tracked by
       ``zebkit:bench:noise``, ``zebkit:fault:rc_shorted_noise_hf`` and
       ``zebkit:fault:rc_shorted_noise``.
   * - DR-3
     - A MiM array of 62 pF in 20 um units laid over the circuits crosses
       n-well, tap, poly and metal1 at each unit edge, which rule capm.10
       forbids. Neither the main KLayout deck of the kit nor the rules of
       Magic check capm.10, so DRC would still report zero errors.
     - serious
     - C0 is placed beside the other cells, and the layout check tests
       capm.10 as the rule is written (the plan, section Layout). The area
       estimate rises to about 50,000 um2 as a result.
     - The layout check on the built GDS, with a planted fault that moves a
       metal1 wire under a capm edge. Not built yet, tracked by
       ``zebkit:check:layout`` and ``zebkit:fault:mim_over_device``.
   * - DR-4
     - The current budget left out two branches that conduct all the time,
       the NMOS diode fed by M2 and the turn-on reference M4. With both at
       unit size the static current is 17.8 uA at tt and about 36 uA at ff
       and 125 C, above the specification's 30 uA.
     - serious
     - All VDD branches are now listed in the plan, section Budgets. M2 feeds
       a 1 : 4 mirror and M4 is a quarter unit with the gain in the ratio of
       M10, which gives 13.8 uA at tt and 28 uA at ff and 125 C.
     - ``op`` prints the current of each VDD branch, and ``tc`` at ff and
       125 C gives ``tc.idd_max_ua``. Not built yet, tracked by
       ``zebkit:bench:op`` and ``zebkit:bench:tc``.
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
     - ``noise`` on the schematic at ff and 125 C and at ss and -40 C with
       the contribution of each device printed, and A1 alone in a
       unity-gain noise bench, both in the study that sizes A1. Not built
       yet, tracked by ``zebkit:study:noise`` and ``zebkit:bench:noise``.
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
     - ``tc`` at ff and 125 C with A1 sized for noise and all bias branches
       drawn. Not built yet, tracked by ``zebkit:study:noise`` and
       ``zebkit:bench:tc``.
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
     - A unit test of the pole calculation against AC runs of the extracted
       filter at all five corners, and ``psrr`` at ff and 125 C. Not built
       yet, tracked by ``zebkit:study:pole`` and ``zebkit:bench:psrr``.
   * - DR-8
     - The start-up let go at VBG = 0.6 V, where the core is still stalled
       at -40 C because the PNPs need 0.85 V. Q1 then carries about 35 pA
       and the error signal of A1 is about 80 uV, so an adverse offset of A1
       larger than that holds the core and the settling bench settles onto
       the wrong value.
     - blocker
     - The start-up senses a copy of a tenth of a unit of the mirror current
       and releases only above about a quarter of the working current at ss
       and -40 C. ``tran`` prints no settling figure unless VREF ends between
       1.15 V and 1.30 V and VBG ends above 1.0 V.
     - ``tran`` on the schematic at ss and ff at -40 C. Outside CI, a
       start-up at -40 C with 1 mV in series with one input of A1 in both
       polarities, and a 30-sample mismatch power-up at -40 C. Not built
       yet, tracked by ``zebkit:bench:tran``,
       ``zebkit:study:startup_offset`` and
       ``zebkit:study:startup_mismatch``.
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
     - The oscillation check in ``tran``. Not built yet, tracked by
       ``zebkit:bench:tran`` and ``zebkit:case:r2_oscillation``.
   * - R2-2
     - The ``noise`` and ``psrr`` benches solve their operating point without
       the guard that ``tc`` and ``tran`` have. At ss and -40 C a stalled
       core leaves little more than the kT/C noise of Rc on C0, about 7 uV,
       so both noise rows pass. In ``psrr`` VDD reaches VREF mainly through
       the drain capacitance of M1, 0.1 pF against 69 pF or about 57 dB,
       which also passes.
     - serious
     - ``noise`` and ``psrr`` print no figure unless their operating point
       has VREF between 1.15 V and 1.30 V and the output of A2 within 0.1 V
       of VDD.
     - The operating-point guard in ``noise`` and ``psrr``. Not built yet,
       tracked by ``zebkit:bench:noise``, ``zebkit:bench:psrr`` and
       ``zebkit:case:r2_stalled_ac``.
