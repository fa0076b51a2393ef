* deep, flat as extracted, devices renumbered
.subckt deep a b c vss
X0 xouter_xinner_low xouter_mid vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 c xouter_mid 1k
R1 xouter_mid vss 1k
R2 xouter_mid xouter_xinner_low 1k
R3 xouter_xinner_low vss 1k
C0 xouter_mid vss 1e-15
C1 xouter_xinner_low a 2e-16
.ends deep
