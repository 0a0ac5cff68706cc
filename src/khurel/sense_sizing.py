"""Sense latch sizing."""

from __future__ import annotations

import hashlib
import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable, Iterable, Mapping

from scipy.stats import chi2

from . import ngspice
from . import spec as limits_file
from .cells import zs_column, zs_sense
from .measure import trip
from .predict import cell as predict
from .predict import column
from .predict import sense
from .sizing import Result, SizingError, reuse
from .tables import Tables

# Stop a latch search that has not met its window after this many steps
MAX_SENSE_STEPS = 12

# Keep a group's W/L within this factor of its first size while it grows, so that growing trades offset for
# area and leaves its strength about the same
LADDER_RATIO = 1.3

# Tune the bias with a coarser search (3.5 mV), which only has to rank the foot lengths
TUNING_HALVINGS = 7

# Share of the bias that the equal-input path must set at each trip condition: the swing needed with EQ tied to
# SE, less that with EQ held at VSS, over the former. The rest comes from the kick of SE and the unequal loads of
# the latch's nodes, which the layout's wiring and the slow corners erode: on the extracted col16 column at
# ss, 1.62 V, -40 C a latch whose path set almost none of its bias needed 12 mV, where its trip bench at tt
# gave about 40 mV.
PATH_SHARE = 0.5

# Foot lengths run at once while the bias is tuned, from the longest
TUNED_AT_ONCE = 2

# Groups that grow to cut the offset, with the devices in each
MATCHED = {"np": ("MN1", "MN2"), "pp": ("MP1", "MP2"), "dzs": ("MND", "MNM", "MNF"), "pass": ("MPI", "MPIB")}

# Groups that grow in width alone. A longer PMOS pair left the latch undecided near its metastable point for
# over 2 ns at tt, 1.62 V, -40 C (0.84/0.35 um pairs), and a longer pass device adds lag.
WIDTH_ONLY = ("pp", "pass")


@dataclass(frozen=True)
class Window:
    """The latch's trip window: bounds of the swing needed (mV), sigma count and sigma target.

    estimate is the greatest ratio of a sigma estimated from the rows' samples to the true sigma (at 97.5
    percent), by which the window check widens the predicted spread.
    """

    low_mv: float
    high_mv: float
    sigmas: float
    sigma_target_mv: float
    estimate: float = 1.0

    @property
    def centre_mv(self) -> float:
        return (self.low_mv + self.high_mv) / 2

    @property
    def band_mv(self) -> float:
        """How far the bias may sit from the centre with sigma at its target."""
        return (self.high_mv - self.low_mv) / 2 - self.sigmas * self.sigma_target_mv


def estimate_ratio(samples: int) -> float:
    """The 97.5th percentile of a sample sigma over the true sigma, for samples drawn from a normal spread."""
    if samples < 2:
        raise SizingError(f"a sigma needs two or more samples, not {samples}")
    return math.sqrt(chi2.ppf(0.975, samples - 1) / (samples - 1))


def row_samples(path: Path, name: str) -> int:
    """The sample count of one row of the specification's limits file."""
    samples = limits_file.rows(path, SizingError).get(name, {}).get("samples")
    if not isinstance(samples, int) or isinstance(samples, bool):
        raise SizingError(f"{path}: row {name} has no sample count")
    return samples


def trip_window(cfg, bounds: Mapping[str, float], samples: int = 0) -> Window:
    """The trip window of the limits, held against the greatest sigma that the rows' samples can report."""
    found = Window(bounds["read0_equal_inputs"], bounds["read1_swing_needed"], cfg.sizing["mismatch_sigmas"],
                   cfg.sizing["sense_sigma_mv"], estimate_ratio(samples) if samples else 1.0)
    if found.band_mv < 0:
        raise SizingError(f"configs/{cfg.name}.toml: sizing.sense_sigma_mv {found.sigma_target_mv:g} mV at "
                          f"{found.sigmas:g} sigma does not fit the window of {found.low_mv:g} to "
                          f"{found.high_mv:g} mV")
    return found


