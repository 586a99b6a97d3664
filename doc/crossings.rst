.. Written by dhow/crossings.py (make crossings). Run it again rather than editing this page.

Blocks at the crossings
=======================

The channel's corners tie slow transistors to slow passives, cold and low supply, and fast ones to fast
passives, heat and high supply. The specification's ranges also allow the crossings of those, and each block's
shortest bench is run once at each of them, outside CI, before the corners count as closed. You run them with
``make crossings``, which runs ``python3 -m dhow.crossings`` on the configuration
crossings/dhow_crossings.toml and writes this page.

The crossings are these:

- fast_hot_low: ff transistors, res bcs, cap bcs and hbt bcs, 105 C, avdd 3.0 V, vddl 1.08 V
- slow_cold_high: ss transistors, res wcs, cap wcs and hbt wcs, -40 C, avdd 3.6 V, vddl 1.32 V
- ss_bcs: ss transistors, res bcs, cap bcs and hbt bcs, 27 C, avdd 3.3 V, vddl 1.2 V
- ff_wcs: ff transistors, res wcs, cap wcs and hbt wcs, 27 C, avdd 3.3 V, vddl 1.2 V

The multiplexer has no bench of its own and is judged through the dark bench, a whole-channel run at 2 nA with
the three other channels off and lit at 100 nA. The limits are the specification's rows (OTA gain and phase
margin, bias start-up, dark error) and the block figures of the architecture (comparator, level shifter, DAC
and the bias start-up within 10 us), with every error count the benches print held at zero.

Results
-------

Every figure below comes from the extracted integrator core and the schematic of every other block
(transistors with estimated wire loads), in the run of ``make crossings`` on 2026-12-23. Of 24 runs,
24 met every limit, 0 missed
a limit and 0 failed, where a failed run is one that stopped or printed a figure that
could not be read.

.. list-table::
   :header-rows: 1
   :widths: 12 14 44 30

   * - Bench
     - Crossing
     - Figures
     - Result
   * - ota
     - fast_hot_low
     - gain_db = 72.32 (at least 55 dB); phase_margin_deg = 62.56 (at least 60 deg); failed_measures = 0 (at most 0)
     - met
   * - ota
     - slow_cold_high
     - gain_db = 73.5 (at least 55 dB); phase_margin_deg = 66.7 (at least 60 deg); failed_measures = 0 (at most 0)
     - met
   * - ota
     - ss_bcs
     - gain_db = 72.64 (at least 55 dB); phase_margin_deg = 62.7 (at least 60 deg); failed_measures = 0 (at most 0)
     - met
   * - ota
     - ff_wcs
     - gain_db = 73.47 (at least 55 dB); phase_margin_deg = 67.16 (at least 60 deg); failed_measures = 0 (at most 0)
     - met
   * - bias
     - fast_hot_low
     - startup_us = 5.367 (at most 10 us)
     - met
   * - bias
     - slow_cold_high
     - startup_us = 6.346 (at most 10 us)
     - met
   * - bias
     - ss_bcs
     - startup_us = 5.943 (at most 10 us)
     - met
   * - bias
     - ff_wcs
     - startup_us = 5.713 (at most 10 us)
     - met
   * - comparator
     - fast_hot_low
     - resolve_ns = 2.211 (under 50 ns); errors = 0 (at most 0)
     - met
   * - comparator
     - slow_cold_high
     - resolve_ns = 1.409 (under 50 ns); errors = 0 (at most 0)
     - met
   * - comparator
     - ss_bcs
     - resolve_ns = 1.963 (under 50 ns); errors = 0 (at most 0)
     - met
   * - comparator
     - ff_wcs
     - resolve_ns = 1.455 (under 50 ns); errors = 0 (at most 0)
     - met
   * - level_shifter
     - fast_hot_low
     - delay_rise_ns = 0.699 (over 0 and under 20 ns); delay_fall_ns = 0.339 (over 0 and under 20 ns); duty_error_pct = 0.03686 (under 5 %)
     - met
   * - level_shifter
     - slow_cold_high
     - delay_rise_ns = 0.599 (over 0 and under 20 ns); delay_fall_ns = 0.319 (over 0 and under 20 ns); duty_error_pct = 0.02867 (under 5 %)
     - met
   * - level_shifter
     - ss_bcs
     - delay_rise_ns = 0.734 (over 0 and under 20 ns); delay_fall_ns = 0.376 (over 0 and under 20 ns); duty_error_pct = 0.03666 (under 5 %)
     - met
   * - level_shifter
     - ff_wcs
     - delay_rise_ns = 0.571 (over 0 and under 20 ns); delay_fall_ns = 0.287 (over 0 and under 20 ns); duty_error_pct = 0.02908 (under 5 %)
     - met
   * - dac
     - fast_hot_low
     - nonoverlap_ns = 14.47 (at least 5 ns); errors = 0 (at most 0)
     - met
   * - dac
     - slow_cold_high
     - nonoverlap_ns = 8.998 (at least 5 ns); errors = 0 (at most 0)
     - met
   * - dac
     - ss_bcs
     - nonoverlap_ns = 11.72 (at least 5 ns); errors = 0 (at most 0)
     - met
   * - dac
     - ff_wcs
     - nonoverlap_ns = 10.7 (at least 5 ns); errors = 0 (at most 0)
     - met
   * - dark
     - fast_hot_low
     - error_pct = 0.1724 (at most 1 %FS)
     - met
   * - dark
     - slow_cold_high
     - error_pct = 0.1621 (at most 1 %FS)
     - met
   * - dark
     - ss_bcs
     - error_pct = 0.1809 (at most 1 %FS)
     - met
   * - dark
     - ff_wcs
     - error_pct = 0.1623 (at most 1 %FS)
     - met

Each run's log and folder are under build/crossings in the copy of the project that ran them.
