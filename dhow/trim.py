"""Gain trim of the channel"""

import functools
import math
import os
import re
import string
import sys
from pathlib import Path

from dhow.ngspice import Run, SimulationError, simulate
from dhow.density import (FULL_SCALE, MeasureError, count_density, counted_cycles, load_waveforms,
                          residue_corrected_density, residues)

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
CHANNEL = SPICE / "dhow_channel.spice"
STIMULUS = ROOT / "benches" / "stimulus.sp"
MODULATOR = ROOT / "benches" / "modulator.sp"

PERIOD = 976.6e-9
START = 200e-9
SETTLE = 16
CHECK_COUNT = 200
SEARCH_SETTLE = 10
SEARCH_COUNT = 16

MAIN_PACKET = 55.96e-15
TRIM_STEP = 0.822e-15
MID_CODE = 32
TOP_CODE = 63
TRIM_BITS = 6
SEARCH_RUNS = 2
OVERLOAD_STEP = 16

TRIM_CURRENT = 90e-9
LOW_CURRENT = 10e-9
TRIM_TEMP = 27
TRIM_VDD = 3.3

DECK = string.Template("""\
* Whole channel at $current_na nA, trim code $code

.include $header

* Light every channel alike
.param photocurrent=$photocurrent
.param neighbour=$photocurrent
.param code=$code
.param channel=0
.param next_channel=0
.param change_cycle=1e6

.include $stimulus
.include $modulator
$cells

.control
set num_threads=1
save v(clk_l) v(bit_l) v(xchannel.out) v(vcm)
* Cap the step at the $step_cap_ns ns print step; the stimulus's breakpoints hold it near 2 ns after each clock edge
tran 20n $stop 0 ${step_cap_ns}n

* Write the waveforms
let clk_l = v(clk_l)
let bit_l = v(bit_l)
let out = v(xchannel.out)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata $data clk_l bit_l out vcm
.endc
.end
""")

class TrimError(RuntimeError):
    """A run or an input that can't give a trim code or a figure."""


def report(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def packet_in_steps(code):
    """P(code)/LSB = P0/LSB + code"""
    return MAIN_PACKET / TRIM_STEP + code


def check_code(code):
    if not (isinstance(code, int) and 0 <= code <= TOP_CODE):
        raise TrimError(f"trim code {code!r} is not a whole number from 0 to {TOP_CODE}")
    return code


def codes_off(code, density, target):
    """Codes to add at code so that density becomes target: (d/target - 1) * P(code)/LSB."""
    check_code(code)
    if not (isinstance(density, (int, float)) and math.isfinite(density) and density > 0):
        raise TrimError(f"the density at code {code} is {density!r}, which gives no packet")
    if not (math.isfinite(target) and target > 0):
        raise TrimError(f"the target density is {target!r}")
    return (density / target - 1) * packet_in_steps(code)


def wanted_code(code, density, target):
    """code + round(codes_off), clamped to 0..63."""
    return min(TOP_CODE, max(0, code + math.floor(codes_off(code, density, target) + 0.5)))


def search(measure, target, runs=SEARCH_RUNS):
    """(code, last code run, {code: density}) from measure(code).

    The packet step is known from the design, so the density at one code gives
    the code wanted. The first run is at the mid code, and the code it points to
    is run next, while fewer than runs runs have been made. The code chosen is
    the one that the last run points to, so it need not have been run itself.

    measure(code) gives None when the loop is overloaded (only ones, so the
    packet is too small to measure); the search then goes on OVERLOAD_STEP codes
    higher, and only these runs may go past runs.
    """
    densities = {}
    code = MID_CODE
    densities[code] = measure(code)
    while densities[code] is None:
        if code == TOP_CODE:
            raise TrimError(f"the channel gives only ones at every code up to {TOP_CODE}")
        code = min(TOP_CODE, code + OVERLOAD_STEP)
        densities[code] = measure(code)
    wanted = wanted_code(code, densities[code], target)

    # Run the code pointed to, and take its own pointer
    if wanted != code and wanted not in densities and len(densities) < runs:
        code = wanted
        densities[code] = measure(code)
        if densities[code] is None:
            raise TrimError(f"code {code} gives only ones, though the run before it pointed there")
        wanted = wanted_code(code, densities[code], target)
    return wanted, code, densities


def rewrite_header(text, temp, vdd):
    """The header with its .temp and .param vdd= set to temp and vdd; .param vddl is kept."""
    text, temps = re.subn(r"(?im)^(\.temp\s+)\S+", rf"\g<1>{temp:g}", text)
    text, vdds = re.subn(r"(?im)^(\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise TrimError(f"the header holds {temps} .temp lines and {vdds} .param vdd= lines, not one of each")
    return text


def seeded_header(text, seed):
    """The header, with .option seed=seed added when it sets no seed."""
    if re.search(r"(?im)^\.options?\b.*\bseed\s*=", text):
        return text
    report(f"the header sets no seed, so seed={seed} is added")
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


def subcircuits(text):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text.lower()))


def leaf_files(netlist_text):
    """spice/dhow_*.spice files whose cells the netlist doesn't define, the channel left out."""
    given = subcircuits(netlist_text)
    if not given:
        raise TrimError("the netlist defines no subcircuit")
    files = []
    for path in sorted(SPICE.glob("dhow_*.spice")):
        if path == CHANNEL:
            continue
        if subcircuits(path.read_text()) & given:
            report(f"{path.name} is left out: the netlist defines its cell")
            continue
        files.append(path)
    return files


def stop_time(count, settle=SETTLE):
    """150 ns past the start of cycle settle + count, after the strobe closing the last counted cycle."""
    return START + (settle + count) * PERIOD + 150e-9


