"""zs_column, the column: its array, write driver and read path."""

from .. import stamp, xschem
from . import record as sizing_record
from . import zs_array, zs_sense, zs_wdrv

NAME = "zs_column"

# Devices: name, kit model, drain, gate, source, bulk, width key, length key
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
]

# Sizes that the sizing record gives, in um
SIZE_KEYS = ("pre_w_um", "pre_l_um", "hi_w_um", "hi_l_um", "inv_n_w_um", "inv_n_l_um", "inv_p_w_um",
             "inv_p_l_um")

# Read cycle times that the sizing record gives, in ns
TIMING_KEYS = ("t_pre_ns", "t_gap_ns", "t_se_ns", "t_rwl_ns", "t_sense_ns", "t_wset_ns", "t_write_ns", "t_wrec_ns",
               "t_edge_ns")

# Latch connections: INP on HI, INN on RBL, EQ on SE
SENSE_NETS = {"INP": "HI", "INN": "RBL", "SE": "SE", "EQ": "SE", "OUT": "SA_OUT", "OUTB": "SA_OUTB",
              "VDD": "VDD", "VSS": "VSS"}

# Write driver connections: WBL and WBLB are the column's own nets
WDRV_NETS = {"D": "D", "WE": "WE", "WBL": "WBL", "WBLB": "WBLB", "VDD": "VDD", "VSS": "VSS"}

# Inner nets that benches probe, labelled in the layout too
PROBED = ("RBL", "HI", "SA_OUT", "SA_OUTB", "WBL", "WBLB")


def ports(cfg):
    top = cfg.rows - 1
    return [("VDD", "inout"), ("VSS", "inout"), ("PRE_N", "in"), (f"RWL[{top}:0]", "in"),
            (f"WWL[{top}:0]", "in"), ("D", "in"), ("WE", "in"), ("SE", "in"), ("DOUT", "out")]


def port_names(cfg):
    """Ports one bit each, as a netlist's .subckt line gives them."""
    rows = range(cfg.rows - 1, -1, -1)
    return (["VDD", "VSS", "PRE_N"] + [f"RWL[{row}]" for row in rows] + [f"WWL[{row}]" for row in rows]
            + ["D", "WE", "SE", "DOUT"])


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
    for index, (name, model, drain, gate, src, bulk, width, length) in enumerate(DEVICES):
        body += xschem.mos(name, model, 900 + 160 * (index % 4), 300 * (index // 4), size[width], size[length],
                           (drain, gate, src, bulk), label + 4 * index)
    return xschem.schematic(source, body)


def layout(cfg):
    return {"rows": cfg.rows, **sizes(cfg)}



# Read bench: every control input through an inverter on VDRV, the cells written through D and WE, and a
# read 0 and a read 1 of the farthest and the nearest row, each after a settled read of the same kind, which
# itself follows a read of the other value
READ_DECK = """\
* read: access time and read energy of zs_column
* {stamp}
.param vdd=1.8
.param bg=1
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
* start the write bitlines at the background, because with every write wordline raised the operating point
* otherwise can settle with every cell against the driver
.ic v(xcol.wbl)={{vdd*bg}} v(xcol.wblb)={{vdd*(1-bg)}}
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


def read_schedule(rows, timing):
    """Control levels and the read cycles of the read bench, each as (row, whether the row holds the background,
    whether the read is measured, and its times)."""
    far, near = 0, rows - 1
    edge = timing["t_edge_ns"]
    signals = {name: Signal(start) for name, start in
               (("pre_n", "0"), ("se", "0"), ("rwl_far", "0"), ("rwl_near", "0"), ("wwl_far", "1"),
                ("wwl_near", "1"), ("wwl_rest", "1"), ("d", "bg"), ("we", "1"))}
    for name in ("wwl_far", "wwl_near", "wwl_rest"):
        signals[name].at(BACKGROUND_NS, "0")
    signals["we"].at(BACKGROUND_NS + edge, "0")
    now = BACKGROUND_NS + 2 * edge + timing["t_wrec_ns"]
    cycles = []

    def write(row, value):
        nonlocal now
        signals["d"].at(now, value)
        signals["we"].at(now, "1")
        line = signals[f"wwl_{row}"]
        line.at(now + timing["t_wset_ns"], "1")
        line.at(now + timing["t_wset_ns"] + timing["t_write_ns"], "0")
        signals["we"].at(now + timing["t_wset_ns"] + timing["t_write_ns"] + WRITE_HOLD_NS, "0")
        now += timing["t_wset_ns"] + timing["t_write_ns"] + WRITE_HOLD_NS + timing["t_wrec_ns"]

    def read(row, measured, background):
        nonlocal now
        start = now
        rise = start + timing["t_gap_ns"]
        sense = rise + timing["t_se_ns"]
        end = rise + max(timing["t_se_ns"] + timing["t_sense_ns"], timing["t_rwl_ns"])
        signals["pre_n"].at(start, "1")
        signals[f"rwl_{row}"].at(rise, "1")
        signals["se"].at(sense, "1")
        signals[f"rwl_{row}"].at(rise + timing["t_rwl_ns"], "0")
        signals["pre_n"].at(end, "0")
        signals["se"].at(end, "0")
        now = end + timing["t_pre_ns"]
        cycles.append((row, background, measured, start, rise, sense, end, now))

    # Write the row the other way from the background, read the other row and then the row twice, so that the
    # first read of the row follows a read of the other value, and write the row back
    for row, other in (("far", "near"), ("near", "far")):
        write(row, "nbg")
        read(other, False, True)
        read(row, False, False)
        read(row, True, False)
        write(row, "bg")
    return signals, cycles, now, {"far": far, "near": near}


def read_deck(cfg, source, column=None):
    """The read bench; column gives the timing, by default from the sizing record."""
    timing = (column or record(cfg))["timing"]
    signals, cycles, stop, rows = read_schedule(cfg.rows, timing)
    edge = timing["t_edge_ns"]
    sources = [f"v{name}_in {name}_in 0 {signal.pwl(edge)}" for name, signal in signals.items()]
    sources.append("vrwl_rest_in rwl_rest_in 0 {vdd}")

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
    for name in ("pre_n", "se", "rwl_far", "rwl_near", "wwl_far", "wwl_near", "d", "we"):
        width = DRIVERS["wwl"] if name.startswith("wwl") else DRIVERS["control"]
        out = f"{name}_drv" if name in metered else name
        drivers.append(f"x{name} {name}_in {out} vdrv vss read_driver wn={width[0]} wp={width[1]}")
        if name in metered:
            drivers.append(f"vi_{name} {name}_drv {name} 0")
    nets.update({"VDD": "vdd", "VSS": "vss", "PRE_N": "pre_n", "D": "d", "WE": "we", "SE": "se", "DOUT": "dout"})
    column_nets = " ".join(nets[port] for port in port_names(cfg))
    echoes = [f'echo "{"read_cycle" if measured else "read_check"} {"read_bg1.dat" if bit == 0 else "read_bg0.dat"} '
              f'{row} {bit if not background else 1 - bit} ' + " ".join(f"{time:.4f}" for time in times) + '"'
              for bit in (0, 1) for row, background, measured, *times in cycles]
    return READ_DECK.format(stamp=stamp.line("benches", source), sources="\n".join(sources),
                            drivers="\n".join(drivers), column_nets=column_nets, step=READ_STEP_NS,
                            stop=f"{stop + timing['t_edge_ns']:.4f}", vectors=" ".join(READ_VECTORS),
                            cycles="\n".join(echoes))


BENCHES = {"read": read_deck}
