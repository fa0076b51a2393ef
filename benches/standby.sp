* guardoff standby: settled sleep against a footer with its gate at 0 V
* ------------------------------------------------------------------------------
* standby.sp                     standby current, overhead and reduction
* ------------------------------------------------------------------------------

.include cells/guardoff.spice
.include benches/domain.spice

* supplies: macro, its domain and the reference domain on separate sources
Vdd  vdd  0 {vdd}
Vdom vddd 0 {vdd}
Vref_dom vddr 0 {vdd}

* macro asleep with its domain on vvss
xdut vdd 0 vvss sleep clk_slow clk_test vref test_sel test_clear flag vneg vgate guardoff
xdom vddd 0 vvss dd dclk drst dq domain

* reference: the same footer and domain with the gate at 0 V
* The gate goes to VDD after the measurement, so that the domain's own leakage can be read with
* the footer on.
xfref vvssr gref 0 footer
xdref vddr 0 vvssr dd dclk drst dqr domain
Vgref gref_src 0 pwl(0 0 6m 0 6.001m {vdd})
Rgref gref_src gref 1k

* sleep held, test inputs low, tester clock idle
Vsleep sleep_src 0 {vdd}
Rsleep sleep_src sleep 1k
Vtsel tsel_src 0 0
Rtsel tsel_src test_sel 1k
Vtclr tclr_src 0 0
Rtclr tclr_src test_clear 1k
Vtclk tclk_src 0 0
Rtclk tclk_src clk_test 1k

* 1 kHz clock, high for the first half, rising edges on whole milliseconds
Vclk clk_src 0 pulse({vdd} 0 0.5m 10n 10n 0.5m 1m)
Rclk clk_src clk_slow 1k

* reference voltage through its source impedance
Vvref vref_src 0 0.35
Rvref vref_src vref 10k
Cvref vref 0 1p

* domains held: clock low, reset released, data low
Vdclk dclk_src 0 0
Rdclk dclk_src dclk 1k
Vdrst drst_src 0 {vdd}
Rdrst drst_src drst 1k
Vdd0  dd_src 0 0
Rdd0  dd_src dd 1k

* charge step into vneg after the last quiet period, to read the vneg capacitance
Iprobe 0 vneg pulse(0 -1u 6.05m 10n 10n 1u 1)

* settled sleep with vneg just above the trip point and the last decision a skip, so that the first
* strobe at 1 ms requests one pump cycle; the sleep-entry flops are in their second step
.ic v(vneg)=-0.33 v(vgate)=-0.33 v(vvss)={vdd-0.1} v(vvssr)=0.05 v(xdut.vnh)={vdd-0.33} v(flag)={vdd}
+ v(xdut.xdriver.p2)=0 v(xdut.xdriver.a)=-0.33 v(xdut.xdriver.b)=-0.33
+ v(xdut.xdriver.neg)={vdd-0.33} v(xdut.xdriver.lna)={vdd-0.33} v(xdut.xdriver.lnb)=-0.33
+ v(xdut.xdriver.gsw)=-0.33 v(xdut.xdriver.gswn)={vdd-0.33}
+ v(xdut.xclockgen.q1)={vdd} v(xdut.xclockgen.q2)={vdd}
+ v(xdut.xclockgen.xq1.a)={vdd} v(xdut.xclockgen.xq1.mb)=0 v(xdut.xclockgen.xq1.ma)={vdd} v(xdut.xclockgen.xq1.b)=0
+ v(xdut.xclockgen.xq2.a)={vdd} v(xdut.xclockgen.xq2.mb)=0 v(xdut.xclockgen.xq2.ma)={vdd} v(xdut.xclockgen.xq2.b)=0
+ v(xdut.gnd_en)=0 v(xdut.neg_en)={vdd}

.option gmin=1e-15
.save v(vdd) v(vneg) v(vvss) v(vvssr) v(xdut.phi2) i(Vdd) i(Vdom) i(Vref_dom)

