"""Fit of the model to block runs"""

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dhow import trim
from dhow.density import MeasureError, column, falling_edges, load_waveforms, rising_edges, sample
from dhow.ngspice import Run, SimulationError, simulate
from model import theory
from model.loop import Loop

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = ("ota", "model_swing", "model_packet", "model_charge", "model_comparator", "model_noise")
STEP_CAP = re.compile(r"(?m)^(\s*tran\s+\S+\s+\S+\s+0\s+)5n\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

PACKET_CURRENT = 50e-9
PACKET_SETTLE_CYCLES = 3
SETTLED_CHARGE = 1e-3
VREF = 1.2
SETTLE_FROM, SETTLE_TO = 0.1, 0.01
JITTER = 50e-12
BLOCK_JOBS = 2


class FitError(RuntimeError):
    """A block run that can't give a model parameter."""


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    try:
        return trim.environment(name)
    except trim.TrimError as error:
        raise FitError(str(error)) from None


def existing(name):
    try:
        return trim.existing(name)
    except trim.TrimError as error:
        raise FitError(str(error)) from None


def cell_files(netlist):
    """The netlist, then every spice/dhow_*.spice leaf whose cells it doesn't define, the channel left out."""
    try:
        return [netlist, *trim.leaf_files(netlist.read_text())]
    except trim.TrimError as error:
        raise FitError(str(error)) from None


def deck_text(bench_text, header, cells, step_cap_ns=5):
    """The bench with the header and cells after its title, and a tran's 5 ns step cap set to step_cap_ns."""
    title, _, body = bench_text.partition("\n")
    if not title.strip():
        raise FitError("a bench deck begins with an empty title line")
    includes = "\n".join(f".include {path}" for path in [header, *cells])
    body = STEP_CAP.sub(rf"\g<1>{step_cap_ns:g}n", body)
    return f"{title}\n\n{includes}\n{body}"


def printed(log_text):
    """{name: value} of the "name = number" lines of a log."""
    return {name: float(value) for name, value in FIGURE.findall(log_text)}


def figure(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise FitError(f"{source} printed no {name}")
    return figures[name]


@dataclasses.dataclass
class Packet:
    """Charge of a one in nominal packets IFS*T, the out step it makes and how out settles in p2."""

    packet: float
    step_v: float
    slew_v_per_us: float
    settling_ns: float
    p2_ns: float


def fit_packet(waves, photocurrent=PACKET_CURRENT, settle=PACKET_SETTLE_CYCLES):
    """The packet from the residues at the strobes, and out's slew and settling in the p2 phases of ones.

    Between strobes n and n+1 the residue moves by Delta = a - step*b(n+1), with
    a = I*T/Cint, so the packet is Q/(IFS*T) = (step/a) * I/IFS, free of Cint.
    """
    time, out, vcm = waves["time"], column(waves, "out"), column(waves, "vcm")
    p2, strobe, bit = column(waves, "p2"), column(waves, "strobe"), column(waves, "bit")
    rail = float(np.max(p2))
    strobes = rising_edges(time, strobe, rail / 2, rail / 10)[settle:]
    p2_rises = rising_edges(time, p2, rail / 2, rail / 10)
    p2_falls = falling_edges(time, p2, rail / 2, rail / 10)
    if len(strobes) < 4:
        raise FitError(f"the packet run holds {len(strobes)} strobes after the settle")

    # Read the bit of the p2 after each strobe
    residues = sample(time, out - vcm, strobes)
    following = [p2_rises[p2_rises > t] for t in strobes[:-1]]
    if any(len(rises) == 0 for rises in following):
        raise FitError("a strobe is not followed by p2")
    starts = np.array([rises[0] for rises in following])
    ends = np.array([p2_falls[p2_falls > t][0] for t in starts])
    bits = sample(time, bit, (starts + ends) / 2) > rail / 2
    if bits.all() or not bits.any():
        raise FitError("the packet run forces only ones or only zeros, so the packet can't be fitted")

    # Fit Delta = a - step*b
    delta = np.diff(residues)
    (a, step), *_ = np.linalg.lstsq(np.column_stack((np.ones_like(delta), -bits.astype(float))), delta, rcond=None)
    if not (a > 0 and step > 0):
        raise FitError(f"the residues give a = {a:.4g} V and step = {step:.4g} V, which can't be a packet")
    period = float(np.median(np.diff(strobes)))

    # Time the settling of each one
    slews, settlings = [], []
    for start, end in zip(starts[bits], ends[bits]):
        inside = (time >= start) & (time <= end - 20e-9)
        t, v = time[inside], (out - vcm)[inside] - a * (time[inside] - start) / period
        if len(t) < 8:
            raise FitError(f"p2 at {start * 1e6:.4f} us holds {len(t)} time points")
        error = v - v[-1]
        slews.append(np.max(np.abs(np.gradient(v, t))))
        peak = np.argmax(np.abs(error))
        span = np.abs(error[peak])
        later = np.abs(error[peak:])
        first = np.flatnonzero(later < SETTLE_FROM * span)
        last = np.flatnonzero(later < SETTLE_TO * span)
        if not (len(first) and len(last)):
            raise FitError(f"out does not settle to {SETTLE_TO:.0%} in p2 at {start * 1e6:.4f} us")
        settlings.append((t[peak + last[0]] - t[peak + first[0]]) / math.log(SETTLE_FROM / SETTLE_TO))
    return Packet(packet=step / a * photocurrent / theory.FULL_SCALE, step_v=float(step),
                  slew_v_per_us=float(np.median(slews)) * 1e-6, settling_ns=float(np.median(settlings)) * 1e9,
                  p2_ns=float(np.median(ends - starts)) * 1e9)


@dataclasses.dataclass
class Swing:
    """Open-loop transfer of the OTA: input offset, out's range and the gain along it."""

    offset_mv: float
    out_low_v: float
    out_high_v: float
    out_v: np.ndarray
    gain: np.ndarray


def fit_swing(waves, vcm=1.3):
    vdiff, out = column(waves, "vdiff"), column(waves, "out")
    if not (out.min() < vcm < out.max()):
        raise FitError(f"out runs from {out.min():.4g} to {out.max():.4g} V in the fine sweep and never crosses vcm")
    order = np.argsort(vdiff)
    vdiff, out = vdiff[order], out[order]
    gain = np.gradient(out, vdiff)
    crossing = np.flatnonzero((out[:-1] - vcm) * (out[1:] - vcm) <= 0)[0]
    fraction = (vcm - out[crossing]) / (out[crossing + 1] - out[crossing])
    offset = vdiff[crossing] + fraction * (vdiff[crossing + 1] - vdiff[crossing])
    rising = np.argsort(out)
    return Swing(offset_mv=float(offset) * 1e3, out_low_v=float(out.min()), out_high_v=float(out.max()),
                 out_v=out[rising], gain=np.abs(gain[rising]))


def fit_comparator(waves, hold=400e-9):
    """(offset, memory) in mV from the decisions on a slow ramp of the input difference.

    Near its threshold the comparator can alternate, a decision leaning on the
    one before; the offset is the mid point between the first one and the last
    zero, and the memory their distance.
    """
    time, strobe, q = waves["time"], column(waves, "strobe"), column(waves, "q")
    difference = column(waves, "inp") - column(waves, "inn")
    rail = float(np.max(strobe))
    edges = rising_edges(time, strobe, rail / 2, rail / 10)
    edges = edges[edges + hold < time[-1]]
    decisions = sample(time, q, edges + hold) > rail / 2
    ones, zeros = np.flatnonzero(decisions), np.flatnonzero(~decisions)
    pattern = "".join("1" if d else "0" for d in decisions)
    if len(ones) == 0 or len(zeros) == 0 or zeros[0] != 0 or ones[-1] != len(decisions) - 1 or ones[0] > zeros[-1] + 1:
        raise FitError(f"the decisions on the ramp are {pattern}, not zeros turning into ones")
    first_one, last_zero = sample(time, difference, edges[[ones[0], zeros[-1]]])
    return float(first_one + last_zero) / 2 * 1e3, float(last_zero - first_one) * 1e3


@dataclasses.dataclass
class Fit:
    """Every parameter of the model at one corner, with its source."""

    corner: str
    temp_c: float
    vdd: float
    gain_db: float
    unity_mhz: float
    phase_margin_deg: float
    packet: Packet
    swing: Swing
    comparator_offset_mv: float
    comparator_memory_mv: float
    charge_one_fc: float
    charge_zero_fc: float
    top_noise_v2: float
    probe_capacitance_ff: float
    cint_noise_v2: float
    dark_current_a: float
    photodiode_conductance_s: float
    jitter_s: float = JITTER

    @property
    def packet_charge(self):
        """The packet in IFS*T: a one's charge into the held vin less a zero's"""
        return (self.charge_one_fc - self.charge_zero_fc) * 1e-15 / (theory.FULL_SCALE * theory.PERIOD)

    @property
    def offset_charge(self):
        """The charge of a zero in IFS*T, moved by the switches every cycle whatever the bit"""
        return self.charge_zero_fc * 1e-15 / (theory.FULL_SCALE * theory.PERIOD)

    @property
    def cint_f(self):
        """Cint = Q/step"""
        return self.packet_charge * theory.FULL_SCALE * theory.PERIOD / self.packet.step_v

    @property
    def cdac_f(self):
        """Cdac = Q/vref, the bottom plates swinging from vss to vref"""
        return self.packet_charge * theory.FULL_SCALE * theory.PERIOD / VREF

    @property
    def leak(self):
        """Leakage factor at out = vcm, from the loop gain in reset (feedback factor one)"""
        return theory.leakage_factor(10 ** (self.gain_db / 20), self.cdac_f, self.cint_f)

    @property
    def settling_error(self):
        """Slew and bandwidth gain error of a one, from the fitted slew rate and the loop's crossover in p2"""
        tau = 1 / (2 * math.pi * self.unity_mhz * 1e6)
        return theory.settling_error(self.packet.step_v, self.packet.slew_v_per_us * 1e6, tau, self.packet.p2_ns * 1e-9)

    @property
    def ktc_charge_power(self):
        """Two samplings: the top plate on vcm in p1, scaled from the probe to Cdac, and the noise across Cint in p2 times Cint^2"""
        sampled = self.top_noise_v2 * (self.probe_capacitance_ff * 1e-15) * self.cdac_f
        transferred = self.cint_noise_v2 * self.cint_f ** 2
        return sampled + transferred

    def noise_charge_power(self, current):
        """Charge variance each cycle: kT/C, photodiode shot and thermal noise, and clock jitter"""
        period = theory.PERIOD
        shot = (theory.shot_current_density(current + self.dark_current_a) / 2) * period
        thermal = (theory.thermal_current_density(self.photodiode_conductance_s, self.temp_c) / 2) * period
        return self.ktc_charge_power + shot + thermal + theory.jitter_charge_power(current, self.jitter_s)

    def leak_profile(self):
        """(u, p(u)) with p = 1 - (Cdac/Cint)/A(out) along the open-loop transfer, out = vcm + u*step.

        Where the gain falls under Cdac/Cint, at the ends of the swing, p is held at 0 rather than turning negative.
        """
        u = (self.swing.out_v - 1.3) / self.packet.step_v
        ratio = self.cdac_f / self.cint_f
        gain = np.maximum(self.swing.gain, 1e-3)
        return u, np.clip(1 - ratio / gain, 0.0, 1.0)

    def loop(self, current=50e-9):
        nominal = theory.FULL_SCALE * theory.PERIOD
        return Loop(packet=self.packet_charge, leak=self.leak,
                    offset=self.comparator_offset_mv * 1e-3 / self.packet.step_v,
                    charge=self.offset_charge,
                    noise=math.sqrt(self.noise_charge_power(current)) / nominal,
                    low=(self.swing.out_low_v - 1.3) / self.packet.step_v,
                    high=(self.swing.out_high_v - 1.3) / self.packet.step_v,
                    profile=self.leak_profile())

    def lines(self):
        """What was fitted, one "name = value" line each."""
        return {
            "ota_gain_db": self.gain_db,
            "ota_unity_mhz": self.unity_mhz,
            "ota_phase_margin_deg": self.phase_margin_deg,
            "ota_offset_mv": self.swing.offset_mv,
            "out_low_v": self.swing.out_low_v,
            "out_high_v": self.swing.out_high_v,
            "packet": self.packet_charge,
            "offset_charge": self.offset_charge,
            "charge_one_fc": self.charge_one_fc,
            "charge_zero_fc": self.charge_zero_fc,
            "packet_at_50na": self.packet.packet,
            "packet_step_v": self.packet.step_v,
            "slew_v_per_us": self.packet.slew_v_per_us,
            "settling_ns": self.packet.settling_ns,
            "settling_error": self.settling_error,
            "cint_ff": self.cint_f * 1e15,
            "cdac_ff": self.cdac_f * 1e15,
            "leak": self.leak,
            "comparator_offset_mv": self.comparator_offset_mv,
            "comparator_memory_mv": self.comparator_memory_mv,
            "ktc_charge_fc": math.sqrt(self.ktc_charge_power) * 1e15,
            "dark_current_pa": self.dark_current_a * 1e12,
            "photodiode_conductance_ps": self.photodiode_conductance_s * 1e12,
        }


def header_and_cells():
    """signoff's header and the cells: its netlist, then the leaves that the netlist doesn't define."""
    return existing("SIGNOFF_HEADER"), cell_files(existing("SIGNOFF_NETLIST"))


def block_runs(header, cells):
    """The five block decks as runs, for dhow.ngspice.simulate."""
    runs = []
    for name in DECKS:
        text = (BENCHES / f"{name}.sp").read_text()
        runs.append(Run(name, lambda cap, text=text: deck_text(text, header, cells, cap), 0))
    return runs


def fit(folder, runs=None):
    """Fit every parameter at the corner that signoff gives, from the block runs in folder.

    Without runs, the block decks are run here first, BLOCK_JOBS at a time.
    """
    if runs is None:
        runs = block_runs(*header_and_cells())
        report(f"running {len(runs)} block decks, {BLOCK_JOBS} at a time")
        simulate(folder, runs, jobs=BLOCK_JOBS)
    report("block runs took " + ", ".join(f"{run.name} {run.cpu:.0f} s" for run in runs if run.name in DECKS) + " of CPU")
    logs = {name: printed((folder / f"{name}.log").read_text(errors="replace")) for name in DECKS}
    ota, noise, charge = logs["ota"], logs["model_noise"], logs["model_charge"]
    try:
        packet = fit_packet(load_waveforms(folder / "packet.data"))
        swing = fit_swing(load_waveforms(folder / "swing.data", first="v-sweep"))
        offset, memory = fit_comparator(load_waveforms(folder / "comparator.data"))
    except MeasureError as error:
        raise FitError(str(error)) from None
    if figure(ota, "failed_measures", "the ota bench") != 0:
        raise FitError("the ota bench reports failed measures")
    unsettled = max(figure(charge, "settle_one_fc", "the charge bench"), figure(charge, "settle_zero_fc", "the charge bench"))
    if unsettled > SETTLED_CHARGE * abs(figure(charge, "charge_one_fc", "the charge bench")):
        raise FitError(f"the held charge still moves {unsettled:.3g} fC from one cycle to the next")
    return Fit(corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
               temp_c=float(environment("SIGNOFF_TEMP")), vdd=float(environment("SIGNOFF_VDD")),
               gain_db=figure(ota, "gain_db_reset", "the ota bench"),
               unity_mhz=figure(ota, "unity_mhz_one", "the ota bench"),
               phase_margin_deg=figure(ota, "phase_margin_deg", "the ota bench"),
               packet=packet, swing=swing, comparator_offset_mv=offset, comparator_memory_mv=memory,
               charge_one_fc=figure(charge, "charge_one_fc", "the charge bench"),
               charge_zero_fc=figure(charge, "charge_zero_fc", "the charge bench"),
               top_noise_v2=figure(noise, "top_noise_v2", "the noise bench"),
               probe_capacitance_ff=figure(noise, "probe_capacitance_ff", "the noise bench"),
               cint_noise_v2=figure(noise, "cint_noise_v2", "the noise bench"),
               dark_current_a=figure(noise, "dark_current_a", "the noise bench"),
               photodiode_conductance_s=figure(noise, "photodiode_conductance_s", "the noise bench"))
