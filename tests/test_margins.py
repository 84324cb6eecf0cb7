# DC margin parser tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import margins  # noqa: E402

DECK = "margins_tt_7.sp"
VDD = 0.75


def cubic(volts, low, unstable, high):
    """Node current of an ideal cell, falling through its stable points and rising through its unstable one."""
    return -(volts - low) * (volts - unstable) * (volts - high)


def grid(step, vdd=VDD):
    return np.round(np.arange(-step, margins.sweep_stop(vdd, step) + step / 2, step), 9)


def printed(name, values):
    return f"{name}=" + " ".join(f"{value:.6G}" for value in np.atleast_1d(values))


def curve_lines(name, function):
    """Log lines of a coarse sweep, its rise count and, as the deck does, a fine span across one rise."""
    volts = grid(margins.STEP)
    current = function(volts)
    rises = [index for index in range(volts.size - 1) if current[index] <= 0 < current[index + 1]]
    lines = [printed(f"{name}_v", volts), printed(f"{name}_i", current), printed(f"{name}_rises", len(rises))]
    if len(rises) == 1:
        start = volts[rises[0]] - margins.FINE
        fine = np.round(np.arange(start, start + margins.STEP + 2.5 * margins.FINE, margins.FINE), 9)
        lines += [printed(f"{name}_fine_v", fine), printed(f"{name}_fine_i", function(fine))]
    return lines


def condition_log(index=0, neighbour0=(0.24, 0.38, 0.74), monostable_half=False):
    """A log of one condition, built from ideal curves with known crossings."""
    prefix = f"c{index}_"
    lines = curve_lines(prefix + "hold", lambda volts: cubic(volts, 0.0005, 0.39, 0.7495))
    lines.append(printed(prefix + "hold_trips", 1))
    if monostable_half:
        lines += curve_lines(prefix + "half", lambda volts: 0.70 - volts)
    else:
        lines += curve_lines(prefix + "half", lambda volts: cubic(volts, 0.05, 0.37, 0.749))
    lines += curve_lines(prefix + "neighbour0", lambda volts: cubic(volts, *neighbour0))
    lines += curve_lines(prefix + "neighbour1", lambda volts: cubic(volts, 0.001, 0.40, 0.55))
    lines += [printed(prefix + "trip", 0.390), printed(prefix + "write1_q", 0.725),
              printed(prefix + "write0_q", 0.009),
              printed(prefix + "read_i", 17.5e-6)]
    return lines


def log_text(lines):
    noise = ["Note: No compatibility mode selected!", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "trip0               =  3.900000e-01"]
    return "\n".join(noise + lines) + "\n"


# Crossings

def test_crossings_are_interpolated_and_typed():
    volts = grid(0.001)
    points = margins.zero_crossings(volts, cubic(volts, 0.05, 0.40, 0.70))
    assert [stable for _, stable in points] == [True, False, True]
    assert [where for where, _ in points] == pytest.approx([0.05, 0.40, 0.70], abs=1e-6)


def test_linear_interpolation_is_exact_on_a_line():
    volts = np.array([0.0, 0.1, 0.2])
    points = margins.zero_crossings(volts, np.array([3.0, 1.0, -1.0]))
    assert points == [(pytest.approx(0.15), True)]


def test_a_run_of_zeros_counts_once_at_its_middle():
    volts = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    points = margins.zero_crossings(volts, np.array([1.0, 0.0, 0.0, 0.0, -1.0]))
    assert points == [(pytest.approx(0.2), True)]


def test_bistable_lobes():
    volts = grid(0.001)
    low, high = margins.lobes(volts, cubic(volts, 0.05, 0.40, 0.70), VDD, "test")
    assert low == pytest.approx(0.35, abs=1e-6)
    assert high == pytest.approx(0.30, abs=1e-6)


def test_monostable_curve_loses_one_state():
    volts = grid(0.01)
    assert margins.lobes(volts, -(volts - 0.70), VDD, "test") == (0.0, pytest.approx(0.70))
    assert margins.lobes(volts, -(volts - 0.10), VDD, "test") == (pytest.approx(VDD - 0.10), 0.0)


def test_sweep_that_misses_a_stable_point_fails():
    volts = grid(0.01)
    with pytest.raises(margins.MarginError, match="outside"):
        margins.lobes(volts, -(volts + 0.1), VDD, "test")
    with pytest.raises(margins.MarginError, match="outside"):
        margins.lobes(volts, 0.8 - volts, VDD, "test")


def test_five_crossings_fail():
    volts = grid(0.001)
    current = -(volts - 0.05) * (volts - 0.2) * (volts - 0.3) * (volts - 0.4) * (volts - 0.7)
    with pytest.raises(margins.MarginError, match="5 zero crossings"):
        margins.lobes(volts, current, VDD, "test")


# Refinement

def test_fine_span_replaces_coarse_points():
    coarse = (np.array([0.0, 0.1, 0.2, 0.3]), np.array([1.0, 0.5, -0.5, -1.0]))
    fine = (np.array([0.1, 0.15, 0.2]), np.array([0.5, -0.2, -0.5]))
    volts, current = margins.merge(coarse, fine)
    assert volts.tolist() == [0.0, 0.1, 0.15, 0.2, 0.3]
    assert current.tolist() == [1.0, 0.5, -0.2, -0.5, -1.0]


