"""Sense latch trip swing."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import NOT_FINITE, NUMBER

FILE_LOG = "run.log"

SEARCH_TAG = "trip_search"
STEP_TAG = "trip_step"

# Fields per line, with the tag
SEARCH_FIELDS = ("trip_search", "N", "LOW", "HIGH")
STEP_FIELDS = ("trip_step", "K", "TRY", "VINP", "VINN", "VOUT", "VOUTB")

# Take a step as resolved when its outputs lie at least this fraction of the higher one apart, and read its
# decision from their sign. The last steps of the search lie within half a millivolt of the trip, where a cold
# latch can still be parting its outputs at the end of the run. The higher output stands in for the supply,
# because the log does not give it.
RESOLVED_FRACTION = 0.1

# Allow the final bracket to exceed the bisection width by 1 percent, because ngspice prints TRY to 6
# significant digits, a rounding of up to a few tenths of a percent of the last bracket.
NARROW_MARGIN = 1.01



class TripDataError(Exception):
    """Run log that cannot give a trip swing, named in the message."""


class Unresolved(TripDataError):
    """A step whose outputs had not parted by the end of the run."""


class OutsideSearch(TripDataError):
    """Every step resolved alike, so the swing needed lies past one bound of the search (side above or below)."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


@dataclass(frozen=True)
class Search:
    line: int
    iterations: int
    low_v: float
    high_v: float


@dataclass(frozen=True)
class Step:
    line: int
    index: int
    try_v: float
    vinp_v: float
    vinn_v: float
    vout_v: float
    voutb_v: float

    @property
    def one(self):
        return self.vout_v > self.voutb_v

    @property
    def swing_mv(self):
        return (self.vinp_v - self.vinn_v) * 1e3


def _values(path, number, fields, names):
    """Return the numbers after the tag, or raise naming the line."""
    if len(fields) != len(names):
        raise TripDataError(f"{path}: line {number}: {fields[0]} has {len(fields)} fields, expected {len(names)} "
                            f"({' '.join(names)})")
    values = []
    for field in fields[1:]:
        value = float(field) if NUMBER.fullmatch(field) else math.nan
        if not math.isfinite(value):
            kind = "not finite" if NOT_FINITE.fullmatch(field) or NUMBER.fullmatch(field) else "not a number"
            raise TripDataError(f"{path}: line {number}: '{field}' is {kind}")
        values.append(value)
    return values


def _count(path, number, field, value):
    if value < 0 or value != int(value):
        raise TripDataError(f"{path}: line {number}: '{field}' is not a whole number")
    return int(value)


def load_log(path):
    """Return (Search, [Step]) from a run log of the trip bench.

    Every line whose first word is trip_search or trip_step is read, and all others are ngspice's own. Exactly
    one trip_search line must come first, followed by the steps K = 0 to N in order, each of them resolved.
    """
    path = Path(path)
    try:
        # Replace stray bytes rather than fail on them. They can only sit in ngspice's own lines, and one in a
        # trip line still fails below as not a number.
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise TripDataError(f"{path}: no such file") from None
    except OSError as error:
        raise TripDataError(f"{path}: cannot read: {error}") from None
    if not text.strip():
        raise TripDataError(f"{path}: empty file")

    # Pick out the trip lines
    tagged = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields and fields[0] in (SEARCH_TAG, STEP_TAG):
            tagged.append((number, fields))

    # Find the one search line
    searches = [(number, fields) for number, fields in tagged if fields[0] == SEARCH_TAG]
    if not searches:
        raise TripDataError(f"{path}: no {SEARCH_TAG} line")
    if len(searches) > 1:
        raise TripDataError(f"{path}: line {searches[1][0]}: second {SEARCH_TAG} line (the first is on line "
                            f"{searches[0][0]})")
    number, fields = searches[0]
    iterations, low_v, high_v = _values(path, number, fields, SEARCH_FIELDS)
    search = Search(number, _count(path, number, fields[1], iterations), low_v, high_v)
    if not low_v < high_v:
        raise TripDataError(f"{path}: line {number}: LOW {fields[2]} V is not below HIGH {fields[3]} V")

    # Read the steps in order
    steps = []
    for number, fields in tagged:
        if fields[0] != STEP_TAG:
            continue
        if number < search.line:
            raise TripDataError(f"{path}: line {number}: {STEP_TAG} before the {SEARCH_TAG} line")
        values = _values(path, number, fields, STEP_FIELDS)
        step = Step(number, _count(path, number, fields[1], values[0]), *values[1:])
        if len(steps) > search.iterations:
            raise TripDataError(f"{path}: line {number}: extra step {step.index}, as {SEARCH_TAG} on line "
                                f"{search.line} holds {search.iterations + 1} steps (K = 0 to {search.iterations})")
        if step.index != len(steps):
            raise TripDataError(f"{path}: line {number}: step {step.index} where step {len(steps)} was expected "
                                "(steps must run from 0 in order)")

        # Check that the latch resolved
        supply_v = max(step.vout_v, step.voutb_v)
        if not supply_v > 0:
            raise Unresolved(f"{path}: line {number}: step {step.index} unresolved, VOUT {fields[5]} V and "
                                f"VOUTB {fields[6]} V are both at or below ground")
        if abs(step.vout_v - step.voutb_v) < RESOLVED_FRACTION * supply_v:
            raise Unresolved(f"{path}: line {number}: step {step.index} unresolved, VOUT {fields[5]} V and "
                                f"VOUTB {fields[6]} V lie less than {RESOLVED_FRACTION * supply_v:.6g} V apart "
                                f"({RESOLVED_FRACTION:g} of the higher)")
        steps.append(step)

    # Count the steps
    if len(steps) <= search.iterations:
        raise TripDataError(f"{path}: line {search.line}: {SEARCH_TAG} holds {search.iterations + 1} steps but "
                            f"the log has {len(steps)}")
    return search, steps


