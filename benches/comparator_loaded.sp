* Comparator decision with the channel's output loads

.include ../spice/dhow_level_shifter.spice

.param period=976.6n
.param start=100n

* Drive the strobe through 1k
Vstrobe strobe_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rstrobe strobe_source strobe 1k

* Step inp by +1 mV and -1 mV about vcm on alternate cycles, changing mid reset
* Both inputs are fed through 10k, so that the kick-back is common mode and the pair sees only
* the step. With inp fed through 10k onto the compensation capacitor and inn from vcm through
* 100 ohm, the kick-back alone put inp 13 mV above inn at the decision (schematic, slow, 2026-12-24).
Vinp inp_source 0 pulse({1.3+1m} {1.3-1m} {start+0.75*period} 2n 2n {period-2n} {2*period})
Vinn inn_source 0 1.3
Rinp inp_source inp 10k
Rinn inn_source inn 10k

* Supply both rails
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}
Vhalf half 0 {vdd/2}

* Compare inp with inn
Xcomparator inp inn strobe bit bit_b avdd 0 dhow_comparator

* Load bit with its level shifter and the DAC's steering gates, bit_b with the DAC's
Xshift_bit bit bit_l avdd dvdd 0 dhow_level_shifter
Cbit_l bit_l 0 10f
XMtinb_pb tinb bit avdd avdd sg13_hv_pmos w=1u l=0.45u
XMtinb_nb tinb bit 0 0 sg13_hv_nmos w=1u l=0.45u
XMtcmb_pc tcmb bit_b avdd avdd sg13_hv_pmos w=2u l=0.45u
XMtcmb_nc tcmb bit_b 0 0 sg13_hv_nmos w=1u l=0.45u

* Start the latch with bit low, opposite to the first decision
.ic v(Xcomparator.latch_q)=0 v(Xcomparator.latch_qb)={vdd}

.control
set num_threads=1
save v(strobe) v(half) v(bit) v(bit_b) v(inp) v(inp_source)
* Cap the step at 0.2 ns, as the block bench does at the strobe edges
tran 0.1n 9.9u 0 0.2n

let period = 976.6n
let start = 100n
let cycles = 10
let half_vdd = v(half)[0]
let resolve_worst = 0
let errors = 0

* Measure each cycle
let k = 0
while k lt cycles
  let edge = k + 1
  let t_edge = -1
  meas tran t_edge when v(strobe)=$&half_vdd rise=$&edge
  let t_q = -1
  let t_qb = -1
  meas tran t_q when v(bit)=$&half_vdd cross=1 td=$&t_edge
  meas tran t_qb when v(bit_b)=$&half_vdd cross=1 td=$&t_edge
  let resolve = t_q - t_edge
  if t_qb gt t_q
    let resolve = t_qb - t_edge
  end
  if (t_edge lt 0) | (t_q lt 0) | (t_qb lt 0)
    let resolve = period
  end
  if resolve gt resolve_worst
    let resolve_worst = resolve
  end

  * Check the held decision just before the next strobe
  let t_hold = start + edge*period - 5n
  meas tran q_held find v(bit) at=$&t_hold
  meas tran qb_held find v(bit_b) at=$&t_hold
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

* Take the kick-back charge at the second strobe
meas tran edge_first when v(strobe)=$&half_vdd rise=2
let kick_to = edge_first + 20n
let kick = (v(inp_source) - v(inp))/10k
meas tran kick_charge integ kick from=$&edge_first to=$&kick_to

let resolve_ns = resolve_worst*1e9
let kickback_fc = abs(kick_charge)*1e15
echo "resolve_ns = $&resolve_ns"
echo "errors = $&errors"
echo "kickback_fc = $&kickback_fc"
.endc

.end
