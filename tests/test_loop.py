import shutil
from pathlib import Path

import numpy as np
import pytest

import loop
from waves import MeasureError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(7, np.log10(20e9), 121)
RAIL_FREQ = np.logspace(4, np.log10(20e9), 241)
XRG = 20.0
RAIL_RESISTOR = 1000.0

# a = feedback node, b = XMN's gate, o = the inverter's output
PARTS = dict(gm=0.05, go=1 / 300, co=0.8e-12, rf=2000.0, ca=1e-12, cg=0.0, cgd=0.0)

# the same topology scaled to a slow loop with more margin, for the rail regulator's files
RAIL_PARTS = dict(gm=3e-5, go=1e-5, co=20e-12, rf=2e5, ca=5e-12, cg=0.0, cgd=0.0)


def admittances(s, gm, go, co, rf, ca, cg, cgd):
    """Nodal matrix of a, b, o without XRG. gm takes gm*v(b) out of o."""
    y = np.zeros((3, 3), complex)

    def branch(i, j, value):
        y[i, i] += value
        if j is not None:
            y[j, j] += value
            y[i, j] -= value
            y[j, i] -= value

    branch(0, None, s * ca)
    branch(1, None, s * cg)
    branch(1, 2, s * cgd)
    branch(2, None, go + s * co)
    branch(2, 0, 1 / rf)
    y[2, 1] += gm
    return y


def injections(parts, resistance=XRG, freq=FREQ):
    """(feedback, gate) voltages for 1 A into a and into b, with XRG in place."""
    into_a, into_b = [], []
    for f in freq:
        y = admittances(2j * np.pi * f, **parts)
        y[np.ix_([0, 1], [0, 1])] += np.array([[1, -1], [-1, 1]]) / resistance
        into_a.append(np.linalg.solve(y, [1, 0, 0])[:2])
        into_b.append(np.linalg.solve(y, [0, 1, 0])[:2])
    return np.array(into_a).T, np.array(into_b).T


def middlebrook(parts, resistance=XRG):
    """T from a series voltage source and a shunt current at the gate, on the network itself."""
    gains = []
    for f in FREQ:
        # nodes a, b, o, c (XRG's free end) and the source current, which flows from c to b
        y = np.zeros((5, 5), complex)
        y[:3, :3] = admittances(2j * np.pi * f, **parts)
        for i, j in ((0, 0), (3, 3)):
            y[i, j] += 1 / resistance
        y[0, 3] -= 1 / resistance
        y[3, 0] -= 1 / resistance
        y[1, 4] -= 1
        y[3, 4] += 1
        y[4, 1], y[4, 3] = 1, -1
        voltage = np.linalg.solve(y, [0, 0, 0, 0, 1])
        tv = -voltage[3] / voltage[1]
        current = np.linalg.solve(y, [0, 1, 0, 0, 0])
        ti = -current[4] / (1 + current[4])
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return np.array(gains)


def write(path, freq, **vectors):
    names = ["frequency"] + [name for name in vectors for _ in (0, 1)]
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<23}" for name in names) + "\n")
        for row in range(len(freq)):
            values = [freq[row]]
            for vector in vectors.values():
                values += [vector[row].real, vector[row].imag]
            stream.write(" ".join(f"{value: .16e}" for value in values) + "\n")


def write_loop(folder, prefix, parts, resistance, freq):
    into_a, into_b = injections(parts, resistance, freq)
    write(folder / f"{prefix}_a.txt", freq, feedback=into_a[0], gate=into_a[1])
    write(folder / f"{prefix}_b.txt", freq, feedback=into_b[0], gate=into_b[1])
    # at 1 Hz the gate takes nothing, so the drop across the resistor is R for 1 A
    write(folder / f"{prefix}_dc.txt", [1.0], feedback=np.array([300.0 + 0j]), gate=np.array([300.0 + resistance + 0j]))


def write_run(folder, parts, resistance=XRG, freq=FREQ, rail_parts=RAIL_PARTS):
    write_loop(folder, "loop", parts, resistance, freq)
    write_loop(folder, "rail", rail_parts, RAIL_RESISTOR, RAIL_FREQ)


def known_gain(gm, go, co, rf, ca, freq=FREQ, **unused):
    """T when the gate takes no current: gm over the output admittance as the feedback node loads it."""
    s = 2j * np.pi * freq
    return gm / ((go + s * co) * (1 + s * ca * rf) + s * ca)


