* run at tt, 1.8 V, 25 C
.param vdd=1.8
.param vddd=1.8
.include cells.spice
.end