def window_check(spreads: Mapping[str, sense.Spread], window: Window) -> Result:
    """Bias less and plus the sigma count of the widened sigma inside the window, and sigma at most its target,
    at every condition.

    The value is the least margin in mV (negative when missed), where it lies, and the figures by condition.
    """
    rows = {}
    for name, found in spreads.items():
        low = found.bias_mv - window.sigmas * window.estimate * found.sigma_mv
        high = found.bias_mv + window.sigmas * window.estimate * found.sigma_mv
        rows[name] = {"bias_mv": found.bias_mv, "sigma_mv": found.sigma_mv, "low_mv": low, "high_mv": high,
                      "margin_mv": min(low - window.low_mv, window.high_mv - high,
                                       window.sigmas * (window.sigma_target_mv - found.sigma_mv))}
    if not rows:
        raise SizingError("the latch has no condition to be checked at")
    worst = min(rows, key=lambda name: rows[name]["margin_mv"])
    margin = rows[worst]["margin_mv"]
    return Result(margin >= 0, margin, worst, {"by_condition": rows})


def ladder(widths: Iterable[float], lengths: Iterable[float], start: tuple[float, float]) -> list[tuple[float, float]]:
    """Grid sizes at about the W/L of start, from start up by area."""
    ratio = start[0] / start[1]
    found = [(w, l) for w in widths for l in lengths
             if w * l >= start[0] * start[1] and ratio / LADDER_RATIO <= w / l <= ratio * LADDER_RATIO]
    return sorted(set(found) | {start}, key=lambda size: (size[0] * size[1], size))


def grown(sizes: dict[str, float], group: str, grid) -> dict[str, float] | None:
    """The next size of one group, or None at its end; the tail follows np, and the foot dzs.

    A group of WIDTH_ONLY widens at its length. The others step along the ladder of the grid's least device,
    so that their W/L stays near its own wherever the search starts.
    """
    width, length = sense.GROUPS[group]
    kind = "pmos" if group in ("pp", "pass") else "nmos"
    if group in WIDTH_ONLY:
        steps = [(w, sizes[length]) for w in grid[f"{kind}_w_um"] if w > sizes[width]]
    else:
        least = (grid[f"{kind}_w_um"][0], grid[f"{kind}_l_um"][0])
        area = sizes[width] * sizes[length]
        steps = [size for size in ladder(grid[f"{kind}_w_um"], grid[f"{kind}_l_um"], least)
                 if size[0] * size[1] > area * (1 + 1e-9)]
    if not steps:
        return None
    changed = dict(sizes, **{width: steps[0][0], length: steps[0][1]})
    if group == "np":
        changed["tail_w_um"] = changed["np_w_um"]
    if group == "dzs":
        changed["foot_w_um"] = changed["dzs_w_um"]
    return changed


def least_sense(grid, tables: Tables, window: Window) -> dict[str, float]:
    """The latch to start from: every device at the grid's least size but the NMOS pair.

    The NMOS pair starts at the least size of its ladder whose own pair sigma meets the sigma target, because
    it is the latch's input pair in the first instants after SE.
    """
    sizes = {}
    for _, model, *_, width, length in zs_sense.DEVICES:
        kind = "pmos" if model.startswith("pfet") else "nmos"
        sizes[width], sizes[length] = grid[f"{kind}_w_um"][0], grid[f"{kind}_l_um"][0]
    for w, l in ladder(grid["nmos_w_um"], grid["nmos_l_um"], (sizes["np_w_um"], sizes["np_l_um"])):
        sizes.update(np_w_um=w, np_l_um=l, tail_w_um=w)
        if tables.sigma_vt("nfet", w, l) * 1e3 <= window.sigma_target_mv:
            break
    return sizes


