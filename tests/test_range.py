import math

import numpy as np
import pytest

import range as range_bench
from waves import MeasureError

LEVELS = (-30, -24, -18, -14, -12, -11, -10, -9, -8, -7, -6)
GAIN_DB = 10.0
IDLE_A = 0.004
PER_VOLT_A = 0.01


def out_volts(pin_dbm, gain):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** ((pin_dbm + gain) / 10))


def knee(pin_dbm):
    """10 dB up to -9 dBm in, then half a dB less for every dB more: 1 dB down at -7 dBm in."""
    return GAIN_DB - 0.5 * max(0.0, pin_dbm + 9.0)


def write_sweep(bench, gain=knee, levels=LEVELS):
    """Steps whose stack current rises linearly with the output's amplitude."""
    steps = []
    for n, level in enumerate(levels):
        amplitude = out_volts(level, gain(level))
        steps.append(bench.step(level, gain(level), start=n * 100e-9, idd=IDLE_A + PER_VOLT_A * amplitude))
    return bench.write("sweep.txt", *steps)


def write_flip(bench, drive_dbm, gains=(10.0, 8.0, 6.0, 2.0, 6.0, 2.0, -40.0), levels=None):
    levels = levels or (drive_dbm - 20, drive_dbm - 3) + (drive_dbm,) * 5
    blocks = []
    for n, (level, gain) in enumerate(zip(levels, gains)):
        time = bench.cycles(12, n * 100e-9)
        blocks.append({"time": time, "src": bench.sine(time, bench.source_volts(level)),
                       "out": bench.sine(time, out_volts(level, gain), phase=1.0),
                       "idd": np.full(time.size, 0.01), "iddl": np.full(time.size, 0.003),
                       "g1b": 0.02 + bench.sine(time, 0.01), "low_s": np.full(time.size, 1.32)})
    return bench.write("flip.txt", *blocks)


def write_peaks(bench):
    columns = {"index": [0.0]}
    for device, peaks in {"m1": (0.9, 1.1, 0.7), "m1b": (0.1, 1.2, 0.7), "invpb": (1.0, 1.25, 0.3)}.items():
        columns |= {f"{device}_{pair}": [value] for pair, value in zip(("gs", "gd", "ds"), peaks)}
    bench.write("peaks.txt", columns)


def test_power_at_0_dbm_follows_the_output_amplitude(bench):
    write_sweep(bench)
    figures, found = range_bench.sweep_figures(bench.folder / "sweep.txt")

    # 0 dBm out at -10 dBm in, on a step
    amplitude = math.sqrt(2 * 50 * 1e-3)
    assert figures["ptotal_0dbm_mw"] == pytest.approx(1e3 * (1.8 * (IDLE_A + PER_VOLT_A * amplitude) + 1.2 * 0.005), rel=1e-3)
    assert figures["pvddl_0dbm_mw"] == pytest.approx(6.0, rel=1e-3)
    assert figures["pin_0dbm_dbm"] == pytest.approx(-10.0, abs=1e-3)
    assert found.pin_dbm == pytest.approx(-7.0, abs=1e-3)
    assert figures["p1db_dbm"] == pytest.approx(2.0, abs=1e-3)


def test_power_between_steps_is_read_on_the_amplitude(bench):
    # 0 dBm out lies between -11 and -10 dBm in when the gain is 10.5 dB
    write_sweep(bench, gain=lambda level: knee(level) + 0.5)
    figures, _ = range_bench.sweep_figures(bench.folder / "sweep.txt")
    amplitude = math.sqrt(2 * 50 * 1e-3)
    assert figures["ptotal_0dbm_mw"] == pytest.approx(1e3 * (1.8 * (IDLE_A + PER_VOLT_A * amplitude) + 1.2 * 0.005), rel=1e-3)
    assert figures["pin_0dbm_dbm"] == pytest.approx(-10.5, abs=0.05)


def test_expansion_before_compression_is_reported(bench):
    write_sweep(bench, gain=lambda level: knee(level) + (1.5 if -12 <= level <= -9 else 0.0))
    figures, _ = range_bench.sweep_figures(bench.folder / "sweep.txt")
    assert figures["expansion_db"] == pytest.approx(1.5, abs=1e-3)


def test_a_sweep_that_never_reaches_0_dbm_fails(bench):
    write_sweep(bench, gain=lambda level: knee(level) - 12.0)
    with pytest.raises(MeasureError, match="0 dBm output"):
        range_bench.sweep_figures(bench.folder / "sweep.txt")


def test_flip_run_figures(bench, monkeypatch):
    write_sweep(bench)
    write_flip(bench, -7.0 + 3.0)
    write_peaks(bench)
    monkeypatch.setenv("SIGNOFF_FLIP", "1")
    figures = range_bench.measure(bench.folder)
    assert figures["full_compression_db"] == pytest.approx(2.0, abs=1e-3)
    assert figures["flip_drive_dbm"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["pout_reduced_dbm"] == pytest.approx(-4.0 + 2.0, abs=1e-3)
    assert figures["pout_powerdown_dbm"] == pytest.approx(-44.0, abs=1e-3)
    assert figures["vstress_v"] == pytest.approx(1.25)
    assert figures["vpk_m1b"] == pytest.approx(1.2)


def test_full_range_that_compresses_later_reads_negative(bench):
    write_sweep(bench)
    write_flip(bench, -4.0, gains=(8.0, 10.0, 6.0, 2.0, 6.0, 2.0, -40.0))
    figures = range_bench.flip_figures(bench.folder / "flip.txt", range_bench.sweep_figures(bench.folder / "sweep.txt")[1])
    assert figures["full_compression_db"] == pytest.approx(-2.0, abs=1e-3)


def test_a_window_at_the_wrong_drive_fails(bench):
    write_sweep(bench)
    write_flip(bench, -4.0, levels=(-24.0, -7.0, -4.0, -4.0, -3.0, -4.0, -4.0))
    with pytest.raises(MeasureError, match="full_again"):
        range_bench.flip_figures(bench.folder / "flip.txt", range_bench.sweep_figures(bench.folder / "sweep.txt")[1])


def test_a_flip_run_short_of_a_window_fails(bench):
    write_sweep(bench)
    write_flip(bench, -4.0, gains=(10.0, 8.0, 6.0, 2.0, 6.0, 2.0))
    with pytest.raises(MeasureError, match="6 windows"):
        range_bench.flip_figures(bench.folder / "flip.txt", range_bench.sweep_figures(bench.folder / "sweep.txt")[1])


@pytest.mark.parametrize("missing", ["flip.txt", "peaks.txt"])
def test_a_flip_run_without_its_files_fails(bench, monkeypatch, missing):
    write_sweep(bench)
    write_flip(bench, -4.0)
    write_peaks(bench)
    (bench.folder / missing).unlink()
    monkeypatch.setenv("SIGNOFF_FLIP", "1")
    with pytest.raises(MeasureError, match="missing"):
        range_bench.measure(bench.folder)


def test_a_flip_file_in_a_sweep_run_fails(bench, monkeypatch):
    write_sweep(bench)
    write_flip(bench, -4.0)
    monkeypatch.delenv("SIGNOFF_FLIP", raising=False)
    with pytest.raises(MeasureError, match="not asked"):
        range_bench.measure(bench.folder)


def test_a_garbled_flip_setting_fails(bench, monkeypatch):
    write_sweep(bench)
    monkeypatch.setenv("SIGNOFF_FLIP", "yes")
    with pytest.raises(MeasureError, match="SIGNOFF_FLIP"):
        range_bench.measure(bench.folder)
