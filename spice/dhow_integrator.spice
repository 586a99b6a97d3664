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
* Small gates keep the mirror node's pole far above the loop's unity-gain frequency
XMload_mirror load_mirror mirror avdd avdd sg13_hv_pmos w=2u l=0.5u
XMload_out load_out mirror avdd avdd sg13_hv_pmos w=2u l=0.5u
XMloadcascode_mirror mirror pcascode load_mirror avdd sg13_hv_pmos w=4u l=0.5u
XMloadcascode_out out pcascode load_out avdd sg13_hv_pmos w=4u l=0.5u

* Compensate at the output
* 8.89 um square, 120 fF, sets the dominant pole. With the channel's loads on out and vin
* the smallest margin of the four switch states is 76.96 degrees, in reset at fast (ota
* bench, extracted core, 2026-12-24).
XCcompensation out vss cap_cmim w=8.89u l=8.89u

* Bias the sinks
XMbias_n_source nbias ibias avdd avdd sg13_hv_pmos w=2u l=4u
XMbias_n nbias nbias vss vss sg13_hv_nmos w=2u l=4u

* Bias the NMOS cascodes
* The long diode sets the cascode gate, and with it the sinks' Vds
XMbias_ncascode_source ncascode ibias avdd avdd sg13_hv_pmos w=2u l=4u
XMbias_ncascode ncascode ncascode vss vss sg13_hv_nmos w=0.5u l=8u

* Bias the PMOS cascodes
* The diode sets the load mirror's Vds to 0.22 V at slow and 0.36 V at fast, so the mirror
* and its diode-side cascode stay at least 0.09 V clear of saturation at every corner
* (ota bench, extracted core, 2026-12-24).
XMbias_pcascode_sink pcascode nbias vss vss sg13_hv_nmos w=2u l=4u
XMbias_pcascode pcascode pcascode avdd avdd sg13_hv_pmos w=1.75u l=5u

