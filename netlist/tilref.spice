* tilref: top level, wiring only
.subckt tilref vdd vss pd trim0 trim1 trim2 trim3 trim4 trim5 isrc isnk
Xcore vdd vss vgn vgp itot tilref_core
Xstartup vdd vss vgn vgp pd tilref_startup
Xmirror vdd vss pd vgp itot ngate ncasc tsum isrc isnk tilref_mirror
Xtrim vdd vss pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5 tilref_trim
.ends tilref
