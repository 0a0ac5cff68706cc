"""Read energy study."""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Mapping

from . import column_sizing, stamp
from .predict import column as predict


@dataclass(frozen=True)
class Variant:
    """One change to the sized column: its name, and what it replaces in the sizes or the timing."""

    name: str
    column: Mapping[str, float] = field(default_factory=dict)
    timing: Mapping[str, float] = field(default_factory=dict)
    latch: Mapping[str, float] = field(default_factory=dict)


def variants(record: Mapping[str, Any], grid: Mapping[str, list]) -> list[Variant]:
    """The sized column, its wordline pulse from t_se to the precharge, and the shared parts made smaller."""
    timing = record["column"]["timing"]
    t_se, held = timing["t_se_ns"], column_sizing.rounded_ns(timing["t_se_ns"] + timing["t_sense_ns"])
    middle = column_sizing.rounded_ns((t_se + held) / 2)
    narrower = [w for w in grid["pmos_w_um"] if w < record["column"]["sizes"]["pre_w_um"]]
    found = [Variant("sized"),
             Variant(f"t_rwl {t_se * 1e3:.0f} ps (cut at SE)", timing={"t_rwl_ns": t_se}),
             Variant(f"t_rwl {middle * 1e3:.0f} ps", timing={"t_rwl_ns": middle})]
    if narrower:
        found.append(Variant(f"precharge {narrower[-1]:g} um", column={"pre_w_um": narrower[-1]}))
    largest = {"hi_w_um": grid["nmos_w_um"][-1], "hi_l_um": grid["nmos_l_um"][-1]}
    if any(record["column"]["sizes"].get(key) != value for key, value in largest.items()):
        found.append(Variant(f"HI capacitor {largest['hi_w_um']:g}/{largest['hi_l_um']:g} um", column=largest))
    short = column_sizing.rounded_ns(timing["t_sense_ns"] / 2)
    found.append(Variant(f"sense time {short:g} ns", timing={"t_sense_ns": short,
                                                             "t_rwl_ns": column_sizing.rounded_ns(t_se + short)}))
    latch = record["sense"]["sizes"]
    half = {"np_w_um": grid["nmos_w_um"][max(0, grid["nmos_w_um"].index(latch["np_w_um"]) - 2)]}
    found.append(Variant(f"latch np {half['np_w_um']:g}/{latch['np_l_um']:g} um", latch=half))
    least = {"np_w_um": grid["nmos_w_um"][0], "np_l_um": grid["nmos_l_um"][0], "tail_w_um": grid["nmos_w_um"][0],
             "pass_w_um": grid["pmos_w_um"][0]}
    found.append(Variant("latch least (np, tail and pass at the grid's least)", latch=least))
    return found


def build(cfg, build_dir: Path) -> list[str]:
    """Run the read bench of each variant on the schematic at every tt point and write the study."""
    # Read the sizing record and the parts that the study takes from it
    path = build_dir / "sizing.json"
    try:
        record = json.loads(path.read_text())
        record["column"]["timing"], record["sense"]["sizes"], record["box_um"][1], record["wdrv"]["sizes"]
    except FileNotFoundError:
        raise RuntimeError(f"{path} is missing: size the column first (make size NAME={cfg.name})") from None
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise RuntimeError(f"{path}: garbled sizing record ({error!r})") from None
    column, cell, latch = record["column"], record["cell"], record["sense"]["sizes"]
    wire = predict.wires(cfg.rows, record["box_um"][1])
    points = column_sizing.conditions(cfg)["energy"]
    chosen = variants(record, cfg.grid)

    # Run each variant apart, because its latch goes into the netlist
    results = {}
    for index, variant in enumerate(chosen):
        sized = {"sizes": {**column["sizes"], **variant.column}, "driver": record["wdrv"]["sizes"],
                 "mim": record["mim"]["sizes"],
                 "timing": {**column["timing"], **variant.timing}}
        found = predict.read_figures(cfg, cell, {**latch, **variant.latch}, wire, [(sized, point) for point in points],
                                     build_dir / "energy" / f"v{index:02d}", tolerate=True)
        for point, figures in zip(points, found):
            results[(variant.name, point.name)] = figures

    # Write the table
    lines = [f"# Read energy study, {cfg.name}", "",
             f"<!-- {stamp.line('energy', f'build/{cfg.name}/sizing.json')} -->", "",
             "Each row is the read bench on the schematic netlists, with the sizer's wire capacitors, at tt. The",
             "latch variants are smaller than the sized latch, the first that the latch search found to meet the",
             "trip window, and are run only to show the latch's share.", "",
             "| variant | point | ratio | ratio, column | ratio, drivers | read 0 (fJ) | read 1 (fJ) | "
             "read 0 column (fJ) | read 0 PRE_N (fJ) | read 0 SE (fJ) | access (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for variant in chosen:
        for point in points:
            figures = results[(variant.name, point.name)]
            if figures is None:
                lines.append(f"| {variant.name} | {point.name} | wrong read | | | | | | | | |")
                continue
            lines.append(f"| {variant.name} | {point.name} | {figures['energy_ratio']:.3f} | "
                         f"{figures['energy_ratio_column']:.3f} | {figures['energy_ratio_with_drivers']:.3f} | "
                         f"{figures['read0_fj']:.1f} | {figures['read1_fj']:.1f} | {figures['read0_column_fj']:.1f} | "
                         f"{figures['read0_pre_n_fj']:.1f} | {figures['read0_se_fj']:.1f} | {figures['access_ns']:.3f} |")
    path = build_dir / "energy-study.md"
    path.write_text("\n".join(lines) + "\n")
    worst = {variant.name: max((results[(variant.name, point.name)] or {}).get("energy_ratio", float("inf"))
                               for point in points) for variant in chosen}
    return [f"{name}: worst ratio {value:.3f}" for name, value in worst.items()] + [f"written {path}"]
