* deep, flat, with two ports in another order
.subckt deep b a c vss
X0 xouter_xinner_low xouter_mid vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 c xouter_mid 1k
R1 xouter_mid vss 1k
R2 xouter_mid xouter_xinner_low 1k
R3 xouter_xinner_low vss 1k
.ends deep