def search(start: dict[str, float], grid, window: Window, biases: Callable, spreads: Callable,
           steps: int | None = None, path_off: Callable | None = None) -> tuple[dict[str, float], Result,
                                                                                 list[dict[str, Any]]]:
    """Grow the latch from start until its trip window is met.

    biases(sets) gives each set's nominal swing needed (mV) by condition, spreads(sizes) each condition's
    sense.Spread, and path_off(sizes) the nominal swing needed with EQ held at VSS, the equal-input path off.
    Each step first tunes the foot's length to centre the bias, among the lengths at which the equal-input path
    sets at least PATH_SHARE of the bias at every condition. When no length brings the middle of the biases
    over the conditions within the window's band of its centre, the pass devices widen (a shorter lag of the
    outputs behind the inputs), the pull-down widens (a stronger pull-down) or the NMOS pair grows, whichever
    centres the biases best. Otherwise the group whose threshold spread adds most to sigma grows along its
    ladder; the span of the biases over the conditions is left to the window check. Returns the sizes, their
    window check and the steps taken.
    """
    def span(by_condition):
        return max(by_condition.values()) - min(by_condition.values())

    def middle(by_condition):
        return (max(by_condition.values()) + min(by_condition.values())) / 2

    def shortfall(by_condition, off):
        """How far (mV) the bias with the path off lies over the part of the bias that the path may leave."""
        if off is None:
            return 0.0
        return max(off[name] - (1 - PATH_SHARE) * bias for name, bias in by_condition.items())

    def distance(by_condition, off=None):
        """How far the bias lies from the centre at the farthest condition (mV); a bias that the path sets less
        than its share of lies beyond every bias that it does, by its shortfall."""
        centred = max(abs(bias - window.centre_mv) for bias in by_condition.values())
        short = shortfall(by_condition, off)
        return centred if short <= 0 else window.high_mv - window.low_mv + short

    def off_centre(by_condition, off=None):
        """How far the middle of the biases lies from the centre (mV), the part of distance that the foot can
        take away: the biases' own span, which the supply sets, is left to sigma."""
        return distance(by_condition, off) - span(by_condition) / 2

    def tuned(sizes):
        """The foot length that centres the bias best at its farthest condition, with its biases and path-off
        biases.

        A shorter foot strengthens the equal-input path and raises the bias at every condition, so the lengths
        are run from the longest, TUNED_AT_ONCE at a time, and the run stops at a length that meets the path's
        share with the middle of its biases at or over the centre: every shorter length lies further from it.
        """
        off = path_off(sizes) if path_off else None
        options = [dict(sizes, foot_w_um=sizes["dzs_w_um"], foot_l_um=length) for length in grid["nmos_l_um"]]
        order = sorted(range(len(options)), key=lambda index: -options[index]["foot_l_um"])
        found: dict[int, dict[str, float]] = {}
        for first in range(0, len(order), TUNED_AT_ONCE):
            chunk = order[first:first + TUNED_AT_ONCE]
            found.update(zip(chunk, biases([options[index] for index in chunk])))
            if any(shortfall(found[index], off) <= 0 and middle(found[index]) >= window.centre_mv
                   for index in chunk):
                break
        gaps = {index: distance(bias, off) for index, bias in found.items()}
        pick = min(gaps, key=lambda index: (gaps[index], index))
        return options[pick], found[pick], off

    sizes = dict(start)
    history: list[dict[str, Any]] = []
    best: Result | None = None
    for _ in range(steps or MAX_SENSE_STEPS):
        # Keep the foot while it still centres the bias, else tune its length
        bias = biases([sizes])[0] if history else None
        off = path_off(sizes) if path_off and bias is not None else None
        if bias is not None and off_centre(bias, off) <= window.band_mv:
            offset = off_centre(bias, off)
        else:
            sizes, bias, off = tuned(sizes)
            offset = off_centre(bias, off)
        step: dict[str, Any] = {"sizes": dict(sizes), "bias_mv": bias}
        if off is not None:
            step["path_off_mv"] = off
        history.append(step)

        # Widen the pass devices or the pull-down, or grow the NMOS pair, when no foot centres the biases
        if offset > window.band_mv:
            tries = {"pass": grown(sizes, "pass", grid)}
            wider = [w for w in grid["nmos_w_um"] if w > sizes["dzs_w_um"]]
            tries["dzs_width"] = dict(sizes, dzs_w_um=wider[0], foot_w_um=wider[0]) if wider else None
            tries["np"] = grown(sizes, "np", grid)
            results = {group: tuned(candidate) for group, candidate in tries.items() if candidate is not None}
            # Break a tie, as between two latches that never read a 1, by the side the bias lies on
            high = middle(bias) > window.centre_mv
            gaps = {name: off_centre(found, found_off) for name, (_, found, found_off) in results.items()}
            group = min(results, key=lambda name: (gaps[name], (name == "pass") != high), default=None)
            if group is None:
                break
            step["grew"] = group
            sizes = results[group][0]
            continue

        # Check the window, else grow the largest contributor that can still grow
        spread = spreads(sizes)
        result = window_check(spread, window)
        step["window"] = {"passed": result.passed, "margin_mv": result.value, "where": result.where,
                          "sigma_mv": {name: found.sigma_mv for name, found in spread.items()}}
        if best is None or result.value > best.value:
            best = result
        if result.passed:
            return sizes, result, history
        shares = {}
        for group, devices in MATCHED.items():
            variance = max(sum(found.slopes_mv.get(device, 0.0) ** 2 for device in devices)
                           for found in spread.values())
            shares[group] = variance if math.isfinite(variance) else math.inf
        following = None
        for group in sorted(shares, key=shares.get, reverse=True):
            following = grown(sizes, group, grid)
            if following is not None:
                step["grew"] = group
                break
        if following is None:
            break
        sizes = following
    # Print the steps taken, to show where the search went
    margin = f"its best margin {best.value:.1f} mV at {best.where}" if best else "no step centred the bias"
    for index, step in enumerate(history):
        print(f"size: latch step {index}: bias {step['bias_mv']} mV, window {step.get('window')}, grew "
              f"{step.get('grew')}, sizes {step['sizes']}", file=sys.stderr)
    raise SizingError(f"no latch of the grid met the trip window of {window.low_mv:g} to {window.high_mv:g} mV "
                      f"with sigma at most {window.sigma_target_mv:g} mV after {len(history)} steps; {margin}")


