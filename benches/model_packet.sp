* Packet and settling of the integrator with forced bits

.param period=976.6n
.param start=200n
.param release={start+2.5*period}
.param photocurrent=50n

* Supply and references
Vavdd avdd 0 {vdd}
Vvref vref_source 0 1.2
Rvref vref_source vref 100
Vvcm vcm_source 0 1.3
Rvcm vcm_source vcm 100
XCvref vref 0 cap_cmim w=25u l=25u
XCvcm vcm 0 cap_cmim w=25u l=25u

* Clock and reset
Vclk clk_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
Rrst rst_source rst 1k

* Force the bits in place of the latch
* Cycles 3 to 14 transfer 0 1 1 0 1 0 0 1 0 1 1 0, each bit set 100 ns after the strobe before its p2
Vbit bit_source 0 pwl(0 0 {start+3.5*period+100n} 0 {start+3.5*period+102n} {vdd}
+ {start+5.5*period+100n} {vdd} {start+5.5*period+102n} 0 {start+6.5*period+100n} 0 {start+6.5*period+102n} {vdd}
+ {start+7.5*period+100n} {vdd} {start+7.5*period+102n} 0 {start+9.5*period+100n} 0 {start+9.5*period+102n} {vdd}
+ {start+10.5*period+100n} {vdd} {start+10.5*period+102n} 0 {start+11.5*period+100n} 0 {start+11.5*period+102n} {vdd}
+ {start+13.5*period+100n} {vdd} {start+13.5*period+102n} 0)
Bbit_b bit_b_source 0 v={vdd}-v(bit_source)
Rbit bit_source bit 1k
Rbit_b bit_b_source bit_b 1k

* Mid trim code
Vhigh high 0 {vdd}
Rtrim5 high trim5 1k

* Photodiode at vin
Xpd 0 vin dpantenna w=10u l=10u
Ipd vin 0 {photocurrent}

* Integrator, DAC, bias and comparator load
Xintegrator vin out out vcm vref avdd 0 ibias tcm tcmb tin tinb p2 p1
+ 0 0 0 0 0 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 rst resetb dhow_integrator
Xdac clk bit bit_b rst 0 0 0 0 0 trim5 p1 p2 strobe tcm tcmb tin tinb
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 resetb avdd 0 dhow_dac
Xbias avdd 0 ibias dhow_bias
Xcomparator out vcm strobe q qb avdd 0 dhow_comparator
Cq q 0 20f
Cqb qb 0 20f

* Start the phases in p1
.nodeset v(p1)={vdd} v(xdac.p1_start)={vdd} v(p2)=0 v(xdac.p2_start)=0
.nodeset v(xcomparator.latch_q)=0 v(xcomparator.latch_qb)={vdd}

* Set breakpoints through each clock edge and after it
* The DAC's delayed phase edges fall 20 to 50 ns after a clock edge, and a long step across one of them drove a
* floating node's iterates past the rails in a model_packet run (doc/notes/timestep_stall.rst), as in the channel
Vbreak_edge break_edge 0 pulse(0 1 {start+0.5n} 0.5n 0.5n 0.5n {period/2})
Vbreak_early break_early 0 pulse(0 1 {start+10n} 5n 5n 5n {period/2})
Vbreak_middle break_middle 0 pulse(0 1 {start+30n} 5n 5n 5n {period/2})
Vbreak_late break_late 0 pulse(0 1 {start+50n} 5n 5n 5n {period/2})

* Add estimated routes between the drawn blocks
* Each drawn block carries its own extracted wiring; the routes that will join them at the channel's top level
* are not drawn yet, so they are estimated here as in the channel
Cw_tcm tcm 0 5f
Cw_tcmb tcmb 0 5f
Cw_tin tin 0 5f
Cw_tinb tinb 0 5f
Cw_p1 p1 0 10f
Cw_p2 p2 0 10f
Cw_strobe strobe 0 5f
Cw_resetb resetb 0 5f
Cw_out out 0 3f

.control
set num_threads=1
save v(out) v(vcm) v(p2) v(strobe) v(bit)
* Cap the step at 5 ns, as in the channel benches
tran 1n 14.9u 0 5n
let out = v(out)
let vcm = v(vcm)
let p2 = v(p2)
let strobe = v(strobe)
let bit = v(bit)
set wr_singlescale
set wr_vecnames
wrdata packet.data out vcm p2 strobe bit
echo "photocurrent_na = 50"
.endc
.end
