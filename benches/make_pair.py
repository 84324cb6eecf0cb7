#!/usr/bin/env python3
"""pair_write deck writer"""

import sys
from pathlib import Path

from make_decks import ROWS, cell_ic, checkerboard, extreme, q_ic

HERE = Path(__file__).resolve().parent
NOTICE = "* Written by benches/make_pair.py; edit that script, not this deck."

WORD_LINES = "wl0 " + " ".join(["lo"] * 15) + " wlb0 " + " ".join(["hi"] * 15)

# bench clock, ns: a write edge at 1 ns and a read edge one period later
# The clock stays high 18 ns, past the precharge's return at every corner,
# and low 8 ns, which the chain's reset needs at ss_cold with room to spare.
WRITE_EDGE = 1.0
CLOCK_HIGH = 18.0
PERIOD = 26.0
READ_EDGE = WRITE_EDGE + PERIOD
WE_FALL = WRITE_EDGE + CLOCK_HIGH + 3
END = READ_EDGE + 17

# solver
SOLVER = [
    "* solver",
    "* KLU gives the default Sparse solver's figures within 7 ps and 1 mV for about",
    "* a third less CPU. The pivot threshold is the whole-macro decks' 0.01.",
    "* Gmin stepping in steps of 3 rather than 10 takes a third fewer iterations",
    "* to the two operating points.",
    ".option klu pivrel=0.01",
    ".option gminfactor=3",
]

# time step cap, ns
# At a 1 ns cap the write time was 90 ps and a neighbour's peak Q 13 mV away
# from a reference run (Gear, reltol 1e-5, 10 ps cap); at 0.1 ns they are
# within about 20 ps and 3 mV. A step pacer that held the step small only around
# the write and the read saved no iterations, because its steps were rejected
# twice as often, so the cap stays on the whole access.
STEP_CAP = 0.1

# flip level, a second transient slow enough to be a DC sweep: the Q of each
# held neighbour and half-selected cell is ramped from Q_FROM to Q_TO of the
# way from its held level to the other over Q_RAMP_US microseconds, under a
# step cap of Q_STEP_CAP_US, with a written column's drooping rail held at the
# extreme that the write reached.
# A 10 us cap moves each flip level by less than 1 mV from a 5 us cap, for
# about 260 fewer Newton iterations.
Q_FROM = 0.25
Q_TO = 0.8
Q_RAMP_US = 1000.0
Q_STEP_CAP_US = 10.0

# wire loads, from the drawn pitch
COLUMNS = 16
COLUMN_UM = 6.86
LEAD_IN_UM = 5.0
FF_PER_UM = 0.2
SLICES = 6
LATCHES = 8


def pwl_edges(edges, start):
    """PWL points of a 0-to-VDD signal from its start level and (ns, level) edges of 0.1 ns."""
    level = "{vdd}" if start else "0"
    points = [f"0 {level}"]
    for time, value in edges:
        points.append(f"{time:g}n {level}")
        level = "{vdd}" if value else "0"
        points.append(f"{time + 0.1:g}n {level}")
    return " ".join(points)


ROW_WIRE_UM = (COLUMNS - SLICES) * COLUMN_UM + LEAD_IN_UM
LAT_WIRE_UM = COLUMNS * COLUMN_UM + LEAD_IN_UM
ROW_WIRE = f"c={ROW_WIRE_UM * FF_PER_UM:.2f}f"
LAT_WIRE = f"c={LAT_WIRE_UM * FF_PER_UM:.2f}f"

# latch inputs, the pairs' outputs first
LATCH_INPUTS = ["soa", "sob"] + ["soc"] * 3 + ["sod"] * 3
LATCH_LINES = "\n".join(f"xlat{index} {node} lat lq{index} vdd 0 latch" for index, node in enumerate(LATCH_INPUTS))


