"""Decimator codes across an over-range"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from dhow.density import FULL_SCALE, MeasureError, clock_edges, column, load_waveforms, sample
from dhow.measure import current, print_figures
from model.decimator import FULL_CODE, RATIO, reference
from model.loop import Loop

NORMAL_SWING = 0.45
LEAD_CYCLES = 4
PAD_FRAMES = 3
WINDOW = 2 * RATIO - 1


@dataclasses.dataclass
class Decisions:
    """One entry per decision: the bit, out - vcm at its strobe and whether the input was over range."""

    bits: np.ndarray
    residue: np.ndarray
    over: np.ndarray


def report(message):
    print(f"over_range: {message}", file=sys.stderr, flush=True)


def read_decisions(path, rail=None):
    """The decisions of a run: bit_l at each rising edge of clk_l that follows a falling one."""
    waves = load_waveforms(path)
    time, bit, rail, rising, falling = clock_edges(waves, rail)
    if len(falling) == 0:
        raise MeasureError("clk_l never falls")
    rising = rising[rising > falling[0]]
    if len(rising) == 0:
        raise MeasureError("clk_l never rises after it has fallen")
    strobes = falling[np.searchsorted(falling, rising) - 1]

    # Read the bits and the residues at the strobes
    levels = sample(time, bit, rising)
    unsure = (levels > 0.2 * rail) & (levels < 0.8 * rail)
    if np.any(unsure):
        first = np.flatnonzero(unsure)[0]
        raise MeasureError(f"bit_l is {levels[first]:.4g} V at {rising[first]:.6g} s, between 20% and 80% of the rail")
    residue = sample(time, column(waves, "out"), strobes) - sample(time, column(waves, "vcm"), strobes)
    over = sample(time, column(waves, "over"), rising) > 0.5
    return Decisions((levels > rail / 2).astype(np.int64), residue, over)


def ideal_bits(count, photocurrent):
    return Loop().run(np.full(count, photocurrent)).astype(np.int64)


def analyse(decisions, photocurrent):
    """Figures of the codes that hold the start of the over-range, its railed middle and its end.

    The run's decisions are placed after ideal in-range bits at photocurrent and followed by more of them, at each
    of the 64 positions in a frame, and decoded by the decimator's reference model. A short run holds fewer railed
    decisions than a code's window, so three frames that repeat its railed decisions (over range, out more than
    0.45 V above vcm) are put in before the leave. A code is disturbed after the leave when its window holds a
    decision that was over range or came before out was back within 0.45 V of vcm for good.
    """
    bits, residue, over = decisions.bits, decisions.residue, decisions.over
    if not 0 <= photocurrent < FULL_SCALE:
        raise MeasureError(f"the in-range photocurrent {photocurrent:.4g} A lies outside 0 to full scale")
    if not len(bits) == len(residue) == len(over):
        raise MeasureError(f"{len(bits)} bits, {len(residue)} residues and {len(over)} over-range flags")
    changes = np.flatnonzero(np.diff(over.astype(np.int64)))
    if len(changes) != 2 or over[0]:
        raise MeasureError("the run does not hold exactly one over-range between in-range decisions")
    entry, leave = changes + 1

    # Find the recovery after the leave
    outside = np.abs(residue) > NORMAL_SWING
    late = np.flatnonzero(outside[leave:])
    recovered = leave + (late[-1] + 1 if len(late) else 0)
    if recovered >= len(bits) - 1:
        raise MeasureError("out is not back within 0.45 V of vcm by the end of the run")
    railed = np.flatnonzero(over & (residue > NORMAL_SWING))
    if len(railed) == 0:
        raise MeasureError("out never rails high in the over-range")
    figures = {
        "over_cycles": int(leave - entry),
        "over_zeros": int(leave - entry - np.count_nonzero(bits[entry:leave])),
        "railed_cycles": int(len(railed)),
        "railed_zeros": int(len(railed) - np.count_nonzero(bits[railed])),
        "recovery_cycles": int(recovered - leave),
        "extra_ones": float(np.sum(bits[leave:recovered]) - (recovered - leave) * photocurrent / FULL_SCALE),
    }

    # Lengthen the railed middle
    filler = np.resize(bits[railed], PAD_FRAMES * RATIO)
    bits = np.concatenate([bits[:leave], filler, bits[leave:]])
    leave, recovered = leave + len(filler), recovered + len(filler)

    # Decode the run at every position in a frame
    start_valid = start_count = 0
    start_valid_max = over_min = -1
    over_valid = leave_disturbed = leave_valid = 0
    for shift in range(RATIO):
        lead = LEAD_CYCLES + PAD_FRAMES * RATIO + shift
        stream = np.concatenate([ideal_bits(lead, photocurrent), bits, ideal_bits(PAD_FRAMES * RATIO, photocurrent)])
        rst_n = np.ones(len(stream), bool)
        rst_n[:LEAD_CYCLES] = False
        zeros = np.zeros(len(stream), np.int64)
        codes = reference(stream, zeros, zeros.astype(bool), rst_n)
        first = codes.cycle - (WINDOW - 1)

        # Sort the codes by what their windows hold
        starting = (first < lead + entry) & (codes.cycle >= lead + entry)
        inside = (first >= lead + entry) & (codes.cycle < lead + leave)
        leaving = (codes.cycle >= lead + leave) & (first < lead + recovered)
        start_count = max(start_count, int(np.count_nonzero(starting)))
        start_valid = max(start_valid, int(np.count_nonzero(starting & codes.valid)))
        if np.any(starting & codes.valid):
            start_valid_max = max(start_valid_max, int(np.max(codes.code[starting & codes.valid])))
        if np.any(inside):
            over_min = int(np.min(codes.code[inside])) if over_min < 0 else min(over_min, int(np.min(codes.code[inside])))
        over_valid = max(over_valid, int(np.count_nonzero(inside & codes.valid)))
        leave_disturbed = max(leave_disturbed, int(np.count_nonzero(leaving)))
        leave_valid = max(leave_valid, int(np.count_nonzero(leaving & codes.valid)))
    figures.update({
        "start_codes": start_count,
        "start_codes_valid": start_valid,
        "start_code_valid_max": start_valid_max,
        "over_code_min": over_min,
        "over_codes_valid": over_valid,
        "leave_codes_disturbed": leave_disturbed,
        "leave_codes_valid": leave_valid,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhow.over_range", description=__doc__)
    parser.add_argument("--photocurrent", type=current, required=True, help="in-range photocurrent before and after, e.g. 50n")
    parser.add_argument("--dir", help="run folder holding over_range.data (default: $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, help="logic rail in volts (default: $SIGNOFF_VDDL, else the largest clk_l)")
    arguments = parser.parse_args(argv)
    try:
        place = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not place:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        rail = arguments.vddl if arguments.vddl is not None else (
            float(os.environ["SIGNOFF_VDDL"]) if os.environ.get("SIGNOFF_VDDL") else None)
        path = Path(place) / "over_range.data"
        report(f"reading {path}")
        decisions = read_decisions(path, rail)
        report(f"decoding {len(decisions.bits)} decisions at {RATIO} positions in a frame")
        figures = analyse(decisions, arguments.photocurrent)
    except MeasureError as error:
        report(str(error))
        return 1
    return print_figures(figures, report)


if __name__ == "__main__":
    sys.exit(main())
