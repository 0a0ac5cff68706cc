"""Compute step and INL."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import NOT_FINITE, NUMBER
from .read import ReadDataError, load_table

FILE_LOG = "run.log"

SUPPLY_TAG = "compute_supply"
SEQUENCE_TAG = "compute_sequence"
ROWS_TAG = "compute_rows"
LEVEL_TAG = "compute_level"
STATE_TAG = "compute_state"

# Fields per line, with the tag; the rows line holds one field a raised row
SUPPLY_FIELDS = (SUPPLY_TAG, "VDD")
SEQUENCE_FIELDS = (SEQUENCE_TAG, "COUNTS")
LEVEL_FIELDS = (LEVEL_TAG, "FILE", "COUNT", "T_SAMPLE")
STATE_FIELDS = (STATE_TAG, "FILE", "CYCLE", "ROW", "BIT", "T_CHECK")

# Leading columns of a wrdata row (set wr_singlescale), known by position only; the Q of each raised row follows
# in the order of the rows line
COLUMNS = ("time", "rbl", "pre_n")
COLUMN = {name: position for position, name in enumerate(COLUMNS)}


class ComputeDataError(Exception):
    """Run log or waveform that cannot give the compute figures, named in the message."""


@dataclass(frozen=True)
class Level:
    line: int
    file: str
    count: int
    sample_s: float


@dataclass(frozen=True)
class State:
    line: int
    file: str
    cycle: int
    row: int
    bit: int
    check_s: float

    @property
    def label(self):
        return f"cycle {self.cycle}, row {self.row} written {self.bit}"


def _number(path, number, field):
    if not NUMBER.fullmatch(field):
        kind = "not finite" if NOT_FINITE.fullmatch(field) else "not a number"
        raise ComputeDataError(f"{path}: line {number}: '{field}' is {kind}")
    return float(field)


def _count(path, number, field, name):
    if not field.isdigit():
        raise ComputeDataError(f"{path}: line {number}: {name} '{field}' is not a whole number")
    return int(field)


def _check_fields(path, number, fields, names):
    if len(fields) != len(names):
        raise ComputeDataError(f"{path}: line {number}: {fields[0]} has {len(fields)} fields, expected {len(names)} "
                               f"({' '.join(names)})")


def _file(path, number, name):
    if "/" in name or name in (".", ".."):
        raise ComputeDataError(f"{path}: line {number}: FILE '{name}' is not a file name in the run folder")
    return name


def _time(path, number, field, name):
    value = _number(path, number, field)
    if not value > 0:
        raise ComputeDataError(f"{path}: line {number}: {name} {field} ns is not after the start")
    return value * 1e-9


def load_log(path):
    """Return (VDD, the number of counts, [raised row], [Level], [State]) from the run log.

    Every line whose first word begins with compute_ is read, and all others are ngspice's own. The log must hold
    one supply, one sequence and one rows line.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise ComputeDataError(f"{path}: no such file") from None
    except OSError as error:
        raise ComputeDataError(f"{path}: cannot read: {error}") from None

    # Pick out the compute lines
    found = {SUPPLY_TAG: [], SEQUENCE_TAG: [], ROWS_TAG: []}
    levels, states = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith("compute_"):
            continue
        tag = fields[0]
        if tag == SUPPLY_TAG:
            _check_fields(path, number, fields, SUPPLY_FIELDS)
            found[tag].append((number, _number(path, number, fields[1])))
        elif tag == SEQUENCE_TAG:
            _check_fields(path, number, fields, SEQUENCE_FIELDS)
            found[tag].append((number, _count(path, number, fields[1], "COUNTS")))
        elif tag == ROWS_TAG:
            if len(fields) < 2:
                raise ComputeDataError(f"{path}: line {number}: {ROWS_TAG} names no row")
            rows = [_count(path, number, field, "ROW") for field in fields[1:]]
            if len(set(rows)) != len(rows):
                raise ComputeDataError(f"{path}: line {number}: {ROWS_TAG} names a row twice")
            found[tag].append((number, rows))
        elif tag == LEVEL_TAG:
            _check_fields(path, number, fields, LEVEL_FIELDS)
            levels.append(Level(number, _file(path, number, fields[1]), _count(path, number, fields[2], "COUNT"),
                                _time(path, number, fields[3], "T_SAMPLE")))
        elif tag == STATE_TAG:
            _check_fields(path, number, fields, STATE_FIELDS)
            _, name, cycle, row, bit, check = fields
            if bit not in ("0", "1"):
                raise ComputeDataError(f"{path}: line {number}: BIT '{bit}' is not 0 or 1")
            states.append(State(number, _file(path, number, name), _count(path, number, cycle, "CYCLE"),
                                _count(path, number, row, "ROW"), int(bit), _time(path, number, check, "T_CHECK")))
        else:
            tags = (SUPPLY_TAG, SEQUENCE_TAG, ROWS_TAG, LEVEL_TAG, STATE_TAG)
            raise ComputeDataError(f"{path}: line {number}: '{tag}' is none of {', '.join(tags)}")

    # Check the single lines
    for tag, lines in found.items():
        if not lines:
            raise ComputeDataError(f"{path}: no {tag} line")
        if len(lines) > 1:
            raise ComputeDataError(f"{path}: line {lines[1][0]}: second {tag} line (the first is on line "
                                   f"{lines[0][0]})")
    vdd_v, counts, rows = (found[tag][0][1] for tag in (SUPPLY_TAG, SEQUENCE_TAG, ROWS_TAG))
    if not vdd_v > 0:
        raise ComputeDataError(f"{path}: line {found[SUPPLY_TAG][0][0]}: VDD {vdd_v:g} V is not above 0 V")
    if counts < 3:
        raise ComputeDataError(f"{path}: line {found[SEQUENCE_TAG][0][0]}: {counts} counts give fewer than two "
                               "steps")

    # Check the order of the levels and that every state names a raised row
    for before, after in zip(levels, levels[1:]):
        if not (after.count == before.count + 1 and after.sample_s > before.sample_s):
            raise ComputeDataError(f"{path}: line {after.line}: count {after.count} does not follow count "
                                   f"{before.count} (line {before.line}) in count and time")
    if levels and levels[0].count != 0:
        raise ComputeDataError(f"{path}: line {levels[0].line}: the first level is of count {levels[0].count}, not 0")
    for state in states:
        if state.row not in rows:
            raise ComputeDataError(f"{path}: line {state.line}: row {state.row} is not on the {ROWS_TAG} line")
    return vdd_v, counts, rows, levels, states


