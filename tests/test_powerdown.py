import numpy as np
import pytest

import powerdown
import stress
from waves import MeasureError


def write_powerdown_run(bench, driven_ua=(3.0, 2.0), undriven_ua=(2.5, 1.5), late_drive=0.0,
                        driven_nodes=(1.31, 0.88), undriven_nodes=(1.30, 0.90)):
    bench.sweep()
    level = bench.source_volts(-5.3)
    time = bench.cycles(12)
    bench.write("stress_drive.txt", {"time": time, "src": bench.sine(time, level)})
    bench.write("peaks.txt", {"index": [0.0], **{f"m3_{pair}": [value] for pair, value in zip(stress.PAIRS, (0.4, 0.9, 1.3))}})
    driven, undriven = bench.cycles(100, 500e-9), bench.cycles(100, 800e-9)
    bench.write("current.txt",
                {"time": driven, "src": bench.sine(driven, level),
                 "idd": driven_ua[0] * 1e-6 + bench.sine(driven, 40e-6, phase=0.2),
                 "iddl": driven_ua[1] * 1e-6 + bench.sine(driven, 10e-6, order=2),
                 "hg": driven_nodes[0] + bench.sine(driven, 0.02), "vdrv": driven_nodes[1] + bench.sine(driven, 0.01, order=2)},
                {"time": undriven, "src": bench.sine(undriven, late_drive),
                 "idd": np.full(undriven.size, undriven_ua[0] * 1e-6), "iddl": np.full(undriven.size, undriven_ua[1] * 1e-6),
                 "hg": np.full(undriven.size, undriven_nodes[0]), "vdrv": np.full(undriven.size, undriven_nodes[1])})


def test_current_is_averaged_over_whole_periods(bench):
    write_powerdown_run(bench)
    figures = powerdown.measure(bench.folder)
    assert figures["idd_ua"] == pytest.approx(5.0, abs=1e-3)
    assert figures["idd_off_ua"] == pytest.approx(4.0, abs=1e-3)
    assert figures["pin1db_dbm"] == pytest.approx(-8.3, abs=1e-3)
    assert figures["vstress_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("driven, undriven", [((12.0, 3.0), (1.0, 0.5)), ((1.0, 0.5), (12.0, 3.0))])
def test_windows_keep_their_order(bench, driven, undriven):
    write_powerdown_run(bench, driven, undriven)
    figures = powerdown.measure(bench.folder)
    assert figures["idd_ua"] == pytest.approx(sum(driven), abs=1e-3)
    assert figures["idd_off_ua"] == pytest.approx(sum(undriven), abs=1e-3)


@pytest.mark.parametrize("driven, undriven", [((1.32, 0.86), (0.97, 1.318)), ((0.97, 1.318), (1.32, 0.86))])
def test_header_gate_and_rail_come_from_the_driven_window(bench, driven, undriven):
    write_powerdown_run(bench, driven_nodes=driven, undriven_nodes=undriven)
    figures = powerdown.measure(bench.folder)
    assert figures["hg_v"] == pytest.approx(driven[0], abs=1e-4)
    assert figures["vdrv_v"] == pytest.approx(driven[1], abs=1e-4)


def test_missing_header_gate_column_fails(bench):
    write_powerdown_run(bench)
    path = bench.folder / "current.txt"
    path.write_text(path.read_text().replace("hg ", "hx "))
    with pytest.raises(MeasureError, match="no column hg"):
        powerdown.measure(bench.folder)


def test_part_of_a_period_is_left_out():
    time = np.linspace(0, 10.5 / 2.44e9, 1051)
    assert powerdown.whole_cycles(time) == 10


def test_drive_left_on_in_the_undriven_window_fails(bench):
    write_powerdown_run(bench, late_drive=0.1)
    with pytest.raises(MeasureError, match="still on"):
        powerdown.measure(bench.folder)


def test_one_window_only_fails(bench):
    write_powerdown_run(bench)
    text = (bench.folder / "current.txt").read_text()
    (bench.folder / "current.txt").write_text(text[: text.index("\ntime")])
    with pytest.raises(MeasureError, match="1 blocks"):
        powerdown.measure(bench.folder)


def test_missing_current_file_fails(bench):
    write_powerdown_run(bench)
    (bench.folder / "current.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        powerdown.measure(bench.folder)
