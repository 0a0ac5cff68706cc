"""Column misread count."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import read
from .read import ReadDataError

FILE_LOG = "run.log"

TAG_PREFIX = "misread_"
SUPPLY_TAG = "misread_supply"
READ_TAG = "misread_read"

# Fields per line, with the tag
SUPPLY_FIELDS = (SUPPLY_TAG, "VDD")
READ_FIELDS = (READ_TAG, "FILE", "ROW", "BIT", "T0", "T_SE", "T_END", "T1")

# Columns of a wrdata row (set wr_singlescale), known by position only
COLUMNS = ("time", "se", "sa_out", "sa_outb", "dout")
COLUMN = {name: position for position, name in enumerate(COLUMNS)}

# Printed figures and their decimals
DIGITS = {"wrong_reads": 0, "reads_checked": 0, "worst_dout_margin_mv": 2}

# Take each read where SE starts to fall, through this fraction of VDD: by half swing the pass devices of the
# latch conduct and SE's fall has kicked its outputs (0.05 V on SA_OUTB at ss, 1.62 V, -40 C)
SE_FALL_FRACTION = 0.9

# Nodes that must sit above and below half swing, by the bit read
HIGH = {1: ("sa_out", "dout"), 0: ("sa_outb",)}
LOW = {1: ("sa_outb",), 0: ("sa_out", "dout")}


class MisreadDataError(Exception):
    """Run log or waveform that cannot give the misread count, named in the message."""


@dataclass(frozen=True)
class Read:
    line: int
    file: str
    row: int
    bit: int
    t0_s: float
    t_se_s: float
    t_end_s: float
    t1_s: float

    @property
    def label(self):
        return f"row {self.row} read {self.bit}"


@dataclass(frozen=True)
class Sample:
    read: Read
    time_s: float
    volts: dict
    margin_mv: float
    wrong: bool


def _supply(path, number, fields):
    read._check_count(path, number, fields, SUPPLY_FIELDS)
    vdd_v = read._number(path, number, fields[1])
    if not vdd_v > 0:
        raise ReadDataError(f"{path}: line {number}: VDD {vdd_v:g} V is not above 0 V")
    return number, vdd_v


def _read(path, number, fields):
    read._check_count(path, number, fields, READ_FIELDS)
    _, name, row, bit = fields[:4]
    if "/" in name or name in (".", ".."):
        raise ReadDataError(f"{path}: line {number}: FILE '{name}' is not a file name in the run folder")
    if not (row.isascii() and row.isdigit()):
        raise ReadDataError(f"{path}: line {number}: ROW '{row}' is not a whole number")
    if bit not in ("0", "1"):
        raise ReadDataError(f"{path}: line {number}: BIT '{bit}' is not 0 or 1")
    times_ns = [read._number(path, number, field) for field in fields[4:]]
    if not all(early < late for early, late in zip(times_ns, times_ns[1:])):
        raise ReadDataError(f"{path}: line {number}: times {' '.join(fields[4:])} ns do not increase "
                            "(T0 < T_SE < T_END < T1)")
    return Read(number, name, int(row), int(bit), *(time * 1e-9 for time in times_ns))


def load_log(path):
    """Return (VDD, [Read]) from the run log, the reads in the order of the log.

    Every line whose first word begins with misread_ is read, and all others are ngspice's own. The log must hold
    exactly one supply line and at least one read line.
    """
    path = Path(path)
    text = read._read_text(path)

    # Pick out the misread lines
    supplies, reads = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith(TAG_PREFIX):
            continue
        if fields[0] == SUPPLY_TAG:
            if supplies:
                raise ReadDataError(f"{path}: line {number}: second {SUPPLY_TAG} line (the first is on line "
                                    f"{supplies[0][0]})")
            supplies.append(_supply(path, number, fields))
        elif fields[0] == READ_TAG:
            reads.append(_read(path, number, fields))
        else:
            raise ReadDataError(f"{path}: line {number}: '{fields[0]}' is neither {SUPPLY_TAG} nor {READ_TAG}")

    # Check that the supply and a read are there
    if not supplies:
        raise ReadDataError(f"{path}: no {SUPPLY_TAG} line")
    if not reads:
        raise ReadDataError(f"{path}: no {READ_TAG} line")
    return supplies[0][1], reads


def measure(table, vdd_v, cycle, path):
    """Return the Sample of one read, taken where SE falls through SE_FALL_FRACTION of VDD after T_END."""
    where = f"{path}: {cycle.label} ({FILE_LOG} line {cycle.line})"
    time = table[:, COLUMN["time"]]
    half_v = vdd_v / 2
    fall_v = vdd_v * SE_FALL_FRACTION

    # Check the window
    if cycle.t0_s < time[0] or cycle.t1_s > time[-1]:
        raise ReadDataError(f"{where}: window {cycle.t0_s * 1e9:.4f} to {cycle.t1_s * 1e9:.4f} ns lies outside "
                            f"the data ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")

    # Find the SE fall
    sample_s = read.crossing(time, table[:, COLUMN["se"]], fall_v, cycle.t_end_s, cycle.t1_s, rising=False)
    if sample_s is None:
        raise ReadDataError(f"{where}: SE never falls through {fall_v:g} V between T_END and T1; the run is void")

    # Judge the nodes at the sample
    volts = {name: float(np.interp(sample_s, time, table[:, COLUMN[name]])) for name in COLUMNS[2:]}
    tenth_v = vdd_v / 10
    if cycle.bit == 1:
        margin_v = volts["dout"] - (vdd_v - tenth_v)
    else:
        margin_v = tenth_v - volts["dout"]
    wrong = (margin_v < 0 or any(volts[name] <= half_v for name in HIGH[cycle.bit])
             or any(volts[name] >= half_v for name in LOW[cycle.bit]))
    return Sample(cycle, sample_s, volts, margin_v * 1e3, wrong)


def samples(folder):
    """Return the Sample of every read of a run folder, in the order of the log."""
    folder = Path(folder)
    try:
        vdd_v, reads = load_log(folder / FILE_LOG)
        tables, found = {}, []
        for cycle in reads:
            if cycle.file not in tables:
                tables[cycle.file] = read.load_table(folder / cycle.file, fields=len(COLUMNS))
            found.append(measure(tables[cycle.file], vdd_v, cycle, folder / cycle.file))
    except ReadDataError as error:
        raise MisreadDataError(str(error)) from None
    return found


def figures(folder):
    """Return the misread figures of a run folder by their printed names, and the wrong Samples."""
    found = samples(folder)
    wrong = [sample for sample in found if sample.wrong]
    result = {
        "wrong_reads": float(len(wrong)),
        "reads_checked": float(len(found)),
        "worst_dout_margin_mv": min(sample.margin_mv for sample in found),
    }
    return result, wrong


def _error(message):
    print(f"khurel.measure.misread: {message}", file=sys.stderr)


def main(argv):
    """Print the misread figures of the run folder in argv, or of $SIGNOFF_DIR (the working folder if unset)."""
    # Find the folder
    if len(argv) > 1:
        _error("usage: python3 -m khurel.measure.misread [FOLDER] (without a folder, $SIGNOFF_DIR or the working "
               "folder)")
        return 2
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))

    # Count the wrong reads
    try:
        result, wrong = figures(folder)
    except MisreadDataError as error:
        _error(str(error))
        return 1

    # Name each wrong read
    for sample in wrong:
        volts = ", ".join(f"{name.upper()} {value:.4g} V" for name, value in sample.volts.items())
        _error(f"wrong read: {sample.read.file} {sample.read.label} at {sample.time_s * 1e9:.4f} ns, {volts}")

    # Print the figures, with a value that rounds to zero as 0 rather than -0
    for name, value in result.items():
        places = DIGITS[name]
        print(f"{name} = {round(value, places) + 0.0:.{places}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
