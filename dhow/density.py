"""Ones density of the channel's bit stream"""

import dataclasses
import math
import re
import warnings
from pathlib import Path

import numpy as np

SETTLE = 16
COUNT = 200
FULL_SCALE = 100e-9


class MeasureError(ValueError):
    """A waveform file or signal that can't give a figure."""


def load_waveforms(path, first="time"):
    """{column name as written: values} of a wrdata file with vector names, its first column named first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        if not names or names[0].lower() != first:
            raise MeasureError(f"{path} does not begin with a line of names starting with {first}")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} holds a line that is not {len(names)} numbers: {error}") from None
    if rows.shape[0] < 2:
        raise MeasureError(f"{path} holds {rows.shape[0]} time points")
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path} has {len(names)} names but {rows.shape[1]} numbers a line")
    if not np.all(np.isfinite(rows)):
        line = np.flatnonzero(~np.all(np.isfinite(rows), axis=1))[0] + 2
        raise MeasureError(f"{path} holds a value that is not finite on line {line}")
    if np.any(np.diff(rows[:, 0]) < 0):
        line = np.flatnonzero(np.diff(rows[:, 0]) < 0)[0] + 3
        raise MeasureError(f"{path} goes back in {first} on line {line}")
    return {name: rows[:, index] for index, name in enumerate(names)}


def _plain(name):
    """v(out), V(OUT) and out are one name; so are i(vavdd), vavdd#branch and vavdd."""
    name = name.strip().lower().removesuffix("#branch")
    return re.sub(r"^[vi]\((.*)\)$", r"\1", name)


def column(waves, name):
    """The values of the column that name denotes, matched loosely."""
    found = [key for key in waves if _plain(key) == _plain(name)]
    if len(found) != 1:
        have = " ".join(waves)
        raise MeasureError(f"{'no' if not found else 'more than one'} column {name} among: {have}")
    return waves[found[0]]


def rising_edges(time, signal, threshold, hysteresis=0.0):
    """Times where signal crosses threshold going up, linearly interpolated.

    A crossing counts once the signal, having been below threshold - hysteresis,
    gets above threshold + hysteresis; its time is the last upward crossing of
    threshold before that.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    state = np.where(signal > threshold + hysteresis, 1.0, np.where(signal < threshold - hysteresis, 0.0, np.nan))
    last_known = np.maximum.accumulate(np.where(np.isnan(state), -1, np.arange(len(state))))
    held = np.where(last_known >= 0, state[np.maximum(last_known, 0)], np.nan)
    turns = np.flatnonzero((held[:-1] == 0) & (held[1:] == 1)) + 1
    crossings = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    before = crossings[np.searchsorted(crossings, turns) - 1]
    fraction = (threshold - signal[before]) / (signal[before + 1] - signal[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def falling_edges(time, signal, threshold, hysteresis=0.0):
    """Times where signal crosses threshold going down, linearly interpolated."""
    return rising_edges(time, -np.asarray(signal, float), -threshold, hysteresis)


def sample(time, signal, at_times):
    """Signal at the given times, linearly interpolated."""
    at_times = np.asarray(at_times, float)
    if np.any(at_times < time[0]) or np.any(at_times > time[-1]):
        raise MeasureError(f"a sample time lies outside the run, {time[0]:.6g} s to {time[-1]:.6g} s")
    return np.interp(at_times, time, signal)


def window(time, signal, start, end):
    """(times, values) of signal from start to end, with the end points interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    return times, np.concatenate((sample(time, signal, [start]), signal[inside], sample(time, signal, [end])))


def time_average(time, signal, start, end):
    """Mean of signal from start to end, weighted by time (trapezoid rule)."""
    times, values = window(time, signal, start, end)
    return np.trapezoid(values, times) / (end - start)


def nearest_edges(edges, at_times, reach):
    """For each time, the edge nearest to it; each must lie within reach."""
    edges = np.asarray(edges, float)
    if len(edges) == 0:
        raise MeasureError("no edge at all")
    index = np.searchsorted(edges, at_times)
    left = edges[np.clip(index - 1, 0, len(edges) - 1)]
    right = edges[np.clip(index, 0, len(edges) - 1)]
    nearest = np.where(np.abs(at_times - left) <= np.abs(right - at_times), left, right)
    far = np.abs(nearest - at_times) > reach
    if np.any(far):
        raise MeasureError(f"no edge within {reach * 1e9:.4g} ns of {at_times[far][0]:.6g} s")
    return nearest


