#!/usr/bin/env python3
"""Model agreement bench: block runs, the model's fit, and its P1dB against the transistors, in the
full range or, with SIGNOFF_LOWSEL=1, in the reduced range."""

import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_fit
import sweep
import waves
from waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F0 = waves.FREQ_HZ
POINTS_PER_CYCLE = 40

# the power bench's drive levels, which the transistor sweep takes from benches/levels.inc
SWEEP_LEVELS = (-30.0, -24.0, -13.0, -10.0, -8.5, -7.0, -5.5, -4.0, -2.5, -1.0, 2.0)
WIDEST_BRACKET_DB = 1.5

# driver run, drain at AC ground
DRIVER_LEVELS = (-30.0, -13.0, -8.5, -6.0, -4.0, -2.0, 0.0, 2.5)
DRIVER_CYCLES = 60

# stack run: the driver's g1 and g1b waveforms, then the largest pair scaled up to saturate the stack
STACK_OVERDRIVE = (1.4, 2.0, 2.8)
STACK_SOURCE_GAIN = 1.2
STACK_CYCLES = 150
STACK_SUPPLIES = (1.62, 1.98)

# block runs at once; signoff runs the bench at every corner together in a fault's check, where
# one deck after another left most cores idle
SIMULATIONS = 4

# power-down run
POWERDOWN_LEVEL = -2.0
POWERDOWN_OFF_CYCLES = 100
POWERDOWN_ON_CYCLES = 300

DESIGN_NAMES = ("mirror_ratio_a", "mirror_copy_a", "mirror_ratio_b", "mirror_copy_b", "bench_current")
PARAM_FILES = ("appian_pa.params", "appian_pa_low.params")

# g1b's swing against g1's at the driver run's smallest step that tells the ranges apart, about
# 0.8 in the full range and under 0.1 in the reduced range
RANGE_SWING_RATIO = 0.3

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to find definition|Unable to open", re.M)


def read_params(path):
    """A 'name value' file as a dict; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()[:60]}' is not 'name value'") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    return values


def write_params(path, values):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def read_design(path):
    design = read_params(path)
    if missing := [name for name in DESIGN_NAMES if name not in design]:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return design


def output_range(text):
    """SIGNOFF_LOWSEL as 0 for the full range (also when unset) or 1 for the reduced range."""
    if not text.strip():
        return 0
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LOWSEL = '{text}' is not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_LOWSEL = '{text}' is not 0 or 1")
    return int(value)


def design_idle(design, low):
    """The stack's idle current that the mirrors set, segment A's alone in the reduced range."""
    ratio = design["mirror_ratio_a"] * design["mirror_copy_a"]
    if not low:
        ratio += design["mirror_ratio_b"] * design["mirror_copy_b"]
    return ratio * design["bench_current"]


def playback(driver_rows, low):
    """g1 and g1b harmonics of every stack step, turned so that g1's fundamental is real.

    The driver's steps come first, then the largest one scaled by STACK_OVERDRIVE. g1b keeps its
    phase against g1, and is zero in the reduced range.
    """
    steps = []
    for row in driver_rows:
        first = row["g1"][0]
        turn = first / abs(first)
        g1 = [harmonic / turn ** order for order, harmonic in enumerate(row["g1"], 1)]
        g1b = [0j] * len(g1) if low else [harmonic / turn ** order for order, harmonic in enumerate(row["g1b"], 1)]
        steps.append((g1, g1b))
    last_g1, last_g1b = steps[-1]
    steps += [([harmonic * scale for harmonic in last_g1], [harmonic * scale for harmonic in last_g1b])
              for scale in STACK_OVERDRIVE]
    return steps


def check_range(driver_rows, low):
    """g1b's swing against g1's at the smallest step, refused where it is not the range's."""
    ratio = abs(driver_rows[0]["g1b"][0] / driver_rows[0]["g1"][0])
    if low and ratio > RANGE_SWING_RATIO or not low and ratio < RANGE_SWING_RATIO:
        raise MeasureError(f"g1b swings {ratio:.3f} of g1 in the driver run, so the decks did not run in the "
                           f"{'reduced' if low else 'full'} range")
    return ratio


