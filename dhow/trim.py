"""Gain trim of the channel

signoff runs this once per process corner from the project root:

    python3 -m dhow.trim

It reads SIGNOFF_HEADER (the corner's models, options, .temp and .param
vdd/vddl), SIGNOFF_NETLIST (the integrator's netlist, schematic or extracted)
and works in SIGNOFF_DIR. The other leaf cells come from spice/dhow_*.spice
and the channel from spice/dhow_channel.spice.

The trim code is chosen once per process corner at 27 C and 3.3 V, then held:

1. Search. At the corner's models, 27 C and 3.3 V (the corner's logic rail
   is kept), 90 nA on channel 0, the residue-corrected ones density over 16
   settling and 32 counted cycles. The packet is P(code) = P0 + code*LSB and
   the density is I*T/P, so from a density d at a code the wanted code is

       code + round((d/0.9 - 1) * P(code)/LSB)

   clamped to 0..63. The first run is at the mid code 32, a second checks
   the chosen code unless it is 32, and if that is still more than half a
   code off, a third tries the next code that way; the closer of the two is
   kept.

2. Check. At the corner itself, 10 nA and 90 nA with the chosen code, 16
   settling and 200 counted cycles each, run side by side; the error is the
   plain count density's distance from I/IFS in % of full scale.

A run that stops with "timestep too small" is run again with the step capped
at 2 ns instead of 5 ns; a run that stops again fails the bench.

Figures go to stdout as "name = number", progress to stderr. A simulation that
fails or a figure that can't be made exits non-zero.
"""

import dataclasses
import functools
import math
import os
import re
import signal
import string
import subprocess
import sys
from pathlib import Path
from typing import Callable

from dhow.density import (FULL_SCALE, MeasureError, count_density, counted_cycles, load_waveforms,
                          residue_corrected_density, residues)

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
CHANNEL = SPICE / "dhow_channel.spice"

PERIOD = 976.6e-9
START = 200e-9
SETTLE = 16
SEARCH_COUNT = 32
CHECK_COUNT = 200

MAIN_PACKET = 55.96e-15
TRIM_STEP = 0.822e-15
MID_CODE = 32
TOP_CODE = 63
TRIM_BITS = 6
SEARCH_RUNS = 4
OVERLOAD_STEP = 16

STEP_CAPS_NS = (5, 2)
STALL = re.compile(r"timestep too small", re.I)

TRIM_CURRENT = 90e-9
LOW_CURRENT = 10e-9
TRIM_TEMP = 27
TRIM_VDD = 3.3

