# dhow-column datasheet

<!-- Written by `make datasheet` (dhow/datasheet.py) from the clean-clone CI run of commit 55b33ae on 2026-12-24. Do not edit by hand. -->

dhow-column converts the photocurrent of one of four photodiodes into a bitstream and then into 13-bit codes at
16 kS/s. A guarded 4:1 multiplexer connects the selected photodiode to the virtual ground of a switched-capacitor
integrator, and a first-order single-bit loop returns one charge packet a cycle on every one, so the ones density is
I/IFS with IFS = 100 nA. A sinc2 decimator of 64 on the logic rail flags the codes that a channel change, a reset or
an over-range input disturbs.

## Features

- 0 to 100 nA full scale, 2 %FS after a one-point gain trim at every corner from -40 to 105 C and 3.0 to 3.6 V
- Off photodiodes held at vcm, so a newly selected one dumps no charge
- Reference charge drawn once a cycle whatever the bit, so vref droop is a gain error that the trim removes
- Six-bit static gain trim, each step 1/(68.1 + code) of the packet (1.0% at the mid code, 1.5% at code 0)
- Analog supply 3.0 to 3.6 V, logic rail 1.08 to 1.32 V, clock 1.024 MHz

```
 pd0..pd3 --> MUX --> vin --+-- OTA -- out --> COMPARATOR --> bit --> LEVEL SHIFTERS (x5) --> DECIMATOR --> code[12:0]
 (held at vcm    ^          +-- Cint -- int      (vs vcm)      ^                                            valid, chan
  when off)      |                                             | strobe                                     strobe
              sel[1:0]      DAC caps and switches <-- DAC phase generator <-- clk, rst, trim[5:0]
              BIAS: beta multiplier on rppd with start-up --> OTA bias current
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | logic rail |
| pd0 .. pd3 | in | analog | photodiode cathodes, anodes on vss |
| vref | in | 1.2 V | DAC reference |
| vcm | in | 1.3 V | virtual ground and comparator threshold |
| clk | in | avdd | 1.024 MHz clock |
| rst | in | avdd | integrator reset, active high |
| sel0, sel1 | in | avdd | channel select |
| trim0 .. trim5 | in | avdd | static gain trim |
| rst_n | in | dvdd | decimator reset, active low |
| code[12:0], valid, chan[1:0], strobe | out | dvdd | decimator outputs |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| clock | | 1.024 | | MHz |
| photocurrent | 0 | | 100 | nA |

## Electrical characteristics

![density errors over the corners](datasheet_error.png)

| characteristic | unit | limit | typical | slow | fast | source |
|---|---|---|---|---|---|---|
| ones-density error at 50 nA, mid trim code | %FS | at most 7 | -0.5 (-0.47) | -4.0 (-4.30) | +4.0 (+4.08) | extracted |
| ones-density error at 10 nA after trim | %FS | at most 2 | +0.0 (+0.06) | +0.0 (+0.08) | +0.0 (+0.05) | extracted |
| ones-density error at 90 nA after trim | %FS | at most 2 | +0.0 (-0.08) | +0.0 (+0.07) | +0.0 (-0.08) | extracted |
| INL, six currents from 5 to 95 nA | %FS | at most 1 | 0.0867 |  |  | extracted |
| error at 2 nA, three channels off at 100 nA | %FS | at most 1 | 0.00808 | 0.161 | 0.164 | extracted |
| analog supply current | uA | at most 60 | 34.7 |  |  | extracted |
| OTA loop gain, smallest of four switch states | dB | at least 55 | 70.9 | 71.3 | 70.1 | extracted |
| phase margin, smallest of four switch states | deg | at least 60 | 77.5 | 77.3 | 77.2 | extracted |
| bias start-up from a 10 us ramp | us | at most 20 | 5.74 | 7 | 5.53 | schematic |
| decisions out of range after a channel change | cycles | at most 2 | 0 | 0 | 0 | extracted |
| SNDR, -3 dBFS at 1.05 kHz after sinc2, 8 kHz band | dB | at least 48 | 54.6 | 53.9 | 55.2 | model |
| model against transistors at 50 nA | %FS | at most 1 | 0.145 | 0.107 | 0.251 | model and extracted |

An error row gives the signed error of the plain count over the counted cycles and, in parentheses, that of
the residue-corrected density of the same run. The plain count of 200 cycles moves in steps of 0.5 %FS, so the
corrected figure shows where inside that step the channel lies. Every figure comes from the clean-clone CI run of commit 55b33ae on 2026-12-24.

The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives), fast (ff, 3.6 V, 105 C, bcs passives). A figure marked extracted comes from transistors, with the integrator core, the DAC, the comparator and the level shifters extracted from their layouts, the routes between them estimated as capacitors, and the mux and the bias as schematics with estimated wire loads. A figure marked schematic comes from transistors, schematic with estimated wire loads. A figure marked model comes from the bit-true model fitted to block runs at that corner (drawn blocks extracted). A figure marked model and extracted comes from the model against a transistor run with the drawn blocks extracted.

![integrator loop gain and phase](datasheet_loop.png)

The loop is measured as the channel closes it, with the photodiode and the multiplexer on vin, Cint and the
packet in each switch state, the comparator on out and the bias from its own block. The plot shows the four switch
states at the fast corner, where the margin is smallest.

![bias start-up](datasheet_bias.png)

## Model

The model is fitted at each corner to block runs of the integrator, the DAC, the comparator and the bias. Its packet and offset charge come from the charge a cycle into a held virtual ground with forced bits, so no input current enters their fit. Its noise figures are estimates from .noise, because ngspice has no periodic noise analysis.

| figure | unit | typical | slow | fast |
|---|---|---|---|---|
| OTA gain in reset | dB | 78.5 | 78.5 | 78.3 |
| loop crossover in p2 with a one | MHz | 8.71 | 8.11 | 9.54 |
| slew rate of out | V/us | 80.1 | 76.9 | 70.5 |
| packet at mid code | IFS*T | 1.01 | 1.1 | 0.929 |
| offset charge a cycle | IFS*T | -3.41e-05 | -2.66e-05 | -4.7e-06 |
| Cint | fF | 280 | 303 | 257 |
| lowest out, open loop | V | 0.319 | 0.253 | 0.427 |
| highest out, open loop | V | 3.05 | 2.82 | 3.26 |
| comparator offset | mV | 0.0501 | 0.0501 | 0.0501 |
| kT/C charge a cycle, estimate from .noise | fC | 0.0456 | 0.0405 | 0.0507 |
| SNDR of the bit-true model | dB | 54.6 | 53.9 | 55.2 |

The model against the transistors at 10 and 90 nA, from the trim checks of the same run (residue-corrected
densities, 200 counted cycles). The model is fitted at the mid code, and its packet is scaled to the checked code by
the nominal trim step, so the difference also holds the trim weights' own error.

| corner | trim code | current | transistors | model | difference (%FS) |
|---|---|---|---|---|---|
| typical | 31 | 10 nA | 0.1006 | 0.0998 | -0.08 |
| typical | 31 | 90 nA | 0.8992 | 0.8977 | -0.15 |
| slow | 23 | 10 nA | 0.1008 | 0.1002 | -0.06 |
| slow | 23 | 90 nA | 0.9007 | 0.9019 | +0.12 |
| fast | 40 | 10 nA | 0.1005 | 0.0997 | -0.08 |
| fast | 40 | 90 nA | 0.8992 | 0.8973 | -0.19 |

Budget at the slow corner, input-referred in the 8 kHz band:

- quantization noise: 48.7 pA rms in 8 kHz (model, ideal bit-true loop through sinc2; the linear estimate with step^2/12 and an ideal filter is 102 pA)
- kT/C of two samplings: 5.18 pA rms in 8 kHz (estimate from .noise)
- photodiode shot noise at 50 nA: 11.3 pA rms in 8 kHz (model, 2qI with the dark current from the bench photodiode)
- photodiode thermal noise: 0.0203 pA rms in 8 kHz (model, 4kTG with G from the bench photodiode)
- integrator leakage from finite gain: 0.126 pA rms in 8 kHz (model, the NTF floor (1 - p)^2 at the fitted leakage factor)
- clock jitter of 50 ps rms: 0.32 pA rms in 8 kHz (model, jitter assumed)
- total 50.2 pA rms, allowing 53.9 dB; bit-true model 53.9 dB

![SNDR spectrum](datasheet_spectrum.png)

The spectrum is the record of start phase 0 that the model bench ran at the slow corner for its SNDR (53.8 dB for this record alone), with its noise and its leakage along the swing.

## Trim

Choose the trim code once for each part at 27 C and 3.3 V. Apply 90 nA, measure the ones density over at least 200
cycles (or with the residue correction), and move the code by (density/0.9 - 1) × (68.1 + code), rounded,
where code is the code of that measurement and 68.1 is the designed main packet in trim steps. The mid code,
trim5 alone, is 1% above the nominal packet. Hold the code at every temperature and supply after that.

## Reset

Hold rst high for at least 20 us after power-up and release it on a falling clock edge. The bias starts within
7 us of a 10 us supply ramp at every corner (bias bench, worst at slow). The decimator flags the
first two codes after rst falls and after rst_n is released.

## Channel change

Change sel only in the half period after clk rises, and raise rst in that half period too, releasing it in the half
period after the next falling edge. The reset shorts Cint and puts out back at vcm, so the new channel starts in the
normal range whatever the last one left. From a dark channel left at its rail (out at its floor and vin 2.11 to
2.45 V from vcm, on the junctions that clamp it), the integrator is back within 0.45 V of vcm by the first
decision after the change at every corner (dark_recovery bench, 0 decisions outside). The decimator flags
the first two codes after the change.

## Clock gaps and over-range

Keep the clock running whenever a lit channel is selected, and pulse rst as for a channel change after any gap in the
clock. With the clock stopped, the photocurrent rails the integrator and extra ones follow once the clock returns.

An input above full scale rails out at avdd, and every decision is a one. The over_range bench runs 150 nA at the
fast corner with a 20-cycle clock gap and returns to 50 nA without rst:

- Each code that lies wholly in the over-range reads 4096 and is flagged invalid.
- The 2 codes that hold the start of an over-range are clipped below 4096 (up to 4095) and
  are flagged valid. Treat the valid codes just before a 4096 as possibly over range.
- After the input returns, out takes 16 cycles to come back, and the 3 codes that hold
  them are flagged invalid (0 valid), because each comes within two codes after a 4096.
- Out peaks at 3.8 V to vss and avdd - vin at 3.85 V, above the 3.3 V gate rating that the
  kit's process specification gives for its thick-oxide devices. Keep over-range inputs and clock gaps short.

The bit-true model, railed at 150 nA and returned to 50 nA, comes back within one packet of vcm in at most
11 cycles (fast corner), without the clock gap.

## Area

The drawn blocks' bounding boxes are 24,503 um2 for the integrator core, 6,212 um2 for the DAC,
1,743 um2 for the comparator and 378 um2 for each of the five level shifters. The decimator, routed by the stock OpenROAD flow, holds
5964 um2 of standard cells. Over the slow and fast corners with a 5% derate its clock paths keep a worst setup
slack of 243.25 ns, the paths from rst_n 19.62 ns against their 20 ns bound, and the worst hold slack is
0.09 ns.

![drawn integrator core](dhow_integrator.png)

![drawn DAC](dhow_dac.png)

![drawn comparator](dhow_comparator.png)

![drawn level shifter](dhow_level_shifter.png)

