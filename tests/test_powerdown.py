import numpy as np
import pytest

import powerdown
import stress
from waves import MeasureError


def peak_table(**devices):
    """A peaks table as stress.inc writes it, each device with its |Vgs|, |Vgd| and |Vds| peaks."""
    return {"index": [0.0], **{f"{device}_{pair}": [value] for device, values in devices.items()
                               for pair, value in zip(stress.PAIRS, values)}}


def write_powerdown_run(bench, driven_ua=(3.0, 2.0), undriven_ua=(2.5, 1.5), late_drive=0.0,
                        driven_nodes=(1.31, 0.88), undriven_nodes=(1.30, 0.90), run_peaks=None,
                        edge_drive_dbm=-5.3, back_db=0.0):
    bench.sweep()
    level = bench.source_volts(-5.3)
    out = bench.load_volts(10.0)
    time = bench.cycles(12)
    bench.write("stress_drive.txt", {"time": time, "src": bench.sine(time, level), "out": bench.sine(time, out, phase=2.0)})
    bench.write("peaks_powerdown.txt", peak_table(m3=(0.4, 0.9, 1.3), invp=(0.8, 1.1, 0.7)))
    bench.write("peaks.txt", peak_table(**(run_peaks or {"m3": (0.4, 0.9, 1.3), "invp": (0.8, 1.45, 0.7)})))
    driven, undriven = bench.cycles(100, 500e-9), bench.cycles(100, 800e-9)
    bench.write("current.txt",
                {"time": driven, "src": bench.sine(driven, level),
                 "idd": driven_ua[0] * 1e-6 + bench.sine(driven, 40e-6, phase=0.2),
                 "iddl": driven_ua[1] * 1e-6 + bench.sine(driven, 10e-6, order=2),
                 "hg": driven_nodes[0] + bench.sine(driven, 0.02), "vdrv": driven_nodes[1] + bench.sine(driven, 0.01, order=2)},
                {"time": undriven, "src": bench.sine(undriven, late_drive),
                 "idd": np.full(undriven.size, undriven_ua[0] * 1e-6), "iddl": np.full(undriven.size, undriven_ua[1] * 1e-6),
                 "hg": np.full(undriven.size, undriven_nodes[0]), "vdrv": np.full(undriven.size, undriven_nodes[1])})
    edge, last = bench.cycles(12, 1000e-9), bench.cycles(12, 1700e-9)
    bench.write("enable.txt", {"time": edge, "src": bench.sine(edge, bench.source_volts(edge_drive_dbm))},
                {"time": last, "src": bench.sine(last, level), "out": bench.sine(last, out * 10 ** (back_db / 20), phase=1.0)})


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


def test_enable_stress_is_the_whole_runs_peak(bench):
    write_powerdown_run(bench)
    figures = powerdown.measure(bench.folder)
    assert figures["vstress_v"] == pytest.approx(1.3)
    assert figures["vstress_enable_v"] == pytest.approx(1.45)
    assert figures["vpk_enable_invp"] == pytest.approx(1.45)
    assert figures["vpk_invp"] == pytest.approx(1.1)
    assert figures["pout_back_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("peaks, worst", [({"m3": (0.4, 0.9, 1.42), "invp": (0.8, 1.36, 0.7)}, 1.42),
                                          ({"m3": (0.4, 0.9, 1.36), "invp": (0.8, 1.42, 0.7)}, 1.42)])
def test_enable_stress_takes_the_worst_device(bench, peaks, worst):
    write_powerdown_run(bench, run_peaks=peaks)
    assert powerdown.measure(bench.folder)["vstress_enable_v"] == pytest.approx(worst)


@pytest.mark.parametrize("back_db", [-0.3, 0.3])
def test_output_after_the_enable_edge_keeps_its_sign(bench, back_db):
    write_powerdown_run(bench, back_db=back_db)
    assert powerdown.measure(bench.folder)["pout_back_db"] == pytest.approx(back_db, abs=1e-3)


@pytest.mark.parametrize("back_db", [-3.0, 1.0])
def test_amplifier_not_back_at_the_end_fails(bench, back_db):
    write_powerdown_run(bench, back_db=back_db)
    with pytest.raises(MeasureError, match="had not come back"):
        powerdown.measure(bench.folder)


def test_whole_run_below_its_power_down_part_fails(bench):
    write_powerdown_run(bench, run_peaks={"m3": (0.4, 0.9, 1.2), "invp": (0.8, 1.0, 0.7)})
    with pytest.raises(MeasureError, match="part of it"):
        powerdown.measure(bench.folder)


def test_enable_edge_without_the_stress_drive_fails(bench):
    write_powerdown_run(bench, edge_drive_dbm=-8.3)
    with pytest.raises(MeasureError, match="the enable edge was driven at"):
        powerdown.measure(bench.folder)


def test_enable_file_with_one_window_fails(bench):
    write_powerdown_run(bench)
    text = (bench.folder / "enable.txt").read_text()
    (bench.folder / "enable.txt").write_text(text[: text.index("\ntime")])
    with pytest.raises(MeasureError, match="1 blocks"):
        powerdown.measure(bench.folder)


@pytest.mark.parametrize("name", ["enable.txt", "peaks_powerdown.txt", "peaks.txt"])
def test_missing_enable_edge_file_fails(bench, name):
    write_powerdown_run(bench)
    (bench.folder / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        powerdown.measure(bench.folder)
