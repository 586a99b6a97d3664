Trim search overloaded at the fast corner
=========================================

In the first CI run the trim bench stopped at the fast corner after its first search run. At ff models, 27 C and
3.3 V the mid-code packet is about 10% small (cap_cmim bcs scales the area term only), so 90 nA nearly fills it: the
32 counted cycles held only ones, and the residue correction had no packet step to fit.

The search now treats a window of only ones as an overloaded loop and starts again 16 codes higher (about 16% more
packet). The code is then taken from the run at that code by the design step, without a second run to check it,
so an overloaded mid code still costs two search runs. Only a loop that overloads at code 48 as well takes a third
run, at code 63.
