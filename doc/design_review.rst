=====================
guardoff design review
=====================

1 Method
========

The plan was reviewed against the specification before any circuit work. Each fault below was
shown with a concrete case worked by hand from the kit's model cards, and the plan was changed to
fix it. A second reading of the plan added R11 and R12. The last column names the bench row or run
that covers each case.

2 Faults
========

The table below lists each failing case, its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast pump phase edges at ff, 1.98 V pull the stage nodes about 1.2 V below ``vneg``. The
       stage-node junctions and the vertical NPN of each p-well then conduct, which no model shows.
     - serious
     - Current-starved phase drivers with edges near 1 us, tubs on vss, stage nodes brought out as
       ports and the kit's npn_05v5 added at each pump p-well in the macro netlist.
     - cycle, ``pump_forward`` and the unjudged ``startup_forward_mv``
   * - R2
     - 0.5 pF stages deliver under 0.5 nA at 1.62 V, below the allowed leakage, and an 18 pF
       reservoir lets the gate drift above -250 mV at ff.
     - serious
     - 1 pF stages, a 52 pF stacked MIM reservoir (47 pF at low capacitance), delivery early in the
       sample half and a strobe at its end.
     - cycle, ``gate_settled_high`` at ff_1v98_85c
   * - R3
     - Sleep entry from VDD dumps 3 to 4 pC of gate charge into the reservoir and lifts ``vneg``
       by up to 190 mV.
     - serious
     - Two-step entry: the gate is first grounded through a tub switch, then joined to ``vneg``.
     - cycle, ``sleep_entry_jump``
   * - R4
     - The driver's pMOS stack leaks about 0.45 nA at 85 C into ``vgate`` and the pump pays three
       times that from VDD.
     - serious
     - Long-channel HVT pMOS and a clamp of the MP2-MP3 node to vss in sleep.
     - standby, ``standby_ratio``
   * - R5
     - Kickback and switch charge land on the floating flying plate alone and move the trip point
       by 5 to 15 mV.
     - serious
     - A matched dummy capacitor with the same switches on the other comparator input.
     - trip, ``trip_point`` and ``trip_point_mismatch``
   * - R6
     - Junction leakage of the footer drain and of the tubs was missing from the standby budget.
     - serious
     - Junction areas on every device, a fingered footer with shared drains, tubs on vss.
     - standby
   * - R7
     - A self-test raised while ``vneg`` is already regulated sees the flag at once and fails a
       good part.
     - serious
     - The sequencer clamps ``vneg`` to vss for 16 test cycles and checks the flag before counting.
     - selftest, retest from a regulated ``vneg``
   * - R8
     - A count window that started late let a pass land beyond 256 cycles, and a stuck flag passed.
     - minor
     - Count from 1 after the clear phase and pass only counts from 8 to 256.
     - sequencer bench, counts 7, 8, 256 and 257
   * - R9
     - A StrongARM held in evaluation for half a period puts 2.08 V across its input pair.
     - minor
     - A short strobe with the decision held in an output latch.
     - cycle, ``core_stress``
   * - R10
     - A ``vnh`` hold capacitor to ground does not follow a pump step, so ``vnh`` - ``vneg``
       exceeds VDD by the step.
     - minor
     - The hold capacitor sits between ``vnh`` and ``vneg``.
     - cycle, ``core_stress``
   * - R11
     - The p-well to deep n-well junction of every tub but the pump's, and the n-wells on
       ``vnh``, leak into ``vneg`` and ``vnh`` in no simulation and in no budget line. At
       200 um2 of tub this is about 126 pA from VDD at ss, 1.62 V, 85 C.
     - serious
     - Each tub and each ``vnh`` n-well carries its junction at its estimated drawn area. The
       kit's diode subcircuits gave false currents in these runs, so the junction is the drain
       junction of an off device of that area.
     - standby, ``vneg_leak_pa`` printed at each corner
   * - R12
     - A standby average over a few whole periods can hold no pump cycle at all, so the refresh
       current is missed and the ratio reads low.
     - serious
     - The standby bench measures the supply charge of one pump cycle, the pump step and the
       droop rate of ``vneg``, and adds the refresh current that they give to the quiet current.
     - standby, printed ``pump_charge_pc``, ``pump_step_mv`` and ``droop_mv_per_ms``

3 Review of the first cut
=========================

