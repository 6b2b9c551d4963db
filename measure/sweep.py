#!/usr/bin/env python3
"""Input power sweep: one reading a step, the compression point, and the drive of the stress run."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError

REFERENCE_STEPS = 2
COMPRESSION_DB = 1.0
STRESS_OVER_DB = 3.0
SWEEP_COLUMNS = ("time", "src", "out", "idd", "iddl", "vdd", "vddl", "d1", "d2", "drain")
DRIVE_FILE = "stress.raw"
STATE_FILE = "sweep_state.raw"


@dataclasses.dataclass
class Step:
    pin_dbm: float
    pout_dbm: float
    h2_dbc: float
    vdd_mw: float
    vddl_mw: float
    vds_amp: tuple

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm

    @property
    def eff_pct(self):
        return 100 * 10 ** (self.pout_dbm / 10) / self.vdd_mw


@dataclasses.dataclass
class Compression:
    """Where the gain first falls 1 dB under the small-signal gain, between steps index - 1 and index."""

    pin_dbm: float
    index: int
    fraction: float
    gain_ss_db: float


def measure_step(block):
    time = block["time"]
    fundamental = waves.harmonic(time, block["out"])
    second = waves.harmonic(time, block["out"], order=2)
    vdd_mw = 1e3 * waves.period_mean(time, block["vdd"] * block["idd"])
    vddl_mw = 1e3 * waves.period_mean(time, block["vddl"] * block["iddl"])
    if vdd_mw <= 0 or vddl_mw <= 0:
        raise MeasureError(f"a rail delivers no power ({vdd_mw:.4g} and {vddl_mw:.4g} mW), so a current's sign is swapped")
    across = (block["d1"], block["d2"] - block["d1"], block["drain"] - block["d2"])
    return Step(waves.source_dbm(waves.harmonic(time, block["src"])), waves.load_dbm(fundamental),
                20 * math.log10(max(abs(second), 1e-30) / abs(fundamental)), vdd_mw, vddl_mw,
                tuple(abs(waves.harmonic(time, volts)) for volts in across))


def measure_steps(path):
    """Every step that the sweep has written so far, however few."""
    steps = [measure_step(block) for block in waves.read_blocks(path, SWEEP_COLUMNS)]
    if np.any(np.diff([step.pin_dbm for step in steps]) <= 0):
        raise MeasureError(f"{path}: the drive does not rise from step to step")
    return steps


def read_sweep(path):
    steps = measure_steps(path)
    if len(steps) <= REFERENCE_STEPS:
        raise MeasureError(f"{path} holds {len(steps)} steps, too few to find compression")
    return steps


def small_signal_gain(steps):
    reference = steps[:REFERENCE_STEPS]
    if max(step.gain_db for step in reference) - min(step.gain_db for step in reference) > 0.5:
        raise MeasureError("the first steps differ by over 0.5 dB, so they are no small-signal reference")
    return sum(step.gain_db for step in reference) / len(reference)


def find_compression(steps):
    """The first crossing of the 1 dB target, or None while every step after the reference is above it.

    Only the steps up to the crossing decide it, so a sweep cut short after that step gives the same answer.
    """
    gain_ss = small_signal_gain(steps)
    target = gain_ss - COMPRESSION_DB
    for index in range(REFERENCE_STEPS, len(steps)):
        if steps[index].gain_db <= target:
            before, after = steps[index - 1], steps[index]
            fraction = (before.gain_db - target) / (before.gain_db - after.gain_db)
            return Compression(before.pin_dbm + fraction * (after.pin_dbm - before.pin_dbm), index, fraction, gain_ss)
    return None


def compression(steps):
    if found := find_compression(steps):
        return found
    raise MeasureError(f"the sweep never compressed by {COMPRESSION_DB:g} dB (last gain {steps[-1].gain_db:.2f} dB, "
                       f"small-signal {small_signal_gain(steps):.2f} dB at {steps[-1].pin_dbm:.2f} dBm in)")


def at_compression(steps, found, reading):
    """reading(step), interpolated to the compression point as the gain was."""
    before, after = reading(steps[found.index - 1]), reading(steps[found.index])
    return before + found.fraction * (after - before)


def sweep_figures(steps, found):
    amplitudes = [at_compression(steps, found, lambda step, n=n: step.vds_amp[n]) for n in range(3)]
    return {
        "p1db_dbm": at_compression(steps, found, lambda step: step.pout_dbm),
        "pin1db_dbm": found.pin_dbm,
        "gain_ss_db": found.gain_ss_db,
        "eff_pct": at_compression(steps, found, lambda step: step.eff_pct),
        "ptotal_mw": at_compression(steps, found, lambda step: step.vdd_mw + step.vddl_mw),
        "pdd_mw": at_compression(steps, found, lambda step: step.vdd_mw),
        "h2_dbc": at_compression(steps, found, lambda step: step.h2_dbc),
        "vds1_amp": amplitudes[0],
        "vds2_amp": amplitudes[1],
        "vds3_amp": amplitudes[2],
        "swing_ratio": max(amplitudes) / min(amplitudes),
    }


def stress_dbm(found):
    return found.pin_dbm + STRESS_OVER_DB


def check_drive(time, source, wanted_dbm, what):
    """The drive that a run really applied, which must be the one that the sweep asked for."""
    level = waves.source_dbm(waves.harmonic(time, source))
    if abs(level - wanted_dbm) > 0.02:
        raise MeasureError(f"{what} was driven at {level:.3f} dBm, not at {wanted_dbm:.3f} dBm")
    return level


def write_number(path, title, name, value):
    """An ASCII rawfile that the deck loads, since ngspice can read no plain number from a file."""
    Path(path).write_text(f"Title: {title}\nDate: none\nPlotname: {title}\nFlags: real\n"
                          f"No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\t{name}\tvoltage\n"
                          f"Values:\n 0\t{value:.12e}\n")


def write_drive(path, amplitude):
    write_number(path, "stress drive", "amp", amplitude)


def find_drive(folder=".", planned=None):
    """Run from the deck after each sweep step, with the number of steps that the deck holds.

    sweep_state.raw tells the deck whether the sweep has compressed, and once it has, stress.raw
    holds the drive of the stress run. Without planned, sweep.txt must hold the whole sweep.
    """
    folder = Path(folder)
    for name in (DRIVE_FILE, STATE_FILE):
        (folder / name).unlink(missing_ok=True)
    steps = measure_steps(folder / "sweep.txt")
    try:
        planned = len(steps) if planned is None else int(planned)
    except ValueError:
        raise MeasureError(f"'{planned}' is no step count") from None
    if len(steps) > planned:
        raise MeasureError(f"sweep.txt holds {len(steps)} steps, more than the {planned} of the sweep")

    if len(steps) < planned:
        found = find_compression(steps) if len(steps) > REFERENCE_STEPS else None
    else:
        found = compression(read_sweep(folder / "sweep.txt"))
    if found:
        write_drive(folder / DRIVE_FILE, waves.source_amplitude(stress_dbm(found)))
        print(f"stress drive written: {stress_dbm(found):.4f} dBm available")
    else:
        print(f"no compression in the first {len(steps)} steps")
    write_number(folder / STATE_FILE, "sweep state", "compressed", 1.0 if found else 0.0)
    return {}


if __name__ == "__main__":
    sys.exit(waves.run(find_drive))
