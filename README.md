# tilref

tilref is a 10 uA temperature-compensated current reference for a SKY130 microcontroller,
built at transistor level on the PDK's 1.8 V devices. It delivers one sourced and one sunk
10 uA output from a 1.62 to 1.98 V supply over -40 to 125 C. The current comes from a
Widlar-Widlar core whose total current It = I1 + I2 is compensated to second order, after
Chapter 4 of "The design of reference current sources for CMOS integrated circuits"
(Mihaescu). A start-up circuit injects current until copies of both branches show the core
running, wide-swing cascoded mirrors copy its current to the outputs, and a 6-bit
two's-complement trim inside the mirror sets the output to 10 uA at 27 C. The core and the
start-up are drawn from the kit's device generators by Magic scripts, extracted, and signed
off on their extracted netlists. The mirrors and the trim stay schematic.

```
 vdd ──┬───────────────┬──────────────────────┬────────────────────────────┐
       │               │                      │                            │
 pd ──►tilref_startup  │ inject/clamp vgn,vgp │ vgp (bias legs)            │
       │               ▼                      │                            │
       │          tilref_core ── itot (It) ──►│ tilref_mirror              │
       │           M1 M5 M2 R1   lower loop   │  PMOS cascode ─► MN0 (72)  │
       │           M3 R3 M4      upper mirror │   ngate, ncasc ─► tilref_trim (40+e units)
       │           M3r R3r M4r   replica      │   tsum ─► MP0 ─► isrc (x2) │
       │                                      │              └► MN1 ─► isnk (x2)
 trim[5:0] ─────────────────────────────────────────────────► tilref_trim  │
 vss ──┴──────────────────────────────────────┴────────────────────────────┘
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating
conditions, every row at each corner, the trim law and procedure, start-up and power-down,
the Verilog-A model and the plots. The summary below comes from two runs on commit 9781612.
The extracted columns come from the CI run, `.ci/run` on a clean clone with an empty HOME,
whose `signoff run signoff/tilref.toml` simulates the extracted core and start-up with the
schematic mirror and trim. It ended `SIGNOFF PASS` with all 52 rows met and both planted
faults caught, and the drawn blocks' own configurations ended `SIGNOFF PASS` too. The whole
CI run took 392 s on 8 cores. A second CI run on commit aca6e96, after the model bench was
made to share the command benches' code, ended the same way in 423 s with an identical
values.csv. The schematic columns come from `signoff sim
signoff/tilref.toml --schematic`, every bench with rows at `--samples 30` and the model and
trim law benches at `--samples 0`, where the core and start-up carry no wire loads. Note that
signoff prints "on the schematic" on every row of the main configuration, because the mirror
and trim are schematic, although the core and start-up in the CI run are extracted.

The locked rows hold their 30 mismatch samples at tt, so each has a row of ours at the other
four corners with the same limit: ss_cold, ff_hot, and our own ff_lowv (ff, 1.62 V, 125 C,
high resistors) and ff_hot_lowr (ff, 1.98 V, 125 C, low resistors).

| Row | Limit | Extracted, tt, 30 samples | Extracted, other corners | Schematic, tt, 30 samples | Schematic, other corners |
|---|---|---|---|---|---|
| function_sink (uA) | 7 to 14 | 9.33 to 9.50 | 7.59 to 11.36 | 9.40 to 9.58 | 7.64 to 11.45 |
| function_source (uA) | 7 to 14 | 9.33 to 9.49 | 7.58 to 11.36 | 9.39 to 9.58 | 7.63 to 11.45 |
| untrimmed_sink (uA) | 7 to 14 | 9.33 to 9.50 | 7.83 to 11.73 | 9.40 to 9.58 | 7.87 to 11.82 |
| untrimmed_source (uA) | 7 to 14 | 9.33 to 9.49 | 7.82 to 11.73 | 9.39 to 9.58 | 7.86 to 11.82 |
| trimmed_sink (%) | -2 to 2 | -0.62 to 0.60 | -0.67 to 0.75 | -0.60 to 0.66 | -0.35 to 0.63 |
| trimmed_source (%) | -2 to 2 | -0.83 to 0.77 | -0.70 to 0.69 | -0.62 to 0.87 | -0.41 to 0.51 |
| drift_sink (ppm/C) | at most 250 | 131 to 146 | 168 to 188 | 129 to 141 | 166 to 189 |
| drift_source (ppm/C) | at most 250 | 131 to 146 | 169 to 187 | 129 to 141 | 167 to 188 |
| line_sink (%/V) | at most 3 | 1.57 to 1.61 | 1.52 to 1.70 | 1.37 to 1.41 | 1.33 to 1.50 |
| line_source (%/V) | at most 3 | 1.50 to 1.54 | 1.48 to 1.61 | 1.29 to 1.33 | 1.29 to 1.41 |
| sink_compliance (%) | at most 1 | 0.086 to 0.093 | 0.065 to 0.100 | 0.087 to 0.093 | 0.065 to 0.100 |
| startup_ramp1us_sink (us) | at most 50 | 26.3 to 27.1 | 20.9 to 28.1 | 25.9 to 26.6 | 20.9 to 28.0 |
| startup_ramp1us_source (us) | at most 50 | 25.2 to 26.0 | 19.8 to 26.6 | 24.8 to 25.5 | 19.8 to 26.5 |
| startup_ramp100us_sink (us) | at most 50 | 0 | 0 | 0 | 0 |
| startup_ramp100us_source (us) | at most 50 | 0 | 0 | 0 | 0 |
| startup_pd_sink (us) | at most 50 | 25.2 to 26.0 | 20.2 to 27.1 | 25.8 to 26.5 | 20.7 to 27.7 |
| startup_pd_source (us) | at most 50 | 24.1 to 24.8 | 19.1 to 25.6 | 24.6 to 25.4 | 19.6 to 26.2 |
| startup_idle (uA) | at most 0.1 | 0.029 to 0.031 | 0.028 to 0.043 | 0.029 to 0.031 | 0.028 to 0.043 |
| supply (uA) | at most 40 | 19.8 to 20.1 | tt, 27 C only | 20.0 to 20.3 | tt, 27 C only |
| model_agreement (%) | at most 0.5 | 0.075 (tt) | 0.113 to 0.220 | 0.076 (tt) | 0.113 to 0.220 |

The 100 us ramp reads 0 us because the outputs are already within 1% when the ramp ends. The
stretch rows of the drift (at most 100 ppm/C) are missed, with 131 to 146 ppm/C at tt. The
curvature of the core's compensation is a floor of the technique on this kit (see
doc/core_design.rst), and the spread between corners is the resistor-corner tilt, which the
trim cannot remove because it only scales. model_agreement compares the Verilog-A model,
fitted from block simulations at each corner, with the whole circuit over -40 to 125 C at the
trimmed code, at codes 0 and 63 and at both supply ends at 27 C.

Rows of our own, from the same two runs:

| Row | Limit | Extracted | Schematic |
|---|---|---|---|
| startup_collapse_sink (us), five corners | at most 50 | 9.6 to 21.5 | 10.7 to 22.1 |
| startup_collapse_source (us), five corners | at most 50 | 7.8 to 20.4 | 6.5 to 21.0 |
| startup_collapse_sink_mismatch (us), tt, 30 samples | at most 50 | 21.1 to 21.8 | 21.8 to 22.5 |
| startup_collapse_source_mismatch (us), tt, 30 samples | at most 50 | 20.0 to 20.7 | 20.7 to 21.4 |
| startup_idle_crossing (uA), ff_hot_lowr | at most 0.1 | 0.043 | 0.043 |
| replica_match (%), sigma of It'/It, tt, 30 samples | at most 0.5 | 0.286 | 0.237 |
| source_sink_match (%), sigma of source/sink, tt, 30 samples | at most 0.3 | 0.183 | 0.152 |
| model_drift (ppm/C), the model's box drift at the trimmed code, five corners | at most 250 | 142 to 185 | 137 to 187 |
| trim_law_sink_step (%), largest step over 64 codes in % of 10 uA, five corners | at most 1.95 | 1.07 to 1.73 | 1.08 to 1.74 |
| trim_law_source_step (%), five corners | at most 1.95 | 1.07 to 1.72 | 1.08 to 1.74 |
| trim_law_sink_monotonic (%), smallest step, five corners | at least 0 | 0.99 to 1.54 | 0.99 to 1.55 |
| trim_law_source_monotonic (%), smallest step, five corners | at least 0 | 0.99 to 1.54 | 0.99 to 1.55 |

The collapse bench starts the whole circuit from a dead core with det high (vgn at vss, vgp
and det at vdd, steady supply). Each start-up bench also prints release_i1_pct, the I1 at
which the injector lets go as a share of the running I1. It reads 218 to 372% on the fast
events (the injector overshoots the core before the PMOS copy wins) and a few percent on the
100 us ramp, where at the fast corners the core runs before det ever rises.

The drawn blocks have their own configurations, which the CI run ended with `SIGNOFF PASS`:

| Block | Area (um^2) | DRC (KLayout and Magic) | LVS | Own row, extracted, at tt, ss_cold and ff_hot |
|---|---|---|---|---|
| tilref_core | 43433 | clean | match | core_current, It' into the mirror: 3.90 to 5.86 uA (3.5 to 7) |
| tilref_startup | 2846.5 | clean | match | startup_block_collapse_sink: 13.0 to 21.6 us (at most 50) |

Three planted faults are caught in the CI run. fault_startup puts the gate of the dead-core
inverter's NMOS on vgp, and startup_collapse_sink fails at ss_cold (100 us). fault_core makes
R3 two unit segments long instead of four, in the schematic and in the layout script, and the
model's drift row fails at ss_cold (310 ppm/C) and ff_hot_lowr. fault_layout leaves two R1
segments off the chain in the core's layout script, and LVS fails. The crossings outside CI,
the drift split by block, the 300-sample trim record and the start-up records are in
doc/corners.rst, doc/trim_mismatch.rst and doc/startup.rst.

`signoff run --release`, which holds the release bars, was run on each configuration after
the CI run, on commit 9781612 with only the documents of the following commit changed. All
three printed `SIGNOFF PASS` (tilref with 52 of 52 rows and both of its faults, tilref_core
and tilref_startup with DRC, LVS, extraction and their own rows), so the release bars found
nothing open. The two entries left in `signoff/pending` name no check of these
configurations. drift_residue is a line of the drift budget that the technique cannot reach
on this kit (the analysis is in doc/core_design.rst), and drift_stretch is the stretch row at
100 ppm/C, which is printed as missed and gates nothing. Both stay on the list with their
best figures.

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
`$PDK_ROOT`, Python 3 with NumPy and SciPy, and the `signoff` tool, which runs every bench at
every corner and judges the figures against the specification. OpenVAF compiles the
Verilog-A model (`make model`), and `.ci/run` stops with a message when it or signoff is
missing, since neither comes from the distribution's packages. `make plots` also needs
matplotlib, which CI does not use. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in
`signoff/pending`.

On a fresh machine, the main job (the design code, then the layouts and the function bench at
tt) is

```
python3 -m pip install numpy scipy && make main
```

and the tests (the layouts, the compiled model, the unit tests, the open list, then `signoff
run` on every configuration in signoff/) are

```
.ci/run
```

Records too long for CI are make targets, each of which prints what it ran: `make design`
(the core design code), `make crossings` and `make drift-split` (doc/corners.rst), `make
trim300` (doc/trim_mismatch.rst), `make pictures` (the layout pictures in doc/), `make plots`
(the datasheet's plots, from `signoff sim` on the extracted core and start-up) and `make
datasheet-rows` (doc/datasheet_rows.rst, the datasheet's tables, from the values.csv of a
CI run and of a schematic run).

## Layout of the project

| Path | Contents |
|---|---|
| netlist/ | leaf subcircuits and the top tilref, which only wires them |
| model/ | Verilog-A model of the outputs |
| layout/ | Magic scripts of the drawn core and start-up, and the script of their pictures |
| benches/ | ngspice testbenches, one per group of rows |
| design/ | core design code, its sweep decks, the drift split and the crossing configurations |
| tilref/ | measurements (box drift, settling, trim code, trim steps), the trim script, the command benches, the model bench and its fits, and the datasheet's plots and tables |
| tests/ | unit tests, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the open list |
| doc/ | datasheet, core design and layout, start-up, corners, trim mismatch, design review findings and design failures |

tilref has no clocked logic. The trim bits and pd act statically, and the only digital
devices are the switch drivers inside tilref_trim and tilref_startup, so there is no
SystemVerilog block, digital flow or logic fault.
