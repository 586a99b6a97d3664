"""Channel bench runner"""

from pathlib import Path

import pytest

from dhow import run

BENCH = """* Whole channel at 50 nA

.param code=32

.include stimulus.sp
.include modulator.sp
.include ../spice/dhow_channel.spice

.control
tran 20n 211.3u 0 20n
foreach nanoamps 5 23
  tran 20n 47.6u 0 20n
end
.endc
.end
"""


def test_the_deck_gets_the_header_the_cells_and_the_cap():
    text = run.deck_text(BENCH, Path("/runs/header.spice"), [Path("/cells/a.spice"), Path("/cells/b.spice")], 2)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* Whole channel at 50 nA"
    assert lines[2] == ".include /runs/header.spice"
    assert f".include {run.BENCHES / 'stimulus.sp'}" in lines
    assert f".include {run.BENCHES / 'modulator.sp'}" in lines
    assert ".include /cells/a.spice" in lines and ".include /cells/b.spice" in lines
    assert "../spice" not in text
    assert "tran 20n 211.3u 0 2n" in lines and "  tran 20n 47.6u 0 2n" in lines
    assert " 20n\n" not in text


@pytest.mark.parametrize("broken", [
    BENCH.replace("* Whole channel at 50 nA", "Whole channel at 50 nA"),
    BENCH.replace(".include ../spice/dhow_channel.spice\n", ""),
    BENCH.replace("stimulus.sp", "nothere.sp"),
    BENCH.replace(" 0 20n", " 0 4n"),
])
def test_a_deck_that_cannot_be_run_as_written_fails(broken):
    with pytest.raises(run.BenchError) as error:
        run.deck_text(broken, Path("header.spice"), [Path("cells.spice")], 5)
    print(error.value)


def test_figures_keep_the_printed_lines_in_order():
    log = """Circuit: * Whole channel
out_low             =  2.210062e-01
recovery_cycles = 0
Note: Simulation executed from .control section
vavdd#branch                      -1.69564e-05
sel_l_delay_ns = 1.86
"""
    found = run.figures(log)
    print(found)
    assert found == ["out_low = 2.210062e-01", "recovery_cycles = 0", "sel_l_delay_ns = 1.86"]
