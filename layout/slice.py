# ilistor column slice layout

import collections
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELLS = 16
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "NWell": (31, 0)}

# spacings in um, each at or a little over the kit's rule
GAP = 0.21          # active to active in the cell
ROW_GAP = 0.30      # active to active in the periphery, so that neighbouring stubs clear
WELL = 0.31         # NWell around P+ and to N+
EDGE = 0.32         # slice edge to the first active, keeps the PMOS wells inside
RAIL = 0.26         # Metal1 line that lands a contact or via
SPACE = 0.18        # Metal1 to Metal1
PITCH = RAIL + SPACE
TOP_MARGIN = 0.55   # row above to the first track centre, clear of its poly ends
BOTTOM_MARGIN = 0.35
CHANNEL_MIN = 1.30  # keeps two NWells across a channel apart
NBL_STEP = 2.80     # ntap to ntap in y, for 1.5 um between their nBuLay
VIA = 0.50          # stacked via to Metal2 or Metal3 of another net
DUMMY = 1.20

# periphery rows from the array down, N devices left of P devices, ptap1 a substrate tie
ROWS = [["XWN", "XWP", "XPRE"], ["XMN", "XMP"], ["ptap1", "XSN", "XSP"],
        ["XFGN1", "XFGN2", "XFGP1", "XFGP2"], ["XHGN1", "XHGN2", "XHGP1", "XHGP2"],
        ["XFS", "XHS"], ["XFA1", "XFW"], ["XHW", "XHA1"], ["XFA0"], ["XHA0"]]

# Each tapped select line has a crossing partner in its channel, and the odd
# column taps the partner's track, so that abutted slices alternate between
# the two pairs. DIN, SN and SO reach the edge between the pair's columns.
PARTNERS = {"WSEL": "WSELX", "WSELB": "WSELXB", "SEL": "SELX", "SELB": "SELXB"}
CROSSING = {"PREB", "ASSIST0", "ASSIST1", "ASSISTB0", "ASSISTB1", "VDD", "VSS", *PARTNERS, *PARTNERS.values()}
SHARED = {"DIN", "SN", "SO"}

# macro nets of the even column's select tracks, for the pair's labels
PAIR_NETS = {"WSEL": "WSEL0", "WSELB": "WSEL0B", "WSELX": "WSEL1", "WSELXB": "WSEL1B",
             "SEL": "SEL0", "SELB": "SEL0B", "SELX": "SEL1", "SELXB": "SEL1B"}

Device = collections.namedtuple("Device", "name kind nets w l ng")
DEVICE = re.compile(r"(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np])mos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)")
PTAP = Device("ptap1", "t", ("VSS",) * 4, 1.0, 0.78, 1)
NTAP = Device("ntap1", "w", ("VDD",) * 4, 1.0, 0.78, 1)


# read the sizes from the schematic
def read_spice(*paths):
    devices, ports, calls, inside = {}, {}, collections.defaultdict(list), None
    for path in paths:
        for line in open(os.path.join(ROOT, path)):
            words = line.split()
            if words[:1] == [".subckt"]:
                inside = words[1]
                ports[inside], devices[inside] = words[2:], {}
            elif match := DEVICE.match(line):
                devices[inside][match[1]] = Device(match[1], match[6], match.group(2, 3, 4, 5),
                                                   float(match[7]), float(match[8]), int(match[9]))
            elif words and words[0][0] in "xX" and inside:
                calls[inside].append(words)
    return devices, ports, calls


DEVICES, PORTS, CALLS = read_spice("spice/bitcell.sp", "spice/slice.sp")
CELL = DEVICES["bitcell_access"] | DEVICES["bitcell_forward"]
PERIPHERY = dict(DEVICES["slice"], ptap1=PTAP)
for call in CALLS["slice"]:
    if DEVICES.get(call[-1]) and call[-1] != "bitcell":
        names = dict(zip(PORTS[call[-1]], call[1:-1]))
        for device in DEVICES[call[-1]].values():
            PERIPHERY[device.name] = device._replace(nets=tuple(names.get(net, net) for net in device.nets))

