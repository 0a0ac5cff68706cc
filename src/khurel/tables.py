"""Device tables."""

from __future__ import annotations

import argparse
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path
from typing import Any, Iterable

import numpy as np

from . import config, ngspice
from .predict import headroom

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
QUANTITIES = ("id", "gm", "gds", "vth", "cgg")
UNITS = {"id": "A", "gm": "S", "gds": "S", "vth": "V", "cgg": "F"}

# Passive corners by the kit's library section that sets them (res and cap at the same level)
PASSIVE_SECTIONS = {"low": "ll", "nom": "tt", "high": "hh"}

# Library section of the mismatch runs
MISMATCH_SECTION = "tt_mm"

# Bump when the files' layout changes
FORMAT = 1

# Iteration counts of every run
OPTIONS = ".options itl1=500 itl2=200 itl6=100"

# Frequency of the passive measurements, low enough that res_high_po's parasitic capacitance is negligible
PASSIVE_HZ = 1e3

VECTOR = re.compile(r"@m\.x(\d+)\.m\w+\[(\w+)\]")


class TableError(RuntimeError):
    """A table that can't answer, named by its file or by the point asked for."""


# Build the tables

def plan(cfg) -> dict[str, Any]:
    """Return what the tables of this configuration are made from."""
    grid = dict(cfg.grid)
    kit = config.KITS[cfg.kit]

    # Sweep past the kit's highest supply and bias the pairs at its nominal one, so that every configuration of
    # the same grid and sigma count shares the tables
    sources = [Path(__file__), Path(ngspice.__file__), Path(headroom.__file__)]
    return {
        "format": FORMAT,
        "pdk": f"$PDK_ROOT/{cfg.pdk_dir.name}",
        "grid": {key: list(value) if isinstance(value, tuple) else value for key, value in grid.items()},
        "temps": [cfg.temperature[key] for key in ("temp_min_c", "temp_nom_c", "temp_max_c")],
        "vdd_nom_v": kit["vdd_nom_v"],
        "vdd_top_v": kit["limits"]["vdd_v"][1],
        "sigmas": cfg.sizing["mismatch_sigmas"],
        "sources": hashlib.sha256(b"".join(path.read_bytes() for path in sources)).hexdigest(),
    }


def bias_axis(top_v: float, step: float) -> list[float]:
    """Gate and drain values from 0 in steps of step, up to the first at or above top_v."""
    count = math.ceil(top_v / step - 1e-9)
    return [round(step * index, 9) for index in range(count + 1)]


def largest_single_sigma(mismatch: dict[str, np.ndarray], widths: list[float], lengths: list[float],
                         grid: dict[str, Any]) -> dict[str, Any]:
    """Return the largest single-device threshold sigma (V) that the sizer can meet on the grid, and where.

    The sizer takes sigma at grid sizes only, from the pair sigmas as the reader interpolates them. A size
    outside the measured mismatch sizes stops the reader, so it shifts nothing and is left out here.
    """
    best = None
    for device in DEVICES:
        kind = "nmos" if device == "nfet" else "pmos"
        for w, l in itertools.product(grid[f"{kind}_w_um"], grid[f"{kind}_l_um"]):
            if not (widths[0] <= w <= widths[-1] and lengths[0] <= l <= lengths[-1]):
                continue
            pair = coefficient(mismatch, widths, lengths, device, w, l, 0, f"mismatch {device}") / math.sqrt(w * l)
            single = pair / math.sqrt(2)
            if best is None or single > best["single_sigma_v"]:
                best = {"single_sigma_v": single, "device": device, "w": w, "l": l}
    if best is None:
        raise TableError("mismatch: no size of the grid lies inside the measured mismatch sizes")
    return best


def _temp_name(temp: float) -> str:
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def _header(title: str, pdk: str, section: str, temp: float, seed: int) -> list[str]:
    return [f"* {title}", *ngspice.model_lines(Path(os.path.expandvars(pdk)), section), f".option seed={seed}", OPTIONS,
            f".temp {temp:g}"]


