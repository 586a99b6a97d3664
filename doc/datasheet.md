# dhow-column datasheet

<!-- Written by `make datasheet` (dhow/datasheet.py) from the signoff run that .ci/run made on a clean clone of commit 7d99106 on 2026-12-23. Do not edit by hand. -->

dhow-column converts the photocurrent of one of four photodiodes into a bitstream and then into 13-bit codes at
16 kS/s. A guarded 4:1 multiplexer connects the selected photodiode to the virtual ground of a switched-capacitor
integrator, and a first-order single-bit loop returns one charge packet a cycle on every one, so the ones density is
I/IFS with IFS = 100 nA. A sinc2 decimator of 64 on the logic rail flags the codes that a channel change, a reset or
an over-range input disturbs.

## Features

- 0 to 100 nA full scale, 2 %FS after a one-point gain trim at every corner from -40 to 105 C and 3.0 to 3.6 V
- Off photodiodes held at vcm, so a newly selected one dumps no charge
- Reference charge drawn once a cycle whatever the bit, so vref droop is a gain error that the trim removes
- Six-bit static gain trim in steps under 1%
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

![error over the corners](datasheet_error.png)

| characteristic | unit | limit | typical | slow | fast | source |
|---|---|---|---|---|---|---|
| ones-density error at 50 nA, mid trim code | %FS | at most 7 | 0.5 | 4 | 4 | extracted |
| ones-density error at 10 nA after trim | %FS | at most 2 | 0 | 0 | 0 | extracted |
| ones-density error at 90 nA after trim | %FS | at most 2 | 0 | 0 | 0 | extracted |
| INL, six currents from 5 to 95 nA | %FS | at most 1 | 0.0965 |  |  | extracted |
| error at 2 nA, three channels off at 100 nA | %FS | at most 1 | 0.003794 | 0.1634 | 0.1709 | extracted |
| analog supply current | uA | at most 60 | 28.63 |  |  | extracted |
| OTA loop gain, smallest of four switch states | dB | at least 55 | 73.1 | 73.43 | 72.42 | extracted |
| phase margin, smallest of four switch states | deg | at least 60 | 65.06 | 66.06 | 63.03 | extracted |
| bias start-up from a 10 us ramp | us | at most 20 | 5.801 | 7.003 | 5.608 | schematic |
| decisions out of range after a channel change | cycles | at most 2 | 0 | 0 | 0 | extracted |
| SNDR, -3 dBFS at 1.05 kHz after sinc2, 8 kHz band | dB | at least 48 | 54.82 | 54.03 | 55.63 | model |
| model against transistors at 50 nA | %FS | at most 1 | 0.02724 | 0.0395 | 0.008803 | model and extracted |

The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives), fast (ff, 3.6 V, 105 C, bcs passives). A figure marked extracted comes from transistors, with the integrator core extracted from its layout and the other blocks as schematics. A figure marked schematic comes from transistors, schematic with estimated wire loads. A figure marked model comes from the bit-true model fitted to block runs at that corner (integrator core extracted). A figure marked model and extracted comes from the model against a transistor run with the extracted core.

## Model

The model is fitted at each corner to block runs of the integrator, the DAC, the comparator and the bias. Its noise figures are estimates from .noise, because ngspice has no periodic noise analysis.

| figure | unit | typical | slow | fast |
|---|---|---|---|---|
| OTA gain in reset | dB | 80.07 | 80.05 | 79.88 |
| loop crossover in p2 with a one | MHz | 21.81 | 19.65 | 24.68 |
| slew rate of out | V/us | 156.3 | 120.4 | 174.8 |
| packet at mid code | IFS*T | 1.006 | 1.091 | 0.9222 |
| lowest out, open loop | V | 0.3178 | 0.2517 | 0.4247 |
| highest out, open loop | V | 3.027 | 2.804 | 3.211 |
| comparator offset | mV | -0.0499 | -0.0499 | 0.05103 |
| kT/C charge a cycle, estimate from .noise | fC | 0.04545 | 0.04042 | 0.05056 |
| SNDR of the bit-true model | dB | 54.82 | 54.03 | 55.63 |

Budget at the slow corner, input-referred in the 8 kHz band:

- quantization noise: 102 pA rms in 8 kHz (model, first-order NTF with step^2/12)
- kT/C of two samplings: 5.17 pA rms in 8 kHz (estimate from .noise)
- photodiode shot noise at 50 nA: 11.3 pA rms in 8 kHz (model, 2qI with the dark current from the bench photodiode)
- photodiode thermal noise: 0.0203 pA rms in 8 kHz (model, 4kTG with G from the bench photodiode)
- integrator leakage from finite gain: 0.106 pA rms in 8 kHz (model, the NTF floor (1 - p)^2 at the fitted leakage factor)
- clock jitter of 50 ps rms: 0.32 pA rms in 8 kHz (model, jitter assumed)
- total 103 pA rms, allowing 47.7 dB; bit-true model 54.0 dB

![SNDR spectrum](datasheet_spectrum.png)

The spectrum is of one record (start phase 0) of the model rebuilt from the fit at the slow corner, with the leakage at vcm and without noise.

## Trim

Choose the trim code once for each part at 27 C and 3.3 V. Apply 90 nA, measure the ones density over at least 200
cycles (or with the residue correction), and move the code by (density/0.9 - 1) times the packet in trim steps; the
mid code, trim5 alone, is 1% above the nominal packet. Hold the code at every temperature and supply after that.

## Clock, select and reset

Hold rst high for at least 20 us after power-up and release it on a falling clock edge. Change sel only in the half
period after clk rises, and raise rst in that half period too, releasing it in the half period after the next falling
edge. The decimator flags the first two codes after a sel change, after rst falls and after rst_n is released.

Keep the clock running whenever a lit channel is selected. With the clock stopped, the photocurrent rails the
integrator and extra ones follow once the clock returns, in codes that the decimator cannot flag, so pulse rst as for
a channel change after any gap in the clock.

An input above full scale rails the integrator. Once the input is back at 50 nA, the model needs at most 9
cycles (fast corner) to bring out back within one packet of vcm. The decimator flags every code of 4096 and the two
that follow it, 128 cycles, which covers that recovery.

## Area

The drawn integrator core is 24,503 um2 (bounding box). The decimator, routed by the stock OpenROAD flow, holds
5964 um2 of standard cells, with a worst setup slack of 19.62 ns and a worst hold slack of 0.09 ns over
the slow and fast corners with a 5% derate.

![drawn integrator core](dhow_integrator.png)

