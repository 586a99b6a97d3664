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
zero, so vref delivers one packet per cycle whatever the bit. At the end of each phase the top plates open about 30 ns
before the bottom plates, so no bottom-plate switch's charge reaches vin and the packet holds within 0.04% from 3.0
to 3.6 V (packet_supply bench with vin held by a probe, typical, extracted core and DAC with their routes estimated,
CI run of 55b33ae on 2026-12-24).
In the whole channel the error at 90 nA still moves by about 0.2 %FS across the supply
(doc/notes/bottom_plate_order.rst).

```
 pd0..pd3 --> MUX --> vin --+-- OTA -- out --> COMPARATOR --> bit --> LEVEL SHIFTERS (x5) --> bit_l, clk_l,
 (held at vcm    ^          +-- Cint -- int      (vs vcm)      ^                               sel0_l, sel1_l, rst_l
  when off)      |                                             | strobe, p1 delayed
              sel[1:0]      DAC caps and switches <-- DAC phase generator <-- clk, rst, trim[5:0]
              BIAS: beta multiplier on rppd with start-up --> OTA bias current
```

## Results

Every row not yet met or built stands in `signoff/pending`, which `make test` prints. The figures below come from
the `signoff run` that `.ci/run` made on a clean clone of commit 55b33ae on 2026-12-24, which ended SIGNOFF PASS on
every configuration. Every bench simulated the extracted integrator core, DAC, comparator and level shifters, with
the routes between them estimated as capacitors and the mux and the bias as schematics with estimated wire loads.
The commits after 55b33ae change docs, the datasheet's words and their unit test, and no circuit. The worst corner is
given where a row holds at every corner.

| row | limit | result | corner |
|---|---|---|---|
| ones-density error at 50 nA, mid trim code | at most 1.5 %FS at typical | 0.5 %FS (density 0.495) | typical |
| ones-density error at 50 nA, untrimmed | at most 7 %FS | 4.0 %FS (-4.0 at slow, +4.0 at fast) | slow and fast |
| analog supply current | at most 60 uA at typical | 34.7 uA (24.1 uA at slow, 49.5 uA at fast) | typical |
| INL over six currents from 5 to 95 nA, residue-corrected | at most 1 %FS | 0.087 %FS (offset 0.112 %FS, gain -1.30%) | typical |
| error at 2 nA, three channels off at 100 nA, residue-corrected | at most 1 %FS | 0.164 %FS | fast |
| the same over five mismatch samples | at most 1 %FS | 0.033 %FS | typical, sample 1 |
| error at 10 nA after trim | at most 2 %FS | 0 %FS at every corner | every corner |
| error at 90 nA after trim | at most 2 %FS | 0 %FS at every corner | every corner |
| OTA loop gain, smallest of four switch states, channel loads, double injection | at least 55 dB | 70.1 dB (p2 with a one) | fast |
| phase margin, smallest of four switch states, channel loads, double injection | at least 60 deg | 77.2 deg (reset state) | fast |
| bias start-up from a 10 us ramp or a settled supply | at most 20 us | 7.0 us | slow |
| integrator recovery after a channel change from a dark channel at its rail (own row) | at most 2 cycles | 0 cycles at every corner, vin 2.11 to 2.45 V from vcm at the change | every corner |
| top plates open before the bottom plates (own row) | at least 1 ns | 33.1 ns | fast |
| packet shift from 3.0 to 3.6 V, held vin (own row) | at most 0.2% | 0.039% | typical |
| valid codes after a 150 nA over-range with a clock gap (own row) | none | none of 3 disturbed codes | fast |
| SNDR after sinc2, -3 dBFS at 1.05 kHz, four start phases (model) | at least 48 dB | 53.9 dB (54.6 at typical, 55.2 at fast) | slow |
| model against the transistors at 50 nA, residue-corrected | at most 1 %FS | 0.251 %FS (model 0.5383, transistors 0.5408) | fast |
| decimator codes and flags that differ from the model's | none | none, 25 cases | |
| decimator output bits unknown after reset, from the first clk_l edge after rst_n falls | none | none | |
| flow violations, unannotated nets, unconstrained endpoints, slew, capacitance and fanout violators | none | none | |
| flow slack at slow and fast with a 5% derate | at least 0 ns | clock paths 243.25 ns, rst_n paths 19.62 ns, hold 0.09 ns | hold at fast |

