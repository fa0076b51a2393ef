* ------------------------------------------------------------------------------
* clockgen.spice                 clock mux, pump phases, strobe and sleep steps
* ------------------------------------------------------------------------------

.subckt clockgen vdd vss clk_slow clk_test test_sel test_clear sleep flag phi1 phi2 cmp strobe gnd_en neg_en

* clock select
xts  test_sel tsb vdd vss cg_inv
xmt  clk_test test_sel mt vdd vss cg_nand2
xms  clk_slow tsb ms vdd vss cg_nand2
xclk mt ms clk vdd vss cg_nand2
xclb clk clkb vdd vss cg_inv

* strobe, one delay wide after the rising edge
xd1 clk clkd1 vdd vss cg_delay
xstb clkb clkd1 strobe vdd vss cg_nor2

* compare half, starting two delays after the edge
xd2 clkd1 clkd2 vdd vss cg_delay
xcmp clkd2 cmp vdd vss cg_inv

* pump cycle request, only after a decision that vneg is above the trip point
* The clamp holds vneg at 0 V while test_clear is high, so no pump cycle runs against it.
xflb flag test_clear flagb vdd vss cg_nor2

* self-timed pump cycle: phi2 rises, phi1 falls, phi2 falls, phi1 rises
* Each step waits for the previous phase node to cross its sense threshold, so the order holds at
* every edge rate. The stage capacitors couple the stage nodes back onto the weakly driven phases,
* so every step is held in a set-only latch until the compare half clears it.
xs1  phi1 phi1lo vdd vss cg_senselo
xs2  phi2 phi2lo vdd vss cg_senselo
xs3  phi2 phi2hb vdd vss cg_sensehi
xs3b phi2hb phi2hi vdd vss cg_inv
* cmp is the inner input of the clearing gates, so their m, held low, does not swing every period.
xla  ab cmp a vdd vss cg_nor2k
xlab phi2hi a ab vdd vss cg_nor2k
xdon doneb cmp done vdd vss cg_nor2k
xdob phi1lo done doneb vdd vss cg_nor2
xsb  doneb phi2hi sb vdd vss cg_nor2
xlb  bb cmp b vdd vss cg_nor2k
xlbb sb b bb vdd vss cg_nor2k
xr2  clkd2 flagb doneb x2 vdd vss cg_nand3
xr1  ab b x1 vdd vss cg_nor2
* The compare half clears the latches with a sub-ns fall of a, b and done, which coupled the low
* outputs of the other latch gates 0.2 V below vss through their weak pull-ups. MOS loads on vdd
* take that charge.
xcab vdd ab    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.23 as=0.23 pd=2.2 ps=2.2
xcbb vdd bb    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.23 as=0.23 pd=2.2 ps=2.2
xcdb vdd doneb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.23 as=0.23 pd=2.2 ps=2.2
xdrv2 x2 phi2 test_sel tsb vdd vss cg_drive
xdrv1 x1 phi1 test_sel tsb vdd vss cg_drive

* sleep entry in two clock steps, cleared at once on wake
* The flops' clock stops once the second step is taken, so settled sleep does not toggle them.
xckf clkb q2 ckf vdd vss cg_nor2
xq1 sleep ckf sleep q1 vdd vss cg_dffr
xq2 q1    ckf sleep q2 vdd vss cg_dffr
xq1b q1 q1b vdd vss cg_inv
xgnd q1b q2 gnd_en vdd vss cg_nor2
xq2b q2 q2b vdd vss cg_inv
xneg q2b neg_en vdd vss cg_inv

* The requests drive the driver's gates directly. Their own edges, through the fast falls of q1b
* and q2b, pushed them 70 to 100 mV past the rails, so each carries a MOS load on its resting side.
xcgnd vdd gnd_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.23 as=0.23 pd=2.2 ps=2.2
xcneg vss neg_en vss vss sky130_fd_pr__nfet_01v8     w=0.84 l=2 ad=0.23 as=0.23 pd=2.2 ps=2.2

.ends clockgen

* ------------------------------------------------------------------------------
* low-leakage gates
* ------------------------------------------------------------------------------

* Gates use L = 0.5 nfets and L = 1 hvt pfets: standby leakage, not speed, sets their size.
* The middle node of a stack floats while both its devices are off, and the gate edges kicked it
* past the supply until its junction clamped it, so each carries a MOS load of about 3.6 fF.

.subckt cg_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xn y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_inv

.subckt cg_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xna y a m   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.4 ps=0.7
xnb m b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.7 ps=1.4
xkm vdd m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_nand2

* NAND for the flops' master, whose inputs fall together at wake (the reset and the data are both
* sleep): m floated at vss behind two off nfets and was pulled 0.29 V below it. xkp holds m high
* while b is low.
.subckt cg_nand2k a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xna y a m   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.4 ps=0.7
xnb m b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.7 ps=1.4
xkp m b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xkm vdd m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_nand2k

.subckt cg_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xna y  a m1  vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.4 ps=0.7
xnb m1 b m2  vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.5 ad=0.06 as=0.06 pd=0.7 ps=0.7
xnc m2 c vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.7 ps=1.4
xk1 vdd m1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1  ad=0.12 as=0.12 pd=1.4 ps=1.4
xk2 vdd m2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1  ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_nand3

