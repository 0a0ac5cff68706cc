"""Bitcell sizing."""

from __future__ import annotations

import itertools
import json
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable, Iterable, Mapping

from . import column_sizing, layout, mim_sizing, sense_sizing, stamp, write_sizing
from . import spec as limits_file
from .cells import zs_cell
from .predict import cell as predict
from .predict import column as predict_column
from .predict import sense
from .sizing import Result, SizingError
from .tables import TableError, Tables

KEYS = zs_cell.SIZE_KEYS

# Rows of the specification that the sizer aims at
LIMIT_ROWS = {"read_snm": "min", "read_access": "max", "read1_swing_needed": "max", "read0_equal_inputs": "min",
              "read0_energy_ratio": "max", "compute_step": "min", "compute_inl": "max"}

# Keep this many of the smaller cells that failed, for the record
REJECTED_KEPT = 12

# Stop a search that finds no pass among this many of the smallest sets
MAX_SETS = 400

# Search the latch at most this many times on the column's loads
LATCH_PASSES = 3


@dataclass(frozen=True)
class Targets:
    """What every sized cell must meet, from the specification and the configuration's margins."""

    snm_min_mv: float
    sigmas: float
    write_trip_min_v: float
    t_se_max_ns: float
    swing_mv: float
    rbl_cap_ff: float

    @property
    def read_current_min_a(self) -> float:
        return self.rbl_cap_ff * 1e-15 * self.swing_mv * 1e-3 / (self.t_se_max_ns * 1e-9)


@dataclass
class Conditions:
    """Where each figure is held."""

    box: list[predict.Condition]
    mismatch: list[predict.Condition]
    write: list[predict.Condition]
    access: list[predict.Condition]


def limits(path: Path) -> dict[str, float]:
    """Read the bounds of the rows that the sizer aims at from the specification's limits file."""
    found = {}
    rows = limits_file.rows(path, SizingError)
    for name, bound in LIMIT_ROWS.items():
        value = rows.get(name, {}).get(bound)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SizingError(f"{path}: row {name} has no {bound} bound")
        found[name] = float(value)
    return found


def targets(cfg, bounds: Mapping[str, float]) -> Targets:
    sizing = cfg.sizing
    t_se_max_ns = bounds["read_access"] - sizing["sense_ns"]
    if t_se_max_ns <= 0:
        raise SizingError(f"configs/{cfg.name}.toml: sizing.sense_ns {sizing['sense_ns']:g} ns leaves no time "
                          f"for the bitline inside the read access of {bounds['read_access']:g} ns")
    return Targets(snm_min_mv=bounds["read_snm"] + sizing["snm_margin_mv"], sigmas=sizing["mismatch_sigmas"],
                   write_trip_min_v=sizing["write_trip_min_v"], t_se_max_ns=t_se_max_ns,
                   swing_mv=bounds["read1_swing_needed"], rbl_cap_ff=sizing["rbl_cap_ff"])


def conditions(cfg) -> Conditions:
    low = cfg.supply["vdd_min_v"]
    temps = sorted({cfg.temperature["temp_min_c"], cfg.temperature["temp_max_c"]})
    return Conditions(box=predict.box(cfg),
                      mismatch=[predict.Condition("tt", low, temp) for temp in temps],
                      write=[predict.Condition("fs", low, temp) for temp in temps],
                      access=[predict.Condition("ss", low, temp) for temp in temps])


# Candidates

def candidates(grid: Mapping[str, Iterable[float]]) -> list[dict[str, float]]:
    """Every size set of the grid that the zs_cell template draws: one gate length a latch inverter, write
    access no wider than the pull-down."""
    found = []
    for pd_w, pd_l in itertools.product(grid["nmos_w_um"], grid["nmos_l_um"]):
        if pd_l not in grid["pmos_l_um"]:
            continue
        for pu_w in grid["pmos_w_um"]:
            for wa_w, wa_l in itertools.product([w for w in grid["nmos_w_um"] if w <= pd_w], grid["nmos_l_um"]):
                for ra_w, ra_l in itertools.product(grid["nmos_w_um"], grid["nmos_l_um"]):
                    found.append(dict(zip(KEYS, (pd_w, pd_l, pu_w, pd_l, wa_w, wa_l, ra_w, ra_l))))
    return found


def _width_key(sizes):
    return sizes["wa_l_um"], sizes["pd_l_um"], sizes["ra_l_um"], sizes["wa_w_um"] != sizes["pd_w_um"]


