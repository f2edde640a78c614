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
(VSD of 6 mV). MP0 went to 32/8, which gave 0.46 V at ff_hot. It is now a series pair of 112/14
(W/L 4, see the note on the source in the tail), with VSG 0.535 V at ff_hot and code 63.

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

Second-order roots that were artefacts
--------------------------------------

The design code found roots of the second-order condition at m = 0.96 and 1.42, yet the
simulated core kept a curvature near -3 ppm/C^2. The thesis's condition leaves out the
second-order coefficients of VTn and R1, which on this kit are -4.0 and -9.3 ppm/C^2 against
about +8 for the terms it keeps. With them in, the residual has no root, and the code now
reports the least residual and the curvature k_ItIt it leaves.

A resistor width with no generator
----------------------------------

R1, R3 and R3r were w = 1 res_high_po, which Magic cannot draw. They are now chains of
res_high_po_1p41 segments of l = 25. The kit's model gives each segment a head of 221 Ohm
with no temperature coefficient, so the schematic carries exactly the drawn segments, and
the core was re-tuned (R1 40 segments, R3 and R3r 4 each, later R1 42).

Latch-up rule on wide PMOS fingers
----------------------------------

The first core layout used PMOS fingers of 50 um, and Magic's full rules failed LU.3, a
p-diffusion more than 15 um from a well tap, because the generator puts its taps in the ring
only. The fingers are now 25 um, the PMOS fold into two identical rows, and M3 and M3r sit in
four well islands each rather than two.

Fingers in other model bins
---------------------------

The extracted core ran 0.6% lower in It and about 6 ppm/C lower in slope than the schematic.
Capacitance was not the cause: a copy of the schematic with M2, M3 and M4 split into the
drawn fingers matched the extracted figures within 1 ppm/C, because the fingers fall into
other model bins than one wide device. The extracted figures are the sign-off.

Replica drain off its twin's
----------------------------

The drift split showed It'/It drifting 25 to 44 ppm/C. The replica's M3r has its drain at
itot, held near vgp by the mirror's input cascode, while M3 in the core sits at vgn, and
vgp - vgn opens from 0.24 to 0.64 V over temperature at ff_hot, so I1' fell 1.1% against I1.
The itot cascode is now five times wider than its bias diode's density, so itot sits about
60 mV below vgp, growing with temperature, and the share is 9 to 28 ppm/C.

Start-up clamp leakage
----------------------

The vgp clamp, a pfet_01v8 of 2/0.15, leaked 24 nA at ff, 125 C and added 34 ppm/C to the
trimmed drift at ff_hot. Every start-up device on vgp or vgn now has l of 1 um or more.

Collapsed core with det high
----------------------------

Started from vgn at vss, vgp and det at vdd on a steady supply, the first cut's start-up left
both outputs dead at the end of a 100 us record at tt and ss_cold, and at ff_hot the core came
back from leakage alone after 19 us. With both copies off, det had no defined level. A
pull-down switched by an inverter on vgn, fed from vgp, now holds det low while the core is
dead.

Pull-down stage fed from vgp
----------------------------

The first version of that inverter used a regular pfet_01v8 of 0.42/1 as its pull-up, which
drew 11 to 14 nA from vgp at ff_hot while the core ran. It is now an hvt device at l = 4,
which draws 0.4 nA there.

A dead output voided the run
----------------------------

When an output never settled, the settling script exited with an error, signoff counted the
run as having no value, and a planted fault that kills the start-up was not counted as
caught, since an error is no catch. A record that ends outside the band now reads as the
record length, which fails the 50 us row, and a note line says why.

A netlist fault behind a layout key
-----------------------------------

Once the start-up had its layout key, the rows simulated the extracted block, so a fault
patched into its netlist alone changed nothing. The start-up fault patches the layout script
too, and its build rebuilds the GDS.

A fault that leakage repaired
-----------------------------

The first start-up fault candidate put XMdeadp's gate on vgp. dead then floated at leakage
level, and the collapse bench still restarted in 12 us at tt, so the fault was not caught. The
fault now puts XMdeadn's gate on vgp, which fails at ss_cold.

Release read through R3
-----------------------

The start-up benches read the I1 at which detb falls from the drop on R3. On slow ramps that
drop also carries the displacement current of M3's gate as vgp moves, so at ss_cold on the
100 us ramp it reads 82% of the running I1 1 us before the fall, 22% at the fall and -11% soon
after. The figure is kept and the caveat is in the start-up notes.

