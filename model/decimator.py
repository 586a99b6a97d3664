"""Sinc2 decimator"""

import dataclasses

import numpy as np

RATIO = 64
FULL_CODE = RATIO * RATIO
SETTLE_CODES = 2
SYNC_EDGES = 2


@dataclasses.dataclass
class Codes:
    """The decimator's outputs at each strobe, and the clk_l cycle whose bit completed each code."""

    cycle: np.ndarray
    code: np.ndarray
    valid: np.ndarray
    chan: np.ndarray

    def __len__(self):
        return len(self.cycle)


def response(ratio=RATIO):
    """Impulse response of ((1 - z^-R)/(1 - z^-1))^2, the triangle 1, 2, .., R, .., 2, 1."""
    boxcar = np.ones(ratio, np.int64)
    return np.convolve(boxcar, boxcar)


def sinc2(bits, ratio=RATIO):
    """Codes of a bitstream, one every ratio bits, each from a full window of 2*ratio - 1 bits.

    Code n ends at bit (n + 2)*ratio - 1. Two integrators run at the bit rate, and two combs of one
    delay at the code rate.
    """
    bits = np.asarray(bits, np.int64)
    integrated = np.cumsum(np.cumsum(bits))
    decimated = integrated[ratio - 1 :: ratio]
    return np.diff(decimated, 2, prepend=0)


def binary(name, values):
    values = np.asarray(values, np.int64)
    if np.any((values != 0) & (values != 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return values.astype(bool)


def active_cycles(rst_n):
    """Cycles whose rising edge steps the logic.

    rst_n of cycle k is applied before that cycle's falling edge and clears at once. Its release
    passes two synchronising flops, so the logic steps first on the third rising edge with rst_n high.
    """
    held = np.concatenate([np.zeros(SYNC_EDGES, bool), rst_n])
    active = held[SYNC_EDGES:].copy()
    for delay in range(1, SYNC_EDGES + 1):
        active &= held[SYNC_EDGES - delay : len(held) - delay]
    return active


def reference(bits, sel, rst, rst_n, ratio=RATIO):
    """Codes the decimator presents for per-cycle bit, sel, rst and rst_n.

    Bit, sel and rst_n of cycle k are those at its rising edge, and rst the one at the falling
    edge before it. The decimator runs free from its reset, so code n after a release holds the
    triangle-weighted bits up to bit 64n + 63 since the release. A code is valid when two codes
    have been completed since the last sel change, rst pulse, reset or code of 4096, and it is
    not 4096 itself. A code completed in the cycle of a sel change or rst counts as one of the two.
    A strobe is lost when rst_n falls in the cycle that presents it.
    """
    bits = binary("bit", bits)
    rst = binary("rst", rst)
    rst_n = binary("rst_n", rst_n)
    sel = np.asarray(sel, np.int64)
    count = len(bits)
    if not len(sel) == len(rst) == len(rst_n) == count:
        raise ValueError(f"{count} bits, {len(sel)} sel, {len(rst)} rst and {len(rst_n)} rst_n values")
    if np.any((sel < 0) | (sel > 3)):
        raise ValueError("sel holds values outside 0 to 3")
    if count and rst_n[0]:
        raise ValueError("the first cycle does not hold rst_n low, so the decimator's state is unknown")

    # Find the runs of cycles out of reset
    active = active_cycles(rst_n)
    edges = np.diff(active.astype(np.int64), prepend=0, append=0)
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1)

    cycles, codes, valids, chans = [], [], [], []
    for start, stop in zip(starts, stops):

        # Filter the bits since the release
        window = np.convolve(bits[start:stop].astype(np.int64), response(ratio))[: stop - start]
        previous = np.concatenate([[0], sel[start : stop - 1]])
        disturbed = rst[start:stop] | (sel[start:stop] != previous)

        # Flag each code
        settled = 0
        last = -1
        for end in range(ratio - 1, stop - start, ratio):
            if disturbed[last + 1 : end + 1].any():
                settled = 0
            code = int(window[end])
            cycle = start + end
            if cycle + 1 == count or rst_n[cycle + 1]:
                cycles.append(cycle)
                codes.append(code)
                valids.append(settled >= SETTLE_CODES and code < FULL_CODE)
                chans.append(int(sel[cycle]))
            settled = 0 if code == FULL_CODE else min(settled + 1, SETTLE_CODES)
            last = end

    return Codes(np.array(cycles, np.int64), np.array(codes, np.int64), np.array(valids, bool),
                 np.array(chans, np.int64))