def _height_key(sizes):
    return max(sizes["pd_w_um"], sizes["wa_w_um"]), sizes["pu_w_um"], sizes["ra_w_um"]


def areas(sets: list[dict[str, float]], grid, place=layout.place) -> list[tuple[float, float]]:
    """Box (width, height) of each set from zs_cell's own placement.

    The template's width follows only its lengths and whether the n row steps, and its height only its
    widths, so one placement a width key and one a height key give every box.
    """
    narrow, next_w, short = grid["nmos_w_um"][0], grid["nmos_w_um"][1], grid["nmos_l_um"][0]
    widths = sorted({_width_key(s) for s in sets})
    heights = sorted({_height_key(s) for s in sets})
    probes = [dict(zip(KEYS, (next_w if step else narrow, pd_l, grid["pmos_w_um"][0], pd_l, narrow, wa_l, narrow,
                              ra_l))) for wa_l, pd_l, ra_l, step in widths]
    probes += [dict(zip(KEYS, (n_w, short, pu_w, short, n_w, short, ra_w, short))) for n_w, pu_w, ra_w in heights]
    boxes = place("zs_cell", probes)
    for probe, answer in zip(probes, boxes):
        if isinstance(answer, str):
            raise SizingError(f"zs_cell's template refused a placement probe {probe}: {answer}")
    width_of = {key: boxes[index][0] for index, key in enumerate(widths)}
    height_of = {key: boxes[len(widths) + index][1] for index, key in enumerate(heights)}
    return [(width_of[_width_key(s)], height_of[_height_key(s)]) for s in sets]


# Figures

class Figures:
    """The sizer's checks of one size set, each kept for the devices it depends on."""

    def __init__(self, tables: Tables, target: Targets, where: Conditions):
        self.tables = tables
        self.target = target
        self.where = where
        self.memo: dict[tuple, Result] = {}

    def _cell(self, sizes, condition, shifts=None):
        return predict.Cell.from_tables(self.tables, sizes, condition, shifts)

    def _kept(self, name, sizes, roles, compute):
        key = (name,) + tuple(sizes[k] for role in roles for k in predict.ROLES[role][1:])
        if key not in self.memo:
            self.memo[key] = compute()
        return self.memo[key]

    def read_current(self, sizes) -> Result:
        def compute():
            least = min((predict.read_current_a(self._cell(sizes, c)), c.name) for c in self.where.access)
            return Result(least[0] >= self.target.read_current_min_a, least[0], least[1])
        return self._kept("read_current", sizes, ("ra", "pd"), compute)

    def read_snm(self, sizes) -> Result:
        def compute():
            values = {c.name: predict.read_snm_mv(self._cell(sizes, c)) for c in self.where.box}
            name = min(values, key=values.get)
            return Result(values[name] >= self.target.snm_min_mv, values[name], name, {"by_condition": values})
        return self._kept("read_snm", sizes, ("pd", "pu", "ra"), compute)

    def spread(self, figure, sizes, condition, instances):
        """Nominal value and mismatch sigma of a figure at one condition."""
        sigmas = predict.single_sigmas_v(self.tables, sizes, instances)
        nominal = figure(self._cell(sizes, condition))
        sigma = predict.sigma_of(figure, lambda shifts: self._cell(sizes, condition, shifts), sigmas)
        return nominal, sigma

    def _less_sigmas(self, figure, sizes, conditions, instances, unit, least):
        """Nominal less the configured sigmas of mismatch at each condition, holding the lowest."""
        rows = {}
        for condition in conditions:
            nominal, sigma = self.spread(figure, sizes, condition, instances)
            rows[condition.name] = {f"nominal_{unit}": nominal, f"sigma_{unit}": sigma,
                                    f"low_{unit}": nominal - self.target.sigmas * sigma}
        name = min(rows, key=lambda n: rows[n][f"low_{unit}"])
        low = rows[name][f"low_{unit}"]
        return Result(low >= least, low, name, {"by_condition": rows})

    def read_snm_mismatch(self, sizes) -> Result:
        return self._kept("read_snm_mismatch", sizes, ("pd", "pu", "ra"), lambda: self._less_sigmas(
            predict.read_snm_mv, sizes, self.where.mismatch, predict.READ_INSTANCES, "mv", self.target.snm_min_mv))

    def half_select(self, sizes) -> Result:
        def compute():
            values = {c.name: predict.half_select_snm_mv(self._cell(sizes, c)) for c in self.where.box}
            name = min(values, key=values.get)
            return Result(values[name] >= self.target.snm_min_mv, values[name], name, {"by_condition": values})
        return self._kept("half_select", sizes, ("pd", "pu", "wa"), compute)

    def half_select_mismatch(self, sizes) -> Result:
        """Each lobe less its own sigmas at each mismatch condition, holding the lowest."""
        def compute():
            sigmas = predict.single_sigmas_v(self.tables, sizes, predict.HALF_SELECT_INSTANCES)
            rows = {}
            for condition in self.where.mismatch:
                nominal = predict.half_select_lobes_mv(self._cell(sizes, condition))
                spread = predict.lobe_sigmas(predict.half_select_lobes_mv,
                                             lambda shifts: self._cell(sizes, condition, shifts), sigmas)
                rows[condition.name] = {"lobes_mv": list(nominal), "sigma_mv": spread,
                                        "low_mv": predict.least_lobe_low(nominal, spread, self.target.sigmas)}
            name = min(rows, key=lambda n: rows[n]["low_mv"])
            low = rows[name]["low_mv"]
            return Result(low >= self.target.snm_min_mv, low, name, {"by_condition": rows})
        return self._kept("half_select_mismatch", sizes, ("pd", "pu", "wa"), compute)

    def write_trip(self, sizes) -> Result:
        return self._kept("write_trip", sizes, ("wa", "pu", "pd"), lambda: self._less_sigmas(
            predict.write_trip_v, sizes, self.where.write, predict.WRITE_INSTANCES, "v",
            self.target.write_trip_min_v))

    # Cheapest first, so that a failing set costs least
    CHECKS = ("read_current", "read_snm_mismatch", "read_snm", "half_select_mismatch", "half_select", "write_trip")

    def first_miss(self, sizes) -> tuple[str, Result, list[str]] | None:
        """None when every check passes, else the first miss and the checks passed before it."""
        passed = []
        for name in self.CHECKS:
            result = getattr(self, name)(sizes)
            if not result.passed:
                return name, result, passed
            passed.append(name)
        return None


