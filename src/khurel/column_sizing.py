"""Read column sizing."""

from __future__ import annotations

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable, Mapping, Sequence

from . import ngspice
from .cells import mim_load, zs_array, zs_cell, zs_column, zs_sense, zs_wdrv
from .measure import read, trip
from .predict import column as predict
from .predict import sense
from .predict.cell import Condition
from .sizing import SizingError, reuse

# Raise the wordline this long after the precharge ends, so that the precharge device is off before a cell
# conducts (ns)
GAP_NS = 0.1

# Edge of every bench source (ns)
EDGE_NS = 0.02

# Round every time to this step (ns)
TIME_STEP_NS = 0.001

# Lengthen t_se at most this many times when the column's latch node lags RBL
SE_ROUNDS = 4

# Halve the wordline pulse's search this many times
RWL_BISECTIONS = 4

# Fire SE this many times the first t_se late while the precharge is checked on the read bench
RESTORE_SE_FACTOR = 3


@dataclass(frozen=True)
class Plan:
    """What the column is sized to, from the specification and the configuration."""

    t_pre_ns: float
    residual_v: float
    t_sense_ns: float
    sense_margin_mv: float
    ratio_max: float
    ratio_margin: float
    access_max_ns: float

    @property
    def ratio_target(self) -> float:
        return self.ratio_max - self.ratio_margin


def plan(cfg, bounds: Mapping[str, float]) -> Plan:
    sizing = cfg.sizing
    return Plan(t_pre_ns=sizing["precharge_ns"], residual_v=sizing["precharge_residual_mv"] * 1e-3,
                t_sense_ns=sizing["sense_ns"], sense_margin_mv=sizing["sense_margin_mv"],
                ratio_max=bounds["read0_energy_ratio"], ratio_margin=sizing["energy_ratio_margin"],
                access_max_ns=bounds["read_access"])


def conditions(cfg) -> dict[str, list[Condition]]:
    """Where each column figure is held."""
    low, high = cfg.supply["vdd_min_v"], cfg.supply["vdd_max_v"]
    cold, hot = cfg.temperature["temp_min_c"], cfg.temperature["temp_max_c"]
    return {"nominal": [Condition("tt", cfg.supply["vdd_nom_v"], cfg.temperature["temp_nom_c"])],
            "restore": [Condition("ss", low, hot), Condition("ss", low, cold)],
            "sense": [Condition("ss", low, hot), Condition("ss", low, cold), Condition("sf", low, cold)],
            "energy": [Condition("tt", vdd, temp) for vdd in sorted({low, high}) for temp in sorted({cold, hot})]}


def rounded_ns(value: float) -> float:
    return round(math.ceil(value / TIME_STEP_NS - 1e-9) * TIME_STEP_NS, 6)


# Sizes

def dummies(load: Mapping[str, float]) -> dict[str, float]:
    """HI's copies of the MiM switch, the same sizes."""
    return {"dummy_n_w_um": load["sw_n_w_um"], "dummy_n_l_um": load["sw_n_l_um"],
            "dummy_p_w_um": load["sw_p_w_um"], "dummy_p_l_um": load["sw_p_l_um"]}


def inverter(grid) -> dict[str, float]:
    """The least output inverter: the narrowest NMOS, the narrowest PMOS at least twice as wide."""
    n_w = grid["nmos_w_um"][0]
    p_w = next((w for w in grid["pmos_w_um"] if w >= 2 * n_w - 1e-9), grid["pmos_w_um"][-1])
    return {"inv_n_w_um": n_w, "inv_n_l_um": grid["nmos_l_um"][0], "inv_p_w_um": p_w,
            "inv_p_l_um": grid["pmos_l_um"][0]}


def least_precharge(widths: Sequence[float], restore: Callable[[float], float], limit_ns: float) -> float:
    """The narrowest precharge width whose restore time is within the limit."""
    for width in sorted(widths):
        if restore(width) <= limit_ns:
            return width
    raise SizingError(f"no precharge width up to {max(widths):g} um restores RBL within {limit_ns:g} ns")


