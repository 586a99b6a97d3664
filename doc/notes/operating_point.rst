Operating point of the channel
==============================

The first whole-channel run stopped before time zero: gmin and source stepping failed and every node went to NaN.
The phase generator's cross-coupled NOR pair, the strobe latch and the comparator's SR latch each have more than one
solution, and nothing told the solver which one to take. The DAC bench had met the same failure.

The channel, dark and inl benches and the DAC bench now give .nodeset values for those latches in the p1 state, which
is the state of a low clock at time zero. The circuit was not changed. A shunt resistor on every node (rshunt) was
tried first and rejected: the solver converged only with 1 Gohm or less, which draws over 1 nA from vin.
