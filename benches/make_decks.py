#!/usr/bin/env python3
"""Bench deck writer"""

import random
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = range(16)
WORDS = range(32)
WRITER = "benches/make_decks.py"
NOTICE = f"* Written by {WRITER}; edit that script, not this deck."


# Start states set Q alone, and QB follows from the cell's own inverter. ngspice
# searches the matrix for every .ic node at every operating-point iteration, and
# with Q and QB both given that search took about half of the operating point.
def q_ic(q_node, state):
    """The .ic line that puts one cell in its state (1 or 0) through its Q node."""
    return f".ic v({q_node})={'{vdd}' if state else '0'}"


def cell_ic(instance, states):
    """.ic lines that put each cell of a column in its state (1 or 0)."""
    lines = []
    for row, state in enumerate(states):
        if state not in (0, 1):
            raise ValueError(f"cell {row} of {instance} has state {state!r}, not 0 or 1")
        lines.append(q_ic(f"{instance}.xc{row}.q", state))
    return lines


def extreme(name, terms, larger):
    """Control lines that set name to the largest (or smallest) of terms, one term at a time."""
    sign = "+" if larger else "-"
    lines = [f"let {name} = {terms[0]}"]
    lines += [f"let {name} = ({name} + {term} {sign} abs({name} - {term}))/2" for term in terms[1:]]
    return lines


def checkerboard(first):
    return [(first + row) % 2 for row in ROWS]


def generated(what):
    """First line of an include file, naming its writer."""
    return f"* {what}, written by {WRITER}; edit that script, not this file."


# Whole macro

PERIOD = 40.0
FIRST_EDGE = 10.0
EDGE_NS = 0.1
PINS_IN = ["CLK"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)] + ["WE", "HOLD", "ASSIST0", "ASSIST1"]
TEST_SIDE = ["TEST"] + [f"TA{i}" for i in range(5)] + [f"TD{i}" for i in range(8)] + ["TWE"]
RUN = "xpulse.run"

# KLU keeps the cost of each point down. In the mismatch benches it once failed
# the operating point with initial conditions at the cold corners. With the
# pivot threshold of 0.01, pair_write ran 150 samples without a failure.
SOLVER = [
    "* solver settings, with the reason for each, shared with a user's testbench",
    ".include ../spice/ilistor_solver.inc",
]

# The edges set the step. The cap only bounds the idle part of each period.
MAX_STEP = "2n"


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


def drive(values):
    """Source lines for every input pin from {pin: [(time, bit)]}."""
    return [f"v_{pin.lower()} {pin.lower()}_in 0 {pwl([(time, level(bit)) for time, bit in points])}" for pin, points in values.items()]


def clock(edges, end):
    points = [(0.0, 0)]
    for index in range(edges):
        points += [(edge(index), 1), (edge(index) + PERIOD / 2, 0)]
    return points


def macro_pins():
    """Kit buffers on every input pin, the tied-off test side and the loads of Q."""
    lines = [generated("Pin drivers and loads of the whole-macro benches"), "",
             "* input drivers, kit buffers on the sources' nets pin_in"]
    for pin in PINS_IN:
        lines.append(f"xb_{pin.lower()} {pin.lower()} {pin.lower()}_in vdrv 0 sg13g2_buf_1")
    lines += ["", "* test side as the engine drives it in reset, every line low", "xtie_lo test_lo vdrv 0 sg13g2_tielo"]
    lines += ["", "* outputs, a kit buffer and 10 fF of wire each"]
    for bit in range(8):
        lines.append(f"xl_q{bit} q{bit}_load q{bit} vdrv 0 sg13g2_buf_1")
        lines.append(f"xcq{bit} q{bit} 0 cparasitic c=10f")
    return "\n".join(lines) + "\n"


def macro_instance():
    """The macro xm on the pins of macro_pins, as continued deck lines."""
    inputs = " ".join(pin.lower() for pin in ["CLK"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)] + ["WE"])
    outputs = " ".join(f"q{bit}" for bit in range(8))
    return [f"xm {inputs}", f"+ {outputs} hold assist0 assist1", "+ " + " ".join(["test_lo"] * len(TEST_SIDE)), "+ vdd 0 ilistor_core"]


def cell_node(instance, column, row, node):
    """A cell's node inside a macro, as the extracted slice names it.

    signoff renames a cell's node for an extracted slice only where the slice is
    placed at the top of the deck, so the whole-macro decks name the slice's
    extracted nets (xc3_q) themselves.
    """
    return f"{instance}.xpair{column // 2}.xcol{column % 2}.xc{row}_{node}"


