Integrator loop gain in four switch states

* Give the floating nodes a DC path
* The chain nodes and, off reset, vin have only off switches to hold them; 1 Tohm
* to ground on every node lets the operating point solve (10 Tohm fails at fast).
.option rshunt=1e12

* Keep each AC run's operating point as a plot
* The operating point is read from the first AC run, so that it is not solved a third time.
.option keepopinfo

* Close the loop at the out to int join through the injection
* The loop is measured by double injection (Middlebrook), with a series voltage and a shunt
* current at the join in one AC run each. Either ratio alone carries the impedances on both
* sides of the join, and T = (Tv*Ti - 1)/(Tv + Ti + 2) cancels them, so every load of out
* and int stays in place. The unit tests check these steps on a loop with a closed-form gain.
* The inductor holds vin to int at DC for the operating point and is open above 1 Hz.
* The bench leaves out the photocurrent, which is an open circuit at AC, and the DAC's
* drivers, because the switch gates are held at ideal levels. The comparator stays in
* reset with its strobe low.
.subckt ota_loop_state avdd avdd_aux high inject_v inject_i out int tcm tcmb tin tinb bp bn rst rstb
+ vcm_source vref_source
Vsense out sense 0
Einject int sense inject_v 0 1
Ginject 0 int inject_i 0 1
Lhold int vin 1e15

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

* Bias the OTA from the bias block
Xbias avdd_aux 0 ibias dhow_bias

* Place the integrator at mid trim code
Xintegrator vin int out vcm vref avdd 0 ibias tcm tcmb tin tinb bp bn
+ 0 0 0 0 0 high high high high high high 0 rst rstb dhow_integrator

* Load out with the comparator, strobe held low
Rstrobe strobe 0 1k
Xcomparator out vcm strobe q qb avdd_aux 0 dhow_comparator
* The route from the core to the comparator is not drawn yet, so it is estimated
Cw_out out 0 3f
.ends ota_loop_state

* Supply the integrators, the logic levels and the references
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
+ 0 high 0 high vcm_source vref_source ota_loop_state

* Run p2 with a zero: top plates on vcm, main and weight 6 on vref
Xzero avdd_zero avdd_aux high inject_v inject_i out_zero int_zero high 0 0 high
+ high 0 0 high vcm_source vref_source ota_loop_state

* Run p2 with a one: top plates on vin, main and weight 6 on vref
Xone avdd_one avdd_aux high inject_v inject_i out_one int_one 0 high high 0
+ high 0 0 high vcm_source vref_source ota_loop_state

* Run reset: as p1 with Cint shorted
Xreset avdd_reset avdd_aux high inject_v inject_i out_reset int_reset high 0 0 high
+ 0 high high 0 vcm_source vref_source ota_loop_state

* Copy the load mirror's operating point onto replicas
* The extracted core renumbers its devices, so each replica takes the gate, source and
* drain voltages of its device in p1 and reports the saturation voltage in its place.
Ecascode_d cascode_d 0 xp1.xintegrator.mirror 0 1
Ecascode_g cascode_g 0 xp1.xintegrator.pcascode 0 1
Ecascode_s cascode_s 0 xp1.xintegrator.load_mirror 0 1
XMcascode_replica cascode_d cascode_g cascode_s avdd_aux sg13_hv_pmos w=4u l=0.5u
Emirror_d mirror_d 0 xp1.xintegrator.load_mirror 0 1
Emirror_g mirror_g 0 xp1.xintegrator.mirror 0 1
XMmirror_replica mirror_d mirror_g avdd_aux avdd_aux sg13_hv_pmos w=2u l=0.5u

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
+ @n.xmcascode_replica.nsg13_hv_pmos[vds] @n.xmcascode_replica.nsg13_hv_pmos[vdss]
+ @n.xmmirror_replica.nsg13_hv_pmos[vds] @n.xmmirror_replica.nsg13_hv_pmos[vdss]

* Inject the voltage
ac dec 40 10 1g
foreach state p1 zero one reset
  let tv_{$state} = -v(out_{$state})/v(int_{$state})
end
set voltage_plot = $curplot

* Report the operating points, kept from the first AC run's
* A vector that is missing leaves its -1 mark in place
setplot previous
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

* Report the load mirror's room to the saturation edge
let cascode_vds = abs(@n.xmcascode_replica.nsg13_hv_pmos[vds])
let cascode_vdsat = abs(@n.xmcascode_replica.nsg13_hv_pmos[vdss])
let cascode_margin = cascode_vds - cascode_vdsat
let mirror_vds = abs(@n.xmmirror_replica.nsg13_hv_pmos[vds])
let mirror_vdsat = abs(@n.xmmirror_replica.nsg13_hv_pmos[vdss])
let mirror_margin = mirror_vds - mirror_vdsat
echo "loadcascode_mirror_vds_v = $&cascode_vds"
echo "loadcascode_mirror_vdsat_v = $&cascode_vdsat"
echo "loadcascode_mirror_margin_v = $&cascode_margin"
echo "load_mirror_vds_v = $&mirror_vds"
echo "load_mirror_vdsat_v = $&mirror_vdsat"
echo "load_mirror_margin_v = $&mirror_margin"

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
  let loop_db_{$state} = loop_db
  let loop_phase_{$state} = loop_phase

  * Measure the gain, the unity-gain frequency and the phase there
  * A measure that finds nothing leaves its -1000 or -1 mark, read as a failure.
  * The gain is read at 100 Hz: below some 10 Hz the shunt and the switches'
  * leakage at vin rival Cint's admittance, and the OTA's own pole lies kHz up.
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

* Write the loops for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata ota_loop.data loop_db_p1 loop_phase_p1 loop_db_zero loop_phase_zero loop_db_one loop_phase_one
+ loop_db_reset loop_phase_reset

* Report the smallest over the states
echo "failed_measures = $&failures"
echo "gain_db = $&gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
