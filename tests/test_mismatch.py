import re

import pytest

import mismatch
from waves import MeasureError


def write_run(root, name, p1db=9.5, vdrv=0.95, text=None):
    folder = root / "spec" / "power" / name
    folder.mkdir(parents=True)
    if text is None:
        text = f"p1db_dbm = {p1db}\neff_pct = 28.5\nvdrv_idle_v = {vdrv}\nstack_idle_ma = 5.4\nvstress_v = 1.04\n"
    if text is not False:
        (folder / "post.log").write_text(text)
    return folder


def write_seed(root, p1db_values, corner="ss_cold", first=1):
    write_run(root, f"{corner}_vdd_1.62_vddl_1.08", p1db=10.0)
    for sample, p1db in enumerate(p1db_values, 1):
        write_run(root, f"{corner}_vdd_1.62_vddl_1.08_sample_{first + sample - 1}", p1db=p1db, vdrv=0.9 + 0.01 * sample)
    return root


def test_summary_of_known_samples(tmp_path):
    seed = write_seed(tmp_path / "seed_0", [9.0, 10.0, 8.5, 11.0])
    text, failed = mismatch.section("abc1234", [(0, mismatch.read_seed(seed))], 1.08)
    assert failed == 0
    assert "P1dB 8.500 to 11.000 dBm (mean 9.625, sigma 1.109 dB), 1 under 9 dBm" in text
    assert "vdrv 0.9100 to 0.9400 V (sigma 12.9 mV)" in text
    assert re.search(r"^ss_cold +nominal +10\.000 ", text, re.M)
    assert re.search(r"^ss_cold +3 +8\.500 +28\.50 +0\.9300 ", text, re.M)
    assert "0.170" in text  # gap of the first sample, 1.08 - 0.91


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(tmp_path, order):
    seed = write_seed(tmp_path / "seed_0", [9.4, 12.0, 7.25][::order])
    text, _ = mismatch.section("abc1234", [(0, mismatch.read_seed(seed))], 1.08)
    assert "P1dB 7.250 to 12.000 dBm" in text
    assert "1 under 9 dBm" in text


def test_second_seed_labels_and_one_nominal_row(tmp_path):
    first = write_seed(tmp_path / "seed_0", [9.5, 9.6])
    second = write_seed(tmp_path / "seed_1", [9.7, 9.8], first=10001)
    text, _ = mismatch.section("abc1234", [(0, mismatch.read_seed(first)), (1, mismatch.read_seed(second))], 1.08)
    assert re.search(r"^ss_cold +10002 +9\.800 ", text, re.M)
    assert text.count("nominal") == 1
    assert "4 samples" in text


def test_failed_run_is_listed_and_counted(tmp_path):
    seed = write_seed(tmp_path / "seed_0", [9.5])
    write_run(seed, "ss_cold_vdd_1.62_vddl_1.08_sample_2", text=False)
    text, failed = mismatch.section("abc1234", [(0, mismatch.read_seed(seed))], 1.08)
    assert failed == 1
    assert "run failed" in text


@pytest.mark.parametrize("text,match", [("p1db_dbm = 9.5\neff_pct: 28\n", "unreadable"),
                                        ("p1db_dbm = nine\n", "no number"),
                                        ("p1db_dbm = 9.5\neff_pct = 28\n", "no vdrv_idle_v")])
def test_garbled_log_fails(tmp_path, text, match):
    write_run(tmp_path, "ss_cold_vdd_1.62_vddl_1.08_sample_1", text=text)
    with pytest.raises(MeasureError, match=match):
        mismatch.read_seed(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        mismatch.read_seed(tmp_path / "nothing")


def test_record_keeps_other_commits_and_replaces_its_own(tmp_path, capsys):
    record = tmp_path / "mismatch.txt"
    seed = write_seed(tmp_path / "seed_0", [9.5, 9.6])
    assert mismatch.main(["--commit", "1111111", "--record", str(record), f"{seed}:0"]) == 0
    assert mismatch.main(["--commit", "2222222", "--record", str(record), f"{seed}:0"]) == 0
    assert mismatch.main(["--commit", "2222222", "--record", str(record), f"{seed}:0"]) == 0
    text = record.read_text()
    assert text.startswith("# Written by make mismatch")
    assert text.count("== commit 2222222") == 1
    assert text.index("== commit 2222222") < text.index("== commit 1111111")


def test_bad_argument_fails(tmp_path, capsys):
    assert mismatch.main(["--commit", "1", "--record", str(tmp_path / "r.txt"), str(tmp_path)]) == 1
    assert not (tmp_path / "r.txt").exists()


def test_samples_in_numeric_order(tmp_path):
    seed = write_seed(tmp_path / "seed_0", [9.1 + 0.1 * n for n in range(11)])
    text, _ = mismatch.section("abc1234", [(0, mismatch.read_seed(seed))], 1.08)
    labels = [line.split()[1] for line in text.splitlines() if line.startswith("ss_cold ") and "samples" not in line]
    assert labels == ["nominal"] + [str(n) for n in range(1, 12)]
