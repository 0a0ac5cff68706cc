"""zs_wdrv, the column's write driver."""

from .. import xschem
from . import record as sizing_record

NAME = "zs_wdrv"

PORTS = [("D", "in"), ("WE", "in"), ("WBL", "out"), ("WBLB", "out"), ("VDD", "inout"), ("VSS", "inout")]

# Devices: name, kit model, drain, gate, source, bulk, width key, length key
# WBL is NAND(WE, DN) and WBLB is NAND(WE, D): with WE high the stack under WBL pulls it low for D = 0 and the
# one under WBLB for D = 1, and the PMOS on D or DN holds the other write bitline at VDD; with WE low the PMOS
# on WE hold both at VDD, so a write wordline pulse only half-selects the row. MPI and MNI make DN.
DEVICES = [
    ("MPI", "pfet_01v8", "DN", "D", "VDD", "VDD", "inv_p_w_um", "inv_p_l_um"),
    ("MNI", "nfet_01v8", "DN", "D", "VSS", "VSS", "inv_n_w_um", "inv_n_l_um"),
    ("MNA", "nfet_01v8", "WBL", "WE", "XA", "VSS", "pd_w_um", "pd_l_um"),
    ("MNB", "nfet_01v8", "XA", "DN", "VSS", "VSS", "pd_w_um", "pd_l_um"),
    ("MNC", "nfet_01v8", "WBLB", "WE", "XB", "VSS", "pd_w_um", "pd_l_um"),
    ("MND", "nfet_01v8", "XB", "D", "VSS", "VSS", "pd_w_um", "pd_l_um"),
    ("MPA", "pfet_01v8", "WBL", "WE", "VDD", "VDD", "pu_w_um", "pu_l_um"),
    ("MPB", "pfet_01v8", "WBL", "DN", "VDD", "VDD", "pu_w_um", "pu_l_um"),
    ("MPC", "pfet_01v8", "WBLB", "WE", "VDD", "VDD", "pu_w_um", "pu_l_um"),
    ("MPD", "pfet_01v8", "WBLB", "D", "VDD", "VDD", "pu_w_um", "pu_l_um"),
]

# Sizes that the sizing record gives, in um
SIZE_KEYS = ("pd_w_um", "pd_l_um", "pu_w_um", "pu_l_um", "inv_n_w_um", "inv_n_l_um", "inv_p_w_um", "inv_p_l_um")

# Write times that the sizing record gives, in ns: D and WE to the write wordline, its pulse, and the write
# recovery after WE falls
TIMING_KEYS = ("t_wset_ns", "t_wwl_ns", "t_wrec_ns")

BENCHES = {}


def ports(cfg):
    return PORTS


def record(cfg):
    """The write driver's entry of the sizing record that `khurel size` wrote."""
    wdrv = sizing_record.entry(cfg, "wdrv")
    for part, keys in (("sizes", SIZE_KEYS), ("timing", TIMING_KEYS)):
        wdrv[part] = sizing_record.numbers(cfg, wdrv.get(part), keys, f"wdrv {part}")
    return wdrv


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
