* Guarded four-to-one photodiode multiplexer

.subckt dhow_mux pd0 pd1 pd2 pd3 vin vcm sel0 sel1 avdd vss

* Invert the select inputs
* The sequencer holds sel for many cycles, so minimum inverters do
XMsel0_b_p sel0_b sel0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMsel0_b_n sel0_b sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMsel1_b_p sel1_b sel1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMsel1_b_n sel1_b sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Decode channel 0, select0_b = NAND(sel0_b, sel1_b)
* No break-before-make: the two codes the decimator discards after a change cover the crossover
XMdecode0_pa select0_b sel0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode0_pb select0_b sel1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode0_na select0_b sel0_b decode0_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode0_nb decode0_stack sel1_b vss vss sg13_hv_nmos w=1u l=0.45u
XMselect0_p select0 select0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect0_n select0 select0_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 0 to vin when selected, else hold it on vcm
* Minimum switches keep the junction leakage on vin small
XMselect0_sn pd0 select0 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect0_sp pd0 select0_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold0_sn pd0 select0_b vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold0_sp pd0 select0 vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Decode channel 1, select1_b = NAND(sel0, sel1_b)
XMdecode1_pa select1_b sel0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode1_pb select1_b sel1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode1_na select1_b sel0 decode1_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode1_nb decode1_stack sel1_b vss vss sg13_hv_nmos w=1u l=0.45u
XMselect1_p select1 select1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect1_n select1 select1_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 1
XMselect1_sn pd1 select1 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect1_sp pd1 select1_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold1_sn pd1 select1_b vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold1_sp pd1 select1 vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Decode channel 2, select2_b = NAND(sel0_b, sel1)
XMdecode2_pa select2_b sel0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode2_pb select2_b sel1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode2_na select2_b sel0_b decode2_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode2_nb decode2_stack sel1 vss vss sg13_hv_nmos w=1u l=0.45u
XMselect2_p select2 select2_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect2_n select2 select2_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 2
XMselect2_sn pd2 select2 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect2_sp pd2 select2_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold2_sn pd2 select2_b vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold2_sp pd2 select2 vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Decode channel 3, select3_b = NAND(sel0, sel1)
XMdecode3_pa select3_b sel0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode3_pb select3_b sel1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode3_na select3_b sel0 decode3_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode3_nb decode3_stack sel1 vss vss sg13_hv_nmos w=1u l=0.45u
XMselect3_p select3 select3_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect3_n select3 select3_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 3
XMselect3_sn pd3 select3 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect3_sp pd3 select3_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold3_sn pd3 select3_b vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold3_sp pd3 select3 vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Add estimated wire loads, removed once drawn
Cw_vin vin vss 10f
Cw_vcm vcm vss 10f
Cw_pd0 pd0 vss 5f
Cw_pd1 pd1 vss 5f
Cw_pd2 pd2 vss 5f
Cw_pd3 pd3 vss 5f

.ends dhow_mux
