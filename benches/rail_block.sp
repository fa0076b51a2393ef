* rail block: vnh headroom, supply charge, start-up and test-mode clock

* ------------------------------------------------------------------------------
* rail_block.sp                  vnh doubler alone with its loads
* ------------------------------------------------------------------------------

.include cells/wells.spice

.param ttest = 19m

* ------------------------------------------------------------------------------
* Supply, vneg and clocks
* ------------------------------------------------------------------------------

vdd   vdd      0        pwl(0 0 10u {vdd})
vi    vdd      vdd_rail 0

* vneg at 0 V through start-up, down to -0.45 V at 45 mV a period as the pump's start-up at most,
* then back to the regulated -0.35 V
vneg  vneg_src 0        pwl(0 0 2m 0 12m -0.45 14m -0.45 15m -0.35)
rneg  vneg_src vneg     100k
cres  vneg     0        50p

* clkd2 of clockgen: 1 kHz, then the 1 MHz test clock from ttest, 5 ns edges through 1 kOhm
vslow slow     0        pulse(0 {vdd} 0.5m 5n 5n {0.5m-5n} 1m)
vfast fast     0        pulse(0 {vdd} {ttest+0.5u} 5n 5n {0.5u-5n} 1u)
bclk  clk_src  0        v = time < ttest ? v(slow) : v(fast)
rclk  clk_src  clkd     1k

* cmp inverter of clockgen and the three latch gates that cmp also drives there
xcp   cmp      clkd     vdd      vdd      sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.4 ps=1.4
xcn   cmp      clkd     0        0        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
ccmp  cmp      0        15f

* strobe_b of the comparator, low for 10 ns ending 20 ns before cmp falls
vsslo sslo     0        pulse({vdd} 0 {0.5m-30n} 1n 1n 10n 1m)
vsfst sfst     0        pulse({vdd} 0 {ttest+0.5u-30n} 1n 1n 10n 1u)
bstb  stb_src  0        v = time < ttest ? v(sslo) : v(sfst)
rstb  stb_src  strobe_b 1k

* ------------------------------------------------------------------------------
* Rail and its wells
* ------------------------------------------------------------------------------

xrail vdd_rail 0 vneg vnh cmp sn snb rail
xwell 0 vneg vnh rail_wells

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* StrongARM on vnh
* The tail charges a node to vnh during the strobe and the reset switches return it to vss. With
* 73 fF the load takes 99, 87 and 127 fC a period at tt, ss and ff. The comparator itself, run with
* clockgen and the rail as in the trip bench at vneg = -0.35 V, took 104, 70 and 162 fC, so this
* load is about 35 fC light at ff_1v98_85c.
vis   vnh      vnh_sa   0
xstp  sa       strobe_b vnh_sa   vnh_sa   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xstn  sa       strobe_b 0        0        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
csa   sa       0        73f

* comparator switch gates, sampling and dummy sides, with their wires
xsn1  vneg     sn       vneg     vneg     sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2  vneg     sn       vneg     vneg     sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1  vneg     snb      vneg     vneg     sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4  ps=1.4
xsb2  vneg     snb      vneg     vneg     sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4  ps=1.4
xsb3  vneg     snb      vneg     vneg     sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.4  ps=1.4
xsb4  vneg     snb      vneg     vneg     sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.4  ps=1.4
cwsn  sn       0        3f
cwsnb snb      0        3f

* Driver in settled sleep, whose level shifters draw a static current from vnh. It is the largest
* vnh load at ff_1v98_85c, so the driver itself stands here. The pump's clamp shifter (below 10 pA
* at tt_1v80_27c and at 85 C) is left out.
vid   vnh      vnh_drv  0
rsl   vdd      sleep    1k
rgnd  gnd_en   0        1k
rneg_en vdd    neg_en   1k
xdrv  vdd 0 vneg vnh_drv sleep gnd_en neg_en vgate driver

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vneg) v(vnh) v(cmp) v(sn) v(snb) i(vi) i(vis) i(vid)
+ v(xrail.ta) v(xrail.tb) v(xrail.pa) v(xrail.pb) v(xrail.cka) v(xrail.ckb)
+ v(xrail.snr) v(xrail.snbr) v(xrail.g1m) v(xrail.g2m) v(xrail.o1m) v(xrail.o2m)
+ v(xrail.o1s) v(xrail.o2s) v(xrail.das) v(xrail.dbs)
* times, with ttest as in the sources
let tsettle = 17m
let ttest = 19m
let tend = 19.05m
tran 1u $&tend 0 10u

let headroom = v(vnh) - v(vneg) - v(vdd)
let top = v(xrail.ta) - v(vneg)
let topb = v(xrail.tb) - v(vneg)
let ts = tsettle
let t1 = tsettle + 2m
let tq = tsettle + 1m

* settled at -0.35 V, 1 kHz
meas tran hr_min min headroom from=$&ts to=$&t1
meas tran hr_max max headroom from=$&ts to=$&t1
meas tran ta_min min top from=$&ts to=$&t1
meas tran tb_min min topb from=$&ts to=$&t1
meas tran q_vdd integ i(vi) from=$&ts to=$&tq
meas tran q_sa integ i(vis) from=$&ts to=$&tq
meas tran i_drv avg i(vid) from=$&ts to=$&t1
meas tran i_quiet avg i(vi) from=17.1m to=17.45m
let rail_headroom_mv = 1000*hr_min
let rail_headroom_max_mv = 1000*hr_max
let q_rail_fc = 1e15*q_vdd
let q_strobe_fc = 1e15*q_sa
let top_below_vneg_mv = 1000*min(ta_min, tb_min)
let i_driver_vnh_pa = 1e12*i_drv
let i_rail_quiet_pa = 1e12*i_quiet
echo "rail_headroom_mv = $&rail_headroom_mv"
echo "rail_headroom_max_mv = $&rail_headroom_max_mv"
echo "q_rail_fc = $&q_rail_fc"
echo "q_strobe_fc = $&q_strobe_fc"
echo "top_below_vneg_mv = $&top_below_vneg_mv"
echo "i_driver_vnh_pa = $&i_driver_vnh_pa"
echo "i_rail_quiet_pa = $&i_rail_quiet_pa"

