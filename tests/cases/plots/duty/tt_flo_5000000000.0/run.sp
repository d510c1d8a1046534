.temp 27
.param vdd=1.8
.param flo=5000000000.0