def least_capacitor(widths: Sequence[float], lengths: Sequence[float], capacitance: Callable[[float, float], float],
                    target_f: float) -> tuple[float, float]:
    """The MOS capacitor of the grid with the least capacitance not below target_f, the smaller area on a tie.

    HI must never be lighter than RBL, because a lighter HI takes a larger kick from PRE_N and SE than RBL
    does, and that reads as a read 1 to the latch."""
    if target_f <= 0:
        raise SizingError(f"HI already carries more capacitance than RBL (short by {-target_f * 1e15:.2f} fF)")
    options = [(capacitance(w, l), round(w * l, 6), w, l) for w in widths for l in lengths]
    enough = [option for option in options if option[0] >= target_f]
    if not enough:
        raise SizingError(f"no MOS capacitor of the grid reaches {target_f * 1e15:.2f} fF on HI (the largest gives "
                          f"{max(options)[0] * 1e15:.2f} fF)")
    _, _, w, l = min(enough)
    return w, l


def t_se_ns(c_rbl_ff: float, swing_mv: float, i_cell_ua: float) -> float:
    """Time for the cell current to lower RBL by the swing."""
    if c_rbl_ff <= 0 or swing_mv <= 0 or i_cell_ua <= 0:
        raise SizingError(f"t_se needs a positive load, swing and cell current ({c_rbl_ff:g} fF, {swing_mv:g} mV, "
                          f"{i_cell_ua:g} uA)")
    return c_rbl_ff * swing_mv / i_cell_ua * 1e-3


def check_access(t_se: float, plan_: Plan) -> None:
    """Refuse a t_se that leaves the latch and output less than sense_ns inside the read access."""
    if t_se + plan_.t_sense_ns > plan_.access_max_ns + 1e-9:
        raise SizingError(f"t_se {t_se * 1e3:.0f} ps and sense_ns {plan_.t_sense_ns:g} ns exceed the read access "
                          f"of {plan_.access_max_ns:g} ns")


def timing(plan_: Plan, t_se: float, t_rwl: float, write: Mapping[str, float]) -> dict[str, float]:
    """The read cycle's times, with the write driver's pulse and recovery for the bench's writes."""
    return {"t_pre_ns": plan_.t_pre_ns, "t_gap_ns": GAP_NS, "t_se_ns": t_se, "t_rwl_ns": t_rwl,
            "t_sense_ns": plan_.t_sense_ns, "t_wset_ns": write["t_wset_ns"], "t_write_ns": write["t_wwl_ns"],
            "t_wrec_ns": write["t_wrec_ns"],
            "t_edge_ns": EDGE_NS}


def held_ns(plan_: Plan, t_se: float) -> float:
    """The wordline pulse that lasts until the precharge starts."""
    return rounded_ns(t_se + plan_.t_sense_ns)


def shortest_pulse(low: float, high: float, meets: Callable[[float], bool], halvings: int) -> float:
    """The shortest pulse in [low, high] that meets the ratio, by bisection; high must meet it."""
    if meets(low):
        return low
    for _ in range(halvings):
        middle = rounded_ns((low + high) / 2)
        if middle in (low, high):
            break
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


def read1_swing_mv(reads) -> float:
    """The least swing at SE of the reads of 1 in one run's outcomes, 0 if any read 1 is wrong."""
    ones = [result for cycle, result, _ in reads if cycle.bit == 1]
    if not ones:
        raise SizingError("the read bench gave no read 1")
    return 0.0 if any(result is None for result in ones) else min(result.se_swing_mv for result in ones)


def restore_mv(reads) -> float:
    """The most that the precharge leaves RBL or HI short of the supply after any read of one run's outcomes;
    a wrong read gives no figure, so it counts as never restored."""
    return max(math.inf if result is None else result.restore_mv for _, result, _ in reads)


def read0_misreads(reads) -> list[str]:
    """The wrong reads of 0 in one run's outcomes, by their messages."""
    return [message for cycle, result, message in reads if cycle.bit == 0 and result is None]


# Search

def search_key(cfg, tables, cell: Mapping[str, Any], latch: Mapping[str, Any], bounds: Mapping[str, float],
               driver: Mapping[str, Any]) -> str:
    """A digest of everything the column sizing reads: configuration, specification, tables, the cell's and the
    latch's entries, and the sources that build and measure its benches."""
    digest = hashlib.sha256()
    for path in (cfg.path, Path("signoff", f"{cfg.name}.limits.toml"), tables.folder / "index.json",
                 Path(__file__), Path(predict.__file__), Path(sense.__file__), Path(zs_cell.__file__),
                 Path(zs_array.__file__), Path(zs_sense.__file__), Path(zs_wdrv.__file__), Path(zs_column.__file__),
                 Path(mim_load.__file__), Path(read.__file__),
                 Path(trip.__file__), Path(ngspice.__file__)):
        digest.update(Path(path).read_bytes())
    digest.update(json.dumps([cell["cell"], cell["box_um"], cell["by_condition"], latch, dict(bounds), driver,
                              str(cfg.pdk_dir)], sort_keys=True).encode())
    return digest.hexdigest()


