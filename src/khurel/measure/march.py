"""Pattern test errors."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import NOT_FINITE, NUMBER
from .read import ReadDataError, load_table

FILE_LOG = "run.log"

SUPPLY_TAG = "march_supply"
SEQUENCE_TAG = "march_sequence"
READ_TAG = "march_read"

# Fields per line, with the tag
SUPPLY_FIELDS = (SUPPLY_TAG, "VDD")
SEQUENCE_FIELDS = (SEQUENCE_TAG, "READS")
READ_FIELDS = (READ_TAG, "FILE", "STEP", "PHASE", "ROW", "BIT", "T_SAMPLE")

PHASES = ("march", "half_select")

# Columns of a wrdata row (set wr_singlescale), known by position only
COLUMNS = ("time", "dout", "se")
COLUMN = {name: position for position, name in enumerate(COLUMNS)}


class MarchDataError(Exception):
    """Run log or waveform that cannot give the pattern test's figures, named in the message."""


@dataclass(frozen=True)
class Read:
    line: int
    file: str
    step: int
    phase: str
    row: int
    bit: int
    sample_s: float

    @property
    def label(self):
        return f"step {self.step} ({self.phase}, row {self.row}, read {self.bit})"


def _number(path, number, field):
    if not NUMBER.fullmatch(field):
        kind = "not finite" if NOT_FINITE.fullmatch(field) else "not a number"
        raise MarchDataError(f"{path}: line {number}: '{field}' is {kind}")
    return float(field)


def _count(path, number, field, name):
    if not field.isdigit():
        raise MarchDataError(f"{path}: line {number}: {name} '{field}' is not a whole number")
    return int(field)


def _check_fields(path, number, fields, names):
    if len(fields) != len(names):
        raise MarchDataError(f"{path}: line {number}: {fields[0]} has {len(fields)} fields, expected {len(names)} "
                             f"({' '.join(names)})")


def _read(path, number, fields):
    _check_fields(path, number, fields, READ_FIELDS)
    _, name, step, phase, row, bit, sample = fields
    if "/" in name or name in (".", ".."):
        raise MarchDataError(f"{path}: line {number}: FILE '{name}' is not a file name in the run folder")
    if phase not in PHASES:
        raise MarchDataError(f"{path}: line {number}: PHASE '{phase}' is not one of {', '.join(PHASES)}")
    if bit not in ("0", "1"):
        raise MarchDataError(f"{path}: line {number}: BIT '{bit}' is not 0 or 1")
    sample_ns = _number(path, number, sample)
    if not sample_ns > 0:
        raise MarchDataError(f"{path}: line {number}: T_SAMPLE {sample} ns is not after the start")
    return Read(number, name, _count(path, number, step, "STEP"), phase, _count(path, number, row, "ROW"), int(bit),
                sample_ns * 1e-9)