layout = db.Layout()
layout.dbu = 0.001
top, labels = None, []
INDEX = {name: layout.layer(*number) for name, number in LAYERS.items()}
made = {}


# make each PCell variant once, one at a time
def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in made:
        made[key] = layout.create_cell(name, "SG13_dev", params)
    return made[key]


def boxes(cell, layer):
    return sorted({(round(shape.dbox.left, 3), round(shape.dbox.bottom, 3), round(shape.dbox.right, 3),
                    round(shape.dbox.top, 3)) for shape in cell.shapes(INDEX[layer]).each() if shape.is_box()})


def rect(layer, x0, y0, x1, y1):
    top.shapes(INDEX[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


VIAS = {"poly": dict(b_layer="GatPoly", t_layer="Metal1"), "via1": dict(b_layer="Metal1", t_layer="Metal2"),
        "via2": dict(b_layer="Metal2", t_layer="Metal3"), "via3": dict(b_layer="Metal1", t_layer="Metal3")}


def via(kind, x, y, across=False):
    top.insert(db.DCellInstArray(pcell("via_stack", vn_columns=1, vn_rows=1, **VIAS[kind]).cell_index(), db.DTrans(x, y)))
    if kind == "via3":
        # The stack's own Metal2 is under the minimum area.
        if across:
            rect("Metal2", x - 0.37, y - 0.10, x + 0.37, y + 0.10)
        else:
            rect("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def label(net, x0, y0, x1, y1, metal=8):
    labels.append((net, x0, y0, x1, y1, metal))
    top.shapes(layout.layer(metal, 2)).insert(db.DBox(x0, y0, x1, y1))
    top.shapes(layout.layer(metal, 25)).insert(db.DText(net, (x0 + x1) / 2, (y0 + y1) / 2))


class Part:
    """A transistor or tap PCell whose active area starts at (x, y), with its terminals."""

    def __init__(self, device, x, y):
        if device.kind in "tw":
            self.cell = pcell(device.name, w=f"{device.w:g}u", l=f"{device.l:g}u")
        else:
            self.cell = pcell(device.kind + "mos", w=f"{device.w:g}u", l=f"{device.l:g}u", ng=device.ng)
        active = self.cell.dbbox_per_layer(INDEX["Activ"])
        self.dx, self.dy = x - active.left, y - active.bottom
        self.x1, self.y1 = x + active.width(), y + active.height()
        gates = [self.move(box) for box in boxes(self.cell, "GatPoly")]
        self.gates = [box for number, box in enumerate(gates) if box not in gates[:number]]
        if device.kind in "tw":
            metal = self.cell.dbbox_per_layer(INDEX["Metal1"])
            self.strips = [self.move((metal.left, metal.bottom, metal.right, metal.top))]
        else:
            self.strips = [self.move(box) for box in boxes(self.cell, "Metal1")]
        drain, self.gate, source, _ = device.nets
        # Strips alternate between the terminals, with the source outermost on even finger counts.
        self.nets = [drain if (number + device.ng) % 2 else source for number in range(len(self.strips))]

    def move(self, box):
        return (box[0] + self.dx, box[1] + self.dy, box[2] + self.dx, box[3] + self.dy)

    def draw(self):
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.dx, self.dy)))
        return self


def size(device):
    part = Part(device, 0, 0)
    return part.x1, part.y1


# size the bit cell from its devices
TN, TP, N1, P1, N2, P2 = (CELL[name] for name in ("XMTN", "XMTP", "XMN1", "XMP1", "XMN2", "XMP2"))
for device in (TN, TP, N1, P1, N2, P2):
    if device.ng != 1:
        raise SystemExit(f"layout/slice.py draws the bit cell with single fingers, and {device.name} has ng={device.ng}")
