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
clone of commit a843fb5 on 2026-12-25, with all five core blocks extracted from their layouts and
the footer as a schematic. None is a model figure. That run ended with SIGNOFF OPEN: every row it
missed, and every part not built yet, is listed in `signoff/pending` with its reason.

| Row (limit) | tt_1v80_27c | ss_1v62_m40c | ff_1v98_85c | Bench |
|---|---|---|---|---|
| Phases met of start-up, sleep, wake, sleep (4) | 4 | 4 | 4 | cycle |
| Start-up cycles at 1 kHz (at most 256) | no figure: the first flag came in period 3, with `vneg` at -47 mV, before `vneg` could reach the trip point | no figure: the first flag came in period 6, with `vneg` at -56 mV, before `vneg` could reach the trip point | 10 | cycle |
| Settled gate, most negative (at least -450 mV) | -359.4 mV | -365.2 mV | -361.5 mV | cycle |
| Settled gate, least negative (at most -250 mV) | -350.3 mV | -327.1 mV | -349.8 mV | cycle |
| Driver terminal stress (at most 1.98 V) | 1.861 V | 1.729 V | 2.016 V, fails | cycle |
| Core terminal stress (at most 1.98 V) | 2.029 V, fails | 1.826 V | 2.259 V, fails | cycle |
| Jump of `vneg` at sleep entry (at most 30 mV) | 2.3 mV | 1.4 mV | 3.1 mV | cycle |
| Stage node below `vneg` in regulation (at most 250 mV) | 113 mV | 460 mV, fails | 3.3 mV | cycle |
| Rail headroom, `vnh` - `vneg` - VDD (at least -100 mV) | -63.4 mV | -43.1 mV | -96.2 mV | cycle |
| Standby ratio at 85 C (at most 0.1) | 0.108, fails | 0.256, fails | 0.051 | standby |
| Pump, buffer, comparator and driver current (at most 20 nA) | 1.53 nA | | | standby |
| Wake to VDD - 50 mV (at most 50 ns) | 13.0 ns | 22.2 ns | 10.3 ns | wake |
| Trip point (-390 to -310 mV) | -353.5 mV | -355.5 mV | -350.4 mV | trip |
| Trip point, 3 sigma of 30 samples (-390 to -310 mV) | -382.7 to -319.0 mV | -377.1 to -330.2 mV | -386.5 to -310.5 mV | trip |
| Self-test pass, first test and retest (1) | 1 | 1 | 1 | selftest |
| Self-test cycles (at most 256) | 36 | 55 | 28 | selftest |
| Sleep entry from awake (at most 3 periods) | 1.85 | 1.85 | 1.85 | mode |
| Gate in sleep through supply steps to 1.62 V and 1.98 V (-450 to -250 mV) | -417 to -404 mV | -404 to -384 mV | -384 to -363 mV | mode |

The trip bench runs the whole macro asleep, with `vneg` forced through 100 kOhm, so that the pump
and driver load `vnh` as in use, and it prints a trip point only where strobes 1.5 mV either side
of the search result both decide the right way. Every one of the 30 mismatch samples decides at
every corner. The first flags of the cycle bench at tt_1v80_27c and ss_1v62_m40c are decisions
that no comparator makes with the top plate some 300 mV above the dummy, and the cycle bench
still runs at a transient tolerance under which such flips were seen in the trip and self-test
benches (`doc/failures.rst` entries 58 and 61). The start-up row is met on them, and no start-up
time at those corners has been measured.

The rail returns about 170 fC a period from vss into `vneg` through a switched 0.48 pF capacitor,
which bounds `vneg` below while no pump cycle runs. The standby split at ss_1v62_m40c, 85 C is
1.51 nA of quiet current (clockgen 405 fC a period and 125 pA static, rail 743 fC and 75 pA,
comparator 85 fC and 34 pA, driver 38 pA), 1.01 nA of pump refresh and 41 pA of footer leakage,
against 9.97 nA for the footer with its gate at 0 V. The footer is one nf=200 instance, whose
leakage at a negative gate ngspice does not scale with the finger count, so its sleep leakage in
these figures is understated. At ff_1v98_85c, 85 C the comparator draws 1.07 nA of static
current, most of it through its low-threshold set and reset nfets. The drawn blocks' areas are 20,977 um2 (pump),
10,120 um2 (rail), 5,084 um2 (clockgen), 3,486 um2 (comparator) and 2,158 um2 (driver).

The crossings of the ranges (slow and cold, fast and hot at low supply, passives against
transistors) were run once for each block's shortest bench, and `doc/crossings.rst` gives the
results and the commits they were run at.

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
