"""Writes the datasheet's curves and the characteristics table from one finished sign-off run of appian."""

import argparse
import csv
import dataclasses
import math
import re
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))

import model_bench
import range as range_bench
import sweep
import waves

LIMITS = ROOT / "signoff/appian.limits.toml"
CONFIG = ROOT / "signoff/appian.toml"
STACK_LIMITS = ROOT / "signoff/pa_stack.limits.toml"
PENDING = ROOT / "signoff/pending"
STACK_ROW = "swing_ratio"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CURVE_CORNERS = ("tt", "ss_cold", "ss_hot")
EFFICIENCY_FIT = "tt"
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red"}
RAIL_COLOURS = ("tab:blue", "tab:green", "tab:orange")
RAIL_MARKERS = {"cold": "v", "hot": "^"}
MODEL_LEVELS = np.arange(-30.0, 2.001, 0.25)
RAILS = ("vdd", "vddl")
REDUCED_MODEL_ROW = "model_p1db_low"
MARKED_DBM = 0.0

TRANSISTORS = "transistors: pa_stack extracted, other blocks schematic"
LARGEST_PNG = 150_000
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]


class InputError(Exception):
    """A run folder or input file that can't give a curve or a table row."""


@dataclasses.dataclass
class Value:
    where: str
    value: float


@dataclasses.dataclass
class Curve:
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    phase_deg: np.ndarray = None
    eff_pct: np.ndarray = None
    ptotal_mw: np.ndarray = None

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


# inputs

def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path


def read_limits(path):
    """The corners and [[spec]] rows of a limits file."""
    with open(need_file(path), "rb") as stream:
        limits = tomllib.load(stream)
    return {corner["name"]: corner for corner in limits.get("corner", [])}, limits.get("spec", [])


def read_project_rows(path, locked):
    """The [[spec]] rows of the configuration itself, beside the ones of the limits file that it includes."""
    with open(need_file(path), "rb") as stream:
        specs = tomllib.load(stream).get("spec", [])
    names = {spec["name"] for spec in locked}
    if repeated := [spec["name"] for spec in specs if spec["name"] in names]:
        raise InputError(f"{path} repeats the locked row {', '.join(repeated)}")
    return specs


