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


def read_sweep(path):
    steps = [measure_step(block) for block in waves.read_blocks(path, SWEEP_COLUMNS)]
    if len(steps) <= REFERENCE_STEPS:
        raise MeasureError(f"{path} holds {len(steps)} steps, too few to find compression")
    if np.any(np.diff([step.pin_dbm for step in steps]) <= 0):
        raise MeasureError(f"{path}: the drive does not rise from step to step")
    return steps


def compression(steps):
    reference = steps[:REFERENCE_STEPS]
    gain_ss = sum(step.gain_db for step in reference) / len(reference)
    if max(step.gain_db for step in reference) - min(step.gain_db for step in reference) > 0.5:
        raise MeasureError("the first steps differ by over 0.5 dB, so they are no small-signal reference")
    target = gain_ss - COMPRESSION_DB
    for index in range(REFERENCE_STEPS, len(steps)):
        if steps[index].gain_db <= target:
            before, after = steps[index - 1], steps[index]
            fraction = (before.gain_db - target) / (before.gain_db - after.gain_db)
            return Compression(before.pin_dbm + fraction * (after.pin_dbm - before.pin_dbm), index, fraction, gain_ss)
    raise MeasureError(f"the sweep never compressed by {COMPRESSION_DB:g} dB (last gain {steps[-1].gain_db:.2f} dB, "
                       f"small-signal {gain_ss:.2f} dB at {steps[-1].pin_dbm:.2f} dBm in)")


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


def write_drive(path, amplitude):
    """An ASCII rawfile that the deck loads, since ngspice can read no plain number from a file."""
    Path(path).write_text("Title: stress drive\nDate: none\nPlotname: stress drive\nFlags: real\n"
                          "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tamp\tvoltage\n"
                          f"Values:\n 0\t{amplitude:.12e}\n")


def find_drive(folder="."):
    """Run from the deck between the sweep and the stress run."""
    folder = Path(folder)
    (folder / "stress.raw").unlink(missing_ok=True)
    found = compression(read_sweep(folder / "sweep.txt"))
    write_drive(folder / "stress.raw", waves.source_amplitude(stress_dbm(found)))
    print(f"stress drive written: {stress_dbm(found):.4f} dBm available")
    return {}


if __name__ == "__main__":
    sys.exit(waves.run(find_drive))
