* run at ss, 1.8 V, 85 C, res high, cap high
.temp 85
.param vdd=1.8
.param flo=4880000000.0
tran 1p 10p
tran 1p 1.3n 0 4p
.param vdd=1.8
.param flo=4880000000.0
