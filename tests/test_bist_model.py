"""Behavioural macro and reference March C- of the engine bench"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bist"))

import macro_model  # noqa: E402
from macro_model import FAILING_SPAN_V, MIN_SUPPLY_V, ONES, Macro, march_c_minus, reference_run  # noqa: E402


def load_bench():
    # load by path, since model/ has a bench module of its own
    spec = importlib.util.spec_from_file_location("bist_bench", ROOT / "bist" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def blank(**options):
    return Macro(content=[0] * 32, **options)


# read latency
def test_read_returns_the_word_taken_at_this_edge():
    macro = blank()
    assert macro.edge(3, 0x5A, 1) is None
    assert macro.edge(3, 0x00, 0) == 0x5A
    assert macro.edges == 2


def test_q_holds_through_writes_until_the_next_read():
    macro = blank()
    macro.edge(4, 0xC3, 1)
    macro.edge(4, 0, 0)
    assert macro.edge(4, 0x11, 1) is None
    assert macro.q == 0xC3
    assert macro.edge(5, 0, 0) == 0x00
    assert macro.q == 0x00


def test_power_up_content_is_seeded():
    assert Macro(seed=5).memory == Macro(seed=5).memory
    assert Macro(seed=5).memory != Macro(seed=6).memory


# reference March C-
def test_march_length_and_order():
    operations = march_c_minus()
    assert len(operations) == 640
    assert sum(1 for _, _, write in operations if not write) == 320
    assert operations[0] == (0, 0x00, 1)
    assert operations[32] == (0, 0x00, 0)
    assert operations[160] == (31, 0x00, 0)
    assert operations[224] == (31, ONES, 0)
    assert operations[288] == (0, 0x00, 0)
    assert operations[320] == (0, ONES, 1)
    assert operations[-1] == (31, ONES, 0)


def test_fault_free_passes():
    assert reference_run(Macro(seed=1)) == macro_model.Result(False, 0, None, 640)


# known answers, as (first failing word, index of its read)
@pytest.mark.parametrize("build, word, index", [
    (lambda: blank().stuck_at((0, 0), 0), 0, 96),
    (lambda: blank().stuck_at((13, 6), 1), 13, 58),
    (lambda: blank().transition((5, 1), rising=True), 5, 106),
    (lambda: blank().transition((0, 7), rising=False), 0, 222),
    (lambda: blank().coupling_inversion((3, 2), (10, 5), rising=True), 10, 52),
    (lambda: blank().coupling_idempotent((3, 2), (10, 5), rising=True, value=0), 10, 266),
    (lambda: blank().shared_address(7, 12), 12, 56),
    (lambda: blank().unreached(0), 0, 32),
    (lambda: blank().retention((31, 4), 0, 80), 31, 639),
], ids=["stuck0", "stuck1", "transition_up", "transition_down", "inversion", "idempotent", "shared", "unreached", "retention"])
def test_fault_known_answer(build, word, index):
    result = reference_run(build())
    assert (result.fail, result.word, result.index) == (True, word, index)


def test_upward_march_misses_the_idempotent_coupling():
    upward = tuple(("up", steps) for _, steps in macro_model.ELEMENTS)
    build = lambda: blank().coupling_idempotent((3, 2), (10, 5), rising=True, value=0)  # noqa: E731
    assert reference_run(build(), march_c_minus(elements=upward)).fail is False
    assert reference_run(build()).fail is True


def test_retention_spares_a_word_read_sooner():
    assert reference_run(blank().retention((31, 4), 0, 94)).fail is False


def test_two_words_on_one_address_read_as_and():
    macro = blank()
    macro.decode[6] = (6, 9)
    macro.edge(9, 0xF0, 1)
    macro.edge(6, 0x3C, 1)
    assert macro.memory[6] == 0x3C and macro.memory[9] == 0x3C
    macro.memory[9] = 0x0F
    assert macro.edge(6, 0, 0) == 0x0C


# below the minimum supply
def test_no_weak_cell_at_the_minimum_supply():
    assert not Macro(supply=MIN_SUPPLY_V).weak
    assert reference_run(Macro(supply=MIN_SUPPLY_V, seed=3)).fail is False


def test_weak_share_follows_the_supply():
    half = Macro(supply=MIN_SUPPLY_V - FAILING_SPAN_V / 2, seed=4)
    assert 100 <= len(half.weak) <= 156
    assert len(Macro(supply=MIN_SUPPLY_V - FAILING_SPAN_V, seed=4).weak) == 256
    assert len(Macro(supply=MIN_SUPPLY_V - 0.005, seed=4).weak) < 60


def test_weak_cells_are_seeded_and_caught():
    first = Macro(supply=0.50, seed=8)
    assert first.weak == Macro(supply=0.50, seed=8).weak
    assert first.weak != Macro(supply=0.50, seed=9).weak
    assert reference_run(Macro(supply=0.52, seed=8)).fail is True


def test_weak_cell_misses_its_write():
    macro = blank(supply=0.40)
    macro.edge(2, ONES, 1)
    assert macro.edge(2, 0, 0) == 0x00


# missing or garbled input
@pytest.mark.parametrize("operation", [(None, 0, 0), (32, 0, 0), (0, 256, 1), (0, 0, 2), (0, -1, 1), (0.0, 0, 0), (0, 0, True)])
def test_garbled_operation_fails(operation):
    with pytest.raises(ValueError):
        Macro().edge(*operation)


@pytest.mark.parametrize("options", [
    {"supply": "0.75"}, {"supply": -0.1}, {"supply": None}, {"content": [0] * 31}, {"content": [0] * 31 + [256]},
])
def test_garbled_macro_fails(options):
    with pytest.raises(ValueError):
        Macro(**options)


def test_garbled_fault_fails():
    with pytest.raises(ValueError):
        Macro().stuck_at((32, 0), 0)
    with pytest.raises(ValueError):
        Macro().stuck_at((0, 8), 1)
    with pytest.raises(ValueError):
        Macro().coupling_idempotent((0, 0), 5, rising=True, value=1)
    with pytest.raises(ValueError):
        Macro().shared_address(3, 40)


def test_unknown_address_order_fails():
    with pytest.raises(ValueError):
        march_c_minus(elements=(("sideways", (("w", 0),)),))


# the bench's results file
def test_results_file_verdicts(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(
        '<testsuites><testsuite name="test_march">'
        '<testcase name="march/case=fault_free"/>'
        '<testcase name="march/case=word31_last_read"><failure message="differs"/></testcase>'
        "</testsuite></testsuites>"
    )
    assert load_bench().read_verdicts(results) == {"fault_free": "pass", "word31_last_read": "fail"}


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite", "<testsuites></testsuites>"])
def test_missing_or_garbled_results_fail(tmp_path, text):
    results = tmp_path / "results.xml"
    if text is not None:
        results.write_text(text)
    with pytest.raises(ValueError):
        load_bench().read_verdicts(results)
