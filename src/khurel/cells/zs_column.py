"""zs_column, the column: its array, write driver and read path."""

from .. import compute_sequence, march, stamp, xschem
from . import record as sizing_record
from . import mim_load, zs_array, zs_sense, zs_wdrv

NAME = "zs_column"

# Devices: name, kit model, drain, gate, source, bulk, width key, length key
# MPG and MNG invert PRE_N, and MPX, MPY, MNX and MNY make MPRE_N = NAND(PRE, CMODE), which gates the MiM's
# precharge in mim_load. In a read CMODE is low and MPRE_N stays high, so the long wire down to the MiM switch
# block never switches and PRE_N drives one small inverter instead.
# MDN and MDP are off copies of mim_load's switch, so that HI carries the junctions that the switch hangs on
# RBL; their far side sits at VDD, where HI rests, so that they leak nothing off HI.
# MPR and MPH precharge RBL and HI alike. MCH gives HI the capacitance that the cells and wire give RBL, so
# the latch's kickback is common to both inputs. MPD and MND load OUT as the output inverter loads OUTB.
DEVICES = [
    ("MPR", "pfet_01v8", "RBL", "PRE_N", "VDD", "VDD", "pre_w_um", "pre_l_um"),
    ("MPH", "pfet_01v8", "HI", "PRE_N", "VDD", "VDD", "pre_w_um", "pre_l_um"),
    ("MCH", "nfet_01v8", "VSS", "HI", "VSS", "VSS", "hi_w_um", "hi_l_um"),
    ("MPO", "pfet_01v8", "DOUT", "SA_OUTB", "VDD", "VDD", "inv_p_w_um", "inv_p_l_um"),
    ("MNO", "nfet_01v8", "DOUT", "SA_OUTB", "VSS", "VSS", "inv_n_w_um", "inv_n_l_um"),
    ("MPD", "pfet_01v8", "VDD", "SA_OUT", "VDD", "VDD", "inv_p_w_um", "inv_p_l_um"),
    ("MND", "nfet_01v8", "VSS", "SA_OUT", "VSS", "VSS", "inv_n_w_um", "inv_n_l_um"),
    ("MPM", "pfet_01v8", "CMODE_N", "CMODE", "VDD", "VDD", "inv_p_w_um", "inv_p_l_um"),
    ("MNM", "nfet_01v8", "CMODE_N", "CMODE", "VSS", "VSS", "inv_n_w_um", "inv_n_l_um"),
    ("MPG", "pfet_01v8", "PRE", "PRE_N", "VDD", "VDD", "inv_p_w_um", "inv_p_l_um"),
    ("MNG", "nfet_01v8", "PRE", "PRE_N", "VSS", "VSS", "inv_n_w_um", "inv_n_l_um"),
    ("MPX", "pfet_01v8", "MPRE_N", "PRE", "VDD", "VDD", "inv_p_w_um", "inv_p_l_um"),
    ("MPY", "pfet_01v8", "MPRE_N", "CMODE", "VDD", "VDD", "inv_p_w_um", "inv_p_l_um"),
    ("MNX", "nfet_01v8", "MPRE_N", "PRE", "XG", "VSS", "inv_n_w_um", "inv_n_l_um"),
    ("MNY", "nfet_01v8", "XG", "CMODE", "VSS", "VSS", "inv_n_w_um", "inv_n_l_um"),
    ("MDN", "nfet_01v8", "HI", "VSS", "VDD", "VSS", "dummy_n_w_um", "dummy_n_l_um"),
    ("MDP", "pfet_01v8", "HI", "VDD", "VDD", "VDD", "dummy_p_w_um", "dummy_p_l_um"),
]

# Sizes that the sizing record gives, in um
SIZE_KEYS = ("pre_w_um", "pre_l_um", "hi_w_um", "hi_l_um", "inv_n_w_um", "inv_n_l_um", "inv_p_w_um",
             "inv_p_l_um", "dummy_n_w_um", "dummy_n_l_um", "dummy_p_w_um", "dummy_p_l_um")

# Read cycle times that the sizing record gives, in ns
TIMING_KEYS = ("t_pre_ns", "t_gap_ns", "t_se_ns", "t_rwl_ns", "t_sense_ns", "t_wset_ns", "t_write_ns", "t_wrec_ns",
               "t_edge_ns")

