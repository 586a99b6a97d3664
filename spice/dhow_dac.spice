* DAC phase and switch logic

.subckt dhow_dac clk bit rst trim0 trim1 trim2 trim3 trim4 trim5 strobe tcm tcmb tin tinb
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 reset resetb avdd vss

* Square up the pad clock
XMclock_b_p clock_b clk avdd avdd sg13_hv_pmos w=1.5u l=0.45u
XMclock_b_n clock_b clk vss vss sg13_hv_nmos w=0.5u l=0.45u
XMclock_p clock clock_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMclock_n clock clock_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* Start p1 when clock is low and p2 has ended
XMp1_start_pa p1_start_mid clock avdd avdd sg13_hv_pmos w=2u l=0.45u
XMp1_start_pb p1_start p2 p1_start_mid avdd sg13_hv_pmos w=2u l=0.45u
XMp1_start_na p1_start clock vss vss sg13_hv_nmos w=0.5u l=0.45u
XMp1_start_nb p1_start p2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Start p2 when clock is high and p1 has ended
XMp2_start_pa p2_start_mid clock_b avdd avdd sg13_hv_pmos w=2u l=0.45u
XMp2_start_pb p2_start p1 p2_start_mid avdd sg13_hv_pmos w=2u l=0.45u
XMp2_start_na p2_start clock_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMp2_start_nb p2_start p1 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Delay p1 through two weak inverters into MIM loads
* Each 6 um long inverter charges 13.5 fF; the pair holds the gap near 12 ns at every corner
XMp1_first_p p1_first p1_start avdd avdd sg13_hv_pmos w=0.5u l=6u
XMp1_first_n p1_first p1_start vss vss sg13_hv_nmos w=0.5u l=6u
XCp1_first p1_first vss cap_cmim w=3u l=3u
XMp1_second_p p1_second p1_first avdd avdd sg13_hv_pmos w=0.5u l=6u
XMp1_second_n p1_second p1_first vss vss sg13_hv_nmos w=0.5u l=6u
XCp1_second p1_second vss cap_cmim w=3u l=3u
XMp1_sharp_p p1_sharp p1_second avdd avdd sg13_hv_pmos w=1u l=0.45u
XMp1_sharp_n p1_sharp p1_second vss vss sg13_hv_nmos w=0.5u l=0.45u
XMp1_p p1 p1_sharp avdd avdd sg13_hv_pmos w=2u l=0.45u
XMp1_n p1 p1_sharp vss vss sg13_hv_nmos w=1u l=0.45u

* Delay p2 the same way
XMp2_first_p p2_first p2_start avdd avdd sg13_hv_pmos w=0.5u l=6u
XMp2_first_n p2_first p2_start vss vss sg13_hv_nmos w=0.5u l=6u
XCp2_first p2_first vss cap_cmim w=3u l=3u
XMp2_second_p p2_second p2_first avdd avdd sg13_hv_pmos w=0.5u l=6u
XMp2_second_n p2_second p2_first vss vss sg13_hv_nmos w=0.5u l=6u
XCp2_second p2_second vss cap_cmim w=3u l=3u
XMp2_sharp_p p2_sharp p2_second avdd avdd sg13_hv_pmos w=1u l=0.45u
XMp2_sharp_n p2_sharp p2_second vss vss sg13_hv_nmos w=0.5u l=0.45u
XMp2_p p2 p2_sharp avdd avdd sg13_hv_pmos w=2u l=0.45u
XMp2_n p2 p2_sharp vss vss sg13_hv_nmos w=1u l=0.45u

* Set the strobe latch with p1 and clear it as p2 starts
* Clearing from p2_start resets the comparator inside the gap, before p2 reaches the switches
XMstrobe_q_pa strobe_q_mid p2_start avdd avdd sg13_hv_pmos w=1u l=0.45u
XMstrobe_q_pb strobe_q strobe_qb strobe_q_mid avdd sg13_hv_pmos w=1u l=0.45u
XMstrobe_q_na strobe_q p2_start vss vss sg13_hv_nmos w=0.5u l=0.45u
XMstrobe_q_nb strobe_q strobe_qb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMstrobe_qb_pa strobe_qb_mid p1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMstrobe_qb_pb strobe_qb strobe_q strobe_qb_mid avdd sg13_hv_pmos w=1u l=0.45u
XMstrobe_qb_na strobe_qb p1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMstrobe_qb_nb strobe_qb strobe_q vss vss sg13_hv_nmos w=0.5u l=0.45u

* Drive the comparator strobe
XMstrobe_p strobe strobe_qb avdd avdd sg13_hv_pmos w=2u l=0.45u
XMstrobe_n strobe strobe_qb vss vss sg13_hv_nmos w=1u l=0.45u

* Invert the decision
XMbit_b_p bit_b bit avdd avdd sg13_hv_pmos w=1u l=0.45u
XMbit_b_n bit_b bit vss vss sg13_hv_nmos w=0.5u l=0.45u

