Design review findings
======================

The plan of tilref went through one design review before any circuit work, a second reading
of the plan later added three cases (S1 to S3), and the first cut was then measured against
its plan at more corners, crossings and mismatch samples (C1 to C8), after which the revised
plan was read once more (P1 to P5). This table keeps each finding with the case that fails,
its severity, what the design does about it, and the test or run that covers it. Figures
quoted here come from the runs named in the README's results table or in the document that
the row names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Core headroom at ss_cold (ss, 1.62 V, -40 C, low resistors). Branch 2 needs
       VSG4 + VDS2,sat + D, and with a pfet_01v8 upper mirror it needs about 2.2 V, so M2
       drops into triode and the current collapses to a plausible-looking value.
     - high
     - pfet_01v8_lvt upper mirror with a 200/10 M4, M5 in its own p-well, M2's body on
       vss, and the negative k_m of the upper Widlar. The design code refuses a design
       whose branch sums at ss_cold exceed 1.50 V.
     - The design code's headroom table (``make design``) and its simulated core table
       (VSG4, VDS2 and VSD3 at -40 C per corner). The function bench prints ``vds2`` at
       every corner.
   * - R2
     - Body effect breaks the VT cancellation when M5 and M2 sit at different source
       voltages with their bodies on vss.
     - high
     - M5 and M3 have their bodies on their sources. M2 keeps its body on vss on
       purpose, and its k_VT is fitted at its own VSB.
     - The fit table of the design code (k_VT per device at its own bias, from the
       committed sweep deck), and the drift rows.
   * - R3
     - A resistor corner tilts the It slope, and the trim only scales, so the tilt stays.
     - medium
     - The design code reports the It slope at the low and high resistor corners, from
       its square-law model and from a simulation of the core, so the compensation can
       be centred between them.
     - The design code's slope lines, and drift_sink and drift_source at ss_cold (low
       R) and ff_hot (high R).
   * - R4
     - Mismatch between M4 and the replica M4r drifts by about e/T in moderate
       inversion and does not trim out.
     - medium
     - M4 and M4r are 200/10 (2000 um2 each), above the 1000 um2 the plan asks for.
     - replica_match, our own row on the startup_idle bench: the spread of It'/It over
       the 30 samples at tt must stay within 0.5% (one sigma). drift_sink and
       drift_source run on the same samples. The systematic part and its drift are split
       out by ``make drift-split`` in doc/corners.rst (+0.55% at ss_cold and -0.16% at
       ff_hot at 27 C, schematic).
   * - R5
     - The sink compliance budget taken at the wrong corner.
     - medium
     - The sink mirror's saturation voltages are judged at ff_hot, 125 C and the
       largest output current.
     - sink_compliance at every corner.
   * - R6
     - CI time over 30 minutes with about 330 runs.
     - medium
     - Every bench stays under 30 s of one core at ss_cold. The trim search and the
       temperature sweep each run in one ngspice session.
     - The time of the whole CI run, stated in the README (369 s on 8 cores for the
       layouts, the unit tests and all three configurations, planted faults included).
   * - L1
     - A start-up detector copy of pfet_01v8 on an lvt vgp never beats its pull-down,
       so the injector never releases.
     - high
     - Every PMOS on vgp, in the start-up and in the mirror bias, is pfet_01v8_lvt. The
       detector compares copies of both branches, so its release does not rest on one
       device type's threshold against a fixed sink.
     - The start-up rows at ss_cold, and ``vds2`` from the function bench.
   * - L2
     - A pfet_01v8 diode as the bench's sink load pulls isnk below 0.4 V at ss_cold.
     - medium
     - The sink load is a pfet_01v8_lvt diode, and every sink bench prints ``isnk_v``.
     - ``isnk_v`` from the function, untrimmed, line and drift benches at every corner.
   * - L3
     - The start-up pull-down peaks at ff, 1.98 V, -40 C, which no locked corner visits.
     - medium
     - The detector compares a PMOS copy of I2 with an NMOS copy of I1, and its idle
       draw is the NMOS copy, about 20 to 45 nA. Its only pull-down is switched off while
       the core runs (C1). ``make crossings`` read 0.039 uA at ff, 1.98 V, -40 C, low
       resistors (doc/corners.rst).
     - startup_idle at every corner in CI, and the crossing record in doc/corners.rst.
   * - L4
     - The trim script clips a reading of a part that did not start, or one that no
       code can bring to 10 uA.
     - low
     - The script refuses a non-finite reading and one outside the reachable range with
       a non-zero exit.
     - The trim script's refusal tests in tests/test_trim.py.
   * - S1
     - The mirror's cascode bias had a zero-current state of its own. With pd held high
       until the cascode gate sits at vdd, the core starts after release but the bias
       legs, fed only from MN0, never do.
     - high
     - tilref_mirror has a vgp pin, and the bias legs of the itot cascode and of ncasc
       run from an uncascoded pfet_01v8_lvt copy on vgp, so they start with the core.
     - startup_pd, which holds pd high long enough for every clamped node to settle at
       its rail before release.
   * - S2
     - The transistor rows are judged on the schematic core and start-up, so layout
       capacitance that slows the start-up past 50 us would go unseen.
     - medium
     - Once the core and start-up are drawn, CI extracts them and uses those netlists
       for every transistor row.
     - Every transistor row in signoff/tilref.toml simulates the extracted core and
       start-up (their layout keys), and each drawn block has its own configuration
       with DRC, LVS and one row of its own.
   * - S3
     - A start-up row passes when the output settles at a wrong current, or never
       starts, because the final value came from the end of the same transient.
     - high
     - The final value comes from a separate operating point of the started circuit at
       the same corner. The settling script fails the run when that point lies outside
       7 to 14 uA, when the transient ends more than 1% from it, or when the record ends
       less than 50 us after the event.
     - tests/test_settle.py (stuck, never started and short-record cases), and the
       three start-up benches.
   * - C1
     - A collapsed core with det high is never restarted. With vgn at vss and vgp at vdd
       both detector copies are off and det keeps its charge, so the outputs still carried
       0.2 nA after 2 ms at tt, and on 100 us and 1 ms ramps above 85 C det rose by leakage
       before the core ran.
     - high
     - det is pulled low by an NMOS whose gate (dead) is an inverter on vgn fed from vgp.
       Its pull-up sees vgp - vgn, the whole supply in the collapsed core and below its
       threshold at every running point, so the pull-down is on only while the core is
       dead and adds nothing to the idle draw.
     - startup_collapse_sink and startup_collapse_source, rows of our own at all five
       corners, start from vgn at vss, vgp at vdd and det at vdd. The 100 us and 1 ms
       ramps at ff, 125 C and at ss, 1.62 V, 125 C are recorded in doc/startup.rst.
   * - C2
     - Source trim error in the tail. The trim reads the sink, so the source carries the
       mismatch of the two output paths. Over 300 samples at tt the first cut had
       sigma = 0.62% and one sample at +2.10%.
     - high
     - MP0, MP1 and MPO are series pairs of 112/14 (12 times the first cut's area at the
       same W/L, since the lvt models stop at L = 20 um), and MN1 and MNO went to l = 20.
     - source_sink_match, a sigma row of our own over the 30 samples at tt, and the
       300-sample record ``make trim300`` in doc/trim_mismatch.rst (0.189%, least
       source error -1.08%).
   * - C3
     - Drift margin fast and hot. At ff, 1.62 V, high resistors the first cut drifted
       231 ppm/C without mismatch and 257 ppm/C at one of 30 samples, and the mirrors,
       replica and leakage added 53 ppm/C at ff_hot against the 20 budgeted.
     - medium
     - The split of the drift by block (``make drift-split``) found three parts: the
       start-up's vgp clamp leakage (34 ppm/C at ff_hot), the replica's drain-voltage
       error (25 to 44 ppm/C, M3r's drain sits at itot while M3's sits at vgn) and the
       resistor-corner tilt. Every start-up device on vgp or vgn has l of 1 um or more,
       the itot cascode is five times wider so itot sits about 60 mV below vgp, and R1
       went from 40 to 42 segments to centre the compensation.
     - drift_sink_corners and drift_source_corners at ff_lowv and ff_hot_lowr, corners of
       our own, and the split and crossing records in doc/corners.rst.
   * - C4
     - The thesis's second-order condition (4.22) leaves out the second-order coefficients
       of VTn and R1, so the design code's roots were artefacts of the missing terms.
     - medium
     - The design code completes the condition and reports the least residual and the
       curvature k_ItIt it leaves. The stretch drift rows stay printed as missed.
     - A known-answer test of the added terms in tests/test_design.py, and the ``make
       design`` run quoted in doc/core_design.rst.
   * - C5
     - The idle crossing was named at the wrong temperature. The start-up draw peaks at
       ff, 1.98 V, 125 C with low resistors, not at -40 C.
     - low
     - That crossing is now the corner ff_hot_lowr.
     - startup_idle_crossing at ff_hot_lowr.
   * - C6
     - An ideal voltage-controlled source held itot in place of tilref_mirror in the
       startup_idle bench.
     - low
     - The bench wires the four leaves as tilref does, with 0 V meters on the start-up
       supply, the core supply and itot. The benches share their supply resistance, pins,
       meters and loads through benches/bench.inc.
     - startup_idle and replica_match.
   * - C7
     - The layout plan did not fit the kit. Magic draws res_high_po only at five widths,
       M3 and M3r need n-wells of their own, and every body-on-source NMOS needs a deep
       n-well pocket.
     - medium
     - R1, R3 and R3r are series segments of res_high_po_1p41 l=25 (42, 4 and 4) in the
       schematic as in the layout, and the core was re-tuned. M3 and M3r halves sit in
       well islands of their own, and the start-up's three M5 copies share one pocket.
     - DRC and LVS of both drawn blocks in signoff/tilref_core.toml and
       signoff/tilref_startup.toml.
   * - C8
     - When pd rises the sink peaks at 27 uA and the source at 32 uA for under a
       microsecond. No row limits it.
     - low
     - The datasheet states it, with the peak at each corner and the advice to ignore
       the outputs while pd rises.
     - The power-down section of doc/datasheet.rst, from the startup_pd_glitch record
       (24.2 uA sink peak at tt, 33.1 uA at ss_cold, extracted).
   * - P1
     - A flat det pull-down cannot meet both the release margin and the collapse bench. At
       ff_hot a 1.5 margin leaves at most 6 nA for it, and 6 nA on 0.22 pF settles the
       collapsed circuit in 57.7 us at tt.
     - high
     - The pull-down is switched off once the core runs (C1), so it costs no margin and
       can be strong.
     - The collapse rows at every corner, and the copy currents at each running point in
       doc/startup.rst.
   * - P2
     - The core has no unstable equilibrium above the leakage floor, so a margin on one
       tests nothing. The hazard is slow regeneration from a small current into about
       100 pF on vgp.
     - medium
     - Release is judged in transients. Every start-up bench prints the I1 at which the
       injector lets go (release_i1_pct), and the collapse bench and the slow ramps at
       125 C must settle within 50 us.
     - release_i1_pct of the four start-up benches, the collapse rows, and the slow-ramp
       record in doc/startup.rst.
   * - P3
     - The drift budget missed the start-up clamp leakage. The 2/0.15 vgp clamp leaked
       24 nA at ff, 125 C, about 1% of I2.
     - medium
     - Every start-up device on vgp or vgn has l of at least 1 um, and the core's figures
       are taken with the start-up attached (C3).
     - drift at ff_hot and ff_lowv, and ``make drift-split``, whose core figures with and
       without the start-up agree within 1 ppm/C.
   * - P4
     - A model fitted from the blocks could not catch a resistor-type slip in the core,
       and the comparison never tested the trim law or the supply term.
     - medium
     - The model bench compares codes 0 and 63 and both supply ends too, and a row of our
       own holds the model's drift. The core fault halves R3, which moves the drift by
       two thirds rather than by a few percent.
     - model_agreement (0.075 to 0.220% at the five corners, extracted, CI run of
       9781612), model_drift (142 to 185 ppm/C), and fault_core, caught by model_drift at
       310 ppm/C at ss_cold.
   * - P5
     - A drawn block's configuration of kind analog cannot include the models limits, and
       LVS refuses the schematics' ideal wire-load capacitors.
     - low
     - Each drawn block has its own corner-only locked limits and configuration. The core
       and start-up schematics no longer carry wire loads, so their schematic figures are
       labelled as without them.
     - signoff/tilref_core.toml and signoff/tilref_startup.toml, and the README's schematic
       and extracted columns.
