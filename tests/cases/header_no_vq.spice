* a header without the quench supply
.temp 27
.param vdd=1.2
