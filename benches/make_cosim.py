#!/usr/bin/env python3
"""Co-simulation deck writer"""

import sys
from pathlib import Path

import make_decks
from make_decks import FIRST_EDGE, EDGE_NS, SOLVER, MAX_STEP, WORDS, cell_of, cell_node, pwl

HERE = Path(__file__).resolve().parent
WRITER = "benches/make_cosim.py"
NOTICE = f"* Written by {WRITER}; edit that script, not this deck."
BENCH = "cosim_march"

# engine, compiled by: iverilog -g2012 -s cosim_top -o build/bist/cosim_top.vvp bist/cosim_top.sv rtl/march_bist.sv
VVP = "$ROOT/build/bist/cosim_top.vvp"

# The pulse generator returns the precharge 10.9 ns after CLKG rises (wl_timing
# at tt and 0.75 V with periods of 16 to 28 ns and a 50% clock). At 20 ns the
# clock's fall cut that return short, and at 24 ns every edge of the second
# access fell where it does at 40 ns. The high phase therefore needs 10.9 ns,
# a period of 21.8 ns, and 26 ns leaves 2.1 ns (about 20%) on the high phase.
PERIOD = 26.0

# engine and bridge timing
# The engine's outputs follow its clock by 1 ns, which keeps TA, TD and TWE
# clear of the input flops' hold window.
ENGINE_DELAY = "1n"
BRIDGE_EDGE = f"{EDGE_NS:g}n"
SENSE_DELAY = "10p"

# engine schedule, in clock edges
# Edge 0 is a read of word 0 through the pins, and TEST rises three quarters
# of a period after it, in the low phase. The engine starts at the first edge
# that sees TEST high and presents an operation after each edge, which the
# macro takes at the next edge.
PIN_READ_EDGE = 0
TEST_PHASE = 0.75
ENGINE_START = PIN_READ_EDGE + 1
READ_LATENCY = 2

# FAIL is read this long after the last compare edge (ns).
TAIL = 4.0

# step pacer windows after each rising and falling clock edge (ns)
PACE_FREQUENCY = make_decks.PACE_FREQUENCY
PACE_RISE = (1.5, 9.5)
PACE_FALL = (1.0, 6.0)
PACE_RAMP = make_decks.PACE_RAMP

# short run that measures the cost a period
SHORT_EDGES = 6

ENGINE_INPUTS = ["clk", "test"] + [f"q{bit}" for bit in reversed(range(8))]
ENGINE_OUTPUTS = ([f"ta{bit}" for bit in reversed(range(5))] + [f"td{bit}" for bit in reversed(range(8))]
                  + ["twe", "done", "fail"] + [f"fail_addr{bit}" for bit in reversed(range(5))])
DRIVEN = [f"ta{bit}" for bit in range(5)] + [f"td{bit}" for bit in range(8)] + ["twe"]


def generated(what):
    """First line of an include file, naming its writer."""
    return f"* {what}, written by {WRITER}; edit that script, not this file."


def edge(index):
    return FIRST_EDGE + index * PERIOD


def r0_compares():
    """(word, compare edge) of every r0 of up(r0,w1): up(w0) takes 32 edges, then r0 and w1 alternate."""
    return [(word, ENGINE_START + len(WORDS) + 2 * word + READ_LATENCY) for word in WORDS]


def end_time(edges=None):
    """Stop time (ns): a little after the last r0's compare edge, or after edge edges - 1 of a short run."""
    last = r0_compares()[-1][1] if edges is None else edges - 1
    return edge(last) + TAIL


def written_words(edges):
    """Words whose w0 of up(w0) the macro has taken by edge edges - 2, so that the cells have flipped by the end."""
    return [word for word in WORDS if ENGINE_START + 1 + word <= edges - 2]


def pacing(edges, end):
    """Step pacer lines for the clock edges before end, as make_decks.pacing with windows after both clock edges."""
    points, last = [(0.0, 0)], 0.0
    for index in range(edges):
        for start, stop in (PACE_RISE, (PERIOD / 2 + PACE_FALL[0], PERIOD / 2 + PACE_FALL[1])):
            begin = edge(index) + start
            if begin - PACE_RAMP <= last:
                raise ValueError(f"pacing window at {begin:g} ns overlaps the one before")
            points += [(begin - PACE_RAMP, 0), (begin, 1), (edge(index) + stop, 1), (edge(index) + stop + PACE_RAMP, 0)]
            last = edge(index) + stop + PACE_RAMP
    points.append((max(last, end) + 100, 0))
    envelope = "pwl(time, " + ", ".join(f"{time:g}n,{level}" for time, level in points) + ")"
    omega = f"{6.283185307 * PACE_FREQUENCY:.9g}"
    return "\n".join([
        generated(f"Step pacer of {BENCH}"),
        "",
        "* The loads hold the step at or below about 0.15 ns while cells, latches and",
        "* flops regenerate after each clock edge, as in the pattern benches. Nothing",
        "* of the macro, the engine or the drivers connects to them.",
        f"bpace_sin pace_sin 0 v = 0.1*sin({omega}*time)*{envelope}",
        f"bpace_cos pace_cos 0 v = 0.1*cos({omega}*time)*{envelope}",
        "cpace_sin pace_sin 0 1p",
        "cpace_cos pace_cos 0 1p",
    ]) + "\n"


