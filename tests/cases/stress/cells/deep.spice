* stress case: a drawn block whose devices sit two levels down
.subckt deep a b c vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xouter c vss outer
.ends deep

.subckt outer top vss
xr1 top mid vss res_half
xinner mid vss innermost
.ends outer

.subckt innermost top vss
xr1 top low vss res_half
xm2 low top vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
.ends innermost