def cell_states(instance, state):
    """(column, row, bit) of all 256 cells of a macro, from state(column, row) giving 1 or 0."""
    for column in range(16):
        for row in ROWS:
            bit = state(column, row)
            if bit not in (0, 1):
                raise ValueError(f"cell ({column}, {row}) of {instance} has state {bit!r}, not 0 or 1")
            yield column, row, bit


def array_state(instance, state):
    """.ic lines for all 256 cells of a macro, from state(column, row) giving 1 or 0."""
    lines = []
    for column, row, bit in cell_states(instance, state):
        lines.append(q_ic(cell_node(instance, column, row, 'q'), bit))
    return lines


def state_saves(instance):
    """.save lines for the nodes that the state checks read: the pulse generator's RUN and every cell's Q."""
    nodes = [f"v({instance}.{RUN})"] + [f"v({cell_node(instance, column, row, 'q')})" for column in range(16) for row in ROWS]
    return [".save " + " ".join(nodes[start:start + 6]) for start in range(0, len(nodes), 6)]


def state_checks(name, instance, state, index):
    """Control lines that add to name each cell whose Q at vector index is on the wrong side of half."""
    lines = []
    for column, row, bit in cell_states(instance, state):
        test = "lt" if bit else "gt"
        lines.append(f"let {name} = {name} + (v({cell_node(instance, column, row, 'q')})[{index}] {test} half)")
    return lines


def start_checks(instances):
    """Control lines that count start_errors: RUN not low, or a cell off its .ic, at the first point.

    A failed operating point falls back to a transient one that drops the initial
    conditions without an error, so every bench that starts from .ic checks its start.
    """
    lines = ["let start_errors = 0"]
    for instance, state in instances:
        lines.append(f"let start_errors = start_errors + (v({instance}.{RUN})[0] gt half)")
        lines += state_checks("start_errors", instance, state, 0)
    return lines


def read_checks(reads):
    """Control lines that count read_errors from (access index, name, expected byte), sampling Q just before the next edge."""
    lines = ["let read_errors = 0"]
    for index, name, data in reads:
        if not 0 <= data <= 0xFF:
            raise ValueError(f"read {name} expects {data!r}, which is not a byte")
        when = edge(index) + PERIOD - 1
        for bit in range(8):
            lines.append(f"meas tran {name}_{bit} find v(q{bit}) at={when:g}n")
            test = "lt" if (data >> bit) & 1 else "gt"
            lines.append(f"let read_errors = read_errors + ({name}_{bit} {test} half)")
    return lines


def access_inputs(accesses):
    """Pin levels for accesses (edge index, kind, address, data), each set at the clock's fall before its edge."""
    inputs = {pin: [(0.0, 0)] for pin in PINS_IN}
    inputs["ASSIST0"] = [(0.0, 1)]
    for index, kind, address, data in accesses:
        if kind not in ("read", "write") or address not in WORDS:
            raise ValueError(f"access {index} is {kind!r} at {address!r}")
        change = edge(index) - PERIOD / 2
        for bit in range(5):
            inputs[f"A{bit}"].append((change, (address >> bit) & 1))
        inputs["WE"].append((change, int(kind == "write")))
        if kind == "write":
            for bit in range(8):
                inputs[f"D{bit}"].append((change, (data >> bit) & 1))
    return inputs


def contents_state(contents):
    """state(column, row) of the array that holds a byte a word."""
    return lambda column, row: (contents[2 * row + (column & 1)] >> (column >> 1)) & 1


# Access pacing
PACE_FREQUENCY = 400e6
PACE_WINDOWS = ((1.5, 9.5), (21.0, 26.0))
PACE_RAMP = 0.5


