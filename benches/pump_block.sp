* pump delivery into vneg held at -350 mV, 1 kHz

* ------------------------------------------------------------------------------
* pump_block.sp                  pump charge per cycle at a held vneg
* ------------------------------------------------------------------------------

.include cells/wells.spice

* supply
Vvdd    vdd      0        {vdd}

* Phases in the order clockgen gives them (phi2 rises, phi1 falls, phi2 falls, phi1 rises), with
* 1 us ramps through 10 kOhm. phi1 rests high.
Vphi1   phi1_src 0        PULSE({vdd} 0 7u 1u 1u 3u 1m)
Rphi1   phi1_src phi1     10k
Vphi2   phi2_src 0        PULSE(0 {vdd} 5u 1u 1u 3u 1m)
Rphi2   phi2_src phi2     10k

* vneg held at -350 mV through 10 kOhm on 1 nF, so the holding source carries the delivered charge
Vneg    vneg_src 0        -0.35
Rneg    vneg_src vneg     10k
Chold   vneg     0        1n

* vnh at vneg + VDD on a hold capacitor like the rail's, clear low
Vnh     vnh_src  vneg_src {vdd}
Rnh     vnh_src  vnh      10k
Cnh     vnh      vneg     2p
Vclear  clear_src 0       0
Rclear  clear_src clear   10k

* block under test, with its well junctions and the vertical NPN of each stage node
xdut  vdd 0 vneg vnh n1 n2 phi1 phi2 clear pump
xwells 0 vneg vnh pump_wells
xnpn1 0 vneg n1 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn2 0 vneg n2 0 sky130_fd_pr__npn_05v5_W1p00L1p00

.control
set num_threads=1
save v(vneg) v(n1) v(n2) i(Vneg) i(Vphi1) i(Vphi2) i(Vvdd)

* The step is held to 0.1 us through the quiet part too: with 10 us the charge read 7 % low.
tran 10n 4.6m 0 0.1u

* three whole cycles once settled, from a quiet point before each pump cycle
let t_a = 1.5e-3
let t_b = 4.5e-3
let cycles = 3

* Charge out of vneg is the holding source's current. Supply charge is what the phase sources
* give while they source current, as a driver's pull-up would take it from VDD, plus the block's
* own vdd pin.
let i_phi1 = -i(Vphi1)
let i_phi2 = -i(Vphi2)
let i_up1 = i_phi1*(i_phi1 gt 0)
let i_up2 = i_phi2*(i_phi2 gt 0)
meas tran q_neg  integ i(Vneg) from=$&t_a to=$&t_b
meas tran q_up1  integ i_up1   from=$&t_a to=$&t_b
meas tran q_up2  integ i_up2   from=$&t_a to=$&t_b
meas tran q_vdd  integ i(Vvdd) from=$&t_a to=$&t_b
meas tran n1_low min v(n1) from=$&t_a to=$&t_b
meas tran n2_low min v(n2) from=$&t_a to=$&t_b

let charge_fc = -1e15*q_neg/cycles
let supply_fc = 1e15*(q_up1 + q_up2 - q_vdd)/cycles
let supply_ratio = supply_fc/charge_fc
let lowest = n1_low
if n2_low lt lowest
  let lowest = n2_low
end
let forward_mv = 1e3*(-0.35 - lowest)
echo "charge_fc = $&charge_fc"
echo "supply_fc = $&supply_fc"
echo "supply_ratio = $&supply_ratio"
echo "stage_below_vneg_mv = $&forward_mv"
.endc
.end
