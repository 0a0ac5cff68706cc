"""Read column predictions."""

from __future__ import annotations

import math
import os
from pathlib import Path
from types import SimpleNamespace
from typing import Any, Mapping, Sequence

import numpy as np

from .. import ngspice
from ..cells import mim_load, zs_array, zs_cell, zs_column, zs_sense, zs_wdrv
from ..measure import read
from ..tables import Tables
from .cell import Condition
from .sense import DEVICE_LINE, DIFFUSION_UM, OPTIONS
from .sense import netlist as sense_netlist

# Wire capacitance from Magic's extraction of zs_column with the layout of zs_column.tcl. RBL runs 4.55 um a row
# over the array at 0.1945 fF/um, and past the array down to the MiM switch under the write driver, with the MiM's
# bottom plate above it. The extracted RBL of the column with its MiM block (23.0 fF in col16, 36.1 fF in col32)
# puts that run at 45.4 and 40.0 um of the same wire, and the mean is taken. HI carries 8.6 and 8.5 fF there,
# most of it on its riser to the off copies of the switch. The substrate term of the tech file alone
# (0.078 fF/um) leaves out the coupling to the write bitlines. The latch's output nets and the control inputs
# carry wire that both reads charge alike, so it is in the read energy of a 0 and of a 1.
RBL_WIRE_FF_PER_UM = 0.1945
RBL_ABOVE_ARRAY_UM = 42.7
WIRE_FF = {"HI": 8.5, "SA_OUT": 3.71, "SA_OUTB": 3.93, "SE": 2.86, "PRE_N": 1.20}

# Write bitline wire from the same extraction: WBL carried 11.38 fF and WBLB 13.34 fF on the 16 rows
WBL_WIRE_FF_PER_UM = 0.1563
WBLB_WIRE_FF_PER_UM = 0.1832

# Measure node capacitance at 1 GHz, where the bias inductor is open and every junction and gate is charged
CAP_FREQUENCY_HZ = 1e9
BIAS_HENRY = 1.0

# Restore RBL on a grid of this many points from 0 V
RESTORE_POINTS = 2000


class ColumnError(RuntimeError):
    """A column prediction that can't be made, named by its condition."""


def _devices(devices, sizes) -> list[str]:
    lines = []
    for name, model, drain, gate, source, bulk, width, length in devices:
        w, l = sizes[width], sizes[length]
        lines.append(DEVICE_LINE.format(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                                        length=l, width=w, ad=w * DIFFUSION_UM, pd=2 * (w + DIFFUSION_UM),
                                        nr=DIFFUSION_UM / w))
    return lines


def cell_netlist(cell_sizes: Mapping[str, float]) -> str:
    ports = " ".join(name for name, _ in zs_cell.PORTS)
    return "\n".join([f".subckt zs_cell {ports}", *_devices(zs_cell.DEVICES, cell_sizes), ".ends"]) + "\n"


def array_netlist(rows: int) -> str:
    lines = [f".subckt zs_array {' '.join(zs_array.port_names(SimpleNamespace(rows=rows)))}"]
    for row in range(rows):
        lines.append(f"xrow{row} RBL RWL[{row}] WBL WBLB WWL[{row}] Q[{row}] QB[{row}] VDD VSS zs_cell")
    return "\n".join(lines + [".ends"]) + "\n"


# Devices of the column that the trip bench draws itself beside the latch: the RBL and HI precharge pair
TRIP_DRAWN = ("MPR", "MPH")


