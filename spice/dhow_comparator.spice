* StrongARM comparator with SR latch

.subckt dhow_comparator inp inn strobe q qb avdd vss

* Invert the strobe for tail and reset
XMstrobe_p strobe_b strobe avdd avdd sg13_hv_pmos w=2u l=0.45u
XMstrobe_n strobe_b strobe vss vss sg13_hv_nmos w=1u l=0.45u

* Switch the tail on while strobe is high
XMtail tail strobe_b avdd avdd sg13_hv_pmos w=2u l=0.45u

* Sense with a PMOS pair
* W = 2u keeps the kick-back near 5 fC; the 50 ns target leaves ample speed
XMin_p side_p inp tail avdd sg13_hv_pmos w=2u l=0.45u
XMin_n side_n inn tail avdd sg13_hv_pmos w=2u l=0.45u

* Regenerate
XMcross_p_p out_p out_n side_p avdd sg13_hv_pmos w=2u l=0.45u
XMcross_p_n out_n out_p side_n avdd sg13_hv_pmos w=2u l=0.45u
XMcross_n_p out_p out_n vss vss sg13_hv_nmos w=1u l=0.45u
XMcross_n_n out_n out_p vss vss sg13_hv_nmos w=1u l=0.45u

* Reset all four nodes low while strobe is low
XMreset_side_p side_p strobe_b vss vss sg13_hv_nmos w=0.6u l=0.45u
XMreset_side_n side_n strobe_b vss vss sg13_hv_nmos w=0.6u l=0.45u
XMreset_out_p out_p strobe_b vss vss sg13_hv_nmos w=0.6u l=0.45u
XMreset_out_n out_n strobe_b vss vss sg13_hv_nmos w=0.6u l=0.45u

* Invert the outputs into active-low set and reset
* out_n wins when inp > inn, since the inn device then conducts more
XMset_p set_b out_n avdd avdd sg13_hv_pmos w=1u l=0.45u
XMset_n set_b out_n vss vss sg13_hv_nmos w=0.5u l=0.45u
XMclear_p clear_b out_p avdd avdd sg13_hv_pmos w=1u l=0.45u
XMclear_n clear_b out_p vss vss sg13_hv_nmos w=0.5u l=0.45u

* Hold the decision in a NAND latch
XMlatch_q_pa latch_q set_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMlatch_q_pb latch_q latch_qb avdd avdd sg13_hv_pmos w=1u l=0.45u
XMlatch_q_na latch_q set_b latch_q_mid vss sg13_hv_nmos w=1u l=0.45u
XMlatch_q_nb latch_q_mid latch_qb vss vss sg13_hv_nmos w=1u l=0.45u
XMlatch_qb_pa latch_qb clear_b avdd avdd sg13_hv_pmos w=1u l=0.45u
XMlatch_qb_pb latch_qb latch_q avdd avdd sg13_hv_pmos w=1u l=0.45u
XMlatch_qb_na latch_qb clear_b latch_qb_mid vss sg13_hv_nmos w=1u l=0.45u
XMlatch_qb_nb latch_qb_mid latch_q vss vss sg13_hv_nmos w=1u l=0.45u

* Buffer the outputs for 20 fF
XMq_p q latch_qb avdd avdd sg13_hv_pmos w=3u l=0.45u
XMq_n q latch_qb vss vss sg13_hv_nmos w=1.5u l=0.45u
XMqb_p qb latch_q avdd avdd sg13_hv_pmos w=3u l=0.45u
XMqb_n qb latch_q vss vss sg13_hv_nmos w=1.5u l=0.45u

.ends dhow_comparator
