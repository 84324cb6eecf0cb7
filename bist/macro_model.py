"""Behavioural ilistor macro and reference March C-"""

import random
from dataclasses import dataclass, field

WORDS = 32
BITS = 8
ONES = (1 << BITS) - 1

NOMINAL_SUPPLY_V = 0.75

# The behavioural model's minimum functional supply at tt and 27 C without
# mismatch (vmin_mv of the model bench, 523 mV), where its first nominal margin,
# the write of 0, reaches zero.
MIN_SUPPLY_V = 0.523

# Below the minimum supply the share of cells that miss their writes rises in a
# straight line and reaches every cell this far under it. The transistor sweep
# of the column pair passed at 0.50 V and failed both writes from 0.47 V down
# to 0.45 V, which sets the span.
FAILING_SPAN_V = 0.05

# An address that reaches no word leaves the bitlines precharged, and the read
# path passes the bitline level to Q, so such a read returns ones.
FLOATING_READ = ONES


def check_value(name, value, limit):
    """Return value as an int in 0..limit, or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} is {value!r}, not an integer")
    if not 0 <= value <= limit:
        raise ValueError(f"{name} = {value} is outside 0..{limit}")
    return value


def check_cell(name, cell):
    """Return a (word, bit) pair after checking both."""
    if not isinstance(cell, tuple) or len(cell) != 2:
        raise ValueError(f"{name} is {cell!r}, not a (word, bit) pair")
    return check_value(f"{name} word", cell[0], WORDS - 1), check_value(f"{name} bit", cell[1], BITS - 1)


@dataclass
class Coupling:
    aggressor: tuple
    victim: tuple
    rising: bool
    forced: int | None


@dataclass
class Retention:
    cell: tuple
    value: int
    edges: int


@dataclass
class Macro:
    """The macro's array behind its input flops, with injected faults.

    edge() is one rising clock edge with the operation that the input flops
    take at it, and returns the new Q of a read (None after a write, since Q
    holds until the next read).
    """

    content: list | None = None
    supply: float = NOMINAL_SUPPLY_V
    seed: int = 1
    stuck: dict = field(default_factory=dict)
    transitions: dict = field(default_factory=dict)
    couplings: list = field(default_factory=list)
    retentions: list = field(default_factory=list)
    decode: list = field(default_factory=lambda: [(word,) for word in range(WORDS)])

    def __post_init__(self):
        if isinstance(self.supply, bool) or not isinstance(self.supply, (int, float)) or not self.supply > 0:
            raise ValueError(f"supply is {self.supply!r}, not a positive number of volts")
        draw = random.Random(self.seed)

        # power-up content, seeded unless given
        if self.content is None:
            self.content = [draw.randrange(ONES + 1) for _ in range(WORDS)]
        if len(self.content) != WORDS:
            raise ValueError(f"content has {len(self.content)} words, not {WORDS}")
        self.memory = [check_value("content", value, ONES) for value in self.content]

        # choose the cells that miss their writes below the minimum supply
        share = min(1.0, max(0.0, (MIN_SUPPLY_V - self.supply) / FAILING_SPAN_V))
        self.weak = {(word, bit) for word in range(WORDS) for bit in range(BITS) if draw.random() < share}

        self.edges = 0
        self.written = [None] * WORDS
        self.q = 0
        self.log = []
        self.settle()

    # fault injection
    def stuck_at(self, cell, value):
        self.stuck[check_cell("stuck cell", cell)] = check_value("stuck value", value, 1)
        self.settle()
        return self

    def transition(self, cell, rising):
        """The cell never makes the rising (or falling) transition."""
        self.transitions[check_cell("transition cell", cell)] = bool(rising)
        return self

    def coupling_inversion(self, aggressor, victim, rising):
        """A rising (or falling) write of the aggressor inverts the victim."""
        self.couplings.append(Coupling(check_cell("aggressor", aggressor), check_cell("victim", victim), bool(rising), None))
        return self

    def coupling_idempotent(self, aggressor, victim, rising, value):
        """A rising (or falling) write of the aggressor forces the victim to value."""
        forced = check_value("forced value", value, 1)
        self.couplings.append(Coupling(check_cell("aggressor", aggressor), check_cell("victim", victim), bool(rising), forced))
        return self

    def shared_address(self, address, word):
        """Address reaches word in place of its own, which it then never reaches."""
        self.decode[check_value("address", address, WORDS - 1)] = (check_value("word", word, WORDS - 1),)
        return self

    def unreached(self, address):
        """Address reaches no word."""
        self.decode[check_value("address", address, WORDS - 1)] = ()
        return self

    def retention(self, cell, value, edges):
        """The cell decays to value once edges have passed since its word's last write."""
        self.retentions.append(Retention(check_cell("retention cell", cell), check_value("retention value", value, 1), check_value("retention edges", edges, 1 << 30)))
        return self

    # array state
    def bit(self, word, bit):
        return (self.memory[word] >> bit) & 1

    def set_bit(self, word, bit, value):
        self.memory[word] = (self.memory[word] & ~(1 << bit)) | (value << bit)

    def settle(self):
        for (word, bit), value in self.stuck.items():
            self.set_bit(word, bit, value)

    def write_bit(self, word, bit, value):
        old = self.bit(word, bit)
        if old == value or (word, bit) in self.weak or (word, bit) in self.stuck:
            return
        if self.transitions.get((word, bit)) == bool(value):
            return
        self.set_bit(word, bit, value)

        # disturb the victims of this transition
        for coupling in self.couplings:
            if coupling.aggressor == (word, bit) and coupling.rising == bool(value):
                victim_word, victim_bit = coupling.victim
                if coupling.forced is None:
                    self.set_bit(victim_word, victim_bit, 1 - self.bit(victim_word, victim_bit))
                else:
                    self.set_bit(victim_word, victim_bit, coupling.forced)
        self.settle()

    # one access
    def edge(self, address, data, write):
        address = check_value("address", address, WORDS - 1)
        data = check_value("data", data, ONES)
        write = check_value("write", write, 1)
        self.edges += 1

        # decay cells left too long since their last write
        for fault in self.retentions:
            word, bit = fault.cell
            if self.written[word] is not None and self.edges - self.written[word] > fault.edges:
                self.set_bit(word, bit, fault.value)
        self.settle()

        self.log.append((self.edges, address, data, write))
        words = self.decode[address]
        if write:
            for word in words:
                for bit in range(BITS):
                    self.write_bit(word, bit, (data >> bit) & 1)
                self.written[word] = self.edges
            return None

        # read, wired-AND when one address reaches several words
        value = FLOATING_READ
        for word in words:
            value &= self.memory[word]
        self.q = value
        return value


