Corners and crossings
=====================

The sign-off runs every row at five corners: the three locked ones (tt, ss_cold, ff_hot)
and two of our own, ff_lowv (ff, 1.62 V, 125 C, high resistors) and ff_hot_lowr (ff,
1.98 V, 125 C, low resistors), where the drift and the start-up idle draw are worst. The
ranges of the specification allow more combinations than that, so each block's shortest
bench was also run once outside CI at the crossings below. The corners are defined in
design/crossings.toml, and ``make crossings`` runs them.

Crossings
---------

Every figure below comes from one run of ``make crossings`` on commit 0dcbb53 (``signoff sim
design/crossings.toml function trim drift compliance compliance_source startup_ramp1us
startup_collapse startup_idle --samples 0 -j 4``), with the merged extractions of the core,
start-up, mirror and trim and the schematic network and branches, every branch on. Every row
of the specification and of our own was met at every crossing. The core is represented by the
function bench (its current and VDS2), the trim by the trim bench, the mirrors by the two
compliance benches, and the start-up by the 1 us ramp, the collapse and the idle draw. The
drift bench runs the whole circuit, and ss_hot is the slow ramp case of the start-up at
125 C. Trim and drift read at 27 C and 1.8 V, so ff_cold_lowr repeats ff_hot_lowr there.

.. list-table:: Crossings, main outputs (``make crossings``, drawn core, start-up, mirror and trim)
   :header-rows: 1

   * - Corner
     - Function sink (uA)
     - VDS2 (V)
     - Trimmed source (%)
     - Drift sink (ppm/C)
     - Sink compliance (%)
     - Source compliance (%)
     - 1 us ramp, sink (us)
     - Collapse, sink (us)
     - Idle (uA)
   * - ss_cold (ss, 1.62 V, -40 C, low R)
     - 11.36
     - 0.229
     - -0.64
     - 187
     - 0.099
     - 0.08
     - 27.6
     - 24.3
     - 0.028
   * - ff_lowv (ff, 1.62 V, 125 C, high R)
     - 7.58
     - 0.790
     - -0.16
     - 177
     - 0.074
     - 0.35
     - 24.3
     - 16.0
     - 0.029
   * - ff_hot_lowr (ff, 1.98 V, 125 C, low R)
     - 11.02
     - 1.061
     - +0.59
     - 168
     - 0.064
     - 0.68
     - 18.3
     - 13.2
     - 0.043
   * - ss_highr (ss, 1.62 V, -40 C, high R)
     - 8.12
     - 0.281
     - -0.24
     - 170
     - 0.120
     - 0.04
     - 35.1
     - 29.9
     - 0.020
   * - ss_hot (ss, 1.62 V, 125 C)
     - 9.43
     - 0.549
     - +0.57
     - 129
     - 0.060
     - 0.36
     - 24.8
     - 20.8
     - 0.026
   * - ff_cold_lowr (ff, 1.98 V, -40 C, low R)
     - 10.87
     - 0.784
     - +0.59
     - 168
     - 0.122
     - 0.11
     - 24.3
     - 23.9
     - 0.039
   * - tt_lowr (tt, 1.8 V, 27 C, low R)
     - 11.43
     - 0.615
     - +0.01
     - 178
     - 0.080
     - 0.24
     - 24.1
     - 20.0
     - 0.037
   * - tt_highr (tt, 1.8 V, 27 C, high R)
     - 8.04
     - 0.683
     - +0.42
     - 182
     - 0.095
     - 0.12
     - 30.7
     - 25.2
     - 0.026