# Latch connections: INP on HI, INN on RBL, EQ on SE
SENSE_NETS = {"INP": "HI", "INN": "RBL", "SE": "SE", "EQ": "SE", "OUT": "SA_OUT", "OUTB": "SA_OUTB",
              "VDD": "VDD", "VSS": "VSS"}

# Write driver connections: WBL and WBLB are the column's own nets
WDRV_NETS = {"D": "D", "WE": "WE", "WBL": "WBL", "WBLB": "WBLB", "VDD": "VDD", "VSS": "VSS"}

# MiM load connections: the switch on RBL, CMODE_N from the column's own inverter (MPM and MNM), and the
# precharge gated by MPRE_N
MIM_NETS = {"RBL": "RBL", "PRE_N": "MPRE_N", "CMODE": "CMODE", "CMODE_N": "CMODE_N", "VDD": "VDD", "VSS": "VSS"}

# Inner nets that benches probe, labelled in the layout too
PROBED = ("RBL", "HI", "SA_OUT", "SA_OUTB", "WBL", "WBLB")


def ports(cfg):
    top = cfg.rows - 1
    return [("VDD", "inout"), ("VSS", "inout"), ("PRE_N", "in"), (f"RWL[{top}:0]", "in"),
            (f"WWL[{top}:0]", "in"), ("D", "in"), ("WE", "in"), ("SE", "in"), ("CMODE", "in"), ("DOUT", "out")]


def port_names(cfg):
    """Ports one bit each, as a netlist's .subckt line gives them."""
    rows = range(cfg.rows - 1, -1, -1)
    return (["VDD", "VSS", "PRE_N"] + [f"RWL[{row}]" for row in rows] + [f"WWL[{row}]" for row in rows]
            + ["D", "WE", "SE", "CMODE", "DOUT"])


def record(cfg):
    """The column's entry of the sizing record that `khurel size` wrote."""
    column = sizing_record.entry(cfg, "column")
    for part, keys in (("sizes", SIZE_KEYS), ("timing", TIMING_KEYS)):
        column[part] = sizing_record.numbers(cfg, column.get(part), keys, f"column {part}")
    return column


def sizes(cfg):
    return record(cfg)["sizes"]


