* Bench photodiode

* The kit's p+/n-well area junction of a 10 um square, split into its leakage and its capacitance; each bench puts
* the light beside it as a current source.
* A junction that carries its own capacitance stalled the timestep: the kit's dpantenna at the fast corner, and a
* plain diode at typical without the step cap. ngspice holds a junction's charging current to abstol between Newton
* iterations, which a femtofarad node can't meet once the step has shrunk, so the capacitance is a plain capacitor.
* At 1.3 V of reverse bias (plain ngspice DC and AC runs) the pair holds 57.5 fF at -40 C and 61.0 fF at 105 C, as
* dpantenna does, and leaks 0.001 fA at -40 C and 0.18 pA at 105 C, beside the 1.30 pA that ngspice's gmin adds
* across the junction (dpantenna's three junctions read 3.90 and 4.08 pA with theirs).
* The capacitance is taken at 1.3 V; it is 5% smaller at the 1.65 V that vin reaches after a transfer.
.subckt bench_photodiode cathode anode
Djunction anode cathode bench_junction
Cjunction cathode anode 59.7f tc1=4.29e-4 tc2=-1.8e-6
.model bench_junction D (is=9.04e-18 n=1.003 xti=4.56)
.ends bench_photodiode
