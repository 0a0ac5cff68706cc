"""Benches stage."""

from . import cells


def build(cfg, build_dir):
    source = f"configs/{cfg.name}.toml"
    folder = build_dir / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells.CELLS:
        for name, deck in cell.BENCHES.items():
            path = folder / f"{name}.spice"
            path.write_text(deck(cfg, source))
            written.append(path)
    return written
