Bench photodiode
================

The benches hold each photodiode as a model of the project's own (benches/photodiode.spice), with the light as a
current source beside it. It is the kit's p+/n-well area junction of a 10 um square, split in two: a diode with the
junction's saturation current and no capacitance, and a plain capacitor with the junction's capacitance at 1.3 V of
reverse bias and its temperature coefficient. At 1.3 V the pair holds 57.5 fF at -40 C and 61.0 fF at 105 C, as the
kit's dpantenna of the same size does, and leaks 0.001 fA at -40 C and 0.18 pA at 105 C beside the 1.30 pA that
ngspice's gmin adds across the junction (plain ngspice DC and AC runs of both, 2026-12-23). The kit junction's
capacitance falls by 5% from 1.3 to 1.65 V, the highest that vin reaches after a transfer, and the model leaves that
out.

How it came to this
-------------------

The first channel run stopped at 33 us with "timestep too small" in the area diode of dantenna, the kit's n+/p-substrate
junction, used as the bench photodiode (10 um square). Every looser tolerance that was tried stopped it sooner. The
same diode also leaks into the selected channel: a plain ngspice DC run of the two diodes alone at 1.3 V of reverse bias
(2026-12-22) reads 0.10 nA at 27 C and 0.56 nA at 105 C, which the channel would count as photocurrent.

The benches then used dpantenna, the kit's p+/n-well junction, with the same 10 um square. With it the runs still
stopped now and then with "timestep too small", at the photodiode's area diode, at a bare vref node or at the clock pin,
in about one run in three. Capping the step at 5 ns and decoupling vref and vcm at the pins mended most of those, and
ngspice's `cshunt` option was tried and taken out again. In the CI run of 2026-12-22 the fast-corner trim search still
stopped at 5.13 us, with the step at 6e-21 s, at the area diode of an off channel's dpantenna.

Cause
-----

The stalls follow the junction capacitance, not the series resistance that dpantenna puts in front of its diodes. These
scratch runs of the channel (plain ngspice with signoff's header, 2026-12-23) show it:

.. list-table::
   :header-rows: 1

   * - run
     - photodiode
     - result
   * - fast search deck (ff, 27 C, 3.3 V, 90 nA, code 48), 5 ns cap
     - dpantenna
     - stalled at 5.128 us, named at channel 2's area diode
   * - the same
     - one diode with dpantenna's area junction, no series resistance
     - ran through 7 us; in the `signoff sim` of the trim bench the search ran codes 32, 48 and 41 through
   * - typical, 50 nA, no step cap
     - the same diode
     - stalled at 18.82 us, named at the selected photodiode
   * - the same
     - the same diode without its recombination term
     - ran through 19.5 us
   * - `signoff sim` of the trim bench at fast, 5 ns cap
     - the diode without its recombination term
     - the code 41 search run stalled at 15.88 us, named at channel 1's diode; ``itl4=100`` stalled there too
   * - that code 41 deck, 5 ns cap
     - a plain 60 fF capacitor
     - ran through 25 us

Both stalls at typical and fast came in the smooth recovery of vin after a transfer, with vin falling through about
1.35 V, and no node did anything unusual there. ngspice counts a diode as converged only when its current, charging
current included, moves by less than reltol of itself plus abstol (1 pA) between Newton iterations. On a photodiode
node that barely moves, with about 60 fF and a step of a few ns, that asks the node voltage to settle within tens of
nanovolts, far tighter than the node's own tolerance of 1 uV, and each rejected step makes the next one tighter. A
plain capacitor has no such test, so the model carries the junction's capacitance on one.

Fix
---

The benches and the trim command include benches/photodiode.spice, one copy for all of them. The 5 ns step cap and the
decoupled references stay, because neither was tried out over whole runs at every corner.
