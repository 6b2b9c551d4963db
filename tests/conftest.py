"""Puts measure/ on the path and writes wrdata files the way ngspice does."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

FREQ = 2.44e9
PERIOD = 1 / FREQ


class Bench:
    """A run folder with the files that a deck would leave in it."""

    def __init__(self, folder):
        self.folder = folder

    def write(self, name, *blocks):
        with open(self.folder / name, "w") as stream:
            for block in blocks:
                stream.write(" ".join(f"{column:<15}" for column in block) + "\n")
                for row in zip(*block.values()):
                    stream.write(" ".join(f"{value: .8e}" for value in np.atleast_1d(row)) + "\n")
        return self.folder / name

    @staticmethod
    def cycles(count, start=0.0, points=40):
        return start + np.arange(count * points + 1) * PERIOD / points

    @staticmethod
    def sine(time, amplitude, order=1, phase=0.0):
        return amplitude * np.sin(2 * np.pi * order * FREQ * time + phase)

    @staticmethod
    def source_volts(pin_dbm):
        return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))

    @staticmethod
    def load_volts(pout_dbm):
        return math.sqrt(2 * 50 * 1e-3 * 10 ** (pout_dbm / 10))

    SWEEP_DBM = (-30, -24, -18, -14, -12, -11, -10, -9, -8, -7, -6)

    @staticmethod
    def knee_gain(pin_dbm):
        """15 dB up to -10.3 dBm in, then half a dB less for every dB more, so 1 dB down at exactly -8.3 dBm."""
        return 15.0 - 0.5 * max(0.0, pin_dbm + 10.3)

    def sweep(self, gain=None, levels=SWEEP_DBM, **step):
        gain = gain or self.knee_gain
        return self.write("sweep.txt", *(self.step(level, gain(level), start=n * 100e-9, **step) for n, level in enumerate(levels)))

    def step(self, pin_dbm, gain_db, start=0.0, idd=0.02, iddl=0.005, h2_dbc=-20.0, swing=(0.2, 0.25, 0.3)):
        """One sweep step of 12 cycles with a known drive, gain, second harmonic, supply current and swing."""
        time = self.cycles(12, start)
        out = self.load_volts(pin_dbm + gain_db)
        d1 = self.sine(time, swing[0])
        d2 = d1 + self.sine(time, swing[1], phase=0.3)
        return {
            "time": time,
            "src": self.sine(time, self.source_volts(pin_dbm)),
            "out": self.sine(time, out, phase=2.0) + self.sine(time, out * 10 ** (h2_dbc / 20), order=2),
            "idd": idd + self.sine(time, 0.4 * idd, phase=1.0),
            "iddl": iddl + self.sine(time, 0.2 * iddl, order=2),
            "vdd": np.full(time.size, 1.8),
            "vddl": np.full(time.size, 1.2),
            "d1": 0.6 + d1,
            "d2": 1.2 + d2,
            "drain": 1.8 + d2 + self.sine(time, swing[2], phase=0.5),
        }


@pytest.fixture
def bench(tmp_path):
    return Bench(tmp_path)
