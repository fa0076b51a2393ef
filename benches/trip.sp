* comparator trip point against a slow vneg ramp

* ------------------------------------------------------------------------------
* trip.sp                        comparator trip point, 1 kHz vneg ramp
* ------------------------------------------------------------------------------

.include cells/guardoff.spice

* The decision hangs on a few mV across the top plates, and the default reltol
* lets it flicker between strobes near the trip point.
.options reltol=1e-4

* supply
Vvdd    vdd     0       {vdd}

* bench clock, 1 kHz with 5 ns edges through 1 kOhm, first rising edge at 0
Vclk    clk_src 0       PULSE(0 {vdd} 0 5n 5n 499.995u 1m)
Rclk    clk_src clk     1k

* reference through 10 kOhm
Vref    vref_src 0      0.35
Rref    vref_src vref   10k

* vneg ramp, -300 mV to -400 mV over 67 periods, into a reservoir stand-in
Vneg    vneg_src 0      PWL(0 -0.300 67m -0.400)
Rneg    vneg_src vneg   100k
Cres    vneg    0       50p

* blocks under test
xclockgen vdd 0 clk 0 0 0 flag phi1 phi2 cmp strobe gnd_en neg_en clockgen
xrail     vdd 0 vneg vnh cmp sn snb rail
xcmp      vdd 0 vneg vnh vref sn snb strobe flag comparator

* loads of the pump phases, driver steps and flag pin
Cphi1   phi1    0       1p
Cphi2   phi2    0       1p
Cgnd_en gnd_en  0       10f
Cneg_en neg_en  0       10f
Cflag   flag    0       50f

.control
set num_threads=1
save v(vneg) v(flag)
tran 10u 68m 0 10u
linearize v(vneg) v(flag)
let vn = v(vneg)
let fl = v(flag)
let strobes = 67
let k = 1
let first = 0
let ok = 1
let vtrip = 0
dowhile k <= strobes
  let before = floor((k*1e-3 - 20e-6)/10e-6)
  let after = floor((k*1e-3 + 200e-6)/10e-6)
  let high = fl[after] gt 0.8
  if first = 0
    if high
      let first = k
      let vtrip = vn[before]
    end
  else
    if high = 0
      let ok = 0
    end
  end
  let k = k + 1
end
if first lt 2
  let ok = 0
  echo "flag set at the first strobe or never"
else
  let vtrip_mv = 1000*vtrip
  echo "vtrip_mv = $&vtrip_mv"
end
echo "trip_flag_ok = $&ok"
.endc
.end