def test_known_loop(tmp_path):
    write_run(tmp_path, PARTS)
    figures = loop.measure(tmp_path)
    expected = np.abs(1 + known_gain(**PARTS))
    assert figures["driver_margin"] == pytest.approx(expected.min(), rel=1e-6)
    assert figures["driver_margin_mhz"] == pytest.approx(FREQ[expected.argmin()] / 1e6, rel=1e-9)
    assert figures["driver_resistor_ohm"] == pytest.approx(XRG)
    rail = np.abs(1 + known_gain(**RAIL_PARTS, freq=RAIL_FREQ))
    assert figures["rail_margin"] == pytest.approx(rail.min(), rel=1e-6)
    assert figures["rail_resistor_ohm"] == pytest.approx(RAIL_RESISTOR)


@pytest.mark.parametrize("driver_gm, rail_gm", [(0.05, 3e-5), (0.005, 1e-3)])
def test_margin_is_the_least_of_the_loops(tmp_path, driver_gm, rail_gm):
    write_run(tmp_path, dict(PARTS, gm=driver_gm), rail_parts=dict(RAIL_PARTS, gm=rail_gm))
    figures = loop.measure(tmp_path)
    assert figures["driver_margin"] != pytest.approx(figures["rail_margin"], rel=0.05)
    assert figures["margin"] == min(figures["driver_margin"], figures["rail_margin"])


def test_missing_rail_file_fails(tmp_path):
    write_run(tmp_path, PARTS)
    (tmp_path / "rail_a.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        loop.measure(tmp_path)


def test_factor_and_sign_are_caught(tmp_path):
    write_run(tmp_path, PARTS)
    margin = loop.measure(tmp_path)["margin"]
    gain = known_gain(**PARTS)
    assert margin == pytest.approx(0.671, abs=0.001)
    for wrong in (2 * gain, gain / 2, -gain):
        assert abs(np.abs(1 + wrong).min() - margin) > 0.1


def test_gate_that_takes_current(tmp_path):
    parts = dict(PARTS, cg=150e-15, cgd=40e-15)
    into_a, into_b = injections(parts)
    gain = loop.loop_gain(into_a, into_b, XRG)
    assert np.allclose(gain, middlebrook(parts), rtol=1e-9, atol=1e-12)


def test_passive_network_has_no_loop_gain(tmp_path):
    parts = dict(PARTS, gm=0.0, cg=150e-15, cgd=40e-15)
    write_run(tmp_path, parts, rail_parts=dict(RAIL_PARTS, gm=0.0))
    into_a, into_b = injections(parts)
    assert np.abs(loop.loop_gain(into_a, into_b, XRG)).max() < 1e-9
    assert loop.measure(tmp_path)["margin"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.3, 0.8), (0.8, 0.3)])
def test_worst_either_end(first, last):
    freq = np.array([10e6, 1e9, 20e9])
    margin, at = loop.modulus_margin(freq, np.array([first - 1, 1.0, last - 1]))
    assert margin == pytest.approx(min(first, last))
    assert at == (10e6 if first < last else 20e9)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, PARTS)
    (tmp_path / "loop_b.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        loop.measure(tmp_path)


def test_cut_short_file_fails(tmp_path):
    write_run(tmp_path, PARTS)
    shutil.copy(CASES / "loop_cut_short.txt", tmp_path / "loop_a.txt")
    with pytest.raises(MeasureError):
        loop.measure(tmp_path)


def test_sweep_short_of_20_ghz_fails(tmp_path):
    write_run(tmp_path, PARTS)
    into_a, into_b = injections(PARTS)
    short = FREQ < 10e9
    write(tmp_path / "loop_a.txt", FREQ[short], feedback=into_a[0][short], gate=into_a[1][short])
    write(tmp_path / "loop_b.txt", FREQ[short], feedback=into_b[0][short], gate=into_b[1][short])
    with pytest.raises(MeasureError, match="does not cover"):
        loop.measure(tmp_path)


def test_missing_vector_fails(tmp_path):
    write_run(tmp_path, PARTS)
    into_a, _ = injections(PARTS)
    write(tmp_path / "loop_a.txt", FREQ, feedback=into_a[0], out=into_a[1])
    with pytest.raises(MeasureError, match="gate"):
        loop.measure(tmp_path)


def test_negative_resistor_fails(tmp_path):
    write_run(tmp_path, PARTS)
    write(tmp_path / "loop_dc.txt", [1.0], feedback=np.array([320.0 + 0j]), gate=np.array([300.0 + 0j]))
    with pytest.raises(MeasureError, match="XRG"):
        loop.measure(tmp_path)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.waves.run(loop.measure, []) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_prints_margin(tmp_path, capsys):
    write_run(tmp_path, PARTS)
    assert loop.waves.run(loop.measure, [str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["margin"]) == pytest.approx(np.abs(1 + known_gain(**PARTS)).min(), rel=1e-5)
