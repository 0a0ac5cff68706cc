"""MiM load sizing."""

from __future__ import annotations

import hashlib
import json
from pathlib import Path
from typing import Any, Callable, Mapping, Sequence

import numpy as np

from . import ngspice
from .cells import mim_load, zs_column
from .predict import column as predict_column
from .predict import compute as predict
from .predict.cell import Cell, Condition, PredictError, box
from .sizing import SizingError, reuse

# Draw the MiM this wide, so that it fits over the array between the column's edges (um)
MIM_W_UM = 4.0

# Leave this much of the array's length free at each end of the MiM (um)
MIM_END_UM = 1.0

# Bias RBL this far under the supply for its compute-mode capacitance, near the count-8 level at ss, 1.62 V,
# 125 C, where the least step is found (V)
COMPUTE_BIAS_V = 0.3

# Try the switch as this many copies of the grid's widest devices
SWITCH_COPIES = (1, 2, 3, 4)

# Search the MiM's length on the kit's manufacturing grid (um), from a coarse scan of this many steps
GRID_UM = 0.005
SCAN_POINTS = 12


def switch_sizes(grid: Mapping[str, Sequence[float]], copies: int = 1) -> dict[str, float]:
    """The transmission gate: copies of the widest devices of the grid side by side at the least length,
    because it carries the current of up to eight cells between RBL and the MiM."""
    return {"sw_n_w_um": copies * max(grid["nmos_w_um"]), "sw_n_l_um": min(grid["nmos_l_um"]),
            "sw_p_w_um": copies * max(grid["pmos_w_um"]), "sw_p_l_um": min(grid["pmos_l_um"])}


def read_stand_in(grid: Mapping[str, Sequence[float]], copies: int = 1) -> dict[str, float]:
    """mim_load as the read column's sizing sees it: the switch, open in a read, with the least MiM and
    precharge, which lie behind it."""
    return {**switch_sizes(grid, copies), "pre_w_um": min(grid["pmos_w_um"]), "pre_l_um": min(grid["pmos_l_um"]),
            "mim_w_um": MIM_W_UM, "mim_l_um": min(grid["mim_side_um"])}


def mismatch_points(cfg) -> list[Condition]:
    """The conditions of the specification's 40-sample rows: tt at the lowest supply, both temperature edges."""
    return [Condition("tt", cfg.supply["vdd_min_v"], temp)
            for temp in sorted({cfg.temperature["temp_min_c"], cfg.temperature["temp_max_c"]})]


def largest_length(low: float, high: float, meets: Callable[[float], bool], least: Callable[[float], float]) -> float:
    """The largest length on the grid in [low, high] that meets.

    A short MiM lets the count-8 level reach ground and its last step collapse, so the least step first grows
    with the length and then shrinks. The search starts from the length of the largest least step on a coarse
    scan, above which a longer MiM only makes it worse.
    """
    scan = [round(round((low + (high - low) * index / SCAN_POINTS) / GRID_UM) * GRID_UM, 3)
            for index in range(SCAN_POINTS + 1)]
    low = max(scan, key=least)
    if not meets(low):
        raise SizingError(f"no MiM from {scan[0]:g} to {high:g} um gives the least step; the best is {low:g} um")
    if meets(high):
        return high
    first, last = 0, int(round((high - low) / GRID_UM))
    while last - first > 1:
        middle = (first + last) // 2
        if meets(low + middle * GRID_UM):
            first = middle
        else:
            last = middle
    return round(low + first * GRID_UM, 3)


