"""Bench deck writer"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402


def test_committed_decks_match_writers():
    for writer in ("make_decks.py", "make_pair.py"):
        print(f"checking that the decks of {writer} equal its output")
        done = subprocess.run([sys.executable, str(ROOT / "benches" / writer), "--check"], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr


def test_pwl_puts_real_edges_between_levels():
    text = make_decks.pwl([(0.0, "0"), (10.0, "1"), (20.0, "1"), (30.0, "0")])
    assert text == "pwl(0n 0 10n 0 10.1n 1 30n 1 30.1n 0)"


def test_pwl_takes_a_change_before_the_start_as_the_start_level():
    assert make_decks.pwl([(0.0, "0"), (-10.0, "1"), (5.0, "0")]) == "pwl(0n 1 5n 1 5.1n 0)"


def evaluate(lines):
    """Run the writer's let lines as Python, where abs and the operators mean the same."""
    values = {}
    for line in lines:
        name, expression = line[len("let "):].split(" = ")
        values[name] = eval(expression, {"abs": abs}, values)
    return values


def test_extreme_picks_the_larger_or_smaller_in_either_order():
    for larger, expected in ((True, 0.25), (False, -3.0)):
        for terms in (["-3", "0.25"], ["0.25", "-3"]):
            assert evaluate(make_decks.extreme("m", terms, larger))["m"] == expected


def test_pattern_writes_both_values_into_every_column():
    seen = {}
    for address in range(32):
        for bit in range(8):
            column, row = make_decks.cell_of(address, bit)
            seen.setdefault(column, set()).add((make_decks.word_data(address) >> bit) & 1)
    assert len(seen) == 16
    assert all(values == {0, 1} for values in seen.values())


def test_every_cell_is_one_bit_of_one_word():
    cells = {make_decks.cell_of(address, bit) for address in range(32) for bit in range(8)}
    assert len(cells) == 256
