* comparator trip point by successive approximation on vneg

* ------------------------------------------------------------------------------
* trip.sp                        comparator trip point, 1 kHz search
* ------------------------------------------------------------------------------

.include cells/guardoff.spice

* The decision rests on about a mV of the 1 pF top plate. At the default trtol of 7 the solver
* took 4 ns steps through the strobe in which a decided latch flipped to the other side, at a
* chgtol of 0.1 fC as well, and the searches of one mismatch sample at ss_1v62_m40c with and
* without bypass ended 24 mV apart. trtol=1 with a chgtol of 1 fC holds every decision at the CPU
* time of the earlier 0.1 fC.
.options chgtol=1e-15 trtol=1

* supply ramp, as at power-up
Vvdd    vdd      0        PWL(0 0 10u {vdd})

* Bench clock, 1 kHz with 5 ns edges through 1 kOhm, a rising edge at every ms from 1 to 18 ms.
* Every edge is a PWL corner because ngspice lost the end of a PULSE edge in some periods (10 ms
* at ss_1v62_m40c), stepped over the strobe in 30 ns, and the decision came out of the solver.
Vclk    clk_src  0        PWL(0 0
+         1m 0 1.000005m {vdd} 1.5m {vdd} 1.500005m 0
+         2m 0 2.000005m {vdd} 2.5m {vdd} 2.500005m 0
+         3m 0 3.000005m {vdd} 3.5m {vdd} 3.500005m 0
+         4m 0 4.000005m {vdd} 4.5m {vdd} 4.500005m 0
+         5m 0 5.000005m {vdd} 5.5m {vdd} 5.500005m 0
+         6m 0 6.000005m {vdd} 6.5m {vdd} 6.500005m 0
+         7m 0 7.000005m {vdd} 7.5m {vdd} 7.500005m 0
+         8m 0 8.000005m {vdd} 8.5m {vdd} 8.500005m 0
+         9m 0 9.000005m {vdd} 9.5m {vdd} 9.500005m 0
+         10m 0 10.000005m {vdd} 10.5m {vdd} 10.500005m 0
+         11m 0 11.000005m {vdd} 11.5m {vdd} 11.500005m 0
+         12m 0 12.000005m {vdd} 12.5m {vdd} 12.500005m 0
+         13m 0 13.000005m {vdd} 13.5m {vdd} 13.500005m 0
+         14m 0 14.000005m {vdd} 14.5m {vdd} 14.500005m 0
+         15m 0 15.000005m {vdd} 15.5m {vdd} 15.500005m 0
+         16m 0 16.000005m {vdd} 16.5m {vdd} 16.500005m 0
+         17m 0 17.000005m {vdd} 17.5m {vdd} 17.500005m 0
+         18m 0 18.000005m {vdd} 18.5m {vdd} 18.500005m 0)
Rclk    clk_src  clk      1k

* reference through 10 kOhm
Vref    vref_src 0        0.35
Rref    vref_src vref     10k

* test pins and sleep through the tester's 1 kOhm
Vtck    tck_src  0        0
Rtck    tck_src  clk_test 1k
Vtsl    tsl_src  0        0
Rtsl    tsl_src  test_sel 1k
Vtcl    tcl_src  0        0
Rtcl    tcl_src  test_clear 1k
Vsleep  slp_src  0        PWL(0 0 10u {vdd})
Rsleep  slp_src  sleep    1k

* vneg from 0 V to -0.35 V over 1 to 4 ms, then stepped by the search between periods. The
* rail's hold capacitor takes vnh down with it, as in start-up. With vneg at -0.35 V from
* power-up, the driver at ss_1v62_m40c stalled with vgate at vss and drew 11 nA from vnh, which
* held vnh at 0.67 V.
Vneg    vneg_src vneg_ramp DC -0.35
Vramp   vneg_ramp 0       PWL(0 0.35 1m 0.35 4m 0)
Rneg    vneg_src vneg     100k

* Whole macro asleep, so the pump, the driver and their wells load vnh as in use. With the
* rail, clockgen and comparator alone vnh sat higher at ff_1v98_85c and hid a latch that never
* set. The footer drain is on vss.
xdut    vdd 0 0 sleep clk clk_test vref test_sel test_clear flag vneg vgate guardoff
Cflag   flag     0        50f

* The search runs as one transient that pauses 20 us after each strobe, reads the latched flag
* and sets the next level, which settles long before the compare half. Six periods, the last two
* at -350 mV, let vnh build up first. Seven trials of 1 mV resolution span -414 to -287 mV, and two
* last trials check 1.5 mV below and above the result.

.control
set num_threads=1
save v(vneg) v(flag) v(xdut.vnh) v(vdd) v(xdut.strobe)

* search settings
let lowest = -0.414
let step = 1e-3
let settle = 6
let bits = 7
let trials = bits + 2
let spare = 3
let periods = settle + trials + spare
let tread = 20e-6

* a stop after every strobe from the end of the settling periods, three spare
let k = settle
while k lt periods
  let tstop = k*1e-3 + tread
  stop when time = $&tstop
  let k = k + 1
end
let tend = periods*1e-3 + 2*tread
tran 10u $&tend 0 10u

* Successive approximation, flag = 1 while the level is below the trip point. ngspice now and then
* runs through a stop, so each read takes the strobe of the period in which the run paused; the
* level set at the pause before holds until then. A run that ends before the last trial is read,
* or a read whose strobe has no time point above VDD/2, gives no result.
let code = 0
let bit = 2^(bits - 1)
let trial = 0
let valid = 1
let tlast = time[length(time) - 1]
let k = 0
while k lt trials
  if k lt bits
    let trial = code + bit
    let bit = bit/2
    let level = lowest + trial*step
  end
  if k eq bits
    let level = lowest + (code + 0.5)*step - 1.5e-3
  end
  if k eq bits + 1
    let level = lowest + (code + 0.5)*step + 1.5e-3
  end
  alter vneg dc = $&level
  resume

  let tnow = time[length(time) - 1]
  if tnow lt tlast + 0.5e-3
    let valid = 0
  end
  let tlast = tnow
  let tperiod = floor(tnow*1e3)*1e-3
  let window = (time ge tperiod) * (time le tperiod + 1e-6)
  if vecmax(v(xdut.strobe)*window) lt 0.5*vecmax(v(vdd))
    let valid = 0
  end
  let flagged = v(flag)[length(v(flag)) - 1] gt 0.8
  if k lt bits
    if flagged
      let code = trial
    end
  end
  if k eq bits
    let below = flagged
    let tbelow = tperiod - 1e-6
  end
  if k eq bits + 1
    let above = flagged
    let tabove = tperiod - 1e-6
  end
  let k = k + 1
end

* result, from vneg itself just before the two check strobes
meas tran vbelow find v(vneg) at=$&tbelow
meas tran vabove find v(vneg) at=$&tabove
let vtrip_mv = 500*(vbelow + vabove)
let ok = valid*below*(1 - above)
if code eq 0
  let ok = 0
end
if code eq 2^bits - 1
  let ok = 0
end

* vnh headroom just before the last strobe
meas tran vnh_last find v(xdut.vnh) at=$&tabove
let vnh_headroom_mv = 1000*(vnh_last - vabove - vecmax(v(vdd)))

* A trip point stands only where both check strobes agree with it.
echo "vsearch_mv = $&vtrip_mv"
if ok eq 1
  echo "vtrip_mv = $&vtrip_mv"
end
echo "trip_flag_ok = $&ok"
echo "vnh_headroom_mv = $&vnh_headroom_mv"
.endc
.end
