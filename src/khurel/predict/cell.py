"""Bitcell predictions."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Mapping, Sequence

import numpy as np

from ..cells import zs_cell
from ..measure import snm
from ..tables import Tables
from .headroom import DIFFERENCE_SIGMAS

# Take each instance's role (pd, pu, wa, ra) from the prefix of its width key in zs_cell
INSTANCES = {name: width[:2] for name, _, _, _, _, _, width, _ in zs_cell.DEVICES}

# Give each role its table device, width key and length key
ROLES = {width[:2]: (model.split("_")[0], width, length) for _, model, _, _, _, _, width, length in zs_cell.DEVICES}

# Instances that carry current in a read (N3 and N4 off) and in a write (N5 off)
READ_INSTANCES = ("N1", "P1", "N2", "P2", "N5")
WRITE_INSTANCES = ("N1", "P1", "N2", "P2", "N3", "N4")
HALF_SELECT_INSTANCES = WRITE_INSTANCES

# Count the solver's steps, never its time
BISECTIONS = 30
TRIP_BISECTIONS = 12

# Sample each transfer curve at 1/400 of the supply, as the snm bench does
CURVE_POINTS = 401

Current = Callable[..., np.ndarray]


class PredictError(RuntimeError):
    """A prediction that can't be made, named by its size and condition."""


@dataclass(frozen=True)
class Condition:
    """One process corner at one supply and temperature."""

    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} C"


def box(cfg) -> list[Condition]:
    """Return every crossing of the configuration's supply and temperature range at each process, and tt nominal."""
    supplies = sorted({cfg.supply["vdd_min_v"], cfg.supply["vdd_max_v"]})
    temps = sorted({cfg.temperature["temp_min_c"], cfg.temperature["temp_max_c"]})
    found = [Condition("tt", cfg.supply["vdd_nom_v"], cfg.temperature["temp_nom_c"])]
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for vdd in supplies:
            for temp in temps:
                found.append(Condition(process, vdd, temp))
    return list(dict.fromkeys(found))


class Cell:
    """The seven devices of one cell size at one condition, with a threshold shift on any instance."""

    def __init__(self, currents: Mapping[str, Current], vdd: float, shifts: Mapping[str, float] | None = None):
        self.currents = currents
        self.vdd = vdd
        self.shifts = dict(shifts or {})
        unknown = set(self.shifts) - set(INSTANCES)
        if unknown:
            raise PredictError(f"no instance {', '.join(sorted(unknown))} in zs_cell")

    @classmethod
    def from_tables(cls, tables: Tables, sizes: Mapping[str, float], condition: Condition,
                    shifts: Mapping[str, float] | None = None) -> "Cell":
        currents = {}
        for role, (device, width, length) in ROLES.items():
            currents[role] = tables.surface(device, condition.process, "id", temp=condition.temp,
                                            w=sizes[width], l=sizes[length])
        return cls(currents, condition.vdd, shifts)

    def current(self, instance: str, vgs, vds, vsb=0.0) -> np.ndarray:
        """Drain current magnitude of one instance; a positive shift weakens it."""
        shift = self.shifts.get(instance, 0.0)
        vgs = np.maximum(np.asarray(vgs, dtype=float) - shift, 0.0)
        return self.currents[INSTANCES[instance]](vgs, vds, vsb)


def solve(balance: Callable[[np.ndarray], np.ndarray], high: float, shape) -> np.ndarray:
    """Find v in [0, high] where balance(v), falling in v, crosses zero; clamp to an end when it doesn't."""
    low_v = np.zeros(shape)
    high_v = np.full(shape, float(high))
    for _ in range(BISECTIONS):
        middle = (low_v + high_v) / 2
        rising = balance(middle) > 0
        low_v = np.where(rising, middle, low_v)
        high_v = np.where(rising, high_v, middle)
    return (low_v + high_v) / 2


# Transfer curves

def curve_q(cell: Cell, qb: np.ndarray, wbl: float | None = None) -> np.ndarray:
    """Q against QB: N1 and P1, with N3 to WBL when the write wordline is on."""
    vdd = cell.vdd

    def balance(q):
        into = cell.current("P1", vdd - qb, vdd - q) - cell.current("N1", qb, q)
        if wbl is not None:
            # Take N3's source at whichever of Q and WBL is lower
            source = np.minimum(q, wbl)
            flow = cell.current("N3", vdd - source, np.abs(q - wbl), source)
            into = into - np.where(q >= wbl, flow, -flow)
        return into

    return solve(balance, vdd, np.shape(qb))


def curve_qb(cell: Cell, q: np.ndarray, mode: str) -> np.ndarray:
    """QB against Q: N2 and P2, with N5 from RBL at VDD in a read or N4 from WBLB at VDD in a write."""
    vdd = cell.vdd
    access = {"read": "N5", "write": "N4"}[mode]

    def balance(qb):
        into = cell.current("P2", vdd - q, vdd - qb) - cell.current("N2", q, qb)
        return into + cell.current(access, vdd - qb, vdd - qb, qb)

    return solve(balance, vdd, np.shape(q))