PAIR_WRITE_CIRCUIT = f"""\
.param assist=1

* supply
vdd vdd 0 {{vdd}}

* clock and write enable
* Ideal sources feed kit buffers, so every line sees a real driver.
vclk clk_in 0 pwl({pwl_edges([(WRITE_EDGE, 1), (WRITE_EDGE + CLOCK_HIGH, 0), (READ_EDGE, 1), (READ_EDGE + CLOCK_HIGH, 0)], 0)})
vwe  we_in  0 pwl({pwl_edges([(WE_FALL, 0)], 1)})
xbclk clkg clk_in vdd 0 sg13g2_buf_4
xbwe  wef  we_in  vdd 0 sg13g2_buf_1

* timing, and row 0 driven from the word-line window
* The row decoder's own timing is covered by wl_timing. Here only the window's
* width matters, so kit gates stand in for the selected row's driver, with WLB
* asserted on writes only as in the decoder.
xtie_hi hi vdd 0 sg13g2_tiehi
xtie_lo lo vdd 0 sg13g2_tielo
xpulse clkg wef preb wlen wcol lat vdd 0 pulse_gen
xbwl  wl0  wlen vdd 0 sg13g2_buf_4
xbwlb wlb0 wlen wef vdd 0 sg13g2_nand2_2

* column write select, A0 low
xbws  ws  wcol vdd 0 sg13g2_buf_4
xbwsb wsb wcol vdd 0 sg13g2_inv_4

* assist code, static
vas0 as0_in 0 {{vdd*(assist - 2*floor(assist/2))}}
vas1 as1_in 0 {{vdd*floor(assist/2)}}
xbas0  as0  as0_in vdd 0 sg13g2_buf_1
xbas1  as1  as1_in vdd 0 sg13g2_buf_1
xbasb0 asb0 as0_in vdd 0 sg13g2_inv_1
xbasb1 asb1 as1_in vdd 0 sg13g2_inv_1

* wire loads of the row's lines
* Each slice carries its own share of every line across the row, so only the
* {COLUMNS - SLICES} columns that the bench leaves out and the lead-in are added here,
* {ROW_WIRE_UM:.1f} um. LAT runs along the 8 latches with its lead-in, {LAT_WIRE_UM:.1f} um.
xcwl  wl0  0 cparasitic {ROW_WIRE}
xcwlb wlb0 0 cparasitic {ROW_WIRE}
xcpre preb 0 cparasitic {ROW_WIRE}
xcws  ws   0 cparasitic {ROW_WIRE}
xcwsb wsb  0 cparasitic {ROW_WIRE}
xcas0  as0  0 cparasitic {ROW_WIRE}
xcas1  as1  0 cparasitic {ROW_WIRE}
xcasb0 asb0 0 cparasitic {ROW_WIRE}
xcasb1 asb1 0 cparasitic {ROW_WIRE}
xclat lat  0 cparasitic {LAT_WIRE}

* pairs
* xa and xah form one pair, xb and xbh another; xc and xd stand alone, with an
* idle pair crossing them.
xa  {WORD_LINES} preb ws wsb lo hi hi hi lo lo hi as0 as1 asb0 asb1 sna soa vdd 0 slice
xah {WORD_LINES} preb lo hi ws wsb hi lo hi hi lo as0 as1 asb0 asb1 sna soa vdd 0 slice
xb  {WORD_LINES} preb ws wsb lo hi lo hi lo lo hi as0 as1 asb0 asb1 snb sob vdd 0 slice
xbh {WORD_LINES} preb lo hi ws wsb lo lo hi hi lo as0 as1 asb0 asb1 snb sob vdd 0 slice
xc  {WORD_LINES} preb ws wsb lo hi hi hi lo lo hi as0 as1 asb0 asb1 snc soc vdd 0 slice
xd  {WORD_LINES} preb ws wsb lo hi lo hi lo lo hi as0 as1 asb0 asb1 snd sod vdd 0 slice

* read latches
* LAT drives the row's 8 latches. Two take the pairs' outputs and the other
* six are shared between the lone columns' outputs.
{LATCH_LINES}

* forcing for the flip level, open during the access
* A second transient holds each written column's drooping rail (VGND for a
* held 0, VVDD for a held 1) at the extreme that the write reached and ramps
* the Q of each held neighbour and half-selected cell through a 0 V source, so
* slowly that the source's current is the cell's static restoring current. It
* changes sign at the cell's unstable point: the Q level at which it loses its state,
* on its own devices and mismatch draw. With Q forced there is one solution
* at every step, and the transient starts from the initial conditions where
* a DC sweep's own operating point failed in some samples.
vgforce gforce 0 0
vqsweep q0sweep 0 pwl(0 {{vdd*{Q_FROM:g}}} {Q_RAMP_US:g}u {{vdd*{Q_TO:g}}})
bqsweep1 q1sweep 0 v = {{vdd}} - v(q0sweep)
"""

