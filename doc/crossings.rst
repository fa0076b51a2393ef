===========================
guardoff corner crossings
===========================

1 Runs
======

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: slow and cold (ss, 1.62 V, -40 C), fast and hot at low supply (ff, 1.62 V, 85 C), and
passives against transistors (ff devices with resistors and capacitors high, ss devices with them
low, both at 1.8 V and 27 C). The corners and benches are in ``crossings/guardoff.toml``, and
``make crossings`` runs them. The figures below come from ``make crossings`` on 2026-12-24 at
commit 73548bc, with every block but the footer extracted from its layout (8 minutes in all).
The trip points alone were run again on 2026-12-25 at commit 4cf3935, with the redrawn
comparator and the trip bench that runs the whole macro, by ``signoff sim crossings/guardoff.toml
trip`` at each crossing.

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
     - 962 fC
     - 1114 fC
     - 1414 fC
     - 1079 fC
   * - Pump supply charge over delivered charge (at most 2.5)
     - 2.08
     - 2.02
     - 2.03
     - 2.05
   * - Pump stage node below ``vneg`` at the phase edge (at most 250 mV)
     - 508 mV
     - 395 mV
     - 448 mV
     - 463 mV
   * - Compare half past the strobe (at least 5 ns)
     - 155 ns
     - 39 ns
     - 36 ns
     - 42 ns
   * - Clockgen supply charge a skipped period
     - 534 fC
     - 684 fC
     - 640 fC
     - 603 fC
   * - Rail headroom, settled (at least -100 mV)
     - -38 mV
     - -62 mV
     - -47 mV
     - -56 mV
   * - Rail headroom from 0 V, least
     - -80 mV
     - -296 mV
     - -154 mV
     - -101 mV
   * - Rail supply charge a period
     - 662 fC
     - 977 fC
     - 814 fC
     - 803 fC
   * - Trip point (-390 to -310 mV)
     - -355.5 mV
     - -353.5 mV
     - -351.5 mV
     - -355.5 mV
   * - Wake to VDD - 50 mV (at most 50 ns)
     - 22.3 ns
     - 14.7 ns
     - 11.7 ns
     - 15.2 ns

3 Findings
==========

Every block works at every crossing, and the rail, clockgen, comparator and driver meet their
rows there. The pump's stage nodes fall 395 to 508 mV below ``vneg`` at the 1 us phase edges of
the block bench, against the 250 mV of the row ``pump_forward``, which stays open at the standard
corners too. While ``vneg`` is still at 0 V the rail is up to 296 mV short at ff_1v62_85c, where
the driver draws 172 pA from ``vnh``; settled, it holds -62 mV.
