"""March C- engine against the behavioural macro"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from macro_model import MIN_SUPPLY_V, ONES, Macro, reference_run

PERIOD_NS = 40
Q_DELAY_NS = 2
RESET_EDGES = 4
TRAILING_EDGES = 6

# the user side reads this word while TEST is low
USER_WORD = 0


# Each builder makes a fresh macro, so the reference and the engine see the
# same faulty array from the same power-up content.
CASES = {
    "fault_free": lambda: Macro(seed=1),

    # stuck-at faults
    "stuck0_w0_b0": lambda: Macro(seed=2).stuck_at((0, 0), 0),
    "stuck1_w13_b6": lambda: Macro(seed=3).stuck_at((13, 6), 1),
    "stuck0_w31_b7": lambda: Macro(seed=4).stuck_at((31, 7), 0),
    "stuck1_w22_b3": lambda: Macro(seed=5).stuck_at((22, 3), 1),

    # transition faults
    "transition_up_w5_b1": lambda: Macro(seed=6).transition((5, 1), rising=True),
    "transition_up_w31_b0": lambda: Macro(seed=7).transition((31, 0), rising=True),
    "transition_down_w0_b7": lambda: Macro(seed=8).transition((0, 7), rising=False),
    "transition_down_w18_b4": lambda: Macro(seed=9).transition((18, 4), rising=False),

    # inversion coupling, aggressor below and above the victim
    "inversion_up_below_a3b2_v10b5": lambda: Macro(seed=10).coupling_inversion((3, 2), (10, 5), rising=True),
    "inversion_down_below_a14b0_v15b0": lambda: Macro(seed=11).coupling_inversion((14, 0), (15, 0), rising=False),
    "inversion_up_above_a30b6_v1b3": lambda: Macro(seed=12).coupling_inversion((30, 6), (1, 3), rising=True),
    "inversion_down_above_a27b0_v9b6": lambda: Macro(seed=13).coupling_inversion((27, 0), (9, 6), rising=False),

    # idempotent coupling, aggressor below and above the victim
    "idempotent_up0_below_a3b2_v10b5": lambda: Macro(seed=14).coupling_idempotent((3, 2), (10, 5), rising=True, value=0),
    "idempotent_up1_below_a0b7_v31b7": lambda: Macro(seed=15).coupling_idempotent((0, 7), (31, 7), rising=True, value=1),
    "idempotent_down0_below_a8b4_v9b1": lambda: Macro(seed=16).coupling_idempotent((8, 4), (9, 1), rising=False, value=0),
    "idempotent_down1_below_a12b3_v20b3": lambda: Macro(seed=17).coupling_idempotent((12, 3), (20, 3), rising=False, value=1),
    "idempotent_up0_above_a21b5_v6b5": lambda: Macro(seed=18).coupling_idempotent((21, 5), (6, 5), rising=True, value=0),
    "idempotent_up1_above_a31b0_v0b0": lambda: Macro(seed=19).coupling_idempotent((31, 0), (0, 0), rising=True, value=1),
    "idempotent_down0_above_a17b6_v16b2": lambda: Macro(seed=20).coupling_idempotent((17, 6), (16, 2), rising=False, value=0),
    "idempotent_down1_above_a25b1_v11b7": lambda: Macro(seed=21).coupling_idempotent((25, 1), (11, 7), rising=False, value=1),

    # address decoder faults
    "shared_a7_w12": lambda: Macro(seed=22).shared_address(7, 12),
    "shared_a25_w2": lambda: Macro(seed=23).shared_address(25, 2),
    "unreached_a0": lambda: Macro(seed=24).unreached(0),
    "unreached_a19": lambda: Macro(seed=25).unreached(19),

    # below the minimum supply
    "supply_0v52_seed26": lambda: Macro(supply=0.52, seed=26),
    "supply_0v50_seed27": lambda: Macro(supply=0.50, seed=27),
    "supply_at_minimum": lambda: Macro(supply=MIN_SUPPLY_V, seed=28),

    # Word 31 loses bit 4 some 80 edges after its last write, so only the
    # final r0 of word 31 (94 edges after that write) sees it.
    "word31_last_read": lambda: Macro(seed=29).retention((31, 4), 0, 80),

    # Q holds 0xFF from the user's read while TEST is low, so a compare one
    # edge early fails on the first r0 of a good array.
    "early_compare": lambda: Macro(content=[ONES] * 32, seed=30),
}


def sample(signal):
    """A signal's value as an int, or None when any bit is X or Z."""
    value = signal.value
    return int(value) if value.is_resolvable else None


@cocotb.test()
@cocotb.parametrize(case=[cocotb.Param(value=name, name=name) for name in CASES])
async def march(dut, case):
    expected = reference_run(CASES[case]())
    macro = CASES[case]()
    misses = []

    # The first edge after TEST rises starts the engine, so operation i is
    # taken at edge i + 2 and compared at edge i + 3.
    done_edge = expected.operations + 2
    fail_edge = expected.index + 3 if expected.fail else None

    # hold TEST low with a running clock, Q from a user read
    dut.test.value = 0
    dut.q.value = macro.q
    clock = Clock(dut.clk, PERIOD_NS, unit="ns")
    clock.start(start_high=False)

    for edge in range(1 - RESET_EDGES, done_edge + TRAILING_EDGES + 1):
        # sample the inputs that the macro's flops take at the next edge
        await FallingEdge(dut.clk)
        await ReadOnly()
        if sample(dut.test) == 1:
            operation = (sample(dut.ta), sample(dut.td), sample(dut.twe))
        else:
            operation = (USER_WORD, 0, 0)

        # take the operation, then drive Q a little later
        await RisingEdge(dut.clk)
        try:
            value = macro.edge(*operation)
        except ValueError as error:
            misses.append(f"edge {edge}: macro input {operation}: {error}")
            break
        await Timer(Q_DELAY_NS, unit="ns")
        if value is not None:
            dut.q.value = value

        # check the status outputs registered at this edge
        done, fail, fail_addr = sample(dut.done), sample(dut.fail), sample(dut.fail_addr)
        want_done = int(edge >= done_edge)
        want_fail = int(fail_edge is not None and edge >= fail_edge)
        want_addr = expected.word if want_fail else 0
        if (done, fail, fail_addr) != (want_done, want_fail, want_addr):
            misses.append(f"edge {edge}: DONE {done} FAIL {fail} FAIL_ADDR {fail_addr}, expected {want_done} {want_fail} {want_addr}")

        # raise TEST after the last edge under reset
        if edge == 0:
            dut.test.value = 1

    clock.stop()

    if expected.fail:
        verdict = f"reference FAIL at word {expected.word} (operation {expected.index}, edge {fail_edge})"
    else:
        verdict = "reference pass"
    print(f"case {case}: {verdict}, DONE due at edge {done_edge}, {len(misses)} mismatched edges", flush=True)
    for miss in misses[:5]:
        print(f"    {miss}", flush=True)
    assert not misses, f"{case}: engine differs from the reference at {len(misses)} edges"