def size(cfg, tables, cell: Mapping[str, Any], latch: Mapping[str, Any], bounds: Mapping[str, float],
         driver: Mapping[str, Any], folder: Path, load: Mapping[str, float]) -> dict[str, Any]:
    """Size the precharge, HI's capacitor and the read times, with load standing in for mim_load; return the
    column's sizing entry.

    A sizing whose inputs are unchanged is read back from folder/search-swWum.json (W the stand-in switch's NMOS
    width) instead of run again, so that a planted fault that leaves the column's inputs alone does not repeat
    it.
    """
    # Keep one saved sizing for each switch that stands in, because `khurel size` sizes the column again when the
    # MiM's sizing asks for more switch copies
    saved = Path(folder) / f"search-sw{load['sw_n_w_um']:g}um.json"
    return reuse(saved, search_key(cfg, tables, cell, latch, bounds, {**driver, "mim": load}),
                 "column sizing", lambda: _size(cfg, tables, cell, latch, bounds, driver, folder, load))


def start_sizes(grid, stand_in: Mapping[str, float]) -> dict[str, float]:
    """The column's sizes before its search: the least precharge, HI's capacitor and output inverter, and HI's
    copies of the switch."""
    return {"pre_w_um": grid["pmos_w_um"][0], "pre_l_um": grid["pmos_l_um"][0],
            "hi_w_um": grid["nmos_w_um"][0], "hi_l_um": grid["nmos_l_um"][0], **inverter(grid), **dummies(stand_in)}


def loads_ff(cfg, cell, latch_sizes, driver, stand_in, sizes, points, folder: Path, latch: bool = True):
    """RBL's and HI's capacitance (fF) at each point by name, with their wire; without latch, the load that the
    column puts on the latch's inputs beyond the latch and its precharge pair."""
    wire = predict.wires(cfg.rows, cell["box_um"][1])
    found = predict.capacitances_ff(cfg, cell["cell"], latch_sizes, sizes, wire, points, folder, driver["sizes"],
                                    stand_in, latch)
    return {point.name: {"rbl_ff": rbl, "hi_ff": hi, "rbl_wire_ff": wire["RBL"], "hi_wire_ff": wire["HI"]}
            for point, (rbl, hi) in zip(points, found)}


def settle_hi(cfg, tables, sizes: dict[str, float], loads: Callable, points) -> dict[str, Any]:
    """Set HI's capacitor in sizes to the least that carries RBL's load and hi_extra_ff more at every point, and
    return the loads that it gives."""
    nominal = points[0]
    for _ in range(3):
        before = dict(sizes)
        load = loads(sizes, points)
        hi_cap_f = predict.mos_cap_f(tables, sizes["hi_w_um"], sizes["hi_l_um"], nominal.vdd)
        target_f = max((load[point.name]["rbl_ff"] - load[point.name]["hi_ff"]) * 1e-15 + hi_cap_f
                       for point in points) + cfg.sizing["hi_extra_ff"] * 1e-15
        sizes["hi_w_um"], sizes["hi_l_um"] = least_capacitor(
            cfg.grid["nmos_w_um"], cfg.grid["nmos_l_um"], lambda w, l: predict.mos_cap_f(tables, w, l, nominal.vdd),
            target_f)
        if sizes == before:
            return load
    return loads(sizes, points)


def first_sizes(cfg, tables, cell, latch_sizes, driver, stand_in, plan_: Plan, folder: Path):
    """The precharge from the tables and HI's capacitor settled on its loads, before any read bench runs; return
    the sizes and their loads."""
    where = conditions(cfg)
    nominal, restore_at = where["nominal"][0], where["restore"][0]
    sizes = start_sizes(cfg.grid, stand_in)

    def loads(sizes_, points):
        return loads_ff(cfg, cell, latch_sizes, driver, stand_in, sizes_, points, folder / "cap")

    load = loads(sizes, [nominal, restore_at])
    sizes["pre_w_um"] = least_precharge(
        cfg.grid["pmos_w_um"], lambda w: predict.restore_ns(tables, w, sizes["pre_l_um"], restore_at,
                                                            load[restore_at.name]["rbl_ff"], plan_.residual_v),
        plan_.t_pre_ns)
    return sizes, settle_hi(cfg, tables, sizes, loads, [nominal, restore_at])


