* ------------------------------------------------------------------------------
* domain.spice                   bench-only gated domain of hd cells
* ------------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt domain vdd vss vvss d clk rst_b q

* shift register
xreg1 clk d   rst_b vvss vss vdd vdd s1  sky130_fd_sc_hd__dfrtp_1
xreg2 clk s1  rst_b vvss vss vdd vdd s2  sky130_fd_sc_hd__dfrtp_1
xreg3 clk s2  rst_b vvss vss vdd vdd s3  sky130_fd_sc_hd__dfrtp_1
xreg4 clk s3  rst_b vvss vss vdd vdd s4  sky130_fd_sc_hd__dfrtp_1
xreg5 clk s4  rst_b vvss vss vdd vdd s5  sky130_fd_sc_hd__dfrtp_1
xreg6 clk s5  rst_b vvss vss vdd vdd s6  sky130_fd_sc_hd__dfrtp_1
xreg7 clk s6  rst_b vvss vss vdd vdd s7  sky130_fd_sc_hd__dfrtp_1
xreg8 clk s7  rst_b vvss vss vdd vdd q   sky130_fd_sc_hd__dfrtp_1

* inverter load, four chains of eight driven from alternate stages
xinv11 s2    vvss vss vdd vdd c1n1  sky130_fd_sc_hd__inv_16
xinv12 c1n1  vvss vss vdd vdd c1n2  sky130_fd_sc_hd__inv_16
xinv13 c1n2  vvss vss vdd vdd c1n3  sky130_fd_sc_hd__inv_16
xinv14 c1n3  vvss vss vdd vdd c1n4  sky130_fd_sc_hd__inv_16
xinv15 c1n4  vvss vss vdd vdd c1n5  sky130_fd_sc_hd__inv_16
xinv16 c1n5  vvss vss vdd vdd c1n6  sky130_fd_sc_hd__inv_16
xinv17 c1n6  vvss vss vdd vdd c1n7  sky130_fd_sc_hd__inv_16
xinv18 c1n7  vvss vss vdd vdd c1n8  sky130_fd_sc_hd__inv_16

xinv21 s4    vvss vss vdd vdd c2n1  sky130_fd_sc_hd__inv_16
xinv22 c2n1  vvss vss vdd vdd c2n2  sky130_fd_sc_hd__inv_16
xinv23 c2n2  vvss vss vdd vdd c2n3  sky130_fd_sc_hd__inv_16
xinv24 c2n3  vvss vss vdd vdd c2n4  sky130_fd_sc_hd__inv_16
xinv25 c2n4  vvss vss vdd vdd c2n5  sky130_fd_sc_hd__inv_16
xinv26 c2n5  vvss vss vdd vdd c2n6  sky130_fd_sc_hd__inv_16
xinv27 c2n6  vvss vss vdd vdd c2n7  sky130_fd_sc_hd__inv_16
xinv28 c2n7  vvss vss vdd vdd c2n8  sky130_fd_sc_hd__inv_16

xinv31 s6    vvss vss vdd vdd c3n1  sky130_fd_sc_hd__inv_16
xinv32 c3n1  vvss vss vdd vdd c3n2  sky130_fd_sc_hd__inv_16
xinv33 c3n2  vvss vss vdd vdd c3n3  sky130_fd_sc_hd__inv_16
xinv34 c3n3  vvss vss vdd vdd c3n4  sky130_fd_sc_hd__inv_16
xinv35 c3n4  vvss vss vdd vdd c3n5  sky130_fd_sc_hd__inv_16
xinv36 c3n5  vvss vss vdd vdd c3n6  sky130_fd_sc_hd__inv_16
xinv37 c3n6  vvss vss vdd vdd c3n7  sky130_fd_sc_hd__inv_16
xinv38 c3n7  vvss vss vdd vdd c3n8  sky130_fd_sc_hd__inv_16

xinv41 q     vvss vss vdd vdd c4n1  sky130_fd_sc_hd__inv_16
xinv42 c4n1  vvss vss vdd vdd c4n2  sky130_fd_sc_hd__inv_16
xinv43 c4n2  vvss vss vdd vdd c4n3  sky130_fd_sc_hd__inv_16
xinv44 c4n3  vvss vss vdd vdd c4n4  sky130_fd_sc_hd__inv_16
xinv45 c4n4  vvss vss vdd vdd c4n5  sky130_fd_sc_hd__inv_16
xinv46 c4n5  vvss vss vdd vdd c4n6  sky130_fd_sc_hd__inv_16
xinv47 c4n6  vvss vss vdd vdd c4n7  sky130_fd_sc_hd__inv_16
xinv48 c4n7  vvss vss vdd vdd c4n8  sky130_fd_sc_hd__inv_16

.ends domain