def pacing(bench, edges, end):
    """Step pacer lines, a sine and a cosine on 1 pF each, enveloped to PACE_WINDOWS after each edge (ns)."""
    points, last = [(0.0, 0)], 0.0
    for time in edges:
        for start, stop in PACE_WINDOWS:
            if time + start - PACE_RAMP <= last:
                raise ValueError(f"pacing window at {time + start:g} ns overlaps the one before")
            points += [(time + start - PACE_RAMP, 0), (time + start, 1), (time + stop, 1), (time + stop + PACE_RAMP, 0)]
            last = time + stop + PACE_RAMP
    # The B-source PWL continues its last slope, so the envelope ends on a flat segment.
    points.append((max(last, end) + 100, 0))
    envelope = "pwl(time, " + ", ".join(f"{time:g}n,{level}" for time, level in points) + ")"
    omega = f"{6.283185307 * PACE_FREQUENCY:.9g}"
    return "\n".join([
        generated(f"Step pacer of {bench}"),
        "",
        "* A written cell, a read latch or a control flop regenerates after a clock",
        "* edge. A time step near its time constant makes the Newton matrix near",
        "* singular, an iterate runs off to millions of volts and PSP returns NaN.",
        "* ngspice restarts each smaller step from that iterate, so the run ends on",
        "* 'timestep too small'. Two loads on their own nodes, driven only from 1.5 ns",
        "* to 9.5 ns after each access's rising edge and from 1 ns to 6 ns after its",
        "* falling edge, hold the step there at or below about 0.15 ns through their",
        "* truncation error. Nothing of the macro or its drivers connects to them.",
        "",
        "* sine and cosine, so that one bounds the step where the other's third derivative is zero",
        f"bpace_sin pace_sin 0 v = 0.1*sin({omega}*time)*{envelope}",
        f"bpace_cos pace_cos 0 v = 0.1*cos({omega}*time)*{envelope}",
        "* 1 pF at 0.1 V draws far more than abstol, so the relative tolerance sets the step",
        "cpace_sin pace_sin 0 1p",
        "cpace_cos pace_cos 0 1p",
    ]) + "\n"


