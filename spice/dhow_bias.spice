* Beta-multiplier bias

.subckt dhow_bias avdd vss iota

* Mirror the two core branches
XM3 pmos_gate pmos_gate avdd avdd sg13_hv_pmos w=4u l=4u
XM4 nmos_gate pmos_gate avdd avdd sg13_hv_pmos w=4u l=4u

* Set the current with the degenerated quad
XM1 nmos_gate nmos_gate vss vss sg13_hv_nmos w=4u l=4u
XM2a pmos_gate nmos_gate degenerated vss sg13_hv_nmos w=4u l=4u
XM2b pmos_gate nmos_gate degenerated vss sg13_hv_nmos w=4u l=4u
XM2c pmos_gate nmos_gate degenerated vss sg13_hv_nmos w=4u l=4u
XM2d pmos_gate nmos_gate degenerated vss sg13_hv_nmos w=4u l=4u
* 320 squares in five legs, about 83 kohm, for 1 uA a branch
XR1 degenerated vss vss rppd w=1u l=63u b=4

* Sink the output
* Two unit devices give 2 uA from the 1 uA branch
XM5a iota nmos_gate vss vss sg13_hv_nmos w=4u l=4u
XM5b iota nmos_gate vss vss sg13_hv_nmos w=4u l=4u

* Add an estimated wire load, removed once drawn
* The output is routed from the bias to the core's ibias, about 100 um of Metal2
Cw_iota iota vss 10f

* Start the loop from zero current
* The 300 um pull-up stack keeps the standing start-up current near 150 nA
XM6a startup_upper vss avdd avdd sg13_hv_pmos w=0.5u l=100u
XM6b startup_middle vss startup_upper avdd sg13_hv_pmos w=0.5u l=100u
XM6c startup vss startup_middle avdd sg13_hv_pmos w=0.5u l=100u
XM7 startup nmos_gate vss vss sg13_hv_nmos w=2u l=1u
XM8 pmos_gate startup nmos_gate vss sg13_hv_nmos w=1u l=1u
* The pull-up stack's gate capacitance holds the start-up node low through a
* fast supply ramp, so about 100 fF from avdd lifts it with the ramp.
XC1 avdd startup cap_cmim w=8u l=8u

.ends dhow_bias
