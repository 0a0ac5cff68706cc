"""Sense latch predictions."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

from .. import ngspice
from ..cells import zs_sense
from ..measure import trip
from ..tables import Tables
from .cell import Condition
from .headroom import DIFFERENCE_SIGMAS

# Device groups that share one size, by the width key of their devices
GROUPS = {width[:-5]: (width, length) for _, _, _, _, _, _, width, length in zs_sense.DEVICES}

# Devices held off by a gate on a rail
HELD_OFF = tuple(name for name, _, _, gate, *_ in zs_sense.DEVICES if gate in ("VDD", "VSS"))

# Iteration counts of every run
OPTIONS = ".options itl1=500 itl2=200"

# The netlist's device line, with the diffusion geometry of the kit's xschem symbols
DEVICE_LINE = ("x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={length:.3f} W={width:.3f} nf=1 "
               "ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f} nrd={nr:.4f} nrs={nr:.4f} sa=0 sb=0 sd=0")

# Diffusion length beside each gate, as in the kit's xschem symbols (um)
DIFFUSION_UM = 0.29


class SenseError(RuntimeError):
    """A latch prediction that can't be made, named by its size and condition."""


@dataclass
class Spread:
    """The trip of one latch size at one condition: nominal swing needed and its mismatch sigma."""

    bias_mv: float
    sigma_mv: float
    slopes_mv: dict[str, float] = field(default_factory=dict)
    device_sigmas_mv: dict[str, float] = field(default_factory=dict)


def netlist(sizes: Mapping[str, float], shifts: Mapping[str, float] | None = None) -> str:
    """zs_sense as a subcircuit, the gate of each shifted device through a source that shifts its threshold (V).

    A positive shift weakens the device: the NMOS gate sits lower and the PMOS gate higher by the shift.
    """
    shifts = dict(shifts or {})
    names = {name for name, *_ in zs_sense.DEVICES}
    unknown = set(shifts) - names
    if unknown:
        raise SenseError(f"no device {', '.join(sorted(unknown))} in zs_sense")
    lines = [f".subckt zs_sense {' '.join(name for name, _ in zs_sense.PORTS)}"]
    for name, model, drain, gate, source, bulk, width, length in zs_sense.DEVICES:
        shift = shifts.get(name, 0.0)
        if shift:
            sign = -1 if model.startswith("nfet") else 1
            lines.append(f"vshift_{name} shift_{name} {gate} {sign * shift:.6g}")
            gate = f"shift_{name}"
        w, l = sizes[width], sizes[length]
        lines.append(DEVICE_LINE.format(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                                        length=l, width=w, ad=w * DIFFUSION_UM, pd=2 * (w + DIFFUSION_UM),
                                        nr=DIFFUSION_UM / w))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def deck(cfg, sizes: Mapping[str, float], bench: Mapping[str, float], condition: Condition,
         shifts: Mapping[str, float] | None = None, iterations: int | None = None, eq: str = "se") -> str:
    """The trip bench at one condition on the latch's own netlist, with the kit's models inline; eq names EQ's
    net."""
    text = zs_sense.trip_deck(cfg, f"configs/{cfg.name}.toml", bench, iterations, eq)
    title, rest = text.split("\n", 1)
    if ".param vdd=1.8\n" not in rest:
        raise SenseError("the trip bench lost its supply parameter")
    rest = rest.replace(".param vdd=1.8\n", f".param vdd={condition.vdd:g}\n", 1)
    head = [title, *ngspice.model_lines(Path(os.path.expandvars(str(cfg.pdk_dir))), condition.process),
            f".temp {condition.temp:g}", OPTIONS, netlist(sizes, shifts).rstrip("\n")]
    return "\n".join(head) + "\n" + rest


