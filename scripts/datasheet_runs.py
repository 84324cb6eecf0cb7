#!/usr/bin/env python3
# ilistor datasheet runs

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import ilistor  # noqa: E402

CONFIG = "signoff/ilistor.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TEMPS = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 85.0, "sf_cold": 0.0, "fs_hot": 85.0}
ACCESS_CORNERS = ("tt", "ss_cold")
ACCESS_SUPPLIES = ("0.75", "0.9", "1.08", "1.2", "1.32")
ASSIST_CORNERS = ("tt", "ss_cold")
ASSIST_CODES = ("0", "1", "2", "3")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
NOTICE = "# Written by scripts/datasheet_runs.py from the runs in {source}; rerun it, do not edit."


class RunError(Exception):
    pass


def say(text):
    print(f"datasheet_runs: {text}", flush=True)


def figures(log):
    """The 'name = value' lines that a run printed, as floats."""
    if not log.is_file():
        raise RunError(f"{log}: missing, so the run did not finish")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, names, log):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{log}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


REUSE = False


def simulate(arguments, out, environment=None):
    """One signoff sim command into out, which is emptied first, or the runs already there with --reuse."""
    if REUSE and out.is_dir():
        say(f"reusing the runs in {out}")
        return
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", CONFIG, *arguments, "--out", str(out)]
    say(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, env={**os.environ, **(environment or {})})

    # The exit status is signoff's verdict on the rows, which judges a row
    # made for tt alone at every corner run here. The figures are read from
    # each run's log instead, and a missing one fails.
    if done.returncode != 0:
        say(f"note: signoff sim exited with {done.returncode}; every figure is taken from the runs' logs")


def run_log(out, bench, corner, parameter, value):
    """run.log of the run at one corner and parameter value, whose folder signoff names as it prints the value."""
    folders = [folder for folder in (out / "spec" / bench).glob(f"{corner}_{parameter}_*")
               if float(folder.name.rsplit("_", 1)[1]) == float(value)]
    if len(folders) != 1:
        raise RunError(f"{out / 'spec' / bench}: {len(folders)} run folders for {corner} {parameter}={value}")
    return folders[0] / "run.log"


def write_csv(path, source, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(NOTICE.format(source=source) + "\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    say(f"wrote {path.relative_to(ROOT)}")


# read access and read energy against supply

def read_access(work, record, jobs):
    out = work / "read_access"
    simulate(["read_access", "--corner", ",".join(ACCESS_CORNERS), "--at", "vdd=" + ",".join(ACCESS_SUPPLIES),
              "--samples", "0", "-j", str(jobs)], out)
    rows = []
    for corner in ACCESS_CORNERS:
        for vdd in ACCESS_SUPPLIES:
            log = run_log(out, "read_access", corner, "vdd", vdd)
            found = figures(log)
            errors, access, energy = need(found, ["start_errors", "access_ns", "read_energy_pj"], log)
            if errors:
                raise RunError(f"{log}: start_errors {errors:g}, so its access time is not the macro's")
            rows.append([corner, vdd, f"{access:.4f}", f"{energy:.4f}"])
    write_csv(record / "read_access.csv", "signoff sim read_access (extracted slice)",
              ["corner", "vdd", "access_ns", "read_energy_pj"], rows)


# model inputs and the transistor sweep at every corner

def model(work, record, jobs):
    out = work / "model"
    simulate(["model", "--corner", ",".join(CORNERS), "-j", str(jobs)], out, {"MODEL_SWEEP_EVERY_CORNER": "1"})
    rows = []
    for corner in CORNERS:
        folder = out / "spec" / "model" / corner
        log = folder / "command.log"
        found = figures(log)
        vmin_model, p_worst, yield_pct = need(found, ["vmin_mv", "p_worst_0v75", "yield_2kb_0v70_pct"], log)
        sweep_path = folder / "sweep.csv"
        if not sweep_path.is_file():
            raise RunError(f"{sweep_path}: missing, so the sweep did not run at {corner}")
        try:
            vmin_sweep = ilistor.vmin_sweep(ilistor.read_sweep(str(sweep_path)), str(sweep_path))
        except ilistor.ModelInputError as error:
            raise RunError(str(error))
        kept = record / "model" / corner
        kept.mkdir(parents=True, exist_ok=True)
        for name in ("margins.csv", "timing.csv", "sweep.csv"):
            shutil.copyfile(folder / name, kept / name)
        rows.append([corner, f"{TEMPS[corner]:g}", f"{vmin_model:.1f}", f"{vmin_sweep * 1e3:.1f}",
                     f"{p_worst:.3e}", f"{yield_pct:.4f}"])

    # Keep both slopes: the tt run fits its own, and the other corners read
    # the committed file, as they do in CI.
    shutil.copyfile(out / "spec" / "model" / "tt" / "tt_slopes.json", record / "model" / "tt" / "tt_slopes.json")
    shutil.copyfile(ROOT / "model" / "tt_slopes.json", record / "model" / "tt_slopes_read.json")
    write_csv(record / "model" / "corners.csv", "signoff sim model with MODEL_SWEEP_EVERY_CORNER=1 (extracted slice)",
              ["corner", "temp", "vmin_model_mv", "vmin_sweep_mv", "p_worst_0v75", "yield_2kb_0v70_pct"], rows)


# write time and margins against the assist code

def assist(work, record, jobs):
    out = work / "assist"
    simulate(["pair_write", "--corner", ",".join(ASSIST_CORNERS), "--at", "assist=" + ",".join(ASSIST_CODES),
              "--samples", "0", "-j", str(jobs)], out)
    names = ["write_ns", "neighbour_q_margin_mv", "half_select_q_margin_mv", "write_slack_ns", "flips"]
    rows = []
    for corner in ASSIST_CORNERS:
        for code in ASSIST_CODES:
            log = run_log(out, "pair_write", corner, "assist", code)
            rows.append([corner, code, *(f"{value:.4g}" for value in need(figures(log), names, log))])
    write_csv(record / "assist.csv", "signoff sim pair_write (extracted slice)", ["corner", "assist", *names], rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="run the benches behind the datasheet's curves and record their values")
    parser.add_argument("--record", required=True, help="folder under runs/ for the recorded values")
    parser.add_argument("--work", default="build/datasheet", help="folder for the runs themselves")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", choices=["read_access", "model", "assist"], action="append")
    parser.add_argument("--reuse", action="store_true", help="collect from the runs already in --work")
    options = parser.parse_args(arguments)
    global REUSE
    REUSE = options.reuse
    record = (ROOT / options.record).resolve()
    work = (ROOT / options.work).resolve()
    steps = {"read_access": read_access, "model": model, "assist": assist}
    try:
        for name in options.only or steps:
            say(f"{name}")
            steps[name](work, record, options.jobs)
    except RunError as error:
        print(f"datasheet_runs: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
