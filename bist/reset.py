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
TESTBENCH = HERE / "reset_tb.sv"
SOURCE = ROOT / "rtl" / "march_bist.sv"
RESULT = re.compile(r"^RESULT checks (\d+) unknown (\d+)\s*$")


def stop(message):
    print(f"bist reset: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def main():
    # check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")
    for source in (TESTBENCH, SOURCE):
        if not source.is_file():
            stop(f"missing {source}")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) / "bist_reset" if signoff_dir else ROOT / "build" / "bist" / "reset"
    folder.mkdir(parents=True, exist_ok=True)

    # The test runs on the RTL and on the kit cells that the macro holds.
    sys.path.insert(0, str(ROOT / "scripts"))
    import bist_netlist
    try:
        designs = {"rtl": [SOURCE], "gates": [bist_netlist.signoff_gates(folder), *bist_netlist.kit_verilog()]}
    except bist_netlist.NetlistError as error:
        stop(str(error))
    total = 0
    for design, sources in designs.items():
        unknown = run_test(design, [TESTBENCH, *sources], folder / f"reset_tb_{design}.vvp")
        print(f"{design}_unknown_outputs = {unknown}", flush=True)
        total += unknown
    print(f"unknown_outputs = {total}", flush=True)


def run_test(design, sources, image):
    """Compile and run the reset test on one design, and return its count of unknown outputs."""
    if image.exists():
        image.unlink()

    # compile
    print(f"compiling the reset test on the {design} into {image}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    # The kit's cell models carry specify paths that Icarus skips with a 'sorry'.
    skipped = [line for line in (compiled.stdout + compiled.stderr).splitlines() if "sorry: ifnone" in line]
    other = [line for line in (compiled.stdout + compiled.stderr).splitlines() if "sorry: ifnone" not in line]
    if skipped:
        print(f"iverilog skipped {len(skipped)} specify paths of the kit's cell models", flush=True)
    sys.stdout.write("".join(line + "\n" for line in other))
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
    return unknown


if __name__ == "__main__":
    main()
