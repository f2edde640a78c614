Design failures
===============

Each note gives what failed, its cause and the fix, in the order they were met.

Narrow lower-loop diodes
------------------------

With M1 and M5 at 2/8 the stack at vgn needed two large VGS drops, and branch 1 ran out of
headroom at ss_cold. Widening both to 4/8 took about 60 mV off vgn at -40 C, and branch 1 now
sits at 1.44 V in the design code's sum.

Branch 2 over 1.50 V at ss_cold
-------------------------------

With M4 and M4r at 100/10 the design code summed branch 2 to 1.511 V at ss_cold, although the
simulated VDS2 was still 0.19 V. The upper diode carried too much overdrive at -40 C. M4 and
M4r went to 200/10, M3 and M3r to 400/10 so that sigma stayed at 2, and R3 was shortened from
80 to 70 squares to hold It near 5 uA. Branch 2 is now 1.470 V and the simulated VDS2 0.23 V.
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
