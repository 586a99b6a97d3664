* DAC phase and switch logic

.subckt dhow_dac clk bit bit_b rst trim0 trim1 trim2 trim3 trim4 trim5 p1 p2 strobe tcm tcmb tin tinb
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 resetb avdd vss

* Invert the pad clock
* The pad drives p1's start gate directly, so one stage is all the clock path adds
XMclock_b_p clock_b clk avdd avdd sg13_hv_pmos w=1.5u l=0.45u
XMclock_b_n clock_b clk vss vss sg13_hv_nmos w=0.5u l=0.45u

* Start p1 when clk is low and p2 has ended
XMp1_start_pa p1_start_mid clk avdd avdd sg13_hv_pmos w=2u l=0.45u
XMp1_start_pb p1_start p2 p1_start_mid avdd sg13_hv_pmos w=2u l=0.45u
XMp1_start_na p1_start clk vss vss sg13_hv_nmos w=0.5u l=0.45u
XMp1_start_nb p1_start p2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Start p2 when clk is high and p1 has ended
XMp2_start_pa p2_start_mid clock_b avdd avdd sg13_hv_pmos w=2u l=0.45u
XMp2_start_pb p2_start p1 p2_start_mid avdd sg13_hv_pmos w=2u l=0.45u
XMp2_start_na p2_start clock_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMp2_start_nb p2_start p1 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Delay p1 through a current-starved inverter into a MIM load
* Long devices with fixed gates sit at the rails and short switches at the output. A long switching gate kicked
* the output a volt past the rails, and a switch closing onto an inner node held only in weak inversion drove the
* simulator's iterates far past the rails, so each inner node now rests on its rail while its switch is open.
* With the drawn wiring, the 12 um devices into 63 fF hold the non-overlap near 15 ns at every corner (dac bench,
* extracted DAC, 2026-12-24)
XMp1_slow_pl p1_slow_pmid vss avdd avdd sg13_hv_pmos w=0.5u l=12u
XMp1_slow_ps p1_slow p1_start p1_slow_pmid avdd sg13_hv_pmos w=0.5u l=0.45u
XMp1_slow_ns p1_slow p1_start p1_slow_nmid vss sg13_hv_nmos w=0.5u l=0.45u
XMp1_slow_nl p1_slow_nmid avdd vss vss sg13_hv_nmos w=0.5u l=12u
XCp1_slow p1_slow vss cap_cmim w=6.5u l=6.5u

* Drive p1: the bottom plates to vss and the strobe delay
XMp1_p p1 p1_slow avdd avdd sg13_hv_pmos w=4u l=0.45u
XMp1_n p1 p1_slow vss vss sg13_hv_nmos w=2u l=0.45u

* Delay p2 the same way
XMp2_slow_pl p2_slow_pmid vss avdd avdd sg13_hv_pmos w=0.5u l=12u
XMp2_slow_ps p2_slow p2_start p2_slow_pmid avdd sg13_hv_pmos w=0.5u l=0.45u
XMp2_slow_ns p2_slow p2_start p2_slow_nmid vss sg13_hv_nmos w=0.5u l=0.45u
XMp2_slow_nl p2_slow_nmid avdd vss vss sg13_hv_nmos w=0.5u l=12u
XCp2_slow p2_slow vss cap_cmim w=6.5u l=6.5u

* Drive p2: the bottom plates to vref
XMp2_p p2 p2_slow avdd avdd sg13_hv_pmos w=4u l=0.45u
XMp2_n p2 p2_slow vss vss sg13_hv_nmos w=2u l=0.45u

* Delay the comparator strobe from p1
* The weak first stage resets the comparator 5 to 8 ns before p2 rises, so its kick-back on out and vcm lands in p2
* and settles for about 450 ns before the top plates open, and the decision comes about 20 ns after p2 falls
* (dac bench, extracted DAC, every corner, 2026-12-24)
XMstrobe_b_p strobe_b p1 avdd avdd sg13_hv_pmos w=0.5u l=8u
XMstrobe_b_n strobe_b p1 vss vss sg13_hv_nmos w=0.5u l=8u
XMstrobe_p strobe strobe_b avdd avdd sg13_hv_pmos w=2u l=0.45u
XMstrobe_n strobe strobe_b vss vss sg13_hv_nmos w=1u l=0.45u

* Steer the top plates into vin on a one: tinb = NAND(p2_start, bit), tin its inverse
* The top-plate logic takes the phases before their delay stages, so at the end of each phase the top plates
* open 33 to 36 ns before the bottom plates (dac bench, extracted DAC, 2026-12-24) and no bottom-plate edge reaches
* vin or a floating top plate
XMtinb_pa tinb p2_start avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtinb_pb tinb bit avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtinb_na tinb p2_start tin_mid vss sg13_hv_nmos w=1u l=0.45u
XMtinb_nb tin_mid bit vss vss sg13_hv_nmos w=1u l=0.45u
XMtin_p tin tinb avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtin_n tin tinb vss vss sg13_hv_nmos w=0.5u l=0.45u

* Hold the top plates on vcm in p1 and in p2 on a zero: tcmb = NOT(p1_start OR (p2_start AND bit_b))
XMtcmb_pa tcm_pmid p1_start avdd avdd sg13_hv_pmos w=2u l=0.45u
XMtcmb_pb tcmb p2_start tcm_pmid avdd sg13_hv_pmos w=2u l=0.45u
XMtcmb_pc tcmb bit_b tcm_pmid avdd sg13_hv_pmos w=2u l=0.45u
XMtcmb_na tcmb p1_start vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtcmb_nb tcmb p2_start tcm_nmid vss sg13_hv_nmos w=1u l=0.45u
XMtcmb_nc tcm_nmid bit_b vss vss sg13_hv_nmos w=1u l=0.45u
XMtcm_p tcm tcmb avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtcm_n tcm tcmb vss vss sg13_hv_nmos w=0.5u l=0.45u

* Invert the static trim code for the weights' vss switches
XMtrimb0_p trimb0 trim0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtrimb0_n trimb0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtrimb1_p trimb1 trim1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtrimb1_n trimb1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtrimb2_p trimb2 trim2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtrimb2_n trimb2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtrimb3_p trimb3 trim3 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtrimb3_n trimb3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtrimb4_p trimb4 trim4 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtrimb4_n trimb4 trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMtrimb5_p trimb5 trim5 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtrimb5_n trimb5 trim5 vss vss sg13_hv_nmos w=0.5u l=0.45u

* Invert the reset for the PMOS halves of the reset switches
XMresetb_p resetb rst avdd avdd sg13_hv_pmos w=1u l=0.45u
XMresetb_n resetb rst vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends dhow_dac
