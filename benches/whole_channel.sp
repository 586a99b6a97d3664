* Whole channel instance

Xchannel avdd 0 dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0_pin sel1_pin
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l sel0_l sel1_l rst_l dhow_channel

* Load the outputs with the decimator's flip-flop inputs
Cbit_l bit_l 0 3f
Cclk_l clk_l 0 5f
Csel0_l sel0_l 0 3f
Csel1_l sel1_l 0 3f
Crst_l rst_l 0 3f

* Start the phase and comparator latches in p1
.nodeset v(xchannel.xmodulator.p1)={vdd} v(xchannel.xmodulator.xdac.p1_start)={vdd}
.nodeset v(xchannel.xmodulator.p2)=0 v(xchannel.xmodulator.xdac.p2_start)=0
.nodeset v(xchannel.xmodulator.xcomparator.latch_q)=0 v(xchannel.xmodulator.xcomparator.latch_qb)={vdd}
