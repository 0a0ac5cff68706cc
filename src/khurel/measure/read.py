"""Column read access and energy."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import NOT_FINITE, NUMBER

FILE_LOG = "run.log"

SUPPLY_TAG = "read_supply"
CYCLE_TAG = "read_cycle"

# A read that is checked for its data but not measured, such as a read 0 right after a read 1
CHECK_TAG = "read_check"

# Read the latch inputs as SE leaves ground, as the trip bench does
SE_START_V = 0.01

# Fields per line, with the tag
SUPPLY_FIELDS = ("read_supply", "VDD", "VDRV")
CYCLE_FIELDS = ("read_cycle", "FILE", "ROW", "BIT", "T0", "T_RWL", "T_SE", "T_END", "T1")
CHECK_FIELDS = ("read_check",) + CYCLE_FIELDS[1:]

# Reads that a bench must measure, each exactly once
ROWS = ("far", "near")
BITS = (0, 1)
KINDS = tuple((row, bit) for row in ROWS for bit in BITS)

# Columns of a wrdata row (set wr_singlescale). The sign-off tool can rename the vectors in the header, so the
# columns are known by position only.
COLUMNS = ("time", "pre_n", "se", "rwl_far", "rwl_near", "sa_out", "sa_outb", "rbl", "hi", "dout", "i_vdd",
           "i_vdrv", "i_pre_n", "i_se", "i_rwl_far", "i_rwl_near")
FIELDS_PER_ROW = len(COLUMNS)
COLUMN = {name: position for position, name in enumerate(COLUMNS)}

# Printed figures and their decimals
DIGITS = {"ns": 4, "fj": 3, "mv": 2, "ratio": 4, "checked": 0}


class ReadDataError(Exception):
    """Run log or waveform that cannot give the read figures, named in the message."""


@dataclass(frozen=True)
class Supply:
    line: int
    vdd_v: float
    vdrv_v: float


@dataclass(frozen=True)
class Cycle:
    line: int
    file: str
    row: str
    bit: int
    t0_s: float
    t_rwl_s: float
    t_se_s: float
    t_end_s: float
    t1_s: float
    measured: bool = True

    @property
    def label(self):
        return f"{self.row} read {self.bit}" + ("" if self.measured else " (checked)")


@dataclass(frozen=True)
class Read:
    cycle: Cycle
    access_ns: float
    column_fj: float
    pre_n_fj: float
    se_fj: float
    rwl_fj: float
    drivers_fj: float
    se_swing_mv: float
    rbl_drop_mv: float
    restore_mv: float

    @property
    def energy_fj(self):
        return self.column_fj + self.pre_n_fj + self.se_fj + self.rwl_fj

    @property
    def with_drivers_fj(self):
        return self.column_fj + self.drivers_fj


def _number(path, number, field):
    value = float(field) if NUMBER.fullmatch(field) else math.nan
    if not math.isfinite(value):
        kind = "not finite" if NOT_FINITE.fullmatch(field) or NUMBER.fullmatch(field) else "not a number"
        raise ReadDataError(f"{path}: line {number}: '{field}' is {kind}")
    return value


def _check_count(path, number, fields, names):
    if len(fields) != len(names):
        raise ReadDataError(f"{path}: line {number}: {fields[0]} has {len(fields)} fields, expected {len(names)} "
                            f"({' '.join(names)})")


def _read_text(path):
    try:
        # Replace stray bytes rather than fail on them, because ngspice's own lines can hold any
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise ReadDataError(f"{path}: no such file") from None
    except OSError as error:
        raise ReadDataError(f"{path}: cannot read: {error}") from None
    if not text.strip():
        raise ReadDataError(f"{path}: empty file")
    return text


def _supply(path, number, fields):
    _check_count(path, number, fields, SUPPLY_FIELDS)
    vdd_v, vdrv_v = (_number(path, number, field) for field in fields[1:])
    for name, value in (("VDD", vdd_v), ("VDRV", vdrv_v)):
        if not value > 0:
            raise ReadDataError(f"{path}: line {number}: {name} {value:g} V is not above 0 V")
    return Supply(number, vdd_v, vdrv_v)


def _cycle(path, number, fields):
    _check_count(path, number, fields, CYCLE_FIELDS if fields[0] == CYCLE_TAG else CHECK_FIELDS)
    _, name, row, bit = fields[:4]
    if "/" in name or name in (".", ".."):
        raise ReadDataError(f"{path}: line {number}: FILE '{name}' is not a file name in the run folder")
    if row not in ROWS:
        raise ReadDataError(f"{path}: line {number}: ROW '{row}' is not one of {', '.join(ROWS)}")
    if bit not in ("0", "1"):
        raise ReadDataError(f"{path}: line {number}: BIT '{bit}' is not 0 or 1")
    times_ns = [_number(path, number, field) for field in fields[4:]]
    if not all(early < late for early, late in zip(times_ns, times_ns[1:])):
        raise ReadDataError(f"{path}: line {number}: times {' '.join(fields[4:])} ns do not increase "
                            "(T0 < T_RWL < T_SE < T_END < T1)")
    return Cycle(number, name, row, int(bit), *(time * 1e-9 for time in times_ns), measured=fields[0] == CYCLE_TAG)


def load_log(path):
    """Return (Supply, [Cycle], [checked Cycle]) from the run log, the measured cycles in the order of KINDS.

    Every line whose first word begins with read_supply, read_cycle or read_check is read, and all others are
    ngspice's own. The log must hold exactly one read_supply line and one read_cycle line for each of the four
    reads, and any number of read_check lines.
    """
    path = Path(path)
    text = _read_text(path)

    # Pick out the read lines
    supplies, cycles, checks = [], {}, []
    tags = (SUPPLY_TAG, CYCLE_TAG, CHECK_TAG)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith(tags):
            continue
        if fields[0] not in tags:
            raise ReadDataError(f"{path}: line {number}: '{fields[0]}' is none of {', '.join(tags)}")

        # Read a supply line
        if fields[0] == SUPPLY_TAG:
            if supplies:
                raise ReadDataError(f"{path}: line {number}: second {SUPPLY_TAG} line (the first is on line "
                                    f"{supplies[0].line})")
            supplies.append(_supply(path, number, fields))
            continue

        # Read a cycle line
        cycle = _cycle(path, number, fields)
        if not cycle.measured:
            checks.append(cycle)
            continue
        kind = (cycle.row, cycle.bit)
        if kind in cycles:
            raise ReadDataError(f"{path}: line {number}: second {cycle.label} (the first is on line "
                                f"{cycles[kind].line})")
        cycles[kind] = cycle

    # Check that every read is there
    if not supplies:
        raise ReadDataError(f"{path}: no {SUPPLY_TAG} line")
    missing = [f"{row} read {bit}" for row, bit in KINDS if (row, bit) not in cycles]
    if missing:
        raise ReadDataError(f"{path}: no {CYCLE_TAG} line for the {', '.join(missing)}")
    return supplies[0], [cycles[kind] for kind in KINDS], checks


def load_table(path, fields=FIELDS_PER_ROW):
    """Return the rows of one wrdata file as an array, one column per vector with time first.

    The file must begin with a header of vector names (set wr_vecnames), every row must hold fields numbers
    (set wr_singlescale), and time must increase from row to row.
    """
    path = Path(path)
    text = _read_text(path)

    # Check the header
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    header_number, header = lines[0]
    if all(NUMBER.fullmatch(field) or NOT_FINITE.fullmatch(field) for field in header):
        raise ReadDataError(f"{path}: line {header_number}: expected a header of vector names (set wr_vecnames)")

    # Parse the rows
    rows = []
    for number, row in lines[1:]:
        if len(row) != fields:
            raise ReadDataError(f"{path}: line {number}: {len(row)} fields, expected {fields} (time and "
                                f"{fields - 1} vectors; set wr_singlescale)")
        rows.append([_number(path, number, field) for field in row])
    if len(rows) < 2:
        raise ReadDataError(f"{path}: {len(rows)} data rows after the header, need at least 2")

    # Check the time scale
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if not np.all(steps > 0):
        bad = int(np.argmax(steps <= 0))
        raise ReadDataError(f"{path}: line {lines[bad + 2][0]}: time does not increase "
                            f"({table[bad, 0]:.9g} s, then {table[bad + 1, 0]:.9g} s)")
    return table


def window(time, values, start, stop):
    """Return the samples inside [start, stop] with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[ends[0]], values[inside], [ends[1]]]))


