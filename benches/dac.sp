* DAC phase timing and switch logic

.param period=976.6n
.param start=100n
.param release={start+2.5*period}

* Drive the clock through 1k
Vclock clock_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rclock clock_source clk 1k

* Hold reset for two cycles and release it at a falling clock edge
Vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)

* Set the mid trim code
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0

* Supply the DAC logic on its own
Vavdd_dac avdd_dac 0 {vdd}
Vavdd avdd 0 {vdd}
Vhalf half 0 {vdd/2}

* Generate phases and switch drives
Xdac clk bit bit_b rst trim_low trim_low trim_low trim_low trim_low trim_high p1 p2 strobe tcm tcmb tin tinb
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 resetb avdd_dac 0 dhow_dac

* Decide ones and zeros in pairs, changing inp during p2
Vinp inp_source 0 pulse({1.3+10m} {1.3-10m} {start+0.25*period} 2n 2n {2*period-2n} {4*period})
Vinn inn_source 0 1.3
Rinp inp_source inp 10k
Rinn inn_source inn 10k
Xcomparator inp inn strobe bit bit_b avdd 0 dhow_comparator

* Bias the integrator
Xbias avdd 0 ibias dhow_bias

* Hold vin and int at 1.3 V and the references through 100 ohm
Vhold hold 0 1.3
Rhold hold vin 10k
Vvcm vcm_source 0 1.3
Rvcm vcm_source vcm 100
Vvref vref_source 0 1.2
Rvref vref_source vref 100

* Load the drivers with the integrator's switches
Xintegrator vin vin out vcm vref avdd 0 ibias tcm tcmb tin tinb p2 p1
+ trim_low trim_low trim_low trim_low trim_low trim_high trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 rst resetb dhow_integrator

* Start the comparator latch with q low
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
Cw_bit bit 0 5f
Cw_bit_b bit_b 0 5f

.control
set num_threads=1
save v(half) v(bit) v(p1) v(p2) v(strobe) v(tcm) v(tcmb) v(tin) v(tinb) v(rst) v(resetb)
+ v(trimb0) v(trimb1) v(trimb2) v(trimb3) v(trimb4) v(trimb5) i(Vavdd_dac)
tran 0.1n 11.83u 0 0.2n

let period = 976.6n
let start = 100n
let first = 3
let last = 11
let half = v(half)[0]
let failed = 0
let errors = 0
let gap_min = period
let strobe_gap_min = period
let strobe_reset_min = period
let lead_min = period

* Mark each pair that would connect both sides at once
let overlap_main = (v(p1) gt half) * (v(p2) gt half)
let overlap_top = ((v(tcm) gt half) + (v(tcmb) lt half)) * ((v(tin) gt half) + (v(tinb) lt half))
let overlap_any = overlap_main + overlap_top

* Check that reset holds while rst is high
* A sampled voltage left at -999 marks a failed measure
let t_held = start + period
let held_resetb = -999
meas tran held_resetb find v(resetb) at=$&t_held
if held_resetb lt -900
  let failed = failed + 1
end
if held_resetb gt half
  echo "reset not held while rst is high"
  let errors = errors + 1
end