def schematic(cfg, source, size=None):
    size = size or sizes(cfg)
    top = cfg.rows - 1
    body = xschem.pins(ports(cfg))
    array_nets = {"RBL": "RBL", "WBL": "WBL", "WBLB": "WBLB", f"RWL[{top}:0]": f"RWL[{top}:0]",
                  f"WWL[{top}:0]": f"WWL[{top}:0]", "VDD": "VDD", "VSS": "VSS"}
    body += xschem.instance("zs_array.sym", "xarray", 200, 0, zs_array.ports(cfg), array_nets, 1)
    label = 1 + len(array_nets)
    body += xschem.instance("zs_sense.sym", "xsense", 600, 0, zs_sense.PORTS, SENSE_NETS, label)
    label += len(SENSE_NETS)
    body += xschem.instance("zs_wdrv.sym", "xwdrv", 200, -400, zs_wdrv.PORTS, WDRV_NETS, label)
    label += len(WDRV_NETS)
    body += xschem.instance("mim_load.sym", "xmim", 600, -400, mim_load.PORTS, MIM_NETS, label)
    label += len(MIM_NETS)
    for index, (name, model, drain, gate, src, bulk, width, length) in enumerate(DEVICES):
        body += xschem.mos(name, model, 900 + 160 * (index % 4), 300 * (index // 4), size[width], size[length],
                           (drain, gate, src, bulk), label + 4 * index)
    return xschem.schematic(source, body)


def layout(cfg):
    return {"rows": cfg.rows, **sizes(cfg)}



# Supplies, the pin driver, DOUT's load and the column, which the read and pattern benches share
COLUMN_BENCH = """\
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vvdrv vdrv 0 {{vdd}}
.subckt read_driver in out vdrv vss wp=0.84 wn=0.42
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 w={{wp}} l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15
.ends
{sources}
{drivers}
* load DOUT as a minimum inverter of the macro would
xload dout dout_load vdrv vss read_driver wp=0.84 wn=0.42
xcol {column_nets} zs_column
"""

# Read bench: every control input through an inverter on VDRV, the cells written through D and WE, and a
# read 0 and a read 1 of the farthest and the nearest row, each after a settled read of the same kind, which
# itself follows a read of the other value
READ_DECK = """\
* read: access time and read energy of zs_column
* {stamp}
.param vdd=1.8
.param bg=1
""" + COLUMN_BENCH + """\
* start the write bitlines at the background, because with every write wordline raised the operating point
* otherwise can settle with every cell against the driver
.ic v(xcol.wbl)={{vdd*bg}} v(xcol.wblb)={{vdd*(1-bg)}}
* solve with KLU, which on the extracted column gives every figure to the printed digit in under a third of
* the default solver's time
.option klu
.control
set wr_singlescale
set wr_vecnames
tran {step}n {stop}n
let vdd_now = v(vdd)[0]
let vdrv_now = v(vdrv)[0]
echo "read_supply $&vdd_now $&vdrv_now"
wrdata read_bg1.dat {vectors}
alterparam bg=0
reset
tran {step}n {stop}n
wrdata read_bg0.dat {vectors}
{cycles}
.endc
.end
"""

# Vectors that khurel.measure.read expects, in its column order
READ_VECTORS = ("v(pre_n)", "v(se)", "v(rwl_far)", "v(rwl_near)", "v(xcol.sa_out)", "v(xcol.sa_outb)",
                "v(xcol.rbl)", "v(xcol.hi)", "v(dout)", "i(vvdd)", "i(vvdrv)", "i(vi_pre_n)", "i(vi_se)",
                "i(vi_rwl_far)", "i(vi_rwl_near)")

# Driver widths (n, p) in um: the wordlines, precharge, SE, D and WE from one size
DRIVERS = {"control": (1.0, 2.0), "wwl": (0.42, 0.84)}

# Hold CMODE low through its driver, so that the MiM stays off RBL in a read
HOLD_CMODE_LOW = "vcmode_in cmode_in 0 {vdd}"

# Hold every wordline high for the operating point, which writes the background into every row, then drop
# it this long after the start (ns)
BACKGROUND_NS = 0.5

# Drop WE this long after a write wordline pulse (ns)
WRITE_HOLD_NS = 0.1

# Sample at most this step (ns)
READ_STEP_NS = 0.005


class Signal:
    """One control input as its logical level in time; 'bg' and 'nbg' follow the background parameter."""

    def __init__(self, start):
        self.levels = [(0.0, start)]

    def at(self, time, level):
        self.levels.append((time, level))

    def pwl(self, edge):
        drive = {"0": "{vdd}", "1": "0", "bg": "{vdd*(1-bg)}", "nbg": "{vdd*bg}"}
        points = [f"0 {drive[self.levels[0][1]]}"]
        for (_, old), (time, new) in zip(self.levels, self.levels[1:]):
            points += [f"{time:.4f}n {drive[old]}", f"{time + edge:.4f}n {drive[new]}"]
        return "pwl(" + " ".join(points) + ")"


class Timeline:
    """Write and read cycles laid one after another on the control signals."""

    def __init__(self, signals, timing, now):
        self.signals = signals
        self.timing = timing
        self.now = now

    def write(self, line, value, enable=True):
        """Write value through the row's WWL (named line); without enable, pulse the line with WE held low."""
        timing = self.timing
        rise = self.now + timing["t_wset_ns"]
        fall = rise + timing["t_write_ns"]
        self.signals["d"].at(self.now, value)
        if enable:
            self.signals["we"].at(self.now, "1")
        self.signals[line].at(rise, "1")
        self.signals[line].at(fall, "0")
        if enable:
            self.signals["we"].at(fall + WRITE_HOLD_NS, "0")
        self.now = fall + WRITE_HOLD_NS + timing["t_wrec_ns"]

    def read(self, line):
        """Read through the row's RWL (named line); return the start, RWL rise, SE rise, end and the next start."""
        timing = self.timing
        start = self.now
        rise = start + timing["t_gap_ns"]
        sense = rise + timing["t_se_ns"]
        end = rise + max(timing["t_se_ns"] + timing["t_sense_ns"], timing["t_rwl_ns"])
        self.signals["pre_n"].at(start, "1")
        self.signals[line].at(rise, "1")
        self.signals["se"].at(sense, "1")
        self.signals[line].at(rise + timing["t_rwl_ns"], "0")
        self.signals["pre_n"].at(end, "0")
        self.signals["se"].at(end, "0")
        self.now = end + timing["t_pre_ns"]
        return start, rise, sense, end, self.now


def background(signals, timing, lines):
    """Drop the WWL lines, raised from the start to write D into every row, and then WE; return when the first
    cycle may begin."""
    edge = timing["t_edge_ns"]
    for name in lines:
        signals[name].at(BACKGROUND_NS, "0")
    signals["we"].at(BACKGROUND_NS + edge, "0")
    return BACKGROUND_NS + 2 * edge + timing["t_wrec_ns"]


def read_schedule(rows, timing):
    """Control levels and the read cycles of the read bench, each as (row, whether the row holds the background,
    whether the read is measured, and its times)."""
    far, near = 0, rows - 1
    signals = {name: Signal(start) for name, start in
               (("pre_n", "0"), ("se", "0"), ("rwl_far", "0"), ("rwl_near", "0"), ("wwl_far", "1"),
                ("wwl_near", "1"), ("wwl_rest", "1"), ("d", "bg"), ("we", "1"))}
    timeline = Timeline(signals, timing, background(signals, timing, ("wwl_far", "wwl_near", "wwl_rest")))
    cycles = []

    # Write the row the other way from the background, read the other row and then the row twice, so that the
    # first read of the row follows a read of the other value, and write the row back
    for row, other in (("far", "near"), ("near", "far")):
        timeline.write(f"wwl_{row}", "nbg")
        cycles.append((other, True, False, *timeline.read(f"rwl_{other}")))
        cycles.append((row, False, False, *timeline.read(f"rwl_{row}")))
        cycles.append((row, False, True, *timeline.read(f"rwl_{row}")))
        timeline.write(f"wwl_{row}", "bg")
    return signals, cycles, timeline.now, {"far": far, "near": near}


def read_deck(cfg, source, column=None):
    """The read bench; column gives the timing, by default from the sizing record."""
    timing = (column or record(cfg))["timing"]
    signals, cycles, stop, rows = read_schedule(cfg.rows, timing)
    edge = timing["t_edge_ns"]
    sources = [f"v{name}_in {name}_in 0 {signal.pwl(edge)}" for name, signal in signals.items()]
    sources += ["vrwl_rest_in rwl_rest_in 0 {vdd}", HOLD_CMODE_LOW]

    # Drive each pin through its own inverter, metering the pins that a read cycle toggles
    drivers, nets = [], {}
    metered = ("pre_n", "se", "rwl_far", "rwl_near")
    for row in range(cfg.rows):
        for line in ("rwl", "wwl"):
            pin = f"{line}_{row}"
            kind = next((name for name, index in rows.items() if index == row), "rest")
            nets[f"{line.upper()}[{row}]"] = f"{line}_{kind}" if kind != "rest" else pin
            if kind == "rest":
                drivers.append(f"x{pin} {line}_rest_in {pin} vdrv vss read_driver wn={DRIVERS['wwl'][0]} "
                               f"wp={DRIVERS['wwl'][1]}")
    for name in ("pre_n", "se", "rwl_far", "rwl_near", "wwl_far", "wwl_near", "d", "we", "cmode"):
        width = DRIVERS["wwl"] if name.startswith("wwl") else DRIVERS["control"]
        out = f"{name}_drv" if name in metered else name
        drivers.append(f"x{name} {name}_in {out} vdrv vss read_driver wn={width[0]} wp={width[1]}")
        if name in metered:
            drivers.append(f"vi_{name} {name}_drv {name} 0")
    nets.update({"VDD": "vdd", "VSS": "vss", "PRE_N": "pre_n", "D": "d", "WE": "we", "SE": "se", "CMODE": "cmode",
                 "DOUT": "dout"})
    column_nets = " ".join(nets[port] for port in port_names(cfg))
    echoes = [f'echo "{"read_cycle" if measured else "read_check"} {"read_bg1.dat" if bit == 0 else "read_bg0.dat"} '
              f'{row} {bit if not background else 1 - bit} ' + " ".join(f"{time:.4f}" for time in times) + '"'
              for bit in (0, 1) for row, background, measured, *times in cycles]
    return READ_DECK.format(stamp=stamp.line("benches", source), sources="\n".join(sources),
                            drivers="\n".join(drivers), column_nets=column_nets, step=READ_STEP_NS,
                            stop=f"{stop + timing['t_edge_ns']:.4f}", vectors=" ".join(READ_VECTORS),
                            cycles="\n".join(echoes))


# Pattern bench: March C- and a half-select pass on the tested rows, through D, WE and DOUT only, every control
# input through an inverter on VDRV as in the read bench
MARCH_DECK = """\
* march: pattern test of zs_column through its own write and read paths
* {stamp}
.param vdd=1.8
""" + COLUMN_BENCH + """\
* start the write bitlines as D = 1 drives them, for the same reason as in the read bench
.ic v(xcol.wbl)={{vdd}} v(xcol.wblb)=0
* solve with KLU, as the read bench does
.option klu
.control
set wr_singlescale
set wr_vecnames
tran {step}n {stop}n
let vdd_now = v(vdd)[0]
echo "march_supply $&vdd_now"
wrdata march.dat {vectors}
echo "march_sequence {reads}"
{read_lines}
.endc
.end
"""

# Vectors that khurel.measure.march expects, in its column order
MARCH_VECTORS = ("v(dout)", "v(se)")

# Write 1 into every row at the start, the opposite of March C-'s first element
MARCH_BACKGROUND = "1"

# Sample at most this step (ns). At 5 ps the extracted col16 column gave the same DOUT within 0.2 mV at every
# sample (ss, 1.62 V, -40 C) and took four times as long.
MARCH_STEP_NS = 0.05

# Break the pwl sources' lines after this many points
PWL_POINTS_A_LINE = 8


def march_schedule(cfg, timing):
    """Control levels of the pattern bench, the tested rows, the sequence and the read lines, each read as (step
    index, Step, the time at which DOUT is sampled)."""
    rows = march.tested_rows(cfg.rows, cfg.march_end_rows)
    lines = [f"{line}_{row}" for row in rows for line in ("rwl", "wwl")]
    if len(rows) < cfg.rows:
        lines.append("wwl_rest")
    signals = {name: Signal(start) for name, start in
               [("pre_n", "0"), ("se", "0"), ("d", MARCH_BACKGROUND), ("we", "1")]
               + [(name, "1" if name.startswith("wwl") else "0") for name in lines]}
    timeline = Timeline(signals, timing, background(
        signals, timing, [name for name in signals if name.startswith("wwl")]))

    # Run the sequence, sampling DOUT as SE starts to fall
    steps = march.sequence(rows)
    reads = []
    for index, step in enumerate(steps):
        if step.operation == "read":
            end = timeline.read(f"rwl_{step.row}")[3]
            reads.append((index, step, end))
        else:
            timeline.write(f"wwl_{step.row}", str(step.bit), enable=step.operation == "write")
    return signals, rows, steps, reads, timeline.now


def wrapped_pwl(signal, edge):
    """A pwl source's value, broken into continuation lines."""
    points = signal.pwl(edge)[len("pwl("):-1].split(" ")
    pairs = [" ".join(points[index:index + 2]) for index in range(0, len(points), 2)]
    return "pwl(" + "\n+ ".join(" ".join(pairs[index:index + PWL_POINTS_A_LINE])
                                for index in range(0, len(pairs), PWL_POINTS_A_LINE)) + ")"


def march_deck(cfg, source, column=None):
    """The pattern bench; column gives the timing, by default from the sizing record."""
    timing = (column or record(cfg))["timing"]
    signals, rows, steps, reads, stop = march_schedule(cfg, timing)
    edge = timing["t_edge_ns"]
    sources = [f"v{name}_in {name}_in 0 {wrapped_pwl(signal, edge)}" for name, signal in signals.items()]
    if "wwl_rest" in signals:
        sources.append("vrwl_rest_in rwl_rest_in 0 {vdd}")
    sources.append(HOLD_CMODE_LOW)

    # Drive each pin through its own inverter, the rows outside the tested set from shared inputs
    drivers, nets = [], {}
    for row in range(cfg.rows):
        for line in ("rwl", "wwl"):
            pin = f"{line}_{row}"
            tested = row in rows
            width = DRIVERS["control"] if line == "rwl" and tested else DRIVERS["wwl"]
            drivers.append(f"x{pin} {pin if tested else line + '_rest'}_in {pin} vdrv vss read_driver wn={width[0]} "
                           f"wp={width[1]}")
            nets[f"{line.upper()}[{row}]"] = pin
    for name in ("pre_n", "se", "d", "we", "cmode"):
        width = DRIVERS["control"]
        drivers.append(f"x{name} {name}_in {name} vdrv vss read_driver wn={width[0]} wp={width[1]}")
    nets.update({"VDD": "vdd", "VSS": "vss", "PRE_N": "pre_n", "D": "d", "WE": "we", "SE": "se", "CMODE": "cmode",
                 "DOUT": "dout"})
    column_nets = " ".join(nets[port] for port in port_names(cfg))
    read_lines = [f'echo "march_read march.dat {index} {step.phase} {step.row} {step.bit} {sample:.4f}"'
                  for index, step, sample in reads]
    return MARCH_DECK.format(stamp=stamp.line("benches", source), sources="\n".join(sources),
                             drivers="\n".join(drivers), column_nets=column_nets, step=MARCH_STEP_NS,
                             stop=f"{stop + edge:.4f}", vectors=" ".join(MARCH_VECTORS), reads=len(reads),
                             read_lines="\n".join(read_lines))


# Compute bench: the MiM from 0 V, and counts 0 to compute_rows on the measured rows, each after a history
# cycle that raises the history rows, all holding 1. Every control input comes through an inverter on VDRV, and
# every time from the sizing record.
COMPUTE_DECK = """\
* compute: bitline levels of zs_column in compute mode, from power-up and after a count-{raised} history cycle
* {stamp}
.param vdd=1.8
""" + COLUMN_BENCH + """\
* power up with the MiM's top plate at 0 V (design review R2), and every cell in the state that the sequence
* starts from: the measured rows at 0, the others at 1. Eight rows written at once through the write driver do not
* all flip, so the bench does not write them.
.ic v(xcol.xmim.mim)=0
{initial}
* solve with KLU, as the read bench does
.option klu
.control
set wr_singlescale
set wr_vecnames
tran {step}n {stop}n
let vdd_now = v(vdd)[0]
echo "compute_supply $&vdd_now"
wrdata compute.dat {vectors}
echo "compute_sequence {counts}"
echo "compute_rows {rows}"
{lines}
.endc
.end
"""

# Vectors that khurel.measure.compute expects first, in its column order; the Q of each raised row follows
COMPUTE_VECTORS = ("v(xcol.rbl)", "v(pre_n)")

# Sample at most this step (ns). On the extracted col16 column at sf_cold, 0.5 ns gave the least step within
# 1.1 mV and the INL within 0.011 LSB of a run at 0.01 ns (62.20 mV and 0.177 LSB) in a fifth of its time, and
# 0.2 ns within 0.8 mV and 0.009 LSB (compute_sample_ns 1.5, sources of the compute-bench issue).
COMPUTE_STEP_NS = 0.5


def compute_cycle(timeline, line, compute):
    """A compute through the rows of the named RWL input: the precharge released, the wordlines raised for t_c, RBL
    sampled t_csample after they fall, the precharge held off t_sense longer, where the comparators decide, and
    then the MiM precharged for t_cpre. Return the sample time and the time at which the raised cells are
    checked, the end of the precharge."""
    timing, signals = timeline.timing, timeline.signals
    start = timeline.now
    rise = start + timing["t_gap_ns"]
    fall = rise + compute["t_c_ns"]
    sample = fall + timing["t_edge_ns"] + compute["t_csample_ns"]
    end = sample + timing["t_sense_ns"]
    signals["pre_n"].at(start, "1")
    signals[line].at(rise, "1")
    signals[line].at(fall, "0")
    signals["pre_n"].at(end, "0")
    timeline.now = end + compute["t_cpre_ns"]
    return sample, timeline.now


def compute_schedule(cfg, timing, compute):
    """Control levels of the compute bench, the measured, history and other rows, and its cycles, each as (Step,
    the sample time or None, the check time, {raised row: bit})."""
    measured, history, rest = compute_sequence.row_sets(cfg.rows, cfg.compute_rows)
    signals = {name: Signal(start) for name, start in
               [("pre_n", "0"), ("d", "1"), ("we", "0"), ("rwl_meas", "0"), ("rwl_hist", "0"), ("wwl_rest", "0")]
               + [(f"wwl_{row}", "0") for row in measured]}

    # Start with every cell as .ic sets it (the measured rows at 0, the others at 1), and the first cycle after a
    # whole MiM precharge from power-up
    timeline = Timeline(signals, timing, compute["t_cpre_ns"])
    cycles = []
    for step in compute_sequence.sequence(measured):
        if step.operation == compute_sequence.WRITE:
            timeline.write(f"wwl_{step.row}", "1")
            continue
        line = "rwl_hist" if step.operation == compute_sequence.HISTORY else "rwl_meas"
        sample, check = compute_cycle(timeline, line, compute)
        cycles.append((step, sample if step.operation == compute_sequence.MEASURE else None, check,
                       compute_sequence.raised_bits(step, measured, history)))
    return signals, (measured, history, rest), cycles, timeline.now


def compute_deck(cfg, source, column=None, compute=None):
    """The compute bench; column and compute give the read column's and the MiM load's timing, by default from the
    sizing record."""
    timing = (column or record(cfg))["timing"]
    compute = compute or mim_load.record(cfg)["timing"]
    signals, (measured, history, rest), cycles, stop = compute_schedule(cfg, timing, compute)
    edge = timing["t_edge_ns"]
    sources = [f"v{name}_in {name}_in 0 {wrapped_pwl(signal, edge)}" for name, signal in signals.items()]
    sources += ["vse_in se_in 0 {vdd}", "vcmode_in cmode_in 0 0"]
    if rest:
        sources.append("vrwl_rest_in rwl_rest_in 0 {vdd}")

    # Drive each pin through its own inverter, the wordlines of a set from the set's input
    drivers, nets = [], {}
    for row in range(cfg.rows):
        kind = "meas" if row in measured else "hist" if row in history else "rest"
        for line in ("rwl", "wwl"):
            pin = f"{line}_{row}"
            source_net = f"wwl_{row}" if line == "wwl" and kind == "meas" else \
                f"wwl_rest" if line == "wwl" else f"rwl_{kind}"
            width = DRIVERS["control"] if line == "rwl" else DRIVERS["wwl"]
            drivers.append(f"x{pin} {source_net}_in {pin} vdrv vss read_driver wn={width[0]} wp={width[1]}")
            nets[f"{line.upper()}[{row}]"] = pin
    for name in ("pre_n", "se", "d", "we", "cmode"):
        width = DRIVERS["control"]
        drivers.append(f"x{name} {name}_in {name} vdrv vss read_driver wn={width[0]} wp={width[1]}")
    nets.update({"VDD": "vdd", "VSS": "vss", "PRE_N": "pre_n", "D": "d", "WE": "we", "SE": "se", "CMODE": "cmode",
                 "DOUT": "dout"})
    column_nets = " ".join(nets[port] for port in port_names(cfg))

    # Name the raised rows' Q columns, then every sample and check
    raised = sorted(measured + history)
    lines = []
    for index, (step, sample, check, bits) in enumerate(cycles):
        if sample is not None:
            lines.append(f'echo "compute_level compute.dat {step.count} {sample:.4f}"')
        lines += [f'echo "compute_state compute.dat {index} {row} {bit} {check:.4f}"' for row, bit in bits.items()]
    level = {True: "{vdd}", False: "0"}
    initial = [f".ic v(xcol.xarray.q[{row}])={level[row not in measured]} v(xcol.xarray.qb[{row}])="
               f"{level[row in measured]}" for row in range(cfg.rows)]

    # Quote the Q vectors, because ngspice reads a bare bracket in a vector's name as an index
    vectors = list(COMPUTE_VECTORS) + [f'"v(xcol.xarray.q[{row}])"' for row in raised]
    return COMPUTE_DECK.format(stamp=stamp.line("benches", source), raised=cfg.compute_rows,
                               sources="\n".join(sources), drivers="\n".join(drivers), column_nets=column_nets,
                               step=COMPUTE_STEP_NS, stop=f"{stop + edge:.4f}", vectors=" ".join(vectors),
                               counts=cfg.compute_rows + 1, rows=" ".join(str(row) for row in raised),
                               lines="\n".join(lines), initial="\n".join(initial))


# Misread bench: the read of a 0 next to rows of 1, as most reads are. Row 0 holds 0 and every other row 1, set
# by .ic, and row 0, row 1 and row 0 again are read with the sizing record's times, every control input through
# an inverter on VDRV as in the read bench. With se_ideal=1 (signoff sim ... --at se_ideal=1) SE comes from an
# ideal source with the record's edge instead of its inverter, whose output is then cut off by 1e12 ohm.
MISREAD_DECK = """\
* misread: reads of zs_column judged where SE falls, a 0 among rows of 1
* {stamp}
.param vdd=1.8
.param se_ideal=0
""" + COLUMN_BENCH + """\
rse_drv se_drv se {{se_ideal ? 1e12 : 1}}
rse_edge se_edge se {{se_ideal ? 1 : 1e12}}
{initial}
* solve with KLU, as the read bench does
.option klu
.control
set wr_singlescale
set wr_vecnames
tran {step}n {stop}n
let vdd_now = v(vdd)[0]
echo "misread_supply $&vdd_now"
wrdata misread.dat {vectors}
{lines}
.endc
.end
"""

# Vectors that khurel.measure.misread expects, in its column order
MISREAD_VECTORS = ("v(se)", "v(xcol.sa_out)", "v(xcol.sa_outb)", "v(dout)")

# Rows read, in order, and the row that holds 0
MISREAD_ROWS = (0, 1, 0)
MISREAD_ZERO_ROW = 0

# Start the first read this long after the operating point, and run this long past the last SE fall (ns)
MISREAD_START_NS = 0.1
MISREAD_TAIL_NS = 0.3


def misread_schedule(cfg, timing):
    """Control levels of the misread bench and its reads, each as (row, bit, start, SE rise, end, next start)."""
    rows = sorted(set(MISREAD_ROWS))
    signals = {name: Signal(start) for name, start in
               [("pre_n", "0"), ("se", "0"), ("d", "1"), ("we", "0")] + [(f"rwl_{row}", "0") for row in rows]}

    # Start from the operating point, which holds RBL and HI at VDD, and stop once SE has fallen after the last read
    timeline = Timeline(signals, timing, MISREAD_START_NS)
    reads = []
    for row in MISREAD_ROWS:
        start, _, sense, end, after = timeline.read(f"rwl_{row}")
        reads.append((row, int(row != MISREAD_ZERO_ROW), start, sense, end, after))
    row, bit, start, sense, end, _ = reads[-1]
    reads[-1] = (row, bit, start, sense, end, end + MISREAD_TAIL_NS)
    return signals, reads, end + MISREAD_TAIL_NS


def misread_deck(cfg, source, column=None):
    """The misread bench; column gives the timing, by default from the sizing record."""
    timing = (column or record(cfg))["timing"]
    signals, reads, stop = misread_schedule(cfg, timing)
    edge = timing["t_edge_ns"]
    sources = [f"v{name}_in {name}_in 0 {wrapped_pwl(signal, edge)}" for name, signal in signals.items()]
    ideal = Signal(signals["se"].levels[0][1])
    ideal.levels = [(time, {"0": "1", "1": "0"}[level]) for time, level in signals["se"].levels]
    sources += [f"vse_edge se_edge 0 {wrapped_pwl(ideal, edge)}", "vrwl_rest_in rwl_rest_in 0 {vdd}",
                "vwwl_rest_in wwl_rest_in 0 {vdd}", HOLD_CMODE_LOW]

    # Drive each pin through its own inverter, the rows not read and every write wordline from shared inputs
    drivers, nets = [], {}
    read_rows = set(MISREAD_ROWS)
    for row in range(cfg.rows):
        for line in ("rwl", "wwl"):
            pin = f"{line}_{row}"
            own = line == "rwl" and row in read_rows
            width = DRIVERS["control"] if own else DRIVERS["wwl"]
            drivers.append(f"x{pin} {pin if own else line + '_rest'}_in {pin} vdrv vss read_driver wn={width[0]} "
                           f"wp={width[1]}")
            nets[f"{line.upper()}[{row}]"] = pin
    for name in ("pre_n", "se", "d", "we", "cmode"):
        width = DRIVERS["control"]
        out = "se_drv" if name == "se" else name
        drivers.append(f"x{name} {name}_in {out} vdrv vss read_driver wn={width[0]} wp={width[1]}")
    nets.update({"VDD": "vdd", "VSS": "vss", "PRE_N": "pre_n", "D": "d", "WE": "we", "SE": "se", "CMODE": "cmode",
                 "DOUT": "dout"})
    column_nets = " ".join(nets[port] for port in port_names(cfg))
    level = {True: "{vdd}", False: "0"}
    initial = [f".ic v(xcol.xarray.q[{row}])={level[row != MISREAD_ZERO_ROW]} v(xcol.xarray.qb[{row}])="
               f"{level[row == MISREAD_ZERO_ROW]}" for row in range(cfg.rows)]
    lines = [f'echo "misread_read misread.dat {row} {bit} ' + " ".join(f"{time:.4f}" for time in times) + '"'
             for row, bit, *times in reads]
    return MISREAD_DECK.format(stamp=stamp.line("benches", source), sources="\n".join(sources),
                               drivers="\n".join(drivers), column_nets=column_nets, step=READ_STEP_NS,
                               stop=f"{stop + edge:.4f}", vectors=" ".join(MISREAD_VECTORS),
                               initial="\n".join(initial), lines="\n".join(lines))


BENCHES = {"read": read_deck, "march": march_deck, "compute": compute_deck, "misread": misread_deck}
