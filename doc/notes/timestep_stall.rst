Timestep stall at the p1 edge
=============================

Whole-channel runs of the redesigned channel stopped with "Timestep too small", the step at 6.25e-21 s, named at the
area diode of the selected photodiode (or at node vref when the photodiodes and the pin decoupling were plain
capacitors). Every stall came 27 to 29 ns after a rising clock edge at typical and slow and 20 ns after it at fast,
which is where p1 falls. On that edge p1 opened the bottom-plate switch to vss and, as the comparator strobe, reset the
comparator.

The cause is not fully found. The step before the edge is about 2.5 ns, and a step across p1's fast edge fails Newton.
Once the step has shrunk, the photodiode's convergence test can no longer pass: ngspice's diode test (dioconv.c) compares
the current with a prediction whose conductance includes the junction capacitance over the step, so it tightens as
the step falls, and the step ends at the floor that ngspice allows, 1e-11 of the 5 ns cap (traninit.c). The runs below
are plain ngspice with signoff's header, 216 cycles of the channel bench at 50 nA, one thread, 2026-12-23.

.. list-table::
   :header-rows: 1

   * - change from the design of commit 190947d
     - corners run
     - result
   * - none (gear, reltol 1e-4, 5 ns cap)
     - typical
     - stalled at 12.9 us
   * - no step cap
     - typical
     - stalled at 74.4 us
   * - gmin 1e-15
     - typical, fast
     - stalled at 69.6 and 72.5 us
   * - rshunt 1e12, no step cap
     - typical
     - stalled at 41.2 us
   * - abstol 1e-14
     - typical, slow
     - both stalled
   * - trap in place of gear
     - typical, slow, fast
     - all three stalled within 20 us
   * - KLU in place of Sparse
     - typical (dark_recovery)
     - stalled at 2.18 us, where Sparse ran through
   * - photodiodes and pin decoupling as plain capacitors
     - typical, slow
     - both stalled
   * - bottom-plate switch to vss opened about 5 ns after p1 falls
     - typical, fast
     - both ran through
   * - comparator strobe about 5 ns after p1
     - typical, fast
     - both ran through
   * - comparator strobe about 2 ns after p1
     - typical, slow, fast
     - typical and fast ran through; slow stalled at 97.9 us, and a `signoff sim` of the channel bench at slow on
       the extracted core stalled at 127.2 us
   * - comparator strobe about 5 ns after p1 (the design now), extracted core
     - slow at 50 and 90 nA
     - both ran through

The bottom plates must open before the top plates, so the comparator's strobe was moved instead: a weak inverter
delays it from p1 by about 5 ns, still 5.4 ns before p2 rises at slow and 5.2 ns at fast (dac bench). That did not
remove the stall. In a CI check run of commit 67fb408 (2026-12-23, extracted core) three runs at slow stalled at the 5
ns cap: the dark bench at 55.9 us and the trim checks at 10 and 90 nA at 141.8 and 188.7 us, each 29 to 30 ns after a
rising clock edge, where p1 falls, 5 ns before the strobe. Every other whole-channel run of that CI run went through
at 5 ns. So the comparator's reset is not the trigger, and the event at p1's falling edge stays unexplained.

Each whole-channel bench therefore runs through dhow.run, which runs a stalled deck again with the step capped at 2
ns and then 1 ns, as the trim command does, and prints the cap that the run needed (step_cap_ns). The three runs
went through at the second try, at 2 ns, and with both tries they cost 1109, 2204 and 2434 s of CPU, of which the
stalled tries had taken 358, 862 and 1144 s. The final CI run of commit 7eb0783 stalled at the same three places. The stall stands in the pending list (timestep_stall) until no run needs the second try.
