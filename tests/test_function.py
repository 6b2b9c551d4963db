import numpy as np
import pytest

import function
from waves import MeasureError


def bias_block(edge=50e-9, rising=False, g1_tau=5e-9, vbp_tau=2e-9):
    time = np.linspace(0, 200e-9, 20001)
    on = time >= edge
    pd = np.where(on != rising, 0.0, 1.2)
    pd[0] = 0.0 if rising else 1.2
    return {"time": time, "pd": pd,
            "g1": np.where(on, 0.5 * (1 - np.exp(-(time - edge) / g1_tau)), 0.0),
            "vbp": np.where(on, 0.6 - 0.6 * np.exp(-(time - edge) / vbp_tau), 1.2)}


def test_idle_power_of_a_small_tone_on_a_line(bench):
    time = np.linspace(200e-9, 300e-9, 30001)
    out = 0.02 + 1e6 * (time - 200e-9) + 1e-3 * np.sin(2 * np.pi * 3e9 * time)
    assert function.idle_dbm(time, out) == pytest.approx(-50.0, abs=0.05)


def test_idle_power_on_uneven_time_points():
    rng = np.random.default_rng(3)
    time = np.concatenate([[0.0], np.sort(rng.uniform(0, 100e-9, 40000)), [100e-9]])
    out = -0.3 + 2e6 * time + 1e-3 * np.sin(2 * np.pi * 3e9 * time)
    assert function.idle_dbm(time, out) == pytest.approx(-50.0, abs=0.1)


def test_idle_window_too_short():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(MeasureError, match="less than 100 ns"):
        function.idle_dbm(time, np.sin(time * 1e9))


@pytest.mark.parametrize("g1_tau, vbp_tau", [(5e-9, 2e-9), (2e-9, 5e-9)])
def test_turn_on_takes_the_slower_node(g1_tau, vbp_tau):
    assert function.turn_on_ns(bias_block(g1_tau=g1_tau, vbp_tau=vbp_tau)) == pytest.approx(5 * np.log(50), rel=1e-3)


def test_a_rising_pd_is_no_enable():
    with pytest.raises(MeasureError, match="pd"):
        function.turn_on_ns(bias_block(rising=True))


def test_figures_of_a_function_run(bench):
    idle = np.linspace(150e-9, 250e-9, 10001)
    tone = bench.cycles(12, 500e-9)
    bench.write("idle.txt", {"time": idle, "out": 1e-4 * np.sin(2 * np.pi * 5e9 * idle)})
    bench.write("tone.txt", {"time": tone, "src": bench.sine(tone, bench.source_volts(-6.0)),
                             "out": bench.sine(tone, bench.load_volts(9.5), phase=1.0)})
    bench.write("bias.txt", bias_block())
    figures = function.measure(bench.folder)
    assert figures["idle_dbm"] == pytest.approx(-70.0, abs=0.05)
    assert figures["pin_dbm"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(9.5, abs=1e-3)
    assert figures["on_ns"] == pytest.approx(5 * np.log(50), rel=1e-3)


def test_missing_tone_fails(bench):
    bench.write("idle.txt", {"time": np.linspace(0, 100e-9, 101), "out": np.zeros(101)})
    with pytest.raises(MeasureError, match="missing"):
        function.measure(bench.folder)
