* deep, flat, with the innermost node under a name of the extractor's own
.subckt deep a b c vss
X0 net@(2.4,1.1) xouter_mid vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 c xouter_mid 1k
R1 xouter_mid vss 1k
R2 xouter_mid net@(2.4,1.1) 1k
R3 net@(2.4,1.1) vss 1k
.ends deep