def stimulus(edges, end):
    """Sources of the pins: a read of word 0 at every edge while TEST is low, HOLD low before edge 0, assist code 1."""
    clock = [(0.0, 0)]
    for index in range(edges):
        clock += [(edge(index), 1), (edge(index) + PERIOD / 2, 0)]
    inputs = {pin: [(0.0, 0)] for pin in make_decks.PINS_IN}
    inputs["CLK"] = clock
    inputs["HOLD"] = [(0.0, 1), (edge(0) - 5, 0)]
    inputs["ASSIST0"] = [(0.0, 1)]
    inputs["TEST"] = [(0.0, 0), (edge(PIN_READ_EDGE) + TEST_PHASE * PERIOD, 1)]
    lines = [generated(f"Stimulus of {BENCH}"), "", f"* clock of {PERIOD:g} ns, {edges} rising edges from {edge(0):g} ns, run to {end:g} ns"]
    lines += [f"v_{pin.lower()} {pin.lower()}_in 0 {pwl([(time, make_decks.level(bit)) for time, bit in points])}" for pin, points in inputs.items()]
    return "\n".join(lines) + "\n"


def engine():
    """The engine in d_cosim between bridges, its test-side outputs through kit buffers to the macro."""
    digital_in = " ".join(f"e_{name}" for name in ENGINE_INPUTS)
    digital_out = " ".join(f"e_{name}" for name in ENGINE_OUTPUTS)
    analog_out = " ".join(f"{name}_eng" if name in DRIVEN else name for name in ENGINE_OUTPUTS)
    lines = [
        generated(f"March C- engine of {BENCH}"),
        "",
        "* engine in Icarus, one input and one output vector, most significant bit first",
        f'.model engine d_cosim simulation="ivlng" sim_args=["{VVP}"] delay={ENGINE_DELAY}',
        f"aengine [{digital_in}] [{digital_out}] engine",
        "",
        "* clock, TEST and Q into the engine at half the supply",
        f".model to_engine adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={SENSE_DELAY} fall_delay={SENSE_DELAY}",
        f"ato_engine [{' '.join(ENGINE_INPUTS)}] [{digital_in}] to_engine",
        "",
        "* engine outputs at the supply with real edges",
        f".model from_engine dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}",
        f"afrom_engine [{digital_out}] [{analog_out}] from_engine",
        "",
        "* kit buffers into the test side of the macro",
        *[f"xb_{name} {name} {name}_eng vdrv 0 sg13g2_buf_1" for name in DRIVEN],
        "",
        "* TEST pin, to the macro and the engine",
        "xb_test test test_in vdrv 0 sg13g2_buf_1",
    ]
    return "\n".join(lines) + "\n"


def vvp_guard():
    """Control lines that quit before the transient when the engine's .vvp is missing or empty."""
    return [
        "* d_cosim runs on with no ports, or hangs, when its .vvp is missing, so quit first.",
        f"set vvp_found = `test -s {VVP} && echo 1 || echo 0`",
        "if $vvp_found = 0",
        f"  echo {BENCH}: the engine {VVP} is missing or empty, so build it with make cosim_vvp",
        "  quit 1",
        "end",
    ]


def state_file():
    lines = [generated(f"Start state of {BENCH}"), "", "* every cell at 1"]
    lines += make_decks.array_state("xm", lambda column, row: 1)
    lines += ["", "* nodes of the start and end checks"] + make_decks.state_saves("xm")
    return "\n".join(lines) + "\n"


