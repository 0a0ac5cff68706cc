"""zs_sense, the DZS sense latch."""

from .. import stamp, xschem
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

# Trip bench conditions that the sizing record gives
BENCH_KEYS = ("c_in_ff", "i_cell_ua")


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


# Trip bench: both inputs precharged on their column loads and released, then one lowered at the cell's read
# current until SE fires; a counted bisection of the swing within one mismatch sample
TRIP_DECK = """\
* trip: input swing that zs_sense needs to resolve OUT = 1
* {stamp}
.param vdd=1.8
.param c_in={c_in_ff:.3f}f i_cell={i_cell_ua:.3f}u swing=0
.param t_ramp={{max(abs(swing), {floor_v}) * c_in / i_cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
* precharge HI and RBL, then release them
vpre pre_n 0 pulse(0 {{vdd}} {t_release}n {t_edge}n {t_edge}n 100n 200n)
xpre_hi inp pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={pre_w} l={pre_l}
xpre_rbl inn pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={pre_w} l={pre_l}
chi inp vss {{c_in}}
crbl inn vss {{c_in}}
* lower INN for a positive swing, INP for a negative one
iinn inn vss pulse(0 {{swing > 0 ? i_cell : 0}} {t_start}n 1p 1p {{t_ramp}} 100n)
iinp inp vss pulse(0 {{swing < 0 ? i_cell : 0}} {t_start}n 1p 1p {{t_ramp}} 100n)
* fire SE, with EQ tied to it as in the column, at the end of the ramp
vse se 0 pulse(0 {{vdd}} {{{t_start}n + t_ramp}} {t_edge}n {t_edge}n 100n 200n)
xsense inp inn se se out outb vdd vss zs_sense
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

# Give the bench's precharge devices the size of a column precharge PMOS
PRECHARGE = {"pre_w": 1.0, "pre_l": 0.15}

# Read the outputs 3 ns after the latest SE, because a step within a fraction of a mV of the trip leaves the
# latch near its metastable point for over 2 ns at tt, 1.62 V, -40 C. The read bench holds its speed.
DECIDE_NS = 3.0

# Read the inputs as SE leaves ground
SE_START_V = 0.01

# Keep a ramp of at least 1 mV, so that a zero swing still has a finite SE time
FLOOR_V = 0.001


def trip_deck(cfg, source, bench=None, iterations=None):
    """The trip bench; bench gives c_in_ff and i_cell_ua, by default from the sizing record."""
    bench = bench or record(cfg)["bench"]
    search = dict(SEARCH, iterations=iterations or SEARCH["iterations"])
    ramp_max_ns = SEARCH["high_v"] * bench["c_in_ff"] * 1e-15 / (bench["i_cell_ua"] * 1e-6) * 1e9
    decide = TIMING["t_start"] + ramp_max_ns + DECIDE_NS
    return TRIP_DECK.format(stamp=stamp.line("benches", source), c_in_ff=bench["c_in_ff"],
                            i_cell_ua=bench["i_cell_ua"], floor_v=FLOOR_V, se_start_v=SE_START_V,
                            decide=f"{decide:.4f}", stop=f"{decide + TIMING['step'] * 10:.4f}", **search, **TIMING,
                            **PRECHARGE)


BENCHES = {"trip": trip_deck}