def steps_mv(levels_v):
    """The steps V(k-1) - V(k) in mV of levels that fall from count 0 to the last count; levels whose last lies
    at or above the first have the wrong sense and fail."""
    levels_v = np.asarray(levels_v, dtype=float)
    if levels_v.ndim != 1 or len(levels_v) < 3:
        raise ComputeDataError(f"{len(levels_v)} levels give fewer than two steps")
    if not levels_v[-1] < levels_v[0]:
        raise ComputeDataError(f"the levels rise from {levels_v[0]:.4f} V at count 0 to {levels_v[-1]:.4f} V at count "
                               f"{len(levels_v) - 1}, so RBL is not falling with the count (a swapped sense)")
    return -np.diff(levels_v) * 1e3


def inl_lsb(levels_v):
    """Largest distance of a level from the line through the first and last, in units of their mean step."""
    levels_v = np.asarray(levels_v, dtype=float)
    steps_mv(levels_v)
    count = len(levels_v) - 1
    lsb = (levels_v[0] - levels_v[-1]) / count
    line = levels_v[0] - lsb * np.arange(count + 1)
    return float(np.max(np.abs(levels_v - line)) / lsb)


def figures(folder):
    """Return the compute figures of a run folder by their printed names, the levels (V) and the raised cells
    that flipped.

    A run with fewer levels than its counts, a level or check that the waveform does not reach, or a raised cell
    whose Q differs from what was written, is void and raises ComputeDataError.
    """
    folder = Path(folder)
    path = folder / FILE_LOG
    vdd_v, counts, rows, levels, states = load_log(path)
    if len(levels) != counts:
        raise ComputeDataError(f"{path}: {len(levels)} {LEVEL_TAG} lines of the {counts} counts that the sequence "
                               "holds; the run is void")

    # Read each file once, with a Q column for every raised row
    tables = {}

    def table(name):
        if name not in tables:
            try:
                tables[name] = load_table(folder / name, len(COLUMNS) + len(rows))
            except ReadDataError as error:
                raise ComputeDataError(str(error)) from None
        return tables[name]

    def at(name, time_s, column, what):
        data = table(name)
        time = data[:, COLUMN["time"]]
        if not time[0] <= time_s <= time[-1]:
            raise ComputeDataError(f"{folder / name}: {what} at {time_s * 1e9:.4f} ns lies outside the waveform "
                                   f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns); the run is void")
        return float(np.interp(time_s, time, data[:, column]))

    # Sample RBL at each count, with the precharge off
    levels_v = []
    for level in levels:
        what = f"count {level.count} (log line {level.line})"
        pre_n_v = at(level.file, level.sample_s, COLUMN["pre_n"], what)
        if pre_n_v <= vdd_v / 2:
            raise ComputeDataError(f"{folder / level.file}: {what}: PRE_N is {pre_n_v:.4g} V at "
                                   f"{level.sample_s * 1e9:.4f} ns, so the log's times do not match the waveform")
        levels_v.append(at(level.file, level.sample_s, COLUMN["rbl"], what))

    # Void the run if a raised cell lost what was written
    flipped = []
    for state in states:
        q_v = at(state.file, state.check_s, len(COLUMNS) + rows.index(state.row), f"{state.label} (log line "
                 f"{state.line})")
        if (q_v > vdd_v / 2) != (state.bit == 1) or q_v == vdd_v / 2:
            flipped.append((state, q_v))
    if flipped:
        state, q_v = flipped[0]
        raise ComputeDataError(f"{path}: {len(flipped)} raised cells flipped, the first {state.label} with Q "
                               f"{q_v:.4g} V at {state.check_s * 1e9:.4f} ns (log line {state.line}); the run is void")
    steps = steps_mv(levels_v)
    result = {"step_min_mv": float(np.min(steps)), "inl_lsb": inl_lsb(levels_v),
              "drop_mv": (levels_v[0] - levels_v[-1]) * 1e3, "level0_v": levels_v[0]}
    return result, levels_v


def _error(message):
    print(f"khurel.measure.compute: {message}", file=sys.stderr)


def main(argv):
    """Print the compute figures of the run folder in argv, or of $SIGNOFF_DIR (the working folder if unset)."""
    # Find the folder
    if len(argv) == 1:
        folder = Path(argv[0])
    elif not argv:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        _error("usage: python3 -m khurel.measure.compute [FOLDER] (without a folder, $SIGNOFF_DIR or the working "
               "folder)")
        return 2

    # Measure the levels
    try:
        result, levels_v = figures(folder)
    except ComputeDataError as error:
        _error(str(error))
        return 1

    # Print the levels as a note, then the figures
    print("compute levels (V): " + " ".join(f"{level:.4f}" for level in levels_v))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
