"""Tones and their SNDR"""

import math

import numpy as np
from scipy import signal

from model import theory


def tone(bits, frequency_bin, phase_deg, level_db=-3.0, full_scale=theory.FULL_SCALE, length=None):
    """Photocurrent of each of length cycles (default bits) for a sine of frequency_bin cycles in every bits cycles,
    about half scale.

    Its amplitude is (IFS/2)*10^(level/20), so -3 dBFS swings 50 nA by 35.4 nA.
    """
    k = np.arange(bits if length is None else length)
    amplitude = full_scale / 2 * 10 ** (level_db / 20)
    return full_scale / 2 + amplitude * np.sin(2 * np.pi * frequency_bin * k / bits + math.radians(phase_deg))


def powers(record, frequency_bin, band_bins=None):
    """(signal, noise) powers of a coherent record: the tone's bin, and every other bin from 1 to band_bins."""
    record = np.asarray(record, float)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    band_bins = len(spectrum) - 1 if band_bins is None else band_bins
    if not 0 < frequency_bin <= band_bins < len(spectrum):
        raise ValueError(f"bin {frequency_bin} is not inside a band of {band_bins} bins of {len(spectrum) - 1}")
    signal = spectrum[frequency_bin]
    return signal, spectrum[1:band_bins + 1].sum() - signal


def sndr_db(records, frequency_bin, band_bins=None):
    """10*log10 of the mean signal power over the mean noise power of the records."""
    signals, noises = zip(*(powers(record, frequency_bin, band_bins) for record in records))
    return 10 * math.log10(np.mean(signals) / np.mean(noises))


def linear_path(x, seed=1):
    """y = x + e(k) - e(k-1): the linear model of the first-order loop with white error of one step uniform."""
    e = np.random.default_rng(seed).uniform(-0.5, 0.5, len(x))
    return np.asarray(x, float) + signal.lfilter([1, -1], [1], e)


def linear_sqnr_db(ratio=theory.RATIO, level_db=-3.0, bits=2 ** 18, frequency_bin=None, seed=1):
    """SQNR of the linear path at full rate with an ideal filter at fs/(2R), full scale one step from 0 to 1."""
    frequency_bin = frequency_bin or bits // (2 * ratio) // 8 + 1
    x = tone(bits, frequency_bin, 0.0, level_db, full_scale=1.0)
    return sndr_db([linear_path(x, seed)], frequency_bin, bits // (2 * ratio))
