Bench photodiode and timestep stalls
====================================

The benches hold each photodiode as the kit's dpantenna (p+/n-well junction, 10 um square) with the light as a current
source beside it. At 1.3 V of reverse bias it holds 57.5 fF at -40 C and 61.0 fF at 105 C, and it leaks 3.90 pA at
-40 C and 4.08 pA at 105 C, of which 3.90 pA is ngspice's gmin across its three junctions (plain ngspice DC and AC runs
of the diode alone, 2026-12-23).

Channel runs stall the ngspice timestep now and then, and ngspice names a photodiode junction as the trouble. The
photodiode is not the cause. In the redesigned channel the stalls come at p1's falling edge
(doc/notes/timestep_stall.rst). Every whole-channel bench runs a stalled run again with a smaller step cap, and the
stall stands in the pending list (timestep_stall).

First photodiodes
-----------------

The first channel run stopped at 33 us with "timestep too small" in the area diode of dantenna, the kit's n+/p-substrate
junction, used as the bench photodiode. The same diode also leaks into the selected channel: a plain ngspice DC run of
the two diodes alone at 1.3 V of reverse bias (2026-12-22) reads 0.10 nA at 27 C and 0.56 nA at 105 C, which the
channel would count as photocurrent, so the benches moved to dpantenna.

With dpantenna the runs still stopped now and then, named at the photodiode's area diode, at a bare vref node or at the
clock pin. Capping the step at 5 ns and decoupling vref and vcm at the pins mended the runs seen then, and ngspice's
`cshunt` option was tried and taken out again. In the CI run of 2026-12-22 the fast-corner trim search still stopped at
5.13 us, with the step at 6e-21 s, named at the area diode of an off channel's dpantenna.

The photodiode is not the cause
-------------------------------

A photodiode of the project's own was tried next, in scratch runs of the channel (plain ngspice with signoff's header,
2026-12-23) and in `signoff sim` of the trim bench at the fast corner, each with the 5 ns step cap unless said:

.. list-table::
   :header-rows: 1

   * - run
     - photodiode
     - result
   * - fast search deck (ff, 27 C, 3.3 V, 90 nA, code 48)
     - dpantenna
     - stalled at 5.128 us, named at channel 2's area diode
   * - the same
     - one diode with dpantenna's area junction, no series resistance
     - ran through 7 us; in the trim bench the search runs at codes 32, 48 and 41 ran through
   * - typical, 50 nA, no step cap
     - the same diode
     - stalled at 18.82 us, named at the selected photodiode
   * - the same
     - that diode without its recombination term
     - ran through 19.5 us
   * - trim bench at fast
     - that diode without its recombination term
     - the code 41 search run stalled at 15.88 us, named at channel 1's diode; ``itl4=100`` stalled there too
   * - that code 41 deck
     - a plain 60 fF capacitor
     - ran through 25 us
   * - trim bench at fast
     - a diode with no capacitance beside a plain capacitor
     - the code 42 search run stalled at 16.855 us, named at channel 0's diode
   * - that code 42 deck
     - the plain capacitor alone, no diode
     - stalled at 16.855 us as well, named at node vref
   * - that code 42 deck
     - a diode with no capacitance beside a plain capacitor, trap in place of gear
     - stalled at 1.22 us
   * - that code 42 deck, 2 ns step cap
     - a diode with no capacitance beside a plain capacitor
     - ran through 20 us

With no junction on the photodiode nodes at all, the code 42 deck stalled at the same time to the nanosecond, so the
stall comes from elsewhere in the channel. ngspice names the last element or node whose convergence test failed, not
the cause: here that was a photodiode junction whenever there was one, and node vref when there was none. The stalls
at typical and fast all came 45 to 70 ns after a rising clock edge, in the smooth recovery of vin after a transfer
(vin falling back through about 1.35 V), with the step at 6.25e-21 s in the end.

The benches are back on dpantenna, the kit's junction that the CI run of 2026-12-22 had run through every plain deck
with.

Workaround in the trim command
------------------------------

A trim search or check run that stops with "timestep too small" is started again with the step capped at 2 ns in place
of 5 ns, and a run that stalls again fails the bench. The trim bench prints the step cap that each run ran through
(step_cap_*_ns) beside its CPU time, which adds up both tries. A 2 ns cap makes a run about a third longer, so it is
kept for runs that need it. The plain decks (channel, dark, inl, dark_recovery) have no such second try, because a
deck that prints an ngspice error is void.

Next
----

The cause must be found in the channel itself: a node with too little capacitance, or a device whose charge is not
smooth, in the path that settles after a transfer. The run-time redesign of the channel changes that path, and the
stall stays in the pending list until no run needs a second try.

Later
-----

The cause was found at the DAC's delayed phase edges, not at the photodiode (doc/notes/timestep_stall.rst). The
second try is gone: a run that stalls now fails its bench.
