"""Model equations, loop, spectrum and fit"""

import math

import numpy as np
import pytest

from dhow.density import MeasureError
from model import theory
from model.decimator import sinc2
from model.fit import Fit, FitError, Packet, Swing, deck_text, fit_comparator, fit_packet, fit_swing, printed
from model.loop import Loop
from model.spectrum import linear_sqnr_db, powers, sndr_db, tone
from model.__main__ import bit_true_records, over_range_recovery, quantization_rms, write_records, PHASES, TONE_BIN


# Analytic SQNR and the linear path
def test_analytic_sqnr_is_47_8_db():
    assert theory.sqnr_first_order(64, -3.0) == pytest.approx(47.77, abs=0.01)


def test_linear_path_reproduces_the_analytic_sqnr_within_1_db():
    print("running the linear path at R = 64, -3 dBFS, ideal filter")
    assert abs(linear_sqnr_db(ratio=64, level_db=-3.0) - 47.8) < 1.0


def test_sqnr_gains_9_db_an_octave_of_ratio():
    assert theory.sqnr_first_order(128) - theory.sqnr_first_order(64) == pytest.approx(9.03, abs=0.01)


def test_exact_inband_power_matches_leading_order():
    assert theory.inband_quantization_power(64) == pytest.approx(math.pi ** 2 / (3 * 64 ** 3) / 12, rel=1e-3)


def test_leakage_raises_the_inband_noise():
    assert theory.inband_quantization_power(64, leak=0.97) > 2 * theory.inband_quantization_power(64)


def test_leakage_floor_of_one_percent():
    assert theory.leakage_floor_power(64, 0.99) == pytest.approx(1e-4 / 12 / 64)
    assert theory.leakage_floor_power(64, 1.0) == 0


def test_ntf_has_its_zero_at_dc():
    assert abs(theory.ntf(0.0)) == pytest.approx(0.0)
    assert abs(theory.ntf(theory.CLOCK / 2)) == pytest.approx(2.0)
    assert abs(theory.ntf(0.0, leak=0.99)) == pytest.approx(0.01)


# Noise and error terms against hand figures
def test_ktc_of_82_ff_at_27_c():
    assert math.sqrt(theory.ktc_charge_power(82e-15, 27) / 82e-15 ** 2) == pytest.approx(224.8e-6, rel=1e-3)


def test_shot_noise_at_50_na_in_8_khz_is_11_pa():
    assert theory.inband_rms(theory.shot_current_density(50e-9)) == pytest.approx(11.32e-12, rel=1e-3)


def test_two_samplings_on_82_ff_refer_to_3_3_pa():
    density = theory.charge_to_current_density(2 * theory.ktc_charge_power(82e-15, 27))
    assert theory.inband_rms(density) == pytest.approx(3.34e-12, rel=0.01)


def test_leakage_factor_falls_below_one():
    assert theory.leakage_factor(1000, 82e-15, 250e-15) == pytest.approx(1 - 0.328e-3, abs=1e-6)
    with pytest.raises(ValueError):
        theory.leakage_factor(0, 82e-15, 250e-15)


def test_settling_error_is_exponential_without_slewing():
    assert theory.settling_error(0.1, 1e9, 5e-9, 50e-9) == pytest.approx(math.exp(-10))


def test_settling_error_waits_out_the_slew():
    # 1 V at 100 V/us and 5 ns: slews 5 ns down to SR*tau = 0.5 V, then settles for 45 ns
    assert theory.settling_error(1.0, 100e6, 5e-9, 50e-9) == pytest.approx(0.5 * math.exp(-45 / 5), rel=1e-6)


def test_sine_rms_at_minus_3_dbfs():
    assert theory.sine_rms() == pytest.approx(25.03e-9, rel=1e-3)


# Bit-true loop
@pytest.mark.parametrize("current", [5e-9, 37e-9, 50e-9, 93e-9])
def test_loop_density_follows_the_current(current):
    assert Loop().run(np.full(10000, current)).mean() == pytest.approx(current / 100e-9, abs=2e-4)


def test_a_larger_packet_lowers_the_density():
    assert Loop(packet=1.1).run(np.full(20000, 55e-9)).mean() == pytest.approx(0.5, abs=2e-4)


def test_over_range_rails_and_recovers():
    bits = Loop(low=-4.5, high=4.8).run(np.r_[np.full(100, 150e-9), np.full(100, 50e-9)])
    assert bits[1:100].all()
    ones = np.flatnonzero(bits[100:] == 0)[0]
    assert 8 <= ones <= 12


