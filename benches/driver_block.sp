* guardoff driver: wake of the footer gate from settled sleep

* ------------------------------------------------------------------------------
* driver_block.sp                driver wake time into the footer gate
* ------------------------------------------------------------------------------

* supplies
Vdd     vdd      0        {vdd}
Vss     vss      0        0

* vneg on a reservoir-sized capacitor, vnh on the rail's hold capacitor
Vneg    vneg_src 0        -0.37
Rneg    vneg_src vneg     10k
Cneg    vneg     0        50p
Vnh     vnh_src  vneg_src {vdd}
Rnh     vnh_src  vnh      10k
Cnh     vnh      vneg     2p

* sleep falls at 20 ns with a 1 ns edge, requests in the second sleep-entry step
Vsleep  sleep_src 0       pwl(0 {vdd} 20n {vdd} 21n 0)
Rsleep  sleep_src sleep   1k
Vgnd    gnd_src  0        0
Rgnd    gnd_src  gnd_en   1k
Vnegen  negen_src 0       {vdd}
Rnegen  negen_src neg_en  1k

* driver under test
xdut vdd vss vneg vnh sleep gnd_en neg_en vgate driver

* Footer as in the macro, its drain held near VDD by a kit resistor that stands for the domain
xfoot   vvss     vgate    vss  vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200
+ ad=240 as=242.4 pd=96 ps=106.96
xtie    vdd      vvss     vss      sky130_fd_pr__res_high_po w=0.35 l=90

* settled sleep: vgate on vneg, shifters in the second step
.ic v(vgate)=-0.37 v(vneg)=-0.37 v(vnh)={vdd-0.37} v(vvss)={vdd-0.02}
+ v(xdut.p2)=0 v(xdut.a)=-0.37 v(xdut.b)=-0.37
+ v(xdut.neg)={vdd-0.37} v(xdut.lna)={vdd-0.37} v(xdut.lnb)=-0.37
+ v(xdut.gsw)=-0.37 v(xdut.gswn)={vdd-0.37}

.control
set num_threads=1
save all
tran 0.1n 100n 0 1n

meas tran t_sleep when v(sleep)='vdd/2' fall=1
meas tran t_high  when v(vgate)='vdd-0.05' rise=1
meas tran vneg_peak max v(vneg) from=20n to=100n
let t_wake_ns = (t_high - t_sleep)*1e9
let vneg_rise_mv = (vneg_peak + 0.37)*1e3
echo "t_wake_ns = $&t_wake_ns"
echo "vneg_rise_mv = $&vneg_rise_mv"

