"""Bit-true first-order loop"""

import dataclasses

import numpy as np

FULL_SCALE = 100e-9
PERIOD = 1 / 1.024e6
ELECTRON = 1.602176634e-19


@dataclasses.dataclass
class Loop:
    """One-bit loop in units of the nominal packet Q = IFS*T.

    Each cycle k the comparator decides b_k = [u_k > offset], the integrator
    keeps leak*u_k of its state, gains the photocharge x_k and loses b_k
    packets of size packet and the charge q that the switches move every cycle:

        u_(k+1) = leak*u_k + x_k - packet*b_k - q + n_k

    with x_k = I_k*T/Q and n_k white noise of rms noise packets (kT/C and
    shot noise together). The state is held inside [low, high], the swing of
    out about vcm in packets, so an over-range input rails the integrator.
    A cycle with reset set forces u to zero before its decision. A profile
    (u, p) makes the leakage follow the state, as the OTA's gain falls
    towards the ends of its swing; it then stands in for leak. The leakage
    is held between 0 and 1 wherever it comes from.
    """

    packet: float = 1.0
    leak: float = 1.0
    offset: float = 0.0
    charge: float = 0.0
    noise: float = 0.0
    low: float = -np.inf
    high: float = np.inf
    profile: tuple = None

    def run(self, current, reset=None, state=0.0, seed=1):
        """Bits b_k (0 or 1) for the photocurrent I_k in amperes of every cycle."""
        return self.trace(current, reset, state, seed)[0]

    def trace(self, current, reset=None, state=0.0, seed=1):
        """(bits, states): b_k and the state u_k that decided it, for the photocurrent I_k of every cycle."""
        x = np.asarray(current, float) / FULL_SCALE
        reset = np.zeros(len(x), bool) if reset is None else np.asarray(reset, bool)
        if len(reset) != len(x):
            raise ValueError(f"{len(reset)} reset flags for {len(x)} cycles")
        n = np.random.default_rng(seed).normal(0.0, self.noise, len(x)) if self.noise else np.zeros(len(x))
        bits = np.zeros(len(x), np.int8)
        trace = np.zeros(len(x))
        states, leaks = self.profile if self.profile is not None else ([0.0], [self.leak])
        leaks = np.clip(leaks, 0.0, 1.0)
        u = state
        for k in range(len(x)):
            if reset[k]:
                u = 0.0
            trace[k] = u
            bits[k] = u > self.offset
            leak = np.interp(u, states, leaks)
            u = min(max(leak * u + x[k] - self.packet * bits[k] - self.charge + n[k], self.low), self.high)
        return bits, trace
