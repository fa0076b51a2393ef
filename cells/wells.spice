* ------------------------------------------------------------------------------
* wells.spice                    well junctions of each block
* ------------------------------------------------------------------------------

* Neither the BSIM4 cards nor Magic's extraction show the junctions of the deep n-well tubs and of
* the n-wells on vnh, so they are added beside each block from its drawn area.
* The kit's pw2dn and ps2dn diodes are not used. Placed in the macro, pw2dn fed 0.58 uA into vneg
* at 23 mV of reverse bias and ps2dn drew 0.9 nA from vnh, while alone each leaked picoamps. Each
* junction is therefore the drain junction of an off device with the well's area and perimeter:
* an nfet drain on vss in a body on vneg for a tub, a pfet drain on vss in a body on vnh for an
* n-well. Both read higher than the kit's diodes alone (39 pA against 1.2 pA for 40 um2 of tub at
* ss, 1.62 V, 85 C), so the standby figures carry that margin.

.subckt pump_wells vss vneg vnh
xtub vss vneg vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=96.3 as=0 pd=39.3 ps=0   $ drawn tub: transfer devices, clamp, shifter
xnw  vss vnh  vnh  vnh  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=47.6 as=0 pd=27.8 ps=0   $ drawn shifter n-well
.ends pump_wells

.subckt rail_wells vss vneg vnh
xtub vss vneg vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=91.5 as=0 pd=72.1 ps=0   $ drawn tub: cross-coupled switches, phase gates, charge return
xnw  vss vnh  vnh  vnh  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=57.5 as=0 pd=47.2 ps=0   $ drawn phase-gate n-well
.ends rail_wells

.subckt comparator_wells vss vneg vnh
xtub vss vneg vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=77.3  as=0 pd=37.7 ps=0   $ drawn tub: six sampling switches
xnw  vss vnh  vnh  vnh  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=241.7 as=0 pd=64.4 ps=0   $ drawn StrongARM n-well
.ends comparator_wells

.subckt driver_wells vss vneg vnh
xtub vss vneg vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=72.9 as=0 pd=36.4 ps=0   $ drawn tub: nMOS stack and shifters
xnw  vss vnh  vnh  vnh  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=73.5 as=0 pd=35.7 ps=0   $ drawn shifter n-well
.ends driver_wells
