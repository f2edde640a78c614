* tilref_startup: placeholder
.subckt tilref_startup vdd vss vgn vgp pd
.ends tilref_startup
