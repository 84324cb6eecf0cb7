#!/usr/bin/env python3
"""March C- engine reset test on Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = [HERE / "reset_tb.sv", ROOT / "rtl" / "march_bist.sv"]
RESULT = re.compile(r"^RESULT checks (\d+) unknown (\d+)\s*$")


def stop(message):
    print(f"bist reset: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def main():
    # check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            stop(f"missing {source}")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) / "bist_reset" if signoff_dir else ROOT / "build" / "bist" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    if image.exists():
        image.unlink()

    # compile
    print(f"compiling the reset test in {folder}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        stop(f"iverilog failed with code {compiled.returncode}")

    # run, passing the testbench's progress through
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    sys.stdout.write(ran.stdout + ran.stderr)
    results = [RESULT.match(line) for line in ran.stdout.splitlines()]
    results = [match for match in results if match]
    if ran.returncode != 0 or len(results) != 1:
        stop(f"vvp ended with code {ran.returncode} and {len(results)} result lines")
    checks, unknown = (int(value) for value in results[0].groups())
    if checks == 0:
        stop("the testbench made no check")
    print(f"unknown_outputs = {unknown}", flush=True)


if __name__ == "__main__":
    main()
