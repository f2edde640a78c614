* tt temp=27 vdd=1.8 sample 2
.param MC_MM_SWITCH=1
.option seed=2 rshunt=1e12
.temp 27
