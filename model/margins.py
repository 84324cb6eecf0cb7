#!/usr/bin/env python3
"""DC mismatch margins of the extracted column"""

import argparse
import csv
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

import spice

SAMPLES = 50
COLUMNS = ["corner", "vdd", "temp", "seed", "hold_mv", "half_select_mv", "trip_mv", "write1_mv", "write0_mv",
           "neighbour0_mv", "neighbour1_mv", "read_ua"]

# supply and temperature of each condition, the corner's own temperature first
CONDITIONS = {
    "tt": [(0.60, 27), (0.75, 27), (0.90, 27), (0.75, 0), (0.75, 85)],
    "ss_cold": [(0.75, 0)],
    "ff_hot": [(0.75, 85)],
    "sf_cold": [(0.75, 0)],
    "fs_hot": [(0.75, 85)],
}
MAIN_VDD = 0.75

# sweep steps of a forced storage node
# Each curve is swept coarsely, then again at 5 mV across its unstable point
# and I2's trip, where the current turns sharply. The hold curve's stable
# points sit on the rails, where its current is linear in Q, so it takes the
# coarsest step.
# Against a uniform 1 mV sweep, seeds 0 to 3 at tt and sf_cold moved a margin
# by at most 2.1 mV (neighbour0, whose stable point the coarse step sets) and
# the trip by 0.07 mV.
STEP = 0.025
HOLD_STEP = 0.050
FINE = 0.005

# switch resistors in series with the forcing sources
# A deck cannot add or remove a source between analyses without a new parse,
# so each forcing source reaches its node through a resistor that the control
# script switches. 1 TOhm leaks at most 1 pA.
ON_OHMS = 1e-3
OFF_OHMS = 1e12

CELLS = range(16)
PINS = ["wl0", "wlb0", "preb", "wsel", "wselb", "din"]
FIGURE = re.compile(r"^(c\d+_\w+)\s*=(.*)$")


class MarginError(Exception):
    pass


def conditions(corner, temp):
    """The (supply, temperature) pairs of a corner, checked against its own temperature."""
    if corner not in CONDITIONS:
        raise MarginError(f"unknown corner {corner!r}, expected one of {', '.join(CONDITIONS)}")
    table = CONDITIONS[corner]
    if float(temp) != table[0][1]:
        raise MarginError(f"corner {corner} runs at {table[0][1]} C, not {temp} C")
    return table


def sweep_stop(vdd, step):
    """Last point of a sweep that starts one step below 0 and ends at least one step above VDD."""
    return (math.ceil(round(vdd / step, 6)) + 1) * step


# Deck

def slice_instance():
    """One extracted slice with assist code 1, the mux and the crossing selects off."""
    word_lines = ["wl0"] + ["0"] * 15 + ["wlb0"] + ["vdd"] * 15
    controls = ["preb", "wsel", "wselb", "0", "vdd", "din", "0", "vdd", "0", "vdd"]
    assist = ["vdd", "0", "0", "vdd"]
    return " ".join(["xs"] + word_lines + controls + assist + ["vdd", "so", "vdd", "0", "slice"])


def circuit_lines(header, netlist, title, vdd):
    lines = [f"* {title}", header.rstrip("\n"), f".include {Path(netlist).resolve()}", ""]

    # supply and the pins that change between set-ups
    lines += ["* supply and switched pins", f"vdd vdd 0 {vdd}"]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]
    lines += ["", "* column", slice_instance(), ""]

    # forcing sources
    # Cells 1 to 15 hold their state through QB in every set-up, cell 1 except
    # while its own Q is swept, so no analysis has a free bistable node. Left
    # free with start states alone, the cells beside a write of 1 settled on
    # their metastable points.
    lines.append("* forcing sources behind switch resistors")
    for name, node in (("q0", "xc0_q"), ("qb0", "xc0_qb"), ("q1", "xc1_q"), ("bl", "bl")):
        lines += [f"v{name} f{name} 0 0", f"r{name} f{name} xs.{node} {OFF_OHMS:g}"]
    lines.append("vqbn fqbn 0 0")
    lines += [f"rqbn{cell} fqbn xs.xc{cell}_qb {OFF_OHMS:g}" for cell in CELLS[1:]]
    lines.append("")

    # start the other cells at 0 and the rails at their supplies
    # These only seed the iterations. Against no start states they cut the
    # iterations by a third.
    lines.append("* start states")
    lines += [f".nodeset v(xs.xc{cell}_q)=0" for cell in CELLS[1:]]
    lines += [f".nodeset v(xs.vvdd)={vdd} v(xs.vgnd)=0"]
    return lines


