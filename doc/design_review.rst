Design review
=============

The plan of the channel was reviewed before any circuit was designed, by reading and by hand or numpy calculation, and
a second reading later added two cases (S1 and S2). The first channel to land was read again as netlists, waveforms
and run times, which added R13 to R17. The table keeps each fault that held, its severity, the fix and the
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
     - Not built yet (model).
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
     - Row inl; unit tests of the correction (tests/test_density.py).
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
     - The trim bench's code at each corner (31, 22 and 42 at typical, slow and fast in the CI run of 2026-12-23); DRC
       of the drawn core is not built yet.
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
     - Not built yet (decimator); the fifth level shifter is in the channel.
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
     - Not fixed yet. The fix in view is a reset pulse across Cint for one clock at every channel change, inside the
       two codes that the decimator already discards, and a decimator rule that flags codes until the loop has
       given a one after a switch.
     - The dark_recovery bench (no row yet) drives 20 nA into vin from channel 0, then selects channel 1 at 2 nA. In a
       `signoff sim` at typical (schematic, 2026-12-22) out sat at 0.007 V before the switch and gave no one in the 59 cycles that followed. The case stands
       in the pending list.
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
     - Not fixed yet. The budget is set per cycle (at most 1.9 s a cycle at typical) and the channel is to be
       redesigned for simulation cost.
     - Run times in the README and doc/notes/run_time.rst. The case stands in the pending list (run_time).
   * - R14
     - The third code after a switch can hold bits from two cycles after it, so an integrator railed low by a dark
       channel gives a wrong code flagged valid. This is case S1 seen from the decimator.
     - serious
     - Not fixed yet (see S1).
     - The dark_recovery bench. The case stands in the pending list (dark_channel_recovery).
   * - R15
     - In the CI run of 2026-12-22 a fast-corner trim search run stopped with "timestep too small" at 5.13 us, named
       at the area diode of an off channel's dpantenna, so the trim rows printed no figure there.
     - moderate
     - Not fixed at its cause. Scratch runs of 2026-12-23 show that the photodiode is not the cause: with no junction
       on the photodiode nodes the same deck stalled at the same time (doc/notes/bench_photodiode.rst). The trim
       command runs a stalled run again with the step capped at 2 ns, and prints the cap that each run ran through.
     - The trim bench at every corner in CI. The stall stands in the pending list (timestep_stall).
   * - R16
     - The trim command carries its own copy of the channel stimulus, so a change to one bench leaves the trim rows
       on another stimulus.
     - minor
     - Not fixed yet. The stimulus is still written in each channel deck and in the trim command.
     - Reading the benches.
   * - R17
     - With the clock held low while a lit channel is selected, the photocurrent rails out at avdd, and extra ones
       follow once the clock returns, in codes that would be flagged valid.
     - moderate
     - The clock must run whenever a lit channel is selected, and rst must follow any gap.
     - Not built yet (datasheet usage rules).
