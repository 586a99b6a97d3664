Bias start-up bench

* Supply the reference, ramped and settled copies
Vsupply_reference supply_reference 0 {vdd}
Rsupply_reference supply_reference avdd_reference 10
Vsupply_ramp supply_ramp 0 pwl(0 0 10u {vdd})
Rsupply_ramp supply_ramp avdd_ramp 10
Vsupply_settled supply_settled 0 {vdd}
Rsupply_settled supply_settled avdd_settled 10

* Place the three copies
Xreference avdd_reference 0 iota_reference dhow_bias
Xramp avdd_ramp 0 iota_ramp dhow_bias
Xsettled avdd_settled 0 iota_settled dhow_bias

* Load each output with the OTA's bias input
Vsense_reference load_reference iota_reference 0
XMload_reference load_reference load_reference avdd_reference avdd_reference sg13_hv_pmos w=2u l=2u
Vsense_ramp load_ramp iota_ramp 0
XMload_ramp load_ramp load_ramp avdd_ramp avdd_ramp sg13_hv_pmos w=2u l=2u
Vsense_settled load_settled iota_settled 0
XMload_settled load_settled load_settled avdd_settled avdd_settled sg13_hv_pmos w=2u l=2u

* Add estimated wire loads, removed once drawn
Cw_reference iota_reference 0 5f
Cw_ramp iota_ramp 0 5f
Cw_settled iota_settled 0 5f

* Start the reference copy in its running state
.nodeset v(xreference.nmos_gate)=0.7 v(xreference.pmos_gate)={vdd-0.9} v(xreference.startup)=0

* Hold the settled copy at zero current
* The transient's initial point holds these nodes and solves the rest, so the
* start-up nodes settle at their natural rest before release at t = 0.
.ic v(xsettled.pmos_gate)={vdd} v(xsettled.nmos_gate)=0 v(xsettled.degenerated)=0

.control
set num_threads=1

* Take the reference current
op
let reference = i(vsense_reference)
let reference_ua = reference*1e6
let iavdd_ua = -i(vsupply_reference)*1e6
echo "iref_ua = $&reference_ua"
echo "iavdd_ua = $&iavdd_ua"
set reference_value = $&reference

* Run both starts
tran 10n 60u 0 20n

* Write the starts for the datasheet's plot
let ramp_ua = i(vsense_ramp)*1e6
let settled_ua = i(vsense_settled)*1e6
let supply_v = v(avdd_ramp)
set wr_singlescale
set wr_vecnames
wrdata bias_startup.data ramp_ua settled_ua supply_v
let reference = $reference_value
let end_us = 60

* Find the last sample outside 5% of the reference
* A reference under 0.5 uA is not a started loop, so both figures read the run's length.
let deviation_ramp = abs(i(vsense_ramp)/reference - 1)
let outside_ramp = deviation_ramp gt 0.05
let last_outside_ramp = vecmax(time*outside_ramp)
let after_ramp = time gt last_outside_ramp
let startup_ramp_us = vecmin(time*after_ramp + 1*(1 - after_ramp))*1e6
if outside_ramp[length(time)-1] > 0.5 or reference < 0.5e-6
  let startup_ramp_us = end_us
end

let deviation_settled = abs(i(vsense_settled)/reference - 1)
let outside_settled = deviation_settled gt 0.05
let last_outside_settled = vecmax(time*outside_settled)
let after_settled = time gt last_outside_settled
let startup_settled_us = vecmin(time*after_settled + 1*(1 - after_settled))*1e6
if outside_settled[length(time)-1] > 0.5 or reference < 0.5e-6
  let startup_settled_us = end_us
end

* Report the longer start
let startup_us = startup_ramp_us
if startup_settled_us > startup_ramp_us
  let startup_us = startup_settled_us
end
echo "startup_ramp_us = $&startup_ramp_us"
echo "startup_settled_us = $&startup_settled_us"
echo "startup_us = $&startup_us"
.endc

.end
