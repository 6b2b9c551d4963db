import math

import numpy as np
import pytest

import model_bench
import model_fit
import sweep
from waves import MeasureError


def test_a_plain_rapp_stage_is_recovered():
    drive = np.geomspace(0.01, 2.0, 9)
    out = model_fit.stage(3.0 * drive, 0.0, 1.0, 1.5, 2.0)
    expand, _, sat_v, smooth, error = model_fit.fit_stage(drive, out, 3.0)
    assert sat_v == pytest.approx(1.5, rel=0.02)
    assert smooth == pytest.approx(2.0, rel=0.05)
    assert abs(expand) < 0.05
    assert error < 0.01


def test_an_expanding_stage_keeps_its_compression_point():
    drive = np.geomspace(0.01, 1.5, 10)
    out = model_fit.stage(2.5 * drive, 0.8, 0.6, 1.6, 1.5)
    fitted = model_fit.fit_stage(drive, out, 2.5)
    levels = np.geomspace(0.01, 1.5, 400)
    gain = 20 * np.log10(model_fit.stage(2.5 * levels, *fitted[:4]) / levels)
    wanted = 20 * np.log10(model_fit.stage(2.5 * levels, 0.8, 0.6, 1.6, 1.5) / levels)
    assert np.max(np.abs(gain - wanted)) < 0.05


def test_the_knee_and_slope_come_from_two_supplies():
    runs = []
    for vdd in (1.8, 1.62, 1.98):
        g1 = np.geomspace(0.02, 1.5, 9)
        gain = 2.4 * 10 ** (2.0 * (vdd - 1.8) / 20)
        runs.append((vdd, g1, model_fit.stage(gain * g1, 0.5, 0.8, 1.1 * (vdd - 0.4), 2.0)))
    fitted = model_fit.fit_stack(runs)
    assert fitted["gain"] == pytest.approx(2.4, rel=5e-3)
    assert fitted["gain_per_v"] == pytest.approx(2.0, abs=0.05)
    assert fitted["out_per_v"] == pytest.approx(1.1, rel=0.03)
    assert fitted["knee_v"] == pytest.approx(0.4, abs=0.03)


def test_one_supply_gives_no_knee():
    g1 = np.geomspace(0.02, 1.5, 9)
    with pytest.raises(MeasureError, match="two supplies"):
        model_fit.fit_stack([(1.8, g1, model_fit.stage(2.4 * g1, 0.0, 1.0, 1.5, 2.0))])


@pytest.mark.parametrize("shift", [12.0, -12.0])
def test_am_pm_keeps_its_sign(shift):
    u = np.geomspace(0.05, 3.0, 8)
    phase = 40.0 + model_fit.phase_shift(u, shift, 0.9)
    fitted_shift, level = model_fit.fit_phase(u, phase)
    assert fitted_shift == pytest.approx(shift, rel=0.02)
    assert level == pytest.approx(0.9, rel=0.05)


def test_current_terms():
    out = np.array([0.1, 0.5, 1.0, 1.3, 1.4])
    clip = np.array([0.0, 0.01, 0.1, 0.4, 0.9])
    assert model_fit.linear_fit([out, clip], 0.02 * out + 0.005 * clip) == pytest.approx([0.02, 0.005])


@pytest.mark.parametrize("drive, out", [([0.1, 0.2, -0.3, 0.4, 0.5], [1, 2, 3, 4, 5]),
                                        ([0.1, 0.2, 0.3, 0.4, 0.5], [1, 2, float("nan"), 4, 5]),
                                        ([0.1, 0.2, 0.3], [1, 2, 3])])
def test_bad_stage_data_fails(drive, out):
    with pytest.raises(MeasureError):
        model_fit.fit_stage(drive, out, 1.0)


def steps_of(levels, gains):
    return [sweep.Step(level, level + gain, 0.0, 10.0, 5.0, (0.0, 0.0, 0.0)) for level, gain in zip(levels, gains)]


def test_p1db_within_a_narrow_bracket():
    levels = [-30, -24, -10, -8.5, -7, -5.5]
    figures = model_bench.p1db(steps_of(levels, [18, 18, 18, 17.5, 16.5, 15]), "a known curve")
    assert figures["pin1db_dbm"] == pytest.approx(-7.75, abs=1e-9)
    assert figures["p1db_dbm"] == pytest.approx(9.25, abs=1e-9)


def test_a_wide_bracket_fails():
    with pytest.raises(MeasureError, match="wider than"):
        model_bench.p1db(steps_of([-30, -24, -10, -8.5], [18, 18, 16, 15]), "a coarse curve")


def test_model_sweep_lines():
    text = "step -30.0 -11.5 12.0 6.0e-03 4.0e-03\nstep -24.0 -5.5 12.5 6.5e-03 4.0e-03\n"
    steps = model_bench.model_steps(text, 0, 1.8, 1.2, 2)
    assert steps[1].gain_db == pytest.approx(18.5)
    assert steps[0].vdd_mw == pytest.approx(10.8)
    assert steps[0].vddl_mw == pytest.approx(4.8)


@pytest.mark.parametrize("text, code", [("step -30.0 -11.5 12.0 6.0e-03\n", 0),
                                        ("step -30.0 -11.5 x 6.0e-03 4e-3\n", 0),
                                        ("step -30.0 -11.5 12.0 6.0e-03 4e-3\n", 1),
                                        ("FATAL: appian_pa: lacks gain_db\n", 0)])
def test_a_broken_model_sweep_fails(text, code):
    with pytest.raises(MeasureError):
        model_bench.model_steps(text, code, 1.8, 1.2, 1)


def test_parameter_files(tmp_path):
    path = tmp_path / "design.params"
    path.write_text("mirror_ratio 144\nbench_current 50e-6\n")
    assert model_bench.read_params(path) == {"mirror_ratio": 144.0, "bench_current": 50e-6}
    path.write_text("mirror_ratio 144 extra\n")
    with pytest.raises(MeasureError):
        model_bench.read_params(path)
    with pytest.raises(MeasureError):
        model_bench.read_params(tmp_path / "none.params")


def test_held_steps():
    shape, stop = model_bench.pwl([1.0, 2.0], [100, 300])
    words = [float(word) for word in shape.split()]
    period = 1 / 2.44e9
    assert stop == pytest.approx(400 * period)
    assert words[2:6] == pytest.approx([2 * period, 1.0, 100 * period, 1.0])
    assert words[6:10] == pytest.approx([102 * period, 2.0, 400 * period, 2.0])
