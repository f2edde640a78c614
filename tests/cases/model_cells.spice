* stand-in leaf cells for the model bench: cubic core, ideal trim law, 1% sink gain,
* steered branches with outputs at their own gains, and every output with a knee of
* known shape
.func spread(u) {ln(1 + exp(u))*ln(1 + exp(u))}
.func keep(v, knee, pinch) {1 - spread((pinch - v)/2/knee)/spread(pinch/2/knee)}
.subckt tilref_core vdd vss vgn vgp itot
Bcore vdd itot i = 4.25u * (1 + 2e-4*(temper-27) - 3e-6*(temper-27)^2 + 1e-8*(temper-27)^3) * (1 + 0.02*(v(vdd,vss)-1.8))
Rvgp1 vdd vgp 100k
Rvgp2 vgp vss 400k
.ends tilref_core
.subckt tilref_startup vdd vss vgn vgp pd
.ends tilref_startup
.subckt tilref_mirror vdd vss pd vgp itot ngate ncasc tsum netin isrc isnk
Vin itot vss 0
Hgate ngate vss Vin 1e5
Vsum tsum vss 0
Bsrc vdd isrc i = i(Vsum) * keep(v(vdd,isrc), 0.035, 0.2)
Bsnk isnk vss i = 1.01 * i(Vsum) * (1 + 0*(temper-27)) * keep(v(isnk,vss), 0.02, 0.05)
Bnet vdd netin i = 0.5 * i(Vsum)
.ends tilref_mirror
.subckt tilref_trim vdd vss pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5
Bword word vss v = (v(trim0)>0.8) + 2*(v(trim1)>0.8) + 4*(v(trim2)>0.8) + 8*(v(trim3)>0.8) + 16*(v(trim4)>0.8) + 32*(v(trim5)>0.8)
Rword word vss 1meg
Btrim vdd tsum i = 2e-5 * v(ngate) * (40 + (v(word) < 31.5 ? v(word) + 32 : v(word) - 32)) / 72
.ends tilref_trim
* Each line's voltage carries its branch output's current at 10 uA/V.
.subckt tilref_network vdd vss pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3
Vnet netin vss 0
Bdn1 dn1 vss v = 1e5 * 2.04 * i(Vnet)
Bdp1 dp1 vss v = 1e5 * 1.98 * i(Vnet)
Bdn2 dn2 vss v = 1e5 * 1.97 * i(Vnet)
Bdp2 dp2 vss v = 1e5 * 2.03 * i(Vnet)
Bdn3 dn3 vss v = 1e5 * 2.02 * i(Vnet)
Bdp3 dp3 vss v = 1e5 * 2.00 * i(Vnet)
Rnleg nleg vss 1meg
Rpleg pleg vss 1meg
.ends tilref_network
.subckt tilref_branch vdd vss pd en nleg pleg dn dp isrc isnk
Brun run vss v = v(pd,vss) < 0.5*v(vdd,vss)
Rrun run vss 1meg
Bon on vss v = (v(en,vss) > 0.5*v(vdd,vss)) * v(run)
Ron on vss 1meg
Bsnk isnk vss i = 1e-5 * v(dn) * v(on) * keep(v(isnk,vss), 0.025, 0.15)
Bsrc vdd isrc i = 1e-5 * v(dp) * v(on) * keep(v(vdd,isrc), 0.03, 0.3)
* cascode bias, drawn whenever pd is low
Bleg vdd vss i = 0.3u * v(run)
* A disabled branch steers its sourced copy into its own sunk copy, so it draws
* its source current from vdd instead of delivering it.
Bdump vdd vss i = 1e-5 * v(dp) * (v(run) - v(on))
.ends tilref_branch
