from pathlib import Path

import pytest

import power
import stress
import sweep
import waves
from waves import MeasureError

CASES = Path(__file__).parent / "cases"
DEVICES = {"m1": (0.9, 1.1, 0.7), "m2": (1.0, 0.6, 1.2), "header": (1.25, 0.1, 0.3), "keeper": (0.2, 0.0, 0.2)}


def write_peaks(bench, devices):
    columns = {"index": [0.0]}
    for device, peaks in devices.items():
        columns |= {f"{device}_{pair}": [value] for pair, value in zip(stress.PAIRS, peaks)}
    return bench.write("peaks.txt", columns)


def write_power_run(bench, stress_dbm=-5.3, devices=DEVICES):
    bench.sweep()
    time = bench.cycles(12)
    bench.write("stress_drive.txt", {"time": time, "src": bench.sine(time, bench.source_volts(stress_dbm)),
                                     "out": bench.sine(time, bench.load_volts(7.5))})
    write_peaks(bench, devices)
    write_idle(bench)


def write_idle(bench, vdrv=0.95, stack_ma=5.4):
    time = bench.cycles(12)
    return bench.write("idle.txt", {"time": time, "vdrv": vdrv + bench.sine(time, 0.02, order=2),
                                    "istack": 1e-3 * stack_ma + bench.sine(time, 2e-3)})


def test_figures_of_a_power_run(bench, monkeypatch, capsys):
    write_power_run(bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(bench.folder))
    assert power.waves.run(power.measure, []) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1db_dbm"]) == pytest.approx(5.7, abs=1e-3)
    assert float(printed["pin_stress_dbm"]) == pytest.approx(-5.3, abs=1e-3)
    assert float(printed["pout_stress_dbm"]) == pytest.approx(7.5, abs=1e-3)
    assert float(printed["vstress_v"]) == pytest.approx(1.25)
    assert float(printed["vpk_header"]) == pytest.approx(1.25)
    assert float(printed["vpk_m2"]) == pytest.approx(1.2)
    assert float(printed["vpk_keeper"]) == pytest.approx(0.2)
    assert float(printed["vdrv_idle_v"]) == pytest.approx(0.95, abs=1e-4)
    assert float(printed["stack_idle_ma"]) == pytest.approx(5.4, abs=1e-3)


def test_stack_current_with_its_sign_swapped_fails(bench):
    write_power_run(bench)
    write_idle(bench, stack_ma=-5.4)
    with pytest.raises(MeasureError, match="sign"):
        power.measure(bench.folder)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(bench, order):
    devices = dict(list(DEVICES.items())[::order])
    figures = stress.stress_figures(stress.device_peaks(write_peaks(bench, devices)))
    assert figures["vstress_v"] == pytest.approx(1.25)
    assert figures["vpk_m1"] == pytest.approx(1.1)


def test_device_without_all_three_pairs_fails(bench):
    path = bench.write("peaks.txt", {"index": [0.0], "m1_gs": [0.5], "m1_ds": [0.9]})
    with pytest.raises(MeasureError, match="lacks"):
        stress.device_peaks(path)


def test_negative_peak_fails(bench):
    with pytest.raises(MeasureError, match="magnitude"):
        stress.device_peaks(write_peaks(bench, {"m1": (0.5, -0.9, 0.2)}))


def test_stress_run_at_the_wrong_drive_fails(bench):
    write_power_run(bench, stress_dbm=-4.3)
    with pytest.raises(MeasureError, match="stress run"):
        power.measure(bench.folder)


def test_a_sweep_that_never_compresses_gives_no_figures(bench, capsys):
    write_power_run(bench)
    bench.sweep(gain=lambda level: 15.0 - 0.02 * (level + 30))
    assert power.waves.run(power.measure, [str(bench.folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "never compressed" in captured.err


@pytest.mark.parametrize("name", ["sweep.txt", "stress_drive.txt", "peaks.txt", "idle.txt"])
def test_missing_file_gives_no_figures(bench, capsys, name):
    write_power_run(bench)
    (bench.folder / name).unlink()
    assert power.waves.run(power.measure, [str(bench.folder)]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_sweep_fails(bench):
    write_power_run(bench)
    text = (bench.folder / "sweep.txt").read_text()
    (bench.folder / "sweep.txt").write_text(text[: len(text) // 2].rsplit(" ", 1)[0])
    with pytest.raises(MeasureError, match="does not fit"):
        power.measure(bench.folder)


def test_peaks_as_ngspice_writes_them():
    peaks = stress.device_peaks(CASES / "peaks_tt_1v98.txt")
    assert sorted(peaks) == ["header", "invn", "invp", "keeper", "m1", "m2", "m3"]
    figures = stress.stress_figures(peaks)
    assert figures["vstress_v"] == pytest.approx(1.2348047745)
    assert figures["vpk_header"] == pytest.approx(1.2039661841)
    assert figures["vpk_m1"] == pytest.approx(1.0654078739)


def test_stress_drive_as_ngspice_writes_it():
    drive = waves.read_table(CASES / "stress_drive_tt_1v98.txt", ("time", "src", "out"))
    assert sweep.check_drive(drive["time"], drive["src"], -3.20277, "the stress run") == pytest.approx(-3.21103, abs=1e-4)
    assert waves.load_dbm(waves.harmonic(drive["time"], drive["out"])) == pytest.approx(13.0535, abs=1e-4)