def integral(time, values, start, stop, positive=False):
    """Trapezoid integral over [start, stop], ends interpolated; with positive, of max(values, 0) only."""
    t, v = window(np.asarray(time, dtype=float), np.asarray(values, dtype=float), start, stop)

    # Split each step where the sign changes at its zero, so the clipped samples give the positive part of the
    # straight-line wave exactly rather than a trapezoid across the zero
    if positive:
        change = np.nonzero(v[:-1] * v[1:] < 0)[0]
        zeros = t[change] - v[change] * (t[change + 1] - t[change]) / (v[change + 1] - v[change])
        t = np.insert(t, change + 1, zeros)
        v = np.maximum(np.insert(v, change + 1, 0.0), 0.0)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def crossing(time, values, level, start, stop, rising, last=False):
    """Return the first time in [start, stop] (with last, the last) at which values cross level in the given
    sense, or None."""
    t, v = window(time, values, start, stop)
    before = v < level if rising else v > level
    found = np.nonzero(before[:-1] & ~before[1:])[0]
    if not found.size:
        return None
    k = int(found[-1 if last else 0])
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def measure(table, supply, cycle, path):
    """Return the Read of one cycle from its file's table; a wrong read raises ReadDataError."""
    where = f"{path}: {cycle.label} ({FILE_LOG} line {cycle.line})"
    time = table[:, COLUMN["time"]]
    half_v = supply.vdd_v / 2

    def column(name):
        return table[:, COLUMN[name]]

    # Check the window
    if cycle.t0_s < time[0] or cycle.t1_s > time[-1]:
        raise ReadDataError(f"{where}: window {cycle.t0_s * 1e9:.4f} to {cycle.t1_s * 1e9:.4f} ns lies outside "
                            f"the data ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")

    # Find the wordline edge
    rwl = f"rwl_{cycle.row}"
    rwl_s = crossing(time, column(rwl), half_v, cycle.t0_s, cycle.t_end_s, rising=True)
    if rwl_s is None:
        raise ReadDataError(f"{where}: {rwl.upper()} never rises through {half_v:g} V between T0 and T_END")

    # Find the latch edge. Both nodes fall together as the tail turns on; a holding node that dips through half
    # swing and rises back before T_END is a slow decision, not a wrong read, and the read is decided only
    # when it is back above half swing.
    falling, holding = ("sa_out", "sa_outb") if cycle.bit == 0 else ("sa_outb", "sa_out")
    fall_s = crossing(time, column(falling), half_v, rwl_s, cycle.t_end_s, rising=False)
    if fall_s is None:
        raise ReadDataError(f"{where}: wrong read, {falling.upper()} never falls through {half_v:g} V before "
                            f"T_END")
    end_v = {name: float(np.interp(cycle.t_end_s, time, column(name))) for name in (falling, holding, "dout")}
    if end_v[holding] <= half_v:
        raise ReadDataError(f"{where}: wrong read, {holding.upper()} also falls and is {end_v[holding]:.4g} V at "
                            f"T_END")
    if end_v[falling] >= half_v:
        raise ReadDataError(f"{where}: wrong read, {falling.upper()} rises back to {end_v[falling]:.4g} V by "
                            f"T_END")
    dout_v = end_v["dout"]
    if (dout_v > half_v) != (cycle.bit == 1) or dout_v == half_v:
        raise ReadDataError(f"{where}: wrong read, DOUT is {dout_v:.4g} V at T_END")
    decided_s = max(fall_s, crossing(time, column(holding), half_v, rwl_s, cycle.t_end_s, rising=True, last=True) or fall_s)

    # Integrate the energies
    def charge_fc(name, positive=False):
        return integral(time, column(name), cycle.t0_s, cycle.t1_s, positive) * 1e15

    pins_fj = {name: supply.vdrv_v * charge_fc(f"i_{name}", positive=True) for name in ("pre_n", "se", rwl)}

    # Take the swing as SE leaves ground, because by its half swing the latch has begun to decide and kicks
    # back into HI, RBL and its own nodes
    se_s = crossing(time, column("se"), SE_START_V, cycle.t_rwl_s, cycle.t_end_s, rising=True)
    if se_s is None:
        raise ReadDataError(f"{where}: SE never rises through {SE_START_V:g} V between T_RWL and T_END")
    high, low = ("sa_out", "sa_outb") if cycle.bit == 1 else ("hi", "rbl")
    swing_v = np.interp(se_s, time, column(high)) - np.interp(se_s, time, column(low))

    # Take the bitline drop, and what the precharge leaves short of the supply on RBL or HI at T1
    _, rbl_v = window(time, column("rbl"), cycle.t_rwl_s, cycle.t_end_s)
    short_v = max(supply.vdd_v - float(np.interp(cycle.t1_s, time, column(name))) for name in ("rbl", "hi"))

    return Read(cycle, (decided_s - rwl_s) * 1e9, -supply.vdd_v * charge_fc("i_vdd"), pins_fj["pre_n"],
                pins_fj["se"], pins_fj[rwl], -supply.vdrv_v * charge_fc("i_vdrv"), float(swing_v) * 1e3,
                (supply.vdd_v - float(np.min(rbl_v))) * 1e3, short_v * 1e3)


