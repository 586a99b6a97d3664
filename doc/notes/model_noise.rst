kT/C estimate from out's noise
==============================

The first fit took the transferred packet's noise from .noise at out in p2 with a one, times Cint squared. At
typical that gave 0.10 fC a cycle and 12.8 pA in band, four times the 3.3 pA of two samplings on 82 fF. The OTA's
own noise moves vin with out, so out's noise counts charge that never lands on Cint.

The noise bench now integrates v(out, vin), the voltage across Cint, from 10 kHz to 10 GHz. The estimate at the fast
corner is 0.051 fC a cycle, 6.5 pA in band (`signoff sim` of the model bench, 2026-12-23, extracted core). It is an
estimate from .noise, since ngspice has no periodic noise analysis.
