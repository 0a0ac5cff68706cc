"""Write driver sizing."""

from __future__ import annotations

import hashlib
import json
import math
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable, Mapping, Sequence

import numpy as np

from . import ngspice
from .cells import zs_cell, zs_column, zs_wdrv
from .measure import write as measure
from .predict import cell as predict_cell
from .predict import column as predict_column
from .predict import write as predict
from .predict.cell import Condition
from .sizing import SizingError, reuse

# Round the write times up to this step (ns)
PULSE_STEP_NS = 0.01

# Drop WE this long after the write wordline falls (ns)
HOLD_NS = 0.1

# Raise the write wordline this long after D and WE, and hold it this long, in the runs that measure the
# bitline's fall, the flip and the recovery (ns)
LONG_SETUP_NS = 1.0
LONG_PULSE_NS = 2.0

# Leave the bitlines this long to recover after WE falls, before the next write (ns)
SETTLE_NS = 3.0

# Start the first write this late, and give every edge this time (ns)
START_NS = 0.2
EDGE_NS = 0.02

# Sample at most this step (ns)
STEP_NS = 0.005

# Lengthen the pulse at most this many times when a write does not hold
PULSE_ROUNDS = 4

# Drive D, WE and the wordline from inverters of the read bench's widths (n, p) in um
DRIVERS = {"d": zs_column.DRIVERS["control"], "we": zs_column.DRIVERS["control"], "wwl": zs_column.DRIVERS["wwl"]}

# Bias Q at this fraction of the supply for its capacitance, the middle of its fall in a write
CQ_BIAS = 0.75


@dataclass(frozen=True)
class Plan:
    """What the write driver is sized to, from the configuration."""

    trip_min_v: float
    residual_v: float
    recovery_max_ns: float
    pulse_ratio: float


def plan(cfg) -> Plan:
    sizing = cfg.sizing
    return Plan(trip_min_v=sizing["write_trip_min_v"], residual_v=sizing["precharge_residual_mv"] * 1e-3,
                recovery_max_ns=sizing["precharge_ns"], pulse_ratio=sizing["write_pulse_ratio"])


def conditions(cfg) -> dict[str, list[Condition]]:
    """Where each write figure is held, at the low supply: the write margin at fs, and the write times at ss
    and fs, where the NMOS that pull the bitline and the cell's node are slow."""
    low = cfg.supply["vdd_min_v"]
    temps = sorted({cfg.temperature["temp_min_c"], cfg.temperature["temp_max_c"]})
    return {"write": [Condition("fs", low, temp) for temp in temps],
            "timing": [Condition(process, low, temp) for process in ("ss", "fs") for temp in temps]}


def rounded_ns(value: float) -> float:
    return round(math.ceil(value / PULSE_STEP_NS - 1e-9) * PULSE_STEP_NS, 6)


def pulse_ns(flip_ns: float, ratio: float) -> float:
    """A write time: the time that the schematic took times the ratio, rounded up to the step."""
    if not flip_ns > 0 or not ratio >= 1:
        raise SizingError(f"a write pulse needs a positive flip time and a ratio of at least 1 ({flip_ns!r}, "
                          f"{ratio!r})")
    return rounded_ns(flip_ns * ratio)


def least_pulldown(widths: Sequence[float], margins: Callable[[float], Mapping[str, float]],
                   need_v: float) -> tuple[float, list[dict[str, Any]]]:
    """The narrowest pull-down whose write margin with the driver's drop is at least need_v everywhere."""
    rounds = []
    for width in sorted(widths):
        found = dict(margins(width))
        rounds.append({"pd_w_um": width, "margin_v": found})
        if min(found.values()) >= need_v:
            return width, rounds
    raise SizingError(f"no pull-down up to {max(widths):g} um keeps the write margin at {need_v:g} V with the "
                      f"driver's drop (best {min(rounds[-1]['margin_v'].values()):.3f} V)")


def write_margins_v(tables, cell_sizes, trips: Mapping[str, Mapping[str, float]], driver: Mapping[str, float],
                    conditions_: Sequence[Condition]) -> dict[str, float]:
    """The cell's write trip less its mismatch allowance, less the driver's drop, at each condition."""
    found = {}
    for condition in conditions_:
        if condition.name not in trips:
            raise SizingError(f"the cell's record has no write trip at {condition.name}")
        cell = predict_cell.Cell.from_tables(tables, cell_sizes, condition)
        found[condition.name] = trips[condition.name]["low_v"] - predict.driver_drop_v(tables, condition, driver, cell)
    return found


