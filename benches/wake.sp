* guardoff wake: footer gate from vneg to VDD after sleep falls
* ------------------------------------------------------------------------------
* wake.sp                        wake time from settled sleep
* ------------------------------------------------------------------------------

.include cells/guardoff.spice
.include benches/domain.spice

* supplies
Vdd vdd 0 {vdd}

* macro and gated domain
xdut vdd 0 vvss sleep clk_slow clk_test vref test_sel test_clear flag vneg vgate guardoff
xdom vdd 0 vvss dd dclk drst q domain

* sleep falls at 20 ns with a 1 ns edge
Vsleep sleep_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
Rsleep sleep_src sleep 1k

* clocks at rest for the whole window, through source impedances
Vclk  clk_src  0 pulse(0 {vdd} 0.5m 10n 10n 0.5m 1m)
Rclk  clk_src  clk_slow 1k
Vtclk tclk_src 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
Rtclk tclk_src clk_test 1k

* test controls low, reference at 350 mV
Vtsel tsel_src 0 0
Rtsel tsel_src test_sel 1k
Vtclr tclr_src 0 0
Rtclr tclr_src test_clear 1k
Vref  vref_src 0 0.35
Rref  vref_src vref 10k

* domain held: clock low, reset released, data low
Vdclk dclk_src 0 0
Rdclk dclk_src dclk 1k
Vdrst drst_src 0 {vdd}
Rdrst drst_src drst 1k
Vdd0  dd_src 0 0
Rdd0  dd_src dd 1k

* settled sleep: vgate on vneg, the domain floated up, driver and sleep-entry flops in the second step
.ic v(vneg)=-0.37 v(vgate)=-0.37 v(vvss)={vdd-0.2} v(xdut.vnh)={vdd-0.37}
+ v(xdut.xdriver.p2)=0 v(xdut.xdriver.a)=-0.37 v(xdut.xdriver.b)=-0.37
+ v(xdut.xdriver.neg)={vdd-0.37} v(xdut.xdriver.lna)={vdd-0.37} v(xdut.xdriver.lnb)=-0.37
+ v(xdut.xdriver.gsw)=-0.37 v(xdut.xdriver.gswn)={vdd-0.37}
+ v(xdut.xclockgen.q1)={vdd} v(xdut.xclockgen.q2)={vdd}
+ v(xdut.xclockgen.xq1_a)={vdd} v(xdut.xclockgen.xq1_mb)=0 v(xdut.xclockgen.xq1_ma)={vdd} v(xdut.xclockgen.xq1_b)=0
+ v(xdut.xclockgen.xq2_a)={vdd} v(xdut.xclockgen.xq2_mb)=0 v(xdut.xclockgen.xq2_ma)={vdd} v(xdut.xclockgen.xq2_b)=0
+ v(xdut.gnd_en)=0 v(xdut.neg_en)={vdd}


.save v(vdd) v(sleep) v(vgate) v(vneg) v(vvss)

.control
set num_threads=1
tran 0.1n 200n 0 2n
meas tran t_sleep when v(sleep)='vdd/2' fall=1
meas tran t_high when v(vgate)='vdd-0.05' rise=1
meas tran vneg_before find v(vneg) at=19n
meas tran vneg_peak max v(vneg) from=20n to=200n
let t_wake = (t_high - t_sleep)*1e9
let vneg_drop = (vneg_peak - vneg_before)*1e3
echo "t_wake_ns = $&t_wake"
echo "wake_vneg_drop_mv = $&vneg_drop"
.endc

.end
