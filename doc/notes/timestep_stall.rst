Timestep stall at the delayed phase edges
=========================================

The whole-channel benches no longer need a second try at a smaller step cap. Two changes keep ngspice's Newton
iterations within reach of the solution where the DAC's delayed edges fall:

- The channel stimulus sets breakpoints through each clock edge (every 0.5 ns) and over the 10 to 65 ns after it
  (every 5 ns), so no step across a delayed phase edge, a strobe edge or a comparator decision is much longer
  than 2 ns. Every bench that includes the stimulus, and the trim command's deck, gets them.
- In each phase delay the long devices with fixed gates sit at the rails and the short switches at the output,
  so an inner node rests on its rail while its switch is open. The MIM load is 6.5 um square (63 fF) to keep the
  non-overlap.

No run below needed a second try, and there is none any more: dhow.run and the trim command fail a run that stalls, and
the whole-channel decks are capped only at their 20 ns print step.

Reproducing a stall
-------------------

A stall is deterministic, and a short deck shows the one that the CI runs met at the slow corner. Take the channel
bench with the extracted core (50 nA, code 32) and the DAC of commit ad00a6b, at ff transistors, -40 C and 3.0 V
with bcs resistors, capacitors and HBTs and vddl 1.08. Keep its ``tran 20n 211.3u 0 5n`` and add ``stop when time
= 1.4u``. It stops with "Timestep too small" at 1.20077 us, 24 ns after the second rising clock edge, after 10.8 s
of analysis. You get the netlist and the header from ``signoff sim signoff/dhow_column.toml channel --corner fast
--out DIR``, stopped once the deck is written, and then edit the header's ``.temp``, ``.param vdd`` and ``.param
vddl``.

The message names the area diode of the photodiode on vin. That is only the last element whose convergence test
ran. Two tools show what happens inside the failing step:

- ``set ngdebug`` before the ``tran`` makes ngspice print "non-convergence, node vref is nan" for each retry.
- A probe in Verilog-A with one port for each named node, whose analog block only calls ``$display`` with
  ``$abstime`` and every port voltage, prints one line for each Newton iteration. Compile it with openvaf and load
  it with an ``osdi`` line in the .spiceinit. It has no branches, so it adds nothing to the matrix, and the
  reproduction stalls at the same point with the same counts with the probe in place.

Cause
-----

The step before the stall is 3.47 ns, and the next try is 4.97 ns across p1's fall. With the old DAC, p1 drove the
top-plate logic directly, and the stack node between the p1 PMOS and the p2 and bit_b PMOS of tcmb sat at 0.69 V,
held to the low tcmb only by devices in weak inversion. As p1 falls inside the step, the p1 PMOS drives current
into that node, whose only conductance is capacitive, and the third iterate puts it at 26.7 V. The kit's PSP model
has no Newton limiting (its Verilog-A calls no ``$limit``), so nothing pulls the iterate back. The excursion spreads
through tcmb and tcm to the top-plate switches, the top plate, vin, the mux selects and the photodiode nodes, which
reach 1e7 V at iteration 72, and iteration 73 is NaN.

ngspice then cuts the step by 8 and tries again, but it leaves the node voltages at the last iterate. Its own
device models predict their first iterate from the stored states, while the OSDI devices read the previous
solution, so every retry starts from NaN. Each of the 13 retries down to 5e-20 s runs its 100 iterations on NaN,
and the run stops. ngspice never runs fewer than 100 iterations a try (itl4 of 5, 8 and 12 gave the same run as the
default), so a diverging try has that long to grow.

