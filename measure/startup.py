#!/usr/bin/env python3
"""Figures of the startup testbench: bias settling after the rails ramp, and the disabled amplifier staying off."""

import sys
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError

BIAS_NODES = ("in", "vbp", "vdrv", "g1")
FINAL_SPAN_S = 100e-9


def ramp_start(time, rail):
    final = rail[-1]
    low = np.flatnonzero(rail <= 1e-3 * final)
    if final <= 0 or not low.size or low[0] != 0:
        raise MeasureError("the rail does not ramp up from zero")
    return float(time[low[-1]])


def window_mean(time, values, span=FINAL_SPAN_S):
    if time[-1] - time[0] < span:
        raise MeasureError("the run is shorter than the final window")
    inside = time >= time[-1] - span
    return waves.integral(time[inside], values[inside]) / (time[inside][-1] - time[inside][0])


def settle_figures(table):
    start = ramp_start(table["time"], table["vdd"])
    figures = {}
    for name in BIAS_NODES:
        final = waves.final_value(table["time"], table[name], FINAL_SPAN_S)
        figures[f"settle_{name}_ns"] = 1e9 * (waves.settle_time(table["time"], table[name], final) - start)
    figures["settle_ns"] = max(figures.values())
    if figures["settle_ns"] * 1e-9 > table["time"][-1] - FINAL_SPAN_S - start:
        raise MeasureError("the bias settles inside the final window, so the run is too short to judge it")
    figures["on_stack_ma"] = 1e3 * window_mean(table["time"], table["istack"])
    figures["sink_ua"] = 1e6 * window_mean(table["time"], table["isink"])
    return figures


def off_figures(table):
    ramp_start(table["time"], table["vdd"])
    return {
        "off_stack_ua": 1e6 * window_mean(table["time"], table["istack"]),
        "off_idd_ua": 1e6 * window_mean(table["time"], table["idd"] + table["iddl"]),
        "off_g1_mv": 1e3 * window_mean(table["time"], table["g1"]),
    }


def measure(folder=None):
    folder = Path(folder) if folder else waves.run_folder()
    enabled = waves.read_table(folder / "startup_on.txt", ("time", "vdd", "istack", *BIAS_NODES, "isink"))
    disabled = waves.read_table(folder / "startup_off.txt", ("time", "vdd", "istack", "idd", "iddl", "g1"))
    return settle_figures(enabled) | off_figures(disabled)


if __name__ == "__main__":
    sys.exit(waves.run(measure))
