* Channel stimulus

* Each bench sets photocurrent, neighbour, code, channel, next_channel and change_cycle before including this file,
* and then instantiates the channel as Xchannel. A quarter period after clk rises in cycle change_cycle, sel moves to
* next_channel and rst rises with it, and rst falls again a quarter period after clk falls, as the README's rule asks.
* A bench that stages its own start state may redefine release after including this file.

.param period=976.6n
.param start=200n
.param release={start+8*period+period/2}
.param change={start+change_cycle*period+period/4}
.param change_release={start+change_cycle*period+3*period/4}

* Supply both rails
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}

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

* Set breakpoints through each clock edge and the 65 ns after it
* The DAC's delayed phase edges fall 20 to 50 ns after a clock edge and the comparator decides soon after, so
* these hold the step near 2 ns there. The kit's PSP model has no Newton limiting, and a longer step across one
* of those edges can drive the iterates far past the rails, where ngspice starts its retry.
Vbreak_edge break_edge 0 pulse(0 1 {start+0.5n} 0.5n 0.5n 0.5n {period/2})
Vbreak_early break_early 0 pulse(0 1 {start+10n} 5n 5n 5n {period/2})
Vbreak_middle break_middle 0 pulse(0 1 {start+30n} 5n 5n 5n {period/2})
Vbreak_late break_late 0 pulse(0 1 {start+50n} 5n 5n 5n {period/2})

* Release rst at the falling clock edge after cycle 8, and pulse it with the channel change
Vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0 {change} 0 {change+2n} {vdd}
+ {change_release} {vdd} {change_release+2n} 0)
Rrst rst_source rst 1k

* Select the channel, and the next one at the change
Vsel0 sel0 0 pwl(0 {vdd*(channel-2*floor(channel/2))} {change} {vdd*(channel-2*floor(channel/2))}
+ {change+2n} {vdd*(next_channel-2*floor(next_channel/2))})
Vsel1 sel1 0 pwl(0 {vdd*(floor(channel/2)-2*floor(channel/4))} {change} {vdd*(floor(channel/2)-2*floor(channel/4))}
+ {change+2n} {vdd*(floor(next_channel/2)-2*floor(next_channel/4))})
Rsel0 sel0 sel0_pin 1k
Rsel1 sel1 sel1_pin 1k

* Set the trim code
Vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim5 trim5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rtrim5 trim5_source trim5 1k

* Light channel 0 with photocurrent and the others with neighbour
* dpantenna stands for the photodiode, because dantenna leaks 0.56 nA at 105 C
* At 1.3 V it holds 57.5 fF at -40 C and 61.0 fF at 105 C, and leaks 3.90 and 4.08 pA, mostly gmin
Xpd0 0 pd0 dpantenna w=10u l=10u
Xpd1 0 pd1 dpantenna w=10u l=10u
Xpd2 0 pd2 dpantenna w=10u l=10u
Xpd3 0 pd3 dpantenna w=10u l=10u
Ipd0 pd0 0 {photocurrent}
Ipd1 pd1 0 {neighbour}
Ipd2 pd2 0 {neighbour}
Ipd3 pd3 0 {neighbour}
