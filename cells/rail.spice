* ------------------------------------------------------------------------------
* rail.spice                     vnh doubler on vneg and comparator switch phases
* ------------------------------------------------------------------------------

.subckt rail vdd vss vneg vnh cmp sn snb

* ------------------------------------------------------------------------------
* Doubler
* ------------------------------------------------------------------------------

* plate clocks, vdd domain
* Both plate drivers take their inputs from the predriver chain, never from a plate. When one plate
* waited for the other to cross a threshold, its top was held on vneg by the opposite nfet while its
* bottom rose, and the plate charge went into vneg.
xi1 cmp  cka  vss vdd rl_pre
xi2 cka  ckb  vss vdd rl_pre
xda cka  pa   das vss vdd rl_drive
xdb ckb  pb   dbs vss vdd rl_drive

* flying capacitors, a second MIM stacked on each with the plates swapped
* The plates of the lower MIM face the substrate, so the clock drives them and the tops stay light.
* At ff_1v98_85c the driver's draw from vnh grows as vnh rises (175 pA with 3.9 pF, 340 pA with
* 8.6 pF), so the headroom there comes mostly from the flying and hold capacitance.
xca1 ta pa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=70             $ 8.6 pF in all: vnh settles about q/C short
xca2 pa ta sky130_fd_pr__cap_mim_m3_2 w=30.3 l=70
xcb1 tb pb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=70
xcb2 pb tb sky130_fd_pr__cap_mim_m3_2 w=30.3 l=70

* cross-coupled switches, both tops swing between vneg and vnh
* The falling top undershoots vneg by the gap of vnh below vneg + VDD, and the rising one overshoots
* vnh by as much, so for a moment the pair sees VDD plus twice the gap. The nfets are the stronger
* side: they pull the falling top back to vneg within the edge.
xna ta tb vneg vneg sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2
xnb tb ta vneg vneg sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2
xpa ta tb vnh  vnh  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpb tb ta vnh  vnh  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* hold capacitors
* Most of the hold capacitance sits on vdd, so vnh rises with the supply at power-up while vneg is
* still at 0 V, and the strobe dips vnh by about 15 mV. The part on vneg lets vnh follow a pump
* step in part until the next plate edge.
xcn  vnh vneg sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5           $ 0.5 pF
xcv1 vnh vdd  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=70             $ 8.6 pF in all, stacked as the flying ones
xcv2 vdd vnh  sky130_fd_pr__cap_mim_m3_2 w=30.3 l=70

* ------------------------------------------------------------------------------
* Comparator switch phases, vneg..vnh domain
* ------------------------------------------------------------------------------

* ta is high in the compare half (cmp = 1), tb in the sample half. Each gate takes the other
* phase from the buffered output, so a phase rises only once the other has fallen at the switch
* gates themselves. The top plate drives the pMOS next to the output and never the middle-node
* nfet, whose gate would then see the plate's overshoot against the low output.
xg1 snb tb snr  g1m vneg vnh rl_nor2
xg2 sn  ta snbr g2m vneg vnh rl_nor2
xo1 snr  sn   o1m o1s vneg vnh rl_buf
xo2 snbr snb  o2m o2s vneg vnh rl_buf

* ------------------------------------------------------------------------------
* Charge return, vss into vneg
* ------------------------------------------------------------------------------

* The doubler takes out of vneg all that it delivers to vnh, and the comparator's strobe charge
* leaves vnh for vss, so with no pump cycle vneg fell wherever its leakage was smaller (about
* 100 fC a period at ff_1v98_85c). This capacitor, moved from vss to vneg once a period, returns
* more than that and puts a lower bound on the regulation loop. It is tied to vneg in the sample
* half, with the pump, so vneg is still in the compare half.
xcq  q   vss sky130_fd_pr__cap_mim_m3_1 w=24 l=10               $ 0.48 pF, about 170 fC at -0.35 V
xqn  q   snb vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xqs  q   sn  vss  vneg sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends rail

* ------------------------------------------------------------------------------
* Rail gates, supplies as ports so that one cell serves both domains
* ------------------------------------------------------------------------------

* The inner nodes are ports too, so that they carry the same name in this netlist and in the
* extracted one, where the gates are flattened into the rail.

* No pfet_01v8_hvt of 0.42/0.5 here: at ss that bin leaks 18 nA at -40 C and 0.4 uA at 85 C.

* switch gate buffer
* The falling edge of the output is starved by a long nfet whose gate sits on hi. A fast fall kicked
* the NOR outputs fed back from it 0.2 V below vneg, and a long switching device kicked the output
* itself just as far through its own gate capacitance.
.subckt rl_buf a y m s lo hi
xp1 m a hi hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn1 m a lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
xp2 y m hi hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn2 y m  s  lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.4 ps=0.7
xn3 s hi lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.06 as=0.12 pd=0.7 ps=1.4
.ends rl_buf

* The pMOS stack's middle node follows the output while a is high, so it never floats.
.subckt rl_nor2 a b y m lo hi
xpa m a hi hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.06 as=0.12 pd=0.7 ps=1.4
xpb y b m  hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.06 pd=1.4 ps=0.7
xnm m a y  lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.06 as=0.06 pd=0.7 ps=0.7
xna y a lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnb y b lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends rl_nor2

* predriver
.subckt rl_pre a y lo hi
xp y a hi hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn y a lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends rl_pre

* plate driver
* Weak on purpose. A flying capacitor carries no charge while it moves, so a strong driver swings both
* plates of it in a fraction of a ns: the tops then overshoot vnh and vneg before the cross-coupled
* switches follow, and their edges kick every vneg-domain gate that they drive. The long pull-down
* device next to the plate has its gate on hi, so no gate capacitance couples the plate back into a.
* The series device is 0.5 um long. At 1 um the falling plate lagged the rising one, and the rising
* top dumped charge into vneg through its nfet while the other top was still high.
.subckt rl_drive a y s lo hi
xp y a hi hi sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs y hi s  lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.06 pd=1.4 ps=0.7
xn s a  lo lo sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.4
.ends rl_drive