TAP_WIDTH, TAP_HEIGHT = size(PTAP)
X_TG = EDGE
X_I1 = X_TG + max(size(TN)[0], size(TP)[0]) + GAP
X_I2 = X_I1 + max(size(N1)[0], size(P1)[0]) + GAP
I2_END = X_I2 + max(size(N2)[0], size(P2)[0])

WL_Y = 0.25
N_BOTTOM = WL_Y + RAIL / 2 + SPACE
N_TOP = N_BOTTOM + max(size(TN)[1], size(N1)[1], size(N2)[1], TAP_HEIGHT)
# Q and QB tracks, each gate contact 0.19 um clear of the strips above and below it
Q_Y = N_TOP + 0.27
QB_Y = Q_Y + 0.40
P_BOTTOM = QB_Y + 0.27
P_TOP = P_BOTTOM + max(size(TP)[1], size(P1)[1], size(P2)[1], TAP_HEIGHT)
VSS_Y, VDD_Y = N_BOTTOM + 0.15, P_TOP - 0.15
WLB_Y = P_TOP + SPACE + RAIL / 2
HEIGHT = WLB_Y + WL_Y
ARRAY_TOP = DUMMY + CELLS * HEIGHT


def cell_parts(y):
    """The transmission gate at the left, I1 drains facing it and I2 mirrored about the cell centre."""
    n_top, p_bottom = y + N_TOP, y + P_BOTTOM
    return (Part(TN, X_TG, n_top - size(TN)[1]), Part(TP, X_TG, p_bottom),
            Part(N1, X_I1, n_top - size(N1)[1]), Part(P1, X_I1, p_bottom),
            Part(N2, I2_END - size(N2)[0], n_top - size(N2)[1]), Part(P2, I2_END - size(P2)[0], p_bottom))


def centre(box):
    return (box[0] + box[2]) / 2


tn, tp, n1, p1, n2, p2 = cell_parts(0)
SPINES = {"BL": centre(tn.strips[0]), "VGND": centre(n1.strips[1]), "VVDD": I2_END + 0.30}

# place the periphery rows in x
if missing := set(PERIPHERY) - {name for names in ROWS for name in names}:
    raise SystemExit(f"layout/slice.py: no periphery row holds {', '.join(sorted(missing))}")
rows = []
for names in ROWS:
    x, row, previous = EDGE, [], ""
    for device in sorted((PERIPHERY[name] for name in names), key=lambda device: "tnp".index(device.kind)):
        if previous in ("t", "n") and device.kind == "p":
            x += 2 * WELL - ROW_GAP
        row.append((device, x))
        x += size(device)[0] + ROW_GAP
        previous = device.kind
    rows.append(row)
WIDTH_DEVICES = max(I2_END, *(x + size(device)[0] for row in rows for device, x in row))

# collect each channel's nets, the drains of the row above and the gates of the row below
channels = [set(SPINES)] + [set() for _ in rows]
for number, row in enumerate(rows):
    for device, _ in row:
        if device.kind != "t":
            channels[number].add(device.nets[1])
        channels[number + 1].update((device.nets[0], device.nets[2]))
JUMPERS = {net for nets in channels for net in nets
           if net not in ("VDD", "VSS") and sum(net in nets for nets in channels) > 1}
if tapped := JUMPERS & set(PARTNERS):
    raise SystemExit(f"layout/slice.py swaps select tracks within one channel, and {', '.join(sorted(tapped))} spans several")

# add each tapped select line's partner to its channel
for nets in channels:
    nets.update(PARTNERS[net] for net in set(nets) & set(PARTNERS))

