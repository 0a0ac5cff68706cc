"""zs_sense, the DZS sense latch."""

from .. import stamp, xschem
from ..measure import trip
from . import record as sizing_record

NAME = "zs_sense"

PORTS = [("INP", "in"), ("INN", "in"), ("SE", "in"), ("EQ", "in"), ("OUT", "out"), ("OUTB", "out"),
         ("VDD", "inout"), ("VSS", "inout")]

# Devices: name, kit model, drain, gate, source, bulk, width key, length key
# MPI and MPIB isolate the latch from its inputs once SE rises. MND pulls OUT low while OUTB is high and EQ
# is on, so equal inputs resolve as 0. MNM is held off and gives OUTB the drain that MND gives OUT.
DEVICES = [
    ("MPI", "pfet_01v8", "OUT", "SE", "INP", "VDD", "pass_w_um", "pass_l_um"),
    ("MPIB", "pfet_01v8", "OUTB", "SE", "INN", "VDD", "pass_w_um", "pass_l_um"),
    ("MP1", "pfet_01v8", "OUT", "OUTB", "VDD", "VDD", "pp_w_um", "pp_l_um"),
    ("MP2", "pfet_01v8", "OUTB", "OUT", "VDD", "VDD", "pp_w_um", "pp_l_um"),
    ("MN1", "nfet_01v8", "OUT", "OUTB", "TAIL", "VSS", "np_w_um", "np_l_um"),
    ("MN2", "nfet_01v8", "OUTB", "OUT", "TAIL", "VSS", "np_w_um", "np_l_um"),
    ("MNT", "nfet_01v8", "TAIL", "SE", "VSS", "VSS", "tail_w_um", "tail_l_um"),
    ("MND", "nfet_01v8", "OUT", "OUTB", "X", "VSS", "dzs_w_um", "dzs_l_um"),
    ("MNM", "nfet_01v8", "OUTB", "VSS", "X", "VSS", "dzs_w_um", "dzs_l_um"),
    ("MNF", "nfet_01v8", "X", "EQ", "VSS", "VSS", "foot_w_um", "foot_l_um"),
]

# Sizes that the sizing record gives, in um
SIZE_KEYS = ("pass_w_um", "pass_l_um", "pp_w_um", "pp_l_um", "np_w_um", "np_l_um", "tail_w_um", "tail_l_um",
             "dzs_w_um", "dzs_l_um", "foot_w_um", "foot_l_um")

# Trip bench conditions that the sizing record gives: the column's loads on HI and RBL beyond the latch and its
# precharge pair, the cell's read current, the precharge pair, the control drivers, the output inverter with its
# dummy, and the wire of SE and the latch nodes
BENCH_KEYS = ("c_hi_ff", "c_rbl_ff", "i_cell_ua", "pre_w_um", "pre_l_um", "drv_n_w_um", "drv_p_w_um", "inv_n_w_um",
              "inv_n_l_um", "inv_p_w_um", "inv_p_l_um", "se_wire_ff", "out_wire_ff", "outb_wire_ff")

def ports(cfg):
    return PORTS


def record(cfg):
    """The latch's entry of the sizing record that `khurel size` wrote."""
    sense = sizing_record.entry(cfg, "sense")
    for part, keys in (("sizes", SIZE_KEYS), ("bench", BENCH_KEYS)):
        sense[part] = sizing_record.numbers(cfg, sense.get(part), keys, f"sense {part}")
    return sense


def sizes(cfg):
    return record(cfg)["sizes"]


