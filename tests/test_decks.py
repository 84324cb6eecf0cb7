"""Bench deck writer"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402
import make_pair  # noqa: E402
import pytest  # noqa: E402


def test_committed_decks_match_writers():
    for writer in ("make_decks.py", "make_pair.py"):
        print(f"checking that the decks of {writer} equal its output")
        done = subprocess.run([sys.executable, str(ROOT / "benches" / writer), "--check"], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr


def test_pwl_puts_real_edges_between_levels():
    text = make_decks.pwl([(0.0, "0"), (10.0, "1"), (20.0, "1"), (30.0, "0")])
    assert text == "pwl(0n 0 10n 0 10.1n 1 30n 1 30.1n 0)"


def test_pair_clock_edges_take_a_tenth_of_a_nanosecond():
    text = make_pair.pwl_edges([(1.0, 1), (19.0, 0)], 0)
    assert text == "0 0 1n 0 1.1n {vdd} 19n {vdd} 19.1n 0"
    assert make_pair.pwl_edges([(22.0, 0)], 1) == "0 {vdd} 22n {vdd} 22.1n 0"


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


def test_every_generated_file_names_its_writer():
    for name, text in make_decks.every_file().items():
        print(f"checking the head of {name}")
        lines = text.split("\n")
        if name.endswith(".sp"):
            assert lines[0].startswith("* ilistor ")
            assert lines[1] == make_decks.NOTICE
        else:
            assert lines[0].startswith("* ") and "benches/make_decks.py" in lines[0]


def test_cell_ic_sets_q_alone_and_refuses_other_states():
    assert make_decks.cell_ic("xc", [1, 0]) == [".ic v(xc.xc0.q)={vdd}", ".ic v(xc.xc1.q)=0"]
    with pytest.raises(ValueError):
        make_decks.cell_ic("xc", [1, 2])


def test_array_state_sets_every_cell_of_the_extracted_slices():
    lines = make_decks.array_state("xm", lambda column, row: int(column == 15 and row == 15))
    assert len(lines) == 256
    assert lines[0] == ".ic v(xm.xpair0.xcol0.xc0_q)=0"
    assert lines[-1] == ".ic v(xm.xpair7.xcol1.xc15_q)={vdd}"
    with pytest.raises(ValueError):
        make_decks.array_state("xm", lambda column, row: -1)


def test_state_checks_count_a_cell_on_the_wrong_side():
    lines = make_decks.state_checks("misses", "xm", lambda column, row: int(column == 3 and row == 5), 0)
    assert len(lines) == 256
    assert "let misses = misses + (v(xm.xpair1.xcol1.xc5_q)[0] lt half)" in lines
    assert "let misses = misses + (v(xm.xpair1.xcol1.xc4_q)[0] gt half)" in lines
    with pytest.raises(ValueError):
        make_decks.state_checks("misses", "xm", lambda column, row: 0.5, 0)


def test_start_checks_cover_the_run_latch_and_every_cell_of_each_macro():
    lines = make_decks.start_checks([("xm0", lambda column, row: 0), ("xm1", lambda column, row: 1)])
    assert lines[0] == "let start_errors = 0"
    assert "let start_errors = start_errors + (v(xm1.xpulse.run)[0] gt half)" in lines
    assert len(lines) == 1 + 2 * (1 + 256)


def test_read_checks_sample_q_before_the_next_edge():
    lines = make_decks.read_checks([(2, "r7", 0x01)])
    assert lines[1] == "meas tran r7_0 find v(q0) at=129n"
    assert lines[2] == "let read_errors = read_errors + (r7_0 lt half)"
    assert lines[4] == "let read_errors = read_errors + (r7_1 gt half)"
    with pytest.raises(ValueError):
        make_decks.read_checks([(2, "r7", 0x100)])


def test_access_inputs_set_pins_at_the_fall_before_the_edge():
    inputs = make_decks.access_inputs([(1, "write", 0b00011, 0x80)])
    assert inputs["A0"][-1] == (30.0, 1) and inputs["A2"][-1] == (30.0, 0)
    assert inputs["WE"][-1] == (30.0, 1)
    assert inputs["D7"][-1] == (30.0, 1) and inputs["D6"][-1] == (30.0, 0)
    for garbled in ((1, "erase", 3, None), (1, "read", 32, None)):
        with pytest.raises(ValueError):
            make_decks.access_inputs([garbled])


def test_contents_state_maps_words_to_cells_as_the_pattern_does():
    contents = [0] * 32
    contents[7] = 0x04
    state = make_decks.contents_state(contents)
    assert (make_decks.cell_of(7, 2)) == (5, 3)
    assert state(5, 3) == 1
    assert sum(state(column, row) for column in range(16) for row in range(16)) == 1


def test_model_reads_back_the_last_write():
    start = list(range(32))
    reads, final = make_decks.model(start, [("read", 3, None), ("write", 3, 0xAA), ("write", 3, 0x55), ("read", 3, None)])
    assert reads == [3, 0x55]
    assert final[3] == 0x55 and final[4] == 4


def test_model_refuses_garbled_accesses():
    start = [0] * 32
    for garbled in (("read", 32, None), ("erase", 1, None), ("write", 1, None), ("write", 1, 0x100), ("read", 1, 5)):
        with pytest.raises(ValueError):
            make_decks.model(start, [garbled])
    with pytest.raises(ValueError):
        make_decks.model([0] * 31, [])


def test_missing_cases_names_what_a_sequence_leaves_out():
    start = [0] * 32
    missing = make_decks.missing_cases(start, [("write", 2, 1), ("read", 2, None), ("read", 3, None)])
    assert missing == [
        "reads and writes in both columns of a pair",
        "back-to-back writes to one word",
        "a write and then a read of the other word in its row",
    ]
    full = [("write", 3, 9), ("read", 2, None), ("write", 2, 1), ("write", 2, 2), ("read", 2, None), ("read", 3, None)]
    assert make_decks.missing_cases(start, full) == []


def test_random_sequences_are_fixed_by_their_seeds_and_hold_every_case():
    for bench, seed in make_decks.SEQUENCES.items():
        start, accesses = make_decks.draw_sequence(seed)
        assert (start, accesses) == make_decks.draw_sequence(seed)
        assert len(accesses) == 12
        assert make_decks.missing_cases(start, accesses) == []
        print(f"{bench}: {sum(kind == 'write' for kind, _, _ in accesses)} writes and {sum(kind == 'read' for kind, _, _ in accesses)} reads")


def test_pacing_opens_its_windows_after_each_edge_and_ends_flat():
    text = make_decks.pacing("bench", [10.0, 50.0], 100.0)
    ramp = make_decks.PACE_RAMP
    windows = [(edge + start, edge + stop) for edge in (10.0, 50.0) for start, stop in make_decks.PACE_WINDOWS]
    envelope = "pwl(time, 0n,0, " + ", ".join(
        f"{start - ramp:g}n,0, {start:g}n,1, {stop:g}n,1, {stop + ramp:g}n,0" for start, stop in windows
    ) + ", 200n,0)"
    sources = [line for line in text.split("\n") if line.startswith("bpace_")]
    assert len(sources) == 2
    assert all(line.endswith(envelope) for line in sources)


def test_pacing_refuses_overlapping_windows():
    with pytest.raises(ValueError):
        make_decks.pacing("bench", [10.0, 15.0], 100.0)


def test_held_runs_counts_rises_inside_the_hold_only():
    lines = make_decks.held_runs("xm", 1295.0, 1405.0)
    assert lines[0] == "let run_high = v(xm.xpulse.run) gt half"
    assert "let run_held = (time[1,last] gt 1295n) and (time[1,last] lt 1405n)" in lines
    assert lines[-1] == "let held_runs = mean(run_rise*run_held)*last"


def level_at(source, time):
    """Level of a generated PWL source line at a time (ns), as its text."""
    words = source[source.index("pwl(") + 4:-1].split()
    points = [(float(words[index][:-1]), words[index + 1]) for index in range(0, len(words), 2)]
    return [level for when, level in points if when <= time][-1]


def test_pattern_presents_a_corrupting_write_under_hold():
    files = make_decks.macro_pattern(writes=4, holds=3, reads=4)
    sources = {line.split()[0]: line for line in files["include/macro_pattern_stimulus.inc"].split("\n") if line.startswith("v_")}
    held_edges = [make_decks.edge(index) for index in (4, 5, 6)]
    print(f"edges under HOLD at {held_edges} ns")
    held = ~make_decks.word_data(0) & 0xFF
    for time in held_edges:
        assert level_at(sources["v_hold"], time) == "{vdd}"
        assert level_at(sources["v_we"], time) == "{vdd}"
        assert all(level_at(sources[f"v_a{bit}"], time) == "0" for bit in range(5))
        assert [level_at(sources[f"v_d{bit}"], time) for bit in range(8)] == ["{vdd}" if (held >> bit) & 1 else "0" for bit in range(8)]
    checks = files["include/macro_pattern_checks.inc"]
    assert "let held_runs = mean(run_rise*run_held)*last" in checks
    assert "print held_runs" in files["macro_pattern.sp"]
