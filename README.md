# tilref

tilref is a 10 uA temperature-compensated current reference for a SKY130 microcontroller,
built at transistor level on the PDK's 1.8 V devices. It delivers one sourced and one sunk
10 uA output from a 1.62 to 1.98 V supply over -40 to 125 C. The current comes from a
Widlar-Widlar core whose total current It = I1 + I2 is compensated to second order, after
Chapter 4 of "The design of reference current sources for CMOS integrated circuits"
(Mihaescu). A start-up circuit injects current until copies of both branches show the core running, wide-swing cascoded mirrors copy its
current to the outputs, and a 6-bit two's-complement trim inside the mirror sets the output
to 10 uA at 27 C.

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

Every figure below is from the schematic (no layout is drawn yet) and comes from one CI run,
`.ci/run` on a clean clone of commit 4cc9358, whose `signoff run` ended `SIGNOFF OPEN` with
only model_agreement failing, as listed in `signoff/pending`. The whole CI run took 136 s on
8 cores, 127 s of it in the specification rows. The locked rows hold their 30 mismatch
samples at tt, so each also has a row of ours at ss_cold and ff_hot with the same limit.

| Row | Limit | Unit | tt, 30 mismatch samples | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_sink | 7 to 14 | uA | 9.80 to 10.1 | 12.0 | 7.91 |
| function_source | 7 to 14 | uA | 9.83 to 10.1 | 12.0 | 7.90 |
| untrimmed_sink | 7 to 14 | uA | 9.80 to 10.1 | 12.5 | 8.19 |
| untrimmed_source | 7 to 14 | uA | 9.83 to 10.1 | 12.5 | 8.18 |
| trimmed_sink | -2 to 2 | % | -0.637 to 0.672 | 0.25 | 0.221 |
| trimmed_source | -2 to 2 | % | -1.37 to 1.4 | 0.258 | 0.078 |
| drift_sink | at most 250 | ppm/C | 143 to 164 | 198 | 230 |
| drift_source | at most 250 | ppm/C | 141 to 164 | 196 | 229 |
| line_sink | at most 3 | %/V | 1.38 to 1.42 | 1.52 | 1.50 |
| line_source | at most 3 | %/V | 1.31 to 1.36 | 1.43 | 1.45 |
| sink_compliance | at most 1 | % | 0.0841 to 0.0888 | 0.0967 | 0.0725 |
| startup_ramp1us_sink | at most 50 | us | 15.3 to 15.8 | 15.4 | 12.6 |
| startup_ramp1us_source | at most 50 | us | 14.3 to 14.8 | 14.5 | 13.6 |
| startup_ramp100us_sink | at most 50 | us | 0 to 0 | 0 | 0 |
| startup_ramp100us_source | at most 50 | us | 0 to 0 | 0 | 0 |
| startup_pd_sink | at most 50 | us | 15.5 to 16 | 15.5 | 12.7 |
| startup_pd_source | at most 50 | us | 14.5 to 15 | 14.7 | 13.8 |
| startup_idle | at most 0.1 | uA | 0.0327 to 0.034 | 0.0315 | 0.0441 |
| supply | at most 40 | uA | 20.9 to 21.3 | tt, 27 C only | tt, 27 C only |
| model_agreement | at most 0.5 | % | not built yet | not built yet | not built yet |

Two rows of ours add checks that no locked corner reaches. startup_idle_crossing reads
0.0308 uA (at most 0.1) at ff, 1.98 V, -40 C, where the start-up draw is largest, and
replica_match reads a spread of 0.244% (one sigma, at most 0.5) in It'/It between the core
and its replica over the 30 samples at tt.

The typical-corner function rows, function_sink_tt and function_source_tt, read 9.91 uA.
The function bench of the same run printed VDS2 of the core and the isnk node voltage.

| Corner | VDS2 (V) | isnk (V) |
|---|---|---|
| tt | 0.640 | 1.018 |
| ss_cold | 0.215 | 0.652 |
| ff_hot | 1.134 | 1.441 |

The drift stretch rows (at most 100 ppm/C) are missed at tt, with 141 to 164 ppm/C.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| pd | input | power-down, active high, 1.8 V CMOS |
| trim0 to trim5 | input | trim code, two's complement, 000000 is mid-scale |
| isrc | output | sourced 10 uA, into a load that leaves it at most vdd - 0.4 V |
| isnk | output | sunk 10 uA, the next stage must hold isnk at 0.4 V or more |

The trim gain is (40 + e)/72 with e = trim XOR 100000, so one step is 1/(40 + e) of the
output. The trim script reads the mid-scale sink current once at 27 C and 1.8 V and
programs e = round(72 x 10 uA / I_read - 40). It refuses a reading that is not a number or
that no code can bring to 10 uA (outside 6.96 to 18.23 uA), because a part that did not
start reads zero.

```
python3 -m tilref.trim 9.73      # prints the pin code and e
```

## Getting started

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and SciPy,
and the `signoff` tool, which runs every bench at every corner and judges the figures
against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

On a fresh machine, the main job (the design code, then the function bench at tt) is

```
python3 -m pip install numpy scipy && make main
```

and the tests (unit tests, the open list, then the whole `signoff run`) are

```
.ci/run
```

## Layout of the project

| Path | Contents |
|---|---|
| netlist/ | hand-written leaf subcircuits and the top tilref, which only wires them |
| benches/ | ngspice testbenches, one per group of rows |
| design/ | core design code and its sweep decks |
| tilref/ | measurements (box drift, settling, trim code), the trim script and the command benches |
| tests/ | unit tests, with their inputs in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | core design, design review findings and design failures |

tilref has no clocked logic. The trim bits and pd act statically, and the only digital
devices are the switch drivers inside tilref_trim and tilref_startup, so there is no
SystemVerilog block, digital flow or logic fault.
