#!/usr/bin/env python3
"""Bench deck writer"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = range(16)
NOTICE = "* Written by benches/make_decks.py; edit that script, not this deck."


def cell_ic(instance, states):
    """.ic lines that put each cell of a column in its state (1 or 0)."""
    lines = []
    for row, state in enumerate(states):
        q, qb = ("{vdd}", "0") if state else ("0", "{vdd}")
        lines.append(f".ic v({instance}.xc{row}.q)={q} v({instance}.xc{row}.qb)={qb}")
    return lines


def extreme(name, terms, larger):
    """Control lines that set name to the largest (or smallest) of terms, one term at a time."""
    sign = "+" if larger else "-"
    lines = [f"let {name} = {terms[0]}"]
    lines += [f"let {name} = ({name} + {term} {sign} abs({name} - {term}))/2" for term in terms[1:]]
    return lines


def checkerboard(first):
    return [(first + row) % 2 for row in ROWS]


# Whole macro

PERIOD = 40.0
FIRST_EDGE = 10.0
EDGE_NS = 0.1
PINS_IN = ["CLK"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)] + ["WE", "HOLD", "ASSIST0", "ASSIST1"]
TEST_SIDE = ["TEST"] + [f"TA{i}" for i in range(5)] + [f"TD{i}" for i in range(8)] + ["TWE"]


def word_data(address):
    """The pattern's data for a word: every bit sees both values across the array."""
    return (0x5A ^ (address * 0x2F) ^ (address >> 1) * 0x93) & 0xFF


def cell_of(address, bit):
    """(column, row) of a bit of a word."""
    return 2 * bit + (address & 1), address >> 1


def edge(index):
    return FIRST_EDGE + index * PERIOD


def pwl(points):
    """A PWL source text from (time in ns, level) points, with real edges between levels."""
    words, last = [], None
    # a change before the start sets the starting level
    start = [point for point in points if point[0] <= 0][-1]
    points = [(0.0, start[1])] + [point for point in points if point[0] > 0]
    for time, level in points:
        if level == last:
            continue
        if last is not None and level != last:
            words.append(f"{time:g}n {last}")
            time += EDGE_NS
        words.append(f"{time:g}n {level}")
        last = level
    return "pwl(" + " ".join(words) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


# KLU takes a whole-macro clock cycle from about 45 s to about 30 s of CPU at
# reltol 1e-4. Eased tolerances (reltol 1e-3 or 5e-4 with vntol 1e-5 and
# abstol 1e-11) were faster still, but each stopped a pattern on 'timestep too
# small'. KLU stays out of the mismatch benches, where it failed the operating
# point with initial conditions at the cold corners.
LOOSE = ["* KLU solver for the whole macro", ".option klu"]


def macro_header(title, supply):
    """The macro, its supplies and the drivers of its pins, for one instance xm."""
    lines = [title, NOTICE, "", ".include ../spice/ilistor.sp", "", *LOOSE, "", "* supplies",
             "* The drivers have their own supply, so the macro's energy is taken alone.",
             f"vdd vdd 0 {supply}", f"vdrv vdrv 0 {supply}", ""]
    lines += ["* pin drivers, kit buffers fed by sources with real edges"]
    for pin in PINS_IN:
        lines.append(f"xb_{pin.lower()} {pin.lower()} {pin.lower()}_in vdrv 0 sg13g2_buf_1")
    lines += ["", "* test side held off until the March C- engine drives it", "xtie_lo test_lo vdrv 0 sg13g2_tielo"]
    lines += ["", "* outputs loaded by a kit buffer and 10 fF of wire each"]
    for bit in range(8):
        lines.append(f"xl_q{bit} q{bit}_load q{bit} vdrv 0 sg13g2_buf_1")
        lines.append(f"xcq{bit} q{bit} 0 cparasitic c=10f")
    pins = " ".join(pin.lower() for pin in ["CLK"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)] + ["WE"])
    pins += " " + " ".join(f"q{bit}" for bit in range(8)) + " hold assist0 assist1 "
    pins += " ".join(["test_lo"] * len(TEST_SIDE))
    lines += ["", "* macro", f"xm {pins} vdd 0 ilistor"]
    lines += ["* The pulse generator's run latch has a metastable operating point, so the", "* solver is steered to its idle state.", ".nodeset v(xm.xpulse.run)=0", ""]
    return lines


def drive(values):
    """Source lines for every input pin from {pin: [(time, bit)]}."""
    return [f"v_{pin.lower()} {pin.lower()}_in 0 {pwl([(time, level(bit)) for time, bit in points])}" for pin, points in values.items()]