# Search

DESCRIPTIONS = {
    "read_current": ("read current", "uA", 1e6, "at least"),
    "read_snm_mismatch": ("read SNM less the mismatch allowance", "mV", 1.0, "at least"),
    "read_snm": ("read SNM", "mV", 1.0, "at least"),
    "half_select_mismatch": ("half-select SNM, least lobe less its mismatch allowance", "mV", 1.0, "at least"),
    "half_select": ("half-select SNM", "mV", 1.0, "at least"),
    "write_trip": ("write trip less the mismatch allowance", "V", 1.0, "at least"),
}


def describe(name: str, result: Result, target: Targets) -> str:
    label, unit, scale, sense = DESCRIPTIONS[name]
    need = {"read_current": target.read_current_min_a, "read_snm_mismatch": target.snm_min_mv,
            "read_snm": target.snm_min_mv, "half_select_mismatch": target.snm_min_mv,
            "half_select": target.snm_min_mv, "write_trip": target.write_trip_min_v}[name]
    return f"{label} {result.value * scale:.4g} {unit} at {result.where}, needs {sense} {need * scale:.4g} {unit}"


def search(sets: list[dict[str, float]], boxes: list[tuple[float, float]], check: Callable,
           describe_miss: Callable[[str, Result], str]) -> tuple[int, list[dict[str, Any]]]:
    """Walk the sets from the least box area up and return the first that passes, with the smaller misses.

    check(sizes) returns None for a pass, or the first miss's figure name and Result with the names passed
    before it. Ties in area go to the smaller total gate area, then to the sizes in key order.
    """
    def order(index):
        sizes = sets[index]
        gate = sum(sizes[w] * sizes[l] for w, l in zip(KEYS[0::2], KEYS[1::2]))
        return round(boxes[index][0] * boxes[index][1], 6), round(gate, 6), tuple(sizes[k] for k in KEYS)

    rejected = []
    best: dict[str, Result] = {}
    met: set[str] = set()
    for count, index in enumerate(sorted(range(len(sets)), key=order)):
        if count >= MAX_SETS:
            break
        miss = check(sets[index])
        if miss is None:
            return index, rejected
        name, result, passed = miss
        met.update(passed)
        if name not in best or result.value > best[name].value:
            best[name] = result
        if len(rejected) < REJECTED_KEPT:
            rejected.append({"cell": sets[index], "area_um2": boxes[index][0] * boxes[index][1],
                             "missed": describe_miss(name, result)})
    never = [f"{describe_miss(name, best[name])} (the best of any set)" for name in best if name not in met]
    searched = min(len(sets), MAX_SETS)
    raise SizingError(f"none of the {searched} smallest of {len(sets)} size sets meets every target: "
                      + "; ".join(never or [f"{describe_miss(name, result)} (the best of the first misses)"
                                        for name, result in best.items()]))


