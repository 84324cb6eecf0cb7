#!/usr/bin/env python3
"""Column timing and transistor sweep"""

import argparse
import hashlib
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
sys.path[:0] = [str(MODEL), str(ROOT / "benches")]

import spice  # noqa: E402
from make_decks import q_ic  # noqa: E402
from make_pair import (  # noqa: E402
    COLUMN_UM, COLUMNS, FF_PER_UM, LAT_WIRE, LATCHES, LEAD_IN_UM, PAIR_WRITE_CIRCUIT, PAIR_WRITE_STATES, STEP_CAP,
    WRITTEN, pwl_edges,
)

SOLVER = ROOT / "spice/ilistor_solver.inc"

# conditions, (V, C)
TT_EXTRA = [(0.75, 0.0), (0.75, 85.0)]
TT_SUPPLIES = [0.60, 0.75, 0.90, 1.10, 1.32]
CORNER_SUPPLIES = [0.60, 0.75, 0.90, 1.32]
SWEEP_TEMP = 27.0
SWEEP_START = 0.75
SWEEP_DOWN = 0.05
SWEEP_UP = 0.01
SWEEP_FLOOR = 0.30

TIMING_FIELDS = ["corner", "vdd", "temp", "wl_ns", "lat_ns", "write1_ns", "write0_ns", "read_ns", "errors"]

# the two pairs of pair_write, xa and xb written, xah and xbh half-selected
PAIRS = ["xa", "xah", "xb", "xbh"]
STATES = {instance: states for instance, states, _ in PAIR_WRITE_STATES if instance in PAIRS}
WRITE_VALUES = {instance: value for instance, value in WRITTEN.items() if instance in PAIRS}
READ_LATCHES = {"xa": "lq0", "xb": "lq1"}

# wire loads, for the 12 columns left out of this bench
ROW_WIRE_UM = (COLUMNS - len(PAIRS)) * COLUMN_UM + LEAD_IN_UM
ROW_WIRE = f"c={ROW_WIRE_UM * FF_PER_UM:.2f}f"

# clock law, from a transient of pulse_gen alone at the same supply
# The chain's windows stretch steeply at low supply (the precharge returns
# 10.6 ns after the edge at 0.75 V and 87 ns at 0.45 V, tt), so no fixed
# clock serves every supply. The clock stays high PRECHARGE_MARGIN times the
# probe's precharge return and low RESET_MARGIN times its chain reset. The
# transient ends as the read cycle's clock falls.
PRECHARGE_MARGIN = 1.25
RESET_MARGIN = 1.5
WRITE_EDGE = 1.0
PROBE_WINDOW_NS = 50.0
PROBE_DOUBLINGS = 7
PROBE_POINTS = 200

# step cap, pair_write's 0.1 ns up to a precharge return of STEP_REFERENCE_NS
# and in proportion beyond it
# The reference lies above the slowest chain of any timing transient (43 ns
# at ss_cold, 0.6 V), so only the sweep's supplies below 0.6 V at tt take a
# longer step. Every edge there slows with the chain. At 0.45, 0.48 and
# 0.49 V a fixed 0.1 ns cap gave the same errors and every figure within
# 26 ps, for up to twice the CPU.
STEP_REFERENCE_NS = 45.0


class Clock:
    def __init__(self, precharge_ns, reset_ns):
        self.precharge_ns = precharge_ns
        self.reset_ns = reset_ns
        self.high = PRECHARGE_MARGIN * precharge_ns
        self.low = RESET_MARGIN * reset_ns
        self.write_fall = WRITE_EDGE + self.high
        self.we_fall = self.write_fall + reset_ns / 2
        self.read_edge = self.write_fall + self.low
        self.end = self.read_edge + self.high
        self.step = STEP_CAP * max(1.0, precharge_ns / STEP_REFERENCE_NS)


def conditions(corner, temp):
    """(V, C) of every nominal transient at a corner."""
    if corner == "tt":
        return [(vdd, temp) for vdd in TT_SUPPLIES] + TT_EXTRA
    return [(vdd, temp) for vdd in CORNER_SUPPLIES]