def search_key(cfg, tables: Tables, bench: Mapping[str, float], window: Window) -> str:
    """A digest of everything the latch search reads: configuration, specification, tables, bench and sources."""
    digest = hashlib.sha256()
    for path in (cfg.path, Path("signoff", f"{cfg.name}.limits.toml"), tables.folder / "index.json",
                 Path(__file__), Path(sense.__file__), Path(zs_sense.__file__), Path(trip.__file__),
                 Path(ngspice.__file__)):
        digest.update(Path(path).read_bytes())
    digest.update(json.dumps([bench, vars(window), str(cfg.pdk_dir)], sort_keys=True).encode())
    return digest.hexdigest()


def conditions(cfg) -> list[predict.Condition]:
    """The latch's conditions: tt at both supply edges and both temperature edges, where the specification binds
    the two trip figures. The latch's bias rises with the supply, and its offset has its own spread at each."""
    return [predict.Condition("tt", vdd, temp)
            for vdd in sorted({cfg.supply["vdd_min_v"], cfg.supply["vdd_max_v"]})
            for temp in sorted({cfg.temperature["temp_min_c"], cfg.temperature["temp_max_c"]})]


def current_conditions(cfg) -> list[predict.Condition]:
    """Where the trip bench's read current is taken: tt at the lowest supply and both temperature edges."""
    return [condition for condition in conditions(cfg) if condition.vdd == cfg.supply["vdd_min_v"]]


