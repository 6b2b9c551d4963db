"""The characteristics table of doc/plots/make_plots.py on small made-up runs."""

import sys
from pathlib import Path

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
stress,ss_cold vdd=1.98 vddl=1.32,1.375,V,schematic
stress,tt vdd=1.98 vddl=1.32,1.125,V,schematic
stress,ff_hot vdd=1.98 vddl=1.32,1.25,V,schematic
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