def swings_mv(cfg, cases: Sequence[tuple[Mapping[str, float], Mapping[str, float], Condition, Mapping[str, float]]],
              folder: Path, iterations: int | None = None, eq: str = "se") -> list[float]:
    """Run the trip bench of each case (sizes, bench, condition, shifts), with EQ on the net eq, and return each
    swing needed (mV)."""
    jobs = [ngspice.Job(Path(folder) / f"trip{index:03d}", deck(cfg, *case, iterations=iterations, eq=eq))
            for index, case in enumerate(cases)]

    # Read a swing past the search's bounds as infinite, and a latch that hangs undecided as one that never
    # reads a 1, so that the sizer steers away from both
    def reduce(job, log):
        path = Path(job.folder) / trip.FILE_LOG
        try:
            return trip.swing_needed_mv(*trip.load_log(path), path)
        except trip.OutsideSearch as error:
            return math.inf if error.side == "above" else -math.inf
        except trip.Unresolved:
            return math.inf
        except trip.TripDataError as error:
            raise SenseError(str(error)) from None

    return ngspice.run_all(jobs, reduce=reduce, vectors=False)


def single_sigmas_v(tables: Tables, sizes: Mapping[str, float]) -> dict[str, float]:
    """Threshold sigma (V) of each device alone, the pair sigma at its own geometry over sqrt(2)."""
    found = {}
    for name, model, *_, width, length in zs_sense.DEVICES:
        device = model.split("_")[0]
        found[name] = tables.sigma_vt(device, sizes[width], sizes[length]) / math.sqrt(2)
    return found


def spread(cfg, tables: Tables, sizes: Mapping[str, float], bench: Mapping[str, float],
           conditions: Sequence[Condition], folder: Path) -> dict[str, Spread]:
    """Nominal swing needed and its Pelgrom sigma at each condition.

    Each device's threshold is stepped by DIFFERENCE_SIGMAS of its own sigma either way, and the slopes of the
    swing needed add in quadrature, so that every pair is referred to the input through the latch itself.
    """
    # Leave out devices whose gate sits on a rail, because a device held off moves nothing with its threshold
    sigmas = {name: sigma for name, sigma in single_sigmas_v(tables, sizes).items() if name not in HELD_OFF}
    cases = []
    for condition in conditions:
        cases.append((sizes, bench, condition, {}))
        for name, sigma in sigmas.items():
            for sign in (1, -1):
                cases.append((sizes, bench, condition, {name: sign * DIFFERENCE_SIGMAS * sigma}))
    found = iter(swings_mv(cfg, cases, folder))
    result = {}
    for condition in conditions:
        nominal = next(found)
        slopes = {}
        for name in sigmas:
            up, down = next(found), next(found)
            slopes[name] = (up - down) / (2 * DIFFERENCE_SIGMAS)
        result[condition.name] = Spread(nominal, math.sqrt(sum(slope ** 2 for slope in slopes.values())), slopes,
                                        {name: sigma * 1e3 for name, sigma in sigmas.items()})
    return result


def gate_capacitance_f(tables: Tables, device: str, w: float, l: float, vdd: float) -> float:
    """Gate capacitance (F) of one device fully on, from the tables at tt and the nominal temperature."""
    return tables.iv(device, "tt", "cgg", temp=27.0, w=w, l=l, vgs=vdd, vds=vdd / 2)


def decision_energy_fj(tables: Tables, sizes: Mapping[str, float], vdd: float) -> float:
    """Energy (fJ) that one decision draws: SE and EQ toggled, and the heavier output node restored.

    Only gate capacitance is counted, because the tables hold no junction capacitance, so the figure ranks
    sizes rather than giving the energy whole.
    """
    loads = {"SE": 0.0, "OUT": 0.0, "OUTB": 0.0}
    for name, model, drain, gate, source, bulk, width, length in zs_sense.DEVICES:
        # Count EQ with SE, which drives it in a read
        node = "SE" if gate == "EQ" else gate
        if node in loads:
            loads[node] += gate_capacitance_f(tables, model.split("_")[0], sizes[width], sizes[length], vdd)
    return (loads["SE"] + max(loads["OUT"], loads["OUTB"])) * vdd ** 2 * 1e15
