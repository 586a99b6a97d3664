* Guarded four-to-one photodiode multiplexer

.subckt dhow_mux pd0 pd1 pd2 pd3 vin vcm sel0 sel1 avdd vss

* Buffer the select inputs
XMsel0_inv_p sel0_b sel0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMsel0_inv_n sel0_b sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMsel0_buf_p sel0_t sel0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMsel0_buf_n sel0_t sel0_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMsel1_inv_p sel1_b sel1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMsel1_inv_n sel1_b sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMsel1_buf_p sel1_t sel1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMsel1_buf_n sel1_t sel1_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Decode channel 0
XMdecode0_pa decode0_b sel0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode0_pb decode0_b sel1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode0_na decode0_b sel0_b decode0_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode0_nb decode0_stack sel1_b vss vss sg13_hv_nmos w=1u l=0.45u
XMdecode0_inv_p decode0 decode0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode0_inv_n decode0 decode0_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Delay channel 0's decode
* Long channels give about 10 ns of break-before-make
XMdelay0_a_p delay0_b decode0 avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay0_a_n delay0_b decode0 vss vss sg13_hv_nmos w=0.5u l=16u
XMdelay0_b_p delay0 delay0_b avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay0_b_n delay0 delay0_b vss vss sg13_hv_nmos w=0.5u l=16u

* Close channel 0's select switch late and open it early
XMselect0_pa select0_b decode0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect0_pb select0_b delay0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect0_na select0_b decode0 select0_stack vss sg13_hv_nmos w=1u l=0.45u
XMselect0_nb select0_stack delay0 vss vss sg13_hv_nmos w=1u l=0.45u
XMselect0_inv_p select0 select0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect0_inv_n select0 select0_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Close channel 0's hold switch only while both decodes are low
XMhold0_pa hold0_b decode0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold0_pb hold0_b delay0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold0_na hold0_b decode0_b hold0_stack vss sg13_hv_nmos w=1u l=0.45u
XMhold0_nb hold0_stack delay0_b vss vss sg13_hv_nmos w=1u l=0.45u
XMhold0_inv_p hold0 hold0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold0_inv_n hold0 hold0_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 0
* Minimum switches keep the junction leakage on vin small
XMselect0_n pd0 select0 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect0_p pd0 select0_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold0_n pd0 hold0 vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold0_p pd0 hold0_b vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Decode channel 1
XMdecode1_pa decode1_b sel0_t avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode1_pb decode1_b sel1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode1_na decode1_b sel0_t decode1_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode1_nb decode1_stack sel1_b vss vss sg13_hv_nmos w=1u l=0.45u
XMdecode1_inv_p decode1 decode1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode1_inv_n decode1 decode1_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Delay channel 1's decode
XMdelay1_a_p delay1_b decode1 avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay1_a_n delay1_b decode1 vss vss sg13_hv_nmos w=0.5u l=16u
XMdelay1_b_p delay1 delay1_b avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay1_b_n delay1 delay1_b vss vss sg13_hv_nmos w=0.5u l=16u

* Gate channel 1's select and hold
XMselect1_pa select1_b decode1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect1_pb select1_b delay1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect1_na select1_b decode1 select1_stack vss sg13_hv_nmos w=1u l=0.45u
XMselect1_nb select1_stack delay1 vss vss sg13_hv_nmos w=1u l=0.45u
XMselect1_inv_p select1 select1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect1_inv_n select1 select1_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMhold1_pa hold1_b decode1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold1_pb hold1_b delay1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold1_na hold1_b decode1_b hold1_stack vss sg13_hv_nmos w=1u l=0.45u
XMhold1_nb hold1_stack delay1_b vss vss sg13_hv_nmos w=1u l=0.45u
XMhold1_inv_p hold1 hold1_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold1_inv_n hold1 hold1_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 1
XMselect1_n pd1 select1 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect1_p pd1 select1_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold1_n pd1 hold1 vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold1_p pd1 hold1_b vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Decode channel 2
XMdecode2_pa decode2_b sel0_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode2_pb decode2_b sel1_t avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode2_na decode2_b sel0_b decode2_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode2_nb decode2_stack sel1_t vss vss sg13_hv_nmos w=1u l=0.45u
XMdecode2_inv_p decode2 decode2_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode2_inv_n decode2 decode2_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Delay channel 2's decode
XMdelay2_a_p delay2_b decode2 avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay2_a_n delay2_b decode2 vss vss sg13_hv_nmos w=0.5u l=16u
XMdelay2_b_p delay2 delay2_b avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay2_b_n delay2 delay2_b vss vss sg13_hv_nmos w=0.5u l=16u

