* Comparator offset at vcm

.param period=976.6n
.param start=100n
.param cycles=40

* Strobe through 1k as the DAC drives it
Vavdd avdd 0 {vdd}
Vstrobe strobe_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rstrobe strobe_source strobe 1k

* Ramp inp from 2 mV below vcm to 2 mV above it over the strobes
Vinp inp_source 0 pwl(0 {1.3-2m} {start} {1.3-2m} {start+cycles*period} {1.3+2m})
Vinn inn_source 0 1.3
Rinp inp_source inp 1k
Rinn inn_source inn 1k

Xcomparator inp inn strobe q qb avdd 0 dhow_comparator
Cq q 0 20f
Cqb qb 0 20f
.ic v(xcomparator.latch_q)=0 v(xcomparator.latch_qb)={vdd}

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(q)
* Cap the step at 0.2 ns, as in the comparator bench
tran 0.1n 39.2u 0 0.2n
let inp = v(inp)
let inn = v(inn)
let strobe = v(strobe)
let q = v(q)
set wr_singlescale
set wr_vecnames
wrdata comparator.data inp inn strobe q
.endc
.end
