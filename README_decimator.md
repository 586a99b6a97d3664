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

### Running the bench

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
answers, every flag rule, the comparison and the file checks. It also runs Icarus on the two planted faults in
tests/faults/, decim_one_code_short.patch (one code too few discarded after a sel change or rst) and
decim_chan_unreset.patch (chan without a reset value).
