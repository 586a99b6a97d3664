* Comparator resolution and supply current

.param period=976.6n
.param start=100n

* Drive the strobe through 1k
Vstrobe strobe_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rstrobe_mid strobe_source strobe_mid 1k
Rstrobe_low strobe_source strobe_low 1k
Rstrobe_high strobe_source strobe_high 1k

* Step inp by +1 mV and -1 mV on alternate cycles, changing mid reset
Vinp_mid inp_mid_source 0 pulse({1.3+1m} {1.3-1m} {start+0.75*period} 2n 2n {period-2n} {2*period})
Vinp_low inp_low_source 0 pulse({0.8+1m} {0.8-1m} {start+0.75*period} 2n 2n {period-2n} {2*period})
Vinp_high inp_high_source 0 pulse({1.8+1m} {1.8-1m} {start+0.75*period} 2n 2n {period-2n} {2*period})
Vinn_mid inn_mid_source 0 1.3
Vinn_low inn_low_source 0 0.8
Vinn_high inn_high_source 0 1.8

* Feed the inputs through 10k so that kick-back shows
Rinp_mid inp_mid_source inp_mid 10k
Rinp_low inp_low_source inp_low 10k
Rinp_high inp_high_source inp_high 10k
Rinn_mid inn_mid_source inn_mid 10k
Rinn_low inn_low_source inn_low 10k
Rinn_high inn_high_source inn_high 10k

* Supply each comparator separately
Vavdd_mid avdd_mid 0 {vdd}
Vavdd_low avdd_low 0 {vdd}
Vavdd_high avdd_high 0 {vdd}
Vhalf half 0 {vdd/2}

* Compare at common modes of 1.3, 0.8 and 1.8 V
Xmid inp_mid inn_mid strobe_mid q_mid qb_mid avdd_mid 0 dhow_comparator
Xlow inp_low inn_low strobe_low q_low qb_low avdd_low 0 dhow_comparator
Xhigh inp_high inn_high strobe_high q_high qb_high avdd_high 0 dhow_comparator

* Load with the DAC steering logic and a level shifter
Cq_mid q_mid 0 20f
Cqb_mid qb_mid 0 20f
Cq_low q_low 0 20f
Cqb_low qb_low 0 20f
Cq_high q_high 0 20f
Cqb_high qb_high 0 20f

* Start every latch with q low, opposite to the first decision
.ic v(Xmid.latch_q)=0 v(Xmid.latch_qb)={vdd}
.ic v(Xlow.latch_q)=0 v(Xlow.latch_qb)={vdd}
.ic v(Xhigh.latch_q)=0 v(Xhigh.latch_qb)={vdd}

.control
set num_threads=1
save v(strobe_mid) v(strobe_low) v(strobe_high) v(half)
+ v(q_mid) v(qb_mid) v(q_low) v(qb_low) v(q_high) v(qb_high)
+ v(inp_mid) v(inp_mid_source) v(inn_mid) i(Vavdd_mid)
* Cap the step at 0.2 ns: with the default 0.1 ns ngspice stops at a strobe edge with timestep too small
tran 0.1n 9.9u 0 0.2n

let period = 976.6n
let start = 100n
let cycles = 10
let half_vdd = v(half)[0]
let resolve_worst = 0
let errors = 0

* Measure each cycle at each common mode
foreach case mid low high
  let resolve_case = 0
  let k = 0
  while k lt cycles
    let edge = k + 1
    let t_edge = -1
    meas tran t_edge when v(strobe_{$case})=$&half_vdd rise=$&edge
    let t_q = -1
    let t_qb = -1
    meas tran t_q when v(q_{$case})=$&half_vdd cross=1 td=$&t_edge
    meas tran t_qb when v(qb_{$case})=$&half_vdd cross=1 td=$&t_edge
    let resolve = t_q - t_edge
    if t_qb gt t_q
      let resolve = t_qb - t_edge
    end
    if (t_edge lt 0) | (t_q lt 0) | (t_qb lt 0)
      let resolve = period
    end
    if resolve gt resolve_case
      let resolve_case = resolve
    end

    * Check the held decision just before the next strobe
    let t_hold = start + edge*period - 5n
    meas tran q_held find v(q_{$case}) at=$&t_hold
    meas tran qb_held find v(qb_{$case}) at=$&t_hold
    let expect_high = 1 - (k - 2*floor(k/2))
    let q_is_high = q_held gt half_vdd
    let qb_is_high = qb_held gt half_vdd
    let late = resolve gt period/2
    let wrong = abs(q_is_high - expect_high) + abs(qb_is_high + expect_high - 1) + late
    if wrong gt 0
      let errors = errors + 1
    end
    let k = k + 1
  end
  let resolve_case_ns = resolve_case*1e9
  echo "common mode $case: worst resolve $&resolve_case_ns ns"
  if resolve_case gt resolve_worst
    let resolve_worst = resolve_case
  end
end

* Take supply current and kick-back charge at 1.3 V
let t_from = start + period
let t_to = start + 9*period
meas tran iavdd avg i(Vavdd_mid) from=$&t_from to=$&t_to
let kick = (v(inp_mid_source) - v(inp_mid))/10k
meas tran edge_first when v(strobe_mid)=$&half_vdd rise=2
let kick_to = edge_first + 20n
meas tran kick_charge integ kick from=$&edge_first to=$&kick_to

let resolve_ns = resolve_worst*1e9
let iavdd_ua = -iavdd*1e6
let kickback_fc = abs(kick_charge)*1e15
echo "resolve_ns = $&resolve_ns"
echo "errors = $&errors"
echo "iavdd_ua = $&iavdd_ua"
echo "kickback_fc = $&kickback_fc"
.endc

.end
