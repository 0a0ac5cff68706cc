"""March C- sequence."""

from dataclasses import dataclass

# March C- elements: the order of the rows and the operations on each row
MARCH_C_MINUS = (
    ("up", (("write", 0),)),
    ("up", (("read", 0), ("write", 1))),
    ("up", (("read", 1), ("write", 0))),
    ("down", (("read", 0), ("write", 1))),
    ("down", (("read", 1), ("write", 0))),
    ("up", (("read", 0),)),
)

# Phases, as the bench names them
MARCH = "march"
HALF_SELECT = "half_select"


@dataclass(frozen=True)
class Step:
    """One cycle: a write of bit, a read that expects bit, or a half-select pulse (WWL raised with WE low and D
    at bit)."""

    operation: str
    row: int
    bit: int
    phase: str


def tested_rows(rows, end_rows):
    """The first and last end_rows rows of the column, ascending; every row when they overlap."""
    if end_rows < 1:
        raise ValueError(f"end_rows {end_rows} is below 1")
    return sorted(set(range(min(end_rows, rows))) | set(range(max(rows - end_rows, 0), rows)))


def half_select_bit(row):
    """The bit that the half-select pass writes into row: 0 and 1 in turn."""
    return row % 2


def sequence(rows):
    """March C- over rows (ascending), then the half-select pass: every row written with alternating data, each
    WWL pulsed with WE low and D at the opposite bit, and every row read back."""
    steps = []
    for order, operations in MARCH_C_MINUS:
        for row in (rows if order == "up" else list(reversed(rows))):
            steps += [Step(operation, row, bit, MARCH) for operation, bit in operations]
    steps += [Step("write", row, half_select_bit(row), HALF_SELECT) for row in rows]
    steps += [Step("half", row, 1 - half_select_bit(row), HALF_SELECT) for row in rows]
    steps += [Step("read", row, half_select_bit(row), HALF_SELECT) for row in rows]
    return steps