def inverter(grid) -> dict[str, float]:
    n_w = grid["nmos_w_um"][0]
    p_w = next((w for w in grid["pmos_w_um"] if w >= 2 * n_w - 1e-9), grid["pmos_w_um"][-1])
    return {"inv_n_w_um": n_w, "inv_n_l_um": grid["nmos_l_um"][0], "inv_p_w_um": p_w,
            "inv_p_l_um": grid["pmos_l_um"][0]}


# Benches on the schematic

def schedule(setup: float, pulse: float) -> tuple[dict[str, list[tuple[float, int]]], list[measure.Window], float]:
    """Levels of D, WE and the written row's WWL, and the windows of a write of 0 and then of 1. D and WE move
    together, as in the benches, so that D's path through the driver's inverter is inside the setup."""
    levels = {"d": [(0.0, 1)], "we": [(0.0, 0)], "wwl": [(0.0, 0)]}
    windows = []
    now = START_NS
    for bit in (0, 1):
        levels["d"].append((now, bit))
        levels["we"].append((now, 1))
        rise = now + setup
        levels["wwl"] += [(rise, 1), (rise + pulse, 0)]
        we_fall = rise + pulse + HOLD_NS
        levels["we"].append((we_fall, 0))
        end = we_fall + SETTLE_NS
        windows.append(measure.Window(bit, now, rise, rise + pulse, we_fall, end))
        now = end
    return levels, windows, now


def _pwl(points, vdd: float) -> str:
    text = [f"0 {points[0][1] * vdd:g}"]
    for (_, old), (time, new) in zip(points, points[1:]):
        text += [f"{time:.4f}n {old * vdd:g}", f"{time + EDGE_NS:.4f}n {new * vdd:g}"]
    return "pwl(" + " ".join(text) + ")"


def _head(cfg, condition: Condition) -> list[str]:
    return [*ngspice.model_lines(Path(os.path.expandvars(str(cfg.pdk_dir))), condition.process),
            f".temp {condition.temp:g}", ".options itl1=500 itl2=200"]


def write_deck(cfg, cell_sizes, driver_sizes, times: tuple[float, float], condition: Condition, wire_ff) -> str:
    """Two writes of the row farthest from the driver through zs_wdrv, on every row's cell and the bitline wire.
    D, WE and the wordline come through the read bench's inverters, so that their edges are the bench's."""
    levels, _, stop = schedule(*times)
    vdd = condition.vdd
    target = cfg.rows - 1
    lines = ["* write: flip and recovery through zs_wdrv", *_head(cfg, condition),
             predict_column.cell_netlist(cell_sizes).rstrip("\n"), predict_column.driver_netlist(driver_sizes).rstrip("\n"),
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             *(f"v{name} {name}_in 0 {_pwl([(time, 1 - level) for time, level in points], vdd)}"
               for name, points in levels.items()),
             *(f"x{name}p {name} {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w={DRIVERS[name][1]:g} l=0.15\n"
               f"x{name}n {name} {name}_in vss vss sky130_fd_pr__nfet_01v8 w={DRIVERS[name][0]:g} l=0.15"
               for name in levels),
             "xwdrv d we wbl wblb vdd vss zs_wdrv",
             f"cwire_wbl wbl vss {wire_ff['WBL']:.4f}f", f"cwire_wblb wblb vss {wire_ff['WBLB']:.4f}f"]
    for row in range(cfg.rows):
        wordline = "wwl" if row == target else "vss"
        lines.append(f"xrow{row} vdd vss wbl wblb {wordline} q{row} qb{row} vdd vss zs_cell")
    lines.append(".ic " + " ".join(f"v(q{row})={vdd:g} v(qb{row})=0" for row in range(cfg.rows))
                 + f" v(wbl)={vdd:g} v(wblb)={vdd:g}")
    lines += [f".save v(wwl) v(we) v(q{target}) v(qb{target}) v(wbl) v(wblb)",
              f".tran {STEP_NS}n {stop + EDGE_NS:.4f}n", ".end"]
    return "\n".join(lines) + "\n"


def _wave(vectors, name, deck):
    for key, wave in vectors.items():
        if key.lower() == name:
            return np.real(np.asarray(wave))
    raise SizingError(f"{deck}: vector {name} missing from the write run")


