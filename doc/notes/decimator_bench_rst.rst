Decimator bench: rst_l a cycle early
====================================

The first Icarus bench raised rst_l one cycle before the pulse that the case asked for. The RTL and the model then
agreed on every code even with rst_l captured on the rising edge of clk_l, which misses a pulse that follows the
README's rule, so the bench could not have caught that slip.

The bench now raises rst_l a quarter period after the rising edge of the cycle of the change and drops it a quarter
period after the falling edge, as the README's rule has it. A copy of the RTL with a rising-edge capture fails the
bench.
