Bench photodiode
================

The first channel run stopped at 33 us with "timestep too small" in the area diode of dantenna, the kit's n+/p-substrate
junction, used as the bench photodiode (10 um square). Every looser tolerance that was tried stopped it sooner. The
same diode also leaks into the selected channel: a plain ngspice DC run of the two diodes alone at 1.3 V of reverse bias (2026-12-22) reads 0.10 nA at 27 C and 0.56 nA at
105 C, which the channel would count as photocurrent.

The benches now use dpantenna, the kit's p+/n-well junction, with the same 10 um square, beside the current source.
It leaks 3.9 pA at 27 C and 4.1 pA at 105 C on the same DC run, and its capacitance (about 83 fF) is close to that of
the first choice.

With dpantenna the runs still stopped now and then with "timestep too small", at the photodiode's area diode, at a
bare vref node or at the clock pin, in about one run in three. A 59 nA run that stopped at 12.96 us ran through once
the step was capped at 5 ns (the print step alone had let it grow to 20 ns), and a mismatch run that stopped at vref
ran through once vref and vcm were decoupled at the pins with 25 um square cap_cmim. The channel benches now do both.

Both together were still not enough: a trim search run at the fast models (code 48) stopped at 5.1 us in the area
diode of another photodiode. The diode's series resistance makes an internal node with almost no capacitance of its
own. ngspice's `cshunt` option (10 aF on every node) was tried next: it let the 59 nA run above through, but the
fast-model search run at code 32, which had run through before, then stopped at 10 us. It was taken out again. The
stall is not solved yet, and the trim rows stand in the pending list until it is.

A scratch rerun of that fast-model search deck at code 48 stalled again at 5.13 us with the 5 ns cap and ran through
6 us with a 2 ns cap (plain ngspice, 36 s and 49 s of CPU). The 2 ns cap is not in the benches yet: it makes every
channel run about a third longer, and it was not tried on the other runs or in a whole CI run.
