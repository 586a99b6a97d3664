"""Datasheet from a signoff run"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow", "fast")
CONDITIONS = {"typical": "tt, 3.3 V, 27 C", "slow": "ss, 3.0 V, -40 C, wcs passives", "fast": "ff, 3.6 V, 105 C, bcs passives"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# Rows of the datasheet: (row, characteristic, unit, limit, source)
ROWS = [
    ("channel_error_untrimmed", "ones-density error at 50 nA, mid trim code", "%FS", "at most 7", "extracted"),
    ("density_error_10na", "ones-density error at 10 nA after trim", "%FS", "at most 2", "extracted"),
    ("density_error_90na", "ones-density error at 90 nA after trim", "%FS", "at most 2", "extracted"),
    ("inl", "INL, six currents from 5 to 95 nA", "%FS", "at most 1", "extracted"),
    ("dark_error", "error at 2 nA, three channels off at 100 nA", "%FS", "at most 1", "extracted"),
    ("supply_current", "analog supply current", "uA", "at most 60", "extracted"),
    ("ota_gain", "OTA loop gain, smallest of four switch states", "dB", "at least 55", "extracted"),
    ("ota_phase_margin", "phase margin, smallest of four switch states", "deg", "at least 60", "extracted"),
    ("bias_startup", "bias start-up from a 10 us ramp", "us", "at most 20", "schematic"),
    ("dark_recovery_cycles", "decisions out of range after a channel change", "cycles", "at most 2", "extracted"),
    ("sndr", "SNDR, -3 dBFS at 1.05 kHz after sinc2, 8 kHz band", "dB", "at least 48", "model"),
    ("model_agreement", "model against transistors at 50 nA", "%FS", "at most 1", "model and extracted"),
]
SOURCES = {
    "extracted": "transistors, with the integrator core, the DAC, the comparator and the level shifters extracted from "
                 "their layouts, the routes between them estimated as capacitors, and the mux and the bias as "
                 "schematics with estimated wire loads",
    "schematic": "transistors, schematic with estimated wire loads",
    "model": "the bit-true model fitted to block runs at that corner (drawn blocks extracted)",
    "model and extracted": "the model against a transistor run with the drawn blocks extracted",
}
# Signed errors of the plain count and of the residue-corrected density: (row, bench, plain, corrected or None)
SIGNED = {
    "channel_error_untrimmed": ("channel", "signed_error_pct", None),
    "density_error_10na": ("trim", "signed_error_10na_pct", "signed_error_corrected_10na_pct"),
    "density_error_90na": ("trim", "signed_error_90na_pct", "signed_error_corrected_90na_pct"),
}
STATES = ("p1", "zero", "one", "reset")
DRAWN = ("dhow_integrator", "dhow_dac", "dhow_comparator", "dhow_level_shifter")
NOMINAL_PACKET = 100e-9 * 976.6e-9


class DatasheetError(RuntimeError):
    """A run that can't give the datasheet's figures."""


def read_values(path):
    """{(row, corner): value} of a signoff values.csv; mismatch samples are left out."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}; run signoff first")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            if " sample " in record["where"]:
                continue
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {line}: {record['value']!r} is not a number") from None
    return values


def read_figures(path):
    """{name: value} of the "name = number" lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))}


def significant(value, digits=3):
    """value to at most digits significant figures, without trailing zeros past them."""
    return f"{value:.{digits}g}"


def cell(values, row, corner, logs=None):
    """The row's figure at corner; an error row gives the signed plain count and the corrected density beside it."""
    value = values.get((row, corner))
    if value is None:
        return ""
    if logs is None or row not in SIGNED:
        return significant(value)
    bench, plain, corrected = SIGNED[row]
    figures = logs[bench][corner]
    if corrected is None:
        ideal = 0.5
        return f"{figures[plain]:+.1f} ({(figures['density_corrected'] - ideal) * 100:+.2f})"
    return f"{figures[plain]:+.1f} ({figures[corrected]:+.2f})"