* largest gate-source, gate-drain or drain-source voltage of any driver device
set first  = ( )
set second = ( )
set first  = ( $first xdut.a xdut.a xdut.a xdut.a xdut.a xdut.a xdut.b xdut.b xdut.clampg xdut.clampg xdut.clampg xdut.clampg )
set second = ( $second xdut.b xdut.gsw xdut.neg vgate vnh vss xdut.neg vneg xdut.clb xdut.cls xdut.p2 vss )
set first  = ( $first xdut.clb xdut.clb xdut.clb xdut.clb xdut.clb xdut.clm xdut.clm xdut.clm xdut.cls xdut.cls xdut.gdm xdut.gdm )
set second = ( $second xdut.clm xdut.cls xdut.pg2 xdut.slp vss xdut.pg2 xdut.slp vdd vdd vss gnd_en xdut.gndb )
set first  = ( $first xdut.gdm xdut.gdm gnd_en gnd_en gnd_en xdut.gndb xdut.gndb xdut.gndb xdut.gndb xdut.gndb xdut.gndbd xdut.gndbd )
set second = ( $second sleep vss xdut.gndb vdd vss xdut.gndbd xdut.gndi sleep vdd vss xdut.lbsa vdd )
set first  = ( $first xdut.gndbd xdut.gndbd xdut.gndi xdut.gndi xdut.gndi xdut.gndi xdut.gsw xdut.gsw xdut.gsw xdut.gsw xdut.gswn xdut.gswn )
set second = ( $second vnh vss xdut.lbsb vdd vnh vss xdut.gswn xdut.lbsa vneg vss xdut.lbsb vneg )
set first  = ( $first xdut.gswn xdut.lasa xdut.lasa xdut.lasa xdut.lasa xdut.lasb xdut.lasb xdut.lasb xdut.lasb xdut.lbsa xdut.lbsa xdut.lbsb )
set second = ( $second vss xdut.lna xdut.negbd vnh vss xdut.lnb xdut.negi vnh vss vnh vss vnh )
set first  = ( $first xdut.lbsb xdut.lna xdut.lna xdut.lna xdut.lnb xdut.lnb xdut.lnb xdut.lnb xdut.neg xdut.neg neg_en neg_en )
set second = ( $second vss xdut.lnb vneg vss xdut.neg vneg vnh vss vneg vnh xdut.negb xdut.ngm )
set first  = ( $first neg_en xdut.negb xdut.negb xdut.negb xdut.negb xdut.negb xdut.negb xdut.negbd xdut.negbd xdut.negbd xdut.negi xdut.negi )
set second = ( $second vdd xdut.negbd xdut.negi xdut.ngm sleep vdd vss vdd vnh vss vdd vnh )
set first  = ( $first xdut.negi xdut.ngm xdut.ngm xdut.p1 xdut.p1 xdut.p1 xdut.p1 xdut.p2 xdut.p2 xdut.p2 xdut.p2 xdut.p2 )
set second = ( $second vss sleep vss xdut.p2 xdut.pg1 xdut.pg2 vdd xdut.p2lo xdut.pg2 vdd vgate vss )
set first  = ( $first xdut.p2lo xdut.p2lo xdut.p2lo xdut.p2lo xdut.pg1 xdut.pg1 xdut.pg1 xdut.pg1 xdut.pg1 xdut.pg1 xdut.pg2 xdut.pg2 )
set second = ( $second xdut.qb xdut.qm vdd vss xdut.pgb xdut.pu1 xdut.qb xdut.qm vdd vss xdut.pu2 xdut.qb )
set first  = ( $first xdut.pg2 xdut.pgb xdut.pgb xdut.pgb xdut.pgb xdut.pgb xdut.pgm xdut.pgm xdut.pgm xdut.pu1 xdut.pu1 xdut.pu2 )
set second = ( $second vss xdut.pgm xdut.pu1 xdut.sleepd xdut.slp vss xdut.sleepd xdut.slp vdd vdd vss xdut.qb )
set first  = ( $first xdut.pu2 xdut.pu2 xdut.qb xdut.qb xdut.qb xdut.qm xdut.sd1 xdut.sd1 xdut.sd1 xdut.sd1 xdut.sd2 xdut.sd2 )
set second = ( $second vdd vss xdut.qm vdd vss vss xdut.sd2 xdut.slp vdd vss xdut.sd3 vdd )
set first  = ( $first xdut.sd2 xdut.sd3 xdut.sd3 xdut.sd3 sleep sleep sleep xdut.sleepb xdut.sleepb xdut.sleepb xdut.sleepd xdut.sleepd )
set second = ( $second vss xdut.sleepd vdd vss xdut.sleepb vdd vss xdut.slp vdd vss vdd vss )
set first  = ( $first xdut.slp xdut.slp vdd vgate vgate )
set second = ( $second vdd vss vss vnh vss )
let n = 0
let driver_vmax = 0
foreach x $first
  let n = n + 1
  set y = $second[$&n]
  let stress_v = vecmax(abs(v($x) - v($y)))
  if stress_v gt driver_vmax
    let driver_vmax = stress_v
    set worst = "$x $y"
  end
end
echo "worst pair: $worst"
echo "driver_vmax = $&driver_vmax"
.endc
.end