# stack channels and rows from the array down, jumper landings lowest so that fewer stubs pass them
track_y, row_bottoms, y, ntap_above = {}, [], -TOP_MARGIN, None
for number, nets in enumerate(channels):
    for index, net in enumerate(sorted(nets, key=lambda net: (net in JUMPERS, net))):
        track_y[number, net] = y - index * PITCH
    low = min(y - max(len(nets) - 1, 0) * PITCH - BOTTOM_MARGIN, y + TOP_MARGIN - CHANNEL_MIN)
    if number == len(rows):
        break
    base = low - max([size(device)[1] for device, _ in rows[number]] + [TAP_HEIGHT])
    ntap = any(device.kind == "p" for device, _ in rows[number])
    if ntap and ntap_above is not None:
        base = min(base, ntap_above - NBL_STEP)
    row_bottoms.append(base)
    ntap_above = base if ntap else None
    y = base - TOP_MARGIN
BOTTOM = low - 0.10

# find the periphery's terminals
parts, stubs, risers = [], [], []
for number, row in enumerate(rows):
    for device, x in row:
        part = Part(device, x, row_bottoms[number])
        parts.append(part)
        risers.extend((number, part.gate, gate) for gate in part.gates)
        stubs.extend((number + 1, net, strip) for strip, net in zip(part.strips, part.nets))


# Another net needs the spacing, and the same net the same column, so that vias never overlap in part.
def clear(net, box, taken, space=0.21):
    return all(other == net and abs(box[0] + box[2] - far[0] - far[2]) < 1e-6 or box[0] >= far[2] + space or
               far[0] >= box[2] + space or box[1] >= far[3] + space or far[1] >= box[3] + space
               for other, far in taken)


def place_jumpers(limit):
    """A Metal3 column for each net that spans channels, in a column of its own stubs where one is free."""
    taken2, taken3, places = [], [], {}
    for number, net, strip in stubs:
        taken2.append((net, (centre(strip) - 0.145, track_y[number, net] - 0.10, centre(strip) + 0.145, strip[1] + 0.21)))
    for net, x in SPINES.items():
        taken2.append((net, (x - 0.145, track_y[0, net] - 0.25, x + 0.145, track_y[0, net] + 0.25)))
        taken3.append((net, (x - 0.145, track_y[0, net] - 0.10, x + 0.145, ARRAY_TOP)))
    grid = [EDGE + 0.15 + 0.05 * step for step in range(int((limit - EDGE) / 0.05))]
    for net in sorted(JUMPERS, key=lambda net: (-len(spans[net]), spans[net][0] - spans[net][-1], net)):
        levels = [track_y[number, net] for number in spans[net]]
        own = sorted({centre(strip) for number, name, strip in stubs if name == net and number in spans[net]})
        own += [SPINES[net]] if net in SPINES else []
        wanted = SPINES.get(net, sum(own) / len(own) if own else WIDTH_DEVICES / 2)
        for x in sorted(own, key=lambda x: abs(x - wanted)) + sorted(grid, key=lambda x: abs(x - wanted)):
            line = (x - 0.145, min(levels) - 0.10, x + 0.145, max(levels) + 0.10)
            pads = [(x - 0.145, level - 0.25, x + 0.145, level + 0.25) for level in levels]
            if clear(net, line, taken3) and all(clear(net, pad, taken2) for pad in pads):
                places[net] = x
                taken3.append((net, line))
                taken2.extend((net, pad) for pad in pads)
                break
        else:
            return None
    return places


# widen the slice only when the jumpers need room
spans = {net: [number for number, nets in enumerate(channels) if net in nets] for net in JUMPERS}
extra = 0.0
while (places := place_jumpers(WIDTH_DEVICES + extra)) is None:
    extra += 0.5
    if extra > 5:
        raise SystemExit("layout/slice.py: the jumpers find no columns even 5 um beyond the devices")
X_STRAP = max(WIDTH_DEVICES + extra, SPINES["VVDD"] + 0.30) + 0.45
VSS_X, VDD_X = X_STRAP + 0.22, X_STRAP + 0.78
WIDTH = X_STRAP + TAP_WIDTH + 0.35


