* Sampled noise of the packet, for the kT/C estimate

* Give the floating nodes a DC path
.option rshunt=1e12

Vavdd avdd 0 {vdd}
Vhigh high 0 {vdd}
Vvcm vcm_source 0 1.3 ac 0
Rvcm vcm_source vcm 100
Vvref vref_source 0 1.2
Rvref vref_source vref 100

* Sample a top plate on vcm in p1
* The switch pair is the top plate's vcm switch. One 7 um square of about 75 fF stands for the 82 fF packet, and the fit
* scales its charge noise to the fitted Cdac.
XMsample_n top high vcm 0 sg13_hv_nmos w=0.5u l=0.45u
XMsample_p top 0 vcm avdd sg13_hv_pmos w=0.5u l=0.45u
XCtop top 0 cap_cmim w=7.0u l=7.0u

* Measure that capacitor from its admittance with the switch open
XCprobe probe 0 cap_cmim w=7.0u l=7.0u
Iprobe 0 probe dc 0 ac 1

* Transfer a one into vin in p2, the loop closed, vin held at DC through the inductor
Xbias avdd 0 ibias dhow_bias
Xintegrator vin out out vcm vref avdd 0 ibias 0 high high 0 high 0
+ 0 0 0 0 0 high high high high high high 0 0 high dhow_integrator
Lhold out vin 1e15
Xcomparator out vcm 0 q qb avdd 0 dhow_comparator
.nodeset v(xcomparator.latch_q)=0 v(xcomparator.latch_qb)={vdd}

* Bias the bench photodiode at vcm
Xpd 0 pd dpantenna w=10u l=10u
Vpd pd 0 1.3

.control
set num_threads=1

* Read the probe capacitance at 1 MHz
ac lin 1 1meg 1meg
let probe_ff = imag(1/v(probe))/(2*pi*1e6)*1e15
echo "probe_capacitance_ff = $&probe_ff"

* Integrate the top plate's noise in p1
noise v(top) vvcm dec 20 1k 100g
let top_v2 = noise2.onoise_total^2
echo "top_noise_v2 = $&top_v2"

* Integrate the noise across Cint in p2 with a one, above the inductor's hold
* Cint's charge is Cint*(out - vin); out alone would count the OTA noise that vin follows too
noise v(out,vin) vvcm dec 20 10k 10g
let cint_v2 = noise4.onoise_total^2
echo "cint_noise_v2 = $&cint_v2"

* Take the photodiode's dark current and conductance at vcm
dc vpd 1.29 1.31 0.01
let dark = -i(vpd)
let dark_a = dark[1]
let conductance_s = (dark[2] - dark[0])/0.02
echo "dark_current_a = $&dark_a"
echo "photodiode_conductance_s = $&conductance_s"
.endc
.end