def checks(edges):
    """Control lines of the figures."""
    state = lambda column, row: 1
    lines = [generated(f"Checks of {BENCH}"), "", "let half = vdd[0]/2", "let last = length(time) - 1", ""]
    lines += ["* start state at the first point, every cell 1"] + make_decks.start_checks([("xm", state)]) + [""]

    # pin read of word 0 before TEST rises
    when = edge(PIN_READ_EDGE + 1) - 1
    lines += [f"* pin read of word 0 before TEST rises, Q at {when:g} ns, bits not 1", "let pin_read_bits = 0"]
    for bit in range(8):
        lines.append(f"meas tran pin_q{bit} find v(q{bit}) at={when:g}n")
        lines.append(f"let pin_read_bits = pin_read_bits + (pin_q{bit} lt half)")
    lines.append("")

    # r0 of up(r0,w1), Q 1 ns ahead of the engine's compare edge
    stop = end_time(edges)
    compares = [(word, at) for word, at in r0_compares() if edge(at) - 1 < stop]
    lines += ["* reads of 0 in up(r0,w1), Q 1 ns before each compare edge, reads with any bit not 0", "let r0_reads = 0", "let r0_errors = 0"]
    for word, at in compares:
        when = edge(at) - 1
        lines.append("let r0_bits = 0")
        for bit in range(8):
            lines.append(f"meas tran r{word}_q{bit} find v(q{bit}) at={when:g}n")
            lines.append(f"let r0_bits = r0_bits + (r{word}_q{bit} gt half)")
        lines += ["let r0_reads = r0_reads + 1", "let r0_errors = r0_errors + (r0_bits gt 0)"]
    lines.append("")

    # words written to 0 by up(w0), short runs only
    if edges is not None:
        lines += ["* cells of the words that up(w0) has written, not 0 at the end", "let w0_errors = 0"]
        for word in written_words(edges):
            for bit in range(8):
                column, row = cell_of(word, bit)
                lines.append(f"let w0_errors = w0_errors + (v({cell_node('xm', column, row, 'q')})[last] gt half)")
        lines.append("")

    lines += [
        "* engine's FAIL at the end",
        "let fail_end = v(fail)[last] gt half",
        "",
        "let failures = fail_end + pin_read_bits + r0_errors + start_errors" + (" + w0_errors" if edges is not None else ""),
        f"let period_ns = {PERIOD:g}",
        "let end_ns = time[last]*1e9",
    ]
    return "\n".join(lines) + "\n"


def deck(edges=None):
    """The deck, the whole first two elements or, with edges, a short run of that many clock edges."""
    what = "up(w0) and up(r0,w1)" if edges is None else f"its first {edges} clock edges"
    saves = [f"q{bit}" for bit in range(8)] + ["fail", "test", "clk", "vdd"]
    lines = [
        f"* ilistor March C- engine in Icarus on the transistor macro, {what}",
        NOTICE,
        "* Every cell starts at 1, so the writes of 0 flip every cell.",
        "",
        ".include ../spice/ilistor.sp",
        ".include include/macro_pins.inc",
        *[f".include include/{BENCH}_{part}.inc" for part in ("stimulus", "engine", "state", "pacing")],
        "",
        *SOLVER,
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* macro, its test side from the engine",
        "xm clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 hold assist0 assist1",
        "+ test " + " ".join(DRIVEN),
        "+ vdd 0 ilistor_core",
        "",
        ".control",
        *vvp_guard(),
        "* XSPICE devices would lower trtol to 1 for the whole circuit, so keep the macro's 7.",
        "set xtrtol=7",
        "* The state file saves RUN and the cells.",
        "save " + " ".join(saves),
        f"tran 0.5n {end_time(edges):g}n 0 {MAX_STEP}",
        f".include include/{BENCH}_checks.inc",
        "print start_errors pin_read_bits",
        "print r0_reads r0_errors fail_end" + (" w0_errors" if edges is not None else ""),
        "print period_ns end_ns",
        "print failures",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def every_file(edges=None):
    stop = end_time(edges)
    clock_edges = r0_compares()[-1][1] + 1 if edges is None else edges
    return {
        f"{BENCH}.sp": deck(edges),
        f"include/{BENCH}_stimulus.inc": stimulus(clock_edges, stop),
        f"include/{BENCH}_engine.inc": engine(),
        f"include/{BENCH}_state.inc": state_file(),
        f"include/{BENCH}_pacing.inc": pacing(clock_edges, stop),
        f"include/{BENCH}_checks.inc": checks(edges),
    }


def main(argv):
    """Write the deck and its include files, or with --check only report the ones that differ.

    --short DIR writes a run of SHORT_EDGES clock edges into DIR instead, beside
    a spice folder that the deck takes its macro from, with the pin include.
    """
    if "--short" in argv:
        folder = Path(argv[argv.index("--short") + 1]).resolve()
        for name, text in ({"include/macro_pins.inc": make_decks.macro_pins()} | every_file(SHORT_EDGES)).items():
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
        path.write_text(text)
        print(f"wrote {path.relative_to(HERE.parent)}")
    if stale:
        print("out of date: " + ", ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
