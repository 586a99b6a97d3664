Wiring symmetry of the drawn comparator
=======================================

The first drawn comparator placed every device in one row over a bus, with the input pair interleaved ABBA in one
device. It passed DRC and LVS, but with inp stepped 1 mV above and below inn it missed the step on some cycles, where
bit and bit_b did not cross at all (comparator_loaded bench, extracted, slow, 2026-12-24). The wiring was far from balanced:
out_n carried 25.9 fF and out_p 21.0 fF, inn coupled 2.35 fF to side_n where inp coupled 1.48 fF to side_p, and
side_p coupled 4.3 fF to out_n against 1.5 fF from side_n to out_p. The edge fingers of an ABBA device see other
neighbours than its middle fingers, so its two halves extract differently.

The comparator is now drawn by layout/device_row.tcl as a PMOS row over an NMOS row, each mirrored about the cell's
centre line, with one side of every pair in each half. Nets of a pair share a bus slot, so their tracks are mirror
images. The cross-coupled outputs must cross the centre, so out_p and out_n take two adjacent slots, run over the
same extent, reach both tracks with stubs of equal length and have an avdd shield track on either side. The GDS is
then mirror symmetric except for the vias of the crossing pairs, and the extracted totals are equal within 0.01 fF
(inp and inn 3.89 fF, side_p and side_n 7.19 fF, out_p and out_n 34.77 fF).

A second failure came from the slot rule. Pairs whose stubs came within 2 um of each other at the centre were first
treated as crossing and given two slots without shields, which left side_n with 1.15 fF to tail against 0.51 fF for
side_p, and no common mode resolved 1 mV. Such a pair now shares one slot wherever its two tracks keep 0.21 um
apart.

The input pair is no longer common-centroid. inp and inn are the two middle fingers of one device, so their
centroids are one finger pitch (0.83 um) apart, and the PMOS and NMOS cross pairs are likewise mirrored pairs of
fingers. A cross-quad would need two rows of the pair and is not drawn.

Kick-back in the decision bench
-------------------------------

In a first version of the comparator's own bench, inp was fed through 10k onto the compensation capacitor
(cap_cmim, 8.89 um square) and inn from vcm through 100 ohm. The kick-back then put inp 13 mV above inn at the
decision, far more than the 1 mV step, and the schematic failed the -1 mV cycles (slow, 2026-12-24). The bench now
feeds both inputs through 10k, so that the kick-back is common mode, and keeps the channel's loads on bit and bit_b.
In a first-order loop a static offset of the comparator moves the mean of out and not the density. The
channel benches have not been run with the drawn comparator.
