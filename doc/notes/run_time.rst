Run time of the whole channel
=============================

One whole-channel run of 16 + 200 cycles at typical took about 22 minutes of one thread (`signoff sim` of the channel
bench, 2026-12-22), against the 3 minutes planned. With the step capped at 5 ns it takes about 23 minutes at typical
and 51 minutes at slow (the trim bench's 10 nA runs in the CI run of 2026-12-22), against 5 minutes planned at any
corner. The first run with a 1 ns print step stopped at the 30-minute limit.

A 6.2 us run at typical was taken apart in plain ngspice. It costs about 580 accepted and 230 rejected timepoints a
clock cycle, at about 1.55 ms of device evaluation for each Newton iteration. The points follow the count of logic
transitions in a cycle (about 40 gates in six bursts after each clock edge), not their speed: slower drivers in the DAC
added points. All rejected points are rejected on local truncation error, not on Newton failures. The blocks that never
switch in this bench (the mux decoder and three level shifters) take 38% of the time. `.option klu` saves 1 to 3%.
Looser tolerances (reltol 1e-3, trtol 20, chgtol) stall the timestep and were not used.

The print step is now 20 ns, and the benches that use residue-corrected densities count fewer cycles: 100 for dark
and 32 for inl. A faster channel needs fewer logic stages a cycle (the strobe and clock paths) and a smaller mux
decoder. Until then the run time stands in the pending list.

CI run of 2026-12-23
--------------------

The trim bench prints the CPU time of each of its runs. In the CI run of 2026-12-23 (schematic, 8 cores, every other
bench running beside it) the 216-cycle check runs took 1239 and 1241 s at typical (5.7 s a cycle), 3015 and 3047 s at
slow (14 s a cycle) and 1249 and 1237 s at fast. A 48-cycle search run took 260 to 280 s at the trim conditions. The
three fast-corner search runs that stalled and ran again at a 2 ns step cap cost 348, 631 and 566 s with both tries.
`.ci/run` took 66 minutes of wall time, and the signoff process with its children used 458 minutes of CPU (read from
its process accounting just before it ended).

A 30 us scratch run at typical and 50 nA with a project photodiode in place of dpantenna (plain ngspice, 2026-12-23)
cost 194 s with the 5 ns step cap and 176 s without it, at 21429 and 17447 accepted timepoints. The cap therefore
costs about a tenth of a run, but it was not dropped, because no whole run at every corner was made without it.
