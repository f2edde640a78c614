* tilref_mirror: placeholder
.subckt tilref_mirror vdd vss pd vgp itot ngate ncasc tsum isrc isnk
.ends tilref_mirror
