* Over-range at 150 nA with a clock gap

* Channel 0 runs at 50 nA, steps to 150 nA at cycle 5, loses its clock for the 20 rising edges from cycle 22 and
* steps back to 50 nA at cycle 46, four cycles after the clock returns; rst is not pulsed after the gap
.param photocurrent=50n
.param neighbour=50n
.param code=32
.param channel=0
.param next_channel=0
.param change_cycle=1e6
.param entry_cycle=5
.param gap_cycle=22
.param gap_cycles=20
.param leave_cycle=46

.include stimulus.sp
.include whole_channel.sp
.include ../spice/dhow_channel.spice

* Release rst at the first falling clock edge
* ngspice takes the last .param of a name, so this replaces the stimulus's release after cycle 8
.param release={start+period/2}

* Add 100 nA to channel 0 while over is high
* over is written with the waveforms, so the counting script reads the over-range's cycles from the run
Vover over 0 pwl(0 0 {start+entry_cycle*period+period/4} 0 {start+entry_cycle*period+period/4+2n} 1
+ {start+leave_cycle*period+period/4} 1 {start+leave_cycle*period+period/4+2n} 0)
Gover pd0 0 over 0 100n

* Stop the clock
* A switch on the pin holds clk low, as a stopped clock driver would; it closes and opens a quarter period before
* a rising edge, while clk is already low, so it makes no edge of its own
Vgap gap 0 pwl(0 0 {start+gap_cycle*period-period/4} 0 {start+gap_cycle*period-period/4+2n} 1
+ {start+(gap_cycle+gap_cycles)*period-period/4} 1 {start+(gap_cycle+gap_cycles)*period-period/4+2n} 0)
Sgap clk 0 gap 0 gap_switch
.model gap_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save v(clk_l) v(bit_l) v(xchannel.xmodulator.out) v(xchannel.xmodulator.vin) v(vcm) v(avdd) v(over)

* Stop every 10 cycles to report progress
let period = 976.6n
let start = 200n
let total = 66
let cycles = 10
while cycles lt total
  let stop_time = start + cycles * period
  stop when time = $&stop_time
  let cycles = cycles + 10
end

* Cap the step at the 20 ns print step; the stimulus's breakpoints hold it near 2 ns after each clock edge
tran 20n 64.9u 0 20n
let cycles = 10
while cycles lt total
  shell echo "over_range: cycles $&cycles of $&total" >&2
  resume
  let cycles = cycles + 10
end

* Take the peaks over the whole run
* Each figure is set to a sentinel first, because a failed measure keeps its old value
let out_max_v = -999
let out_min_v = -999
let vin_max_v = -999
let vin_min_v = -999
let avdd_vin_max_v = -999
meas tran out_max_v max v(xchannel.xmodulator.out)
meas tran out_min_v min v(xchannel.xmodulator.out)
meas tran vin_max_v max v(xchannel.xmodulator.vin)
meas tran vin_min_v min v(xchannel.xmodulator.vin)
let avdd_vin = v(avdd) - v(xchannel.xmodulator.vin)
meas tran avdd_vin_max_v max avdd_vin

* Take the peaks in the railed cycles before the gap, and in the two cycles after it
let gap_cycle = 22
let gap_cycles = 20
let railed_from = start + (gap_cycle - 6) * period
let railed_to = start + gap_cycle * period - period/4
let returned_from = start + (gap_cycle + gap_cycles) * period - period/4
let returned_to = start + (gap_cycle + gap_cycles + 2) * period
let out_railed_max_v = -999
let vin_railed_min_v = -999
let out_returned_max_v = -999
let vin_gap_min_v = -999
meas tran out_railed_max_v max v(xchannel.xmodulator.out) from=$&railed_from to=$&railed_to
meas tran vin_railed_min_v min v(xchannel.xmodulator.vin) from=$&railed_from to=$&railed_to
meas tran out_returned_max_v max v(xchannel.xmodulator.out) from=$&returned_from to=$&returned_to
meas tran vin_gap_min_v min v(xchannel.xmodulator.vin) from=$&railed_to to=$&returned_to

* Time above avdd in a railed cycle
let above = (v(xchannel.xmodulator.out) gt v(avdd)) / 6
let out_above_avdd_s = -1
meas tran out_above_avdd_s integ above from=$&railed_from to=$&railed_to
let out_above_avdd_ns = out_above_avdd_s * 1e9

* Write the waveforms for the decimator's codes
let clk_l = v(clk_l)
let bit_l = v(bit_l)
let out = v(xchannel.xmodulator.out)
let vin = v(xchannel.xmodulator.vin)
let vcm = v(vcm)
let over = v(over)
set wr_singlescale
set wr_vecnames
wrdata over_range.data clk_l bit_l out vin vcm over

* Report only when every measure succeeded
let failed = (out_max_v lt -900) + (out_min_v lt -900) + (vin_max_v lt -900) + (vin_min_v lt -900)
let failed = failed + (avdd_vin_max_v lt -900) + (out_railed_max_v lt -900) + (vin_railed_min_v lt -900)
let failed = failed + (out_returned_max_v lt -900) + (vin_gap_min_v lt -900) + (out_above_avdd_ns lt -900)
if failed eq 0
  echo "out_max_v = $&out_max_v"
  echo "out_min_v = $&out_min_v"
  echo "vin_max_v = $&vin_max_v"
  echo "vin_min_v = $&vin_min_v"
  echo "avdd_vin_max_v = $&avdd_vin_max_v"
  echo "out_railed_max_v = $&out_railed_max_v"
  echo "vin_railed_min_v = $&vin_railed_min_v"
  echo "out_above_avdd_ns = $&out_above_avdd_ns"
  echo "vin_gap_min_v = $&vin_gap_min_v"
  echo "out_returned_max_v = $&out_returned_max_v"
else
  echo "$&failed measures failed; no figures reported"
end
.endc
.end
