.temp -20
.param vdd=1.98
