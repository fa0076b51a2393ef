* guardoff cycle: power-up, start-up, sleep, wake with the domain, sleep again

* ------------------------------------------------------------------------------
* Macro and gated domain
* ------------------------------------------------------------------------------

.include cells/guardoff.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/domain.spice

xdut vdd 0 vvss sleep clk_slow clk_test vref test_sel test_clear flag vneg vgate guardoff
xdom vdd 0 vvss dom_d dom_clk dom_rst_b dom_q domain

* At the default chgtol (10 fC) a resolved latch was tipped by the strobe's fall in the second
* period at tt_1v80_27c and gave a false first flag with vneg at -10 mV. 1 fC holds the decisions
* here, at about 34 minutes a corner against 20. The 0.1 fC of the trip and self-test benches,
* which judge the trip point to a mV, kept this run from finishing in 40 minutes.
.options chgtol=1e-15

* ------------------------------------------------------------------------------
* Supply, clocks, reference and controls
* ------------------------------------------------------------------------------

.param twake = 60.25m
.param tback = {twake + 2.2u}
.param tdom  = {twake + 200n}

vdd vdd 0 pwl(0 0 10u {vdd})

* 1 kHz pump clock, 10 ns edges through the oscillator's output resistance
vclk clk_src 0 pulse(0 {vdd} 0.5m 10n 10n {0.5m-10n} 1m)
rclk clk_src clk_slow 1k

vref vref_src 0 0.35
rref vref_src vref 10k
cref vref 0 1p

vtck tck_src 0 0
rtck tck_src clk_test 1k
vtsl tsl_src 0 0
rtsl tsl_src test_sel 1k
vtcl tcl_src 0 0
rtcl tcl_src test_clear 1k

* asleep from power-up, awake for 2.2 us, then asleep again
vsleep sleep_src 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0 {tback} 0 {tback+1n} {vdd})
rsleep sleep_src sleep 1k

* domain shift register: eight bits in, eight bits out, 100 ns clock
vdclk dclk_src 0 pulse(0 {vdd} {tdom} 1n 1n 49n 100n 16)
rdclk dclk_src dom_clk 1k
vdrst drst_src 0 {vdd}
rdrst drst_src dom_rst_b 1k
vdd_d dd_src 0 pwl(0 0 {tdom-50n} 0 {tdom-49n} {vdd} {tdom+50n} {vdd} {tdom+51n} 0
+ {tdom+150n} 0 {tdom+151n} {vdd} {tdom+350n} {vdd} {tdom+351n} 0 {tdom+550n} 0 {tdom+551n} {vdd}
+ {tdom+650n} {vdd} {tdom+651n} 0)
rdd dd_src dom_d 1k

* Breakpoints every 2.5 ns while the domain runs: with the 20 us maximum step the shift
* register's flip-flops lost bits.
vtick tick 0 pulse(0 1 {tdom-100n} 0.5n 0.5n 1n 2.5n 720)
rtick tick 0 1meg

.control
set num_threads=1
save v(vvss) v(dom_q) v(dom_clk) v(dom_d)
.include build/stress_save.inc
tran 1u 87m 0 20u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The comparator latch powers up at random, so start-up runs to the first flag after the
* first pump cycle.
meas tran t_pump when v(xdut.phi2)=0.9 rise=1
meas tran t_flag when v(flag)=0.9 rise=1 from=$&t_pump
let startup_cycles = floor(t_flag / 1m)
meas tran vneg_at_flag find v(vneg) at=$&t_flag
let vneg_flag_mv = 1000 * vneg_at_flag
let phase_startup = startup_cycles le 256

* ------------------------------------------------------------------------------
* Settled sleep, before and after wake
* ------------------------------------------------------------------------------