# Start states: (instance, states by row, comment)
PAIR_WRITE_STATES = [
    ("xa", [0] * 16, "written column, 1 over 0, every neighbour at 0"),
    ("xah", checkerboard(0), "half-selected partner of xa, row 0 at 0"),
    ("xb", [1] * 16, "written column, 0 over 1, every neighbour at 1"),
    ("xbh", checkerboard(1), "half-selected partner of xb, row 0 at 1"),
    ("xc", [0, 0] + [1] * 14, "written column, 1 over 0, one neighbour at 0 and 14 at 1"),
    ("xd", [1, 1] + [0] * 14, "written column, 0 over 1, one neighbour at 1 and 14 at 0"),
]

# Written cell of each column: (instance, value written)
WRITTEN = {"xa": 1, "xb": 0, "xc": 1, "xd": 0}


def held_neighbours():
    """(instance, row, held value) of every neighbour that holds the old value of its written cell."""
    found = []
    for instance, states, _ in PAIR_WRITE_STATES:
        if instance not in WRITTEN:
            continue
        old = 1 - WRITTEN[instance]
        found += [(instance, row, old) for row in ROWS[1:] if states[row] == old]
    return found


def half_selected():
    """(instance, row, held value) of every half-selected cell on the written row."""
    return [(instance, 0, states[0]) for instance, states, _ in PAIR_WRITE_STATES if instance not in WRITTEN]


def forced_cells():
    """(instance, row, held value) of every cell whose flip level is found by forcing its Q."""
    return held_neighbours() + half_selected()


def forcing():
    """Rail forcing of the written columns and Q forcing of the measured cells, open until the access is over."""
    lines = []
    for instance, value in WRITTEN.items():
        rail = "vgnd" if value else "vvdd"
        idle = "0" if value else "{vdd}"
        lines += [
            f"vhold_{instance} hold_{instance} 0 {idle}",
            f"bforce_{instance} {instance}.{rail} 0 i = v(gforce)*(v({instance}.{rail}) - v(hold_{instance}))",
        ]
    for instance, row, old in forced_cells():
        label = f"{instance}{row}"
        lines += [
            f"rq_{label} q{old}sweep qf_{label} 1e15",
            f"vq_{label} qf_{label} {instance}.xc{row}.q 0",
        ]
    return lines


