# CI time

The budget is that of `Khurel: architecture`, section 8: the whole .ci/run in 49 min on two cores, against the
specification's ceiling of 60 min. Each run below is a clean clone in a folder with a copy of shared/ beside
it, run as `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on an 8-core machine pinned to cores 0
and 1. Stage times come from the time stamps that .ci/run and `make check` print, the whole and the peak
memory from GNU time.

## Runs of 2026-12-26: issue 'read1_swing_needed is missed at 1.98 V'

The issue's code (commit aed8ac1) runs the latch search at four conditions in col16 (both supply edges and
both temperature edges) and judges col16's two trip rows at 1.98 V as well as 1.62 V: 160 trip runs in its
sign-off against 80 before.

**Commit 3be88f4, cores 2 to 7, exit 0 after 58 min 3 s.** This run checks a clean clone of that commit, not
the two-core budget. A two-core run of commit 2968e18 (the same code, earlier docs) ran on cores 0 and 1 beside
it the whole time. col16 ended SIGNOFF OPEN (read0_energy_ratio 0.603 and the listed fault miss, both on
signoff/pending) and col32 SIGNOFF PASS, both with lock PASS and rebuilt PASS, and the fault
sa_no_equal_pulldown was caught by read0_equal_inputs. User time was 12829 s and peak memory 1.14 GB.

| stage | time |
|---|---|
| pytest (1103 tests) | 4 min 47 s |
| device tables, sizing, schematics, benches and layouts of both configurations | 25 min 32 s |
| accuracy of both configurations | 1 min 26 s |
| signoff run col16 | 11 min 56 s |
| of which the compute bench (87 runs, 1216 s on one core) and the pattern test (7 runs, 875 s) | |
| of which the trip bench (160 runs, 251 s on one core) | |
| signoff run col32 | 14 min 15 s |
| of which the compute bench (87 runs, 2499 s on one core) and the pattern test (7 runs, 1039 s) | |
| `khurel lobes` and `khurel steps` of both configurations | 6 s |
| whole .ci/run | 58 min 3 s |

**Commit 2968e18 (the code of 3be88f4 with earlier docs), cores 0 and 1, exit 0 after 1 h 49 min 55 s.** The
six-core run above ran beside it until 04:44, and 300-sample and crossing runs outside CI on cores 2 to 7
ran before that, until 03:46. Both configurations ended as in the run above, and every row of both gave the
same figure, as the two runs' spec/table.md show. User time was 11754 s and peak memory 1.12 GB.

| stage | time | budget (2 cores) |
|---|---|---|
| install | under 2 s | 3 min |
| pytest (1103 tests) | 5 min 7 s | 5 min |
| device tables, sizing, schematics, benches and layouts of both configurations | 35 min 48 s | 8 min |
| accuracy of both configurations | 3 min 49 s | part of the 8 min above |
| signoff run col16 | 29 min 8 s | 20 min |
| of which the compute bench (87 runs, 1057 s on one core) and the pattern test (7 runs, 762 s) | | |
| of which the trip bench (160 runs, 212 s on one core) | | |
| signoff run col32 | 35 min 58 s | 13 min |
| of which the compute bench (87 runs, 2434 s on one core) and the pattern test (7 runs, 1051 s) | | |
| `khurel lobes` and `khurel steps` of both configurations | 4 s | |
| whole .ci/run | 1 h 49 min 55 s | 49 min |

The run is over the specification's 60 min on these two cores, by 49 min 55 s, as the runs of the issue
below were (1 h 34 min 52 s and 1 h 46 min 59 s). The trip bench that this issue doubles in col16 adds 82 s
of one core (212 s against 130 s in the first of those runs). The locked pending list takes no
row for the CI time, so the miss is written here and in the README's results.

## Runs of 2026-12-25: issue 'Read 0 fails in mismatch'

Each run is a clean clone with a copy of shared/ beside it, as above. The issue's code (commit 30c0952) adds
the misread bench's 40 runs to col16's sign-off, a trip bench with the column's loads and drivers (about
twice the cost of a run), and a latch search that also runs each latch with EQ held at VSS.

**Commit 30c0952, failed.** `make check` ran pytest beside the two builds with `make -j3`, and the sub-make of
each build took the -j as well, so its stages ran side by side and the benches stage stopped on a missing
sizing record: exit 2 after 24 min 37 s. Commit ca5a27f runs each build's stages with -j1.

**Commit 36452cb (the code of ca5a27f), cores 0 and 1, stopped in the sign-off stage after 83 min 53 s.**
Stage times from the time stamps that `make check` printed:

| stage | time | budget (2 cores) |
|---|---|---|
| install | 3 s | 3 min |
| device tables (71 runs) | 4 min 26 s | part of 8 min |
| pytest (1093 tests), beside the two builds | 18 min 59 s | 5 min |
| sizing, schematics, benches and layouts of col16, beside pytest and col32 | 41 min 32 s | part of 8 min |
| the same of col32 | 45 min 54 s | |
| accuracy of col16 and of col32, beside the two sign-offs | 8 min 0 s and 12 min 57 s | |
| signoff run col16, beside col32's and the accuracy, to its stop | 33 min 30 s: trip (80 runs), read (6), snm (87) and 31 of the 87 compute runs done | 20 min |
| signoff run col32, to its stop | the same 33 min 30 s: trip (80), snm (87), read (4 of 6) and 10 of the 87 compute runs done | 13 min |
| whole .ci/run, to its stop | 83 min 53 s, and no end | 49 min |

The side-by-side stages did not finish sooner: with pytest and two sizings, six or more ngspice runs shared the
two cores, and a read run of the column sizing took 70 to 100 s (build/NAME/column of the run), where the same
runs took 19 to 28 s in a sizing alone on two cores outside CI. The run was stopped at 17:34:20, when it could not end
within the session. Commit 7b23de8 runs the stages one after another again.

**Commit 7b23de8, cores 2 and 3, stopped.** It ran while the run above was on cores 0 and 1, and was stopped
after 28 min 7 s, when it could not end within the session: pytest took 7 min 6 s, and col16's latch
search 3 min 26 s and its column sizing about 11 min. It gives no whole time.

**Commit 7f43253, cores 0 and 1, stopped.** One stage after another, with the rest of the machine idle but for
short runs on cores 4 to 7 from 17:36 to 17:42: pytest took 7 min 47 s (17:35:00 to 17:42:47), the device
tables 6 min 13 s, col16's cell and write driver 1 min 13 s and its latch search 3 min 1 s, and its column
sizing had run 9 min 18 s when the run was stopped at 18:02:38, 27 min 41 s after its start, when it could not
end within the session. It gives no whole time.

**Commit 5c0e030 (the code of 4d9664c with its docs), cores 0 and 1, exit 0 after 1 h 34 min 52 s.** Both
configurations ended with lock PASS: col16 SIGNOFF OPEN (read0_energy_ratio and the listed fault miss, both
on signoff/pending) and col32 SIGNOFF PASS. The fault sa_no_equal_pulldown was caught by read0_equal_inputs
(-44.4 mV). From 18:54 to 19:29, through pytest and most of the build stage, 40-sample misread runs and
shorter runs of the same bench used cores 2 to 7 (runs/signoff-read-mismatch.md), and nothing else ran during
the accuracy and sign-off stages. User time was 9879 s and peak memory 1.12 GB (GNU time).

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | under 2 s | 3 min |
| pytest (1093 tests) | 5 min 24 s | 5 min |
| device tables (71 runs) | 3 min 57 s | part of 8 min |
| col16: cell and write driver, latch search, read column and MiM with the latch's recheck, views | 1 min 1 s, 2 min 58 s, 11 min 23 s, 12 s | part of 8 min |
| col32: the same | 13 min 38 s in all, views 11 s | |
| accuracy of both configurations | 3 min 7 s | part of the 8 min above |
| signoff run col16 | 24 min 23 s | 20 min |
| of which the compute bench (87 runs, 916 s on one core) | about 7 min 38 s | |
| of which the pattern test (7 march runs, 688 s on one core) | about 5 min 44 s | |
| of which the misread bench (40 runs, 358 s on one core) | about 2 min 59 s | |
| of which the read bench (6 runs, 337 s on one core) | about 2 min 49 s | |
| of which the trip bench (80 runs, 130 s on one core) | about 1 min 5 s | |
| of which the faults check | 2 min 31 s | |
| signoff run col32 | 28 min 31 s | 13 min |
| of which the compute bench (87 runs, 1759 s on one core) | about 14 min 40 s | |
| of which the pattern test (7 march runs, 873 s on one core) | about 7 min 17 s | |
| of which the read bench (4 runs, 463 s on one core) | about 3 min 52 s | |
| `khurel lobes` and `khurel steps` of both configurations | 5 s | |
| whole .ci/run | 1 h 34 min 52 s | 49 min |

The run is over the specification's 60 min on these two cores, by 34 min 52 s. The same commit landed with a
CI run of 2935 s (48 min 55 s), as `issues stops` reports for the stop that landed it, on a machine whose
cores and load were not recorded here. The benches that the issue did not change ran longer here than in the
run of commit 291188a below: the compute bench 916 s against 571 s in col16 and 1759 s against 1325 s in
col32, the pattern test 688 s against 493 s and 873 s against 639 s, all summed on one core. One extracted
col16 read run of this build took 52.9 s in the run and 54.9 s again alone on an idle core. The compute run at
tt took 10.96 s in the run. Alone on an idle core after it, the same run took 8.54 s on this build and 8.27 s
on the col16 views of commit 291188a (its designs/col16/sizing.json laid out again by `khurel schematic`,
`benches` and `layout`, and run with `signoff sim signoff/col16.toml compute --corner tt --samples 0`). The
latch sized on the column's loads thus costs that run about 3 percent, and the rest of the difference lies
with the machine on the day. The largest stages are col32's compute bench and the two sizings. The locked
pending list takes no row for the CI time, so the miss is written here and in the README's results.

**Commit 4cf70af (the code of 5c0e030 with a new test of the trip bench's loads and docs), cores 0 and 1,
exit 0 after 1 h 46 min 59 s.** Nothing else ran on the machine. Both configurations ended as in the run
above, with lock PASS, and every row of both gave the same figure, as the two runs' spec/table.md show. User
time was 11363 s and peak memory 1.12 GB.

| stage | time | budget (2 cores) |
|---|---|---|
| pytest (1095 tests) | 5 min 2 s | 5 min |
| device tables (71 runs) | 3 min 43 s | part of 8 min |
| col16: cell and write driver, latch search, read column and MiM with the latch's recheck, views | 49 s, 2 min 35 s, 10 min 20 s, 14 s | part of 8 min |
| col32: the same | 12 min 43 s in all, views 14 s | |
| accuracy of both configurations | 3 min 42 s | part of the 8 min above |
| signoff run col16 | 29 min 7 s | 20 min |
| of which the compute bench (87 runs, 1245 s on one core) | about 10 min 23 s | |
| of which the pattern test (7 march runs, 759 s on one core) | about 6 min 20 s | |
| of which the read bench (6 runs, 442 s on one core) | about 3 min 41 s | |
| of which the misread bench (40 runs, 369 s on one core) | about 3 min 5 s | |
| signoff run col32 | 38 min 21 s | 13 min |
| of which the compute bench (87 runs, 2635 s on one core) | about 21 min 58 s | |
| of which the pattern test (7 march runs, 942 s on one core) | about 7 min 51 s | |
| whole .ci/run | 1 h 46 min 59 s | 49 min |

The build stage, on an idle machine, was 2 min 42 s shorter than in the run above, and the sign-off stages
were 14 min 34 s longer: col32's compute bench summed 2635 s against 1759 s for the same decks. The same work
thus varies by half on these cores from one run to the next.

**Commit 074691a (docs after 4cf70af), cores 0 to 5, exit 0 after 44 min 36 s.** This run checks a clean clone
of that commit, not the two-core budget: pytest 5 min 7 s, build 18 min 30 s, accuracy 1 min 24 s, signoff
col16 8 min 14 s and col32 11 min 14 s. Both configurations ended as above, and every row gave the same
figure.

## Run of 2026-12-25: issues 'MiM load' and 'Compute bench'

Commit 291188a (the code of a5b049c and its docs), in a clean clone with a copy of shared/ beside it. Exit 0,
both configurations SIGNOFF OPEN with lock PASS, the four compute rows met in both, and every open item on
signoff/pending. Other simulations ran on cores 2 to 7 of the same machine during this run. Stage times come
from the time stamps that .ci/run and `make check` printed, the whole and the peak memory from GNU time. The
bench shares are the time from each run's deck to its log (run.sp to run.log) in build/signoff/NAME/spec of
the clone, summed over the runs and halved for the two cores.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 2 s | 3 min |
| pytest (1018 tests) | 3 min 15 s | 5 min |
| device tables (71 runs), the sizing of col16 and col32, schematics, benches and layouts | 18 min 12 s | 8 min |
| accuracy of both configurations | 2 min 6 s | part of the 8 min above |
| signoff run col16 | 13 min 35 s | 20 min |
| of which the compute bench (87 runs, 571 s on one core) | about 4 min 46 s | |
| of which the pattern test (7 march runs, 493 s on one core) | about 4 min 7 s | |
| of which the faults check, now reading the saved sizings back | 1 min 18 s | |
| signoff run col32 | 21 min 10 s | 13 min |
| of which the compute bench (87 runs, 1325 s on one core) | about 11 min 3 s | |
| of which the pattern test (7 march runs, 639 s on one core) | about 5 min 20 s | |
| `khurel lobes` and `khurel steps` of both configurations | 4 s | |
| whole .ci/run | 58 min 24 s | 49 min |

Peak memory was 1.1 GB. The whole run is within the specification's 60 minutes but over the plan's 49, and the
build stage and col32's sign-off are over their own budgets. The compute bench takes about 15 min 48 s of the
run. Its cycle is the sizing record's: the MiM's precharge time was cut from 4.0 to 2.5 ns, with the precharge
pair sized again for it (3/0.15 to 5/0.15 um), and the bench steps at 0.5 ns (src/khurel/cells/zs_column.py
gives the check against a 0.01 ns run). The build stage is 5 min 41 s shorter than in the failed run below;
the read column is now sized once with four switch copies standing in, where it was sized twice, and the
stage's parts were not timed apart. The faults check of col16 is 6 min 9 s shorter, because the column and MiM
sizings are read back in the fault's copy (its build log says so).

## Run of 2026-12-25: issue 'MiM load', failed

Commit 6c477c9, in a clean clone with a copy of shared/ beside it. Exit 2 after 45 min 5 s: `signoff run col16`
ended SIGNOFF FAIL, because read_access, met before, gave no value at ss_cold. The far read 0 did not resolve
within t_sense (SA_OUT 0.58 V and SA_OUTB 0.78 V at the end of the sense window), and HI - RBL at SE on a read
0 was +3.6 to +4.4 mV at the other read points, where it had been -3.0 to -7.0 mV before the MiM block was
drawn. col32's sign-off did not run. The fix (HI given more capacitance than RBL, `hi_extra_ff` in the
configurations) lands with the compute bench, and the next run below covers both issues.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 2 s | 3 min |
| pytest (964 tests) | 3 min 27 s | 5 min |
| device tables, the sizing of col16 and col32 (now with the MiM's switch copies and the read column sized again for them), schematics, benches and layouts | 23 min 53 s | 8 min |
| accuracy of both configurations (now with the compute deck on the schematic at every corner) | 1 min 43 s | part of the 8 min above |
| signoff run col16, to its failure | 16 min 0 s | 20 min |
| of which the faults check (the sizing run again in the fault's copy) | 7 min 27 s | |

The build stage is twice its earlier time and three times its budget. The fault's copy sized the read column
twice and the MiM load again, because the column's saved sizing held only the last of the two switch stand-ins
that the sizing tries; the column now keeps one saved sizing for each stand-in, and the MiM's sizing is saved
and read back in the same way.

## Run of 2026-12-24: issue 'Pattern test: March C- with a half-select pass'

Commit 8ec5f6c, in a clean clone with a copy of shared/ beside it. Exit 0, both configurations SIGNOFF OPEN
with lock PASS, pattern_test met at the seven corners of both, and every open item on signoff/pending. Other
simulations ran on cores 2 to 7 of the same machine during this run. Stage times come from the time stamps
that .ci/run and `make check` printed, and the whole from the clock before and after the run. The march and
read shares are the time from each run's deck to its log (run.sp to run.log) in build/signoff/NAME/spec of
the clone, summed over the runs and halved for the two cores.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 2 s | 3 min |
| pytest (879 tests) | 1 min 54 s | 5 min |
| device tables (71 runs), the sizing of col16 and col32, schematics, benches and layouts | 11 min 43 s | 8 min |
| accuracy of both configurations | 33 s | part of the 8 min above |
| signoff run col16 | 6 min 46 s | 20 min |
| of which the pattern test (7 march runs, 351 s on one core) | about 2 min 55 s | timed here (design review W3) |
| of which the read bench (6 runs, 139 s on one core) | about 1 min 10 s | |
| signoff run col32 | 7 min 47 s | 13 min |
| of which the pattern test (7 march runs, 456 s on one core) | about 3 min 48 s | |
| of which the read bench (4 runs, 290 s on one core) | about 2 min 25 s | |
| half-select sigma of both configurations | 2 s | |
| whole .ci/run | 28 min 47 s | 49 min |

The pattern test takes about 6 min 43 s of the run, yet the whole run is 9 min 51 s shorter than that of the
write driver, because the read bench now runs on ngspice's KLU solver (doc/read-column.md): an extracted
col32 read run took about 6 min on one core before and 58 to 87 s here. The build stage is 2 min 2 s shorter
for the same reason, since the sizer runs the read bench on the schematic. The cycle times stay those of the
sizing record, and no row or corner was dropped. The build stage still passes its 8 min budget.

## Run of 2026-12-24: issue 'Write driver zs_wdrv and the half-select margin'

Commit 72ed5ef, in a clean clone with a copy of shared/ beside it. Exit 0, both configurations SIGNOFF OPEN
with lock PASS, and every open item is on signoff/pending. Other simulations ran on cores 2 to 7 of the same
machine during this run. Stage times come from the time stamps that .ci/run and `make check` printed, and the
whole from the clock before and after the run. Peak memory was not measured in this run.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 10 s | 3 min |
| pytest (830 tests) | 1 min 40 s | 5 min |
| device tables (71 runs), the sizing of col16 and col32 (cell, write driver, latch search, read column), schematics, benches and layouts | 13 min 45 s | 8 min |
| accuracy of both configurations (now with the half-select SNM and the write flip at every corner) | 36 s | part of the 8 min above |
| signoff run col16 (now with zs_wdrv, the hsnm bench: 7 corners and 80 mismatch runs, and the read bench through the write driver) | 8 min 59 s | 20 min |
| signoff run col32 (the same) | 13 min 25 s | 13 min |
| half-select sigma of both configurations (`khurel lobes`) | 3 s | |
| whole .ci/run | 38 min 38 s | 49 min |

The whole run is 4 min 38 s shorter than that of the read column, although the hsnm bench and the write
driver's sizing were added. Most of the difference is in the build stage (13 min 45 s against 17 min 37 s).
The earlier run's build log was not kept, so which sizing step got shorter was not looked into. The build
stage still passes its 8 min budget, and col32's sign-off its 13 min, because of the column's read-bench runs
of 32 rows. The whole run leaves 10 min 22 s of
the 49 min budget for the pattern test.

## Run of 2026-12-24: issue 'Read column'

Commit 6822e4f, in a clean clone without shared/ beside it, so lock is N/A. Exit 0, both configurations
SIGNOFF OPEN, and every open item is on signoff/pending. No other simulation ran on the machine during this
run. The stage times below come from the time stamps that .ci/run printed and from the times at which each
stage's first line appeared in its log, read every 10 s, so each is good to about 10 s. Peak memory was not
measured in this run.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 0 s | 3 min |
| pytest (760 tests) | 2 min 3 s | 5 min |
| device tables (71 runs) and the sizing of col16 (cell, latch search, read column), schematics, benches and layouts | about 8 min 55 s | 8 min |
| sizing of col32 (the column's 20 read-bench runs of 32 rows are most of it) | 8 min 42 s | part of the 8 min above |
| accuracy of both configurations | about 10 s | part of the 8 min above |
| signoff run col16 (now with zs_column's drc, lvs and pex, and the read bench: 6 runs) | 9 min 33 s | 20 min |
| signoff run col32 (the same, with 4 read runs of 32 rows) | 13 min 43 s | 13 min |
| whole .ci/run | 43 min 16 s | 49 min |

The build stage now passes its 8 min budget twice over, and col32's sign-off its 13 min, because the read
column adds read-bench runs to both: the sizer runs the column's read bench 20 times in col32 (precharge,
t_se and the wordline search), and each extracted read run of col32 takes about 6 min on one core. The
whole run stays inside 49 min with 5 min 44 s to spare, which the write-driver and March steps still have to
share. The fault cell_pulldown_at_access_width reads the column sizing back from build/col16/column/
search.json, as it reads the latch search back, because the column's inputs do not change under it.

## Run of 2026-12-24: issue 'Sense latch'

Commit 2185547. Exit 0, both configurations SIGNOFF OPEN with lock PASS, and every open item is on
signoff/pending.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 2 s | 3 min |
| pytest (628 tests) | 2 min 11 s | 5 min |
| device tables (71 runs), cell and latch sizing of both configurations, schematics, benches and layouts | 8 min 2 s | 8 min |
| accuracy of both configurations | 13 s | part of the 8 min above |
| signoff run col16 (now with zs_sense, the trip bench's 80 mismatch runs and the fault sa_no_equal_pulldown) | 2 min 47 s | 20 min |
| signoff run col32 | 1 min 18 s | 13 min |
| whole .ci/run | 14 min 32 s | 49 min |

Peak memory was 1.12 GB. The latch search takes about 2.5 min a configuration on two cores (some 280
trip runs of about 1 s each), which brings the build stage to its budget of 8 min. The fault
cell_pulldown_at_access_width reads the latch search back from build/col16/sense/search.json, because the
latch's inputs do not change under it.

## Run of 2026-12-24: issue 'Repairs from the second review'

Commit cfb4442. Exit 0, both configurations SIGNOFF OPEN with lock PASS, and every open item is on
signoff/pending. Other simulations ran on cores 2 to 7 of the same machine during this run, so its stages
are slower than on an idle machine. A run of commit 961cfa1 (the same code, one doc line older) in a clean
clone without shared/ beside it took 7 min 30 s, with lock N/A.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 3 s | 3 min |
| pytest (529 tests) | 1 min 46 s | 5 min |
| device tables (71 ngspice runs, the 32 mismatch runs now first, sweeps to 2.2 V), cell sizing of both configurations, schematics, benches and layouts | 5 min 20 s | 8 min |
| accuracy of both configurations | 17 s | part of the 8 min above |
| signoff run col16 | 1 min 10 s | 20 min |
| signoff run col32 | 43 s | 13 min |
| whole .ci/run | 9 min 19 s | 49 min |

Peak memory was 1.05 GB, set by the table build, whose sweeps now hold 45 by 45 points of gate and drain
voltage (41 by 41 before).

## Run of 2026-12-24: issue 'Cell sizing from the tables'

Commit 7f05de7. Exit 0, both configurations SIGNOFF OPEN with lock PASS, and every open item is on
signoff/pending.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found the packages installed) | 2 s | 3 min |
| pytest (505 tests) | 1 min 19 s | 5 min |
| device tables (71 ngspice runs, now over seven source-bulk biases), cell sizing of both configurations (about 16 s each), schematics, benches and layouts | 3 min 34 s | 8 min |
| accuracy of both configurations (28 ngspice runs each) | 14 s | part of the 8 min above |
| signoff run col16 (drc, lvs, pex of zs_cell and zs_array, rebuilt, lock; snm bench: 7 corners + 80 mismatch runs; fault cell_pulldown_at_access_width, 22 s) | 53 s | 20 min |
| signoff run col32 (the same without the fault, zs_array of 32 rows) | 29 s | 13 min |
| whole .ci/run | 6 min 31 s | 49 min |

Peak memory was 0.88 GB, set by the table build, whose sweep decks now hold 336 devices each (192 before)
because the source-bulk bias reaches 1.98 V.

A second run of the same issue, on commit 6f024b6 (docs, the read current mismatch in the sizing record and
a test of the fault patch), exited 0 in 6 min 59 s with 508 tests, both configurations SIGNOFF OPEN with lock
PASS.

## Run of 2026-12-24: issue 'Device tables from batch ngspice sweeps'

Commit 52a7277. Exit 0, both configurations SIGNOFF OPEN with lock PASS, and every open item is on
signoff/pending.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present; pip found numpy, scipy, spicelib and pytest installed) | 2 s | 3 min |
| pytest (391 tests) | 33 s | 5 min |
| device tables (71 ngspice runs, built once for col16 and found current for col32), schematics, benches and layouts of col16 and col32 | 1 min 25 s | 8 min |
| signoff run col16 (drc, lvs, pex of zs_cell and zs_array, rebuilt, lock; snm bench: 7 corners + 80 mismatch runs) | 25 s | 20 min |
| signoff run col32 (the same, zs_array of 32 rows) | 25 s | 13 min |
| whole .ci/run | 2 min 49 s | 49 min |

Peak memory was 0.56 GB, set by the table build. The 71 runs are 30 transistor sweeps (two devices, five
corners, three temperatures, 192 devices a deck over a 41 by 41 grid of gate and drain voltage), 32 mismatch
decks of 200 pairs and 9 passive decks. In a separate run on two cores, tests/test_tables_kit.py alone took
19.5 s, most of it in its two Monte Carlo tests of 100 one-pair decks each.

An earlier run of the same issue (commit 849c807, exit 0) took 4 min 0 s, because col32 did not find
col16's tables current and built them again. Its plan held the configuration's own supply, which is 1.62 V
in col32. The tables now sweep to the kit's highest supply and bias the mismatch pairs at its nominal 1.8 V
for every configuration, and tests/test_tables_build.py asserts that col16 and col32 share one plan.

## Run of 2026-12-24: issue 'Repairs from the first review'

Commit 84730fd. Exit 0, both configurations SIGNOFF OPEN with lock PASS, and every open item is on
signoff/pending.

| stage | time | budget (2 cores) |
|---|---|---|
| install (tools present, Python packages already installed) | under 1 s | 3 min |
| pytest (148 tests) | 12 s | 5 min |
| schematics, benches and layouts of col16 and col32 (zs_cell and zs_array) | 7 s | 8 min |
| signoff run col16 (drc, lvs, pex of zs_cell and zs_array, rebuilt, lock; snm bench: 7 corners + 80 mismatch runs) | 40 s | 20 min |
| signoff run col32 (the same, zs_array of 32 rows) | 37 s | 13 min |
| whole .ci/run | 1 min 36 s | 49 min |

Peak memory was 0.4 GB. The run's figures (build/signoff/NAME/report.json of the clone) are read SNM 336.1 mV
at sf_cold and 282.78 mV in the worst mismatch sample in both configurations, zs_cell 17.95 um2, and zs_array
361.98 um2 (col16) and 721.52 um2 (col32). The mismatch figure was 270.8 mV before the cell was redrawn. The
extracted devices of zs_cell are the same as before but are listed in another order, and the bitlines' wiring
capacitances are slightly smaller because the bitlines now end at the abutment box.

No device tables, sizing, column, sense latch or compute bench exist yet, and no fault is planted, so the
budget's larger items are not run.

## Main job on a fresh machine

These runs stand for a new user. Each was a clean clone of commit 84730fd with a copy of shared/ beside it, in
a new virtual environment (`python3 -m venv`, which holds none of the project's packages) put first on PATH,
with an empty HOME (so pip had no cache), on two cores (`taskset -c 4,5`).

| command | time | exit | last lines |
|---|---|---|---|
| `make` | 1 min 1 s, the pip install of numpy, scipy, spicelib and pytest included | 0 | `SIGNOFF OPEN col16 (not signed off): 5 passed; open: spec; not applicable: lef, goals, faults`, then make's `Leaving directory` line |
| `make check` | 1 min 35 s, the pip install included | 0 | the rows of signoff/pending, after `SIGNOFF OPEN` for col16 and col32 and `148 passed` from pytest |

After `make check`, `make -n` in the same clone lists no pip install, because build/setup.stamp is newer than
pyproject.toml. An earlier pair of runs of the same kind on commit 31ba7e8 gave `make` in 52 s and
`make check` in 1 min 30 s, both with exit 0.

## Run of 2026-12-23: issue 'The bitcell through layout and sign-off in CI'

Commit 1a1170e. Exit 0, both configurations SIGNOFF OPEN with lock PASS, and every open item on
signoff/pending.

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
