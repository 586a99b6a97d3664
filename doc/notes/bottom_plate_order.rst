Bottom-plate switch order
=========================

The DAC's bottom-plate switches take p1 and p2, the phases after their delay stages. The top-plate switches used to
take the same phases through two gates of steering logic, so at the end of each phase the bottom plate opened first
and its channel charge went through the packet into vin, or onto a top plate that was about to float. That charge
grows with avdd, so the packet moved with the supply, which a trim chosen at 3.3 V cannot follow.

The top-plate logic now takes p1_start and p2_start, the phases before their delay stages. The falling edges of the
delay stages are the slow ones, so at the end of each phase the top plates open about 30 ns before the bottom plates
(dac bench, top_lead_ns: 27.8 ns at typical, 30.0 ns at slow and 26.9 ns at fast in the CI run of decc3c1, with the
phase delays of the stall's fix; the review of the change read 27.5 ns at ss, -40 C and 3.6 V on the delays before
that fix). At the
start of each phase the top plates close while the bottom plate is still held by the last phase's switch (for
about 2 ns at fast), and only then does the new phase drive it. The non-overlap of p1 and p2 and the comparator
strobe, which still follow p1, are unchanged, so the comparator's reset now comes about 5 ns after the top plates
have closed for p2 and its kick-back settles long before they open.

The packet_supply bench holds vin at 1.3 V with a probe, shorts Cint, forces a one in every cycle and integrates the
probe's current over a whole cycle at 3.0 and 3.6 V. The comparator's latch is left out, so its kick-back is not in
this figure, and the probe holds vin harder than the OTA does, so it takes a larger share of the top-plate switches'
own charge than the channel's virtual ground would. The figures below are from ``signoff sim`` of that bench at
typical, 2026-12-23.

.. list-table::
   :header-rows: 1

   * - design
     - core
     - charge at 3.0 V (fC)
     - charge at 3.6 V (fC)
     - shift
   * - bottom plates open first (commit ad00a6b)
     - schematic
     - 87.629
     - 87.532
     - 0.110%
   * - bottom plates open first (commit ad00a6b)
     - extracted
     - 98.552
     - 98.530
     - 0.022%
   * - top plates open first
     - schematic
     - 88.088
     - 88.084
     - 0.005%
   * - top plates open first
     - extracted
     - 99.000
     - 98.988
     - 0.012%
   * - top plates open first, phase delays of the stall's fix (commit decc3c1, CI run)
     - extracted
     - 98.994
     - 98.988
     - 0.006%

The row packet_supply_shift of signoff/dhow_column.toml holds the shift on the extracted core at typical to 0.2% of
a packet. The old order already met that in this bench, where a scratch run of the design review (schematic core,
vin held by a probe) had read 87.365 and 86.826 fC, a shift of 0.62%. That deck is not in the project, and the cause
of the difference between the two benches was not looked for. The trim checks at 3.0 and 3.6 V below show the supply's
effect in the whole channel.

Trim checks at the supply ends
------------------------------

The trim command was run at 3.0 and 3.6 V and 27 C for each process corner, with the code chosen at 3.3 V, by
``signoff sim crossings/dhow_crossings.toml trim`` at the six supply ends of that configuration on commit 2781fa7
(2026-12-23, extracted core, the circuits of the CI run of decc3c1). It was not run through ``make crossings``, so
doc/crossings.rst does not hold it yet. Every check met its 2 %FS limit, and no run stalled.

.. list-table::
   :header-rows: 1

   * - process
     - avdd (V)
     - code
     - error at 10 nA, plain / corrected (%FS)
     - error at 90 nA, plain / corrected (%FS)
   * - tt
     - 3.0
     - 31
     - 0 / +0.024
     - 0.5 / -0.382
   * - tt
     - 3.6
     - 31
     - 0 / +0.040
     - 0.5 / -0.219
   * - ss (wcs passives)
     - 3.0
     - 23
     - 0 / +0.045
     - 0.5 / -0.250
   * - ss (wcs passives)
     - 3.6
     - 23
     - 0 / +0.065
     - 0 / -0.060
   * - ff (bcs passives)
     - 3.0
     - 40
     - 0 / +0.014
     - 0.5 / -0.390
   * - ff (bcs passives)
     - 3.6
     - 40
     - 0 / +0.029
     - 0.5 / -0.237

In the whole channel the corrected error at 90 nA still moves by 0.15 to 0.19 %FS from 3.0 to 3.6 V, about 0.2% of
gain, where the packet_supply bench reads 0.006%. The rest of the channel (the OTA's settling and offset, the
comparator's kick-back, the top-plate switches' charge into a virtual ground rather than a held node) carries that
supply dependence; which of them does was not run here.
