* clockgen block: strobe, compare half and supply charge at 1 kHz
* ------------------------------------------------------------------------------
* clockgen_block.sp              clockgen timing and charge a period
* ------------------------------------------------------------------------------

* supply through its own source
Vdd vdd 0 {vdd}

* 1 kHz clock, rising edges on whole milliseconds, 10 ns edges through 1 kOhm
Vclk clk_src 0 pulse({vdd} 0 0.5m 10n 10n 0.5m 1m)
Rclk clk_src clk_slow 1k

* asleep, test inputs low; flag high for three periods (skips), then low (a pump cycle)
* Sleep rises after the flops have been reset, so both entry steps are taken at the edges of 1 ms
* and 2 ms, before the skipped period that is measured. Held high from t = 0, it left their state
* to the operating point.
Vslp sleep_src 0 pwl(0 0 0.1m 0 0.101m {vdd})
Rslp sleep_src sleep 1k
Vtsl tsl_src 0 0
Rtsl tsl_src test_sel 1k
Vtck tck_src 0 0
Rtck tck_src clk_test 1k
Vflg flag_src 0 pwl(0 {vdd} 3.9m {vdd} 3.901m 0)
Rflg flag_src flag 10k

xclockgen vdd 0 clk_slow clk_test test_sel 0 sleep flag phi1 phi2 cmp strobe gnd_en neg_en clockgen

* loads: pump stages, rail input, comparator strobe inverter, driver requests
Cphi1   phi1   0 1p
Cphi2   phi2   0 1p
Ccmp    cmp    0 5f
Cstrobe strobe 0 5f
Cgnd    gnd_en 0 10f
Cneg    neg_en 0 10f

.control
set num_threads=1
save v(clk_slow) v(strobe) v(cmp) v(phi1) v(phi2) i(Vdd)
tran 1u 5m 0 2u

* timing at the rising edge of 3 ms
* Intervals are measured as such: a time near 3 ms keeps only seven digits, which is 1 ns.
let half = vecmax(v(clk_slow))/2
meas tran d_strobe trig v(clk_slow) val=half rise=3 targ v(strobe) val=half rise=3
meas tran d_cmp    trig v(clk_slow) val=half rise=3 targ v(cmp)    val=half fall=3
meas tran w_strobe trig v(strobe)   val=half rise=3 targ v(strobe) val=half fall=3
meas tran w_hold   trig v(strobe)   val=half fall=3 targ v(cmp)    val=half fall=3
let strobe_ns       = w_strobe*1e9
let strobe_delay_ns = d_strobe*1e9
let cmp_delay_ns    = d_cmp*1e9
let cmp_after_strobe_ns = w_hold*1e9

* supply charge of a skipped period and of a pump period
meas tran q_skip integ i(Vdd) from=2.5m to=3.5m
meas tran q_pump integ i(Vdd) from=4m to=5m
let q_period_fc = -q_skip*1e15
let q_decision_fc = -(q_pump - q_skip)*1e15
echo "strobe_ns = $&strobe_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_after_strobe_ns = $&cmp_after_strobe_ns"
echo "q_period_fc = $&q_period_fc"
echo "q_pumpcycle_fc = $&q_decision_fc"
.endc
.end