def test_reset_clears_the_state():
    reset = np.zeros(40, bool)
    reset[20] = True
    bits = Loop().run(np.full(40, 30e-9), reset=reset, state=0.9)
    assert bits[20] == 0


def test_bit_true_sndr_of_an_ideal_loop():
    print("running four records of the ideal loop")
    assert 53 < sndr_db(bit_true_records(Loop()), TONE_BIN) < 56


def test_bit_true_quantization_sits_under_the_linear_estimate():
    print("running the ideal loop for the budget's quantization term")
    bit_true, linear = quantization_rms()
    assert linear == pytest.approx(theory.sine_rms() / 10 ** (47.8 / 20), rel=0.02)
    assert 53 < 20 * math.log10(theory.sine_rms() / bit_true) < 56


def test_over_range_recovery_of_a_railed_loop():
    assert 6 <= over_range_recovery(Loop(low=-4.5, high=4.8)) <= 9


def test_over_range_recovery_of_a_loop_that_never_returns_fails():
    with pytest.raises(ValueError):
        over_range_recovery(Loop(packet=0.4, low=-4.5, high=4.8))


def test_records_are_written_a_column_a_phase(tmp_path):
    records = [np.arange(5) + 10 * index for index in range(len(PHASES))]
    write_records(tmp_path / "records.csv", records)
    read = np.loadtxt(tmp_path / "records.csv", delimiter=",", skiprows=1)
    assert read.shape == (5, len(PHASES)) and read[3, 2] == 23


def test_leakage_lowers_the_bit_true_sndr():
    assert sndr_db(bit_true_records(Loop(leak=0.9)), TONE_BIN) < sndr_db(bit_true_records(Loop()), TONE_BIN) - 3


def test_offset_charge_shifts_the_density():
    assert Loop(charge=0.01).run(np.full(20000, 50e-9)).mean() == pytest.approx(0.49, abs=2e-4)


def fitted_loop(charge_zero_fc=0.0):
    """A fit whose open-loop gain falls to nothing at both ends of out's swing, as the OTA's does."""
    out = np.linspace(0.3, 3.0, 271)
    gain = 3e3 * np.clip(np.minimum(out - 0.3, 3.0 - out) / 0.3, 0, 1)
    fitted = Fit(corner="typical", temp_c=27, vdd=3.3, gain_db=70, unity_mhz=20, phase_margin_deg=65,
                 packet=Packet(packet=1.0, step_v=0.36, slew_v_per_us=20, settling_ns=5, p2_ns=450),
                 swing=Swing(offset_mv=0.1, out_low_v=0.3, out_high_v=3.0, out_v=out, gain=gain),
                 comparator_offset_mv=0.2, comparator_memory_mv=0.0,
                 charge_one_fc=97.66 + charge_zero_fc, charge_zero_fc=charge_zero_fc,
                 top_noise_v2=0, probe_capacitance_ff=1, cint_noise_v2=0, dark_current_a=0, photodiode_conductance_s=0)
    return fitted.loop()


def test_fitted_leak_stays_between_0_and_1():
    states, leaks = fitted_loop().profile
    assert leaks.min() == 0 and leaks.max() < 1


@pytest.mark.parametrize("current", [120e-9, 400e-9])
def test_over_range_reads_full_scale(current):
    assert fitted_loop().run(np.full(2000, current))[10:].mean() == 1


def test_negative_current_reads_zero():
    assert fitted_loop().run(np.full(2000, -10e-9))[10:].mean() == 0


def test_packet_and_offset_from_the_held_charges():
    loop = fitted_loop(charge_zero_fc=0.9766)
    assert loop.packet == pytest.approx(1.0, rel=1e-3)
    assert loop.charge == pytest.approx(0.01, rel=1e-3)
    assert loop.run(np.full(20000, 50e-9)).mean() == pytest.approx(0.49, abs=5e-4)


# Spectrum
def test_powers_of_a_pure_tone_and_white_noise():
    k = np.arange(1024)
    signal, noise = powers(np.sin(2 * np.pi * 67 * k / 1024), 67)
    assert signal == pytest.approx((1024 / 2) ** 2, rel=1e-9)
    assert noise < 1e-12
    signal, noise = powers(np.sin(2 * np.pi * 67 * k / 1024) + 0.01 * np.sin(2 * np.pi * 200 * k / 1024), 67)
    assert 10 * math.log10(signal / noise) == pytest.approx(40.0, abs=1e-6)


def test_a_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        powers(np.zeros(1024), 600, 512)


def test_tone_swings_50_na_by_35_4_na():
    current = tone(1024, 1, 0.0)
    assert current.max() == pytest.approx(85.397e-9, rel=1e-4)
    assert current.min() == pytest.approx(14.603e-9, rel=1e-4)