def test_refined_unstable_point_beats_the_coarse_one():
    figures = margins.read_figures(log_text(condition_log()), DECK)
    volts, current = margins.curve(figures, "c0_hold", VDD, DECK, trip=True)
    unstable = [where for where, stable in margins.zero_crossings(volts, current) if not stable]
    assert unstable == [pytest.approx(0.39, abs=2e-5)]


def test_missing_fine_span_fails():
    lines = [line for line in condition_log() if not line.startswith("c0_hold_fine")]
    figures = margins.read_figures(log_text(lines), DECK)
    with pytest.raises(margins.MarginError, match="c0_hold_fine_v"):
        margins.curve(figures, "c0_hold", VDD, DECK, trip=True)


# Logs

def test_known_margins_from_a_log():
    rows = margins.sample_margins(log_text(condition_log()), [(VDD, 27)], DECK)
    assert len(rows) == 1
    row = rows[0]
    assert row["hold_mv"] == pytest.approx(359.5, abs=0.5)
    assert row["half_select_mv"] == pytest.approx(320.0, abs=0.5)
    assert row["trip_mv"] == pytest.approx(390.0)
    assert row["write1_mv"] == pytest.approx(335.0)
    assert row["write0_mv"] == pytest.approx(381.0)
    # stable points away from the rails come from the coarse sweep alone
    assert row["neighbour0_mv"] == pytest.approx(140.0, abs=2.0)
    assert row["neighbour1_mv"] == pytest.approx(150.0, abs=2.0)
    assert row["read_ua"] == pytest.approx(17.5)


def test_monostable_half_select_gives_zero():
    rows = margins.sample_margins(log_text(condition_log(monostable_half=True)), [(VDD, 27)], DECK)
    assert rows[0]["half_select_mv"] == 0.0


def test_each_condition_reads_its_own_figures():
    lines = condition_log(0) + condition_log(1, neighbour0=(0.30, 0.38, 0.74))
    rows = margins.sample_margins(log_text(lines), [(VDD, 27), (VDD, 85)], DECK)
    assert rows[0]["neighbour0_mv"] == pytest.approx(140.0, abs=2.0)
    assert rows[1]["neighbour0_mv"] == pytest.approx(80.0, abs=2.0)


def test_missing_figure_names_the_deck():
    lines = [line for line in condition_log() if not line.startswith("c0_read_i")]
    with pytest.raises(margins.MarginError, match=f"{DECK}: no c0_read_i"):
        margins.sample_margins(log_text(lines), [(VDD, 27)], DECK)


def test_empty_figure_is_missing():
    lines = [line if not line.startswith("c0_trip") else "c0_trip=" for line in condition_log()]
    with pytest.raises(margins.MarginError, match=DECK):
        margins.sample_margins(log_text(lines), [(VDD, 27)], DECK)


def test_garbled_figure_fails():
    lines = [line + "Note: Starting dynamic gmin stepping" if line.startswith("c0_half_i") else line
             for line in condition_log()]
    with pytest.raises(margins.MarginError, match=f"{DECK}: cannot read c0_half_i"):
        margins.sample_margins(log_text(lines), [(VDD, 27)], DECK)


def test_figure_printed_twice_fails():
    lines = condition_log() + [printed("c0_trip", 0.5)]
    with pytest.raises(margins.MarginError, match="twice"):
        margins.sample_margins(log_text(lines), [(VDD, 27)], DECK)


def test_short_curve_fails():
    lines = [line.rsplit(" ", 1)[0] if line.startswith("c0_neighbour1_i=") else line for line in condition_log()]
    with pytest.raises(margins.MarginError, match="c0_neighbour1 has"):
        margins.sample_margins(log_text(lines), [(VDD, 27)], DECK)


# Conditions and decks

def test_conditions_by_corner():
    assert len(margins.conditions("tt", 27)) == 5
    assert margins.conditions("sf_cold", "0") == [(0.75, 0)]


def test_unknown_corner_fails():
    with pytest.raises(margins.MarginError, match="nokit"):
        margins.conditions("nokit", 27)


def test_wrong_temperature_fails():
    with pytest.raises(margins.MarginError, match="runs at 85"):
        margins.conditions("ff_hot", 27)


def test_sweep_covers_both_rails():
    for vdd in (0.60, 0.75, 0.90):
        for step in (margins.STEP, margins.HOLD_STEP):
            assert margins.sweep_stop(vdd, step) >= vdd + step - 1e-12


def test_deck_keeps_one_slice_and_one_parse():
    header = "* tt\n.lib models.lib mos_tt_mismatch\n.option seed=7\n.temp 27\n"
    text = margins.deck_text(header, "cells.spice", "test deck", margins.conditions("tt", 27))
    lines = text.splitlines()
    assert lines[0] == "* test deck"
    assert sum(1 for line in lines if line.split()[:1] == ["xs"]) == 1
    assert [line for line in lines if line.startswith("option temp")] == [
        "option temp=27", "option temp=27", "option temp=27", "option temp=0", "option temp=85"]

    # a new parse would draw the mismatch again
    commands = {line.split()[0] for line in lines if line.strip()}
    assert not commands & {"reset", "alterparam", "source", "mc_source"}