def clock(edges, end):
    points = [(0.0, 0)]
    for index in range(edges):
        points += [(edge(index), 1), (edge(index) + PERIOD / 2, 0)]
    return points


def array_ic(state):
    """.ic lines for all 256 cells, from state(column, row) giving 1 or 0."""
    lines = []
    for column in range(16):
        lines += cell_ic(f"xm.xcol{column}", [state(column, row) for row in ROWS])
    return lines


def macro_pattern(writes=32, holds=3, reads=32):
    total = writes + holds + reads
    end = edge(total) + 10
    assist = {"ASSIST0": 1, "ASSIST1": 0}
    inputs = {pin: [(0.0, 0)] for pin in PINS_IN}
    inputs["CLK"] = clock(total, end)
    inputs["HOLD"] = [(0.0, 1), (edge(0) - 5, 0), (edge(writes - 1) + 25, 1), (edge(writes + holds) - 5, 0)]
    for pin, bit in assist.items():
        inputs[pin] = [(0.0, bit)]
    accesses = [(index, index, 1) for index in range(writes)] + [(writes + holds + index, index, 0) for index in range(reads)]
    for index, address, write in accesses:
        change = edge(index) - PERIOD / 2
        for bit in range(5):
            inputs[f"A{bit}"].append((change, (address >> bit) & 1))
        inputs["WE"].append((change, write))
        if write:
            for bit in range(8):
                inputs[f"D{bit}"].append((change, (word_data(address) >> bit) & 1))

    # supply: access level, 0.6 V only while HOLD is high
    down, up = edge(writes - 1) + 30, edge(writes + holds) - 20
    supply = f"pwl(0 {{vdd}} {down:g}n {{vdd}} {down + 10:g}n 0.6 {up - 10:g}n 0.6 {up:g}n {{vdd}})"
    lines = macro_header(f"* macro_pattern: {writes} writes, hold at 0.6 V, {reads} reads", supply)
    lines += ["* stimulus"] + drive(inputs) + [""]

    # cells start at the opposite of the data written over them
    start, expected = {}, {}
    for address in range(32):
        for bit in range(8):
            data = (word_data(address) >> bit) & 1
            start[cell_of(address, bit)] = 1 - data
            # a cell that this pattern does not write keeps its start state
            expected[cell_of(address, bit)] = data if address < writes else 1 - data
    lines += ["* every cell starts at the opposite of its data"] + array_ic(lambda column, row: start[(column, row)])

    saves = ["vdd", "vdd#branch", "clk"] + [f"q{bit}" for bit in range(8)]
    saves += [f"xm.xcol{column}.xc{row}.q" for column in range(16) for row in ROWS]
    lines += ["", "* analysis", ".control"]
    lines += [f"save {' '.join(saves[start:start + 8])}" for start in range(0, len(saves), 8)]
    lines += [f"tran 0.5n {end:g}n", "let half = vdd[0]/2", "let last = length(time) - 1", ""]

    # read data, sampled just before the next edge
    lines += ["* read data against the written data", "let read_errors = 0"]
    for index, address, write in accesses:
        if write:
            continue
        when = edge(index) + PERIOD - 1
        for bit in range(8):
            lines.append(f"meas tran r{address}_{bit} find v(q{bit}) at={when:g}n")
            test = "lt" if (word_data(address) >> bit) & 1 else "gt"
            lines.append(f"let read_errors = read_errors + (r{address}_{bit} {test} half)")
    lines += ["", "* every cell against its data at the end", "let cell_errors = 0"]
    for (column, row), bit in sorted(expected.items()):
        test = "lt" if bit else "gt"
        lines.append(f"let cell_errors = cell_errors + (v(xm.xcol{column}.xc{row}.q)[last] {test} half)")
    lines += ["let errors = read_errors + cell_errors", "print read_errors cell_errors errors", ""]

    # energy of the access cycles, hold interval left out
    first, hold_start, hold_end = edge(0) - PERIOD / 2, edge(writes), edge(writes + holds)
    lines += [
        "* energy per access over the 64 access cycles",
        f"meas tran charge_write integ vdd#branch from={first:g}n to={hold_start:g}n",
        f"meas tran charge_read integ vdd#branch from={hold_end:g}n to={edge(total):g}n",
        f"let energy_pj = -vdd[0]*(charge_write + charge_read)/{writes + reads}*1e12",
        "print energy_pj",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"



def read_access():
    """Six reads alternating between a word of 0s and a word of 1s, each on its worst background."""
    reads = 6
    end = edge(reads) + 10
    inputs = {pin: [(0.0, 0)] for pin in PINS_IN}
    inputs["CLK"] = clock(reads, end)
    inputs["HOLD"] = [(0.0, 1), (edge(0) - 5, 0)]
    inputs["ASSIST0"] = [(0.0, 1)]
    for index in range(reads):
        inputs["A0"].append((edge(index) - PERIOD / 2, index & 1))
    lines = macro_header("* read_access: clock to latched data for a 0 and a 1, worst backgrounds", "{vdd}")
    lines += ["* stimulus"] + drive(inputs) + [""]

    # word 0 (A0 low) holds 0s over 1s, word 1 (A0 high) holds 1s over 0s
    def state(column, row):
        odd = column & 1
        return odd if row == 0 else 1 - odd

    lines += ["* row 0 against the opposite value in rows 1 to 15"] + array_ic(state)
    saves = ["vdd", "clk"] + [f"q{bit}" for bit in range(8)]
    lines += ["", "* analysis", ".control", "save " + " ".join(saves), f"tran 0.5n {end:g}n", "let half = vdd[0]/2", ""]

    # the first read sets Q from an unknown start, so the later five are timed
    lines += ["* clock 50% to every output 50%, slowest of each read"]
    times = []
    for index in range(1, reads):
        edge_text = "rise" if index & 1 else "fall"
        for bit in range(8):
            name = f"t{index}_{bit}"
            lines.append(f"meas tran {name} when v(q{bit})=half {edge_text}=1 td={edge(index):g}n")
            times.append(name)
    lines += extreme("t_last", times[:8], True)
    lines += [f"let access1_ns = t_last*1e9 - {edge(1):g}"]
    for index in range(2, reads):
        lines += extreme("t_last", times[(index - 1) * 8:index * 8], True)
        lines.append(f"let access{index}_ns = t_last*1e9 - {edge(index):g}")
    lines += extreme("access_ns", [f"access{index}_ns" for index in range(1, reads)], True)
    lines += ["print access_ns", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def standby():
    """Two macros in standby at the deck's supply, one holding all 0s and one all 1s."""
    end = 200
    lines = [
        "* standby: macro current with HOLD asserted, array all 0 and all 1",
        NOTICE,
        "",
        ".include ../spice/ilistor.sp",
        "",
        *LOOSE,
        "",
        "* supplies, one for each macro",
        "vdd0 vdd0 0 {vdd}",
        "vdd1 vdd1 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* pins: clock low, HOLD high, every other input low",
        "xtie_hi hold vdrv 0 sg13g2_tiehi",
        "xtie_lo low vdrv 0 sg13g2_tielo",
        "",
    ]
    lows = " ".join(["low"] * 15)
    for index in (0, 1):
        outs = " ".join(f"q{index}_{bit}" for bit in range(8))
        lines.append(f"xm{index} {lows} {outs} hold low low low {lows[:-4]} vdd{index} 0 ilistor")
    lines += [".nodeset v(xm0.xpulse.run)=0 v(xm1.xpulse.run)=0", ""]
    for index in (0, 1):
        lines += [f"* macro {index}, every cell at {index}"]
        for column in range(16):
            lines += cell_ic(f"xm{index}.xcol{column}", [index] * 16)
    saves = ["vdd0#branch", "vdd1#branch", "vdrv"]
    saves += [f"xm{index}.xcol{column}.xc{row}.q" for index in (0, 1) for column in range(16) for row in ROWS]
    lines += ["", "* analysis", ".control"]
    lines += [f"save {' '.join(saves[start:start + 8])}" for start in range(0, len(saves), 8)]
    lines += [f"tran 1n {end}n", "let half = vdrv[0]/2", "let last = length(time) - 1", ""]
    lines += [
        "* current over the last half, after the start has settled",
        f"meas tran i0 avg vdd0#branch from={end / 2:g}n to={end}n",
        f"meas tran i1 avg vdd1#branch from={end / 2:g}n to={end}n",
        "let current0 = -i0*1e6",
        "let current1 = -i1*1e6",
        *extreme("istandby_ua", ["current0", "current1"], True),
        "",
        "* cells that left their state",
        "let changed = 0",
    ]
    for index in (0, 1):
        test = "lt" if index else "gt"
        for column in range(16):
            for row in ROWS:
                lines.append(f"let changed = changed + (v(xm{index}.xcol{column}.xc{row}.q)[last] {test} half)")
    lines += ["print current0 current1 istandby_ua changed", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"macro_pattern.sp": macro_pattern, "read_access.sp": read_access, "standby.sp": standby}


def main(argv):
    """Write every deck, or with --check only report the ones that differ."""
    check = "--check" in argv
    stale = []
    for name, make in DECKS.items():
        path = HERE / name
        text = make()
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
            continue
        path.write_text(text)
        print(f"wrote {path.relative_to(HERE.parent)}")
    if stale:
        print("out of date: " + ", ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