* Gate channel 2's select and hold
XMselect2_pa select2_b decode2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect2_pb select2_b delay2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect2_na select2_b decode2 select2_stack vss sg13_hv_nmos w=1u l=0.45u
XMselect2_nb select2_stack delay2 vss vss sg13_hv_nmos w=1u l=0.45u
XMselect2_inv_p select2 select2_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect2_inv_n select2 select2_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMhold2_pa hold2_b decode2_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold2_pb hold2_b delay2_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold2_na hold2_b decode2_b hold2_stack vss sg13_hv_nmos w=1u l=0.45u
XMhold2_nb hold2_stack delay2_b vss vss sg13_hv_nmos w=1u l=0.45u
XMhold2_inv_p hold2 hold2_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold2_inv_n hold2 hold2_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 2
XMselect2_n pd2 select2 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect2_p pd2 select2_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold2_n pd2 hold2 vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold2_p pd2 hold2_b vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Decode channel 3
XMdecode3_pa decode3_b sel0_t avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode3_pb decode3_b sel1_t avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode3_na decode3_b sel0_t decode3_stack vss sg13_hv_nmos w=1u l=0.45u
XMdecode3_nb decode3_stack sel1_t vss vss sg13_hv_nmos w=1u l=0.45u
XMdecode3_inv_p decode3 decode3_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdecode3_inv_n decode3 decode3_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Delay channel 3's decode
XMdelay3_a_p delay3_b decode3 avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay3_a_n delay3_b decode3 vss vss sg13_hv_nmos w=0.5u l=16u
XMdelay3_b_p delay3 delay3_b avdd avdd sg13_hv_pmos w=0.5u l=8u
XMdelay3_b_n delay3 delay3_b vss vss sg13_hv_nmos w=0.5u l=16u

* Gate channel 3's select and hold
XMselect3_pa select3_b decode3 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect3_pb select3_b delay3 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect3_na select3_b decode3 select3_stack vss sg13_hv_nmos w=1u l=0.45u
XMselect3_nb select3_stack delay3 vss vss sg13_hv_nmos w=1u l=0.45u
XMselect3_inv_p select3 select3_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMselect3_inv_n select3 select3_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMhold3_pa hold3_b decode3_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold3_pb hold3_b delay3_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold3_na hold3_b decode3_b hold3_stack vss sg13_hv_nmos w=1u l=0.45u
XMhold3_nb hold3_stack delay3_b vss vss sg13_hv_nmos w=1u l=0.45u
XMhold3_inv_p hold3 hold3_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMhold3_inv_n hold3 hold3_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Switch channel 3
XMselect3_n pd3 select3 vin vss sg13_hv_nmos w=0.5u l=0.45u
XMselect3_p pd3 select3_b vin avdd sg13_hv_pmos w=0.5u l=0.45u
XMhold3_n pd3 hold3 vcm vss sg13_hv_nmos w=0.5u l=0.45u
XMhold3_p pd3 hold3_b vcm avdd sg13_hv_pmos w=0.5u l=0.45u

* Add estimated wire loads, removed once drawn
Cw_vin vin vss 10f
Cw_vcm vcm vss 10f
Cw_pd0 pd0 vss 5f
Cw_pd1 pd1 vss 5f
Cw_pd2 pd2 vss 5f
Cw_pd3 pd3 vss 5f

.ends dhow_mux