def pair_write():
    lines = ["* pair_write: column writes with neighbours at the old value, then a read", NOTICE, ""]
    lines += SOLVER + ["", PAIR_WRITE_CIRCUIT]
    lines += forcing() + [""]

    # initial states
    lines.append("* start states")
    for instance, states, comment in PAIR_WRITE_STATES:
        lines += [f"* {comment}"] + cell_ic(instance, states)
    lines += [
        "* read latches, output low",
        "* Without a start state the latches' keeper loops left the operating point",
        "* to the transient fallback in ss_cold sample 18.",
    ]
    lines += [q_ic(f"lq{index}", 0) for index in range(len(LATCH_INPUTS))]

    # analysis
    nodes = ["vdd", "wl0", "lat", "soa", "sob", "xa.vgnd", "xb.vvdd", "xc.vgnd", "xd.vvdd", "xpulse.run"]
    for instance, states, _ in PAIR_WRITE_STATES:
        nodes += [f"{instance}.xc{row}.{node}" for row in ROWS for node in ("q", "qb")]
    nodes += ["q0sweep", "q1sweep"] + [f"vq_{instance}{row}#branch" for instance, row, _ in forced_cells()]
    lines += ["", "* analysis", ".control"]
    lines += [f"save {' '.join(nodes[start:start + 8])}" for start in range(0, len(nodes), 8)]
    lines += [
        f"tran 1n {END:g}n 0 {STEP_CAP:g}n",
        "let half = v(vdd)[0]/2",
        "let last = length(time) - 1",
        "",
    ]

    # start state, since a failed operating point silently drops the .ic lines
    lines += ["* cells and pulse generator at their start state", "let start_errors = (v(xpulse.run)[0] gt half)"]
    for instance, states, _ in PAIR_WRITE_STATES:
        for row, state in enumerate(states):
            test = "lt" if state else "gt"
            lines.append(f"let start_errors = start_errors + (v({instance}.xc{row}.q)[0] {test} half)")
    lines += ["print start_errors", ""]

    # write timing, WL 50% to the crossing of Q and QB
    lines += [
        "* write timing",
        "meas tran t_wl when v(wl0)=half rise=1",
        "meas tran t_wl_end when v(wl0)=half fall=1",
        "meas tran t_flip1 when v(xa.xc0.q)=v(xa.xc0.qb) cross=1",
        "meas tran t_flip0 when v(xb.xc0.q)=v(xb.xc0.qb) cross=1",
        "let write1_ns = (t_flip1 - t_wl)*1e9",
        "let write0_ns = (t_flip0 - t_wl)*1e9",
        *extreme("write_ns", ["write1_ns", "write0_ns"], True),
        "",
        "* write slack, word line fall less the flip completed to 90%",
        "let done_hi = 1.8*half",
        "let done_lo = 0.2*half",
    ]
    for instance, value in WRITTEN.items():
        level, edge = ("done_hi", "rise") if value else ("done_lo", "fall")
        lines.append(f"meas tran t_done_{instance} when v({instance}.xc0.q)={level} {edge}=1")
    lines += extreme("t_done", [f"t_done_{instance}" for instance in WRITTEN], True)
    lines += [
        "let write_slack_ns = (t_wl_end - t_done)*1e9",
        "print write1_ns write0_ns write_ns write_slack_ns",
        "",
    ]

    # neighbours that hold the old value of the written cell
    window = f"from=0 to={READ_EDGE - 1:g}n"
    lines += ["* neighbour margin during the write, V(QB) - V(Q) for a held 0 and the reverse for a held 1"]
    margins = []
    for instance, row, old in held_neighbours():
        cell = f"{instance}.xc{row}"
        label = f"{instance}{row}"
        if old == 0:
            lines.append(f"let diff = v({cell}.qb) - v({cell}.q)")
            lines.append(f"meas tran peak_{label} max v({cell}.q) {window}")
        else:
            lines.append(f"let diff = v({cell}.q) - v({cell}.qb)")
            lines.append(f"meas tran peak_{label} min v({cell}.q) {window}")
        lines.append(f"meas tran margin_{label} min diff {window}")
        margins.append(f"margin_{label}")
    lines += extreme("margin", margins, False)
    lines += [
        "let neighbour_margin_mv = 1000*margin",
        "print neighbour_margin_mv",
        "",
    ]

    # half-selected cells on the written row
    # Their bitline floats during the word line (precharge, driver and mux leg
    # off), and a cell holding 0 discharges it within a few ns, so the static
    # read SNM with WLB on and the bitline held at VDD overstates the stress.
    # The cell's own peak Q against the floating bitline is what it sees.
    lines += ["* peak Q of each half-selected cell on the written row, against its floating bitline"]
    for instance, row, held in half_selected():
        extreme_of = "min" if held else "max"
        lines.append(f"meas tran peak_{instance}{row} {extreme_of} v({instance}.xc{row}.q) {window}")
    lines.append("")

    # read back of the written cells of the two pairs, and the latch pulse
    lines += [
        "* read of the written cells, LAT's start less SO's crossing",
        "meas tran t_lat when v(lat)=half rise=1",
        "meas tran t_lat_end when v(lat)=half fall=1",
        f"meas tran t_sense when v(sob)=half rise=1 td={READ_EDGE:g}n",
        "let read_slack_ns = (t_lat - t_sense)*1e9",
        "let lat_width_ns = (t_lat_end - t_lat)*1e9",
        f"meas tran lat_peak max v(lat) from={READ_EDGE:g}n to={END:g}n",
        "let lat_peak_pct = 100*lat_peak/v(vdd)[0]",
        "meas tran so_a find v(soa) when v(lat)=half fall=1",
        "meas tran so_b find v(sob) when v(lat)=half fall=1",
        "let read_errors = (so_a gt half) + (so_b lt half)",
        "print read_slack_ns lat_width_ns lat_peak_pct read_errors",
        "",
    ]

    # unaccessed cells at the end, written cells against their new value
    flips = []
    for instance, states, _ in PAIR_WRITE_STATES:
        for row in ROWS:
            if instance in WRITTEN and row == 0:
                continue
            test = "lt" if states[row] else "gt"
            flips.append(f"(v({instance}.xc{row}.q)[last] {test} half)")
    lines += ["* unaccessed cells that changed, and written cells that did not", "let flips = 0"]
    lines += [f"let flips = flips + {term}" for term in flips]
    lines += ["let write_errors = start_errors"]
    for instance, value in WRITTEN.items():
        test = "lt" if value else "gt"
        lines.append(f"let write_errors = write_errors + (v({instance}.xc0.q)[last] {test} half)")
    lines += ["print flips write_errors", ""]

    # flip level of every forced cell on its own devices
    lines += [
        "* flip level of each neighbour and half-selected cell: the Q at which its restoring",
        "* current changes sign, with a written column's drooping rail held at the write's extreme",
    ]
    for instance, value in WRITTEN.items():
        rail, extreme_of = ("vgnd", "max") if value else ("vvdd", "min")
        lines += [
            f"meas tran droop_{instance} {extreme_of} v({instance}.{rail}) {window}",
            f"alter vhold_{instance} dc = droop_{instance}",
        ]
    lines += ["alter vgforce dc = 1"]
    lines += [f"alter rq_{instance}{row} 1" for instance, row, _ in forced_cells()]
    lines += [
        "* clock and write enable low from the start",
        "alter @vclk[pwl] = [ 0 0 1 0 ]",
        "alter @vwe[pwl] = [ 0 0 1 0 ]",
        f"tran {Q_STEP_CAP_US:g}u {Q_RAMP_US:g}u 0 {Q_STEP_CAP_US:g}u",
    ]
    margins = {}
    for instance, row, old in forced_cells():
        label = f"{instance}{row}"
        if old == 0:
            lines.append(f"meas tran flip_{label} find v(q0sweep) when i(vq_{label})=0 fall=last")
            margins[label] = f"(flip_{label} - tran1.peak_{label})"
        else:
            lines.append(f"meas tran flip_{label} find v(q1sweep) when i(vq_{label})=0 rise=last")
            margins[label] = f"(tran1.peak_{label} - flip_{label})"
    lines += extreme("q_margin", [margins[f"{instance}{row}"] for instance, row, _ in held_neighbours()], False)
    lines += extreme("half_margin", [margins[f"{instance}{row}"] for instance, row, _ in half_selected()], False)
    lines += [
        "let neighbour_q_margin_mv = 1000*q_margin",
        "let half_select_q_margin_mv = 1000*half_margin",
        "print neighbour_q_margin_mv half_select_q_margin_mv",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    """Write the deck, or with --check only report whether it differs."""
    path = HERE / "pair_write.sp"
    text = pair_write()
    if "--check" in argv:
        if not path.exists() or path.read_text() != text:
            print("out of date: pair_write.sp")
            return 1
        return 0
    path.write_text(text)
    print(f"wrote {path.relative_to(HERE.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
