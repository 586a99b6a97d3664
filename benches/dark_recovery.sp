* Recovery from a low-railed dark channel

* Drive current into vin from channel 0 to rail out low, then move to channel 1 lit at 2 nA
* 20 nA into vin stands for junction leakage that outweighs a dark channel's current at 105 C
.param photocurrent=-20n
.param neighbour=2n
.param code=32
.param channel=0
.param next_channel=1
* Change at cycle 18, with out about 1.1 V below vcm at typical
* Runs left until out reached its rail, near 0.1 V, stalled the timestep there
.param change_cycle=18

.include stimulus.sp
.include whole_channel.sp
.include ../spice/dhow_channel.spice

.control
set num_threads=1
save v(xchannel.xmodulator.out) v(vcm) v(sel0_l) v(rst_l) v(dvdd)
* Cap the step at the 20 ns print step; the stimulus's breakpoints hold it near 2 ns after each clock edge
tran 20n 27.3u 0 20n
* Take out at the end of p2 just before the change
let period = 976.6n
let start = 200n
let change_cycle = 18
let t_before = start + (change_cycle - 1) * period + period/2 - 5n
let out_low = -999
let vcm_level = -999
meas tran out_low find v(xchannel.xmodulator.out) at=$&t_before
meas tran vcm_level find v(vcm) at=$&t_before
let out_low_v = out_low
let out_low_margin_v = vcm_level - out_low

* Count the decisions after the change with out outside vcm +- 0.45 V
* out is taken at the end of each p2, just before the comparator decides
let failed = (out_low lt -900) + (vcm_level lt -900)
let recovery_cycles = 0
let k = change_cycle
while k lt change_cycle + 9
  let t_decide = start + k * period + period/2 - 5n
  let out_k = -999
  meas tran out_k find v(xchannel.xmodulator.out) at=$&t_decide
  if out_k lt -900
    let failed = failed + 1
  end
  if abs(out_k - vcm_level) gt 0.45
    let recovery_cycles = k - change_cycle + 1
  end
  let k = k + 1
end

* Time the select and reset handed to the decimator
let change = start + change_cycle * period + period/4
let release = start + change_cycle * period + 3*period/4
let half_dvdd = v(dvdd)[0] / 2
let sel_l_rise = -1
let rst_l_rise = -1
let rst_l_fall = -1
meas tran sel_l_rise when v(sel0_l)=$&half_dvdd rise=1 from=$&change
meas tran rst_l_rise when v(rst_l)=$&half_dvdd rise=1 from=$&change
meas tran rst_l_fall when v(rst_l)=$&half_dvdd fall=1 from=$&release
let failed = failed + (sel_l_rise lt change) + (rst_l_rise lt change) + (rst_l_fall lt release)
let sel_l_delay_ns = (sel_l_rise - change) * 1e9
let rst_l_delay_ns = (rst_l_rise - change) * 1e9
let rst_l_release_ns = (rst_l_fall - release) * 1e9

* Report only when every measure succeeded
if failed eq 0
  echo "out_low_v = $&out_low_v"
  echo "out_low_margin_v = $&out_low_margin_v"
  echo "recovery_cycles = $&recovery_cycles"
  echo "sel_l_delay_ns = $&sel_l_delay_ns"
  echo "rst_l_delay_ns = $&rst_l_delay_ns"
  echo "rst_l_release_ns = $&rst_l_release_ns"
else
  echo "$&failed measures failed; no figures reported"
end
.endc
.end