* Integrate on Cint
* 76 units of 1.16 x 1.75 um, 3.278 fF each, give 249.1 fF of MIM. With the drawn wiring
* the model bench fits 279.2 fF from the packet's out step (typical, extracted core, 2026-12-24).
XCint_1 vin int cap_cmim w=1.16u l=1.75u
XCint_2 vin int cap_cmim w=1.16u l=1.75u
XCint_3 vin int cap_cmim w=1.16u l=1.75u
XCint_4 vin int cap_cmim w=1.16u l=1.75u
XCint_5 vin int cap_cmim w=1.16u l=1.75u
XCint_6 vin int cap_cmim w=1.16u l=1.75u
XCint_7 vin int cap_cmim w=1.16u l=1.75u
XCint_8 vin int cap_cmim w=1.16u l=1.75u
XCint_9 vin int cap_cmim w=1.16u l=1.75u
XCint_10 vin int cap_cmim w=1.16u l=1.75u
XCint_11 vin int cap_cmim w=1.16u l=1.75u
XCint_12 vin int cap_cmim w=1.16u l=1.75u
XCint_13 vin int cap_cmim w=1.16u l=1.75u
XCint_14 vin int cap_cmim w=1.16u l=1.75u
XCint_15 vin int cap_cmim w=1.16u l=1.75u
XCint_16 vin int cap_cmim w=1.16u l=1.75u
XCint_17 vin int cap_cmim w=1.16u l=1.75u
XCint_18 vin int cap_cmim w=1.16u l=1.75u
XCint_19 vin int cap_cmim w=1.16u l=1.75u
XCint_20 vin int cap_cmim w=1.16u l=1.75u
XCint_21 vin int cap_cmim w=1.16u l=1.75u
XCint_22 vin int cap_cmim w=1.16u l=1.75u
XCint_23 vin int cap_cmim w=1.16u l=1.75u
XCint_24 vin int cap_cmim w=1.16u l=1.75u
XCint_25 vin int cap_cmim w=1.16u l=1.75u
XCint_26 vin int cap_cmim w=1.16u l=1.75u
XCint_27 vin int cap_cmim w=1.16u l=1.75u
XCint_28 vin int cap_cmim w=1.16u l=1.75u
XCint_29 vin int cap_cmim w=1.16u l=1.75u
XCint_30 vin int cap_cmim w=1.16u l=1.75u
XCint_31 vin int cap_cmim w=1.16u l=1.75u
XCint_32 vin int cap_cmim w=1.16u l=1.75u
XCint_33 vin int cap_cmim w=1.16u l=1.75u
XCint_34 vin int cap_cmim w=1.16u l=1.75u
XCint_35 vin int cap_cmim w=1.16u l=1.75u
XCint_36 vin int cap_cmim w=1.16u l=1.75u
XCint_37 vin int cap_cmim w=1.16u l=1.75u
XCint_38 vin int cap_cmim w=1.16u l=1.75u
XCint_39 vin int cap_cmim w=1.16u l=1.75u
XCint_40 vin int cap_cmim w=1.16u l=1.75u
XCint_41 vin int cap_cmim w=1.16u l=1.75u
XCint_42 vin int cap_cmim w=1.16u l=1.75u
XCint_43 vin int cap_cmim w=1.16u l=1.75u
XCint_44 vin int cap_cmim w=1.16u l=1.75u
XCint_45 vin int cap_cmim w=1.16u l=1.75u
XCint_46 vin int cap_cmim w=1.16u l=1.75u
XCint_47 vin int cap_cmim w=1.16u l=1.75u
XCint_48 vin int cap_cmim w=1.16u l=1.75u
XCint_49 vin int cap_cmim w=1.16u l=1.75u
XCint_50 vin int cap_cmim w=1.16u l=1.75u
XCint_51 vin int cap_cmim w=1.16u l=1.75u
XCint_52 vin int cap_cmim w=1.16u l=1.75u
XCint_53 vin int cap_cmim w=1.16u l=1.75u
XCint_54 vin int cap_cmim w=1.16u l=1.75u
XCint_55 vin int cap_cmim w=1.16u l=1.75u
XCint_56 vin int cap_cmim w=1.16u l=1.75u
XCint_57 vin int cap_cmim w=1.16u l=1.75u
XCint_58 vin int cap_cmim w=1.16u l=1.75u
XCint_59 vin int cap_cmim w=1.16u l=1.75u
XCint_60 vin int cap_cmim w=1.16u l=1.75u
XCint_61 vin int cap_cmim w=1.16u l=1.75u
XCint_62 vin int cap_cmim w=1.16u l=1.75u
XCint_63 vin int cap_cmim w=1.16u l=1.75u
XCint_64 vin int cap_cmim w=1.16u l=1.75u
XCint_65 vin int cap_cmim w=1.16u l=1.75u
XCint_66 vin int cap_cmim w=1.16u l=1.75u
XCint_67 vin int cap_cmim w=1.16u l=1.75u
XCint_68 vin int cap_cmim w=1.16u l=1.75u
XCint_69 vin int cap_cmim w=1.16u l=1.75u
XCint_70 vin int cap_cmim w=1.16u l=1.75u
XCint_71 vin int cap_cmim w=1.16u l=1.75u
XCint_72 vin int cap_cmim w=1.16u l=1.75u
XCint_73 vin int cap_cmim w=1.16u l=1.75u
XCint_74 vin int cap_cmim w=1.16u l=1.75u
XCint_75 vin int cap_cmim w=1.16u l=1.75u
XCint_76 vin int cap_cmim w=1.16u l=1.75u

* Reset across Cint
XMreset_n int rst vin vss sg13_hv_nmos w=0.5u l=0.45u
XMreset_p int rstb vin avdd sg13_hv_pmos w=0.5u l=0.45u

* Switch the top plates
XMtop_vcm_n top tcm vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMtop_vcm_p top tcmb vcm avdd sg13_hv_pmos w=0.5u l=0.45u
XMtop_vin_n top tin vin vss sg13_hv_nmos w=0.5u l=0.45u
XMtop_vin_p top tinb vin avdd sg13_hv_pmos w=0.5u l=0.45u

