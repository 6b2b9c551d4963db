#!/usr/bin/env python3
"""Figures of the function testbench: quiet output after enable, bias turn-on, output power at the stated drive."""

import sys
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError

IDLE_SPAN_S = 100e-9
FINAL_SPAN_S = 10e-9


def idle_dbm(time, out):
    """Power into the load over the last 100 ns, after the best straight line is taken out.

    The simulator's time points are uneven, so the fit and the mean square are both weighted
    by the time that each point stands for.
    """
    time, out = np.asarray(time, float), np.asarray(out, float)
    if time[-1] - time[0] < IDLE_SPAN_S * 0.999:
        raise MeasureError(f"the idle window holds {1e9 * (time[-1] - time[0]):.2f} ns, less than 100 ns")
    keep = time >= time[-1] - IDLE_SPAN_S
    time, out = time[keep] - time[-1], out[keep]
    weight = np.gradient(time) if time.size > 2 else np.ones(time.size)
    line = np.polyfit(time, out, 1, w=np.sqrt(weight))
    residue = out - np.polyval(line, time)
    return waves.dbm(waves.integral(time, residue**2) / (time[-1] - time[0]) / waves.LOAD_OHMS)


def falling_edge(time, pd):
    """Time at which pd first falls through half its starting level."""
    start = pd[0]
    if start <= 0:
        raise MeasureError("pd does not start high")
    below = np.flatnonzero(pd < start / 2)
    if not below.size or below[0] == 0:
        raise MeasureError("pd never falls")
    index = below[0]
    return float(np.interp(start / 2, [pd[index], pd[index - 1]], [time[index], time[index - 1]]))


def turn_on_ns(bias):
    """From pd's fall until every bias node stays within 2% of its value before the tone."""
    edge = falling_edge(bias["time"], bias["pd"])
    after = bias["time"] >= edge
    settled = []
    for name in ("g1", "vbp"):
        final = waves.final_value(bias["time"], bias[name], FINAL_SPAN_S)
        settled.append(waves.settle_time(bias["time"][after], bias[name][after], final))
    return 1e9 * (max(settled) - edge)


def measure(folder=None):
    folder = Path(folder) if folder else waves.run_folder()
    idle = waves.read_table(folder / "idle.txt", ("time", "out"))
    tone = waves.read_table(folder / "tone.txt", ("time", "src", "out"))
    bias = waves.read_table(folder / "bias.txt", ("time", "pd", "g1", "vbp"))
    return {
        "idle_dbm": idle_dbm(idle["time"], idle["out"]),
        "pin_dbm": waves.source_dbm(waves.harmonic(tone["time"], tone["src"])),
        "pout_dbm": waves.load_dbm(waves.harmonic(tone["time"], tone["out"])),
        "on_ns": turn_on_ns(bias),
    }


if __name__ == "__main__":
    sys.exit(waves.run(measure))
