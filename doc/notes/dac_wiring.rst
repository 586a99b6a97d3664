Wiring of the drawn DAC
=======================

The DAC is drawn by layout/dhow_dac.tcl in Magic from the kit's device generators. Every device sits in one row in its
own guard ring, NMOS and PMOS of a function side by side, and each column, gate and ring reaches a Metal4 bus below
the row through a Metal3 stub. Stacks and inverter pairs of equal size share one multi-finger device, so their inner
nodes stay in the diffusion. The two 6.5 um MIM loads sit between the PMOS and NMOS drivers. The bounding box is
6,212 um2 (291.0 by 21.4 um), and the block passed DRC with no error and LVS with a match (``signoff run`` of
signoff/dhow_dac.toml, 2026-12-24).

The extracted wiring replaces the estimated wire loads of the schematic, so every bench that simulates the channel now
takes the extracted DAC.

Crowbar current from the first routing
--------------------------------------

The first routing gave the bus slots in alphabetical order. p2_slow then ran on the slot beside p2, and p1_slow two
slots from p1. The delay outputs carried 17.5 and 23.4 fF of wiring, with 3.5 fF from p1 to p1_slow and 5.5 fF from
p2_start to p2_slow (``signoff extract``). The DAC logic drew 18.6 uA at typical against 12.6 uA with the estimated
loads, and the non-overlap grew from 11.68 to 16.35 ns (dac bench, extracted integrator, typical, 2026-12-24).

Two scratch runs of the same deck at typical, on the same day, located the cause. With every wiring capacitor of the
DAC removed, the logic drew 11.5 uA. With only the capacitors on p1_slow and p2_slow removed, it drew 13.4 uA. The
drivers' inputs ramp slowly from the current-starved stages, so any charge added to them stretches the drivers'
crowbar current, and coupling from p1 or p2 back onto their own inputs acts as Miller capacitance.

The delay outputs now take the top bus slots, next to the devices, with the slots on either side kept empty. p1_slow
and p2_slow carry 13.3 and 18.2 fF, with 1.6 fF from p1 and 2.9 fF from p2 (``signoff extract``), and the logic draws
16.1 uA at typical.

Results
-------

The dac bench and the packet_supply bench of the channel configuration, with the extracted integrator, 2026-12-24.
"Estimated" is the schematic DAC with its estimated wire loads, "drawn" the extracted DAC.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - estimated
     - drawn
   * - non-overlap (ns)
     - typical, slow, fast
     - 11.68, 12.17, 11.50
     - 15.31, 15.85, 15.19
   * - top plates ahead of the bottom plates (ns)
     - typical, slow, fast
     - 27.80, 29.96, 26.94
     - 33.74, 36.07, 33.06
   * - strobe after p2 falls (ns)
     - typical, slow, fast
     - 14.80, 15.01, 14.96
     - 19.40, 19.57, 19.76
   * - strobe before p2 rises (ns)
     - typical, slow, fast
     - 5.10, 6.10, 4.00
     - 6.48, 7.54, 5.35
   * - DAC logic current (uA)
     - typical, slow, fast
     - 12.64, 7.79, 18.93
     - 16.07, 9.95, 24.09
   * - packet shift from 3.0 to 3.6 V (%)
     - typical
     - 0.0082
     - 0.0210
   * - packet at 3.0 V (fC)
     - typical
     - 99.00
     - 98.89

The DAC's own configuration runs the dac bench with the integrator as a schematic, and gives a non-overlap of 15.29,
15.83 and 15.16 ns at typical, slow and fast (``signoff run``, 2026-12-24).

The drawn wiring still costs 3.4 uA at typical against the estimated loads. A smaller MIM load shortens the drivers'
input ramps and wins part of it back, at the cost of part of the non-overlap and of the strobe's lead on p2. Scratch
runs of the dac bench with both loads at 5.75 um, made by editing the extracted netlist (2026-12-24), gave a
non-overlap of 13.18 and 13.15 ns, 14.2 and 21.4 uA, and the strobe 4.50 and 3.48 ns before p2 at typical and fast.
The loads stay at 6.5 um, and no layout with smaller loads has been drawn.
