"""Core capacitances, schematic against extracted"""

import sys
from pathlib import Path

from dhow.ngspice import Run, SimulationError, report, simulate
from dhow.run import figures
from dhow.trim import ROOT, SPICE, TrimError, environment, existing

DECK = ROOT / "benches" / "core_capacitors.sp"
SCHEMATIC = SPICE / "dhow_integrator.spice"
NAMES = ["main_ff", "weight1_ff", "weight2_ff", "weight3_ff", "weight4_ff", "weight5_ff", "weight6_ff",
         "packet_ff", "cint_ff"]


def deck_text(header, cells):
    title, _, body = DECK.read_text().partition("\n")
    return f"{title}\n\n.include {header}\n.include {cells}\n{body}"


def values(log_text, name):
    """The capacitances that one run printed, every one of NAMES."""
    found = {}
    for line in figures(log_text):
        key, value = line.split(" = ")
        found[key] = float(value)
    missing = [key for key in NAMES if key not in found]
    if missing:
        raise SimulationError(f"the {name} run printed no {', '.join(missing)}")
    return found


def binary_errors(found):
    """Each weight against weight 6 scaled to its bit, in percent."""
    return {f"weight{bit}_binary_pct": 100 * (found[f"weight{bit}_ff"] / (found["weight6_ff"] / 2 ** (6 - bit)) - 1)
            for bit in range(1, 6)}


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = existing("SIGNOFF_HEADER")
        netlist = existing("SIGNOFF_NETLIST")

        # Run the extracted core, then the schematic
        runs = [Run("extracted", lambda cap: deck_text(header, netlist), 0),
                Run("schematic", lambda cap: deck_text(header, SCHEMATIC), 0)]
        simulate(folder, runs, jobs=1)
        extracted = values((folder / "extracted.log").read_text(errors="replace"), "extracted")
        schematic = values((folder / "schematic.log").read_text(errors="replace"), "schematic")
    except (TrimError, SimulationError, OSError) as error:
        report(str(error))
        return 1

    # Report both cores and how far apart they are
    for name in NAMES:
        print(f"{name} = {extracted[name]:.4f}")
        print(f"{name[:-3]}_schematic_ff = {schematic[name]:.4f}")
        print(f"{name[:-3]}_mismatch_pct = {100 * abs(extracted[name] / schematic[name] - 1):.3f}")
    for name, value in binary_errors(extracted).items():
        print(f"{name} = {value:.3f}")
    for name, value in binary_errors(schematic).items():
        print(f"{name.replace('_binary', '_schematic_binary')} = {value:.3f}")
    print(f"cpu_s = {sum(run.cpu for run in runs):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
