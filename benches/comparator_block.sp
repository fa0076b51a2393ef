* guardoff comparator: trip point, strobe charge and device voltages

* ------------------------------------------------------------------------------
* comparator_block.sp            comparator alone, 4 us periods
* ------------------------------------------------------------------------------

.include cells/wells.spice

* The decision rests on about a mV of the 1 pF top plate, and the default chgtol (10 fC) scatters
* the decisions by 20 mV. Without a shunt the internal body nodes of the switch models chattered
* at the 10 pV level between strobes, and the steps of the extracted netlist shrank to 50 ps
* (ss_1v62_m40c ran for over 5 minutes). 1 TOhm from every node adds under 2 pA.
.options chgtol=1e-16 rshunt=1e12

* The operating point left the output latch metastable, hold and hold_b both at 0.65 V, and
* the first transient steps then had to resolve it. The latch starts with the flag low.
.ic v(xcmp.hold)=0 v(xcmp.hold_b)={vdd}

.param tper = 4u

* Strobe width of the drawn clockgen at each corner, picked by the supply: 126 ns at 1.62 V,
* 29 ns at 1.8 V, 13 ns at 1.98 V.
.param tstr = {vdd < 1.7 ? 126n : (vdd < 1.9 ? 29n : 13n)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd     vdd      0        {vdd}
Vss     vss      0        0
Vqdd    vdd      vdd_cmp  0

* vneg, stepped by the search early in each sample half
Vneg    vneg_src 0        DC -0.3
Rneg    vneg_src vneg     100
Cneg    vneg     0        10p

* vnh about 50 mV short of vneg + VDD, on a hold capacitor to vneg as in the rail
Bnh     vnh_src  0        v = v(vneg) + v(vdd) - 0.05
Rnh     vnh_src  vnh      10k
Cnh     vnh      vneg     2p
Vqnh    vnh      vnh_cmp  0

* reference through 10 kOhm
Vref    vref_src 0        0.35
Rref    vref_src vref     10k

* ------------------------------------------------------------------------------
* Switch phases and strobe
* ------------------------------------------------------------------------------

* Sample half first, then the compare half with sn high, 15 ns apart. Both phases swing
* vneg..vnh through 1 kOhm, as the rail's output inverters give them.
Vph     ph       0        pulse(0 1 {tper/2} 5n 5n {tper/2-25n} {tper})
Vphb    phb      0        pulse(1 0 {tper/2-20n} 5n 5n {tper/2+15n} {tper})
Bsn     sn_src   0        v = v(vneg) + (v(vnh) - v(vneg))*v(ph)
Bsnb    snb_src  0        v = v(vneg) + (v(vnh) - v(vneg))*v(phb)
Rsn     sn_src   sn       1k
Rsnb    snb_src  snb      1k

* strobe 1 us into the compare half
Vstr    str_src  0        pulse(0 {vdd} {tper/2+1u} 2n 2n {tstr} {tper})
Rstr    str_src  strobe   1k

* ------------------------------------------------------------------------------
* Comparator, its wells and the flag pin
* ------------------------------------------------------------------------------

xcmp    vdd_cmp vss vneg vnh_cmp vref sn snb strobe flag comparator
xwell   vss vneg vnh comparator_wells
Cflag   flag     0        50f

* ------------------------------------------------------------------------------
* Search and figures
* ------------------------------------------------------------------------------

* One transient stops 0.2 us into each period, reads the flag latched by the last strobe and
* sets the next level. Two periods at -300 mV come first, well clear of the trip point so that
* the flag stays put, then eight trials of 0.5 mV from -414 mV, then one period 1 mV below and
* one 1 mV above the result.

.control
set num_threads=1
save v(vneg) v(flag) v(vnh) v(vdd) v(vss) v(vref) v(sn) v(snb) v(strobe) i(vqdd) i(vqnh)
+ v(vdd_cmp) v(vnh_cmp)
+ v(xcmp.top) v(xcmp.bottom) v(xcmp.dtop) v(xcmp.dbottom) v(xcmp.strobe_b) v(xcmp.tail)
+ v(xcmp.pfly) v(xcmp.pdummy) v(xcmp.outfly) v(xcmp.outdummy) v(xcmp.set_b) v(xcmp.reset_b)
+ v(xcmp.hold) v(xcmp.hold_b) v(xcmp.h1) v(xcmp.h2)

* search settings
let tper = 4e-6
let lowest = -0.414
let step = 0.5e-3
let settle = 2
let bits = 8
let periods = settle + bits + 2
let tread = 0.2e-6

let k = settle
while k le periods
  let tstop = k*tper + tread
  stop when time = $&tstop
  let k = k + 1
end
let tend = periods*tper + 2*tread
tran 2n $&tend 0 50n

* successive approximation, flag = 1 while the level is below the trip point
let code = 0
let bit = 2^(bits - 1)
let trial = 0
let k = 0
while k lt bits + 2
  if k gt 0
    let flagged = v(flag)[length(v(flag)) - 1] gt 0.5*v(vdd)[0]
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
    let level = lowest + (code + 0.5)*step - 1e-3
  end
  if k eq bits + 1
    let level = lowest + (code + 0.5)*step + 1e-3
  end
  alter vneg dc = $&level
  resume
  let k = k + 1
end
let above = v(flag)[length(v(flag)) - 1] gt 0.5*v(vdd)[0]

let vtrip_mv = 1000*(lowest + (code + 0.5)*step)
let ok = below*(1 - above)
if code eq 0
  let ok = 0
end
if code eq 2^bits - 1
  let ok = 0
end
echo "vtrip_mv = $&vtrip_mv"
echo "trip_flag_ok = $&ok"

* supply charge over the second settling period, one strobe with the flag at rest
let t0 = tper
let t1 = 2*tper
meas tran q_vdd integ i(vqdd) from=$&t0 to=$&t1
meas tran q_vnh integ i(vqnh) from=$&t0 to=$&t1
let q_vdd_fc = 1e15*q_vdd
let q_vnh_fc = 1e15*q_vnh
echo "q_vdd_fc = $&q_vdd_fc"
echo "q_vnh_fc = $&q_vnh_fc"

* Largest voltage between two terminals of any comparator device over the whole run, drain,
* gate and source of each device in turn.
set dev = ( vref snb xcmp.top xcmp.bottom snb vss xcmp.bottom sn vneg )
set dev = ( $dev vss snb xcmp.dtop xcmp.dbottom snb vss xcmp.dbottom sn vss )
set dev = ( $dev xcmp.strobe_b strobe vdd xcmp.strobe_b strobe vss )
set dev = ( $dev xcmp.tail xcmp.strobe_b vnh xcmp.pfly xcmp.top xcmp.tail xcmp.pdummy xcmp.dtop xcmp.tail )
set dev = ( $dev xcmp.outfly xcmp.outdummy xcmp.pfly xcmp.outdummy xcmp.outfly xcmp.pdummy )
set dev = ( $dev xcmp.outfly xcmp.outdummy vss xcmp.outdummy xcmp.outfly vss )
set dev = ( $dev xcmp.pfly xcmp.strobe_b vss xcmp.pdummy xcmp.strobe_b vss )
set dev = ( $dev xcmp.outfly xcmp.strobe_b vss xcmp.outdummy xcmp.strobe_b vss )
set dev = ( $dev xcmp.set_b xcmp.outfly vdd xcmp.set_b xcmp.outfly vss )
set dev = ( $dev xcmp.reset_b xcmp.outdummy vdd xcmp.reset_b xcmp.outdummy vss )
set dev = ( $dev xcmp.hold xcmp.set_b vdd xcmp.hold xcmp.hold_b vdd )
set dev = ( $dev xcmp.hold xcmp.hold_b xcmp.h1 xcmp.h1 xcmp.set_b vss )
set dev = ( $dev xcmp.hold_b xcmp.reset_b vdd xcmp.hold_b xcmp.hold vdd )
set dev = ( $dev xcmp.hold_b xcmp.hold xcmp.h2 xcmp.h2 xcmp.reset_b vss )
set dev = ( $dev flag xcmp.hold_b vdd flag xcmp.hold_b vss )
let cmp_vmax = 0
let count = 0
foreach x $dev
  let count = count + 1
end
let k = 1
while k le count
  set d = $dev[$&k]
  let k1 = k + 1
  let k2 = k + 2
  set g = $dev[$&k1]
  set s = $dev[$&k2]
  let vgs = vecmax(abs(v($g) - v($s)))
  let vgd = vecmax(abs(v($g) - v($d)))
  let vds = vecmax(abs(v($d) - v($s)))
  let pair = 0.5*(vgs + vgd + abs(vgs - vgd))
  let pair = 0.5*(pair + vds + abs(pair - vds))
  if pair gt cmp_vmax
    let cmp_vmax = pair
    set worst = "$d $g $s"
  end
  let k = k + 3
end
echo "worst device (d g s): $worst"
echo "cmp_vmax = $&cmp_vmax"

* the output latch's nMOS stacks alone, each pair that meets a middle node
set first  = ( xcmp.hold xcmp.hold_b xcmp.set_b vss xcmp.hold_b xcmp.hold xcmp.reset_b vss )
set second = ( xcmp.h1 xcmp.h1 xcmp.h1 xcmp.h1 xcmp.h2 xcmp.h2 xcmp.h2 xcmp.h2 )
let latch_vmax = 0
let n = 0
foreach x $first
  let n = n + 1
  set y = $second[$&n]
  let vx = vecmax(abs(v($x) - v($y)))
  let latch_vmax = 0.5*(latch_vmax + vx + abs(latch_vmax - vx))
end
echo "latch_vmax = $&latch_vmax"
.endc
.end
