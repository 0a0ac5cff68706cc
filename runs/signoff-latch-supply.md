# Sign-off runs of the issue 'read1_swing_needed is missed at 1.98 V', outside CI

These runs were made outside CI on an 8-core machine, with `taskset -c 2-7` and `-j 6` for `signoff sim`
unless a line says otherwise, each run in its own `--out` folder and each ngspice run on one thread. The
figures that the README and the documents give for the latch sized at both supply edges come from them.

## Before the mend

The build of commit 585313a (the latch sized at 1.62 V alone), made again with `make NAME=col16 build`, gave
the committed designs/col16/sizing.json unchanged.

| run | what it gave |
|---|---|
| `signoff sim signoff/col16.toml trip --samples 40 --at vdd=1.62,1.98 --at temp=-40,125` | read1_swing_needed 173.9 mV at tt, 1.98 V, -40 C (mean 116.4, sigma 19.2 mV) and 173.7 mV at 125 C, missed; 133.9 and 139.6 mV at 1.62 V; read0_equal_inputs 17.3 mV at 1.62 V, -40 C and 58.9 mV at 1.98 V, -40 C |

## After the mend

The build of the working tree that became commit aed8ac1, with `make NAME=col16 build` on cores 2 to 7 and
`make NAME=col32 build` on cores 0 and 1 at the same time. Its sizing records, netlists and benches are those
of designs/ at that commit. `signoff run` of col32 ran on cores 0 and 1.

| run | what it gave |
|---|---|
| `signoff run signoff/col16.toml` | every row met but read0_energy_ratio (0.603 at tt, 1.62 V, 125 C; 0.519 to 0.603 at the four tt points); read1_swing_needed 110.9 mV at tt, 1.98 V, 125 C (mean 79.7, sigma 10.4 mV), 107.8 mV at 1.98 V, -40 C, 80.8 and 89.2 mV at 1.62 V; read0_equal_inputs 18.9 mV at 1.62 V, -40 C (mean 49.8, sigma 10.3 mV); read_access 0.491 ns at ss_hot; read_mismatch 0 in all 40 samples at ss_cold; compute_step 32.78 mV at ss_hot; pattern_test 0; sa_no_equal_pulldown caught by read0_equal_inputs (-12.6 mV); SIGNOFF FAIL, because the pending row col16:spec:read1_swing_needed, still on signoff/pending then, had nothing left under it; the row was then removed |
| `signoff run signoff/col32.toml` | SIGNOFF PASS: read1_swing_needed 138.2 mV at tt, 1.62 V, 125 C (mean 88.1, sigma 16.7 mV); read0_equal_inputs 32.6 mV at -40 C (mean 85.2, sigma 17.6 mV); read0_energy_ratio 0.567 at 1.62 V, 125 C; read_access 0.596 ns at ss_hot; compute_step 31.85 mV at ss_hot; pattern_test 0 |
| `signoff sim signoff/col16.toml misread --corner sf_cold --samples 40` and the same at `--corner tt --at vdd=1.62 --at temp=-40` | no wrong read in either; the least DOUT margin 153.7 mV |
| `signoff sim build/scratch/col32-misread.toml misread --corner ss_cold --samples 40`, with SE from its inverter and with `--at se_ideal=1` | 2 of 40 samples with a wrong read (samples 8 and 35, one wrong read each) with SE from its inverter, none with the ideal SE |

build/scratch/col32-misread.toml is a configuration outside the tree that includes signoff/col32.toml and
adds the misread bench and a read_mismatch row like col16's, because col32 has no such row.

The crossings of col16 on the same build are in runs/crossings-col16.md and the offset sigma against 300
samples in runs/accuracy-offset.md.
