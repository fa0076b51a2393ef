* ------------------------------------------------------------------------------
* pump.spice                     two-stage negative pump with self-reverse body bias
* ------------------------------------------------------------------------------

.subckt pump vdd vss vneg vnh n1 n2 phi1 phi2 clear

* stage capacitors, top plate on the stage node
xc1 n1 phi1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22             $ 1 pF, a step near 30 mV on the reservoir
xc2 n2 phi2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22             $ 1 pF, equal to stage 1

* transfer devices, p-wells on vneg (self-reverse body bias)
xd1 n1   n1   vss vneg sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ L = 0.5 for low reverse leakage
xd2 n2   n2   n1  vneg sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ wide and short: a small drop at the edge current
xd3 vneg vneg n2  vneg sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as stage 2; at rest it has no drain-source voltage

* reservoir, MIM on metal 3 with a second MIM stacked above it, both plates between vneg and vss
xcr1 vneg vss sky130_fd_pr__cap_mim_m3_1 w=115 l=115         $ 26 pF, 23.5 pF at low capacitance
xcr2 vss vneg sky130_fd_pr__cap_mim_m3_2 w=115 l=115         $ stacked, 47 pF in all at low capacitance

* self-test clamp of vneg to vss
xclamp vss clampg vneg vneg sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long channel: under 2 pA off at 85 C, clears 50 pF in a few us
xshift vdd vss vneg vnh clear clampg pump_shift

* tub of the clamp and its level shifter, p-well on vneg
* The kit's junction diode subcircuits give false microamp currents in these runs, so the tub junction
* is the drain junction of an off nfet of the tub's area.
xtub vss vneg vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=40 as=0 pd=26 ps=0   $ clamp and shifter tub, about 40 um2

.ends pump

* ------------------------------------------------------------------------------
* clamp level shifter, vdd logic to a vneg..vnh gate
* ------------------------------------------------------------------------------

.subckt pump_shift vdd vss vneg vnh in out

* input inverter
xpi inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xni inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* pMOS inputs from vnh behind shields with their gates on vss
xpa na  in  vnh vnh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wide: it must flip the nMOS pair with vnh near 1 V
xpb nb  inb vnh vnh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa outb vss na vnh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shield: its source stays above |Vtp|
xsb out  vss nb vnh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled nMOS to vneg
xna outb out  vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ long and weak: the pMOS side must win with vnh near 1 V
xnb out  outb vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4

* n-well of the pMOS on vnh, drawn as the drain junction of an off pfet
xnw vss vnh vnh vnh sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=20 as=0 pd=18 ps=0   $ shifter n-well, about 20 um2

.ends pump_shift
