* stand-in leaf cells: behavioural trim law, 1% sink gain, +1000 ppm/C, unequal branch gains
.subckt tilref_core vdd vss vgn vgp itot
.ends tilref_core
.subckt tilref_startup vdd vss vgn vgp pd
.ends tilref_startup
.subckt tilref_mirror vdd vss pd vgp itot ngate ncasc tsum netin isrc isnk
Vsum tsum vss 0
Fsrc vdd isrc Vsum 1
Fsnk isnk vss Vsum 1.01
Fnet vdd netin Vsum 0.25
.ends tilref_mirror
.subckt tilref_trim vdd vss pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5
Bword word vss v = (v(trim0)>0.8) + 2*(v(trim1)>0.8) + 4*(v(trim2)>0.8) + 8*(v(trim3)>0.8) + 16*(v(trim4)>0.8) + 32*(v(trim5)>0.8)
Rword word vss 1meg
Btrim vdd tsum i = 8.5u * (40 + (v(word) < 31.5 ? v(word) + 32 : v(word) - 32)) / 72 * (1 + 1e-3*(temper - 27))
.ends tilref_trim
.subckt tilref_network vdd vss pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3
* branch 1 sink high and source low, branch 2 the other way round
Vin netin vss 0
Fdn1 dn1 vss Vin 4.08
Fdp1 vdd dp1 Vin 3.96
Fdn2 dn2 vss Vin 3.94
Fdp2 vdd dp2 Vin 4.06
Fdn3 dn3 vss Vin 4.04
Fdp3 vdd dp3 Vin 4.0
Rleg nleg pleg 1meg
.ends tilref_network
.subckt tilref_branch vdd vss pd en nleg pleg dn dp isrc isnk
Vsnk isnk dn 0
Vsrc dp isrc 0
.ends tilref_branch
