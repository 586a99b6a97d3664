* Dark channel beside lit neighbours

* Light channel 0 at 2 nA and its neighbours at 100 nA
.param photocurrent=2n
.param neighbour=100n
.param code=32
.param channel=0
.param next_channel=0
.param change_cycle=1e6

.include stimulus.sp
.include modulator.sp
.include ../spice/dhow_channel.spice

.control
set num_threads=1
save v(clk_l) v(bit_l) v(xchannel.out) v(vcm) i(vavdd) v(xchannel.p2) v(xchannel.strobe)
* Count 64 cycles after the settle
* At 2 nA a one comes every 46 to 51 cycles, so any 64 cycles hold one, which the residue correction needs to fit
* the packet step; windows of 40 to 100 cycles of one fast run read the same density within 0.02 %FS
* Cap the step at the 20 ns print step; the stimulus's breakpoints hold it near 2 ns after each clock edge
tran 20n 78.6u 0 20n
* Write the waveforms for the counting script
let clk_l = v(clk_l)
let bit_l = v(bit_l)
let out = v(xchannel.out)
let vcm = v(vcm)
let vavdd = i(vavdd)
let p2 = v(xchannel.p2)
let strobe = v(xchannel.strobe)
set wr_singlescale
set wr_vecnames
wrdata dark.data clk_l bit_l out vcm vavdd p2 strobe
echo "photocurrent_na = 2"
.endc
.end
