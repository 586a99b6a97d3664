* Integrator core capacitances

* Give the floating nodes a DC path
* The chain nodes have only off switches to hold them. At 1 MHz the 1 Tohm shunt
* is some 1e5 times the impedance of their femtofarads.
.option rshunt=1e12

* Hold the core as the channel does in one phase
* vin is held by the sense source, so every capacitance to vin shows as its current,
* and only the driven node (vref or int) carries a signal. bp joins bottom0 to vref,
* the trim code joins its weights to bottom0, and the top plates go to vin or to vcm.
.subckt capacitance_state vref int avdd high vcm tcm tcmb tin tinb
+ trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
Vsense vin 0 1.3
Vout out 0 1.3
Ibias ibias 0 2u
Xintegrator vin int out vcm vref avdd 0 ibias tcm tcmb tin tinb high 0
+ trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 0 high dhow_integrator
.ends capacitance_state

* Supply the core and the levels
Vavdd avdd 0 {vdd}
Vhigh high 0 {vdd}
Vvcm vcm 0 1.3

* Drive vref for the packets and int for Cint
Vref_drive vref_ac 0 dc 1.2 ac 1
Vref_held vref_dc 0 1.2
Vint_drive int_ac 0 dc 1.3 ac 1
Vint_held int_dc 0 1.3

* Take each code with the top plates on vin, then on vcm
* The difference leaves out vin's own coupling to the bottom plates, which puts no net
* charge into vin over a cycle.
Xcode0_vin vref_ac int_dc avdd high vcm 0 high high 0 0 0 0 0 0 0 high high high high high high capacitance_state
Xcode0_vcm vref_ac int_dc avdd high vcm high 0 0 high 0 0 0 0 0 0 high high high high high high capacitance_state
Xcode1_vin vref_ac int_dc avdd high vcm 0 high high 0 high 0 0 0 0 0 0 high high high high high capacitance_state
Xcode1_vcm vref_ac int_dc avdd high vcm high 0 0 high high 0 0 0 0 0 0 high high high high high capacitance_state
Xcode2_vin vref_ac int_dc avdd high vcm 0 high high 0 0 high 0 0 0 0 high 0 high high high high capacitance_state
Xcode2_vcm vref_ac int_dc avdd high vcm high 0 0 high 0 high 0 0 0 0 high 0 high high high high capacitance_state
Xcode4_vin vref_ac int_dc avdd high vcm 0 high high 0 0 0 high 0 0 0 high high 0 high high high capacitance_state
Xcode4_vcm vref_ac int_dc avdd high vcm high 0 0 high 0 0 high 0 0 0 high high 0 high high high capacitance_state
Xcode8_vin vref_ac int_dc avdd high vcm 0 high high 0 0 0 0 high 0 0 high high high 0 high high capacitance_state
Xcode8_vcm vref_ac int_dc avdd high vcm high 0 0 high 0 0 0 high 0 0 high high high 0 high high capacitance_state
Xcode16_vin vref_ac int_dc avdd high vcm 0 high high 0 0 0 0 0 high 0 high high high high 0 high capacitance_state
Xcode16_vcm vref_ac int_dc avdd high vcm high 0 0 high 0 0 0 0 high 0 high high high high 0 high capacitance_state
Xcode32_vin vref_ac int_dc avdd high vcm 0 high high 0 0 0 0 0 0 high high high high high high 0 capacitance_state
Xcode32_vcm vref_ac int_dc avdd high vcm high 0 0 high 0 0 0 0 0 high high high high high high 0 capacitance_state

* Drive int with the top plates on vcm and reset open
Xcint vref_dc int_ac avdd high vcm high 0 0 high 0 0 0 0 0 high high high high high high 0 capacitance_state

.control
set num_threads=1
save all

* Read each capacitance from the current into vin at 1 MHz
ac lin 1 1meg 1meg
let scale = 1e15/(2*pi*1e6)
foreach code 0 1 2 4 8 16 32
  let packet_{$code} = (imag(i(v.xcode{$code}_vin.vsense)) - imag(i(v.xcode{$code}_vcm.vsense)))*scale
end
let cint_ff = imag(i(v.xcint.vsense))*scale

* Report the main packet, the weights and the mid-code packet
let main_ff = packet_0
let packet_ff = packet_32
echo "main_ff = $&main_ff"
let weight1_ff = packet_1 - packet_0
echo "weight1_ff = $&weight1_ff"
let weight2_ff = packet_2 - packet_0
echo "weight2_ff = $&weight2_ff"
let weight3_ff = packet_4 - packet_0
echo "weight3_ff = $&weight3_ff"
let weight4_ff = packet_8 - packet_0
echo "weight4_ff = $&weight4_ff"
let weight5_ff = packet_16 - packet_0
echo "weight5_ff = $&weight5_ff"
let weight6_ff = packet_32 - packet_0
echo "weight6_ff = $&weight6_ff"
echo "packet_ff = $&packet_ff"
echo "cint_ff = $&cint_ff"
.endc

.end
