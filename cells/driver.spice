* ------------------------------------------------------------------------------
* driver.spice                   footer gate driver, vneg to VDD
* ------------------------------------------------------------------------------

.subckt driver vdd vss vneg vnh sleep gnd_en neg_en vgate

* ------------------------------------------------------------------------------
* VDD-domain logic
* ------------------------------------------------------------------------------

* sleep input
xsi1n sleepb sleep  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xsi1p sleepb sleep  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xsi2n slp    sleepb vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xsi2p slp    sleepb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8

* wake delay
* The pMOS stack must not turn on before the shifter has turned mn2 and mn3 off, or the reservoir
* would discharge into VDD, so mp1 waits for this delay after sleep falls.
xsd1n sd1    slp    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xsd1p sd1    slp    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xsd2n sd2    sd1    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xsd2p sd2    sd1    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xsd3n sd3    sd2    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xsd3p sd3    sd2    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xsc1  vss    sd1    vss vss sky130_fd_pr__nfet_01v8     w=5    l=4    ad=2.4    as=2.4    pd=5.96 ps=5.96   $ MOS load sets the stage delay
xsc2  vss    sd2    vss vss sky130_fd_pr__nfet_01v8     w=5    l=4    ad=2.4    as=2.4    pd=5.96 ps=5.96
xsc3  vss    sd3    vss vss sky130_fd_pr__nfet_01v8     w=5    l=4    ad=2.4    as=2.4    pd=5.96 ps=5.96
xsd4n sleepd sd3    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xsd4p sleepd sd3    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8   $ at least twice the shifter delay at every corner

* mp1 gate
* The starved pull-up turns mp1 off slowly, so that its channel charge returns to VDD and does not
* lift vgate above VDD. The late input sits next to the output, so the stack node never floats.
xpn1n pgb sleepd vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xpn2n pgb slp    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xpn1p pgm slp    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.8064 as=0.8064 pd=2.64 ps=2.64
xpn2p pgb sleepd pgm vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8    $ narrow: the fall of pgb at entry pulled sleepd below vss through it
xpg1n pg1 pgb vss vss sky130_fd_pr__nfet_01v8     w=4    l=0.25 ad=0.96   as=1.44   pd=1.92 ps=3.92 nf=4   $ L = 0.25 in 1 um fingers, a quarter of the leakage
xpg1p pg1 pgb pu1 vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xpu1  pu1 vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.2016 as=0.2016 pd=1.38 ps=1.38   $ starves the turn-off edge

* p2 clamp gate
* The clamp comes on with sleep and is held on at wake until mp2 conducts. Its slow turn-on keeps
* p2 from falling fast enough to drag the gate of mp2 below vss.
xcl1n clb    slp vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xcl2n clb    pg2 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xcl1p clm    slp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.8064 as=0.8064 pd=2.64 ps=2.64
xcl2p clb    pg2 clm vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.8064 as=0.8064 pd=2.64 ps=2.64
xcl3n clampg clb vss vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xcl3p clampg clb cls vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xcl4p cls    vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.2016 as=0.2016 pd=1.38 ps=1.38   $ starves the clamp turn-on

* mp2 gate
* On entry mp2 turns off only once the clamp has pulled p2 low. Turning off earlier would leave p1
* floating and lift it above VDD.
xp2sn p2lo p2 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.2016 as=0.2016 pd=1.38 ps=1.38   $ long nfet pulls the threshold low
xp2sp p2lo p2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xp2sc vss  p2lo vss vss sky130_fd_pr__nfet_01v8     w=5    l=4    ad=2.4    as=2.4    pd=5.96 ps=5.96   $ 170 fF against the p2 edge at wake
xq1n  qb   p2lo qm  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xq2n  qm   pg1  vss vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xq1p  qb   pg1  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xq2p  qb   p2lo vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4032 as=0.4032 pd=1.8  ps=1.8
xpg2n pg2  qb   vss vss sky130_fd_pr__nfet_01v8     w=4    l=0.25 ad=0.96   as=1.44   pd=1.92 ps=3.92 nf=4
xpg2p pg2  qb   pu2 vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xpu2  pu2  vss  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.2016 as=0.2016 pd=1.38 ps=1.38

* negative step request
* Sleep qualifies both requests, so that wake does not wait for clockgen to clear them. The pass
* gate delays negb by one gate, in line with negi.
xng1n negb  neg_en ngm vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xng2n ngm   sleep  vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xng1p negb  neg_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xng2p negb  sleep  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xng3n negi  negb   vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xng3p negi  negb   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.96   as=0.96   pd=2.96 ps=2.96
xng4n negbd vdd    negb vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xng4p negbd vss    negb vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.96   as=0.96   pd=2.96 ps=2.96

