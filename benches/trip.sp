* comparator trip point by successive approximation on vneg

* ------------------------------------------------------------------------------
* trip.sp                        comparator trip point, 1 kHz search
* ------------------------------------------------------------------------------

.include cells/guardoff.spice

* The decision rests on about a mV of the 1 pF top plate, and the default chgtol (10 fC, 10 mV on
* that plate) moves the trip point by 6 mV. 0.1 fC brings it within 1 mV of a reltol=3e-5 run at
* about 60 % of that run's CPU time, so reltol stays at its default.
.options chgtol=1e-16

* supply
Vvdd    vdd      0        {vdd}

* bench clock, 1 kHz with 5 ns edges through 1 kOhm, first rising edge at 0
Vclk    clk_src  0        PULSE(0 {vdd} 0 5n 5n 499.995u 1m)
Rclk    clk_src  clk      1k

* reference through 10 kOhm
Vref    vref_src 0        0.35
Rref    vref_src vref     10k

* vneg level, stepped by the search between periods
Vneg    vneg_src 0        DC -0.35
Rneg    vneg_src vneg     100k
Cres    vneg     0        50p

* blocks under test
xclockgen vdd 0 clk 0 0 0 0 flag phi1 phi2 cmp strobe gnd_en neg_en clockgen
xrail     vdd 0 vneg vnh cmp sn snb rail
xcmp      vdd 0 vneg vnh vref sn snb strobe flag comparator

* well junctions of the rail and comparator
xrail_wells 0 vneg vnh rail_wells
xcmp_wells  0 vneg vnh comparator_wells

* loads of the pump phases, driver steps and flag pin
Cphi1   phi1     0        1p
Cphi2   phi2     0        1p
Cgnd_en gnd_en   0        10f
Cneg_en neg_en   0        10f
Cflag   flag     0        50f

* The search runs as one transient that stops 20 us after each strobe, reads the latched flag and
* sets the next level, which settles long before the compare half. Six periods at -350 mV let
* vnh build up first. Seven trials of 1 mV resolution span -414 to -287 mV, and two last periods
* check 1.5 mV below and above the result.

.control
set num_threads=1
save v(vneg) v(flag)

* search settings
let lowest = -0.414
let step = 1e-3
let settle = 6
let bits = 7
let periods = settle + bits + 2
let tread = 20e-6

* one stop after every strobe from the end of the settling periods
let k = settle
while k lt periods
  let tstop = k*1e-3 + tread
  stop when time = $&tstop
  let k = k + 1
end
let tend = periods*1e-3 + 2*tread
tran 10u $&tend 0 10u

* successive approximation, flag = 1 while the level is below the trip point
let code = 0
let bit = 2^(bits - 1)
let trial = 0
let k = 0
while k lt bits + 2
  if k gt 0
    let flagged = v(flag)[length(v(flag)) - 1] gt 0.8
    if k le bits
      if flagged
        let code = trial
      end
    end
    if k eq bits + 1
      let below = flagged
    end
  end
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
  let k = k + 1
end
let above = v(flag)[length(v(flag)) - 1] gt 0.8

* result, from vneg itself just before the two check strobes
let tbelow = (periods - 1)*1e-3 - 1e-6
let tabove = periods*1e-3 - 1e-6
meas tran vbelow find v(vneg) at=$&tbelow
meas tran vabove find v(vneg) at=$&tabove
let vtrip_mv = 500*(vbelow + vabove)
let ok = below*(1 - above)
if code eq 0
  let ok = 0
end
if code eq 2^bits - 1
  let ok = 0
end
echo "vtrip_mv = $&vtrip_mv"
echo "trip_flag_ok = $&ok"
.endc
.end