class Condition:
    """Control lines of one condition."""

    def __init__(self, index, vdd, temp):
        self.index = index
        self.vdd = vdd
        self.temp = temp
        self.lines = [f"* {vdd:.2f} V, {temp} C", f"option temp={temp}", f"alter vdd dc = {vdd}"]

    def name(self, figure):
        return f"c{self.index}_{figure}"

    def setup(self, label, wl0, wlb0, preb, wsel, din):
        self.lines += ["", f"* {label}"]
        levels = dict(wl0=wl0, wlb0=wlb0, preb=preb, wsel=wsel, wselb=not wsel, din=din)
        self.lines += [f"alter v{pin} dc = {self.vdd if levels[pin] else 0}" for pin in PINS]

    def switch(self, name, on, volts=None):
        self.lines.append(f"alter r{name} = {ON_OHMS if on else OFF_OHMS:g}")
        if volts is not None:
            self.lines.append(f"alter v{name} dc = {volts}")

    def neighbours(self, state, cell1=True):
        """Hold cells 1 to 15 at state through QB, cell 1 only with cell1."""
        self.lines.append(f"alter vqbn dc = {0 if state else self.vdd}")
        for cell in CELLS[1:]:
            self.lines.append(f"alter rqbn{cell} = {ON_OHMS if cell > 1 or cell1 else OFF_OHMS:g}")

    # print through the shell
    # ngspice buffers its own output, and a note on stderr can land inside a
    # buffered line of the log. A shell echo writes its line whole.
    def echo(self, figure, expression):
        name = self.name(figure)
        self.lines += [f"let {name} = {expression}", f"shell echo {name} = $&{name}"]

    def curve(self, figure, source, node, step=None, trip=None):
        """Sweep a forced node, then sweep finely across its rising crossing and, given trip, I2's trip."""
        step = step or STEP
        self.lines.append(f"dc v{source} {-step:g} {sweep_stop(self.vdd, step):g} {step:g}")
        self.echo(f"{figure}_v", f"v({node})")
        self.echo(f"{figure}_i", f"v{source}#branch")

        # find the coarse steps to refine
        # A coarse step snaps the unstable point towards a grid point, because
        # the current turns sharply there as I2 switches.
        rises = self.name(f"{figure}_rises")
        self.lines += [f"let current = v{source}#branch", "let last = length(current) - 1",
                       "let rising = (current[0,last-1] le 0) * (current[1,last] gt 0)"]
        self.echo(f"{figure}_rises", "mean(rising) * last")
        one_rise = [f"if abs({rises} - 1) lt 0.5", "let rise = mean(rising * vector(last)) * last"]
        if trip is None:
            self.lines += one_rise + ["let first = rise", "let final = rise"]
        else:
            self.lines += [f"let above = v({trip}) - v({node})",
                           "let crossing = (above[0,last-1] gt 0) * (above[1,last] le 0)"]
            self.echo(f"{figure}_trips", "mean(crossing) * last")
            self.lines += ["let first = mean(crossing * vector(last)) * last", "let final = first"]
            self.lines += one_rise + ["let first = (first + rise - abs(first - rise)) / 2",
                                      "let final = (final + rise + abs(final - rise)) / 2", "end"]

        # sweep the refined span
        # ngspice's meas misses a crossing in the first interval of a sweep, so
        # a span with the trip starts one fine step early and ends one late.
        margin = 0 if trip is None else FINE
        self.lines += [f"let start = {-step - margin:g} + first * {step:g}",
                       f"let stop = {-step + margin:g} + (final + 1) * {step:g}",
                       'set start = "$&start"', 'set stop = "$&stop"', f"dc v{source} $start $stop {FINE:g}"]
        self.echo(f"{figure}_fine_v", f"v({node})")
        self.echo(f"{figure}_fine_i", f"v{source}#branch")
        if trip is None:
            self.lines.append("end")
        else:
            name = self.name("trip")
            self.lines += [f"meas dc trip{self.index} when v({trip})=v({node})", f"set {name} = $&trip{self.index}",
                           f"shell echo {name} = ${name}"]


