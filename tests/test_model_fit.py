import cmath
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


def test_a_steeper_slope_at_the_smallest_step_leaves_the_shape():
    # As with segment A alone: the smallest steps' gain moves 3.3 dB/V more with the rail than the
    # rest of the curve, which would bend a shape fitted through their slope.
    runs = []
    for vdd in (1.8, 1.62, 1.98):
        g1 = np.geomspace(0.02, 1.5, 9)
        gain = 2.4 * 10 ** (2.0 * (vdd - 1.8) / 20)
        out = model_fit.stage(gain * g1, 0.5, 0.8, 1.1 * (vdd - 0.4), 2.0)
        out[0] *= 10 ** (3.3 * (vdd - 1.8) / 20)
        runs.append((vdd, g1, out))
    fitted = model_fit.fit_stack(runs)
    own_g1, own_out = runs[0][1:]
    assert fitted["gain"] == pytest.approx(own_out[0] / own_g1[0], rel=1e-12)
    assert fitted["gain_per_v"] == pytest.approx(2.0, abs=0.6)
    assert fitted["out_per_v"] == pytest.approx(1.1, rel=0.03)
    assert fitted["knee_v"] == pytest.approx(0.4, abs=0.03)
    assert fitted["error_db"] < 0.6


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


@pytest.mark.parametrize("text, low", [("", 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_the_range_comes_from_lowsel(text, low):
    assert model_bench.output_range(text) == low


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "yes", "nan"])
def test_a_garbled_lowsel_fails(text):
    with pytest.raises(MeasureError, match="SIGNOFF_LOWSEL"):
        model_bench.output_range(text)


DESIGN = {"mirror_ratio_a": 20.0, "mirror_copy_a": 1.5, "mirror_ratio_b": 52.0, "mirror_copy_b": 1.5,
          "bench_current": 50e-6}


def test_the_design_idle_current_of_each_range():
    # 20 x 75 uA for segment A, and 52 x 75 uA more for B in the full range
    assert model_bench.design_idle(DESIGN, 0) == pytest.approx(5.4e-3)
    assert model_bench.design_idle(DESIGN, 1) == pytest.approx(1.5e-3)


def test_a_design_file_without_the_segment_figures_fails(tmp_path):
    path = tmp_path / "design.params"
    path.write_text("".join(f"{name} {value}\n" for name, value in DESIGN.items()))
    assert model_bench.read_design(path) == DESIGN
    path.write_text("mirror_ratio 36\nmirror_copy 3\nbench_current 50e-6\n")
    with pytest.raises(MeasureError, match="lacks mirror_ratio_a, mirror_copy_a, mirror_ratio_b, mirror_copy_b"):
        model_bench.read_design(path)


def driver_row(g1, g1b):
    return {"src": 0.1, "g1": g1, "g1b": g1b, "iddl": 4e-3}


def test_the_playback_turns_both_gates_by_g1s_phase():
    # g1 at 90 degrees with g1b 30 degrees behind it and 2/3 of its swing; second harmonics at 180
    # and 120 degrees, third at 0
    g1 = [0.3j, -0.03, 0.01]
    g1b = [0.2 * cmath.exp(1j * math.radians(60)), 0.02 * cmath.exp(1j * math.radians(120)), 0.005]
    steps = model_bench.playback([driver_row(g1, g1b)], 0)
    assert len(steps) == 1 + len(model_bench.STACK_OVERDRIVE)
    turned_g1, turned_g1b = steps[0]
    assert turned_g1 == pytest.approx([0.3, 0.03, 0.01j])
    assert turned_g1b[0] == pytest.approx(0.2 * cmath.exp(-1j * math.radians(30)))
    assert turned_g1b[1] == pytest.approx(0.02 * cmath.exp(1j * math.radians(-60)))
    assert turned_g1b[2] == pytest.approx(0.005j)
    for (scaled_g1, scaled_g1b), scale in zip(steps[1:], model_bench.STACK_OVERDRIVE):
        assert scaled_g1 == pytest.approx([scale * value for value in turned_g1])
        assert scaled_g1b == pytest.approx([scale * value for value in turned_g1b])


def test_the_playback_leaves_g1b_undriven_in_the_reduced_range():
    steps = model_bench.playback([driver_row([0.3, 0.0, 0.0], [0.2, 0.01, 0.0])] * 2, 1)
    assert all(g1b == [0, 0, 0] for _, g1b in steps)
    assert [g1[0] for g1, _ in steps] == pytest.approx([0.3, 0.3] + [0.3 * scale for scale in model_bench.STACK_OVERDRIVE])


@pytest.mark.parametrize("low", [0, 1])
def test_the_range_parameter_follows_the_fixture(tmp_path, low):
    # benches/fixture.inc sets lowsel=0 and ngspice takes the last .param, so the bench's must
    # come after the deck body
    bench = model_bench.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 1.2, low)
    lines = bench.deck("ac", "appian_pa S21 at 2.44 GHz", []).read_text().splitlines()
    body = lines.index(f'.include "{model_bench.ROOT}/benches/model/ac.inc"')
    settings = [number for number, line in enumerate(lines) if line.startswith(".param lowsel")]
    assert settings and settings[-1] > body
    assert lines[settings[-1]] == f".param lowsel={low}"


@pytest.mark.parametrize("low, g1b, passes", [(0, 0.24, True), (1, 0.018, True), (1, 0.24, False), (0, 0.018, False)])
def test_a_driver_run_of_the_other_range_fails(low, g1b, passes):
    rows = [driver_row([0.3, 0.0, 0.0], [g1b, 0.0, 0.0])]
    if passes:
        assert model_bench.check_range(rows, low) == pytest.approx(g1b / 0.3)
    else:
        with pytest.raises(MeasureError, match="did not run in the"):
            model_bench.check_range(rows, low)


def cmim_sides(path, names):
    """{instance: side in um} of the square cap_cmim instances named, as the netlist gives them."""
    sides = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in names and "cap_cmim" in words:
            size = dict(word.split("=") for word in words if "=" in word)
            assert size["w"] == size["l"], line
            sides[words[0]] = float(size["w"].rstrip("u"))
    return sides


def test_the_stack_run_plays_back_through_the_drivers_own_cc():
    driver = cmim_sides(model_bench.ROOT / "spice/pa_driver.spice", {"XCC", "XCCB"})
    stack = cmim_sides(model_bench.ROOT / "benches/model/stack.inc", {"xcc", "xccb"})
    assert len(driver) == 2 and len(stack) == 2
    assert stack["xcc"] == driver["XCC"]
    assert stack["xccb"] == driver["XCCB"]
