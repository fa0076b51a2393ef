* stress case: a device with a node missing
.subckt garbled a b c vss
xm1 a b vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends garbled