Source against sink in the tail
-------------------------------

The first cut's lvt PMOS copies (256 and 512 um^2) gave 0.65% predicted spread of source
against sink, and the weak-inversion NMOS sink pair another 0.13%. Four times the area would
have left 0.35%, and the lvt models stop at L = 20.2 um. MP0, MP1 and MPO are now series pairs
of 112/14, and MN1 and MNO have l = 20, for 0.165% over the 30 samples and 0.196% over 300 with the schematic start-up (0.183% and 0.189% once the start-up was drawn). The
larger gate capacitance on tsum costs about 10 us of output settling, which stays under 30 us.

Rows of one bench need the same condition
-----------------------------------------

The source_sink_match row first had no ``at`` while the trim rows read at 27 C and 1.8 V, so
signoff ran the trim bench a second time for it. It now carries the same ``at``.

A core fault that the drift row let through
-------------------------------------------

The first core fault candidate made R3 three unit segments long instead of four. The fitted
model follows the core, as it should, so only the model's drift row could catch it. A sweep
of the whole circuit with the schematic core at mid-scale, by a one-off script that is not
kept, put the sink drift at 239 ppm/C at ss_cold against 188 ppm/C for the design, inside
the 250 ppm/C limit. Two segments gave
314 ppm/C there, so the planted fault now straps R3's second segment to ns3 in the schematic
and in the layout script. In the faults check it fails the model drift row with 310 ppm/C at
ss_cold and 294 ppm/C at ff_hot_lowr (extracted core).

Model bench under mismatch
--------------------------

Over eight mismatch samples at tt (``signoff sim signoff/tilref.toml model --corner tt
--samples 8`` on commit a3246d1, extracted) the model bench read 0.16 to 1.0% against the
0.5% limit, and one sample stopped because the trim law fit left 0.127%. Each block deck draws its own
mismatch, because it holds other devices in another order than the whole circuit, so a sample
compares the model of one part with another part. At the process corners, where there is no
mismatch, the same bench reads 0.07 to 0.22%. The model bench now refuses a mismatch sample
with a non-zero exit, and the datasheet states that the model is a process-corner model.

Source stepping in the trim law bench
-------------------------------------

Every operating point of the 64-code trim law needs gmin stepping, about 0.4 s at ss_cold.
Source stepping alone was twice as fast, but with reltol at 1e-5 it failed at every code at
ss_cold, and ngspice's fallback transient op landed in the zero-current state. The bench keeps
the default homotopy with KLU (25.6 s of one core at ss_cold), and the step measurement
refuses any current below 1 uA, so a part stuck at zero cannot pass as monotonic.

Output glitch when pd rises
---------------------------

XOFFN1 (w=1 l=1) pulled n1gate, about 150 pF of MNO and MN1 gate, down in about 0.2 us
while MNCO was still biased. The kit's models hand about 40% of MNO's channel charge to its
drain, and the cascode passed it out of isnk: the sink peaked at 2.0 to 3.9 times its running
value over the five corners and five crossings, and the source at up to 1.05 times. The
power-down now takes the output cascodes off first (ncasc and pcasc pulled to their rails by
weak devices over about 0.5 us) and only then pulls the mirror gates, through long devices,
over about 10 us. Pulls of w=0.42 l=20 on the mirror gates made ngspice stop with a time step
too small at ss_cold, pulls at l=1 let n1gate fall before MNCO was off (1.07 times at
ff_hot), and a fast pdb on a long PMOS gate drew its gate charge through the supply
resistance (1.05 times), so the drive inverters are weak on their turn-off side. The worst
peak in the design runs became 1.031 times (sink at ff_cold_lowr). About 2% of what is left
comes from the trim's own cascode switches and the core's clamps.

Leakage tail after power-down
-----------------------------

With MNCO off first, n1gate finishes falling with mnod isolated, and MNO pulls mnod to about
-0.2 V. MNCO, whose gate is at 0 V, then conducts from isnk: 52 to 77 nA 10 us after pd rises,
decaying over tens of microseconds, against about 1.5 nA before. It is under 1% of the
running current and no peak, so the sequence was kept and the datasheet states the tail.

Branches switched by turning their copies off
---------------------------------------------

