import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit_model  # noqa: E402

LOG = """bgood_us = 4.1
agood_us = 880.2
ready_us = 944.3
ready_swing_mv = {ready}
final_swing_mv = {final}
final_idd_ua = 112.0
"""


def test_ready_swing_known_ratio():
    assert fit_model.ready_swing_pct(LOG.format(ready=272.0, final=340.0)) == pytest.approx(80.0)
    assert fit_model.ready_swing_pct(LOG.format(ready=340.0, final=272.0)) == pytest.approx(125.0)


def test_ready_swing_needs_both_lines():
    with pytest.raises(fit_model.BenchError):
        fit_model.ready_swing_pct(LOG.format(ready=272.0, final=340.0).replace("final_swing_mv", "final_mv"))
    with pytest.raises(fit_model.BenchError):
        fit_model.ready_swing_pct(LOG.format(ready="nan", final=340.0))
    with pytest.raises(fit_model.BenchError):
        fit_model.ready_swing_pct(LOG.format(ready=272.0, final=0.0))
    with pytest.raises(fit_model.BenchError):
        fit_model.ready_swing_pct("")


def test_rneg_error_either_side():
    assert fit_model.rneg_error_pct(605.0, 550.0) == pytest.approx(10.0)
    assert fit_model.rneg_error_pct(550.0, 605.0) == pytest.approx(100 * 55 / 605)
    assert fit_model.rneg_error_pct(300.0, 600.0) == pytest.approx(50.0)


def test_rneg_error_refuses_no_start():
    with pytest.raises(fit_model.BenchError):
        fit_model.rneg_error_pct(605.0, 0.0)
    with pytest.raises(fit_model.BenchError):
        fit_model.rneg_error_pct(605.0, -120.0)


def test_equilibrium_copy_must_agree():
    log = "equilibrium_mv = 349.1\n"
    fit_model.check_equilibrium(log, 0.3492)
    fit_model.check_equilibrium("equilibrium_mv = 0\n", 0.0)
    with pytest.raises(fit_model.BenchError):
        fit_model.check_equilibrium(log, 0.3600)
    with pytest.raises(fit_model.BenchError):
        fit_model.check_equilibrium(log, 0.3400)
    with pytest.raises(fit_model.BenchError):
        fit_model.check_equilibrium("equilibrium_mv = 0\n", 0.3492)
    with pytest.raises(fit_model.BenchError):
        fit_model.check_equilibrium("", 0.3492)


def slow_start(full):
    time = np.linspace(0.0, 0.9 * fit_model.SLOW_END, len(full))
    return {"time": time, "amplitude": np.linspace(0.0, fit_model.SLOW_SWING, len(full)),
            "clock_full": np.array(full, dtype=bool)}


def test_squarer_threshold_first_full_run():
    full = [0] * 20 + [1] * 3 + [0] + [1] * fit_model.SQUARER_CYCLES + [1] * 5
    cycles = slow_start(full)
    assert fit_model.squarer_threshold(cycles) == pytest.approx(cycles["amplitude"][24])


def test_squarer_that_never_swings_never_switches_in_the_model():
    cycles = slow_start([0] * 30 + [1] * (fit_model.SQUARER_CYCLES - 1) + [0] * 5)
    assert fit_model.squarer_threshold(cycles) == fit_model.NEVER_SWITCHES_V
    assert fit_model.NEVER_SWITCHES_V > 10 * fit_model.SWING_PEAK


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def hold_lines(netlist):
    text = fit_model.comparator_hold(os.path.join(CASES, netlist), 3 * fit_model.HOLD_HALF_PERIOD)
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] != "*"}


def test_hold_follows_vr_in_the_schematic():
    lines = hold_lines("regulator_schematic.spice")
    assert lines["Ehold"] == ["hold_level", "0", "x1.xcore.xregulator.vr", "0", "1"]
    assert lines["Vhold"] == ["x1.xcore.xregulator.c", "hold_level", "0"]
    assert lines["Vstate"][0] == "x1.xcore.xregulator.n1"


def test_hold_follows_vr_in_the_extraction():
    lines = hold_lines("regulator_extracted.spice")
    assert lines["Ehold"] == ["hold_level", "0", "x1.xcore.xregulator_vr", "0", "1"]
    assert lines["Vhold"] == ["x1.xcore.xregulator_c", "hold_level", "0"]
    assert lines["Vstate"][0] == "x1.xcore.xregulator_n1"


def test_hold_needs_its_netlist():
    with pytest.raises(OSError):
        hold_lines("no_such_netlist.spice")
