* stress case: two devices, one behind an inner node and a nested cell
.subckt block a b c vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xinner c mid vss inner
.ends block

.subckt inner top mid vss
xr1 top mid vss res_half
xm2 mid top vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
.ends inner
