import math

import numpy as np
import pytest

import waves
from waves import MeasureError


def test_harmonics_of_a_known_signal(bench):
    time = bench.cycles(12)
    volts = 0.1 + bench.sine(time, 0.3, phase=0.7) + bench.sine(time, 0.03, order=2) + bench.sine(time, 0.01, order=3)
    assert abs(waves.harmonic(time, volts)) == pytest.approx(0.3, rel=1e-6)
    assert abs(waves.harmonic(time, volts, order=2)) == pytest.approx(0.03, rel=1e-6)
    assert abs(waves.harmonic(time, volts, order=3)) == pytest.approx(0.01, rel=1e-5)


def test_harmonic_on_uneven_time_points(bench):
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 12 * 1 / 2.44e9, 2000))
    assert abs(waves.harmonic(time, bench.sine(time, 0.5))) == pytest.approx(0.5, rel=2e-3)


def test_period_mean_ignores_the_ripple(bench):
    time = bench.cycles(12)
    assert waves.period_mean(time, 5e-3 + bench.sine(time, 30e-3, phase=0.4)) == pytest.approx(5e-3, rel=1e-6)


def test_window_longer_than_the_data(bench):
    with pytest.raises(MeasureError, match="cycles"):
        waves.harmonic(bench.cycles(8), np.zeros(321))


def test_levels():
    assert waves.load_dbm(1.0) == pytest.approx(10.0)
    assert waves.source_dbm(2.0) == pytest.approx(10.0)
    assert waves.source_dbm(waves.source_amplitude(-7.25)) == pytest.approx(-7.25)
    with pytest.raises(MeasureError):
        waves.dbm(0.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 20001)
    volts = 0.5 * (1 - np.exp(-time / 10e-9))
    assert waves.settle_time(time, volts, 0.5) == pytest.approx(10e-9 * math.log(50), rel=1e-3)
    assert waves.settle_time(time, 1 - volts, 0.5) == pytest.approx(10e-9 * math.log(50), rel=1e-3)


def test_settle_time_needs_a_band_and_an_end():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="no band"):
        waves.settle_time(time, time, 0.0)
    with pytest.raises(MeasureError, match="still outside"):
        waves.settle_time(time, time * 1e6, 0.5)


def test_final_value_must_be_settled():
    time = np.linspace(0, 100e-9, 101)
    assert waves.final_value(time, np.full(101, 0.4), 10e-9) == pytest.approx(0.4)
    with pytest.raises(MeasureError, match="still moves"):
        waves.final_value(time, time * 1e7, 10e-9)


def test_blocks_of_an_appended_file(bench):
    path = bench.write("two.txt", {"time": [0.0, 1.0], "a": [1.0, 2.0]}, {"time": [2.0, 3.0, 4.0], "a": [5.0, 6.0, 7.0]})
    blocks = waves.read_blocks(path, ("a",))
    assert [list(block["a"]) for block in blocks] == [[1.0, 2.0], [5.0, 6.0, 7.0]]
    with pytest.raises(MeasureError, match="not one"):
        waves.read_table(path)
    with pytest.raises(MeasureError, match="no column b"):
        waves.read_blocks(path, ("b",))


@pytest.mark.parametrize("text, complaint", [
    ("", "no data"),
    (" time a\n", "no rows"),
    (" time a\n 0 1\n 1 2 3\n", "does not fit"),
    (" time a\n 0 1\n 1 nan\n", "does not fit"),
    (" time a\n 0 1\n 1 2x\n", "neither"),
    (" 0 1\n 1 2\n", "does not fit"),
    (" time a\n 1 1\n 0 2\n", "does not rise"),
])
def test_garbled_files_fail(bench, text, complaint):
    (bench.folder / "bad.txt").write_text(text)
    with pytest.raises(MeasureError, match=complaint):
        waves.read_blocks(bench.folder / "bad.txt")


def test_missing_file_fails(bench):
    with pytest.raises(MeasureError, match="missing"):
        waves.read_blocks(bench.folder / "absent.txt")


def test_report_refuses_a_non_number(capsys):
    with pytest.raises(MeasureError):
        waves.report({"good": 1.0, "bad": math.nan})
    assert capsys.readouterr().out == ""


def test_run_folder_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        waves.run_folder()
