* Switched-capacitor integrator core

.subckt dhow_integrator vin int out vcm vref avdd vss ibias tcm tcmb tin tinb
+ bp bn trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 rst rstb

* Take the reference current
* One unit is w=2u l=4u at 1 uA, shared by every PMOS current source
XMreference ibias ibias avdd avdd sg13_hv_pmos w=4u l=4u ng=2

* Feed the tail
XMtail tail ibias avdd avdd sg13_hv_pmos w=12u l=4u ng=6

* Sense with the PMOS pair
* Bodies on the tail keep the tail above 0.7 V of headroom at 3.0 V and -40 C
XMinput_vin fold_out vin tail tail sg13_hv_pmos w=10u l=1u ng=2
XMinput_vcm fold_mirror vcm tail tail sg13_hv_pmos w=10u l=1u ng=2

* Sink the folded branches
XMsink_out fold_out nbias vss vss sg13_hv_nmos w=10u l=4u ng=5
XMsink_mirror fold_mirror nbias vss vss sg13_hv_nmos w=10u l=4u ng=5

* Cascode the folded branches
XMcascode_out out ncascode fold_out vss sg13_hv_nmos w=4u l=1u
XMcascode_mirror mirror ncascode fold_mirror vss sg13_hv_nmos w=4u l=1u

* Mirror the load with a low-voltage cascode
* Small gates keep the mirror node's pole far above the 40 MHz unity-gain frequency
XMload_mirror load_mirror mirror avdd avdd sg13_hv_pmos w=2u l=0.5u
XMload_out load_out mirror avdd avdd sg13_hv_pmos w=2u l=0.5u
XMloadcascode_mirror mirror pcascode load_mirror avdd sg13_hv_pmos w=4u l=0.5u
XMloadcascode_out out pcascode load_out avdd sg13_hv_pmos w=4u l=0.5u

* Compensate at the output
* 8.89 um square, 120 fF; it sets the dominant pole for about 70 degrees of margin
XCcompensation out vss cap_cmim w=8.89u l=8.89u

* Bias the sinks
XMbias_n_source nbias ibias avdd avdd sg13_hv_pmos w=2u l=4u
XMbias_n nbias nbias vss vss sg13_hv_nmos w=2u l=4u

* Bias the NMOS cascodes
* The long diode sets the sinks' Vds near 0.4 V, well clear of their saturation edge
XMbias_ncascode_source ncascode ibias avdd avdd sg13_hv_pmos w=2u l=4u
XMbias_ncascode ncascode ncascode vss vss sg13_hv_nmos w=0.5u l=8u

* Bias the PMOS cascodes
* The long diode sets the load mirror's Vds near 0.3 V at 3.0 V, for out up to 2.4 V there
XMbias_pcascode_sink pcascode nbias vss vss sg13_hv_nmos w=2u l=4u
XMbias_pcascode pcascode pcascode avdd avdd sg13_hv_pmos w=1u l=5u

* Integrate on Cint
* 12.85 um square, 249.8 fF
XCint vin int cap_cmim w=12.85u l=12.85u

* Reset across Cint
XMreset_n int rst vin vss sg13_hv_nmos w=0.5u l=0.45u
XMreset_p int rstb vin avdd sg13_hv_pmos w=0.5u l=0.45u

* Switch the top plates
XMtop_vcm_n top tcm vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMtop_vcm_p top tcmb vcm avdd sg13_hv_pmos w=0.5u l=0.45u
XMtop_vin_n top tin vin vss sg13_hv_nmos w=0.5u l=0.45u
XMtop_vin_p top tinb vin avdd sg13_hv_pmos w=0.5u l=0.45u

* Hold the main packet
* 6.055 um square, 55.96 fF; with weight 6 it gives 82.2 fF at mid code
XCdac0 top bottom0 cap_cmim w=6.055u l=6.055u
* One switch pair drives every enabled weight too, up to 108 fF; 1 um settles it in about 1 ns
XMbottom0_ref bottom0 bp vref vss sg13_hv_nmos w=1u l=0.45u
XMbottom0_vss bottom0 bn vss vss sg13_hv_nmos w=1u l=0.45u

* Trim weight 1, one LSB
* Static switches join an enabled weight to the main bottom plate and hold a disabled one on vss
* Three 2.466 fF units in series give 0.822 fF, below the 1.30 um2 minimum of one device
XCdac1a top chain1a cap_cmim w=1.23u l=1.23u
XCdac1b chain1a chain1b cap_cmim w=1.23u l=1.23u
XCdac1c chain1b bottom1 cap_cmim w=1.23u l=1.23u
XMbottom1_join bottom1 trim0 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom1_vss bottom1 trimb0 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 2, two LSB
* Two 3.274 fF units in series give 1.637 fF
XCdac2a top chain2 cap_cmim w=1.425u l=1.425u
XCdac2b chain2 bottom2 cap_cmim w=1.425u l=1.425u
XMbottom2_join bottom2 trim1 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom2_vss bottom2 trimb1 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Reset the chains' inner nodes to vcm
* They float in use, so rst gives them a defined charge
XMchain1a_n chain1a rst vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMchain1a_p chain1a rstb vcm avdd sg13_hv_pmos w=0.5u l=0.45u
XMchain1b_n chain1b rst vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMchain1b_p chain1b rstb vcm avdd sg13_hv_pmos w=0.5u l=0.45u
XMchain2_n chain2 rst vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMchain2_p chain2 rstb vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Trim weight 3, four LSB
* 1.425 um square, 3.274 fF
XCdac3 top bottom3 cap_cmim w=1.425u l=1.425u
XMbottom3_join bottom3 trim2 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom3_vss bottom3 trimb2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 4, eight LSB
* 2.04 um square, 6.569 fF
XCdac4 top bottom4 cap_cmim w=2.04u l=2.04u
XMbottom4_join bottom4 trim3 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom4_vss bottom4 trimb3 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 5, 16 LSB
* 2.905 um square, 13.12 fF
XCdac5 top bottom5 cap_cmim w=2.905u l=2.905u
XMbottom5_join bottom5 trim4 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom5_vss bottom5 trimb4 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 6, 32 LSB
* 4.13 um square, 26.24 fF
XCdac6 top bottom6 cap_cmim w=4.13u l=4.13u
XMbottom6_join bottom6 trim5 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom6_vss bottom6 trimb5 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Add estimated wire loads, removed once drawn
Cw_vin vin vss 5f
Cw_out out vss 10f
Cw_int int vss 5f
Cw_top top vss 8f

.ends dhow_integrator
