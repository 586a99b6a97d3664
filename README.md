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

Figures of the whole channel and its blocks on the schematic (transistors with estimated wire loads). The decimator,
the model and the drawn core are not built yet, and every row not yet met or built stands in `signoff/pending`.

RESULTS_TABLE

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

## Run times

RUN_TIMES

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and dhow_channel.spice, which joins them |
| benches/ | ngspice decks of the benches |
| dhow/ | measurement code: plain and residue-corrected ones density, and the figures of the channel benches |
| tests/ | unit tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and a note on each design failure met so far |
