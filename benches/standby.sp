* guardoff standby: settled sleep against a footer with its gate at 0 V
* ------------------------------------------------------------------------------
* standby.sp                     standby current, overhead and reduction
* ------------------------------------------------------------------------------

.include cells/wells.spice

* ------------------------------------------------------------------------------
* Macro blocks, one ammeter a block supply
* ------------------------------------------------------------------------------

* The blocks are wired here as in the macro top, so that each block's supply current is read
* from its own source.
Vdd           vdd 0              {vdd}
Vi_clockgen   vdd vdd_clockgen   0
Vi_pump       vdd vdd_pump       0
Vi_rail       vdd vdd_rail       0
Vi_comparator vdd vdd_comparator 0
Vi_driver     vdd vdd_driver     0

xclockgen   vdd_clockgen   0 clk_slow clk_test test_sel test_clear sleep flag phi1 phi2 cmp strobe gnd_en neg_en clockgen
xpump       vdd_pump       0 vneg vnh n1 n2 phi1 phi2 test_clear pump
xrail       vdd_rail       0 vneg vnh cmp sn snb rail
xcomparator vdd_comparator 0 vneg vnh vref sn snb strobe flag comparator
xdriver     vdd_driver     0 vneg vnh sleep gnd_en neg_en vgate driver

xpump_wells       0 vneg vnh pump_wells
xrail_wells       0 vneg vnh rail_wells
xcomparator_wells 0 vneg vnh comparator_wells
xdriver_wells     0 vneg vnh driver_wells
xnpn1 0 vneg n1 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn2 0 vneg n2 0 sky130_fd_pr__npn_05v5_W1p00L1p00

* ------------------------------------------------------------------------------
* Footers
* ------------------------------------------------------------------------------

* Each footer's drain current is read from a source between it and its virtual ground. A real
* always-off domain leaks far more than its footer, so a kit resistor from each virtual ground to
* VDD stands for it and holds the footer's drain within 20 mV of VDD. The bench domain of hd cells
* is left out here: in settled sleep it does no more than that, and with gmin at 1e-14 its floating
* nodes made the run about ten times slower.
Vtie vtie 0 {vdd}

* macro's footer, asleep
xfooter vvss_f vgate 0 footer
Vi_foot vvss vvss_f 0
xtie    vtie vvss 0 sky130_fd_pr__res_high_po w=0.35 l=90               $ about 100 k, 9 mV at 90 nA

* reference footer with its gate at 0 V
xfref   vvssr_f gref 0 footer
Vi_fref vvssr vvssr_f 0
xtier   vtie vvssr 0 sky130_fd_pr__res_high_po w=0.35 l=90
Vgref   gref_src 0 0
Rgref   gref_src gref 1k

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

* charge step into vneg after the last quiet period, to read the vneg capacitance
Iprobe 0 vneg pulse(0 -1u 6.05m 10n 10n 1u 1)

* settled sleep with vneg just above the trip point and the last decision a skip, so that the first
* strobe at 1 ms requests one pump cycle; the sleep-entry flops are in their second step
* The rail starts in its sample-half state, tb and pb high. Left to the operating point, its 8.6 pF
* flying capacitors traded about 10 pC with vneg over the first flips and swamped the pump step.
.ic v(vneg)=-0.345 v(vgate)=-0.345 v(vvss)={vdd} v(vvssr)={vdd} v(vnh)={vdd-0.345} v(flag)={vdd}
+ v(xrail.ta)=-0.345 v(xrail.tb)={vdd-0.345} v(xrail.pa)=0 v(xrail.pb)={vdd}
+ v(xdriver.p2)=0 v(xdriver.a)=-0.345 v(xdriver.b)=-0.345
+ v(xdriver.neg)={vdd-0.345} v(xdriver.lna)={vdd-0.345} v(xdriver.lnb)=-0.345
+ v(xdriver.gsw)=-0.345 v(xdriver.gswn)={vdd-0.345}
+ v(xclockgen.q1)={vdd} v(xclockgen.q2)={vdd}
+ v(xclockgen.xq1.a)={vdd} v(xclockgen.xq1.mb)=0 v(xclockgen.xq1.ma)={vdd} v(xclockgen.xq1.b)=0
+ v(xclockgen.xq2.a)={vdd} v(xclockgen.xq2.mb)=0 v(xclockgen.xq2.ma)={vdd} v(xclockgen.xq2.b)=0
+ v(gnd_en)=0 v(neg_en)={vdd}

