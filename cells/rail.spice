* ------------------------------------------------------------------------------
* rail.spice                     vnh doubler on vneg and comparator switch phases
* ------------------------------------------------------------------------------

.subckt rail vdd vss vneg vnh cmp sn snb

* doubler clocks, vdd domain
xi1 cmp  ck   vss vdd rl_inv
xi2 ck   ckb  vss vdd rl_inv
xi3 ckb  ckx  vss vdd rl_inv

* flying capacitors, bottom plates on the clocks
xca ta ckb sky130_fd_pr__cap_mim_m3_1 w=27 l=27              $ 1.5 pF: under 0.1 V short of vneg + VDD at 150 fC a period
xcb tb ckx sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* cross-coupled doubler, both tops swing between vneg and vnh
xna ta tb vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ tub nfet, small: it only tops up the plates
xnb tb ta vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpa ta tb vnh  vnh  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb tb ta vnh  vnh  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* hold capacitor between vnh and vneg, so vnh follows every pump step
xch vnh vneg sky130_fd_pr__cap_mim_m3_1 w=32 l=32            $ 2 pF, under 0.1 V of droop a half period

* non-overlapping switch phases in the vneg..vnh domain
* ta is high in the compare half (cmp = 1), tb in the sample half. Each phase rises only after the
* other has fallen and passed two inverters.
xg1 tb   snbd snr  vneg vnh rl_nor2
xg2 ta   snd  snbr vneg vnh rl_nor2
xd1 snr  snr1 vneg vnh rl_inv
xd2 snr1 snd  vneg vnh rl_inv
xd3 snbr snb1 vneg vnh rl_inv
xd4 snb1 snbd vneg vnh rl_inv
xo1 snr  sn   vneg vnh rl_buf
xo2 snbr snb  vneg vnh rl_buf

* tub of the vneg-domain nfets and n-well of the pMOS on vnh, as off-device junctions
xtub vss vneg vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=60 as=0 pd=32 ps=0   $ tub about 60 um2
xnw  vss vnh  vnh  vnh  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=40 as=0 pd=26 ps=0   $ n-well about 40 um2

.ends rail

* ------------------------------------------------------------------------------
* rail gates, supplies as ports so that one cell serves both domains
* ------------------------------------------------------------------------------

.subckt rl_inv a y lo hi
xp y a hi hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xn y a lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends rl_inv

.subckt rl_buf a y lo hi
xi1 a m lo hi rl_inv
xp  y m hi hi sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1   ad=0.23 as=0.23 pd=2.2 ps=2.2   $ drives the comparator switch gates
xn  y m lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends rl_buf

.subckt rl_nor2 a b y lo hi
xpa m a hi hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.06 as=0.12 pd=0.7 ps=1.4
xpb y b m  hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.06 pd=1.4 ps=0.7
xna y a lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnb y b lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends rl_nor2
