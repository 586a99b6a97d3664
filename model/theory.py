"""Equations of the first-order loop and its noise"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15

FULL_SCALE = 100e-9
CLOCK = 1.024e6
PERIOD = 1 / CLOCK
RATIO = 64
BAND = CLOCK / (2 * RATIO)


def ntf(frequency, leak=1.0, clock=CLOCK):
    """NTF(z) = 1 - p*z^-1 of the first-order loop with leakage factor p, at z = exp(j*2*pi*f/fs)."""
    return 1 - leak * np.exp(-2j * np.pi * np.asarray(frequency, float) / clock)


def quantization_power(step=1.0):
    """Power of a quantizer error spread evenly over one step: step^2/12."""
    return step ** 2 / 12


def inband_quantization_power(ratio=RATIO, step=1.0, leak=1.0):
    """In-band power of the shaped error with an ideal filter at fs/(2R).

    (step^2/12) * (2/fs) * integral of |NTF|^2 from 0 to fs/(2R), which for p = 1
    is (step^2/12) * pi^2/(3 R^3) to leading order; the exact integral is used.
    """
    band = np.pi / ratio
    integral = (1 + leak ** 2) * band - 2 * leak * math.sin(band)
    return quantization_power(step) * integral / np.pi


def leakage_floor_power(ratio=RATIO, leak=1.0, step=1.0):
    """In-band power of the floor (1 - p)^2 that leakage leaves in |NTF|^2 at DC: (step^2/12) * (1 - p)^2 / R."""
    return quantization_power(step) * (1 - leak) ** 2 / ratio


def sqnr_first_order(ratio=RATIO, level_db=-3.0, step=1.0):
    """Analytic SQNR in dB of the linear first-order model with a full scale of one step.

    A sine at level_db below full scale has amplitude (step/2)*10^(level/20) and
    power A^2/2; the noise is the leading-order in-band power pi^2/(3 R^3) * step^2/12.
    """
    amplitude = step / 2 * 10 ** (level_db / 20)
    noise = quantization_power(step) * math.pi ** 2 / (3 * ratio ** 3)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def leakage_factor(gain, sampling_capacitance, integrating_capacitance):
    """p = 1 - (Cs/Ci)/A: the integrator keeps p of its state each cycle with an OTA of DC gain A."""
    if not gain > 0:
        raise ValueError(f"an OTA gain of {gain} can't hold a charge")
    return 1 - sampling_capacitance / integrating_capacitance / gain


def settling_error(step, slew_rate, time_constant, duration):
    """Fraction of an output step still missing after duration, slew-limited at first.

    The OTA slews while the error exceeds SR*tau, then settles linearly with tau:
    t_slew = (V - SR*tau)/SR when V > SR*tau, and error = (SR*tau/V) * exp(-(t - t_slew)/tau).
    """
    step = abs(step)
    if not (step > 0 and slew_rate > 0 and time_constant > 0):
        raise ValueError("settling needs a positive step, slew rate and time constant")
    linear = slew_rate * time_constant
    if step <= linear:
        return math.exp(-duration / time_constant)
    slewing = (step - linear) / slew_rate
    if slewing >= duration:
        return 1 - slew_rate * duration / step
    return linear / step * math.exp(-(duration - slewing) / time_constant)


def ktc_charge_power(capacitance, temp_c):
    """Charge variance kT*C left on a capacitor sampled through a resistive switch."""
    return BOLTZMANN * (temp_c + KELVIN) * capacitance


def shot_current_density(current):
    """One-sided shot noise of a current, 2qI in A^2/Hz."""
    return 2 * ELECTRON * abs(current)


def thermal_current_density(conductance, temp_c):
    """One-sided thermal noise of a conductance, 4kTG in A^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * conductance


def charge_to_current_density(charge_power, period=PERIOD):
    """One-sided input current density of a white charge error of variance sigma_q^2 each period: 2*sigma_q^2/T."""
    return 2 * charge_power / period


def jitter_charge_power(current, jitter_rms):
    """Charge variance (I*sigma_t)^2 that clock jitter adds each cycle to a continuously integrated current."""
    return (current * jitter_rms) ** 2


def inband_rms(density, band=BAND):
    """rms over the band of a white one-sided density."""
    return math.sqrt(density * band)


def sine_rms(level_db=-3.0, full_scale=FULL_SCALE):
    """rms of a sine at level_db below a full scale of 0 to full_scale."""
    return full_scale / 2 * 10 ** (level_db / 20) / math.sqrt(2)