The same kind of divergence happens at every corner, about once a cycle, wherever a delayed edge (p1 or p2, the
start of the next phase, the strobe, the comparator's decision) lands inside a step of several nanoseconds. Most
recover, because the retry from a finite iterate at a shorter step still converges. With the top plates on
p1_start and p2_start (commit 9192256) the reproduction runs through, but the divergence remains: it starts at the
inner node of the p1 delay, where the short switch closes onto a node held at vdd - Vt only through the long
device, and at p1_start and tcmb. The delay change alone, without the breakpoints, stalled the same way at 9.50 us
in a 20-cycle run at typical without the step cap: the first try reached 7e4 V and the retry from there went NaN.

Runs
----

Each count is the number of Newton tries with an iterate more than 10 V past a rail in 20 cycles of the channel
bench (extracted core, 50 nA, code 32), from the probe, 2026-12-23. The corner ff, -40 C, 3.0 V is the reproduction's.

.. list-table::
   :header-rows: 1

   * - design
     - step cap
     - typical
     - slow
     - fast
     - ff, -40 C, 3.0 V
   * - DAC of commit ad00a6b
     - 5 ns
     - 25
     - 45
     - 20
     - stalled at 1.20 us
   * - top plates on the start phases (commit 9192256)
     - 5 ns
     - 7
     - 20
     - 1
     - 35
   * - the same
     - none
     - 45
     - 34
     - 21
     - 40
   * - the same
     - 2 ns
     - 0
     - 1
     - not run
     - 0
   * - the same with the breakpoints after each edge, none in the clock ramp
     - 5 ns
     - 1
     - 1
     - 0
     - 0
   * - the same with the breakpoints
     - none
     - 1
     - 1
     - 0
     - 6
   * - breakpoints and the new phase delays (this design)
     - 5 ns
     - 0
     - 0
     - 0
     - 0
   * - the same
     - none
     - 0
     - 0
     - 0
     - 0

The stalls of the CI runs and the whole runs, on the extracted core, 2026-12-23:

.. list-table::
   :header-rows: 1

   * - deck
     - design
     - corner
     - result
   * - the reproduction above
     - DAC of commit ad00a6b
     - ff, -40 C, 3.0 V
     - stalled at 1.20077 us
   * - the same
     - that DAC with the breakpoints
     - ff, -40 C, 3.0 V
     - ran to 1.4 us
   * - the same
     - this design
     - ff, -40 C, 3.0 V
     - ran to 1.4 us with no iterate 10 V past a rail
   * - trim check at 10 nA, code 23, 5 ns cap
     - DAC of commit ad00a6b
     - slow
     - stalled at 141.837 us, as in CI
   * - the same
     - that DAC with the breakpoints
     - slow
     - ran to 142 us
   * - channel bench, 216 cycles, no step cap
     - commit 9192256
     - slow
     - ran through, 983 s
   * - the same
     - this design
     - slow
     - ran through, 963 s
   * - the same
     - this design
     - typical
     - ran through, 667 s
   * - channel bench, 216 cycles, 5 ns cap
     - this design
     - slow
     - ran through, 1071 s
   * - trim check at 10 nA, code 23, 5 ns cap
     - this design
     - slow
     - ran through 211.3 us, 1056 s
   * - trim check at 90 nA, code 23, 5 ns cap
     - this design
     - slow
     - ran through 211.3 us, 1041 s

The figures of the whole runs did not move with the step cap. At slow the residue-corrected density was 0.45595
with the 5 ns cap and 0.45598 without it (0.455 plain, -4.5 %FS untrimmed, as with commit 9192256 alone). At
typical without the cap it was 0.495 (0.5 %FS), and the supply current 30.0 uA, 1.4 uA above the last CI run because
of the larger delay loads.

Run cost
--------

The breakpoints add about 55 accepted timepoints a cycle and the new delays remove about 35 rejected ones, so the
Newton iterations a cycle fall slightly. Without the step cap a cycle takes about 115 fewer accepted timepoints
and 8% fewer iterations. The figures below are from ``rusage`` over 20-cycle runs of the channel bench (extracted
core, 50 nA, code 32, one thread), 2026-12-23, on a machine shared with other runs, so the CPU seconds carry about
15% of noise and the iterations are the steadier figure.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - step cap
     - CPU s a cycle
     - accepted a cycle
     - rejected a cycle
     - iterations a cycle
   * - commit 9192256
     - typical
     - 5 ns
     - 3.94
     - 633
     - 210
     - 2936
   * - this design
     - typical
     - 5 ns
     - 4.06
     - 687
     - 177
     - 2843
   * - commit 9192256
     - typical
     - none
     - 3.73
     - 515
     - 213
     - 2765
   * - this design
     - typical
     - none
     - 3.14
     - 570
     - 177
     - 2614
   * - commit 9192256
     - slow
     - 5 ns
     - 5.02
     - 626
     - 200
     - 2907
   * - this design
     - slow
     - 5 ns
     - 4.98
     - 691
     - 178
     - 2889
   * - commit 9192256
     - slow
     - none
     - 4.15
     - 503
     - 200
     - 2715
   * - this design
     - slow
     - none
     - 4.07
     - 575
     - 178
     - 2661

What is left
------------

- The ngspice behaviour is the root of the stall and should go to its developers: after a Newton failure the step
  is cut but the node voltages keep the failed iterate, and OSDI devices start from it. The kit's PSP has no
  ``$limit``. Either fix would let a diverging try recover at a shorter step.
- The strobe delay's 0.5/8 um switching gates still kick strobe_b past the rails (-0.60 V to 4.69 V at fast). This
  is in the converged solution, not a Newton excursion, and it caused no divergence in the runs above.
- With the breakpoints, the 5 ns cap bought nothing against stalls, so the whole-channel decks now cap the step at
  their 20 ns print step, which is ngspice's own limit for them (no cap at all gives the same step).
- The 90 nA trim check of the old DAC, which stalled at 188.715 us in CI, was not rerun with the breakpoints.

Block decks
-----------

The clean-clone CI run of 93514ca (2026-12-24) failed the sndr and model_agreement rows at typical, because the
model_packet block deck stalled at 4.61733 us, 23 ns after a falling clock edge where p2 falls, with ngspice
naming the photodiode on vin. The deck had passed before the PMOS cascode diode and the DAC's start-phase wire loads
changed the step history. It stalled again in a scratch copy of the CI run's deck, but only when run to its whole
stop time, so the step history that leads there matters. The block decks model_packet and model_charge run at the
20 ns cap of the channel decks but had none of the stimulus's breakpoint sources, which keep the step short across
the DAC's delayed phase edges. With the four sources added, the same copy ran through in 38 s of CPU, and the model
bench at typical then gave an SNDR of 54.51 dB. The node whose iterate diverged was not found. The same sources in
the dac bench, which caps its step at 0.2 ns, made it stall at fast at a rising clock edge, so the dac and
packet_supply benches, with their own short caps, keep none.
