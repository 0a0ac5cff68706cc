"""Khurel command line."""

import sys
from pathlib import Path

from . import accuracy, benches, config, designs, energy, layout, schematic, size, tables


def _layout(cfg, build_dir):
    return [f"{cell} {width:.3f} x {height:.3f} um = {width * height:.2f} um2, Magic full DRC errors {errors}"
            for cell, width, height, errors in layout.build(cfg, build_dir)]


STAGES = {
    "tables": tables.build,
    "size": size.build,
    "schematic": schematic.build,
    "benches": benches.build,
    "layout": _layout,
    "designs": lambda cfg, build_dir: designs.copy(cfg.name),
    "accuracy": accuracy.build,
    "lobes": accuracy.lobes,
    "steps": accuracy.steps,
    "energy": energy.build,
}


def main(argv):
    """Run one stage on a configuration; a bad configuration stops it before it writes anything."""
    if argv and argv[0] == "check":
        return config.main(argv[1:])
    if len(argv) != 2 or argv[0] not in STAGES:
        print(f"usage: python3 -m khurel {{check|{'|'.join(STAGES)}}} configs/NAME.toml", file=sys.stderr)
        return 2
    stage = argv[0]
    try:
        cfg = config.load(argv[1])
        for line in STAGES[stage](cfg, Path("build", cfg.name)):
            print(f"{stage}: {line}")
    except (config.ConfigError, RuntimeError) as error:
        print(f"{stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
