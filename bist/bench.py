#!/usr/bin/env python3
"""March C- engine bench on Icarus"""

import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCE = ROOT / "rtl" / "march_bist.sv"
TOP = "march_bist"


def stop(message):
    print(f"bist bench: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def read_verdicts(path):
    """Each case's verdict, pass or fail, from a cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise ValueError(f"unreadable results file {path} ({error})") from error
    verdicts = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name", "")
        case = name.split("case=", 1)[1] if "case=" in name else name
        failed = any(testcase.find(tag) is not None for tag in ("failure", "error", "skipped"))
        verdicts[case] = "fail" if failed else "pass"
    if not verdicts:
        raise ValueError(f"the results file {path} lists no case")
    return verdicts


def main():
    # check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")
    try:
        import cocotb
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        stop(f"cocotb is not installed ({error})")
    if not SOURCE.is_file():
        stop(f"missing {SOURCE}")

    sys.path.insert(0, str(HERE))
    from test_march import CASES

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) / "bist_bench" if signoff_dir else ROOT / "build" / "bist" / "bench"
    folder.mkdir(parents=True, exist_ok=True)

    # The cases run on the RTL and on the kit cells that the macro holds.
    sys.path.insert(0, str(ROOT / "scripts"))
    import bist_netlist
    try:
        designs = {"rtl": [SOURCE], "gates": [bist_netlist.signoff_gates(folder / "gates"), *bist_netlist.kit_verilog()]}
    except bist_netlist.NetlistError as error:
        stop(str(error))
    total = 0
    for design, sources in designs.items():
        failures = run_cases(cocotb, get_runner, CASES, design, sources, folder / design)
        print(f"{design}_failures = {failures}", flush=True)
        total += failures
    print(f"failures = {total}", flush=True)


def run_cases(cocotb, get_runner, cases, design, sources, folder):
    """Build one design, run every case on it and return the number that did not pass."""
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    print(f"cocotb {cocotb.__version__}, Icarus, {len(cases)} cases on the {design}, building in {folder}", flush=True)

    # build and run every case
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, always=True, timescale=("1ns", "1ps"))
    except Exception as error:
        stop(f"build of the {design} failed: {error}")
    environment = {"COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING"}
    try:
        runner.test(test_module="test_march", hdl_toplevel=TOP, build_dir=folder, test_dir=folder, results_xml=str(results), extra_env=environment)
    except (Exception, SystemExit) as error:
        print(f"bist bench: simulation of the {design} ended with an error ({error!r})", flush=True)
    if not results.is_file():
        stop(f"no results file {results}")

    # read the verdict of each case
    try:
        verdicts = read_verdicts(results)
    except ValueError as error:
        stop(str(error))

    print(f"results on the {design}:", flush=True)
    for case in cases:
        print(f"  {case:40s} {verdicts.get(case, 'missing')}", flush=True)
    unknown = sorted(set(verdicts) - set(cases))
    for case in unknown:
        print(f"  {case:40s} {verdicts[case]} (not in the case table)", flush=True)
    return sum(verdicts.get(case) != "pass" for case in cases) + sum(verdicts[case] != "pass" for case in unknown)


if __name__ == "__main__":
    main()
