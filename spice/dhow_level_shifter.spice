* Level shifter from avdd to dvdd logic

.subckt dhow_level_shifter in out avdd dvdd vss

* Sense the input on avdd
* A threshold near avdd/2 keeps both edges timed from the input's midpoint and gives full noise margin
XMsense_p in_b in avdd avdd sg13_hv_pmos w=1.5u l=0.45u
XMsense_n in_b in vss vss sg13_hv_nmos w=0.5u l=0.45u

* Shift down with thick-oxide gates on dvdd
* The PMOS has only dvdd as gate drive, hence the 4:1 width ratio
XMshift_p shifted in_b dvdd dvdd sg13_hv_pmos w=4u l=0.45u
XMshift_n shifted in_b vss vss sg13_hv_nmos w=1u l=0.45u

* Restore the polarity and drive the flip-flop input
XMrestore_p shifted_b shifted dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XMrestore_n shifted_b shifted vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoutput_p out shifted_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u
XMoutput_n out shifted_b vss vss sg13_lv_nmos w=1u l=0.13u

.ends dhow_level_shifter
