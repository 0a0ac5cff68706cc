"""Write path predictions."""

from __future__ import annotations

from typing import Mapping

import numpy as np

from ..tables import Tables
from .cell import Cell, Condition, PredictError, solve

# Integrate the flip over this many points of Q
FLIP_POINTS = 400


def stack_current_a(tables: Tables, condition: Condition, w: float, l: float, node_v) -> np.ndarray:
    """Current (A) of two equal NMOS in series, both gates at VDD, from node_v down to ground."""
    vdd = condition.vdd
    device = tables.surface("nfet", condition.process, "id", temp=condition.temp, w=w, l=l)
    node_v = np.asarray(node_v, dtype=float)

    def balance(middle):
        top = device(vdd - middle, np.maximum(node_v - middle, 0.0), middle)
        return top - device(vdd, middle, 0.0)

    middle = solve(balance, float(vdd), np.shape(node_v))
    middle = np.minimum(middle, node_v)
    return device(vdd, middle, 0.0)


def driver_drop_v(tables: Tables, condition: Condition, driver: Mapping[str, float], cell: Cell) -> float:
    """Level (V) of the pulled write bitline while the driver's stack sinks N3's current with Q still at VDD,
    the most that a write draws from it."""
    vdd = condition.vdd

    def balance(level):
        into = cell.current("N3", vdd - level, vdd - level, level)
        return into - stack_current_a(tables, condition, driver["pd_w_um"], driver["pd_l_um"], level)

    return float(solve(balance, vdd, ()))


def crossing_v(cell: Cell) -> float:
    """Level (V) at which Q and QB cross in a write of 0: N2 sinks what P2 and N4 (WBLB at VDD) source."""
    vdd = cell.vdd

    def balance(level):
        source = cell.current("P2", vdd - level, vdd - level) + cell.current("N4", vdd - level, vdd - level, level)
        return source - cell.current("N2", level, level)

    return float(solve(balance, vdd, ()))


def flip_ns(cell: Cell, drop_v: float, c_q_ff: float) -> float:
    """Time (ns) for N3 to pull Q from VDD down to the crossing against P1, with WBL at the driver's drop and
    QB still at ground, and then for P2 and N4 to lift QB, of the same capacitance, from ground to the crossing
    with Q at the drop."""
    vdd = cell.vdd
    end = crossing_v(cell)
    if not drop_v < end < vdd:
        raise PredictError(f"the crossing {end:.3f} V lies outside the drop {drop_v:.3f} V and the supply")
    level = np.linspace(end, vdd, FLIP_POINTS)
    net = (cell.current("N3", vdd - drop_v, level - drop_v, drop_v) - cell.current("P1", vdd, vdd - level))
    if not np.all(net > 0):
        raise PredictError(f"N3 does not overpower P1 with WBL at {drop_v:.3f} V at every level of Q")
    fall = np.trapezoid(c_q_ff * 1e-15 / net, level)
    level = np.linspace(0.0, end, FLIP_POINTS)
    lift = cell.current("P2", vdd - drop_v, vdd - level) + cell.current("N4", vdd - level, vdd - level, level)
    if not np.all(lift > 0):
        raise PredictError("P2 and N4 do not lift QB at every level")
    return float((fall + np.trapezoid(c_q_ff * 1e-15 / lift, level)) * 1e9)