* The default gmin adds about 1 pA a junction, which would swamp the leakage read here. At 1e-15
* the operating point fails at tt, 27 C.
.option gmin=1e-14
.save v(vdd) v(vneg) v(vgate) v(vvss) v(vvssr) v(phi2) v(gnd_en) v(neg_en)
+ i(Vdd) i(Vi_clockgen) i(Vi_pump) i(Vi_rail) i(Vi_comparator) i(Vi_driver) i(Vi_foot) i(Vi_fref)

.control
set num_threads=1
tran 1u 6.1m 0 50u

* ------------------------------------------------------------------------------
* Quiet window
* ------------------------------------------------------------------------------

* pump cycles, at most one a period, found from the phase peak of each period; the first sets the
* charge and the step, and the longest run of pump-free periods after it is the quiet window
let n_per   = 6
let v_dd    = vecmax(v(vdd))
let v_half  = v_dd/2
let t_pump  = -1
let run     = 0
let best    = 0
let t_quiet = 0
let j = 1
while j < n_per
  let t_a = j*1e-3
  let t_b = (j + 1)*1e-3
  meas tran phi2_peak max v(phi2) from=$&t_a to=$&t_b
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
let window  = t_end - t_quiet
echo "quiet_periods = $&periods"

* No quiet period after a pump cycle leaves nothing to measure, and no figure is printed.
if periods lt 1
  echo "no quiet period after a pump cycle"
else
* ------------------------------------------------------------------------------
* State at the start of the window
* ------------------------------------------------------------------------------

* No figure is printed unless the macro is in settled sleep: vneg in its window, the footer gate
* on vneg, both sleep-entry steps done, both footer drains within 20 mV of VDD and vneg drooping.
* The refresh below also needs the first pump cycle to have moved vneg down.
  meas tran vq_start  find v(vneg)   at=$&t_quiet
  meas tran vq_end    find v(vneg)   at=$&t_end
  meas tran vg_start  find v(vgate)  at=$&t_quiet
  meas tran gnd_start find v(gnd_en) at=$&t_quiet
  meas tran neg_start find v(neg_en) at=$&t_quiet
  meas tran vvss_low  min  v(vvss)   from=$&t_quiet to=$&t_end
  meas tran vvssr_low min  v(vvssr)  from=$&t_quiet to=$&t_end
  let droop         = (vq_end - vq_start)/window
  let vvss_drop_mv  = (v_dd - vvss_low)*1e3
  let vvssr_drop_mv = (v_dd - vvssr_low)*1e3
  let vneg_start_mv = vq_start*1e3
  let gate_off_mv   = (vg_start - vq_start)*1e3
  echo "vneg_start_mv = $&vneg_start_mv"
  echo "gate_off_vneg_mv = $&gate_off_mv"
  echo "footer_drain_drop_mv = $&vvss_drop_mv"
  echo "reference_drain_drop_mv = $&vvssr_drop_mv"
  let regulated = (vq_start ge -0.45) & (vq_start le -0.25)
  let on_vneg   = abs(gate_off_mv) le 5
  let entered   = (gnd_start lt 0.1) & (neg_start gt v_dd - 0.1)
  let drains    = (vvss_drop_mv le 20) & (vvssr_drop_mv le 20)
  let drooping  = droop gt 0
  let settled   = regulated & on_vneg & entered & drains & drooping
  echo "settled_state = $&settled"

* ------------------------------------------------------------------------------
* Supply charge and static current of each block
* ------------------------------------------------------------------------------

* The static current is the mean over a stretch of the clock's low half in which nothing switches;
* the charge a period is what the block spends beyond it over whole quiet periods. Each block's
* source carries its supply current into the block, so its integral is positive.
  let t_sa = t_quiet + 0.6e-3
  let t_sb = t_quiet + 0.95e-3
  let q_fc = vector(5)
  let i_pa = vector(5)
  let k = 0
  foreach block clockgen pump rail comparator driver
    meas tran q_all integ i(Vi_$block) from=$&t_quiet to=$&t_end
    meas tran q_static integ i(Vi_$block) from=$&t_sa to=$&t_sb
    let i_static = q_static/(t_sb - t_sa)
    let i_pa[k] = i_static*1e12
    let q_fc[k] = (q_all/periods - i_static*1e-3)*1e15
    let k = k + 1
  end

