* Recovery from a low-railed dark channel

* 20 nA into vin from channel 0 stands for junction leakage that outweighs a dark channel's current at 105 C;
* at the change sel moves to channel 1, lit at 2 nA, with rst pulsed
.param photocurrent=-20n
.param neighbour=2n
.param code=32
.param channel=0
.param next_channel=1
.param change_cycle=3

.include stimulus.sp
.include whole_channel.sp
.include ../spice/dhow_channel.spice

* Start from the dark channel's rest
* Once out sits at its floor, the OTA no longer holds vin, and the leakage charges vin at about 60 mV/us until the
* p+ junctions of the PMOS switches on vin conduct it into their wells at avdd. Nothing else touches vin while
* every bit is a zero, so that clamp is where milliseconds of dark drift leave vin, with out at the floor that
* vin so far above vcm gives. Leakage from those same junctions would fade as vin nears avdd, so a real channel
* stops a little lower; the ideal source takes the farther state.
* vin starts 0.6 V above avdd and falls onto the clamp within the first cycle, from above because the forward
* junctions pull it down in nanoseconds where the leakage would take microseconds to push it up.
.ic v(xchannel.xmodulator.vin)={vdd+0.6} v(xchannel.xmodulator.out)=0

* Start the comparator on a zero
* With out at 0 V the operating point leaves the strobed comparator unresolved, and the first transient decision
* came out a one, which dumped a packet's top plate into vin and took it 0.4 V below the clamp
.ic v(xchannel.xmodulator.xcomparator.out_p)={vdd} v(xchannel.xmodulator.xcomparator.out_n)=0

* Give the trim chains' inner nodes their reset charge
* With rst low they float, and the operating point does not converge without a value for them
.ic v(xchannel.xmodulator.xintegrator.chain1a)=1.3 v(xchannel.xmodulator.xintegrator.chain1b)=1.3
+ v(xchannel.xmodulator.xintegrator.chain2)=1.3

* Hold rst low from the operating point on
* The stimulus would hold rst high until its release after cycle 8 and so reset the staged state. release is
* redefined here to the first falling clock edge (ngspice takes the last .param of a name), and a switch on the
* pin holds rst low until then and opens once the stimulus has dropped it.
.param release={start+period/2}
Vhold_rst hold_rst 0 pwl(0 1 {release+period/4} 1 {release+period/4+2n} 0)
Shold_rst rst 0 hold_rst 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save v(xchannel.xmodulator.out) v(xchannel.xmodulator.vin) v(vcm) v(sel0_l) v(rst_l) v(dvdd)
* Cap the step at the 20 ns print step; the stimulus's breakpoints hold it near 2 ns after each clock edge
tran 20n 12.3u 0 20n

* Take out and vin at the end of p2 just before the change
let period = 976.6n
let start = 200n
let change_cycle = 3
let t_before = start + (change_cycle - 1) * period + period/2 - 5n
let out_low = -999
let vin_before = -999
let vcm_level = -999
meas tran out_low find v(xchannel.xmodulator.out) at=$&t_before
meas tran vin_before find v(xchannel.xmodulator.vin) at=$&t_before
meas tran vcm_level find v(vcm) at=$&t_before
let out_low_v = out_low
let out_low_margin_v = vcm_level - out_low
let vin_offset_v = vin_before - vcm_level

* Count the decisions after the change with out outside vcm +- 0.45 V
* out is taken at the end of each p2, just before the comparator decides
let failed = (out_low lt -900) + (vin_before lt -900) + (vcm_level lt -900)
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
let change_release = start + change_cycle * period + 3*period/4
let half_dvdd = v(dvdd)[0] / 2
let sel_l_rise = -1
let rst_l_rise = -1
let rst_l_fall = -1
meas tran sel_l_rise when v(sel0_l)=$&half_dvdd rise=1 from=$&change
meas tran rst_l_rise when v(rst_l)=$&half_dvdd rise=1 from=$&change
meas tran rst_l_fall when v(rst_l)=$&half_dvdd fall=1 from=$&change_release
let failed = failed + (sel_l_rise lt change) + (rst_l_rise lt change) + (rst_l_fall lt change_release)
let sel_l_delay_ns = (sel_l_rise - change) * 1e9
let rst_l_delay_ns = (rst_l_rise - change) * 1e9
let rst_l_release_ns = (rst_l_fall - change_release) * 1e9

* Report only when every measure succeeded
if failed eq 0
  echo "out_low_v = $&out_low_v"
  echo "out_low_margin_v = $&out_low_margin_v"
  echo "vin_offset_v = $&vin_offset_v"
  echo "recovery_cycles = $&recovery_cycles"
  echo "sel_l_delay_ns = $&sel_l_delay_ns"
  echo "rst_l_delay_ns = $&rst_l_delay_ns"
  echo "rst_l_release_ns = $&rst_l_release_ns"
else
  echo "$&failed measures failed; no figures reported"
end
.endc
.end
