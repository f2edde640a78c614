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
start-up and power-down, the Verilog-A model and the plots. The tables of the main outputs
below come from the CI run of commit 1f282b6, `.ci/run` on a clean clone with an empty HOME,
which took 1143 s on 8 cores and ended `SIGNOFF OPEN` with the extracted core and start-up and
the schematic mirror, trim, network and branches. The core, start-up, mirror and trim have not
changed since. The bias network has since been rebuilt to steer its branches, and its table
further down comes from the records named there. A whole CI run of the final commit was
started at the end of this work and had not finished when the work stopped, so no CI time or
verdict of it is stated here. An earlier whole run of the steered network (commit deefb52)
took about 2400 s and failed on the model bench, which the final commit mends
(doc/failures.rst).

The locked rows hold their 30 mismatch samples at tt, so each has a row of ours at the other
four corners with the same limit: ss_cold, ff_hot, and our own ff_lowv (ff, 1.62 V, 125 C,
high resistors) and ff_hot_lowr (ff, 1.98 V, 125 C, low resistors). Every bench runs with the
three branches enabled.

| Row | Limit | tt, 30 samples | Other corners |
|---|---|---|---|
| function_sink (uA) | 7 to 14 | 9.31 to 9.48 | 7.59 to 11.36 |
| function_source (uA) | 7 to 14 | 9.29 to 9.47 | 7.58 to 11.36 |
| untrimmed_sink (uA) | 7 to 14 | 9.31 to 9.48 | 7.83 to 11.73 |
| untrimmed_source (uA) | 7 to 14 | 9.29 to 9.47 | 7.82 to 11.73 |
| trimmed_sink (%) | -2 to 2 | -0.49 to 0.63 | -0.67 to 0.75 |
| trimmed_source (%) | -2 to 2 | -0.64 to 0.72 | -0.70 to 0.69 |
| drift_sink (ppm/C) | at most 250 | 132 to 146 | 169 to 188 |
| drift_source (ppm/C) | at most 250 | 131 to 145 | 169 to 187 |
| line_sink (%/V) | at most 3 | 1.57 to 1.62 | 1.52 to 1.70 |
| line_source (%/V) | at most 3 | 1.51 to 1.54 | 1.48 to 1.61 |
| sink_compliance (%) | at most 1 | 0.085 to 0.090 | 0.064 to 0.098 |
| startup_ramp1us_sink (us) | at most 50 | 28.0 to 28.9 | 21.8 to 29.6 |
| startup_ramp1us_source (us) | at most 50 | 26.9 to 27.8 | 20.8 to 28.2 |
| startup_ramp100us_sink (us) | at most 50 | 0 | 0 |
| startup_ramp100us_source (us) | at most 50 | 0 | 0 |
| startup_pd_sink (us) | at most 50 | 27.2 to 28.1 | 21.6 to 29.3 |
| startup_pd_source (us) | at most 50 | 26.1 to 27.0 | 20.6 to 27.9 |
| startup_idle (uA) | at most 0.1 | 0.029 to 0.031 | 0.028 to 0.043 |
| supply (uA), every branch on | at most 40 | 28.5 to 29.0 | tt, 27 C only |
| model_agreement (%) | at most 0.5 | 0.119 (tt) | 0.127 to 0.446 |

The 100 us ramp reads 0 us because the outputs are already within 1% when the ramp ends. The
stretch rows of the drift (at most 100 ppm/C) are missed, with 131 to 146 ppm/C at tt. The
curvature of the core's compensation is a floor of the technique on this kit (see
doc/core_design.rst), and the spread between corners is the resistor-corner tilt, which the
trim cannot remove because it only scales. model_agreement compares the Verilog-A model,
fitted from block simulations at each corner, with the whole circuit over -40 to 125 C at the
trimmed code, at codes 0 and 63 and at both supply ends at 27 C, on all eight outputs.

Rows of our own on the main outputs and the model, from the same run:

| Row | Limit | Figure |
|---|---|---|
| startup_collapse_sink (us), five corners | at most 50 | 11.2 to 23.0 |
| startup_collapse_source (us), five corners | at most 50 | 7.1 to 21.9 |
| startup_collapse_sink_mismatch (us), tt, 30 samples | at most 50 | 22.6 to 23.4 |
| startup_collapse_source_mismatch (us), tt, 30 samples | at most 50 | 21.5 to 22.3 |
| startup_idle_crossing (uA), ff_hot_lowr | at most 0.1 | 0.043 |
| replica_match (%), sigma of It'/It, tt, 30 samples | at most 0.5 | 0.302 |
| source_sink_match (%), sigma of source/sink, tt, 30 samples | at most 0.3 | 0.187 |
| trim_law_sink_step (%), five corners | at most 1.95 | 1.07 to 1.73 |
| trim_law_source_step (%), five corners | at most 1.95 | 1.07 to 1.73 |
| trim_law_sink_monotonic (%), smallest step, five corners | at least 0 | 0.99 to 1.54 |
| trim_law_source_monotonic (%), smallest step, five corners | at least 0 | 0.99 to 1.54 |
| pd_glitch_sink (x), peak after pd rises over running, five corners | at most 1.1 | 1.011 to 1.027 |
| pd_glitch_source (x), five corners | at most 1.1 | 1.007 to 1.015 |
| source_compliance (%), isrc from 0 to vdd - 0.4 V, five corners | at most 1 | 0.11 to 0.73 |
| core_vds2 (V), five corners | at least 0.15 | 0.230 to 1.146 |
| function_isnk_window (V), lowest sink node, five corners | at least 0.4 | 0.659 to 1.447 |
| drift_isnk_window (V), lowest sink node over temperature, five corners | at least 0.4 | 0.681 to 1.186 |
| model_drift (ppm/C), worst of the model's eight outputs, five corners | at most 250 | 142 to 185 |
| model_knee (%), model against circuit below 0.4 V of headroom, five corners | -2 to 2 | -0.53 to 0.79 |

