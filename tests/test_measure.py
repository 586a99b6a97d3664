"""Channel figures from an ideal first-order loop

Each test writes a channel.data file as ngspice's wrdata does, from an ideal
first-order modulator sampled on uneven time points, and runs the measure on
it. Every signal is piecewise linear with its corners among the time points,
so the interpolated figures are exact up to the file's nine digits.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhow import measure

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 976.6e-9
FULL_SCALE = 100e-9
CINT = 150e-15
STEP = FULL_SCALE * PERIOD / CINT
VCM = 1.3
VCM_DRIFT = 0.05
VDDL = 1.2
VDD = 3.3
EDGE = 1e-9
NAMES = ["v(clk_l)", "v(bit_l)", "v(out)", "v(vcm)", "i(vavdd)", "v(p2)", "v(strobe)"]


def pulses(rises, falls, level, start=0.0):
    """Corners (times, values) of a pulse train with EDGE-long ramps centred on its edges."""
    times, values = [start], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, level, level, 0.0]
    return np.array(times), np.array(values)


def levels(times, bits, level):
    """Corners of a signal that moves to level*bits[k] over EDGE from times[k]."""
    corners, values, now = [0.0], [0.0], 0.0
    for time, bit in zip(times, bits):
        corners += [time, time + EDGE]
        values += [now, level * bit]
        now = level * bit
    return np.array(corners), np.array(values)


def write_channel(path, photocurrent, rising=218, stop=None, gaps=None, drop=(), true_current=None):
    """Write an ideal channel run and return what the measure must find.

    Rising edges of clk_l lie at T/2 + j*T and falling ones at (j + 1)*T. The
    decision taken at falling edge j is sampled at rising edge j + 1. out ramps
    by I/Cint and loses step over 100 ns during each p2. p2 falls 2 ns after
    each falling edge of clk_l and strobe rises gaps[j] later (8 ns unless
    given). vcm drifts by VCM_DRIFT over the run and out rides on it.
    """
    current = photocurrent if true_current is None else true_current
    gaps = {} if gaps is None else gaps
    stop = (rising + 0.6) * PERIOD if stop is None else stop
    rises = PERIOD / 2 + PERIOD * np.arange(rising)
    falls = rises + PERIOD / 2
    slope = current / CINT

    # Run the ideal loop at the strobes
    residues, bits = [0.3 * STEP], []
    for _ in falls:
        bits.append(int(residues[-1] > 0))
        residues.append(residues[-1] + slope * PERIOD - bits[-1] * STEP)
    residues, bits = np.array(residues[:-1]), np.array(bits)

    # Lay out the corners of out above vcm
    out_times, out_values = [0.0], [residues[0] - slope * falls[0]]
    for j, fall in enumerate(falls):
        packet = fall + PERIOD / 2 + 10e-9
        out_times += [fall, packet, packet + 100e-9]
        base = residues[j]
        out_values += [base, base + slope * (packet - fall), base + slope * (packet + 100e-9 - fall) - bits[j] * STEP]
    out_times.append(stop)
    out_values.append(residues[-1] + slope * (stop - falls[-1]) - bits[-1] * STEP)
    out = (np.array(out_times), np.array(out_values))

    clock = pulses(rises, falls, VDDL)
    bit = levels(falls + 20e-9, bits, VDDL)
    p2 = pulses(rises + 3e-9, falls + 2e-9, VDD)
    strobe_rises = np.array([fall + 2e-9 + gaps.get(j, 8e-9) for j, fall in enumerate(falls)])
    strobe = pulses(strobe_rises, np.append(rises[1:], rises[-1] + PERIOD) + 1e-9, VDD)

    # Pick uneven time points that hold every corner
    random = np.random.default_rng(7)
    extra = np.sort(random.uniform(0, stop, 40 * rising))
    corners = [signal[0] for signal in (clock, bit, out, p2, strobe)]
    time = np.unique(np.concatenate([extra, *corners, [0.0, stop]]))
    time = time[time <= stop]

    # Draw the supply current, with a spike in the settling cycles
    clock_wave = np.interp(time, *clock)
    spike = np.where((time > 2 * PERIOD) & (time < 3 * PERIOD), 1e-3, 0.0)
    supply = -(30e-6 + 10e-6 * clock_wave / VDDL + spike)

    vcm = VCM + VCM_DRIFT * time / stop
    waves = {"v(clk_l)": clock_wave, "v(bit_l)": np.interp(time, *bit), "v(out)": vcm + np.interp(time, *out),
             "v(vcm)": vcm, "i(vavdd)": supply, "v(p2)": np.interp(time, *p2),
             "v(strobe)": np.interp(time, *strobe)}
    names = [name for name in NAMES if name not in drop]
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in ["time", *names]) + "\n")
        for row in np.column_stack([time, *(waves[name] for name in names)]):
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")

    counted = slice(15, 215)
    window = (time >= falls[15]) & (time <= falls[215]) if rising > 215 else None
    return {
        "bits": bits[counted],
        "out_first_v": VCM + VCM_DRIFT * falls[15] / stop + residues[15],
        "out_range": (np.min(waves["v(out)"][window]), np.max(waves["v(out)"][window])) if window is not None else None,
        "gaps": strobe_rises - falls - 2e-9,
    }


def run(*arguments, env=None):
    """Run the measure as signoff does; return (exit code, figures, stderr)."""
    done = subprocess.run([sys.executable, "-m", "dhow.measure", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_channel_figures(tmp_path):
    expected = write_channel(tmp_path / "channel.data", 37.3e-9)
    code, figures, log = run("channel", "--photocurrent", "37.3n", "--dir", tmp_path)
    print(log)
    assert code == 0, log
    density = np.count_nonzero(expected["bits"]) / 200
    assert 0 < density < 1
    assert figures["density"] == pytest.approx(density, abs=1e-9)
    assert figures["signed_error_pct"] == pytest.approx((density - 0.373) * 100, abs=1e-5)
    assert figures["error_pct"] == pytest.approx(abs(density - 0.373) * 100, abs=1e-5)
    assert figures["density_corrected"] == pytest.approx(0.373, abs=1e-6)
    assert figures["step_v"] == pytest.approx(STEP, rel=1e-6)
    assert figures["iavdd_ua"] == pytest.approx(35, rel=1e-6)
    assert figures["out_first_v"] == pytest.approx(expected["out_first_v"], abs=1e-5)
    assert figures["out_min_v"] == pytest.approx(expected["out_range"][0], abs=1e-5)
    assert figures["out_max_v"] == pytest.approx(expected["out_range"][1], abs=1e-5)
    assert figures["strobe_gap_ns"] == pytest.approx(8, abs=1e-3)


def test_error_sign_follows_density(tmp_path):
    for photocurrent in (62.9e-9, 12.1e-9):
        expected = write_channel(tmp_path / "channel.data", photocurrent)
        code, figures, log = run("channel", "--photocurrent", f"{photocurrent * 1e9:g}n", "--dir", tmp_path)
        assert code == 0, log
        signed = (np.count_nonzero(expected["bits"]) / 200 - photocurrent / FULL_SCALE) * 100
        print(f"{photocurrent * 1e9:g} nA: signed error {signed:.4f} %FS, measured {figures['signed_error_pct']:.4f}")
        assert figures["signed_error_pct"] == pytest.approx(signed, abs=1e-5)
        assert figures["error_pct"] == pytest.approx(abs(signed), abs=1e-5)
        assert figures["density_corrected"] == pytest.approx(photocurrent / FULL_SCALE, abs=1e-6)


@pytest.mark.parametrize("early, late", [(6e-9, 7e-9), (7e-9, 6e-9)])
def test_strobe_gap_is_the_smallest_counted(tmp_path, early, late):
    # Cycle 5 settles and falling edge 215 ends the window: neither is counted
    gaps = {5: 1e-9, 50: early, 150: late, 215: 0.5e-9}
    write_channel(tmp_path / "channel.data", 50e-9, gaps=gaps)
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code == 0, log
    assert figures["strobe_gap_ns"] == pytest.approx(6, abs=1e-3)


def test_strobe_before_p2_falls_is_negative(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9, gaps={100: -4e-9})
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code == 0, log
    assert figures["strobe_gap_ns"] == pytest.approx(-4, abs=1e-3)


def test_run_folder_from_environment(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9)
    code, figures, log = run("channel", "--photocurrent", "5e-8", env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path),
                                                                        "SIGNOFF_VDDL": "1.2", "SIGNOFF_VDD": "3.3"})
    assert code == 0, log
    assert figures["density_corrected"] == pytest.approx(0.5, abs=1e-6)


def test_shortest_run_that_counts(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9, rising=216, stop=216 * PERIOD + 30e-9)
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code == 0, log
    assert figures["density_corrected"] == pytest.approx(0.5, abs=1e-6)


def test_dark(tmp_path):
    expected = write_channel(tmp_path / "dark.data", 2e-9)
    code, figures, log = run("dark", "--photocurrent", "2n", "--dir", tmp_path)
    assert code == 0, log
    count = np.count_nonzero(expected["bits"]) / 200
    assert figures["density_corrected"] == pytest.approx(0.02, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["count_error_pct"] == pytest.approx(abs(count - 0.02) * 100, abs=1e-5)


@pytest.mark.parametrize("bent", [(23e-9, 59e-9), (59e-9, 23e-9)])
def test_inl_takes_the_largest_deviation(tmp_path, bent):
    currents = [5e-9, 23e-9, 41e-9, 59e-9, 77e-9, 95e-9]
    true = {current: current for current in currents}
    true[bent[0]] += 0.8e-9
    true[bent[1]] -= 0.3e-9
    for current in currents:
        write_channel(tmp_path / f"channel_{current * 1e9:g}na.data", current, true_current=true[current])
    code, figures, log = run("inl", "--dir", tmp_path)
    assert code == 0, log
    ideal = np.array(currents) / FULL_SCALE
    density = np.array([true[current] for current in currents]) / FULL_SCALE
    gain, offset = np.polyfit(ideal, density, 1)
    deviation = np.max(np.abs(density - (offset + gain * ideal))) * 100
    print(f"bent at {bent}: inl {deviation:.5f} %FS, measured {figures['inl_pct']:.5f}")
    assert figures["inl_pct"] == pytest.approx(deviation, abs=1e-4)
    assert figures["offset_pct"] == pytest.approx(offset * 100, abs=1e-4)
    assert figures["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=1e-4)


def test_inl_with_named_files(tmp_path):
    currents = [10e-9, 50e-9, 90e-9]
    names = [f"run{index}.data" for index in range(3)]
    for name, current in zip(names, currents):
        write_channel(tmp_path / name, current)
    code, figures, log = run("inl", "--dir", tmp_path, "--photocurrents", "10n,50n,90n", "--files", ",".join(names))
    assert code == 0, log
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["offset_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-4)


def garble(path, line, text):
    lines = path.read_text().split("\n")
    lines[line] = text
    path.write_text("\n".join(lines))


def test_missing_file_fails(tmp_path):
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures
    assert "no waveform file" in log


def test_missing_column_fails(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9, drop=["v(strobe)"])
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures
    assert "no column strobe" in log


def test_garbled_line_fails(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9)
    garble(tmp_path / "channel.data", 500, " 1.2e-7 0.0 oops 1.3 0 0 0 0")
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures, log


def test_short_line_fails(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9)
    garble(tmp_path / "channel.data", 500, " 1.2e-7 0.0 1.3")
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures, log


def test_not_a_number_fails(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9)
    path = tmp_path / "channel.data"
    lines = path.read_text().split("\n")
    fields = lines[800].split()
    fields[3] = "nan"
    garble(path, 800, " ".join(fields))
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures
    assert "not finite" in log


def test_too_few_edges_fails(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9, rising=215)
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures
    assert "found 215 rising edges" in log


def test_run_ending_before_the_last_strobe_fails(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9, rising=216, stop=215.8 * PERIOD)
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures
    assert "does not fall after the last counted" in log


def test_bit_between_levels_fails(tmp_path):
    write_channel(tmp_path / "channel.data", 50e-9)
    path = tmp_path / "channel.data"
    lines = path.read_text().split("\n")
    # Hold bit_l at half the rail over counted rising edge 100
    edge = (100.5) * PERIOD
    for index in range(1, len(lines)):
        fields = lines[index].split()
        if fields and abs(float(fields[0]) - edge) < 30e-9:
            fields[2] = "0.6"
            lines[index] = " ".join(fields)
    path.write_text("\n".join(lines))
    code, figures, log = run("channel", "--photocurrent", "50n", "--dir", tmp_path)
    assert code != 0 and not figures
    assert "between 20% and 80%" in log


def test_no_run_folder_fails():
    code, figures, log = run("channel", "--photocurrent", "50n", env={"PATH": "/usr/bin:/bin"})
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in log


@pytest.mark.parametrize("text, amperes", [("50n", 50e-9), ("2n", 2e-9), ("0.5u", 0.5e-6), ("5e-8", 5e-8), ("50nA", 50e-9),
                                           ("100p", 100e-12)])
def test_photocurrent_units(text, amperes):
    assert measure.current(text) == pytest.approx(amperes, rel=1e-12)


@pytest.mark.parametrize("text", ["50 nano", "n50", "", "5e-8x", "-"])
def test_photocurrent_rejects_garble(text):
    with pytest.raises(Exception):
        measure.current(text)
