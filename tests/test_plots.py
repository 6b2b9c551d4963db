"""The tables, readings and curves of doc/plots/make_plots.py on small made-up runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc/plots"))

import make_plots
from make_plots import InputError

SPECS = [
    {"name": "p1db", "min": 9.0, "unit": "dBm", "about": "output-referred 1 dB compression point into 50 ohm"},
    {"name": "stress", "max": 1.32, "unit": "V", "at": {"vdd": 1.98, "vddl": 1.32},
     "about": "peak |Vgs|, |Vgd| and |Vds| of every stacked and driver device, drive 3 dB above the input P1dB, "
              "both rails at their maximum"},
    {"name": "efficiency_typical", "min": 35.0, "unit": "%", "stretch": True, "corners": ["tt"],
     "about": "drain efficiency at P1dB, typical corner"},
    {"name": "total_power", "max": 72.0, "unit": "mW", "corners": ["tt"], "about": "power from both rails at P1dB"},
    {"name": "powerdown_current", "max": 20.0, "unit": "uA", "corners": ["ff_hot"],
     "about": "current from both rails in power-down, from the end of a transient"},
    {"name": "model_p1db", "max": 0.5, "unit": "dB", "about": "real-number model P1dB against the transistors"},
]

# p1db: least before greatest in the file; stress: greatest before least
VALUES = """row,where,value,unit,netlist
p1db,ss_hot,9.25,dBm,schematic
p1db,tt,12.5,dBm,schematic
p1db,ff_hot,13.75,dBm,schematic
p1db,ss_cold,10.5,dBm,schematic
p1db,ff_cold,13.0,dBm,schematic
stress,ss_cold vdd=1.98 vddl=1.32,1.375,V,schematic
stress,tt vdd=1.98 vddl=1.32,1.125,V,schematic
stress,ff_hot vdd=1.98 vddl=1.32,1.25,V,schematic
stress,ss_hot vdd=1.98 vddl=1.32,1.1875,V,schematic
stress,ff_cold vdd=1.98 vddl=1.32,1.3125,V,schematic
efficiency_typical,tt,33.5,%,schematic
total_power,tt,53.25,mW,schematic
powerdown_current,ff_hot,40.9,uA,schematic
"""

PENDING = """appian:spec:model_p1db          the model and its testbench come later
appian:spec:powerdown_current   40.9 uA at ff_hot, cause not yet found
datasheet                       not written
"""


@pytest.fixture
def table(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "pending").write_text(PENDING)
    values = make_plots.read_values(tmp_path / "values.csv")
    pending = make_plots.read_pending(tmp_path / "pending")
    return {row["name"]: row for row in make_plots.characteristics(SPECS, values, pending)}


def test_least_and_greatest_with_their_corners(table):
    assert table["p1db"]["least"] == "9.25 (ss_hot)"
    assert table["p1db"]["greatest"] == "13.75 (ff_hot)"
    assert table["p1db"]["typical"] == "12.5"
    assert table["p1db"]["limit"] == "min 9 dBm"
    assert table["stress"]["least"] == "1.125 (tt)"
    assert table["stress"]["greatest"] == "1.375 (ss_cold)"
    assert table["stress"]["limit"] == "max 1.32 V"


def test_status_of_each_kind_of_row(table):
    assert table["p1db"]["status"] == "met"
    assert table["stress"]["status"] == "missed"
    assert table["efficiency_typical"]["status"] == "stretch goal missed"
    assert table["total_power"]["status"] == "met"


def test_pending_rows_give_their_reason(table):
    assert table["model_p1db"]["status"] == "pending (the model and its testbench come later)"
    assert table["model_p1db"]["least"] == ""
    assert table["powerdown_current"]["status"] == "pending (40.9 uA at ff_hot, cause not yet found)"
    assert table["powerdown_current"]["greatest"] == "40.9 (ff_hot)"


def test_shared_rails_go_to_the_description(table):
    assert table["stress"]["about"] == ("peak |Vgs|, |Vgd| and |Vds| of every stacked and driver device, "
                                        "at vdd 1.98 V and vddl 1.32 V")


def test_rst_escapes_and_names_its_writer(table):
    text = make_plots.table_rst(list(table.values()), "the sign-off run of commit 1234abc, in build/signoff/appian")
    assert text.startswith(".. Written by doc/plots/make_plots.py from the sign-off run of commit 1234abc, in\n"
                           "   build/signoff/appian.\n\n")
    assert r"peak \|Vgs\|" in text
    assert text.count("   * - ``") == len(SPECS)


def test_close_extremes_get_more_digits():
    spec = {"name": "rollett_delta", "max": 1.0, "about": "largest |Delta| from 0.1 to 10 GHz"}
    values = [make_plots.Value("tt", 0.980086), make_plots.Value("ss_cold", 0.980082), make_plots.Value("ff_hot", 0.980088)]
    row = make_plots.characteristic(spec, values)
    assert row["least"] == "0.98008 (ss_cold)"
    assert row["greatest"] == "0.98009 (ff_hot)"
    assert row["typical"] == "0.98009"
    assert row["limit"] == "max 1"


def test_a_row_without_values_or_reason_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    values = make_plots.read_values(tmp_path / "values.csv")
    with pytest.raises(InputError, match="model_p1db has no value"):
        make_plots.characteristics(SPECS, values, {})


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        make_plots.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\np1db,tt,12.5\n",
    VALUES.replace("9.25", "nine"),
    VALUES.replace("p1db,tt,12.5,dBm,schematic", "p1db,tt,12.5,dBm"),
    VALUES.replace("12.5", "nan"),
])
def test_a_garbled_values_file_fails(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(InputError):
        make_plots.read_values(tmp_path / "values.csv")


def test_a_value_in_another_unit_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("12.5,dBm", "12.5,dB"))
    with pytest.raises(InputError, match="not 'dBm'"):
        make_plots.characteristics(SPECS, make_plots.read_values(tmp_path / "values.csv"), {})


def test_the_core_row_says_not_run_without_its_folder(tmp_path):
    row = make_plots.stack_row(tmp_path / "pa_stack", {})
    assert row["name"] == "swing_ratio"
    assert row["status"] == "not run"
    assert row["least"] == "not run"


def test_model_agreement_table(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_p1db_dbm = 12.25\ntransistor_p1db_dbm = 12.0\n"
                                        "p1db_error_db = 0.25\nstack_fit_error_db = 0.125\n")
    figures = make_plots.model_figures(tmp_path, "tt")
    text = make_plots.agreement_rst({"tt": figures}, "the sign-off run of commit 1234abc")
    assert "   * - tt\n     - 12.25\n     - 12.00\n     - 0.25\n     - 0.12" in text


def test_model_agreement_needs_every_figure(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_p1db_dbm = 12.25\np1db_error_db = 0.25\n")
    with pytest.raises(InputError, match="transistor_p1db_dbm"):
        make_plots.model_figures(tmp_path, "tt")
    with pytest.raises(InputError):
        make_plots.model_figures(tmp_path, "ss_hot")


def test_each_row_names_its_source(table):
    assert table["p1db"]["source"] == "extracted core"
    assert table["model_p1db"]["source"] == "model against the extracted core"


# commit stamps beside the run folders

def signoff_run(root, name="appian", stamp="1234abc\n"):
    run = root / "build/signoff" / name
    run.mkdir(parents=True)
    if stamp is not None:
        (root / f"build/{name}.signoff.commit").write_text(stamp)
    return run


def test_the_head_names_the_commit_of_the_run(tmp_path):
    run = signoff_run(tmp_path)
    source = make_plots.run_source(run)
    assert source == f"the sign-off run of commit 1234abc, in {run}"
    assert make_plots.agreement_rst({}, source).startswith(
        ".. Written by doc/plots/make_plots.py from the sign-off run of commit 1234abc")


def test_uncommitted_changes_wrap_inside_the_comment(tmp_path, table):
    stamp = "1234abc, with uncommitted changes to " + ", ".join(f"spice/block_{n}.spice" for n in range(8))
    run = signoff_run(tmp_path, stamp=stamp + "\n")
    text = make_plots.table_rst(list(table.values()), make_plots.run_source(run))
    head = text.split("\n\n")[0].splitlines()
    assert len(head) > 1
    assert head[0].startswith(".. ") and all(line.startswith("   ") for line in head[1:])
    assert all(len(line) <= 100 for line in head)
    assert stamp in " ".join(line[3:] for line in head)


@pytest.mark.parametrize("stamp, message", [(None, "is missing"), ("", "is empty"), (" \n\n", "is empty"),
                                            ("1234abc\n5678def\n", "holds 2 lines")])
def test_a_missing_empty_or_doubled_stamp_fails(tmp_path, stamp, message):
    run = signoff_run(tmp_path, stamp=stamp)
    with pytest.raises(InputError, match=f"appian.signoff.commit {message}"):
        make_plots.run_source(run)


def test_the_core_row_names_its_own_commit_when_it_differs(tmp_path):
    run = signoff_run(tmp_path)
    stack = signoff_run(tmp_path, "pa_stack", "5678def\n")
    assert make_plots.run_source(run, stack).endswith(f"swing_ratio row from the run of commit 5678def, in {stack}")
    (tmp_path / "build/pa_stack.signoff.commit").write_text("1234abc\n")
    assert make_plots.run_source(run, stack) == make_plots.run_source(run)
    (tmp_path / "build/pa_stack.signoff.commit").unlink()
    with pytest.raises(InputError, match="pa_stack.signoff.commit is missing"):
        make_plots.run_source(run, stack)


def test_make_plots_stops_before_writing_without_a_stamp(tmp_path, capsys):
    run = signoff_run(tmp_path, stamp=None)
    output = tmp_path / "out"
    assert make_plots.main([str(run), str(output)]) == 1
    assert "appian.signoff.commit is missing" in capsys.readouterr().err
    assert not output.exists()


# reduced output-power range: the project's own rows

REDUCED_SPECS = [
    {"name": "gain_low", "min": 6.0, "unit": "dB", "at": {"lowsel": 1},
     "about": "small-signal transducer gain at 2.44 GHz in the reduced range"},
    {"name": "stress_range", "max": 1.32, "unit": "V", "at": {"vdd": 1.98, "vddl": 1.32, "flip": 1},
     "about": "peak |Vgs|, |Vgd| and |Vds| of every stacked and driver device through both changes of range and "
              "power-down from the reduced range, at the reduced range's stress drive, both rails at their maximum"},
    {"name": "total_power_low", "max": 14.0, "unit": "mW", "corners": ["tt"],
     "about": "power from both rails at 0 dBm output in the reduced range, read between the sweep's steps"},
    {"name": "powerdown_current_low", "max": 20.0, "unit": "uA", "corners": ["ff_hot"], "at": {"lowsel": 1},
     "about": "current from both rails in power-down entered from the reduced range"},
]

# gain_low: least before greatest in the file; stress_range: greatest before least
REDUCED_VALUES = """row,where,value,unit,netlist
gain_low,ss_cold lowsel=1,7.5,dB,schematic
gain_low,tt lowsel=1,11.0,dB,schematic
gain_low,ff_cold lowsel=1,12.25,dB,schematic
gain_low,ss_hot lowsel=1,8.75,dB,schematic
gain_low,ff_hot lowsel=1.0,11.5,dB,schematic
stress_range,ss_cold flip=1 vdd=1.98 vddl=1.32,1.4375,V,schematic
stress_range,tt flip=1 vdd=1.98 vddl=1.32,1.25,V,schematic
stress_range,ss_hot flip=1 vdd=1.98 vddl=1.32,1.3125,V,schematic
stress_range,ff_cold flip=1 vdd=1.98 vddl=1.32,1.1875,V,schematic
stress_range,ff_hot flip=1 vdd=1.98 vddl=1.32,1.3,V,schematic
total_power_low,tt,13.75,mW,schematic
"""


LATER = {"appian:spec:powerdown_current_low": "power-down bench not yet run"}


def reduced_table(tmp_path, text=REDUCED_VALUES, pending=LATER):
    (tmp_path / "values.csv").write_text(text)
    values = make_plots.read_values(tmp_path / "values.csv")
    return {row["name"]: row for row in make_plots.characteristics(REDUCED_SPECS, values, pending)}


def test_the_configuration_adds_its_own_rows(tmp_path):
    _, locked = make_plots.read_limits(make_plots.LIMITS)
    names = [spec["name"] for spec in make_plots.read_project_rows(make_plots.CONFIG, locked)]
    assert "total_power_low" in names and "model_p1db_low" in names
    assert not {spec["name"] for spec in locked} & set(names)

    config = tmp_path / "appian.toml"
    config.write_text('include = "limits.toml"\n\n[[spec]]\nname = "gain_low"\nmin = 6.0\nabout = "gain"\n')
    assert [spec["name"] for spec in make_plots.read_project_rows(config, SPECS)] == ["gain_low"]


def test_a_project_row_that_repeats_a_locked_one_fails(tmp_path):
    config = tmp_path / "appian.toml"
    config.write_text('[[spec]]\nname = "p1db"\nmin = 3.0\nabout = "compression"\n')
    with pytest.raises(InputError, match="repeats the locked row p1db"):
        make_plots.read_project_rows(config, SPECS)
    with pytest.raises(InputError, match="is missing"):
        make_plots.read_project_rows(tmp_path / "none.toml", SPECS)


def test_reduced_rows_pick_least_and_greatest_in_either_order(tmp_path):
    table = reduced_table(tmp_path)
    assert table["gain_low"]["least"] == "7.5 (ss_cold)"
    assert table["gain_low"]["greatest"] == "12.25 (ff_cold)"
    assert table["gain_low"]["typical"] == "11"
    assert table["gain_low"]["status"] == "met"
    assert table["stress_range"]["least"] == "1.188 (ff_cold)"
    assert table["stress_range"]["greatest"] == "1.438 (ss_cold)"
    assert table["stress_range"]["status"] == "missed"
    assert table["total_power_low"]["typical"] == "13.75"
    assert table["total_power_low"]["least"] == "13.75 (tt)"


def test_reduced_rows_name_where_they_were_judged(tmp_path):
    table = reduced_table(tmp_path)
    assert table["gain_low"]["about"] == "small-signal transducer gain at 2.44 GHz in the reduced range, at lowsel=1"
    assert table["stress_range"]["about"] == (
        "peak |Vgs|, |Vgd| and |Vds| of every stacked and driver device through both changes of range and "
        "power-down from the reduced range, at vdd 1.98 V and vddl 1.32 V with flip=1")
    assert table["total_power_low"]["about"] == ("power from both rails at 0 dBm output in the reduced range, "
                                                 "read between the sweep's steps")


def test_a_pending_reduced_row_gives_its_reason(tmp_path):
    table = reduced_table(tmp_path)
    assert table["powerdown_current_low"]["status"] == "pending (power-down bench not yet run)"
    assert table["powerdown_current_low"]["least"] == ""
    with pytest.raises(InputError, match="powerdown_current_low has no value"):
        reduced_table(tmp_path, pending={})


@pytest.mark.parametrize("old, new, message", [
    ("ss_hot lowsel=1,", "ss_hot,", "not at lowsel=1"),
    ("ss_hot lowsel=1,", "ss_hot lowsel=0,", "not at lowsel=1"),
    ("ss_hot lowsel=1,", "ss_hot lowsel=high,", "not at lowsel=1"),
    ("tt flip=1 vdd=1.98", "tt vdd=1.98", "not at flip=1"),
    ("ss_hot flip=1 vdd=1.98 vddl=1.32", "ss_hot flip=1 vdd=1.62 vddl=1.08", "not at vdd=1.98"),
    ("gain_low,ff_cold lowsel=1,12.25,dB,schematic\n", "", "gain_low has no value at ff_cold"),
    ("total_power_low,tt,", "total_power_low,ss_cold,", "total_power_low has no value at tt"),
])
def test_a_reduced_value_from_the_wrong_run_fails(tmp_path, old, new, message):
    assert old in REDUCED_VALUES
    with pytest.raises(InputError, match=message):
        reduced_table(tmp_path, REDUCED_VALUES.replace(old, new))


def test_a_value_where_a_row_does_not_bind_fails(tmp_path):
    text = REDUCED_VALUES + "total_power_low,ss_hot,12.5,mW,schematic\n"
    with pytest.raises(InputError, match="value at ss_hot, where it does not bind"):
        reduced_table(tmp_path, text)


def test_an_at_of_no_single_number_fails():
    spec = {"name": "gain_low", "min": 6.0, "at": {"lowsel": [0, 1]}, "about": "gain"}
    with pytest.raises(InputError, match="sets lowsel to no single number"):
        make_plots.characteristic(spec, [make_plots.Value("tt lowsel=1", 11.0)])


# reduced range's sweeps

def test_total_power_adds_both_rails(bench):
    # 1.8 V at 20 mA and 1.2 V at 5 mA
    curve = make_plots.power_curve(bench.sweep())
    assert curve.ptotal_mw == pytest.approx(42.0, abs=1e-3)
    assert curve.pin_dbm[0] == pytest.approx(-30.0, abs=1e-3)
    assert curve.gain_db[0] == pytest.approx(15.0, abs=1e-3)
    assert curve.gain_db[-1] == pytest.approx(12.85, abs=1e-3)


def rising_sweep(bench):
    """Stack current 10 mA more at every step, so 60 mW at -3 dBm output and 78 mW at +1 dBm."""
    steps = [bench.step(level, bench.knee_gain(level), start=n * 100e-9, idd=0.01 * (n + 1))
             for n, level in enumerate(bench.SWEEP_DBM)]
    return bench.write("sweep.txt", *steps)


def test_power_at_the_mark_comes_from_post_log_and_its_sweep(bench, tmp_path):
    rising_sweep(bench)
    # between the steps around 0 dBm, on the output's amplitude
    fraction = (1 - 10 ** (-3 / 20)) / (10 ** (1 / 20) - 10 ** (-3 / 20))
    expected = 60.0 + fraction * 18.0
    (tmp_path / "post.log").write_text(f"p1db_dbm = 5.5\nptotal_0dbm_mw = {expected:.6g}\n")
    assert make_plots.power_at_mark(tmp_path) == pytest.approx(72.696, abs=1e-3)


@pytest.mark.parametrize("post", ["p1db_dbm = 5.5\n", "ptotal_0dbm_mw = 145.39\n", "ptotal_0dbm_mw = 36.35\n",
                                  "ptotal_0dbm_mw = 73.5\n"])
def test_power_at_the_mark_that_its_sweep_does_not_give_fails(bench, tmp_path, post):
    rising_sweep(bench)
    (tmp_path / "post.log").write_text(post)
    with pytest.raises(InputError):
        make_plots.power_at_mark(tmp_path)


def test_power_at_the_mark_needs_a_sweep_past_it(bench, tmp_path):
    bench.sweep(levels=(-30, -24, -20, -18))
    (tmp_path / "post.log").write_text("ptotal_0dbm_mw = 42\n")
    with pytest.raises(InputError, match="no two steps"):
        make_plots.power_at_mark(tmp_path)
    (tmp_path / "sweep.txt").unlink()
    with pytest.raises(InputError, match="sweep.txt is missing"):
        make_plots.power_at_mark(tmp_path)


def test_reduced_curves_fit_in_small_pngs(tmp_path):
    levels = np.arange(-30.0, 0.1, 2.0)
    full = make_plots.Curve(levels, levels + 19.0 - 0.02 * (levels + 30) ** 2, ptotal_mw=30 + np.exp(levels / 6))
    reduced = make_plots.Curve(levels, levels + 11.0 - 0.02 * (levels + 30) ** 2, ptotal_mw=6 + np.exp(levels / 6))
    curves = dict.fromkeys(make_plots.CURVE_CORNERS, full)
    make_plots.plot_pout_gain(tmp_path / "pout_gain.png", curves, curves, dict.fromkeys(make_plots.CURVE_CORNERS, reduced))
    make_plots.plot_range_power(tmp_path / "range_power.png", curves, dict.fromkeys(make_plots.CURVE_CORNERS, reduced), 13.5)
    for name in ("pout_gain.png", "range_power.png"):
        assert 0 < (tmp_path / name).stat().st_size < make_plots.LARGEST_PNG


# model agreement in the reduced range

def write_command_log(run, folder, model, transistor):
    (run / "spec/model" / folder).mkdir(parents=True)
    (run / "spec/model" / folder / "command.log").write_text(
        f"model_p1db_dbm = {model}\ntransistor_p1db_dbm = {transistor}\n"
        f"p1db_error_db = {abs(model - transistor)}\nstack_fit_error_db = 0.375\n")


def test_reduced_model_runs_join_the_agreement_table(tmp_path):
    write_command_log(tmp_path, "tt_lowsel_1", 6.25, 6.0)
    write_command_log(tmp_path, "ff_hot_lowsel_1.0", 6.5, 6.875)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "model_p1db_low,tt lowsel=1,0.25,dB,configured\n"
                                         "model_p1db_low,ff_hot lowsel=1.0,0.375,dB,configured\n")
    values = make_plots.read_values(tmp_path / "values.csv")
    figures = make_plots.reduced_model_figures(tmp_path, values)
    assert list(figures) == ["tt lowsel=1", "ff_hot lowsel=1.0"]
    text = make_plots.agreement_rst(figures, "the sign-off run of commit 1234abc")
    assert "   * - tt lowsel=1\n     - 6.25\n     - 6.00\n     - 0.25\n     - 0.38" in text
    assert "   * - ff_hot lowsel=1.0\n     - 6.50\n     - 6.88\n     - 0.38\n" in text
    assert make_plots.reduced_model_figures(tmp_path, {}) == {}


def test_a_reduced_model_run_without_its_folder_fails(tmp_path):
    write_command_log(tmp_path, "tt_lowsel_1.0", 6.25, 6.0)
    values = {"model_p1db_low": [(make_plots.Value("tt lowsel=1", 0.25), "dB")]}
    with pytest.raises(InputError, match="tt_lowsel_1/command.log is missing"):
        make_plots.reduced_model_figures(tmp_path, values)


def test_run_folders_are_named_as_signoff_names_them():
    assert make_plots.run_folder("ss_cold flip=1 vdd=1.98 vddl=1.32") == "ss_cold_flip_1_vdd_1.98_vddl_1.32"
    assert make_plots.run_folder("tt lowsel=1.0") == "tt_lowsel_1.0"
