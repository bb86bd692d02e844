import math
import os
import shutil

import pytest

import post_off
import wave

F = 16.39e6
PERIOD = 1 / F
STEP = PERIOD / 40
EDGE = 4 * STEP
T_FALL = 3e-6
END = T_FALL + 20.4e-6
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def off_columns(copies, end=END):
    """Made-up off run. Each copy is a dict with phase (in periods), the level CLKSQ and AGOOD
    keep after the fall, an optional CLKSQ pulse (start and stop after the fall, level), and the
    squarer's off current."""
    columns = {"time": [], "v(vdd)": []}
    for degrees in post_off.PHASES:
        for name in ("xo", "en", "clksq", "agood", "core", "bias", "squarer"):
            columns[f"v({name}{degrees})"] = []
    falls = {}
    for degrees, copy in copies.items():
        rise = math.floor(T_FALL / PERIOD) * PERIOD
        falls[degrees] = rise + 0.5 * EDGE + copy["phase"] * PERIOD
    for k in range(int(end / STEP) + 1):
        t = k * STEP
        columns["time"].append(t)
        columns["v(vdd)"].append(1.8)
        for degrees, copy in copies.items():
            t_fall = falls[degrees]
            on = t <= t_fall
            within = t % PERIOD
            clock = 1.8 * min(within / EDGE, 1.0, max((0.5 * PERIOD + EDGE - within) / EDGE, 0.0))
            enable = 1.8 * min(max((t_fall + 0.5 * EDGE - t) / EDGE, 0.0), 1.0)
            ring = 0.3 * math.exp(-max(t - t_fall, 0) / 6.6e-6) * math.sin(2 * math.pi * F * t)
            displacement = 2e-6 * math.cos(2 * math.pi * F * t)
            columns[f"v(xo{degrees})"].append(1.35 + ring)
            columns[f"v(en{degrees})"].append(enable)
            after = copy.get("clksq", 0.0)
            pulse = copy.get("pulse")
            if pulse and pulse[0] <= t - t_fall <= pulse[1]:
                after = pulse[2]
            columns[f"v(clksq{degrees})"].append(clock if on else after)
            columns[f"v(agood{degrees})"].append(copy.get("agood_on", 1.8) if on else copy.get("agood", 0.0))
            columns[f"v(core{degrees})"].append(80e-6 if on else 5e-9 + displacement)
            columns[f"v(bias{degrees})"].append(10e-6 if on else 1e-9)
            columns[f"v(squarer{degrees})"].append(20e-6 if on else copy.get("squarer", 10e-9))
    return columns


def quiet(phase):
    return {"phase": phase}


def all_quiet():
    return {degrees: quiet(degrees / 360 + 0.04) for degrees in post_off.PHASES}


def test_off_known_figures():
    result = post_off.figures(off_columns(all_quiet()))
    for degrees in post_off.PHASES:
        assert result[f"fall{degrees}_phase_pct"] == pytest.approx(100 * degrees / 360 + 4, abs=0.1)
        assert result[f"fall{degrees}_idd_off_ua"] == pytest.approx(0.016, abs=0.002)
        assert result[f"fall{degrees}_clksq_max_pct"] == 0.0
    assert result["idd_off_ua"] == pytest.approx(0.016, abs=0.002)
    assert result["idd_off_squarer_ua"] == pytest.approx(0.010, abs=0.001)


def test_off_worst_either_order():
    copies = all_quiet()
    copies[90].update(squarer=2.4e-6, clksq=0.36)
    copies[270].update(squarer=0.5e-6, agood=0.9)
    first = post_off.figures(off_columns(copies))
    assert first["idd_off_ua"] == pytest.approx(2.406, abs=0.005)
    assert first["clksq_max_pct"] == pytest.approx(20.0, abs=0.01)
    assert first["agood_max_pct"] == pytest.approx(50.0, abs=0.01)
    copies = all_quiet()
    copies[90].update(squarer=0.5e-6, agood=0.9)
    copies[270].update(squarer=2.4e-6, clksq=0.36)
    second = post_off.figures(off_columns(copies))
    assert second["idd_off_ua"] == pytest.approx(2.406, abs=0.005)
    assert second["fall270_idd_off_ua"] == pytest.approx(2.406, abs=0.005)
    assert second["clksq_max_pct"] == pytest.approx(20.0, abs=0.01)


def test_off_plain_mean_without_cycles():
    time = [k * 1e-8 for k in range(201)]
    current = [1e-9 * k for k in range(201)]
    flat = [0.7] * 201
    assert post_off.mean_current(time, current, flat, 1e-6, 2e-6) == pytest.approx(150e-9, rel=1e-3)


def test_off_refuses_bad_runs():
    copies = all_quiet()
    copies[180]["agood_on"] = 0.0
    with pytest.raises(wave.WaveError, match="not high before"):
        post_off.figures(off_columns(copies))
    copies = all_quiet()
    copies[90]["phase"] = 0.5
    with pytest.raises(wave.WaveError, match="of a period"):
        post_off.figures(off_columns(copies))
    with pytest.raises(wave.WaveError, match="before the read"):
        post_off.figures(off_columns(all_quiet(), end=T_FALL + 15e-6))
    columns = off_columns(all_quiet(), end=T_FALL + 20.2e-6)
    del columns["v(squarer180)"]
    with pytest.raises(wave.WaveError, match="squarer180"):
        post_off.figures(columns)


def test_off_clksq_peak_window_starts_2us_after_the_fall():
    copies = all_quiet()
    copies[180]["pulse"] = (0.5e-6, 1.5e-6, 1.8)
    assert post_off.figures(off_columns(copies))["clksq_max_pct"] == 0.0
    copies[180]["pulse"] = (2.5e-6, 3e-6, 0.9)
    assert post_off.figures(off_columns(copies))["clksq_max_pct"] == pytest.approx(50.0, abs=0.01)


def test_off_phase_zero_accepts_a_fall_just_before_the_edge():
    copies = all_quiet()
    copies[0]["phase"] = 0.98
    assert post_off.figures(off_columns(copies))["fall0_phase_pct"] == pytest.approx(98.0, abs=0.1)


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "short_row_wrdata.txt", None])
def test_off_bad_file_fails(case, tmp_path, monkeypatch):
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / "off.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wave.main(post_off.run)
    assert stop.value.code == 1