def _rounded(value: Any) -> Any:
    if isinstance(value, float):
        return round(value, 4)
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    return value


def record(cfg, tables: Tables, target: Targets, where: Conditions, sizes: dict[str, float],
           box: tuple[float, float], rejected: list[dict[str, Any]], figures: Figures) -> dict[str, Any]:
    """Every prediction of the chosen cell, with where its worst lies."""
    snm, snm_mismatch, write = figures.read_snm(sizes), figures.read_snm_mismatch(sizes), figures.write_trip(sizes)
    half, half_mismatch = figures.half_select(sizes), figures.half_select_mismatch(sizes)
    current = figures.read_current(sizes)
    t_se_ns = target.rbl_cap_ff * 1e-15 * target.swing_mv * 1e-3 / current.value * 1e9

    # Add the read current and write trip to the read SNM that the search found at each condition
    by_condition = {}
    for condition in where.box:
        cell = predict.Cell.from_tables(tables, sizes, condition)
        by_condition[condition.name] = {"read_snm_mv": snm.detail["by_condition"][condition.name],
                                        "read_current_ua": predict.read_current_a(cell) * 1e6,
                                        "write_trip_v": predict.write_trip_v(cell),
                                        "half_select_snm_mv": half.detail["by_condition"][condition.name]}

    # Record the read stack's current mismatch, which sets how far compute steps spread
    stack = {}
    for condition in where.mismatch:
        nominal, sigma = figures.spread(predict.read_current_a, sizes, condition, ("N2", "N5"))
        stack[condition.name] = {"nominal_ua": nominal * 1e6, "sigma_percent": 100 * sigma / nominal}
    return _rounded({
        "generated": stamp.line("size", f"configs/{cfg.name}.toml"),
        "cell": sizes,
        "box_um": list(box),
        "area_um2": box[0] * box[1],
        "targets": {"read_snm_min_mv": target.snm_min_mv, "mismatch_sigmas": target.sigmas,
                    "write_trip_min_v": target.write_trip_min_v, "t_se_max_ns": target.t_se_max_ns,
                    "swing_mv": target.swing_mv, "rbl_cap_ff": target.rbl_cap_ff,
                    "read_current_min_ua": target.read_current_min_a * 1e6},
        "worst": {
            "read_snm_mv": {"value": snm.value, "where": snm.where},
            "read_snm_mismatch_mv": {"value": snm_mismatch.value, "where": snm_mismatch.where,
                                     "by_condition": snm_mismatch.detail["by_condition"]},
            "write_trip_v": {"value": write.value, "where": write.where,
                             "by_condition": write.detail["by_condition"]},
            "half_select_snm_mv": {"value": half.value, "where": half.where},
            "half_select_mismatch_mv": {"value": half_mismatch.value, "where": half_mismatch.where,
                                        "by_condition": half_mismatch.detail["by_condition"]},
            "read_current_ua": {"value": current.value * 1e6, "where": current.where},
            "t_se_ns": {"value": t_se_ns, "where": current.where},
        },
        "read_current_mismatch": stack,
        "by_condition": by_condition,
        "smaller_cells_rejected": rejected,
    })


def size_cell(cfg, tables: Tables) -> dict[str, Any]:
    """Size zs_cell from the device tables and return its record."""
    target = targets(cfg, limits(Path("signoff", f"{cfg.name}.limits.toml")))
    where = conditions(cfg)
    sets = candidates(cfg.grid)
    boxes = areas(sets, cfg.grid)
    figures = Figures(tables, target, where)
    try:
        chosen, rejected = search(sets, boxes, figures.first_miss,
                                  lambda name, result: describe(name, result, target))
        return record(cfg, tables, target, where, sets[chosen], boxes[chosen], rejected, figures)
    except (TableError, predict.PredictError) as error:
        raise SizingError(f"sizing {cfg.name}: {error}") from None