def deck_header(header, vdd, temp):
    """The corner's header lines with the bench's own supply and temperature."""
    lines = [line for line in header.splitlines()
             if not re.match(r"\s*\.temp\b", line, re.I) and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    return lines + [f".temp {temp:g}", f".param vdd={vdd:g}"]


def includes(netlist):
    return [f".include {SOLVER}", f".include {Path(netlist).resolve()}", f".include {spice.standard_cells()}"]


# Raw files

def read_raw(path):
    """Vectors of an ngspice binary raw file by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    text = data[:at].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", text, re.M)
    listing = re.search(r"^Variables:\n(.*)\Z", text, re.M | re.S)
    flags = re.search(r"^Flags:\s*(.*)$", text, re.M)
    if not (count and points and listing and flags) or "real" not in flags[1]:
        raise spice.SimulationError(f"{path}: unreadable raw header")
    count, points = int(count[1]), int(points[1])
    names = [line.split()[1].lower() for line in listing[1].splitlines() if line.strip()]
    if len(names) != count:
        raise spice.SimulationError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[at + len(marker):]
    if len(body) < 8 * count * points:
        raise spice.SimulationError(f"{path}: {points} points announced, the file ends early")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def crossing(time, values, level, rising=None, start=0.0, stop=math.inf):
    """Time of the first crossing of level within [start, stop], linearly interpolated, or None.

    A start of None, an edge that was never found, gives None.
    """
    if start is None:
        return None
    above = values > level
    for index in np.flatnonzero(above[1:] != above[:-1]):
        if rising is not None and above[index + 1] != rising:
            continue
        low, high = values[index], values[index + 1]
        at = time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)
        if at < start:
            continue
        return at if at <= stop else None
    return None


def level_at(time, values, at):
    return float(np.interp(at, time, values))


# Pulse generator probe

def probe_deck(header, netlist, vdd, temp, window):
    lines = [f"* pulse_gen probe, {vdd:g} V {temp:g} C, clock high and low {window:g} ns"]
    lines += deck_header(header, vdd, temp) + includes(netlist)
    lines += [
        "",
        "vdd vdd 0 {vdd}",
        "vwe wef 0 {vdd}",
        f"vclk clk_in 0 pwl({pwl_edges([(WRITE_EDGE, 1), (WRITE_EDGE + window, 0)], 0)})",
        "xbclk clkg clk_in vdd 0 sg13g2_buf_4",
        "xpulse clkg wef preb wlen wcol lat vdd 0 pulse_gen",
        "",
        ".control",
        "save preb xpulse.d15 xpulse.e5",
        f"tran {window / PROBE_POINTS:g}n {WRITE_EDGE + 2 * window:g}n",
        "write probe.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def probe_times(wave, vdd, window):
    """Precharge return after the clock's rise and chain reset after its fall (ns), or None where unseen."""
    time = wave["time"] * 1e9
    half = vdd / 2
    fall = WRITE_EDGE + window
    opened = crossing(time, wave["preb"], half, True, WRITE_EDGE, fall)
    returned = crossing(time, wave["preb"], half, False, opened, fall)
    ends = [crossing(time, wave[f"xpulse.{node}"], half, True, fall) for node in ("d15", "e5")]
    return span(WRITE_EDGE, returned), None if None in ends else max(ends) - fall


def clock_for(header, netlist, vdd, temp, folder):
    """Clock of the column deck at one supply, from pulse_gen alone; None if the chain never completes."""
    window = PROBE_WINDOW_NS
    for _ in range(PROBE_DOUBLINGS):
        deck = Path(folder) / "probe.sp"
        deck.write_text(probe_deck(header, netlist, vdd, temp, window))
        spice.run(deck, folder)
        precharge, reset = probe_times(read_raw(Path(folder) / "probe.raw"), vdd, window)
        if precharge is not None and reset is not None:
            return Clock(precharge, reset)
        window *= 2
    return None


# Column deck

def column_circuit(clock):
    pairs = [line for line in PAIR_WRITE_CIRCUIT.splitlines() if line.split(" ")[0] in PAIRS]
    if len(pairs) != len(PAIRS):
        raise ValueError(f"pair_write's circuit has {len(pairs)} of the instances {PAIRS}")
    latch_inputs = ["soa", "sob"] + ["lo"] * (LATCHES - 2)
    clock_edges = [(WRITE_EDGE, 1), (clock.write_fall, 0), (clock.read_edge, 1)]
    lines = [
        ".param assist=1",
        "",
        "* supply",
        "vdd vdd 0 {vdd}",
        "",
        "* clock and write enable through kit buffers",
        f"vclk clk_in 0 pwl({pwl_edges(clock_edges, 0)})",
        f"vwe  we_in  0 pwl({pwl_edges([(clock.we_fall, 0)], 1)})",
        "xbclk clkg clk_in vdd 0 sg13g2_buf_4",
        "xbwe  wef  we_in  vdd 0 sg13g2_buf_1",
        "",
        "* pulse generator and row 0's driver",
        "xtie_hi hi vdd 0 sg13g2_tiehi",
        "xtie_lo lo vdd 0 sg13g2_tielo",
        "xpulse clkg wef preb wlen wcol lat vdd 0 pulse_gen",
        "xbwl  wl0  wlen vdd 0 sg13g2_buf_4",
        "xbwlb wlb0 wlen wef vdd 0 sg13g2_nand2_2",
        "",
        "* column write select, A0 low",
        "xbws  ws  wcol vdd 0 sg13g2_buf_4",
        "xbwsb wsb wcol vdd 0 sg13g2_inv_4",
        "",
        "* assist code, static",
        "vas0 as0_in 0 {vdd*(assist - 2*floor(assist/2))}",
        "vas1 as1_in 0 {vdd*floor(assist/2)}",
        "xbas0  as0  as0_in vdd 0 sg13g2_buf_1",
        "xbas1  as1  as1_in vdd 0 sg13g2_buf_1",
        "xbasb0 asb0 as0_in vdd 0 sg13g2_inv_1",
        "xbasb1 asb1 as1_in vdd 0 sg13g2_inv_1",
        "",
        "* wire loads",
        "* The row's lines carry the wire of the 12 columns that the bench leaves out",
        f"* and the lead-in, {ROW_WIRE_UM:.1f} um. LAT runs the whole row to its 8 latches.",
    ]
    lines += [f"xc{node:<5} {node:<4} 0 cparasitic {ROW_WIRE}"
              for node in ("wl0", "wlb0", "preb", "ws", "wsb", "as0", "as1", "asb0", "asb1")]
    lines += [f"xclat  lat  0 cparasitic {LAT_WIRE}", "", "* pairs"] + pairs
    lines += ["", "* read latches, six idle on LAT's load"]
    lines += [f"xlat{index} {node} lat lq{index} vdd 0 latch" for index, node in enumerate(latch_inputs)]
    return lines


def cell_node(instance, row, node="q"):
    return f"{instance}.xc{row}_{node}"


def saved_nodes():
    nodes = ["wl0", "lat", "preb", "soa", "sob", "xpulse.run", "lq0", "lq1"]
    nodes += [cell_node(instance, 0, "qb") for instance in WRITE_VALUES]
    nodes += [cell_node(instance, row) for instance in PAIRS for row in range(len(STATES[instance]))]
    return nodes


def column_deck(header, netlist, vdd, temp, clock):
    lines = [f"* ilistor column timing, {vdd:g} V {temp:g} C"]
    lines += deck_header(header, vdd, temp) + includes(netlist) + [""] + column_circuit(clock)

    # set the start states
    lines += ["", "* start states"]
    for instance in PAIRS:
        lines += [q_ic(cell_node(instance, row), state) for row, state in enumerate(STATES[instance])]
    lines += [q_ic(f"lq{index}", 0) for index in range(LATCHES)]

    # save and run
    nodes = saved_nodes()
    lines += ["", ".control"]
    lines += [f"save {' '.join(nodes[start:start + 8])}" for start in range(0, len(nodes), 8)]
    lines += [
        f"tran {clock.step:.3g}n {clock.end:g}n 0 {clock.step:.3g}n",
        "write column.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_cells(wave, vdd, clock):
    """Every failed check of the transient, as a list of messages."""
    time = wave["time"] * 1e9
    half = vdd / 2
    failures = []

    # check the start states, since a failed operating point drops the .ic lines
    if wave["xpulse.run"][0] > half:
        failures.append("pulse generator not idle at the start")
    for instance in PAIRS:
        for row, state in enumerate(STATES[instance]):
            if (wave[cell_node(instance, row)][0] > half) != bool(state):
                failures.append(f"{instance} row {row} not at its start state {state}")
    for node in READ_LATCHES.values():
        if wave[node][0] > half:
            failures.append(f"latch {node} not at its start state 0")

    # check the written cells just before the read
    for instance, value in WRITE_VALUES.items():
        if (level_at(time, wave[cell_node(instance, 0)], clock.read_edge) > half) != bool(value):
            failures.append(f"{instance} row 0 not written to {value}")

    # check the data at the latches, low for a read of 0
    for instance, node in READ_LATCHES.items():
        if (wave[node][-1] > half) != bool(WRITE_VALUES[instance]):
            failures.append(f"latch {node} wrong after reading {instance} row 0")

    # check every cell at the end
    for instance in PAIRS:
        for row, state in enumerate(STATES[instance]):
            expected = WRITE_VALUES[instance] if instance in WRITE_VALUES and row == 0 else state
            if (wave[cell_node(instance, row)][-1] > half) != bool(expected):
                failures.append(f"{instance} row {row} not {expected} at the end")
    return failures


def span(start, stop):
    return None if start is None or stop is None else stop - start


def measure(wave, vdd, clock, failures, deck):
    """Figures of one transient, None for those of a failed access; raises on a failed measure of a good one."""
    time = wave["time"] * 1e9
    half = vdd / 2
    write_failed = {instance: any(message.startswith(f"{instance} row 0 not") for message in failures)
                    for instance in WRITE_VALUES}
    read_failed = {instance: any(message.startswith(f"latch {node} wrong") for message in failures)
                   for instance, node in READ_LATCHES.items()}

    # check that the clock cut no precharge window short
    for start, stop in ((WRITE_EDGE, clock.write_fall), (clock.read_edge, clock.end)):
        opened = crossing(time, wave["preb"], half, True, start, stop)
        if opened is not None and crossing(time, wave["preb"], half, False, opened, stop) is None:
            raise spice.SimulationError(f"{deck}: the clock falls before the precharge of the cycle at {start:g} ns returns")

    # find the word line and latch edges
    wl_rise = crossing(time, wave["wl0"], half, True, WRITE_EDGE, clock.write_fall)
    wl_fall = crossing(time, wave["wl0"], half, False, wl_rise, clock.write_fall)
    read_rise = crossing(time, wave["wl0"], half, True, clock.read_edge, clock.end)
    lat_rise = crossing(time, wave["lat"], half, True, read_rise, clock.end)
    lat_fall = crossing(time, wave["lat"], half, False, lat_rise, clock.end)

    # time the writes, WL 50% to the crossing of Q and QB
    flips = {}
    for instance in WRITE_VALUES:
        difference = wave[cell_node(instance, 0)] - wave[cell_node(instance, 0, "qb")]
        flips[instance] = span(wl_rise, crossing(time, difference, 0.0, None, wl_rise, clock.read_edge))

    # time the read, WL 50% to the rise of the output that reads 0
    sense = crossing(time, wave["sob"], half, True, read_rise, clock.end)

    # Each figure with its own access and its cycle. A figure of a failed
    # access is left out, and one missing from a failed cycle is let pass.
    figures = {
        "wl_ns": (span(wl_rise, wl_fall), False, any(write_failed.values())),
        # The latch is transparent while LAT is high, so a read is taken as LAT falls.
        "lat_ns": (span(read_rise, lat_fall), False, any(read_failed.values())),
        "write1_ns": (flips["xa"], write_failed["xa"], any(write_failed.values())),
        "write0_ns": (flips["xb"], write_failed["xb"], any(write_failed.values())),
        "read_ns": (span(read_rise, sense), read_failed["xb"], any(read_failed.values())),
    }
    values = {}
    for name, (value, failed, cycle_failed) in figures.items():
        if failed:
            values[name] = None
        elif value is not None:
            values[name] = float(value)
        elif cycle_failed:
            values[name] = None
            print(f"timing: {Path(deck).parent.name}, {name} not measured in a failed cycle")
        else:
            raise spice.SimulationError(f"{deck}: {name} not measured although its access succeeded")
    return values


# Runs

_results = {}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def column_run(header_path, netlist, vdd, temp, folder):
    """Figures and failures of one transient, run in its own folder under folder."""
    header = spice.read_header(header_path)
    folder = Path(folder).resolve() / f"column_{vdd:.2f}V_{temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    key = hashlib.sha256((header + Path(netlist).read_text() + f"{vdd:g} {temp:g}").encode()).hexdigest()
    if key in _results:
        values, failures, _ = _results[key]
        return values, failures, None
    started = child_cpu()

    clock = clock_for(header, netlist, vdd, temp, folder)
    if clock is not None:
        print(f"timing: {vdd:.2f} V {temp:g} C, clock high {clock.high:.1f} ns and low {clock.low:.1f} ns, "
              f"step cap {clock.step:.3g} ns", flush=True)
    else:
        failures = [f"pulse_gen never returned the precharge or reset within {PROBE_WINDOW_NS * 2 ** (PROBE_DOUBLINGS - 1):g} ns"]
        result = ({name: None for name in TIMING_FIELDS[3:8]}, failures, child_cpu() - started)
        _results[key] = result
        return result

    deck = folder / "column.sp"
    deck.write_text(column_deck(header, netlist, vdd, temp, clock))
    spice.run(deck, folder)
    wave = read_raw(folder / "column.raw")
    missing = [node for node in saved_nodes() if node not in wave]
    if missing:
        raise spice.SimulationError(f"{deck}: no vector for {', '.join(missing[:4])}")
    failures = check_cells(wave, vdd, clock)
    for message in failures:
        print(f"timing: {vdd:.2f} V {temp:g} C, {message}")
    values = measure(wave, vdd, clock, failures, deck)
    result = (values, failures, child_cpu() - started)
    _results[key] = result
    return result


def cpu_text(cpu):
    return "as already run" if cpu is None else f"{cpu:.1f} s CPU"


def number(value):
    return "" if value is None else f"{value:.4f}"


def run_timing(header, netlist, corner, temp, folder):
    """Write folder/timing.csv from the corner's nominal transients and return its rows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for vdd, at in conditions(corner, float(temp)):
        values, failures, cpu = column_run(header, netlist, vdd, at, folder / "timing")
        row = {"corner": corner, "vdd": f"{vdd:.2f}", "temp": f"{at:g}", "errors": str(len(failures))}
        row.update({name: number(value) for name, value in values.items()})
        rows.append(row)
        shown = ", ".join(f"{name} {row[name] or '-'}" for name in TIMING_FIELDS[3:])
        print(f"timing: {vdd:.2f} V {at:g} C, {shown}, {cpu_text(cpu)}", flush=True)
    path = folder / "timing.csv"
    path.write_text("\n".join([",".join(TIMING_FIELDS)] + [",".join(row[name] for name in TIMING_FIELDS) for row in rows]) + "\n")
    print(f"timing: wrote {path}")
    return rows


def sweep_supplies(errors_at):
    """(V, errors) in the order swept, from a function that gives the errors at a supply."""
    found = {}
    millivolts = round(SWEEP_START * 1000)
    while True:
        found[millivolts] = errors_at(millivolts / 1000)
        if found[millivolts] > 0:
            break
        millivolts -= round(SWEEP_DOWN * 1000)
        if millivolts < round(SWEEP_FLOOR * 1000):
            raise spice.SimulationError(f"the sweep found no failing supply down to {SWEEP_FLOOR:g} V")

    # step back up, ending on a supply already swept if every step fails
    while found[millivolts] > 0:
        millivolts += round(SWEEP_UP * 1000)
        if millivolts not in found:
            found[millivolts] = errors_at(millivolts / 1000)
    return [(millivolts / 1000, errors) for millivolts, errors in found.items()]


def sweep_minimum(swept):
    """Lowest swept supply with 0 errors above which every swept supply has 0 errors."""
    passing = None
    for vdd, errors in sorted(swept, reverse=True):
        if errors > 0:
            break
        passing = vdd
    return passing


def run_sweep(header, netlist, folder, temp=SWEEP_TEMP):
    """Write folder/sweep.csv from nominal transients down to the edge and return its minimum supply."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def errors_at(vdd):
        _, failures, cpu = column_run(header, netlist, vdd, temp, folder / "timing")
        print(f"sweep: {vdd:.2f} V, errors {len(failures)}, {cpu_text(cpu)}", flush=True)
        return len(failures)

    swept = sweep_supplies(errors_at)
    path = folder / "sweep.csv"
    path.write_text("vdd,errors\n" + "".join(f"{vdd:.2f},{errors}\n" for vdd, errors in swept))
    minimum = sweep_minimum(swept)
    if minimum is None:
        raise spice.SimulationError(f"{path}: no passing supply")
    print(f"sweep: wrote {path}, {len(swept)} supplies")
    print(f"sweep: minimum supply {minimum:.2f} V")
    return minimum


def main(argv=None):
    parser = argparse.ArgumentParser(description="nominal column transients and, at tt, the supply sweep")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", required=True, choices=["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"])
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--sweep", action="store_true")
    options = parser.parse_args(argv)
    if options.sweep and options.corner != "tt":
        parser.error("the sweep runs at tt only")
    try:
        run_timing(options.header, options.netlist, options.corner, options.temp, options.out)
        if options.sweep:
            run_sweep(options.header, options.netlist, options.out)
    except (spice.SimulationError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