@dataclasses.dataclass
class Cycles:
    """The counted cycles: N rising edges of clk_l, the N + 1 strobes around them and the N decisions."""

    rising: np.ndarray
    strobes: np.ndarray
    bits: np.ndarray
    period: float

    @property
    def start(self):
        return self.strobes[0]

    @property
    def end(self):
        return self.strobes[-1]


def clock_edges(waves, rail=None):
    """(time, bit_l, rail, rising, falling): the edges of clk_l at half the rail, rail or else clk_l's largest value."""
    time, clock, bit = waves["time"], column(waves, "clk_l"), column(waves, "bit_l")
    rail = float(np.max(clock)) if rail is None else rail
    if not rail > 0:
        raise MeasureError(f"the logic rail is {rail:.4g} V")
    return time, bit, rail, rising_edges(time, clock, rail / 2, rail / 10), falling_edges(time, clock, rail / 2, rail / 10)


def counted_cycles(waves, rail=None, settle=SETTLE, count=COUNT):
    """The counted cycles of a channel run.

    The logic rail is rail, or else the largest value of clk_l; edges are taken
    at half the rail with 10% of it as hysteresis, so rising and falling edges
    alternate. Decision k is bit_l at the
    counted rising edge k; its strobe is the clk_l falling edge just before
    that edge, and strobe N is the first falling edge after the last counted
    rising edge.
    """
    # Find the edges of clk_l
    time, bit, rail, rising, falling = clock_edges(waves, rail)
    if len(rising) < settle + count:
        raise MeasureError(f"found {len(rising)} rising edges of clk_l, but {settle} settling and {count} counted cycles need {settle + count}")

    # Pair each counted edge with its strobe
    counted = rising[settle:settle + count]
    before = np.searchsorted(falling, counted) - 1
    if before[0] < 0:
        raise MeasureError("clk_l does not fall before the first counted rising edge, so the first residue can't be taken")
    after = np.searchsorted(falling, counted[-1])
    if after == len(falling):
        raise MeasureError("clk_l does not fall after the last counted rising edge, so the last residue can't be taken")
    strobes = np.append(falling[before], falling[after])

    # Read the decisions at the rising edges
    levels = sample(time, bit, counted)
    unsure = (levels > 0.2 * rail) & (levels < 0.8 * rail)
    if np.any(unsure):
        first = np.flatnonzero(unsure)[0]
        raise MeasureError(f"bit_l is {levels[first]:.4g} V at {counted[first]:.6g} s, between 20% and 80% of the {rail:.4g} V rail")
    return Cycles(counted, strobes, (levels > rail / 2).astype(int), float(np.median(np.diff(rising))))


def residues(waves, cycles):
    """s_k = v(out) - v(vcm) at the N + 1 strobes."""
    time = waves["time"]
    return sample(time, column(waves, "out"), cycles.strobes) - sample(time, column(waves, "vcm"), cycles.strobes)


def count_density(bits):
    """d_count = sum(b_k) / N"""
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise MeasureError("no decisions to count")
    return np.count_nonzero(bits) / len(bits)


def residue_corrected_density(samples_out, bits, step=None):
    """(d, step) with d = (sum(b_k) + (s_N - s_0)/step) / N.

    samples_out holds s_0 .. s_N, the out - vcm residues at the strobes, and bits b_0 .. b_(N-1). One period
    moves the residue by s_(k+1) - s_k = I*T/Cint - b_k*step with step = packet/Cint, so adding the residue's
    change to the count removes its +-1. Without a given step, step is the least-squares fit of
    Delta_k = a - step*b_k; a and step change sign together, so either sign of integrator fits. A window of only
    ones or only zeros can't fit step.
    """
    s, b = np.asarray(samples_out, float), np.asarray(bits, float)
    if len(b) == 0 or len(s) != len(b) + 1:
        raise MeasureError(f"{len(s)} residues for {len(b)} decisions; the correction needs one more residue than decisions")
    delta = np.diff(s)
    if step is None:
        if b.min() == b.max():
            raise MeasureError(f"the window holds only {'ones' if b[0] else 'zeros'}, so step can't be fitted; give it")
        (a, step), *_ = np.linalg.lstsq(np.column_stack((np.ones_like(b), -b)), delta, rcond=None)
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"the packet step is {step:.4g} V")
    return (b.sum() + (s[-1] - s[0]) / step) / len(b), float(step)