The first network turned a branch off by pulling its cascode gates to the rails, so its
mirror copies sat at VDS = 0 with their channels fully inverted, and on enable each copy
returned about a third of its channel charge to netin or pline, which every other branch
shares. Five attempts were recorded on the schematic at tt with the enable and trim benches:
small devices with a fast ramp (branches spread 1.4 to 1.6% against the main sink), today's
area with a fast ramp (the other outputs moved 13.8%), leg switches on the drain side with
decoupled leg lines and weak logic (1.4 to 4.4%), series-stacked masters for area (the branch
ratio moved 3.7 to 8% between corners), and dead-zone kicks with cancelling capacitors (1.04
to 1.50% over five corners, with 16.4 to 21.9 us of settling). The cause is the scheme
itself: every um² of copy area returns charge, so matching and the switching step fight each
other. The branches are now switched by steering, and their copies are never switched.

Stacked network masters
-----------------------

To gain area without more switched charge, the masters were tried as series stacks of two
units. The branch ratio then moved by 3.7 to 8% between corners, because a stacked device does
not copy its single-unit copies at every bias, so every master is one unit wide and one unit
long.

lvt cascodes of a disabled branch
---------------------------------

A disabled branch's PMOS cascode sits at VSG = 0. As pfet_01v8_lvt it leaked 64 to 390 nA at
ff_hot (13 nA even at 40/8), against the 10 nA a disabled output may carry. The branch's PMOS
cascode and its bias diode are regular VT, and the disabled output now carries 2.4 nA there.

Operating point of a narrow long NMOS at ss_cold
------------------------------------------------

nfet_01v8 at w=0.42 l=20 made the operating point fail with NaN at ss_cold in the network's
bias legs. The long NMOS devices of the network and the branches are 0.5 um wide.

Model output knee
-----------------

The model's fixed 50 mV tanh knee agreed with the circuit at tt but missed it by a few
percent at ss_cold and ff_hot, and the source and branch outputs bend much earlier than the
main sink (36% and 47% of their current at 50 mV of headroom, against 79%). Each output now
has its own two-parameter knee fitted at each corner. A DC sweep of the whole circuit for
the fit needed gmin stepping at every point (about 0.7 s a point, 7.5 minutes a corner), so
the model bench forces the outputs with a 10 ms transient ramp instead, slow enough that the
output capacitance carries under 0.01% of the current.

A node named gnd
----------------

The first steered branch named the NMOS dump switch's gate gnd, which ngspice takes as
ground. The switch never turned on, and its driver's pull-up drew 170 uA from vdd (signoff sim
of a deck of our own at tt). The gate nodes are now gnout, gndump, gpout and gpdump.

Rail-driven steering switches
-----------------------------

With the switch gates driven from rail to rail, two switches on at once joined the branch's
output to its dump, so during the overlap the load pushed its own current into the dump, up
to 5.9 times the branch current, and the supply step moved even the main sink by 0.8% at
ff_hot (enable bench, schematic). The switches are now driven to nlegb and plegb, so each one
that is on is a second cascode and two on at once only share the current.

lvt NMOS switches on nleg
-------------------------

With the NMOS switch gates at a copy of nleg, the lvt switches' VGS was within 40 mV of the
cascode's at tt and above it at ss_cold, so XNC went into triode and the copy's drain fell
by 27 mV (schematic, enable bench at ff_hot and a VGS deck at three corners). The lvt step of
the NMOS devices is too small for this. nlegb adds n kT/q ln(160), about 0.2 V, to nleg with a
follower and a diode of different densities.

Cascode drain charge on the shared lines
----------------------------------------

With the branch cascodes on nleg and pleg directly, each switch edge moved the switching
branch's nsd by about 0.1 V within a few nanoseconds, and the cascode's gate-drain
capacitance put 0.8 mV on nleg, enough to move the other sinks by 0.37 to 0.66% for a few
nanoseconds (enable bench, schematic, five corners). Slower switch edges made it worse,
because weak drivers let the switch gates follow their own sources. Each branch now takes its
cascode gates from the lines through two long devices into its own 0.85 pF, and the other
outputs move by 0.05 to 0.11%.

Slow start-up of the filtered lines
-----------------------------------