def macro_deck(title, notes, bench, supply, saves, analysis, prints, paced=False):
    """A short whole-macro deck around its generated stimulus, state and checks."""
    includes = ["stimulus", "state"] + (["pacing"] if paced else [])
    lines = [title, NOTICE, *notes, "", ".include ../spice/ilistor.sp", ".include include/macro_pins.inc",
             *[f".include include/{bench}_{part}.inc" for part in includes], "", *SOLVER, "",
             "* supplies", "* The pin drivers have their own supply, so the macro's energy is taken alone.",
             f"vdd vdd 0 {supply}", f"vdrv vdrv 0 {supply}", "", "* macro", *macro_instance(), "",
             ".control", "* The state file saves RUN and the cells.", "save " + " ".join(saves),
             *analysis, f".include include/{bench}_checks.inc", *prints, "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stimulus(bench, inputs):
    return "\n".join([generated(f"Stimulus of {bench}"), "", *drive(inputs)]) + "\n"


def state_file(bench, what, instances):
    lines = [generated(f"Start state of {bench}"), "", f"* {what}"]
    for instance, state in instances:
        lines += array_state(instance, state)
    lines += ["", "* nodes of the start and end checks"]
    for instance, _ in instances:
        lines += state_saves(instance)
    return "\n".join(lines) + "\n"


def held_runs(instance, start, stop):
    """Control lines that count held_runs, the rises of RUN between start and stop (ns), from the saved points."""
    run = f"v({instance}.{RUN})"
    return [
        "let run_high = " + run + " gt half",
        "let run_rise = (run_high[1,last] - run_high[0,last-1]) gt 0",
        f"let run_held = (time[1,last] gt {start:g}n) and (time[1,last] lt {stop:g}n)",
        "let held_runs = mean(run_rise*run_held)*last",
    ]


def macro_pattern(writes=32, holds=3, reads=32):
    bench = "macro_pattern"
    total = writes + holds + reads
    end = edge(total) + 10
    accesses = [(index, "write", index, word_data(index)) for index in range(writes)]
    accesses += [(writes + holds + index, "read", index, None) for index in range(reads)]

    # A clock edge that leaked through the hold gate would write the
    # complement of word 0, which the reads and the end state then count.
    held = (writes, "write", 0, ~word_data(0) & 0xFF)
    inputs = access_inputs(accesses[:writes] + [held] + accesses[writes:])
    inputs["CLK"] = clock(total, end)
    hold_rise, hold_fall = edge(writes - 1) + 25, edge(writes + holds) - 5
    inputs["HOLD"] = [(0.0, 1), (edge(0) - 5, 0), (hold_rise, 1), (hold_fall, 0)]

    # cells start at the opposite of the data written over them
    written = [word_data(address) for address in WORDS]
    start = contents_state([~data & 0xFF for data in written])
    final = contents_state([data if address < writes else ~data & 0xFF for address, data in enumerate(written)])

    # supply: access level, 0.6 V only while HOLD is high
    down, up = edge(writes - 1) + 30, edge(writes + holds) - 20
    supply = f"pwl(0 {{vdd}} {down:g}n {{vdd}} {down + 10:g}n 0.6 {up - 10:g}n 0.6 {up:g}n {{vdd}})"

    checks = [generated(f"Checks of {bench}"), "", "let half = vdd[0]/2", "let last = length(time) - 1", ""]
    checks += ["* start state at the first point"] + start_checks([("xm", start)]) + [""]
    checks += ["* read data against the written data"]
    checks += read_checks([(index, f"r{address}", word_data(address)) for index, _, address, _ in accesses[writes:]]) + [""]
    checks += ["* every cell against its data at the end", "let cell_errors = 0"] + state_checks("cell_errors", "xm", final, "last")
    checks += ["let errors = start_errors + read_errors + cell_errors", ""]
    checks += ["* pulse generator starts while HOLD is high"] + held_runs("xm", hold_rise, hold_fall) + [""]

    # energy of the access cycles, hold interval left out
    first, hold_start, hold_end = edge(0) - PERIOD / 2, edge(writes), edge(writes + holds)
    checks += [
        "* energy per access over the access cycles",
        f"meas tran charge_write integ vdd#branch from={first:g}n to={hold_start:g}n",
        f"meas tran charge_read integ vdd#branch from={hold_end:g}n to={edge(total):g}n",
        f"let energy_pj = -vdd[0]*(charge_write + charge_read)/{writes + reads}*1e12",
    ]

    # One transient, without stop and resume, since ngspice hits no source
    # breakpoint after a resume and then steps across the input edges.
    deck = macro_deck(f"* ilistor whole-macro pattern: {writes} writes, hold at 0.6 V, {reads} reads",
                      ["* Every cell starts at the opposite of the data written over it."], bench, supply,
                      ["vdd", "vdd#branch"] + [f"q{bit}" for bit in range(8)], [f"tran 0.5n {end:g}n 0 {MAX_STEP}"],
                      ["print start_errors", "print read_errors cell_errors errors", "print held_runs", "print energy_pj"], paced=True)
    return {f"{bench}.sp": deck,
            f"include/{bench}_stimulus.inc": stimulus(bench, inputs),
            f"include/{bench}_pacing.inc": pacing(bench, [edge(index) for index, _, _, _ in accesses], end),
            f"include/{bench}_state.inc": state_file(bench, "every cell at the opposite of its data", [("xm", start)]),
            f"include/{bench}_checks.inc": "\n".join(checks) + "\n"}


def read_access():
    """Six reads alternating between a word of 0s and a word of 1s, each on its worst background."""
    bench = "read_access"
    reads = 6
    end = edge(reads) + 10
    inputs = access_inputs([(index, "read", index & 1, None) for index in range(reads)])
    inputs["CLK"] = clock(reads, end)
    inputs["HOLD"] = [(0.0, 1), (edge(0) - 5, 0)]

    # word 0 (A0 low) holds 0s over 1s, word 1 (A0 high) holds 1s over 0s
    def state(column, row):
        odd = column & 1
        return odd if row == 0 else 1 - odd

    # the first read sets Q from an unknown start, so the later five are timed
    checks = [generated(f"Checks of {bench}"), "", "let half = vdd[0]/2", ""]
    checks += ["* start state at the first point"] + start_checks([("xm", state)]) + [""]
    checks += ["* clock 50% to every output 50%, slowest of each read"]
    times = []
    for index in range(1, reads):
        edge_text = "rise" if index & 1 else "fall"
        for bit in range(8):
            name = f"t{index}_{bit}"
            checks.append(f"meas tran {name} when v(q{bit})=half {edge_text}=1 td={edge(index):g}n")
            times.append(name)
    for index in range(1, reads):
        checks += extreme("t_last", times[(index - 1) * 8:index * 8], True)
        checks.append(f"let access{index}_ns = t_last*1e9 - {edge(index):g}")
    checks += extreme("access_ns", [f"access{index}_ns" for index in range(1, reads)], True)

    # energy per read over the timed cycles, pin drivers left out
    checks += ["", "* energy per read over the five timed cycles",
               f"meas tran charge_read integ vdd#branch from={edge(1):g}n to={edge(reads):g}n",
               f"let read_energy_pj = -vdd[0]*charge_read/{reads - 1}*1e12"]

    deck = macro_deck("* ilistor read access: clock to latched data for a 0 and a 1, worst backgrounds",
                      ["* Row 0 holds the opposite of rows 1 to 15 in every column."], bench, "{vdd}",
                      ["vdd", "vdd#branch"] + [f"q{bit}" for bit in range(8)], [f"tran 0.5n {end:g}n 0 {MAX_STEP}"],
                      ["print start_errors", "print access_ns", "print read_energy_pj"])
    return {f"{bench}.sp": deck,
            f"include/{bench}_stimulus.inc": stimulus(bench, inputs),
            f"include/{bench}_state.inc": state_file(bench, "row 0 against the opposite value in rows 1 to 15", [("xm", state)]),
            f"include/{bench}_checks.inc": "\n".join(checks) + "\n"}


def standby():
    """Two macros in standby at the deck's supply, one holding all 0s and one all 1s."""
    bench = "standby"
    end = 200
    macros = [(f"xm{index}.xcore", lambda column, row, index=index: index) for index in (0, 1)]
    lows = " ".join(["low"] * 15)
    lines = [
        "* ilistor standby: macro current with HOLD asserted, array all 0 and all 1",
        NOTICE,
        "",
        ".include ../spice/ilistor.sp",
        f".include include/{bench}_state.inc",
        "",
        *SOLVER,
        "",
        "* supplies, one for each macro",
        "vdd0 vdd0 0 {vdd}",
        "vdd1 vdd1 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* pins: clock low, HOLD high, TEST low to hold the engine in reset, every other input low",
        "xtie_hi hold vdrv 0 sg13g2_tiehi",
        "xtie_lo low vdrv 0 sg13g2_tielo",
        "",
        "* macros",
    ]
    for index in (0, 1):
        outputs = " ".join(f"q{index}_{bit}" for bit in range(8))
        flags = " ".join(f"{name}{index}" for name in ("done", "fail", "fail_addr0_", "fail_addr1_", "fail_addr2_", "fail_addr3_", "fail_addr4_"))
        lines += [f"xm{index} {lows}", f"+ {outputs} hold low low low", f"+ {flags} vdd{index} 0 ilistor"]
    lines += ["", ".control", "* The state file saves RUN and the cells.", "save vdd0#branch vdd1#branch vdrv",
              f"tran 1n {end}n", f".include include/{bench}_checks.inc", "print start_errors", "print current0 current1 istandby_ua changed",
              "rusage time", ".endc", ".end"]

    checks = [generated(f"Checks of {bench}"), "", "let half = vdrv[0]/2", "let last = length(time) - 1", ""]
    checks += ["* start state at the first point"] + start_checks(macros) + [""]
    checks += [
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
    for instance, state in macros:
        checks += state_checks("changed", instance, state, "last")
    return {f"{bench}.sp": "\n".join(lines) + "\n",
            f"include/{bench}_state.inc": state_file(bench, "macro xm0 all 0, macro xm1 all 1", macros),
            f"include/{bench}_checks.inc": "\n".join(checks) + "\n"}


# Random access sequence

# Two sequences of 12 from their own seeds stand in for one of 24, so that
# neither run sets CI's wall time after the locked rows.
SEQUENCES = {"random_sequence": 20261222, "random_sequence_b": 20261223}
SEQUENCE_LENGTH = 12


def model(start, accesses):
    """Data returned by each read and the contents at the end, for a byte a word and accesses (kind, address, data)."""
    if len(start) != len(WORDS) or any(not 0 <= data <= 0xFF for data in start):
        raise ValueError("the start holds a byte for each of the 32 words")
    contents, reads = list(start), []
    for kind, address, data in accesses:
        if address not in WORDS:
            raise ValueError(f"address {address!r} is not a word")
        if kind == "write" and isinstance(data, int) and 0 <= data <= 0xFF:
            contents[address] = data
        elif kind == "read" and data is None:
            reads.append(contents[address])
        else:
            raise ValueError(f"{kind!r} at {address} with data {data!r} is not an access")
    return reads, contents


def missing_cases(start, accesses):
    """The cases of the random sequence that accesses leave out."""
    reads, _ = model(start, accesses)
    kinds = {(kind, address & 1) for kind, address, _ in accesses}
    follows = {(first[0], second[0], second[1] ^ first[1]) for first, second in zip(accesses, accesses[1:])}
    cases = {
        "reads and writes in both columns of a pair": len(kinds) == 4,
        "back-to-back writes to one word": ("write", "write", 0) in follows,
        "a read right after a write to the same word": ("write", "read", 0) in follows,
        "a write and then a read of the other word in its row": ("write", "read", 1) in follows,
        "every read changes at least one bit of Q": all(old != new for old, new in zip(reads, reads[1:])),
    }
    return [case for case, held in cases.items() if not held]


def draw_sequence(seed, count=SEQUENCE_LENGTH):
    """Start contents and accesses, with the cases of missing_cases placed at random among random accesses."""
    rng = random.Random(seed)
    while True:
        start = [rng.randrange(256) for _ in WORDS]
        twice, row = rng.sample(WORDS, 2)
        blocks = [[("write", twice), ("write", twice), ("read", twice)], [("write", row), ("read", row ^ 1)]]
        while sum(map(len, blocks)) < count:
            blocks.append([(rng.choice(("read", "write")), rng.randrange(32))])
        rng.shuffle(blocks)
        contents, accesses = list(start), []
        for kind, address in (access for block in blocks for access in block):
            data = None
            if kind == "write":
                data = rng.choice([value for value in range(256) if value != contents[address]])
                contents[address] = data
            accesses.append((kind, address, data))
        if not missing_cases(start, accesses):
            return start, accesses


def random_sequence(bench, seed):
    start, accesses = draw_sequence(seed)
    reads, final = model(start, accesses)
    count = len(accesses)
    end = edge(count)
    inputs = access_inputs([(index, kind, address, data) for index, (kind, address, data) in enumerate(accesses)])
    inputs["CLK"] = clock(count, end)
    inputs["HOLD"] = [(0.0, 1), (edge(0) - 5, 0)]

    listing, expected = ["* access  edge (ns)  kind   word  data"], iter(reads)
    for index, (kind, address, data) in enumerate(accesses):
        shown = f"0x{data:02x}" if kind == "write" else f"0x{next(expected):02x} expected"
        listing.append(f"* {index:6d}  {edge(index):9g}  {kind:5s}  {address:4d}  {shown}")

    checks = [generated(f"Checks of {bench}"), "", "let half = vdd[0]/2", "let last = length(time) - 1", ""]
    checks += ["* start state at the first point"] + start_checks([("xm", contents_state(start))]) + [""]
    checks += ["* reads against the model's contents"]
    read_indices = [index for index, (kind, _, _) in enumerate(accesses) if kind == "read"]
    checks += read_checks([(index, f"read{index}", data) for index, data in zip(read_indices, reads)]) + [""]
    checks += ["* every cell against the model at the end", "let cell_errors = 0"]
    checks += state_checks("cell_errors", "xm", contents_state(final), "last")
    checks += ["let random_errors = start_errors + read_errors + cell_errors"]

    deck = macro_deck(f"* ilistor random access sequence: {count} reads and writes from seed {seed}",
                      ["* The array starts from random contents of the same seed."], bench, "{vdd}",
                      ["vdd"] + [f"q{bit}" for bit in range(8)], [f"tran 0.5n {end:g}n 0 {MAX_STEP}"],
                      ["print start_errors", "print read_errors cell_errors random_errors"], paced=True)
    return {f"{bench}.sp": deck,
            f"include/{bench}_stimulus.inc": "\n".join([generated(f"Stimulus of {bench}"), "", *listing, "", *drive(inputs)]) + "\n",
            f"include/{bench}_pacing.inc": pacing(bench, [edge(index) for index in range(count)], end),
            f"include/{bench}_state.inc": state_file(bench, f"random contents from seed {seed}", [("xm", contents_state(start))]),
            f"include/{bench}_checks.inc": "\n".join(checks) + "\n"}


def every_file():
    files = {"include/macro_pins.inc": macro_pins()}
    for writer in (macro_pattern, read_access, standby):
        files |= writer()
    for bench, seed in SEQUENCES.items():
        files |= random_sequence(bench, seed)
    return files


# short pattern for a quick check outside CI
SHORT_PATTERN = {"writes": 4, "holds": 3, "reads": 4}


def main(argv):
    """Write every deck and include file, or with --check only report the ones that differ.

    --short DIR writes the pattern with SHORT_PATTERN's counts into DIR instead,
    beside a spice folder that the deck takes its macro from.
    """
    if "--short" in argv:
        folder = Path(argv[argv.index("--short") + 1]).resolve()
        for name, text in ({"include/macro_pins.inc": macro_pins()} | macro_pattern(**SHORT_PATTERN)).items():
            path = folder / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
        return 0
    check = "--check" in argv
    stale = []
    for name, text in every_file().items():
        path = HERE / name
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
            continue
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        print(f"wrote {path.relative_to(HERE.parent)}")
    if stale:
        print("out of date: " + ", ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