* start-up with vneg at 0 V: after the supply ramp, then just before the second and third plate edges
meas tran hr_1 find headroom at=0.4m
meas tran hr_2 find headroom at=0.9m
meas tran hr_3 find headroom at=1.4m
meas tran hr_up min headroom from=0.5m to=2m
let startup_headroom_0p4ms_mv = 1000*hr_1
let startup_headroom_0p9ms_mv = 1000*hr_2
let startup_headroom_1p4ms_mv = 1000*hr_3
let startup_headroom_mv = 1000*hr_up
echo "startup_headroom_0p4ms_mv = $&startup_headroom_0p4ms_mv"
echo "startup_headroom_0p9ms_mv = $&startup_headroom_0p9ms_mv"
echo "startup_headroom_1p4ms_mv = $&startup_headroom_1p4ms_mv"
echo "startup_headroom_mv = $&startup_headroom_mv"

* vneg swept from 0 V to -0.45 V and back to -0.35 V
meas tran hr_sw min headroom from=0.5m to=$&ts
meas tran hr_swmax max headroom from=0.5m to=$&ts
meas tran ta_sw min top from=0.5m to=$&ts
meas tran tb_sw min topb from=0.5m to=$&ts
let sweep_headroom_mv = 1000*hr_sw
let sweep_headroom_max_mv = 1000*hr_swmax
let sweep_top_below_vneg_mv = 1000*min(ta_sw, tb_sw)
echo "sweep_headroom_mv = $&sweep_headroom_mv"
echo "sweep_headroom_max_mv = $&sweep_headroom_max_mv"
echo "sweep_top_below_vneg_mv = $&sweep_top_below_vneg_mv"

* 1 MHz test clock: the first microseconds, then the last 40
let tt0 = ttest + 10u
meas tran hr_t0 min headroom from=$&ttest to=$&tt0
meas tran hr_t1 min headroom from=$&tt0 to=$&tend
let test_headroom_first_mv = 1000*hr_t0
let test_headroom_mv = 1000*hr_t1
echo "test_headroom_first_mv = $&test_headroom_first_mv"
echo "test_headroom_mv = $&test_headroom_mv"

* plate overshoot past vdd and vss, whole run
let w = (time ge 0)
let pover = vecmax(w*(v(xrail.pa) - v(vdd)))
let pover = 0.5*(pover + vecmax(w*(v(xrail.pb) - v(vdd))) + abs(pover - vecmax(w*(v(xrail.pb) - v(vdd)))))
let punder = vecmax(w*(-v(xrail.pa)))
let punder = 0.5*(punder + vecmax(w*(-v(xrail.pb))) + abs(punder - vecmax(w*(-v(xrail.pb)))))
let plate_over_mv = 1000*pover
let plate_under_mv = 1000*punder
echo "plate_over_mv = $&plate_over_mv"
echo "plate_under_mv = $&plate_under_mv"

* Largest voltage between two terminals of any rail device over the whole run. Each pair is listed
* once for all the devices that share it; the MIM plates are not counted.
let gnd = 0*time
let cka = v(xrail.cka)
let ckb = v(xrail.ckb)
let pa = v(xrail.pa)
let pb = v(xrail.pb)
let ta = v(xrail.ta)
let tb = v(xrail.tb)
let snr = v(xrail.snr)
let snbr = v(xrail.snbr)
let g1m = v(xrail.g1m)
let g2m = v(xrail.g2m)
let o1m = v(xrail.o1m)
let o2m = v(xrail.o2m)
let o1s = v(xrail.o1s)
let o2s = v(xrail.o2s)
let das = v(xrail.das)
let dbs = v(xrail.dbs)
set na = ( cmp cmp cka cka ckb ckb pa pa pb pb cmp cka cka ckb )
set nb = ( gnd vdd gnd vdd gnd vdd gnd vdd gnd vdd cka ckb pa pb )
set na = ( $na ta ta tb ta tb vnh snr snr snbr snbr sn sn snb snb )
set nb = ( $nb tb vneg vneg vnh vnh vneg vneg vnh vneg vnh vneg vnh vneg vnh )
set na = ( $na g1m g1m g1m g1m tb snb g2m g2m g2m g2m ta sn )
set nb = ( $nb vnh tb snb snr snr snr vnh ta sn snbr snbr snbr )
set na = ( $na o1m o1m o1m o1m o2m o2m o2m o2m )
set nb = ( $nb vneg vnh snr sn vneg vnh snbr snb )
set na = ( $na o1s o1s o1s o1s o2s o2s o2s o2s das das das dbs dbs dbs )
set nb = ( $nb vneg vnh sn o1m vneg vnh snb o2m gnd vdd pa gnd vdd pb )
set na = ( $na g1m g2m das dbs )
set nb = ( $nb vneg vneg cka ckb )
let smax = 0
let k = 1
while k le 66
  let x = vecmax(w*abs($na[$&k] - $nb[$&k]))
  if x gt smax
    let smax = x
    set worst = "$na[$&k]-$nb[$&k]"
  end
  let k = k + 1
end
echo "rail_stress_max_v = $&smax"
echo "worst pair $worst"
.endc
.end