def schematic(cfg, source):
    size = sizes(cfg)
    body = xschem.pins(PORTS)
    for index, (name, model, drain, gate, src, bulk, width, length) in enumerate(DEVICES):
        body += xschem.mos(name, model, 160 * (index % 5), 200 * (index // 5), size[width], size[length],
                           (drain, gate, src, bulk), 1 + 4 * index)
    return xschem.schematic(source, body)


def layout(cfg):
    return sizes(cfg)


# Trip bench: the latch as the column drives and loads it. HI and RBL carry the column's capacitance, are
# precharged by the column's pair and released, and one is lowered at the cell's read current until SE fires;
# PRE_N and SE come through the column's control inverters. A counted bisection of the swing runs within one
# mismatch sample.
TRIP_DECK = """\
* trip: input swing that zs_sense needs to resolve OUT = 1, on the column's loads
* {stamp}
.param vdd=1.8
.param c_hi={c_hi_ff:.3f}f c_rbl={c_rbl_ff:.3f}f i_cell={i_cell_ua:.3f}u swing=0
.param t_ramp={{max(abs(swing), {floor_v}) * (swing < 0 ? c_hi : c_rbl) / i_cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vvdrv vdrv 0 {{vdd}}
.subckt trip_driver in out vdrv vss wp={drv_p_w_um:g} wn={drv_n_w_um:g}
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w={{wp}} l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15
.ends
* precharge HI and RBL, then release them
vpre_in pre_in 0 pulse({{vdd}} 0 {t_release}n {t_edge}n {t_edge}n 100n 200n)
xpre_drv pre_in pre_n vdrv vss trip_driver
xpre_hi inp pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={pre_w_um:g} l={pre_l_um:g}
xpre_rbl inn pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={pre_w_um:g} l={pre_l_um:g}
chi inp vss {{c_hi}}
crbl inn vss {{c_rbl}}
* lower INN for a positive swing, INP for a negative one
iinn inn vss pulse(0 {{swing > 0 ? i_cell : 0}} {t_start}n 1p 1p {{t_ramp}} 100n)
iinp inp vss pulse(0 {{swing < 0 ? i_cell : 0}} {t_start}n 1p 1p {{t_ramp}} 100n)
* fire SE, with EQ tied to it as in the column, at the end of the ramp
vse_in se_in 0 pulse({{vdd}} 0 {{{t_start}n + t_ramp}} {t_edge}n {t_edge}n 100n 200n)
xse_drv se_in se vdrv vss trip_driver
cse_wire se vss {se_wire_ff:.3f}f
xsense inp inn se {eq} out outb vdd vss zs_sense
* load OUTB with the output inverter and OUT with its dummy, on the column's wire, and DOUT with an inverter
cout_wire out vss {out_wire_ff:.3f}f
coutb_wire outb vss {outb_wire_ff:.3f}f
xinv_p dout outb vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w_um:g} l={inv_p_l_um:g}
xinv_n dout outb vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w_um:g} l={inv_n_l_um:g}
xdummy_p vdd out vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w_um:g} l={inv_p_l_um:g}
xdummy_n vss out vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w_um:g} l={inv_n_l_um:g}
xload dout dout_load vdrv vss trip_driver wp=0.84 wn=0.42
.control
let iterations = {iterations}
let low = {low_v}
let high = {high_v}
let k = 0
echo "trip_search {iterations} {low_v} {high_v}"
while k <= iterations
  if k < iterations
    let try = (low + high) / 2
  else
    let try = high
  end
  alterparam swing = $&try
  reset
  tran {step}n {stop}n
  meas tran vinp find v(inp) when v(se)={se_start_v} rise=1
  meas tran vinn find v(inn) when v(se)={se_start_v} rise=1
  meas tran vout find v(out) at={decide}n
  meas tran voutb find v(outb) at={decide}n
  * run a step that is still undecided again, and read it later
  let wide = vout
  if voutb > vout
    let wide = voutb
  end
  if abs(vout - voutb) < {undecided} * wide
    reset
    tran {step}n {late_stop}n
    meas tran vinp find v(inp) when v(se)={se_start_v} rise=1
    meas tran vinn find v(inn) when v(se)={se_start_v} rise=1
    meas tran vout find v(out) at={late}n
    meas tran voutb find v(outb) at={late}n
  end
  echo "trip_step $&k $&try $&vinp $&vinn $&vout $&voutb"
  if vout > voutb
    let high = try
  else
    let low = try
  end
  let k = k + 1
end
.endc
.end
"""

# Search the swing from -150 to +300 mV in 10 halvings (0.44 mV), then run the least passing swing again. A
# finer search leaves the last steps so close to the trip that a slow latch is still undecided at the end.
SEARCH = {"iterations": 10, "low_v": -0.15, "high_v": 0.3}

# Release the precharge 0.5 ns before the ramp, with 20 ps edges, and run ten steps past the decision
TIMING = {"t_release": 0.5, "t_start": 1.0, "t_edge": 0.02, "step": 0.005}

# Read the outputs DECIDE_NS after the latest SE. A step whose outputs still lie less than the measure's
# resolved fraction of the higher one apart then is run again and read LATE_NS after the latest SE, because a
# step within a fraction of a mV of the trip leaves the latch near its metastable point for long: the extracted
# col32 latch of one mismatch sample at tt, 1.62 V, -40 C stood at 0.708 and 0.709 V 3 ns after SE at a step
# 0.44 mV from its trip, and had decided 8 ns after it. The measure takes the later outputs and fails a step
# that is undecided even there. The latch searches of col16 and col32 gave the same records with DECIDE_NS at
# 1.5 and at 3 ns, and the shorter run costs about a third less. The read bench holds the column's speed.
DECIDE_NS = 1.5
LATE_NS = 8.0

# Read the inputs as SE leaves ground
SE_START_V = 0.01

# Keep a ramp of at least 1 mV, so that a zero swing still has a finite SE time
FLOOR_V = 0.001


# EQ's net on the trip bench: SE, as in the column, or VSS, which holds the equal-input path off
EQ_NETS = ("se", "vss")


def trip_deck(cfg, source, bench=None, iterations=None, eq="se"):
    """The trip bench; bench gives its loads, current and devices, by default from the sizing record, and eq
    the net that EQ is tied to."""
    if eq not in EQ_NETS:
        raise ValueError(f"trip bench: EQ on '{eq}', which is none of {', '.join(EQ_NETS)}")
    bench = bench or record(cfg)["bench"]
    search = dict(SEARCH, iterations=iterations or SEARCH["iterations"])
    ramp_max_ns = max(SEARCH["high_v"] * bench["c_rbl_ff"], -SEARCH["low_v"] * bench["c_hi_ff"]) / bench["i_cell_ua"]
    decide = TIMING["t_start"] + ramp_max_ns + DECIDE_NS
    late = TIMING["t_start"] + ramp_max_ns + LATE_NS
    tail = TIMING["step"] * 10
    return TRIP_DECK.format(stamp=stamp.line("benches", source), floor_v=FLOOR_V, se_start_v=SE_START_V,
                            decide=f"{decide:.4f}", stop=f"{decide + tail:.4f}", late=f"{late:.4f}",
                            late_stop=f"{late + tail:.4f}", undecided=trip.RESOLVED_FRACTION, eq=eq, **search,
                            **TIMING, **bench)


BENCHES = {"trip": trip_deck}
