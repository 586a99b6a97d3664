Integrator loop gain in four switch states

* Give the floating nodes a DC path
* The chain nodes and, off reset, vin have only off switches to hold them; 1 Tohm
* to ground on every node lets the operating point solve (10 Tohm fails at fast).
.option rshunt=1e12

* Open the loop at the out to int join
* The inductors carry the closed-loop operating point, with vin held through
* Cint's DC path, and no signal above 1 Hz; the farad couples the test signal onto int.
.subckt ota_loop_state avdd avdd_aux high test out int tcm tcmb tin tinb bp bn rst rstb
+ vcm_source vref_source
Lbreak out int 1e12
Lhold int vin 1e15
Cinject test int 1

* Feed vcm and vref through their source resistance
Rvcm vcm_source vcm 100
Rvref vref_source vref 100

* Bias the OTA from the bias block
Xbias avdd_aux 0 ibias dhow_bias

* Place the integrator at mid trim code
Xintegrator vin int out vcm vref avdd 0 ibias tcm tcmb tin tinb bp bn
+ 0 0 0 0 0 high high high high high high 0 rst rstb dhow_integrator

* Load out with the comparator, strobe held low
Rstrobe strobe 0 1k
Xcomparator out vcm strobe q qb avdd_aux 0 dhow_comparator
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

* Inject the test signal
Vtest test 0 dc 0 ac 1

* Run p1: top plates on vcm, bottom plates on vss
Xp1 avdd_p1 avdd_aux high test out_p1 int_p1 high 0 0 high
+ 0 high 0 high vcm_source vref_source ota_loop_state

* Run p2 with a zero: top plates on vcm, main and weight 6 on vref
Xzero avdd_zero avdd_aux high test out_zero int_zero high 0 0 high
+ high 0 0 high vcm_source vref_source ota_loop_state

* Run p2 with a one: top plates on vin, main and weight 6 on vref
Xone avdd_one avdd_aux high test out_one int_one 0 high high 0
+ high 0 0 high vcm_source vref_source ota_loop_state

* Run reset: as p1 with Cint shorted
Xreset avdd_reset avdd_aux high test out_reset int_reset high 0 0 high
+ 0 high high 0 vcm_source vref_source ota_loop_state

* Start every comparator latch in a defined state
.nodeset v(xp1.xcomparator.latch_q)=0 v(xp1.xcomparator.latch_qb)={vdd}
.nodeset v(xzero.xcomparator.latch_q)=0 v(xzero.xcomparator.latch_qb)={vdd}
.nodeset v(xone.xcomparator.latch_q)=0 v(xone.xcomparator.latch_qb)={vdd}
.nodeset v(xreset.xcomparator.latch_q)=0 v(xreset.xcomparator.latch_qb)={vdd}

.control
set num_threads=1
save out_p1 int_p1 out_zero int_zero out_one int_one out_reset int_reset
+ i(vavdd_p1) i(vavdd_zero) i(vavdd_one) i(vavdd_reset)

* Report the operating points
* A failed operating point leaves the -1 marks in place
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

* Sweep the loop gain
ac dec 40 0.1 10g
let gain_db = 1000
let phase_margin_deg = 1000
let failures = 0
foreach state p1 zero one reset
  let loop = -v(out_{$state})/v(int_{$state})
  let loop_db = db(loop)
  let loop_phase = cph(loop)*180/pi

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

* Report the smallest over the states
echo "failed_measures = $&failures"
echo "gain_db = $&gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
