* ------------------------------------------------------------------------------
* rail_wires.spice               estimated wire loads of the rail
* ------------------------------------------------------------------------------

* Plain C elements stand in for the wiring until the block is drawn, then this file is dropped.
* The kit's MIM model has no bottom-plate parasitic, so each met3 plate carries its own estimate
* (12.4 aF/um2 and 41 aF/um to substrate).
cw_pa  pa  vss 18f
cw_pb  pb  vss 18f
cw_ta  ta  vss 2f
cw_tb  tb  vss 2f
cw_vnh vnh vss 4f