The first cut was read as netlists and benches and measured on a clean-clone sign-off run and
single-device probes. The table below gives each case found, its fix and the run that covers it.
A case marked open has no passing run yet, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The standby reference copy was limited by the bench domain, whose 32 inverters leak less
       than the footer, so its drain never reached VDD and the ratio read 5.28 at ss where the
       footer alone gives about 0.24.
     - serious
     - Each footer's drain current is read from its own source, and a kit resistor of about
       100 kOhm from each virtual ground to VDD stands for the rest of a real always-off domain.
       The bench prints both drains' drop below VDD and no ratio where either exceeds 20 mV.
     - standby, ``footer_drain_drop_mv`` and ``reference_drain_drop_mv``
   * - R14
     - The standby window was not shown settled, and a negative droop gave a negative refresh
       current that lowered the overhead.
     - serious
     - No figure unless ``vneg`` lies in its window, the gate is within 5 mV of ``vneg``, both
       sleep-entry steps are done, both drains are within 20 mV of VDD and ``vneg`` droops.
     - standby, ``settled_state``
   * - R15
     - The always-on blocks switched about 1.8 pC a settled period.
     - serious
     - The clockgen's long-inverter delay lines became starved single stages, and its sleep
       flops stop clocking once entry is done. The rail's plate clocks no longer fight the
       cross-coupled pair. The standby bench splits supply charge and static current by block.
       The quiet charge is still about 1.3 to 1.5 pC a period, most of it the rail's.
     - standby, ``q_BLOCK_fc`` and ``i_BLOCK_pa``; open (``standby_ratio`` in
       ``signoff/pending``)
   * - R16
     - The driver's shifter shield nodes floated and were kicked, 2.3 to 2.5 V across the input
       pMOS.
     - serious
     - The charge-cancelling capacitors are gone, and a keeper holds each shield node at vss
       while its input is off. The shifters stay under 1.98 V at every corner.
     - cycle, ``driver_stress``; met at tt and ss, open at ff_1v98_85c, where pg1 dips about
       30 mV below vss at wake (design failures 45 and 50)
   * - R17
     - Nodes beyond the rails in the clockgen's stacks and delay lines and in the comparator.
     - serious
     - Stack middle nodes carry a MOS load or a keeper, the delay lines were replaced and the
       comparator's latch stacks reordered. At ff_1v98_85c, where the limit equals VDD, phi1
       still overshoots VDD at start-up through the pump's stage capacitors.
     - cycle, ``core_stress``; met at ss, open at tt_1v80_27c and ff_1v98_85c (design
       failures 45 and 51)
   * - R18
     - The rail was 0.35 to 0.45 V short of ``vneg`` + VDD at every corner, and its top plates
       fell 0.35 V below ``vneg``.
     - serious
     - The second plate clock came from the first plate's slow node, so the first top plate was
       held on ``vneg`` while its bottom rose and its charge went into ``vneg``. Both plates are
       now driven from the predriver chain, and the flying and hold capacitors are 8.6 pF
       stacked MIMs, most of the hold capacitance on VDD.
     - rail block bench and cycle, ``rail_headroom``, met at every corner
   * - R19
     - The retest from a regulated ``vneg`` never flagged.
     - serious
     - The clamp's shifter could not flip from a ``vnh`` only 1 V above ground, so the clamp
       never cleared ``vneg``. Its input pMOS and shields are now short devices with keepers on
       the shield nodes. The false flags that followed were the simulator's (design failure
       39 and 58), and the self-test bench runs at trtol=1 and a chgtol of 1 fC.
     - selftest, ``selftest_pass`` with both tests at every corner
   * - R20
     - Trip offset and mismatch: sigma about 15 mV at tt, systematic error 11.5 mV.
     - serious
     - A 6/2 um input pair in common centroid, a current-limited 0.63/2 um tail and
       low-threshold set and reset nfets (design failures 40, 47 and 59).
     - trip, ``trip_point_mismatch``, met at every corner
   * - R21
     - Well junctions were stood in by off-device drain junctions in the leaf cells.
     - serious
     - The kit's pw2dn and ps2dn were tried and fail in the macro (design failure 25), so the
       stand-ins remain, now in ``cells/wells.spice`` beside the blocks at drawn areas, which
       keeps each leaf cell equal to its layout.
     - standby, ``vneg_leak_pa``
   * - R22
     - The cycle bench took 13 to 14 minutes a corner; the stress includes were committed.
     - minor
     - The stress includes are built into ``build/`` on every build. With five extracted
       blocks the cycle bench takes about 20 minutes a corner.
     - CI time
   * - R23
     - Deciding every Nth period would cut the pump's capacity.
     - serious
     - Not used: every period decides.
     - none
   * - R24
     - The 0.2 pC allowance cannot include the pump's refresh.
     - minor
     - The standby bench prints the refresh apart from each block's charge.
     - standby, ``q_refresh_fc``
   * - R25
     - The trip budget failed as sized.
     - serious
     - As R20.
     - trip, ``trip_point_mismatch``
   * - R26
     - The pump ran against the clamp during the clear phase.
     - serious
     - The clockgen takes ``test_clear`` and requests no pump cycle while it is high.
     - selftest, ``vneg_clear_first_mv``
   * - R27
     - Sleep entry from awake stalls at the ground step.
     - serious
     - With the rail's headroom restored (R18), ``vnh`` is within 100 mV of ``vneg`` + VDD
       before the entry starts, and the shifters flip.
     - mode bench, ``mode_entry``: 1.85 periods from awake, after a 30 ns wake and after a
       0.35 ms wake, at every corner in the clean-clone run of commit a869a86

4 Found after the review
========================

The table below gives the faults found in the drawn macro after the review, with the same
columns.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The doubler takes out of ``vneg`` all that it delivers to ``vnh``, and the comparator's
       strobe returns its share to vss, so with little leakage ``vneg`` fell with no pump cycle
       (-0.93 mV/ms at tt_1v80_27c, 27 C) and the loop had no lower bound.
     - serious
     - A 0.48 pF capacitor in the rail, switched from vss to ``vneg`` once a period, returns
       more than the strobe takes (design failures 44 and 49).
     - standby, ``droop_mv_per_ms`` positive at every corner; cycle, ``gate_settled_low``
   * - R29
     - At ff_1v98_85c the output latch never set with the pump and driver on ``vnh``, which the
       trip bench left out.
     - serious
     - Low-threshold 1/0.15 um set and reset nfets, 0.63/2 um tail (design failures 56 to 59).
     - trip and cycle rows at ff_1v98_85c