The drawn blocks' own rows are in the table of the next section. The model is fitted at each corner to block runs
with the drawn blocks extracted. Its packet and offset charge come from a held virtual ground with forced bits, so
the agreement row sees a packet or offset error, and the datasheet prints the model against the trim checks at 10
and 90 nA. doc/datasheet.md and its plots were written by `make datasheet` from the same CI run.

The trim code chosen at 27 C and 3.3 V was 31 at typical, 23 at slow and 40 at fast. With 200 counted cycles the
plain count moves in steps of 0.5 %FS. The residue-corrected errors at 10 and 90 nA are +0.058 and -0.079 %FS at
typical, +0.080 and +0.070 %FS at slow and +0.045 and -0.080 %FS at fast. The drawn core's bounding box is
24,503 um2, and it passed DRC with no error and LVS with a match.

The channel bench also prints the integrator output at the first counted decision (1.110 V at typical, 1.370 V at
slow, 1.223 V at fast), its range over the counted cycles (1.016 V at fast to 1.631 V at slow) and the gap from p2
falling to the strobe (19.8 ns at typical to 20.1 ns at fast). In the dark_recovery bench sel0_l follows sel within
2.7 ns at every corner.

Crossings of the corners (ff at 105 C and 3.0 V, ss at -40 C and 3.6 V, ss transistors with bcs passives, ff with wcs)
were run once outside CI by `make crossings` on commit ff37499, before the changes of the DAC, with the drawn core.
Every block's shortest bench met every limit there (doc/crossings.rst). `make crossings` now also runs the trim at
3.0 and 3.6 V and 27 C for each process corner with the code chosen at 3.3 V. Those twelve checks were run on their
own through `signoff sim` of the crossings configuration (commit 2781fa7) and met 2 %FS everywhere, with at most
0.5 %FS by the plain count (doc/notes/bottom_plate_order.rst); a whole `make crossings` run is still to be made.

## Drawn blocks

Four blocks are drawn in Magic from the kit's device generators, each by a short script in layout/, and every bench
of signoff/dhow_column.toml simulates their extracted netlists. The mux and the bias are still schematics with
estimated wire loads. Each drawn block has a configuration of its own, which judges its DRC, LVS, extraction and
one row on the block alone at the three corners. The figures below are extracted, from the clean-clone CI run of
55b33ae on 2026-12-24. The routes that will join the blocks at the channel's top level are not drawn, so they are
estimated as capacitors in spice/dhow_channel.spice and in the benches that join a drawn DAC and core.

| block | script | area (um2) | own row | result (worst corner) |
|---|---|---|---|---|
| dhow_integrator | layout/dhow_integrator.tcl | 24,503 | core loop gain and margin in four switch states | 70.4 dB (fast), 76.6 deg (slow) |
| dhow_comparator | layout/dhow_comparator.tcl | 1,743 | decision time with 1 mV in, at most 50 ns | 7.7 ns (slow) |
| dhow_level_shifter | layout/dhow_level_shifter.tcl | 378 | delay at most 20 ns | 1.6 ns (slow) |
| dhow_dac | layout/dhow_dac.tcl | 6,212 | non-overlap at least 5 ns | 15.3 ns (fast) |

The integrator core holds the OTA, its switches and the capacitor array. The input pair is interdigitated ABBA,
the tail and reference mirror are common-centroid, and the array holds Cint, the main packet and the six trim
weights in unit capacitors. The folded sinks (ABBAABBAAB) are not yet common-centroid and the pair has no end
dummies: a layout with both (branch match15) made the dark_recovery bench's operating point fail at slow in CI
(doc/notes/core_matching.rst), so it was not taken in. Its own configuration also prints the core's capacitances
against its schematic (core_capacitors bench, 1 MHz AC runs of both): the extracted packet, Cint and weights 3 to 6 are 11 to 14% above the schematic's, and
weights 1 and 2 22 to 29%, because the top plate's wiring over the bottom plates, which LVS cannot see, adds
capacitance and the schematic's trim weights were sized with that coupling in mind. These figures are stretch rows,
printed and not gated, and the redrawing of the core is still open (core_redraw in the pending list). Its planted
fault joins a main-packet unit to weight 6's bottom plate, which LVS must catch.