def body(rows: int, sizes: Mapping[str, float], latch: bool = True) -> list[str]:
    """The column's own elements: the array, the latch and the seven devices; without latch, what the column
    hangs on the latch's inputs beyond the latch and the precharge pair, as the trip bench takes it."""
    bits = range(rows - 1, -1, -1)
    array = ["RBL", "WBL", "WBLB"] + [f"RWL[{row}]" for row in bits] + [f"WWL[{row}]" for row in bits] + ["VDD", "VSS"]
    sense = [zs_column.SENSE_NETS[name] for name, _ in zs_sense.PORTS]
    driver = [zs_column.WDRV_NETS[name] for name, _ in zs_wdrv.PORTS]
    load = [zs_column.MIM_NETS[name] for name, _ in mim_load.PORTS]
    devices = [device for device in zs_column.DEVICES if latch or device[0] not in TRIP_DRAWN]
    return [f"xarray {' '.join(array)} zs_array", *([f"xsense {' '.join(sense)} zs_sense"] if latch else []),
            f"xwdrv {' '.join(driver)} zs_wdrv", f"xmim {' '.join(load)} mim_load", *_devices(devices, sizes)]


def wires(rows: int, pitch_um: float) -> dict[str, float]:
    """Wire capacitance (fF) of RBL and of the column's other drawn nets."""
    return {"RBL": (rows * pitch_um + RBL_ABOVE_ARRAY_UM) * RBL_WIRE_FF_PER_UM, **WIRE_FF,
            "WBL": rows * pitch_um * WBL_WIRE_FF_PER_UM, "WBLB": rows * pitch_um * WBLB_WIRE_FF_PER_UM}


def driver_netlist(driver_sizes: Mapping[str, float]) -> str:
    ports = " ".join(name for name, _ in zs_wdrv.PORTS)
    return "\n".join([f".subckt zs_wdrv {ports}", *_devices(zs_wdrv.DEVICES, driver_sizes), ".ends"]) + "\n"


def mim_netlist(mim_sizes: Mapping[str, float]) -> str:
    ports = " ".join(name for name, _ in mim_load.PORTS)
    name, top, bottom, width, length = mim_load.CAPACITOR
    return "\n".join([f".subckt mim_load {ports}", *_devices(mim_load.DEVICES, mim_sizes),
                      f"x{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={mim_sizes[width]:g} "
                      f"l={mim_sizes[length]:g}", ".ends"]) + "\n"


def netlists(rows: int, cell_sizes, sense_sizes, column_sizes, wire_ff: Mapping[str, float],
             driver_sizes: Mapping[str, float], mim_sizes: Mapping[str, float]) -> str:
    """zs_cell, zs_array, zs_sense, zs_wdrv, mim_load and zs_column as plain subcircuits, as the schematic stage
    draws them, with the wire of RBL and HI as a capacitor on each (the drawn column carries no such element)."""
    column = [f".subckt zs_column {' '.join(zs_column.port_names(SimpleNamespace(rows=rows)))}", *body(rows, column_sizes),
              *(f"cwire_{net} {net} VSS {value:.4f}f" for net, value in wire_ff.items()), ".ends"]
    return (cell_netlist(cell_sizes) + array_netlist(rows) + (sense_netlist(sense_sizes) if sense_sizes else "")
            + driver_netlist(driver_sizes) + mim_netlist(mim_sizes) + "\n".join(column) + "\n")


def _head(cfg, condition: Condition) -> list[str]:
    return [*ngspice.model_lines(Path(os.path.expandvars(str(cfg.pdk_dir))), condition.process),
            f".temp {condition.temp:g}", OPTIONS]


# Capacitance of RBL and HI, every other node held at its level between reads
CAP_DECK = """\
* capacitance of RBL and HI between reads
{head}
{netlists}
vvdd VDD 0 {vdd:g}
vvss VSS 0 0
vpre PRE_N 0 {vdd:g}
vse SE 0 0
vd D 0 0
vwe WE 0 0
vcmode CMODE 0 {cmode:g}
vrwl RWLS 0 0
vwwl WWLS 0 0
{rails}
{body}
{wire}
vbias_rbl rbl_bias 0 {rbl_bias:g}
lbias_rbl rbl_bias RBL {henry:g}
vbias_hi hi_bias 0 {vdd:g}
lbias_hi hi_bias HI {henry:g}
irbl 0 RBL dc 0 ac {rbl_ac:g}
ihi 0 HI dc 0 ac {hi_ac:g}
.control
ac lin 1 {frequency:g} {frequency:g}
let c_ff = 1e15 / (2 * pi * {frequency:g} * mag(v({node})))
echo "column_cap $&c_ff"
.endc
.end
"""


