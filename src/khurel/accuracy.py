"""Prediction accuracy of the bitcell."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np

from . import ngspice, stamp, write_sizing
from . import spec as limits_file
from .cells import zs_cell
from .measure import snm
from .predict import cell as predict
from .predict import column as predict_column
from .predict import compute as predict_compute
from .tables import Tables

# Band that the plan accepts between a prediction and ngspice
BAND = 0.25

# Figures with their pending item (None: reported, gated by its own specification row instead)
FIGURES = {
    "read_snm_mv": ("read SNM", "mV", None),
    "read_current_ua": ("read current", "uA", "khurel:accuracy:read_current"),
    "write_trip_v": ("write trip", "V", None),
    "half_select_snm_mv": ("half-select SNM", "mV", None),
    "flip_ns": ("write flip", "ns", None),
    "least_step_mv": ("least compute step", "mV", "khurel:accuracy:step"),
    "inl_lsb": ("compute INL", "LSB", None),
}

# Digits of each figure in the report
DIGITS = {"write_trip_v": 3, "flip_ns": 3, "inl_lsb": 3}

# Step the forced node and WBL by 1/400 of the supply, as the snm bench does
STEP = 0.0025

HEAD = """\
* {title}
{models}
.include {netlist}
.temp {temp:g}
.options itl1=500 itl2=200
vvdd vdd 0 {vdd:g}
vvss vss 0 0
xcell rbl rwl wbl wblb wwl q qb vdd vss zs_cell
"""

SNM_BODY = """\
vrbl rbl 0 {vdd:g}
vrwl rwl 0 {rwl:g}
vwwl wwl 0 {wwl:g}
vwbl wbl 0 {vdd:g}
vwblb wblb 0 {vdd:g}
vsweep frac 0 0
eforce force 0 frac 0 {vdd:g}
r{forced} force {forced} 1m
r{held} force {held} 1e12
.save v(q) v(qb) v(frac)
.dc vsweep 0 1 {step:g}
.end
"""

CURRENT_BODY = """\
vrbl rbl 0 {vdd:g}
vrwl rwl 0 {vdd:g}
vwwl wwl 0 0
vwbl wbl 0 {vdd:g}
vwblb wblb 0 {vdd:g}
.nodeset v(q)={vdd:g} v(qb)=0
.save v(q) v(qb) i(vrbl)
.op
.end
"""

WRITE_BODY = """\
vrbl rbl 0 {vdd:g}
vrwl rwl 0 0
vwwl wwl 0 {vdd:g}
vwbl wbl 0 {vdd:g}
vwblb wblb 0 {vdd:g}
.nodeset v(q)={vdd:g} v(qb)=0
.save v(q) v(qb) v(wbl)
.dc vwbl {vdd:g} 0 {step:g}
.end
"""


class AccuracyError(RuntimeError):
    """A comparison that can't be made, named by its corner or file."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path: Path) -> list[Corner]:
    """Read the corners of the specification's limits file."""
    entries = limits_file.read(path, AccuracyError).get("corner", [])
    if not isinstance(entries, list):
        raise AccuracyError(f"{path}: corner must be an array of tables [[corner]]")
    found = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise AccuracyError(f"{path}: corner {index + 1} is not a table")
        values = [entry.get(key) for key in ("name", "process", "vdd", "temp")]
        numbers = values[2:]
        if not all(isinstance(text, str) for text in values[:2]) or not all(
                isinstance(number, (int, float)) and not isinstance(number, bool) for number in numbers):
            raise AccuracyError(f"{path}: corner {entry.get('name', index + 1)!r} needs a name, a process and "
                                "numbers vdd and temp")
        found.append(Corner(values[0], values[1], float(numbers[0]), float(numbers[1])))
    if not found:
        raise AccuracyError(f"{path}: no [[corner]] entries")
    return found


def _vector(vectors: dict[str, np.ndarray], name: str, deck: str) -> np.ndarray:
    for key, wave in vectors.items():
        if key.lower() == name:
            return np.real(np.asarray(wave))
    raise AccuracyError(f"{deck}: vector {name} missing from the run")


