Run time of the whole channel
=============================

A whole-channel run is the unit of CI's cost. Each MOS is evaluated at every Newton iteration, and every logic edge
costs timepoints, so the channel is sized for simulation cost as for power. The budget is at most 1.9 s of one
thread a clock cycle at typical on the extracted core (7 minutes for 16 + 200 cycles, 15 at slow), and under 200
minutes of CPU for the whole of CI.

How the figures are made
------------------------

Each figure below is a plain ngspice run of the channel bench with signoff's header for the corner (gear, reltol
1e-4, the step capped at 5 ns, one thread), 20 cycles at 50 nA unless said, read from ngspice's ``rusage all``:
transient analysis time over the cycles run, accepted and rejected timepoints a cycle, Newton iterations a timepoint
and device load time an iteration. The scratch script built the deck from the bench and the leaf netlists and
replaced the bench's control lines with one ``tran`` and ``rusage all``. CPU time a cycle depends on how busy the
machine is: the load time an iteration read 0.75 ms with one or two runs on the machine's 8 cores and up to 0.95 ms
with eight, at the same iteration count.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - CPU s a cycle
     - accepted a cycle
     - rejected a cycle
     - iterations a point
     - ms an iteration
     - MOS
   * - before (commit 9ca1e2c)
     - typical
     - 6.67
     - 699
     - 232
     - 3.34
     - 1.78
     - 393
   * - before
     - slow
     - 14.70
     - 690
     - 234
     - 3.35
     - 1.89
     - 393
   * - redesign, 6 um delays (first cut of commit 190947d)
     - typical
     - 2.40
     - 577
     - 182
     - 3.33
     - 0.81
     - 193
   * - the same
     - slow
     - 3.00
     - 561
     - 166
     - 3.35
     - 0.81
     - 193
   * - commit d500edc, schematic integrator, busy machine
     - typical
     - 3.05
     - 643
     - 219
     - 3.49
     - 0.86
     - 197
   * - the same
     - slow
     - 3.97
     - 637
     - 206
     - 3.57
     - 0.81
     - 197
   * - commit d500edc, extracted integrator, busy machine
     - typical
     - 3.14
     - 621
     - 204
     - 3.50
     - 0.90
     - 213
   * - the same
     - slow
     - 4.51
     - 620
     - 200
     - 3.56
     - 0.92
     - 213

The design of commit 7eb0783 (strobe 5 ns after p1) was measured again in its CI run of 2026-12-23 rather than in a
20-cycle scratch run: the channel bench, 216 cycles on the extracted core with CI's other jobs beside it, took 799 s
at typical (3.70 s a cycle) and 1208 s at slow (5.59 s a cycle), from the CPU that dhow.run printed. The busy machine
accounts for most of the rise over the table's figures.

At slow the matrix factorisation, not the device load, made the old channel slow: 160 of its 294 s. It is 17 of 60 s
in the first cut of the redesign.

The redesign
------------

The transient benches now simulate dhow_modulator, the channel without the sel and rst level shifters, except
dark_recovery, which runs the whole channel. The mux decoder is two inverters and a NAND and an inverter a channel,
without break-before-make delays (44 MOS in place of 112). The trim is static: a trim bit joins its weight's bottom
plate to the main bottom plate or holds it on vss, so one switch pair moves each cycle and the six weight drivers
are gone (46 MOS in the DAC logic in place of about 180). Each phase has one delay stage, and p1 and p2 drive the
bottom-plate switches directly. The later mends of the review (current-starved delays and a delayed comparator
strobe) added 8 MOS and about 60 timepoints a cycle.