.. list-table:: Crossings, branch outputs (same run), the worst of the three branches
   :header-rows: 1

   * - Corner
     - Branch error after trim (%)
     - Branch drift (ppm/C)
     - Branch sink compliance (%)
     - Branch source compliance (%)
     - Branch, 1 us ramp (us)
     - Branch, collapse (us)
   * - ss_cold (ss, 1.62 V, -40 C, low R)
     - -0.68 to -0.59
     - 190
     - 0.01
     - 0.03
     - 27.4
     - 23.9
   * - ff_lowv (ff, 1.62 V, 125 C, high R)
     - -0.44 to +0.10
     - 173
     - 0.05
     - 0.18
     - 33.7
     - 15.7
   * - ff_hot_lowr (ff, 1.98 V, 125 C, low R)
     - +0.44 to +0.74
     - 171
     - 0.09
     - 0.65
     - 26.1
     - 13.6
   * - ss_highr (ss, 1.62 V, -40 C, high R)
     - -0.27 to -0.25
     - 170
     - 0.01
     - 0.03
     - 34.9
     - 29.4
   * - ss_hot (ss, 1.62 V, 125 C)
     - +0.53 to +0.60
     - 133
     - 0.06
     - 0.51
     - 31.4
     - 21.3
   * - ff_cold_lowr (ff, 1.98 V, -40 C, low R)
     - +0.44 to +0.74
     - 171
     - 0.01
     - 0.06
     - 25.7
     - 23.8
   * - tt_lowr (tt, 1.8 V, 27 C, low R)
     - -0.03 to +0.05
     - 180
     - 0.03
     - 0.10
     - 25.4
     - 20.0
   * - tt_highr (tt, 1.8 V, 27 C, high R)
     - +0.28 to +0.50
     - 180
     - 0.02
     - 0.05
     - 32.0
     - 24.7

The crossings of earlier commits (bd5c737 and 3600820) are in the history of this file. On
3600820, before every node was shunted with 1 TOhm, ss_highr missed three benches because the
operating point fell back to a transient op that left the branch sources off, and the shunt
mended it. The source compliance bench now ramps its force in a transient, and its last point
is the top of the window, which the DC sweep had stopped short of (doc/failures.rst).

The least margin is in the drift at ss_cold (187 ppm/C against 250, 190 for the worst branch
output), in the function current at ff_lowv (7.58 uA against the untrimmed window's 7 uA),
and in the main source's compliance at ff_hot_lowr (0.68% against 1%). The branch sources
lose 0.65% there at the top of their window, where the drop of the PMOS output switch comes
out of the branch cascode's headroom. The core's branch 2 is thinnest at ss_cold, where VDS2
is 0.229 V against the 0.15 V floor.

Branch switching
----------------

The enable bench switches one branch on at 10 us and off at 30 us, with 1 ns edges through
1 kOhm, while the main outputs and the other two branches run, and can leave one other
branch disabled for the whole record. It reads the settling of the switched branch after
each edge, the largest deviation of every other enabled output from its value just before
each edge, at every instant of the record, and the current of every disabled output. At the
crossings, each branch in turn with none disabled (``signoff sim design/crossings.toml enable
--corner ss_cold,ff_lowv,ff_hot_lowr,ss_highr,ss_hot,ff_cold_lowr,tt_lowr,tt_highr --at
switched=1,2,3 --samples 0 -j 4``) and branches 1 and 3 with branch 2 disabled (``--at
switched=1,3 --at disabled=2``), both from ``make modes`` on commit c1988a2 with the merged
extractions of the core, start-up, mirror and trim and the schematic network and branches,
the worst of the branches is:

.. list-table:: Branch switching (settling in us, move of the others in %, disabled current in nA)
   :header-rows: 1

   * - Corner
     - Settling, limit 5
     - Move of the others, limit 0.2
     - Disabled output, limit 10
     - The same with branch 2 disabled
   * - ss_cold
     - 1.15
     - 0.081
     - 0.012
     - 1.15, 0.081, 0.012
   * - ff_lowv
     - 0.97
     - 0.075
     - 0.092
     - 0.97, 0.076, 0.092
   * - ff_hot_lowr
     - 0.50
     - 0.064
     - 0.093
     - 0.50, 0.064, 0.093
   * - ss_highr
     - 1.37
     - 0.054
     - 0.012
     - 1.37, 0.054, 0.012
   * - ss_hot
     - 1.26
     - 0.055
     - 0.093
     - 1.26, 0.055, 0.093
   * - ff_cold_lowr
     - 0.44
     - 0.124
     - 0.012
     - 0.44, 0.125, 0.012
   * - tt_lowr
     - 0.71
     - 0.049
     - 0.014
     - 0.71, 0.050, 0.014
   * - tt_highr
     - 0.84
     - 0.080
     - 0.014
     - 0.84, 0.081, 0.014

Every enable row holds at every crossing. The three branches read alike, since they are the
same circuit and there is no mismatch. The largest move of the others, 0.125% at
ff_cold_lowr, is at the enable's falling edge. Ten mismatch samples at tt, branch 2 switched
(``signoff sim signoff/tilref.toml enable --corner tt --at switched=2 --samples 10 -j 3``,
on commit 3600820 with the extracted core and start-up only), read 0.053 to 0.107% and 0.76
to 0.78 us.

Drift split
-----------

The trimmed drift is split by block with ``make drift-split`` (python3 -m design.drift_split),
which wires the four leaves as tilref does with 0 V meters on the core supply, itot and tsum,
trims at 27 C and 1.8 V as the trim bench does, and sweeps -40 to 125 C at the corner's
supply. It repeats the core's sweep without the start-up, held at its running point by a
nodeset. Each ratio's box drift is the share of one stage, and the replica error is
It'/It - 1. The run below is on commit d89a745, all leaves schematic (the core and start-up
without wire loads). Box drifts of a product do not add exactly, so the shares are a guide,
not a sum.