* ground step request, sleep next to the output as gnd_en falls while sleep holds
xgd1n gndb  sleep  gdm vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xgd2n gdm   gnd_en vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xgd1p gndb  gnd_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xgd2p gndb  sleep  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xgd3n gndi  gndb   vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xgd3p gndi  gndb   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.96   as=0.96   pd=2.96 ps=2.96
xgd4n gndbd vdd    gndb vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96
xgd4p gndbd vss    gndb vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.96   as=0.96   pd=2.96 ps=2.96

* stack node loads
* An internal node with both devices off takes the gate charge of its neighbours, so each carries
* a MOS load to keep the kick within a few tens of mV.
xkpgm vdd  pgm  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96
xkclm vdd  clm  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96
xkqm  vss  qm   vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96
xkngm vss  ngm  vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96
xkgdm vss  gdm  vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96
xkpu1 vss  pu1  vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96
xkpu2 vss  pu2  vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96
xkcls vss  cls  vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.48   as=0.48   pd=1.96 ps=1.96

* ------------------------------------------------------------------------------
* level shifters to vneg..vnh
* ------------------------------------------------------------------------------

* negative step shifter, lna high while negi is high
xlai1 lasa negbd vnh  vnh  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=0.5    as=1.92   pd=0.25 ps=4.96  nf=1   $ RVT, flips the latch at ss, -40 C with vnh near 1.2 V
xlas1 lna  vss   lasa vnh  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.92   as=0.5    pd=4.96 ps=0.25  nf=1   $ HVT shield, keeps its source above vss at rest
xlai2 lasb negi  vnh  vnh  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=0.5    as=1.92   pd=0.25 ps=4.96  nf=1
xlas2 lnb  vss   lasb vnh  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.92   as=0.5    pd=4.96 ps=0.25  nf=1
* A shield node left floating by its input device was kicked past the rails by the neighbouring
* edges, so a keeper holds it at vss whenever its input device is off.
xlak1 lasa negbd vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xlak2 lasb negi  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xlan1 lna  lnb   vneg vneg sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.2016 as=0.2016 pd=1.38 ps=1.38   $ long and weak so that the pMOS side wins
xlan2 lnb  lna   vneg vneg sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.2016 as=0.2016 pd=1.38 ps=1.38

* mn2 and mn3 gate buffer
xnbn  neg  lnb   vneg vneg sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.48   as=0.48   pd=1.96 ps=1.96   $ pulls mn2 and mn3 off fast at wake
xnbp  neg  lnb   vnh  vnh  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38   $ HVT, entry is slow anyway

* ground step shifter, gsw high while gndi is high
xlbi1 lbsa gndbd vnh  vnh  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=0.5    as=1.92   pd=0.25 ps=4.96  nf=1
xlbs1 gsw  vss   lbsa vnh  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.92   as=0.5    pd=4.96 ps=0.25  nf=1
xlbi2 lbsb gndi  vnh  vnh  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=0.5    as=1.92   pd=0.25 ps=4.96  nf=1
xlbs2 gswn vss   lbsb vnh  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.92   as=0.5    pd=4.96 ps=0.25  nf=1
xlbk1 lbsa gndbd vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xlbk2 lbsb gndi  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xlbn1 gsw  gswn  vneg vneg sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.2016 as=0.2016 pd=1.38 ps=1.38
xlbn2 gswn gsw   vneg vneg sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.2016 as=0.2016 pd=1.38 ps=1.38

* ------------------------------------------------------------------------------
* output stack
* ------------------------------------------------------------------------------

* pMOS stack, mp3 is the cascode and the widest
xmp1 p1    pg1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40   l=0.5  ad=9.6    as=12     pd=3.84 ps=14.8  nf=8   $ long-channel HVT, stacked for leakage
xmp2 p2    pg2 p1  vdd sky130_fd_pr__pfet_01v8_hvt w=40   l=0.5  ad=9.6    as=12     pd=3.84 ps=14.8  nf=8
xmp3 vgate vss p2  vdd sky130_fd_pr__pfet_01v8_hvt w=60   l=0.15 ad=14.4   as=16.8   pd=5.76 ps=16.72 nf=12   $ gate on vss keeps its source above |Vtp|

* p2 clamp, sleep only
xmcl p2 clampg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.92 as=3.84 pd=0.96 ps=9.92 nf=2   $ holds p2 while mp2's gate edge couples into it

* nMOS stack in the tub, mn1 is the cascode and the widest
xmn1 vgate vnh a    vneg sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.96   as=0.96   pd=2.96 ps=2.96   $ gate on vnh keeps its source below vnh - Vtn
xmn2 a     neg b    vneg sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.48   as=0.48   pd=1.96 ps=1.96   $ only moves 0.5 pC at sleep entry
xmn3 b     neg vneg vneg sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.48   as=0.48   pd=1.96 ps=1.96

* ground switch
xmng a gsw vss vneg sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.2016 as=0.2016 pd=1.38 ps=1.38   $ clears vgate within a 1 us test period

.ends driver