def pwl(levels, cycles):
    """Held steps with a two-cycle edge into each, as a PWL list."""
    points, start = ["0 0"], 0.0
    for level, count in zip(levels, cycles):
        points.append(f"{start + 2 / F0:.9e} {level:.9e} {start + count / F0:.9e} {level:.9e}")
        start += count / F0
    return " ".join(points), start


class Bench:
    def __init__(self, folder, header, netlist, vdd, vddl, low):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.vdd, self.vddl, self.low = vdd, vddl, low

    def deck(self, name, title, lines, body=None):
        body = body or ROOT / f"benches/model/{name}.inc"
        text = [title,
                f'.include "{self.header}"',
                f'.include "{self.netlist}"',
                f'.include "{ROOT}/spice/appian_pa.spice"',
                f'.include "{ROOT}/spice/pa_match_in.spice"',
                f'.include "{ROOT}/spice/pa_match_out.spice"',
                f".param f0={F0:g}",
                f".csparam tstep={1 / F0 / POINTS_PER_CYCLE:.10e}",
                *lines,
                f'.include "{body}"',
                # benches/fixture.inc sets lowsel=0, and the last .param wins
                f".param lowsel={self.low}",
                ".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text))
        return path

    def simulate(self, name, title, lines, body=None):
        deck = self.deck(name, title, lines, body)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or ERROR.search(text):
            found = ERROR.search(text)
            raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}"
                               f"{', ' + found.group(0).strip() if found else ''}); see {log.name}")
        return text

    # runs

    def ac(self):
        text = self.simulate("ac", "appian_pa S21 at 2.44 GHz", [])
        values = dict(re.findall(r"^(frequency_mid|s21_re|s21_im)\s*=\s*(\S+)", text, re.M))
        if len(values) != 3:
            raise MeasureError("the ac run printed no S21")
        if abs(float(values["frequency_mid"]) - F0) > 1e3:
            raise MeasureError("the ac run missed 2.44 GHz")
        return complex(float(values["s21_re"]), float(values["s21_im"]))

    def driver(self):
        amplitudes = [waves.source_amplitude(level) for level in DRIVER_LEVELS]
        shape, stop = pwl(amplitudes, [DRIVER_CYCLES] * len(amplitudes))
        self.simulate("driver", "appian_pa driver run, drain at AC ground", [
            f".csparam tstop={stop + 1 / F0:.10e}",
            f".csparam points={POINTS_PER_CYCLE * DRIVER_CYCLES}",
            f".csparam steps={len(amplitudes)}",
            f"venv env 0 pwl({shape})"])
        rows = []
        for block in waves.read_blocks(self.folder / "driver.txt", ("time", "src", "g1", "g1b", "iddl")):
            time = block["time"]
            rows.append({"src": waves.harmonic(time, block["src"]),
                         **{gate: [waves.harmonic(time, block[gate], order=order) for order in (1, 2, 3)]
                            for gate in ("g1", "g1b")},
                         "iddl": waves.period_mean(time, block["iddl"])})
        if len(rows) != len(DRIVER_LEVELS):
            raise MeasureError(f"the driver run wrote {len(rows)} steps, not {len(DRIVER_LEVELS)}")
        return rows

    def stack(self, driver_rows, vdd, design):
        """g1 and g1b waveforms of the driver run played back into pa_stack alone at this stack rail."""
        steps = playback(driver_rows, self.low)

        tag = f"stack_{vdd:.2f}".replace(".", "v")
        lines = [f".param vdd={vdd:.6g}",
                 f".param ref_current={design['mirror_copy_a'] * design['bench_current']:.9g}",
                 f".param ref_current_b={design['mirror_copy_b'] * design['bench_current']:.9g}"]
        stop = 0.0
        for gate, segment in enumerate("ab"):
            for order in range(3):
                for part in ("re", "im"):
                    # harmonic(t) is the complex amplitude of Re(c exp(j w t)) = re cos - im sin
                    levels = [STACK_SOURCE_GAIN * (step[gate][order].real if part == "re" else -step[gate][order].imag)
                              for step in steps]
                    shape, stop = pwl(levels, [STACK_CYCLES] * len(levels))
                    name = f"{segment}{order + 1}{part}"
                    lines.append(f"venv{name} {name} 0 pwl({shape})")
        lines += [f".csparam tstop={stop + 1 / F0:.10e}",
                  f".csparam points={POINTS_PER_CYCLE * STACK_CYCLES}",
                  f".csparam steps={len(steps)}"]

        # one deck body for every rail, each writing its own file
        body = self.folder / f"{tag}.inc"
        body.write_text((ROOT / "benches/model/stack.inc").read_text().replace("wrdata stack.txt", f"wrdata {tag}.txt"))
        self.simulate(tag, f"pa_stack large-drive run at {vdd:.2f} V", lines, body)
        rows = []
        for block in waves.read_blocks(self.folder / f"{tag}.txt", ("time", "g1", "g1b", "drain", "out", "idd")):
            time = block["time"]
            rows.append({"g1": waves.harmonic(time, block["g1"]), "g1b": waves.harmonic(time, block["g1b"]),
                         "out": waves.harmonic(time, block["out"]), "idd": waves.period_mean(time, block["idd"])})
        if len(rows) != len(steps):
            raise MeasureError(f"the stack run at {vdd} V wrote {len(rows)} steps, not {len(steps)}")
        return rows

    def powerdown(self):
        amplitude = waves.source_amplitude(POWERDOWN_LEVEL)
        shape, stop = pwl([0.0, amplitude], [POWERDOWN_OFF_CYCLES, POWERDOWN_ON_CYCLES])
        self.simulate("powerdown", "appian_pa held in power-down, undriven then driven", [
            f".csparam tstop={stop:.10e}",
            f".csparam off_points={POINTS_PER_CYCLE * POWERDOWN_OFF_CYCLES}",
            f"venv env 0 pwl({shape})"])
        blocks = waves.read_blocks(self.folder / "powerdown.txt", ("time", "src", "idd", "iddl"))
        if len(blocks) != 2:
            raise MeasureError(f"the power-down run wrote {len(blocks)} windows, not 2")
        off, on = ({name: waves.period_mean(block["time"], block[name]) for name in ("idd", "iddl")} for block in blocks)
        drive = abs(waves.harmonic(blocks[1]["time"], blocks[1]["src"]))
        if abs(waves.source_dbm(drive) - POWERDOWN_LEVEL) > 0.05:
            raise MeasureError("the power-down run was not driven at its level")
        return off, on, drive

    def transistor_sweep(self):
        """The power bench's sweep, which stops at the step where the amplifier has compressed."""
        # signoff fills in $ROOT only in the decks that it writes, so a copy is made here
        sweep_body = self.folder / "power_sweep.inc"
        sweep_body.write_text((ROOT / "benches/sweep.inc").read_text().replace("$ROOT", str(ROOT)))
        body = self.folder / "sweep.inc"
        body.write_text((ROOT / "benches/model/sweep.inc").read_text()
                        .replace("../fixture.inc", str(ROOT / "benches/fixture.inc"))
                        .replace("../levels.inc", str(ROOT / "benches/levels.inc"))
                        .replace("../sweep.inc", str(sweep_body)))
        self.simulate("sweep", "appian_pa drive sweep of the model bench", [], body)
        steps = sweep.read_sweep(self.folder / "sweep.txt")
        for step, level in zip(steps, SWEEP_LEVELS):
            if abs(step.pin_dbm - level) > 0.05:
                raise MeasureError(f"the sweep's step at {step.pin_dbm:.2f} dBm is not at {level} dBm")
        if len(steps) > len(SWEEP_LEVELS):
            raise MeasureError(f"the sweep wrote {len(steps)} steps, more than {len(SWEEP_LEVELS)}")
        return steps