def reads(folder):
    """Return the four measured Reads and the checked Reads of a run folder, the measured in the order of KINDS;
    a wrong read, measured or checked, raises ReadDataError."""
    found = outcomes(folder)
    for _, result, message in found:
        if result is None:
            raise ReadDataError(message)
    return ([result for cycle, result, _ in found if cycle.measured],
            [result for cycle, result, _ in found if not cycle.measured])


def outcomes(folder):
    """Return (Cycle, Read or None, message) for each read of a run folder, the measured in the order of KINDS
    and then the checked.

    A wrong read gives None and the message that figures() would raise, so that a caller can tell a read 0
    from a read 1; a fault of the log or of a waveform file still raises.
    """
    folder = Path(folder)
    supply, cycles, checks = load_log(folder / FILE_LOG)
    tables = {}
    found = []
    for cycle in cycles + checks:
        path = folder / cycle.file
        if cycle.file not in tables:
            tables[cycle.file] = load_table(path)
        try:
            found.append((cycle, measure(tables[cycle.file], supply, cycle, path), ""))
        except ReadDataError as error:
            if "wrong read" not in str(error):
                raise
            found.append((cycle, None, str(error)))
    return found


def _ratio(path, name, over, under):
    if not under > 0:
        raise ReadDataError(f"{path}: {name} needs a read-1 energy above 0 fJ, got {under:.4g} fJ")
    return over / under


