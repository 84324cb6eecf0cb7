"""Gate netlist to SPICE"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bist_netlist  # noqa: E402

SMALL = ROOT / "tests/cases/bist_netlist/small.v"


def lines_of(path, tmp_path):
    target = bist_netlist.write_spice(path, tmp_path / "march_bist.sp")
    return [line for line in target.read_text().splitlines() if line and not line.startswith("*")]


def edited(tmp_path, old, new):
    """The small netlist with one edit, in tmp_path."""
    text = SMALL.read_text()
    assert old in text, f"{old!r} is not in {SMALL}"
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return path


def test_small_netlist(tmp_path):
    print(f"converting {SMALL.name}")
    lines = lines_of(SMALL, tmp_path)
    assert lines[0].split()[:2] == [".subckt", "march_bist"]
    assert lines[-1] == ".ends march_bist"
    body = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}

    print("pins follow the kit's subcircuit order, escaped names made plain")
    assert body["x_1_"] == ["n__0_", "n_state_0_", "VDD", "VSS", "sg13g2_inv_1"]
    assert body["xstate_reg_0___DFF_"] == ["n_state_0_", "CLK", "n__0_", "TEST", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert body["x_2_"] == ["DONE", "Q3", "n_state_0_", "VDD", "VSS", "sg13g2_nand2_1"]

    print("the filler is left out and the assign becomes a 0 V source")
    assert not any("fill" in line for line in lines)
    assert body["vassign0"] == ["TD1", "TD0", "0"]


@pytest.mark.parametrize("old, new, words", [
    ("sg13g2_nand2_1 _2_", "sg13g2_nokit_1 _2_", "cell sg13g2_nokit_1"),
    (".B(\\state[0] ),\n    .Y(done)", ".Y(done)", "input B of _2_"),
    ("assign td[1] = td[0];", "assign td[1] = 1'b0;", "constant assign"),
    ("(.CLK(clk),", "(.CLK(clk), .DE(q[1]),", "pins ['DE']"),
    ("endmodule", "", "no endmodule"),
])
def test_bad_netlist(tmp_path, old, new, words):
    print(f"an edit that must fail: {words}")
    with pytest.raises(bist_netlist.NetlistError, match=r"edited\.v") as error:
        bist_netlist.write_spice(edited(tmp_path, old, new), tmp_path / "march_bist.sp")
    assert words in str(error.value)


def test_missing_netlist(tmp_path):
    print("a missing netlist is named")
    with pytest.raises(bist_netlist.NetlistError, match="missing netlist"):
        bist_netlist.write_spice(tmp_path / "absent.v", tmp_path / "march_bist.sp")


def test_committed_netlist_reads():
    print("the committed gate netlist converts to the committed SPICE netlist")
    committed = (ROOT / "spice/march_bist.sp").read_text()
    fresh = bist_netlist.subcircuit(ROOT / "flow/march_bist.v", "flow/march_bist.v")
    assert "\n".join(fresh) + "\n" == committed


def committed_with_kit():
    return bist_netlist.kit_cells()[0].read_text() + "\n" + (ROOT / "spice/march_bist.sp").read_text()


def test_gate_verilog_of_committed_netlist():
    print("the committed SPICE netlist back to Verilog: every cell and assign, power pins dropped")
    text = bist_netlist.gate_verilog(committed_with_kit())
    spice_cells = sum(1 for line in (ROOT / "spice/march_bist.sp").read_text().splitlines() if line.startswith("x"))
    assert sum(1 for line in text.splitlines() if line.strip().startswith("sg13g2_")) == spice_cells
    assert "assign td[1] = td[0];" in text
    assert ".VDD(" not in text and ".VSS(" not in text
    assert "  input  [7:0] q," in text


@pytest.mark.parametrize("old, new, words", [
    (".subckt march_bist CLK TEST", ".subckt march_bist TEST CLK", "has ports"),
    ("VDD VSS sg13g2_inv_1", "VDD sg13g2_inv_1", "nodes"),
    ("vassign0 TD1 TD0 0", "rassign0 TD1 TD0 1", "cannot read"),
])
def test_gate_verilog_bad(old, new, words):
    print(f"an edit that must fail: {words}")
    text = committed_with_kit()
    assert old in text, f"{old!r} is not in the netlist"
    with pytest.raises(bist_netlist.NetlistError, match=words):
        bist_netlist.gate_verilog(text.replace(old, new, 1))