def decks(corner: Corner, netlist: Path, pdk_dir: Path) -> dict[str, str]:
    """The six decks of one corner: both sweeps of the read and of the half-select SNM, the read current and the
    write sweep."""
    head = dict(models="\n".join(ngspice.model_lines(pdk_dir, corner.process)), netlist=netlist.resolve(),
                temp=corner.temp, vdd=corner.vdd)
    return {
        "snm_q": HEAD.format(title=f"read SNM, Q forced, {corner.name}", **head)
        + SNM_BODY.format(vdd=corner.vdd, rwl=corner.vdd, wwl=0, forced="q", held="qb", step=STEP),
        "snm_qb": HEAD.format(title=f"read SNM, QB forced, {corner.name}", **head)
        + SNM_BODY.format(vdd=corner.vdd, rwl=corner.vdd, wwl=0, forced="qb", held="q", step=STEP),
        "hsnm_q": HEAD.format(title=f"half-select SNM, Q forced, {corner.name}", **head)
        + SNM_BODY.format(vdd=corner.vdd, rwl=0, wwl=corner.vdd, forced="q", held="qb", step=STEP),
        "hsnm_qb": HEAD.format(title=f"half-select SNM, QB forced, {corner.name}", **head)
        + SNM_BODY.format(vdd=corner.vdd, rwl=0, wwl=corner.vdd, forced="qb", held="q", step=STEP),
        "current": HEAD.format(title=f"read current of a cell holding 1, {corner.name}", **head)
        + CURRENT_BODY.format(vdd=corner.vdd),
        "write": HEAD.format(title=f"write trip of a cell holding 1, {corner.name}", **head)
        + WRITE_BODY.format(vdd=corner.vdd, step=-STEP * corner.vdd),
    }


def measured(corner: Corner, runs: dict[str, dict[str, np.ndarray]]) -> dict[str, float]:
    """The three figures of one corner from its runs."""
    q_forced = _vector(runs["snm_q"], "v(q)", "snm_q")
    qb_resp = _vector(runs["snm_q"], "v(qb)", "snm_q")
    qb_forced = _vector(runs["snm_qb"], "v(qb)", "snm_qb")
    q_resp = _vector(runs["snm_qb"], "v(q)", "snm_qb")
    read_snm = snm.read_snm_mv(q_forced, qb_resp, qb_forced, q_resp)[0]
    half_select = snm.read_snm_mv(_vector(runs["hsnm_q"], "v(q)", "hsnm_q"), _vector(runs["hsnm_q"], "v(qb)", "hsnm_q"),
                                  _vector(runs["hsnm_qb"], "v(qb)", "hsnm_qb"),
                                  _vector(runs["hsnm_qb"], "v(q)", "hsnm_qb"))[0]

    # Keep the read current only where the cell still holds 1
    qb = float(_vector(runs["current"], "v(qb)", "current")[0])
    if not qb < corner.vdd / 2:
        raise AccuracyError(f"{corner.name}: the cell did not hold 1 in the read current run (QB {qb:.3f} V)")
    current = -float(_vector(runs["current"], "i(vrbl)", "current")[0])

    # Find the first WBL level, from the top down, at which Q falls below half the supply
    wbl = _vector(runs["write"], "v(wbl)", "write")
    q = _vector(runs["write"], "v(q)", "write")
    if not q[0] > corner.vdd / 2:
        raise AccuracyError(f"{corner.name}: the cell did not hold 1 at the start of the write sweep")
    fallen = np.nonzero(q < corner.vdd / 2)[0]
    trip = float(wbl[fallen[0]]) if fallen.size else 0.0
    return {"read_snm_mv": read_snm, "read_current_ua": current * 1e6, "write_trip_v": trip,
            "half_select_snm_mv": half_select}


def predicted(tables: Tables, sizes: dict[str, float], corner: Corner) -> dict[str, float]:
    cell = predict.Cell.from_tables(tables, sizes, predict.Condition(corner.process, corner.vdd, corner.temp))
    return {"read_snm_mv": predict.read_snm_mv(cell), "read_current_ua": predict.read_current_a(cell) * 1e6,
            "write_trip_v": predict.write_trip_v(cell), "half_select_snm_mv": predict.half_select_snm_mv(cell)}


