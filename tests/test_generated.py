import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gen_regulator_input  # noqa: E402


@pytest.mark.parametrize("script, committed", [("gen_squarer.py", "spice/squarer.spice"),
                                               ("gen_regulator_input.py", "benches/regulator_input.spice")])
def test_committed_netlist_is_the_generators(tmp_path, script, committed):
    written = tmp_path / os.path.basename(committed)
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", script), str(written)], cwd=ROOT, check=True)
    with open(os.path.join(ROOT, committed)) as handle:
        assert written.read_text() == handle.read()


def copy_netlists(folder, change=None):
    for name in gen_regulator_input.NETLISTS:
        with open(os.path.join(ROOT, "spice", name)) as handle:
            text = handle.read()
        if change and name == change[0]:
            assert change[1] in text
            text = text.replace(change[1], change[2])
        (folder / name).write_text(text)
    return str(folder)


def test_regulator_input_follows_the_netlist(tmp_path):
    # one threshold finger more in the regulator reaches the load, and the sink's drain stays off iref
    text = gen_regulator_input.netlist(copy_netlists(tmp_path, ("vittoz_regulator.spice", "W=42 nf=21", "W=44 nf=22")))
    threshold = [line for line in text.splitlines() if line.startswith("xmith ")]
    assert threshold and threshold[0].split()[1:5] == ["drains", "iref", "vss", "vss"] and "nf=22" in threshold[0]
    diode = [line for line in text.splitlines() if line.startswith("xmref ")]
    assert diode[0].split()[1:3] == ["iref", "iref"]
    assert "cwire iref vss 20f" in text


def test_regulator_input_refuses_what_it_cannot_place(tmp_path):
    unknown_gate = ("vittoz_regulator.spice", "XMoffref IREF ENB VSS", "XMoffref IREF AGOOD VSS")
    with pytest.raises(gen_regulator_input.NetlistError):
        gen_regulator_input.netlist(copy_netlists(tmp_path, unknown_gate))
    missing = ("xo_core.spice", ".subckt xo_core", ".subckt xo_core_renamed")
    with pytest.raises(gen_regulator_input.NetlistError):
        gen_regulator_input.netlist(copy_netlists(tmp_path, missing))
