"""Schematic stage."""

from . import cells, xschem


def build(cfg, build_dir):
    source = f"configs/{cfg.name}.toml"
    sch_dir, spice_dir = build_dir / "xschem", build_dir / "spice"
    sch_dir.mkdir(parents=True, exist_ok=True)
    built = []
    for cell in cells.CELLS:
        (sch_dir / f"{cell.NAME}.sch").write_text(cell.schematic(cfg, source))
        (sch_dir / f"{cell.NAME}.sym").write_text(xschem.box_symbol(cell.ports(cfg), source))
        built.append(xschem.netlist(sch_dir / f"{cell.NAME}.sch", spice_dir, source, cfg.pdk_dir))
    return built