def flips_ns(cfg, tables: Tables, record: dict[str, Any], where: list[Corner], folder: Path) -> list[tuple[float, float]]:
    """Predicted and simulated write flip (ns) at each corner: the slower of a write of 0 and of 1 through zs_wdrv
    on the schematic column's write path, against the tables with Q's capacitance from ngspice."""
    conditions = [predict.Condition(c.process, c.vdd, c.temp) for c in where]
    cell_sizes, driver = record["cell"], record["wdrv"]["sizes"]
    wire = predict_column.wires(cfg.rows, record["box_um"][1])
    caps = write_sizing.q_capacitance_ff(cfg, cell_sizes, conditions, folder / "cq")
    runs = write_sizing.run_writes(cfg, cell_sizes, driver, wire,
                                   [((write_sizing.LONG_SETUP_NS, write_sizing.LONG_PULSE_NS), c)
                                    for c in conditions], folder / "write",
                                   cfg.sizing["precharge_residual_mv"] * 1e-3)
    found = []
    for condition, cap, result in zip(conditions, caps, runs):
        if isinstance(result, str):
            raise AccuracyError(f"write run: {result}")
        found.append((write_sizing.predicted_flip_ns(tables, cell_sizes, driver, condition, cap),
                      max(w.flip_ns for w in result)))
    return found


def compute_steps(cfg, tables: Tables, record: dict[str, Any], where: list[Corner],
                  folder: Path) -> list[tuple[dict[str, float], dict[str, float]]]:
    """Predicted and simulated least compute step (mV) and INL (LSB) at each corner: the schematic column with
    its MiM, against the tables' stack current on the MiM and the sizer's RBL load for the least step."""
    conditions = [predict.Condition(c.process, c.vdd, c.temp) for c in where]
    mim = record["mim"]
    measured_levels = predict_column.compute_levels(cfg, record, conditions, folder)
    found = []
    for condition, levels in zip(conditions, measured_levels):
        cell = predict.Cell.from_tables(tables, record["cell"], condition)
        copies = mim["switch_copies"]
        switch_sizes = {key: value / copies if key.endswith("_w_um") else value
                        for key, value in mim["sizes"].items() if key.startswith("sw_")}
        one = predict_compute.switch_model(tables, condition, switch_sizes)
        mim_node = (predict_compute.mim_ff(tables, condition, mim["sizes"]["mim_w_um"], mim["sizes"]["mim_l_um"])
                    + mim["mim_node_extra_ff"][condition.name])
        expected, _ = predict_compute.switched_levels_v(
            predict_compute.stack_curve(cell), mim_node, mim["rbl_ff"]["least_step"],
            lambda top, rbl: copies * one(top, rbl), mim["timing"]["t_c_ns"], condition.vdd, cfg.compute_rows,
            predict_compute.zero_curve(cell), mim["timing"]["t_csample_ns"])
        found.append(({"least_step_mv": predict_compute.least_step_mv(expected),
                       "inl_lsb": predict_compute.inl_lsb(expected)},
                      {"least_step_mv": predict_compute.least_step_mv(levels), "inl_lsb": predict_compute.inl_lsb(levels)}))
    return found


def error(prediction: float, measurement: float) -> float:
    """Relative error of a prediction; a zero measurement has an infinite error unless both are zero."""
    if measurement == 0:
        return 0.0 if prediction == 0 else float("inf")
    return (prediction - measurement) / abs(measurement)


def misses(rows: list[dict[str, Any]], pending: set[str]) -> list[str]:
    """Gated figures whose error leaves the band at some corner while no pending row holds them."""
    found = []
    for figure, (label, _, item) in FIGURES.items():
        if item is None or item in pending:
            continue
        for row in rows:
            if not abs(row["error"][figure]) <= BAND:
                found.append(f"{label} at {row['corner']}: error {row['error'][figure]:+.1%}, outside "
                             f"{BAND:.0%} and not on signoff/pending ({item})")
    return found