def draw_cell(y, row):
    """One bit cell with its bottom at y: WL, N row under VSS, the Q and QB tracks, P row under VDD, WLB."""
    n_top, p_bottom = y + N_TOP, y + P_BOTTOM
    tn, tp, n1, p1, n2, p2 = (part.draw() for part in cell_parts(y))

    # run the word lines (Metal1) and supplies (Metal2) across the slice
    for level in (WL_Y, WLB_Y):
        rect("Metal1", 0, y + level - RAIL / 2, WIDTH, y + level + RAIL / 2)
    for level in (VSS_Y, VDD_Y):
        rect("Metal2", 0, y + level - 0.12, WIDTH, y + level + 0.12)
    label(f"WL{row}", EDGE, y + WL_Y - RAIL / 2, EDGE + 0.4, y + WL_Y + RAIL / 2)
    label(f"WLB{row}", EDGE, y + WLB_Y - RAIL / 2, EDGE + 0.4, y + WLB_Y + RAIL / 2)

    # contact the word lines
    gate = tn.gates[0]
    rect("GatPoly", gate[0], y + WL_Y - 0.15, gate[2], gate[1] + 0.01)
    via("poly", centre(gate), y + WL_Y)
    gate = tp.gates[0]
    rect("GatPoly", gate[0], gate[3] - 0.01, gate[2], y + WLB_Y + 0.15)
    via("poly", centre(gate), y + WLB_Y)

    # join each inverter's gates across the gap
    middle = y + (Q_Y + QB_Y) / 2
    for lower, upper in ((n1, p1), (n2, p2)):
        low, high = lower.gates[0], upper.gates[0]
        rect("GatPoly", low[0], low[3] - 0.01, low[2], middle + 0.10)
        rect("GatPoly", high[0], middle - 0.10, high[2], high[1] + 0.01)
        rect("GatPoly", min(low[0], high[0]), middle - 0.10, max(low[2], high[2]), middle + 0.10)

    # contact the inverter gates from the cell centre
    qb_contact, q_contact = p1.gates[0][2] + 0.10, n2.gates[0][0] - 0.10
    rect("GatPoly", p1.gates[0][0], y + QB_Y - 0.15, qb_contact + 0.15, y + QB_Y + 0.15)
    rect("GatPoly", q_contact - 0.15, y + Q_Y - 0.15, n2.gates[0][2], y + Q_Y + 0.15)
    via("poly", qb_contact, y + QB_Y)
    via("poly", q_contact, y + Q_Y)

    # connect Q: gate drains, I1 drains and I2's gate
    left, right = min(tn.strips[1][0], tp.strips[1][0]), max(tn.strips[1][2], tp.strips[1][2])
    rect("Metal1", left, n_top - 0.05, right, p_bottom + 0.05)
    rect("Metal1", left, y + Q_Y - 0.08, q_contact + 0.13, y + Q_Y + 0.08)
    rect("Metal1", tn.strips[1][0], max(tn.strips[1][1], n1.strips[0][1], n_top - 0.30), n1.strips[0][2], n_top)
    rect("Metal1", tp.strips[1][0], p_bottom, p1.strips[0][2], min(tp.strips[1][3], p1.strips[0][3], p_bottom + 0.30))

    # connect QB: I2 drains and I1's gate
    left, right = min(n2.strips[1][0], p2.strips[1][0]), max(n2.strips[1][2], p2.strips[1][2])
    rect("Metal1", left, n_top - 0.05, right, p_bottom + 0.05)
    rect("Metal1", qb_contact - 0.13, y + QB_Y - 0.08, right, y + QB_Y + 0.08)

    # take BL across the gap to its spine
    strip = tn.strips[0]
    rect("Metal1", strip[0], n_top - 0.05, strip[2], p_bottom + 0.05)
    via("via3", SPINES["BL"], (n_top + p_bottom) / 2)

    # take VGND from the top of I1's pull-down, clear of VSS
    via("via3", SPINES["VGND"], n_top - 0.25, across=True)

    # take VVDD from I1's pull-up on Metal2 to a spine away from VGND
    strip = p1.strips[1]
    level = strip[1] + 0.105
    via("via1", centre(strip), level)
    rect("Metal2", centre(strip) - 0.145, level - 0.10, SPINES["VVDD"], level + 0.10)
    via("via2", SPINES["VVDD"], level)

    # tie I2's sources and the wells to the supplies
    for strip, level in ((n2.strips[0], VSS_Y), (Part(PTAP, X_STRAP, y + N_BOTTOM).draw().strips[0], VSS_Y),
                         (p2.strips[0], VDD_Y), (Part(NTAP, X_STRAP, p_bottom).draw().strips[0], VDD_Y)):
        rect("Metal1", strip[0], min(strip[1], y + level - 0.105), strip[2], max(strip[3], y + level + 0.105))
        via("via1", centre(strip), y + level)

    # strap the supplies and draw the NWell
    via("via2", VSS_X, y + VSS_Y)
    via("via2", VDD_X, y + VDD_Y)
    rect("NWell", 0, p_bottom - WELL, WIDTH, y + P_TOP + WELL)


