Wiring symmetry of the drawn comparator
=======================================

The first drawn comparator placed every device in one row over a bus, with the input pair interleaved ABBA in one
device. It passed DRC and LVS, but with inp stepped 1 mV above and below inn it missed the step on some cycles, where
bit and bit_b did not cross at all (comparator_loaded bench, extracted, slow, 2026-12-24). The wiring was far from balanced:
out_n carried 25.9 fF and out_p 21.0 fF, inn coupled 2.35 fF to side_n where inp coupled 1.48 fF to side_p, and
side_p coupled 4.3 fF to out_n against 1.5 fF from side_n to out_p. The edge fingers of an ABBA device see other
neighbours than its middle fingers, so its two halves extract differently.

The comparator is now drawn by layout/device_row.tcl as an upper row over a lower row, each mirrored about the
cell's centre line, with one side of every pair in each half. The input pair and the PMOS cross pair form a cross
quad: a four-finger device at the centre of each row holds both pairs, with inp left of inn in the upper row and
right of it in the lower row, so both pairs are common-centroid as well as mirrored. The NMOS cross pair is a
mirrored pair of single fingers beside the lower quad. Nets of a pair share a bus slot where their tracks stay
0.21 um apart, so those tracks are mirror images. Pairs that cross the centre (inp and inn, side_p and side_n,
out_p and out_n, latch_q and latch_qb) take two adjacent slots, run both tracks over the same extent and reach both
with stubs of equal length. The first three of them also have an avdd shield track on either side, so that both
nets of a pair see the same neighbours. The GDS is then mirror symmetric except for the vias of the crossing pairs,
and the extracted totals agree within 0.01 fF (inp and inn 10.35 fF, side_p and side_n 20.76 fF, out_p and out_n
50.09 fF, Magic extraction of 2026-12-24).

A second failure came from the slot rule. Pairs whose stubs came within 2 um of each other at the centre were first
treated as crossing and given two slots without shields, which left side_n with 1.15 fF to tail against 0.51 fF for
side_p, and no common mode resolved 1 mV (comparator bench, extracted, slow, 2026-12-24). Such a pair now shares
one slot wherever its two tracks keep 0.21 um apart, and a pair that must cross is shielded.

The quad costs wiring. A layout with the pairs mirrored on adjacent fingers of one device per row (commit 42842fe)
had 3.89 fF on inp and 34.77 fF on out_p, and the comparator bench gave 11.1 ns and 8.0 fC of kick-back at slow.
The quad has 10.35 fF and 50.09 fF, and gives 14.3 ns and 17.2 fC (comparator bench, extracted, slow, 2026-12-24).
The schematic gave 2.6 ns and 3.7 fC in the same bench.

Kick-back in the decision bench
-------------------------------

In a first version of the comparator's own bench, inp was fed through 10k onto the compensation capacitor
(cap_cmim, 8.89 um square) and inn from vcm through 100 ohm. The kick-back then put inp 13 mV above inn at the
decision, far more than the 1 mV step, and the schematic failed the -1 mV cycles (slow, 2026-12-24). The bench now
feeds both inputs through 10k, so that the kick-back is common mode, and keeps the channel's loads on bit and bit_b.
In a first-order loop a static offset of the comparator moves the mean of out and not the density. The
channel benches have not been run with the drawn comparator.
