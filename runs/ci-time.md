# CI time

Budget: `Khurel: architecture`, section 8 (whole .ci/run 49 min on 2 cores; the specification's ceiling is 60).

## Run of 2026-12-23: issue 'The bitcell through layout and sign-off in CI'

A clean clone of commit 1a1170e in a folder beside shared/, run as
`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on this session's machine (8 cores, pinned to cores 0
and 1). Stage times from the time stamps that .ci/run and `make check` print; the whole and the peak memory
from GNU time. Exit 0; both configurations SIGNOFF OPEN, lock PASS, every open item on signoff/pending.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found numpy, scipy, spicelib and pytest installed) | 2 s | 3 min |
| install on a machine without them: pip into an empty venv, `--no-cache-dir`, same two cores (timed apart) | 18 s | 3 min |
| pytest (125 tests) | 7 s | 5 min |
| schematics, benches and layouts of col16 and col32 | 4 s | 8 min |
| signoff run col16 (drc, lvs, pex, rebuilt, lock; snm bench: 7 corners + 80 mismatch runs) | 36 s | 20 min |
| signoff run col32 (the same) | 37 s | 13 min |
| whole .ci/run | 1 min 26 s | 49 min |

Peak memory: 0.4 GB. No device tables, sizing, column, sense latch or compute bench exist yet, and no fault
is planted, so these times hold only the bitcell; the budget's larger items are not run.