def read_values(path):
    """values.csv as {row: [(Value, unit)]}, refusing any line that does not parse."""
    path = need_file(path)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [word.strip() for word in lines[0]] != VALUE_HEADER:
        raise InputError(f"{path} does not begin with the header {','.join(VALUE_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        try:
            row, where, text, unit, _ = (word.strip() for word in line)
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: '{','.join(line)[:60]}' is not row,where,value,unit,netlist") from None
        if not row or not where or not math.isfinite(value):
            raise InputError(f"{path}:{number}: '{','.join(line)[:60]}' lacks a row, a place or a finite value")
        values.setdefault(row, []).append((Value(where, value), unit))
    if not values:
        raise InputError(f"{path} holds no values")
    return values


def read_pending(path):
    """signoff/pending as {key: reason}."""
    pending = {}
    for line in need_file(path).read_text().splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#"):
            pending[words[0]] = words[1].strip() if len(words) > 1 else "no reason given"
    return pending


def read_post(path):
    figures = {}
    for line in need_file(path).read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures


def read_params(path):
    params = model_bench.read_params(path)
    for name in ("temp_c", "vdd_fit", "vddl_fit"):
        if name not in params:
            raise InputError(f"{path} lacks {name}")
    return params


def bench_curve(path):
    """Drive, load power and phase shift of every step of a bench's sweep.txt."""
    pin, pout, phase = [], [], []
    for block in waves.read_blocks(need_file(path), sweep.SWEEP_COLUMNS):
        source = waves.harmonic(block["time"], block["src"])
        out = waves.harmonic(block["time"], block["out"])
        pin.append(waves.source_dbm(abs(source)))
        pout.append(waves.load_dbm(abs(out)))
        phase.append(np.angle(out / source))
    if len(pin) < 2 or np.any(np.diff(pin) <= 0):
        raise InputError(f"{path}: the drive does not rise over two steps or more")
    phase = np.degrees(np.unwrap(phase))
    return Curve(np.array(pin), np.array(pout), phase - phase[0])


def power_curve(path):
    steps = sweep.read_sweep(need_file(path))
    return Curve(np.array([step.pin_dbm for step in steps]), np.array([step.pout_dbm for step in steps]),
                 eff_pct=np.array([step.eff_pct for step in steps]),
                 ptotal_mw=np.array([step.vdd_mw + step.vddl_mw for step in steps]))


def power_at_mark(folder):
    """ptotal_0dbm_mw of a range run's post.log, once its own sweep.txt gives the same."""
    printed = read_post(folder / "post.log").get("ptotal_0dbm_mw")
    if printed is None:
        raise InputError(f"{folder}/post.log has no ptotal_0dbm_mw")
    try:
        steps = sweep.read_sweep(need_file(folder / "sweep.txt"))
        found = range_bench.power_at_output(steps, MARKED_DBM)["ptotal_0dbm_mw"]
    except waves.MeasureError as error:
        raise InputError(f"{folder}/sweep.txt: {error}") from None
    if abs(printed - found) > 1e-3 * abs(found) + 1e-3:
        raise InputError(f"{folder}/post.log gives {printed:.4g} mW at {MARKED_DBM:g} dBm output, "
                         f"but its sweep.txt gives {found:.4g} mW")
    return printed


# model in Icarus

def run_model(params_path, params, vdd, vddl, levels=MODEL_LEVELS):
    """The real-number model through the given drive levels at one pair of rails."""
    with tempfile.TemporaryDirectory(prefix="appian_plots_") as scratch:
        text, returncode = model_bench.simulate_model(scratch, params_path, params["temp_c"], vdd, vddl, levels)
    if returncode != 0 or re.search(r"FATAL", text, re.I):
        raise InputError(f"the model stopped on {params_path} at vdd {vdd} V: {text.strip()[-300:]}")

    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["step"]:
            try:
                rows.append([float(word) for word in words[1:6]])
            except ValueError:
                raise InputError(f"the model printed '{line[:60]}'") from None
    if len(rows) != len(levels):
        raise InputError(f"the model gave {len(rows)} levels of {len(levels)} on {params_path}")
    level, pout, phase, idd, _ = np.array(rows).T
    phase = np.degrees(np.unwrap(np.radians(phase)))
    return Curve(level, pout, phase - phase[0], 100 * 1e-3 * 10 ** (pout / 10) / (vdd * idd))


# characteristics table

def shorten(about, longest=90):
    """The first clause of an about text, and under longest characters at a comma if it can be.

    A comma in the first half of the text only parts a list, so the cut then goes to the first
    comma past longest instead.
    """
    text = re.split(r"; |: ", about, maxsplit=1)[0]
    if len(text) > longest:
        commas = [found.start() for found in re.finditer(", ", text)]
        if inside := [comma for comma in commas if longest // 2 <= comma <= longest - 2]:
            text = text[:inside[-1]]
        elif beyond := [comma for comma in commas if comma > longest - 2]:
            text = text[:beyond[0]]
    return text


def settings(where):
    """The name=value words of a values.csv place, as numbers where they are numbers."""
    found = {}
    for word in where.split()[1:]:
        name, equals, text = word.partition("=")
        if equals:
            try:
                found[name] = float(text)
            except ValueError:
                found[name] = text
    return found


def fixed_levels(spec):
    """A row's at, where each setting must be one number."""
    levels = spec.get("at", {})
    if wrong := [name for name, level in levels.items() if isinstance(level, bool) or not isinstance(level, (int, float))]:
        raise InputError(f"row {spec['name']} sets {', '.join(wrong)} to no single number")
    return levels


def conditions(spec):
    """A row's at as the description gives it: the rails in volts, other settings as values.csv writes them."""
    levels = fixed_levels(spec)
    rails = " and ".join(f"{name} {level:g} V" for name, level in levels.items() if name in RAILS)
    others = " and ".join(f"{name}={level:g}" for name, level in levels.items() if name not in RAILS)
    return f"{rails} with {others}" if rails and others else rails or others


def place(where, spec):
    """A value's corner, without the settings that every value of the row shares."""
    fixed = spec.get("at", {})
    kept = []
    for word in where.split():
        name, _, text = word.partition("=")
        try:
            shared = name in fixed and abs(float(text) - fixed[name]) < 1e-9
        except ValueError:
            shared = False
        if not shared:
            kept.append(word)
    return " ".join(kept)


def digits(least, greatest):
    """Four significant digits, or as many more as it takes to tell least and greatest apart."""
    for count in range(4, 8):
        if least == greatest or f"{least:.{count}g}" != f"{greatest:.{count}g}":
            break
    return count


# what each row's figure was simulated on, when it is not the whole amplifier with the extracted core
SOURCES = {
    "model_p1db": "model against the extracted core",
    "model_p1db_low": "model against the extracted core",
    "swing_ratio": "extracted core (pa_stack run)",
}


def characteristic(spec, values, reason=None):
    """One table row as text cells, from the row's Values and its pending reason (None if it has none)."""
    name = spec["name"]
    bound = "min" if "min" in spec else "max"
    if bound not in spec:
        raise InputError(f"row {name} has neither min nor max")
    limit = spec[bound]
    unit = spec.get("unit", "")
    about = shorten(spec["about"])
    if spec.get("at"):
        about = f"{about}, at {conditions(spec)}"
    cells = {"name": name, "about": about, "limit": f"{bound} {limit:g} {unit}".strip()}

    if values:
        least = min(values, key=lambda value: value.value)
        greatest = max(values, key=lambda value: value.value)
        typical = [value for value in values if value.where.split()[0] == "tt" and "sample" not in value.where.split()]
        count = digits(least.value, greatest.value)
        cells["least"] = f"{least.value:.{count}g} ({place(least.where, spec)})"
        cells["greatest"] = f"{greatest.value:.{count}g} ({place(greatest.where, spec)})"
        cells["typical"] = f"{typical[0].value:.{count}g}" if typical else ""
        met = all(value.value >= limit if bound == "min" else value.value <= limit for value in values)
        status = "met" if met else "missed"
        cells["status"] = f"stretch goal {status}" if spec.get("stretch") else status
    elif reason is None:
        raise InputError(f"row {name} has no value in the run and is not pending")
    else:
        cells.update(least="", greatest="", typical="")

    if reason is not None:
        cells["status"] = f"pending ({reason})"
    cells["source"] = SOURCES.get(name, "extracted core")
    return cells


def row_values(spec, values, where, corners=CORNERS):
    """The Values of one [[spec]] row, checked against the row's unit, its at and the corners that it binds."""
    name = spec["name"]
    found = []
    for value, unit in values.get(name, []):
        if unit != spec.get("unit", ""):
            raise InputError(f"{where}: row {name} is in '{unit}', not '{spec.get('unit', '')}'")
        judged = settings(value.where)
        for setting, level in fixed_levels(spec).items():
            if not isinstance(judged.get(setting), float) or abs(judged[setting] - level) > 1e-9:
                raise InputError(f"{where}: row {name} has a value at '{value.where}', not at {setting}={level:g}")
        found.append(value)

    # a run that wrote some corners and not others would narrow the least and greatest unseen
    if found:
        bound = spec.get("corners") or list(corners)
        seen = {value.where.split()[0] for value in found}
        if lacking := [corner for corner in bound if corner not in seen]:
            raise InputError(f"{where}: row {name} has no value at {', '.join(lacking)}")
        if extra := sorted(seen - set(bound)):
            raise InputError(f"{where}: row {name} has a value at {', '.join(extra)}, where it does not bind")
    return found


def characteristics(specs, values, pending, config="appian", where="values.csv", corners=CORNERS):
    return [characteristic(spec, row_values(spec, values, where, corners), pending.get(f"{config}:spec:{spec['name']}"))
            for spec in specs]


def stack_row(stack_run, pending):
    """The extracted core's swing_ratio row, or a row that says it was not run."""
    corners, specs = read_limits(STACK_LIMITS)
    spec = next((spec for spec in specs if spec["name"] == STACK_ROW), None)
    if spec is None:
        raise InputError(f"{STACK_LIMITS} has no row {STACK_ROW}")
    if not Path(stack_run).is_dir():
        cells = characteristic(spec, [], "not run")
        cells.update(least="not run", greatest="not run", typical="not run", status="not run")
        return cells
    path = Path(stack_run) / "spec/values.csv"
    return characteristics([spec], read_values(path), pending, "pa_stack", path, corners)[0]


def escape(text):
    text = re.sub(r"([\\|*`])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def table_head(source, text, widths, headers):
    """A generated file's first comment, its text, and the head of its list-table."""
    lines = textwrap.wrap(f"Written by doc/plots/make_plots.py from {source}.", 100, initial_indent=".. ",
                          subsequent_indent="   ", break_long_words=False, break_on_hyphens=False) + [""]
    lines += [*text, ""] if text else []
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    return lines + [f"   * - {headers[0]}"] + [f"     - {header}" for header in headers[1:]]


def table_rst(rows, source):
    text = ["Each row of the Appian-Stack specification is listed with the values of one sign-off run.",
            "The least and greatest values are taken over the row's corners and mismatch samples, and",
            "the typical value is the one at tt. The stacked core is the extracted layout and the other",
            "blocks are schematics (source: extracted core). The limits are those of",
            "signoff/appian.limits.toml, model_p1db compares the real-number model with those transistors,",
            "and swing_ratio comes from the drawn core's own run against signoff/pa_stack.limits.toml.",
            "The rows after swing_ratio are the project's own rows in signoff/appian.toml. They cover the",
            "enable edge under the stress drive and the reduced output-power range, which is selected by",
            "driving the pin low high. A row judged away from its corner's own settings names them in its",
            "description, such as lowsel=1 for the reduced range and flip=1 for the run that changes range",
            "under drive."]
    lines = table_head(source, text, "13 30 9 11 11 8 10 16",
                       ["Row", "What it is", "Limit", "Least", "Greatest", "Typical (tt)", "Source", "Status"])
    for row in rows:
        lines.append(f"   * - ``{row['name']}``")
        for key in ("about", "limit", "least", "greatest", "typical", "source", "status"):
            lines.append(f"     - {escape(row[key])}".rstrip())
    return "\n".join(lines) + "\n"


AGREEMENT_FIGURES = ("model_p1db_dbm", "transistor_p1db_dbm", "p1db_error_db", "stack_fit_error_db")


def agreement_rst(figures, source):
    """The model bench's own figures at every corner, from each run's command.log."""
    text = ["Each model bench run is named as in values.csv. The runs marked lowsel=1 fit and compare the",
            "reduced output-power range, which has its own parameter set."]
    lines = table_head(source, text, "16 16 16 16 16",
                       ["Corner", "Model P1dB (dBm)", "Transistor P1dB (dBm)", "Difference (dB)",
                        "Worst stack fit error (dB)"])
    for corner, values in figures.items():
        lines.append(f"   * - {corner}")
        lines += [f"     - {values[name]:.2f}" for name in AGREEMENT_FIGURES]
    return "\n".join(lines) + "\n"


def model_figures(run, corner):
    figures = read_post(run / f"spec/model/{corner}/command.log")
    if missing := [name for name in AGREEMENT_FIGURES if name not in figures]:
        raise InputError(f"{run}/spec/model/{corner}/command.log has no {', '.join(missing)}")
    return figures


def run_folder(where):
    """The run folder that signoff names after a values.csv place."""
    return re.sub(r"[^\w.+-]", "_", where)


def reduced_model_figures(run, values):
    """The model runs of the reduced range, found through the places of their row in values.csv."""
    return {value.where: model_figures(run, run_folder(value.where))
            for value, _ in values.get(REDUCED_MODEL_ROW, [])}


def run_commit(run):
    """The commit that make signoff or make release wrote beside build/signoff/NAME, in build/NAME.signoff.commit."""
    path = Path(run).parent.parent / f"{Path(run).name}.signoff.commit"
    if not path.is_file():
        raise InputError(f"{path} is missing, so the commit of the run in {run} is unknown "
                         "(make signoff and make release write it before each run)")
    lines = path.read_text(errors="replace").strip().splitlines()
    if not lines:
        raise InputError(f"{path} is empty, so the commit of the run in {run} is unknown")
    if len(lines) > 1:
        raise InputError(f"{path} holds {len(lines)} lines, not one commit")
    return lines[0].strip()


def run_source(run, stack_run=None):
    """'the sign-off run of commit X, in RUN', and the core's own run when its commit differs."""
    commit = run_commit(run)
    source = f"the sign-off run of commit {commit}, in {run}"
    if stack_run is not None and Path(stack_run).is_dir():
        stack_commit = run_commit(stack_run)
        if stack_commit != commit:
            source += f", with the {STACK_ROW} row from the run of commit {stack_commit}, in {stack_run}"
    return source


# figures

def footnote(figure, fit=None):
    text = TRANSISTORS if fit is None else f"{TRANSISTORS}\nmodel: fitted at {fit}"
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size >= LARGEST_PNG:
        raise InputError(f"{path} came out at {size} bytes, over {LARGEST_PNG}")


def corner_legend(axes, corners, location, reduced=False):
    handles = [Line2D([], [], color=COLOURS[corner], marker="o", label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.3", label="model"),
                Line2D([], [], color="0.3", marker="o", linestyle="none", label="transistors")]
    if reduced:
        handles.append(Line2D([], [], color="0.3", marker="o", markerfacecolor="white", linestyle="--",
                              label="reduced range, transistors"))
    axes.legend(handles=handles, fontsize=7, loc=location, ncol=2 if reduced else 1)


def plot_reduced(axes, curve, values, colour):
    axes.plot(curve.pin_dbm, values, "--o", color=colour, markerfacecolor="white", markersize=4, linewidth=0.9)


def plot_pout_gain(path, bench, model, reduced):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner in CURVE_CORNERS:
        colour = COLOURS[corner]
        top.plot(model[corner].pin_dbm, model[corner].pout_dbm, color=colour, linewidth=1.2)
        top.plot(bench[corner].pin_dbm, bench[corner].pout_dbm, "o", color=colour, markersize=4)
        plot_reduced(top, reduced[corner], reduced[corner].pout_dbm, colour)
        bottom.plot(model[corner].pin_dbm, model[corner].gain_db, color=colour, linewidth=1.2)
        bottom.plot(bench[corner].pin_dbm, bench[corner].gain_db, "o", color=colour, markersize=4)
        plot_reduced(bottom, reduced[corner], reduced[corner].gain_db, colour)
    top.set_title("Output power and transducer gain, full and reduced range", fontsize=10)
    top.set_ylabel("output power (dBm)")
    bottom.set_ylabel("gain (dB)")
    bottom.set_xlabel("available input power (dBm)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    corner_legend(top, CURVE_CORNERS, "lower right", reduced=True)
    footnote(figure, ", ".join(CURVE_CORNERS) + " (each line at its own corner)")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)


def plot_range_power(path, power, reduced, marked_mw):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CURVE_CORNERS:
        colour = COLOURS[corner]
        axes.plot(power[corner].pout_dbm, power[corner].ptotal_mw, "-o", color=colour, markersize=4, linewidth=1.2)
        axes.plot(reduced[corner].pout_dbm, reduced[corner].ptotal_mw, "--o", color=colour, markerfacecolor="white",
                  markersize=4, linewidth=0.9)
    axes.axvline(MARKED_DBM, color="0.5", linewidth=0.8, linestyle=":")
    axes.plot([MARKED_DBM], [marked_mw], "D", color="black", markersize=5)
    axes.annotate(f"{marked_mw:.2f} mW at {MARKED_DBM:g} dBm\n(reduced range, tt)", (MARKED_DBM, marked_mw),
                  xytext=(8, -4), textcoords="offset points", fontsize=8, va="top")
    axes.set_title("Power from both rails (vdd and vddl) against output power", fontsize=10)
    axes.set_xlabel("output power (dBm)")
    axes.set_ylabel("total power (mW)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], marker="o", label=corner) for corner in CURVE_CORNERS]
    handles += [Line2D([], [], color="0.3", marker="o", label="full range"),
                Line2D([], [], color="0.3", marker="o", markerfacecolor="white", linestyle="--", label="reduced range")]
    axes.legend(handles=handles, fontsize=7, loc="upper left")
    footnote(figure)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def plot_am_pm(path, bench, model):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CURVE_CORNERS:
        colour = COLOURS[corner]
        axes.plot(model[corner].pin_dbm, model[corner].phase_deg, color=colour, linewidth=1.2)
        axes.plot(bench[corner].pin_dbm, bench[corner].phase_deg, "o", color=colour, markersize=4)
    axes.set_title("AM-PM: output phase against the smallest drive", fontsize=10)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("phase shift (deg)")
    axes.grid(alpha=0.3)
    corner_legend(axes, CURVE_CORNERS, "best")
    footnote(figure, ", ".join(CURVE_CORNERS) + " (each line at its own corner)")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)


def plot_efficiency(path, rails, model, power):
    figure, axes = plt.subplots(figsize=(6, 4))
    handles = []
    for (vdd, corners), colour in zip(rails, RAIL_COLOURS):
        handles += axes.plot(model[vdd].pout_dbm, model[vdd].eff_pct, color=colour, linewidth=1.2,
                             label=f"model, vdd {vdd:g} V")
        for corner in corners:
            marker = RAIL_MARKERS.get(corner.split("_")[-1], "o")
            handles += axes.plot(power[corner].pout_dbm, power[corner].eff_pct, marker, color=colour, markersize=5,
                                 label=f"{corner}, vdd {vdd:g} V")
    axes.set_title("Drain efficiency against the stack rail", fontsize=10)
    axes.set_xlabel("output power (dBm)")
    axes.set_ylabel("drain efficiency (%)")
    axes.grid(alpha=0.3)
    axes.legend(handles=handles, fontsize=7, loc="upper left")
    footnote(figure, EFFICIENCY_FIT)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)


def plot_vds_swing(path, swings):
    figure, axes = plt.subplots(figsize=(6, 4))
    places = np.arange(len(CORNERS))
    width = 0.26
    for device, label in enumerate(("M1 (bottom)", "M2", "M3 (top)")):
        heights = [swings[corner][device] for corner in CORNERS]
        axes.bar(places + (device - 1) * width, heights, width, label=label, color=f"C{device}")
    axes.set_xticks(places, CORNERS)
    axes.set_title("Stacked devices' Vds swing at P1dB", fontsize=10)
    axes.set_xlabel("corner")
    axes.set_ylabel("Vds fundamental amplitude (V)")
    axes.set_ylim(0, 1.25 * max(max(swing) for swing in swings.values()))
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    footnote(figure)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


# run

def rail_groups(corners):
    """(vdd, vddl, corners) for each stack rail of the limits file, lowest first."""
    groups = {}
    for name in CORNERS:
        if name not in corners:
            raise InputError(f"{LIMITS} has no corner {name}")
        corner = corners[name]
        groups.setdefault((corner["vdd"], corner["params"]["vddl"]), []).append(name)
    return [(vdd, vddl, tuple(names)) for (vdd, vddl), names in sorted(groups.items())]


def load_model_folder(folder, corner):
    params_path = need_file(folder / "appian_pa.params")
    params = read_params(params_path)
    if abs(params["vdd_fit"] - corner["vdd"]) > 1e-6 or abs(params["temp_c"] - corner["temp"]) > 0.5:
        raise InputError(f"{params_path} was fitted at {params['vdd_fit']:g} V and {params['temp_c']:g} C, "
                         f"not at {corner['name']}'s {corner['vdd']:g} V and {corner['temp']:g} C")
    return params_path, params, bench_curve(folder / "sweep.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/appian")
    parser.add_argument("output", type=Path, nargs="?",
                        help="folder for the PNGs and characteristics.rst (doc/plots and doc/ by default)")
    args = parser.parse_args(argv)
    run = args.run
    if args.output:
        figures, table = args.output, args.output / "characteristics.rst"
    else:
        figures, table = ROOT / "doc/plots", ROOT / "doc/characteristics.rst"

    try:
        if not run.is_dir():
            raise InputError(f"{run} is no run folder")
        stack_run = run.parent / "pa_stack"
        source = run_source(run)
        table_source = run_source(run, stack_run)
        corners, specs = read_limits(LIMITS)
        project = read_project_rows(CONFIG, specs)
        rails = rail_groups(corners)

        # table
        pending = read_pending(PENDING)
        values = read_values(run / "spec/values.csv")
        rows = characteristics(specs, values, pending, "appian", run / "spec/values.csv")
        rows.append(stack_row(stack_run, pending))
        rows += characteristics(project, values, pending, "appian", run / "spec/values.csv")

        # transistor runs
        power = {corner: power_curve(run / f"spec/power/{corner}/sweep.txt") for corner in CORNERS}
        swings = {}
        for corner in CORNERS:
            post = read_post(run / f"spec/power/{corner}/post.log")
            if missing := [name for name in ("vds1_amp", "vds2_amp", "vds3_amp") if name not in post]:
                raise InputError(f"{run}/spec/power/{corner}/post.log has no {', '.join(missing)}")
            swings[corner] = [post[f"vds{device}_amp"] for device in (1, 2, 3)]

        # reduced range, own rails
        reduced = {corner: power_curve(run / f"spec/range/{corner}/sweep.txt") for corner in CURVE_CORNERS}
        marked_mw = power_at_mark(run / "spec/range/tt")

        # model runs
        bench, model, fits = {}, {}, {}
        for corner in CURVE_CORNERS:
            params_path, params, bench[corner] = load_model_folder(run / f"spec/model/{corner}", corners[corner])
            fits[corner] = params_path, params
            model[corner] = run_model(params_path, params, params["vdd_fit"], params["vddl_fit"])
        by_rail = {vdd: run_model(*fits[EFFICIENCY_FIT], vdd, vddl) for vdd, vddl, _ in rails}

        figures.mkdir(parents=True, exist_ok=True)
        plot_pout_gain(figures / "pout_gain.png", bench, model, reduced)
        plot_range_power(figures / "range_power.png", power, reduced, marked_mw)
        plot_am_pm(figures / "am_pm.png", bench, model)
        plot_efficiency(figures / "efficiency.png", [(vdd, names) for vdd, _, names in rails], by_rail, power)
        plot_vds_swing(figures / "vds_swing.png", swings)
        agreement = {corner: model_figures(run, corner) for corner in CORNERS}
        agreement |= reduced_model_figures(run, values)
        table.write_text(table_rst(rows, table_source))
        table.with_name("model_agreement.rst").write_text(agreement_rst(agreement, source))
    except (InputError, waves.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    print(f"make_plots: five figures in {figures}, tables in {table.parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
