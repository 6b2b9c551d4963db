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
