"""zs_array, the rows of bitcells."""

from .. import xschem
from . import zs_cell

NAME = "zs_array"
BENCHES = {}


def ports(cfg):
    top = cfg.rows - 1
    return [("RBL", "inout"), ("WBL", "inout"), ("WBLB", "inout"), (f"RWL[{top}:0]", "in"),
            (f"WWL[{top}:0]", "in"), ("VDD", "inout"), ("VSS", "inout")]


def port_names(cfg):
    """Ports one bit each, as a netlist's .subckt line gives them."""
    rows = range(cfg.rows - 1, -1, -1)
    return (["RBL", "WBL", "WBLB"] + [f"RWL[{row}]" for row in rows] + [f"WWL[{row}]" for row in rows]
            + ["VDD", "VSS"])


def schematic(cfg, source):
    body = xschem.pins(ports(cfg))
    label = 1
    for row in range(cfg.rows):
        nets = {"RBL": "RBL", "RWL": f"RWL[{row}]", "WBL": "WBL", "WBLB": "WBLB", "WWL": f"WWL[{row}]",
                "Q": f"Q[{row}]", "QB": f"QB[{row}]", "VDD": "VDD", "VSS": "VSS"}
        body += xschem.instance("zs_cell.sym", f"xrow{row}", 200, 300 * row, zs_cell.PORTS, nets, label)
        label += len(zs_cell.PORTS)
    return xschem.schematic(source, body)


def layout(cfg):
    return {"rows": cfg.rows}
