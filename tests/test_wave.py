import math
import os

import pytest

import post_startup
import post_steady
import post_supply
import wave

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F = 16.39e6
STEP = 1 / F / 200


def sine(amplitude, offset=0.7, cycles=40, frequency=F, phase=0.3, modulation=None):
    time = [k * STEP for k in range(int(cycles / frequency / STEP))]
    values = []
    for t in time:
        a = amplitude if modulation is None else modulation(t)
        values.append(offset + a * math.sin(2 * math.pi * frequency * t + phase))
    return time, values


def square(duty, rise, fall, high=1.8, cycles=20):
    """Trapezoid clock; rise and fall are 0-100% times."""
    period = 1 / F
    time, values = [], []
    step = period / 2000
    for k in range(int(cycles * period / step)):
        t = k * step
        phase = (t % period)
        t_high = duty * period
        if phase < rise:
            v = high * phase / rise
        elif phase < t_high:
            v = high
        elif phase < t_high + fall:
            v = high * (1 - (phase - t_high) / fall)
        else:
            v = 0.0
        time.append(t)
        values.append(v)
    return time, values


def test_swing_known_amplitude():
    time, values = sine(0.3)
    assert wave.swing(time, values) == pytest.approx(0.3, rel=2e-3)


def test_swing_scales_with_amplitude():
    time, values = sine(0.15)
    assert wave.swing(time, values) == pytest.approx(0.15, rel=2e-3)


def test_ripple_of_modulated_sine():
    def mod(t):
        return 0.3 * (1 + 0.01 * math.sin(2 * math.pi * 0.5e6 * t))
    time, values = sine(0.3, cycles=80, modulation=mod)
    assert wave.ripple_pct(time, values) == pytest.approx(2.0, rel=0.1)
    time, values = sine(0.3, cycles=80)
    assert wave.ripple_pct(time, values) < 0.05


def test_duty_both_ways():
    time, values = square(0.40, 0.3e-9, 0.3e-9)
    assert wave.duty_pct(time, values, 0.9) == pytest.approx(40.0, abs=0.1)
    time, values = square(0.60, 0.3e-9, 0.3e-9)
    assert wave.duty_pct(time, values, 0.9) == pytest.approx(60.0, abs=0.1)


def test_edges_not_swapped():
    time, values = square(0.5, 0.5e-9, 1.0e-9)
    rise = max(wave.edge_times(time, values, 0.36, 1.44, "rise"))
    fall = max(wave.edge_times(time, values, 0.36, 1.44, "fall"))
    assert rise == pytest.approx(0.3e-9, rel=0.02)
    assert fall == pytest.approx(0.6e-9, rel=0.02)
    time, values = square(0.5, 1.0e-9, 0.5e-9)
    assert max(wave.edge_times(time, values, 0.36, 1.44, "rise")) == pytest.approx(0.6e-9, rel=0.02)
    assert max(wave.edge_times(time, values, 0.36, 1.44, "fall")) == pytest.approx(0.3e-9, rel=0.02)


def test_mean_over_whole_cycles():
    time, reference = sine(0.3)
    current = [50e-6 + 20e-6 * math.sin(2 * math.pi * F * t + 0.3) for t in time]
    assert wave.mean_over_cycles(time, current, reference, 0.7) == pytest.approx(50e-6, rel=1e-3)
    doubled = [2 * c for c in current]
    assert wave.mean_over_cycles(time, doubled, reference, 0.7) == pytest.approx(100e-6, rel=1e-3)