* Check every cycle after reset
let k = first
while k le last
  let cycle_errors = 0
  let t_rise = start + k*period
  let t_fall = t_rise + period/2
  let t_next = t_rise + period

  * Time the p1 to p2 edge
  * A time left at -1 falls outside the window and marks a failed measure
  let from = t_rise - period/4
  let to = t_rise + period/4
  let t_p1_off = -1
  let t_p2_on = -1
  let t_strobe_off = -1
  let t_tcm_off = -1
  let t_tcmb_off = -1
  let t_tin_on = -1
  let t_tinb_on = -1
  meas tran t_p1_off when v(p1)=$&half fall=1 td=$&from
  meas tran t_p2_on when v(p2)=$&half rise=1 td=$&from
  meas tran t_strobe_off when v(strobe)=$&half fall=1 td=$&from
  meas tran t_tcm_off when v(tcm)=$&half fall=1 td=$&from
  meas tran t_tcmb_off when v(tcmb)=$&half rise=1 td=$&from
  meas tran t_tin_on when v(tin)=$&half rise=1 td=$&from
  meas tran t_tinb_on when v(tinb)=$&half fall=1 td=$&from
  let missing = (t_p1_off lt from) + (t_p1_off gt to) + (t_p2_on lt from) + (t_p2_on gt to)
  let missing = missing + (t_strobe_off lt from) + (t_strobe_off gt to) + (t_tcm_off lt from) + (t_tcm_off gt to)
  if missing gt 0
    let failed = failed + 1
    let cycle_errors = cycle_errors + 1
  end
  let gap_main_on = t_p2_on - t_p1_off
  let lead_rise = t_p1_off - t_tcm_off
  if t_tcmb_off gt t_tcm_off
    let lead_rise = t_p1_off - t_tcmb_off
  end
  let strobe_reset = t_p2_on - t_strobe_off
  let gap_top_on = period
  let top_switches = (t_tin_on gt from) * (t_tin_on lt to)
  if top_switches gt 0
    let missing = (t_tcmb_off lt from) + (t_tcmb_off gt to) + (t_tinb_on lt from) + (t_tinb_on gt to)
    if missing gt 0
      let failed = failed + 1
      let cycle_errors = cycle_errors + 1
    end
    let top_off = t_tcm_off
    if t_tcmb_off gt top_off
      let top_off = t_tcmb_off
    end
    let top_on = t_tin_on
    if t_tinb_on lt top_on
      let top_on = t_tinb_on
    end
    let gap_top_on = top_on - top_off
  end

  * Time the p2 to p1 edge
  let from = t_fall - period/4
  let to = t_fall + period/4
  let t_p2_off = -1
  let t_p1_on = -1
  let t_strobe_on = -1
  let t_tin_off = -1
  let t_tinb_off = -1
  let t_tcm_on = -1
  let t_tcmb_on = -1
  meas tran t_p2_off when v(p2)=$&half fall=1 td=$&from
  meas tran t_p1_on when v(p1)=$&half rise=1 td=$&from
  meas tran t_strobe_on when v(strobe)=$&half rise=1 td=$&from
  meas tran t_tin_off when v(tin)=$&half fall=1 td=$&from
  meas tran t_tinb_off when v(tinb)=$&half rise=1 td=$&from
  meas tran t_tcm_on when v(tcm)=$&half rise=1 td=$&from
  meas tran t_tcmb_on when v(tcmb)=$&half fall=1 td=$&from
  let missing = (t_p2_off lt from) + (t_p2_off gt to) + (t_p1_on lt from) + (t_p1_on gt to)
  let missing = missing + (t_strobe_on lt from) + (t_strobe_on gt to) + (t_tcm_on lt from) + (t_tcm_on gt to)
  if missing gt 0
    let failed = failed + 1
    let cycle_errors = cycle_errors + 1
  end
  let gap_main_off = t_p1_on - t_p2_off
  let strobe_gap = t_strobe_on - t_p2_off
  let gap_top_off = period
  if top_switches gt 0
    let missing = (t_tin_off lt from) + (t_tin_off gt to) + (t_tinb_off lt from) + (t_tinb_off gt to)
    let missing = missing + (t_tcmb_on lt from) + (t_tcmb_on gt to)
    if missing gt 0
      let failed = failed + 1
      let cycle_errors = cycle_errors + 1
    end
    let top_off = t_tin_off
    if t_tinb_off gt top_off
      let top_off = t_tinb_off
    end
    let top_on = t_tcm_on
    if t_tcmb_on lt top_on
      let top_on = t_tcmb_on
    end
    let gap_top_off = top_on - top_off
    let lead_fall = t_p2_off - top_off
    if lead_fall lt lead_min
      let lead_min = lead_fall
    end
  end
  if lead_rise lt lead_min
    let lead_min = lead_rise
  end

  * Keep the smallest gaps
  let cycle_gap = gap_main_on
  if gap_main_off lt cycle_gap
    let cycle_gap = gap_main_off
  end
  if gap_top_on lt cycle_gap
    let cycle_gap = gap_top_on
  end
  if gap_top_off lt cycle_gap
    let cycle_gap = gap_top_off
  end
  if cycle_gap lt gap_min
    let gap_min = cycle_gap
  end
  if strobe_gap lt strobe_gap_min
    let strobe_gap_min = strobe_gap
  end
  if strobe_reset lt strobe_reset_min
    let strobe_reset_min = strobe_reset
  end

  * Look for any overlap over the whole cycle
  let overlap = -1
  meas tran overlap max overlap_any from=$&t_rise to=$&t_next
  if overlap lt 0
    let failed = failed + 1
  end
  if (overlap gt 0) + (cycle_gap le 0)
    let cycle_errors = cycle_errors + 1
  end

  * Sample the switch states mid p2 and mid p1
  let t_p2 = t_rise + period/4
  let t_p1 = t_fall + period/4
  let p2_bit = -999
  let p2_tin = -999
  let p2_tcm = -999
  let p1_tin = -999
  let p1_tcm = -999
  let p2_resetb = -999
  meas tran p2_bit find v(bit) at=$&t_p2
  meas tran p2_tin find v(tin) at=$&t_p2
  meas tran p2_tcm find v(tcm) at=$&t_p2
  meas tran p1_tin find v(tin) at=$&t_p1
  meas tran p1_tcm find v(tcm) at=$&t_p1
  meas tran p2_resetb find v(resetb) at=$&t_p2
  if (p2_bit lt -900) + (p2_tin lt -900) + (p2_tcm lt -900) + (p1_tin lt -900) + (p1_tcm lt -900) + (p2_resetb lt -900)
    let failed = failed + 1
  end
  let bit_high = p2_bit gt half
  let wrong = abs((p2_tin gt half) - bit_high) + abs((p2_tcm gt half) + bit_high - 1)
  let wrong = wrong + (p1_tin gt half) + (p1_tcm lt half)
  let wrong = wrong + (bit_high eq (top_switches lt 1))
  let wrong = wrong + (p2_resetb lt half)
  if wrong gt 0
    let cycle_errors = cycle_errors + 1
  end

  * Check the static trim complements in both phases
  let trim_wrong = 0
  foreach weight 0 1 2 3 4 5
    let enabled = 0
    if $weight eq 5
      let enabled = 1
    end
    let trimb_p2 = -999
    let trimb_p1 = -999
    meas tran trimb_p2 find v(trimb$weight) at=$&t_p2
    meas tran trimb_p1 find v(trimb$weight) at=$&t_p1
    if (trimb_p2 lt -900) + (trimb_p1 lt -900)
      let failed = failed + 1
    end
    let trim_wrong = trim_wrong + abs((trimb_p2 gt half) + enabled - 1) + abs((trimb_p1 gt half) + enabled - 1)
  end
  if trim_wrong gt 0
    let cycle_errors = cycle_errors + 1
  end
  if cycle_errors gt 0
    let errors = errors + 1
  end
  let cycle_gap_ns = cycle_gap*1e9
  let strobe_gap_ns = strobe_gap*1e9
  let strobe_reset_ns = strobe_reset*1e9
  let lead_rise_ns = lead_rise*1e9
  echo "cycle $&k: bit $&bit_high, gap $&cycle_gap_ns ns, strobe after p2 $&strobe_gap_ns ns, strobe before p2 $&strobe_reset_ns ns, top plates open $&lead_rise_ns ns before p1, errors $&cycle_errors"
  let k = k + 1
end

* Take the DAC's mean supply current over the counted cycles
let t_from = start + first*period
let t_to = start + (last + 1)*period
let iavdd = 1
meas tran iavdd avg i(Vavdd_dac) from=$&t_from to=$&t_to
if iavdd gt 0
  let failed = failed + 1
end

* Report only when every measure succeeded
* strobe_reset_ns is positive when the strobe falls before p2 reaches the switches
* top_lead_ns is the least time by which the top plates open before the bottom plates, at either end of a phase
if failed eq 0
  let nonoverlap_ns = gap_min*1e9
  let strobe_gap_ns = strobe_gap_min*1e9
  let strobe_reset_ns = strobe_reset_min*1e9
  let iavdd_ua = -iavdd*1e6
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "strobe_gap_ns = $&strobe_gap_ns"
  echo "strobe_reset_ns = $&strobe_reset_ns"
  let top_lead_ns = lead_min*1e9
  echo "top_lead_ns = $&top_lead_ns"
  echo "iavdd_ua = $&iavdd_ua"
  echo "errors = $&errors"
else
  echo "$&failed measures failed; no figures reported"
end
.endc

.end
