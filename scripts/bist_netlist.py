#!/usr/bin/env python3
"""March C- engine gate netlist to SPICE"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PORTS = ("CLK TEST Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TA0 TA1 TA2 TA3 TA4 TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TWE "
         "DONE FAIL FAIL_ADDR0 FAIL_ADDR1 FAIL_ADDR2 FAIL_ADDR3 FAIL_ADDR4 VDD VSS").split()
SUPPLIES = ("VDD", "VSS")

# Cells that hold no devices, so they are left out of the SPICE netlist.
LEFT_OUT = {
    "sg13g2_fill_1": "filler, metal only",
    "sg13g2_fill_2": "filler, metal only",
    "sg13g2_fill_4": "filler, metal only",
    "sg13g2_fill_8": "filler, metal only",
}

# An output pin may be left open in the netlist and gets a node of its own.
# Any other open pin is an error, because a floating input leaks and misleads.
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({NET})?\s*\)")
ASSIGN = re.compile(rf"^\s*assign\s+({NET})\s*=\s*({NET}|1'b[01])\s*;", re.M)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b", re.M)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg"}


class NetlistError(Exception):
    pass


def kit_cells():
    """{cell: [pins]} in the order of the kit's SPICE subcircuits."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise NetlistError(f"missing kit file {path}")
    cells = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return path, cells


def plain(net):
    """A Verilog net as written, escaped or not, to one spelling."""
    net = re.sub(r"\s+", "", net)
    return net[1:] if net.startswith("\\") else net


def read_verilog(path):
    """(module name, [(cell, instance, {pin: net})], [(left, right)]) of a flat gate netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing netlist {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    modules = re.findall(rf"^\s*module\s+({IDENTIFIER})", text, re.M)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    body = text[text.index(modules[0]):]
    if "endmodule" not in body:
        raise NetlistError(f"{path}: no endmodule")
    body = body[:body.index("endmodule")]
    body = body[body.index(";") + 1:]

    # split into statements and parse each
    instances = []
    assigns = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or DECLARATION.match(statement):
            continue
        assign = ASSIGN.match(statement + ";")
        if assign:
            assigns.append((plain(assign[1]), plain(assign[2])))
            continue
        match = INSTANCE.match(statement + ";")
        if not match or match[1] in KEYWORDS:
            raise NetlistError(f"{path}: cannot read '{statement[:60]}'")
        inside = match[3]
        connections = CONNECTION.findall(inside)
        if len(connections) != inside.count("."):
            raise NetlistError(f"{path}: instance {match[2]} has a connection that is not by name")
        pins = {pin: plain(net) for pin, net in connections if net}
        instances.append((match[1], plain(match[2]), pins))
    if not instances:
        raise NetlistError(f"{path}: no cell instance")
    return modules[0], instances, assigns


def port_node(net):
    """The subcircuit port for a Verilog port bit, or None for an internal net."""
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?", net)
    if not match:
        return None
    name = match[1].upper() + (match[2] or "")
    return name if name in PORTS else None


def spice_node(net, nodes):
    """One SPICE node a net, distinct in any letter case."""
    if net in nodes:
        return nodes[net]
    node = port_node(net)
    if node is None:
        node = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
    taken = {value.lower() for value in nodes.values()}
    base, count = node, 1
    while node.lower() in taken and node not in PORTS:
        node = f"{base}_{count}"
        count += 1
    nodes[net] = node
    return node


def subcircuit(verilog, source):
    """SPICE lines of the march_bist subcircuit from a gate netlist."""
    _, cells = kit_cells()
    module, instances, assigns = read_verilog(verilog)
    if module != "march_bist":
        raise NetlistError(f"{verilog}: module {module}, not march_bist")
    nodes = {}
    names = set()
    lines = [f"* generated by scripts/bist_netlist.py from {source}", "",
             ".subckt march_bist " + " ".join(PORTS)]

    # instances in the kit's pin order
    left_out = 0
    for cell, name, pins in instances:
        if cell in LEFT_OUT:
            left_out += 1
            continue
        if cell not in cells:
            raise NetlistError(f"{verilog}: cell {cell} of {name} has no subcircuit in the kit")
        order = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{verilog}: {name} ({cell}) has pins {sorted(unknown)} that the kit cell lacks")
        connected = []
        for pin in order:
            if pin in SUPPLIES:
                connected.append(pin)
            elif pin in pins:
                connected.append(spice_node(pins[pin], nodes))
            elif pin in OUTPUT_PINS:
                connected.append(spice_node(f"open_{name}_{pin}", nodes))
            else:
                raise NetlistError(f"{verilog}: input {pin} of {name} ({cell}) is not connected")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance.lower() in names:
            raise NetlistError(f"{verilog}: instance {name} repeats a SPICE name")
        names.add(instance.lower())
        lines.append(f"{instance} " + " ".join(connected) + f" {cell}")

    # Port-to-port assigns become 0 V sources, which short two nodes in SPICE.
    for index, (left, right) in enumerate(assigns):
        if right.startswith("1'b"):
            raise NetlistError(f"{verilog}: constant assign to {left}, which needs a tie cell")
        lines.append(f"vassign{index} {spice_node(left, nodes)} {spice_node(right, nodes)} 0")

    lines.append(".ends march_bist")
    print(f"bist_netlist: {len(instances) - left_out} instances, {left_out} left out, {len(assigns)} assigns")
    return lines


def subcircuit_body(text, name):
    """The lines between .subckt NAME and its .ends, without comments or blanks."""
    body = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line.strip())
    raise NetlistError(f"no complete subcircuit {name}")


def write_spice(verilog, target, source=None):
    target = Path(target)
    lines = subcircuit(verilog, source or verilog)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def gate_verilog(text, name="march_bist"):
    """A structural Verilog module of kit cells from a SPICE netlist holding the subcircuit name and its cells."""
    orders = {}
    body = None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
            if words[1].lower() == name:
                body = index
    if body is None:
        raise NetlistError(f"no subcircuit {name}")
    ports = orders[lines[body].split()[1]]
    if ports != PORTS:
        raise NetlistError(f"{name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    def net(node):
        match = re.fullmatch(r"(Q|TA|TD|FAIL_ADDR)(\d+)", node)
        if match:
            return f"{match[1].lower()}[{match[2]}]"
        return node.lower() if node in PORTS else node

    wires, statements = set(), []
    for line in lines[body + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "xX":
            cell, nodes = words[-1], words[1:-1]
            if cell not in orders:
                raise NetlistError(f"cell {cell} of {words[0]} has no subcircuit in the netlist")
            if len(nodes) != len(orders[cell]):
                raise NetlistError(f"{words[0]} has {len(nodes)} nodes, and {cell} {len(orders[cell])} pins")
            pins = [f".{pin}({net(node)})" for pin, node in zip(orders[cell], nodes) if pin not in SUPPLIES]
            wires.update(node for node in nodes if node not in PORTS)
            statements.append(f"  {cell} {words[0]} ({', '.join(pins)});")
        elif words[0][0] in "vV" and len(words) == 4 and words[3] == "0":
            wires.update(node for node in words[1:3] if node not in PORTS)
            statements.append(f"  assign {net(words[1])} = {net(words[2])};")
        else:
            raise NetlistError(f"cannot read '{line.strip()[:60]}' in {name}")
    if not statements:
        raise NetlistError(f"{name} holds no cell")

    header = [
        f"// {name} as kit cells, generated by scripts/bist_netlist.py from a SPICE netlist",
        "`timescale 1ns/1ps",
        "",
        f"module {name} (",
        "  input  clk,",
        "  input  test,",
        "  input  [7:0] q,",
        "  output [4:0] ta,",
        "  output [7:0] td,",
        "  output twe,",
        "  output done,",
        "  output fail,",
        "  output [4:0] fail_addr",
        ");",
        "",
    ]
    return "\n".join(header + [f"  wire {wire};" for wire in sorted(wires)] + [""] + statements + ["", "endmodule", ""])


def kit_verilog():
    """The kit's Verilog cell models, for a gate-level simulation."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise NetlistError(f"missing kit file {path}")
    return files