Rows of the bias network. Each figure is the worst of the three branches' outputs unless the
row names one. The enable rows switch each branch in turn, on at 10 us and off at 30 us, and
the rows with branch 2 disabled leave it off for the whole record. The tt column of the
matching rows comes from `signoff sim signoff/tilref.toml trim supply --corner tt --samples
30` on the circuits of b1a4c3a, whose network and mirrors the final commit keeps. The enable
figures come from `signoff sim` of the enable bench at the five corners on the final circuits
without the node shunt, and the start-up and leakage figures under "Other corners" from
`make modes` on commit 3600820 at the eight crossings (doc/startup.rst, doc/corners.rst).
Figures marked b1a4c3a are from `signoff sim` on that commit, whose branches differed from the
final ones only in the delay capacitor and the PMOS dump switch's length, and figures marked
as before the steering are from the CI run of 1f282b6. All are schematic network with the
extracted core and start-up.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| branch_trimmed_high (%), 30 samples at tt | at most 2 | -1.05 to 2.60 | -0.64 to 0.60 (b1a4c3a, ss_cold and ff_hot) | open, 2 samples over |
| branch_trimmed_low (%), 30 samples at tt | at least -2 | -2.81 to 0.44 | -0.74 to 0.47 (b1a4c3a, ss_cold and ff_hot) | open, 1 sample under |
| branch1 to branch3_sink_match (%), sigma, 30 samples | at most 0.3 | 0.295 to 0.379 | tt only | open for branches 1 and 2 |
| branch1 to branch3_source_match (%), sigma, 30 samples | at most 0.3 | 0.859 to 0.982 | tt only | open |
| branch_ramp1us (us) | at most 50 | 33.6 to 36.6 before the steering | 25.5 to 34.5 at the crossings | met |
| branch_pd_release (us) | at most 50 | 32.7 to 35.8 before the steering | 26.3 to 35.6 at the crossings | met |
| branch_collapse (us) | at most 50 | 22.9 | 10.8 to 23.5 (signoff sim on b1a4c3a) | met |
| startup_ramp1us_disabled (us), every enabled output, branch 2 disabled | at most 50 | n/a | 25.5 to 34.5 at the crossings | met |
| startup_pd_disabled (us), every enabled output, branch 2 disabled | at most 50 | n/a | 26.3 to 35.6 at the crossings | met |
| disabled_ramp1us_leakage (nA), branch 2 after a 1 us ramp | at most 10 | n/a | 0.0015 to 0.089 at the crossings | met |
| disabled_pd_leakage (nA), branch 2 after pd release | at most 10 | n/a | 0.0015 to 0.089 at the crossings | met |
| disabled_supply (uA), a disabled branch's extra draw | at most 11 | 9.40 | tt, 27 C only | met |
| enable_settle (us), on and off | at most 5 | 0.77 | 0.60 to 1.15 (tt, ss_cold, ff_hot) | met |
| enable_disturbance (%), every other enabled output at every instant | at most 0.2 | 0.099 | 0.072 to 0.099 (tt, ss_cold, ff_hot) | met |
| disabled_leakage (nA), ff_hot and ff_hot_lowr | at most 10 | n/a | 0.089 | met |
| branch_drift (ppm/C) | at most 250 | 131 to 165 before the steering | 136 to 190 (b1a4c3a, ss_cold and ff_hot) | met |
| branch_line (%/V) | at most 3 | 1.73 to 1.82 before the steering | 1.66 to 1.79 (b1a4c3a, five corners) | met |
| branch_sink_compliance (%) | at most 1 | 0.16 to 0.22 before the steering | 0.009 to 0.090 (b1a4c3a, five corners) | met |
| branch_source_compliance (%) | at most 1 | 0.10 before the steering | 0.025 to 0.43 (b1a4c3a, five corners) | met |
| pd_glitch_branch (x) | at most 1.1 | 1.018 before the steering | 1.002 to 1.006 at the crossings | met |
| supply_network (uA), every branch on, 30 samples | at most 30 | 27.95 to 28.51 | tt, 27 C only | met |

The branches miss their matching against the main sink, and with it the trimmed accuracy at
three of 30 samples. The PDK's pfet_01v8_lvt mismatches with an AVT of 8 to 10 mV um, so the
source branches, which pass through three PMOS pairs, spread about 1%. Each branch is now
switched by steering its current above cascodes that never switch, so a switching branch
moves the other outputs by at most 0.099% at tt, ss_cold and ff_hot and copy area no longer returns charge when a branch
turns on. The matching can therefore be bought with area, which is the next step, and
doc/network.rst gives the design. These rows stay on the open list with their figures.

The collapse bench starts the whole circuit from a dead core with det high (vgn at vss, vgp
and det at vdd, steady supply). Each start-up bench also prints release_i1_pct, the I1 at
which the injector lets go as a share of the running I1.

The drawn blocks have their own configurations, which the CI run ended with `SIGNOFF PASS`:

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
enable_disturbance fails (8.0 to 14.0% at tt, ss_cold and ff_hot in a trial, schematic). fault_layout leaves two R1 segments off the chain in the core's layout script, and
LVS fails. fault_trim_layout draws the dummy beside segment 0 in the trim's array as a live
segment 0 unit, and LVS fails. The crossings outside CI, the branch switching at the crossings, the drift split,
the 300-sample trim record and the start-up and power-down records are in doc/corners.rst,
doc/trim_mismatch.rst and doc/startup.rst.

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
`signoff sim` on the extracted core and start-up) and `make datasheet-rows`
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
