#!/usr/bin/env python3
"""Analysis time of each bench's runs, from the run logs

ngspice's 'Total analysis time' is close to the run's CPU time on an idle
machine and above it under load, so a table of it bounds the CPU from above.
"""

import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def bench_times(root):
    """{bench: [(run, seconds or None)]} for every run folder of a sign-off folder, faults apart."""
    found = {}
    for log in sorted(root.rglob("run.log")):
        parts = log.relative_to(root).parts
        if "spec" not in parts:
            continue
        bench = log.parent.parent.name
        if parts[0] == "faults":
            bench = f"{parts[1]}: {bench}"
        times = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
        found.setdefault(bench, []).append((log.parent.name, sum(times) if times else None))
    return found


def main(argv):
    """Print a table of runs, analysis seconds and the longest run for each bench."""
    if len(argv) != 1:
        print("usage: run_cpu.py build/signoff/NAME")
        return 2
    root = Path(argv[0])
    if not (root / "spec").is_dir():
        print(f"no run folders under {root / 'spec'}")
        return 1
    total = 0.0
    untimed = 0
    print("| Bench | Runs | Analysis seconds | Longest run (s) | Runs without a time |")
    print("|---|---|---|---|---|")
    for bench, runs in bench_times(root).items():
        seconds = [value for _, value in runs if value is not None]
        missing = len(runs) - len(seconds)
        untimed += missing
        total += sum(seconds)
        longest = max(seconds) if seconds else 0.0
        print(f"| {bench} | {len(runs)} | {sum(seconds):.0f} | {longest:.0f} | {missing} |")
    print(f"| total | | {total:.0f} ({total / 60:.1f} min) | | {untimed} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
