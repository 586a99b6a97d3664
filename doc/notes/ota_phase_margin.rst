OTA phase margin of 19 degrees
==============================

The first OTA read about 19 degrees of phase margin at every corner on the ota bench. Without a load capacitor the
unity-gain frequency sat near 110 MHz, above the pole of the PMOS load mirror (about 20 um2 of gate at 2 uA).

The load mirror and its cascodes were made smaller (2u/0.5u and 4u/0.5u) to move that pole up, and a 120 fF cap_cmim
was added at out. The smallest margin over the four switch states is now 71.5 degrees at the fast corner (ota bench, schematic, in
the CI run of 2026-12-22).
