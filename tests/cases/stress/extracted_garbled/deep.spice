* deep, cut off before its subcircuit line
X0 xouter_xinner_low xouter_mid vss vss sky130_fd_pr__pfet_01v8 w=1 l=1
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
