#!/usr/bin/env python3
"""Loop gains of the driver and of its rail regulator, each from two AC current injections.

For each loop the deck injects 1 A on the driving side of a known series resistor (a), then on
the gate side (b), and once into b at 1 Hz, where the gate takes no current, so the drop gives
the resistance. From the two sets of node voltages we rebuild the network with the wire cut
between the resistor and the gate, and take T there by Middlebrook's voltage and current
injection ratios. The driver loop is cut at XMN's gate resistor, the rail loop at the resistor
between the error amplifier and the header gate.
"""

import math
import sys
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError

VECTORS = ("feedback", "gate")
LOW_HZ = 10e6
HIGH_HZ = 20e9

# file prefix and lowest frequency of each loop; the rail loop crosses over far below RF
LOOPS = {"driver": ("loop", LOW_HZ), "rail": ("rail", 10e3)}


def read_complex(path, names=VECTORS):
    """Frequency and complex vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header = lines[0]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise MeasureError(f"{path}: '{' '.join(header)[:60]}' is not a header of complex vectors")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a data line is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: the rows do not fit the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise in every row")
    vectors = {}
    for column in range(1, len(header), 2):
        if header[column] != header[column + 1]:
            raise MeasureError(f"{path}: {header[column]} has no imaginary column")
        vectors[header[column]] = table[:, column] + 1j * table[:, column + 1]
    if missing := [name for name in names if name not in vectors]:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return table[:, 0], vectors


def gate_resistance(path):
    """XRG from the 1 Hz injection into the gate: all of that current flows through XRG."""
    freq, vectors = read_complex(path)
    if freq.size != 1 or freq[0] > 10.0:
        raise MeasureError(f"{path}: expected one point at 10 Hz or below")
    drop = complex(vectors["gate"][0] - vectors["feedback"][0])
    if not drop.real > 0 or abs(drop.imag) > 1e-6 * drop.real:
        raise MeasureError(f"{path}: XRG reads {drop:.4g} ohm")
    return drop.real


def loop_gain(into_feedback, into_gate, resistance):
    """T at the cut between XRG and the gate.

    into_feedback and into_gate are the (feedback, gate) node voltages for 1 A into each node.
    T is positive at low frequency for negative feedback, so the margin is the least |1 + T|.
    """
    closed = np.empty((len(into_feedback[0]), 2, 2), dtype=complex)
    closed[:, 0, 0], closed[:, 1, 0] = into_feedback
    closed[:, 0, 1], closed[:, 1, 1] = into_gate
    cut = np.linalg.inv(closed) - np.array([[1, -1], [-1, 1]]) / resistance
    y_aa, y_ab, y_ba, y_bb = cut[:, 0, 0], cut[:, 0, 1], cut[:, 1, 0], cut[:, 1, 1]

    # two-port of the cut: port F is the gate, port R is XRG's free end
    through = 1 + resistance * y_aa
    ff = y_bb - resistance * y_ba * y_ab / through
    fr = y_ba / through
    rf = y_ab / through
    rr = y_aa / through

    # 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) with Tv = (ff + rf)/(fr + rr) and Ti = (rf + rr)/(ff + fr),
    # both currents taken along the wire. It reduces to the line below, which gives T = 0 for a
    # passive network and T = Tv when the gate takes no current.
    return (rf - fr) / (ff + 2 * fr + rr)


def modulus_margin(freq, gain, low=LOW_HZ, high=HIGH_HZ):
    """Least |1 + T| over [low, high] and its frequency. The sweep must reach both ends."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size == 0 or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep does not cover {low:.3g} to {high:.3g} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    distance = np.abs(1 + gain[inside])
    if not np.all(np.isfinite(distance)):
        raise MeasureError("the loop gain is not finite inside the band")
    worst = int(np.argmin(distance))
    return float(distance[worst]), float(freq[inside][worst])


def cut_loop(folder, prefix, low):
    """Least |1 + T|, its frequency and the series resistance of one loop's three files."""
    resistance = gate_resistance(folder / f"{prefix}_dc.txt")
    freq, into_feedback = read_complex(folder / f"{prefix}_a.txt")
    freq_gate, into_gate = read_complex(folder / f"{prefix}_b.txt")
    if freq.shape != freq_gate.shape or not np.allclose(freq, freq_gate, rtol=1e-9, atol=0):
        raise MeasureError(f"the two {prefix} injections were swept over different frequencies")
    try:
        gain = loop_gain((into_feedback["feedback"], into_feedback["gate"]),
                         (into_gate["feedback"], into_gate["gate"]), resistance)
    except np.linalg.LinAlgError:
        raise MeasureError(f"the {prefix} node voltages give a singular network") from None
    margin, at = modulus_margin(freq, gain, low=low)
    if not math.isfinite(margin):
        raise MeasureError("no margin")
    return margin, at, resistance


def measure(folder=None):
    folder = Path(folder) if folder else waves.run_folder()
    figures = {}
    for name, (prefix, low) in LOOPS.items():
        margin, at, resistance = cut_loop(folder, prefix, low)
        figures[f"{name}_margin"] = margin
        figures[f"{name}_margin_mhz"] = at / 1e6
        figures[f"{name}_resistor_ohm"] = resistance
    figures["margin"] = min(figures[f"{name}_margin"] for name in LOOPS)
    return figures


if __name__ == "__main__":
    sys.exit(waves.run(measure))