def trim_step_text():
    """The design step of the trim, in the words of Features and Trim: P0/LSB and one code's step at codes 32 and 0."""
    from dhow.trim import MID_CODE, packet_in_steps

    return {"main_steps": f"{packet_in_steps(0):.1f}", "mid_step_pct": f"{100 / packet_in_steps(MID_CODE):.1f}",
            "zero_step_pct": f"{100 / packet_in_steps(0):.1f}"}


def model_against_trim(model, trim):
    """[(current, transistors, model)]: corrected densities of the trim checks, and the model's (x - q)/P at the code.

    The model is fitted at the mid code; its packet is scaled to the checked code by the nominal trim step.
    """
    from dhow.trim import MID_CODE, packet_in_steps

    packet = model["packet"] * packet_in_steps(int(trim["code"])) / packet_in_steps(MID_CODE)
    rows = []
    for amperes, label in ((10e-9, "10na"), (90e-9, "90na")):
        predicted = (amperes / 100e-9 - model["offset_charge"]) / packet
        rows.append((amperes, trim[f"density_corrected_{label}"], predicted))
    return rows


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_columns(path):
    """{name: array} of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds {len(lines)} lines")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DatasheetError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise DatasheetError(f"{path} has {len(names)} names and rows of another length")
    return {name: data[:, index] for index, name in enumerate(names)}


def error_plot(logs, values, path):
    plt = pyplot()

    # Plot the trimmed errors against current
    figure, (trimmed, untrimmed) = plt.subplots(1, 2, figsize=(7, 3), dpi=100, gridspec_kw={"width_ratios": [2, 1]})
    currents = (10, 90)
    for corner in CORNERS:
        trim = logs["trim"][corner]
        corrected = [trim["signed_error_corrected_10na_pct"], trim["signed_error_corrected_90na_pct"]]
        plain = [trim["signed_error_10na_pct"], trim["signed_error_90na_pct"]]
        line, = trimmed.plot(currents, corrected, marker="o", label=f"{corner}, code {trim['code']:.0f}")
        trimmed.plot(currents, plain, marker="x", linestyle="none", color=line.get_color())
    for limit in (-2, 2):
        trimmed.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    trimmed.set_xlabel("photocurrent (nA)")
    trimmed.set_ylabel("density error (%FS)")
    trimmed.set_title("after trim: corrected (o), 200-cycle count (x)", fontsize=8)
    trimmed.legend(frameon=False, fontsize=7)

    # Plot the untrimmed error against its own limit
    errors = [logs["channel"][corner]["signed_error_pct"] for corner in CORNERS]
    untrimmed.bar(range(len(CORNERS)), errors, color=["C0", "C1", "C2"])
    for limit in (-7, 7):
        untrimmed.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    untrimmed.set_xticks(range(len(CORNERS)), CORNERS)
    untrimmed.set_title("50 nA, mid code, untrimmed", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def loop_plot(loops, worst, path):
    """Gain and phase of the integrator loop in every switch state at the corner of the smallest margin."""
    plt = pyplot()
    columns = loops[worst]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    frequency = columns["frequency"]
    for state in STATES:
        gain.semilogx(frequency, columns[f"loop_db_{state}"], linewidth=0.8, label=state)
        phase.semilogx(frequency, columns[f"loop_phase_{state}"], linewidth=0.8)
    gain.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(f"integrator loop at the {worst} corner", fontsize=8)
    gain.legend(frameon=False, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bias_plot(starts, path):
    """Reference current through the 10 us supply ramp at each corner."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        columns = starts[corner]
        axes.plot(columns["time"] * 1e6, columns["ramp_ua"], linewidth=0.8, label=corner)
    axes.set_xlabel("time from the start of the ramp (us)")
    axes.set_ylabel("reference current (uA)")
    axes.legend(frameon=False, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_record(path, phase=0):
    """The codes of one start phase from the model's records file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no records file {path}")
    header = path.read_text().splitlines()[0].split(",")
    if f"phase{phase}" not in header:
        raise DatasheetError(f"{path} holds no record of phase {phase}")
    try:
        return np.loadtxt(path, delimiter=",", skiprows=1)[:, header.index(f"phase{phase}")]
    except ValueError:
        raise DatasheetError(f"{path} holds a line that is not codes") from None


def spectrum_plot(record, path, frequency_bin=67):
    plt = pyplot()
    spectrum = np.abs(np.fft.rfft((record - record.mean()) / 4096)) ** 2
    spectrum_db = 10 * np.log10(np.maximum(spectrum / spectrum[frequency_bin], 1e-20))
    frequency = np.arange(len(spectrum)) * 16e3 / len(record)

    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(frequency[1:] / 1e3, spectrum_db[1:], linewidth=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-120, 5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bench_log(folder):
    """A command bench's command.log, or a deck bench's run.log."""
    folder = Path(folder)
    command = folder / "command.log"
    return read_figures(command if command.is_file() else folder / "run.log")


def corner_logs(spec, bench):
    return {corner: bench_log(spec / bench / corner) for corner in CORNERS}


def write(run, name, output):
    spec = Path(run) / "spec"
    values = read_values(spec / "values.csv")
    logs = {bench: corner_logs(spec, bench) for bench in ("channel", "trim", "model", "ota")}
    model = logs["model"]
    flow = read_figures(spec / "flow" / "typical" / "command.log")
    worst = min(CORNERS, key=lambda corner: model[corner]["sndr_db"])
    margin = min(CORNERS, key=lambda corner: logs["ota"][corner]["phase_margin_deg"])
    doc = output.parent
    print(f"datasheet: {len(values)} values from {spec}", file=sys.stderr)

    # Draw the plots
    error_plot(logs, values, doc / "datasheet_error.png")
    loops = {corner: read_columns(spec / "ota" / corner / "ota_loop.data") for corner in CORNERS}
    loop_plot(loops, margin, doc / "datasheet_loop.png")
    bias_plot({corner: read_columns(spec / "bias" / corner / "bias_startup.data") for corner in CORNERS},
              doc / "datasheet_bias.png")
    spectrum_plot(read_record(spec / "model" / worst / "records.csv"), doc / "datasheet_spectrum.png")

    # Write the characteristics
    steps = trim_step_text()
    lines = [TEXT_HEAD.format(name=name, **steps)]
    lines.append("| characteristic | unit | limit | " + " | ".join(CORNERS) + " | source |")
    lines.append("|---|---|---|---|---|---|---|")
    for row, text, unit, limit, source in ROWS:
        lines.append(f"| {text} | {unit} | {limit} | " + " | ".join(cell(values, row, corner, logs) for corner in CORNERS)
                     + f" | {source} |")
    lines.append("")
    lines.append(TEXT_ERRORS.format(name=name))
    lines.append("The corners are " + ", ".join(f"{corner} ({CONDITIONS[corner]})" for corner in CORNERS) + ". "
                 + " ".join(f"A figure marked {key} comes from {text}." for key, text in SOURCES.items()))
    lines.append("")
    lines.append("![integrator loop gain and phase](datasheet_loop.png)")
    lines.append("")
    lines.append(TEXT_LOOP.format(corner=margin))
    lines.append("![bias start-up](datasheet_bias.png)")
    lines.append("")

    # Write the model's figures
    lines.append("## Model")
    lines.append("")
    lines.append("The model is fitted at each corner to block runs of the integrator, the DAC, the comparator and the bias. "
                 "Its packet and offset charge come from the charge a cycle into a held virtual ground with forced bits, "
                 "so no input current enters their fit. Its noise figures are estimates from .noise, because ngspice has "
                 "no periodic noise analysis.")
    lines.append("")
    names = [("ota_gain_db", "OTA gain in reset", "dB"), ("ota_unity_mhz", "loop crossover in p2 with a one", "MHz"),
             ("slew_v_per_us", "slew rate of out", "V/us"), ("packet", "packet at mid code", "IFS*T"),
             ("offset_charge", "offset charge a cycle", "IFS*T"), ("cint_ff", "Cint", "fF"),
             ("out_low_v", "lowest out, open loop", "V"), ("out_high_v", "highest out, open loop", "V"),
             ("comparator_offset_mv", "comparator offset", "mV"), ("ktc_charge_fc", "kT/C charge a cycle, estimate from .noise", "fC"),
             ("sndr_db", "SNDR of the bit-true model", "dB")]
    lines.append("| figure | unit | " + " | ".join(CORNERS) + " |")
    lines.append("|---|---|---|---|---|")
    for key, text, unit in names:
        lines.append(f"| {text} | {unit} | " + " | ".join(significant(model[corner][key]) for corner in CORNERS) + " |")
    lines.append("")
    lines.append(TEXT_AGREEMENT)
    lines.append("| corner | trim code | current | transistors | model | difference (%FS) |")
    lines.append("|---|---|---|---|---|---|")
    for corner in CORNERS:
        trim = logs["trim"][corner]
        for amperes, measured, predicted in model_against_trim(model[corner], trim):
            lines.append(f"| {corner} | {trim['code']:.0f} | {amperes * 1e9:.0f} nA | {measured:.4f} | {predicted:.4f} | "
                         f"{(predicted - measured) * 100:+.2f} |")
    lines.append("")
    lines.append(f"Budget at the {worst} corner, input-referred in the 8 kHz band:")
    lines.append("")
    budget = [line.split("budget: ", 1)[1] for line in (spec / "model" / worst / "command.log").read_text().splitlines()
              if line.startswith("budget: ")]
    if not budget:
        raise DatasheetError(f"the model run at {worst} printed no budget")
    lines.extend(f"- {line}" for line in budget)
    lines.append("")
    lines.append("![SNDR spectrum](datasheet_spectrum.png)")
    lines.append("")
    lines.append(f"The spectrum is the record of start phase 0 that the model bench ran at the {worst} corner for its "
                 f"SNDR ({significant(model[worst]['sndr_db_phase0'])} dB for this record alone), with its noise and "
                 "its leakage along the swing.")
    lines.append("")
    recovery = {corner: model[corner]["over_range_recovery_cycles"] for corner in CORNERS}
    bias = {corner: values[("bias_startup", corner)] for corner in CORNERS}
    dark = corner_logs(spec, "dark_recovery")
    over = read_figures(spec / "over_range" / "fast" / "command.log")
    start_valid = over["start_codes_valid"]
    lines.append(TEXT_USE.format(**steps,
        startup=significant(max(bias.values())), startup_corner=max(bias, key=bias.get),
        offset=significant(min(dark[corner]["vin_offset_v"] for corner in CORNERS)),
        offset_max=significant(max(dark[corner]["vin_offset_v"] for corner in CORNERS)),
        recovery=f"{max(dark[corner]['recovery_cycles'] for corner in CORNERS):.0f}",
        start_codes=over["start_codes"], start_max=over["start_code_valid_max"],
        start_valid_text="are flagged valid" if start_valid == over["start_codes"] else f"{start_valid:.0f} of them are flagged valid",
        leave_cycles=over["recovery_cycles"], leave_codes=over["leave_codes_disturbed"], leave_valid=over["leave_codes_valid"],
        out_max=over["out_max_v"], avdd_vin=over["avdd_vin_max_v"],
        recovery_model=max(recovery.values()), worst=max(recovery, key=recovery.get)))
    areas = {cell: read_drawn_area(Path(run).parent / cell / "report.json", cell) for cell in DRAWN}
    lines.append(TEXT_AREA.format(core=areas["dhow_integrator"], dac=areas["dhow_dac"], comparator=areas["dhow_comparator"],
                                  shifter=areas["dhow_level_shifter"], area=flow["area_um2"],
                                  clock=min(flow["setup_slack_clock_slow_ns"], flow["setup_slack_clock_fast_ns"]),
                                  reset=min(flow["setup_slack_rst_n_slow_ns"], flow["setup_slack_rst_n_fast_ns"]),
                                  hold=min(flow["hold_slack_slow_ns"], flow["hold_slack_fast_ns"])))
    output.write_text("\n".join(lines) + "\n", encoding="utf-8")
    print(f"datasheet: wrote {output}", file=sys.stderr)


TEXT_HEAD = """# dhow-column datasheet

<!-- Written by `make datasheet` (dhow/datasheet.py) from {name}. Do not edit by hand. -->

dhow-column converts the photocurrent of one of four photodiodes into a bitstream and then into 13-bit codes at
16 kS/s. A guarded 4:1 multiplexer connects the selected photodiode to the virtual ground of a switched-capacitor
integrator, and a first-order single-bit loop returns one charge packet a cycle on every one, so the ones density is
I/IFS with IFS = 100 nA. A sinc2 decimator of 64 on the logic rail flags the codes that a channel change, a reset or
an over-range input disturbs.

## Features

- 0 to 100 nA full scale, 2 %FS after a one-point gain trim at every corner from -40 to 105 C and 3.0 to 3.6 V
- Off photodiodes held at vcm, so a newly selected one dumps no charge
- Reference charge drawn once a cycle whatever the bit, so vref droop is a gain error that the trim removes
- Six-bit static gain trim, each step 1/({main_steps} + code) of the packet ({mid_step_pct}% at the mid code, {zero_step_pct}% at code 0)
- Analog supply 3.0 to 3.6 V, logic rail 1.08 to 1.32 V, clock 1.024 MHz

```
 pd0..pd3 --> MUX --> vin --+-- OTA -- out --> COMPARATOR --> bit --> LEVEL SHIFTERS (x5) --> DECIMATOR --> code[12:0]
 (held at vcm    ^          +-- Cint -- int      (vs vcm)      ^                                            valid, chan
  when off)      |                                             | strobe                                     strobe
              sel[1:0]      DAC caps and switches <-- DAC phase generator <-- clk, rst, trim[5:0]
              BIAS: beta multiplier on rppd with start-up --> OTA bias current
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | logic rail |
| pd0 .. pd3 | in | analog | photodiode cathodes, anodes on vss |
| vref | in | 1.2 V | DAC reference |
| vcm | in | 1.3 V | virtual ground and comparator threshold |
| clk | in | avdd | 1.024 MHz clock |
| rst | in | avdd | integrator reset, active high |
| sel0, sel1 | in | avdd | channel select |
| trim0 .. trim5 | in | avdd | static gain trim |
| rst_n | in | dvdd | decimator reset, active low |
| code[12:0], valid, chan[1:0], strobe | out | dvdd | decimator outputs |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| clock | | 1.024 | | MHz |
| photocurrent | 0 | | 100 | nA |

## Electrical characteristics

![density errors over the corners](datasheet_error.png)
"""

TEXT_ERRORS = """An error row gives the signed error of the plain count over the counted cycles and, in parentheses, that of
the residue-corrected density of the same run. The plain count of 200 cycles moves in steps of 0.5 %FS, so the
corrected figure shows where inside that step the channel lies. Every figure comes from {name}.
"""

TEXT_LOOP = """The loop is measured as the channel closes it, with the photodiode and the multiplexer on vin, Cint and the
packet in each switch state, the comparator on out and the bias from its own block. The plot shows the four switch
states at the {corner} corner, where the margin is smallest.
"""

TEXT_AGREEMENT = """The model against the transistors at 10 and 90 nA, from the trim checks of the same run (residue-corrected
densities, 200 counted cycles). The model is fitted at the mid code, and its packet is scaled to the checked code by
the nominal trim step, so the difference also holds the trim weights' own error.
"""

TEXT_USE = """## Trim

Choose the trim code once for each part at 27 C and 3.3 V. Apply 90 nA, measure the ones density over at least 200
cycles (or with the residue correction), and move the code by (density/0.9 - 1) × ({main_steps} + code), rounded,
where code is the code of that measurement and {main_steps} is the designed main packet in trim steps. The mid code,
trim5 alone, is 1% above the nominal packet. Hold the code at every temperature and supply after that.

## Reset

Hold rst high for at least 20 us after power-up and release it on a falling clock edge. The bias starts within
{startup} us of a 10 us supply ramp at every corner (bias bench, worst at {startup_corner}). The decimator flags the
first two codes after rst falls and after rst_n is released.

## Channel change

Change sel only in the half period after clk rises, and raise rst in that half period too, releasing it in the half
period after the next falling edge. The reset shorts Cint and puts out back at vcm, so the new channel starts in the
normal range whatever the last one left. From a dark channel left at its rail (out at its floor and vin {offset} to
{offset_max} V from vcm, on the junctions that clamp it), the integrator is back within 0.45 V of vcm by the first
decision after the change at every corner (dark_recovery bench, {recovery} decisions outside). The decimator flags
the first two codes after the change.

## Clock gaps and over-range

Keep the clock running whenever a lit channel is selected, and pulse rst as for a channel change after any gap in the
clock. With the clock stopped, the photocurrent rails the integrator and extra ones follow once the clock returns.

An input above full scale rails out at avdd, and every decision is a one. The over_range bench runs 150 nA at the
fast corner with a 20-cycle clock gap and returns to 50 nA without rst:

- Each code that lies wholly in the over-range reads 4096 and is flagged invalid.
- The {start_codes:.0f} codes that hold the start of an over-range are clipped below 4096 (up to {start_max:.0f}) and
  {start_valid_text}. Treat the valid codes just before a 4096 as possibly over range.
- After the input returns, out takes {leave_cycles:.0f} cycles to come back, and the {leave_codes:.0f} codes that hold
  them are flagged invalid ({leave_valid:.0f} valid), because each comes within two codes after a 4096.
- Out peaks at {out_max:.3g} V to vss and avdd - vin at {avdd_vin:.3g} V, above the 3.3 V gate rating that the
  kit's process specification gives for its thick-oxide devices. Keep over-range inputs and clock gaps short.

The bit-true model, railed at 150 nA and returned to 50 nA, comes back within one packet of vcm in at most
{recovery_model:.0f} cycles ({worst} corner), without the clock gap.
"""

TEXT_AREA = """## Area

The drawn blocks' bounding boxes are {core:,.0f} um2 for the integrator core, {dac:,.0f} um2 for the DAC,
{comparator:,.0f} um2 for the comparator and {shifter:,.0f} um2 for each of the five level shifters. The decimator, routed by the stock OpenROAD flow, holds
{area:.0f} um2 of standard cells. Over the slow and fast corners with a 5% derate its clock paths keep a worst setup
slack of {clock:.2f} ns, the paths from rst_n {reset:.2f} ns against their 20 ns bound, and the worst hold slack is
{hold:.2f} ns.

![drawn integrator core](dhow_integrator.png)

![drawn DAC](dhow_dac.png)

![drawn comparator](dhow_comparator.png)

![drawn level shifter](dhow_level_shifter.png)
"""


def read_drawn_area(report, cell="dhow_integrator"):
    """The drawn cell's area from a signoff report.json."""
    import json

    report = Path(report)
    if not report.is_file():
        raise DatasheetError(f"no report {report}; run signoff on the drawn block first")
    try:
        return float(json.loads(report.read_text())["figures"][f"{cell}.area_um2"])
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report} holds no {cell}.area_um2") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "dhow_column"), help="signoff run folder")
    parser.add_argument("--name", default="the last signoff run", help="the run, as the datasheet names it")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    try:
        write(arguments.run, arguments.name, Path(arguments.output))
    except (DatasheetError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
