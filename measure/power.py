#!/usr/bin/env python3
"""Figures of the power testbench: compression, efficiency, harmonic, swing and stress."""

import sys
from pathlib import Path

import stress
import sweep
import waves


def measure(folder=None):
    folder = Path(folder) if folder else waves.run_folder()
    steps = sweep.read_sweep(folder / "sweep.txt")
    found = sweep.compression(steps)
    figures = sweep.sweep_figures(steps, found)

    drive = waves.read_table(folder / "stress_drive.txt", ("time", "src", "out"))
    figures["pin_stress_dbm"] = sweep.check_drive(drive["time"], drive["src"], sweep.stress_dbm(found), "the stress run")
    figures["pout_stress_dbm"] = waves.load_dbm(waves.harmonic(drive["time"], drive["out"]))

    figures |= stress.stress_figures(stress.device_peaks(folder / "peaks.txt"))
    figures |= idle_figures(folder / "idle.txt")
    return figures


def idle_figures(path):
    """Driver rail and stack current over the last cycles of the first, smallest step."""
    idle = waves.read_table(path, ("time", "vdrv", "istack"))
    stack_ma = 1e3 * waves.period_mean(idle["time"], idle["istack"])
    if stack_ma <= 0:
        raise waves.MeasureError(f"{path}: the stack draws {stack_ma:.4g} mA, so the choke ammeter's sign is swapped")
    return {"vdrv_idle_v": waves.period_mean(idle["time"], idle["vdrv"]), "stack_idle_ma": stack_ma}


if __name__ == "__main__":
    sys.exit(waves.run(measure))
