"""Edges, samples and densities on small known signals"""

import numpy as np
import pytest

from dhow.density import (MeasureError, column, count_density, falling_edges, load_waveforms, nearest_edges,
                          residue_corrected_density, rising_edges, sample, time_average, window)


def ideal_loop(ratio, cycles=200, step=0.65, start=0.1):
    """Residues s_0 .. s_N and bits b_0 .. b_(N-1) of s_{k+1} = s_k + ratio*step - b_k*step."""
    residues, bits = [start], []
    for _ in range(cycles):
        bits.append(int(residues[-1] > 0))
        residues.append(residues[-1] + ratio * step - bits[-1] * step)
    return np.array(residues), np.array(bits)


def test_edges_fall_between_uneven_points():
    time = np.array([0, 1, 1.5, 4, 5, 7, 7.2, 10])
    signal = np.array([0, 0, 0.2, 1.2, 1.2, 1.2, 0, 0])
    assert rising_edges(time, signal, 0.6) == pytest.approx([1.5 + 2.5 * 0.4])
    assert falling_edges(time, signal, 0.6) == pytest.approx([7.1])


def test_hysteresis_counts_a_noisy_edge_once():
    time = np.arange(12.0)
    signal = np.array([0, 0.55, 0.65, 0.58, 0.62, 0.9, 1.2, 0.63, 0.57, 0.61, 0.1, 0])
    assert len(rising_edges(time, signal, 0.6)) == 3
    assert rising_edges(time, signal, 0.6, 0.12) == pytest.approx([3.5])
    assert falling_edges(time, signal, 0.6, 0.12) == pytest.approx([9 + 0.01 / 0.51])


def test_a_glitch_inside_the_hysteresis_is_no_edge():
    time = np.arange(6.0)
    signal = np.array([0, 0.1, 0.65, 0.1, 0, 0])
    assert len(rising_edges(time, signal, 0.6, 0.12)) == 0


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0, 1, 3])
    signal = np.array([0, 2, 6])
    assert sample(time, signal, [0.5, 2]) == pytest.approx([1, 4])
    with pytest.raises(MeasureError):
        sample(time, signal, [3.5])


def test_window_and_time_average():
    time = np.array([0, 1, 2, 4])
    signal = np.array([0, 1, 1, 3])
    times, values = window(time, signal, 0.5, 3)
    assert times == pytest.approx([0.5, 1, 2, 3])
    assert values == pytest.approx([0.5, 1, 1, 2])
    assert time_average(time, signal, 0.5, 3) == pytest.approx((0.375 + 1 + 1.5) / 2.5)


def test_nearest_edges_and_reach():
    edges = np.array([1.0, 2.0, 3.5])
    assert nearest_edges(edges, np.array([0.9, 2.2, 3.0]), 0.6) == pytest.approx([1.0, 2.0, 3.5])
    with pytest.raises(MeasureError):
        nearest_edges(edges, np.array([5.0]), 0.6)


@pytest.mark.parametrize("ratio", [0.02, 0.373, 0.5, 0.9127])
def test_corrected_density_of_an_ideal_loop(ratio):
    residues, bits = ideal_loop(ratio)
    density, step = residue_corrected_density(residues, bits)
    print(f"ratio {ratio}: count {count_density(bits):.3f}, corrected {density:.9f}")
    assert density == pytest.approx(ratio, abs=1e-9)
    assert step == pytest.approx(0.65, rel=1e-9)
    assert abs(count_density(bits) - ratio) <= 1 / 200 + 1e-12


def test_corrected_density_of_an_inverting_integrator():
    residues, bits = ideal_loop(0.373)
    density, step = residue_corrected_density(-residues, bits)
    assert density == pytest.approx(0.373, abs=1e-9)
    assert step == pytest.approx(-0.65, rel=1e-9)


def test_corrected_density_follows_the_residue_equation():
    residues = np.array([0.1, 0.3, -0.2, 0.05])
    bits = np.array([0, 1, 0])
    density, step = residue_corrected_density(residues, bits, step=0.5)
    assert step == 0.5
    assert density == pytest.approx((1 + (0.05 - 0.1) / 0.5) / 3)


def test_one_level_window_needs_a_step():
    residues, bits = ideal_loop(0.0, cycles=50, start=-0.1)
    assert not bits.any()
    with pytest.raises(MeasureError):
        residue_corrected_density(residues, bits)
    density, _ = residue_corrected_density(residues, bits, step=0.65)
    assert density == pytest.approx(0, abs=1e-12)


def test_residues_and_bits_must_pair():
    with pytest.raises(MeasureError):
        residue_corrected_density([0.1, 0.2], [0, 1])


def test_count_density():
    assert count_density([1, 0, 0, 1, 1]) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        count_density([])


def test_columns_match_loosely(tmp_path):
    path = tmp_path / "names.data"
    path.write_text(" time V(OUT) vavdd#branch v(vcm)\n 0 1 2 3\n 1e-9 4 5 6\n")
    waves = load_waveforms(path)
    assert column(waves, "out") == pytest.approx([1, 4])
    assert column(waves, "i(vavdd)") == pytest.approx([2, 5])
    assert column(waves, "v(VCM)") == pytest.approx([3, 6])
    with pytest.raises(MeasureError):
        column(waves, "strobe")


def test_two_columns_of_one_name_are_refused(tmp_path):
    path = tmp_path / "twice.data"
    path.write_text(" time v(out) i(out)\n 0 1 2\n 1e-9 4 5\n")
    with pytest.raises(MeasureError):
        column(load_waveforms(path), "out")


@pytest.mark.parametrize("text", [
    "",
    " v(out)\n 0\n 1\n",
    " time v(out)\n 0 1\n",
    " time v(out)\n 0 1\n 1e-9 x\n",
    " time v(out)\n 0 1\n 1e-9 1 2\n",
    " time v(out)\n 0 1\n 1e-9 nan\n",
    " time v(out)\n 0 1\n 2e-9 1\n 1e-9 1\n",
])
def test_bad_files_are_refused(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_waveforms(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        load_waveforms(tmp_path / "absent.data")
