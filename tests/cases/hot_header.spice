* run header of a hot corner, as the sign-off tool ends it
.option seed=1
.temp 125
.param vdd=5.0
