Integrator core loop gain

* Give the floating nodes a DC path
* The chain nodes and vin have only off switches to hold them; 1 Tohm to ground
* on every node lets the operating point solve, as in the ota bench.
.option rshunt=1e12

* Supply the core and the logic levels
Vavdd avdd 0 {vdd}
Vhigh high 0 {vdd}

* Feed vcm and vref through their source resistance
Vvcm vcm_source 0 1.3
Vvref vref_source 0 1.2
Rvcm vcm_source vcm 100
Rvref vref_source vref 100

* Bias the OTA as the bias block would
Ibias ibias 0 2u

* Open the loop at the out to int join
* The inductors carry the closed-loop operating point, with vin held through
* Cint's DC path, and no signal above 1 Hz; the farad couples the test signal onto int.
Vtest test 0 dc 0 ac 1
Lbreak out int 1e12
Lhold int vin 1e15
Cinject test int 1

* Place the core in p1 at mid trim code
* Top plates on vcm, bottom plates on vss, reset open
Xintegrator vin int out vcm vref avdd 0 ibias high 0 0 high 0 high
+ 0 0 0 0 0 high high high high high high 0 0 high dhow_integrator

* Load out with the comparator's input
Cload out 0 10f

.control
set num_threads=1
save out int vin i(vavdd)

* Report the operating point
op
let vout = v(out)
let vvin = v(vin)
let iavdd_ua = -i(vavdd)*1e6
echo "vout = $&vout"
echo "vin = $&vvin"
echo "iavdd_ua = $&iavdd_ua"

* Sweep the loop gain
ac dec 40 0.1 10g
let loop = -v(out)/v(int)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi

* Measure the gain, the unity-gain frequency and the phase there
* A measure that finds nothing leaves its mark, read as a failure. The gain is
* read at 100 Hz, where Cint's admittance still dwarfs the shunt and leakage at vin.
let gain_100 = -1000
let unity_hz = -1
let phase_unity = -1000
meas ac gain_100 find loop_db at=100
meas ac unity_hz when loop_db=0 fall=1
if unity_hz gt 0
  meas ac phase_unity find loop_phase at=$&unity_hz
end
let gain_db = gain_100
let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity_hz/1e6
if (unity_hz lt 0) | (phase_unity lt -999)
  echo "no unity-gain crossing, margin set to fail"
  let unity_mhz = -1
  let phase_margin_deg = -1000
end
echo "gain_db = $&gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