def deck(header, cells, photocurrent, code, count, data, step_cap_ns, settle=SETTLE):
    return DECK.substitute(
        header=header,
        current_na=f"{photocurrent * 1e9:g}",
        photocurrent=f"{photocurrent * 1e9:g}n",
        code=check_code(code),
        stimulus=STIMULUS,
        modulator=MODULATOR,
        cells="\n".join(f".include {path}" for path in cells),
        stop=f"{stop_time(count, settle) * 1e6:.4f}u",
        data=data,
        step_cap_ns=f"{step_cap_ns:g}",
    )


def densities(folder, run, rail, settle=SETTLE):
    """(count density, residue-corrected density) of a run's counted cycles; None for the latter on only ones."""
    path = folder / f"{run.name}.data"
    waves = load_waveforms(path)
    stop = stop_time(run.count, settle)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {waves['time'][-1]:.6g} s, before the stop time {stop:.6g} s")
    cycles = counted_cycles(waves, rail, settle=settle, count=run.count)
    count = count_density(cycles.bits)
    if count == 1:
        return count, None
    corrected, _ = residue_corrected_density(residues(waves, cycles), cycles.bits)
    return count, corrected


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set; signoff sets it for a command bench")
    return value


def existing(name):
    path = Path(environment(name)).resolve()
    if not path.is_file():
        raise TrimError(f"{name} names {path}, which is no file")
    return path


def trim():
    """Figures of the trim at one process corner, from the runs signoff's header allows.

    The code is searched for at the corner's models, 27 C and 3.3 V, 90 nA, in at most SEARCH_RUNS runs (more only
    when the mid code and the code above it overload). A search run counts SEARCH_COUNT cycles by the residue-corrected
    density after SEARCH_SETTLE cycles, so that its first residue is taken one period after rst falls; 16 cycles hold
    that density to about 0.05 of a code at every corner. The code is then checked at the corner itself at 10 and
    90 nA over SETTLE + CHECK_COUNT cycles by the plain count.
    """
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise TrimError(f"SIGNOFF_DIR names {folder}, which is no folder")
    header_text = existing("SIGNOFF_HEADER").read_text()
    netlist = existing("SIGNOFF_NETLIST")
    rail = float(os.environ["SIGNOFF_VDDL"]) if os.environ.get("SIGNOFF_VDDL") else None
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    cells = [netlist, *leaf_files(netlist.read_text()), CHANNEL]

    # Write both headers
    corner_header = folder / "corner_header.spice"
    corner_header.write_text(seeded_header(header_text, seed))
    search_header = folder / "search_header.spice"
    search_header.write_text(rewrite_header(seeded_header(header_text, seed), TRIM_TEMP, TRIM_VDD))
    report(f"searching at {os.environ.get('SIGNOFF_PROCESS', 'the corner')} models, {TRIM_TEMP} C and {TRIM_VDD} V, "
           f"logic rail kept at {rail if rail is not None else 'the header value'} V")

    # Search at the trim conditions
    target = TRIM_CURRENT / FULL_SCALE
    search_runs = []

    def measure(code):
        run = Run(f"search_code{code}",
                  functools.partial(deck, search_header, cells, TRIM_CURRENT, code, SEARCH_COUNT,
                                    f"search_code{code}.data", settle=SEARCH_SETTLE),
                  SEARCH_COUNT)
        simulate(folder, [run])
        count, corrected = densities(folder, run, rail, settle=SEARCH_SETTLE)
        search_runs.append(run)
        if corrected is None:
            report(f"code {code}: only ones, so the packet is too small to measure")
            return None
        report(f"code {code}: corrected density {corrected:.5f}, count density {count:.5f}, "
               f"{codes_off(code, corrected, target):+.2f} codes off")
        return corrected

    code, last, found = search(measure, target)
    report(f"chose code {code} after {len(found)} search runs, the last at code {last}")

    # Check at the corner
    checks = [Run(f"check_{amperes * 1e9:g}na",
                  functools.partial(deck, corner_header, cells, amperes, code, CHECK_COUNT, f"check_{amperes * 1e9:g}na.data"),
                  CHECK_COUNT)
              for amperes in (LOW_CURRENT, TRIM_CURRENT)]
    simulate(folder, checks)
    figures = {"code": code, "search_runs": len(found), "search_last_code": last, "search_density": found[last],
               "search_codes_off": codes_off(last, found[last], target)}
    for amperes, run in zip((LOW_CURRENT, TRIM_CURRENT), checks):
        label = f"{amperes * 1e9:g}na"
        count, corrected = densities(folder, run, rail)
        if corrected is None:
            raise TrimError(f"{run.name} gives only ones after trim")
        ideal = amperes / FULL_SCALE
        figures[f"error_{label}_pct"] = abs(count - ideal) * 100
        figures[f"signed_error_{label}_pct"] = (count - ideal) * 100
        figures[f"density_{label}"] = count
        figures[f"density_corrected_{label}"] = corrected
        figures[f"signed_error_corrected_{label}_pct"] = (corrected - ideal) * 100
    for run in search_runs:
        figures[f"cpu_{run.name}_s"] = run.cpu
        figures[f"step_cap_{run.name}_ns"] = run.step_cap_ns
    for amperes, run in zip((LOW_CURRENT, TRIM_CURRENT), checks):
        figures[f"cpu_{amperes * 1e9:g}na_s"] = run.cpu
        figures[f"step_cap_{amperes * 1e9:g}na_ns"] = run.step_cap_ns
    return figures


def main():
    try:
        figures = trim()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise TrimError(f"{name} is not a number")
    except (TrimError, SimulationError, MeasureError, OSError) as error:
        report(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
