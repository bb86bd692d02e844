import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import bench_minutes  # noqa: E402


def run_folder(top, bench, run, start, seconds):
    folder = top / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("cells.spice", start + 1), ("run.log", start + seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_minutes_of_each_bench(tmp_path):
    run_folder(tmp_path / "xo16m", "steady", "tt", 1000.0, 150.0)
    run_folder(tmp_path / "xo16m", "steady", "ss_cold", 5000.0, 90.0)
    run_folder(tmp_path / "xo16m", "negres", "tt", 2000.0, 6.0)
    run_folder(tmp_path / "xo16m" / "faults" / "fault_model" / "run", "model", "tt", 3000.0, 300.0)
    result = bench_minutes.bench_minutes([str(tmp_path / "xo16m")])
    assert result["steady"] == (pytest.approx(4.0), 2)
    assert result["negres"] == (pytest.approx(0.1), 1)
    assert result["model"] == (pytest.approx(5.0), 1)

    # longest first, and the total last
    lines = bench_minutes.table(result).splitlines()
    assert [line.split()[0] for line in lines] == ["bench", "model", "steady", "negres", "all"]
    assert lines[-1].split() == ["all", "4", "9.1"]


def test_links_keep_their_own_time(tmp_path):
    # a run folder links the qualifier's build, which is older than the run
    run_folder(tmp_path / "xo16m", "startup", "tt", 5000.0, 120.0)
    target = tmp_path / "clkready.vvp"
    target.write_text("x\n")
    os.utime(target, (100.0, 100.0))
    link = tmp_path / "xo16m" / "spec" / "startup" / "tt" / "cosim"
    link.symlink_to(target)
    os.utime(link, (5000.0, 5000.0), follow_symlinks=False)
    assert bench_minutes.bench_minutes([str(tmp_path / "xo16m")])["startup"] == (pytest.approx(2.0), 1)


def test_missing_or_empty_runs_fail(tmp_path):
    with pytest.raises(bench_minutes.MinutesError):
        bench_minutes.bench_minutes([str(tmp_path / "none")])
    (tmp_path / "empty").mkdir()
    with pytest.raises(bench_minutes.MinutesError):
        bench_minutes.bench_minutes([str(tmp_path / "empty")])
    (tmp_path / "bare" / "spec" / "steady" / "tt").mkdir(parents=True)
    with pytest.raises(bench_minutes.MinutesError):
        bench_minutes.bench_minutes([str(tmp_path / "bare")])
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "bench_minutes.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "bench_minutes:" in done.stderr
