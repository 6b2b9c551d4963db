"""Waveform files and the signal arithmetic that the post scripts share."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LOAD_OHMS = 50.0
SOURCE_OHMS = 50.0
FREQ_HZ = 2.44e9

NAME = re.compile(r"[A-Za-z_][\w.#]*")


class MeasureError(Exception):
    """A figure that can't be measured from what the testbench wrote."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_blocks(path, names=()):
    """Every block of a wrdata file as {vector: column}.

    wrdata with wr_vecnames writes a header line, and with appendwrite each append adds a
    header and a block of its own, so a file holds one block per write.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    blocks, header, rows = [], None, []

    def close():
        if header is None:
            return
        if not rows:
            raise MeasureError(f"{path}: the block under '{' '.join(header)}' has no rows")
        table = np.array(rows)
        block = {name: table[:, column] for column, name in enumerate(header)}
        if np.any(np.diff(table[:, 0]) <= 0):
            raise MeasureError(f"{path}: the scale {header[0]} does not rise in every row")
        if missing := [name for name in names if name not in block]:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        blocks.append(block)

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if all(NAME.fullmatch(word) and not _is_number(word) for word in words):
            close()
            header, rows = words, []
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()[:60]}' is neither a header nor numbers") from None
        if header is None or len(values) != len(header) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: '{line.strip()[:60]}' does not fit the header")
        rows.append(values)
    close()
    if not blocks:
        raise MeasureError(f"{path} holds no data")
    return blocks


def read_table(path, names=()):
    """The one block of a wrdata file."""
    blocks = read_blocks(path, names)
    if len(blocks) != 1:
        raise MeasureError(f"{path} holds {len(blocks)} blocks, not one")
    return blocks[0]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def last_cycles(time, values, freq=FREQ_HZ, cycles=10):
    """The samples of the last whole cycles, with a point added exactly at the window's start."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    start = time[-1] - cycles / freq
    if time[0] > start + 1e-6 / freq:
        raise MeasureError(f"the window needs {cycles} cycles, and the data hold {(time[-1] - time[0]) * freq:.2f}")
    inside = time > start
    return np.concatenate([[start], time[inside]]), np.concatenate([[np.interp(start, time, values)], values[inside]])


def harmonic(time, values, freq=FREQ_HZ, order=1, cycles=10):
    """Complex peak amplitude of one harmonic over the last whole cycles.

    The trapezoid rule is exact on a uniform grid with a whole number of samples a cycle,
    and still good to second order on the simulator's own time points.
    """
    time, values = last_cycles(time, values, freq, cycles)
    turn = np.exp(-2j * np.pi * order * freq * time)
    return 2 * (integral(time, values * turn.real) + 1j * integral(time, values * turn.imag)) / (time[-1] - time[0])


def period_mean(time, values, freq=FREQ_HZ, cycles=10):
    """Mean over the last whole cycles, so an RF ripple adds nothing."""
    time, values = last_cycles(time, values, freq, cycles)
    return integral(time, values) / (time[-1] - time[0])


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"a power of {watts:g} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def load_dbm(amplitude, ohms=LOAD_OHMS):
    """Level of a sine of this peak amplitude in a resistor."""
    return dbm(abs(amplitude) ** 2 / (2 * ohms))


def source_dbm(amplitude, ohms=SOURCE_OHMS):
    """Available power of a source with this open-circuit peak amplitude."""
    return dbm(abs(amplitude) ** 2 / (8 * ohms))


def source_amplitude(level_dbm, ohms=SOURCE_OHMS):
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (level_dbm / 10))


def settle_time(time, values, final, tolerance=0.02):
    """Time of the last sample outside the band of tolerance times final around final."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("a final value of 0 leaves no band to settle in")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError("the signal is still outside its band at the end of the data")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def final_value(time, values, span, tolerance=0.02):
    """Mean of the last span seconds, which must move by under a quarter of the settling band."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time[-1] - time[0] < span:
        raise MeasureError(f"the data hold {time[-1] - time[0]:.4g} s, less than the {span:.4g} s of the final window")
    tail = values[time >= time[-1] - span]
    final = float(tail.mean())
    if np.ptp(tail) > abs(final) * tolerance / 4:
        raise MeasureError(f"the signal still moves by {np.ptp(tail):.4g} in its final window, so it has not settled")
    return final


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(measure, argv=None):
    """Print the figures of measure(), or say why there are none and return 1."""
    try:
        report(measure(*(argv if argv is not None else sys.argv[1:])))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
