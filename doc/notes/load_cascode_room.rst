Load mirror cascode room
========================

The OTA's PMOS load is a low-voltage cascode mirror. The cascode gates sit on pcascode, one diode drop
(XMbias_pcascode) below avdd, and the load mirror's Vds is that drop less the cascode's Vsg. With the diode drawn
1 um wide and 5 um long, the drop rose with temperature faster than the cascode's Vsg. The mirror's Vds ran from
0.30 V at slow to 0.50 V at fast, and at fast the diode-side cascode (XMloadcascode_mirror) was left with a Vds of
0.169 V against a saturation voltage of 0.182 V, at the edge of triode. The schematic's comment claimed 0.3 V.

The diode was widened to 1.75 um at the same length, in the schematic and in the drawn core. That lowers the drop
so that the room is shared between the mirror and its cascode at every corner. The ota bench prints both devices'
Vds, saturation voltage and margin (loadcascode_mirror_margin_v, load_mirror_margin_v). The extracted core
renumbers its devices, so the bench reads them from replica devices that take the terminal voltages of the real
ones in p1.

Margin to the saturation voltage, ota bench on the extracted core, 2026-12-24:

===============  ===================  ===================  ===================
diode            typical              slow                 fast
===============  ===================  ===================  ===================
1 x 5 um         0.240 V, 0.219 V     0.446 V, 0.168 V     -0.014 V, 0.291 V
1.75 x 5 um      0.342 V, 0.120 V     0.522 V, 0.094 V     0.123 V, 0.159 V
===============  ===================  ===================  ===================

Each cell gives the diode-side cascode first and the load mirror second. A wider diode gives the cascode more at fast
and the mirror less at slow (2 um gave 0.151 V for the cascode at fast and 0.078 V for the mirror at slow, schematic
operating point, 2026-12-24), so 1.75 um keeps both near 0.1 V at their worst corners.

The lower Vds of the mirror costs about 1.1 dB of loop gain. The smallest state's gain went from 71.2 to 70.1 dB at
fast (ota bench, 2026-12-24), against the 55 dB row. In a scratch copy of the model's open-loop sweep at slow
(extracted core, 2026-12-24), out still reaches 2.94 V, and the OTA's gain at out = 2.4 V went from 76.7 to 75.8 dB.
The drawn core's area stays at 24,503 um2, and its DRC, LVS and own rows passed (signoff run of the drawn core's
configuration, 2026-12-24).