def swing_needed_mv(search, steps, path):
    """Return the least VINP - VINN in mV among the steps that resolved OUT = 1.

    The decisions must bracket the swing within LOW and HIGH, agree with each other, and close to the width of
    N halvings.
    """
    ones = [step for step in steps if step.one]
    zeros = [step for step in steps if not step.one]

    # Check the bracket
    if not ones:
        raise OutsideSearch(f"{path}: no step resolved OUT = 1, so the swing needed lies above HIGH = "
                            f"{search.high_v:g} V ({SEARCH_TAG} on line {search.line})", "above")
    if not zeros:
        raise OutsideSearch(f"{path}: no step resolved OUT = 0, so the swing needed lies below LOW = "
                            f"{search.low_v:g} V ({SEARCH_TAG} on line {search.line})", "below")
    least_one = min(ones, key=lambda step: step.try_v)
    greatest_zero = max(zeros, key=lambda step: step.try_v)

    # Fail a tie as well, because a swing run twice in one sample must give the same decision.
    if greatest_zero.try_v >= least_one.try_v:
        fault = "does not repeat its decision" if greatest_zero.try_v == least_one.try_v else \
            "is not monotonic in its input"
        raise TripDataError(f"{path}: line {greatest_zero.line}: step {greatest_zero.index} at TRY "
                            f"{greatest_zero.try_v:g} V resolved 0, but step {least_one.index} on line "
                            f"{least_one.line} at TRY {least_one.try_v:g} V resolved 1, so the latch {fault}")

    # Check the narrowing
    width_v = (search.high_v - search.low_v) / 2 ** search.iterations
    gap_v = least_one.try_v - greatest_zero.try_v
    if gap_v > NARROW_MARGIN * width_v:
        raise TripDataError(f"{path}: line {least_one.line}: search did not narrow, as TRY {least_one.try_v:g} V "
                            f"resolved 1 and TRY {greatest_zero.try_v:g} V on line {greatest_zero.line} resolved 0, "
                            f"{gap_v * 1e3:.4g} mV apart where {search.iterations} halvings leave "
                            f"{width_v * 1e3:.4g} mV")
    return min(step.swing_mv for step in ones)


def _error(message):
    print(f"khurel.measure.trip: {message}", file=sys.stderr)


def main(argv):
    """Print the swing needed from the run log in argv, or from $SIGNOFF_DIR/run.log."""
    # Find the log
    if len(argv) == 1:
        path = Path(argv[0])
    elif not argv:
        run_dir = os.environ.get("SIGNOFF_DIR", "")
        if not run_dir:
            _error(f"SIGNOFF_DIR is not set and no file was given; cannot find {FILE_LOG}")
            return 2
        path = Path(run_dir) / FILE_LOG
    else:
        _error(f"usage: python3 -m khurel.measure.trip [{FILE_LOG}] (without a file, it is read from $SIGNOFF_DIR)")
        return 2

    # Load and measure the search
    try:
        search, steps = load_log(path)
        swing_mv = swing_needed_mv(search, steps, path)
    except TripDataError as error:
        _error(str(error))
        return 1

    # Print the figures, with a swing that rounds to zero as 0.00 rather than -0.00
    print(f"swing_needed_mv = {round(swing_mv, 2) + 0.0:.2f}")
    print(f"trip_steps = {len(steps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
