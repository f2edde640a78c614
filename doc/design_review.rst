Design review findings
======================

The plan of tilref went through one design review before any circuit work, and a second
reading of the plan later added three cases. This table keeps each finding with the case
that fails, its severity, what the design does about it, and the test or run that covers
it. Figures quoted here come from the runs named in the README's results table.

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
       drift_source run on the same samples. The corner and mismatch work that follows
       still has to weigh the systematic part, which reads +0.56% at ss_cold and -0.84%
       at ff_hot (schematic).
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
     - The time of the whole CI run, stated in the README (136 s on 8 cores). The
       slowest bench at ss_cold, compliance, takes about 12 s.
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
     - The detector has no fixed pull-down. It compares a PMOS copy of I2 with an NMOS
       copy of I1, and its idle draw is the NMOS copy, about 30 to 45 nA. A schematic run
       at ff, 1.98 V, -40 C read 0.031 uA.
     - startup_idle at the three corners, and startup_idle_crossing, our own row at
       ff_hot with the temperature at -40 C, both in CI.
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
     - Not built yet. The layout rows stand in signoff/pending.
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