def run_writes(cfg, cell_sizes, driver_sizes, wire_ff, cases: Sequence[tuple[tuple[float, float], Condition]],
               folder: Path, residual_v: float) -> list[list[measure.Write] | str]:
    """The writes of each case ((setup, pulse), condition); a write that fails gives its message instead."""
    target = cfg.rows - 1
    jobs = [ngspice.Job(Path(folder) / f"write{index:03d}",
                        write_deck(cfg, cell_sizes, driver_sizes, times, condition, wire_ff))
            for index, (times, condition) in enumerate(cases)]

    def reduce(job, vectors):
        times, condition = cases[jobs.index(job)]
        _, windows, _ = schedule(*times)
        waves = [_wave(vectors, name, job.folder) for name in
                 ("time", "v(wwl)", "v(we)", f"v(q{target})", f"v(qb{target})", "v(wbl)", "v(wblb)")]
        try:
            return measure.writes(*waves, windows, condition.vdd, residual_v)
        except measure.WriteDataError as error:
            return f"{condition.name}: {error}"

    return ngspice.run_all(jobs, reduce=reduce, keep_raw=False)


CQ_DECK = """\
* capacitance of Q in a write, QB held at ground
{head}
{cell}
vvdd vdd 0 {vdd:g}
vvss vss 0 0
vqb qb 0 0
vbias q_bias 0 {bias:g}
lbias q_bias q 1
iq 0 q dc 0 ac 1
xcell vdd vss vss vdd vdd q qb vdd vss zs_cell
.control
ac lin 1 1e9 1e9
let c_q_ff = 1e15 * imag(1 / v(q)) / (2 * pi * 1e9)
echo "cell_cap $&c_q_ff"
.endc
.end
"""


def q_capacitance_ff(cfg, cell_sizes, conditions_: Sequence[Condition], folder: Path) -> list[float]:
    """Capacitance (fF) of Q with the write wordline on, from ngspice on the schematic cell."""
    jobs = [ngspice.Job(Path(folder) / f"cq{index:02d}",
                        CQ_DECK.format(head="\n".join(_head(cfg, condition)),
                                       cell=predict_column.cell_netlist(cell_sizes).rstrip("\n"), vdd=condition.vdd,
                                       bias=CQ_BIAS * condition.vdd))
            for index, condition in enumerate(conditions_)]

    def reduce(job, log):
        found = [line.split() for line in log.splitlines() if line.startswith("cell_cap ")]
        if len(found) != 1 or len(found[0]) != 2:
            raise SizingError(f"{job.folder}: the capacitance run printed no cell_cap line")
        value = float(found[0][1])
        if not 0 < value < math.inf:
            raise SizingError(f"{job.folder}: capacitance {value} is not a positive finite number")
        return value

    return ngspice.run_all(jobs, reduce=reduce, vectors=False)


def predicted_flip_ns(tables, cell_sizes, driver_sizes, condition: Condition, c_q_ff: float) -> float:
    cell = predict_cell.Cell.from_tables(tables, cell_sizes, condition)
    drop = predict.driver_drop_v(tables, condition, driver_sizes, cell)
    return predict.flip_ns(cell, drop, c_q_ff)


# Search

def search_key(cfg, tables, cell: Mapping[str, Any]) -> str:
    digest = hashlib.sha256()
    for path in (cfg.path, tables.folder / "index.json", Path(__file__), Path(predict.__file__),
                 Path(predict_cell.__file__), Path(predict_column.__file__), Path(measure.__file__),
                 Path(zs_cell.__file__), Path(zs_wdrv.__file__), Path(ngspice.__file__)):
        digest.update(Path(path).read_bytes())
    digest.update(json.dumps([cell["cell"], cell["box_um"], cell["worst"]["write_trip_v"], str(cfg.pdk_dir)],
                             sort_keys=True).encode())
    return digest.hexdigest()


def size(cfg, tables, cell: Mapping[str, Any], folder: Path) -> dict[str, Any]:
    """Size zs_wdrv and the write times; a sizing whose inputs are unchanged is read back."""
    return reuse(Path(folder) / "search.json", search_key(cfg, tables, cell), "write driver sizing",
                 lambda: _size(cfg, tables, cell, Path(folder)))


