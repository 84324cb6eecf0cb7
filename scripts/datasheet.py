#!/usr/bin/env python3
# ilistor datasheet curves

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import ilistor  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
ACCESS_CORNERS = ("tt", "ss_cold")
LABELS = {"write": "write", "read": "read", "neighbour": "neighbour flip",
          "half_select": "half-selected flip", "hold": "hold"}
TAIL_4SIGMA = 3.2e-5
FLOOR = 1e-30
SIZE = (6.4, 3.4)
DPI = 90


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


# recorded tables

def read_rows(path, columns):
    """Rows of a recorded CSV as dicts, skipping '#' lines, with every column required."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so run make datasheet_runs first or name another record")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path}: no rows")
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path}: a header and no rows")
    return rows


def number(path, row, column):
    text = row[column]
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: {column} '{text}' is not a number")


def read_access_table(record):
    """{corner: [(vdd, access_ns, read_energy_pj)]} from the read_access sweep."""
    path = Path(record) / "read_access.csv"
    table = {}
    for row in read_rows(path, ["corner", "vdd", "access_ns", "read_energy_pj"]):
        table.setdefault(row["corner"], []).append(
            (number(path, row, "vdd"), number(path, row, "access_ns"), number(path, row, "read_energy_pj")))
    for corner in ACCESS_CORNERS:
        if corner not in table:
            raise DatasheetError(f"{path}: no rows at {corner}")
    return {corner: sorted(points) for corner, points in table.items()}


def corner_table(record):
    """{corner: row} of the model bench's figures at every corner."""
    path = Path(record) / "model" / "corners.csv"
    table = {}
    for row in read_rows(path, ["corner", "temp", "vmin_model_mv", "vmin_sweep_mv"]):
        table[row["corner"]] = {"temp": number(path, row, "temp"),
                                "vmin_model_mv": number(path, row, "vmin_model_mv"),
                                "vmin_sweep_mv": number(path, row, "vmin_sweep_mv")}
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise DatasheetError(f"{path}: no row for {', '.join(missing)}")
    return table


def model_at(record, corner, temp):
    """The behavioural model fitted from one corner's recorded inputs."""
    folder = Path(record) / "model" / corner
    margins_path, timing_path = folder / "margins.csv", folder / "timing.csv"
    # tt fits its own slopes, and the other corners read the committed ones
    if corner == "tt":
        slopes_path = Path(record) / "model" / "tt" / "tt_slopes.json"
    else:
        slopes_path = Path(record) / "model" / "tt_slopes_read.json"
    for path in (margins_path, timing_path, slopes_path):
        if not path.is_file():
            raise DatasheetError(f"{path}: missing, so run make datasheet_runs first or name another record")
    try:
        margins = ilistor.read_margins(str(margins_path), corner)
        timing = ilistor.read_timing(str(timing_path), corner)
        slopes = ilistor.read_slopes(str(slopes_path))
        return ilistor.Model(margins, timing, slopes, temp, str(margins_path), str(timing_path))
    except (ilistor.ModelInputError, json.JSONDecodeError) as error:
        raise DatasheetError(str(error))


def supplies(low, high, step=0.005):
    count = round((high - low) / step)
    return [round(low + index * step, 4) for index in range(count + 1)]


def shown(probability):
    return max(probability, FLOOR)


