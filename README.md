# tilref

tilref is a 10 uA temperature-compensated current reference and bias network for a SKY130
microcontroller, built at transistor level on the PDK's 1.8 V devices. It delivers an
always-on sourced and sunk 10 uA pair and three more pairs that the host switches on and off
one by one, from a 1.62 to 1.98 V supply over -40 to 125 C. The current comes from a
Widlar-Widlar core whose total current It = I1 + I2 is compensated to second order, after
Chapter 4 of "The design of reference current sources for CMOS integrated circuits"
(Mihaescu). A start-up circuit injects current until copies of both branches show the core
running, wide-swing cascoded mirrors copy its current to the outputs, and a 6-bit
two's-complement trim inside the mirror sets every output to 10 uA at 27 C. The bias
network copies the trimmed current into its branches, each switched by steering its current
between its outputs and a dump node above cascodes that never switch.
The core, the start-up, the output mirror and the trim are drawn from the kit's device
generators by Magic scripts that share one file of drawing helpers, extracted, and signed
off in their own configurations. Every bench simulates their extractions with the parallel
fingers merged into one device each, which keeps CI within 30 minutes. The network and its
branches are schematics until they are drawn.

`signoff` is a tool the project needs: it runs every bench at every corner and judges each
figure against the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off.

```
 vdd ──┬───────────────┬──────────────────────┬─────────────────────────────┐
       │               │                      │                             │
 pd ──►tilref_startup  │ inject/clamp vgn,vgp │ vgp (bias legs)             │
       │               ▼                      │                             │
       │          tilref_core ── itot (It) ──►│ tilref_mirror               │
       │           M1 M5 M2 R1   lower loop   │  PMOS cascode ─► MN0 (72)   │
       │           M3 R3 M4      upper mirror │   ngate, ncasc ─► tilref_trim (40+e units)
       │           M3r R3r M4r   replica      │   tsum ─► MP0 ─► isrc (x2)  │
       │                                      │              ├► MN1 ─► isnk (x2)
       │                                      │              └► MPN ─► netin (5 uA)
       │                                      │                             │
       │    tilref_network ◄── netin, vgp ────┘                             │
       │     NMOS master, PMOS master, every branch's mirror copy (dn1-3, dp1-3)
       │     leg lines nleg, pleg from vgp                                  │
 en1..3 ──► tilref_branch x3: filtered cascodes, steering switches, dump ─► isrc1-3, isnk1-3
 trim[5:0] ───────────────────────────────────────────────► tilref_trim    │
 vss ──┴────────────────────────────────────────────────────────────────────┘
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating
conditions, every row at each corner, the trim law and procedure, the bias network,
start-up and power-down, the Verilog-A model and the plots.

`.ci/run` on a clean clone of commit c1988a2, with an empty HOME, exited 0 in 980 s on 8
cores. signoff/tilref.toml ended `SIGNOFF OPEN` (86 of 91 rows met, the five others on the
open list, every planted fault caught), and the configurations of the core, start-up,
mirror and trim ended `SIGNOFF PASS`. The run of 3225cfc before it (1042 s) ended the same
way, and the two commits between them leave the drawn layouts shape for shape and the
merged netlists unchanged. The commits after c1988a2 change the documents and add the supply_disabled row, with an
enabled parameter on the supply bench; the circuits are those of c1988a2.

The extracted figures below come from the CI run of commit 2f08275 (1081 s), whose
values.csv is identical to those of 3225cfc and c1988a2, with the merged extractions of the core,
start-up, mirror and trim and the schematic network and branches. That run ended `SIGNOFF
FAIL` on one item only: the open list still held branch3_sink_match, which met in it
(0.296%), and signoff requires such a row to be removed, which 3225cfc does. The schematic
figures come from `signoff sim signoff/tilref.toml` with every bench and `--schematic` on
commit 0dcbb53, whose circuits are those of 2f08275, with the drawn leaves' schematics
carrying no wire loads.

The CI time was taken twice in this work. With the mirror drawn and the trim still a
schematic, the clean-clone run of commit d6c8b40 took 1098 s and ended `SIGNOFF FAIL`: the
source compliance bench's DC sweep landed one point in a wrong state at ss_cold, and the core
and start-up faults did not rebuild the merged extraction, so they stopped within seconds
(doc/failures.rst). Both are mended. With the trim drawn too, the runs of 2f08275, 3225cfc and c1988a2 took 1081, 1042
and 980 s. The
run before the drawn leaves (commit 3c1ef11, extracted core and start-up finger by finger)
took 1938 s.

The locked rows hold their 30 mismatch samples at tt, so each has a row of ours at the other
four corners with the same limit: ss_cold, ff_hot, and our own ff_lowv (ff, 1.62 V, 125 C,
high resistors) and ff_hot_lowr (ff, 1.98 V, 125 C, low resistors). Every bench runs with the
three branches enabled.

| Row | Limit | Extracted, tt | Extracted, other corners | Schematic, tt | Schematic, other corners |
|---|---|---|---|---|---|
| function_sink (uA) | 7 to 14 | 9.30 to 9.46 | 7.58 to 11.4 | 9.34 to 9.55 | 7.63 to 11.4 |
| function_source (uA) | 7 to 14 | 9.27 to 9.46 | 7.57 to 11.4 | 9.33 to 9.55 | 7.63 to 11.4 |
| untrimmed_sink (uA) | 7 to 14 | 9.30 to 9.46 | 7.82 to 11.7 | 9.34 to 9.55 | 7.86 to 11.8 |
| untrimmed_source (uA) | 7 to 14 | 9.27 to 9.46 | 7.81 to 11.7 | 9.33 to 9.55 | 7.86 to 11.8 |
| trimmed_sink (%) | -2 to 2 | -0.653 to 0.573 | -0.618 to 0.638 | -0.554 to 0.630 | -0.393 to 0.480 |
| trimmed_source (%) | -2 to 2 | -1.00 to 0.605 | -0.643 to 0.589 | -0.772 to 0.743 | -0.441 to 0.406 |
| drift_sink (ppm/C) | at most 250 | 132 to 146 | 168 to 187 | 130 to 141 | 169 to 189 |
| drift_source (ppm/C) | at most 250 | 134 to 144 | 169 to 187 | 130 to 139 | 170 to 188 |
| line_sink (%/V) | at most 3 | 1.53 to 1.54 | 1.47 to 1.65 | 1.31 to 1.33 | 1.27 to 1.45 |
| line_source (%/V) | at most 3 | 1.45 to 1.46 | 1.42 to 1.56 | 1.23 to 1.25 | 1.22 to 1.35 |
| sink_compliance (%) | at most 1 | 0.086 to 0.091 | 0.064 to 0.099 | 0.085 to 0.092 | 0.064 to 0.099 |
| startup_ramp1us_sink (us) | at most 50 | 27.2 to 28.1 | 18.3 to 27.6 | 24.7 to 25.8 | 18.0 to 25.6 |
| startup_ramp1us_source (us) | at most 50 | 26.1 to 26.9 | 16.8 to 26.7 | 23.7 to 24.8 | 16.3 to 24.7 |
| startup_ramp100us_sink (us) | at most 50 | 0 | 0 | 0 | 0 |
| startup_ramp100us_source (us) | at most 50 | 0 | 0 | 0 | 0 |
| startup_pd_sink (us) | at most 50 | 28.5 to 29.4 | 19.7 to 28.2 | 25.0 to 26.2 | 18.5 to 25.4 |
| startup_pd_source (us) | at most 50 | 27.4 to 28.3 | 18.3 to 27.3 | 24.0 to 25.1 | 16.9 to 24.6 |
| startup_idle (uA) | at most 0.1 | 0.029 to 0.031 | 0.028 to 0.029 | 0.03 to 0.031 | 0.028 to 0.03 |
| supply (uA) | at most 40 | 28.0 to 28.3 | n/a | 28.1 to 28.6 | n/a |
| model_agreement (%) | at most 0.5 | 0.114 | 0.153 to 0.319 | 0.116 | 0.154 to 0.320 |

The 100 us ramp reads 0 us because the outputs are already within 1% when the ramp ends. The
stretch rows of the drift (at most 100 ppm/C) are missed, with 132 to 146 ppm/C at tt. The
curvature of the core's compensation is a floor of the technique on this kit (see
doc/core_design.rst), and the spread between corners is the resistor-corner tilt, which the
trim cannot remove because it only scales. model_agreement compares the Verilog-A model,
fitted from block simulations at each corner, with the whole circuit over -40 to 125 C at the
trimmed code, at codes 0 and 63 and at both supply ends at 27 C, on all eight outputs. The
drawn leaves' wiring slows the start-up by about 2.5 us at tt.

Rows of our own on the main outputs and the model, from the same runs:

| Row | Limit | Extracted, tt | Extracted, other corners | Schematic, tt | Schematic, other corners |
|---|---|---|---|---|---|
| startup_collapse_sink (us) | at most 50 | 22.8 | 13.2 to 24.3 | 20.7 | 13.0 to 22.4 |
| startup_collapse_source (us) | at most 50 | 21.7 | 11.2 to 23.4 | 19.8 | 10.7 to 21.6 |
| startup_collapse_sink_mismatch (us) | at most 50 | 22.5 to 23.1 | n/a | 20.3 to 21.3 | n/a |
| startup_collapse_source_mismatch (us) | at most 50 | 21.4 to 22.0 | n/a | 19.4 to 20.3 | n/a |
| startup_idle_crossing (uA) | at most 0.1 | n/a | 0.043 | n/a | 0.043 |
| replica_match (%) | at most 0.5 | 0.245 | n/a | 0.314 | n/a |
| source_sink_match (%) | at most 0.3 | 0.214 | n/a | 0.217 | n/a |
| trim_law_sink_step (%) | at most 1.95 | 1.31 | 1.07 to 1.73 | 1.31 | 1.07 to 1.74 |
| trim_law_source_step (%) | at most 1.95 | 1.31 | 1.07 to 1.73 | 1.31 | 1.07 to 1.74 |
| trim_law_sink_monotonic (%) | at least 0 | 1.31 | 0.982 to 1.54 | 1.31 | 0.988 to 1.55 |
| trim_law_source_monotonic (%) | at least 0 | 1.31 | 0.981 to 1.54 | 1.31 | 0.988 to 1.55 |
| pd_glitch_sink (x) | at most 1.1 | 1.03 | 1.02 to 1.03 | 1.01 | 1.01 to 1.02 |
| pd_glitch_source (x) | at most 1.1 | 1.02 | 1.02 to 1.03 | 1.02 | 1.01 to 1.02 |
| source_compliance (%) | at most 1 | 0.165 | 0.078 to 0.679 | 0.167 | 0.079 to 0.686 |
| core_vds2 (V) | at least 0.15 | 0.654 | 0.229 to 1.15 | 0.649 | 0.223 to 1.14 |
| function_isnk_window (V) | at least 0.4 | 1.03 | 0.659 to 1.45 | 1.02 | 0.658 to 1.45 |
| drift_isnk_window (V) | at least 0.4 | 0.933 | 0.681 to 1.19 | 0.934 | 0.680 to 1.19 |
| model_drift (ppm/C) | at most 250 | 142 | 171 to 185 | 136 | 172 to 187 |
| model_knee (%) | -2 to 2 | -0.530 | 0.300 to 0.781 | -0.536 | 0.302 to 0.781 |

Rows of the bias network, from the same runs. Each figure is the worst of the three
branches' outputs unless the row names one. The enable rows switch each branch in turn, on
at 10 us and off at 30 us, and the rows with branch 2 disabled leave it off for the whole
record.

| Row | Limit | Extracted, tt | Extracted, other corners | Schematic, tt | Schematic, other corners |
|---|---|---|---|---|---|
| branch_trimmed_high (%) | at most 2 | -1.19 to 1.47 | -0.586 to 0.736 | -0.904 to 1.85 | -0.296 to 0.668 |
| branch_trimmed_low (%) | at least -2 | -2.34 to 0.506 | -0.683 to 0.445 | -2.18 to 0.322 | -0.582 to 0.121 |
| branch1_sink_match (%) | at most 0.3 | 0.249 | n/a | 0.391 | n/a |
| branch2_sink_match (%) | at most 0.3 | 0.308 | n/a | 0.436 | n/a |
| branch3_sink_match (%) | at most 0.3 | 0.296 | n/a | 0.389 | n/a |
| branch1_source_match (%) | at most 0.3 | 0.711 | n/a | 0.816 | n/a |
| branch2_source_match (%) | at most 0.3 | 0.574 | n/a | 0.654 | n/a |
| branch3_source_match (%) | at most 0.3 | 0.677 | n/a | 0.772 | n/a |
| branch_ramp1us (us) | at most 50 | 28.0 to 30.0 | 26.1 to 33.7 | 27.3 to 29.5 | 26.0 to 33.6 |
| branch_pd_release (us) | at most 50 | 29.1 to 31.4 | 27.2 to 34.7 | 30.1 to 32.6 | 28.6 to 36.0 |
| branch_collapse (us) | at most 50 | 22.5 | 13.2 to 23.9 | 23.1 | 13.3 to 22.4 |
| startup_ramp1us_disabled (us) | at most 50 | 28.9 | 26.1 to 33.8 | 28.3 | 25.9 to 33.6 |
| startup_pd_disabled (us) | at most 50 | 30.2 | 27.2 to 34.8 | 31.4 | 28.6 to 36.1 |
| disabled_ramp1us_leakage (nA) | at most 10 | 0.0063 | 0.0035 to 0.093 | 0.0063 | 0.0035 to 0.093 |
| disabled_pd_leakage (nA) | at most 10 | 0.0059 | 0.0035 to 0.093 | 0.0059 | 0.0035 to 0.093 |
| disabled_supply (uA) | at most 11 | 9.40 | n/a | 9.46 | n/a |
| enable_settle (us) | at most 5 | 0.771 | 0.504 to 1.15 | 0.771 | 0.504 to 1.15 |
| enable_disturbance (%) | at most 0.2 | 0.098 | 0.064 to 0.081 | 0.099 | 0.064 to 0.081 |
| disabled_leakage (nA) | at most 10 | n/a | 0.093 | n/a | 0.093 |
| branch_drift (ppm/C) | at most 250 | 134 to 155 | 171 to 190 | 131 to 149 | 167 to 191 |
| branch_line (%/V) | at most 3 | 1.59 to 1.63 | 1.60 to 1.72 | 1.38 to 1.42 | 1.40 to 1.51 |
| branch_sink_compliance (%) | at most 1 | 0.019 to 0.023 | 0.0095 to 0.089 | 0.02 to 0.023 | 0.0097 to 0.09 |
| branch_source_compliance (%) | at most 1 | 0.06 | 0.032 to 0.652 | 0.06 | 0.032 to 0.664 |
| pd_glitch_branch (x) | at most 1.1 | 1.04 | 1.00 | 1.00 | 1.00 |
| supply_network (uA) | at most 30 | 28.0 to 28.3 | n/a | 28.1 to 28.6 | n/a |
| supply_disabled (uA) | at most 40 | 55.9 to 57.0 | n/a | not run | n/a |

The branches miss their matching against the main sink, and with it the trimmed accuracy at
one of 30 samples. The PDK's pfet_01v8_lvt mismatches with an AVT of 8 to 10 mV um, so the
source branches, which pass through three PMOS pairs, spread 0.57 to 0.71%. Over the 300
samples of `make trim300` (doc/trim_mismatch.rst, commit 0dcbb53) every sink branch reads 0.304
to 0.313%, so branch1_sink_match and branch3_sink_match, which meet over CI's 30 samples, are
not met with margin either, and branch_trimmed_high has 2 of 300 samples over. Each branch is
switched by steering its current above cascodes that never switch, so the matching can be
bought with area, which is the next step. doc/network.rst gives the design.

The collapse bench starts the whole circuit from a dead core with det high (vgn at vss, vgp
and det at vdd, steady supply). Each start-up bench also prints release_i1_pct, the I1 at
which the injector lets go as a share of the running I1.

The drawn blocks have their own configurations, which the CI run of c1988a2 ended with `SIGNOFF PASS`:

| Block | Area (um^2) | DRC (KLayout and Magic) | LVS | Own row, extracted, at tt, ss_cold and ff_hot |
|---|---|---|---|---|
| tilref_core | 43433 | clean | match | core_current, It' into the mirror |
| tilref_startup | 2846.5 | clean | match | startup_block_collapse_sink (at most 50 us) |
| tilref_mirror | 81063 | clean | match | mirror_sink_source, sink against source in the whole circuit (within 0.2%) |
| tilref_trim | 35450 | clean | match | trim_block_bit_weight, each bit's weight against its binary share (within 2%) |

Five planted faults are caught in the CI run. fault_startup puts the gate of the dead-core
inverter's NMOS on vgp, and startup_collapse_sink fails at ss_cold. fault_core makes R3 two
unit segments long instead of four, in the schematic and in the layout script, and the
model's drift row fails. fault_branch drives the PMOS dump switch of every branch from the
NMOS dump switch's enable instead of its complement, so an enabled branch leaks part of its
sourced current into the dump and a disabled one leaves its PMOS copy without a path, and
enable_disturbance fails (8.0 to 14.0% at tt, ss_cold and ff_hot in a trial, schematic).
fault_layout leaves two R1 segments off the chain in the core's layout script, and LVS
fails. fault_trim_layout draws the dummy beside segment 0 in the trim's array as a live
segment 0 unit, and LVS fails.

The crossings outside CI were re-taken on the drawn mirror and trim (`make crossings` on
commit 0dcbb53), and every row holds at all eight of them. They are in doc/corners.rst with
the branch switching at the crossings and the drift split. The 300-sample trim record
(`make trim300` on 0dcbb53) is in doc/trim_mismatch.rst: the trimmed sink reads -0.65 to
+0.70% and the source -1.19 to +1.07%. `make modes` (the enable, pd and supply-ramp changes at the eight
crossings, with none and with branch 2 disabled) was re-taken on c1988a2 and is in
doc/startup.rst and doc/corners.rst. Every row holds there except pd_glitch_branch at
ff_cold_lowr with every branch on, 1.130 against 1.1: a one-step spike on the branch sources
as their output switches turn off under pd. It is on the open list, and doc/failures.rst
gives what is known of it. The leaves' areas and the macro estimate (0.21 to
0.24 mm² against the plan's 0.25 mm²) are in doc/area.rst.

The supply with branches disabled misses the specification's 40 uA: supply_disabled, a row of
our own with every branch disabled, reads 55.9 to 57.0 uA over 30 samples at tt (`signoff
sim` of the supply bench with enabled=0 on commit 6c2ec75, whose circuits this commit keeps),
since each disabled branch dumps its sourced copy into its sunk one. It is on the open list. A
mend that switches a disabled branch's copies off reads 29.2 to 29.7 uA (`signoff run
signoff/tilref.toml` on a checkout of commit 001727a, schematic network and branches, merged
extractions of the other leaves), but it is not landed: that run's spec check took 2526 s,
partly sharing the cores with other runs, and it missed line_sink and branch1_sink_match.
doc/failures.rst gives its five recorded cuts.

The open list, `signoff/pending`, also keeps drift_residue, a line of the drift budget that
the technique cannot reach on this kit (the analysis is in doc/core_design.rst),
drift_stretch, the stretch row at 100 ppm/C, and the leaves and the macro that are not drawn
yet. `signoff run --release` was not run on this commit, since the open rows would fail it.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| pd | input | power-down, active high, 1.8 V CMOS |
| trim0 to trim5 | input | trim code, two's complement, 000000 is mid-scale |
| isrc | output | sourced 10 uA, into a load that leaves it at most vdd - 0.4 V |
| isnk | output | sunk 10 uA, the next stage must hold isnk at 0.4 V or more |
| en1 to en3 | input | branch enable, active high, 1.8 V CMOS |
| isrc1 to isrc3 | output | sourced 10 uA of branch k while enk is high, same window as isrc |
| isnk1 to isnk3 | output | sunk 10 uA of branch k while enk is high, same window as isnk |

The datasheet gives the operating conditions and the behaviour of each pin in full. The trim
gain is (40 + e)/72 with e = trim XOR 100000, so one step is 1/(40 + e) of the
output. The trim script reads the mid-scale sink current once at 27 C and 1.8 V and
programs e = round(72 x 10 uA / I_read - 40). It refuses a reading that is not a number or
that no code can bring to 10 uA (outside 6.96 to 18.23 uA), because a part that did not
start reads zero.

```
python3 -m tilref.trim 9.73      # prints the pin code and e
```

## Getting started

The project needs ngspice (with OSDI), OpenVAF, Magic, Netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with NumPy, SciPy and matplotlib, and the `signoff` tool. OpenVAF
compiles the Verilog-A model (`make model`), and `.ci/run` stops with a message when it or
signoff is missing, since neither comes from the distribution's packages. `.ci/run` installs
the Python packages, so the plot tests run in CI too. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
open list in `signoff/pending`.

On a fresh machine, the main job (the design code, then the layouts and the function bench at
tt) is

```
python3 -m pip install numpy scipy matplotlib && make main
```

and the tests (the layouts, the compiled model, the unit tests, the open list, then `signoff
run` on every configuration in signoff/) are

```
.ci/run
```

Records too long for CI are make targets, each of which prints what it ran: `make design`
(the core design code), `make crossings` and `make drift-split` (doc/corners.rst), `make
modes` (the branch switching, power-down and supply ramps at the crossings, with every
branch on and with branch 2 disabled, in doc/startup.rst and doc/corners.rst), `make trim300` (doc/trim_mismatch.rst),
`make pictures` (the layout pictures in doc/), `make plots` (the datasheet's plots, from
`signoff sim` on the drawn leaves) and `make datasheet-rows`
(doc/datasheet_rows.rst, the datasheet's tables, from the values.csv of a CI run and, where
one was made, of a schematic run).

## Layout of the project

| Path | Contents |
|---|---|
| netlist/ | leaf subcircuits and the top tilref, which only wires them |
| model/ | Verilog-A model of the outputs |
| layout/ | Magic scripts of the drawn core, start-up, mirror and trim, their shared drawing helpers, and the script of their pictures |
| benches/ | ngspice testbenches, one per group of rows |
| design/ | core design code, its sweep decks, the drift split and the crossing configurations |
| tilref/ | measurements (box drift, settling, branch switching, trim code, trim steps), the trim script, the command benches, the model bench and its fits, the merge of extracted fingers, and the datasheet's plots and tables |
| tests/ | unit tests, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the open list |
| doc/ | datasheet, core design, the layouts of the core, mirror and trim, area, start-up, bias network, corners, trim mismatch, design review findings and design failures |

tilref has no clocked logic. The trim bits, the enables and pd act statically, and the only
digital devices are the switch drivers inside tilref_trim, tilref_startup and tilref_branch,
so there is no SystemVerilog block, digital flow or logic fault.
