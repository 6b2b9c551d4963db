import numpy as np
import pytest

import startup
from waves import MeasureError


def enabled(taus=(300e-9, 200e-9, 150e-9, 100e-9), end=4e-6):
    time = np.linspace(0, end, 8001)
    rise = np.minimum(time / 1e-6, 1.0)
    nodes = {name: final * (1 - np.exp(-time / tau)) for name, final, tau in zip(startup.BIAS_NODES, (0.55, 0.62, 1.0, 0.48), taus)}
    return {"time": time, "vdd": 1.8 * rise, "istack": 4e-3 * rise, **nodes, "isink": 50e-6 * rise}


def disabled():
    time = np.linspace(0, 4e-6, 8001)
    return {"time": time, "vdd": 1.8 * np.minimum(time / 1e-6, 1.0), "istack": np.full(time.size, 2e-7),
            "idd": np.full(time.size, 9e-6), "iddl": np.full(time.size, 1e-6), "g1": np.full(time.size, 1e-3)}


@pytest.mark.parametrize("taus", [(300e-9, 200e-9, 150e-9, 100e-9), (100e-9, 150e-9, 200e-9, 300e-9)])
def test_settling_takes_the_slowest_node(taus):
    figures = startup.settle_figures(enabled(taus))
    assert figures["settle_ns"] == pytest.approx(300 * np.log(50), rel=2e-3)
    assert figures["on_stack_ma"] == pytest.approx(4.0)
    assert figures["sink_ua"] == pytest.approx(50.0)


def test_run_too_short_to_judge():
    with pytest.raises(MeasureError):
        startup.settle_figures(enabled((900e-9, 200e-9, 150e-9, 100e-9), end=2e-6))


def test_rails_must_start_from_zero():
    table = enabled()
    table["vdd"] = table["vdd"] + 0.5
    with pytest.raises(MeasureError, match="from zero"):
        startup.settle_figures(table)


def test_figures_of_a_startup_run(bench):
    bench.write("startup_on.txt", enabled())
    bench.write("startup_off.txt", disabled())
    figures = startup.measure(bench.folder)
    assert figures["settle_ns"] == pytest.approx(300 * np.log(50), rel=2e-3)
    assert figures["off_stack_ua"] == pytest.approx(0.2)
    assert figures["off_idd_ua"] == pytest.approx(10.0)
    assert figures["off_g1_mv"] == pytest.approx(1.0)


def test_missing_disabled_run_fails(bench):
    bench.write("startup_on.txt", enabled())
    with pytest.raises(MeasureError, match="missing"):
        startup.measure(bench.folder)