def trip_side(cfg, cell, driver, stand_in, sizes, folder: Path) -> dict[str, float]:
    """The column's part of the latch's trip bench: its load on HI and RBL beyond the latch and the precharge pair
    at tt, the lowest supply and the nominal temperature, the precharge pair and the output inverter."""
    point = Condition("tt", cfg.supply["vdd_min_v"], cfg.temperature["temp_nom_c"])
    load = loads_ff(cfg, cell, None, driver, stand_in, sizes, [point], folder, latch=False)[point.name]
    return {"c_hi_ff": round(load["hi_ff"], 3), "c_rbl_ff": round(load["rbl_ff"], 3),
            **{key: sizes[key] for key in ("pre_w_um", "pre_l_um", "inv_n_w_um", "inv_n_l_um", "inv_p_w_um",
                                           "inv_p_l_um")}}


def _size(cfg, tables, cell, latch, bounds, driver, folder, stand_in):
    plan_ = plan(cfg, bounds)
    where = conditions(cfg)
    grid = cfg.grid
    nominal, restore_at = where["nominal"][0], where["restore"][0]
    cell_sizes, latch_sizes, driver_sizes, write = cell["cell"], latch["sizes"], driver["sizes"], driver["timing"]
    wire = predict.wires(cfg.rows, cell["box_um"][1])

    def loads(sizes_, points):
        return loads_ff(cfg, cell, latch_sizes, driver, stand_in, sizes_, points, folder / "cap")

    # Start the precharge from the tables, then settle HI's capacitor on the loads that it gives
    sizes, load = first_sizes(cfg, tables, cell, latch_sizes, driver, stand_in, plan_, folder)
    restore = predict.restore_ns(tables, sizes["pre_w_um"], sizes["pre_l_um"], restore_at,
                                 load[restore_at.name]["rbl_ff"], plan_.residual_v)

    # Swing needed at each sense point: the latch's bias there, plus its sampled sigma allowance and the margin
    window = latch["window"]
    sigma_mv = max(row["sigma_mv"] for row in latch["by_condition"].values())
    allowance_mv = window["sigmas"] * sigma_mv * window["estimate_ratio"] + plan_.sense_margin_mv
    biases = sense.swings_mv(cfg, [(latch_sizes, latch["bench"], point, {}) for point in where["sense"]],
                             folder / "trip")
    needed = {point.name: bias + allowance_mv for point, bias in zip(where["sense"], biases)}
    if not all(math.isfinite(value) for value in needed.values()):
        raise SizingError(f"the latch resolves no read 1 inside its trip search at {', '.join(needed)}")
    currents = cell["by_condition"]
    load = loads(sizes, where["sense"])
    first_t_se = rounded_ns(max(t_se_ns(load[name]["rbl_ff"], needed[name], currents[name]["read_current_ua"])
                                for name in needed))

    # Widen the precharge until the read bench leaves RBL and HI within the residual of the supply after every
    # read, at ss and the lowest supply at both temperature edges, because OUTB and the latch's inner nodes
    # refill through the pass device behind RBL, which the tables' restore leaves out. A column restored at
    # 125 C only was left short at -40 C and read a 0 after a 1 wrong there. SE fires late here so that every
    # read is right whatever t_se becomes.
    restores = []
    while True:
        late = {"sizes": sizes, "driver": driver_sizes, "mim": stand_in,
                "timing": timing(plan_, RESTORE_SE_FACTOR * first_t_se, held_ns(plan_, RESTORE_SE_FACTOR * first_t_se),
                                 write)}
        found = predict.read_outcomes(cfg, cell_sizes, latch_sizes, wire, [(late, point) for point in where["restore"]],
                                      folder / f"restore{len(restores):02d}")
        short_mv = max(restore_mv(reads) for reads in found)
        restores.append({"pre_w_um": sizes["pre_w_um"], "restore_mv": short_mv if math.isfinite(short_mv) else None})
        if short_mv <= plan_.residual_v * 1e3:
            break
        wider = [width for width in grid["pmos_w_um"] if width > sizes["pre_w_um"] + 1e-9]
        if not wider:
            raise SizingError(f"the widest precharge, {sizes['pre_w_um']:g} um, leaves RBL or HI {short_mv:.1f} mV "
                              f"short at {' or '.join(point.name for point in where['restore'])} after "
                              f"{plan_.t_pre_ns:g} ns")
        sizes["pre_w_um"] = wider[0]
        settle_hi(cfg, tables, sizes, loads, [nominal, restore_at])
    load = loads(sizes, [nominal, restore_at] + where["sense"])
    predicted = {name: t_se_ns(load[name]["rbl_ff"], needed[name], currents[name]["read_current_ua"])
                 for name in needed}
    t_se = rounded_ns(max(predicted.values()))

    # Lengthen t_se until the latch node itself carries the swing on every read 1, because OUTB follows RBL with
    # a lag. A wrong read 1 counts as no swing. A wrong read 0 is the latch's own decision on equal inputs,
    # which no t_se mends, so it is recorded and does not lengthen t_se.
    rounds = []
    for _ in range(SE_ROUNDS):
        found = predict.read_outcomes(cfg, cell_sizes, latch_sizes, wire,
                                      [({"sizes": sizes, "driver": driver_sizes, "mim": stand_in,
                                         "timing": timing(plan_, t_se, held_ns(plan_, t_se), write)}, point)
                                       for point in where["sense"]], folder / "sense")
        swings = {point.name: read1_swing_mv(reads) for point, reads in zip(where["sense"], found)}
        wrong0 = {point.name: read0_misreads(reads) for point, reads in zip(where["sense"], found)}
        short = {name: needed[name] / swing if swing > 0 else 2.0 for name, swing in swings.items()
                 if swing < needed[name]}
        rounds.append({"t_se_ns": t_se, "swing_at_se_mv": swings,
                       "read0_wrong": {name: found for name, found in wrong0.items() if found}})
        if not short:
            break
        t_se = rounded_ns(t_se * max(short.values()) * 1.05)
    else:
        raise SizingError(f"the latch node carries {swings} mV at SE after {SE_ROUNDS} longer t_se, against "
                          f"{needed} mV")
    check_access(t_se, plan_)

    # Find the shortest wordline pulse that meets the energy ratio at every tt point
    tried = {}

    def ratios(pulse):
        if pulse not in tried:
            found = predict.read_figures(cfg, cell_sizes, latch_sizes, wire,
                                         [({"sizes": sizes, "driver": driver_sizes, "mim": stand_in,
                                            "timing": timing(plan_, t_se, pulse, write)}, point)
                                          for point in where["energy"]], folder / "energy")
            tried[pulse] = {point.name: figures for point, figures in zip(where["energy"], found)}
        return tried[pulse]

    def meets(pulse):
        return max(figures["energy_ratio"] for figures in ratios(pulse).values()) <= plan_.ratio_target

    longest = held_ns(plan_, t_se)
    if meets(longest):
        t_rwl = shortest_pulse(t_se, longest, meets, RWL_BISECTIONS)
        met = True
    else:
        t_rwl, met = longest, False
    chosen = ratios(t_rwl)
    worst = max(chosen, key=lambda name: chosen[name]["energy_ratio"])
    keep = ("energy_ratio", "energy_ratio_column", "energy_ratio_with_drivers", "read0_fj", "read1_fj",
            "access_ns", "swing_at_se_mv", "hi_minus_rbl_at_se_mv", "rbl_drop_mv")
    return {
        "sizes": sizes,
        "timing": timing(plan_, t_se, t_rwl, write),
        "targets": {"precharge_ns": plan_.t_pre_ns, "precharge_residual_mv": plan_.residual_v * 1e3,
                    "energy_ratio_max": plan_.ratio_max, "energy_ratio_target": plan_.ratio_target,
                    "sense_allowance_mv": allowance_mv},
        "capacitance": load,
        "predicted": {
            "restore_ns": {"value": restore, "where": restore_at.name},
            "restore_rounds": restores,
            "swing_needed_mv": needed,
            "t_se_ns": predicted,
            "t_se_rounds": rounds,
            "energy": {"met": met, "worst": {"value": chosen[worst]["energy_ratio"], "where": worst},
                       "by_condition": {name: {key: figures.get(key) for key in keep}
                                        for name, figures in chosen.items()},
                       "ratio_by_pulse": {f"{pulse:.3f}": max(f["energy_ratio"] for f in values.values())
                                          for pulse, values in sorted(tried.items())}},
        },
    }
