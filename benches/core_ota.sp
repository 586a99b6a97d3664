Integrator core loop gain in four switch states

* Give the floating nodes a DC path
* The chain nodes and, off reset, vin have only off switches to hold them; 1 Tohm
* to ground on every node lets the operating point solve, as in the ota bench.
.option rshunt=1e12

* Load the core with the channel's blocks on vin and out
.include $ROOT/spice/dhow_mux.spice
.include $ROOT/spice/dhow_comparator.spice

* Close the loop at the out to int join through the injection
* The loop is measured by double injection, as in the ota bench: a series voltage and
* a shunt current at the join in one AC run each, T = (Tv*Ti - 1)/(Tv + Ti + 2), so every
* load of out and int stays in place. The inductor holds vin to int at DC and is open
* above 1 Hz. The OTA takes its bias from a bench source, the photocurrent is an open
* circuit at AC, and the switch gates are held at ideal levels, so the DAC's drivers
* are left out. The comparator stays in reset with its strobe low.
.subckt core_loop_state avdd avdd_aux high inject_v inject_i out int tcm tcmb tin tinb bp bn rst rstb
+ vcm_source vref_source
Vsense out sense 0
Einject int sense inject_v 0 1
Ginject 0 int inject_i 0 1
Lhold int vin 1e15
Ibias ibias 0 2u

* Feed vcm and vref as the channel benches do
Rvcm vcm_source vcm 100
Rvref vref_source vref 100
XCvcm vcm 0 cap_cmim w=25u l=25u
XCvref vref 0 cap_cmim w=25u l=25u

* Select channel 0 and hold the other three on vcm
Xmux pd0 pd1 pd2 pd3 vin vcm 0 0 avdd_aux 0 dhow_mux
Xpd0 0 pd0 dpantenna w=10u l=10u
Xpd1 0 pd1 dpantenna w=10u l=10u
Xpd2 0 pd2 dpantenna w=10u l=10u
Xpd3 0 pd3 dpantenna w=10u l=10u

* Place the core at mid trim code
Xintegrator vin int out vcm vref avdd 0 ibias tcm tcmb tin tinb bp bn
+ 0 0 0 0 0 high high high high high high 0 rst rstb dhow_integrator

* Load out with the comparator, strobe held low
Rstrobe strobe 0 1k
Xcomparator out vcm strobe q qb avdd_aux 0 dhow_comparator
* The route from the core to the comparator is not drawn yet, so it is estimated
Cw_out out 0 3f
.ends core_loop_state

* Supply the cores, the other blocks, the logic levels and the references
Vavdd_p1 avdd_p1 0 {vdd}
Vavdd_zero avdd_zero 0 {vdd}
Vavdd_one avdd_one 0 {vdd}
Vavdd_reset avdd_reset 0 {vdd}
Vavdd_aux avdd_aux 0 {vdd}
Vhigh high 0 {vdd}
Vvcm vcm_source 0 1.3
Vvref vref_source 0 1.2

* Drive both injections, voltage first
Vinject_v inject_v 0 dc 0 ac 1
Vinject_i inject_i 0 dc 0 ac 0

* Run p1: top plates on vcm, bottom plates on vss
Xp1 avdd_p1 avdd_aux high inject_v inject_i out_p1 int_p1 high 0 0 high
+ 0 high 0 high vcm_source vref_source core_loop_state

* Run p2 with a zero: top plates on vcm, main and weight 6 on vref
Xzero avdd_zero avdd_aux high inject_v inject_i out_zero int_zero high 0 0 high
+ high 0 0 high vcm_source vref_source core_loop_state

* Run p2 with a one: top plates on vin, main and weight 6 on vref
Xone avdd_one avdd_aux high inject_v inject_i out_one int_one 0 high high 0
+ high 0 0 high vcm_source vref_source core_loop_state

* Run reset: as p1 with Cint shorted
Xreset avdd_reset avdd_aux high inject_v inject_i out_reset int_reset high 0 0 high
+ 0 high high 0 vcm_source vref_source core_loop_state

* Start every comparator latch in a defined state
.nodeset v(xp1.xcomparator.latch_q)=0 v(xp1.xcomparator.latch_qb)={vdd}
.nodeset v(xzero.xcomparator.latch_q)=0 v(xzero.xcomparator.latch_qb)={vdd}
.nodeset v(xone.xcomparator.latch_q)=0 v(xone.xcomparator.latch_qb)={vdd}
.nodeset v(xreset.xcomparator.latch_q)=0 v(xreset.xcomparator.latch_qb)={vdd}

.control
set num_threads=1
save out_p1 int_p1 out_zero int_zero out_one int_one out_reset int_reset
+ i(vavdd_p1) i(vavdd_zero) i(vavdd_one) i(vavdd_reset)
+ i(v.xp1.vsense) i(v.xzero.vsense) i(v.xone.vsense) i(v.xreset.vsense)

* Inject the voltage
ac dec 40 10 1g
foreach state p1 zero one reset
  let tv_{$state} = -v(out_{$state})/v(int_{$state})
end
set voltage_plot = $curplot

* Report the operating points and the core's largest supply current
op
let iavdd_ua = -1
foreach state p1 zero one reset
  let vout = -1
  let iavdd_state = -1
  let vout = v(out_{$state})
  let iavdd_state = -i(vavdd_{$state})*1e6
  echo "vout_$state = $&vout"
  echo "iavdd_ua_$state = $&iavdd_state"
  if iavdd_state gt iavdd_ua
    let iavdd_ua = iavdd_state
  end
end
echo "iavdd_ua = $&iavdd_ua"

* Inject the current
alter @vinject_v[acmag]=0
alter @vinject_i[acmag]=1
ac dec 40 10 1g

let gain_db = 1000
let phase_margin_deg = 1000
let failures = 0
foreach state p1 zero one reset
  let returned = i(v.x{$state}.vsense)
  let ti = -returned/(returned + 1)
  let tv = {$voltage_plot}.tv_{$state}
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = cph(loop)*180/pi

  * Measure the gain, the unity-gain frequency and the phase there
  * A measure that finds nothing leaves its -1000 or -1 mark, read as a failure.
  * The gain is read at 100 Hz, where Cint's admittance still dwarfs the shunt and
  * the leakage at vin.
  let gain_state = -1000
  let unity_state = -1
  let phase_state = -1000
  meas ac gain_state find loop_db at=100
  meas ac unity_state when loop_db=0 fall=1
  if unity_state gt 0
    meas ac phase_state find loop_phase at=$&unity_state
  end
  let margin_state = 180 + phase_state
  let unity_mhz = unity_state/1e6
  if gain_state lt -999
    echo "state $state: no gain at 100 Hz, gain set to fail"
    let failures = failures + 1
  end
  if (unity_state lt 0) | (phase_state lt -999)
    echo "state $state: no unity-gain crossing, margin set to fail"
    let failures = failures + 1
    let unity_mhz = -1
    let margin_state = -1000
  end
  echo "gain_db_$state = $&gain_state"
  echo "unity_mhz_$state = $&unity_mhz"
  echo "phase_margin_deg_$state = $&margin_state"
  if gain_state lt gain_db
    let gain_db = gain_state
  end
  if margin_state lt phase_margin_deg
    let phase_margin_deg = margin_state
  end
end

* Report the smallest over the states
echo "failed_measures = $&failures"
echo "gain_db = $&gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