def compute_loads(cfg, tables, result: Mapping[str, Any], conditions: Sequence[Condition], copies: int,
                  folder: Path) -> dict[str, float]:
    """Load (fF) that the MiM's node carries beside the MiM itself in compute mode at each condition: the
    switch's channel and the junctions on the MiM's side, from ngspice on the schematic column with the least
    MiM, less that MiM and less RBL's own read-mode load, which the RBL node carries."""
    stand_in = read_stand_in(cfg.grid, copies)
    found = predict_column.compute_capacitance_ff(cfg, result, stand_in, conditions, COMPUTE_BIAS_V,
                                                  Path(folder) / f"copies{copies}")
    rbl_ff = max(entry["rbl_ff"] for entry in result["column"]["capacitance"].values())
    return {condition.name: value - predict.mim_ff(tables, condition, stand_in["mim_w_um"], stand_in["mim_l_um"])
            - rbl_ff for condition, value in zip(conditions, found)}


def size(cfg, tables, result: Mapping[str, Any], bounds: Mapping[str, float], fewest_copies: int = 1,
         folder: Path | None = None, loads: Callable[[int], Mapping[str, float]] | None = None) -> dict[str, Any]:
    """Size mim_load for the sized cell and read column, with at least fewest_copies of the switch, and return its
    record. loads gives the MiM node's extra load for a number of switch copies; by default it is measured in
    folder."""
    def run():
        try:
            return _size(cfg, tables, result, bounds, fewest_copies, folder, loads)
        except (PredictError, predict_column.ColumnError) as error:
            raise SizingError(f"sizing {cfg.name}: MiM load: {error}") from None

    # A sizing whose inputs are unchanged is read back, as the read column's is; loads given by a caller are not
    # part of the key, so such a sizing is always run
    if loads is not None or folder is None:
        return run()
    return reuse(Path(folder) / f"search-from{fewest_copies}.json",
                 search_key(cfg, tables, result, bounds, fewest_copies), "MiM sizing", run)


def search_key(cfg, tables, result: Mapping[str, Any], bounds: Mapping[str, float], fewest_copies: int) -> str:
    """A digest of everything the MiM's sizing reads: configuration, specification, tables, the record so far and
    the sources that predict and simulate it."""
    digest = hashlib.sha256()
    for path in (cfg.path, Path("signoff", f"{cfg.name}.limits.toml"), tables.folder / "index.json",
                 Path(__file__), Path(predict.__file__), Path(predict_column.__file__), Path(mim_load.__file__),
                 Path(zs_column.__file__), Path(ngspice.__file__)):
        digest.update(Path(path).read_bytes())
    digest.update(json.dumps([result["cell"], result["box_um"], result["read_current_mismatch"], result["sense"],
                              result["wdrv"], result["column"], dict(bounds), fewest_copies, str(cfg.pdk_dir)],
                             sort_keys=True, default=str).encode())
    return digest.hexdigest()