DECK = string.Template("""\
* Whole channel at $current_na nA, trim code $code

.include $header

.param period=976.6n
.param start=200n
.param release={start+8*period+period/2}
.param photocurrent=$photocurrent

* Supply both rails
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}

* Feed the references through their source impedance
Vvref vref_source 0 1.2
Rvref vref_source vref 100
Vvcm vcm_source 0 1.3
Rvcm vcm_source vcm 100

* Decouple both at the pins
* The packets' bottom-plate edges otherwise stall the timestep on a bare vref node
XCvref vref 0 cap_cmim w=25u l=25u
XCvcm vcm 0 cap_cmim w=25u l=25u

* Drive the clock with 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rclk clk_source clk 1k

* Release rst at the falling clock edge after cycle 8
Vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
Rrst rst_source rst 1k

* Select channel 0 and trim code $code
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Rsel0 sel0 sel0_pin 1k
Rsel1 sel1 sel1_pin 1k
Vtrim_high trim_high 0 {vdd}
$trim_pins

* Light the selected photodiode and its neighbours
* dpantenna stands for the photodiode, because dantenna leaks 0.56 nA at 105 C
* At 1.3 V it holds 57.5 fF at -40 C and 61.0 fF at 105 C, and leaks 3.90 and 4.08 pA, mostly gmin
Xpd0 0 pd0 dpantenna w=10u l=10u
Xpd1 0 pd1 dpantenna w=10u l=10u
Xpd2 0 pd2 dpantenna w=10u l=10u
Xpd3 0 pd3 dpantenna w=10u l=10u
Ipd0 pd0 0 {photocurrent}
Ipd1 pd1 0 {photocurrent}
Ipd2 pd2 0 {photocurrent}
Ipd3 pd3 0 {photocurrent}

Xchannel avdd 0 dvdd pd0 pd1 pd2 pd3 vref vcm clk rst sel0_pin sel1_pin
+ trim0 trim1 trim2 trim3 trim4 trim5 bit_l clk_l sel0_l sel1_l rst_l dhow_channel

* Load the outputs with the decimator's flip-flop inputs
Cbit_l bit_l 0 3f
Cclk_l clk_l 0 5f
Csel0_l sel0_l 0 3f
Csel1_l sel1_l 0 3f
Crst_l rst_l 0 3f

$cells

* Start the phase, strobe and comparator latches in p1
.nodeset v(xchannel.xdac.p1)={vdd} v(xchannel.xdac.p1_start)={vdd} v(xchannel.xdac.p2)=0 v(xchannel.xdac.p2_start)=0
.nodeset v(xchannel.xdac.strobe_q)={vdd} v(xchannel.xdac.strobe_qb)=0
.nodeset v(xchannel.xcomparator.latch_q)=0 v(xchannel.xcomparator.latch_qb)={vdd}

.control
set num_threads=1
save v(clk_l) v(bit_l) v(xchannel.out) v(vcm)
* Cap the step at $step_cap_ns ns, because longer steps stalled the timestep in the first channel runs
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

# Spot failed runs in logs
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted|singular matrix|could not find|"
                     r"unable to open|undefined parameter|too (few|many) parameters|no such command|nodeset on non-existent node",
                     re.I | re.M)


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
    """(code, {code: density}) from measure(code), called at most runs times.

    The first run is at the mid code; a second checks the code it points to,
    unless that is the mid code. If that is more than half a code off, one code
    further that way is tried too, and the one nearer target is kept.

    measure(code) gives None when the loop is overloaded (only ones, so the
    packet is too small to measure); the search then starts OVERLOAD_STEP codes
    higher.
    """
    densities = {}

    def density(code):
        if code not in densities:
            if len(densities) == runs:
                raise TrimError(f"the search would need more than {runs} runs")
            densities[code] = measure(code)
        return densities[code]

    start = MID_CODE
    while density(start) is None:
        if start == TOP_CODE:
            raise TrimError(f"the channel gives only ones at every code up to {TOP_CODE}")
        start = min(TOP_CODE, start + OVERLOAD_STEP)
    code = wanted_code(start, density(start), target)
    off = codes_off(code, density(code), target)
    if abs(off) > 0.5:
        neighbour = min(TOP_CODE, max(0, code + (1 if off > 0 else -1)))
        if abs(density(neighbour) - target) < abs(densities[code] - target):
            code = neighbour
    return code, densities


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


def trim_pins(code):
    """The trim pins' resistors: bit n of code ties trim<n> to trim_high, else to ground."""
    check_code(code)
    lines = []
    for bit in range(TRIM_BITS):
        source = "trim_high" if code >> bit & 1 else "0"
        lines.append(f"Rtrim{bit} {source} trim{bit} 1k")
    return "\n".join(lines)


def stop_time(count):
    """150 ns past the start of cycle SETTLE + count, after the strobe closing the last counted cycle."""
    return START + (SETTLE + count) * PERIOD + 150e-9


def deck(header, cells, photocurrent, code, count, data, step_cap_ns):
    return DECK.substitute(
        header=header,
        current_na=f"{photocurrent * 1e9:g}",
        photocurrent=f"{photocurrent * 1e9:g}n",
        code=code,
        trim_pins=trim_pins(code),
        cells="\n".join(f".include {path}" for path in cells),
        stop=f"{stop_time(count) * 1e6:.4f}u",
        data=data,
        step_cap_ns=f"{step_cap_ns:g}",
    )


@dataclasses.dataclass
class Run:
    """One ngspice run: its name in the run folder, its deck at a step cap in ns, and the counted cycles it holds.

    cpu adds up every try; step_cap_ns is the cap of the try that ran through.
    """

    name: str
    deck: Callable[[float], str]
    count: int
    cpu: float = 0.0
    step_cap_ns: float = STEP_CAPS_NS[0]


def start(folder, run, step_cap_ns):
    """Write the run's deck at step_cap_ns and start ngspice on it."""
    run.step_cap_ns = step_cap_ns
    (folder / f"{run.name}.data").unlink(missing_ok=True)
    (folder / f"{run.name}.sp").write_text(run.deck(step_cap_ns))
    with open(folder / f"{run.name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{run.name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    report(f"started {run.name} with the step capped at {step_cap_ns:g} ns (pid {process.pid})")
    return process


def simulate(folder, runs):
    """Run the decks side by side, one ngspice thread each; add up each run's CPU seconds.

    A run that stalls the timestep is started again at the next step cap of STEP_CAPS_NS.
    """
    started = {}
    try:
        for run in runs:
            process = start(folder, run, STEP_CAPS_NS[0])
            started[process.pid] = (process, run)
        while started:
            pid, status, usage = os.wait4(-1, 0)
            if pid not in started:
                continue
            process, run = started.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            run.cpu += usage.ru_utime + usage.ru_stime
            report(f"{run.name} ended with exit code {process.returncode} after {run.cpu:.0f} s of CPU")
            log = (folder / f"{run.name}.log").read_text(errors="replace")
            caps = [cap for cap in STEP_CAPS_NS if cap < run.step_cap_ns]
            if STALL.search(log) and caps:
                (folder / f"{run.name}.log").rename(folder / f"{run.name}.cap{run.step_cap_ns:g}ns.log")
                report(f"{run.name} stalled the timestep, so it runs again")
                process = start(folder, run, caps[0])
                started[process.pid] = (process, run)
                continue
            if process.returncode != 0:
                raise TrimError(f"ngspice ended {run.name} with exit code {process.returncode}; see {folder / run.name}.log")
            failure = FAILURE.search(log)
            if failure:
                line = failure.string[failure.string.rfind("\n", 0, failure.start()) + 1:].split("\n")[0].strip()
                raise TrimError(f"{run.name} failed: {line}; see {folder / run.name}.log")
    finally:
        for process, run in started.values():
            report(f"stopping {run.name} (pid {process.pid})")
            process.send_signal(signal.SIGTERM)
            process.wait()


def densities(folder, run, rail):
    """(count density, residue-corrected density) of a run's counted cycles."""
    path = folder / f"{run.name}.data"
    waves = load_waveforms(path)
    stop = stop_time(run.count)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {waves['time'][-1]:.6g} s, before the stop time {stop:.6g} s")
    cycles = counted_cycles(waves, rail, settle=SETTLE, count=run.count)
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
                  functools.partial(deck, search_header, cells, TRIM_CURRENT, code, SEARCH_COUNT, f"search_code{code}.data"),
                  SEARCH_COUNT)
        simulate(folder, [run])
        count, corrected = densities(folder, run, rail)
        search_runs.append(run)
        if corrected is None:
            report(f"code {code}: only ones, so the packet is too small to measure")
            return None
        report(f"code {code}: corrected density {corrected:.5f}, count density {count:.5f}, "
               f"{codes_off(code, corrected, target):+.2f} codes off")
        return corrected

    code, found = search(measure, target)
    report(f"chose code {code} after {len(found)} search runs")

    # Check at the corner
    checks = [Run(f"check_{amperes * 1e9:g}na",
                  functools.partial(deck, corner_header, cells, amperes, code, CHECK_COUNT, f"check_{amperes * 1e9:g}na.data"),
                  CHECK_COUNT)
              for amperes in (LOW_CURRENT, TRIM_CURRENT)]
    simulate(folder, checks)
    figures = {"code": code, "search_density": found[code],
               "search_runs": len(found)}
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
    except (TrimError, MeasureError, OSError) as error:
        report(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