def condition_lines(index, vdd, temp):
    c = Condition(index, vdd, temp)

    # hold, with I2's trip from the same sweep
    c.setup("hold", wl0=0, wlb0=1, preb=0, wsel=0, din=0)
    c.switch("q0", True, 0)
    c.switch("qb0", False, vdd)
    c.switch("q1", False, 0)
    c.switch("bl", False, vdd)
    c.neighbours(0)
    c.curve("hold", "q0", "xs.xc0_q", step=HOLD_STEP, trip="xs.xc0_qb")
    trip = c.name("trip")

    # half-selected cell on the precharge device
    c.setup("half select", wl0=1, wlb0=0, preb=0, wsel=0, din=0)
    c.curve("half", "q0", "xs.xc0_q")

    # write 1 over 0
    c.setup("write 1", wl0=1, wlb0=0, preb=1, wsel=1, din=1)
    c.switch("q0", False)
    c.switch("qb0", True, vdd)
    c.lines.append("op")
    c.echo("write1_q", "v(xs.xc0_q)")

    # cell 1 holding 0 while cell 0 stands at its trip
    c.switch("q0", True, f"${trip}")
    c.switch("q1", True)
    c.neighbours(0, cell1=False)
    c.curve("neighbour0", "q1", "xs.xc1_q")

    # write 0 over 1 with the other cells at 1
    c.setup("write 0", wl0=1, wlb0=0, preb=1, wsel=1, din=0)
    c.switch("q0", False)
    c.switch("q1", False, vdd)
    c.switch("qb0", True, 0)
    c.neighbours(1)
    c.lines.append("op")
    c.echo("write0_q", "v(xs.xc0_q)")

    # cell 1 holding 1 while cell 0 stands at its trip
    c.switch("q0", True, f"${trip}")
    c.switch("q1", True)
    c.neighbours(1, cell1=False)
    c.curve("neighbour1", "q1", "xs.xc1_q")

    # read of 0 into a bitline held at VDD
    c.setup("read", wl0=1, wlb0=1, preb=1, wsel=0, din=0)
    c.switch("q0", False)
    c.switch("q1", False, 0)
    c.switch("qb0", True, vdd)
    c.switch("bl", True, vdd)
    c.neighbours(0)
    c.lines.append("op")
    c.echo("read_i", "-vbl#branch")
    return c.lines + [""]


