"""SNDR of the bit-true model fitted at one corner"""

import math
import sys
from pathlib import Path

import numpy as np

from dhow.ngspice import SimulationError
from model import theory
from model.decimator import sinc2
from model.fit import FitError, environment, fit, report
from model.loop import Loop
from model.spectrum import sndr_db, tone

CODES = 1024
WARMUP = 4
TONE_BIN = 67
PHASES = (0, 90, 180, 270)
BUDGET_CURRENT = 50e-9
RECORDS = "records.csv"
OVER_RANGE_CURRENT = 150e-9
OVER_RANGE_CYCLES = 200


def bit_true_records(loop, codes=CODES, frequency_bin=TONE_BIN, phases=PHASES, seed=1):
    """Codes of a coherent -3 dBFS tone through the loop and sinc2, one record of codes for each start phase."""
    bits = theory.RATIO * codes
    records = []
    for index, phase in enumerate(phases):
        current = tone(bits, frequency_bin, phase, length=bits + theory.RATIO * (WARMUP + 2))
        record = sinc2(loop.run(current, seed=seed + index))[WARMUP:WARMUP + codes]
        if len(record) != codes:
            raise ValueError(f"the decimator gave {len(record)} codes for a record of {codes}")
        records.append(record)
    return records


def quantization_rms():
    """(bit-true, linear): in-band rms in A of the ideal loop's error through sinc2, and of the linear estimate."""
    sqnr = sndr_db(bit_true_records(Loop()), TONE_BIN)
    linear = math.sqrt(theory.inband_quantization_power()) * theory.FULL_SCALE
    return theory.sine_rms() / 10 ** (sqnr / 20), linear


def budget(fitted, sndr):
    """[(term, input-referred rms in band in A, source)] and the SNDR that their sum allows."""
    bit_true, linear = quantization_rms()
    terms = [
        ("quantization noise", bit_true,
         f"model, ideal bit-true loop through sinc2; the linear estimate with step^2/12 and an ideal filter is {linear * 1e12:.3g} pA"),
        ("kT/C of two samplings", theory.inband_rms(theory.charge_to_current_density(fitted.ktc_charge_power)),
         "estimate from .noise"),
        ("photodiode shot noise at 50 nA", theory.inband_rms(theory.shot_current_density(BUDGET_CURRENT + fitted.dark_current_a)),
         "model, 2qI with the dark current from the bench photodiode"),
        ("photodiode thermal noise", theory.inband_rms(theory.thermal_current_density(fitted.photodiode_conductance_s, fitted.temp_c)),
         "model, 4kTG with G from the bench photodiode"),
        ("integrator leakage from finite gain", math.sqrt(theory.leakage_floor_power(leak=fitted.leak)) * theory.FULL_SCALE,
         "model, the NTF floor (1 - p)^2 at the fitted leakage factor"),
        ("clock jitter of 50 ps rms", theory.inband_rms(theory.charge_to_current_density(
            theory.jitter_charge_power(BUDGET_CURRENT, fitted.jitter_s))), "model, jitter assumed"),
    ]
    total = math.sqrt(sum(value ** 2 for _, value, _ in terms))
    return terms, total, 20 * math.log10(theory.sine_rms() / total)


def over_range_recovery(loop, current=BUDGET_CURRENT, over=OVER_RANGE_CURRENT, cycles=OVER_RANGE_CYCLES):
    """Cycles after an over-range input falls back to current until the state stays within one packet of vcm."""
    bits, states = loop.trace(np.r_[np.full(cycles, over), np.full(cycles, current)])
    outside = np.flatnonzero(np.abs(states[cycles:]) > loop.packet)
    if len(outside) and outside[-1] == cycles - 1:
        raise ValueError(f"the loop is still off vcm {cycles} cycles after the over-range")
    return int(outside[-1]) + 1 if len(outside) else 0


def write_records(path, records):
    """One column of codes a start phase, so that the datasheet plots the record that made the SNDR."""
    header = ",".join(f"phase{phase}" for phase in PHASES)
    np.savetxt(path, np.column_stack(records), fmt="%d", delimiter=",", header=header, comments="")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        fitted = fit(folder)
    except (FitError, SimulationError, OSError) as error:
        report(str(error))
        return 1

    # Print what was fitted
    report(f"fitted at the {fitted.corner} corner, {fitted.vdd:g} V and {fitted.temp_c:g} C")
    for name, value in fitted.lines().items():
        print(f"{name} = {value:.6g}")

    # Run the tone through the loop
    loop = fitted.loop()
    report(f"running {len(PHASES)} records of {CODES} codes, tone at bin {TONE_BIN}")
    records = bit_true_records(loop)
    sndr = sndr_db(records, TONE_BIN)
    for phase, record in zip(PHASES, records):
        print(f"sndr_db_phase{phase} = {sndr_db([record], TONE_BIN):.4g}")
    print(f"tone_hz = {TONE_BIN * theory.CLOCK / theory.RATIO / CODES:.6g}")
    write_records(folder / RECORDS, records)
    report(f"wrote the records to {folder / RECORDS}")

    # Rail the loop and bring it back
    try:
        recovery = over_range_recovery(loop)
    except ValueError as error:
        report(str(error))
        return 1
    print(f"over_range_recovery_cycles = {recovery}")

    # Print the budget
    terms, total, allowed = budget(fitted, sndr)
    for term, value, source in terms:
        print(f"budget: {term}: {value * 1e12:.3g} pA rms in 8 kHz ({source})")
    print(f"budget: total {total * 1e12:.3g} pA rms, allowing {allowed:.1f} dB; bit-true model {sndr:.1f} dB")
    print(f"budget_quantization_pa = {terms[0][1] * 1e12:.4g}")
    print(f"budget_total_pa = {total * 1e12:.4g}")
    print(f"sndr_db = {sndr:.4g}")
    return 0 if math.isfinite(sndr) else 1


if __name__ == "__main__":
    sys.exit(main())
