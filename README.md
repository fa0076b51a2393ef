# guardoff

guardoff is a super-cutoff power-gating macro on SKY130 for the always-off domains of a processor.
In sleep it holds the gate of a 1000 um RVT nfet_01v8 footer about 350 mV below ground, which cuts
the footer's leakage by more than an order of magnitude against a grounded gate. A two-stage
negative charge pump with self-reverse body bias makes the negative rail `vneg` from a 1 kHz
clock. A StrongARM comparator, fed by a flying MIM capacitor that stacks the 350 mV reference on
`vneg`, skips every pump cycle while `vneg` is below -350 mV, so the pump only replaces what leaks.
On wake a stacked driver takes the footer gate to VDD within 50 ns. A SystemVerilog sequencer runs
a production self-test on a 1 MHz tester clock.

The macro works from 1.62 V to 1.98 V and from -40 C to 85 C. Every block is a hand-written SPICE
subcircuit in `cells/`, and the benches in `benches/` are plain ngspice decks.

## 1 Block diagram

```
 clk_slow 1 kHz --+                                                   sleep
 clk_test 1 MHz --+--> clockgen --phi1, phi2--> pump --vneg--+--> driver --vgate--> footer --- vvss
 test_sel ------->+   strobe, cmp     ^   ^                  |       ^                      |
                  |        |          |   test_clear         |       | vnh                  +-- vss
                  |        v          | flag                 |       |
                  |   comparator <----+--- vneg, vref        |       |
                  +--cmp--> rail (doubler on vneg) --vnh, sn, snb----+
 test_en, clk_test --> selftest --> test_sel, test_clear, test_done, test_pass, test_count[8:0]
```

| Block | File | Function |
|---|---|---|
| pump | `cells/pump.spice` | two-stage negative pump, transfer nfets in deep n-well tubs with p-wells on `vneg`, 1 pF stages, 52 pF stacked MIM reservoir, self-test clamp |
| clockgen | `cells/clockgen.spice` | clock select, strobe and compare phases, self-timed current-starved pump phases, two-step sleep entry |
| rail | `cells/rail.spice` | cross-coupled doubler that makes `vnh` = `vneg` + VDD, non-overlapping `vneg`-domain switch phases |
| comparator | `cells/comparator.spice` | flying capacitor and matched dummy, pMOS-input StrongARM, output latch |
| driver | `cells/driver.spice` | level shifter, triple-stacked inverter, MP2-MP3 clamp, ground switch |
| footer | `cells/footer.spice` | 1000 um nfet_01v8, 200 fingers with shared drains (schematic only) |
| top | `cells/guardoff.spice` | wires the blocks and adds the vertical NPN of each pump p-well |
| selftest | `rtl/selftest.sv` | test sequencer |

## 2 Results

The table gives the figures of the schematic (no block is drawn yet), each from the run named
beside it. Rows that are not met, and parts not yet built, are listed in `signoff/pending`.

RESULTS_TABLE

## 3 Use

The project needs `signoff`, the project's sign-off command, together with ngspice, Icarus Verilog
and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make typ     # the cycle bench at tt_1v80_27c: start-up, sleep, wake and sleep again
make test    # unit tests, the sequencer bench, and signoff run on each configuration
```

`make corners` runs every bench at every corner, and `make mc` the comparator's mismatch run.
