"""Compute-mode predictions."""

from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from ..tables import Tables
from .cell import Cell, Condition, PredictError, curve_q, solve

# Sample the stack's current at this many RBL levels from ground to the supply
CURRENT_POINTS = 81

# Integrate each compute pulse in this many steps, and in this many with the switch between RBL and the MiM,
# whose time constant on RBL is about 10 ps: 150 steps gave the same levels to 0.1 mV as 400
PULSE_STEPS = 200
SWITCHED_STEPS = 200

# After the pulse, step by this fraction of the switch's shortest time constant at the time
SETTLE_FRACTION = 0.5

# Settle the raised 0-cell's two nodes in this many rounds
HOLD_ROUNDS = 60

# Find the flip level in two passes of this many RBL levels each
FLIP_PASSES = 2
FLIP_POINTS = 60

# Tabulate the switch's current on this many levels of each of its two nodes
SWITCH_POINTS = 161

# Restore the MiM on a grid of this many points
RESTORE_POINTS = 400


def cap_level(process: str) -> str:
    """The MiM's own corner at a process corner: high at ss and low at ff, as the specification pairs them."""
    return {"ss": "high", "ff": "low"}.get(process, "nom")


def mim_ff(tables: Tables, condition: Condition, w: float, l: float) -> float:
    return tables.mim_capacitance(cap_level(condition.process), condition.temp, w, l) * 1e15


def stack_curve(cell: Cell) -> tuple[np.ndarray, np.ndarray]:
    """RBL levels (V) and the current (A) of one raised cell holding 1 at each, through N5 and N2, as
    read_current_a gives it at one level."""
    vdd = cell.vdd
    levels = np.linspace(0.0, vdd, CURRENT_POINTS)

    def balance(node):
        return cell.current("N5", vdd - node, np.maximum(levels - node, 0.0), node) - cell.current("N2", vdd, node)

    node = np.minimum(solve(balance, vdd, np.shape(levels)), levels)
    return levels, cell.current("N2", vdd, node)


def zero_curve(cell: Cell) -> tuple[np.ndarray, np.ndarray]:
    """RBL levels (V) and the current (A) that one raised cell holding 0 drives into RBL at each: N5 passes it
    from QB, which P2 holds near the supply, once RBL falls below QB. Q and QB settle at each level as the flip
    level finds them; where the cell flips, QB lies below RBL and the current is negative."""
    vdd = cell.vdd
    levels = np.linspace(0.0, vdd, CURRENT_POINTS)
    q = np.zeros(np.shape(levels))
    for _ in range(HOLD_ROUNDS):
        qb = qb_with_rbl(cell, q, levels)
        q = curve_q(cell, qb)
    high, low = np.maximum(qb, levels), np.minimum(qb, levels)
    current = cell.current("N5", vdd - low, high - low, low)
    return levels, np.where(qb >= levels, current, -current)


def levels_v(curve: tuple[np.ndarray, np.ndarray], total_ff: float, pulse_ns: float, vdd: float,
             count: int = 8) -> np.ndarray:
    """RBL after the pulse with 0 to count raised cells holding 1, from the precharge level, each cell drawing
    the stack's current at RBL's level while RBL and the MiM fall together."""
    if not total_ff > 0 or not pulse_ns > 0:
        raise PredictError(f"load {total_ff:g} fF and pulse {pulse_ns:g} ns must be above 0")
    levels, currents = curve
    step_s = pulse_ns * 1e-9 / PULSE_STEPS
    farad = total_ff * 1e-15

    def slope(v, cells):
        return -cells * np.interp(v, levels, currents) / farad

    # Integrate every count at once by fourth-order Runge-Kutta
    cells = np.arange(count + 1, dtype=float)
    v = np.full(count + 1, float(vdd))
    for _ in range(PULSE_STEPS):
        first = slope(v, cells)
        second = slope(v + step_s * first / 2, cells)
        third = slope(v + step_s * second / 2, cells)
        fourth = slope(v + step_s * third, cells)
        v = np.maximum(v + step_s * (first + 2 * second + 2 * third + fourth) / 6, 0.0)
    return v


def steps_mv(levels: Sequence[float]) -> np.ndarray:
    levels = np.asarray(levels, dtype=float)
    return (levels[:-1] - levels[1:]) * 1e3


def least_step_mv(levels: Sequence[float]) -> float:
    return float(np.min(steps_mv(levels)))


