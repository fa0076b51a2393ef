* stress case: a net that flattens onto the name of another
.subckt clash a b c vss
xm1 a b xhalf_mid vss sky130_fd_pr__nfet_01v8 w=1 l=1
xhalf c vss half
.ends clash

.subckt half top vss
xr1 top mid vss res_half
xm2 mid top vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
.ends half
