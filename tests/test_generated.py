import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_squarer_netlist_is_the_generators(tmp_path):
    written = tmp_path / "squarer.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_squarer.py"), str(written)],
                   cwd=ROOT, check=True)
    with open(os.path.join(ROOT, "spice", "squarer.spice")) as committed:
        assert written.read_text() == committed.read()
