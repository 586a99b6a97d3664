* Channel linearity at six DC currents

* Light every channel alike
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
set wr_singlescale
set wr_vecnames
save v(clk_l) v(bit_l) v(xchannel.out) v(vcm) i(vavdd) v(xchannel.p2) v(xchannel.strobe)

* Run 16 + 32 cycles at each current
* The step is capped at 5 ns, because longer steps stalled the timestep in the first channel runs
foreach nanoamps 5 23 41 59 77 95
  let amps = $nanoamps * 1e-9
  alter ipd0 $&amps
  alter ipd1 $&amps
  alter ipd2 $&amps
  alter ipd3 $&amps
  tran 20n 47.6u 0 20n
  let clk_l = v(clk_l)
  let bit_l = v(bit_l)
  let out = v(xchannel.out)
  let vcm = v(vcm)
  let vavdd = i(vavdd)
  let p2 = v(xchannel.p2)
  let strobe = v(xchannel.strobe)
  wrdata channel_{$nanoamps}na.data clk_l bit_l out vcm vavdd p2 strobe
  echo "done $nanoamps nA"
end
.endc
.end
