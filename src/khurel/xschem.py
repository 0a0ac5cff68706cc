"""Stage 'schematic': writes the xschem schematic and symbol of each cell from its sizes and netlists it
with xschem (-n -s -q -x, top_is_subckt), so that each cell's netlist is one .subckt with the ports in
the order of Khurel: architecture, section 2.1 (design review R10)."""

import os
import re
import subprocess
from pathlib import Path

from . import stamp

# zs_cell ports in the plan's order, with their xschem pin direction.
ZS_CELL_PORTS = [("RBL", "inout"), ("RWL", "in"), ("WBL", "inout"), ("WBLB", "inout"), ("WWL", "in"),
                 ("Q", "inout"), ("QB", "inout"), ("VDD", "inout"), ("VSS", "inout")]

# Device table of zs_cell: name, kit symbol, drain, gate, source, bulk, width key, length key.
ZS_CELL_DEVICES = [
    ("N1", "nfet_01v8", "Q", "QB", "VSS", "VSS", "pd_w_um", "pd_l_um"),
    ("P1", "pfet_01v8", "Q", "QB", "VDD", "VDD", "pu_w_um", "pu_l_um"),
    ("N2", "nfet_01v8", "QB", "Q", "VSS", "VSS", "pd_w_um", "pd_l_um"),
    ("P2", "pfet_01v8", "QB", "Q", "VDD", "VDD", "pu_w_um", "pu_l_um"),
    ("N3", "nfet_01v8", "WBL", "WWL", "Q", "VSS", "wa_w_um", "wa_l_um"),
    ("N4", "nfet_01v8", "WBLB", "WWL", "QB", "VSS", "wa_w_um", "wa_l_um"),
    ("N5", "nfet_01v8", "RBL", "RWL", "QB", "VSS", "ra_w_um", "ra_l_um"),
]

# The kit symbols' default diffusion geometry expressions (sky130_fd_pr/nfet_01v8.sym template).
_GEOMETRY = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def _um(value):
    return f"{value:.3f}"


def zs_cell_sch(sizes, source):
    """The xschem text of zs_cell: pins on the left in port order, devices with a net label on each terminal."""
    lines = ["v {xschem version=3.4.5 file_version=1.2", f"* {stamp.line('schematic', source)}", "}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (name, direction) in enumerate(ZS_CELL_PORTS):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 1
    for index, (name, model, drain, gate, src, bulk, w_key, l_key) in enumerate(ZS_CELL_DEVICES):
        x, y = 160 * (index % 4), 200 * (index // 4)
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={_um(sizes[l_key])} "
                     f"W={_um(sizes[w_key])} nf=1 mult=1 {_GEOMETRY} model={model} spiceprefix=X}}")
        for dx, dy, net in ((20, -30, drain), (-20, 0, gate), (20, 30, src), (20, 0, bulk)):
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {int(dx > 0)} {{name=l{label} lab={net}}}")
            label += 1
    return "\n".join(lines) + "\n"


def zs_cell_sym(source):
    """A box symbol with the ports in plan order: inputs on the left, the rest on the right."""
    lines = ["v {xschem version=3.4.5 file_version=1.2", f"* {stamp.line('schematic', source)}", "}",
             'G {}', 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}", "L 4 -60 -100 60 -100 {}", "L 4 -60 100 60 100 {}",
             "L 4 -60 -100 -60 100 {}", "L 4 60 -100 60 100 {}", "T {@symname} -40 -120 0 0 0.3 0.3 {}",
             "T {@name} -40 105 0 0 0.2 0.2 {}"]
    for index, (name, direction) in enumerate(ZS_CELL_PORTS):
        y = -80 + 20 * index
        x = -80 if direction == "in" else 80
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {x + (20 if x < 0 else -20)} {y} {{}}")
        lines.append(f"T {{{name}}} {x + (25 if x < 0 else -25)} {y - 5} 0 {int(x > 0)} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def netlist(sch, spice_dir, source, pdk_dir):
    """Netlist one schematic with xschem; returns the path of the .spice file, stamped and path-free."""
    rc = Path(pdk_dir, "libs.tech/xschem/xschemrc")
    if not rc.is_file():
        raise RuntimeError(f"the kit's xschem rc file {rc} is missing")
    Path(os.environ.get("HOME", "."), ".xschem").mkdir(parents=True, exist_ok=True)
    spice_dir.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
               f"set top_is_subckt 1; set undo_type memory; set netlist_dir {{{spice_dir.resolve()}}}",
               str(sch.resolve())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    out = spice_dir / (sch.stem + ".spice")
    if done.returncode != 0 or not out.is_file():
        raise RuntimeError(f"xschem failed on {sch} (exit {done.returncode}): {done.stderr.strip()[:400]}")
    text = out.read_text()
    if not re.search(rf"(?m)^\.subckt {sch.stem}\b", text):
        raise RuntimeError(f"xschem wrote no .subckt {sch.stem} into {out}")
    # The netlist's first line names the schematic by its absolute path; keep it relative to the project.
    text = re.sub(r"(?m)^\*\* sch_path: .*$", f"** sch_path: {sch.as_posix()}", text)
    out.write_text(f"** {stamp.line('schematic', source)} (netlisted by xschem)\n" + text)
    return out


def build(cfg, build_dir):
    """Write and netlist every cell built so far. Sizes come from the configuration's starting sizes until
    the sizing stage exists."""
    source = f"configs/{cfg.name}.toml"
    sch_dir, spice_dir = build_dir / "xschem", build_dir / "spice"
    sch_dir.mkdir(parents=True, exist_ok=True)
    (sch_dir / "zs_cell.sch").write_text(zs_cell_sch(cfg.cell, source))
    (sch_dir / "zs_cell.sym").write_text(zs_cell_sym(source))
    return [netlist(sch_dir / "zs_cell.sch", spice_dir, source, cfg.pdk_dir)]
