"""Co-simulation deck writer"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_cosim  # noqa: E402

FILES = make_cosim.every_file()
DECK = FILES["cosim_march.sp"]
STIMULUS = FILES["include/cosim_march_stimulus.inc"]
ENGINE = FILES["include/cosim_march_engine.inc"]
CHECKS = FILES["include/cosim_march_checks.inc"]
VVP = "$ROOT/build/bist/cosim_top.vvp"


def nanoseconds(word):
    match = re.fullmatch(r"([\d.]+)n", word)
    assert match, f"{word!r} is not a time in ns"
    return float(match[1])


def source_points(name):
    """(time in ns, high) of a PWL source of the stimulus, high meaning {vdd}."""
    match = re.search(rf"(?m)^v_{name} {name}_in 0 pwl\(([^)]*)\)$", STIMULUS)
    assert match, f"no PWL source v_{name} in the stimulus"
    words = match[1].split()
    assert len(words) % 2 == 0, f"v_{name} has an odd number of words"
    points = []
    for time, level in zip(words[::2], words[1::2]):
        assert level in ("0", "{vdd}"), f"v_{name} has level {level}"
        points.append((nanoseconds(time), level == "{vdd}"))
    return points


def crossings(name, rising):
    """Midpoints of the rising (or falling) edges of a source, in ns."""
    points = source_points(name)
    return [(one[0] + two[0]) / 2 for one, two in zip(points, points[1:]) if one[1] != two[1] and two[1] == rising]


def stop_time():
    match = re.search(r"(?m)^tran 0\.5n (\S+) 0 2n$", DECK)
    assert match, "no tran line with the step cap"
    return nanoseconds(match[1])


def test_committed_deck_matches_writer():
    print("checking that cosim_march.sp and its includes equal the writer's output")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "make_cosim.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_deck_and_files_name_their_writer():
    for name, text in FILES.items():
        print(f"first line of {name}")
        assert "benches/make_cosim.py" in text.split("\n")[1 if name.endswith(".sp") else 0]


def test_engine_is_icarus_on_the_vvp_through_root():
    model = re.search(r"(?m)^\.model engine d_cosim (.*)$", ENGINE)
    assert model, "no d_cosim model line"
    assert 'simulation="ivlng"' in model[1]
    assert f'sim_args=["{VVP}"]' in model[1]
    assert re.search(r"(?m)^aengine \[e_clk e_test e_q7 .* e_q0\] \[e_ta4 .* e_fail_addr0\] engine$", ENGINE)


def test_bridges_have_set_delays_and_edges():
    assert re.search(r"adc_bridge in_low=\{vdd/2\} in_high=\{vdd/2\} rise_delay=10p fall_delay=10p", ENGINE)
    assert re.search(r"dac_bridge out_low=0 out_high=\{vdd\} t_rise=0\.1n t_fall=0\.1n", ENGINE)
    for name in ["ta0", "ta4", "td0", "td7", "twe", "test"]:
        assert re.search(rf"(?m)^xb_{name} {name} \S+ vdrv 0 sg13g2_buf_1$", ENGINE), name


def test_pin_read_of_ones_comes_before_test_rises():
    clock = crossings("clk", True)
    test_rise = crossings("test", True)
    assert len(test_rise) == 1 and not crossings("test", False)
    before = [time for time in clock if time < test_rise[0]]
    print(f"clock edges before TEST rises: {before}")
    assert len(before) == 1
    for pin in ["a0", "a1", "a2", "a3", "a4", "we"]:
        assert source_points(pin) == [(0.0, False)], f"{pin} is not held low for a read of word 0"
    assert crossings("hold", False)[0] < before[0]

    # every cell starts at 1, so word 0 holds 0xFF
    state = FILES["include/cosim_march_state.inc"]
    assert state.count("{vdd}") == 256 and not re.search(r"\.ic v\(\S+\)=0\b", state)

    # Q sampled after that read, before the first edge with TEST high, each bit expected 1
    samples = re.findall(r"(?m)^meas tran pin_q(\d) find v\(q\1\) at=(\S+)$", CHECKS)
    assert len(samples) == 8
    first_test_edge = min(time for time in clock if time > test_rise[0])
    for _, at in samples:
        assert before[0] + 10 < nanoseconds(at) < first_test_edge
    assert CHECKS.count("(pin_q") == 8 and all(f"(pin_q{bit} lt half)" in CHECKS for bit in range(8))


def test_test_rises_in_the_low_phase_away_from_edges():
    period = make_cosim.PERIOD
    rise = crossings("test", True)[0]
    edges = crossings("clk", True) + crossings("clk", False)
    nearest = min(abs(rise - time) for time in edges)
    print(f"TEST rises at {rise:g} ns, {nearest:g} ns from the nearest clock edge")
    assert nearest >= period / 8
    fall = max(time for time in crossings("clk", False) if time < rise)
    assert fall > max(time for time in crossings("clk", True) if time < rise)


def test_clock_period_is_the_writers():
    rising = crossings("clk", True)
    steps = {round(two - one, 6) for one, two in zip(rising, rising[1:])}
    assert steps == {make_cosim.PERIOD}
    assert make_cosim.PERIOD < 40


def last_compare_edge(test_rise, rising):
    """Index of the edge at which the engine compares the last r0 of up(r0,w1), from the engine's latency.

    The engine starts at the first edge after TEST rises, presents one operation
    after each edge, the macro takes it at the next edge, and the engine
    compares at the one after that. up(w0) is 32 operations, then r0 and w1
    alternate over 32 words.
    """
    start = min(index for index, time in enumerate(rising) if time > test_rise)
    presented = start + 32 + 2 * 31
    return presented + 2


def test_run_ends_just_after_the_last_compare_edge():
    rising = crossings("clk", True)
    compare = last_compare_edge(crossings("test", True)[0], rising)
    stop = stop_time()
    print(f"last r0 compared at edge {compare} ({rising[compare]:g} ns), run ends at {stop:g} ns")
    assert compare == 97
    assert rising[compare] + 2 < stop < rising[compare] + make_cosim.PERIOD / 2
    assert compare == len(rising) - 1


def test_every_r0_is_sampled_before_its_compare_edge():
    rising = crossings("clk", True)
    start = last_compare_edge(crossings("test", True)[0], rising) - 96
    samples = re.findall(r"(?m)^meas tran r(\d+)_q0 find v\(q0\) at=(\S+)$", CHECKS)
    assert [int(word) for word, _ in samples] == list(range(32))
    for word, at in samples:
        compare = start + 34 + 2 * int(word)
        assert rising[compare] - 2 < nanoseconds(at) < rising[compare], f"r0 of word {word}"
    assert CHECKS.count("(r0_bits gt 0)") == 32


def test_engine_schedule_in_icarus(tmp_path):
    """The RTL, against a behavioural macro of the same latency, compares the last r0 of word 31 at the writer's edge."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the schedule test")
    rising = crossings("clk", True)
    test_rise = crossings("test", True)[0]
    bench = tmp_path / "schedule.sv"
    bench.write_text(f"""`timescale 1ns/1ps
module schedule;
  logic clk = 0, test = 0;
  logic [7:0] q = 8'hFF;
  wire [20:0] outputs;
  logic [7:0] cells [32];
  integer index = 0;
  cosim_top top (.inputs({{clk, test, q}}), .outputs(outputs));
  initial for (int word = 0; word < 32; word++) cells[word] = 8'hFF;
  initial begin
    #{rising[0]:g};
    forever begin clk = 1; #{make_cosim.PERIOD / 2:g}; clk = 0; #{make_cosim.PERIOD / 2:g}; end
  end
  initial begin #{test_rise:g}; test = 1; end
  always @(posedge clk) begin
    if (top.engine.stage_valid && top.engine.stage_address == 31 && top.engine.element == 3'd1)
      $display("compare %0d", index);
    if (test && outputs[7]) cells[outputs[20:16]] <= outputs[15:8];
    else q <= #5 cells[test ? outputs[20:16] : 5'd0];
    index <= index + 1;
  end
  initial begin #{rising[-1] + make_cosim.PERIOD * 4:g}; $display("fail %b", outputs[5]); $finish; end
endmodule
""")
    print("compiling the engine's schedule bench")
    built = subprocess.run(["iverilog", "-g2012", "-s", "schedule", "-o", str(tmp_path / "schedule.vvp"), str(bench),
                            str(ROOT / "bist" / "cosim_top.sv"), str(ROOT / "rtl" / "march_bist.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "schedule.vvp")], capture_output=True, text=True, timeout=60)
    print(ran.stdout)
    compares = [int(word) for word in re.findall(r"(?m)^compare (\d+)$", ran.stdout)]
    assert compares, "the engine never compared a read of word 31"
    assert compares[0] == make_cosim.r0_compares()[-1][1] == len(rising) - 1
    assert "fail 0" in ran.stdout


def guard_deck(root):
    """A small deck with the cosim deck's guard in front of a transient, $ROOT set to root."""
    control = DECK.split(".control\n")[1].split("tran ")[0]
    guard = [line for line in control.split("\n") if line and not line.startswith(("save", "set xtrtol"))]
    assert any("test -s" in line for line in guard), "the deck has no .vvp guard before its transient"
    text = "\n".join(["* guard", "r1 a 0 1k", "v1 a 0 1", ".control", *guard, "tran 1n 10n", "echo transient ran", ".endc", ".end"])
    return text.replace("$ROOT", str(root)) + "\n"


def run_guard(tmp_path):
    deck = tmp_path / "guard.sp"
    deck.write_text(guard_deck(tmp_path))
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)


def test_missing_vvp_stops_the_deck_before_its_transient(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for the guard test")
    print("running the guard with no .vvp")
    done = run_guard(tmp_path)
    assert done.returncode != 0
    assert "missing or empty" in done.stdout and "transient ran" not in done.stdout

    print("running the guard with an empty .vvp")
    (tmp_path / "build" / "bist").mkdir(parents=True)
    vvp = tmp_path / "build" / "bist" / "cosim_top.vvp"
    vvp.write_text("")
    assert run_guard(tmp_path).returncode != 0

    print("running the guard with a .vvp in place")
    vvp.write_text("#! vvp\n")
    done = run_guard(tmp_path)
    assert done.returncode == 0 and "transient ran" in done.stdout


def test_guard_comes_before_the_transient_and_names_the_same_file():
    control = DECK.split(".control\n")[1]
    assert control.index("test -s") < control.index("tran ")
    assert f"test -s {VVP} " in control


def test_failures_add_every_count():
    line = re.search(r"(?m)^let failures = (.*)$", CHECKS)
    assert line and set(line[1].split(" + ")) == {"fail_end", "pin_read_bits", "r0_errors", "start_errors"}
    assert "let fail_end = v(fail)[last] gt half" in CHECKS
    assert re.search(r"(?m)^print failures$", DECK)
