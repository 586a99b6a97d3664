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
.include ../spice/dhow_channel.spice

.control
set num_threads=1
save v(xchannel.out) v(vcm)
* Cap the step at 5 ns, because longer steps stalled the timestep in the first channel runs
tran 20n 27.3u 0 5n

* Take out at the end of p2 just before the change
let period = 976.6n
let start = 200n
let change_cycle = 18
let t_before = start + (change_cycle - 1) * period + period/2 - 5n
let out_low = -999
let vcm_level = -999
meas tran out_low find v(xchannel.out) at=$&t_before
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
  meas tran out_k find v(xchannel.out) at=$&t_decide
  if out_k lt -900
    let failed = failed + 1
  end
  if abs(out_k - vcm_level) gt 0.45
    let recovery_cycles = k - change_cycle + 1
  end
  let k = k + 1
end

* Report only when every measure succeeded
if failed eq 0
  echo "out_low_v = $&out_low_v"
  echo "out_low_margin_v = $&out_low_margin_v"
  echo "recovery_cycles = $&recovery_cycles"
else
  echo "$&failed measures failed; no figures reported"
end
.endc
.end
