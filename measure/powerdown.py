#!/usr/bin/env python3
"""Figures of the powerdown testbench: stress through the disable edge, and the rails' current after it."""

import math
import sys
from pathlib import Path

import numpy as np

import stress
import sweep
import waves
from waves import MeasureError

CURRENT_COLUMNS = ("time", "src", "idd", "iddl", "hg", "vdrv")


def whole_cycles(time):
    return math.floor((time[-1] - time[0]) * waves.FREQ_HZ + 1e-6)


def rail_current_ua(block):
    """Current from both rails, averaged over every whole RF period of the block."""
    cycles = whole_cycles(block["time"])
    if cycles < 1:
        raise MeasureError("the current window is shorter than one RF period")
    return 1e6 * waves.period_mean(block["time"], block["idd"] + block["iddl"], cycles=cycles)


def measure(folder=None):
    folder = Path(folder) if folder else waves.run_folder()
    found = sweep.compression(sweep.read_sweep(folder / "sweep.txt"))
    figures = {"pin1db_dbm": found.pin_dbm}

    drive = waves.read_table(folder / "stress_drive.txt", ("time", "src"))
    figures["pin_stress_dbm"] = sweep.check_drive(drive["time"], drive["src"], sweep.stress_dbm(found), "the powerdown run")
    figures |= stress.stress_figures(stress.device_peaks(folder / "peaks.txt"))

    blocks = waves.read_blocks(folder / "current.txt", CURRENT_COLUMNS)
    if len(blocks) != 2:
        raise MeasureError(f"current.txt holds {len(blocks)} blocks, not the driven and the undriven window")
    driven, undriven = blocks
    sweep.check_drive(driven["time"], driven["src"], sweep.stress_dbm(found), "the powered-down window")
    if abs(waves.harmonic(undriven["time"], undriven["src"])) > 1e-6:
        raise MeasureError("the drive is still on in the undriven window")
    figures["idd_ua"] = rail_current_ua(driven)
    figures["idd_off_ua"] = rail_current_ua(undriven)
    figures["hg_v"] = float(np.mean(driven["hg"]))
    figures["vdrv_v"] = float(np.mean(driven["vdrv"]))
    return figures


if __name__ == "__main__":
    sys.exit(waves.run(measure))
