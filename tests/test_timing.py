"""Column timing decks and their reading"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402
import timing  # noqa: E402

HEADER = """\
* ff_hot
.lib /kit/cornerMOSlv.lib mos_ff
.option seed=1 method=trap reltol=1e-4
.temp 85
.param vdd=1.32
"""

VDD = 0.75
CLOCK = timing.Clock(10.0, 4.0)


def deck_text(tmp_path, vdd=VDD, temp=27.0):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return timing.column_deck(HEADER, netlist, vdd, temp, CLOCK)


def write_raw(path, vectors, points=None):
    """A binary raw file as ngspice writes it, from (name, values) pairs with time first."""
    count = len(vectors)
    points = points if points is not None else len(vectors[0][1])
    names = "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n"
                    for index, (name, _) in enumerate(vectors))
    header = (f"Title: * test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {count}\nNo. Points: {points}\nVariables:\n{names}Binary:\n")
    values = np.column_stack([values for _, values in vectors]).astype("<f8")
    path.write_bytes(header.encode() + values.tobytes())


def ramp(time, start, stop, rise, fall=None, low=0.0, high=VDD):
    """A level from low to high over 0.1 ns at rise (ns), and back at fall."""
    wave = np.interp(time, [start, rise, rise + 0.1, stop], [low, low, high, high])
    if fall is not None:
        wave = np.where(time >= fall, np.interp(time, [fall, fall + 0.1], [high, low]), wave)
    return wave


def passing_wave():
    """Waves of a transient in which both writes and both reads succeed."""
    time = np.arange(0.0, CLOCK.end + 0.05, 0.05)
    read = CLOCK.read_edge
    wave = {
        "time": time * 1e-9,
        "wl0": ramp(time, 0, CLOCK.end, 3.0, 8.0) + ramp(time, 0, CLOCK.end, read + 2.0, read + 7.0),
        "lat": ramp(time, 0, CLOCK.end, read + 5.0, read + 9.0),
        "preb": ramp(time, 0, CLOCK.end, 2.0, 10.0) + ramp(time, 0, CLOCK.end, read + 1.0, read + 10.0),
        "soa": np.zeros_like(time),
        "sob": ramp(time, 0, CLOCK.end, read + 4.0),
        "xpulse.run": np.zeros_like(time),
        "lq0": ramp(time, 0, CLOCK.end, read + 5.5),
        "lq1": np.zeros_like(time),
    }
    for instance in timing.PAIRS:
        for row, state in enumerate(timing.STATES[instance]):
            wave[timing.cell_node(instance, row)] = np.full_like(time, VDD * state)
    wave["xa.xc0_q"] = ramp(time, 0, CLOCK.end, 5.0)
    wave["xa.xc0_qb"] = VDD - wave["xa.xc0_q"]
    wave["xb.xc0_q"] = VDD - ramp(time, 0, CLOCK.end, 4.0)
    wave["xb.xc0_qb"] = VDD - wave["xb.xc0_q"]
    return wave


def test_the_deck_holds_both_pairs_and_starts_every_cell(tmp_path):
    deck = deck_text(tmp_path)
    print("checking the pairs, the start states and the latches")
    for instance in timing.PAIRS:
        assert len(re.findall(rf"(?m)^{instance} +wl0 .* slice$", deck)) == 1
    assert not re.search(r"(?m)^x[cd] ", deck)
    starts = re.findall(r"(?m)^\.ic v\((x\w+)\.xc(\d+)_q\)=(\S+)$", deck)
    assert len(starts) == 64
    for instance, row, level in starts:
        assert level == ("{vdd}" if timing.STATES[instance][int(row)] else "0")
    assert timing.STATES["xa"] == [0] * 16 and timing.STATES["xb"] == [1] * 16
    assert len(re.findall(r"(?m)^xlat\d+ \w+ lat lq\d+ vdd 0 latch$", deck)) == 8
    assert len(re.findall(r"(?m)^\.ic v\(lq\d+\)=0$", deck)) == 8


def test_the_deck_sets_its_own_supply_temperature_and_step(tmp_path):
    deck = deck_text(tmp_path, 0.6, 0.0)
    print("checking the supply, temperature and step cap lines")
    assert re.findall(r"(?m)^\.param vdd=.*$", deck) == [".param vdd=0.6"]
    assert re.findall(r"(?m)^\.temp .*$", deck) == [".temp 0"]
    assert ".lib /kit/cornerMOSlv.lib mos_ff" in deck
    assert f".include {timing.SOLVER}" in deck
    assert f"tran 0.1n {CLOCK.end:g}n 0 0.1n" in deck
    assert "write column.raw" in deck
    for node in timing.saved_nodes():
        assert re.search(rf"(?m)^save .*(?<=[ ]){re.escape(node)}(\s|$)", deck), node


def test_row_wires_cover_the_columns_left_out(tmp_path):
    deck = deck_text(tmp_path)
    print(f"row wire {timing.ROW_WIRE}")
    assert timing.ROW_WIRE == "c=17.46f"
    assert len(re.findall(rf"(?m)^xc\w+ +\w+ +0 cparasitic {timing.ROW_WIRE}$", deck)) == 9
    assert re.search(r"(?m)^xclat +lat +0 cparasitic c=22\.95f$", deck)


def test_the_clock_follows_the_probe(tmp_path):
    print("checking the clock and write enable edges")
    assert (CLOCK.high, CLOCK.low) == (12.5, 6.0)
    assert (CLOCK.write_fall, CLOCK.we_fall, CLOCK.read_edge, CLOCK.end) == (13.5, 15.5, 19.5, 32.0)
    deck = deck_text(tmp_path)
    assert "vclk clk_in 0 pwl(0 0 1n 0 1.1n {vdd} 13.5n {vdd} 13.6n 0 19.5n 0 19.6n {vdd})" in deck
    assert "vwe  we_in  0 pwl(0 {vdd} 15.5n {vdd} 15.6n 0)" in deck


def test_the_step_cap_grows_only_past_the_slowest_timing_chain():
    print("checking the step cap against the precharge return")
    assert timing.Clock(43.0, 37.0).step == 0.1
    assert timing.Clock(90.0, 77.0).step == pytest.approx(0.2)


def test_the_probe_finds_the_precharge_return_and_the_reset(tmp_path):
    window = 50.0
    time = np.arange(0.0, 101.0, 0.05)
    wave = {
        "time": time * 1e-9,
        "preb": ramp(time, 0, 101, 2.0, 12.0),
        "xpulse.d15": VDD - ramp(time, 0, 101, 5.0, 55.0),
        "xpulse.e5": VDD - ramp(time, 0, 101, 6.0, 57.0),
    }
    precharge, reset = timing.probe_times(wave, VDD, window)
    print(f"precharge {precharge:.3f} ns, reset {reset:.3f} ns")
    assert precharge == pytest.approx(11.05, abs=1e-6)
    assert reset == pytest.approx(6.05, abs=1e-6)
    wave["xpulse.e5"] = VDD - ramp(time, 0, 101, 6.0)
    assert timing.probe_times(wave, VDD, window)[1] is None


def test_raw_files_are_read_back(tmp_path):
    path = tmp_path / "column.raw"
    time = np.linspace(0, 1e-9, 5)
    write_raw(path, [("time", time), ("v(wl0)", time * 1e9), ("v(xa.xc0_q)", 1 - time * 1e9)])
    wave = timing.read_raw(path)
    print(f"vectors: {sorted(wave)}")
    assert sorted(wave) == ["time", "wl0", "xa.xc0_q"]
    assert np.allclose(wave["xa.xc0_q"], [1, 0.75, 0.5, 0.25, 0])

    write_raw(path, [("time", time), ("v(wl0)", time)], points=6)
    with pytest.raises(spice.SimulationError, match="ends early"):
        timing.read_raw(path)
    with pytest.raises(spice.SimulationError, match="no raw file"):
        timing.read_raw(tmp_path / "missing.raw")


def test_crossings_are_interpolated_and_bounded():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    print("checking rising, falling and bounded crossings")
    assert timing.crossing(time, values, 0.25, True) == pytest.approx(0.25)
    assert timing.crossing(time, values, 0.25, False) == pytest.approx(1.75)
    assert timing.crossing(time, values, 0.25, True, start=1.0) == pytest.approx(2.25)
    assert timing.crossing(time, values, 0.25, None, start=2.5) == pytest.approx(3.75)
    assert timing.crossing(time, values, 0.25, True, start=2.5) is None
    assert timing.crossing(time, values, 0.25, True, start=1.0, stop=2.0) is None


def test_a_passing_transient_gives_every_figure():
    wave = passing_wave()
    failures = timing.check_cells(wave, VDD, CLOCK)
    print(f"failures: {failures}")
    assert failures == []
    values = timing.measure(wave, VDD, CLOCK, failures, "column.sp")
    print(f"figures: {values}")
    expected = {"wl_ns": 5.0, "lat_ns": 7.0, "write1_ns": 2.0, "write0_ns": 1.0, "read_ns": 2.0}
    assert values == pytest.approx(expected, abs=1e-6)


def test_a_failed_write_is_counted_and_leaves_its_own_figures_out():
    wave = passing_wave()
    wave["xa.xc0_q"] = np.zeros_like(wave["time"])
    wave["xa.xc0_qb"] = np.full_like(wave["time"], VDD)
    wave["lq0"] = np.zeros_like(wave["time"])
    failures = timing.check_cells(wave, VDD, CLOCK)
    print(f"failures: {failures}")
    assert failures == ["xa row 0 not written to 1", "latch lq0 wrong after reading xa row 0", "xa row 0 not 1 at the end"]
    values = timing.measure(wave, VDD, CLOCK, failures, "column.sp")
    print(f"figures: {values}")
    assert values["write1_ns"] is None
    expected = {"wl_ns": 5.0, "lat_ns": 7.0, "write0_ns": 1.0, "read_ns": 2.0}
    assert {name: values[name] for name in expected} == pytest.approx(expected, abs=1e-6)


def test_a_read_of_0_that_fails_leaves_its_time_out():
    wave = passing_wave()
    wave["xb.xc0_q"] = np.full_like(wave["time"], VDD)
    wave["xb.xc0_qb"] = np.zeros_like(wave["time"])
    wave["sob"] = np.zeros_like(wave["time"])
    wave["lq1"] = wave["lq0"]
    failures = timing.check_cells(wave, VDD, CLOCK)
    print(f"failures: {failures}")
    assert failures == ["xb row 0 not written to 0", "latch lq1 wrong after reading xb row 0", "xb row 0 not 0 at the end"]
    values = timing.measure(wave, VDD, CLOCK, failures, "column.sp")
    print(f"figures: {values}")
    assert values["write0_ns"] is None and values["read_ns"] is None
    assert values["write1_ns"] == pytest.approx(2.0, abs=1e-6)


def test_a_flipped_neighbour_and_a_missed_start_are_counted():
    wave = passing_wave()
    wave["xa.xc7_q"] = ramp(wave["time"] * 1e9, 0, CLOCK.end, 6.0)
    wave["xbh.xc1_q"][0] = VDD
    failures = timing.check_cells(wave, VDD, CLOCK)
    print(f"failures: {failures}")
    assert failures == ["xbh row 1 not at its start state 0", "xa row 7 not 0 at the end"]


def test_a_failed_measure_of_a_good_access_names_the_deck():
    wave = passing_wave()
    wave["sob"] = wave["sob"] * 0.4
    print("checking that a read of 0 whose output never crosses half VDD stops the run")
    with pytest.raises(spice.SimulationError, match=r"column\.sp: read_ns not measured"):
        timing.measure(wave, VDD, CLOCK, [], "column.sp")


def test_a_clock_that_cuts_the_precharge_short_stops_the_run():
    wave = passing_wave()
    time = wave["time"] * 1e9
    wave["preb"] = ramp(time, 0, CLOCK.end, 2.0, 20.0) + ramp(time, 0, CLOCK.end, CLOCK.read_edge + 1.0, CLOCK.read_edge + 10.0)
    with pytest.raises(spice.SimulationError, match="before the precharge"):
        timing.measure(wave, VDD, CLOCK, [], "column.sp")


def test_the_sweep_steps_down_then_up_to_the_edge():
    swept = timing.sweep_supplies(lambda vdd: 0 if vdd > 0.475 else 3)
    print(f"swept: {swept}")
    assert [vdd for vdd, _ in swept] == [0.75, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45, 0.46, 0.47, 0.48]
    assert timing.sweep_minimum(swept) == 0.48


def test_the_sweep_runs_no_supply_twice():
    calls = []

    def errors_at(vdd):
        calls.append(vdd)
        return 0 if vdd > 0.495 else 1

    swept = timing.sweep_supplies(errors_at)
    print(f"swept: {swept}")
    assert len(calls) == len(set(calls)) == len(swept) == 11
    assert swept[-1] == (0.49, 1)
    assert timing.sweep_minimum(swept) == 0.5


def test_the_sweep_minimum_lies_above_every_failure():
    swept = [(0.75, 0), (0.7, 0), (0.65, 1), (0.6, 0), (0.55, 2), (0.56, 0)]
    print(f"swept: {swept}")
    assert timing.sweep_minimum(swept) == 0.7


def test_a_sweep_without_a_failure_stops():
    with pytest.raises(spice.SimulationError, match="no failing supply"):
        timing.sweep_supplies(lambda vdd: 0)


def test_conditions_by_corner():
    print("checking the supplies and temperatures of tt and ss_cold")
    assert timing.conditions("tt", 27.0) == [(0.6, 27.0), (0.75, 27.0), (0.9, 27.0), (1.1, 27.0), (1.32, 27.0),
                                             (0.75, 0.0), (0.75, 85.0)]
    assert timing.conditions("ss_cold", 0.0) == [(0.6, 0.0), (0.75, 0.0), (0.9, 0.0), (1.32, 0.0)]


def test_timing_csv_leaves_a_failed_figure_empty(tmp_path, monkeypatch):
    def column_run(header, netlist, vdd, temp, folder):
        values = {"wl_ns": 5.0, "lat_ns": 3.0, "write1_ns": 2.0, "write0_ns": 1.0, "read_ns": 2.5}
        if vdd == 0.6:
            return dict(values, write1_ns=None), ["xa row 0 not written to 1"], 1.0
        return values, [], 1.0

    monkeypatch.setattr(timing, "column_run", column_run)
    timing.run_timing("header.spice", "cells.spice", "ss_cold", 0, tmp_path)
    lines = (tmp_path / "timing.csv").read_text().splitlines()
    print("\n".join(lines))
    assert lines[0] == "corner,vdd,temp,wl_ns,lat_ns,write1_ns,write0_ns,read_ns,errors"
    assert lines[1] == "ss_cold,0.60,0,5.0000,3.0000,,1.0000,2.5000,1"
    assert lines[2] == "ss_cold,0.75,0,5.0000,3.0000,2.0000,1.0000,2.5000,0"
    assert len(lines) == 5


def test_a_missing_kit_stops_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="kit"):
        deck_text(tmp_path)
