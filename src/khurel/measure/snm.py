"""Read static noise margin of zs_cell from the two DC sweeps of the bench `snm`.

The bench writes, with `set wr_singlescale` and `set wr_vecnames`, a header line of vector names and then rows of
(sweep fraction, forced voltage, response voltage):
    snm_q.dat    V(Q) forced, V(QB) response  -> curve A, y = QB(Q)
    snm_qb.dat   V(QB) forced, V(Q) response  -> curve B, x = Q(QB)
both on the butterfly axes x = V(Q), y = V(QB). The margin of each lobe is the side of the largest square that fits
in it, found as Seevinck does (E. Seevinck, F. J. List, J. Lohstroh, "Static-noise margin analysis of MOS SRAM
cells", IEEE Journal of Solid-State Circuits, vol. 22, no. 5, 1987): in axes turned by 45 degrees,
u = (x - y)/sqrt(2) and v = (x + y)/sqrt(2), the square's diagonal lies on a line of constant u and is the gap in v
between the curves, and its side is that gap over sqrt(2).

Lobes are named by the stored state. State 1 (Q high, QB low, lower right) is where curve B lies beyond curve A in v;
state 0 (upper left) is where curve A lies beyond curve B. A lobe with no positive gap does not exist (the cell holds
one state only) and its margin is 0, a measured failure. The read SNM is the smaller lobe, printed as the figure
`snm.read_snm_mv` of signoff/col16.limits.toml and col32.limits.toml.

Usage, from the repository root:
    env PYTHONPATH=src python3 -m khurel.measure.snm              # files in $SIGNOFF_DIR
    env PYTHONPATH=src python3 -m khurel.measure.snm FILE_Q FILE_QB
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FILE_Q = "snm_q.dat"
FILE_QB = "snm_qb.dat"

# The bench's contract for its post step: at least 10 points per sweep, and the two forced sweeps run over one
# supply, so their ranges agree within 1 percent of the larger.
MIN_POINTS = 10
SPAN_MATCH_FRACTION = 0.01

FIELDS_PER_ROW = 3  # sweep fraction, forced voltage, response voltage (one scale column: wr_singlescale)

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class SnmDataError(Exception):
    """A sweep file that cannot give a margin; the message names the file."""


def _parse_field(text):
    if _NUMBER.fullmatch(text):
        return float(text)
    return None


def load_sweep(path):
    """(forced_v, response_v) arrays from one wrdata file, or SnmDataError naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SnmDataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SnmDataError(f"{path}: cannot read: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise SnmDataError(f"{path}: empty file")
    header_number, header = lines[0]
    if all(_parse_field(field) is not None for field in header):
        raise SnmDataError(f"{path}: line {header_number}: expected a header of vector names (set wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != FIELDS_PER_ROW:
            raise SnmDataError(f"{path}: line {number}: {len(fields)} fields, expected {FIELDS_PER_ROW} "
                               "(sweep, forced, response; set wr_singlescale)")
        values = [_parse_field(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                kind = "not finite" if _NOT_FINITE.fullmatch(field) else "not a number"
                raise SnmDataError(f"{path}: line {number}: '{field}' is {kind}")
        rows.append(values)

    if not rows:
        raise SnmDataError(f"{path}: no data rows after the header")
    if len(rows) < MIN_POINTS:
        raise SnmDataError(f"{path}: {len(rows)} points, need at least {MIN_POINTS}")

    table = np.array(rows)
    forced_v, response_v = table[:, 1], table[:, 2]
    step_v = np.diff(forced_v)
    if not (np.all(step_v > 0) or np.all(step_v < 0)):
        bad = int(np.argmax(step_v <= 0) if step_v[0] > 0 else np.argmax(step_v >= 0))
        raise SnmDataError(f"{path}: forced voltage not monotonic at data row {bad + 2}")
    return forced_v, response_v


def check_same_supply(q_forced, qb_forced, path_q, path_qb):
    """SnmDataError if the two forced sweeps do not span the same supply."""
    span_q_v = float(np.ptp(q_forced))
    span_qb_v = float(np.ptp(qb_forced))
    larger_v = max(span_q_v, span_qb_v)
    if abs(span_q_v - span_qb_v) > SPAN_MATCH_FRACTION * larger_v:
        raise SnmDataError(f"{path_q}, {path_qb}: forced sweeps span {span_q_v:.4g} V and {span_qb_v:.4g} V, "
                           f"more than {SPAN_MATCH_FRACTION:.0%} apart")


def _rotated(x, y):
    """Curve points in the axes turned by 45 degrees, sorted by u."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def read_snm_mv(q_forced, qb_resp, qb_forced, q_resp):
    """(read_snm_mv, snm_state1_mv, snm_state0_mv) from the two sweeps, voltages in V, margins in mV.

    Curve A is (x, y) = (q_forced, qb_resp); curve B is (x, y) = (q_resp, qb_forced).
    """
    curves = [np.asarray(a, dtype=float) for a in (q_forced, qb_resp, qb_forced, q_resp)]
    if curves[0].shape != curves[1].shape or curves[2].shape != curves[3].shape or curves[0].ndim != 1 \
            or curves[2].ndim != 1 or min(curves[0].size, curves[2].size) < 2:
        raise ValueError("each sweep needs two equal-length 1-D arrays of at least 2 points")
    if not all(np.all(np.isfinite(a)) for a in curves):
        raise ValueError("sweep holds a value that is not finite")

    u_a, v_a = _rotated(curves[0], curves[1])
    u_b, v_b = _rotated(curves[3], curves[2])
    # Outside the u range both curves share, one of them is not measured; compare only where both are.
    u_lo, u_hi = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not u_hi > u_lo:
        raise ValueError("the two curves share no range of u = (V(Q) - V(QB))/sqrt(2)")
    u_grid = np.union1d(np.concatenate([u_a, u_b]), [u_lo, u_hi])
    u_grid = u_grid[(u_grid >= u_lo) & (u_grid <= u_hi)]

    gap_v = np.interp(u_grid, u_b, v_b) - np.interp(u_grid, u_a, v_a)
    side_state1_v = max(0.0, float(np.max(gap_v)) / math.sqrt(2))
    side_state0_v = max(0.0, float(np.max(-gap_v)) / math.sqrt(2))
    state1_mv = 1e3 * side_state1_v + 0.0
    state0_mv = 1e3 * side_state0_v + 0.0
    return min(state1_mv, state0_mv), state1_mv, state0_mv


def _error(message):
    print(f"khurel.measure.snm: {message}", file=sys.stderr)


def main(argv):
    if len(argv) == 2:
        path_q, path_qb = Path(argv[0]), Path(argv[1])
    elif not argv:
        run_dir = os.environ.get("SIGNOFF_DIR", "")
        if not run_dir:
            _error(f"SIGNOFF_DIR is not set and no files were given; cannot find {FILE_Q} and {FILE_QB}")
            return 2
        path_q, path_qb = Path(run_dir) / FILE_Q, Path(run_dir) / FILE_QB
    else:
        _error(f"usage: python3 -m khurel.measure.snm [{FILE_Q} {FILE_QB}]")
        return 2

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

    print(f"read_snm_mv = {snm_mv:.2f}")
    print(f"snm_state1_mv = {state1_mv:.2f}")
    print(f"snm_state0_mv = {state0_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
