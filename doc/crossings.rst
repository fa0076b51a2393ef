===========================
guardoff corner crossings
===========================

1 Runs
======

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: slow and cold (ss, 1.62 V, -40 C), fast and hot at low supply (ff, 1.62 V, 85 C), and
passives against transistors (ff devices with resistors and capacitors high, ss devices with them
low, both at 1.8 V and 27 C). The corners and benches are in ``crossings/guardoff.toml``, and
``make crossings`` runs them. The figures below come from ``signoff sim crossings/guardoff.toml``
on 2026-12-24, with the pump, driver and clockgen extracted from their layouts and the rail and
comparator as schematics.

2 Results
=========

The table below gives the main figure of each bench at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - ss_1v62_m40c
     - ff_1v62_85c
     - ff_1v80_27c_rc_high
     - ss_1v80_27c_rc_low
   * - Pump charge a cycle into -350 mV (at least 300 fC)
     - 958 fC
     - 973 fC
     - 1406 fC
     - 1074 fC
   * - Pump supply charge over delivered charge (at most 2.5)
     - 2.09
     - 2.31
     - 2.04
     - 2.06
   * - Pump stage node below ``vneg`` at the phase edge (at most 250 mV)
     - 508 mV
     - 395 mV
     - 448 mV
     - 463 mV
   * - Compare half past the strobe (at least 5 ns)
     - 133 ns
     - 39 ns
     - 36 ns
     - 41 ns
   * - Clockgen supply charge a skipped period
     - 506 fC
     - 641 fC
     - 608 fC
     - 570 fC
   * - Rail headroom, settled (at least -100 mV)
     - -55 mV
     - -93 mV
     - -66 mV
     - -80 mV
   * - Rail headroom from 0 V, least
     - -147 mV
     - -348 mV
     - -208 mV
     - -183 mV
   * - Rail supply charge a period
     - 342 fC
     - 578 fC
     - 433 fC
     - 410 fC
   * - Trip point (-390 to -310 mV)
     - -345.5 mV
     - -337.5 mV
     - -339.5 mV
     - -342.5 mV
   * - Wake to VDD - 50 mV (at most 50 ns)
     - 22.2 ns
     - 14.7 ns
     - 11.9 ns
     - 15.0 ns

3 Findings
==========

Every block works at every crossing. Two figures miss their limits there as they do at the
standard corners. The pump's stage nodes fall 395 to 508 mV below ``vneg`` at the 1 us phase
edges of the block bench, against the 250 mV of the row ``pump_forward``, which stays open. The
rail does not reach its headroom while ``vneg`` is still at 0 V at ff_1v62_85c, where the driver's
RVT shifter inputs leak from ``vnh``; settled, it holds -93 mV. The trip bench was not run at the
crossings.
