#!/usr/bin/env python3
"""March C- engine through the stock flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bist_netlist  # noqa: E402
import spice  # noqa: E402

BENCH_PERIOD_NS = 40.0
STAGES = 8

# chain corners: (name, section, temperature, supply)
LOW = ("ss_0c_0v75", "mos_ss", 0, 0.75)
LIBERTY = ("ss_125c_1v08", "mos_ss", 125, 1.08)

DELAY = re.compile(r"^\s*(t_rise|t_fall)\s*=\s*([-+0-9.eE]+)", re.M)


class BenchError(Exception):
    pass


def chain_deck(corner):
    """An inverter chain of kit cells, driven through a kit buffer, at one corner."""
    name, section, temperature, supply = corner
    kit = spice.kit_root()
    period = 4e-9 if supply > 0.9 else 8e-9
    lines = [
        f"* inverter chain at {name}",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
        f".include {spice.standard_cells()}",
        f".temp {temperature}",
        ".option seed=1",
        "",
        f"vdd vdd 0 {supply}",
        f"vin in 0 pulse(0 {supply} 0.5n 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})",
        "xbuf n0 in vdd 0 sg13g2_buf_1",
    ]

    # each stage loaded by the next, the last by one more
    for stage in range(STAGES + 3):
        lines.append(f"xinv{stage} n{stage + 1} n{stage} vdd 0 sg13g2_inv_1")

    # Time from the chain's second node to STAGES stages later, so that the
    # first stage sees a real edge and the last a real load.
    first, last = 2, 2 + STAGES
    middle = supply / 2
    lines += [
        "",
        f".tran 5p {1.5 * period:.4g}",
        f".meas tran t_rise trig v(n{first}) val={middle} rise=1 targ v(n{last}) val={middle} rise=1",
        f".meas tran t_fall trig v(n{first}) val={middle} fall=1 targ v(n{last}) val={middle} fall=1",
        ".save v(n2) v(n10)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stage_delay(corner, folder):
    """Mean of rising and falling delay per stage, in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    deck = folder / f"chain_{corner[0]}.sp"
    deck.write_text(chain_deck(corner))
    log = spice.run(deck, folder)
    found = dict((name, float(value)) for name, value in DELAY.findall(log))
    if set(found) != {"t_rise", "t_fall"}:
        raise BenchError(f"{deck}: the chain's delay measures are missing from the log")
    if min(found.values()) <= 0:
        raise BenchError(f"{deck}: a chain delay is not positive ({found})")
    return (found["t_rise"] + found["t_fall"]) / 2 / STAGES


def run_logged(command, folder, log, environment):
    """Run one command with its output in a log, and raise if it fails."""
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"{' '.join(command[:3])} failed (exit {done.returncode}), see {log}:\n" + "\n".join(tail))


def field(path, key):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    data = json.loads(path.read_text())
    if key not in data:
        raise BenchError(f"{path} has no field {key}")
    value = data[key]
    if not isinstance(value, (int, float)):
        raise BenchError(f"{path}: {key} is {value!r}, not a number")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wall = time.time()

    # clock period from the chain's delay ratio
    print(f"bench: inverter chain at {LOW[0]} and {LIBERTY[0]} in {folder / 'chain'}", flush=True)
    low = stage_delay(LOW, folder / "chain")
    liberty = stage_delay(LIBERTY, folder / "chain")
    ratio = low / liberty
    period = BENCH_PERIOD_NS / ratio
    print(f"bench: stage delay {low * 1e12:.2f} ps at {LOW[0]}, {liberty * 1e12:.2f} ps at {LIBERTY[0]}")
    print(f"delay_ratio = {ratio:.4f}")
    print(f"period_ns = {period:.3f}", flush=True)

    # stock flow from a clean work folder
    # Make does not see a changed period or config.mk, so every run starts empty.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    environment = dict(os.environ, MARCH_BIST_PERIOD_NS=f"{period:.3f}")
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        environment.pop(name, None)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    print(f"bench: stock flow in {work}, log {folder / 'flow.log'}", flush=True)
    started = time.time()
    run_logged(command, flow_home, folder / "flow.log", environment)
    print(f"bench: flow done in {time.time() - started:.0f} s", flush=True)

    # figures from the flow's reports
    logs = work / "logs/ihp-sg13g2/march_bist/base"
    results = work / "results/ihp-sg13g2/march_bist/base"
    violations = field(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    report = logs / "6_report.json"
    setup = field(report, "finish__timing__setup__ws")
    hold = field(report, "finish__timing__hold__ws")
    final_verilog = results / "6_final.v"
    if not final_verilog.is_file():
        raise BenchError(f"missing {final_verilog}")
    print(f"route_violations = {int(violations)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    missed = [name for name, bad in (("route violations", violations > 0), ("setup slack", setup < 0), ("hold slack", hold < 0)) if bad]
    print(f"flow_cells = {len(bist_netlist.read_verilog(final_verilog)[1])}")

    # views for the committed netlist's comparison
    # signoff compares spice/march_bist.sp and flow/march_bist.v with these.
    bist_netlist.write_views(final_verilog, ROOT / "build/bist")

    cpu = os.times()
    print(f"bench: {time.time() - wall:.0f} s wall, {cpu.children_user + cpu.children_system:.0f} s CPU in tools")

    # signoff cannot judge these figures (see signoff/pending), so the bench fails on a miss itself
    if missed:
        print(f"bench: the engine misses its flow rows: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, bist_netlist.NetlistError, OSError) as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(1)
