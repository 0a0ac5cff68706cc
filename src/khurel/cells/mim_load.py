"""mim_load, the column's compute load."""

from .. import xschem
from . import record as sizing_record

NAME = "mim_load"

PORTS = [("RBL", "inout"), ("PRE_N", "in"), ("CMODE", "in"), ("CMODE_N", "in"), ("VDD", "inout"),
         ("VSS", "inout")]

# Devices: name, kit model, drain, gate, source, bulk, width key, length key
# MNS and MPS tie the MiM to RBL while CMODE is high, the PMOS so that the MiM reaches VDD. MPA over MPB
# precharge the MiM while PRE_N is low and CMODE high, so the read precharge stays sized for RBL alone.
DEVICES = [
    ("MNS", "nfet_01v8", "MIM", "CMODE", "RBL", "VSS", "sw_n_w_um", "sw_n_l_um"),
    ("MPS", "pfet_01v8", "MIM", "CMODE_N", "RBL", "VDD", "sw_p_w_um", "sw_p_l_um"),
    ("MPA", "pfet_01v8", "XP", "PRE_N", "VDD", "VDD", "pre_w_um", "pre_l_um"),
    ("MPB", "pfet_01v8", "MIM", "CMODE_N", "XP", "VDD", "pre_w_um", "pre_l_um"),
]

# The MiM: top plate on the switch, bottom plate (metal3) on VSS
CAPACITOR = ("CM", "MIM", "VSS", "mim_w_um", "mim_l_um")

# Sizes that the sizing record gives, in um
SIZE_KEYS = ("sw_n_w_um", "sw_n_l_um", "sw_p_w_um", "sw_p_l_um", "pre_w_um", "pre_l_um", "mim_w_um", "mim_l_um")

# Compute times that the sizing record gives, in ns: the pulse t_c, the MiM's precharge and the sample after the
# pulse, where the comparators fire
TIMING_KEYS = ("t_c_ns", "t_cpre_ns", "t_csample_ns")

BENCHES = {}


def ports(cfg):
    return PORTS


def record(cfg):
    """The MiM load's entry of the sizing record that `khurel size` wrote."""
    load = sizing_record.entry(cfg, "mim")
    load["sizes"] = sizing_record.numbers(cfg, load.get("sizes"), SIZE_KEYS, "mim sizes")
    load["timing"] = sizing_record.numbers(cfg, load.get("timing"), TIMING_KEYS, "mim timing")
    return load


def sizes(cfg):
    return record(cfg)["sizes"]


def schematic(cfg, source, size=None):
    size = size or sizes(cfg)
    body = xschem.pins(PORTS)
    for index, (name, model, drain, gate, src, bulk, width, length) in enumerate(DEVICES):
        body += xschem.mos(name, model, 160 * index, 0, size[width], size[length], (drain, gate, src, bulk),
                           1 + 4 * index)
    name, top, bottom, width, length = CAPACITOR
    body += xschem.mim(name, 160 * len(DEVICES), 0, size[width], size[length], (top, bottom), 1 + 4 * len(DEVICES))
    return xschem.schematic(source, body)


def layout(cfg):
    # Keep the switch rows tall enough for zs_column's CMODE inverter (MPM and MNM), which shares them
    column = sizing_record.entry(cfg, "column").get("sizes") or {}
    rows = {"row_n_um": column.get("inv_n_w_um", 0.0), "row_p_um": column.get("inv_p_w_um", 0.0)}
    return {**sizes(cfg), **rows}
