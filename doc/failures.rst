Design failures
===============

Each note gives what failed, its cause and the fix, in the order they were met. The figures
in these notes come from schematic simulations made while designing (one bench at one corner
with signoff sim, the design code, or decks of our own), not from the CI run.

Narrow lower-loop diodes
------------------------

With M1 and M5 at 2/8 the stack at vgn needed two large VGS drops, and branch 1 ran out of
headroom at ss_cold. Widening both to 4/8 took about 60 mV off vgn at -40 C, and branch 1 now
sits at 1.44 V in the design code's sum.

Branch 2 over 1.50 V at ss_cold
-------------------------------

With M4 and M4r at 100/10 the design code summed branch 2 to 1.511 V at ss_cold, although
VDS2 of the schematic core was still 0.19 V. The upper diode carried too much overdrive at -40 C. M4 and
M4r went to 200/10, M3 and M3r to 400/10 so that sigma stayed at 2, and R3 was shortened from
80 to 70 squares to hold It near 5 uA. Branch 2 came to 1.470 V and VDS2 to 0.23 V. After M2
later went to 32/8 they read 1.479 V and 0.216 V in the design code run.
The larger M4 also meets the replica matching area.

Square-law saturation voltage
-----------------------------

The first headroom sum used the overdrive of the two-current square-law fit as VDS,sat. In
moderate inversion that overstates it by about 40 mV, and the code refused a core that the
simulation showed working. The sums now take the model's own vdsat at the branch current
from the committed sweep deck.

Second-order condition without a root
-------------------------------------

With the fitted coefficients, the residual of the second-order condition keeps one sign over
the usable range of m and only has a minimum near m = 1.15. A root search found nothing and
the design code stopped. It now takes the m of least residual and prints that the condition
is not met exactly. The simulated core confirms that curvature, not slope, dominates the
remaining drift.

Probing a port net
------------------

The first function bench probed ``v(xdut.xcore.vgp)`` and ngspice found no such vector. A net
that is a port of a leaf takes the name of the net it connects to one level up, so the probe
is ``v(xdut.vgp)``.

Static start-up pull-down
-------------------------

The plan's start-up detector compared an lvt copy of M4 with a static long-channel
pull-down. Holding that pull-down to 0.08 uA at ff, 1.98 V, -40 C takes about 1400 um of
minimum-width channel in series, and its current relative to the nominal I2 still moves by
about 3.3 times between ss_cold and the fast cold crossing. A trip point at 30% of I2 at
ss_cold then lands near 100% at ff cold. A near-static version with its trip at 145% of the
nominal I2 at ff cold hung with the injector half on (det at 0.58 V, 13.5 uA of start-up
current). The detector is now latched. Once det rises, the inverted det turns the pull-down
off, so the idle draw is leakage and the trip point may sit high, because the injector lifts
I2 past it. The price was that a core that collapses later is not restarted until vdd or pd
is cycled. The next notes replace this latch.

False start on a fast ramp
--------------------------

On the 1 us supply ramp the detector node followed vdd through the copy's drain
capacitance and set the latch before the core ran, leaving vgn at 0.27 V. A 200 fF MIM
capacitor on det and a latch inverter whose PMOS is stronger than its NMOS fixed it.

Narrow long nfet_01v8 at ss
---------------------------

An nfet_01v8 of w=0.42 l=20 gave NaN in the ss_cold operating point and 3 mA at ss, 125 C.
The pull-down stack uses w=0.5 instead.

Copy ratio after the core change
--------------------------------

When M4 went from w=100 to w=200 the start-up copy, still at w=100 l=10, fell from half to a
quarter of M4, and the fast cold crossing hung. The copy was re-checked at the new size.

Trapezoidal ringing on the supply node
--------------------------------------

With the 10 Ohm supply resistance, trapezoidal integration made the output meters alternate
by about 3% every step. The start-up benches use Gear integration.

Latch set by leakage on a slow ramp
-----------------------------------

At ff_hot on the 100 us supply ramp the latched detector node followed vdd through the copy's
leakage from the first 100 mV, set the latch, and the injector never fired. The core still
started, from junction leakage, and the rows were met, but nothing in the design guaranteed
it. The same bench needed 42 s at ff_hot because of the stiff latch during the ramp. The
latch was removed (see the next two notes).

Injection into vgn locks itself on
----------------------------------

The first unlatched detector compared a PMOS copy of I2 on vgp with an NMOS copy of the M5
and M1 stack on vgn, with the injector still feeding vgn. Injected current flows in M5 and
M1, so it raised the NMOS copy and held det low. At ff_hot the circuit settled with 8.9 uA
of start-up current and the outputs at 13.3 uA. The injector now pulls vgp instead. Its
current then flows in M4 and raises the PMOS copy, so injection releases itself.

NMOS copy that does not track I1
--------------------------------

The NMOS copy is built from 0.45 um wide devices, three of L = 16 in series for each of M5
and M1, because the lvt models stop at L = 20. Its current stays near 30 nA at every corner
while I1 moves from 1.9 to 2.8 uA, so the ratio of the two copies at the running point ranges
from 1.8 (ff_hot) to 3.1 (ss_cold) instead of staying near 1.5. Series devices of L = 8 gave
the same spread, which points at the narrow width. The margin for release is ample at every
corner, but the trip point in terms of I1 is well below the plan's 30% (see signoff/pending).

Narrow trim segments
--------------------

With plain widths, a 1 um trim segment copied 30% low against the 72 um master and a 4 um one
12% low, from narrow-width effects. MN0 and every segment are now one device with one 4/16
unit per finger (nf equal to the unit count), which is exact at tt. The corner threshold shift
follows the total width, so at ss and ff the smallest segment is still off by about 3% of one
unit.

PMOS master at ff_hot
---------------------

With MP0 at W/L 64, VSG of MP0 fell to 0.19 V at ff_hot and its cascode went into triode
(VSD of 6 mV). MP0 is now 32/8, which gives 0.46 V at ff_hot.

Short lvt cascodes
------------------

At L = 0.5 the lvt cascodes' DIBL cost 2 to 3% of copy error. They are now L = 4, which also
brought the mirrors' share of the line figure from 0.34 to about 0.25 %/V.

PMOS mirrors in triode
----------------------

After the cascodes grew, the PMOS cascode bias diode left the PMOS mirrors at 14 to 60 mV.
The bias diode XMB7 went to 1/10.

Leakage at 125 C
----------------

At ff_hot MP0 carries 0.29% more than MN0, about 0.1% from a drain-voltage difference and
0.2% from junction leakage on tsum. It is not fixed. It stays inside the leakage line of the
drift budget.

Ramp benches that started charged
---------------------------------

The start-up decks give the supply source a dc value for the separate operating point. In
this ngspice the dc value also seeds the transient's initial point, so the supply ramps began
from a running circuit that collapsed at the first step rather than from a discharged one.
Each deck now sets the dc value back to zero (and pd high in startup_pd) with alter before the
transient.
