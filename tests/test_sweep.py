import math

import pytest

import sweep
import waves
from waves import MeasureError


def test_compression_of_a_known_curve(bench):
    steps = sweep.read_sweep(bench.sweep())
    found = sweep.compression(steps)
    figures = sweep.sweep_figures(steps, found)
    assert found.gain_ss_db == pytest.approx(15.0, abs=1e-4)
    assert figures["pin1db_dbm"] == pytest.approx(-8.3, abs=1e-3)
    assert figures["p1db_dbm"] == pytest.approx(5.7, abs=1e-3)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=1e-3)


def test_rail_power_and_efficiency(bench):
    steps = sweep.read_sweep(bench.sweep(idd=0.02, iddl=0.005))
    figures = sweep.sweep_figures(steps, sweep.compression(steps))
    assert figures["pdd_mw"] == pytest.approx(36.0, rel=1e-5)
    assert figures["ptotal_mw"] == pytest.approx(42.0, rel=1e-5)
    assert figures["eff_pct"] == pytest.approx(100 * 10 ** 0.57 / 36.0, rel=3e-3)


@pytest.mark.parametrize("swing", [(0.2, 0.25, 0.3), (0.3, 0.25, 0.2)])
def test_swing_across_the_stack(bench, swing):
    steps = sweep.read_sweep(bench.sweep(swing=swing))
    figures = sweep.sweep_figures(steps, sweep.compression(steps))
    assert [figures[f"vds{n}_amp"] for n in (1, 2, 3)] == pytest.approx(list(swing), rel=1e-5)
    assert figures["swing_ratio"] == pytest.approx(1.5, rel=1e-5)


def test_a_sweep_that_never_compresses_fails(bench):
    steps = sweep.read_sweep(bench.sweep(gain=lambda level: 15.0 - 0.03 * (level + 30)))
    with pytest.raises(MeasureError, match="never compressed"):
        sweep.compression(steps)


def test_expansion_before_compression_is_not_the_reference(bench):
    steps = sweep.read_sweep(bench.sweep(gain=lambda level: 15.0 + 0.1 * (level + 30)))
    with pytest.raises(MeasureError, match="small-signal reference"):
        sweep.compression(steps)


def test_swapped_supply_current_fails(bench):
    with pytest.raises(MeasureError, match="sign"):
        sweep.read_sweep(bench.sweep(idd=-0.02))


def test_drive_must_rise(bench):
    with pytest.raises(MeasureError, match="does not rise"):
        sweep.read_sweep(bench.sweep(levels=(-30, -24, -18, -20, -10)))


def test_stress_drive_is_three_db_past_compression(bench):
    bench.sweep()
    assert sweep.find_drive(bench.folder) == {}
    lines = (bench.folder / "stress.raw").read_text().splitlines()
    amplitude = float(lines[-1].split()[1])
    assert waves.source_dbm(amplitude) == pytest.approx(-8.3 + 3.0, abs=1e-3)
    assert "Values:" in lines


def test_no_stress_drive_without_compression(bench, capsys):
    bench.sweep(gain=lambda level: 15.0)
    (bench.folder / "stress.raw").write_text("an old drive")
    assert waves.run(sweep.find_drive, [str(bench.folder)]) == 1
    assert not (bench.folder / "stress.raw").exists()
    assert capsys.readouterr().err.startswith("error: the sweep never compressed")


def test_drive_check_catches_the_wrong_level(bench):
    time = bench.cycles(12)
    source = bench.sine(time, bench.source_volts(-5.3))
    assert sweep.check_drive(time, source, -5.3, "run") == pytest.approx(-5.3, abs=1e-4)
    with pytest.raises(MeasureError, match="not at"):
        sweep.check_drive(time, source * math.sqrt(2), -5.3, "run")


def read_number(path, name):
    """The one value of a rawfile that sweep.py wrote for the deck."""
    lines = path.read_text().splitlines()
    assert lines[lines.index("Variables:") + 1].split() == ["0", name, "voltage"]
    assert lines[-2] == "Values:"
    return float(lines[-1].split()[1])


def test_a_sweep_cut_short_after_compression_gives_the_same_figures(bench):
    whole = sweep.read_sweep(bench.sweep())
    cut = sweep.read_sweep(bench.sweep(levels=bench.SWEEP_DBM[:9]))
    assert sweep.compression(cut).index == 8
    expected = sweep.sweep_figures(whole, sweep.compression(whole))
    assert sweep.sweep_figures(cut, sweep.compression(cut)) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("count", [1, 2, 5, 8])
def test_no_drive_before_the_sweep_compresses(bench, count):
    bench.sweep(levels=bench.SWEEP_DBM[:count])
    (bench.folder / "stress.raw").write_text("an old drive")
    assert waves.run(sweep.find_drive, [str(bench.folder), "11"]) == 0
    assert not (bench.folder / "stress.raw").exists()
    assert read_number(bench.folder / "sweep_state.raw", "compressed") == 0.0


def test_drive_as_soon_as_the_sweep_compresses(bench):
    bench.sweep(levels=bench.SWEEP_DBM[:9])
    assert sweep.find_drive(bench.folder, "11") == {}
    assert read_number(bench.folder / "sweep_state.raw", "compressed") == 1.0
    amplitude = read_number(bench.folder / "stress.raw", "amp")
    assert waves.source_dbm(amplitude) == pytest.approx(-8.3 + 3.0, abs=1e-3)


def test_a_whole_sweep_without_compression_leaves_no_state(bench, capsys):
    bench.sweep(gain=lambda level: 15.0)
    (bench.folder / "sweep_state.raw").write_text("an old state")
    assert waves.run(sweep.find_drive, [str(bench.folder), "11"]) == 1
    assert not (bench.folder / "sweep_state.raw").exists()
    assert not (bench.folder / "stress.raw").exists()
    assert "never compressed" in capsys.readouterr().err


def test_a_reference_that_disagrees_ends_the_sweep_at_its_third_step(bench, capsys):
    bench.sweep(gain=lambda level: 15.0 + 0.1 * (level + 30), levels=bench.SWEEP_DBM[:3])
    assert waves.run(sweep.find_drive, [str(bench.folder), "11"]) == 1
    assert not (bench.folder / "sweep_state.raw").exists()
    assert "small-signal reference" in capsys.readouterr().err


@pytest.mark.parametrize("planned, message", [("10", "more than the 10"), ("eleven", "no step count")])
def test_step_count_must_fit_the_sweep(bench, capsys, planned, message):
    bench.sweep()
    assert waves.run(sweep.find_drive, [str(bench.folder), planned]) == 1
    assert not (bench.folder / "sweep_state.raw").exists()
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "time src out\n0 1\n", "time src out idd\n0 0 0 0\n"])
def test_missing_or_garbled_sweep_leaves_no_state(bench, text):
    if text is not None:
        (bench.folder / "sweep.txt").write_text(text)
    (bench.folder / "sweep_state.raw").write_text("an old state")
    assert waves.run(sweep.find_drive, [str(bench.folder), "11"]) == 1
    assert not (bench.folder / "sweep_state.raw").exists()