The comparator's input pair and PMOS cross pair form a cross quad at the centre of two mirrored rows, so both pairs
are common-centroid and mirror symmetric (doc/notes/comparator_symmetry.rst). Its planted fault swaps the lower quad's
input fingers, which LVS must catch. The DAC stands in one row of guarded devices over its bus, with the slow phase
nodes given the top bus slots and an empty slot on either side (doc/notes/dac_wiring.rst). Its drawn wiring raises
the DAC's own current by about 3.4 uA at typical against its schematic with estimated loads (dac bench at typical,
extracted DAC against schematic, 2026-12-24).

![drawn integrator core](doc/dhow_integrator.png)

![drawn comparator](doc/dhow_comparator.png)

![drawn level shifter](doc/dhow_level_shifter.png)

![drawn DAC](doc/dhow_dac.png)

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Magic, Netgen, KLayout with its Python module in
`$PYTHON_EXE`, Python 3 with numpy, scipy and pytest (and matplotlib for the datasheet), Icarus Verilog, Yosys,
OpenROAD with the stock flow under `$FLOW_HOME`, GNU make and `signoff`, the sign-off command that judges every row of
the specification. Its last line is its verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Run the whole channel at one corner (typical, slow or fast), with the supply and temperature of your choice. It
reports the cycles simulated as it goes, and like `make model` and `make budget` it first draws the blocks when
build/layout lacks one:

    make bench CORNER=typical VDD=3.3 TEMP=27

Draw the four blocks into build/layout/ and plot each into doc/CELL.png:

    make layout

Run the unit tests and `signoff run` on every configuration (signoff/dhow_column.toml for the channel, and one for
each drawn block alone), then print the pending list:

    make test

Run each block's shortest bench at the four crossings of the corners, outside CI, and write doc/crossings.rst:

    make crossings

Run the decimator, rtl/dhow_decimator.sv, through the stock OpenROAD flow for ihp-sg13g2 (under `$FLOW_HOME`) into
build/flow/, then time the routed design at the slow and the fast corner:

    make decim

It starts from an empty build/flow/ every time, reports each stage as it goes, and ends with the figures in the table
below. Each corner is timed in its own OpenROAD session, with only that corner's Liberty, the parasitics extracted from
the routed design and a 5% derate (late 1.05, early 0.95). The flow and the timing use two threads.

| figure | what it counts |
|---|---|
| violations | routing DRC violations left by the detailed router's last iteration, plus nets that break the antenna rule at the flow's last antenna check after routing |
| setup_slack_slow_ns, setup_slack_fast_ns | worst setup, recovery and max-delay slack of every path |
| setup_slack_clock_slow_ns, setup_slack_clock_fast_ns | worst setup and recovery slack of the paths that do not start at rst_n |
| setup_slack_rst_n_slow_ns, setup_slack_rst_n_fast_ns | worst slack of the paths from rst_n against their 20 ns max delay |
| hold_slack_slow_ns, hold_slack_fast_ns | worst hold and removal slack |
| unannotated_nets | nets whose driver has no parasitics, or only part of them, in the routed design's SPEF, at the worse corner |
| unconstrained_endpoints | endpoints that check_setup finds unconstrained, at the worse corner |
| slew_violations, capacitance_violations, fanout_violations | pins over their max slew, max capacitance or max fanout, at the worse corner |
| area_um2 | area of the standard cells, fill cells aside |

rst_n has no clock of its own, so the SDC bounds its paths to the reset synchroniser with a 20 ns max delay. Those
paths set setup_slack_slow_ns and setup_slack_fast_ns, which therefore say nothing about the clock's margin. The clock
paths are reported on their own. In the flow run of commit bc13174 the figures come from these paths:

