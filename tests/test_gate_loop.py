import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import gate_loop  # noqa: E402
import wave  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def sweep(function, start=1.0, stop=1e9, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start)))
    frequency = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    return frequency, [function(2j * math.pi * f) for f in frequency]


def two_pole(gain, first, second):
    return lambda s: gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_two_pole_margin():
    # 40 dB, poles at 10 kHz and 1 MHz: unity at 786 kHz with 52.56 degrees
    result = gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 1e6)))
    assert result["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert result["unity_crossings"] == 1
    assert result["ugf_mhz"] == pytest.approx(0.786, rel=0.01)
    assert result["pm_deg"] == pytest.approx(52.56, abs=0.1)


def test_margin_follows_second_pole():
    low = gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 0.3e6)))
    high = gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 3e6)))
    assert low["pm_deg"] == pytest.approx(31.68, abs=0.1)
    assert high["pm_deg"] == pytest.approx(72.98, abs=0.1)


def test_phase_past_180_gives_negative_margin():
    def three_pole(s):
        return 100.0 / (1 + s / (2 * math.pi * 1e4)) / (1 + s / (2 * math.pi * 1e5)) ** 2
    result = gate_loop.loop_figures(*sweep(three_pole))
    assert result["pm_deg"] < -10


def test_inverted_loop_has_no_margin():
    result = gate_loop.loop_figures(*sweep(lambda s: -two_pole(100.0, 1e4, 1e6)(s)))
    assert result["dc_phase_deg"] == pytest.approx(-180.0, abs=0.1)
    assert result["pm_deg"] == pytest.approx(52.56 - 180.0, abs=0.1)


def test_no_crossing_gives_no_margin():
    result = gate_loop.loop_figures(*sweep(two_pole(0.5, 1e4, 1e6)))
    assert result["unity_crossings"] == 0
    assert "pm_deg" not in result and "ugf_mhz" not in result


def test_two_crossings_give_the_least_margin():
    # |T| = 1 at 0.707 and 1.225 of the resonance, with 178.4 and 2.81 degrees of margin
    def resonant(s):
        w = 2 * math.pi * 1e6
        return 0.5 * w**2 / (s**2 + 0.02 * w * s + w**2)
    result = gate_loop.loop_figures(*sweep(resonant, per_decade=2000))
    assert result["unity_crossings"] == 2
    assert result["pm_deg"] == pytest.approx(2.81, abs=0.05)
    assert result["ugf_mhz"] == pytest.approx(1.2246, rel=1e-3)


def test_bad_sweeps_fail():
    with pytest.raises(gate_loop.BenchError):
        gate_loop.loop_figures([1.0], [1.0])
    with pytest.raises(gate_loop.BenchError):
        gate_loop.loop_figures([1.0, 1.0, 2.0], [2.0, 1.5, 0.5])
    with pytest.raises(gate_loop.BenchError):
        gate_loop.loop_figures([1.0, 2.0], [2.0, 0.0])


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def subcircuit_of(text, line):
    """Name of the subcircuit whose body holds the line."""
    name = None
    for candidate in text.splitlines():
        words = candidate.split()
        if words[:1] == [".subckt"]:
            name = words[1]
        elif words[:1] == [".ends"]:
            name = None
        elif candidate == line:
            return name
    raise AssertionError(f"no line {line!r}")


def test_break_in_extracted_netlist():
    text, subckt, followers = gate_loop.break_follower(read("gate_loop_extracted.spice"))
    assert subckt == "xo_core"
    assert len(followers) == 1 and followers[0].startswith("X29 xpierce_xb xpierce_fg VDD VSS")
    assert "X29 xpierce_xb xpierce_fg_loop VDD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8" in text
    assert "X55 XO xpierce_fg VSS" in text
    copy = "X29_load X29_d_load xpierce_fg X29_s_load X29_b_load sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32"
    assert subcircuit_of(text, copy) == "xo_core"
    for line in ("EX29_d X29_d_load 0 xpierce_xb 0 1", "EX29_s X29_s_load 0 VDD 0 1", "EX29_b X29_b_load 0 VSS 0 1"):
        assert subcircuit_of(text, line) == "xo_core"
    assert subcircuit_of(text, "XM1 fg XO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58") == "squarer"


def test_break_in_schematic_netlist():
    text, subckt, followers = gate_loop.break_follower(read("gate_loop_schematic.spice"))
    assert subckt == "pierce_core"
    assert followers == ["XMfol VDD FG XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion"]
    assert "XMfol VDD FG_loop XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9" in text
    assert "XRf XO FG VSS" in text
    copy = "XMfol_load XMfol_d_load FG XMfol_s_load XMfol_b_load sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9"
    assert subcircuit_of(text, copy) == "pierce_core"
    assert subcircuit_of(text, "EXMfol_s XMfol_s_load 0 XB 0 1") == "pierce_core"
    assert "FG_loop" not in text.split(".subckt xo_core")[1]


