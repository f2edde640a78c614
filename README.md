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

RESULTS_TABLE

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
