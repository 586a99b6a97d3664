* Channel instance without the control shifters

Xchannel avdd 0 dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0_pin sel1_pin
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l dhow_modulator

* Load the outputs with the decimator's flip-flop inputs
Cbit_l bit_l 0 3f
Cclk_l clk_l 0 5f

* Start the phase and comparator latches in p1
.nodeset v(xchannel.p1)={vdd} v(xchannel.xdac.p1_start)={vdd} v(xchannel.p2)=0 v(xchannel.xdac.p2_start)=0
.nodeset v(xchannel.xcomparator.latch_q)=0 v(xchannel.xcomparator.latch_qb)={vdd}
