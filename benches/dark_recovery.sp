* Recovery from a low-railed dark channel

.param period=976.6n
.param start=200n
.param release={start+8*period+period/2}
.param into_vin=-20n
.param lit=2n
.param switch={start+40*period+period/4}

* Supply both rails
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}
Vhalf_dvdd half_dvdd 0 {vddl/2}

* Feed the references through their source impedance
Vvref vref_source 0 1.2
Rvref vref_source vref 100
Vvcm vcm_source 0 1.3
Rvcm vcm_source vcm 100

* Decouple both at the pins
* The packets' bottom-plate edges otherwise stall the timestep on a bare vref node
XCvref vref 0 cap_cmim w=25u l=25u
XCvcm vcm 0 cap_cmim w=25u l=25u

* Drive the clock with 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rclk clk_source clk 1k

* Release rst at the falling clock edge after cycle 8
Vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
Rrst rst_source rst 1k

* Select channel 0 and the mid trim code
* Move to channel 1 in the half period after clk rises at cycle 40
Vsel0 sel0 0 pwl(0 0 {switch} 0 {switch+2n} {vdd})
Vsel1 sel1 0 0
Rsel0 sel0 sel0_pin 1k
Rsel1 sel1 sel1_pin 1k
Vtrim_high trim_high 0 {vdd}
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 trim_high trim5 1k

* Drive current into vin from channel 0 to rail out low, then light channel 1 at 2 nA
* 20 nA into vin stands for a small offset current left for milliseconds
* dpantenna stands for the photodiode, because dantenna leaks 0.56 nA at 105 C
* At 1.3 V it holds 57.5 fF at -40 C and 61.0 fF at 105 C, and leaks 3.90 and 4.08 pA, mostly gmin
Xpd0 0 pd0 dpantenna w=10u l=10u
Xpd1 0 pd1 dpantenna w=10u l=10u
Xpd2 0 pd2 dpantenna w=10u l=10u
Xpd3 0 pd3 dpantenna w=10u l=10u
Ipd0 pd0 0 {into_vin}
Ipd1 pd1 0 {lit}
Ipd2 pd2 0 {lit}
Ipd3 pd3 0 {lit}

Xchannel avdd 0 dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0_pin sel1_pin
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l sel0_l sel1_l rst_l dhow_channel

* Load the outputs with the decimator's flip-flop inputs
Cbit_l bit_l 0 3f
Cclk_l clk_l 0 5f
Csel0_l sel0_l 0 3f
Csel1_l sel1_l 0 3f
Crst_l rst_l 0 3f

.include ../spice/dhow_channel.spice

* Start the phase, strobe and comparator latches in p1
.nodeset v(xchannel.xdac.p1)={vdd} v(xchannel.xdac.p1_start)={vdd} v(xchannel.xdac.p2)=0 v(xchannel.xdac.p2_start)=0
.nodeset v(xchannel.xdac.strobe_q)={vdd} v(xchannel.xdac.strobe_qb)=0
.nodeset v(xchannel.xcomparator.latch_q)=0 v(xchannel.xcomparator.latch_qb)={vdd}

.control
set num_threads=1
save v(clk_l) v(bit_l) v(xchannel.out) v(half_dvdd)
* Cap the step at 5 ns, because longer steps stalled the timestep in the first channel runs
tran 20n 98u 0 5n

* Take out just before the switch
let period = 976.6n
let switch = 200n + 40 * period + period / 4
meas tran out_low_v find v(xchannel.out) at=$&switch

* Count the cycles from the switch to the first one
let window_cycles = floor((98u - switch) / period)
let recovery_cycles = window_cycles
let first_one = -1
let half = v(half_dvdd)[0]
meas tran first_one when v(bit_l)=$&half rise=1 from=$&switch
if first_one > 0
  let recovery_cycles = ceil((first_one - switch) / period)
end
echo "out_low_v = $&out_low_v"
echo "recovery_cycles = $&recovery_cycles"
echo "window_cycles = $&window_cycles"
.endc
.end
