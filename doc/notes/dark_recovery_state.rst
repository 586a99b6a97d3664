Dark recovery staged from the rail
==================================

The dark_recovery bench now starts its channel change from the state that a dark channel reaches after
milliseconds of leakage into vin. Out sits at its floor, and vin has left vcm and rests on the p+ junctions of
the PMOS switches on vin, which carry the bench's 20 nA into their wells at avdd. While every bit is a zero
nothing else touches vin, so this clamp is the end of the drift. The earlier bench changed channels 9.5 cycles
after the release, with out still 0.3 V above its floor at slow and typical and vin still held at vcm.

The state is set by initial conditions on vin (0.6 V above avdd) and out (0 V), with the operating point solved
under them and rst held low from the start. vin falls onto the clamp within about 1 us and holds within a few mV
until the change at cycle 3. Scratch runs of 20 us without the change settled at 3.410 V at slow and 3.747 V
at fast, the values that the bench finds at the change. The three corners cost 138 s of CPU, against 305 s for
the earlier bench.

.. list-table:: dark_recovery, extracted core, signoff sim on branch recovery, 2026-12-24
   :header-rows: 1

   * - corner
     - out before the change (V)
     - vin before the change (V)
     - vin_offset_v (V)
     - recovery_cycles
     - CPU (s)
   * - typical
     - 0.0001
     - 3.590
     - 2.290
     - 0
     - 43.4
   * - slow
     - 0.0001
     - 3.410
     - 2.110
     - 0
     - 55.9
   * - fast
     - 0.0001
     - 3.748
     - 2.448
     - 0
     - 38.3

The bench's ideal source keeps pushing vin up to the forward junctions. Leakage from those same junctions would
fade as vin nears avdd, so a real channel stops somewhat lower, and the bench takes the farther state.

Failures on the way
-------------------

- With rst low, the operating point failed at every corner ("Transient op failed, timestep too small" after
  gmin and source stepping). The inner nodes of the series trim weights (chain1a, chain1b, chain2) have no DC
  path once rst is low. They are now given their reset value, vcm, as initial conditions.
- With out at 0 V, the operating point left the strobed comparator unresolved (out_p at 1.24 V at fast), and
  the first decision of the transient came out a one. Its top plate took vin from the clamp to 3.33 V at fast,
  so the change found vin 0.27 V short of its rest. The comparator now starts resolved to a zero.

What is left out
----------------

The change rests on an ideal 20 nA source in place of the real junctions, and on the trim chains' charge at
their reset value, which a long dark spell without rst can move.