def load_log(path):
    """Return (VDD, the number of reads that the sequence holds, [Read]) from the run log.

    Every line whose first word begins with march_ is read, and all others are ngspice's own. The log must hold
    one supply line and one sequence line, and the read lines must come in the order of the sequence.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MarchDataError(f"{path}: no such file") from None
    except OSError as error:
        raise MarchDataError(f"{path}: cannot read: {error}") from None

    # Pick out the pattern lines
    supplies, sequences, reads = [], [], []
    tags = (SUPPLY_TAG, SEQUENCE_TAG, READ_TAG)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith("march_"):
            continue
        if fields[0] == SUPPLY_TAG:
            _check_fields(path, number, fields, SUPPLY_FIELDS)
            supplies.append((number, _number(path, number, fields[1])))
        elif fields[0] == SEQUENCE_TAG:
            _check_fields(path, number, fields, SEQUENCE_FIELDS)
            sequences.append((number, _count(path, number, fields[1], "READS")))
        elif fields[0] == READ_TAG:
            reads.append(_read(path, number, fields))
        else:
            raise MarchDataError(f"{path}: line {number}: '{fields[0]}' is none of {', '.join(tags)}")

    # Check the supply and sequence lines
    for tag, found in ((SUPPLY_TAG, supplies), (SEQUENCE_TAG, sequences)):
        if not found:
            raise MarchDataError(f"{path}: no {tag} line")
        if len(found) > 1:
            raise MarchDataError(f"{path}: line {found[1][0]}: second {tag} line (the first is on line "
                                 f"{found[0][0]})")
    vdd_v, expected = supplies[0][1], sequences[0][1]
    if not vdd_v > 0:
        raise MarchDataError(f"{path}: line {supplies[0][0]}: VDD {vdd_v:g} V is not above 0 V")
    if not expected > 0:
        raise MarchDataError(f"{path}: line {sequences[0][0]}: the sequence holds no read")

    # Check the order of the reads
    for before, after in zip(reads, reads[1:]):
        if not (after.step > before.step and after.sample_s > before.sample_s):
            raise MarchDataError(f"{path}: line {after.line}: {after.label} does not follow {before.label} (line "
                                 f"{before.line}) in step and time")
    return vdd_v, expected, reads


def figures(folder):
    """Return the pattern test's figures of a run folder by their printed names, and the wrong reads.

    A run that shows fewer reads than its sequence holds, because a line is missing or the transient stopped
    short, raises MarchDataError.
    """
    folder = Path(folder)
    path = folder / FILE_LOG
    vdd_v, expected, reads = load_log(path)
    if len(reads) > expected:
        raise MarchDataError(f"{path}: {len(reads)} {READ_TAG} lines, but the sequence holds {expected} reads")

    # Sample every read that the data reach
    tables, found, wrong = {}, [], []
    for read in reads:
        if read.file not in tables:
            try:
                tables[read.file] = load_table(folder / read.file, len(COLUMNS))
            except ReadDataError as error:
                raise MarchDataError(str(error)) from None
        table = tables[read.file]
        time = table[:, COLUMN["time"]]
        if not time[0] <= read.sample_s <= time[-1]:
            continue
        se_v = float(np.interp(read.sample_s, time, table[:, COLUMN["se"]]))
        if se_v <= vdd_v / 2:
            raise MarchDataError(f"{folder / read.file}: {read.label} (log line {read.line}): SE is {se_v:.4g} V "
                                 f"at {read.sample_s * 1e9:.4f} ns, so the log's times do not match the waveform")
        dout_v = float(np.interp(read.sample_s, time, table[:, COLUMN["dout"]]))
        found.append(read)
        if (dout_v > vdd_v / 2) != (read.bit == 1) or dout_v == vdd_v / 2:
            wrong.append((read, dout_v))

    # Void a short run
    if len(found) < expected:
        raise MarchDataError(f"{path}: {len(found)} reads found of the {expected} that the sequence holds; the run "
                             "is void")
    result = {
        "errors": float(len(wrong)),
        "reads": float(len(found)),
        **{f"errors_{phase}": float(sum(read.phase == phase for read, _ in wrong)) for phase in PHASES},
    }
    return result, wrong


def _error(message):
    print(f"khurel.measure.march: {message}", file=sys.stderr)


def main(argv):
    """Print the pattern test's figures of the run folder in argv, or of $SIGNOFF_DIR (the working folder if
    unset)."""
    # Find the folder
    if len(argv) == 1:
        folder = Path(argv[0])
    elif not argv:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        _error("usage: python3 -m khurel.measure.march [FOLDER] (without a folder, $SIGNOFF_DIR or the working "
               "folder)")
        return 2

    # Count the errors
    try:
        result, wrong = figures(folder)
    except MarchDataError as error:
        _error(str(error))
        return 1

    # Name each wrong read, then print the figures
    for read, dout_v in wrong:
        _error(f"wrong read: {read.label} at {read.sample_s * 1e9:.4f} ns, DOUT {dout_v:.4g} V")
    for name, value in result.items():
        print(f"{name} = {value:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
