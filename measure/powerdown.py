#!/usr/bin/env python3
"""Figures of the powerdown testbench: stress through the disable and enable edges, and the rails' current in between."""

import math
import sys
from pathlib import Path

import numpy as np

import stress
import sweep
import waves
from waves import MeasureError

CURRENT_COLUMNS = ("time", "src", "idd", "iddl", "hg", "vdrv")

# The run ends well after the enable edge, where the output must be back within this of its level
# before the disable edge. A run that ends before then has not shown the whole enable transient.
RETURN_DB = 0.5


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

    drive = waves.read_table(folder / "stress_drive.txt", ("time", "src", "out"))
    figures["pin_stress_dbm"] = sweep.check_drive(drive["time"], drive["src"], sweep.stress_dbm(found), "the powerdown run")
    figures |= stress.stress_figures(stress.device_peaks(folder / "peaks_powerdown.txt"))
    figures |= enable_figures(folder, sweep.stress_dbm(found), waves.harmonic(drive["time"], drive["out"]))
    if figures["vstress_enable_v"] < figures["vstress_v"]:
        raise MeasureError("the whole run's peak is below the peak up to the enable edge, which is part of it")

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


def enable_figures(folder, stress_dbm, out_before):
    """Peaks over the whole run, and the output after the enable edge against the output before pd rose."""
    blocks = waves.read_blocks(folder / "enable.txt", ("time", "src"))
    if len(blocks) != 2:
        raise MeasureError(f"enable.txt holds {len(blocks)} blocks, not the enable edge's and the last window")
    edge, last = blocks
    if "out" not in last:
        raise MeasureError("enable.txt: the last window has no column out")
    sweep.check_drive(edge["time"], edge["src"], stress_dbm, "the enable edge")
    sweep.check_drive(last["time"], last["src"], stress_dbm, "the end of the enabled run")
    back_db = waves.load_dbm(waves.harmonic(last["time"], last["out"])) - waves.load_dbm(out_before)
    if abs(back_db) > RETURN_DB:
        raise MeasureError(f"the output at the end is {back_db:+.2f} dB from its level before power-down, so the amplifier had not come back")
    peaks = stress.device_peaks(folder / "peaks.txt")
    figures = {f"vpk_enable_{device}": value for device, value in peaks.items()}
    figures["vstress_enable_v"] = max(peaks.values())
    figures["pout_back_db"] = back_db
    return figures


if __name__ == "__main__":
    sys.exit(waves.run(measure))