.. list-table:: Drift split in ppm/C (``make drift-split``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_lowv
     - ff_hot_lowr
     - ss_highr
     - tt_lowr
     - tt_highr
   * - trim code e
     - 36
     - 21
     - 52
     - 52
     - 24
     - 46
     - 23
     - 49
   * - core alone
     - 133.2
     - 200.5
     - 175.5
     - 170.7
     - 178.6
     - 152.5
     - 190.6
     - 167.3
   * - core with start-up
     - 133.2
     - 200.6
     - 174.4
     - 171.7
     - 178.6
     - 152.5
     - 190.6
     - 167.3
   * - replica It'
     - 136.3
     - 186.2
     - 175.4
     - 176.6
     - 171.2
     - 167.9
     - 179.4
     - 178.0
   * - trim output
     - 135.0
     - 188.2
     - 176.4
     - 176.8
     - 169.5
     - 165.5
     - 179.3
     - 177.3
   * - sink
     - 132.0
     - 189.0
     - 167.1
     - 166.4
     - 169.8
     - 162.2
     - 179.8
     - 172.4
   * - source
     - 132.3
     - 188.3
     - 166.8
     - 167.1
     - 170.4
     - 163.2
     - 179.8
     - 172.8
   * - It'/It
     - 19.0
     - 23.6
     - 11.7
     - 17.2
     - 9.4
     - 28.4
     - 17.2
     - 20.5
   * - trim/It'
     - 1.4
     - 5.1
     - 2.5
     - 1.1
     - 2.0
     - 4.0
     - 2.1
     - 0.7
   * - sink/trim
     - 3.9
     - 1.7
     - 10.6
     - 13.0
     - 5.6
     - 4.9
     - 2.1
     - 6.3
   * - source/trim
     - 3.5
     - 0.6
     - 11.4
     - 11.8
     - 6.3
     - 3.1
     - 2.0
     - 5.7
   * - replica error at 27 C (%)
     - 0.166
     - 0.554
     - -0.161
     - 0.193
     - -0.056
     - 0.464
     - 0.211
     - 0.130
   * - replica error span (%)
     - 0.315
     - 0.392
     - 0.192
     - 0.285
     - 0.156
     - 0.470
     - 0.284
     - 0.338

Three parts made the first cut's excess at the fast corners, and each was removed. The
start-up's vgp clamp leaked 24 nA at ff, 125 C. With every start-up device on vgp or vgn at
l of 1 um or more, the core's drift with and without the start-up now agrees within 1 ppm/C.
The replica's M3r has its drain at itot while its core twin M3 sits at vgn, so I1' moves
against I1 as vgp - vgn opens with temperature (0.24 to 0.64 V at ff_hot). The itot cascode
is five times wider than its bias diode's density, which holds itot about 60 mV below vgp
and splits the error between M4r and M3r. The replica's share fell from 25 to 44 ppm/C (the
same script on the first cut's circuit) to 9 to 28 ppm/C. Last, R1 went from 40 to 42 segments, which moves the core's slope down by
about 20 ppm/C and balances ss_cold (low resistors) against the high-resistor corners.

The core alone then sets the drift, between 133 ppm/C at tt and 200 ppm/C at ss_cold. Its
curvature is a floor of the technique on this kit (see the core design notes), and the
remaining spread between corners is the resistor-corner tilt, which the trim cannot remove
because it only scales. The replica's systematic error at 27 C, from -0.16% (ff_hot) to
+0.55% (ss_cold), is trimmed out with the rest of the scale and costs no drift of its own.
