"""Double injection against a loop with a closed-form gain

The case deck opens a transconductor loop at a point between two finite
impedances, injects as the ota bench does and prints the loop gain at each
decade. The loop gain there is gm * k * (Zdrive || Zload), with k the divider.
"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASE = Path(__file__).resolve().parent / "cases" / "loop_gain" / "double_injection.sp"
GM = 10e-3
RDRIVE, CDRIVE = 100e3, 1e-12
CLOAD, RTOP, RBOTTOM, CFEEDBACK = 0.5e-12, 90e3, 10e3, 2e-12
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def closed_form(frequency):
    s = 2j * np.pi * frequency
    drive = 1 / (1 / RDRIVE + s * CDRIVE)
    bottom = 1 / (1 / RBOTTOM + s * CFEEDBACK)
    load = 1 / (1 / (RTOP + bottom) + s * CLOAD)
    return GM * bottom / (RTOP + bottom) * drive * load / (drive + load)


@pytest.fixture(scope="module")
def points():
    print(f"running ngspice on {CASE.name}")
    result = subprocess.run(["ngspice", "-b", CASE.name], cwd=CASE.parent, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = np.array([[float(value) for value in row] for row in POINT.findall(result.stdout)])
    assert rows.shape == (7, 5), result.stdout
    return rows


def test_the_loop_gain_matches_the_closed_form(points):
    frequency, gain_db, phase_deg = points[:, 0], points[:, 1], points[:, 2]
    expected = closed_form(frequency)
    for f, g, p, e in zip(frequency, gain_db, phase_deg, expected):
        print(f"{f:9.3g} Hz: {g:8.3f} dB {p:8.2f} deg, closed form {20 * np.log10(abs(e)):8.3f} dB "
              f"{np.degrees(np.angle(e)):8.2f} deg")
    np.testing.assert_allclose(gain_db, 20 * np.log10(np.abs(expected)), atol=0.01)
    np.testing.assert_allclose(phase_deg, np.degrees(np.angle(expected)), atol=0.05)


def test_either_injection_alone_misses_the_loop_gain(points):
    gain_db, voltage_db, current_db = points[0, 1], points[0, 3], points[0, 4]
    print(f"at 1 kHz: loop {gain_db:.2f} dB, voltage injection {voltage_db:.2f} dB, current injection {current_db:.2f} dB")
    assert voltage_db - gain_db > 3
    assert current_db - gain_db > 3
