* Whole channel at 50 nA for the model's agreement

* Light every channel at 50 nA
.param photocurrent=50n
.param neighbour=50n
.param code=32
.param channel=0
.param next_channel=0
.param change_cycle=1e6

.include stimulus.sp
.include modulator.sp
.include ../spice/dhow_channel.spice

.control
set num_threads=1
save v(clk_l) v(bit_l) v(xchannel.out) v(vcm)

* Stop every 12 cycles to report progress
let period = 976.6n
let start = 200n
let total = 48
let cycles = 12
while cycles lt total
  let stop_time = start + cycles * period
  stop when time = $&stop_time
  let cycles = cycles + 12
end

* Cap the step at the 20 ns print step; the stimulus's breakpoints hold it near 2 ns after each clock edge
tran 20n 47.6u 0 20n
let cycles = 12
while cycles lt total
  shell echo "agreement: cycles $&cycles of $&total" >&2
  resume
  let cycles = cycles + 12
end

* Write the waveforms for the counting script
let clk_l = v(clk_l)
let bit_l = v(bit_l)
let out = v(xchannel.out)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata agreement.data clk_l bit_l out vcm
.endc
.end
