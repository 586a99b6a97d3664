"""Ones density of the model against the transistors"""

import sys
from pathlib import Path

import numpy as np

from dhow.density import MeasureError, counted_cycles, load_waveforms, residue_corrected_density, residues
from dhow.ngspice import Run, SimulationError, simulate
from dhow.run import BenchError, deck_text as channel_deck
from model import theory
from model.fit import BENCHES, FitError, block_runs, environment, fit, header_and_cells, report

PHOTOCURRENT = 50e-9
# 32 counted cycles read the residue-corrected density to about 0.01 %FS at 50 nA
COUNT = 32
MODEL_CYCLES = 200000


def transistor_density(path, rail, count=COUNT):
    """Residue-corrected density of the channel run, with its packet step fitted from the same run."""
    waves = load_waveforms(path)
    cycles = counted_cycles(waves, rail, count=count)
    density, _ = residue_corrected_density(residues(waves, cycles), cycles.bits)
    return density


def model_density(loop, photocurrent=PHOTOCURRENT, cycles=MODEL_CYCLES):
    """Plain count of the bit-true loop over many cycles, where the +-1 of the count is 1/cycles."""
    return float(np.mean(loop.run(np.full(cycles, photocurrent))))


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header, cells = header_and_cells()
        rail = float(environment("SIGNOFF_VDDL"))

        # Run the blocks and the channel side by side
        text = (BENCHES / "agreement.sp").read_text()
        channel = Run("agreement", lambda cap: channel_deck(text, header, [*cells, BENCHES.parent / "spice" / "dhow_channel.spice"], cap), COUNT)
        runs = [*block_runs(header, cells), channel]
        simulate(folder, runs)
        fitted = fit(folder, runs)
        measured = transistor_density(folder / "agreement.data", rail)
    except (FitError, SimulationError, BenchError, MeasureError, OSError) as error:
        report(str(error))
        return 1

    # Compare the densities
    predicted = model_density(fitted.loop(PHOTOCURRENT))
    report(f"channel run took {channel.cpu:.0f} s of CPU at a {channel.step_cap_ns:g} ns step cap")
    print(f"packet = {fitted.packet_charge:.6g}")
    print(f"offset_charge = {fitted.offset_charge:.6g}")
    print(f"density_transistors = {measured:.6g}")
    print(f"density_model = {predicted:.6g}")
    print(f"step_cap_ns = {channel.step_cap_ns:g}")
    print(f"density_diff_pct = {abs(predicted - measured) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
