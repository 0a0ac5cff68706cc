"""zs_cell, the 7T bitcell."""

from .. import stamp, xschem
from . import record

NAME = "zs_cell"

PORTS = [("RBL", "inout"), ("RWL", "in"), ("WBL", "inout"), ("WBLB", "inout"), ("WWL", "in"),
         ("Q", "inout"), ("QB", "inout"), ("VDD", "inout"), ("VSS", "inout")]

# Devices: name, kit model, drain, gate, source, bulk, width key, length key
DEVICES = [
    ("N1", "nfet_01v8", "Q", "QB", "VSS", "VSS", "pd_w_um", "pd_l_um"),
    ("P1", "pfet_01v8", "Q", "QB", "VDD", "VDD", "pu_w_um", "pu_l_um"),
    ("N2", "nfet_01v8", "QB", "Q", "VSS", "VSS", "pd_w_um", "pd_l_um"),
    ("P2", "pfet_01v8", "QB", "Q", "VDD", "VDD", "pu_w_um", "pu_l_um"),
    ("N3", "nfet_01v8", "WBL", "WWL", "Q", "VSS", "wa_w_um", "wa_l_um"),
    ("N4", "nfet_01v8", "WBLB", "WWL", "QB", "VSS", "wa_w_um", "wa_l_um"),
    ("N5", "nfet_01v8", "RBL", "RWL", "QB", "VSS", "ra_w_um", "ra_l_um"),
]


# Sizes that the sizing record gives, in um
SIZE_KEYS = ("pd_w_um", "pd_l_um", "pu_w_um", "pu_l_um", "wa_w_um", "wa_l_um", "ra_w_um", "ra_l_um")


def ports(cfg):
    return PORTS


def record_path(cfg):
    return record.path(cfg)


def sizes(cfg):
    """Device sizes in um from the sizing record that `khurel size` wrote."""
    return record.numbers(cfg, record.entry(cfg, "cell"), SIZE_KEYS, "cell")


def schematic(cfg, source):
    size = sizes(cfg)
    body = xschem.pins(PORTS)
    for index, (name, model, drain, gate, src, bulk, width, length) in enumerate(DEVICES):
        body += xschem.mos(name, model, 160 * (index % 4), 200 * (index // 4), size[width], size[length],
                           (drain, gate, src, bulk), 1 + 4 * index)
    return xschem.schematic(source, body)


def layout(cfg):
    return sizes(cfg)


# SNM benches: the read bench holds the read wordline on with the read bitline at the precharge level and the
# write wordline off; the half-select bench holds the write wordline on with both write bitlines at VDD and the
# read wordline off
SNM_DECK = """\
* {bench}: {title} of zs_cell
* {stamp}
.param vdd=1.8
.param r_q=1m r_qb=1e12
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vrbl rbl 0 {{vdd}}
vrwl rwl 0 {rwl}
vwwl wwl 0 {wwl}
vwbl wbl 0 {{vdd}}
vwblb wblb 0 {{vdd}}
* force Q or QB through 1 mOhm, the other side through 1 TOhm
vsweep frac 0 0
eforce force 0 frac 0 {{vdd}}
rq force q {{r_q}}
rqb force qb {{r_qb}}
xcell rbl rwl wbl wblb wwl q qb vdd vss zs_cell
* sweep Q, then QB, in one run: the mismatch sample stays across alterparam and reset
.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 {step}
wrdata snm_q.dat v(q) v(qb)
alterparam r_q=1e12
alterparam r_qb=1m
reset
dc vsweep 0 1 {step}
wrdata snm_qb.dat v(qb) v(q)
.endc
.end
"""

# Step the sweep by 1/400 of the supply (4.5 mV at 1.8 V against a 120 mV limit)
SNM_STEP = 0.0025


def snm_deck(cfg, source):
    return SNM_DECK.format(bench="snm", title="read static noise margin", stamp=stamp.line("benches", source),
                           rwl="{vdd}", wwl="0", step=SNM_STEP)


def hsnm_deck(cfg, source):
    return SNM_DECK.format(bench="hsnm", title="half-select static noise margin",
                           stamp=stamp.line("benches", source), rwl="0", wwl="{vdd}", step=SNM_STEP)


BENCHES = {"snm": snm_deck, "hsnm": hsnm_deck}
