* tilref: top level, wiring only
.subckt tilref vdd vss pd trim0 trim1 trim2 trim3 trim4 trim5 en1 en2 en3
+ isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3
Xcore vdd vss vgn vgp itot tilref_core
Xstartup vdd vss vgn vgp pd tilref_startup
Xmirror vdd vss pd vgp itot ngate ncasc tsum netin isrc isnk tilref_mirror
Xtrim vdd vss pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5 tilref_trim
Xnetwork vdd vss pd vgp netin nleg pleg dn1 dn2 dn3 dp1 dp2 dp3 tilref_network
Xbranch1 vdd vss pd en1 nleg pleg dn1 dp1 isrc1 isnk1 tilref_branch
Xbranch2 vdd vss pd en2 nleg pleg dn2 dp2 isrc2 isnk2 tilref_branch
Xbranch3 vdd vss pd en3 nleg pleg dn3 dp3 isrc3 isnk3 tilref_branch
.ends tilref
