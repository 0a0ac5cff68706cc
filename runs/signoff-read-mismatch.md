# Sign-off runs of the issue 'Read 0 fails in mismatch', outside CI

These runs were made outside CI. The CI run of commit 5c0e030 (runs/ci-time.md) later gave every row of both
configurations the same figure, and caught sa_no_equal_pulldown at the same -44.4 mV. The figures that the
README and the documents give for the latch sized on the column's loads come from these runs, on the build of
the working tree that became commit 30c0952, with `make NAME=col16 build` and `make NAME=col32 build` on an
8-core machine, six cores for signoff (`taskset -c 2-7`). The sizing records of that build are the committed
designs/NAME/sizing.json.

| run | what differs from commit 30c0952 | what it gave |
|---|---|---|
| `signoff run signoff/col16.toml` | the misread deck started its first read 1.5 ns after the operating point (the committed deck 0.1 ns); the trip deck had no late re-read of an undecided step, and no step of this run was undecided | every row met but read0_energy_ratio (0.601 at tt, 1.62 V, 125 C); read_mismatch 0 in all 40 samples at ss_cold; sa_no_equal_pulldown caught by read0_equal_inputs (-44.4 mV); rebuilt failed, because designs/col16 was not yet copied |
| `signoff run signoff/col32.toml` | the trip deck had no late re-read: one of its 80 trip runs gave no figure, so both trip rows stood in error | every other row met; read0_energy_ratio 0.562, read_access 0.567 ns, compute_step 31.88 mV, pattern_test 0 |
| `signoff sim signoff/col32.toml trip --samples 40 --at vdd=1.62 --at temp=-40,125` | none (the committed trip deck) | read1_swing_needed 131.4 mV, read0_equal_inputs 29.4 mV, every run with its figure |
| `signoff sim signoff/col16.toml misread --samples 40` at ss_cold, sf_cold and tt with `--at vdd=1.62 --at temp=-40`, each with and without `--at se_ideal=1` | the first read 1.5 ns after the operating point | no wrong read in any of the 240 runs; the least DOUT margin 153.8 mV |

## Misread runs of the committed deck

These runs took the committed misread deck (first read 0.1 ns after the operating point) on the same build,
whose sizing records, netlists and benches are those of designs/ at commit 058af28. They ran on 2026-12-25 with
`signoff sim CONFIG misread --corner CORNER --samples 40 -j 6` on cores 2 to 7, each sample an extracted
zs_column on one ngspice thread. `--at se_ideal=1` gives SE from an ideal source with 20 ps edges, and tt
ran at `--at vdd=1.62 --at temp=-40`. col32 has no misread row, so its runs took a configuration outside the
tree that includes signoff/col32.toml and adds the bench and a row like col16's.

| configuration | corner | SE | samples with a wrong read | wrong reads |
|---|---|---|---|---|
| col16 | ss_cold | inverter | 0 of 40 | 0 |
| col16 | ss_cold | ideal | 0 of 40 | 0 |
| col16 | sf_cold | inverter | 0 of 40 | 0 |
| col16 | sf_cold | ideal | 0 of 40 | 0 |
| col16 | tt, 1.62 V, -40 C | inverter | 0 of 40 | 0 |
| col16 | tt, 1.62 V, -40 C | ideal | 0 of 40 | 0 |
| col32 | ss_cold | inverter | 2 of 40 (samples 24 and 26) | 3 |
| col32 | ss_cold | ideal | 1 of 40 (sample 24) | 2 |
| col32 | sf_cold | inverter | 0 of 40 | 0 |
| col32 | tt, 1.62 V, -40 C | inverter | 0 of 40 | 0 |

col32 reads a 0 wrong in mismatch at ss_cold. Sample 24 reads both zeros as 1 (first read SA_OUT 1.296 V,
SA_OUTB 0.004 V), and sample 26 leaves its first read undecided (SA_OUT 0.668 V, SA_OUTB 0.716 V, DOUT
0.259 V). The same decks, with HI and RBL written out and only the first read run, gave these figures at
ss_cold with SE from its inverter:

| figure | col16 | col32 |
|---|---|---|
| HI - RBL where SE rises through half swing on the first read 0, no mismatch | -9.5 mV | +5.4 mV |
| the same in samples 1, 24 and 26 | | +5.9, +5.6, +5.9 mV |
| HI - RBL at SE's half swing where the read turns to 1, with a constant current drawn from RBL until SE, no mismatch: the last figure read as 0 and the first read as 1 | 37.7 and 61.8 mV | 26.0 and 36.3 mV |
| trip bench at ss_cold, no mismatch (`signoff sim CONFIG trip --corner ss_cold --samples 0`) | 70.8 mV | 62.0 mV |

In col32 HI carries 3.4 fF more than RBL (the grid's largest capacitor, 5/1.0 um, with hi_extra_ff 1), where
col16's HI carries 22.3 fF more, so a read 0 arrives at the latch 5 mV toward a 1 and the latch's
bias toward 0 in the column is about half the trip bench's. With 10 fF more on HI (a capacitor added to each
deck, not a sizing), HI - RBL on the read 0 fell to +0.2 mV and all 40 col32 samples at ss_cold read every
bit right. The col32 sizing was not changed: its HI capacitor would need a size beyond the grid. col32 has no
misread row, so CI does not run these cases.

The rebuilt check was not run on the committed views in these runs; `make designs` copied them from the same
build afterwards. The crossings are in runs/crossings-col16.md and the 300-sample offsets in
runs/accuracy-offset.md.
