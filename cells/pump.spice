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
* The kit's generator stops a MIM at 30 um a side, so each layer is 16 units.
* The upper units are 1.2 um narrower to clear the contact strip of the lower ones.
* In all 53.4 pF, 47.0 pF at low capacitance.
xcr1_1  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_2  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_3  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_4  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_5  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_6  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_7  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_8  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_9  vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_10 vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_11 vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_12 vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_13 vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_14 vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_15 vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr1_16 vneg vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr2_1  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_2  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_3  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_4  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_5  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_6  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_7  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_8  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_9  vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_10 vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_11 vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_12 vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_13 vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_14 vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_15 vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29
xcr2_16 vss vneg sky130_fd_pr__cap_mim_m3_2 w=27.8 l=29

* self-test clamp of vneg to vss
xclamp vss clampg vneg vneg sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long channel: 2.6 pA off at ff, 85 C; clears 53 pF in 4 us
xshift vdd vss vneg vnh clear clampg pump_shift

.ends pump

* ------------------------------------------------------------------------------
* clamp level shifter, vdd logic to a vneg..vnh gate
* ------------------------------------------------------------------------------

.subckt pump_shift vdd vss vneg vnh in out

* input inverter
xpi inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ strong pull-up holds inb at VDD against the clear edge
xni inb in vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* pMOS inputs from vnh behind shields
* xsa has its gate on vss and drains outb into the keeper at the set edge, so the nMOS pair is
* already weak when out starts to rise. xsb has its gate on na: fully on while clear is high,
* even with vnh near 1 V, and hard off in standby, where it would otherwise leak vss into vneg.
xpa na   in  vnh vnh sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small: a slow na keeps the xsb gate from kicking out past vnh
xpb nb   inb vnh vnh sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ sets clampg with vnh 1.07 V above vss at ss, -40 C
xsa outb vss na  vnh sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xsb out  na  nb  vnh sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* shield node keepers, on while their input device is off
xka na   in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.4   ps=1.4    $ long: it stands off vnh in standby
xkb nb   inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.4   ps=1.4

* cross-coupled nMOS to vneg
xna outb out  vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12  as=0.12  pd=1.4   ps=1.4    $ long and weak: the pMOS side must win with vnh near 1 V
xnb out  outb vneg vneg sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12  as=0.12  pd=1.4   ps=1.4

.ends pump_shift