ELEMENTS = (
    ("up", (("w", 0),)),
    ("up", (("r", 0), ("w", 1))),
    ("up", (("r", 1), ("w", 0))),
    ("down", (("r", 0), ("w", 1))),
    ("down", (("r", 1), ("w", 0))),
    ("up", (("r", 0),)),
)

BACKGROUNDS = (0x00, ONES)


def march_c_minus(elements=ELEMENTS, backgrounds=BACKGROUNDS):
    """Operations of March C- as (address, data, write), one a clock edge."""
    operations = []
    for background in backgrounds:
        for order, steps in elements:
            if order not in ("up", "down"):
                raise ValueError(f"address order {order!r} is neither up nor down")
            addresses = range(WORDS) if order == "up" else range(WORDS - 1, -1, -1)
            for address in addresses:
                for kind, value in steps:
                    data = background ^ (ONES if value else 0)
                    operations.append((address, data, int(kind == "w")))
    return operations


@dataclass
class Result:
    fail: bool
    word: int
    index: int | None
    operations: int


def reference_run(macro, operations=None):
    """Run March C- on macro, one operation an edge, and keep the first miscompare."""
    operations = march_c_minus() if operations is None else operations
    for index, (address, data, write) in enumerate(operations):
        value = macro.edge(address, data, write)
        if not write and value != data:
            return Result(True, address, index, len(operations))
    return Result(False, 0, None, len(operations))