| figure | slow | fast | path |
|---|---|---|---|
| setup_slack_*_ns, setup_slack_rst_n_*_ns | 19.62 ns | 19.85 ns | rst_n to the RESET_B pins of the reset synchroniser |
| setup_slack_clock_*_ns | 243.37 ns | 243.25 ns | rst_l, a quarter period after the rising edge, to the register that takes it on the falling edge |
| hold_slack_*_ns | 0.36 ns | 0.09 ns | code[0] back to itself through the gates that hold it between strobes |

The clock-tree loads that CTS adds (clkload0 to clkload2) drive no net, so they have no parasitics. The flow lists them
and leaves them out of unannotated_nets. The timing script writes the figures' reports into build/flow/timing/ for each
corner, and `flow/run.py` fails when one of them is missing, cut short or unreadable, or when a timing report ends
inside a path.

Fit the Python model to block runs at one corner and print what it fitted and the SNDR of its bit-true loop, or
print the error budget as input-referred currents. Both report each block run as it starts and ends:

    make model CORNER=slow
    make budget CORNER=typical

Write doc/datasheet.md and its plots from the last `signoff run` in build/signoff/dhow_column (matplotlib is needed
for the plots):

    make datasheet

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
period after clk falls, so that rst is high across that falling edge, where the decimator is to sample it, and low again
before the next rising edge (the benches hold it from a quarter period after the rising edge to a quarter period
after the falling one, 488 ns). The reset shorts Cint and the OTA puts out at vcm, so the new channel starts from the
normal range whatever the last one left. Without it, a dark channel whose
net current flows into vin (junction leakage at 105 C, for example) rails out low, and the codes after the change are
wrong but flagged valid. The decimator flags the first two codes after rst falls, so that a change costs those two
codes and no more.

Keep the clock running whenever a lit channel is selected. With the clock stopped, the photocurrent rails out at avdd
and extra ones follow once it returns; pulse rst as for a channel change after any gap in the clock.

An input above full scale rails out at avdd, and every decision is a one, so each code that lies wholly in the
over-range reads 4096 and is flagged invalid. The two codes that hold its start are clipped below 4096 (up to 4095)
and are flagged valid, so treat the valid codes just before a 4096 as possibly over range. In the over_range bench
(fast, 150 nA with a 20-cycle clock gap, back to 50 nA without rst) out takes 16 cycles to come back, and the three
codes that hold them are all flagged. Out then peaks at 3.80 V and avdd - vin at 3.85 V (CI run of 55b33ae,
extracted), above the 3.3 V gate rating of the kit's thick-oxide devices (over_range_rating in the pending list;
doc/notes/over_range.rst).

## Model