def _capacitance_ff(job, log) -> float:
    """The capacitance (fF) that one run of the capacitance deck printed."""
    found = [line.split() for line in log.splitlines() if line.startswith("column_cap ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise ColumnError(f"{job.folder}: the capacitance run printed no column_cap line")
    value = float(found[0][1])
    if not 0 < value < math.inf:
        raise ColumnError(f"{job.folder}: capacitance {value} is not a positive finite number")
    return value


def capacitances_ff(cfg, cell_sizes, sense_sizes, column_sizes, wire_ff: Mapping[str, float],
                    conditions: Sequence[Condition], folder: Path,
                    driver_sizes: Mapping[str, float], mim_sizes: Mapping[str, float],
                    latch: bool = True) -> list[tuple[float, float]]:
    """Capacitance (fF) of RBL and of HI at each condition, from ngspice on the schematic netlists; without latch,
    the load that the column puts on the latch's inputs beyond the latch and its precharge pair.

    Each node is driven alone in its own run, so that the coupling through the latch's pass devices does not
    count twice.
    """
    rows = cfg.rows
    rails = [f"vrwl{row} RWL[{row}] RWLS 0" for row in range(rows)] + [f"vwwl{row} WWL[{row}] WWLS 0"
                                                                        for row in range(rows)]
    # Hold the latch nodes at VDD, where they rest between reads, when the latch is left out
    held = [f"vhold_{net} {net} VDD 0" for net in ("SA_OUT", "SA_OUTB")]
    jobs = []
    for index, condition in enumerate(conditions):
        for node, rbl_ac, hi_ac in (("rbl", 1, 0), ("hi", 0, 1)):
            text = CAP_DECK.format(head="\n".join(_head(cfg, condition)),
                                   netlists=netlists(rows, cell_sizes, sense_sizes, column_sizes, {},
                                                     driver_sizes, mim_sizes).rstrip("\n"),
                                   wire="\n".join(f"cwire_{net} {net} VSS {value:.4f}f" for net, value in wire_ff.items()),
                                   vdd=condition.vdd, rails="\n".join(rails),
                                   body="\n".join(body(rows, column_sizes, latch) + ([] if latch else held)),
                                   henry=BIAS_HENRY, frequency=CAP_FREQUENCY_HZ, rbl_ac=rbl_ac, hi_ac=hi_ac,
                                   node=node, cmode=0, rbl_bias=condition.vdd)
            jobs.append(ngspice.Job(Path(folder) / f"cap{index:02d}_{node}", text))

    found = ngspice.run_all(jobs, reduce=_capacitance_ff, vectors=False)
    return [(found[2 * index], found[2 * index + 1]) for index in range(len(conditions))]


def compute_capacitance_ff(cfg, record: Mapping[str, Any], mim_sizes: Mapping[str, float],
                           conditions: Sequence[Condition], below_v: float, folder: Path) -> list[float]:
    """Capacitance (fF) on RBL in compute mode at each condition, the switch closed and the MiM behind it, with
    RBL biased below_v under the supply, from ngspice on the schematic netlists. The switch's channel and the
    junctions on the MiM's side count here, which the read-mode capacitance leaves out."""
    rows = cfg.rows
    wire = wires(rows, record["box_um"][1])
    rails = [f"vrwl{row} RWL[{row}] RWLS 0" for row in range(rows)] + [f"vwwl{row} WWL[{row}] WWLS 0"
                                                                        for row in range(rows)]
    sizes = (record["cell"], record["sense"]["sizes"], record["column"]["sizes"])
    jobs = []
    for index, condition in enumerate(conditions):
        text = CAP_DECK.format(head="\n".join(passive_head(cfg, condition)),
                               netlists=netlists(rows, *sizes, {}, record["wdrv"]["sizes"], mim_sizes).rstrip("\n"),
                               wire="\n".join(f"cwire_{net} {net} VSS {value:.4f}f" for net, value in wire.items()),
                               vdd=condition.vdd, rails="\n".join(rails), body="\n".join(body(rows, sizes[2])),
                               henry=BIAS_HENRY, frequency=CAP_FREQUENCY_HZ, rbl_ac=1, hi_ac=0, node="rbl",
                               cmode=condition.vdd, rbl_bias=condition.vdd - below_v)
        jobs.append(ngspice.Job(Path(folder) / f"ccap{index:02d}", text))

    return ngspice.run_all(jobs, reduce=_capacitance_ff, vectors=False)


def mos_cap_f(tables: Tables, w: float, l: float, vdd: float) -> float:
    """Gate capacitance (F) of the HI capacitor, an NMOS in inversion with its gate at the precharge level."""
    return tables.iv("nfet", "tt", "cgg", temp=27.0, w=w, l=l, vgs=vdd, vds=0.0)


def restore_ns(tables: Tables, w: float, l: float, condition: Condition, cap_ff: float, residual_v: float) -> float:
    """Time (ns) for a precharge PMOS to lift a node of cap_ff from 0 V to within residual_v of the supply."""
    vdd = condition.vdd
    if not 0 < residual_v < vdd:
        raise ColumnError(f"precharge residual {residual_v:g} V must lie inside the supply {vdd:g} V")
    level = np.linspace(0.0, vdd - residual_v, RESTORE_POINTS)
    current = np.array([tables.iv("pfet", condition.process, "id", temp=condition.temp, w=w, l=l, vgs=vdd,
                                  vds=vdd - v) for v in level])
    if not np.all(current > 0):
        raise ColumnError(f"precharge {w:g}/{l:g} um draws no current at {condition.name}")
    return float(np.trapezoid(cap_ff * 1e-15 / current, level) * 1e9)


def read_deck(cfg, cell_sizes, sense_sizes, column: Mapping[str, Mapping[str, float]],
              condition: Condition, wire_ff: Mapping[str, float]) -> str:
    """The read bench at one condition on the schematic netlists, with the kit's models inline."""
    text = zs_column.read_deck(cfg, f"configs/{cfg.name}.toml", column)
    title, rest = text.split("\n", 1)
    if ".param vdd=1.8\n" not in rest:
        raise ColumnError("the read bench lost its supply parameter")
    rest = rest.replace(".param vdd=1.8\n", f".param vdd={condition.vdd:g}\n", 1)
    head = [title, *_head(cfg, condition),
            netlists(cfg.rows, cell_sizes, sense_sizes, column["sizes"], wire_ff, column["driver"],
                     column["mim"]).rstrip("\n")]
    return "\n".join(head) + "\n" + rest


def _read_jobs(cfg, cell_sizes, sense_sizes, wire_ff, cases, folder) -> list:
    return [ngspice.Job(Path(folder) / f"read{index:03d}", read_deck(cfg, cell_sizes, sense_sizes, column, condition,
                                                                      wire_ff))
            for index, (column, condition) in enumerate(cases)]


def read_figures(cfg, cell_sizes, sense_sizes, wire_ff: Mapping[str, float], cases: Sequence[tuple[Mapping, Condition]],
                 folder: Path, tolerate: bool = False) -> list[dict[str, float] | None]:
    """Run the read bench of each case (column sizes and timing, condition) and return its figures.

    With tolerate, a run whose reads the measure refuses (a wrong read among them) gives None.
    """
    jobs = _read_jobs(cfg, cell_sizes, sense_sizes, wire_ff, cases, folder)

    def reduce(job, log):
        try:
            return read.figures(job.folder)
        except read.ReadDataError as error:
            if tolerate:
                return None
            raise ColumnError(str(error)) from None

    return ngspice.run_all(jobs, reduce=reduce, vectors=False)


def read_outcomes(cfg, cell_sizes, sense_sizes, wire_ff: Mapping[str, float],
                  cases: Sequence[tuple[Mapping, Condition]], folder: Path) -> list[list]:
    """Run the read bench of each case and return its reads as read.outcomes gives them, a wrong read as None
    with its message."""
    jobs = _read_jobs(cfg, cell_sizes, sense_sizes, wire_ff, cases, folder)

    def reduce(job, log):
        try:
            return read.outcomes(job.folder)
        except read.ReadDataError as error:
            raise ColumnError(str(error)) from None

    return ngspice.run_all(jobs, reduce=reduce, vectors=False)


# Compute on the schematic: the MiM on RBL, the first compute_rows rows raised for t_c with count of them
# holding 1, and RBL read once the MiM and RBL have shared their charge
COMPUTE_DECK = """\
* compute: {count} of {raised} raised cells holding 1, {condition}
{head}
{netlists}
vvdd VDD 0 {vdd:g}
vvss VSS 0 0
vpre PRE_N 0 pwl(0 0 {release:.4f}n 0 {released:.4f}n {vdd:g})
vcmode CMODE 0 {vdd:g}
vse SE 0 0
vd D 0 0
vwe WE 0 0
vwwl WWLS 0 0
vrwl_on RWLON 0 pwl(0 0 {rise:.4f}n 0 {risen:.4f}n {vdd:g} {fall:.4f}n {vdd:g} {fallen:.4f}n 0)
vrwl_off RWLOFF 0 0
{rails}
xcol {ports} zs_column
.ic {initial}
.option klu
.control
tran {step}n {stop:.4f}n
meas tran rbl_v find v(xcol.rbl) at={sample:.4f}n
meas tran mim_v find v(xcol.xmim.mim) at={sample:.4f}n
{checks}
echo "compute_level {count} $&rbl_v $&mim_v"
.endc
.end
"""

# Compute deck times (ns): the precharge released, the wordlines' rise and edge. RBL is read t_csample_ns of the
# sizing record after they fall.
COMPUTE_RELEASE_NS = 0.4
COMPUTE_RISE_NS = 0.5
COMPUTE_EDGE_NS = 0.02
COMPUTE_STEP_NS = 0.002


def passive_head(cfg, condition: Condition) -> list[str]:
    """The model cards of one condition with the resistor and capacitor corner that goes with its process (high
    at ss, low at ff), as the specification's corners pair them."""
    level = {"ss": "high", "ff": "low"}.get(condition.process)
    lines = _head(cfg, condition)
    if level is None:
        return lines
    swaps = {"parameters_res_nom.spice": f"parameters_res_{level}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{level}.spice",
             "res_typical__cap_typical.spice": f"res_{level}__cap_{level}.spice",
             "res_typical__cap_typical__lin.spice": f"res_{level}__cap_{level}__lin.spice"}
    found = []
    for line in lines:
        name = line.rsplit("/", 1)[-1]
        if name in swaps:
            line = line[:-len(name)] + swaps.pop(name)
        found.append(line)
    if swaps:
        raise ColumnError(f"the model cards at {condition.name} hold no {', '.join(swaps)}")
    return found


def compute_deck(cfg, cell_sizes, sense_sizes, column_sizes, driver_sizes, mim_sizes, wire_ff: Mapping[str, float],
                 condition: Condition, pulse_ns: float, count: int, sample_ns: float) -> str:
    """One compute on the schematic netlists at one condition, the MiM and RBL starting at the supply; RBL is read
    sample_ns after the wordlines fall."""
    rows, raised, vdd = cfg.rows, cfg.compute_rows, condition.vdd
    ports = {"VDD": "VDD", "VSS": "VSS", "PRE_N": "PRE_N", "D": "D", "WE": "WE", "SE": "SE", "CMODE": "CMODE",
             "DOUT": "DOUT"}
    for row in range(rows):
        ports[f"RWL[{row}]"] = "RWLON" if row < raised else "RWLOFF"
        ports[f"WWL[{row}]"] = "WWLS"
    initial = [f"v(xcol.rbl)={vdd:g}", f"v(xcol.xmim.mim)={vdd:g}"]
    checks = []
    for row in range(rows):
        one = row < count
        initial += [f"v(xcol.xarray.q[{row}])={vdd if one else 0:g}", f"v(xcol.xarray.qb[{row}])={0 if one else vdd:g}"]
        if row < raised:
            checks.append(f"meas tran q{row}_v find v(xcol.xarray.q[{row}]) at={{sample:.4f}}n")
            checks.append(f'echo "compute_cell {row} {int(one)} $&q{row}_v"')
    rise = COMPUTE_RISE_NS
    fall = rise + pulse_ns
    sample = fall + COMPUTE_EDGE_NS + sample_ns
    return COMPUTE_DECK.format(
        count=count, raised=raised, condition=condition.name, head="\n".join(passive_head(cfg, condition)),
        netlists=netlists(rows, cell_sizes, sense_sizes, column_sizes, wire_ff, driver_sizes, mim_sizes).rstrip("\n"),
        vdd=vdd, release=COMPUTE_RELEASE_NS, released=COMPUTE_RELEASE_NS + COMPUTE_EDGE_NS, rise=rise,
        risen=rise + COMPUTE_EDGE_NS, fall=fall, fallen=fall + COMPUTE_EDGE_NS, rails="",
        ports=" ".join(ports[name] for name in zs_column.port_names(SimpleNamespace(rows=rows))),
        initial=" ".join(initial), step=COMPUTE_STEP_NS, stop=sample + 0.05, sample=sample,
        checks="\n".join(check.format(sample=sample) for check in checks))


def compute_levels(cfg, record: Mapping[str, Any], conditions: Sequence[Condition], folder: Path) -> list[list[float]]:
    """RBL (V) after the compute pulse at every count from 0 to compute_rows, at each condition, from ngspice on
    the schematic netlists; a raised cell that flips fails the run."""
    wire = wires(cfg.rows, record["box_um"][1])
    sizes = (record["cell"], record["sense"]["sizes"], record["column"]["sizes"], record["wdrv"]["sizes"],
             record["mim"]["sizes"])
    pulse_ns, sample_ns = record["mim"]["timing"]["t_c_ns"], record["mim"]["timing"]["t_csample_ns"]
    jobs, supply = [], {}
    for index, condition in enumerate(conditions):
        for count in range(cfg.compute_rows + 1):
            job = ngspice.Job(Path(folder) / f"c{index:02d}_k{count}",
                              compute_deck(cfg, *sizes, wire, condition, pulse_ns, count, sample_ns))
            jobs.append(job)
            supply[job.folder] = condition.vdd

    def reduce(job, log):
        levels = [line.split() for line in log.splitlines() if line.startswith("compute_level ")]
        cells = [line.split() for line in log.splitlines() if line.startswith("compute_cell ")]
        if len(levels) != 1 or len(levels[0]) != 4 or len(cells) != cfg.compute_rows:
            raise ColumnError(f"{job.folder}: the compute run printed no compute_level line or too few cells")
        try:
            rbl = float(levels[0][2])
            states = [(int(row), int(bit), float(q)) for _, row, bit, q in cells]
        except ValueError:
            raise ColumnError(f"{job.folder}: a compute line holds no number") from None
        flipped = [row for row, bit, q in states if (q > supply[job.folder] / 2) != bool(bit)]
        if flipped:
            raise ColumnError(f"{job.folder}: raised cells {flipped} flipped")
        return rbl

    found = ngspice.run_all(jobs, reduce=reduce, vectors=False)
    per = cfg.compute_rows + 1
    return [found[index * per:(index + 1) * per] for index in range(len(conditions))]