# Fit of the block runs
def packet_waves(step=0.36, a=0.18, period=976.6e-9, tau=10e-9, cycles=14, bits=None):
    """Waveforms of the packet bench: out ramps by a a cycle and steps down by step, settling with tau, on a one."""
    bits = bits or [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0]
    time = np.arange(0, cycles * period, 0.5e-9)
    cycle = np.floor(time / period).astype(int)
    phase = time - cycle * period
    p2 = np.where(phase < period / 2, 3.3, 0.0)
    strobe = np.where((phase > period / 2 + 5e-9) & (phase < period - 5e-9), 3.3, 0.0)
    bit = np.array([bits[min(c, len(bits) - 1)] for c in cycle]) * 3.3
    steps = np.concatenate(([0], np.cumsum([bits[c] for c in range(cycles)])))
    out = 1.3 + a * time / period - step * steps[cycle] - step * (bits_of := np.array([bits[c] for c in cycle])) * (1 - np.exp(-phase / tau))
    return {"time": time, "out": out, "vcm": np.full_like(time, 1.3), "p2": p2, "strobe": strobe, "bit": bit}


def test_packet_from_the_residues():
    fitted = fit_packet(packet_waves(step=0.36, a=0.18), photocurrent=50e-9, settle=1)
    assert fitted.packet == pytest.approx(1.0, rel=1e-3)
    assert fitted.step_v == pytest.approx(0.36, rel=1e-3)
    assert fitted.settling_ns == pytest.approx(10.0, rel=0.05)


def test_a_bigger_packet_reads_bigger():
    assert fit_packet(packet_waves(step=0.396, a=0.18), photocurrent=50e-9, settle=1).packet == pytest.approx(1.1, rel=1e-3)


def test_packet_run_of_only_zeros_fails():
    with pytest.raises(FitError):
        fit_packet(packet_waves(bits=[0] * 14), photocurrent=50e-9, settle=1)


def swing_waves(offset=0.2e-3, gain=1e4):
    vdiff = np.linspace(-1e-3, 1e-3, 1001)
    out = np.clip(1.3 + gain * (vdiff - offset), 0.3, 3.0)
    return {"v-sweep": vdiff, "vdiff": vdiff, "out": out}


@pytest.mark.parametrize("offset", [0.2e-3, -0.3e-3])
def test_swing_finds_the_offset_and_range(offset):
    fitted = fit_swing(swing_waves(offset))
    assert fitted.offset_mv == pytest.approx(offset * 1e3, abs=1e-3)
    assert (fitted.out_low_v, fitted.out_high_v) == (pytest.approx(0.3), pytest.approx(3.0))
    assert np.interp(1.3, fitted.out_v, fitted.gain) == pytest.approx(1e4, rel=0.01)


def test_swing_that_never_crosses_vcm_fails():
    with pytest.raises(FitError):
        fit_swing(swing_waves(offset=5e-3))


def comparator_waves(threshold=0.3e-3, memory=0.0, cycles=40, period=976.6e-9):
    time = np.arange(0, cycles * period, 1e-9)
    difference = -2e-3 + 4e-3 * time / (cycles * period)
    strobe = np.where((time % period) < period / 2, 3.3, 0.0)
    edges = np.arange(cycles) * period
    q, last = np.zeros_like(time), 0
    for index, edge in enumerate(edges):
        lean = -memory / 2 if last else memory / 2
        last = int(np.interp(edge + 1e-9, time, difference) > threshold + lean)
        q[(time >= edge + 20e-9) & (time < edge + period + 20e-9)] = 3.3 * last
    return {"time": time, "inp": 1.3 + difference, "inn": np.full_like(time, 1.3), "strobe": strobe, "q": q}


@pytest.mark.parametrize("threshold", [0.3e-3, -0.5e-3])
def test_comparator_offset_from_the_ramp(threshold):
    offset, memory = fit_comparator(comparator_waves(threshold))
    assert offset == pytest.approx(threshold * 1e3, abs=0.06)
    assert memory < 0.15


def test_comparator_that_never_turns_fails():
    with pytest.raises(FitError):
        fit_comparator(comparator_waves(threshold=5e-3))


def test_printed_figures_and_deck_text():
    assert printed("gain_db = 72.5\nnot a figure\nx = 1e-3\n") == {"gain_db": 72.5, "x": 1e-3}
    text = deck_text("* Title\ntran 1n 10u 0 5n\n", "h.spice", ["c.spice"], 2)
    assert text.splitlines()[0] == "* Title"
    assert ".include h.spice" in text and ".include c.spice" in text and "tran 1n 10u 0 2n" in text
