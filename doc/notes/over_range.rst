Over-range at 150 nA
====================

Above full scale the loop returns a packet on every decision and cannot keep up, so out rails at avdd and vin
is pulled down from vcm by the excess photocurrent. The over_range bench runs the whole channel at the fast
corner (ff, 3.6 V, 105 C) with the extracted core. Channel 0 runs at 50 nA, steps to 150 nA at cycle 5, loses
its clock for 20 rising edges from cycle 22 and returns to 50 nA at cycle 46, four cycles after the clock has
come back. rst is not pulsed after the gap, so the bench shows what happens when the rule for clock gaps is
broken.

Peaks
-----

.. list-table:: over_range, fast, extracted core, signoff sim on branch recovery, 2026-12-24, 144 s of CPU
   :header-rows: 1

   * - figure
     - value
     - meaning
   * - out_railed_max_v
     - 3.725 V
     - out at its highest in the railed cycles before the gap
   * - out_above_avdd_ns
     - 31.7 ns
     - time a railed cycle spends with out above avdd
   * - vin_railed_min_v
     - 0.798 V
     - vin at its lowest in the railed cycles before the gap
   * - vin_gap_min_v, vin_min_v
     - -0.249 V
     - vin at the end of the 20-cycle gap
   * - out_returned_max_v, out_max_v
     - 3.814 V
     - out at the first p2 after the gap, out to vss
   * - avdd_vin_max_v
     - 3.849 V
     - avdd to vin, at the end of the gap

The SG13G2 Process Specification (Rev. 1.2, sections 2.4 HV-NMOS and 2.5 HV-PMOS) rates the thick-oxide
devices for a gate-source voltage of at most 3.3 V at 27 C, for gate lengths of at least 0.6 um (NMOS) and
0.5 um (PMOS), and gives their drain breakdown as at least 5.3 V in magnitude. Both peaks exceed 3.3 V. At the
end of the gap the off PMOS switches on vin (gate at avdd) see 3.85 V from gate to drain, and the NMOS
junctions on vin are forward-biased by 0.25 V. Note that the 3.6 V supply itself puts 3.6 V across the gate of
every switch that it drives, and that the switches are drawn 0.45 um long, below the lengths the rating names.
No row judges the peaks, because the design does not meet the rating.

Codes
-----

`python3 -m dhow.over_range` reads the bench's 46 decisions and decodes them with the decimator's reference
model (model/decimator.py) at each of the 64 positions in a frame. Ideal in-range bits at 50 nA are placed
before and after them. The run holds 18 railed decisions, fewer than a code's 127, so three frames that repeat
them are put in before the leave. The figures are the worst case over the 64 positions.

.. list-table:: codes from the same run
   :header-rows: 1

   * - figure
     - value
     - meaning
   * - railed_zeros
     - 0 of 18
     - zeros among the decisions with out more than 0.45 V above vcm
   * - start_codes, start_codes_valid
     - 2, 2
     - codes whose window holds the first over-range decision and bits before it, and how many of them are valid
   * - start_code_valid_max
     - 4095
     - the largest of those valid codes
   * - over_code_min, over_codes_valid
     - 4096, 0
     - codes whose window lies in the over-range
   * - recovery_cycles, extra_ones
     - 16, 8
     - decisions after the leave until out stays within 0.45 V of vcm, and their ones above the 50 nA density
   * - leave_codes_disturbed, leave_codes_valid
     - 3, 0
     - codes after the leave that hold an over-range or recovery decision, and how many of them are valid

Usage rules for the datasheet
-----------------------------

- While the input is over range, every decision is a one, so each code that lies wholly in the over-range
  reads 4096 and is flagged invalid.
- The one or two codes that hold the start of an over-range are clipped below 4096 (up to 4095) and are flagged
  valid. Treat the valid codes just before a 4096 as possibly over range.
- After a 150 nA over-range with a 20-cycle clock gap, out takes 16 cycles to come back once the input returns
  to 50 nA, and those decisions are all ones (8 more than 50 nA gives). The codes that hold them (up to three)
  each come within two codes after a 4096, so the decimator flags every one of them.

What is left out
----------------

The bench runs at the fast corner alone, with one over-range current, one gap length and one return current.
The three railed frames before the leave are repeated from the run, not simulated. A return to a current lower
than 50 nA, or a gap longer than 20 cycles, takes vin farther and was not run.
