#!/usr/bin/env python3
"""Minutes of each bench of a sign-off run: python3 tools/bench_minutes.py FOLDER [FOLDER ...]

Each run of a bench has a folder of its own (FOLDER/.../spec/BENCH/RUN). Its length is the time
from its first file to its last one, which for a single-threaded simulation on a core of its own
is its CPU time. Runs that share the machine beyond its cores read longer than they cost."""

import os
import sys
from collections import defaultdict


class MinutesError(Exception):
    pass


def run_folders(top):
    """(bench, run folder) for every run below a spec folder under top."""
    found = []
    for folder, subfolders, _ in os.walk(top):
        if os.path.basename(folder) != "spec":
            continue
        for bench in sorted(subfolders):
            bench_folder = os.path.join(folder, bench)
            for run in sorted(os.listdir(bench_folder)):
                path = os.path.join(bench_folder, run)
                if os.path.isdir(path):
                    found.append((bench, path))
        subfolders[:] = []
    return found


def run_seconds(folder):
    times = []
    for inner, _, files in os.walk(folder):
        times += [os.lstat(os.path.join(inner, name)).st_mtime for name in files]
    if not times:
        raise MinutesError(f"{folder} holds no file")
    return max(times) - min(times)


def bench_minutes(tops):
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for top in tops:
        if not os.path.isdir(top):
            raise MinutesError(f"{top} is not a folder")
        found = run_folders(top)
        if not found:
            raise MinutesError(f"{top} holds no bench run")
        for bench, folder in found:
            minutes[bench] += run_seconds(folder) / 60.0
            runs[bench] += 1
    return {bench: (minutes[bench], runs[bench]) for bench in minutes}


def table(result):
    lines = [f"{'bench':<16}{'runs':>6}{'minutes':>10}"]
    for bench, (minutes, runs) in sorted(result.items(), key=lambda item: -item[1][0]):
        lines.append(f"{bench:<16}{runs:>6}{minutes:>10.1f}")
    total = sum(minutes for minutes, _ in result.values())
    lines.append(f"{'all':<16}{sum(runs for _, runs in result.values()):>6}{total:>10.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise MinutesError("usage: bench_minutes.py FOLDER [FOLDER ...]")
    print(table(bench_minutes(argv[1:])))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MinutesError, OSError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        sys.exit(1)