.control
set num_threads=1
tran 1u 6.1m 0 50u

* pump cycles, at most one a period, found from the phase peak of each period; the first sets the
* charge and the step, and the longest run of pump-free periods after it is the quiet window
let n_per   = 6
let v_half  = vecmax(v(vdd))/2
let t_pump  = -1
let run     = 0
let best    = 0
let t_quiet = 0
let j = 1
while j < n_per
  let t_a = j*1e-3
  let t_b = (j + 1)*1e-3
  meas tran phi2_peak max v(xdut.phi2) from=$&t_a to=$&t_b
  if phi2_peak > v_half
    if t_pump < 0
      let t_pump = t_a
    end
    let run = 0
  else
    if t_pump >= 0
      let run = run + 1
      if run > best
        let best = run
        let t_quiet = t_b - run*1e-3
      end
    end
  end
  let j = j + 1
end
let t_end   = t_quiet + best*1e-3
let periods = best
echo "quiet_periods = $&periods"

* quiet period means and droop, sampled at the same phase of each period
meas tran q_quiet   integ i(Vdd)      from=$&t_quiet to=$&t_end
meas tran q_foot    integ i(Vdom)     from=$&t_quiet to=$&t_end
meas tran q_ref     integ i(Vref_dom) from=$&t_quiet to=$&t_end
meas tran vq_start  find v(vneg) at=$&t_quiet
meas tran vq_end    find v(vneg) at=$&t_end
let droop = (vq_end - vq_start)/(t_end - t_quiet)

* first pump period: its supply charge beyond a quiet period, and its step net of the droop
let t_pump_end = t_pump + 1e-3
meas tran q_pumpp   integ i(Vdd) from=$&t_pump to=$&t_pump_end
meas tran vp_start  find v(vneg) at=$&t_pump
meas tran vp_end    find v(vneg) at=$&t_pump_end
let q_period = q_quiet/periods
let q_pump   = -(q_pumpp - q_period)
let step     = (vp_start - vp_end) + droop*1e-3

* vneg capacitance from the 1 pC probe step
meas tran vc_start find v(vneg) at=6.04m
meas tran vc_end   find v(vneg) at=6.06m
let c_vneg = 1e-12/(vc_start - vc_end)

* domain leakage with the reference footer on
meas tran i_dom find i(Vref_dom) at=6.09m

* currents, positive out of the supplies
let i_quiet   = -q_quiet/(t_end - t_quiet)
let i_foot    = -q_foot/(t_end - t_quiet)
let i_ref     = -q_ref/(t_end - t_quiet)
let i_refresh = q_pump*droop/step
let i_core    = i_quiet + i_refresh
let i_standby = i_core + i_foot

let ratio           = i_standby/i_ref
let reduction       = i_ref/i_standby
let overhead_na     = i_core*1e9
let footer_leak_na  = i_ref*1e9
let footer_off_na   = i_foot*1e9
let domain_leak_na  = -i_dom*1e9
let vneg_leak_pa    = c_vneg*droop*1e12
let pump_charge_pc  = q_pump*1e12
let pump_step_mv    = step*1e3
let droop_mv_per_ms = droop
let quiet_na        = i_quiet*1e9
let refresh_na      = i_refresh*1e9
let vneg_pf         = c_vneg*1e12
echo "ratio = $&ratio"
echo "reduction = $&reduction"
echo "overhead_na = $&overhead_na"
echo "footer_leak_na = $&footer_leak_na"
echo "footer_off_na = $&footer_off_na"
echo "domain_leak_na = $&domain_leak_na"
echo "vneg_leak_pa = $&vneg_leak_pa"
echo "pump_charge_pc = $&pump_charge_pc"
echo "pump_step_mv = $&pump_step_mv"
echo "droop_mv_per_ms = $&droop_mv_per_ms"
echo "quiet_na = $&quiet_na"
echo "refresh_na = $&refresh_na"
echo "vneg_pf = $&vneg_pf"
.endc

.end