The timepoints follow the edges. In a 216-cycle run of commit d500edc at typical (schematic integrator) 653 points
were accepted a cycle: 117 within 5 ns of the two clock edges (the clock's own inverter, the phase starts and the
clock's level shifter), 147 at p1 falling and p2 rising with the packet, 204 at p2 falling and p1 rising with the
comparator's decision, and about 185 on the 5 ns step cap between them.

Settings
--------

Settings were tried on 20-cycle runs at typical and kept only if they also held over whole runs at every corner.

.. list-table::
   :header-rows: 1

   * - setting
     - result
   * - no step cap
     - 10% fewer iterations; whole runs stalled at typical (74 us, 41 us with rshunt)
   * - reltol 2e-4, no cap
     - 10% fewer iterations in 20 cycles; not run whole
   * - reltol 5e-4 or 1e-3 with chgtol 1e-15
     - stalled within 20 cycles
   * - trtol 20
     - stalled at 1.2 us
   * - KLU
     - 3% faster at typical and 26% at slow, but stalled the dark_recovery deck at 2.18 us where Sparse ran through
   * - bypass
     - no change in iterations or time
   * - gmin 1e-15, rshunt 1e12, abstol 1e-14, trap
     - no saving, and whole runs still stalled

None was adopted. The step cap stays at 5 ns, and a stalled whole-channel run is run again at 2 ns and then 1 ns
(doc/notes/timestep_stall.rst).

Three attempts
--------------

1. The redesign above took a cycle from 6.67 to 2.40 s at typical and from 14.70 to 3.00 s at slow, on the
   schematic and a quiet machine, by halving the MOS and cutting a third of the timepoints.
2. The simulator settings of the table above gave at most 10% and stalled whole runs, so none was kept.
3. The extracted core's cost was measured and cut at the source: its parallel array units, merged into one device a
   group with the same area and perimeter in a scratch netlist, saved 4% at typical (3.00 against 3.14 s a cycle);
   the extraction as signoff writes it adds only 3% over the schematic at typical and 14% at slow (4.51 against
   3.97 s a cycle), so the drawn core is not where the time goes. The merged netlist was not adopted.

What is left is the cost of the edges themselves: about 650 accepted and 210 rejected timepoints a cycle at 3.5
iterations each, on about 210 PSP transistors at 0.8 to 1.1 ms an iteration. Reaching 1.9 s a cycle with CI's
eight jobs running side by side would need half the timepoints of a channel whose every block already switches only
what it must, so the budget is out of reach for this channel and the kit's models, and it stands in the pending list
(run_time) with the figures of the last CI run, which the README gives.

The model and the decimator
---------------------------

The model, agreement, decimator and flow benches changed no block of the channel. In the CI run of 7d99106 on
2026-12-23 the model bench (five block decks) took 92 s of CPU at typical, 102 s at slow and 92 s at fast, and the
agreement bench 448, 625 and 445 s, of which 16 + 100 whole-channel cycles are about 3.0 s a cycle at typical and 4.5 s
at slow. The channel bench took 687 s at typical and 1006 s at slow in the same run (3.2 and 4.7 s a cycle). CI took
45 minutes of wall time and 270 minutes of CPU in all.

The stall's fix and the counted cycles
--------------------------------------

The DAC's top plates moved to the phases before the delay stages, the phase delays now hold their inner nodes on the
rails, and the stimulus sets breakpoints after each clock edge (doc/notes/timestep_stall.rst). With no stall left,
the retry at smaller step caps is gone and the whole-channel decks cap the step only at their 20 ns print step. The
figures below are from ``rusage`` over 20-cycle runs of the channel bench (extracted core, 50 nA, code 32, one
thread) on a shared machine, 2026-12-23; the iterations are the steadier figure.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - step cap
     - CPU s a cycle
     - accepted a cycle
     - rejected a cycle
     - iterations a cycle
   * - top plates on the start phases (commit 9192256)
     - typical
     - 5 ns
     - 3.94
     - 633
     - 210
     - 2936
   * - the stall's fix (commit decc3c1)
     - typical
     - none
     - 3.14
     - 570
     - 177
     - 2614
   * - top plates on the start phases (commit 9192256)
     - slow
     - 5 ns
     - 5.02
     - 626
     - 200
     - 2907
   * - the stall's fix (commit decc3c1)
     - slow
     - none
     - 4.07
     - 575
     - 178
     - 2661

The counted cycles of the residue-corrected benches were chosen from their measured precision. Over windows of N
cycles of a 200-cycle channel run at 50 nA (typical and slow, 2026-12-23) the corrected density spread by 0.014 %FS
at N = 16 and 0.010 %FS at N = 32 (one standard deviation), so the agreement bench counts 32 cycles in place of 100.
At 2 nA a one comes every 46 to 51 cycles, so the dark bench counts 64 cycles in place of 100, and windows of 40 to
100 cycles of one fast run read the same density within 0.02 %FS. The trim search counts 16 cycles after a settle of
10 in two runs (doc/notes/trim_search.rst). The rows' own counts are kept: the channel bench and the trim checks
count 200 cycles after a settle of 16.

In the clean-clone CI run of decc3c1 (2026-12-23) the channel bench took 765 s at typical (3.54 s a cycle), 1,090 s at
slow (5.05 s) and 760 s at fast, with up to 13 ngspice runs on 8 cores for its first 25 minutes. CI took 37 minutes
of wall time and 222 minutes of CPU, against 52 minutes and 298 minutes for commit ad00a6b. The budget of 1.9 s a cycle
and 180 minutes of CPU are still missed, and run_time stays in the pending list. What is left is the cost of the edges
themselves at about 2,600 Newton iterations a cycle on about 200 PSP transistors.

Changes of 2026-12-24
---------------------

The PMOS cascode bias diode of the OTA was widened from 1 to 1.75 um, the bias output and the DAC's start phases got
estimated wire loads, and two benches were added: the model's held-charge block deck (about 22 s a corner, run by
the model and agreement benches) and the over_range bench (66 cycles at fast alone, 162 s). The dark_recovery bench
now starts from the rail at cycle 3, so it runs 13 cycles a corner (145 s in all, against 305 s). In the clean-clone
CI run of 63a1e10 the channel bench took 772 s at typical (3.57 s a cycle), 1,110 s at slow (5.14 s) and 778 s at
fast, while three helpers' layout runs and a whole-channel bench shared the machine. CI took 41 minutes of wall time
and 235 minutes of CPU. The cost of a cycle did not move by more than the machine's load explains, and run_time
stays in the pending list.

