* dhow-column channel

.subckt dhow_channel avdd vss dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0 sel1
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l sel0_l sel1_l rst_l

* Convert the selected photocurrent
Xmodulator avdd vss dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0 sel1
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l dhow_modulator

* Shift the sequencer's controls to the logic rail
Xshift_sel0 sel0 sel0_l avdd dvdd vss dhow_level_shifter
Xshift_sel1 sel1 sel1_l avdd dvdd vss dhow_level_shifter
Xshift_rst rst rst_l avdd dvdd vss dhow_level_shifter

* Add estimated routes to and from the control shifters
Cw_sel0_l sel0_l vss 3f
Cw_sel1_l sel1_l vss 3f
Cw_rst_l rst_l vss 3f

.ends dhow_channel

* Channel without the control shifters
* The channel, dark, inl and trim benches use this cell, because their figures come from bit_l and out alone and
* the three control shifters would add 24 MOS to every Newton iteration; dark_recovery runs dhow_channel whole.

.subckt dhow_modulator avdd vss dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0 sel1
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l

* Select the photodiode
Xmux pd0 pd1 pd2 pd3 vin vcm sel0 sel1 avdd vss dhow_mux

* Integrate the photocurrent
* out and int are joined here, so the loop-gain bench can open them
Xintegrator vin out out vcm vref avdd vss ibias tcm tcmb tin tinb p2 p1
+ trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 rst resetb dhow_integrator

* Compare out with vcm
Xcomparator out vcm strobe bit bit_b avdd vss dhow_comparator

* Drive the phases and the top plates
Xdac clk bit bit_b rst trim0 trim1 trim2 trim3 trim4 trim5 p1 p2 strobe tcm tcmb tin tinb
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 resetb avdd vss dhow_dac

* Bias the integrator
Xbias avdd vss ibias dhow_bias

* Shift the bitstream and clock to the logic rail
Xshift_bit bit bit_l avdd dvdd vss dhow_level_shifter
Xshift_clk clk clk_l avdd dvdd vss dhow_level_shifter

* Add estimated routes between the drawn blocks
* Each drawn block carries its own extracted wiring; the top-level routes that join them are not drawn yet
Cw_tcm tcm vss 5f
Cw_tcmb tcmb vss 5f
Cw_tin tin vss 5f
Cw_tinb tinb vss 5f
Cw_p1 p1 vss 10f
Cw_p2 p2 vss 10f
Cw_strobe strobe vss 5f
Cw_resetb resetb vss 5f
Cw_out out vss 3f
Cw_bit bit vss 5f
Cw_bit_b bit_b vss 5f
Cw_clk clk vss 5f
Cw_bit_l bit_l vss 3f
Cw_clk_l clk_l vss 3f

.ends dhow_modulator
