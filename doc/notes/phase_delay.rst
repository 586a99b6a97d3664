Phase delay of the redesigned DAC
=================================

The redesign gave each phase one delay stage in place of two long-channel inverters and a sharpening inverter.

Too short a gap
---------------

The first cut used one 0.5/6 um inverter into 27 fF for each phase. Its non-overlap, read as the gap from p2 falling
to the strobe rising, was 4.89 ns at typical (`signoff sim` of the channel bench, 2026-12-23), under the 5 ns asked at
the fast corner. A 12 um channel gave 11.0 ns at typical and 11.6 ns at fast in the dac bench.

Kick past the rails
-------------------

The 0.5/12 um inverter's large gate coupled the sharp edge of p1_start or p2_start into its own output, so p1_slow
and p2_slow swung to -1.16 V and 4.69 V at fast, and their drain junctions put about 16.5 fC a cycle into the
substrate beside the photodiodes (scratch runs of the review, 2026-12-23). Each delay is now current-starved: short
switching devices at the rails, and long devices with fixed gates between them and the output, so the input edge
reaches only the inner nodes. The swing is now -0.37 V to 3.95 V at fast with a 3.6 V rail (scratch dac run,
2026-12-23), set by the driver's own gate coupling from p1 and p2, and the non-overlap is 10.9 ns at slow, 11.3 ns
at typical and 12.2 ns at fast (dac bench). The slow ramp into the drivers costs crowbar current: the DAC logic
draws 6.4 uA at slow, 10.9 uA at typical and 17.3 uA at fast (dac bench, extracted integrator at typical).

Switches at the output
----------------------

The short switches now sit at the output and the long devices with fixed gates at the rails. With the switches at
the rails, the node between a switch and its long device rested at vdd - Vt or Vt, held only through the long device
in weak inversion, and the switch closing onto it sent the simulator's iterates tens to hundreds of volts past the
rails in whole-channel runs (the note Timestep stall at the delayed phase edges). Each inner node now rests on its
rail through its long device while the switch is open. The long device's channel charge reaches the output when the
switch closes, which shortens the delay, so the MIM load is 6.5 um square (63 fF) in place of 4.25 um.

The dac bench (``signoff sim``, 2026-12-23) gives a non-overlap of 11.58 ns at typical, 12.05 ns at slow and 11.40
ns at fast, the strobe 5.00, 5.98 and 3.90 ns before p2 rises, and the top plates 27.8, 30.0 and 26.9 ns ahead of
the bottom plates. The DAC logic draws 12.6, 7.8 and 18.9 uA, about 1.6 uA more than before. p1_slow and p2_slow now
swing from -0.02 V to 3.61 V at fast with a 3.6 V rail, against -0.37 V to 3.94 V before (scratch channel runs of 6
cycles, 2026-12-23).