* ------------------------------------------------------------------------------
* Pump refresh
* ------------------------------------------------------------------------------

* first pump period: its supply charge beyond a quiet period, and its step net of the droop
  meas tran q_quiet integ i(Vdd) from=$&t_quiet to=$&t_end
  let t_pump_end = t_pump + 1e-3
  meas tran q_pumpp   integ i(Vdd) from=$&t_pump to=$&t_pump_end
  meas tran vp_start  find v(vneg) at=$&t_pump
  meas tran vp_end    find v(vneg) at=$&t_pump_end
  let q_period = q_quiet/periods
  let q_pump   = -(q_pumpp - q_period)
  let step     = (vp_start - vp_end) + droop*1e-3
  let i_refresh = q_pump*droop/step
  let stepped  = step gt 0
  let settled  = settled & stepped
  echo "pump_stepped = $&stepped"

* vneg capacitance from the 1 pC probe step
  meas tran vc_start find v(vneg) at=6.04m
  meas tran vc_end   find v(vneg) at=6.06m
  let c_vneg = 1e-12/(vc_start - vc_end)

* ------------------------------------------------------------------------------
* Footers
* ------------------------------------------------------------------------------

  meas tran q_foot integ i(Vi_foot) from=$&t_quiet to=$&t_end
  meas tran q_fref integ i(Vi_fref) from=$&t_quiet to=$&t_end
  let i_foot = q_foot/window
  let i_ref  = q_fref/window

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

  let i_quiet   = -q_quiet/window
  let i_core    = i_quiet + i_refresh
  let i_standby = i_core + i_foot

  let i_refresh_pa    = i_refresh*1e12
  let q_refresh_fc    = i_refresh*1e-3*1e15
  let i_footer_pa     = i_foot*1e12
  let overhead_na     = i_core*1e9
  let footer_leak_na  = i_ref*1e9
  let vneg_leak_pa    = c_vneg*droop*1e12
  let pump_charge_pc  = q_pump*1e12
  let pump_step_mv    = step*1e3
  let droop_mv_per_ms = droop
  let quiet_na        = i_quiet*1e9
  let vneg_pf         = c_vneg*1e12
  echo "pump_charge_pc = $&pump_charge_pc"
  echo "pump_step_mv = $&pump_step_mv"
  echo "droop_mv_per_ms = $&droop_mv_per_ms"
  echo "vneg_pf = $&vneg_pf"
  echo "vneg_leak_pa = $&vneg_leak_pa"
  echo "footer_leak_na = $&footer_leak_na"
  echo "quiet_na = $&quiet_na"
  let q_clockgen_fc = q_fc[0]
  echo "q_clockgen_fc = $&q_clockgen_fc"
  let i_clockgen_pa = i_pa[0]
  echo "i_clockgen_pa = $&i_clockgen_pa"
  let q_pump_fc = q_fc[1]
  echo "q_pump_fc = $&q_pump_fc"
  let i_pump_pa = i_pa[1]
  echo "i_pump_pa = $&i_pump_pa"
  let q_rail_fc = q_fc[2]
  echo "q_rail_fc = $&q_rail_fc"
  let i_rail_pa = i_pa[2]
  echo "i_rail_pa = $&i_rail_pa"
  let q_comparator_fc = q_fc[3]
  echo "q_comparator_fc = $&q_comparator_fc"
  let i_comparator_pa = i_pa[3]
  echo "i_comparator_pa = $&i_comparator_pa"
  let q_driver_fc = q_fc[4]
  echo "q_driver_fc = $&q_driver_fc"
  let i_driver_pa = i_pa[4]
  echo "i_driver_pa = $&i_driver_pa"
  echo "q_refresh_fc = $&q_refresh_fc"
  echo "i_refresh_pa = $&i_refresh_pa"
  echo "i_footer_pa = $&i_footer_pa"
  if settled
    let ratio     = i_standby/i_ref
    let reduction = i_ref/i_standby
    echo "ratio = $&ratio"
    echo "reduction = $&reduction"
    echo "overhead_na = $&overhead_na"
  end
end
.endc

.end