def build(cfg, build_dir: Path) -> list[str]:
    """Size zs_cell, then zs_sense for that cell's read current, and write build_dir/sizing.json."""
    try:
        tables = Tables(Path("build", "tables"))
    except TableError as error:
        raise SizingError(str(error)) from None
    path = Path("signoff", f"{cfg.name}.limits.toml")
    bounds = limits(path)
    window = sense_sizing.trip_window(cfg, bounds, sense_sizing.row_samples(path, "read1_swing_needed"))
    result = size_cell(cfg, tables)
    try:
        result["wdrv"] = _rounded(write_sizing.size(cfg, tables, result, build_dir / "wdrv"))
        # Size the latch on the column's loads. The first search runs on the column's first sizes with the least
        # latch standing in, and the latch is checked again on the column that it was sized into; a latch that
        # misses its window there is searched again on those loads.
        plan_ = column_sizing.plan(cfg, bounds)
        stand_in = mim_sizing.read_stand_in(cfg.grid, mim_sizing.SWITCH_COPIES[-1])
        first, _ = column_sizing.first_sizes(cfg, tables, result, sense_sizing.least_sense(cfg.grid, tables, window),
                                             result["wdrv"], stand_in, plan_, build_dir / "column" / "first")
        side = column_sizing.trip_side(cfg, result, result["wdrv"], stand_in, first, build_dir / "column" / "side")
        for attempt in range(LATCH_PASSES):
            # Keep each pass's saved searches in folders of its own
            suffix = str(attempt) if attempt else ""
            bench = _rounded(sense_sizing.bench(cfg, tables, result["cell"], side))
            result["sense"] = _rounded(sense_sizing.size(cfg, tables, bench, window, build_dir / f"sense{suffix}"))
            size_column(cfg, tables, result, bounds, build_dir / f"column{suffix}", build_dir / f"mim{suffix}")

            # Check the latch again on the column's own loads
            stand_in = mim_sizing.read_stand_in(cfg.grid, result["mim"]["switch_copies"])
            side = column_sizing.trip_side(cfg, result, result["wdrv"], stand_in, result["column"]["sizes"],
                                           build_dir / f"column{suffix}" / "side")
            own = _rounded(sense_sizing.bench(cfg, tables, result["cell"], side))
            checked = sense_sizing.recheck(cfg, result["sense"], own, window, build_dir / f"sense{suffix}" / "recheck")
            if checked is not None:
                result["sense"] = _rounded(checked)
                break
        else:
            raise SizingError(f"sizing {cfg.name}: the latch misses its trip window on the column's own loads after "
                              f"{LATCH_PASSES} searches")
    except (TableError, predict.PredictError, sense.SenseError, predict_column.ColumnError) as error:
        raise SizingError(f"sizing {cfg.name}: {error}") from None
    build_dir.mkdir(parents=True, exist_ok=True)
    path = build_dir / "sizing.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    worst, latch = result["worst"], result["sense"]
    return [f"zs_cell {' '.join(f'{k}={v:g}' for k, v in result['cell'].items())}",
            f"area {result['area_um2']:.2f} um2 ({len(result['smaller_cells_rejected'])} smaller cells rejected)",
            f"read SNM {worst['read_snm_mv']['value']:.1f} mV at {worst['read_snm_mv']['where']}, "
            f"{worst['read_snm_mismatch_mv']['value']:.1f} mV after mismatch at {worst['read_snm_mismatch_mv']['where']}",
            f"half-select SNM {worst['half_select_snm_mv']['value']:.1f} mV at {worst['half_select_snm_mv']['where']}, "
            f"least lobe {worst['half_select_mismatch_mv']['value']:.1f} mV after mismatch at "
            f"{worst['half_select_mismatch_mv']['where']}",
            f"write trip {worst['write_trip_v']['value']:.3f} V after mismatch at {worst['write_trip_v']['where']}",
            f"read current {worst['read_current_ua']['value']:.1f} uA at {worst['read_current_ua']['where']}, "
            f"t_se {worst['t_se_ns']['value'] * 1e3:.1f} ps",
            f"zs_sense {' '.join(f'{k}={v:g}' for k, v in latch['sizes'].items())}",
            f"trip window margin {latch['worst']['margin_mv']:.1f} mV at {latch['worst']['where']} after "
            f"{len(latch['steps'])} steps, decision energy {latch['decision_energy_fj']:.1f} fJ (gate capacitance)",
            *write_lines(result["wdrv"]),
            *column_lines(result["column"]),
            *mim_lines(result["mim"]),
            f"written {path}"]


