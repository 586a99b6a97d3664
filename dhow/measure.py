"""Figures of the channel benches"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dhow.density import (COUNT, FULL_SCALE, MeasureError, column, count_density, counted_cycles, falling_edges, load_waveforms,
                          nearest_edges, residue_corrected_density, residues, rising_edges, time_average, window)

SCALES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def current(text):
    """Amperes from a SPICE-style number: 50n, 2n, 0.5u, 5e-8, 50nA."""
    match = re.fullmatch(r"\s*((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)a?\s*", text, re.I)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a current such as 50n, 0.5u or 5e-8")
    return float(match[1]) * SCALES[match[2].lower()]


def currents(text):
    return [current(part) for part in text.split(",")]


def report(bench, message):
    print(f"measure {bench}: {message}", file=sys.stderr, flush=True)


def rail(given, variable):
    """A rail given on the command line, else by signoff in the environment, else None."""
    if given is not None:
        return given
    return float(os.environ[variable]) if os.environ.get(variable) else None


def folder(arguments):
    place = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not place:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(place)


def corrected(arguments, path):
    """(waves, cycles, residues, corrected density, step) of one waveform file."""
    report(arguments.bench, f"reading {path}")
    waves = load_waveforms(path)
    cycles = counted_cycles(waves, rail(arguments.vddl, "SIGNOFF_VDDL"), count=arguments.count)
    report(arguments.bench, f"counting {len(cycles.bits)} cycles from {cycles.start * 1e6:.4f} us to {cycles.end * 1e6:.4f} us")
    s = residues(waves, cycles)
    density, step = residue_corrected_density(s, cycles.bits, arguments.step)
    return waves, cycles, s, density, step


def strobe_gap(waves, cycles, vdd):
    """Smallest time from a p2 falling edge to the strobe rising edge of the same counted decision.

    Both edges are the ones nearest to the decision's clk_l falling edge, within
    half a period, so a strobe that rises before p2 falls gives a negative gap.
    """
    time, p2, strobe = waves["time"], column(waves, "p2"), column(waves, "strobe")
    p2_rail, strobe_rail = (np.max(p2), np.max(strobe)) if vdd is None else (vdd, vdd)
    p2_falls = falling_edges(time, p2, p2_rail / 2, p2_rail / 10)
    strobe_rises = rising_edges(time, strobe, strobe_rail / 2, strobe_rail / 10)
    decisions = cycles.strobes[:-1]
    gaps = nearest_edges(strobe_rises, decisions, cycles.period / 2) - nearest_edges(p2_falls, decisions, cycles.period / 2)
    return float(np.min(gaps))


def channel(arguments):
    ideal = arguments.photocurrent / FULL_SCALE
    waves, cycles, s, density_corrected, step = corrected(arguments, folder(arguments) / (arguments.data or "channel.data"))
    time = waves["time"]
    density = count_density(cycles.bits)
    out_times, out_values = window(time, column(waves, "out"), cycles.start, cycles.end)
    supply = -column(waves, "vavdd")
    return {
        "density": density,
        "error_pct": abs(density - ideal) * 100,
        "signed_error_pct": (density - ideal) * 100,
        "density_corrected": density_corrected,
        "step_v": step,
        "iavdd_ua": time_average(time, supply, cycles.start, cycles.end) * 1e6,
        "out_first_v": float(out_values[0]),
        "out_min_v": float(np.min(out_values)),
        "out_max_v": float(np.max(out_values)),
        "strobe_gap_ns": strobe_gap(waves, cycles, rail(arguments.vdd, "SIGNOFF_VDD")) * 1e9,
    }


def dark(arguments):
    ideal = arguments.photocurrent / FULL_SCALE
    _, cycles, _, density_corrected, step = corrected(arguments, folder(arguments) / (arguments.data or "dark.data"))
    return {
        "density_corrected": density_corrected,
        "step_v": step,
        "error_pct": abs(density_corrected - ideal) * 100,
        "count_error_pct": abs(count_density(cycles.bits) - ideal) * 100,
    }


def line_fit(ideal, density):
    """(offset, gain, largest |deviation|) of the least-squares line density = offset + gain*ideal."""
    ideal, density = np.asarray(ideal, float), np.asarray(density, float)
    (offset, gain), *_ = np.linalg.lstsq(np.column_stack((np.ones_like(ideal), ideal)), density, rcond=None)
    return float(offset), float(gain), float(np.max(np.abs(density - (offset + gain * ideal))))


def inl(arguments):
    place = folder(arguments)
    if arguments.files:
        names = arguments.files.split(",")
    else:
        names = [f"channel_{amperes * 1e9:g}na.data" for amperes in arguments.photocurrents]
    if len(names) != len(arguments.photocurrents):
        raise MeasureError(f"{len(names)} files for {len(arguments.photocurrents)} photocurrents")
    if len(names) < 3:
        raise MeasureError(f"{len(names)} currents can't show a deviation from a line; give at least 3")
    densities = [corrected(arguments, place / name)[3] for name in names]
    offset, gain, deviation = line_fit(np.array(arguments.photocurrents) / FULL_SCALE, densities)
    return {"inl_pct": deviation * 100, "offset_pct": offset * 100, "gain_error_pct": (gain - 1) * 100}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder holding the waveform files (default: $SIGNOFF_DIR)")
    common.add_argument("--vddl", type=float, help="logic rail in volts for clk_l and bit_l (default: $SIGNOFF_VDDL, else the largest clk_l)")
    common.add_argument("--count", type=int, default=COUNT, help="counted cycles after the 16-cycle settle (default: 200)")
    common.add_argument("--step", type=float, help="out step of one packet in volts, for a window of only ones or only zeros (default: fitted)")
    single = argparse.ArgumentParser(add_help=False, parents=[common])
    single.add_argument("--photocurrent", type=current, required=True, help="DC photocurrent, e.g. 50n, 0.5u, 5e-8")
    single.add_argument("--data", help="waveform file in the run folder (default: BENCH.data)")
    top = argparse.ArgumentParser(prog="python3 -m dhow.measure", description=__doc__.split("\n")[0])
    benches = top.add_subparsers(dest="bench", required=True)
    one = benches.add_parser("channel", parents=[single], help="density, errors, supply current, out range and strobe gap of channel.data")
    one.add_argument("--vdd", type=float, help="analog rail in volts for p2 and strobe (default: $SIGNOFF_VDD, else each column's largest value)")
    one.set_defaults(measure=channel)
    benches.add_parser("dark", parents=[single], help="residue-corrected error and plain count error of dark.data").set_defaults(measure=dark)
    line = benches.add_parser("inl", parents=[common], help="INL, offset and gain error from one file per DC photocurrent",
                              description="Each file is a channel run at one DC photocurrent, named by default "
                                          "channel_<n>na.data in the run folder with n the current in nA (channel_5na.data, "
                                          "channel_23na.data, ...). inl_pct is the largest deviation of the residue-corrected "
                                          "densities from their least-squares line against I/IFS, offset_pct that line's "
                                          "intercept and gain_error_pct its slope less one, all in % of full scale.")
    line.add_argument("--photocurrents", type=currents, default=currents("5n,23n,41n,59n,77n,95n"),
                      help="comma-separated DC photocurrents (default: 5n,23n,41n,59n,77n,95n)")
    line.add_argument("--files", help="comma-separated waveform files in the run folder, one for each photocurrent in order")
    line.set_defaults(measure=inl)
    return top


def print_figures(figures, complain):
    """Print "name = value" for every figure and return 0, or complain of the first that is no number and return 1."""
    for name, value in figures.items():
        if not math.isfinite(value):
            complain(f"{name} is not a number")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.measure(arguments)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, lambda message: print(f"measure {arguments.bench}: {message}", file=sys.stderr))


if __name__ == "__main__":
    sys.exit(main())