def signoff_gates(folder):
    """march_bist.v in folder, from the netlist that signoff gives, or else from spice/march_bist.sp."""
    given = os.environ.get("SIGNOFF_NETLIST")
    source = Path(given) if given else ROOT / "spice/march_bist.sp"
    if not source.is_file():
        raise NetlistError(f"missing netlist {source}")
    if not given:
        print(f"bist_netlist: SIGNOFF_NETLIST is not set, so the gates come from {source}", flush=True)
    text = source.read_text()
    if not given:
        # the committed netlist holds no cell subcircuits, so take their pin order from the kit
        text = kit_cells()[0].read_text() + "\n" + text
    target = Path(folder) / "march_bist_gates.v"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(gate_verilog(text))
    print(f"bist_netlist: gates of {source} written to {target}", flush=True)
    return target


def write_views(verilog, folder):
    """march_bist.sp and march_bist.v in folder, from the flow's final netlist."""
    folder = Path(folder)
    target = write_spice(verilog, folder / "march_bist.sp", "flow/march_bist.v")
    print(f"bist_netlist: wrote {target}")

    # copy the gate netlist with its provenance
    copy = folder / "march_bist.v"
    copy.write_text("// generated by the stock flow through flow/bench.py (make bist_netlist)\n" + Path(verilog).read_text())
    print(f"bist_netlist: wrote {copy}")


def main(argv):
    """Write the SPICE and Verilog views of the flow's final netlist into a folder."""
    if len(argv) != 2:
        print("usage: bist_netlist.py build/flow/orfs/results/ihp-sg13g2/march_bist/base/6_final.v FOLDER")
        return 2
    print(f"bist_netlist: reading {argv[0]}")
    try:
        write_views(argv[0], argv[1])
    except NetlistError as error:
        print(f"bist_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
