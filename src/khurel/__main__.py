"""Command line: python3 -m khurel STAGE configs/NAME.toml (run from the project's root with PYTHONPATH=src,
as the Makefile does). Each stage reads only the files before it and writes under build/NAME/."""

import sys

from . import benches, config, designs, layout, xschem

STAGES = {
    "check": config.main,
    "schematic": xschem.main,
    "benches": benches.main,
    "layout": layout.main,
    "designs": designs.main,
}


def main(argv):
    if not argv or argv[0] not in STAGES:
        print(f"usage: python3 -m khurel {{{'|'.join(STAGES)}}} configs/NAME.toml", file=sys.stderr)
        return 2
    return STAGES[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
