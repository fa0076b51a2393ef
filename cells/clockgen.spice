* ------------------------------------------------------------------------------
* clockgen.spice                 clock mux, pump phases, strobe and sleep steps
* ------------------------------------------------------------------------------

.subckt clockgen vdd vss clk_slow clk_test test_sel sleep flag phi1 phi2 cmp strobe gnd_en neg_en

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
xflb flag flagb vdd vss cg_inv

* self-timed pump cycle: phi2 rises, phi1 falls, phi2 falls, phi1 rises
* Each step waits for the previous phase node to cross its sense threshold, so the order holds at
* every edge rate. The stage capacitors couple the stage nodes back onto the weakly driven phases,
* so every step is held in a set-only latch until the compare half clears it.
xs1  phi1 phi1lo vdd vss cg_senselo
xs2  phi2 phi2lo vdd vss cg_senselo
xs3  phi2 phi2hb vdd vss cg_sensehi
xs3b phi2hb phi2hi vdd vss cg_inv
xla  cmp ab a vdd vss cg_nor2
xlab phi2hi a ab vdd vss cg_nor2
xdon cmp doneb done vdd vss cg_nor2
xdob phi1lo done doneb vdd vss cg_nor2
xsb  doneb phi2hi sb vdd vss cg_nor2
xlb  cmp bb b vdd vss cg_nor2
xlbb sb b bb vdd vss cg_nor2
xr2  clkd2 flagb doneb x2 vdd vss cg_nand3
xr1  ab b x1 vdd vss cg_nor2
xdrv2 x2 phi2 test_sel tsb vdd vss cg_drive
xdrv1 x1 phi1 test_sel tsb vdd vss cg_drive

* sleep entry in two clock steps, cleared at once on wake
xq1 sleep clk sleep q1 vdd vss cg_dffr
xq2 q1    clk sleep q2 vdd vss cg_dffr
xq1b q1 q1b vdd vss cg_inv
xgnd q1b q2 gnd_en vdd vss cg_nor2
xq2b q2 q2b vdd vss cg_inv
xneg q2b neg_en vdd vss cg_inv

.ends clockgen

* ------------------------------------------------------------------------------
* low-leakage gates
* ------------------------------------------------------------------------------

* Gates use L = 0.5 nfets and L = 1 hvt pfets: standby leakage, not speed, sets their size.

.subckt cg_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xn y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_inv

.subckt cg_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xna y a m   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.4 ps=0.7
xnb m b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.7 ps=1.4
.ends cg_nand2

.subckt cg_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xna y  a m1  vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.4 ps=0.7
xnb m1 b m2  vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.5 ad=0.06 as=0.06 pd=0.7 ps=0.7
xnc m2 c vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.7 ps=1.4
.ends cg_nand3

.subckt cg_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.06 as=0.12 pd=0.7 ps=1.4
xpb y b m   vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.06 pd=1.4 ps=0.7
xna y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnb y b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_nor2

* four slow inverters, about 10 ns at typical
.subckt cg_delay a y vdd vss
xi1 a  d1 vdd vss cg_slowinv
xi2 d1 d2 vdd vss cg_slowinv
xi3 d2 d3 vdd vss cg_slowinv
xi4 d3 y  vdd vss cg_slowinv
.ends cg_delay

.subckt cg_slowinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ long channel sets the delay
xn y a vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ matched to the pfet's current
.ends cg_slowinv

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
xm1 a   rb  mb vdd vss cg_nand2
xm2 mb  ma  vdd vss cg_inv
xt2 ma  ck  ckb a  vdd vss cg_tgate
xt3 mb  ck  ckb b  vdd vss cg_tgate
xrs rb  rst vdd vss cg_inv
xs1 b   rst q  vdd vss cg_nor2
xs2 q   qb  vdd vss cg_inv
xt4 qb  ckb ck  b  vdd vss cg_tgate
.ends cg_dffr

* transmission gate, on while en is high
.subckt cg_tgate a en enb y vdd vss
xn a en  y vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp a enb y vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cg_tgate