The model in model/ is written as its equations. theory.py holds the first-order NTF, the quantization noise of a
step squared over 12, the leakage factor p = 1 - (Cdac/Cint)/A, the slew and bandwidth settling error, kT/C, shot and
thermal noise and jitter; loop.py is the bit-true loop and decimator.py the sinc2 filter with the decimator's flags.
`python3 -m model` fits it at the corner that signoff gives, from six short block runs: the loop-gain bench for the
OTA's gain and crossover, an open-loop DC sweep for its offset, swing and the gain along the swing, a charge bench
that holds vin with a probe and forces two zeros and two ones for the packet and the offset charge (no input current
enters their fit), a packet bench with forced bits at 50 nA for out's step, slew and settling, a ramp on the
comparator for its offset, and .noise runs for the kT/C estimate and the bench photodiode's conductance. It then runs a coherent -3 dBFS tone at 1.05 kHz through the
bit-true loop and sinc2 with four start phases and prints the SNDR. Every noise figure is an estimate from .noise,
because ngspice has no periodic noise analysis. The leakage follows the gain along the swing, held between 0 and 1, and the loop clips at
the fitted swing, so an input above full scale reads a density of 1, and an OTA that loses its gain or its swing shows in the SNDR: the planted fault
tests/faults/ota_ncascode_diode_short.patch, an NMOS cascode bias diode drawn 1.5 um long in place of 8 um, gave
28.4 dB at typical, 41.7 dB at slow and 19.8 dB at fast (`signoff sim` of the model bench on a patched copy,
2026-12-23, before the loop bench's double injection; 28.3 dB at typical after it, 2026-12-24). An OTA whose open-loop output cannot reach vcm at all (the same diode 1 um long, at fast) stops the fit
with an error, so the model bench prints no SNDR for it.

`python3 -m model.agreement` runs the same block fits and the whole channel at 50 nA with the mid trim code over
16 + 32 cycles, and prints the difference of the residue-corrected densities of the two in %FS. Over windows of 32
cycles of a 200-cycle channel run the residue-corrected density spreads by 0.01 %FS (one standard deviation, typical
and slow, 2026-12-23), against the row's 1 %FS.

## Decimator

rtl/dhow_decimator.sv is a free-running sinc2 decimator of 64 on clk_l, H(z) = ((1 - z^-64)/(1 - z^-1))^2. Each
code is the sum of the last 127 bits weighted 1, 2, .., 64, .., 2, 1, so it runs from 0 to 4096, and a new one comes
every 64 bits (16 kS/s at 1.024 MHz). A bit at position j of a 64-bit frame weighs 64 - j in the code that ends the
frame and j in the next one, so the decimator keeps these two sums instead of two integrators and two combs.

| port | direction | function |
|---|---|---|
| clk_l | in | 1.024 MHz clock from the level shifter |
| rst_n | in | logic reset, active low, asserted at once and released through two flip-flops on clk_l |
| rst_l | in | the integrator reset rst through its level shifter, active high, sampled on the falling edge of clk_l |
| bit_l | in | the bitstream, sampled on the rising edge of clk_l |
| sel_l[1:0] | in | channel select, sampled on the same rising edge as bit_l |
| code[12:0] | out | sinc2 code, held until the next one |
| valid | out | the code is good |
| chan[1:0] | out | sel_l at the code's last bit |
| strobe | out | high for one clk_l cycle when a new code, valid and chan are presented |

The frames start at the third rising edge with rst_n high, so the first code after rst_n holds one frame
only. The decimator flags a code as invalid when it is one of the first two completed after a sel change, after the
release of rst_n or after rst falls, or when it is 4096 or one of the two codes after a code of 4096. A code
completed in the cycle of a sel change or an rst pulse is the first of its two, so after a change at bit 63 of a frame
the third code is already valid. Codes completed while rst is held high are invalid as well. A code of 4096 stays 4096
on code[12:0] with valid low.

| register | bits | holds |
|---|---|---|
| reset_sync | 2 | release of rst_n |
| integrator_reset | 1 | rst_l at the last falling edge |
| sel_last | 2 | sel_l at the last rising edge |
| phase | 6 | bit position in the frame |
| code_sum | 13 | the code under way |
| next_sum | 11 | the next code's share of this frame |
| settled | 2 | codes completed since the last disturbance, up to 2 |
| code, valid, chan, strobe | 17 | outputs |

Yosys (`read_slang rtl/dhow_decimator.sv; synth -top dhow_decimator`) makes 211 generic cells of it, 54 of them
flip-flops.

### Its bench

You need Icarus Verilog (iverilog and vvp) and Python 3 with numpy. Run the bench and the reset test with

    python3 -m dhow.decim

It writes each case's vectors, results and log into $SIGNOFF_DIR when that is set, else into build/decim/. The
bitstreams come from the model's loop (model/loop.py), and the cases hold DC currents, a 1 kHz sine, sel changes at
bits 0, 1, 31, 62 and 63 of a frame with and without rst, rst pulses alone, rst held across a frame's end, rst_n
pulses, an input of 130 nA that rails the integrator, and a mix at random cycles. The Icarus bench drives clk_l with
real half-period edges, changes sel_l, rst_l and rst_n a quarter period after clk_l rises, drops rst_l a quarter
period after the falling edge and records every strobe. Python compares each code, valid and chan with the model's
reference (model/decimator.py) and prints each difference. The reset test starts the decimator with unknown state,
holds rst_n low for five cycles, releases it and counts the output bits that are x or z at any clk_l edge from the
first edge after rst_n falls. The last two lines are the figures.

| figure | meaning |
|---|---|
| failures | strobes where the RTL and the model differ, or where only one of them presents a code |
| unknown_outputs | output bits (of 18) that are x or z at one clk_l edge or more in the reset test |

The command exits with an error, and prints no figure, when iverilog or vvp is missing or fails, or when a vector or
results file is missing, garbled or cut short. `python3 -m pytest tests/test_decimator.py` tests the model's known
answers, every flag rule, the comparison and the file checks. It also runs Icarus on the three planted faults in
tests/faults/, decim_one_code_short.patch (one code too few discarded after a sel change or rst),
decim_chan_unreset.patch (chan without a reset value) and decim_reset_synchronous.patch (a reset synchroniser that
takes rst_n only on a rising clk_l edge).

## Run times

The clean-clone `.ci/run` of commit 55b33ae on 2026-12-24 took 93 minutes of wall time on 8 cores and 622 minutes
of CPU (user and system, from `times` at its end), against 30 minutes and 180 minutes, with nothing else on the
machine. The run of d4d3d2b, before the estimated routes between the drawn blocks, took 48 minutes and 282 minutes
on what was most likely a faster machine, since the routes move the iterations a cycle by at most 3%
(doc/notes/run_time.rst). Both figures are missed and stand in the pending list (run_time). On a machine with 2
cores 622 minutes of CPU would take at least 311 minutes of wall time, past the 120 minutes after which CI lands
nothing, so CI does not land on such a machine. No CI run pinned to two cores was made.

The CPU of each bench of signoff/dhow_column.toml, added over its corners and samples, in the run of 55b33ae:

| bench | whole-channel cycles | CPU (s) |
|---|---|---|
| trim | 3 x (2 x 26 + 2 x 216) | 14,128 |
| channel | 3 x 216 | 6,971 |
| dark | 8 x 80 | 5,487 |
| inl | 6 x 48 | 2,592 |
| agreement | 3 x 48, and six block decks a corner | 2,532 |
| model | six block decks a corner | 1,101 |
| dark_recovery | 3 x 13 | 397 |
| over_range | 66, at fast | 396 |

A whole-channel cycle cost 9.6 s of one thread at typical and 13.2 s at slow in that run (channel bench), and 5.4 s
and 8.4 s in 20-cycle scratch runs of the same extracted deck on 2026-12-24 with one other run beside it, against
the budget of 1.9 s. signoff starts its runs in the order of the specification's rows, so the channel and trim runs,
the longest, start first. The trim command runs its two check runs side by side.

The timestep stall is mended at its cause (doc/notes/timestep_stall.rst), so no run is tried again: a run that stalls
fails its bench. The whole-channel decks cap the step only at their 20 ns print step, and the stimulus sets
breakpoints after each clock edge. doc/notes/run_time.rst has the cost of a cycle before and after each change and
the settings that were tried.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and dhow_channel.spice, which joins them (dhow_modulator is the channel without its sel and rst shifters) |
| benches/ | ngspice decks of the benches; stimulus.sp is the channel benches' shared stimulus |
| layout/ | the Magic scripts that draw the four drawn blocks, their shared paint, bus and row helpers, and the script that plots them |
| model/ | the Python model: its equations, the bit-true loop, the sinc2 decimator and its flags, the fit to block runs, the SNDR and the agreement bench |
| rtl/ | the decimator in SystemVerilog |
| flow/ | the decimator's flow script, its ORFS configuration, the SDC and the timing script |
| dhow/ | measurement code (plain and residue-corrected ones density, the channel benches' figures), the trim command, the runner of the whole-channel benches, `make bench` and `make crossings` |
| tests/ | unit tests, the decimator's Icarus benches in tests/decim/, cases in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the channel's sign-off configuration, one for each drawn block, the locked limits and the pending list |
| crossings/ | the configuration of the crossings |
| doc/ | the datasheet, the design review table, the crossings page, the plots of the drawn blocks and a note on each design failure met so far |

doc/dhow_integrator.png, doc/dhow_comparator.png, doc/dhow_level_shifter.png and doc/dhow_dac.png are made by
layout/plot.py from the GDS that `make layout` draws.
