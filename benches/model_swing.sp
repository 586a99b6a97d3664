* Open-loop transfer of the integrator OTA

* Give the floating nodes a DC path
.option rshunt=1e12

* Supply and references
Vavdd avdd 0 {vdd}
Vhigh high 0 {vdd}
Vvcm vcm_source 0 1.3
Rvcm vcm_source vcm 100
Vvref vref_source 0 1.2
Rvref vref_source vref 100

* Drive vin about vcm through 1k
Vdiff vin_source vcm 0
Rvin vin_source vin 1k

* Integrator in p1 at mid trim code, out and int joined as in the channel
Xbias avdd 0 ibias dhow_bias
Xintegrator vin out out vcm vref avdd 0 ibias high 0 0 high 0 high
+ 0 0 0 0 0 high high high high high high 0 0 high dhow_integrator
Xcomparator out vcm 0 q qb avdd 0 dhow_comparator
.nodeset v(xcomparator.latch_q)=0 v(xcomparator.latch_qb)={vdd}

.control
set num_threads=1
save v(out) v(vin) v(vcm)

* Find the transition coarsely, then sweep it finely
dc vdiff -40m 40m 0.1m
let out = v(out)
let middle = (vecmax(out) + vecmin(out))/2
meas dc centre when v(out)=$&middle cross=1
let low = centre - 1.5m
let high = centre + 1.5m
let centre_mv = centre*1e3
echo "coarse_centre_mv = $&centre_mv"
dc vdiff $&low $&high 2u
let vdiff = v(vin) - v(vcm)
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata swing.data vdiff out
.endc
.end
