# CI time

Budget: `Khurel: architecture`, section 8 (whole .ci/run 49 min on 2 cores; the specification's ceiling is 60).

## Run of 2026-12-23: issue 'The bitcell through layout and sign-off in CI'

A clean clone in a temporary folder, run as `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, commit
a8d1301, on this session's machine (8 cores, pinned to cores 0 and 1). Stage times from the time stamps that
.ci/run and `make check` print; the whole from GNU time. Exit 0, both configurations SIGNOFF OPEN with
every open item on signoff/pending. The clone had no shared/ folder beside it, so signoff's lock check said
N/A there; `signoff lock` in the working tree passed.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found numpy, scipy, spicelib and pytest installed) | 3 s | 3 min |
| install on a machine without them: pip into an empty venv, `--no-cache-dir`, same two cores (timed apart) | 18 s | 3 min |
| pytest (118 tests) | 8 s | 5 min |
| schematics, benches and layouts of col16 and col32 | 5 s | 8 min |
| signoff run col16 (drc, lvs, pex, rebuilt; snm bench: 7 corners + 80 mismatch runs) | 40 s | 20 min |
| signoff run col32 (the same) | 33 s | 13 min |
| whole .ci/run | 1 min 28 s | 49 min |

Peak memory of the whole run: 0.4 GB. No device tables, sizing, column, sense latch or compute bench exist
yet, and no fault is planted, so these times hold only the bitcell; the budget's larger items are not run.
