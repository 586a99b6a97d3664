Non-overlap of the DAC phases
=============================

The first phase generator gave only 2.7 ns of non-overlap at typical and 2.9 ns at fast, against the 5 ns needed at
the fast corner. One 0.5u/4u inverter into about 24 fF carried far more current than estimated.

Each phase is now delayed by two 0.5u/6u inverters, each into a 3 um square cap_cmim (about 13.5 fF). The gap is
11.4 to 12.4 ns over the three corners (`signoff sim` of the dac bench, schematic, 2026-12-22; the dac bench has no
row, so CI does not run it).
