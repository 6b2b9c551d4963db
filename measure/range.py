#!/usr/bin/env python3
"""Figures of the range testbench: the reduced range's sweep, and the flip run's drive, gains and stress."""

import os
import sys
from pathlib import Path

import numpy as np

import stress
import sweep
import waves
from waves import MeasureError

FLIP_COLUMNS = ("time", "src", "out", "idd", "iddl", "g1b", "low_s")

# flip run windows, in the order the deck writes them
WINDOWS = ("full_small", "full_under", "full", "reduced", "full_again", "reduced_again", "powerdown")
SMALL_DB = -20.0
UNDER_DB = -3.0


def power_at_output(steps, pout_dbm):
    """Power from both rails where the output crosses pout_dbm, between the two steps around it.

    The rail currents of a class-AB stage rise with the output's amplitude, so the power is
    interpolated against the amplitude, not against dBm.
    """
    pout = np.array([step.pout_dbm for step in steps])
    above = np.flatnonzero(pout >= pout_dbm)
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"no two steps of the sweep lie around {pout_dbm:g} dBm output "
                           f"({pout[0]:.2f} to {pout[-1]:.2f} dBm)")
    after = int(above[0])
    before = after - 1
    amplitude = 10 ** (pout / 20)
    fraction = (10 ** (pout_dbm / 20) - amplitude[before]) / (amplitude[after] - amplitude[before])

    def between(reading):
        return reading(steps[before]) + fraction * (reading(steps[after]) - reading(steps[before]))

    # the drive there, on the gain in dB
    in_db = (pout_dbm - pout[before]) / (pout[after] - pout[before])
    pin = steps[before].pin_dbm + in_db * (steps[after].pin_dbm - steps[before].pin_dbm)
    return {
        "ptotal_0dbm_mw": between(lambda step: step.vdd_mw + step.vddl_mw),
        "pvddl_0dbm_mw": between(lambda step: step.vddl_mw),
        "pin_0dbm_dbm": pin,
    }


def sweep_figures(path):
    steps = sweep.read_sweep(path)
    found = sweep.compression(steps)
    figures = sweep.sweep_figures(steps, found)
    figures |= power_at_output(steps, 0.0)
    gains = [step.gain_db for step in steps[:found.index]]
    figures["expansion_db"] = max(0.0, max(gains) - found.gain_ss_db)
    return figures, found


def flip_figures(path, found):
    """Drive and output of every window, and the full range's compression at the reduced input P1dB."""
    blocks = waves.read_blocks(path, FLIP_COLUMNS)
    if len(blocks) != len(WINDOWS):
        raise MeasureError(f"{path} holds {len(blocks)} windows, not {len(WINDOWS)}")
    drive = sweep.stress_dbm(found)
    wanted = {"full_small": drive + SMALL_DB, "full_under": drive + UNDER_DB}
    figures = {}
    gains = {}
    for name, block in zip(WINDOWS, blocks):
        time = block["time"]
        level = sweep.check_drive(time, block["src"], wanted.get(name, drive), f"the flip run's {name} window")
        pout = waves.load_dbm(waves.harmonic(time, block["out"]))
        gains[name] = pout - level
        figures[f"pout_{name}_dbm"] = pout
    figures["full_compression_db"] = gains["full_small"] - gains["full_under"]
    figures["flip_drive_dbm"] = drive
    for name in ("reduced", "reduced_again"):
        figures[f"g1b_{name}_v"] = float(np.max(blocks[WINDOWS.index(name)]["g1b"]))
    return figures


def measure(folder=None):
    folder = Path(folder) if folder else waves.run_folder()
    flip = os.environ.get("SIGNOFF_FLIP", "0")
    try:
        flip = float(flip) > 0
    except ValueError:
        raise MeasureError(f"SIGNOFF_FLIP is '{flip}', not a number") from None

    figures, found = sweep_figures(folder / "sweep.txt")
    if flip:
        figures |= flip_figures(folder / "flip.txt", found)
        figures |= stress.stress_figures(stress.device_peaks(folder / "peaks.txt"))
    elif (folder / "flip.txt").exists():
        raise MeasureError("flip.txt is there, but the run was not asked for the flip")
    return figures


if __name__ == "__main__":
    sys.exit(waves.run(measure))
