import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings_table  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return str(path)


def test_rows_at_every_crossing_and_the_misses(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path / "values.csv", [
        "rneg,ff_hot_low,833,ohm,schematic",
        "rneg,ss_cold_passive_low,290,ohm,schematic",
        "rneg,ff_hot_passive_high,561,ohm,schematic",
        "swing_lossy,ff_hot_low rm=120.0,350,mV,schematic",
        "swing_lossy,ss_cold_passive_low rm=120.0,250,mV,schematic",
        "swing_lossy,ff_hot_passive_high rm=120.0,520,mV,schematic",
    ]))
    lines, misses = crossings_table.table(values, crossings_table.load_rows())
    assert [line[0] for line in lines] == ["rneg", "swing_lossy (rm=120.0)"]
    assert lines[0][1] == [833, 290, 561] and lines[0][2] == "at least 300 ohm"
    assert misses == [("rneg", "ss_cold_passive_low", 290), ("swing_lossy (rm=120.0)", "ff_hot_passive_high", 520)]
    assert "Rows missed at a crossing" in crossings_table.text(lines, misses, "a run")


def test_missing_crossing_or_garbled_value_fails(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path / "short.csv", [
        "rneg,ff_hot_low,833,ohm,schematic", "rneg,ss_cold_passive_low,823,ohm,schematic"]))
    with pytest.raises(crossings_table.TableError):
        crossings_table.table(values, crossings_table.load_rows())
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_values(write_values(tmp_path / "garbled.csv", ["rneg,ff_hot_low,eight,ohm,schematic"]))
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_values(str(tmp_path / "empty.csv"))