With the switching blocks drawn
-------------------------------

The DAC, the comparator and the level shifters were then drawn, and every whole-channel bench simulates their
extracted netlists (capacitance only, no resistance). The channel bench of the clean-clone CI run of d4d3d2b took
828 s at typical (3.83 s a cycle, against 3.57 s with the schematics and their estimated loads) and 1,343 s at
slow (6.22 s, against 5.14 s), and 841 s at fast. The whole-channel benches of signoff/dhow_column.toml took
15,000 s of CPU against 12,914 s, 16% more, and CI took 48 minutes of wall time and 282 minutes of CPU, with a
helper's layout runs on the machine beside it. The extracted nets add coupling capacitors between nets, and the
drawn comparator's kick-back is five times the schematic's; either may cost iterations at the edges, but the
iteration counts of the two runs were not compared. No cut of the drawn blocks' wiring was tried for its cost.

Estimated routes, and a slower machine
--------------------------------------

The estimated routes between the drawn blocks (commit f6ad607) were measured in 20-cycle scratch runs of the channel
bench (the extracted netlists of the CI run of 55b33ae, 50 nA, code 32, one thread, ``rusage all``), with and without
the route capacitors, two runs side by side on an otherwise idle machine on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - CPU s a cycle
     - iterations a cycle
     - ms an iteration
   * - without the routes (spice/dhow_channel.spice of 3749d53)
     - typical
     - 5.18
     - 2,551
     - 2.03
   * - with the routes (55b33ae)
     - typical
     - 5.44
     - 2,631
     - 2.07
   * - without the routes
     - slow
     - 8.14
     - 2,695
     - 3.02
   * - with the routes
     - slow
     - 8.40
     - 2,674
     - 3.14

The routes move the iterations a cycle by at most 3%, and the count is that of the earlier records (about 2,600).
An iteration took 2.1 ms at typical on this machine with one other run beside it. The channel bench of d4d3d2b took
3.83 s a cycle with CI's other jobs beside it, about 1.5 ms an iteration if its cycle held the same count, which
that run did not record. The rise below is most likely the machine's, not the circuit's.

The clean-clone CI run of 55b33ae on 2026-12-24, with nothing else on the machine, took 93 minutes of wall time on
8 cores and 622 minutes of CPU (619 user, 2 system), with a load average near 11 when read twice during the run. Its
channel bench took 2,066 s at typical (9.56 s a cycle), 2,851 s at slow (13.2 s) and 2,054 s at fast, 1.6 to 1.8
times the cost a cycle of the 20-cycle runs. CI's runs did not count their iterations, so how much of that is the
load and how much the longer run is not known. The benches of signoff/dhow_column.toml, added over corners and samples: trim 14,128 s,
channel 6,971 s, dark 5,487 s, inl 2,592 s, agreement 2,532 s, model 1,101 s, dark_recovery 397 s and over_range
396 s. On 2 cores 622 minutes of CPU would need at least 311 minutes, and on this machine's 8 cores CI came within
27 minutes of the 120 after which it lands nothing.
