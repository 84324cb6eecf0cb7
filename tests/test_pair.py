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

