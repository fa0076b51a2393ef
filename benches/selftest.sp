guardoff self-test and retest on the 1 MHz test clock
* ------------------------------------------------------------------------------
* selftest.sp                    macro self-test and retest with the sequencer
* ------------------------------------------------------------------------------

.include cells/guardoff.spice

.param tclk  = 1u
.param tslow = 1m
.param tedge = 5n

* ------------------------------------------------------------------------------
* Supply, inputs and the macro
* ------------------------------------------------------------------------------

* supply ramp, vneg starts at 0 V
vdd vdd 0 pwl(0 0 5u {vdd})

* test clock after power-up, 1 kHz clock running throughout
vclk  clk_src  0 pulse(0 {vdd} 6.5u {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk  clk_src  clk_test 1k
vslow slow_src 0 pulse(0 {vdd} 2u {tedge} {tedge} {tslow/2-tedge} {tslow})
rslow slow_src clk_slow 1k

* reference and sleep, asleep from power-up so the footer gate loads vneg
vref  ref_src   0 0.35
rref  ref_src   vref 1k
vslp  sleep_src 0 pwl(0 0 5u {vdd})
rslp  sleep_src sleep 1k

* footer drain held near vdd
xtie vdd vvss 0 sky130_fd_pr__res_high_po w=0.35 l=10            $ about 11 k, carries only footer leakage

xdut vdd 0 vvss sleep clk_slow clk_test vref test_sel test_clear flag vneg vgate guardoff

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

* kit inverter, the size of an hd inv_1
.subckt st_inv vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends st_inv

* input buffers on the tester clock and on flag
xci1 vdd 0 clk_test clk_b   st_inv
xci2 vdd 0 clk_b    clk_in  st_inv
xfi1 vdd 0 flag     flag_b  st_inv
xfi2 vdd 0 flag_b   flag_in st_inv

* The bridges stand for the sequencer's own flops, so each drives or reads a kit inverter.
* Their thresholds are equal because an unknown level in between would make a second clock edge.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model sequencer  d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest_cosim.vvp"] delay=0.3n

ain  [clk_in flag_in] [dclk dflag] to_digital
aseq [dclk dflag]
+    [den dsel dclr ddone dfin dfp drp
+     dfc8 dfc7 dfc6 dfc5 dfc4 dfc3 dfc2 dfc1 dfc0
+     drc8 drc7 drc6 drc5 drc4 drc3 drc2 drc1 drc0] sequencer
aout [den dsel dclr ddone dfin dfp drp
+     dfc8 dfc7 dfc6 dfc5 dfc4 dfc3 dfc2 dfc1 dfc0
+     drc8 drc7 drc6 drc5 drc4 drc3 drc2 drc1 drc0]
+    [test_en sel_q clear_q done fin fp rp
+     fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0
+     rc8 rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0] to_analog

* output buffers into the macro
xso1 vdd 0 sel_q   sel_b      st_inv
xso2 vdd 0 sel_b   test_sel   st_inv
xco1 vdd 0 clear_q clear_b    st_inv
xco2 vdd 0 clear_b test_clear st_inv

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The decision rests on a few mV of the 1 pF top plate. At the default chgtol (10 fC) the step
* control never looked at the latch nodes, and a latch fully resolved within a strobe flipped to
* the other state with no input to flip it (at counts 3 to 7 from a cleared vneg at tt_1v80_27c,
* and at 14 at ss_1v62_m40c); reltol=1e-4 did not stop it, itl4=100 neither. At trtol 7 the same
* flip came back at 0.1 fC (a retest flagged with vneg at -179 mV at ss_1v62_m40c). The run keeps
* the trtol of 1 that its XSPICE devices set, at a chgtol of 1 fC, as in the trip bench.
.options chgtol=1e-15

.control
set num_threads=1

save v(test_clear) v(vdd) v(vneg) v(xdut.n1) v(xdut.n2) v(test_en) v(done) v(fin) v(fp) v(rp)
+ v(fc8) v(fc7) v(fc6) v(fc5) v(fc4) v(fc3) v(fc2) v(fc1) v(fc0)
+ v(rc8) v(rc7) v(rc6) v(rc5) v(rc4) v(rc3) v(rc2) v(rc1) v(rc0)

* The tester program ends the run once the retest is done, or once the first test fails.
stop when v(fin) > 0.9
tran 5n 720u 0 20n

* results from the bridged outputs
* The run stops as fin passes 0.9 V, when the outputs that rose on the same edge are still on
* their 100 ps ramps, so each output is read against half of that level. Against VDD/2 the
* pass bits read 0 at ff_1v98_85c.
let last = length(time) - 1
let half = 0.45
let cycles_first = 0
let cycles_retest = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let cycles_first = cycles_first + weight * (v(fc$bit)[last] gt half)
  let cycles_retest = cycles_retest + weight * (v(rc$bit)[last] gt half)
  let weight = weight * 2
end
let pass_first = (v(fp)[last] gt half) * (v(fin)[last] gt half)
let pass_retest = (v(rp)[last] gt half) * (v(fin)[last] gt half)
let pass = pass_first * pass_retest

* A test that latched no count had no flag within 256 cycles (or a stuck flag), so it
* is taken as 257 here rather than 0, which would meet the cycle limit.
let counted_first = cycles_first + 257 * (cycles_first eq 0)
let counted_retest = cycles_retest + 257 * (cycles_retest eq 0)
let cycles = max(counted_first, counted_retest)

* A flag is only a real result if vneg is in its regulation window when the sequencer latches it,
* and the retest must start from a regulated vneg. vneg above -250 mV at any of these three points
* (a false comparator flag, or a clamp that did not let go) fails the run.
if pass_first
  meas tran t_first_done when v(done)=0.9 rise=1
  meas tran t_retest when v(test_en)=0.9 rise=2
  meas tran vneg_first find v(vneg) at=t_first_done
  meas tran vneg_retest find v(vneg) at=t_retest
  let vneg_first_mv = vneg_first * 1000
  let vneg_retest_mv = vneg_retest * 1000
  let regulated = (vneg_first lt -0.25) * (vneg_retest lt -0.25)

  * worst stage-node drop below vneg in regulation on the test clock, first result to retest
  let window = (time ge t_first_done) * (time le t_retest)
  let drop1 = (v(vneg) - v(xdut.n1)) * window - (1 - window)
  let drop2 = (v(vneg) - v(xdut.n2)) * window - (1 - window)
  let pump_forward_mv = max(vecmax(drop1), vecmax(drop2)) * 1000
end
if pass
  meas tran t_retest_done when v(done)=0.9 rise=2
  meas tran vneg_end find v(vneg) at=t_retest_done
  let vneg_end_mv = vneg_end * 1000
  let pass = pass * regulated * (vneg_end lt -0.25)
end

* vneg as each clear phase ends; the clamp must have brought it to 0 V
meas tran t_clear1 when v(test_clear)=0.9 fall=1
meas tran vneg_clear1 find v(vneg) at=t_clear1
let vneg_clear_first_mv = vneg_clear1 * 1000
echo "vneg_clear_first_mv = $&vneg_clear_first_mv"
if pass_first
  meas tran t_clear2 when v(test_clear)=0.9 fall=2
  meas tran vneg_clear2 find v(vneg) at=t_clear2
  let vneg_clear_retest_mv = vneg_clear2 * 1000
  echo "vneg_clear_retest_mv = $&vneg_clear_retest_mv"
end

echo "pass = $&pass"
echo "cycles = $&cycles"
echo "pass_first = $&pass_first"
echo "pass_retest = $&pass_retest"
echo "cycles_first = $&cycles_first"
echo "cycles_retest = $&cycles_retest"
if pass_first
  echo "vneg_first_mv = $&vneg_first_mv"
  echo "vneg_retest_mv = $&vneg_retest_mv"
  echo "pump_forward_mv = $&pump_forward_mv"
end
if pass_retest
  echo "vneg_end_mv = $&vneg_end_mv"
end
.endc

.end
