"""Compute bench sequence: counts 0 to n, each after a count-n history cycle."""

from dataclasses import dataclass

# Operations, as the bench names them
HISTORY = "history"
MEASURE = "measure"
WRITE = "write"


@dataclass(frozen=True)
class Step:
    """One cycle: a history compute on the history rows, a measured compute on the measured rows with count of
    them holding 1, or a write of 1 into row."""

    operation: str
    count: int = 0
    row: int = -1


def row_sets(rows, raised):
    """(measured, history, rest): two sets of raised rows spread evenly over the column, measured rows first in
    each pair, and the rows that neither set holds; each ascending."""
    if raised < 1:
        raise ValueError(f"raised rows {raised} is below 1")
    if rows < 2 * raised:
        raise ValueError(f"{rows} rows cannot hold two sets of {raised} raised rows")
    used = [index * rows // (2 * raised) for index in range(2 * raised)]
    rest = sorted(set(range(rows)) - set(used))
    return used[0::2], used[1::2], rest


def sequence(measured):
    """Counts 0 to len(measured): a history cycle before each measured compute, and after each measured count
    but the last, the next measured row (ascending) written to 1."""
    steps = []
    for count in range(len(measured) + 1):
        steps += [Step(HISTORY, len(measured)), Step(MEASURE, count)]
        if count < len(measured):
            steps.append(Step(WRITE, count + 1, measured[count]))
    return steps


def raised_bits(step, measured, history):
    """{row: bit} of the cells that a compute step raises, as the sequence has written them."""
    if step.operation == HISTORY:
        return {row: 1 for row in history}
    if step.operation == MEASURE:
        return {row: int(index < step.count) for index, row in enumerate(measured)}
    raise ValueError(f"a {step.operation} step raises no read wordline")
