* block, flat as extracted, devices renumbered
.subckt block a b c vss
X0 mid c vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 c mid 1k
R1 mid vss 1k
C0 mid vss 1e-15
.ends block
