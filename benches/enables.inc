* tilref benches: every branch enabled, static
Ven1 ein1 0 dc {vdd}
Ven2 ein2 0 dc {vdd}
Ven3 ein3 0 dc {vdd}