The first filtered branches also kept 3.4 pF on pleg and fed nlegb with 0.1 uA from pleg. pleg
and nlegb then took 40 to 60 us to settle, the NMOS copies sat at VDS = 0 until nlegb arrived,
and the branch outputs settled 59 to 88 us after a 1 us ramp (startup_ramp1us, schematic,
five corners). The per-branch filters make the line decoupling unnecessary, so pleg has none
and nleg keeps 0.85 pF, nlegb is fed from the local plegb, and the local levels carry 0.3 pF.
The branch outputs now settle in 25.6 to 35.3 us.

PMOS switch drive at ff_hot
---------------------------

A regular nfet of 0.5/20 pulling a PMOS switch gate down to plegb (0.97 V at ff_hot, with the
body on vss) was nearly off, so on disable the PMOS dump switch did not turn on in time, psd
rose to the copy's drain and the PMOS copies moved pline, 2.9% on the other sources (enable
bench, schematic). The pull-down is an lvt nfet of 0.42/1.

The delay capacitor on the logic supply
---------------------------------------

The 0.2 us make-before-break delay first charged its capacitor from vddl, the filtered logic
supply, and pulled it down by 0.3 V on each enable. Its slow stage now runs from vdd, where
its long edges draw too little to matter.

The nleg filter at ss_cold
--------------------------

The two long NMOS that feed each branch's ncas from nleg were first regular VT. At ss_cold
their gate overdrive is about 0.04 V (vdd 1.62 V against nleg at 0.88 V), so the filter took
about 20 us instead of 1 us, and after pd release with branch 2 disabled its copy's drain sat
60 mV low for tens of microseconds (0.144 V against 0.204 V, a deck of our own, schematic). As
lvt devices they take about 1 us at ss_cold, and the drain comes within 30 mV of its final
value before the copies carry current.

The first CI run of the steered network
---------------------------------------

The first whole CI run of the steered branches (commit bd5c737) failed three ways, and each
was mended before the run that the README quotes.

- The model bench stopped at ff_hot, ff_lowv and ff_hot_lowr, because the knee fit of every
  branch source left 2.4% of its current, against 2%. With isrc at the rail at 125 C, the
  PMOS dump switch sat at VSG = 0 and, as an lvt device of 0.5 um, leaked 0.23 uA from the
  output into the dump, so the output read negative at zero headroom. The switch is now 1 um
  long, and the fit leaves 0.3% there. fault_core then failed too, since its row had no value
  without the fault.
- The trim law at ss_cold read a step of 3.2% and a step of -0.03% (limits 1.95% and 0),
  because at one code the operating point failed and ngspice's transient op stopped before the
  mirror gates had settled, 1.4% high. The command benches now take such a point 300 us into a
  transient that starts from it, and the law is smooth again (1.73% and 1.54%).
- The run took 2450 s. The pd release bench had slowed from about 20 to 100 s a run, because
  the 0.34 pF MOS capacitor of the make-before-break delay, depleted at the low supply of the
  first microseconds of the ramp with pd high, made ngspice take 2700 steps in the first 6 us
  instead of 76. A MIM capacitor there brings the bench back to about 40 s.

Operating points with a floating dump node
------------------------------------------

An enabled branch's dump node is held only by the subthreshold currents of its two followers
and its off switches, femtoamperes at -40 C. At ss_highr the operating point of the compliance
benches and of the drift bench's temperature sweep then failed its gmin and source stepping,
and the transient op that ngspice falls back on left the branch sources off (make crossings on
commit 3600820), and the trim law at ss_cold met the same fallback at one code. A 100 MOhm
bleeder on the dump did not cure the latter. Every simulation now
shunts each node with 1 TOhm (rshunt), about 2 pA a node, and those operating points converge
without a transient op.

The PMOS dump switch at 8/1
---------------------------

Lengthened at the same width, to 8/1, the PMOS dump switch left the operating points of the
drift bench's temperature sweep and of the model bench failing at ss_cold, and both rows read
thousands of ppm/C and percent in the clean-clone CI run of commit ea577ca, although every
node was shunted. At 16/1, the W/L of the first 8/0.5, the drift at ss_cold reads 190 ppm/C
for the worst branch and model_agreement 0.16% (signoff sim, ss_cold and ff_hot). That CI run
was the only whole run of the 8/1 switch, and no whole run of the 16/1 switch was made here.

The merge read its own output
-----------------------------

The first rule of ``make layout`` ran ``signoff extract`` on each leaf's own configuration and
merged what it wrote. Once that configuration pointed ``extracted`` at the merged file,
signoff extract wrote the merged file back instead of Magic's netlist, so the core's second
merge took 7 devices to 7, and for the mirror, whose merged file did not exist yet, the
extraction stopped. The leaf configurations now name the merged file through a variable,
and the rule passes ``-D merged=`` so that signoff extract gives Magic's own netlist, which
goes to build/layout/magic.