def iv_deck(device: str, corner: str, temp: float, the_plan: dict[str, Any]) -> str:
    """Sweep every width, length and source-bulk bias of one device over gate and drain voltage."""
    grid = the_plan["grid"]
    kind = "nmos" if device == "nfet" else "pmos"
    sign = 1 if device == "nfet" else -1
    bias = the_plan["bias_v"]
    step = bias[1] - bias[0]
    lines = _header(f"device table: {DEVICES[device]} at {corner}, {temp:g} C", the_plan["pdk"], corner, temp, 1)

    # Drive the shared gate and drain, and one bulk node for each source-bulk bias
    lines += ["vg g 0 0", "vd d 0 0"]
    lines += [f"vb{index} b{index} 0 {-sign * vsb:g}" for index, vsb in enumerate(grid["vsb_v"])]

    # Place one device for each width, length and bias, sources grounded
    saves = ["v(g)", "v(d)"]
    number = 0
    for width in grid[f"{kind}_w_um"]:
        for length in grid[f"{kind}_l_um"]:
            for index in range(len(grid["vsb_v"])):
                lines.append(f"x{number} d g 0 b{index} {DEVICES[device]} w={width:g} l={length:g}")
                model = f"@m.x{number}.m{DEVICES[device]}"
                saves += [f"{model}[{name}]" for name in ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")]
                number += 1
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]

    # Sweep drain inside gate
    lines.append(f".dc vd 0 {sign * bias[-1]:g} {sign * step:g} vg 0 {sign * bias[-1]:g} {sign * step:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _by_instance(vectors: dict[str, np.ndarray], deck: str) -> dict[tuple[int, str], np.ndarray]:
    found = {}
    for name, wave in vectors.items():
        match = VECTOR.search(name)
        if match:
            found[int(match[1]), match[2]] = np.real(wave)
    if not found:
        raise TableError(f"{deck}: no device vectors in the run's output")
    return found


def iv_reduce(device: str, the_plan: dict[str, Any], deck: str, vectors: dict[str, np.ndarray]) -> np.ndarray:
    """Turn one sweep into an array (quantity, w, l, vsb, vgs, vds) of magnitudes."""
    grid = the_plan["grid"]
    kind = "nmos" if device == "nfet" else "pmos"
    bias = np.array(the_plan["bias_v"])
    count = len(bias)
    shape = (len(grid[f"{kind}_w_um"]), len(grid[f"{kind}_l_um"]), len(grid["vsb_v"]))
    found = _by_instance(vectors, deck)

    # Check the sweep order against the bias axis
    gate = _vector(vectors, "v(g)", deck)
    drain = _vector(vectors, "v(d)", deck)
    if gate.size != count * count or drain.size != count * count:
        raise TableError(f"{deck}: sweep has {gate.size} points, expected {count * count}")
    expected_gate, expected_drain = np.meshgrid(bias, bias, indexing="ij")
    if (not np.allclose(np.abs(gate.reshape(count, count)), expected_gate, atol=1e-6)
            or not np.allclose(np.abs(drain.reshape(count, count)), expected_drain, atol=1e-6)):
        raise TableError(f"{deck}: gate and drain sweeps are not in the table's order")

    # Gather each quantity; the gate capacitance adds the overlap terms to BSIM4's intrinsic cgg
    table = np.empty((len(QUANTITIES),) + shape + (count, count), dtype=np.float32)
    for number, (w_index, l_index, b_index) in enumerate(itertools.product(*map(range, shape))):
        def get(name):
            wave = found.get((number, name))
            if wave is None or wave.size != count * count:
                raise TableError(f"{deck}: vector {name} of x{number} missing or short")
            return wave.reshape(count, count)
        values = {
            "id": np.abs(get("id")),
            "gm": get("gm"),
            "gds": get("gds"),
            "vth": np.abs(get("vth")),
            "cgg": get("cgg") + get("cgso") + get("cgdo") + get("cgbo"),
        }
        for q_index, name in enumerate(QUANTITIES):
            table[(q_index, w_index, l_index, b_index)] = values[name]
    if not np.all(np.isfinite(table)):
        raise TableError(f"{deck}: a value is not finite")
    return table


def _vector(vectors: dict[str, np.ndarray], name: str, deck: str) -> np.ndarray:
    for key, wave in vectors.items():
        if key.lower() == name:
            return np.real(wave)
    raise TableError(f"{deck}: vector {name} missing")


def mismatch_deck(device: str, width: float, length: float, pairs: int, seed: int, the_plan: dict[str, Any],
                  temp: float) -> str:
    """Place pairs of one size under the kit's mismatch models, biased at the nominal supply."""
    sign = 1 if device == "nfet" else -1
    vdd = the_plan["vdd_nom_v"]
    lines = _header(f"mismatch pairs: {DEVICES[device]} w={width:g} l={length:g}", the_plan["pdk"],
                    MISMATCH_SECTION, temp, seed)
    lines += [f"vg g 0 {sign * vdd:g}", f"vd d 0 {sign * vdd:g}"]
    saves = []
    for number in range(2 * pairs):
        lines.append(f"x{number} d g 0 0 {DEVICES[device]} w={width:g} l={length:g}")
        saves += [f"@m.x{number}.m{DEVICES[device]}[id]", f"@m.x{number}.m{DEVICES[device]}[vth]"]
    lines += [".save " + " ".join(saves[start:start + 10]) for start in range(0, len(saves), 10)]
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_reduce(pairs: int, deck: str, vectors: dict[str, np.ndarray]) -> np.ndarray:
    """Return (vth, id) magnitudes of every device, pair members next to each other."""
    found = _by_instance(vectors, deck)
    samples = np.empty((2, 2 * pairs))
    for number in range(2 * pairs):
        for row, name in enumerate(("vth", "id")):
            wave = found.get((number, name))
            if wave is None or wave.size != 1:
                raise TableError(f"{deck}: vector {name} of x{number} missing")
            samples[row, number] = abs(wave[0])
    return samples


def pair_sigmas(samples: np.ndarray) -> tuple[float, float]:
    """Return the standard deviations of the pair differences of threshold (V) and relative current."""
    vth, current = samples
    if vth.size < 4 or vth.size % 2:
        raise TableError(f"mismatch samples: {vth.size} devices do not make two or more pairs")
    delta_vth = vth[0::2] - vth[1::2]
    delta_current = (current[0::2] - current[1::2]) / (0.5 * (current[0::2] + current[1::2]))
    return float(np.std(delta_vth, ddof=1)), float(np.std(delta_current, ddof=1))


def pelgrom_fit(widths: Iterable[float], lengths: Iterable[float], sigmas: Iterable[float]) -> tuple[float, float]:
    """Fit sigma = A / sqrt(W L) through the origin; return A and the rms relative residual."""
    area = np.array([w * l for w, l in zip(widths, lengths)], dtype=float)
    sigma = np.asarray(list(sigmas), dtype=float)
    if area.size < 2 or area.size != sigma.size or not np.all(area > 0) or not np.all(np.isfinite(sigma)):
        raise TableError("Pelgrom fit: needs two or more sizes with positive area and finite sigma")
    x = 1 / np.sqrt(area)
    slope = float(np.sum(x * sigma) / np.sum(x * x))
    residual = float(np.sqrt(np.mean((slope * x / sigma - 1) ** 2)))
    return slope, residual


def geometry_fit(widths: Iterable[float], lengths: Iterable[float], sigmas: Iterable[float]) -> tuple[list[float], float]:
    """Fit A = sigma sqrt(W L) as A0 + a/L + b/W + c/(W L); return [A0, a, b, c] and the rms relative residual.

    The kit scales the NMOS threshold mismatch by factors in 1/L, 1/W and 1/(W L), so that A_VT of a minimum
    device is about four times that of a large one and no single coefficient describes both.
    """
    width = np.asarray(list(widths), dtype=float)
    length = np.asarray(list(lengths), dtype=float)
    sigma = np.asarray(list(sigmas), dtype=float)
    if (width.size != length.size or width.size != sigma.size or len(set(width)) < 2 or len(set(length)) < 2
            or width.size < 4 or not np.all(width > 0) or not np.all(length > 0)
            or not np.all(np.isfinite(sigma)) or not np.all(sigma > 0)):
        raise TableError("geometry fit: needs four or more sizes over two or more widths and lengths, "
                         "with positive sizes and sigmas")
    coefficient = sigma * np.sqrt(width * length)

    # Weight by 1/A so that the fit minimizes relative error
    basis = np.stack([np.ones_like(width), 1 / length, 1 / width, 1 / (width * length)], axis=1)
    terms, *_ = np.linalg.lstsq(basis / coefficient[:, None], np.ones_like(coefficient), rcond=None)
    residual = float(np.sqrt(np.mean((basis @ terms / coefficient - 1) ** 2)))
    return [float(term) for term in terms], residual


def geometry_value(terms: list[float], w: float, l: float) -> float:
    """Evaluate A0 + a/L + b/W + c/(W L)."""
    return terms[0] + terms[1] / l + terms[2] / w + terms[3] / (w * l)


def passive_deck(level: str, temp: float, the_plan: dict[str, Any]) -> str:
    """Drive MiM squares and res_high_po strips with AC sources at one corner and temperature."""
    grid = the_plan["grid"]
    lines = _header(f"passive table: res and cap {level}, {temp:g} C", the_plan["pdk"], PASSIVE_SECTIONS[level], temp, 1)
    for index, side in enumerate(grid["mim_side_um"]):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    for index, (width, length) in enumerate(itertools.product(grid["res_w_um"], grid["res_l_um"])):
        lines += [f"vr{index} r{index} 0 dc 0 ac 1",
                  f"xr{index} r{index} 0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g}"]
    lines += [f".ac lin 1 {PASSIVE_HZ:g} {PASSIVE_HZ:g}", ".end"]
    return "\n".join(lines) + "\n"


def passive_reduce(the_plan: dict[str, Any], deck: str, vectors: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Return the MiM capacitances (F) and the res_high_po resistances (ohm, width by length)."""
    grid = the_plan["grid"]
    currents = {key.lower(): wave for key, wave in vectors.items()}

    def current(name):
        wave = currents.get(f"i({name})")
        if wave is None or wave.size != 1:
            raise TableError(f"{deck}: current of {name} missing")
        # Take the current into the device, which the source's own current opposes
        return -complex(wave[0])

    omega = 2 * math.pi * PASSIVE_HZ
    caps = np.array([current(f"vc{index}").imag / omega for index in range(len(grid["mim_side_um"]))])
    count = len(grid["res_w_um"]) * len(grid["res_l_um"])
    res = np.array([1 / current(f"vr{index}").real for index in range(count)])
    res = res.reshape(len(grid["res_w_um"]), len(grid["res_l_um"]))
    if not (np.all(caps > 0) and np.all(res > 0)):
        raise TableError(f"{deck}: a capacitance or resistance is not positive")
    return caps, res


def mim_fit(sides: Iterable[float], caps: Iterable[float]) -> tuple[float, float]:
    """Fit C = Ca (s + dw)^2 over squares of side s; return Ca (F/um2) and dw (um)."""
    side = np.asarray(list(sides), dtype=float)
    root = np.sqrt(np.asarray(list(caps), dtype=float))
    if side.size < 2 or side.size != root.size:
        raise TableError("MiM fit: needs two or more squares")
    slope, intercept = np.polyfit(side, root, 1)
    return float(slope ** 2), float(intercept / slope)


def res_fit(lengths: Iterable[float], values: Iterable[float]) -> tuple[float, float]:
    """Fit R = r L + R_end over lengths; return r (ohm/um) and R_end (ohm)."""
    length = np.asarray(list(lengths), dtype=float)
    value = np.asarray(list(values), dtype=float)
    if length.size < 2 or length.size != value.size:
        raise TableError("res_high_po fit: needs two or more lengths")
    slope, intercept = np.polyfit(length, value, 1)
    return float(slope), float(intercept)


def build(cfg, build_dir: Path) -> Iterable[str]:
    """Build every table of the configuration's grid under build/tables, unless they are current."""
    folder = Path(build_dir).parent / "tables"
    the_plan = plan(cfg)
    if _current(folder, the_plan):
        yield f"{folder} is current for this grid; nothing run"
        return

    work = folder.with_name("tables.new")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    runs = work / "runs"
    grid = the_plan["grid"]
    temps = the_plan["temps"]
    count = 2 * len(CORNERS) * len(temps) + 2 * len(grid["mismatch_w_um"]) * len(grid["mismatch_l_um"]) \
        + len(PASSIVE_SECTIONS) * len(temps)
    yield f"running {count} ngspice runs on {ngspice.workers()} workers in {runs}"

    # Run the mismatch pairs first, because their sigmas set how far the sweeps reach. Their seeds follow the
    # sweeps' run count, as when the pairs ran after the sweeps, so that the measured sigmas stay the same.
    jobs: list[ngspice.Job] = []
    sizes = list(itertools.product(grid["mismatch_w_um"], grid["mismatch_l_um"]))
    first_seed = 2 * len(CORNERS) * len(temps) + 1
    for device in DEVICES:
        for width, length in sizes:
            seed = first_seed + len(jobs)
            name = f"mismatch-{device}-w{width:g}-l{length:g}"
            deck = mismatch_deck(device, width, length, grid["mismatch_pairs"], seed, the_plan, cfg.temperature["temp_nom_c"])
            jobs.append(ngspice.Job(runs / name, deck))
    results = iter(ngspice.run_all(jobs, keep_raw=False, reduce=lambda job, vectors: mismatch_reduce(
        grid["mismatch_pairs"], str(job.folder), vectors)))
    mismatch: dict[str, np.ndarray] = {}
    for device in DEVICES:
        samples = np.stack([next(results) for _ in sizes])
        mismatch[f"{device}_samples"] = samples
        mismatch[f"{device}_sigma"] = np.array([pair_sigmas(item) for item in samples])
    mismatch["w"] = np.array([s[0] for s in sizes])
    mismatch["l"] = np.array([s[1] for s in sizes])

    # Reach past the top supply by the largest threshold shift of the sizer
    reach = largest_single_sigma(mismatch, grid["mismatch_w_um"], grid["mismatch_l_um"], grid)
    reach["vdd_top_v"], reach["sigmas"] = the_plan["vdd_top_v"], the_plan["sigmas"]
    reach["gate_reach_v"] = headroom.gate_reach_v(the_plan["vdd_top_v"], reach["single_sigma_v"], the_plan["sigmas"])
    sweep = dict(the_plan, bias_v=bias_axis(reach["gate_reach_v"], grid["bias_step_v"]))
    yield (f"sweeps reach {sweep['bias_v'][-1]:g} V: {reach['vdd_top_v']:g} V and {reach['sigmas']:g} sigma of "
           f"{reach['single_sigma_v'] * 1e3:.1f} mV ({reach['device']} {reach['w']:g}/{reach['l']:g} um)")

    # Run the sweeps and the passives, reducing each in its worker
    jobs = []
    reducers: dict[Path, Any] = {}
    for device in DEVICES:
        for corner in CORNERS:
            for temp in temps:
                name = f"iv-{device}-{corner}-{_temp_name(temp)}"
                jobs.append(ngspice.Job(runs / name, iv_deck(device, corner, temp, sweep)))
                reducers[runs / name] = lambda job, vectors, device=device: iv_reduce(device, sweep, str(job.folder),
                                                                                     vectors)
    for level in PASSIVE_SECTIONS:
        for temp in temps:
            name = f"passive-{level}-{_temp_name(temp)}"
            jobs.append(ngspice.Job(runs / name, passive_deck(level, temp, the_plan)))
            reducers[runs / name] = lambda job, vectors: passive_reduce(the_plan, str(job.folder), vectors)
    results = iter(ngspice.run_all(jobs, reduce=lambda job, vectors: reducers[job.folder](job, vectors),
                                   keep_raw=False))

    # Write the sweeps
    index: dict[str, Any] = {"plan": the_plan, "made_by": f"khurel tables {cfg.path}", "runs": count,
                             "bias_reach": reach, "iv": {}}
    for device in DEVICES:
        kind = "nmos" if device == "nfet" else "pmos"
        parts = [[next(results) for _ in temps] for _ in CORNERS]
        array = np.stack([np.stack(row) for row in parts])
        axes = {"corner": list(CORNERS), "temp": temps, "quantity": list(QUANTITIES), "w": grid[f"{kind}_w_um"],
                "l": grid[f"{kind}_l_um"], "vsb": grid["vsb_v"], "vgs": sweep["bias_v"], "vds": sweep["bias_v"]}
        index["iv"][device] = write_array(work, f"iv-{device}.npy", array, axes)

    # Write the mismatch pairs and their fits
    fits = {}
    for device in DEVICES:
        sigmas = mismatch[f"{device}_sigma"]
        widths, lengths = [s[0] for s in sizes], [s[1] for s in sizes]
        fits[device] = {}
        for column, name in ((0, "a_vt"), (1, "a_id")):
            terms, residual = geometry_fit(widths, lengths, sigmas[:, column])
            line, line_residual = pelgrom_fit(widths, lengths, sigmas[:, column])
            fits[device].update({f"{name}_terms": terms, f"{name}_residual": residual, f"{name}_line": line,
                                 f"{name}_line_residual": line_residual})
    index["mismatch"] = write_arrays(work, "mismatch.npz", mismatch)
    index["mismatch"].update({"pairs": grid["mismatch_pairs"], "temp": cfg.temperature["temp_nom_c"],
                              "bias_v": the_plan["vdd_nom_v"], "section": MISMATCH_SECTION, "fit": fits,
                              "widths": grid["mismatch_w_um"], "lengths": grid["mismatch_l_um"]})

    # Write the passives and their fits
    caps = np.empty((len(PASSIVE_SECTIONS), len(temps), len(grid["mim_side_um"])))
    res = np.empty((len(PASSIVE_SECTIONS), len(temps), len(grid["res_w_um"]), len(grid["res_l_um"])))
    for level_index, temp_index in itertools.product(range(len(PASSIVE_SECTIONS)), range(len(temps))):
        caps[level_index, temp_index], res[level_index, temp_index] = next(results)
    index["passives"] = write_arrays(work, "passives.npz", {"mim": caps, "res": res})
    index["passives"].update({"corner": list(PASSIVE_SECTIONS), "temp": temps, "mim_side_um": grid["mim_side_um"],
                              "res_w_um": grid["res_w_um"], "res_l_um": grid["res_l_um"]})

    # Swap the new tables in, index last
    (work / "index.json").write_text(json.dumps(index, indent=1) + "\n")
    if folder.exists():
        shutil.rmtree(folder)
    work.rename(folder)
    for device, fit in fits.items():
        large, small = (geometry_value(fit["a_vt_terms"], w, l) for w, l in (sizes[-1], sizes[0]))
        yield (f"{device} A_VT {small * 1e3:.2f} mV um at {sizes[0][0]:g}/{sizes[0][1]:g} um to {large * 1e3:.2f} at "
               f"{sizes[-1][0]:g}/{sizes[-1][1]:g} um, fit rms residual {fit['a_vt_residual']:.1%}; "
               f"one coefficient {fit['a_vt_line'] * 1e3:.2f} mV um would leave {fit['a_vt_line_residual']:.0%}")
    yield f"written {folder}"


def _current(folder: Path, the_plan: dict[str, Any]) -> bool:
    try:
        index = json.loads((folder / "index.json").read_text())
        Tables(folder)
    except (OSError, ValueError, TableError):
        return False
    return index.get("plan") == the_plan


def _digest(path: Path) -> str:
    hasher = hashlib.sha256()
    with path.open("rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            hasher.update(block)
    return hasher.hexdigest()


def write_array(folder: Path, name: str, array: np.ndarray, axes: dict[str, list]) -> dict[str, Any]:
    np.save(folder / name, array, allow_pickle=False)
    return {"file": name, "sha256": _digest(folder / name), "shape": list(array.shape), "axes": axes,
            "units": UNITS}


def write_arrays(folder: Path, name: str, arrays: dict[str, np.ndarray]) -> dict[str, Any]:
    np.savez(folder / name, **arrays)
    return {"file": name, "sha256": _digest(folder / name)}


# Read the tables

def bracket(grid: list[float], value: float, axis: str, where: str) -> tuple[int, int, float]:
    """Find the grid interval that holds value; a value outside the grid raises TableError."""
    low, high = grid[0], grid[-1]
    tolerance = 1e-9 * max(1.0, abs(high - low))
    if not low - tolerance <= value <= high + tolerance:
        raise TableError(f"{where}: {axis} = {value:g} is outside the table ({low:g} to {high:g})")
    if len(grid) == 1:
        return 0, 0, 0.0
    value = min(max(value, low), high)
    lower = int(np.searchsorted(grid, value, side="right")) - 1
    lower = min(max(lower, 0), len(grid) - 2)
    fraction = (value - grid[lower]) / (grid[lower + 1] - grid[lower])
    return lower, lower + 1, fraction


def coefficient(mismatch: dict[str, np.ndarray], widths: list[float], lengths: list[float], device: str, w: float,
                l: float, column: int, where: str) -> float:
    """Return a pair mismatch coefficient (sigma sqrt(W L)) of one device at w and l, between the measured sizes."""
    bracket(widths, w, "w", where)
    bracket(lengths, l, "l", where)

    # Place each measured coefficient on a grid of 1/L and 1/W
    inverse_l = sorted(1 / value for value in lengths)
    inverse_w = sorted(1 / value for value in widths)
    grid = np.full((len(inverse_l), len(inverse_w)), np.nan)
    sigma = mismatch[f"{device}_sigma"][:, column]
    for width, length, value in zip(mismatch["w"], mismatch["l"], sigma):
        row = int(np.argmin(np.abs(np.array(inverse_l) - 1 / length)))
        col = int(np.argmin(np.abs(np.array(inverse_w) - 1 / width)))
        grid[row, col] = value * math.sqrt(width * length)
    if np.isnan(grid).any():
        raise TableError(f"{where}: garbled mismatch table (a size of the grid was not measured)")

    # Interpolate bilinearly, the local form of the fit A0 + a/L + b/W + c/(WL)
    return interpolate(grid, [("1/l", inverse_l), ("1/w", inverse_w)], [1 / l, 1 / w], where)


def interpolate(values: np.ndarray, axes: list[tuple[str, list[float]]], point: list[float], where: str) -> Any:
    """Interpolate values linearly on their leading dimensions, which follow axes, at point.

    Returns a float when axes cover every dimension, else an array of the dimensions left over.
    """
    brackets = [bracket(grid, value, name, where) for (name, grid), value in zip(axes, point)]
    total: Any = 0.0
    for choice in itertools.product((0, 1), repeat=len(brackets)):
        weight = 1.0
        index = []
        for (lower, upper, fraction), pick in zip(brackets, choice):
            weight *= fraction if pick else 1 - fraction
            index.append(upper if pick else lower)
        if weight:
            total = total + weight * np.asarray(values[tuple(index)], dtype=float)
    return float(total) if np.ndim(total) == 0 else total


def _brackets(grid: np.ndarray, values: np.ndarray, axis: str, where: str,
              step: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Find the lower grid index and fraction of every value; any value outside the grid raises TableError.

    A grid of even step is indexed by arithmetic, the rest by search.
    """
    low, high = grid[0], grid[-1]
    tolerance = 1e-9 * max(1.0, abs(high - low))
    if not (np.all(values >= low - tolerance) and np.all(values <= high + tolerance)):
        outside = ~((values >= low - tolerance) & (values <= high + tolerance))
        bad = float(values[outside].flat[0])
        raise TableError(f"{where}: {axis} = {bad:g} is outside the table ({low:g} to {high:g})")
    values = np.clip(values, low, high)
    if step:
        lower = np.minimum(((values - low) / step).astype(np.intp), len(grid) - 2)
    else:
        lower = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
    return lower, (values - grid[lower]) / (grid[lower + 1] - grid[lower])


def _even_step(grid: np.ndarray) -> float | None:
    steps = np.diff(grid)
    return float(steps[0]) if np.allclose(steps, steps[0], rtol=1e-6, atol=1e-12) else None


class Surface:
    """One quantity of one device size at one corner and temperature, over source-bulk, gate and drain bias."""

    def __init__(self, values: np.ndarray, vsb: list[float], bias: list[float], where: str):
        self.values = np.asarray(values, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.bias = np.asarray(bias, dtype=float)
        self.where = where
        if self.values.shape != (len(vsb), len(bias), len(bias)) or len(vsb) < 2 or len(bias) < 2:
            raise TableError(f"{where}: surface of shape {self.values.shape} does not fit its axes")
        self.flat = self.values.ravel()
        self.strides = (len(bias) * len(bias), len(bias), 1)
        self.vsb_step = _even_step(self.vsb)
        self.bias_step = _even_step(self.bias)

    def __call__(self, vgs, vds, vsb=0.0) -> np.ndarray:
        """Interpolate linearly at every point of the broadcast arrays (magnitudes in V)."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        b0, fb = _brackets(self.vsb, vsb, "vsb", self.where, self.vsb_step)
        g0, fg = _brackets(self.bias, vgs, "vgs", self.where, self.bias_step)
        d0, fd = _brackets(self.bias, vds, "vds", self.where, self.bias_step)
        base = b0 * self.strides[0] + g0 * self.strides[1] + d0
        total = np.zeros(vgs.shape)
        for pick_b, weight_b in ((0, 1 - fb), (1, fb)):
            for pick_g, weight_g in ((0, 1 - fg), (1, fg)):
                weight = weight_b * weight_g
                offset = base + pick_b * self.strides[0] + pick_g * self.strides[1]
                total += weight * ((1 - fd) * self.flat[offset] + fd * self.flat[offset + 1])
        return total


class Tables:
    """Read-only view of a tables folder; every file is checked against the index when opened."""

    def __init__(self, folder: Path | str = Path("build", "tables")):
        self.folder = Path(folder)
        index_path = self.folder / "index.json"
        try:
            self.index = json.loads(index_path.read_text())
        except FileNotFoundError:
            raise TableError(f"{index_path}: no tables index; run `make tables`") from None
        except (OSError, ValueError) as error:
            raise TableError(f"{index_path}: garbled tables index ({error})") from None
        try:
            self._iv = {device: self._open_npy(entry) for device, entry in self.index["iv"].items()}
            self._mismatch = self._open_npz(self.index["mismatch"], ("w", "l") + tuple(
                f"{device}_sigma" for device in self.index["iv"]))
            self._passives = self._open_npz(self.index["passives"], ("mim", "res"))
        except (KeyError, TypeError) as error:
            raise TableError(f"{index_path}: garbled tables index (no entry {error})") from None

    def _checked(self, entry: dict[str, Any]) -> Path:
        path = self.folder / entry["file"]
        if not path.is_file():
            raise TableError(f"{path}: table missing; run `make tables`")
        if _digest(path) != entry["sha256"]:
            raise TableError(f"{path}: table garbled (its checksum differs from the index)")
        return path

    def _open_npy(self, entry: dict[str, Any]) -> np.ndarray:
        path = self._checked(entry)
        try:
            array = np.load(path, mmap_mode="r", allow_pickle=False)
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: table garbled ({error})") from None
        axes = entry["axes"]
        expected = [len(axes[name]) for name in ("corner", "temp", "quantity", "w", "l", "vsb", "vgs", "vds")]
        if list(array.shape) != expected or list(entry["shape"]) != expected:
            raise TableError(f"{path}: table garbled (shape {list(array.shape)}, axes give {expected})")
        return array

    def _open_npz(self, entry: dict[str, Any], names: tuple[str, ...]) -> dict[str, np.ndarray]:
        path = self._checked(entry)
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in names}
        except (OSError, ValueError, KeyError) as error:
            raise TableError(f"{path}: table garbled ({error})") from None
        return arrays

    # Transistors

    def axes(self, device: str) -> dict[str, list]:
        return self._entry(device)["axes"]

    def _entry(self, device: str) -> dict[str, Any]:
        if device not in self._iv:
            raise TableError(f"{self.folder}: no table of device {device!r} (tables hold {', '.join(self._iv)})")
        return self.index["iv"][device]

    def _slab(self, device: str, corner: str, quantity: str, where: str) -> np.ndarray:
        axes = self.axes(device)
        if corner not in axes["corner"]:
            raise TableError(f"{where}: corner {corner!r} is not in the table ({', '.join(axes['corner'])})")
        if quantity not in axes["quantity"]:
            raise TableError(f"{where}: quantity {quantity!r} is not in the table ({', '.join(axes['quantity'])})")
        return self._iv[device][axes["corner"].index(corner), :, axes["quantity"].index(quantity)]

    def iv(self, device: str, corner: str, quantity: str, *, temp: float, w: float, l: float, vgs: float,
           vds: float, vsb: float = 0.0) -> float:
        """Interpolate one quantity (id, gm, gds, vth, cgg; magnitudes in SI units) inside the grid."""
        axes = self.axes(device)
        where = f"{self.folder.name} {device} {corner} {quantity}"
        values = self._slab(device, corner, quantity, where)
        names = ("temp", "w", "l", "vsb", "vgs", "vds")
        return interpolate(values, [(name, axes[name]) for name in names], [temp, w, l, vsb, vgs, vds], where)

    def surface(self, device: str, corner: str, quantity: str, *, temp: float, w: float, l: float) -> Surface:
        """Return one quantity of one size at one corner and temperature as a Surface over the bias axes."""
        axes = self.axes(device)
        where = f"{self.folder.name} {device} {corner} {quantity} w={w:g} l={l:g} {temp:g} C"
        values = self._slab(device, corner, quantity, where)
        if axes["vgs"] != axes["vds"]:
            raise TableError(f"{where}: gate and drain axes differ, so the table is not a bias surface")

        # Blend the neighbouring temperatures and sizes
        blended = interpolate(values, [(name, axes[name]) for name in ("temp", "w", "l")], [temp, w, l], where)
        return Surface(blended, axes["vsb"], axes["vgs"], where)

    def extreme(self, device: str, quantity: str, pick: str, *, w: float, l: float, vgs: float, vds: float,
                vsb: float = 0.0, corners: Iterable[str] | None = None,
                temps: Iterable[float] | None = None) -> tuple[float, str, float]:
        """Return the least or greatest value over corners and temperatures, with where it lies."""
        if pick not in ("least", "greatest"):
            raise TableError(f"pick must be 'least' or 'greatest', not {pick!r}")
        axes = self.axes(device)
        best = None
        for corner in corners if corners is not None else axes["corner"]:
            for temp in temps if temps is not None else axes["temp"]:
                value = self.iv(device, corner, quantity, temp=temp, w=w, l=l, vgs=vgs, vds=vds, vsb=vsb)
                if best is None or (value < best[0] if pick == "least" else value > best[0]):
                    best = (value, corner, temp)
        if best is None:
            raise TableError(f"{self.folder.name} {device} {quantity}: no corner or temperature to pick from")
        return best

    # Mismatch

    def mismatch(self, device: str) -> dict[str, Any]:
        """Return the pair sigmas by size and the device's Pelgrom fit."""
        self._entry(device)
        sigma = self._mismatch[f"{device}_sigma"]
        return {"w": self._mismatch["w"], "l": self._mismatch["l"], "sigma_vt_v": sigma[:, 0],
                "sigma_id": sigma[:, 1], "fit": self.index["mismatch"]["fit"][device]}

    def a_vt(self, device: str, w: float, l: float) -> float:
        """Return the pair A_VT (V um) at this geometry, between the measured sizes."""
        return self._per_geometry(device, w, l, 0)

    def a_id(self, device: str, w: float, l: float) -> float:
        """Return the pair coefficient of relative current A_ID (um) at this geometry."""
        return self._per_geometry(device, w, l, 1)

    def sigma_vt(self, device: str, w: float, l: float) -> float:
        """Return the sigma (V) of the threshold difference of two devices of this geometry."""
        return self.a_vt(device, w, l) / math.sqrt(w * l)

    def _per_geometry(self, device: str, w: float, l: float, column: int) -> float:
        self._entry(device)
        entry = self.index["mismatch"]
        return coefficient(self._mismatch, entry["widths"], entry["lengths"], device, w, l, column,
                           f"{self.folder.name} {device} mismatch")

    # Passives

    def _passive_level(self, kind: str, corner: str) -> tuple[int, str]:
        entry = self.index["passives"]
        where = f"{self.folder.name} {kind} {corner}"
        if corner not in entry["corner"]:
            raise TableError(f"{where}: corner {corner!r} is not in the table ({', '.join(entry['corner'])})")
        return entry["corner"].index(corner), where

    def _fit_at(self, fit, sizes: list[float], rows: np.ndarray, temp: float, where: str) -> tuple[float, float]:
        # Fit each temperature's row, then interpolate both terms in temperature
        fits = np.array([fit(sizes, row) for row in rows])
        temps = [("temp", self.index["passives"]["temp"])]
        return interpolate(fits[:, 0], temps, [temp], where), interpolate(fits[:, 1], temps, [temp], where)

    def mim(self, corner: str, temp: float) -> tuple[float, float]:
        """Return the MiM area density (F/um2) and edge extension dw (um) of C = Ca (W + dw) (L + dw)."""
        entry = self.index["passives"]
        level, where = self._passive_level("cap_mim_m3_1", corner)
        return self._fit_at(mim_fit, entry["mim_side_um"], self._passives["mim"][level], temp, where)

    def mim_capacitance(self, corner: str, temp: float, w: float, l: float) -> float:
        """Return the capacitance (F) of a W x L MiM inside the measured sides."""
        entry = self.index["passives"]
        where = f"{self.folder.name} cap_mim_m3_1 {corner}"
        for name, value in (("w", w), ("l", l)):
            bracket(entry["mim_side_um"], value, name, where)
        density, edge = self.mim(corner, temp)
        return density * (w + edge) * (l + edge)

    def res_high_po(self, corner: str, temp: float, w: float) -> tuple[float, float]:
        """Return res_high_po's resistance per um of length (ohm/um) and end resistance (ohm) at a measured width."""
        entry = self.index["passives"]
        level, where = self._passive_level("res_high_po", corner)
        widths = entry["res_w_um"]
        matches = [index for index, value in enumerate(widths) if abs(value - w) < 1e-9]
        if not matches:
            raise TableError(f"{where}: width {w:g} um is not a measured width ({', '.join(f'{x:g}' for x in widths)})")
        return self._fit_at(res_fit, entry["res_l_um"], self._passives["res"][level, :, matches[0]], temp, where)

    def resistance(self, corner: str, temp: float, w: float, l: float) -> float:
        """Return the resistance (ohm) of a res_high_po of measured width w and length l inside the measured lengths."""
        entry = self.index["passives"]
        bracket(entry["res_l_um"], l, "l", f"{self.folder.name} res_high_po {corner}")
        per_um, end = self.res_high_po(corner, temp, w)
        return per_um * l + end


# Cut a subset

def subset(source: Path, dest: Path, *, corners: list[str], temps: list[float], widths: dict[str, list[float]],
           lengths: dict[str, list[float]], vsb: list[float], stride: int, command: str) -> None:
    """Copy part of a tables folder into dest, in the same format, for unit tests."""
    tables = Tables(source)
    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    index = json.loads(json.dumps(tables.index))
    index["made_by"] = command
    for device, entry in tables.index["iv"].items():
        axes = entry["axes"]
        picks = {}
        for name, wanted in (("corner", corners), ("temp", temps), ("w", widths[device]), ("l", lengths[device]),
                             ("vsb", vsb)):
            try:
                picks[name] = [_position(axes[name], value) for value in wanted]
            except ValueError:
                raise TableError(f"subset: {device} {name} {wanted} not all in the table ({axes[name]})") from None
        picks["quantity"] = list(range(len(axes["quantity"])))
        # Keep the top of the bias axis, which the headroom at the highest supply needs
        last = len(axes["vgs"]) - 1
        picks["vgs"] = picks["vds"] = list(range(0, last, stride)) + [last]
        order = ("corner", "temp", "quantity", "w", "l", "vsb", "vgs", "vds")
        array = np.asarray(tables._iv[device][np.ix_(*[picks[name] for name in order])])
        new_axes = {name: [axes[name][i] for i in picks[name]] for name in order}
        index["iv"][device] = write_array(dest, entry["file"], array, new_axes)

    # Keep the pair sigmas but not every sample
    kept = {name: value for name, value in tables._mismatch.items()}
    index["mismatch"].update(write_arrays(dest, tables.index["mismatch"]["file"], kept))
    shutil.copyfile(source / tables.index["passives"]["file"], dest / tables.index["passives"]["file"])
    (dest / "index.json").write_text(json.dumps(index, indent=1) + "\n")


def _position(grid: list, value) -> int:
    for index, item in enumerate(grid):
        if item == value or (not isinstance(item, str) and abs(item - float(value)) < 1e-9):
            return index
    raise ValueError(value)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m khurel.tables")
    commands = parser.add_subparsers(dest="command", required=True)
    part = commands.add_parser("subset", help="copy part of a tables folder, for unit tests")
    part.add_argument("source")
    part.add_argument("dest")
    part.add_argument("--corners", required=True)
    part.add_argument("--temps", required=True)
    part.add_argument("--nfet-w", required=True)
    part.add_argument("--nfet-l", required=True)
    part.add_argument("--pfet-w", required=True)
    part.add_argument("--pfet-l", required=True)
    part.add_argument("--vsb", required=True)
    part.add_argument("--stride", type=int, default=1)
    args = parser.parse_args(argv)

    def numbers(text):
        return [float(item) for item in text.split(",")]

    try:
        subset(Path(args.source), Path(args.dest), corners=args.corners.split(","), temps=numbers(args.temps),
               widths={"nfet": numbers(args.nfet_w), "pfet": numbers(args.pfet_w)},
               lengths={"nfet": numbers(args.nfet_l), "pfet": numbers(args.pfet_l)}, vsb=numbers(args.vsb),
               stride=args.stride, command="python3 -m khurel.tables " + " ".join(argv))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: subset written to {args.dest}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