def draw_dummy(y, low):
    """Poly lines in the cell's gate positions beyond one end of the array, tied to VSS."""
    rail = y + 0.33 if low else y + DUMMY - 0.33
    rect("Metal1", 0, rail - RAIL / 2, WIDTH, rail + RAIL / 2)
    via("via3", VSS_X, rail)
    for part in cell_parts(y)[::2]:
        gate = part.gates[0]
        rect("GatPoly", gate[0], y + 0.10, gate[2], y + DUMMY - 0.10)
        rect("GatPoly", centre(gate) - 0.15, rail - 0.15, centre(gate) + 0.15, rail + 0.15)
        via("poly", centre(gate), rail)


def draw_periphery(tracks, odd):
    # draw the transistors, taps and wells
    for part in parts:
        part.draw()
    for number, row in enumerate(rows):
        base, kinds = row_bottoms[number], {device.kind for device, _ in row}
        if "p" in kinds:
            strip = Part(NTAP, X_STRAP, base).draw().strips[0]
            via("via3", VDD_X, (strip[1] + strip[3]) / 2)
            # The well covers the PMOS only, since a well over 3 um across grows an nBuLay of its own.
            first = min(x for device, x in row if device.kind == "p")
            high = max([size(device)[1] for device, _ in row if device.kind == "p"] + [TAP_HEIGHT])
            rect("NWell", first - WELL if kinds - {"p"} else 0, base - WELL, WIDTH, base + high + WELL)
        elif "t" not in kinds:
            strip = Part(PTAP, X_STRAP, base).draw().strips[0]
            via("via3", VSS_X, (strip[1] + strip[3]) / 2)

    # draw the jumpers between channels
    points = collections.defaultdict(list)
    for number, net, strip in stubs:
        points[number, net].append(centre(strip))
    for number, net, gate in risers:
        points[number, net].append(centre(gate))
    for net, x in SPINES.items():
        points[0, net].append(x)
    for net, x in places.items():
        levels = [tracks[number, net] for number in spans[net]]
        rect("Metal3", x - 0.10, min(levels), x + 0.10, max(levels))
        for number, level in zip(spans[net], levels):
            via("via3", x, level)
            points[number, net].append(x)

    # draw the tracks, the crossing lines over the whole width and the pair's own nets to its middle
    labelled = set()
    to_edge = {(min(number for number, name in tracks if name == net), net) for net in SHARED}
    for (number, net), y in tracks.items():
        if net in CROSSING:
            x0, x1 = 0, WIDTH
        else:
            x0, x1 = min(points[number, net]) - 0.2, max(points[number, net]) + 0.2
        if (number, net) in to_edge:
            x0, x1 = (0, x1) if odd else (x0, WIDTH)
        rect("Metal1", x0, y - RAIL / 2, x1, y + RAIL / 2)
        if net in ("VSS", "VDD"):
            via("via3", VSS_X if net == "VSS" else VDD_X, y)
        elif (net in CROSSING or net in SHARED) and net not in labelled:
            labelled.add(net)
            label(net, x0 + 0.1, y - RAIL / 2, x0 + 0.5, y + RAIL / 2)

    # take the gates up and the drains and sources down
    for number, net, gate in risers:
        y = tracks[number, net]
        rect("GatPoly", gate[0], gate[3] - 0.01, gate[2], y + 0.15)
        via("poly", centre(gate), y)
    for number, net, strip in stubs:
        x, y = centre(strip), tracks[number, net]
        # Short strips of narrow devices need the via's Metal1 grown to the minimum area.
        rect("Metal1", x - 0.145, strip[1] - 0.10, x + 0.145, strip[1] + 0.31)
        via("via1", x, strip[1] + 0.105)
        via("via1", x, y)
        rect("Metal2", x - 0.10, y, x + 0.10, strip[1] + 0.105)

    # bring the spines down to their tracks
    for net, x in SPINES.items():
        rect("Metal3", x - 0.10, tracks[0, net], x + 0.10, ARRAY_TOP)
        via("via3", x, tracks[0, net])