def test_every_finger_of_the_follower_is_broken_and_copied():
    split = read("gate_loop_schematic.spice").replace(
        "XMfol VDD FG XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8",
        "XMfol VDD FG XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4\n+ ad=2.9 as=3.6\nXMfol2 XB FG VDD VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4")
    text, _, followers = gate_loop.break_follower(split)
    assert len(followers) == 2
    assert "XMfol VDD FG_loop XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=3.6" in text
    assert "XMfol_load XMfol_d_load FG XMfol_s_load XMfol_b_load sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=3.6" in text
    assert "XMfol2 XB FG_loop VDD VSS" in text
    assert "EXMfol2_d XMfol2_d_load 0 XB 0 1" in text


def test_deck_breaks_the_named_node(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    extracted = gate_loop.loop_deck("cells_broken.spice", "xo_core")
    assert "Lbreak x1.xcore.xpierce_fg x1.xcore.xpierce_fg_loop 1e9" in extracted
    assert "Cinject inject x1.xcore.xpierce_fg_loop 1" in extracted
    assert "let loop = -v(x1.xcore.xpierce_fg)/v(x1.xcore.xpierce_fg_loop)" in extracted
    schematic = gate_loop.loop_deck("cells_broken.spice", "pierce_core")
    assert "Lbreak x1.xcore.xpierce.fg x1.xcore.xpierce.fg_loop 1e9" in schematic


def test_deck_runs_without_and_with_c0(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    deck = gate_loop.loop_deck("cells_broken.spice", "xo_core")
    assert "C0 xi xo 2e-12" in deck
    first, second = deck.index("alter c0 = 0\n"), deck.index("alter c0 = 2e-12\n")
    assert first < deck.index("wrdata loop_c0_0.txt") < second < deck.index("wrdata loop_c0_2p.txt")
    assert deck.count("ac dec 40 1 1e+09") == 2


def test_figures_named_by_case():
    results = {"c0_0": gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 0.3e6))),
               "c0_2p": gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 3e6)))}
    figures = gate_loop.named_figures(results)
    assert figures["pm_c0_0_deg"] == pytest.approx(31.68, abs=0.1)
    assert figures["pm_c0_2p_deg"] == pytest.approx(72.98, abs=0.1)
    assert figures["dc_gain_c0_0_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["unity_c0_2p_crossings"] == 1
    assert figures["ugf_c0_2p_mhz"] > figures["ugf_c0_0_mhz"]
    assert figures["pm_deg"] == pytest.approx(31.68, abs=0.1)


def test_least_margin_in_either_order():
    low = gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 0.3e6)))
    high = gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 3e6)))
    assert gate_loop.named_figures({"c0_0": low, "c0_2p": high})["pm_deg"] == pytest.approx(31.68, abs=0.1)
    assert gate_loop.named_figures({"c0_0": high, "c0_2p": low})["pm_deg"] == pytest.approx(31.68, abs=0.1)


def test_case_without_crossing_gives_no_least_margin():
    results = {"c0_0": gate_loop.loop_figures(*sweep(two_pole(0.5, 1e4, 1e6))),
               "c0_2p": gate_loop.loop_figures(*sweep(two_pole(100.0, 1e4, 3e6)))}
    figures = gate_loop.named_figures(results)
    assert "pm_c0_0_deg" not in figures and "pm_deg" not in figures
    assert figures["unity_c0_0_crossings"] == 0


def test_missing_follower_fails():
    text = read("gate_loop_schematic.spice").replace("XMfol VDD FG XB", "XMfol VDD XB XB")
    with pytest.raises(gate_loop.BenchError, match="no follower"):
        gate_loop.break_follower(text)
    with pytest.raises(gate_loop.BenchError, match="no follower"):
        gate_loop.break_follower("")


def test_garbled_loop_file_fails():
    with pytest.raises(wave.WaveError):
        gate_loop.read_loop(os.path.join(CASES, "garbled_wrdata.txt"))
    with pytest.raises(wave.WaveError, match="loop_re"):
        gate_loop.read_loop(os.path.join(CASES, "gate_loop_no_columns_wrdata.txt"))


def test_operating_point_lines():
    log = "op_bgood_pct = 99.99\nop_idd_ua = 243.259\n"
    assert gate_loop.printed(log, "op_idd_ua") == pytest.approx(243.259)
    with pytest.raises(gate_loop.BenchError):
        gate_loop.printed(log, "xi_dc_mv")
    with pytest.raises(gate_loop.BenchError):
        gate_loop.printed("op_idd_ua = \n", "op_idd_ua")
    with pytest.raises(gate_loop.BenchError):
        gate_loop.printed(log + log, "op_idd_ua")