def test_crossing_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert wave.crossings(time, values, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert wave.crossings(time, values, 0.5, "fall") == pytest.approx([1.5])


def test_envelope_follows_growth():
    def mod(t):
        return 0.01 + 0.2 * t / 2e-6
    time, values = sine(0.3, cycles=30, modulation=mod)
    envelope = wave.envelope(time, values, 1 / F)
    assert envelope[-1][1] > 5 * envelope[0][1]


def test_garbled_inputs_fail():
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"))
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(os.path.join(CASES, "short_row_wrdata.txt"))
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(os.path.join(CASES, "no_such_file.txt"))
    with pytest.raises(wave.WaveError):
        wave.swing([0.0, 1e-9], [0.1, 0.2])
    with pytest.raises(wave.WaveError):
        wave.column({"time": [0.0]}, "v(xi)")


def test_supply_deviation_picks_worse_end():
    assert post_supply.deviation_pct({"1.62": 0.27, "1.8": 0.30, "1.98": 0.31}) == pytest.approx(10.0)
    assert post_supply.deviation_pct({"1.62": 0.29, "1.8": 0.30, "1.98": 0.33}) == pytest.approx(10.0)
    assert post_supply.deviation_pct({"1.62": 0.30, "1.8": 0.30, "1.98": 0.30}) == 0.0


def test_supply_swing_must_have_settled():
    time, xi = sine(0.3, cycles=100)
    assert post_supply.settled_swing(time, xi, "1.8") == pytest.approx(0.3, rel=2e-3)
    end = time[-1]
    time, growing = sine(0.3, cycles=100, modulation=lambda t: 0.25 + 0.1 * t / end)
    with pytest.raises(wave.WaveError):
        post_supply.settled_swing(time, growing, "1.8")
    time, falling = sine(0.3, cycles=100, modulation=lambda t: 0.35 - 0.1 * t / end)
    with pytest.raises(wave.WaveError):
        post_supply.settled_swing(time, falling, "1.8")


def test_agood_ok():
    time = [k * 1e-7 for k in range(200)]
    good = [0.0] * 50 + [1.8] * 150
    assert post_steady.agood_ok(time, good, 0.9, 10e-6) == 1
    stuck = [1.8] * 200
    assert post_steady.agood_ok(time, stuck, 0.9, 10e-6) == 0
    dropped = [0.0] * 50 + [1.8] * 100 + [0.0] * 10 + [1.8] * 40
    assert post_steady.agood_ok(time, dropped, 0.9, 10e-6) == 0
    never = [0.0] * 200
    assert post_steady.agood_ok(time, never, 0.9, 10e-6) == 0


def startup_columns(agood_fraction, clock_gap_cycles, agood_at_start=0.0):
    """A made-up start-up: linear growth to 0.3 V, agood at a set fraction, clk after a set count."""
    period = 1 / F
    step = period / 40
    t_en = 1e-6
    t_grow = 6e-6
    n = int((t_en + t_grow + (clock_gap_cycles + 60) * period) / step)
    columns = {k: [] for k in ("time", "v(xi)", "v(en)", "v(agood)", "v(clksq)", "v(clk)", "v(ready)", "v(vdd)")}
    t_agood = None
    for k in range(n):
        t = k * step
        grown = min(max((t - t_en) / t_grow, 0.0), 1.0)
        amplitude = 1e-6 + 0.3 * grown
        phase = 2 * math.pi * F * t
        if t_agood is None and grown >= agood_fraction:
            t_agood = t
        agood = 1.8 if (t_agood is not None or agood_at_start) else 0.0
        clock = 1.8 if math.sin(phase) > 0 else 0.0
        released = t_agood is not None and t > t_agood + (clock_gap_cycles + 0.5) * period
        columns["time"].append(t)
        columns["v(xi)"].append(0.7 + amplitude * math.sin(phase))
        columns["v(en)"].append(1.8 if t > t_en else 0.0)
        columns["v(agood)"].append(agood)
        columns["v(clksq)"].append(clock)
        columns["v(clk)"].append(clock if released else 0.0)
        columns["v(ready)"].append(1.8 if released else 0.0)
        columns["v(vdd)"].append(1.8)
    return columns, t_en, t_agood


def test_startup_ready_when_sequence_is_right():
    columns, t_en, t_agood = startup_columns(0.85, 1030)
    result = post_startup.figures(columns, "v(en)")
    assert result["agood_edges"] == 1
    assert result["agood_at_pct"] == pytest.approx(85, abs=2)
    expected = (t_agood + 1030.5 * (1 / F) - t_en) * 1e6
    assert result["ready_us"] == pytest.approx(expected, abs=0.1)
    assert result["clk_edges_before_ready"] == 0


def test_startup_prints_agood_fraction_without_judging_it():
    for fraction in (0.30, 0.98):
        columns, t_en, t_agood = startup_columns(fraction, 1030)
        result = post_startup.figures(columns, "v(en)")
        assert result["agood_at_pct"] == pytest.approx(100 * fraction, abs=2)
        expected = (t_agood + 1030.5 * (1 / F) - t_en) * 1e6
        assert result["ready_us"] == pytest.approx(expected, abs=0.1)


def test_startup_refuses_short_count_early_or_missing_agood():
    columns, _, _ = startup_columns(0.85, 500)
    result = post_startup.figures(columns, "v(en)")
    assert "ready_us" not in result
    assert result["cycles_agood_to_clk"] < 1024
    columns, _, _ = startup_columns(0.85, 1030, agood_at_start=1)
    assert "ready_us" not in post_startup.figures(columns, "v(en)")
    columns, _, _ = startup_columns(1.5, 1030)
    result = post_startup.figures(columns, "v(en)")
    assert "ready_us" not in result and "agood_at_pct" not in result
