Matched OTA rows and the staged operating point
===============================================

A layout of the integrator core with the input pair and the folded sinks interleaved AABBBBAA, end dummies with
every terminal on one net, an ABBA load mirror and a substrate ring round the pair (branch match15) passed DRC, LVS
and the drawn core's own rows, and met the ota rows at every corner (69.5 dB and 76.6 degrees at fast, 2026-12-24).
In the clean-clone CI run of a5b31a2 it failed the dark_recovery bench at slow. That bench starts from vin above avdd
and out at 0 V, set by initial conditions with the operating point solved under them, and the solve stopped with
"timestep too small; initial timepoint", naming the photodiode on channel 0. The same bench solved at slow on the
core without the dummies (CI run of d4d3d2b). The extraction gives each end dummy its whole net's diffusion as
source and drain, so a dummy on tail or vss carries a large junction at that node, which may make the staged
solve harder where vin sits above avdd. That was not tested, and the cause is not found. The layout stays on its
branch, and the core keeps its earlier rows.
