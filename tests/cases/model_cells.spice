* stand-in leaf cells for the model bench: cubic core, ideal trim law, 1% sink gain
.subckt tilref_core vdd vss vgn vgp itot
Bcore vdd itot i = 4.25u * (1 + 2e-4*(temper-27) - 3e-6*(temper-27)^2 + 1e-8*(temper-27)^3) * (1 + 0.02*(v(vdd,vss)-1.8))
Rvgp1 vdd vgp 100k
Rvgp2 vgp vss 400k
.ends tilref_core
.subckt tilref_startup vdd vss vgn vgp pd
.ends tilref_startup
.subckt tilref_mirror vdd vss pd vgp itot ngate ncasc tsum isrc isnk
Vin itot vss 0
Hgate ngate vss Vin 1e5
Vsum tsum vss 0
Bsrc vdd isrc i = i(Vsum)
Bsnk isnk vss i = 1.01 * i(Vsum) * (1 + 0*(temper-27))
.ends tilref_mirror
.subckt tilref_trim vdd vss pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5
Bword word vss v = (v(trim0)>0.8) + 2*(v(trim1)>0.8) + 4*(v(trim2)>0.8) + 8*(v(trim3)>0.8) + 16*(v(trim4)>0.8) + 32*(v(trim5)>0.8)
Rword word vss 1meg
Btrim vdd tsum i = 2e-5 * v(ngate) * (40 + (v(word) < 31.5 ? v(word) + 32 : v(word) - 32)) / 72
.ends tilref_trim