# Read figures

def read_snm_mv(cell: Cell) -> float:
    """Read SNM (mV): the butterfly of both curves with N5 on and RBL at the precharge level."""
    forced = np.linspace(0.0, cell.vdd, CURVE_POINTS)
    qb = curve_qb(cell, forced, "read")
    q = curve_q(cell, forced)
    return snm.read_snm_mv(forced, qb, forced, q)[0]


def read_current_a(cell: Cell, rbl: float | None = None) -> float:
    """Cell current (A) from RBL through N5 and N2, with Q at VDD and RBL at the precharge level by default."""
    vdd = cell.vdd
    rbl = vdd if rbl is None else rbl

    def balance(node):
        return cell.current("N5", vdd - node, np.maximum(rbl - node, 0.0), node) - cell.current("N2", vdd, node)

    node = solve(balance, rbl, ())
    return float(cell.current("N2", vdd, node))


# Half-select figures

def half_select_lobes_mv(cell: Cell) -> tuple[float, float]:
    """SNM (mV) of the state-1 and the state-0 lobe with WWL on, WBL and WBLB at VDD and RWL off."""
    forced = np.linspace(0.0, cell.vdd, CURVE_POINTS)
    qb = curve_qb(cell, forced, "write")
    q = curve_q(cell, forced, cell.vdd)
    _, state1, state0 = snm.read_snm_mv(forced, qb, forced, q)
    return state1, state0


def half_select_snm_mv(cell: Cell) -> float:
    return min(half_select_lobes_mv(cell))


# Write figure

def holds_one(cell: Cell, wbl: float, qb_of_q: np.ndarray, q_grid: np.ndarray) -> bool:
    """True when the cell still has a stable state with Q high while WBL sits at wbl."""
    gap = curve_q(cell, qb_of_q, wbl) - q_grid
    # Count the falling crossings: two mean a low and a high stable state
    sign = gap > 0
    falling = np.count_nonzero(sign[:-1] & ~sign[1:])
    return falling >= 2


def write_trip_v(cell: Cell) -> float:
    """Highest WBL level (V) that writes a 0 into a cell holding 1, with WWL and WBLB at VDD and RWL off."""
    q_grid = np.linspace(0.0, cell.vdd, CURVE_POINTS)
    qb_of_q = curve_qb(cell, q_grid, "write")
    if holds_one(cell, 0.0, qb_of_q, q_grid):
        return 0.0
    low, high = 0.0, cell.vdd
    for _ in range(TRIP_BISECTIONS):
        middle = (low + high) / 2
        if holds_one(cell, middle, qb_of_q, q_grid):
            high = middle
        else:
            low = middle
    return low


# Mismatch

def single_sigmas_v(tables: Tables, sizes: Mapping[str, float], instances) -> dict[str, float]:
    """Threshold sigma (V) of each instance alone: the pair sigma over sqrt(2)."""
    sigmas = {}
    for instance in instances:
        device, width, length = ROLES[INSTANCES[instance]]
        sigmas[instance] = tables.sigma_vt(device, sizes[width], sizes[length]) / math.sqrt(2)
    return sigmas


def lobe_sigmas(lobes: Callable[[Cell], Sequence[float]], make: Callable[[dict], Cell],
                sigmas: Mapping[str, float]) -> list[float]:
    """Sigma of each lobe apart, from that lobe's own central-difference slope against each threshold.

    In a symmetric cell a shift grows one lobe and shrinks the other by as much, so the least lobe moves
    down both ways and its central difference reads zero.
    """
    totals = None
    for instance, sigma in sigmas.items():
        step = DIFFERENCE_SIGMAS * sigma
        up, down = lobes(make({instance: step})), lobes(make({instance: -step}))
        if len(up) != len(down) or not up:
            raise PredictError(f"lobes of {len(up)} and {len(down)} values for a shift of {instance}")
        slopes = [((high - low) / (2 * DIFFERENCE_SIGMAS)) ** 2 for high, low in zip(up, down)]
        totals = slopes if totals is None else [total + slope for total, slope in zip(totals, slopes)]
    if totals is None:
        raise PredictError("no instance to shift")
    return [math.sqrt(total) for total in totals]


def least_lobe_low(nominal: Sequence[float], sigmas: Sequence[float], count: float) -> float:
    """The least of the lobes, each less count times its own sigma."""
    if len(nominal) != len(sigmas) or not nominal:
        raise PredictError(f"{len(nominal)} lobes against {len(sigmas)} sigmas")
    return min(value - count * sigma for value, sigma in zip(nominal, sigmas))


def sigma_of(figure: Callable[[Cell], float], make: Callable[[dict], Cell], sigmas: Mapping[str, float]) -> float:
    """Sigma of a figure from its central-difference slope against each instance's threshold."""
    total = 0.0
    for instance, sigma in sigmas.items():
        step = DIFFERENCE_SIGMAS * sigma
        up = figure(make({instance: step}))
        down = figure(make({instance: -step}))
        total += ((up - down) / (2 * DIFFERENCE_SIGMAS)) ** 2
    return math.sqrt(total)