def draw_slice(name, odd):
    """One column, the odd one with each tapped select track and its partner exchanged."""
    global top, labels
    top, labels = layout.create_cell(name), []
    tracks = dict(track_y)
    if odd:
        for (number, net), y in track_y.items():
            if net in PARTNERS:
                tracks[number, net], tracks[number, PARTNERS[net]] = track_y[number, PARTNERS[net]], y
    draw_dummy(0, low=True)
    for row in range(CELLS):
        draw_cell(DUMMY + row * HEIGHT, row)
    draw_dummy(ARRAY_TOP, low=False)
    label("VDD", EDGE, DUMMY + VDD_Y - 0.12, EDGE + 0.4, DUMMY + VDD_Y + 0.12, metal=10)
    label("VSS", EDGE, DUMMY + VSS_Y - 0.12, EDGE + 0.4, DUMMY + VSS_Y + 0.12, metal=10)
    draw_periphery(tracks, odd)
    rect("Metal3", VSS_X - 0.10, BOTTOM + 0.20, VSS_X + 0.10, ARRAY_TOP + DUMMY - 0.33)
    rect("Metal3", VDD_X - 0.10, BOTTOM + 0.20, VDD_X + 0.10, ARRAY_TOP - HEIGHT + VDD_Y)
    return top, labels


# draw the even and odd columns, then abut them into a pair labelled with the macro's nets
print(f"slice: {CELLS} cells of {HEIGHT:.2f} um, {len(rows)} periphery rows, {len(places)} jumpers")
even, even_labels = draw_slice("slice", odd=False)
odd, _ = draw_slice("slice_odd", odd=True)
pair = layout.create_cell("column_pair")
pair.insert(db.DCellInstArray(even.cell_index(), db.DTrans(0, 0)))
pair.insert(db.DCellInstArray(odd.cell_index(), db.DTrans(WIDTH, 0)))
for net, x0, y0, x1, y1, metal in even_labels:
    pair.shapes(layout.layer(metal, 2)).insert(db.DBox(x0, y0, x1, y1))
    pair.shapes(layout.layer(metal, 25)).insert(db.DText(PAIR_NETS.get(net, net), (x0 + x1) / 2, (y0 + y1) / 2))

# write each cell with its PCells to a file of its own
os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
for cell in (even, odd, pair):
    out = os.path.join(ROOT, "build", "gds", f"{cell.name}.gds")
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(out, options)
    box = cell.dbbox()
    print(f"slice: {cell.name} {box.width():.2f} x {box.height():.2f} um written to {os.path.relpath(out, ROOT)}")
