# Sign-off runs of the issue 'Read 0 fails in mismatch', outside CI

No CI run of this issue's code reached its sign-off stage's end within the session (runs/ci-time.md). The
figures that the README and the documents give for the latch sized on the column's loads come from these
runs, on the build of the working tree that became commit 30c0952, with `make NAME=col16 build` and `make
NAME=col32 build` on an 8-core machine, six cores for signoff (`taskset -c 2-7`). The sizing records of that
build are the committed designs/NAME/sizing.json.

| run | what differs from commit 30c0952 | what it gave |
|---|---|---|
| `signoff run signoff/col16.toml` | the misread deck started its first read 1.5 ns after the operating point (the committed deck 0.1 ns); the trip deck had no late re-read of an undecided step, and no step of this run was undecided | every row met but read0_energy_ratio (0.601 at tt, 1.62 V, 125 C); read_mismatch 0 in all 40 samples at ss_cold; sa_no_equal_pulldown caught by read0_equal_inputs (-44.4 mV); rebuilt failed, because designs/col16 was not yet copied |
| `signoff run signoff/col32.toml` | the trip deck had no late re-read: one of its 80 trip runs gave no figure, so both trip rows stood in error | every other row met; read0_energy_ratio 0.562, read_access 0.567 ns, compute_step 31.88 mV, pattern_test 0 |
| `signoff sim signoff/col32.toml trip --samples 40 --at vdd=1.62 --at temp=-40,125` | none (the committed trip deck) | read1_swing_needed 131.4 mV, read0_equal_inputs 29.4 mV, every run with its figure |
| `signoff sim signoff/col16.toml misread --samples 40` at ss_cold, sf_cold and tt with `--at vdd=1.62 --at temp=-40`, each with and without `--at se_ideal=1` | the first read 1.5 ns after the operating point | no wrong read in any of the 240 runs; the least DOUT margin 153.8 mV |

The rebuilt check was not run on the committed views in these runs; `make designs` copied them from the same
build afterwards. The crossings are in runs/crossings-col16.md and the 300-sample offsets in
runs/accuracy-offset.md.
