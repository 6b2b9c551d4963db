"""The model in Icarus against known answers, and its refusal of a bad parameter file."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests/cases/model_known.params"
MODEL = ROOT / "model/appian_pa.sv"
TESTBENCH = ROOT / "tests/model_tb.sv"

# one Rapp stage of 1.5 V saturation and smoothness 2: 1.5 (10^0.2 - 1)^(1/4) 10^(-1/20) V into 50 ohm
KNOWN_P1DB_DBM = 11.357208


def simulate(tmp_path, params, expect_p1db=None, temp=27.0):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f'-Pmodel_tb.PARAM_FILE="{params}"']
    if expect_p1db is not None:
        command += [f"-Pmodel_tb.EXPECT_P1DB_DBM={expect_p1db}", "-Pmodel_tb.CHECK_P1DB_VALUE=1"]
    command += [f"-Pmodel_tb.TEMP_C={temp}", str(MODEL), str(TESTBENCH)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def checks(result):
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["check"]:
            found[words[1]] = words[2]
    return found


def test_known_answers(tmp_path):
    result = simulate(tmp_path, KNOWN, expect_p1db=KNOWN_P1DB_DBM)
    assert result.returncode == 0, result.stdout + result.stderr
    assert checks(result) == {
        "small_signal_gain": "pass",
        "gain_at_p1db": "pass",
        "p1db_value": "pass",
        "disabled_output_zero": "pass",
        "efficiency_falls_with_rail": "pass",
    }


def test_a_p1db_off_by_a_factor_of_two_in_power_is_caught(tmp_path):
    result = simulate(tmp_path, KNOWN, expect_p1db=KNOWN_P1DB_DBM - 3.0103)
    assert checks(result)["p1db_value"] == "fail"


def test_expanding_stages_still_compress_by_exactly_1_db(tmp_path):
    params = tmp_path / "expanding.params"
    text = KNOWN.read_text()
    for name, value in (("drv_expand", 0.4), ("drv_sat_v", 0.55), ("stk_expand", 1.5), ("stk_expand_v", 1.2)):
        text = re.sub(rf"^{name} .*$", f"{name} {value}", text, flags=re.M)
    params.write_text(text)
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


def test_a_file_of_another_temperature_stops_the_run(tmp_path):
    result = simulate(tmp_path, KNOWN, temp=85.0)
    assert failure(result)
    assert "fitted at 27.0 C" in result.stdout + result.stderr