meas tran vg1_min min v(vgate) from=45m to=60m
meas tran vg1_max max v(vgate) from=45m to=60m
meas tran vg2_min min v(vgate) from=72m to=87m
meas tran vg2_max max v(vgate) from=72m to=87m
let phase_sleep1 = (vg1_min ge -0.45) & (vg1_max le -0.25)
let phase_sleep2 = (vg2_min ge -0.45) & (vg2_max le -0.25)
let vgate_min_mv = 1000 * min(vg1_min, vg2_min)
let vgate_max_mv = 1000 * max(vg1_max, vg2_max)

* ------------------------------------------------------------------------------
* Wake: footer gate up, then the domain shifts its pattern
* ------------------------------------------------------------------------------

let vtop = vecmax(v(vdd)) - 0.05
meas tran t_up when v(vgate)=$&vtop rise=1 from=60.25m
let t_wake_cycle_ns = 1e9 * (t_up - 60.25m)
* q after clocks 8 to 15 carries the bits 1 0 1 1 0 0 1 0
meas tran q9  find v(dom_q) at=60.25092m
meas tran q10 find v(dom_q) at=60.25102m
meas tran q11 find v(dom_q) at=60.25112m
meas tran q12 find v(dom_q) at=60.25122m
meas tran q13 find v(dom_q) at=60.25132m
meas tran q14 find v(dom_q) at=60.25142m
meas tran q15 find v(dom_q) at=60.25153m
meas tran q16 find v(dom_q) at=60.25162m
let half = vecmax(v(vdd)) / 2
let pattern_ok = (q9 gt half) & (q10 lt half) & (q11 gt half) & (q12 gt half) & (q13 lt half) & (q14 lt half) & (q15 gt half) & (q16 lt half)
let phase_wake = pattern_ok & (t_wake_cycle_ns lt 1000)

* ------------------------------------------------------------------------------
* Sleep entry after wake: the jump of vneg when the gate joins it
* ------------------------------------------------------------------------------

meas tran vneg_before find v(vneg) at=61.99m
meas tran vneg_after max v(vneg) from=61.99m to=62.05m
let vneg_jump_mv = 1000 * (vneg_after - vneg_before)

* ------------------------------------------------------------------------------
* Stress and stage nodes
* ------------------------------------------------------------------------------

let footer_vgd_max = vecmax(abs(v(vgate) - v(vvss)))
.include build/stress_driver.inc
.include build/stress_core.inc
let settled = ((time ge 45m) & (time le 60m)) | ((time ge 72m) & (time le 87m))
let starting = time lt 45m
let drop1 = v(vneg) - v(xdut.n1)
let drop2 = v(vneg) - v(xdut.n2)
let pump_forward_mv = 1000 * max(vecmax(drop1 * settled), vecmax(drop2 * settled))
let headroom = (v(xdut.vnh) - v(vneg) - v(vdd)) * settled + 10 * (1 - settled)
let rail_headroom_mv = 1000 * vecmin(headroom)
let startup_forward_mv = 1000 * max(vecmax(drop1 * starting), vecmax(drop2 * starting))

let phases_met = phase_startup + phase_sleep1 + phase_wake + phase_sleep2

echo "phases_met = $&phases_met"
echo "startup_cycles = $&startup_cycles"
echo "vneg_flag_mv = $&vneg_flag_mv"
echo "vgate_min_mv = $&vgate_min_mv"
echo "vgate_max_mv = $&vgate_max_mv"
echo "driver_vmax = $&driver_vmax"
echo "core_vmax = $&core_vmax"
echo "footer_vgd_max = $&footer_vgd_max"
echo "vneg_jump_mv = $&vneg_jump_mv"
echo "pump_forward_mv = $&pump_forward_mv"
echo "startup_forward_mv = $&startup_forward_mv"
echo "rail_headroom_mv = $&rail_headroom_mv"
echo "wake_cycle_ns = $&t_wake_cycle_ns"
echo "pattern_ok = $&pattern_ok"
wrdata cycle_wake.txt v(vgate) v(vvss) v(dom_q) v(dom_clk) v(dom_d)
rusage time
.endc
.end