def inl_lsb(levels: Sequence[float]) -> float:
    """Largest distance of a level from the line through the first and last, in average steps."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels) - 1
    lsb = (levels[0] - levels[-1]) / count
    if not lsb > 0:
        raise PredictError(f"levels {levels} do not fall, so they have no step")
    line = levels[0] - lsb * np.arange(count + 1)
    return float(np.max(np.abs(levels - line)) / lsb)


def inl_sigma_lsb(sigma_fraction: float, count: int = 8) -> float:
    """Sigma (LSB) of the INL at its worst count when each raised cell's current has its own relative sigma.

    With independent steps d_i, level k lies off the end-point line by the sum of d_i over the first k less
    k/count of them all, whose variance is k (count - k) / count steps squared.
    """
    return sigma_fraction * math.sqrt(max(k * (count - k) / count for k in range(count + 1)))


def qb_with_rbl(cell: Cell, q: np.ndarray, rbl) -> np.ndarray:
    """QB against Q with RWL on and RBL held at rbl: N5 pulls QB towards RBL against P2."""
    vdd = cell.vdd

    def balance(qb):
        into = cell.current("P2", vdd - q, vdd - qb) - cell.current("N2", q, qb)
        return into - cell.current("N5", vdd - rbl, np.maximum(qb - rbl, 0.0), rbl)

    return solve(balance, vdd, np.shape(q))


def holds_zero(cell: Cell, rbl) -> np.ndarray:
    """Whether a raised cell holding 0 keeps Q low with RBL held at each level of rbl."""
    rbl = np.asarray(rbl, dtype=float)
    q = np.zeros(np.shape(rbl))
    for _ in range(HOLD_ROUNDS):
        q = curve_q(cell, qb_with_rbl(cell, q, rbl))
    return q < cell.vdd / 2


def flip_level_v(cell: Cell) -> float:
    """Highest RBL level (V) at which a raised cell holding 0 flips when RBL is held there, found on a grid of
    the supply and then on a grid inside the step where it changes."""
    low, high = 0.0, cell.vdd
    for _ in range(FLIP_PASSES):
        grid = np.linspace(low, high, FLIP_POINTS)
        held = holds_zero(cell, grid)
        if not held[-1]:
            raise PredictError(f"the cell does not hold 0 with RBL at {high:.3f} V")
        if held[0]:
            return low
        first = int(np.argmax(held))
        low, high = float(grid[first - 1]), float(grid[first])
    return (low + high) / 2


def restore_ns(tables: Tables, condition: Condition, w: float, l: float, cap_ff: float, start_v: float,
               residual_v: float) -> float:
    """Time (ns) for the MiM's precharge, two equal PMOS in series, to lift cap_ff from start_v to within
    residual_v of the supply."""
    vdd = condition.vdd
    if not 0 <= start_v < vdd - residual_v:
        raise PredictError(f"start {start_v:g} V must lie under the supply less the residual")
    device = tables.surface("pfet", condition.process, "id", temp=condition.temp, w=w, l=l)
    level = np.linspace(start_v, vdd - residual_v, RESTORE_POINTS)

    def balance(middle):
        top = device(vdd, vdd - middle, 0.0)
        return top - device(middle, np.maximum(middle - level, 0.0), vdd - middle)

    middle = np.maximum(solve(balance, vdd, np.shape(level)), level)
    current = device(vdd, vdd - middle, 0.0)
    if not np.all(current > 0):
        raise PredictError(f"MiM precharge {w:g}/{l:g} um draws no current at {condition.name}")
    return float(np.trapezoid(cap_ff * 1e-15 / current, level) * 1e9)


def switch_model(tables: Tables, condition: Condition, sizes, copies: int = 1):
    """Current (A) from the MiM to RBL through the transmission gate, CMODE high, as a function of both levels;
    copies switches in parallel."""
    vdd = condition.vdd
    nmos = tables.surface("nfet", condition.process, "id", temp=condition.temp, w=sizes["sw_n_w_um"],
                          l=sizes["sw_n_l_um"])
    pmos = tables.surface("pfet", condition.process, "id", temp=condition.temp, w=sizes["sw_p_w_um"],
                          l=sizes["sw_p_l_um"])

    # Tabulate the gate on a grid of both levels once, because the integration asks for it at every step
    grid = np.linspace(0.0, vdd, SWITCH_POINTS)
    mim, rbl = np.meshgrid(grid, grid, indexing="ij")
    low, high = np.minimum(mim, rbl), np.maximum(mim, rbl)
    flow = (nmos(vdd - low, high - low, low) + pmos(high, high - low, vdd - high)) * copies
    table = np.where(mim >= rbl, flow, -flow)
    pitch = grid[1] - grid[0]

    def current(mim, rbl):
        x = np.clip(np.asarray(mim, dtype=float) / pitch, 0.0, SWITCH_POINTS - 1 - 1e-9)
        y = np.clip(np.asarray(rbl, dtype=float) / pitch, 0.0, SWITCH_POINTS - 1 - 1e-9)
        i, j = x.astype(int), y.astype(int)
        u, v = x - i, y - j
        return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j] + (1 - u) * v * table[i, j + 1]
                + u * v * table[i + 1, j + 1])

    return current


def switched_levels_v(curve: tuple[np.ndarray, np.ndarray], mim_ff: float, rbl_ff: float, switch, pulse_ns: float,
                      vdd: float, count: int = 8, zeros: tuple[np.ndarray, np.ndarray] | None = None,
                      sample_ns: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Levels after the pulse and RBL's lowest level during the pulse, for 0 to count raised cells holding 1,
    with RBL and the MiM as two nodes joined by the switch. The level is RBL sample_ns after the pulse, while the
    switch still carries charge from the MiM, or without sample_ns the level at which the two nodes end once
    they have shared their charge. With zeros (zero_curve), the other raised cells hold 0 and drive that current
    into RBL; without it they draw nothing."""
    if not mim_ff > 0 or not rbl_ff > 0 or not pulse_ns > 0:
        raise PredictError(f"MiM {mim_ff:g} fF, RBL {rbl_ff:g} fF and pulse {pulse_ns:g} ns must be above 0")
    levels, currents = curve
    c_mim, c_rbl = mim_ff * 1e-15, rbl_ff * 1e-15

    # Take steps of at most half the switch's shortest time constant, because the explicit integration
    # diverges beyond about three of them
    probe = np.linspace(0.3 * vdd, vdd, 8)
    conductance = float(np.max(np.abs(switch(probe, probe - 0.01)) / 0.01))
    if not conductance > 0:
        raise PredictError("the switch conducts nothing between RBL and the MiM")
    shortest_s = c_mim * c_rbl / (c_mim + c_rbl) / conductance
    steps = max(SWITCHED_STEPS, math.ceil(2 * pulse_ns * 1e-9 / shortest_s))
    step_s = pulse_ns * 1e-9 / steps
    cells = np.arange(count + 1, dtype=float)
    zero_levels, zero_currents = zeros if zeros is not None else (levels, np.zeros_like(currents))

    def slope(state, raised):
        mim, rbl = state
        through = switch(mim, rbl)
        if not raised:
            return np.array([-through / c_mim, through / c_rbl])
        into = (count - cells) * np.interp(rbl, zero_levels, zero_currents) - cells * np.interp(rbl, levels, currents)
        return np.array([-through / c_mim, (through + into) / c_rbl])

    def rk4(state, step, raised):
        # One fourth-order Runge-Kutta step on both nodes
        first = slope(state, raised)
        second = slope(state + step * first / 2, raised)
        third = slope(state + step * second / 2, raised)
        fourth = slope(state + step * third, raised)
        return np.maximum(state + step * (first + 2 * second + 2 * third + fourth) / 6, 0.0)

    def advance(state, raised, count_steps, lowest):
        # Equal steps, RBL's lowest level kept
        for _ in range(count_steps):
            state = rk4(state, step_s, raised)
            lowest = np.minimum(lowest, state[1])
        return state, lowest

    state = np.full((2, count + 1), float(vdd))
    state, lowest = advance(state, True, steps, state[1].copy())
    if sample_ns is None:
        return (c_mim * state[0] + c_rbl * state[1]) / (c_mim + c_rbl), lowest
    if not sample_ns >= 0:
        raise PredictError(f"sample time {sample_ns:g} ns must not be negative")
    # After the pulse the two nodes only share charge, and the switch's conductance falls as they meet, so take
    # each step as half of the shortest time constant that the switch's chord conductance gives at the time
    series = c_mim * c_rbl / (c_mim + c_rbl)
    left = sample_ns * 1e-9
    while left > 0:
        gap = state[0] - state[1]
        chord = np.abs(switch(state[0], state[1])) / np.maximum(np.abs(gap), 1e-6)
        step = min(left, max(SETTLE_FRACTION * series / max(float(np.max(chord)), 1e-12), step_s))
        state = rk4(state, step, False)
        left -= step
    return state[1], lowest