.subckt cg_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.06 as=0.12 pd=0.7 ps=1.4
xpb y b m   vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.06 pd=1.4 ps=0.7
xna y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnb y b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkm vss m vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_nor2

* NOR for the latches, whose inputs rise together through the feedback: with m floating at VDD
* behind two off pfets, the rising gates kicked it to the junction clamp, 0.5 V above VDD. xkd
* holds m low while a is high. It is used only where that kick was found, because it leaves an
* off device with the full supply across it, about 3 pA at 85 C.
.subckt cg_nor2k a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.06 as=0.12 pd=0.7 ps=1.4
xpb y b m   vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.06 pd=1.4 ps=0.7
xna y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnb y b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkd m a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkm vss m vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_nor2k

* Rising-edge delay. The rise of m is starved through a stack of long HVT pfets whose gates sit
* on vss, so their large gate area never switches; only small gates are charged each period. The
* receiver's pull-up is starved too, which keeps its crowbar current short while m rises slowly.
* The falling edge passes with little delay.
.subckt cg_delay a y vdd vss
xi1 a  ab vdd vss cg_inv
xp  m  ab s1  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.06 pd=1.4 ps=0.7
xn  m  ab vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs1 s1 vss s2  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.06 pd=0.7 ps=0.7   $ 64 um of HVT channel sets the delay
xs2 s2 vss s3  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.06 pd=0.7 ps=0.7
xs3 s3 vss s4  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.06 pd=0.7 ps=0.7
xs4 s4 vss s5  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.06 pd=0.7 ps=0.7
xs5 s5 vss s6  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.06 pd=0.7 ps=0.7
xs6 s6 vss s7  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.06 pd=0.7 ps=0.7
xs7 s7 vss s8  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.06 pd=0.7 ps=0.7
xs8 s8 vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.12 pd=0.7 ps=1.4
xcm m  vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                $ 18 fF, about 20 ns at typical
xrp mb m  r1  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.06 pd=1.4 ps=0.7
xrs r1 vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8   ad=0.06 as=0.12 pd=0.7 ps=1.4   $ limits the receiver's crowbar current
xrn mb m  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xo  mb y  vdd vss cg_inv
.ends cg_delay

* Sense inverters on the phase nodes. One side is a single long device, so the crowbar current
* over a microsecond edge stays small and the threshold sits near a rail: near ground for senselo,
* near VDD for sensehi. A step waits until the previous phase has nearly finished its swing. The
* long side is not a stack: a floating node between two long devices was pumped to 2.9 V.
.subckt cg_senselo a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ weak pull-up: threshold near ground
xn y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_senselo

.subckt cg_sensehi a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=1 ad=0.23 as=0.23 pd=2.2 ps=2.2
xn y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ weak pull-down: threshold near VDD
.ends cg_sensehi

* Current-starved phase driver. The long starving devices give edges of about 1 us into a pump
* stage at 1 kHz, so the stage nodes follow vneg closely; in test mode a parallel pair gives edges
* of tens of ns for the 1 MHz clock. The kit's models stop at L = 8 um, so the stack is repeated
* devices. The pull-up is the stronger side: a rising phase must hold its level while the falling
* phase of the other stage drags it down through the transfer device.
.subckt cg_drive a y fast fastb vdd vss
xps  sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ slow pull-up, twice the pull-down current
xpf  sp fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ test-mode pull-up
xp   y  a    sp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2
xn   y  a    sn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xns1 sn vdd d1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7   $ slow pull-down, 64 um in all
xns2 d1 vdd d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7
xns3 d2 vdd d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7
xns4 d3 vdd d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7
xns5 d4 vdd d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7
xns6 d5 vdd d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7
xns7 d6 vdd d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7
xns8 d7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.06 as=0.06 pd=0.7 ps=0.7
xnf  sn fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.12 as=0.12 pd=1.4 ps=1.4   $ test-mode pull-down
.ends cg_drive

* D flip-flop on the rising edge, reset while rb is low
.subckt cg_dffr d clk rb q vdd vss
xck clk ckb vdd vss cg_inv
xcb ckb ck  vdd vss cg_inv
xt1 d   ckb ck a   vdd vss cg_tgate
xm1 a   rb  mb vdd vss cg_nand2k
xm2 mb  ma  vdd vss cg_inv
xt2 ma  ck  ckb a  vdd vss cg_tgate
xt3 mb  ck  ckb b  vdd vss cg_tgate
xrs rb  rst vdd vss cg_inv
xs1 b   rst q  vdd vss cg_nor2k
xs2 q   qb  vdd vss cg_inv
xt4 qb  ckb ck  b  vdd vss cg_tgate
xcma  vdd ma  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ loads against the clock edges
xcck  vss ck  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xcckb vdd ckb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_dffr

* transmission gate, on while en is high
* The clock pair switches one tgate off before the other comes on, so the latch node floats for a
* moment. Short devices keep the channel charge that is then dumped on it small: with L = 1 pfets
* it was kicked 0.19 V past the rail at ff.
.subckt cg_tgate a en enb y vdd vss
xn a en  y vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp a enb y vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_tgate
