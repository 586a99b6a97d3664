# dhow-column

dhow-column is a column-level photocurrent converter for CMOS image sensors on IHP SG13G2. A guarded 4:1 multiplexer
connects one of four photodiodes straight to the virtual ground of a switched-capacitor integrator. A first-order
single-bit sigma-delta loop integrates the photocurrent on Cint and returns a fixed charge packet on every one, so the
ones density equals I/IFS with IFS = 100 nA. The channel runs from a 3.0 to 3.6 V analog supply with a 1.024 MHz
clock, and five level shifters hand the bitstream, clock, select and reset to a sinc2 decimator on the 1.08 to 1.32 V
logic rail.

Two techniques set the channel apart. Every photodiode that is off is held at vcm through its own hold switch, so a
newly selected one is already at the virtual-ground voltage and the off select switches see only the OTA offset.
The DAC's bottom plates alone see vref, and its top plates fire every cycle, into vin on a one and back into vcm on a
zero, so vref delivers one packet per cycle whatever the bit.

```
 pd0..pd3 --> MUX --> vin --+-- OTA -- out --> COMPARATOR --> bit --> LEVEL SHIFTERS (x5) --> bit_l, clk_l,
 (held at vcm    ^          +-- Cint -- int      (vs vcm)      ^                               sel0_l, sel1_l, rst_l
  when off)      |                                             | strobe from p1
              sel[1:0]      DAC caps and switches <-- DAC phase generator <-- clk, rst, trim[5:0]
              BIAS: beta multiplier on rppd with start-up --> OTA bias current
```

## Results

The decimator, the model and the drawn core are not built yet, and every row not yet met or built stands in
`signoff/pending`, which `make test` prints.

All figures come from the schematic (transistors with estimated wire loads) in the `signoff run` that `.ci/run`
made on a clean clone on 2026-12-23, which ended SIGNOFF OPEN. The worst corner is given where a row holds at every
corner.

| row | limit | result | corner |
|---|---|---|---|
| ones-density error at 50 nA, mid trim code | at most 1.5 %FS at typical | 1.0 %FS (density 0.490) | typical |
| ones-density error at 50 nA, untrimmed | at most 7 %FS | 5.0 %FS (fast 4.5 %FS) | slow |
| analog supply current | at most 60 uA at typical | 19.6 uA (26.8 uA at fast) | typical |
| INL over six currents from 5 to 95 nA, residue-corrected | at most 1 %FS | 0.072 %FS (offset 0.074 %FS, gain -1.49%) | typical |
| error at 2 nA, three channels off at 100 nA, residue-corrected | at most 1 %FS | 0.198 %FS | slow |
| the same over five mismatch samples | at most 1 %FS | 0.024 %FS | typical |
| error at 10 nA after trim | at most 2 %FS | 0 %FS at every corner | every corner |
| error at 90 nA after trim | at most 2 %FS | 0.5 %FS (0 at typical and slow) | fast |
| OTA loop gain, smallest of four switch states | at least 55 dB | 72.9 dB | fast |
| phase margin, smallest of four switch states | at least 60 deg | 71.5 deg | fast |
| bias start-up from a 10 us ramp or a settled supply | at most 20 us | 7.0 us | slow |
| SNDR after sinc2, model agreement | | not built yet | |
| decimator bench, reset test and flow | | not built yet | |

The trim code chosen at 27 C and 3.3 V was 31 at typical, 22 at slow and 42 at fast. With 200 counted cycles the
plain count moves in steps of 0.5 %FS, so 0 means that the count landed exactly on 20 and 180. The residue-corrected
errors at 10 and 90 nA are +0.045 and -0.016 %FS at typical, +0.037 and -0.139 %FS at slow and -0.009 and -0.388 %FS
at fast. The error at 10 and 90 nA is specified on the extracted core, which is not drawn yet.

The channel bench also prints the integrator output at the first counted decision (1.087 V at typical, 1.362 V at
slow, 1.238 V at fast), its range over the counted cycles (0.995 V at slow to 1.781 V at fast) and the gap from p2
falling to the strobe (11.7 ns at slow to 12.6 ns at fast).

Channel runs stall the ngspice timestep now and then. The trim command runs a stalled run again with the step capped
at 2 ns, and in this CI run the fast corner's search runs at codes 48, 41 and 42 needed that second try. The cause is
not found, and it is not the bench photodiode (doc/notes/bench_photodiode.rst), so the stall stands in the pending
list.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3 with numpy and pytest, GNU make and `signoff`,
the sign-off command that judges every row of the specification. Its last line is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the whole channel at one corner (typical, slow or fast), with the supply and temperature of your choice:

    make bench CORNER=typical VDD=3.3 TEMP=27

Run the unit tests and `signoff run` on every configuration, then print the pending list:

    make test

`make budget`, `make model`, `make layout`, `make decim` and `make datasheet` stop with an error until their parts
are built.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | logic rail of the level shifter outputs |
| pd0 .. pd3 | in | analog | photodiode cathodes, anodes on vss |
| vref | in | 1.2 V | DAC reference, bottom plates only |
| vcm | in | 1.3 V | virtual ground, top-plate precharge, off-channel hold, comparator threshold |
| clk | in | avdd | 1.024 MHz clock; p2 (transfer) while high, p1 (precharge) while low |
| rst | in | avdd | integrator reset across Cint, active high |
| sel0, sel1 | in | avdd | channel select, changed only in the half period after clk rises |
| trim0 .. trim5 | in | avdd | static gain trim; the mid code (trim5 alone) is 1% above the nominal packet |
| bit_l, clk_l, sel0_l, sel1_l, rst_l | out | dvdd | bitstream, clock, select and reset for the decimator |

Hold rst high for at least 20 us after power-up so that the bias has started, and release it on a falling clock edge.

## Changing channels

Change sel only in the half period after clk rises, and raise rst in the same half period. Release rst in the half
period after clk falls, so that rst is high across that falling edge, where the decimator samples it, and low again
before the next rising edge (the benches hold it from a quarter period after the rising edge to a quarter period
after the falling one, 488 ns). The reset shorts Cint and the OTA puts out at vcm, so the new channel starts from the
normal range whatever the last one left. Without it, a dark channel whose
net current flows into vin (junction leakage at 105 C, for example) rails out low, and the codes after the change are
wrong but flagged valid. The decimator flags the first two codes after rst falls, so a change costs those two codes
and no more.

Keep the clock running whenever a lit channel is selected. With the clock stopped, the photocurrent rails out at avdd
and extra ones follow once it returns; pulse rst as for a channel change after any gap in the clock.

## Run times

One whole-channel run of 16 + 200 cycles took 1239 s of one thread at typical (about 21 minutes, 5.7 s a cycle) and
3015 s at slow (about 50 minutes, 14 s a cycle), the trim bench's 10 nA runs in the CI run of 2026-12-23, against the
budget of 7 and 15 minutes; see doc/notes/run_time.rst. The whole of `.ci/run` took 66 minutes of wall time on 8
cores and 458 minutes of CPU in that run, against CI's 200 minutes of CPU; it would not fit CI's 120 minutes on a
machine with 2 cores. Its verdict was SIGNOFF OPEN: every transistor row was met at every corner it names, everything
else stood in the pending list, and the planted fault bias_no_startup failed its row as it must.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and dhow_channel.spice, which joins them |
| benches/ | ngspice decks of the benches |
| dhow/ | measurement code: plain and residue-corrected ones density, and the figures of the channel benches |
| tests/ | unit tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and a note on each design failure met so far |
