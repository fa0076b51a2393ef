* ------------------------------------------------------------------------------
* comparator.spice               flying-capacitor StrongARM comparator
* ------------------------------------------------------------------------------

.subckt comparator vdd vss vneg vnh vref sn snb strobe flag

* ------------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------------

* flying capacitor, top sampled to vref, bottom stepped from vss to vneg
xcfly   top    bottom  sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1           $ about 1 pF
xs1     vref   snb top    vneg sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ small, low injection
xs2     bottom snb vss    vneg sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ long, leaks vss into vneg
xs3     bottom sn  vneg   vneg sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                             $ holds bottom against the strobe's kick

* dummy capacitor, top sampled to vss, bottom held on vss
xcdummy dtop   dbottom sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1           $ matches xcfly
xd1     vss    snb dtop   vneg sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ matches xs1
xd2     dbottom snb vss   vneg sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ matches xs2
xd3     dbottom sn  vss   vneg sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                             $ matches xs3

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* The StrongARM runs from vnh, not vdd. Its inputs sit near vneg + vref, so the input pair then sees
* at most VDD - vref, where a vdd supply would give it VDD + 0.1 V at the end of the strobe.

* strobe inverter
xsip    strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                                           $ fast enough to follow the strobe edge
xsin    strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ long, off all period

* tail switch
* The tail limits the pair's current. A wide tail lifted both input gates by about 35 mV through the
* pair's channel charge within a ns, and the decision was made while the two sampled plates were
* still settling back from that kick at different rates. A slow tail keeps the kick within the
* bottom-plate switches' settling and runs the pair at a lower overdrive, with more gain ahead of
* the latch. Between strobes at ff_1v98_85c the tail leaks down to vss, and the first 5 ns of the
* 13 ns strobe go into charging it and the pair, so the tail is no weaker than 0.63/2 um.
xtail   tail   strobe_b vnh vnh sky130_fd_pr__pfet_01v8_lvt w=0.63 l=2
+ ad=0.183 as=0.183 pd=1.84 ps=1.84                                           $ current-limited, see above

* input pair
xin1    pfly   top    tail vnh sky130_fd_pr__pfet_01v8_lvt w=6 l=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                           $ 12 um2: the pair sets the trip spread
xin2    pdummy dtop   tail vnh sky130_fd_pr__pfet_01v8_lvt w=6 l=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                           $ 12 um2: the pair sets the trip spread

* cross-coupled pair
xcp1    outfly   outdummy pfly   vnh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                             $ latch offset under input gain
xcp2    outdummy outfly   pdummy vnh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                             $ latch offset under input gain
xcn1    outfly   outdummy vss    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                             $ lvt for headroom at 1.62 V
xcn2    outdummy outfly   vss    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                             $ lvt for headroom at 1.62 V

* reset switches
xrs1    pfly     strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs2    pdummy   strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs3    outfly   strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs4    outdummy strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* The outputs both rise to about Vtn before one falls back, so they pass through inverters
* before they reach the NAND latch. The winning output rises no higher than the tail, under
* 0.9 V at ff_1v98_85c with the pump and driver on vnh, and stays above the inverter's threshold
* for only a few ns of the 13 ns strobe. A threshold close to that swing turned the inverters'
* own mismatch into trip offset. The long pMOS and the short low-threshold nMOS put the threshold
* at 0.64 V there and 0.62 V at ss_1v62_m40c, above the 0.56 V at which both outputs sit while
* the latch is slow to resolve at -40 C, and the nMOS pulls set_b or reset_b through in a ns.

* set and reset inverters
xsetp   set_b   outfly   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ weak, threshold under the output's swing
xsetn   set_b   outfly   vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                             $ strong, the output's load unchanged
xresp   reset_b outdummy vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ weak, threshold under the output's swing
xresn   reset_b outdummy vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                             $ strong, the output's load unchanged

* NAND latch, hold = 1 after a set
* In each nMOS stack the feedback device sits next to the output and the input device next to
* vss, and a weak keeper holds the middle node on vss while the feedback device is off. The inputs
* are high between strobes, so the middle node rests on vss in either state. Without the keeper
* the falling input edge kicked the floating node 0.2 V below vss (2.02 V drain to source at
* tt_1v80_27c); with the input device on top the stack saw 2.06 V.
xh1p1   hold    set_b    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1p2   hold    hold_b   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1n1   hold    hold_b   h1  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1n2   h1      set_b    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2p1   hold_b  reset_b  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2p2   hold_b  hold     vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2n1   hold_b  hold     h2  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2n2   h2      reset_b  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1k    h1      hold     vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ weak, xh1p1 wins while hold rises
xh2k    h2      hold_b   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                           $ weak, xh2p1 wins while hold_b rises

* flag buffer
xfp     flag    hold_b   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                                           $ drives clockgen and the pad
xfn     flag    hold_b   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends comparator
