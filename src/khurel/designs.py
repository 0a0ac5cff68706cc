"""Designs stage."""

import shutil
from pathlib import Path

from . import cells


def views():
    """The small views of each cell, as paths under build/NAME/."""
    found = ["sizing.json"]
    for cell in cells.CELLS:
        found += [f"xschem/{cell.NAME}.sch", f"xschem/{cell.NAME}.sym", f"spice/{cell.NAME}.spice"]
        found += [f"benches/{bench}.spice" for bench in cell.BENCHES]
    return found


def copy(name, build_root=Path("build"), designs_root=Path("designs")):
    copied = []
    for view in views():
        built, committed = build_root / name / view, designs_root / name / view
        if not built.is_file():
            raise RuntimeError(f"{built} is missing: build it first (make size schematic benches NAME={name})")
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
        copied.append(committed)
    return copied