# figures

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def draw_read_access(table, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in ACCESS_CORNERS:
        vdd = [point[0] for point in table[corner]]
        left.plot(vdd, [point[1] for point in table[corner]], "o-", label=corner)
        right.plot(vdd, [point[2] for point in table[corner]], "o-", label=corner)
    left.axhline(20.0, color="grey", linestyle="--", linewidth=1, label="limit at 0.75 V")
    left.set(xlabel="VDD (V)", ylabel="clock to Q (ns)", title="Read access")
    right.set(xlabel="VDD (V)", ylabel="energy per read (pJ)", title="Read energy")
    left.legend(fontsize=8)
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    save(figure, out / "read_access.png")


def draw_failure(model, temp, out):
    vdd = supplies(0.45, 0.90)
    figure, axes = plt.subplots(figsize=SIZE)
    # The model judges hold at the retention supply, so the curve takes it at each supply.
    points = []
    for v in vdd:
        point = model.probabilities(v, temp)
        point["hold"] = model.probability("hold", v, temp)
        points.append(point)

    # A mechanism that stays under the floor is named on the plot instead.
    hidden = []
    for name in ilistor.MECHANISMS:
        values = [point[name] for point in points]
        if max(values) < FLOOR:
            hidden.append(LABELS[name])
            continue
        axes.semilogy(vdd, [shown(value) for value in values], label=LABELS[name])
    if hidden:
        axes.text(0.98, 0.04, f"below {FLOOR:.0e} throughout: {', '.join(hidden)}", transform=axes.transAxes,
                  ha="right", fontsize=8)
    axes.axhline(TAIL_4SIGMA, color="grey", linestyle="--", linewidth=1, label="4-sigma tail")
    axes.set(xlabel="VDD (V)", ylabel="per-bit failure probability", ylim=(FLOOR, 2.0),
             title=f"Failure mechanisms, tt, {temp:g} C (model)")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, out / "failure_probability.png")


def draw_yield(models, corners, out):
    vdd = supplies(0.45, 0.90)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        temp = corners[corner]["temp"]
        p_bit = [models[corner].p_bit(v, temp) for v in vdd]
        left.semilogy(vdd, [shown(p) for p in p_bit], label=corner)
        right.plot(vdd, [ilistor.yield_pct(p) for p in p_bit], label=corner)
    left.set(xlabel="VDD (V)", ylabel="bit-error probability", ylim=(FLOOR, 2.0), title="Bit errors (model)")
    right.axhline(99.9, color="grey", linestyle="--", linewidth=1, label="99.9 %")
    right.axvline(ilistor.YIELD_VDD, color="grey", linestyle=":", linewidth=1)
    right.set(xlabel="VDD (V)", ylabel="2 kb yield (%)", ylim=(-2, 102), title="2 kb yield (model)")
    left.legend(fontsize=7)
    right.legend(fontsize=7, loc="lower right")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    save(figure, out / "yield_2kb.png")


def draw_vmin(corners, out):
    figure, axes = plt.subplots(figsize=SIZE)
    places = range(len(CORNERS))
    width = 0.38
    model = [corners[corner]["vmin_model_mv"] for corner in CORNERS]
    sweep = [corners[corner]["vmin_sweep_mv"] for corner in CORNERS]
    axes.bar([place - width / 2 for place in places], model, width, label="model")
    axes.bar([place + width / 2 for place in places], sweep, width, label="transistor sweep")
    for place, value in zip(places, model):
        axes.text(place - width / 2, value + 8, f"{value:.0f}", ha="center", fontsize=7)
    for place, value in zip(places, sweep):
        axes.text(place + width / 2, value + 8, f"{value:.0f}", ha="center", fontsize=7)
    axes.axhline(750, color="grey", linestyle="--", linewidth=1, label="0.75 V")
    axes.set_xticks(list(places), [f"{corner}\n{corners[corner]['temp']:g} C" for corner in CORNERS], fontsize=8)
    axes.set(ylabel="minimum supply (mV)", ylim=(0, 820), title="Minimum functional supply, no mismatch")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "vmin.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a recorded run")
    parser.add_argument("--record", required=True, help="folder of a recorded datasheet run under runs/")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    options = parser.parse_args(arguments)
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        say(f"reading {options.record}")
        access = read_access_table(options.record)
        corners = corner_table(options.record)
        models = {}
        for corner in CORNERS:
            say(f"fitting the model at {corner}")
            models[corner] = model_at(options.record, corner, corners[corner]["temp"])
        draw_read_access(access, out)
        draw_failure(models["tt"], corners["tt"]["temp"], out)
        draw_yield(models, corners, out)
        draw_vmin(corners, out)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
