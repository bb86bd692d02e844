import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the specification's own line, with the shortest bench
COMMAND = ["make", "sim", "CORNER=ss", "TEMP=-20", "VDD=1.62", "BENCHES=negres"]


def fresh_copy(folder):
    """The project's tracked files as they stand, with no build folder, as on a fresh clone."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = os.path.join(ROOT, name)
        if os.path.isfile(source):
            target = os.path.join(folder, name)
            os.makedirs(os.path.dirname(target), exist_ok=True)
            shutil.copy2(source, target)
    return folder


def test_make_sim_as_typed(tmp_path):
    project = fresh_copy(str(tmp_path / "project"))

    # a user's shell need not set a folder for temporary files, so iverilog must not take one from
    # the condition on the command line
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("TEMP", "TMP", "TMPDIR", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    done = subprocess.run(COMMAND, cwd=project, env=environment, capture_output=True, text=True, timeout=900)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    assert "iverilog" in output and "rror" not in output, output[-3000:]

    # the figure comes from the slow process at the condition typed, not from a default corner
    line = re.search(r"^negres ([^:\n]+): rneg_ohm=([-+.\deE]+),", output, re.MULTILINE)
    assert line, output[-3000:]
    assert line.group(1).split() == ["ss_cold", "temp=-20.0", "vdd=1.62"], line.group(0)
    assert float(line.group(2)) > 0
