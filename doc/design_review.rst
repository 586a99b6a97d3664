Design review
=============

The plan of the channel was reviewed before any circuit was designed, by reading and by hand or numpy calculation, and
a second reading later added two cases (S1 and S2). The first channel to land was read again as netlists, waveforms
and run times, which added R13 to R17, and later landings added R18 to R35. The table keeps each fault that held, its severity, the fix and the
test or run that covers it. "Not built yet" marks a cover whose part comes later; every such part stands in the pending
list (signoff/pending), which ``make test`` prints.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The quantizer step was taken as half a packet, so the analytic SQNR at -3 dBFS and R = 64 read 53.8 dB instead
       of 47.8 dB, and single bit-true records spread by several dB with tone and phase.
     - serious
     - The model's linear path is tested against 47.8 dB within 1 dB, and the SNDR row runs the bit-true model at a
       coherent tone near 1 kHz, averaged over four start phases.
     - tests/test_model.py (the linear path within 1 dB of 47.8 dB) and row sndr.
   * - R2
     - A beta multiplier stuck at zero settles to a steady leakage current, so a start-up row taken against the run's
       own final value passes.
     - serious
     - The bias bench takes its reference from the started operating point (nodeset) and prints the run's length when
       the current never comes within 5%.
     - Row bias_startup; fault bias_no_startup, which removes the start-up device and must fail that row.
   * - R3
     - Cint is the only path from out to vin, so in the operating point out rails and the first 17 to 94 cycles return
       stale packets.
     - serious
     - rst across Cint is held through the operating point and released at the falling clock edge after cycle 8; the
       chains' inner nodes are reset with it.
     - Every channel bench prints out_first_v, out at the first counted decision.
   * - R4
     - Phase margin read in one switch state; the feedback factor is 0.67 in p2 with a one, 0.86 in p1 and 1.0 in
       reset.
     - serious
     - The ota bench runs AC in p1, p2 with a zero, p2 with a one and reset, and reports the smallest gain and margin.
     - Rows ota_gain and ota_phase_margin.
   * - R5
     - Six 200-cycle counts of a linear channel with 2.3% gain error read 0.70% FS endpoint INL.
     - moderate
     - The inl, dark and agreement benches use residue-corrected densities.
     - Rows inl, dark_error and model_agreement; unit tests of the correction (tests/test_density.py).
   * - R6
     - A trim at 50 nA with a 0.2% bow leaves -0.32% FS at 90 nA.
     - moderate
     - The trim gain is measured at 90 nA.
     - The trim bench.
   * - R7
     - The untrimmed packet at the fast corner is 0.902 of nominal, 5.3 to 5.6% FS at 50 nA.
     - moderate
     - The mid-code packet is centred 1% above nominal at typical (main packet plus weight 6, 82.2 fF at 1.2 V).
     - Rows channel_error_typical and channel_error_untrimmed.
   * - R8
     - A 1.14 um square cap_cmim is under the 1.30 um2 minimum; the smallest legal unit is 2.2% of a packet.
     - moderate
     - The two smallest trim weights are series chains of legal units, each inner node reset to vcm with rst.
     - The trim bench's code at each corner, and DRC and LVS of the drawn core (signoff/dhow_integrator.toml).
   * - R9
     - A strobe on the edge that ends the transfer let kick-back move 0.6 to 1.4% of a packet and let the bit change
       inside p2 at the fast corner.
     - moderate
     - The comparator evaluates on the rising edge of p1 and resets on the rising edge of p2.
     - The channel bench prints strobe_gap_ns, from p2 falling to the strobe, at each corner.
   * - R10
     - Codes after reset, over-range and a select change were flagged valid.
     - moderate
     - sel is synchronous with matched latency, rst reaches the decimator through a fifth level shifter, and the
       first two codes after each event, and every code of 4096 with the two that follow, are flagged.
     - Row decim_bench, with cases for each flag and the planted fault decim_one_code_short; row decim_reset; the
       fifth level shifter is in the channel.
   * - R11
     - The CI run count left out mismatch samples and planted faults.
     - moderate
     - Faults aim at short benches and run times are recorded.
     - Run times in the README.
   * - R12
     - With vcm at 1.5 V, out reached 2.5 V with the bottom-plate kick at the slow corner.
     - minor
     - vcm is 1.3 V and the OTA has a PMOS input pair.
     - The channel bench prints out_min_v and out_max_v at each corner.
   * - S1
     - The DAC can only pull out down, so a net current into vin on a dark channel (an offset of -0.1 nA, inside the
       budget at 2 nA) drives out to its low rail within milliseconds. After a switch to a channel at 2 nA, out climbs
       about 7.8 mV a cycle, so the first one comes some 160 cycles later and the third code after the switch reads
       0, flagged valid, instead of about 82.
     - serious
     - rst rises with every change of sel and falls a quarter period after the next falling clock edge, so Cint is
       shorted and out is at vcm at the first decision on the new channel (the README's rule for a channel change).
     - Rows dark_recovery_cycles and dark_recovery_rail of the project's own, at every corner. Without the reset pulse
       the same deck at typical counted all nine decisions after the change out of range (plain ngspice, 2026-12-23).
   * - S2
     - A 10 us supply ramp can start a beta multiplier whose start-up circuit is dead, through the gate line's lag, so
       the start-up row passes; a slow ramp would leave it at zero current.
     - serious
     - The bias bench also starts a copy with avdd settled and its mirror nodes at the zero-current state, and
       startup_us is the longer of the two starts.
     - Row bias_startup; fault bias_no_startup fails that row.
   * - R13
     - One run of 16 + 200 cycles took 23 minutes of one thread at typical and 51 at slow, and CI took 77 minutes with
       the schematic alone (CI run of 2026-12-22). A 6.2 us plain ngspice run at typical spent 38% of its time in
       blocks that never switch there.
     - serious
     - The channel was redesigned for simulation cost (193 MOS in the transient benches in place of 393, static trim,
       one delay stage a phase), which took a cycle from 6.7 to about 2.4 s at typical and from 14.7 to about 3 s at
       slow on an idle machine. The budget of 1.9 s a cycle is still missed.
     - Run times in the README and doc/notes/run_time.rst. The miss stands in the pending list (run_time).
   * - R14
     - The third code after a switch can hold bits from two cycles after it, so an integrator railed low by a dark
       channel gives a wrong code flagged valid. This is case S1 seen from the decimator.
     - serious
     - The reset pulse with every channel change (see S1), and the decimator's flags for the two codes after it.
     - Rows dark_recovery_cycles and dark_recovery_rail; the switch cases of the decimator bench at bits 0, 1, 62
       and 63 of a window.
   * - R15
     - In the CI run of 2026-12-22 a fast-corner trim search run stopped with "timestep too small" at 5.13 us, named
       at the area diode of an off channel's dpantenna, so the trim rows printed no figure there.
     - moderate
     - Not fixed at its cause. Scratch runs of 2026-12-23 show that the photodiode is not the cause: with no junction
       on the photodiode nodes the same deck stalled at the same time (doc/notes/bench_photodiode.rst). In the
       redesigned channel the stalls come at p1's falling edge (doc/notes/timestep_stall.rst). Every whole-channel
       bench runs a stalled deck again at a 2 ns and then a 1 ns step cap, and prints the cap that it ran through.
     - Every whole-channel bench in CI. The stall stands in the pending list (timestep_stall).
   * - R16
     - The trim command carries its own copy of the channel stimulus, so a change to one bench leaves the trim rows
       on another stimulus.
     - minor
     - One stimulus (benches/stimulus.sp) with parameters for the current, the trim code and the channels, and one
       instance file each for the channel with and without its control shifters. The trim command writes only those
       parameters and its control lines around them.
     - Reading the benches; tests/test_trim.py checks the deck that the trim command writes.
   * - R17
     - With the clock held low while a lit channel is selected, the photocurrent rails out at avdd, and extra ones
       follow once the clock returns, in codes that would be flagged valid.
     - moderate
     - The clock must run whenever a lit channel is selected, and rst must follow any gap.
     - The README's and the datasheet's usage rules.

Review of the changed channel
-----------------------------

The channel redesigned for simulation cost was reviewed as a changed plan, by reading its netlists and by simulation
(`signoff sim` of the dac, dark_recovery and ota benches and scratch whole-channel runs of up to 40 cycles, 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The channel bench stalled the timestep at slow at 15.9 us, 88 ns after a rising clock edge, so three rows got no
       figure there.
     - serious
     - Not fixed at its cause. The stalls come at p1's falling edge; delaying the comparator's strobe from p1 did not
       remove them (doc/notes/timestep_stall.rst). Every whole-channel bench runs through dhow.run, which runs a
       stalled deck again at a 2 ns and then a 1 ns step cap.
     - Every whole-channel bench prints step_cap_ns. The stall stands in the pending list (timestep_stall).
   * - R19
     - A cycle cost 3.09 s at typical (20 and 40-cycle runs on a loaded machine) against the budget of 1.9 s, so CI's
       cycles would come to about 200 minutes of CPU.
     - serious
     - Not met. In the CI run of 2026-12-23 a cycle cost 3.7 s at typical and 5.6 s at slow, and CI took 47 minutes
       and 274 minutes of CPU on 8 cores. Three attempts are recorded in doc/notes/run_time.rst.
     - Run times in the README and doc/notes/run_time.rst; run_time in the pending list.
   * - R20
     - The 0.5/12 um inverters of the phase delays coupled their input edge into p1_slow and p2_slow, which swung to
       -1.16 V and 4.69 V at fast and put 16.5 fC a cycle into the substrate.
     - moderate
     - Current-starved delays: short switches at the rails and long devices with fixed gates at the output. The swing
       is now -0.37 V to 3.95 V at fast (scratch dac run, 2026-12-23), set by the driver's own gate coupling.
     - The dac bench (non-overlap at least 10.7 ns at every corner).
   * - R21
     - rst fell 1.25 cycles after sel changed, so a change at bit 63 of a window flagged three codes instead of two.
     - minor
     - rst falls a quarter period after the falling clock edge of the same cycle, 488 ns after it rose, so a
       decimator that samples rst on the falling edge sees it in the cycle of the change; out is at vcm within 100 ns
       at slow.
     - Rows dark_recovery_cycles at every corner.
   * - R22
     - The transient benches used dhow_modulator, whose reason (sel and rst hold still) is false for rst in every
       bench and for the dark_recovery bench.
     - minor
     - dark_recovery instantiates the whole channel, with its five shifters, and prints when sel0_l and rst_l follow
       the change (sel_l_delay_ns, rst_l_delay_ns, rst_l_release_ns). The other benches keep dhow_modulator, because
       their figures come from bit_l and out alone.
     - The dark_recovery bench.
   * - R23
     - The integrator schematic had lost its estimated wire loads while the channel still simulated the schematic.
     - minor
     - The drawn core replaces the schematic in every bench (layout key of dhow_integrator), and its extraction
       carries the wiring.
     - Every bench of signoff/dhow_column.toml runs on the extracted core.
   * - R26
     - The bottom-plate switches took p1 and p2 directly and the top-plate gates came two gates later, so at the end of
       p2 the switches' charge went through the packet into Cint (1.06 fC a one at 3.0 V and 1.61 fC at 3.6 V in a
       scratch run of the review, schematic core), and the gain moved with avdd, which a trim at 3.3 V cannot follow.
     - moderate
     - The top-plate logic takes p1_start and p2_start, before the delay stages, so the top plates open about 30 ns
       before the bottom plates at the end of each phase (26.9 ns least, fast, CI run of decc3c1). The packet_supply
       bench reads 98.994 fC a cycle at 3.0 V and 98.988 fC at 3.6 V, a shift of 0.006% (typical, extracted core,
       CI run of decc3c1; 0.022% with the old order in the same bench, ``signoff sim`` of 2026-12-23).
       doc/notes/bottom_plate_order.rst.
     - Rows packet_supply_shift (at most 0.2%, typical) and dac_top_lead (at least 1 ns, every corner); the trim
       checks at 3.0 and 3.6 V in ``make crossings`` (doc/crossings.rst).
   * - P1
     - Review of the changed phase generator: the comment beside the top-plate logic gave the lead as about 10 ns,
       where the dac bench reads 27.5 to 44 ns at the corners and crossings.
     - minor
     - The comment gives about 30 ns.
     - The dac bench (top_lead_ns).
   * - P2
     - Review of the changed phase generator: at the start of p2 the top plates close onto vin about 2 ns before the
       vss bottom-plate switch has opened (fast, cycle 3), where the note said that they close before the bottom
       plates move. The bottom plate is held at vss meanwhile, so no charge moves.
     - minor
     - The note's wording is corrected. No circuit change.
     - The packet_supply bench.
   * - P3
     - Review of the changed phase generator: the strobe comment said that the comparator's kick-back comes after the
       top plates have left vcm, but the top plates are back on vcm (or on vin) about 7 ns before the strobe falls.
       Nothing samples until p2_start falls about 440 ns later.
     - minor
     - The comment states the timing as it now stands.
     - The dac bench (strobe_reset_ns, top_lead_ns).
   * - R27
     - The timestep stall is deterministic: the slow trim checks stalled at 141.837 and 188.715 us in two CI runs, 29
       ns after a rising clock edge, and their reruns at a 2 ns step cap cost about 63 CPU-minutes of one CI run.
     - serious
     - Found at its cause (doc/notes/timestep_stall.rst): a Newton iterate across a delayed phase edge drove a node
       held only through devices in weak inversion tens of volts past the rails, the kit's PSP model has no Newton
       limiting, and ngspice restarts each smaller step from the diverged iterate. The phase delays now keep their
       inner nodes on the rails, and the stimulus sets breakpoints after each clock edge. The retry is gone, so a
       stall fails its run, and the whole-channel decks are capped only at their 20 ns print step.
     - Every whole-channel bench of CI (channel, trim, inl, dark, dark_recovery, agreement) and the reproduction and
       slow-corner restarts of the note.
   * - R28
     - The CI of ad00a6b pinned to two cores was stopped at 125 minutes with a third of its runs still to go.
     - serious
     - The stall's fix removed the reruns and the 5 ns cap; the trim search takes the code from the design step in
       two runs of 10 + 16 cycles (doc/notes/trim_search.rst); the agreement bench counts 32 cycles and the dark bench
       64, from their measured precision with the residue correction. The figures are in the README's run times and
       doc/notes/run_time.rst.
     - CI's wall and CPU time in the README (run_time in the pending list while a figure is missed).
   * - R34
     - On a fresh clone ``make bench`` stopped with "there is no file build/layout/dhow_integrator.gds", and ``make
       model`` and ``make budget`` needed the drawn core too.
     - minor
     - The three targets draw the core first when build/layout holds none, and ``make model`` follows the model run's
       log, so its block runs are reported as they start and end.
     - Each README command was run in its own fresh clone on 2026-12-23 (the long ones stopped after their first
       progress line).
   * - R29
     - The model set the leak to 1 - (Cdac/Cint)/A along out's swing, which reached -299 where the open-loop sweep
       saturates, so an over-range input read as mid-scale (0.545 at 120 nA, 0.500 at 400 nA).
     - moderate
     - The leak is held between 0 and 1 in the fit and in the loop, and the state is clipped at the fitted swing. The
       datasheet's over-range recovery now comes from the loop itself, railed at 150 nA and brought back to 50 nA.
     - tests/test_model.py (density 1 at 120 and 400 nA, 0 at -10 nA, leak profile inside 0 to 1, recovery of a railed
       loop); the unclipped profile reads 0.50 in the same tests.
   * - R30
     - The model's packet was fitted at 50 nA as a ratio to the input's step and the agreement row is taken at 50 nA,
       so the row could not see an offset charge or a packet error.
     - moderate
     - The packet and the offset charge come from a block run without input current (benches/model_charge.sp): the
       charge a cycle into a vin held by a probe, with Cint shorted and the bits forced, two cycles of zeros and two
       of ones. The packet is a one's charge less a zero's, and the offset charge is a zero's. The residue fit at 50 nA
       is still printed beside it (packet_at_50na). The datasheet prints the model against the trim checks at 10 and
       90 nA.
     - Row model_agreement, and the datasheet's table of the model against the trim checks.
   * - R31
     - The budget's quantization term was the linear white-noise estimate (47.7 dB allowed against 54.0 dB of the
       bit-true loop), and the datasheet's spectrum was rebuilt without noise or the leak profile.
     - minor
     - The quantization term is the in-band error of the ideal bit-true loop through sinc2, with the linear estimate
       printed beside it. The model bench writes its four records, and the datasheet plots the record of start phase
       0 at the corner of the lowest SNDR.
     - tests/test_model.py (the bit-true term within 53 to 56 dB, the linear one at 47.8 dB) and the model bench.
   * - R32
     - The slack parser took the smallest slack line it found without checking that every path had one, so
       tests/cases/flow/hold_violated_last.rpt cut after line 55 read +244 ns where the whole file reads -0.021 ns.
       The parasitic annotation and checks.rpt were printed but not judged, the setup figure was the 20 ns bound on
       rst_n rather than a clock path's margin, and the reset test began one cycle after rst_n fell, so a copy with a
       synchronous reset passed it.
     - moderate
     - A report that ends inside a path, or a path without its slack line, fails. The unannotated nets, the
       unconstrained endpoints and the slew, capacitance and fanout violators are figures with rows of their own.
       The setup slack of the clock paths is printed apart from that of the paths from rst_n. The reset test checks
       from the first clk_l edge after rst_n falls.
     - tests/test_flow.py (tests/cases/flow/hold_violated_cut.rpt and the checks cases), the flow rows, and the
       planted fault decim_reset_synchronous against row decim_reset.
   * - R24
     - The ota bench left the photodiode and the mux off vin and drove int from an ideal source, so out never carried
       Cint and what lies behind vin. A scratch copy that loaded vin alone read 59.3 degrees in reset at fast.
     - serious
     - The loop is closed as the channel closes it: the mux with its four photodiodes on vin, Cint and the packet in
       each switch state, the comparator on out, the bias from dhow_bias and the pin decoupling on vcm and vref. It is
       opened by double injection at the out to int join, which leaves every AC load in place. With out carrying
       Cint in series with vin's capacitance the crossover halves, and the smallest margin is 77.0 degrees (reset,
       fast; doc/notes/ota_phase_margin.rst), so the compensation stays as it was. The PMOS cascode bias diode was
       widened from 1 to 1.75 um, so that the load mirror's cascode keeps 0.12 V or more above its saturation edge
       at every corner (doc/notes/load_cascode_room.rst).
     - Rows ota_gain and ota_phase_margin, tests/test_loop_gain.py (the double injection against a closed-form loop),
       and the model's crossover, which it reads from the same bench.
   * - R25
     - Before its change the dark_recovery bench held out at 0.37, 0.33 and 0.28 V (slow, typical, fast), above the
       OTA's open-loop floor at slow and typical, so vin was still held at vcm and the state of R14 had not been
       simulated.
     - serious
     - The bench starts from the state that milliseconds of dark leakage leave: out at its floor and vin on the
       junctions of the PMOS switches on vin, which clamp the bench's 20 nA source (initial conditions with the
       operating point solved under them, rst low from the start). It saves vin and prints how far it stood from
       vcm at the change, 2.11 to 2.45 V (doc/notes/dark_recovery_state.rst).
     - Rows dark_recovery_cycles and dark_recovery_rail at every corner, with vin_offset_v printed.
   * - R35
     - Under 150 nA out rails above avdd and vin falls far below vcm, nothing checked the voltage across a device,
       and the code that holds the start of an over-range is clipped but not 4096, so it is flagged valid.
     - minor
     - The over_range bench (fast, 150 nA with a 20-cycle clock gap, back to 50 nA without rst) prints the peaks of
       out and vin and decodes the bitstream at every frame position (doc/notes/over_range.rst). The peaks, out at
       3.81 V to vss and avdd - vin at 3.84 V, are above the 3.3 V gate rating that the kit's process specification
       gives for the thick-oxide devices, which is still open. The datasheet states what the codes do on entering
       and leaving an over-range.
     - Own row over_range_leave_valid (no valid code after the leave holds an over-range or recovery decision), and
       over_range_rating in the pending list.
   * - R33
     - The drawn core differs from its schematic: a scratch AC run gave a mid-code packet of 73.4 fF on the schematic
       and 83.1 fF extracted, Cint 249 and 279 fF, weights 1 and 2 13% and 5% off binary extracted; most of it is the
       top plate's TopMetal1 strip over the bottom plates, which LVS cannot see. The dummy ring is open on one side,
       the folded sinks are not common-centroid and the input pair has no end dummies.
     - moderate
     - Open. The committed core_capacitors bench prints the packet, Cint and every weight of the extracted core and
       of the schematic at every corner, as stretch rows: today 11 to 14% apart, and 22 to 29% for weights 1 and 2.
       A first redraw (branch core15) with large MIMs and shielded buses brought the packet, Cint, main packet and
       weight 6 within 1.1%, but not weights 1 to 5, and its ABBA sinks with end dummies made the ota bench's
       operating point fail at fast, so it was not taken in. On the present array a layout with the input pair and
       sinks interleaved AABBBBAA, tied-off end dummies, an ABBA load mirror and a substrate ring round the pair
       (branch match15) passed its own sign-off and the ota bench at every corner, but made the dark_recovery
       bench's operating point fail at slow in CI, so it was not taken in either (doc/notes/core_matching.rst).
     - The core_capacitors stretch rows of signoff/dhow_integrator.toml, and core_redraw in the pending list.
   * - P4
     - Review of the drawn switching blocks: with the DAC, comparator and level shifters drawn, their estimated wire
       loads were removed, but each extraction holds only the block's own wiring, so the routes that join the blocks
       at the channel's top level (the DAC's phases and top-plate drives to the core, out to the comparator, bit and
       bit_b, the clock and the shifters' outputs) carried no load at all.
     - moderate
     - The routes are estimated as capacitors in dhow_modulator and dhow_channel, and in the block benches that join
       a drawn DAC and core (dac, packet_supply, model_packet, model_charge) and on out in the loop benches, at the
       values the blocks carried before. With them the dac bench gives a non-overlap of 15.3 ns and a top-plate lead
       of 33.1 ns at fast (2026-12-24).
     - Every whole-channel bench, the dac and packet_supply rows and the model's block runs.
   * - P5
     - The datasheet claimed trim steps under 1%, but each is 1/(68.1 + code) of the packet, 1.5% at code 0.
     - minor
     - Features and Trim give the step and the code move from P0/LSB = 68.1.
     - Not tested, page text only.
