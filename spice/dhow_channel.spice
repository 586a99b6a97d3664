* dhow-column channel

.subckt dhow_channel avdd vss dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0 sel1
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l sel0_l sel1_l rst_l

* Select the photodiode
Xmux pd0 pd1 pd2 pd3 vin vcm sel0 sel1 avdd vss dhow_mux

* Integrate the photocurrent
* out and int are joined here, so the loop-gain bench can open them
Xintegrator vin out out vcm vref avdd vss ibias tcm tcmb tin tinb
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 reset resetb dhow_integrator

* Compare out with vcm
Xcomparator out vcm strobe bit bit_b avdd vss dhow_comparator

* Drive the packets and the strobe
Xdac clk bit rst trim0 trim1 trim2 trim3 trim4 trim5 strobe tcm tcmb tin tinb
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 reset resetb avdd vss dhow_dac

* Bias the integrator
Xbias avdd vss ibias dhow_bias

* Shift to the logic rail
Xshift_bit bit bit_l avdd dvdd vss dhow_level_shifter
Xshift_clk clk clk_l avdd dvdd vss dhow_level_shifter
Xshift_sel0 sel0 sel0_l avdd dvdd vss dhow_level_shifter
Xshift_sel1 sel1 sel1_l avdd dvdd vss dhow_level_shifter
Xshift_rst rst rst_l avdd dvdd vss dhow_level_shifter

.ends dhow_channel