def _size(cfg, tables, cell, folder):
    plan_ = plan(cfg)
    where = conditions(cfg)
    grid = cfg.grid
    cell_sizes = cell["cell"]
    trips = cell["worst"]["write_trip_v"]["by_condition"]
    wire = predict_column.wires(cfg.rows, cell["box_um"][1])
    sizes = {"pd_w_um": grid["nmos_w_um"][0], "pd_l_um": grid["nmos_l_um"][0], "pu_w_um": grid["pmos_w_um"][0],
             "pu_l_um": grid["pmos_l_um"][0], **inverter(grid)}

    # Widen the pull-down until the cell's write trip, less its mismatch, clears the driver's drop by the margin
    sizes["pd_w_um"], pulldown_rounds = least_pulldown(
        grid["nmos_w_um"], lambda width: write_margins_v(tables, cell_sizes, trips, dict(sizes, pd_w_um=width),
                                                         where["write"]), plan_.trip_min_v)

    # Predict the flip from the tables
    c_q = dict(zip([c.name for c in where["write"]], q_capacitance_ff(cfg, cell_sizes, where["write"], folder / "cq")))
    flip_predicted = {c.name: predicted_flip_ns(tables, cell_sizes, sizes, c, c_q[c.name]) for c in where["write"]}

    # Widen the PMOS that hold the bitlines until the pulled one recovers within the precharge time
    cases = where["timing"]
    pullup_rounds = []
    for width in [w for w in grid["pmos_w_um"] if w >= sizes["pu_w_um"] - 1e-9]:
        sizes["pu_w_um"] = width
        found = run_writes(cfg, cell_sizes, sizes, wire, [((LONG_SETUP_NS, LONG_PULSE_NS), c) for c in cases],
                           folder / f"pullup{len(pullup_rounds):02d}", plan_.residual_v)
        failed = [result for result in found if isinstance(result, str)]
        recovery = {c.name: max(w.recovery_ns for w in result) for c, result in zip(cases, found)
                    if not isinstance(result, str)}
        pullup_rounds.append({"pu_w_um": width, "recovery_ns": recovery, "failed": failed})
        if not failed and max(recovery.values()) <= plan_.recovery_max_ns:
            break
    else:
        raise SizingError(f"no PMOS up to {grid['pmos_w_um'][-1]:g} um recovers the write bitlines within "
                          f"{plan_.recovery_max_ns:g} ns: {pullup_rounds[-1]}")
    flips = {c.name: max(w.flip_ns for w in result) for c, result in zip(cases, found)}
    falls = {c.name: max(w.fall_ns for w in result) for c, result in zip(cases, found)}

    # Raise the wordline once the bitline is down, and hold it for the flip, each times the ratio, longer while a
    # write does not hold
    setup = pulse_ns(max(falls.values()), plan_.pulse_ratio)
    pulse = pulse_ns(max(flips.values()), plan_.pulse_ratio)
    pulse_rounds = []
    for _ in range(PULSE_ROUNDS):
        found = run_writes(cfg, cell_sizes, sizes, wire, [((setup, pulse), c) for c in cases],
                           folder / f"pulse{len(pulse_rounds):02d}", plan_.residual_v)
        failed = [result for result in found if isinstance(result, str)]
        pulse_rounds.append({"t_wset_ns": setup, "t_wwl_ns": pulse, "failed": failed})
        if not failed:
            break
        setup, pulse = rounded_ns(setup * 1.25), rounded_ns(pulse * 1.25)
    else:
        raise SizingError(f"the writes still fail after {PULSE_ROUNDS} longer pulses: {pulse_rounds[-1]}")
    recovery_ns = max(max(w.recovery_ns for w in result) for result in found)
    recovery_ns = max(recovery_ns, max(pullup_rounds[-1]["recovery_ns"].values()))
    return {
        "sizes": sizes,
        "timing": {"t_wset_ns": setup, "t_wwl_ns": pulse, "t_wrec_ns": rounded_ns(recovery_ns)},
        "targets": {"write_trip_min_v": plan_.trip_min_v, "recovery_max_ns": plan_.recovery_max_ns,
                    "residual_mv": plan_.residual_v * 1e3, "pulse_ratio": plan_.pulse_ratio},
        "wire_ff": {"WBL": wire["WBL"], "WBLB": wire["WBLB"]},
        "predicted": {"pulldown_rounds": pulldown_rounds, "c_q_ff": c_q, "flip_ns": flip_predicted},
        "measured": {"fall_ns": falls, "flip_ns": flips, "pullup_rounds": pullup_rounds,
                     "pulse_rounds": pulse_rounds},
    }
