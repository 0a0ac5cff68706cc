# Khurel

Khurel sizes a zero-sensitive SRAM column on SKY130 and proves each size by drawing, extracting and
re-simulating the column. The column holds 7T cells (differential write port, one read bitline that stays
precharged on a read 0), the DZS sense latch that reads equal inputs as 0, and a compute mode with up to
eight read wordlines on a bitline loaded by a MiM capacitor, a resistor ladder and the latch reused as
comparator. The plan is `Khurel: architecture`; the specification is the locked limits file of each
configuration, `signoff/col16.limits.toml` and `signoff/col32.limits.toml`.

## The two commands

    make          # the main job: build col16 (schematics, benches, Magic layout) and sign it off
    make check    # the tests: pytest, every layout and netlist of col16 and col32 built from source,
                  # signoff run on both, and the list of what is unmet (signoff/pending)

Each installs what it needs first (`make setup`: the Python dependencies of pyproject.toml; khurel itself is
never installed and runs from this tree with PYTHONPATH=src). Other targets: `make NAME=col32`, `schematic`,
`benches`, `layout`, `designs` (copies the small generated views into designs/NAME/ for committing),
`signoff`, `test`, `clean`.

## Tools it needs

- `signoff`, the project's sign-off command: DRC, LVS, extraction, the benches on the extracted netlists, and
  the limits. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every open item is
  on signoff/pending, which CI prints.
- xschem, ngspice, Magic, Netgen and KLayout, with the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy and spicelib; pytest for the tests.

## Results

| figure | col16 | col32 | limit | run |
|---|---|---|---|---|
| read SNM, worst of 7 corners, extracted zs_cell | 336.1 mV at sf_cold | 336.1 mV at sf_cold | >= 120 mV | CI run of 2026-12-23 on commit 1a1170e, runs/ci-time.md |
| read SNM, worst of 80 mismatch samples (tt, 1.62 V, -40 and 125 C) | 270.8 mV at 125 C | 270.8 mV at 125 C | >= 120 mV | CI run of 2026-12-23 |
| zs_cell area (stretch) | 17.95 um2 | 17.95 um2 | <= 10 um2 | CI run of 2026-12-23 |

Both configurations still use the starting sizes of their configuration files (the same cell in both), so
their cell figures agree; sizing from device tables comes with the next issues.

Everything else of the specification is not built yet and stands on signoff/pending with its reason.
