* Charge a cycle into a held virtual ground with forced bits

.param period=976.6n
.param start=100n
.param release={start+2.5*period}

* Supply the DAC and the core
Vavdd avdd 0 {vdd}

* Drive the clock through 1k
Vclock clock_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rclock clock_source clk 1k

* Hold reset for two cycles and release it at a falling clock edge
Vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
Rrst rst_source rst 1k

* Force zeros up to cycle 6 and ones after it
* The bit turns 100 ns after the strobe of cycle 6, so p2 of cycle 7 is the first one.
* The latch is left out, so its kick-back on out and vcm is not in these figures.
Vbit bit_source 0 pwl(0 0 {start+6.5*period+100n} 0 {start+6.5*period+102n} {vdd})
Bbit_b bit_b_source 0 v={vdd}-v(bit_source)
Rbit bit_source bit 1k
Rbit_b bit_b_source bit_b 1k

* Set the mid trim code
Vtrim_high trim_high_source 0 {vdd}
Vtrim_low trim_low_source 0 0
Rtrim_high trim_high_source trim_high 1k
Rtrim_low trim_low_source trim_low 1k

* Feed the references as the channel bench does
Vvref vref_source 0 1.2
Rvref vref_source vref 100
Vvcm vcm_source 0 1.3
Rvcm vcm_source vcm 100
XCvref vref 0 cap_cmim w=25u l=25u
XCvcm vcm 0 cap_cmim w=25u l=25u

* Hold vin at 1.3 V with a probe and integrate its current on 1 pF, so charge reads 1 V a picocoulomb
* Cint is shorted (int on vin), so only the packets and the switches' charge reach the probe, and
* no photocurrent flows, so neither figure leans on the input current.
Vprobe vin 0 1.3
Fcharge 0 charge Vprobe 1
Ccharge charge 0 1p
Rcharge charge 0 1e15
.ic v(charge)=0

* Generate phases and switch drives
Xdac clk bit bit_b rst trim_low trim_low trim_low trim_low trim_low trim_high p1 p2 strobe tcm tcmb tin tinb
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 resetb avdd 0 dhow_dac

* Bias the integrator
Xbias avdd 0 ibias dhow_bias

* Switch the packets into the held vin
Xintegrator vin vin out vcm vref avdd 0 ibias tcm tcmb tin tinb p2 p1
+ trim_low trim_low trim_low trim_low trim_low trim_high trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 rst resetb dhow_integrator

* Load out with the comparator's input
Xcomparator out vcm strobe latch_bit latch_bit_b avdd 0 dhow_comparator
.ic v(Xcomparator.latch_q)=0 v(Xcomparator.latch_qb)={vdd}

* Start the phases in p1
.nodeset v(p1)={vdd} v(Xdac.p1_start)={vdd} v(p2)=0 v(Xdac.p2_start)=0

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
save v(charge)
tran 1n 10.8u 0 5n

* Take the charge of two zero cycles and two one cycles, each from mid p1 to mid p1
let period = 976.6n
let start = 100n
let failed = 0
let q3 = -999
let q4 = -999
let q5 = -999
let q8 = -999
let q9 = -999
let q10 = -999
let t3 = start + 3.75*period
meas tran q3 find v(charge) at=$&t3
let t4 = start + 4.75*period
meas tran q4 find v(charge) at=$&t4
let t5 = start + 5.75*period
meas tran q5 find v(charge) at=$&t5
let t8 = start + 8.75*period
meas tran q8 find v(charge) at=$&t8
let t9 = start + 9.75*period
meas tran q9 find v(charge) at=$&t9
let t10 = start + 10.75*period
meas tran q10 find v(charge) at=$&t10
let failed = (q3 lt -900) + (q4 lt -900) + (q5 lt -900) + (q8 lt -900) + (q9 lt -900) + (q10 lt -900)

* Report the charges and how much the second cycle of each moved from the first
if failed eq 0
  let charge_zero_fc = (q5 - q4)*1e3
  let charge_one_fc = (q10 - q9)*1e3
  let settle_zero_fc = abs(q5 - 2*q4 + q3)*1e3
  let settle_one_fc = abs(q10 - 2*q9 + q8)*1e3
  echo "charge_zero_fc = $&charge_zero_fc"
  echo "charge_one_fc = $&charge_one_fc"
  echo "settle_zero_fc = $&settle_zero_fc"
  echo "settle_one_fc = $&settle_one_fc"
else
  echo "$&failed measures failed; no figures reported"
end
.endc

.end
