"""Trim and select pins of the channel stimulus"""

import re
import subprocess
from pathlib import Path

import pytest

STIMULUS = Path(__file__).resolve().parents[1] / "benches" / "stimulus.sp"


def pin_sources(prefix):
    """The stimulus's source lines for one group of pins, continuation lines joined."""
    text = re.sub(r"\n\+", " ", STIMULUS.read_text())
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    assert lines, f"no {prefix} lines in {STIMULUS}"
    return lines


def levels(tmp_path, parameters, prefix, nodes, time):
    """Node voltages of the stimulus's own sources at a time, from a short ngspice run."""
    deck = ["* stimulus pins", *(f".param {name}={value}" for name, value in parameters.items()),
            *pin_sources(prefix), *(f"R{node} {node} 0 1meg" for node in nodes),
            ".control", f"tran 1n {time * 2}", *(f"meas tran {node} find v({node}) at={time}" for node in nodes),
            ".endc", ".end"]
    (tmp_path / "pins.sp").write_text("\n".join(deck) + "\n")
    print("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stdout[-2000:], result.stderr[-2000:])
    found = {}
    for node in nodes:
        match = re.search(rf"^{node}\s*=\s*([-0-9.eE+]+)", result.stdout, re.M)
        assert match, f"ngspice printed no {node}"
        found[node] = float(match.group(1))
    return found


@pytest.mark.parametrize("code", [0, 37, 63])
def test_trim_pins_carry_the_code_bits(tmp_path, code):
    nodes = [f"trim{bit}_source" for bit in range(6)]
    found = levels(tmp_path, {"vdd": 3.3, "code": code}, "Vtrim", nodes, 1e-6)
    for bit, node in enumerate(nodes):
        assert found[node] == pytest.approx(3.3 * (code >> bit & 1), abs=1e-6)


@pytest.mark.parametrize("channel, next_channel", [(0, 1), (2, 3), (3, 0)])
def test_select_pins_move_at_the_change(tmp_path, channel, next_channel):
    parameters = {"vdd": 3.0, "channel": channel, "next_channel": next_channel, "change": 1e-6}
    before = levels(tmp_path, parameters, "Vsel", ["sel0", "sel1"], 0.5e-6)
    after = levels(tmp_path, parameters, "Vsel", ["sel0", "sel1"], 1.5e-6)
    assert [before["sel0"], before["sel1"]] == pytest.approx([3.0 * (channel & 1), 3.0 * (channel >> 1)], abs=1e-6)
    assert [after["sel0"], after["sel1"]] == pytest.approx([3.0 * (next_channel & 1), 3.0 * (next_channel >> 1)], abs=1e-6)