def bench(cfg, tables: Tables, cell_sizes: Mapping[str, float], side: Mapping[str, float]) -> dict[str, float]:
    """The trip bench's numbers: the column's side of it, the sized cell's greatest read current at tt, the
    lowest supply and both temperature edges, the column's control drivers, and the wire that the column adds to
    SE and the latch nodes."""
    currents = [predict.read_current_a(predict.Cell.from_tables(tables, cell_sizes, c))
                for c in current_conditions(cfg)]
    n_w, p_w = zs_column.DRIVERS["control"]
    return {**side, "i_cell_ua": round(max(currents) * 1e6, 3), "drv_n_w_um": n_w, "drv_p_w_um": p_w,
            "se_wire_ff": column.WIRE_FF["SE"], "out_wire_ff": column.WIRE_FF["SA_OUT"],
            "outb_wire_ff": column.WIRE_FF["SA_OUTB"]}


def size(cfg, tables: Tables, bench_: Mapping[str, float], window: Window, folder: Path) -> dict[str, Any]:
    """Size zs_sense on its trip bench at the trip rows' conditions and return its record entry.

    A search whose inputs are unchanged is read back from folder/search.json instead of run again, so that a
    planted fault that leaves the latch's inputs alone does not repeat it.
    """
    return reuse(Path(folder) / "search.json", search_key(cfg, tables, bench_, window), "latch search",
                 lambda: _search(cfg, tables, window, dict(bench_), conditions(cfg), cfg.supply["vdd_min_v"], folder))


def recheck(cfg, latch: Mapping[str, Any], bench_: Mapping[str, float], window: Window,
            folder: Path) -> dict[str, Any] | None:
    """The latch's entry on another trip bench, the column's own once it is sized: the nominal bias is run again
    there and held with the searched sigma against the window. None when the window is missed there."""
    if dict(bench_) == dict(latch["bench"]):
        return dict(latch)
    where = conditions(cfg)
    found = sense.swings_mv(cfg, [(latch["sizes"], bench_, condition, {}) for condition in where], Path(folder))
    spreads = {condition.name: sense.Spread(bias, latch["by_condition"][condition.name]["sigma_mv"])
               for condition, bias in zip(where, found)}
    result = window_check(spreads, window)
    if not result.passed:
        return None
    return dict(latch, bench=dict(bench_), by_condition=result.detail["by_condition"],
                worst={"margin_mv": result.value, "where": result.where},
                searched={"bench": latch["bench"], "by_condition": latch["by_condition"], "worst": latch["worst"]})


def _search(cfg, tables: Tables, window: Window, bench, where, low, folder: Path) -> dict[str, Any]:
    """Run the latch search and return the latch's record entry."""
    runs = itertools.count()

    def biases(sets):
        cases = [(sizes, bench, condition, {}) for sizes in sets for condition in where]
        found = iter(sense.swings_mv(cfg, cases, folder / f"bias{next(runs):02d}", TUNING_HALVINGS))
        return [{condition.name: next(found) for condition in where} for _ in sets]

    def spreads(sizes):
        return sense.spread(cfg, tables, sizes, bench, where, folder / f"spread{next(runs):02d}")

    def path_off(sizes):
        found = sense.swings_mv(cfg, [(sizes, bench, condition, {}) for condition in where],
                                folder / f"off{next(runs):02d}", TUNING_HALVINGS, eq="vss")
        return {condition.name: bias for condition, bias in zip(where, found)}

    sizes, result, history = search(least_sense(cfg.grid, tables, window), cfg.grid, window, biases, spreads,
                                    path_off=path_off)
    return {
        "sizes": sizes,
        "bench": bench,
        "window": {"low_mv": window.low_mv, "high_mv": window.high_mv, "sigmas": window.sigmas,
                   "sigma_target_mv": window.sigma_target_mv, "estimate_ratio": window.estimate},
        "worst": {"margin_mv": result.value, "where": result.where},
        "by_condition": result.detail["by_condition"],
        "decision_energy_fj": sense.decision_energy_fj(tables, sizes, low),
        "steps": history,
    }
