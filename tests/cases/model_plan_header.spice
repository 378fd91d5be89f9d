* tt header for plan runs of the loop model
.temp 27
.param vdd=1.2
