* ------------------------------------------------------------------------------
* guardoff.spice                 macro top, wires the leaf blocks
* ------------------------------------------------------------------------------

.include cells/wells.spice

.subckt guardoff vdd vss vvss sleep clk_slow clk_test vref test_sel test_clear flag vneg vgate

* timing and pump
xclockgen vdd vss clk_slow clk_test test_sel test_clear sleep flag phi1 phi2 cmp strobe gnd_en neg_en clockgen
xpump     vdd vss vneg vnh n1 n2 phi1 phi2 test_clear pump

* vneg-domain rail and comparator
xrail       vdd vss vneg vnh cmp sn snb rail
xcomparator vdd vss vneg vnh vref sn snb strobe flag comparator

* footer gate
xdriver vdd vss vneg vnh sleep gnd_en neg_en vgate driver
xfooter vvss vgate vss footer

* well junctions of each block
xpump_wells       vss vneg vnh pump_wells
xrail_wells       vss vneg vnh rail_wells
xcomparator_wells vss vneg vnh comparator_wells
xdriver_wells     vss vneg vnh driver_wells

* Parasitic vertical NPN of each pump p-well: emitter on the stage node, base on the p-well (vneg),
* collector on the tub (vss). Neither BSIM4 nor the extraction has it, so it is added here.
xnpn1 vss vneg n1 vss sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn2 vss vneg n2 vss sky130_fd_pr__npn_05v5_W1p00L1p00

.ends guardoff
