OTA phase margin
================

The ota bench measures the integrator loop as the channel closes it, at the join of out and int. Each of the four
switch states (p1, p2 with a zero, p2 with a one, reset) is an instance of the integrator core at mid trim code, biased
by dhow_bias, with the comparator on out and the mux on vin. The mux selects channel 0 and holds the other three on
vcm, and each of its four inputs carries the bench photodiode (dpantenna, 10 um square). vcm and vref come through
100 ohm and the pin decoupling of the channel benches. An inductor of 1e15 H from int to vin holds the operating point
and is open above 1 Hz, so the gain is read at 100 Hz.

The loop is opened by double injection (Middlebrook). A voltage source in series at the join and a current source into
int are driven in one AC run each, and the bench forms T = (Tv Ti - 1)/(Tv + Ti + 2) from the two ratios. Cint, the
load of vin and the comparator therefore stay on their nodes. You can check these steps with
`python3 -m pytest tests/test_loop_gain.py`, which runs them on a transconductor loop with a closed-form gain and
holds the result within 0.01 dB and 0.05 degrees at each decade. Either injection alone reads 6 dB high there.

The bench leaves out the photocurrent, which is an open circuit at AC, the DAC's drivers (the switch gates are held at
ideal levels) and the comparator's evaluation (its strobe is held low).

Figures
-------

Gain at 100 Hz, unity-gain frequency and phase margin of each state, ota bench on the extracted core, 2026-12-24:

============  ===========================  ===========================  ===========================
state         typical                      slow                         fast
============  ===========================  ===========================  ===========================
p1            73.0 dB, 13.8 MHz, 81.9 deg  73.4 dB, 13.1 MHz, 81.6 deg  72.1 dB, 14.9 MHz, 81.9 deg
p2, zero      73.0 dB, 13.8 MHz, 81.9 deg  73.4 dB, 13.1 MHz, 81.6 deg  72.1 dB, 14.9 MHz, 81.9 deg
p2, one       70.9 dB, 9.0 MHz, 85.6 deg   71.3 dB, 8.3 MHz, 85.6 deg   70.1 dB, 9.8 MHz, 85.5 deg
reset         78.5 dB, 17.3 MHz, 77.2 deg  78.5 dB, 16.2 MHz, 77.1 deg  78.3 dB, 19.0 MHz, 77.0 deg
============  ===========================  ===========================  ===========================

Reset has the least margin at every corner.
The bench costs 8.6 s of one thread at typical, 9.3 s at slow and 6.8 s at fast (ngspice alone, 2026-12-24),
against 5.4, 5.8 and 4.5 s for the earlier bench. Most of it is the operating point, which each AC run solves
again, so the bench reads the operating point from the first AC run instead of solving a third one.

Loads on both sides
-------------------

The earlier bench opened the loop at out and drove int from an ideal source, so out never carried Cint and the load
of vin. It read 63.0 degrees in reset at fast, with 39.9 MHz of crossover. A scratch copy of it with the bench
photodiode and 15 fF for the mux on vin read 59.3 degrees (design review, finding R24). That copy put the load on vin
but still not on out. With the loads on both sides, out drives Cint and the capacitance behind it as well as the
compensation, so the crossover in reset at fast falls to 18.9 MHz and the margin rises to 76.9 degrees (same core,
ota bench, 2026-12-24). The compensation capacitor was therefore left at 120 fF.

================  ===================  ===================  ===================
smallest margin   typical              slow                 fast
================  ===================  ===================  ===================
earlier bench     65.1 deg (reset)     66.1 deg (reset)     63.0 deg (reset)
loads in place    77.3 deg (reset)     77.1 deg (reset)     76.9 deg (reset)
================  ===================  ===================  ===================

Both rows are ota bench runs on the extracted core of the same layout, 2026-12-24, before the change of the PMOS
cascode bias (load cascode room). The figures of the table above include that change.

First OTA
---------

The first OTA read about 19 degrees of phase margin at every corner on the ota bench. Without a load capacitor the
unity-gain frequency sat near 110 MHz, above the pole of the PMOS load mirror (about 20 um2 of gate at 2 uA).

The load mirror and its cascodes were made smaller (2u/0.5u and 4u/0.5u) to move that pole up, and a 120 fF cap_cmim
was added at out. The smallest margin over the four switch states was then 71.5 degrees at the fast corner (ota bench,
schematic, in the CI run of 2026-12-22).
