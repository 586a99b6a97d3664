Trim search overloaded at the fast corner
=========================================

In the first CI run the trim bench stopped at the fast corner after its first search run. At ff models, 27 C and
3.3 V the mid-code packet is about 10% small (cap_cmim bcs scales the area term only), so 90 nA nearly fills it: the
32 counted cycles held only ones, and the residue correction had no packet step to fit.

The search now treats a window of only ones as an overloaded loop and starts again 16 codes higher (about 16% more
packet), then goes on as before. It may take four runs instead of three.
