Design review findings
======================

The plan of tilref went through one design review before any circuit work, a second reading
of the plan later added three cases (S1 to S3), and the first cut was then measured against
its plan at more corners, crossings and mismatch samples (C1 to C8), after which the revised
plan was read once more (P1 to P5). The landed IP with its extracted core and start-up was
then reviewed (D1 to D7), and so was the plan of the bias network and the drawn macro (B1 to
B5). The landed network and the plan to steer its branches were reviewed last (E1 to E5, and
E6 after them).
This table keeps each finding with the case that fails,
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
     - When pd rises the sink peaked at 24.2 uA at tt and 33.1 uA at ss_cold (2.6 and 2.9
       times its running value), and no row limited it.
     - low
     - Became D1: the power-down turns the output cascodes off before the mirror gates.
     - pd_glitch_sink, pd_glitch_source and pd_glitch_branch at the five corners (CI run
       named in the README) and at the crossings in doc/startup.rst (1.006 to 1.029 times,
       circuits of commit b101217).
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
   * - D1
     - When pd rises, XOFFN1 discharges n1gate in about 0.2 us while MNCO is biased, and
       MNO's channel charge leaves through isnk: 2.6 times the running sink at tt, up to
       3.96 times at ss with high resistors.
     - high
     - The mirror pulls ncasc and pcasc off over about 0.5 us first, and the mirror gates
       over about 10 us after, through weak, long devices. The branches and the network
       keep the same order.
     - pd_glitch_sink, pd_glitch_source and pd_glitch_branch (at most 1.1 times) at the
       five corners, the crossing table in doc/startup.rst, and the power-down section of
       the datasheet.
   * - D2
     - No bench moves isrc, so the source window up to vdd - 0.4 V is promised but never
       simulated.
     - medium
     - The compliance_source bench forces every source from 0 V to the supply.
     - source_compliance and branch_source_compliance (at most 1% from 0 to vdd - 0.4 V) at
       the five corners.
   * - D3
     - VDS2 and the isnk voltage are printed but judged by no row, so a core with M2 in
       triode at a plausible current would pass. The compliance bench printed isnk at its
       own forced point.
     - medium
     - Rows on both. The floor of VDS2 is 0.15 V, twice the VDS2,sat of 0.065 V that the
       design code gives at ss_cold and above 4 kT/q at 125 C. The isnk figure is the lowest
       of the four sink nodes, and the compliance bench no longer prints it.
     - core_vds2, function_isnk_window and drift_isnk_window at the five corners.
   * - D4
     - The model's 50 mV output knee was assumed, and nothing checked the model below
       0.4 V of headroom.
     - low
     - Both compliance sweeps reach the rail. The model bench fits a two-parameter knee
       for each output at each corner from its own sweep of the blocks and compares the
       model with the whole circuit at 0.05, 0.1 and 0.2 V from the rail.
     - model_knee (within 2 points of the current at 0.4 V) at the five corners, and the
       compliance bench's sink_100mv_pct and sink_200mv_pct in the datasheet.
   * - D5
     - Half of the IP is schematic, with no top layout, abstract, area, load or test
       access.
     - medium
     - The mirror, trim and network are drawn next, then the macro with its LEF.
     - Open: mirror_layout, trim_layout, network_layout, branch_layout and macro in
       signoff/pending.
   * - D6
     - Figures in the review table and the datasheet came from runs that did not support
       them (C8 and the glitch at five corners only).
     - low
     - The glitch figures were re-taken with the new power-down, and each names its run.
     - The C8 row above, doc/startup.rst and the datasheet's power-down section.
   * - D7
     - pd benches drove pd to 1.8 V, not to the corner's supply.
     - low
     - pd swings to the corner's vdd in startup_pd and startup_pd_glitch, and the enables
       follow the supply in the command benches and the line bench.
     - startup_pd and the pd_glitch rows at 1.62 and 1.98 V corners.
   * - B1
     - Switching one branch disturbs the others: a shared cascode line dips by about 0.2 V,
       and an inverted copy hands its channel charge to the shared master line (8% with
       output-sized devices).
     - high
     - Each branch has its own cascode bias, switched with it, from leg lines that only
       bias cascodes. The network runs near 0.2 V of overdrive, the cascode gates ramp,
       and small capacitors return charge of the other sign to each line. The step is still
       1.0 to 1.5%, so the row stays open (doc/network.rst).
     - enable_disturbance and enable_settle at the five corners for each branch (open,
       with their figures in signoff/pending), and fault_branch, caught by
       disabled_leakage.
   * - B2
     - Copies at the outputs' density cannot meet matching, start-up and supply together.
     - high
     - Unit-matched masters and copies near 0.2 V of overdrive, a 5 uA NMOS master and a
       2.5 uA PMOS master. Measured, pfet_01v8_lvt mismatches with an AVT of 8 to 10 mV um,
       so the source branches spread about 1% against the main sink, and the matching rows
       stay open.
     - branch1_sink_match to branch3_source_match (open), branch_ramp1us and
       branch_pd_release (met, at most 50 us), supply_network (met, at most 30 uA).
   * - B3
     - The macro area budget did not fit at the drawn core's density.
     - medium
     - The network runs at a higher density, and the budget is re-set from the drawn
       mirror. The mirror is drawn at 2.2 times its device area and the trim, once its
       cascodes sat beside their units, at 3.0 times.
     - The areas that the leaves' configurations print, and the macro estimate from them
       in doc/area.rst: 0.21 to 0.24 mm² against 0.25 mm², until the macro is drawn.
   * - B4
     - Separate leaves cannot share a centroid, so a branch far from its master carries the
       threshold gradient.
     - medium
     - tilref_network holds the masters and every branch's mirror devices, and the tsum
       copy that feeds it is a device of tilref_mirror beside MP0 and MP1. MN0 moved into
       tilref_trim, so it shares one array with the trim segments.
     - The drawn mirror's PMOS copy group (MP0, MP1, MPN and MPO on one centroid) and the
       trim's 4/16 array (MN0, the fixed segment and the binary segments), both matched in
       LVS. The network's layout and LVS when it is drawn.
   * - B5
     - Every bench on the flat macro would take CI past 30 minutes.
     - medium
     - signoff/tilref.toml stays on the leaves, and the macro gets one start-up row of its
       own.
     - The CI time in the README, and the macro's row when it exists.
   * - E1
     - A branch switched by turning its copies off leaves them at VDS = 0 with their channels
       inverted, and on enable they return that charge to netin and pline. After five
       recorded attempts the other outputs still moved by 0.96 to 1.50% and the switched
       branch settled in 16.4 to 21.9 us, and every um² of copy area returned more charge.
     - high
     - Each branch is switched by steering above cascodes that are never switched, with
       make-before-break switches driven to local cascode levels and a disabled branch's
       source current dumped into its own sink. Each branch's cascode gates are filtered
       copies of the shared lines. The limits tighten to 5 us, 0.2% and 11 uA.
     - enable_settle, enable_disturbance and disabled_supply at the five corners, each
       branch in turn, and fault_branch on the steering (enable_disturbance).
       ``make modes`` runs the enable bench at the eight crossings, also with branch 2
       disabled.
   * - E2
     - Drawn leaves would take CI to one or two and a half hours, because ngspice flattens
       every subcircuit and Magic extracts one device a finger (the mirror alone gives 724
       devices).
     - high
     - Each drawn leaf is simulated from its extraction with the parallel fingers merged
       (tilref/merge.py, run by ``make layout``), and a whole CI run is timed with the
       mirror drawn before the trim.
     - tests/test_merge.py (alternating fingers, a dummy, capacitors, garbled and missing
       extractions), the pex check of each leaf's configuration on its merged file, and
       the CI times in the README: 1098 s with the mirror drawn, 980 to 1081 s with the
       trim drawn too, against 1938 s before the drawn leaves. The mirror's 582 live fingers
       merge into 35 devices and the trim's 414 into 80.
   * - E3
     - Branch sigma of 0.3%, start-up within 40 us and 30 uA of supply do not fit together
       with 2.5 uA masters: the grown copies would take pline 76 to 100 us to settle.
     - high
     - A slew assist on pline and netin, ended by a copy-current detector, with the
       copies and masters grown for matching.
     - The branch matching work that follows this one. The sigma and trimmed branch rows
       stay open in signoff/pending until then.
   * - E4
     - At start-up and pd release netin settles before pline, so a disabled branch's sink
       copy draws its whole current from the dump while its source is off. A clamp sized
       for mismatch lets the dump fall to vss, the copy drops to VDS = 0, and it returns
       its charge to netin when the source arrives, a step of about 12% on every enabled
       output.
     - medium
     - The dump's NMOS follower matches the NMOS switches, so it sources a whole branch
       current with nsd held where a switch would hold it, and 1.7 pF holds the dump
       while the switches hand over.
     - startup_ramp1us_disabled and startup_pd_disabled (every enabled output within 1% in
       50 us, branch 2 disabled) and disabled_ramp1us_leakage and disabled_pd_leakage (its
       outputs at most 10 nA), at the five corners. ``make modes`` repeats the start-up,
       pd and glitch benches with branch 2 disabled at the eight crossings.
   * - E5
     - A regular-VT PMOS master leaves its NMOS feed's cascode 52 to 77 mV at ss_cold
       (pline at 0.283 V), and the branch sources fall by 0.21 to 0.65% at the cold end.
     - medium
     - pline stays lvt, and the design code's headroom check is to cover the whole network
       stack at code 63 and ss_cold.
     - The branch matching work that follows this one (the headroom printout of ``make
       design``), and today the branch drift and trimmed rows at ss_cold.
   * - E6
     - Every branch disabled draws 55.9 to 57.0 uA against 40 uA: each dumps its sourced
       copy into its sunk one.
     - high
     - Not landed: copies switched off meet it but miss CI's time (doc/failures.rst).
     - supply_disabled, on the open list.
