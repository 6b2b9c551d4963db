#!/usr/bin/env python3
"""Record of the power testbench over mismatch at the slow corners, one section per commit (make mismatch)."""

import argparse
import math
import re
import sys
from pathlib import Path

from waves import MeasureError

FIGURES = ("p1db_dbm", "eff_pct", "vdrv_idle_v", "stack_idle_ma")
LIMIT_DBM = 9.0
RUN = re.compile(r"(?P<corner>[a-z]+_[a-z]+?)_vdd_.*?(?:_sample_(?P<sample>\d+))?$")
LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
SECTION = "== commit "
HEADER = """# Written by make mismatch (measure/mismatch.py); each run adds or replaces the section of its commit.

Each section is one make mismatch: signoff sim of the power testbench at ss_cold and ss_hot, both
corners at their own rails (1.62 V and 1.08 V), 10 mismatch samples a corner for each of two
signoff seeds, pa_stack extracted and the other blocks schematic. The row "nominal" is the same
corner without mismatch, and each sample is named by its ngspice seed (signoff's seed times 10000,
plus the sample's number).
vdrv_idle_v and stack_idle_ma are the driver rail and the stack's current over the last 10
cycles of the first sweep step (-30 dBm), and gap_v is vddl less vdrv_idle_v.
"""


def read_figures(path):
    """The 'name = value' lines of one post script's log."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        found = LINE.fullmatch(line.strip())
        if not found:
            raise MeasureError(f"{path}: unreadable line '{line.strip()}'")
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise MeasureError(f"{path}: '{found[2]}' is no number") from None
    return figures


def read_seed(folder):
    """{corner: [(label, figures or None)]} of one signoff sim run; None marks a run that printed no figures."""
    runs = Path(folder) / "spec" / "power"
    if not runs.is_dir():
        raise MeasureError(f"{runs} is missing")
    corners = {}
    for run in sorted(runs.iterdir(), key=lambda run: (len(run.name), run.name)):
        found = RUN.fullmatch(run.name)
        if not found:
            raise MeasureError(f"{run}: no corner in the folder's name")
        sample = found["sample"]
        label = "nominal" if sample is None else sample
        log = run / "post.log"
        figures = read_figures(log) if log.is_file() else None
        if figures is not None and (missing := [name for name in FIGURES if name not in figures]):
            raise MeasureError(f"{log}: no {', '.join(missing)}")
        corners.setdefault(found["corner"], []).append((label, figures))
    if not corners:
        raise MeasureError(f"{runs} holds no run")
    return corners


def summary(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return min(values), max(values), mean, sigma


def section(commit, seeds, vddl):
    """seeds: [(seed, {corner: runs})]."""
    lines = [f"{SECTION}{commit}", ""]
    lines.append(f"{'corner':8} {'seed':>7} {'p1db_dbm':>9} {'eff_pct':>8} {'vdrv_idle_v':>11} {'gap_v':>6} {'stack_idle_ma':>13}")
    gathered, failed = {}, 0
    for corner in sorted({corner for _, corners in seeds for corner in corners}):
        nominal_done = False
        for seed, corners in seeds:
            for label, figures in corners.get(corner, []):
                if label == "nominal":
                    if nominal_done:
                        continue
                    nominal_done = True
                if figures is None:
                    failed += 1
                    lines.append(f"{corner:8} {label:>7} run failed, no figures")
                    continue
                if label != "nominal":
                    gathered.setdefault(corner, []).append(figures)
                lines.append(f"{corner:8} {label:>7} {figures['p1db_dbm']:9.3f} {figures['eff_pct']:8.2f} "
                             f"{figures['vdrv_idle_v']:11.4f} {vddl - figures['vdrv_idle_v']:6.3f} {figures['stack_idle_ma']:13.3f}")
    lines.append("")
    for corner, samples in sorted(gathered.items()):
        low, high, mean, sigma = summary([figures["p1db_dbm"] for figures in samples])
        under = sum(figures["p1db_dbm"] < LIMIT_DBM for figures in samples)
        drv_low, drv_high, _, drv_sigma = summary([figures["vdrv_idle_v"] for figures in samples])
        eff_low, eff_high, _, _ = summary([figures["eff_pct"] for figures in samples])
        lines.append(f"{corner}: {len(samples)} samples, P1dB {low:.3f} to {high:.3f} dBm (mean {mean:.3f}, sigma {sigma:.3f} dB), "
                     f"{under} under {LIMIT_DBM:g} dBm; efficiency {eff_low:.1f} to {eff_high:.1f}%; "
                     f"vdrv {drv_low:.4f} to {drv_high:.4f} V (sigma {1e3 * drv_sigma:.1f} mV)")
    if failed:
        lines.append(f"{failed} runs printed no figures")
    return "\n".join(lines) + "\n", failed


def earlier_sections(path, commit):
    """The sections of other commits that the record already holds, in their order."""
    path = Path(path)
    if not path.is_file():
        return []
    text = path.read_text()
    parts = text.split("\n" + SECTION)[1:]
    return [SECTION + part.rstrip("\n") + "\n" for part in parts if part.split("\n", 1)[0].strip() != commit]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="commit of the run, with any note on uncommitted changes")
    parser.add_argument("--record", required=True, help="the record to write")
    parser.add_argument("--vddl", type=float, default=1.08)
    parser.add_argument("runs", nargs="+", help="FOLDER:SEED, one signoff sim output folder for each seed")
    args = parser.parse_args(argv)
    try:
        seeds = []
        for run in args.runs:
            folder, _, seed = run.rpartition(":")
            if not folder or not seed.isdigit():
                raise MeasureError(f"'{run}' is not FOLDER:SEED")
            seeds.append((int(seed), read_seed(folder)))
        text, failed = section(args.commit, seeds, args.vddl)
        earlier = earlier_sections(args.record, args.commit)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.record).write_text(HEADER + "\n" + "\n".join([text] + earlier))
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
