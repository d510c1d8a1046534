* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.param flo=4880000000.0
tran 1p 10p
tran 1p 1.3n 0 4p
.param vdd=1.8
.param flo=4880000000.0
