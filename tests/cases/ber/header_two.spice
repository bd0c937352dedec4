* tt
.param vdd=1.8
.param vdd=1.62