def fit(design, low, temp, vdd, vddl, s21, driver_rows, stack_runs, powerdown):
    """The model's parameter file of one range from the block runs of one corner."""
    gain_db = 20 * math.log10(abs(s21))

    # stack: the corner's own rail first
    runs = [(rail, np.array([abs(row["g1"]) for row in rows]), np.array([abs(row["out"]) for row in rows]))
            for rail, rows in stack_runs]
    stack = model_fit.fit_stack(runs)
    own = stack_runs[0][1]
    g1 = np.array([abs(row["g1"]) for row in own])
    u_stack = stack["gain"] * g1
    stack_phase = model_fit.unwrap_deg([math.degrees(cmath.phase(row["out"] / row["g1"])) for row in own])
    stk_pm_deg, stk_pm_v = model_fit.fit_phase(u_stack, stack_phase)

    # driver
    source = np.array([abs(row["src"]) for row in driver_rows])
    g1_driver = np.array([abs(row["g1"][0]) for row in driver_rows])
    drv_expand, drv_expand_v, drv_sat_v, drv_smooth, drv_error = model_fit.fit_stage(
        source, g1_driver, g1_driver[0] / source[0])
    drv_gain = 10 ** (gain_db / 20) / 2 / stack["gain"]
    driver_phase = model_fit.unwrap_deg([math.degrees(cmath.phase(row["g1"][0] / row["src"])) for row in driver_rows])
    drv_pm_deg, drv_pm_v = model_fit.fit_phase(drv_gain * source, driver_phase)

    # rail currents
    off, on, drive = powerdown
    idle = own[0]["idd"] - off["idd"]
    bias_factor = idle / design_idle(design, low)
    out = np.array([abs(row["out"]) for row in own])
    sat = stack["out_per_v"] * (vdd - stack["knee_v"])
    model_out = model_fit.stage(u_stack, stack["expand"], stack["expand_v"], sat, stack["smooth"])
    clip = model_fit.expanded(u_stack, stack["expand"], stack["expand_v"]) - model_out
    rise = np.array([row["idd"] - own[0]["idd"] for row in own])
    idd_per_out, idd_per_out_sq, idd_per_clip = model_fit.linear_fit([out, out ** 2, clip], rise)
    iddl_q, iddl_per_g1, iddl_per_g1_sq = model_fit.linear_fit(
        [np.ones_like(g1_driver), g1_driver, g1_driver ** 2], [row["iddl"] for row in driver_rows])

    params = {
        "temp_c": temp, "vdd_fit": vdd, "vddl_fit": vddl, "low": low,
        **{name: design[name] for name in DESIGN_NAMES},
        "gain_db": gain_db, "phase_deg": math.degrees(cmath.phase(s21)),
        "drv_expand": drv_expand, "drv_expand_v": drv_expand_v,
        "drv_sat_v": drv_sat_v, "drv_smooth": drv_smooth, "drv_pm_deg": drv_pm_deg, "drv_pm_v": drv_pm_v,
        "stk_gain": stack["gain"] * 10 ** (stack["gain_per_v"] * (vdd - stack["vdd"]) / 20),
        "stk_expand": stack["expand"], "stk_expand_v": stack["expand_v"],
        "stk_out_per_v": stack["out_per_v"], "stk_knee_v": stack["knee_v"], "stk_smooth": stack["smooth"],
        "stk_pm_deg": stk_pm_deg, "stk_pm_v": stk_pm_v,
        "stk_bias_factor": bias_factor, "idd_ladder": off["idd"],
        "idd_per_out": idd_per_out, "idd_per_out_sq": idd_per_out_sq, "idd_per_clip": idd_per_clip,
        "iddl_q": iddl_q, "iddl_per_g1": iddl_per_g1, "iddl_per_g1_sq": iddl_per_g1_sq,
        "pd_idd": off["idd"], "pd_iddl": off["iddl"], "pd_iddl_driven": on["iddl"], "pd_drive_v": drive,
    }
    return params, {"stack_fit_error_db": stack["error_db"], "driver_fit_error_db": drv_error,
                    "stack_gain_per_v_db": stack["gain_per_v"], "stack_knee_v": stack["knee_v"]}