A mirror bench that guessed its corner
--------------------------------------

The first bench of the mirror's own row fed it an ideal itot and vgp, and picked their
values by the supply, since a deck sees its corner only through vdd and temp (1.62 V taken
as ss_cold, 1.98 V as ff_hot). Any other corner at those supplies would have been fed the
wrong current. The bench now runs the drawn mirror inside the whole circuit, with the core,
start-up, trim and network as schematics, and reads sink against source after a supply
ramp.

A compliance point in the wrong state
-------------------------------------

With the drawn mirror, the clean-clone CI run of commit d6c8b40 missed source_compliance at
ss_cold (7.57%) and branch_source_compliance there (95.8%). The DC sweep solved every point of
the whole circuit by gmin stepping, and at 1.00 V one point landed with the network's copies
off: the three branch sources read 0.51 uA and the main source 12.02 uA, while the points on
either side read 11.35 and 11.37 uA. The bench now holds the force at 0 V for 150 us and
ramps it to the supply over 10 ms in a transient, so the circuit keeps its state from point to
point. At ss_cold, tt and ff_hot it reads 0.13, 0.24 and 0.51% (signoff sim, merged
extractions of the core, start-up, mirror and trim), where the DC sweep read 0.20 and 0.41%
at tt and ff_hot. The ramp was checked at 2 and 10 ms with the same figures to 0.01 points, so
the difference is not the output capacitance. The sink compliance bench keeps its DC sweep,
which met at every corner in that run.

Wiring loads far above the estimates
------------------------------------

The schematic's estimated wire loads were tens of femtofarads a net. Extracted, the first
trim layout had 2.5 pF on ngate, 0.74 pF on ncasc and 0.57 pF on tsum, and the mirror 1.14 pF
on n1gate and 0.74 pF on tsum, mostly tracks running the full width of the leaf. These nets
also carry tens of picofarads of gate, so the start-up at tt moved only from 28.4 to 29.7 us
(signoff sim of startup_ramp1us, extracted against schematic mirror).

The trim at 6.7 times its gate area
-----------------------------------

The first trim layout covered 80,398 um² for 11,900 um² of gate, because each row pair had
channels of 8 to 11 full-width tracks and the cascodes sat in a second array, so every
segment's drain net ran through the channels. With each cascode beside its own unit, the
sources tied to the ring behind their row and tracks that stop at their last stub, it covers
35,450 um² with the same unit plan.

Source compliance at the top of its window
------------------------------------------

The ramped compliance bench also reads the last point of the window, vdd - 0.4 V, which the
DC sweep's 20 mV steps had stopped just short of. There the main source read 0.99% on the
schematic at ff_hot_lowr and 0.98% on the drawn mirror, against 1%. The PMOS copies had only
0.31 V of VSD at ff_hot_lowr (0.23 V at ss_cold), so at the top of the window they left
saturation before their cascode did. XMB7, the diode that sets pcasc, went from 1/10 to 1/20,
which gives the copies 0.47 and 0.35 V, and source_compliance reads 0.08 to 0.68% at the five
corners (signoff sim on the drawn mirror). Line, drift, the pd glitch and the start-up rows
moved by less than their margins in a schematic run at tt, ss_cold and ff_hot_lowr.

The 300-sample record after the node shunt
------------------------------------------

``make trim300`` stopped twice before writing its record. The bench's misses on the branch
rows made signoff sim exit non-zero, and make stopped before the record step. Then the record
refused every sample, because since the node shunt each sample's header carries
``.option seed=N rshunt=1e12`` and the record read the seed only from an option line holding
nothing else. The record now finds the seed among other options (with a unit test on such a
header and on one with no seed), and ``make trim300`` writes the record before it returns
the sim's status.

Trim bits at the process corners
--------------------------------

The trim's own row reads each bit's weight against its binary share. On the merged
extraction, and equally on the schematic, bit 0 comes out 1.94% light at ss_cold and 1.32% at
ff_hot, against 0.00005% on Magic's extraction finger by finger. The kit shifts the threshold
at the process corners by an amount with a narrow-width factor in 1/w, and a multi-finger
device carries its total width in w, so a segment of 32 units gets a smaller shift than one
unit. Every drawn finger is 4 um wide, so the finger-by-finger figure is what the kit's model
gives for the drawn devices, and the schematic's trim-law rows carry the same description as
the merged netlist. The row meets with 0.06 points to
spare at ss_cold. The trim_law rows of the whole circuit stay within their 1.95% step.

