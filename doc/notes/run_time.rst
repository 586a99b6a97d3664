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