def report(name: str, rows: list[dict[str, Any]], sizes: dict[str, float]) -> str:
    lines = [f"<!-- {stamp.line('accuracy', f'configs/{name}.toml')} -->", f"# Prediction accuracy: {name}", "",
             "Each corner of the specification's limits file was run in ngspice on the schematic netlist of "
             "zs_cell (build/" + name + "/spice/zs_cell.spice) and predicted from the device tables. Sizes: "
             + ", ".join(f"{key} {value:g}" for key, value in sizes.items()) + ". The write flip runs two writes "
             "of the farthest row through zs_wdrv on every row's cell and the write bitlines' wire (the sizer's write "
             "bench), and its prediction takes Q's capacitance from an ngspice AC run of the cell. The compute figures run "
             "the schematic column with its MiM and the sizer's wire capacitors, its first compute rows raised for "
             "t_c with 0 to all of them holding 1, and read RBL the sizing record's t_csample_ns after the wordlines fall. "
             "Their prediction "
             "integrates the tables' stack current on the MiM and the sizer's RBL load for the least step.", "",
             "| corner | " + " | ".join(f"{label} predicted ({unit}) | measured | error"
                                      for label, unit, _ in FIGURES.values()) + " |",
             "|---" * (1 + 3 * len(FIGURES)) + "|"]
    for row in rows:
        cells = [row["corner"]]
        for figure in FIGURES:
            digits = DIGITS.get(figure, 1)
            cells += [f"{row['predicted'][figure]:.{digits}f}", f"{row['measured'][figure]:.{digits}f}",
                      f"{row['error'][figure]:+.1%}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    for figure, (label, _, item) in FIGURES.items():
        worst = max(rows, key=lambda row: abs(row["error"][figure]))
        within = abs(worst["error"][figure]) <= BAND
        gate = f"pending item {item}" if item else "reported only"
        lines.append(f"- {label}: largest error {worst['error'][figure]:+.1%} at {worst['corner']}, "
                     f"{'within' if within else 'outside'} the {BAND:.0%} band ({gate}).")
    return "\n".join(lines) + "\n"


def build(cfg, build_dir: Path) -> list[str]:
    """Compare the sized cell's predictions with ngspice at every corner and write build_dir/accuracy.md."""
    sizes = zs_cell.sizes(cfg)
    netlist = build_dir / "spice" / "zs_cell.spice"
    if not netlist.is_file():
        raise AccuracyError(f"{netlist} is missing: netlist the cell first (make schematic NAME={cfg.name})")
    tables = Tables(Path("build", "tables"))
    where = corners(Path("signoff", f"{cfg.name}.limits.toml"))

    # Run every deck of every corner, one folder a run
    jobs, keys = [], []
    for corner in where:
        for kind, deck in decks(corner, netlist, cfg.pdk_dir).items():
            jobs.append(ngspice.Job(build_dir / "accuracy" / f"{corner.name}-{kind}", deck))
            keys.append((corner.name, kind))
    results = ngspice.run_all(jobs, keep_raw=False)
    runs: dict[str, dict[str, Any]] = {}
    for (corner_name, kind), vectors in zip(keys, results):
        runs.setdefault(corner_name, {})[kind] = vectors

    # Compare
    record = json.loads((build_dir / "sizing.json").read_text())
    flips = flips_ns(cfg, tables, record, where, build_dir / "accuracy" / "flip")
    steps = compute_steps(cfg, tables, record, where, build_dir / "accuracy" / "compute")
    rows = []
    for corner, (flip_predicted, flip_measured), (step_predicted, step_measured) in zip(where, flips, steps):
        measurement = dict(measured(corner, runs[corner.name]), flip_ns=flip_measured, **step_measured)
        prediction = dict(predicted(tables, sizes, corner), flip_ns=flip_predicted, **step_predicted)
        rows.append({"corner": corner.name, "predicted": prediction, "measured": measurement,
                     "error": {key: error(prediction[key], measurement[key]) for key in FIGURES}})
    path = build_dir / "accuracy.md"
    path.write_text(report(cfg.name, rows, sizes))
    (build_dir / "accuracy.json").write_text(json.dumps({"generated": stamp.line("accuracy", f"configs/{cfg.name}.toml"),
                                                         "rows": rows}, indent=1) + "\n")

    # Fail on an error outside the band that no pending row holds
    pending_path = Path("signoff", "pending")
    try:
        pending = {line.split()[0] for line in pending_path.read_text().splitlines()
                   if line.strip() and not line.startswith("#")}
    except OSError as problem:
        raise AccuracyError(f"{pending_path}: cannot read the pending list ({problem})") from None
    lines = [f"{row['corner']}: " + ", ".join(f"{FIGURES[key][0]} {row['error'][key]:+.1%}" for key in FIGURES)
             for row in rows]
    lines.append(f"written {path}")
    missed = misses(rows, pending)
    if missed:
        raise AccuracyError("; ".join(missed))
    return lines


# Half-select sigma against the samples of the signed-off row

# Samples of the half_select_snm_mismatch row that the comparison reads, and where
LOBE_SAMPLES = 40
LOBE_CONDITION = "tt 1.62 V 125 C"
LOBE_GLOB = "tt_temp_125_vdd_1.62_sample_*"
LOBE_NAMES = ("snm_state1_mv", "snm_state0_mv")


def sample_lobes(folder: Path, count: int = LOBE_SAMPLES) -> np.ndarray:
    """Both lobes (mV) of every sample in the run folders under folder, one row a sample."""
    runs = sorted(Path(folder).glob(LOBE_GLOB))
    if len(runs) != count:
        raise AccuracyError(f"{folder}: {len(runs)} sample folders, expected {count}")
    found = []
    for run in runs:
        path = run / "post.log"
        values = corner_figures(path, LOBE_NAMES)
        if values is None:
            raise AccuracyError(f"{path}: needs one finite {' and one '.join(LOBE_NAMES)}")
        found.append([values[name] for name in LOBE_NAMES])
    return np.array(found)


def lobes(cfg, build_dir: Path) -> list[str]:
    """Compare the sizer's sigma of each half-select lobe with the row's samples and write
    build_dir/half-select-sigma.md."""
    folder = Path("build", "signoff", cfg.name, "spec", "hsnm")
    samples = sample_lobes(folder)
    record = json.loads((build_dir / "sizing.json").read_text())
    try:
        predicted = record["worst"]["half_select_mismatch_mv"]["by_condition"][LOBE_CONDITION]
        sigma, nominal = [float(x) for x in predicted["sigma_mv"]], [float(x) for x in predicted["lobes_mv"]]
    except (KeyError, TypeError, ValueError) as problem:
        raise AccuracyError(f"{build_dir / 'sizing.json'}: no half-select lobes at {LOBE_CONDITION} ({problem!r})")
    spread = samples.std(axis=0, ddof=1)
    least = samples.min(axis=1)
    rows = [f"<!-- {stamp.line('accuracy', f'configs/{cfg.name}.toml')} -->",
            f"# Half-select sigma: {cfg.name}", "",
            f"The {len(samples)} samples of the row half_select_snm_mismatch at {LOBE_CONDITION} (the hsnm bench on "
            f"the extracted zs_cell, {folder}) against the sizer's prediction from the device tables.", "",
            "| lobe | predicted nominal (mV) | sample mean | predicted sigma (mV) | sample sigma | error |",
            "|---|---|---|---|---|---|"]
    lines = []
    for index, name in enumerate(("state 1", "state 0")):
        err = error(sigma[index], float(spread[index]))
        rows.append(f"| {name} | {nominal[index]:.1f} | {samples[:, index].mean():.1f} | {sigma[index]:.1f} | "
                    f"{spread[index]:.1f} | {err:+.1%} |")
        lines.append(f"{name} lobe: sigma predicted {sigma[index]:.1f} mV, {spread[index]:.1f} mV in the samples "
                     f"({err:+.1%})")
    rows += ["", f"The least lobe of the samples runs from {least.min():.1f} to {least.max():.1f} mV, and its own "
             f"sample sigma is {least.std(ddof=1):.1f} mV, less than either lobe's, because the two lobes move apart.",
             ""]
    path = build_dir / "half-select-sigma.md"
    path.write_text("\n".join(rows))
    return lines + [f"written {path}"]


# Least compute step and INL on the extracted column against the prediction and the schematic

# Figures of the compute bench that the comparison reads, with the accuracy stage's names
STEP_FIGURES = {"step_min_mv": "least_step_mv", "inl_lsb": "inl_lsb"}


def corner_figures(path: Path, names) -> dict[str, float] | None:
    """The named figures that a post step printed, or None when the run printed none of them (a void run); a
    run that printed some but not all, or a figure that is not a finite number, fails."""
    try:
        text = path.read_text()
    except OSError as problem:
        raise AccuracyError(f"{path}: cannot read ({problem.strerror})") from None
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if name in names and equals:
            try:
                values[name] = float(value)
            except ValueError:
                raise AccuracyError(f"{path}: {name} is {value!r}, not a number") from None
    if not values:
        return None
    if sorted(values) != sorted(names) or not all(np.isfinite(list(values.values()))):
        raise AccuracyError(f"{path}: needs one finite {' and one '.join(names)}")
    return values


def steps(cfg, build_dir: Path) -> list[str]:
    """Put the least compute step and INL of the compute bench on the extracted column at every corner beside the
    prediction and the schematic's (the accuracy stage's build_dir/accuracy.json), in
    build_dir/compute-accuracy.md."""
    folder = Path("build", "signoff", cfg.name, "spec", "compute")
    path = build_dir / "accuracy.json"
    try:
        rows = {row["corner"]: row for row in json.loads(path.read_text())["rows"]}
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise AccuracyError(f"{path}: no accuracy rows ({problem!r}); run the accuracy stage first") from None
    where = corners(Path("signoff", f"{cfg.name}.limits.toml"))
    table = [f"<!-- {stamp.line('steps', f'configs/{cfg.name}.toml')} -->",
             f"# Compute step on the extracted column: {cfg.name}", "",
             f"The least step and INL of the compute bench on the extracted zs_column at each corner ({folder}), "
             "beside the sizer's prediction and the schematic column of the accuracy stage (one compute from the "
             "supply, without the history cycle). Errors are the prediction's against each.", "",
             "| corner | step predicted (mV) | schematic | error | extracted | error | INL predicted (LSB) | "
             "schematic | extracted |", "|---|---|---|---|---|---|---|---|---|"]
    missing = [corner.name for corner in where if corner.name not in rows]
    if missing:
        raise AccuracyError(f"{path}: no row for corner {', '.join(missing)}")
    lines = []
    for corner in where:
        row = rows[corner.name]
        extracted = corner_figures(folder / corner.name / "post.log", tuple(STEP_FIGURES))
        predicted, schematic = row["predicted"], row["measured"]
        step = predicted["least_step_mv"]
        cells = [corner.name, f"{step:.1f}", f"{schematic['least_step_mv']:.1f}",
                 f"{error(step, schematic['least_step_mv']):+.1%}"]
        if extracted is None:
            cells += ["void", "", f"{predicted['inl_lsb']:.3f}", f"{schematic['inl_lsb']:.3f}", "void"]
            lines.append(f"{corner.name}: step predicted {step:.1f} mV, the extracted run is void")
        else:
            measured = extracted["step_min_mv"]
            cells += [f"{measured:.1f}", f"{error(step, measured):+.1%}", f"{predicted['inl_lsb']:.3f}",
                      f"{schematic['inl_lsb']:.3f}", f"{extracted['inl_lsb']:.3f}"]
            lines.append(f"{corner.name}: step predicted {step:.1f} mV, extracted {measured:.1f} mV "
                         f"({error(step, measured):+.1%})")
        table.append("| " + " | ".join(cells) + " |")
    out = build_dir / "compute-accuracy.md"
    out.write_text("\n".join(table) + "\n")
    return lines + [f"written {out}"]
