"""The model in Icarus against known answers in both ranges, and its refusal of a bad parameter file or input."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import model_bench

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests/cases/model_known.params"
KNOWN_LOW = ROOT / "tests/cases/model_known_low.params"
MODEL = ROOT / "model/appian_pa.sv"
TESTBENCH = ROOT / "tests/model_tb.sv"

# one Rapp stage of 1.5 V saturation and smoothness 2: 1.5 (10^0.2 - 1)^(1/4) 10^(-1/20) V into 50 ohm
KNOWN_P1DB_DBM = 11.357208
# the reduced range's file saturates at half that amplitude, 0.5 (1.8 - 0.3) V
KNOWN_LOW_P1DB_DBM = 5.336608


def simulate(tmp_path, params, expect_p1db=None, temp=27.0, probe=None, model=MODEL, low_params=KNOWN_LOW,
             expect_low_p1db=KNOWN_LOW_P1DB_DBM):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f'-Pmodel_tb.PARAM_FILE="{params}"',
               f'-Pmodel_tb.LOW_PARAM_FILE="{low_params}"']
    if expect_p1db is not None:
        command += [f"-Pmodel_tb.EXPECT_P1DB_DBM={expect_p1db}", f"-Pmodel_tb.EXPECT_LOW_P1DB_DBM={expect_low_p1db}",
                    "-Pmodel_tb.CHECK_P1DB_VALUE=1"]
    if probe is not None:
        command += [f'-Pmodel_tb.PROBE_INPUT="{probe[0]}"', f'-Pmodel_tb.PROBE_VALUE="{probe[1]}"']
    command += [f"-Pmodel_tb.TEMP_C={temp}", str(model), str(TESTBENCH)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def checks(result):
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["check"]:
            found[words[1]] = words[2]
    return found


CHECKS = (
    "small_signal_gain", "gain_at_p1db", "disabled_output_zero", "efficiency_falls_with_rail",
    "zero_vdd_output_zero", "zero_vdd_idd_zero", "zero_vdd_iddl_leakage",
    "zero_vddl_output_zero", "zero_vddl_idd_leakage", "zero_vddl_iddl_zero", "zero_rails_all_zero",
    "half_rails_idd_leakage", "half_rails_iddl_leakage",
    "ramp_finite_non_negative", "ramp_leakage_below_range", "ramp_output_in_range",
    "negative_drive_amplitude", "negative_drive_phase_half_turn", "negative_drive_currents",
    "negative_drive_powerdown", "rail_margin_runs_high", "rail_margin_runs_low",
    "idle_current_full", "idle_current_low", "low_small_signal_gain", "low_gain_at_p1db",
    "low_disabled_output_zero", "full_gain_after_low",
)


def edited(tmp_path, **values):
    params = tmp_path / "edited.params"
    text = KNOWN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^{name} .*$", f"{name} {value}", text, flags=re.M)
        assert count == 1, name
    params.write_text(text)
    return params


def test_known_answers(tmp_path):
    result = simulate(tmp_path, KNOWN, expect_p1db=KNOWN_P1DB_DBM)
    assert result.returncode == 0, result.stdout + result.stderr
    assert checks(result) == dict.fromkeys(CHECKS + ("p1db_value", "low_p1db_value"), "pass")


def test_a_p1db_off_by_a_factor_of_two_in_power_is_caught(tmp_path):
    result = simulate(tmp_path, KNOWN, expect_p1db=KNOWN_P1DB_DBM - 3.0103)
    assert checks(result)["p1db_value"] == "fail"
    assert checks(result)["low_p1db_value"] == "pass"


def test_a_reduced_p1db_off_by_a_factor_of_two_in_power_is_caught(tmp_path):
    result = simulate(tmp_path, KNOWN, expect_p1db=KNOWN_P1DB_DBM, expect_low_p1db=KNOWN_LOW_P1DB_DBM + 3.0103)
    assert checks(result)["p1db_value"] == "pass"
    assert checks(result)["low_p1db_value"] == "fail"


def test_expanding_stages_still_compress_by_exactly_1_db(tmp_path):
    params = edited(tmp_path, drv_expand=0.4, drv_sat_v=0.55, stk_expand=1.5, stk_expand_v=1.2)
    result = simulate(tmp_path, params)
    found = checks(result)
    assert result.returncode == 0, result.stdout + result.stderr
    assert found["small_signal_gain"] == "pass"
    assert found["gain_at_p1db"] == "pass"


def failure(result):
    return result.returncode != 0 and "appian_pa:" in result.stdout + result.stderr


def test_a_missing_file_stops_the_run(tmp_path):
    result = simulate(tmp_path, tmp_path / "none.params")
    assert failure(result)
    assert "cannot open" in result.stdout + result.stderr


def test_a_missing_reduced_file_stops_the_run(tmp_path):
    result = simulate(tmp_path, KNOWN, low_params=tmp_path / "none_low.params")
    assert failure(result)
    assert f"cannot open {tmp_path / 'none_low.params'}" in result.stdout + result.stderr


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("gain_db 20", "gain_db twenty"), "is not 'name value'"),
    (lambda text: text.replace("stk_knee_v 0.3\n", ""), "lacks stk_knee_v"),
    (lambda text: text + "stk_kneee_v 0.3\n", "unknown parameter"),
    (lambda text: text + "gain_db 20\n", "twice"),
])
def test_a_garbled_file_stops_the_run(tmp_path, change, says):
    params = tmp_path / "garbled.params"
    params.write_text(change(KNOWN.read_text()))
    result = simulate(tmp_path, params)
    assert failure(result)
    assert says in result.stdout + result.stderr


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("gain_db 14", "gain_db fourteen"), "is not 'name value'"),
    (lambda text: text.replace("mirror_ratio_a 40\n", ""), "lacks mirror_ratio_a"),
    (lambda text: text + "gain_db 14\n", "twice"),
    (lambda text: text.replace("low 1", "low 0"), "was fitted with low = 0 but is given for low = 1"),
    (lambda text: text.replace("temp_c 27", "temp_c 85"), "garbled_low.params was fitted at 85.0 C"),
])
def test_a_garbled_reduced_file_stops_the_run(tmp_path, change, says):
    params = tmp_path / "garbled_low.params"
    params.write_text(change(KNOWN_LOW.read_text()))
    result = simulate(tmp_path, KNOWN, low_params=params)
    assert failure(result)
    assert says in result.stdout + result.stderr


def test_no_file_at_all_stops_the_run(tmp_path):
    result = simulate(tmp_path, "none", low_params="none")
    assert failure(result)
    assert "both parameter files are none" in result.stdout + result.stderr


def test_files_given_for_the_wrong_ranges_stop_the_run(tmp_path):
    result = simulate(tmp_path, KNOWN_LOW, low_params=KNOWN)
    assert failure(result)
    assert "was fitted with low = 1 but is given for low = 0" in result.stdout + result.stderr


@pytest.mark.parametrize("temp", [85.0, 28.5, -40.0])
def test_a_file_of_another_temperature_stops_the_run(tmp_path, temp):
    result = simulate(tmp_path, KNOWN, temp=temp, probe=("vdd", "1.8"))
    assert failure(result)
    assert f"TEMP_C = {temp:.1f} C is outside 26.0 to 28.0 C" in result.stdout + result.stderr
    assert "fitted at 27.0 C" in result.stdout + result.stderr


def test_a_temperature_within_a_degree_of_the_fit_runs(tmp_path):
    result = simulate(tmp_path, KNOWN, temp=27.9, probe=("vdd", "1.8"))
    assert result.returncode == 0 and "probe passed" in result.stdout, result.stdout + result.stderr


def test_fractional_smoothness_and_phase_terms_pass_every_check(tmp_path):
    # Fractional smoothness turns a negative drive into NaN unless the model takes its magnitude,
    # and the phase terms make the half turn show against a moving phase.
    params = edited(tmp_path, drv_smooth=1.73, stk_smooth=2.41, drv_expand=0.35, drv_expand_v=0.2,
                    drv_sat_v=0.9, stk_expand=0.6, phase_deg=-61.5, drv_pm_deg=4.2, stk_pm_deg=-9.7,
                    pd_idd=7.5e-6, pd_iddl=2.2e-6, pd_iddl_driven=41e-6, vdd_fit=1.62, vddl_fit=1.08)
    result = simulate(tmp_path, params)
    assert result.returncode == 0, result.stdout + result.stderr
    assert checks(result) == dict.fromkeys(CHECKS, "pass")


def probed(result):
    return "probe ready" in result.stdout and "probe passed" not in result.stdout


@pytest.mark.parametrize("name, value, says", [
    ("vdd", "2.01", r"vdd = 2\.010 V is outside 0 to 2\.00 V"),
    ("vdd", "2.5", r"vdd = 2\.500 V is outside 0 to 2\.00 V"),
    ("vdd", "-0.01", r"vdd = -0\.010 V is outside 0 to 2\.00 V"),
    ("vdd", "nan", r"vdd = -?nan V is outside 0 to 2\.00 V"),
    ("vddl", "1.35", r"vddl = 1\.350 V is outside 0 to 1\.34 V"),
    ("vddl", "-1.2", r"vddl = -1\.200 V is outside 0 to 1\.34 V"),
    ("vddl", "inf", r"vddl = inf V is outside 0 to 1\.34 V"),
    ("src_amp", "0.85", r"src_amp = 0\.8500 V is outside -0\.8434 to 0\.8434 V"),
    ("src_amp", "-0.85", r"src_amp = -0\.8500 V is outside -0\.8434 to 0\.8434 V"),
    ("src_amp", "nan", r"src_amp = -?nan V is outside -0\.8434 to 0\.8434 V"),
    ("src_amp", "-inf", r"src_amp = -inf V is outside -0\.8434 to 0\.8434 V"),
    ("src_phase", "nan", r"src_phase = -?nan rad is not a finite angle"),
    ("src_phase", "inf", r"src_phase = inf rad is not a finite angle"),
])
def test_an_input_outside_the_fit_stops_the_run(tmp_path, name, value, says):
    result = simulate(tmp_path, KNOWN, probe=(name, value))
    text = result.stdout + result.stderr
    assert failure(result) and probed(result), text
    assert re.search(says, text), text


@pytest.mark.parametrize("name, value", [
    ("vdd", "1.99"), ("vdd", "0"), ("vdd", "1.0"), ("vdd", "1.61"), ("vddl", "1.33"), ("vddl", "0"),
    ("src_amp", "0.8434"), ("src_amp", "-0.8434"), ("src_phase", "-100.0"),
])
def test_an_input_at_the_edge_of_its_range_runs(tmp_path, name, value):
    result = simulate(tmp_path, KNOWN, probe=(name, value))
    assert result.returncode == 0, result.stdout + result.stderr
    words = next(line for line in result.stdout.splitlines() if line.startswith("probe passed")).split()
    assert all(math.isfinite(float(word)) for word in words[2:])


@pytest.mark.parametrize("value", ["x", "z"])
def test_an_unknown_low_while_enabled_stops_the_run(tmp_path, value):
    result = simulate(tmp_path, KNOWN, probe=("low", value))
    text = result.stdout + result.stderr
    assert failure(result) and probed(result), text
    assert f"low is {value} while enabled" in text


@pytest.mark.parametrize("full, reduced, value, says", [
    ("none", KNOWN_LOW, "0", "low = 0 selects the full range, whose parameter file is none"),
    (KNOWN, "none", "1", "low = 1 selects the reduced range, whose parameter file is none"),
])
def test_a_range_without_its_file_stops_the_run(tmp_path, full, reduced, value, says):
    result = simulate(tmp_path, full, low_params=reduced, probe=("low", value))
    assert failure(result)
    assert says in result.stdout + result.stderr


@pytest.mark.parametrize("low, params, gain_db", [(0, KNOWN, 20.0), (1, KNOWN_LOW, 14.0)])
def test_the_bench_sweep_runs_one_range_on_its_own_file(tmp_path, low, params, gain_db):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    text, returncode = model_bench.simulate_model(tmp_path, params, 27.0, 1.8, 1.2, [-30.0, -24.0], low)
    steps = model_bench.model_steps(text, returncode, 1.8, 1.2, 2)
    assert [step.gain_db for step in steps] == pytest.approx([gain_db] * 2, abs=1e-3)


def test_the_bench_sweep_refuses_a_file_of_the_other_range(tmp_path):
    text, returncode = model_bench.simulate_model(tmp_path, KNOWN, 27.0, 1.8, 1.2, [-30.0], 1)
    assert returncode != 0
    assert "was fitted with low = 0 but is given for low = 1" in text


def test_a_probe_of_no_input_fails(tmp_path):
    result = simulate(tmp_path, KNOWN, probe=("vdd_typo", "1.8"))
    assert result.returncode != 0
    assert "no input vdd_typo" in result.stdout + result.stderr


@pytest.mark.parametrize("old, new, misses", [
    ('idd = p("pd_idd") * vdd / p("vdd_fit");', 'idd = 2.0 * p("pd_idd") * vdd / p("vdd_fit");',
     {"zero_vddl_idd_leakage", "half_rails_idd_leakage", "ramp_leakage_below_range"}),
    (' * vddl / p("vddl_fit");', ";",
     {"zero_vddl_iddl_zero", "zero_rails_all_zero", "half_rails_iddl_leakage", "ramp_leakage_below_range"}),
    ("src_phase + PI", "src_phase - PI", {"negative_drive_phase_half_turn"}),
    ("amplitude = src_amp < 0.0 ? -src_amp : src_amp;", "amplitude = src_amp;",
     {"negative_drive_amplitude", "negative_drive_currents"}),
    (" || vdd < VDD_LOW - RAIL_MARGIN", "",
     {"zero_vdd_output_zero", "zero_vdd_idd_zero", "zero_vdd_iddl_leakage", "ramp_leakage_below_range"}),
    ("reduced = low === 1'b1;", "reduced = 1'b0;", {"idle_current_low", "low_small_signal_gain"}),
    ("if (!reduced) idle = idle + ", "idle = idle + ", {"idle_current_low"}),
    ("if (!reduced) idle = idle + ", "if (reduced) idle = idle + ", {"idle_current_full", "idle_current_low"}),
    ('p("mirror_ratio_b") * p("mirror_copy_b")', 'p("mirror_ratio_b") * p("mirror_copy_a")', {"idle_current_full"}),
])
def test_a_slipped_model_is_caught(tmp_path, old, new, misses):
    text = MODEL.read_text()
    assert text.count(old) == 1
    model = tmp_path / "slipped_appian_pa.sv"
    model.write_text("// Deliberate test bug, planted in a copy to show that the checks catch it.\n"
                     + text.replace(old, new))
    found = checks(simulate(tmp_path, KNOWN, model=model))
    assert {name for name in CHECKS if found.get(name) != "pass"} == misses
    assert all(found[name] == "fail" for name in misses)
