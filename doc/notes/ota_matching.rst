Matching of the OTA rows
========================

The input pair and the folded sinks are drawn by drain as AABBBBAA, four fingers of 2.5 um to a device, with a
dummy finger at either end of each row, so both devices of a row share one centroid. The pair's dummies have gate,
source and drain on tail and the sinks' dummies on vss, so LVS drops them. The load mirror is drawn as ABBA with
two fingers of 1 um to a device. A substrate ring on vss surrounds the pair's n-well, 1.6 um outside the well tap.

Operating point at fast
-----------------------

The same rows on the array of large MIMs had made the operating point of the ota bench fail at fast. On the array
of unit capacitors it solves at every corner, and the ota bench meets its rows (extracted core, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain before (dB)
     - Gain after (dB)
     - Margin before (degrees)
     - Margin after (degrees)
   * - typical
     - 70.86
     - 70.34
     - 77.40
     - 76.83
   * - slow
     - 71.27
     - 70.80
     - 77.25
     - 76.69
   * - fast
     - 70.08
     - 69.49
     - 77.16
     - 76.58

The failure on the large MIMs was not reproduced here and its cause is still open. Note that Magic gives each end
dummy the diffusion of the whole net around it as its source, 61 um2 of area and 0.73 mm of perimeter on the sinks'
vss dummy. The dummy's terminals are all on one net, so its junction carries no current.

Dummy ring
----------

The DAC rows end in live main units on their right, so the dummy ring is open there. A dummy at the right end of
each DAC row, one column past the other rows, fits without moving a live unit, and is clean in DRC and LVS once the
top island is merged with the dummies' plate shorts (a Metal5 notch otherwise). It was left out, because the bottom
plates' tracks pass under the new dummies, whose plates are on top. At fast this raised the extracted against
schematic gap of the mid-code packet from 13.6% to 15.5%, weight 3 from 13.8% to 19.9% and weight 5 from 14.2% to
19.3% (core_capacitors bench, 2026-12-24). If you close the ring, keep the bottom tracks out from under the right
dummies or size the weights again.