* Hold the main packet
* 16 units of 1.18 x 1.64 um, 3.128 fF each: 50.05 fF. With weight 6 and the coupling
* drawn from top to bottom0 and bottom6 they make the mid-code packet, so the main
* packet has one unit fewer than it would need alone. The model bench's held-charge run
* gives 99.0 fC a one at vref = 1.2 V, 82.5 fF (typical, extracted core, 2026-12-24).
XCdac0_1 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_2 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_3 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_4 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_5 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_6 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_7 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_8 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_9 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_10 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_11 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_12 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_13 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_14 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_15 top bottom0 cap_cmim w=1.18u l=1.64u
XCdac0_16 top bottom0 cap_cmim w=1.18u l=1.64u
* One switch pair drives every enabled weight too, up to 108 fF; 1 um settles it in about 1 ns
XMbottom0_ref bottom0 bp vref vss sg13_hv_nmos w=1u l=0.45u
XMbottom0_vss bottom0 bn vss vss sg13_hv_nmos w=1u l=0.45u

* Trim weight 1, one LSB
* Static switches join an enabled weight to the main bottom plate and hold a disabled one on vss
* Three 1.56 um square units of 3.900 fF in series, 1.300 fF, less than one device of the
* 1.30 um2 minimum gives; the chain nodes' drawn load lowers it further
XCdac1a top chain1a cap_cmim w=1.56u l=1.56u
XCdac1b chain1a chain1b cap_cmim w=1.56u l=1.56u
XCdac1c chain1b bottom1 cap_cmim w=1.56u l=1.56u
XMbottom1_join bottom1 trim0 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom1_vss bottom1 trimb0 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 2, two LSB
* Two 1.54 x 1.94 um units of 4.760 fF in series, 2.380 fF; the chain node's drawn load
* lowers it further
XCdac2a top chain2 cap_cmim w=1.54u l=1.94u
XCdac2b chain2 bottom2 cap_cmim w=1.54u l=1.94u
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
* One unit of 1.14 x 1.58 um, 2.919 fF, and its drawn coupling to top
XCdac3 top bottom3 cap_cmim w=1.14u l=1.58u
XMbottom3_join bottom3 trim2 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom3_vss bottom3 trimb2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 4, eight LSB
* Two units, 5.839 fF, and their drawn coupling to top
XCdac4_1 top bottom4 cap_cmim w=1.14u l=1.58u
XCdac4_2 top bottom4 cap_cmim w=1.14u l=1.58u
XMbottom4_join bottom4 trim3 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom4_vss bottom4 trimb3 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 5, 16 LSB
* Four units, 11.68 fF, and their drawn coupling to top
XCdac5_1 top bottom5 cap_cmim w=1.14u l=1.58u
XCdac5_2 top bottom5 cap_cmim w=1.14u l=1.58u
XCdac5_3 top bottom5 cap_cmim w=1.14u l=1.58u
XCdac5_4 top bottom5 cap_cmim w=1.14u l=1.58u
XMbottom5_join bottom5 trim4 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom5_vss bottom5 trimb4 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Trim weight 6, 32 LSB
* Eight units, 23.36 fF, and their drawn coupling to top
XCdac6_1 top bottom6 cap_cmim w=1.14u l=1.58u
XCdac6_2 top bottom6 cap_cmim w=1.14u l=1.58u
XCdac6_3 top bottom6 cap_cmim w=1.14u l=1.58u
XCdac6_4 top bottom6 cap_cmim w=1.14u l=1.58u
XCdac6_5 top bottom6 cap_cmim w=1.14u l=1.58u
XCdac6_6 top bottom6 cap_cmim w=1.14u l=1.58u
XCdac6_7 top bottom6 cap_cmim w=1.14u l=1.58u
XCdac6_8 top bottom6 cap_cmim w=1.14u l=1.58u
XMbottom6_join bottom6 trim5 bottom0 vss sg13_hv_nmos w=0.5u l=0.45u
XMbottom6_vss bottom6 trimb5 vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends dhow_integrator