def figures(folder):
    """Return the read figures of a run folder by their printed names."""
    found, checked = reads(folder)
    zeros = [read for read in found if read.cycle.bit == 0]
    ones = [read for read in found if read.cycle.bit == 1]
    path = Path(folder) / FILE_LOG

    def worst(part):
        return max(getattr(read, part) for read in zeros), min(getattr(read, part) for read in ones)

    # Take the worst case of each kind
    read0_fj, read1_fj = worst("energy_fj")
    column0_fj, column1_fj = worst("column_fj")
    whole0_fj, whole1_fj = worst("with_drivers_fj")
    if not read1_fj > 0:
        raise ReadDataError(f"{path}: read-1 energy {read1_fj:.4g} fJ is not above 0 fJ")
    result = {
        "access_ns": max(read.access_ns for read in found + checked),
        "read0_fj": read0_fj,
        "read1_fj": read1_fj,
        "energy_ratio": read0_fj / read1_fj,
        "energy_ratio_column": _ratio(path, "energy_ratio_column", column0_fj, column1_fj),
        "energy_ratio_with_drivers": _ratio(path, "energy_ratio_with_drivers", whole0_fj, whole1_fj),
        "swing_at_se_mv": min(read.se_swing_mv for read in ones),
        "hi_minus_rbl_at_se_mv": max((read.se_swing_mv for read in zeros), key=abs),
        "rbl_drop_mv": min(read.rbl_drop_mv for read in ones),
        "restore_mv": max(read.restore_mv for read in found + checked),
        "reads_checked": float(len(checked)),
    }

    # Add the energy budget
    for part in ("column", "pre_n", "se", "rwl", "drivers"):
        result[f"read0_{part}_fj"], result[f"read1_{part}_fj"] = worst(f"{part}_fj")

    # Add every access
    for read in found:
        result[f"access_{read.cycle.row}{read.cycle.bit}_ns"] = read.access_ns
    return result


def digits(name):
    """Decimals that a figure is printed with, by its unit."""
    unit = name.rsplit("_", 1)[-1]
    return DIGITS.get(unit, DIGITS["ratio"])


def _error(message):
    print(f"khurel.measure.read: {message}", file=sys.stderr)


def main(argv):
    """Print the read figures of the run folder in argv, or of $SIGNOFF_DIR (the working folder if unset)."""
    # Find the folder
    if len(argv) == 1:
        folder = Path(argv[0])
    elif not argv:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        _error("usage: python3 -m khurel.measure.read [FOLDER] (without a folder, $SIGNOFF_DIR or the working "
               "folder)")
        return 2

    # Measure the reads
    try:
        result = figures(folder)
    except ReadDataError as error:
        _error(str(error))
        return 1

    # Print the figures, with a value that rounds to zero as 0 rather than -0
    for name, value in result.items():
        places = digits(name)
        print(f"{name} = {round(value, places) + 0.0:.{places}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
