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