A branch spike under pd at ff_cold_lowr
---------------------------------------

``make modes`` on commit c1988a2, the first on the drawn mirror and trim, read
pd_glitch_branch at 1.130 at ff_cold_lowr with every branch on, against 1.1. The peak is a
single time step of 12.3 uA on each branch source, 0.44 us after pd rises, within the 1 ns in
which the output switch turns off after the dump switch has taken part of the current, and
it carries a few femtocoulombs. With branch 2 disabled the same corner reads 1.004, the
schematic reads 1.001, and with one drawn leaf put back to its schematic it reads 1.008
(trim), 1.011 (core) or 1.210 (mirror). The figure thus follows where the switch edge falls
against the solver's steps, and the cause in the branch is not established. The CI corners
read at most 1.039. It is not mended here and stays on the open list for the branch work;
slowing the output switch's turn-off edge under pd is the first thing to try.

Supply with every branch disabled
---------------------------------

The specification's supply limit names no enable state, and a disabled branch steers its
sourced copy into its own sunk copy, so it draws one output current from vdd. The supply
bench with every branch disabled reads 55.9 to 57.0 uA over 30 samples at tt against 40 uA,
and no row held it, since every bench ran with the branches enabled and disabled_supply
judged one branch's increment only. A row of our own, supply_disabled, now holds the total,
and it stays on the open list: the mend below meets it but is not landed.

The mend, on the local branch copy-switches (commit a51211b), switches each branch's copies
off under their cascodes once its current is in the dump, and on again before it is steered
out. Each copy got a gate of its own with a hold, since the copies' channel charge lands on
netin and pline, which the other branches share, and a timer marks a branch as active while
the lines recover. Its ``signoff run signoff/tilref.toml`` on a checkout of commit 001727a
read 29.20 to 29.67 uA with every branch disabled and the same with every branch on, the
enable rows at 1.84 to 3.15 us and 0.091 to 0.131%, and every start-up row within 29.4 us,
though the collapse bench read 0 us at ss_cold from an operating point that fell back.
Five recorded cuts failed on the way, in runs at the five corners (schematic network and
branches, merged extractions of the other leaves):

* The slow logic on a filtered supply of its own: that supply collapsed during gmin
  stepping, and the drift and compliance sweeps at ss_cold fell back to a transient op at
  several points. The slow logic moved to vdd, with long devices so that its edges draw
  little.
* Cascode-gate capacitors four times larger: after a supply ramp or a pd release the branch
  sources took 42 to 59 us to settle, against 50 us. At 10/10 they settle within 21 to 28 us.
* A regular 8/0.5 PMOS copy switch: the branch sources' compliance read 1.04% at ff_hot_lowr
  against 1%. A 64/0.5 lvt reads 0.82%.
* The timer filled by a PMOS from vdd: an operating point at ss_cold from rest missed Newton,
  gmin and source stepping at about one temperature in six (7 of 48 in a scan of our own with
  branch 2 disabled; 4 of 30 in a scan with every branch enabled, where the landed circuit
  misses none of 30), and ngspice's transient fallback
  ended with branches off or the core dead. Filled from a capacitor that the edge pulse lifts,
  the same scan reads 0 of 24 in its last cut, but operating points at tt still fell back at
  -35 C in the mismatch samples of the drift bench.
* The dump's pull-down with its gates on the held ncas: every bench that ramps the supply
  took ngspice 9 to 11 minutes a run at tt, against 15 to 40 s.

It is not landed because of its last run: the spec check alone took 2526 s, against CI's 30
minutes for the whole (for its first 17 minutes it shared the 8 cores with four jobs of the
crossing runs), line_sink read 3.19 %/V at one of 30 samples, in a line bench where signoff
noted an operating point that converged only by ngspice's transient fallback, and
branch1_sink_match read 0.320% against 0.3%, where the landed circuit meets it with 0.249%. Making each operating point that falls back robust in the benches (a
second solve with the supply 0.1 mV off, ramped compliance sweeps) and bringing the run
within CI's time are what the branch still needs.
