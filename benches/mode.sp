* guardoff mode changes: entry from awake, short and long wakes, supply steps in sleep
* ------------------------------------------------------------------------------
* mode.sp                        sleep entry, wake lengths and supply steps
* ------------------------------------------------------------------------------

.include cells/guardoff.spice

* ------------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------------

* nominal, then down to 1.62 V and up to 1.98 V in sleep
vdd vdd 0 pwl(0 {vdd} 12.3m {vdd} 13.3m 1.62 15.3m 1.62 16.3m 1.98 18.3m 1.98)

* The always-on clock comes through two inverters on the macro's own supply, so its swing
* follows the supply steps.
.subckt md_inv vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends md_inv
vclk clk_src 0 pulse(0 {vdd} 0.5m 10n 10n {0.5m-10n} 1m)
rclk clk_src clk_a 1k
xck1 vdd 0 clk_a clk_b    md_inv
xck2 vdd 0 clk_b clk_slow md_inv

vref vref_src 0 0.35
rref vref_src vref 10k
cref vref 0 1p

vtck tck_src 0 0
rtck tck_src clk_test 1k
vtsl tsl_src 0 0
rtsl tsl_src test_sel 1k
vtcl tcl_src 0 0
rtcl tcl_src test_clear 1k

* awake, asleep at 0.3 ms; a 30 ns wake at 4.3 ms; a 0.35 ms wake at 8.3 ms
vsleep sleep_src 0 pwl(0 0 0.3m 0 {0.3m+1n} {vdd} 4.3m {vdd} {4.3m+1n} 0 {4.3m+31n} 0
+ {4.3m+32n} {vdd} 8.3m {vdd} {8.3m+1n} 0 8.65m 0 {8.65m+1n} {vdd})
rsleep sleep_src sleep 1k

* footer drain held near VDD, as under a real always-off domain
xtie vdd vvss 0 sky130_fd_pr__res_high_po w=0.35 l=90            $ about 100 k

xdut vdd 0 vvss sleep clk_slow clk_test vref test_sel test_clear flag vneg vgate guardoff

* awake with vneg regulated
.ic v(vneg)=-0.37 v(xdut.vnh)={vdd-0.37} v(vgate)={vdd}

.control
set num_threads=1
save v(vdd) v(vneg) v(vgate) v(sleep)
tran 1u 18.3m 0 5u

* ------------------------------------------------------------------------------
* Sleep entries
* ------------------------------------------------------------------------------

* Each entry counts clock periods from the sleep edge until the gate is within 20 mV of vneg.
let entry_periods = 0
foreach edge 0.3m 4.30003m 8.65m
  let t_edge = $edge
  let t_stop = t_edge + 3.9e-3
  let gap = v(vgate) - v(vneg)
  let reached = t_stop
  let k = 0
  while k lt length(time)
    if (time[k] ge t_edge) & (time[k] le t_stop) & (gap[k] le 0.02)
      let reached = time[k]
      break
    end
    let k = k + 1
  end
  let periods = (reached - t_edge)/1e-3
  if periods gt entry_periods
    let entry_periods = periods
  end
  echo "entry at $edge s: $&periods periods"
end

* ------------------------------------------------------------------------------
* Supply steps in sleep
* ------------------------------------------------------------------------------

meas tran gate_low  min v(vgate) from=12.3m to=18.3m
meas tran gate_high max v(vgate) from=12.3m to=18.3m
let gate_low_mv  = gate_low*1e3
let gate_high_mv = gate_high*1e3

echo "entry_periods = $&entry_periods"
echo "supply_gate_low_mv = $&gate_low_mv"
echo "supply_gate_high_mv = $&gate_high_mv"
.endc
.end
