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

| Block | File | Function | View in the sign-off |
|---|---|---|---|
| pump | `cells/pump.spice`, `layout/pump.tcl` | two-stage negative pump, transfer nfets in a deep n-well tub with its p-well on `vneg`, 1 pF stages, 53 pF stacked MIM reservoir, self-test clamp | extracted |
| clockgen | `cells/clockgen.spice`, `layout/clockgen.tcl` | clock select, strobe and compare phases from starved single-edge delays, self-timed current-starved pump phases, two-step sleep entry | extracted |
| rail | `cells/rail.spice`, `layout/rail.tcl` | cross-coupled doubler that makes `vnh` = `vneg` + VDD from 8.6 pF stacked MIM plates clocked by one predriver chain, non-overlapping `vneg`-domain switch phases, a switched 0.48 pF charge return from vss into `vneg` that bounds the loop below | extracted |
| comparator | `cells/comparator.spice`, `layout/comparator.tcl` | flying capacitor and matched dummy, pMOS-input StrongARM with a current-limited tail and a common-centroid 6/2 um pair, output latch | extracted |
| driver | `cells/driver.spice`, `layout/driver.tcl` | level shifters with kept shield nodes, triple-stacked inverter, MP2-MP3 clamp, ground switch | extracted |
| footer | `cells/footer.spice` | 1000 um nfet_01v8, 200 fingers with shared drains | schematic only |
| top | `cells/guardoff.spice` | wires the blocks, adds each block's well junctions (`cells/wells.spice`) and the vertical NPN of each pump p-well | |
| selftest | `rtl/selftest.sv` | test sequencer | |

Every block but the footer is drawn by a Magic Tcl script in `layout/` from the kit's device
generators, with the drawing primitives shared in `layout/procs.tcl`. Each has a configuration of
its own (`signoff/pump.toml`, `signoff/clockgen.toml`, `signoff/rail.toml`,
`signoff/comparator.toml`, `signoff/driver.toml`) with zero DRC errors, an LVS match and one row
on the block alone, and the macro's benches simulate its extracted netlist. Neither the device
models nor the extraction show the junctions of the deep n-well tubs and of the n-wells on `vnh`,
so `cells/wells.spice` adds them beside the blocks at their drawn areas, as drain junctions of off
devices (the kit's well diodes gave false currents in the macro, `doc/failures.rst` entry 25).

The drawn blocks side by side, written by `make core-plot` (`scripts/core_plot.py`, KLayout's
Python module) from the layouts of this commit:

![Drawn blocks](doc/core.png)

## 2 Results

All figures below come from one whole `signoff run signoff/guardoff.toml` by `.ci/run` on a clean
clone of commit 087d25a on 2026-12-24, with all five core blocks extracted from their layouts and
the footer as a schematic. None is a model figure. That run ended with SIGNOFF FAIL: at
ff_1v98_85c the cycle bench, now at a chgtol of 1 fC, never saw the comparator's output latch set,
so the loop did not regulate there and the cycle rows have no ff figure (`doc/failures.rst`
entry 56). Those rows, the rows not met and the parts not built yet are listed in
`signoff/pending` with their reasons. The later commits change only that list, the records and the rail script's placement arithmetic, with the same GDS.

| Row (limit) | tt_1v80_27c | ss_1v62_m40c | ff_1v98_85c | Bench |
|---|---|---|---|---|
| Phases met of start-up, sleep, wake, sleep (4) | 4 | 4 | no figure | cycle |
| Start-up cycles at 1 kHz (at most 256) | 33 | 4 | no figure | cycle |
| Settled gate, most negative (at least -450 mV) | -363.3 mV | -368.1 mV | no figure | cycle |
| Settled gate, least negative (at most -250 mV) | -350.0 mV | -287.1 mV | no figure | cycle |
| Driver terminal stress (at most 1.98 V) | 1.861 V | 1.731 V | no figure | cycle |
| Core terminal stress (at most 1.98 V) | 1.993 V | 1.826 V | no figure | cycle |
| Jump of `vneg` at sleep entry (at most 30 mV) | 2.3 mV | 1.4 mV | no figure | cycle |
| Stage node below `vneg` in regulation (at most 250 mV) | 404 mV | 461 mV | no figure | cycle |
| Rail headroom, `vnh` - `vneg` - VDD (at least -100 mV) | -56.3 mV | -43.9 mV | no figure | cycle |
| Standby ratio at 85 C (at most 0.1) | 0.108 | 0.287 | 0.040 | standby |
| Pump, buffer, comparator and driver current (at most 20 nA) | 1.57 nA | | | standby |
| Wake to VDD - 50 mV (at most 50 ns) | 12.9 ns | 22.3 ns | 10.3 ns | wake |
| Trip point (-390 to -310 mV) | -354.5 mV | -356.5 mV | fails: no figure with the macro loading `vnh`, the flag never sets | trip |
| Trip point, 3 sigma of 30 samples (-390 to -310 mV) | met | met | -442.0 to -284.2 mV | trip |
| Self-test pass, first test and retest (1) | 1 | 1 | 1 | selftest |
| Self-test cycles (at most 256) | 37 | 55 | 30 | selftest |
| Sleep entry from awake (at most 3 periods) | 1.85 | 1.85 | 1.85 | mode |
| Gate in sleep through supply steps to 1.62 V and 1.98 V (-450 to -250 mV) | -407 to -392 mV | -397 to -383 mV | -384 to -362 mV | mode |

The rail returns about 170 fC a period from vss into `vneg` through a switched 0.48 pF capacitor.
The doubler takes out of `vneg` all that it delivers to `vnh`, and the comparator's strobe returns
its share to vss, so without it `vneg` fell with no pump cycle wherever its leakage was small
(`doc/failures.rst` entries 44 and 49). With it the standby and overhead rows have figures at
every corner, and the gate at tt_1v80_27c sits between -363 and -350 mV where it reached
-432 mV. The standby split at ss_1v62_m40c, 85 C is 1.38 nA of quiet current (clockgen 393 fC a
period and 125 pA static, rail 681 fC and 75 pA, comparator 51 fC and 14 pA, driver 38 pA),
1.44 nA of pump refresh and 41 pA of footer leakage, against 9.97 nA for the footer with its gate
at 0 V. The drawn blocks' areas are 20,977 um2 (pump), 10,120 um2 (rail), 5,084 um2 (clockgen),
3,486 um2 (comparator) and 2,158 um2 (driver).

The crossings of the ranges (slow and cold, fast and hot at low supply, passives against
transistors) were run once for each block's shortest bench before the charge return was added,
and `doc/crossings.rst` gives the results.

## 3 Use

The project needs `signoff`, the project's sign-off command, together with ngspice, Magic, Netgen,
Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

```
make typ     # the cycle bench at tt_1v80_27c: start-up, sleep, wake and sleep again
make test    # layouts, unit tests, the sequencer bench, and signoff run on each configuration
```

`make corners` runs every bench at every corner, `make mc` the comparator's mismatch run,
`make layout` draws the five blocks, `make drc lvs pex` checks and extracts them, `make core-plot`
renders them, and `make crossings` runs the corner crossings.
