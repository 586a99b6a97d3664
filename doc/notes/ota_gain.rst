OTA gain of 68 dB
=================

With the first cascode bias the NMOS sinks of the folded branches sat at the edge of saturation (Vds 0.25 V against
Vdsat 0.21 V), so their output conductance held the DC gain near 68 dB.

The NMOS cascode bias diode was lengthened to 8 um, which raises the sinks' Vds to about 0.4 V (+8 dB), and the PMOS
cascode bias diode to 5 um (+4 dB). The smallest gain over the four switch states is now 72.9 dB at the fast corner (ota bench, schematic, in the CI
run of 2026-12-22).
