* Packet charge against the analog supply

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

* Force a one in every cycle
* The latch is left out, so its kick-back on out and vcm is not in this figure
Vbit bit_source 0 {vdd}
Vbit_b bit_b_source 0 0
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
* Cint is shorted (int on vin), so only the packets and the switches' charge reach the probe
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

* Take the charge of cycles 6 and 7, each from mid p1 to mid p1
let period = 976.6n
let start = 100n
let t_first = start + 5.75*period
let t_second = t_first + period
let t_third = t_second + period

* Run at 3.0 V
alterparam vdd=3.0
reset
tran 0.1n 7.8u 0 1n
let failed = 0
let q_first_low = -999
let q_second_low = -999
let q_third_low = -999
meas tran q_first_low find v(charge) at=$&t_first
meas tran q_second_low find v(charge) at=$&t_second
meas tran q_third_low find v(charge) at=$&t_third
if (q_first_low lt -900) + (q_second_low lt -900) + (q_third_low lt -900)
  let failed = failed + 1
end
let charge_low_fc = (q_third_low - q_second_low)*1e3
let settle_low_fc = (q_third_low - 2*q_second_low + q_first_low)*1e3
echo "supply 3.0 V: $&charge_low_fc fC a cycle with a one, $&settle_low_fc fC from the cycle before"
set charge_low = $&charge_low_fc
set settle_low = $&settle_low_fc
set failed_low = $&failed

* Run at 3.6 V
alterparam vdd=3.6
reset
tran 0.1n 7.8u 0 1n
let failed = 0
let q_first_high = -999
let q_second_high = -999
let q_third_high = -999
meas tran q_first_high find v(charge) at=$&t_first
meas tran q_second_high find v(charge) at=$&t_second
meas tran q_third_high find v(charge) at=$&t_third
if (q_first_high lt -900) + (q_second_high lt -900) + (q_third_high lt -900)
  let failed = failed + 1
end
let charge_high_fc = (q_third_high - q_second_high)*1e3
let settle_high_fc = (q_third_high - 2*q_second_high + q_first_high)*1e3
echo "supply 3.6 V: $&charge_high_fc fC a cycle with a one, $&settle_high_fc fC from the cycle before"
set charge_high = $&charge_high_fc
set settle_high = $&settle_high_fc
set failed_high = $&failed

* Report the shift across the supply as a share of the packet
* Each tran makes a plot of its own, so the figures cross over as variables
let charge_low_fc = $charge_low
let charge_high_fc = $charge_high
let settle_low_fc = $settle_low
let settle_high_fc = $settle_high
let failed = $failed_low + $failed_high
if failed eq 0
  let shift_pct = 200*(charge_high_fc - charge_low_fc)/(charge_high_fc + charge_low_fc)
  let supply_shift_pct = abs(shift_pct)
  let settle_fc = abs(settle_low_fc)
  if abs(settle_high_fc) gt settle_fc
    let settle_fc = abs(settle_high_fc)
  end
  echo "charge_3v0_fc = $&charge_low_fc"
  echo "charge_3v6_fc = $&charge_high_fc"
  echo "signed_shift_pct = $&shift_pct"
  echo "supply_shift_pct = $&supply_shift_pct"
  echo "settle_fc = $&settle_fc"
else
  echo "$&failed measures failed; no figures reported"
end
.endc

.end
