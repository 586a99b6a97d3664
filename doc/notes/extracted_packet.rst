Extracted packet of the drawn core
==================================

The first drawn core matched the schematic in LVS, but its extraction held a mid-code packet of 95.8 to 96.9 fF in
place of the 82.2 fF designed, and Cint of 280.6 to 285.9 fF in place of 249.1 fF (1 kHz AC decks on the extracted
netlist, vref driven and vin held, 2026-12-23). That is about 15% on the untrimmed density, twice the 7% that the
untrimmed row allows. The top-plate wiring ran beside and over bottom-plate and int wiring: top coupled 10.0 fF to
bottom0, 3.4 fF to bottom6, 2.3 fF to bottom5 and 5.1 fF to int.

The array was routed again with the top plate on its own drop and collector, a vss column on each side of it, a
grounded dummy row between the DAC and Cint rows, and short chain nodes. The remaining coupling (5.4 fF to bottom0,
2.8 fF to bottom6) is designed in: the main packet has 16 units where the schematic alone would need 17, and each
group's comment says that its units and the drawn coupling make the value. The extracted mid-code packet is now
82.48 fF, each trim weight within 1% of its binary value, and Cint 278.8 fF, all at typical. Because the
schematic is sized for the drawn wiring, every bench simulates the extracted core.