def size_column(cfg, tables: Tables, result: dict[str, Any], bounds: Mapping[str, float], folder: Path,
                mim_folder: Path) -> None:
    """Size the read column and the MiM load into result.

    The column is sized with the MiM switch in place, and sized again with the switch copies that the MiM's
    sizing asks for until the two agree. The first stand-in is the largest switch, the count that both
    configurations take, so that the column is sized once when the MiM keeps it; the MiM's sizing still starts
    from one copy.
    """
    copies = mim_sizing.SWITCH_COPIES[-1]
    fewest = mim_sizing.SWITCH_COPIES[0]
    for _ in range(len(mim_sizing.SWITCH_COPIES) + 1):
        result["column"] = _rounded(column_sizing.size(cfg, tables, result, result["sense"], bounds, result["wdrv"],
                                                       folder, mim_sizing.read_stand_in(cfg.grid, copies)))
        result["mim"] = _rounded(mim_sizing.size(cfg, tables, result, bounds, fewest, mim_folder))
        if result["mim"]["switch_copies"] == copies:
            return
        copies = fewest = result["mim"]["switch_copies"]
    raise SizingError(f"sizing {cfg.name}: the read column and the MiM load do not agree on the switch copies "
                      f"({copies} and {result['mim']['switch_copies']})")


def mim_lines(load: dict[str, Any]) -> list[str]:
    sizes, predicted = load["sizes"], load["predicted"]
    return [f"mim_load {' '.join(f'{k}={v:g}' for k, v in sizes.items())}",
            f"least compute step {predicted['least_step_mv']['value']:.1f} mV at {predicted['least_step_mv']['where']}, "
            f"{predicted['least_step_mismatch_mv']['value']:.1f} mV less 3 sigma at "
            f"{predicted['least_step_mismatch_mv']['where']}",
            f"INL {predicted['inl_lsb']['value']:.3f} LSB at {predicted['inl_lsb']['where']}, "
            f"{predicted['inl_mismatch_lsb']['value']:.3f} LSB with 3 sigma at {predicted['inl_mismatch_lsb']['where']}, "
            f"RBL's lowest level {predicted['above_flip_v']['value'] * 1e3:.0f} mV over the flip level at "
            f"{predicted['above_flip_v']['where']}, {load['switch_copies']} switch copies"]


def write_lines(wdrv: dict[str, Any]) -> list[str]:
    sizes, timing, measured = wdrv["sizes"], wdrv["timing"], wdrv["measured"]
    return [f"zs_wdrv {' '.join(f'{k}={v:g}' for k, v in sizes.items())}",
            f"write margin {min(wdrv['predicted']['pulldown_rounds'][-1]['margin_v'].values()):.3f} V with the "
            f"driver's drop, flip {max(measured['flip_ns'].values()) * 1e3:.0f} ps on the schematic, "
            f"WWL pulse {timing['t_wwl_ns'] * 1e3:.0f} ps, write recovery {timing['t_wrec_ns'] * 1e3:.0f} ps"]


def column_lines(column: dict[str, Any]) -> list[str]:
    sizes, timing, predicted = column["sizes"], column["timing"], column["predicted"]
    energy = predicted["energy"]
    return [f"zs_column {' '.join(f'{k}={v:g}' for k, v in sizes.items())}",
            f"precharge restores in {predicted['restore_ns']['value']:.3f} ns at {predicted['restore_ns']['where']}, "
            f"t_se {timing['t_se_ns'] * 1e3:.0f} ps after {len(predicted['t_se_rounds'])} column runs, "
            f"t_rwl {timing['t_rwl_ns'] * 1e3:.0f} ps",
            f"read energy ratio {energy['worst']['value']:.3f} at {energy['worst']['where']} on the schematic "
            f"({'meets' if energy['met'] else 'misses'} the target {column['targets']['energy_ratio_target']:g})",
            *(f"read 0 wrong on the schematic at {name}, t_se {predicted['t_se_rounds'][-1]['t_se_ns'] * 1e3:.0f} ps: "
              f"{'; '.join(messages)}" for name, messages in predicted["t_se_rounds"][-1]["read0_wrong"].items())]
