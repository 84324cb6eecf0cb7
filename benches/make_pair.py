#!/usr/bin/env python3
"""pair_write deck writer"""

import sys
from pathlib import Path

from make_decks import ROWS, cell_ic, checkerboard, extreme

HERE = Path(__file__).resolve().parent
NOTICE = "* Written by benches/make_pair.py; edit that script, not this deck."


WORD_LINES = "wl0 " + " ".join(["lo"] * 15) + " wlb0 " + " ".join(["hi"] * 15)

PAIR_WRITE_CIRCUIT = f"""\
.param assist=1

* A shunt of 1 TOhm on every node lets the operating point converge in every
* mismatch sample at the cold corners, where it failed in about 1 in 30.
.option rshunt=1e12

* supply
vdd vdd 0 {{vdd}}

* clock, a write edge at 1 ns and a read edge at 21 ns
* Ideal sources feed kit buffers, so every line sees a real driver.
vclk clk_in 0 pwl(0 0 1n 0 1.1n {{vdd}} 11n {{vdd}} 11.1n 0 21n 0 21.1n {{vdd}} 31n {{vdd}} 31.1n 0)
vwe  we_in  0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0)
xbclk clkg clk_in vdd 0 sg13g2_buf_4
xbwe  wef  we_in  vdd 0 sg13g2_buf_1

* timing, and row 0 driven from the word-line window
* The row decoder's own timing is covered by wl_timing. Here only the window's
* width matters, so kit buffers stand in for the selected row's driver.
xtie_hi hi vdd 0 sg13g2_tiehi
xtie_lo lo vdd 0 sg13g2_tielo
xpulse clkg wef preb wlen wcol lat vdd 0 pulse_gen
xbwl  wl0  wlen vdd 0 sg13g2_buf_4
xbwlb wlb0 wlen vdd 0 sg13g2_inv_4
xcwl  wl0  0 cparasitic c=16f
xcwlb wlb0 0 cparasitic c=16f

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

* wire loads of the lines across 16 columns of 5 um
xcpre preb 0 cparasitic c=16f
xcws  ws   0 cparasitic c=16f
xcwsb wsb  0 cparasitic c=16f
xclat lat  0 cparasitic c=16f

* pairs
* xa and xah form one pair, xb and xbh another; xc and xd stand alone.
xa  {WORD_LINES} preb ws wsb hi hi lo as0 as1 asb0 asb1 sna soa vdd 0 slice
xah {WORD_LINES} preb lo hi hi lo hi as0 as1 asb0 asb1 sna soa vdd 0 slice
xb  {WORD_LINES} preb ws wsb lo hi lo as0 as1 asb0 asb1 snb sob vdd 0 slice
xbh {WORD_LINES} preb lo hi lo lo hi as0 as1 asb0 asb1 snb sob vdd 0 slice
xc  {WORD_LINES} preb ws wsb hi hi lo as0 as1 asb0 asb1 snc soc vdd 0 slice
xd  {WORD_LINES} preb ws wsb lo hi lo as0 as1 asb0 asb1 snd sod vdd 0 slice

""" + """
* neighbour replicas
* Each is a closed cell on rails of its own, which one sweep after the
* transient moves to find the level at which a neighbour holding the old value
* loses it. The sweep starts where only the held state is stable (xr0 with
* VVDD at 0.25 V, xr1 with VGND at 0.5 V), so no guess can start it in the
* other state.
* The replicas have a supply of their own, so that the rest of the deck can be
* switched off for the sweep and its operating point is trivial.
vddr vddr 0 {vdd}
xr0 vddr 0 vddr rvdd0 rgnd0 vddr 0 bitcell
xr1 vddr 0 vddr rvdd1 rgnd1 vddr 0 bitcell
vsweep sweep 0 0
brvdd0 rvdd0 0 v = min({vdd}, 0.25 + 5*v(sweep))
brgnd0 rgnd0 0 v = max(0, v(sweep) - 0.2)
brgnd1 rgnd1 0 v = max(0, 0.5 - 5*v(sweep))
brvdd1 rvdd1 0 v = max(0, min({vdd}, {vdd} + 0.2 - v(sweep)))
.nodeset v(xpulse.run)=0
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


def pair_write():
    lines = ["* pair_write: column writes with neighbours at the old value, then a read", NOTICE, "", PAIR_WRITE_CIRCUIT]

    # initial states
    lines.append("* start states")
    for instance, states, comment in PAIR_WRITE_STATES:
        lines += [f"* {comment}"] + cell_ic(instance, states)

    # analysis
    nodes = ["vdd", "wl0", "lat", "soa", "sob", "xa.vgnd", "xb.vvdd", "xr0.q", "xr0.qb", "xr1.q", "xr1.qb", "rgnd0", "rvdd1", "vddr"]
    for instance, states, _ in PAIR_WRITE_STATES:
        nodes += [f"{instance}.xc{row}.{node}" for row in ROWS for node in ("q", "qb")]
    lines += ["", "* analysis", ".control"]
    lines += [f"save {' '.join(nodes[start:start + 8])}" for start in range(0, len(nodes), 8)]
    lines += ["tran 200p 40n", "let half = v(vdd)[0]/2", "let last = length(time) - 1", ""]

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
    lines += ["* neighbour margin during the write, V(QB) - V(Q) for a held 0 and the reverse for a held 1"]
    margins, peaks, lows = [], [], []
    for instance, states, _ in PAIR_WRITE_STATES:
        if instance not in WRITTEN:
            continue
        old = 1 - WRITTEN[instance]
        for row in ROWS[1:]:
            if states[row] != old:
                continue
            cell = f"{instance}.xc{row}"
            label = f"{instance}{row}"
            if old == 0:
                lines.append(f"let diff = v({cell}.qb) - v({cell}.q)")
                lines.append(f"meas tran peak_{label} max v({cell}.q) from=0 to=20n")
                peaks.append(f"peak_{label}")
            else:
                lines.append(f"let diff = v({cell}.q) - v({cell}.qb)")
                lines.append(f"meas tran low_{label} min v({cell}.q) from=0 to=20n")
                lows.append(f"low_{label}")
            lines.append(f"meas tran margin_{label} min diff from=0 to=20n")
            margins.append(f"margin_{label}")
    lines += extreme("margin", margins, False) + extreme("q_peak", peaks, True) + extreme("q_low", lows, False)
    lines += [
        "let neighbour_margin_mv = 1000*margin",
        "meas tran peak_vgnd max v(xa.vgnd) from=0 to=20n",
        "meas tran low_vvdd min v(xb.vvdd) from=0 to=20n",
        "print neighbour_margin_mv",
        "",
    ]

    # read back of the written cells of the two pairs
    lines += [
        "* read of the written cells, LAT's start less SO's crossing",
        "meas tran t_lat when v(lat)=half rise=1",
        "meas tran t_sense when v(sob)=half rise=1 td=21n",
        "let read_slack_ns = (t_lat - t_sense)*1e9",
        "meas tran so_a find v(soa) when v(lat)=half fall=1",
        "meas tran so_b find v(sob) when v(lat)=half fall=1",
        "let read_errors = (so_a gt half) + (so_b lt half)",
        "print read_slack_ns read_errors",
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
    lines += ["let write_errors = 0"]
    for instance, value in WRITTEN.items():
        test = "lt" if value else "gt"
        lines.append(f"let write_errors = write_errors + (v({instance}.xc0.q)[last] {test} half)")
    lines += ["print flips write_errors", ""]

    # static flip level of a neighbour against its own drooped rail
    lines += [
        "* flip level of a replica neighbour: its Q at the last 10 mV step before I2 switches,",
        "* swept until the rail has passed every state, so that the switch is always found",
        "alter vdd dc=0",
        "dc vsweep 0 0.95 0.01",
        "let half_dc = 0.5*v(vddr)",
        "meas dc sweep_flip0 when v(xr0.qb)=half_dc fall=1",
        "meas dc sweep_flip1 when v(xr1.qb)=half_dc rise=1",
        "let sweep_kept0 = sweep_flip0 - 0.01",
        "let sweep_kept1 = sweep_flip1 - 0.01",
        "meas dc q_flip0 find v(xr0.q) at=sweep_kept0",
        "meas dc q_flip1 find v(xr1.q) at=sweep_kept1",
        "meas dc rail_flip0 find v(rgnd0) at=sweep_flip0",
        "meas dc rail_flip1 find v(rvdd1) at=sweep_flip1",
        "setplot tran1",
        "let margin_held0 = dc1.q_flip0 - q_peak",
        "let margin_held1 = q_low - dc1.q_flip1",
        *extreme("q_margin", ["margin_held0", "margin_held1"], False),
        "let neighbour_q_margin_mv = 1000*q_margin",
        "print neighbour_q_margin_mv",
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
