"""xschem views."""

import os
import re
import subprocess
from pathlib import Path

from . import stamp

HEADER = "v {{xschem version=3.4.5 file_version=1.2\n* {stamp}\n}}\n"
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# Take the kit symbols' default diffusion geometry (sky130_fd_pr/nfet_01v8.sym template)
GEOMETRY = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# Terminal offsets of the kit's MOS symbols: drain, gate, source, bulk
MOS_TERMINALS = ((20, -30), (-20, 0), (20, 30), (20, 0))

# Plate offsets of the kit's MiM symbol: top (c0) and bottom (c1)
MIM_TERMINALS = (-30, 30)


def um(value):
    return f"{value:.3f}"


def schematic(source, body):
    """A schematic file: the stamped header, the empty global blocks and the body lines."""
    return HEADER.format(stamp=stamp.line("schematic", source)) + "G {}\nK {}\nV {}\nS {}\nE {}\n" + \
        "\n".join(body) + "\n"


def pins(ports, x=-200, pitch=40):
    """One pin symbol a port, in port order down the left edge."""
    return [f"C {{{PIN_SYMBOLS[direction]}}} {x} {index * pitch} 0 0 {{name=p{index + 1} lab={name}}}"
            for index, (name, direction) in enumerate(ports)]


def label(x, y, net, name, right=False):
    return f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name={name} lab={net}}}"


def mos(name, model, x, y, width, length, nets, first_label):
    """A kit MOS at (x, y) with a net label on each terminal (drain, gate, source, bulk)."""
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={um(length)} W={um(width)} nf=1 "
             f"mult=1 {GEOMETRY} model={model} spiceprefix=X}}"]
    for index, ((dx, dy), net) in enumerate(zip(MOS_TERMINALS, nets)):
        lines.append(label(x + dx, y + dy, net, f"l{first_label + index}", right=dx > 0))
    return lines


def mim(name, x, y, width, length, nets, first_label):
    """A kit cap_mim_m3_1 at (x, y) with a net label on each plate (top c0, bottom c1)."""
    lines = [f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={um(width)} "
             f"L={um(length)} MF=1 spiceprefix=X}}"]
    for index, (dy, net) in enumerate(zip(MIM_TERMINALS, nets)):
        lines.append(label(x, y + dy, net, f"l{first_label + index}"))
    return lines


def box_pins(ports):
    """Pin places of a box symbol: inputs on the left, the rest on the right, one row a port."""
    top = -10 * len(ports)
    return [(name, -80 if direction == "in" else 80, top + 20 * index, direction)
            for index, (name, direction) in enumerate(ports)]


def box_symbol(ports, source):
    """A box symbol that xschem netlists as one subcircuit line and never descends into.

    Each cell's netlist then holds its own .subckt only; the cells below come from their own netlists.
    """
    half = 10 * len(ports) + 20
    lines = [HEADER.format(stamp=stamp.line("schematic", source)).rstrip("\n"), "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\nspice_primitive=true\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {-half} 60 {-half} {{}}", f"L 4 -60 {half} 60 {half} {{}}",
             f"L 4 -60 {-half} -60 {half} {{}}", f"L 4 60 {-half} 60 {half} {{}}",
             f"T {{@symname}} -40 {-half - 20} 0 0 0.3 0.3 {{}}", f"T {{@name}} -40 {half + 5} 0 0 0.2 0.2 {{}}"]
    for name, x, y, direction in box_pins(ports):
        inward = 20 if x < 0 else -20
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {x + inward} {y} {{}}")
        lines.append(f"T {{{name}}} {x + (25 if x < 0 else -25)} {y - 5} 0 {int(x > 0)} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def instance(symbol, name, x, y, ports, nets, first_label):
    """A box-symbol instance at (x, y) with a net label on each pin."""
    lines = [f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}"]
    for index, (pin, px, py, _) in enumerate(box_pins(ports)):
        lines.append(label(x + px, y + py, nets[pin], f"l{first_label + index}", right=px > 0))
    return lines


def netlist(sch, spice_dir, source, pdk_dir):
    """Netlist one schematic with xschem into SPICE_DIR/CELL.spice, stamped and free of absolute paths."""
    rc = Path(pdk_dir, "libs.tech/xschem/xschemrc")
    if not rc.is_file():
        raise RuntimeError(f"the kit's xschem rc file {rc} is missing")
    Path(os.environ.get("HOME", "."), ".xschem").mkdir(parents=True, exist_ok=True)
    spice_dir.mkdir(parents=True, exist_ok=True)

    # Run xschem with the schematic's own folder on the symbol path, so that cell symbols resolve
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
               f"set top_is_subckt 1; set undo_type memory; set netlist_dir {{{spice_dir.resolve()}}}; "
               f"append XSCHEM_LIBRARY_PATH :{sch.parent.resolve()}",
               str(sch.resolve())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    out = spice_dir / (sch.stem + ".spice")
    if done.returncode != 0 or not out.is_file():
        raise RuntimeError(f"xschem failed on {sch} (exit {done.returncode}): {done.stderr.strip()[:400]}")
    text = out.read_text()
    if not re.search(rf"(?m)^\.subckt {sch.stem}\b", text):
        raise RuntimeError(f"xschem wrote no .subckt {sch.stem} into {out}")
    if "symbol not found" in done.stdout + done.stderr:
        raise RuntimeError(f"xschem found no symbol for an instance of {sch}: {done.stderr.strip()[:400]}")

    # Replace the absolute schematic path of the first line by the relative one
    text = re.sub(r"(?m)^\*\* sch_path: .*$", f"** sch_path: {sch.as_posix()}", text)
    out.write_text(f"** {stamp.line('schematic', source)} (netlisted by xschem)\n" + text)
    return out

