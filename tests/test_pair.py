"""pair_write deck writer"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_pair  # noqa: E402


def test_held_neighbours_are_the_cells_holding_the_old_value():
    held = make_pair.held_neighbours()
    counts = {instance: sum(1 for name, _, _ in held if name == instance) for instance in make_pair.WRITTEN}
    print(f"held neighbours by column: {counts}")
    assert counts == {"xa": 15, "xb": 15, "xc": 1, "xd": 1}
    assert all(old == 1 - make_pair.WRITTEN[instance] and row > 0 for instance, row, old in held)


def test_every_held_neighbour_is_forced_measured_and_given_a_flip_level():
    deck = make_pair.pair_write()
    for instance, row, _ in make_pair.held_neighbours():
        label = f"{instance}{row}"
        print(f"checking neighbour {label}")
        assert re.search(rf"(?m)^vq_{label} qf_{label} {instance}\.xc{row}\.q 0$", deck)
        assert re.search(rf"(?m)^alter rq_{label} 1$", deck)
        for measure in ("peak", "margin", "flip"):
            assert re.search(rf"(?m)^meas tran {measure}_{label} ", deck)



def test_half_selected_cells_are_the_partners_on_the_written_row():
    cells = make_pair.half_selected()
    print(f"half-selected cells: {cells}")
    assert cells == [("xah", 0, 0), ("xbh", 0, 1)]


def test_every_half_selected_cell_is_forced_and_counted_in_its_own_margin():
    deck = make_pair.pair_write()
    for instance, row, held in (("xah", 0, 0), ("xbh", 0, 1)):
        label = f"{instance}{row}"
        print(f"checking half-selected cell {label}")
        assert re.search(rf"(?m)^rq_{label} q{held}sweep qf_{label} 1e15$", deck)
        assert re.search(rf"(?m)^vq_{label} qf_{label} {instance}\.xc{row}\.q 0$", deck)
        assert re.search(rf"(?m)^alter rq_{label} 1$", deck)
        assert re.search(rf"(?m)^meas tran peak_{label} {'min' if held else 'max'} v\({instance}\.xc{row}\.q\) ", deck)
        assert re.search(rf"(?m)^meas tran flip_{label} find v\(q{held}sweep\) when i\(vq_{label}\)=0 ", deck)
        assert re.search(rf"(?m)^let half_margin = .*flip_{label}", deck)
        assert not re.search(rf"(?m)^let q_margin = .*_{label}\b", deck)
    assert re.search(r"(?m)^let half_select_q_margin_mv = 1000\*half_margin$", deck)
    assert re.search(r"(?m)^print .*\bhalf_select_q_margin_mv\b", deck)


def test_wire_loads_cover_the_columns_left_out_and_lat_drives_eight_latches():
    deck = make_pair.pair_write()
    slices = re.findall(r"(?m)^x\w+ +wl0 .* slice$", deck)
    latches = re.findall(r"(?m)^xlat\d+ (\w+) lat \w+ vdd 0 latch$", deck)
    print(f"{len(slices)} slices, latches on {latches}")
    assert len(slices) == make_pair.SLICES
    assert len(latches) == 8 and latches[:2] == ["soa", "sob"]
    assert re.search(rf"(?m)^xcwl  wl0  0 cparasitic c={(16 - len(slices)) * 6.86 * 0.2 + 1:.2f}f$", deck)