def _size(cfg, tables, result, bounds, fewest_copies, folder, loads):
    sizing, grid = cfg.sizing, cfg.grid
    cell_sizes, column = result["cell"], result["column"]
    pulse_ns = sizing["compute_pulse_ns"]
    step_target_mv = bounds["compute_step"] + sizing["step_margin_mv"]
    inl_target_lsb = bounds["compute_inl"] - sizing["inl_margin_lsb"]

    # Take RBL's load from the read column's record, the largest for the least step and the least for the drop
    rbl_ff = [entry["rbl_ff"] for entry in column["capacitance"].values()]
    rbl_high_ff, rbl_low_ff = max(rbl_ff), min(rbl_ff)

    # Take each condition's stack current, flip level and switch, and the mismatch of the read stack
    conditions = box(cfg)
    cells = {condition: Cell.from_tables(tables, cell_sizes, condition) for condition in conditions}
    curves = {condition: predict.stack_curve(cell) for condition, cell in cells.items()}
    zeros = {condition: predict.zero_curve(cell) for condition, cell in cells.items()}
    flips = {condition: predict.flip_level_v(cell) for condition, cell in cells.items()}
    one_switch = switch_sizes(grid)
    switches = {condition: predict.switch_model(tables, condition, one_switch) for condition in conditions}
    stack = result["read_current_mismatch"]
    points = mismatch_points(cfg)
    missing = [point.name for point in points if point.name not in stack]
    if missing:
        raise SizingError(f"sizing {cfg.name}: the record holds no read-stack mismatch at {', '.join(missing)}")
    sigma = {point: stack[point.name]["sigma_percent"] / 100 for point in points}

    if loads is None:
        def loads(copies):
            return compute_loads(cfg, tables, result, conditions, copies, folder)
    extra = {}

    def levels(condition, length, load_ff, copies):
        def switch(mim, rbl):
            return copies * switches[condition](mim, rbl)

        if copies not in extra:
            extra[copies] = loads(copies)
        mim_node_ff = predict.mim_ff(tables, condition, MIM_W_UM, length) + extra[copies][condition.name]
        return predict.switched_levels_v(curves[condition], mim_node_ff, load_ff, switch, pulse_ns, condition.vdd,
                                         cfg.compute_rows, zeros[condition], sizing["compute_sample_ns"])

    def least_step(length, copies, among=None):
        return min((predict.least_step_mv(levels(condition, length, rbl_high_ff, copies)[0]), condition.name)
                   for condition in (among or conditions))

    def least_mismatch_step(length, copies):
        return min((predict.least_step_mv(levels(point, length, rbl_high_ff, copies)[0])
                    * (1 - sizing["mismatch_sigmas"] * sigma[point]), point.name) for point in points)

    def meets(length, copies, among=None):
        return (least_step(length, copies, among)[0] >= step_target_mv
                and least_mismatch_step(length, copies)[0] >= bounds["compute_step"])

    def longest(copies):
        # Search on the conditions that have bound so far, then check every condition and search again with
        # any that misses, because each prediction of the switched column is slow
        named = {condition.name: condition for condition in conditions}
        among = [named[least_step((low + high) / 2, copies)[1]]]
        while True:
            length = largest_length(low, high, lambda value: meets(value, copies, among),
                                    lambda value: least_step(value, copies)[0])
            least = least_step(length, copies)
            if least[0] >= step_target_mv or named[least[1]] in among:
                return length
            among.append(named[least[1]])

    # Take, for the fewest switch copies that give the least step, hold the INL and keep RBL over the flip level,
    # the longest MiM on the array's length that still gives the least step
    pitch_um = result["box_um"][1]
    low = min(grid["mim_side_um"])
    high = min(cfg.rows * pitch_um - 2 * MIM_END_UM, max(grid["mim_side_um"]))
    tried = []
    counts = [count for count in SWITCH_COPIES if count >= fewest_copies]
    for copies in counts:
        # A weak switch can leave RBL so far from the MiM at the sample that no MiM gives the least step: then
        # try the next count of copies
        try:
            length = longest(copies)
        except SizingError as error:
            tried.append({"switch_copies": copies, "mim_l_um": None, "refused": str(error)})
            if copies == counts[-1]:
                raise SizingError(f"sizing {cfg.name}: with {copies} switch copies, {error}") from None
            continue
        by_condition = {}
        for condition in conditions:
            shared, lowest = levels(condition, length, rbl_low_ff, copies)
            by_condition[condition.name] = {
                "mim_ff": predict.mim_ff(tables, condition, MIM_W_UM, length),
                "levels_v": [round(float(level), 4) for level in shared],
                "least_step_mv": predict.least_step_mv(levels(condition, length, rbl_high_ff, copies)[0]),
                "inl_lsb": predict.inl_lsb(shared),
                "drop_v": float(shared[0] - shared[-1]),
                "rbl_lowest_v": float(np.min(lowest)),
                "flip_level_v": flips[condition],
                "above_flip_v": float(np.min(lowest) - flips[condition]),
            }
        worst_inl = max((entry["inl_lsb"], name) for name, entry in by_condition.items())
        nearest_flip = min((entry["above_flip_v"], name) for name, entry in by_condition.items())
        tried.append({"switch_copies": copies, "mim_l_um": length, "inl_lsb": worst_inl[0],
                      "above_flip_v": nearest_flip[0]})
        if worst_inl[0] <= inl_target_lsb and nearest_flip[0] > 0:
            break
    mismatch = {}
    for point in points:
        entry = by_condition[point.name]
        spread = predict.inl_sigma_lsb(sigma[point], cfg.compute_rows)
        mismatch[point.name] = {"sigma_percent": 100 * sigma[point], "inl_sigma_lsb": spread,
                                "inl_lsb": entry["inl_lsb"] + sizing["mismatch_sigmas"] * spread,
                                "least_step_mv": entry["least_step_mv"] * (1 - sizing["mismatch_sigmas"] * sigma[point])}
    worst_mismatch_inl = max((entry["inl_lsb"], name) for name, entry in mismatch.items())

    # Take the least MiM precharge that restores the MiM from the count-8 level at ss, 1.62 V, 125 C, cap high,
    # leaving out the read precharge's own path through the switch
    slow = Condition("ss", cfg.supply["vdd_min_v"], cfg.temperature["temp_max_c"])
    start = by_condition[slow.name]["levels_v"][-1]
    mim_high_ff = predict.mim_ff(tables, slow, MIM_W_UM, length)
    residual_v = sizing["precharge_residual_mv"] / 1e3
    pre_l = min(grid["pmos_l_um"])
    rounds = []
    for width in grid["pmos_w_um"]:
        restore = predict.restore_ns(tables, slow, width, pre_l, mim_high_ff, start, residual_v)
        rounds.append({"pre_w_um": width, "restore_ns": restore})
        if restore <= sizing["compute_precharge_ns"]:
            break
    else:
        raise SizingError(f"sizing {cfg.name}: no MiM precharge of the grid restores {mim_high_ff:.1f} fF within "
                          f"{sizing['compute_precharge_ns']:g} ns at {slow.name}")

    sizes = {**switch_sizes(grid, copies), "pre_w_um": rounds[-1]["pre_w_um"], "pre_l_um": pre_l,
             "mim_w_um": MIM_W_UM, "mim_l_um": length}
    step = least_step(length, copies)
    step_mismatch = least_mismatch_step(length, copies)
    return {
        "sizes": {key: sizes[key] for key in mim_load.SIZE_KEYS},
        "switch_copies": copies,
        "timing": {"t_c_ns": pulse_ns, "t_cpre_ns": sizing["compute_precharge_ns"],
                   "t_csample_ns": sizing["compute_sample_ns"]},
        "targets": {"least_step_mv": step_target_mv, "inl_lsb": inl_target_lsb, "step_limit_mv": bounds["compute_step"],
                    "inl_limit_lsb": bounds["compute_inl"]},
        "rbl_ff": {"least_step": rbl_high_ff, "drop": rbl_low_ff},
        "mim_node_extra_ff": dict(extra[copies]),
        "predicted": {
            "least_step_mv": {"value": step[0], "where": step[1]},
            "least_step_mismatch_mv": {"value": step_mismatch[0], "where": step_mismatch[1]},
            "inl_lsb": {"value": worst_inl[0], "where": worst_inl[1], "met": worst_inl[0] <= inl_target_lsb},
            "inl_mismatch_lsb": {"value": worst_mismatch_inl[0], "where": worst_mismatch_inl[1],
                                 "met": worst_mismatch_inl[0] <= bounds["compute_inl"]},
            "above_flip_v": {"value": nearest_flip[0], "where": nearest_flip[1], "met": nearest_flip[0] > 0},
            "longer_by_one_step_mv": (least_step(round(length + GRID_UM, 3), copies)[0] if length < high else None),
            "switch_rounds": tried,
            "mismatch": mismatch,
            "precharge_rounds": rounds,
            "by_condition": by_condition,
        },
    }