def simulate_model(folder, params_path, temp, vdd, vddl, levels, low=0):
    """The model's sweep testbench in Icarus through the given levels in one range: its output and exit code."""
    folder = Path(folder)
    files = ["none", "none"]
    files[low] = str(Path(params_path).resolve())
    level_file = folder / "model_levels.txt"
    level_file.write_text("".join(f"{level:.6f}\n" for level in levels))
    binary = folder / "model_sweep.vvp"
    top = "-Pappian_pa_sweep."
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary),
         f'{top}PARAM_FILE="{files[0]}"', f'{top}LOW_PARAM_FILE="{files[1]}"', f"{top}LOW={low}",
         f'{top}LEVEL_FILE="{level_file}"',
         f"{top}TEMP_C={float(temp)}", f"{top}VDD={float(vdd)}", f"{top}VDDL={float(vddl)}",
         str(ROOT / "model/appian_pa.sv"), str(ROOT / "model/sweep_tb.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError(f"iverilog failed on {params_path}: {compile_run.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    return result.stdout + result.stderr, result.returncode


def run_model(folder, params_path, temp, vdd, vddl, levels, low=0):
    """The model through the given levels, as sweep steps."""
    text, returncode = simulate_model(folder, params_path, temp, vdd, vddl, levels, low)
    (Path(folder) / "model_sweep.log").write_text(text)
    return model_steps(text, returncode, vdd, vddl, len(levels))


def model_steps(text, returncode, vdd, vddl, count):
    if returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise MeasureError("the model's sweep stopped with an error; see model_sweep.log")
    steps = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "step":
            continue
        try:
            level, pout, _, idd, iddl = (float(word) for word in words[1:])
        except ValueError:
            raise MeasureError(f"the model's sweep printed '{line[:60]}'") from None
        steps.append(sweep.Step(level, pout, 0.0, 1e3 * vdd * idd, 1e3 * vddl * iddl, (0.0, 0.0, 0.0)))
    if len(steps) != count:
        raise MeasureError(f"the model's sweep gave {len(steps)} steps, not {count}")
    return steps


def p1db(steps, what):
    """P1dB of a sweep, refusing a bracket too wide to interpolate across."""
    found = sweep.compression(steps)
    width = steps[found.index].pin_dbm - steps[found.index - 1].pin_dbm
    if width > WIDEST_BRACKET_DB + 0.05:
        raise MeasureError(f"{what} compresses between steps {width:.1f} dB apart, wider than {WIDEST_BRACKET_DB} dB")
    return {
        "p1db_dbm": sweep.at_compression(steps, found, lambda step: step.pout_dbm),
        "pin1db_dbm": found.pin_dbm,
        "gain_ss_db": found.gain_ss_db,
        "eff_pct": sweep.at_compression(steps, found, lambda step: step.eff_pct),
    }


def measure():
    folder = waves.run_folder()
    environment = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in ("HEADER", "NETLIST", "TEMP", "VDD", "VDDL")}
    if missing := [name for name, value in environment.items() if not value]:
        raise MeasureError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    temp, vdd, vddl = (float(environment[name]) for name in ("TEMP", "VDD", "VDDL"))
    low = output_range(os.environ.get("SIGNOFF_LOWSEL", ""))
    design = read_design(ROOT / "model/design.params")
    bench = Bench(folder, environment["HEADER"], environment["NETLIST"], vdd, vddl, low)

    # the stack runs play back the driver run's g1 and g1b, the other decks stand alone
    supplies = [vdd] + [rail for rail in STACK_SUPPLIES if abs(rail - vdd) > 0.01]
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        sweep_run = pool.submit(bench.transistor_sweep)
        driver_run = pool.submit(bench.driver)
        powerdown_run = pool.submit(bench.powerdown)
        ac_run = pool.submit(bench.ac)
        driver_rows = driver_run.result()
        swing_ratio = check_range(driver_rows, low)
        stack_runs = [(rail, pool.submit(bench.stack, driver_rows, rail, design)) for rail in supplies]
        stack_runs = [(rail, run.result()) for rail, run in stack_runs]
        s21, powerdown, steps = ac_run.result(), powerdown_run.result(), sweep_run.result()

    params, quality = fit(design, low, temp, vdd, vddl, s21, driver_rows, stack_runs, powerdown)
    params_path = folder / PARAM_FILES[low]
    write_params(params_path, params)

    model = p1db(run_model(folder, params_path, temp, vdd, vddl, SWEEP_LEVELS, low), "the model")
    transistors = p1db(steps, "the transistors")
    return {
        "model_p1db_dbm": model["p1db_dbm"],
        "transistor_p1db_dbm": transistors["p1db_dbm"],
        "p1db_error_db": abs(model["p1db_dbm"] - transistors["p1db_dbm"]),
        "model_pin1db_dbm": model["pin1db_dbm"],
        "transistor_pin1db_dbm": transistors["pin1db_dbm"],
        "model_eff_pct": model["eff_pct"],
        "transistor_eff_pct": transistors["eff_pct"],
        "model_gain_db": model["gain_ss_db"],
        "transistor_gain_db": transistors["gain_ss_db"],
        **quality,
        "driver_g1b_over_g1": swing_ratio,
    }


if __name__ == "__main__":
    sys.exit(waves.run(measure))
