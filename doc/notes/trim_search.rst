Trim search from the design step
================================

The packet of a trim code is known from the design, P(code) = P0 + code * LSB, with P0/LSB = 68.1 and every trim
weight of the drawn core within 1% of its binary value. The density at one code therefore gives the code wanted,
code + round((d/0.9 - 1) * P(code)/LSB), and the search needs only the precision of that density. A search run at
the corner's models, 27 C and 3.3 V and 90 nA is made at the mid code, and a second one at the code it points to,
which points to itself unless the design step is off. The code chosen is the one that the second run points to. The trim
check at the corner (10 and 90 nA, 16 + 200 cycles, plain count) is unchanged.

Precision of the corrected density
----------------------------------

One long search run was made at each corner (scratch runs of 2026-12-23, the trim command's deck at code 32 and
90 nA over 216 cycles, 27 C and 3.3 V, the extracted integrator core with the other blocks as schematics, 831 s of
CPU at typical and 828 s at slow and fast). Its 200 cycles from cycle 16 were cut into consecutive windows of N
cycles, and the residue-corrected density of each window was compared with that of all 200 cycles. The table gives
the largest difference, in trim codes at code 32 (a density error of 0.009 is one code).

.. list-table::
   :header-rows: 1

   * - N
     - typical, codes
     - slow, codes
     - fast, codes
   * - 8
     - 0.120
     - 0.093
     - 0.134
   * - 12
     - 0.073
     - 0.066
     - 0.075
   * - 16
     - 0.051
     - 0.052
     - 0.047
   * - 24
     - 0.031
     - 0.036
     - 0.021
   * - 32
     - 0.017
     - 0.021
     - 0.008

The mid code gave 0.891 at typical (1.0 code high), 0.822 at slow (8.7 codes high) and 0.973 at fast (8.1 codes
low), which point to codes 31, 23 and 40. At fast most windows of 16 or fewer cycles held only ones, and the fast
column is taken over the windows that held a zero. The plain count of a 16-cycle window was up to 5.9 codes off.

A search run counts 16 cycles. That holds the code to about a tenth of half a code, and a window of 16 cycles at the
density of a trimmed channel, 0.9, always holds a zero, so the packet step can be fitted from the run itself.

Settle
------

rst falls at the clock's falling edge after cycle 8, which is also the strobe before rising edge 9, so the residue
taken there is still the reset level. From the next strobe on, one period later, the residue correction holds. A
16-cycle window starting at cycle k was off by these codes from the 200-cycle density:

.. list-table::
   :header-rows: 1

   * - first cycle
     - typical
     - slow
     - fast
   * - 9
     - +0.245
     - +0.224
     - +0.229
   * - 10
     - -0.016
     - -0.009
     - -0.047
   * - 11
     - -0.007
     - +0.004
     - -0.047
   * - 16
     - -0.017
     - +0.004
     - only ones

A search run therefore counts from cycle 10, and runs 10 + 16 cycles in place of 16 + 32. Two of them cost 52
cycles, against 96 to 192 cycles for the two to four runs of 16 + 32 cycles of the earlier search.

Near overload
-------------

After reset the residue starts close to the comparator's threshold, so the first zero comes within a few cycles of
the release even at fast, where the mid code then makes a zero only every 37 cycles. In the fast run the window
from cycle 10 held its zero at cycle 12. A window of only ones is still taken as an overloaded loop (Trim search
overloaded at the fast corner), and the search then goes to code 48 and takes the code from there.