* Steer p2 into vin on a one
XMtin_gate_pa tin_gate p2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtin_gate_pb tin_gate bit avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtin_gate_na tin_gate p2 tin_gate_mid vss sg13_hv_nmos w=1u l=0.45u
XMtin_gate_nb tin_gate_mid bit vss vss sg13_hv_nmos w=1u l=0.45u
XMtin_p tin tin_gate avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtin_n tin tin_gate vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtinb_p tinb tin avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtinb_n tinb tin vss vss sg13_hv_nmos w=0.5u l=0.45u

* Hold the top plates on vcm in p1 and in p2 on a zero
XMtcm_gate_pa tcm_gate_mid p1 avdd avdd sg13_hv_pmos w=2u l=0.45u
XMtcm_gate_pb tcm_gate p2 tcm_gate_mid avdd sg13_hv_pmos w=2u l=0.45u
XMtcm_gate_pc tcm_gate bit_b tcm_gate_mid avdd sg13_hv_pmos w=2u l=0.45u
XMtcm_gate_na tcm_gate p1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtcm_gate_nb tcm_gate p2 tcm_gate_low vss sg13_hv_nmos w=1u l=0.45u
XMtcm_gate_nc tcm_gate_low bit_b vss vss sg13_hv_nmos w=1u l=0.45u
XMtcm_p tcm tcm_gate avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtcm_n tcm tcm_gate vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtcmb_p tcmb tcm avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtcmb_n tcmb tcm vss vss sg13_hv_nmos w=0.5u l=0.45u

* Drive the main packet
XMbp0_gate_p bp0_gate p2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMbp0_gate_n bp0_gate p2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMbp0_p bp0 bp0_gate avdd avdd sg13_hv_pmos w=2u l=0.45u
XMbp0_n bp0 bp0_gate vss vss sg13_hv_nmos w=1u l=0.45u
XMbn0_gate_p bn0_gate p1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMbn0_gate_n bn0_gate p1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMbn0_p bn0 bn0_gate avdd avdd sg13_hv_pmos w=2u l=0.45u
XMbn0_n bn0 bn0_gate vss vss sg13_hv_nmos w=1u l=0.45u

* Decode the trim weights
Xweight1 p1 p2 trim0 bp1 bn1 avdd vss dhow_dac_weight
Xweight2 p1 p2 trim1 bp2 bn2 avdd vss dhow_dac_weight
Xweight3 p1 p2 trim2 bp3 bn3 avdd vss dhow_dac_weight
Xweight4 p1 p2 trim3 bp4 bn4 avdd vss dhow_dac_weight
Xweight5 p1 p2 trim4 bp5 bn5 avdd vss dhow_dac_weight
Xweight6 p1 p2 trim5 bp6 bn6 avdd vss dhow_dac_weight

* Buffer the reset
XMresetb_p resetb rst avdd avdd sg13_hv_pmos w=2u l=0.45u
XMresetb_n resetb rst vss vss sg13_hv_nmos w=1u l=0.45u
XMreset_p reset resetb avdd avdd sg13_hv_pmos w=2u l=0.45u
XMreset_n reset resetb vss vss sg13_hv_nmos w=1u l=0.45u

* Add estimated wire loads, removed once drawn
Cw_tcm tcm vss 5f
Cw_tcmb tcmb vss 5f
Cw_tin tin vss 5f
Cw_tinb tinb vss 5f
Cw_bp0 bp0 vss 5f
Cw_bn0 bn0 vss 5f
Cw_reset reset vss 5f
Cw_resetb resetb vss 5f

.ends dhow_dac

* Trim weight switch driver

.subckt dhow_dac_weight p1 p2 enable bp bn avdd vss

* Invert the enable
XMdisable_p disable enable avdd avdd sg13_hv_pmos w=1u l=0.45u
XMdisable_n disable enable vss vss sg13_hv_nmos w=0.5u l=0.45u

* Pass p2 to vref when enabled
XMbp_gate_pa bp_gate p2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMbp_gate_pb bp_gate enable avdd avdd sg13_hv_pmos w=1u l=0.45u
XMbp_gate_na bp_gate p2 bp_gate_mid vss sg13_hv_nmos w=1u l=0.45u
XMbp_gate_nb bp_gate_mid enable vss vss sg13_hv_nmos w=1u l=0.45u
XMbp_p bp bp_gate avdd avdd sg13_hv_pmos w=1u l=0.45u
XMbp_n bp bp_gate vss vss sg13_hv_nmos w=0.5u l=0.45u

* Hold the bottom plate on vss in p1 or when disabled
XMbn_gate_pa bn_gate_mid p1 avdd avdd sg13_hv_pmos w=2u l=0.45u
XMbn_gate_pb bn_gate disable bn_gate_mid avdd sg13_hv_pmos w=2u l=0.45u
XMbn_gate_na bn_gate p1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMbn_gate_nb bn_gate disable vss vss sg13_hv_nmos w=0.5u l=0.45u
XMbn_p bn bn_gate avdd avdd sg13_hv_pmos w=1u l=0.45u
XMbn_n bn bn_gate vss vss sg13_hv_nmos w=0.5u l=0.45u

* Add estimated wire loads, removed once drawn
Cw_bp bp vss 5f
Cw_bn bn vss 5f

.ends dhow_dac_weight
