.param vdd=1.2
