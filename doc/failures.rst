=======================
guardoff design failures
=======================

Each entry gives a failure met while the blocks were designed, its cause and its fix.

1 Kit junction diodes give false currents
=========================================

A pump with a ``sky130_fd_pr__model__parasitic__diode_pw2dn`` of 40 um2 for its tub drew 320 nA
from ``vneg`` at ff_1v98_85c in an operating point, while every device reported picoamps, and a
transient with the pump free-running ran away to -17 V. The current scaled with the diode's area
and changed sign with its polarity, and ``sky130_fd_pr__diode_pw2nd_05v5`` did the same. The
cause inside the kit's diode subcircuits under the kit's scale option was not found. Every tub and
``vnh`` n-well junction is now the drain junction of an off nfet or pfet of the same area, whose
BSIM4 junction model gives currents consistent with the device leakage.

2 Clamp level shifter inverted
==============================

The first pump netlist crossed the pMOS inputs of the clamp's level shifter, so the clamp was on
with ``test_clear`` low and held ``vneg`` at 0 V. The inputs were swapped.

3 Rail clock inverters powered backwards
========================================

The rail's VDD-domain clock inverters had their supply ports swapped, which drew 280 uA and left
``vnh`` at ``vneg``. The port order of the shared gate was corrected.

4 Channel length beyond the models
==================================

A 30 um pfet in the phase driver stopped the run with "could not find a valid modelname". The
kit's nfet_01v8 and pfet_01v8 bins end at L = 8 um, so long starving devices are stacks of
8 um devices.

5 Pump phases dragged back by the stage capacitors
==================================================

With both phase drivers starved to the same current, phi1 falling pulled the first stage down,
the second transfer device pulled the second stage with it, and the second stage capacitor dragged
phi2 back below its sense threshold. The phases oscillated and the pump cycle ended early. Each
step of the self-timed sequence is now held in a set-only latch until the compare half, the sense
inverters have thresholds near the rails, and the pull-up of each driver carries twice the
pull-down current, so a rising phase holds against the drag.

6 Stage nodes below vneg at the phase edges
===========================================

At ff_1v98_85c the second stage node falls 350 to 570 mV below ``vneg`` for phase edges from 5 us
to 100 ns, and the first stage falls about 250 mV below it through charge sharing. Wider transfer
devices (W = 10 um, L = 0.25 um) cut the second-stage drop by about 40 mV. The remainder is set by
the subthreshold slope of the transfer device at the edge current and stays open as the row
``pump_forward``.