def deck_text(header, netlist, title, table):
    lines = circuit_lines(header, netlist, title, table[0][0])
    lines += ["", ".control", "save xs.xc0_q xs.xc0_qb xs.xc1_q vq0#branch vq1#branch vbl#branch", ""]

    # run every condition on one parse
    # The mismatch is drawn when the deck is parsed, so the conditions change
    # the supply by alter and the temperature by option, never by alterparam
    # or reset, and each sample keeps one draw.
    for index, (vdd, temp) in enumerate(table):
        lines += condition_lines(index, vdd, temp)
    lines += ["rusage time", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# Log

def read_figures(log, deck):
    """Every figure of a log, each printed once as `name = value ...`."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name = match[1]
        if name in figures:
            raise MarginError(f"{deck}: {name} is printed twice")
        try:
            values = np.array([float(field) for field in match[2].split()])
        except ValueError:
            raise MarginError(f"{deck}: cannot read {name} from {line.strip()[:80]!r}")
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MarginError(f"{deck}: {name} has no finite value")
        figures[name] = values
    return figures


def values(figures, name, deck):
    if name not in figures:
        raise MarginError(f"{deck}: no {name} in the log")
    return figures[name]


def single(figures, name, deck):
    found = values(figures, name, deck)
    if found.size != 1:
        raise MarginError(f"{deck}: {name} has {found.size} values, not 1")
    return float(found[0])


def count(figures, name, deck):
    found = single(figures, name, deck)
    if abs(found - round(found)) > 1e-3:
        raise MarginError(f"{deck}: {name} is {found}, not a whole number")
    return round(found)


def sweep(figures, name, deck):
    volts, current = values(figures, f"{name}_v", deck), values(figures, f"{name}_i", deck)
    if volts.size != current.size or volts.size < 3:
        raise MarginError(f"{deck}: {name} has {volts.size} voltages and {current.size} currents")
    if np.any(np.diff(volts) <= 0):
        raise MarginError(f"{deck}: {name} does not sweep upwards")
    return volts, current


def merge(coarse, fine):
    """The coarse curve with its points across the span of the fine one replaced by the fine ones."""
    (volts, current), (fine_volts, fine_current) = coarse, fine
    outside = (volts < fine_volts[0] - FINE / 2) | (volts > fine_volts[-1] + FINE / 2)
    if fine_volts[0] < volts[0] or fine_volts[-1] > volts[-1]:
        raise ValueError("the fine sweep runs outside the coarse one")
    order = np.argsort(np.concatenate([volts[outside], fine_volts]), kind="stable")
    return np.concatenate([volts[outside], fine_volts])[order], np.concatenate([current[outside], fine_current])[order]


def curve(figures, name, vdd, deck, trip=False):
    """An N-curve, refined where the deck refined it."""
    coarse = sweep(figures, name, deck)
    if coarse[0][0] > 0 or coarse[0][-1] < vdd:
        raise MarginError(f"{deck}: {name} does not sweep from 0 to {vdd} V")
    rises = count(figures, f"{name}_rises", deck)
    trips = count(figures, f"{name}_trips", deck) if trip else 1
    if trips != 1:
        raise MarginError(f"{deck}: {name} crosses I2's trip {trips} times, not once")
    if rises != 1 and not trip:
        return coarse
    try:
        return merge(coarse, sweep(figures, f"{name}_fine", deck))
    except ValueError as error:
        raise MarginError(f"{deck}: {name}: {error}")


def zero_crossings(volts, current):
    """Return (volts, stable) at every sign change of the node current, interpolated linearly.

    The current is what the cell drives into the forced node, so it falls
    through zero at a stable point and rises through zero at an unstable one.
    """
    sign = np.sign(current)
    nonzero = np.flatnonzero(sign)
    points = []
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if sign[left] == sign[right]:
            continue
        if right == left + 1:
            fraction = current[left] / (current[left] - current[right])
            where = volts[left] + fraction * (volts[right] - volts[left])
        else:
            where = 0.5 * (volts[left + 1] + volts[right - 1])
        points.append((float(where), bool(sign[left] > 0)))
    return points


def lobes(volts, current, vdd, what):
    """Static voltage margins of the low and the high state of an N-curve, in volts."""
    if current[0] <= 0 or current[-1] >= 0:
        raise MarginError(f"{what}: the node current does not fall from positive to negative over the sweep, "
                          "so a stable point lies outside it")
    points = zero_crossings(volts, current)

    # take a monostable curve
    # The lost state has a margin of 0. The kept state has no unstable point
    # inside the rails, so its margin runs to the far rail.
    if len(points) == 1:
        stable = points[0][0]
        return (vdd - stable, 0.0) if stable < vdd / 2 else (0.0, stable)

    if len(points) != 3:
        raise MarginError(f"{what}: {len(points)} zero crossings, expected 1 or 3")
    low, unstable, high = (where for where, _ in points)
    return unstable - low, high - unstable


def sample_margins(log, table, deck):
    """One row of figures for each condition of a deck, from its log."""
    figures = read_figures(log, deck)
    rows = []
    for index, (vdd, temp) in enumerate(table):
        prefix = f"c{index}_"
        what = f"{deck}, {vdd:.2f} V, {temp} C"
        hold = lobes(*curve(figures, prefix + "hold", vdd, deck, trip=True), vdd, f"{what}, hold")
        half = lobes(*curve(figures, prefix + "half", vdd, deck), vdd, f"{what}, half select")
        neighbour0 = lobes(*curve(figures, prefix + "neighbour0", vdd, deck), vdd, f"{what}, neighbour at 0")
        neighbour1 = lobes(*curve(figures, prefix + "neighbour1", vdd, deck), vdd, f"{what}, neighbour at 1")
        trip = single(figures, prefix + "trip", deck)
        rows.append({
            "hold_mv": 1e3 * min(hold),
            "half_select_mv": 1e3 * half[0],
            "trip_mv": 1e3 * trip,
            "write1_mv": 1e3 * (single(figures, prefix + "write1_q", deck) - trip),
            "write0_mv": 1e3 * (trip - single(figures, prefix + "write0_q", deck)),
            "neighbour0_mv": 1e3 * neighbour0[0],
            "neighbour1_mv": 1e3 * neighbour1[1],
            "read_ua": 1e6 * single(figures, prefix + "read_i", deck),
        })
    return rows


# Runs

def run_seed(header, netlist, corner, table, folder, seed):
    """Write and run the deck of one seed, and return its figures at each condition."""
    deck = Path(folder).resolve() / f"margins_{corner}_{seed}.sp"

    # nominal sections for seed 0, the kit's mismatch sections and the seed for the others
    sample = spice.sample_header(header, seed)
    deck.write_text(deck_text(sample, netlist, f"ilistor DC margins, {corner}, seed {seed}", table))

    log = spice.run(deck, deck.parent)
    return sample_margins(log, table, deck)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(header, netlist, corner, temp, folder, samples=SAMPLES):
    """Run seeds 0 to samples at every condition of the corner and write folder/margins.csv."""
    table = conditions(corner, temp)
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MarginError(f"missing input file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    header_text = spice.read_header(header)
    spice.write_spiceinit(folder)
    shown_index = table.index((MAIN_VDD, table[0][1]))

    # run the seeds
    rows = {condition: [] for condition in table}
    for seed in range(samples + 1):
        start = cpu_seconds()
        results = run_seed(header_text, netlist, corner, table, folder, seed)
        for condition, figures in zip(table, results):
            rows[condition].append({"seed": seed, **figures})
        shown = results[shown_index]
        print(f"margins: seed {seed} of {samples}, {corner} {MAIN_VDD:.2f} V {table[shown_index][1]} C: "
              f"hold {shown['hold_mv']:.1f} mV, trip {shown['trip_mv']:.1f} mV, "
              f"write1 {shown['write1_mv']:.1f} mV, neighbour0 {shown['neighbour0_mv']:.1f} mV, "
              f"read {shown['read_ua']:.2f} uA ({cpu_seconds() - start:.1f} CPU s)", flush=True)

    # write the table, condition by condition
    path = folder / "margins.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for (vdd, temp_c), condition_rows in rows.items():
            for row in condition_rows:
                writer.writerow([corner, f"{vdd:.2f}", temp_c, row["seed"]] +
                                [f"{row[column]:.3f}" for column in COLUMNS[4:]])
    print(f"margins: wrote {path}, {len(table) * (samples + 1)} rows")
    return path


def main(arguments):
    parser = argparse.ArgumentParser(description="DC mismatch margins of the extracted column")
    parser.add_argument("--header", required=True, help="corner header with model sections and seed")
    parser.add_argument("--netlist", required=True, help="netlist holding the extracted slice")
    parser.add_argument("--corner", required=True, choices=sorted(CONDITIONS))
    parser.add_argument("--temp", required=True, type=float, help="the corner's temperature in C")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch seeds after the nominal seed 0")
    options = parser.parse_args(arguments)
    try:
        run(options.header, options.netlist, options.corner, options.temp, options.out, options.samples)
    except (MarginError, spice.SimulationError) as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
