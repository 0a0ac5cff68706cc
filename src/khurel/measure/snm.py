"""Butterfly static noise margin."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import NOT_FINITE, NUMBER

FILE_Q = "snm_q.dat"
FILE_QB = "snm_qb.dat"

# Bound the sweep length
MIN_POINTS = 10

# Allow the two forced spans to differ by 1 percent of the larger, because both sweeps run from one supply.
SPAN_MATCH_FRACTION = 0.01

# Expect one scale column (wr_singlescale)
FIELDS_PER_ROW = 3



class SnmDataError(Exception):
    """Sweep file that cannot give a margin, named in the message."""


def _parse_field(text):
    if NUMBER.fullmatch(text):
        return float(text)
    return None


def load_sweep(path):
    """Return (forced_v, response_v) from one wrdata file.

    The file must begin with a header of vector names (set wr_vecnames), and each row must hold the sweep
    fraction, the forced voltage and the response voltage (set wr_singlescale).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SnmDataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SnmDataError(f"{path}: cannot read: {error}") from None

    # Check the header
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise SnmDataError(f"{path}: empty file")
    header_number, header = lines[0]
    if all(_parse_field(field) is not None for field in header):
        raise SnmDataError(f"{path}: line {header_number}: expected a header of vector names (set wr_vecnames)")

    # Parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != FIELDS_PER_ROW:
            raise SnmDataError(f"{path}: line {number}: {len(fields)} fields, expected {FIELDS_PER_ROW} "
                               "(sweep, forced, response; set wr_singlescale)")
        values = [_parse_field(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                kind = "not finite" if NOT_FINITE.fullmatch(field) else "not a number"
                raise SnmDataError(f"{path}: line {number}: '{field}' is {kind}")
        rows.append(values)

    # Count the points
    if not rows:
        raise SnmDataError(f"{path}: no data rows after the header")
    if len(rows) < MIN_POINTS:
        raise SnmDataError(f"{path}: {len(rows)} points, need at least {MIN_POINTS}")

    # Check the forced sweep
    table = np.array(rows)
    forced_v, response_v = table[:, 1], table[:, 2]
    step_v = np.diff(forced_v)
    if not (np.all(step_v > 0) or np.all(step_v < 0)):
        bad = int(np.argmax(step_v <= 0) if step_v[0] > 0 else np.argmax(step_v >= 0))
        raise SnmDataError(f"{path}: forced voltage not monotonic at data row {bad + 2}")
    return forced_v, response_v


def check_same_supply(q_forced, qb_forced, path_q, path_qb):
    """Raise SnmDataError unless the two forced sweeps span the same supply."""
    span_q_v = float(np.ptp(q_forced))
    span_qb_v = float(np.ptp(qb_forced))
    larger_v = max(span_q_v, span_qb_v)
    if abs(span_q_v - span_qb_v) > SPAN_MATCH_FRACTION * larger_v:
        raise SnmDataError(f"{path_q}, {path_qb}: forced sweeps span {span_q_v:.4g} V and {span_qb_v:.4g} V, "
                           f"more than {SPAN_MATCH_FRACTION:.0%} apart")


def _rotated(x, y):
    """Turn a curve by 45 degrees and sort it by u."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def read_snm_mv(q_forced, qb_resp, qb_forced, q_resp):
    """Return (read_snm_mv, snm_state1_mv, snm_state0_mv) in mV from two sweeps in V.

    Curve A is (x, y) = (q_forced, qb_resp) and curve B is (q_resp, qb_forced), with x = V(Q) and y = V(QB).
    State 1 (Q high) is the lower-right lobe, where curve B lies beyond curve A. The largest square in each lobe
    is found as in E. Seevinck, F. J. List and J. Lohstroh, "Static-noise margin analysis of MOS SRAM cells",
    IEEE Journal of Solid-State Circuits, vol. 22, no. 5, 1987.
    """
    # Check the arrays
    curves = [np.asarray(a, dtype=float) for a in (q_forced, qb_resp, qb_forced, q_resp)]
    if curves[0].shape != curves[1].shape or curves[2].shape != curves[3].shape or curves[0].ndim != 1 \
            or curves[2].ndim != 1 or min(curves[0].size, curves[2].size) < 2:
        raise ValueError("each sweep needs two equal-length 1-D arrays of at least 2 points")
    if not all(np.all(np.isfinite(a)) for a in curves):
        raise ValueError("sweep holds a value that is not finite")

    # Turn both curves
    u_a, v_a = _rotated(curves[0], curves[1])
    u_b, v_b = _rotated(curves[3], curves[2])

    # Compare the curves only over the u range they share, because outside it one of them is not measured.
    u_lo, u_hi = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not u_hi > u_lo:
        raise ValueError("the two curves share no range of u = (V(Q) - V(QB))/sqrt(2)")
    u_grid = np.union1d(np.concatenate([u_a, u_b]), [u_lo, u_hi])
    u_grid = u_grid[(u_grid >= u_lo) & (u_grid <= u_hi)]

    # Size the squares. Each diagonal is the gap in v at one u, so each side is that gap over sqrt(2).
    gap_v = np.interp(u_grid, u_b, v_b) - np.interp(u_grid, u_a, v_a)

    # Score a lobe with no positive gap as 0 mV, because the cell then holds one state only.
    side_state1_v = max(0.0, float(np.max(gap_v)) / math.sqrt(2))
    side_state0_v = max(0.0, float(np.max(-gap_v)) / math.sqrt(2))
    state1_mv = 1e3 * side_state1_v + 0.0
    state0_mv = 1e3 * side_state0_v + 0.0
    return min(state1_mv, state0_mv), state1_mv, state0_mv


def _error(message):
    print(f"khurel.measure.snm: {message}", file=sys.stderr)


def main(argv):
    """Print the three margins of the two files in argv, or of those in $SIGNOFF_DIR."""
    # Find the files
    if len(argv) == 2:
        path_q, path_qb = Path(argv[0]), Path(argv[1])
    elif not argv:
        run_dir = os.environ.get("SIGNOFF_DIR", "")
        if not run_dir:
            _error(f"SIGNOFF_DIR is not set and no files were given; cannot find {FILE_Q} and {FILE_QB}")
            return 2
        path_q, path_qb = Path(run_dir) / FILE_Q, Path(run_dir) / FILE_QB
    else:
        _error(f"usage: python3 -m khurel.measure.snm [{FILE_Q} {FILE_QB}] (without files, both are read "
               "from $SIGNOFF_DIR)")
        return 2

    # Load and measure the sweeps
    try:
        q_forced, qb_resp = load_sweep(path_q)
        qb_forced, q_resp = load_sweep(path_qb)
        check_same_supply(q_forced, qb_forced, path_q, path_qb)
        try:
            snm_mv, state1_mv, state0_mv = read_snm_mv(q_forced, qb_resp, qb_forced, q_resp)
        except ValueError as error:
            raise SnmDataError(f"{path_q}, {path_qb}: {error}") from None
    except SnmDataError as error:
        _error(str(error))
        return 1

    # Print the figures
    print(f"read_snm_mv = {snm_mv:.2f}")
    print(f"snm_state1_mv = {state1_mv:.2f}")
    print(f"snm_state0_mv = {state0_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
