# Crossings of the supply and temperature box (col16)

The specification of col16 judges every row at seven named corners, and these leave most crossings of the
supply and temperature box (1.62 to 1.98 V, -40 to 125 C) unvisited. The shortest bench of each block is
therefore run once at every crossing, outside CI. A crossing where a row is missed becomes a row of the
project's configuration.

## snm bench

The snm bench prints `read_snm_mv`, the read SNM of the extracted zs_cell in mV, which the read_snm row holds
to at least 120 mV. It is run for the five processes (tt, ss, ff, sf, fs), each at both supply edges and both
temperature edges, twenty runs in all. Each process is reached from its own named corner with `--at`, so ss
keeps res and cap high from ss_hot and ff keeps res and cap low from ff_hot. Note that in this kit sf is fast
NMOS with slow PMOS and fs is the reverse, although the header of the PDK's
libs.tech/combined/sky130.lib.spice names them the other way round.

The crossing of passives against transistors (res and cap high with fast devices, or the reverse) is not run,
because zs_cell contains no resistor or capacitor device of the PDK and its figure cannot move with res or cap.

### Running it

From the project's root, after `make NAME=col16 build`:

```sh
for corner in tt ss_hot ff_hot sf_cold fs_hot; do
    for vdd in 1.62 1.98; do
        for temp in -40 125; do
            signoff sim signoff/col16.toml snm --corner $corner --at vdd=$vdd --at temp=$temp --samples 0
        done
    done
done
signoff sim signoff/col16.toml snm --samples 0
```

The last line runs the seven named corners for comparison. You must run the commands one after another,
because every `signoff sim` empties build/signoff/col16.sim.snm/ before it starts.

### Run of 2026-12-24: the sized cell

The twenty crossings and the seven corners were run on commit 7f05de7, the first commit of the cell sized by
`khurel size` (doc/cell-sizing.md), after `make NAME=col16 build`. ngspice ran on one thread. Every run exited
with status 0 and printed a figure. Beside each figure stands the sizer's prediction from the device tables
for the same process, supply and temperature (build/col16/sizing.json of the same build).

Read SNM at the crossings, extracted and predicted (mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 329.4 (327.1) | 317.6 (316.4) | 347.9 (345.7) | 318.4 (316.6) |
| ss (ss_hot) | 337.3 (334.4) | 331.2 (328.5) | 369.8 (366.5) | 337.4 (335.6) |
| ff (ff_hot) | 311.3 (308.3) | 287.5 (285.5) | 315.3 (314.0) | 279.7 (278.6) |
| sf (sf_cold) | 249.6 (246.5) | 240.5 (239.3) | 268.0 (265.1) | **236.4** (234.8) |
| fs (fs_hot) | 395.2 (392.3) | 374.2 (372.8) | 415.5 (414.3) | 382.4 (380.6) |

Read SNM at the named corners, from the last command above (mV):

| tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 333.2 | 331.2 | 337.3 | 279.7 | 315.3 | 249.6 | 374.2 |

In every run the state with Q high sets the figure. The least figure is 236.4 mV at sf, 1.98 V and 125 C,
which clears the 120 mV limit by 116.4 mV. The least of the seven named corners is 249.6 mV at sf_cold, so the
box reaches 13.2 mV lower than the corners do. The sizer holds every crossing, and its least prediction lies
at the same crossing, 1.6 mV under the extracted figure. No crossing falls under 120 mV, so no row is added
to the project's configuration.

The previous run of this file, on the starting sizes of commit bd4d5be (pull-down 0.84 um, N5 0.42/0.15
um), found its least figure of 302.4 mV at sf, 1.62 V and 125 C. Those sizes are no longer drawn.

### Run of 2026-12-24: write access 0.42/0.18 um

The half-select check lengthened the write access N3 and N4 from 0.15 to 0.18 um (doc/write-driver.md). The
twenty crossings and the seven corners were run again, with the same commands, on the build of that cell
(commit 703a98c, after `make NAME=col16 build`). Every figure of both tables
above came out the same to 0.1 mV, because N3 and N4 are off in a read.

## hsnm bench

The hsnm bench is the snm bench with WWL on, WBL and WBLB at VDD and RWL off, and prints the half-selected
cell's least lobe as `read_snm_mv`. The project's rows half_select_snm and half_select_snm_mismatch
(signoff/col16.toml) hold it to at least 120 mV. It is run at the same twenty crossings with the commands of
the snm bench, `hsnm` in place of `snm`. zs_cell contains no PDK resistor or capacitor, so the crossing of
passives against transistors is not run.

### Run of 2026-12-24: write access 0.42/0.18 um

Run on the same build as the snm run above. Every run exited with status 0 and printed a figure. Beside
each figure stands the sizer's prediction for the same process, supply and temperature (build/col16/sizing.json
of the same build).

Half-select SNM at the crossings, extracted and predicted (mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 329.4 (327.1) | 317.6 (316.4) | 347.9 (345.7) | 318.4 (316.6) |
| ss (ss_hot) | 337.3 (334.4) | 331.2 (328.5) | 369.8 (366.5) | 337.4 (335.6) |
| ff (ff_hot) | 311.3 (308.3) | 287.5 (285.5) | 315.3 (314.0) | 279.7 (278.6) |
| sf (sf_cold) | 249.6 (246.5) | 240.5 (239.3) | 268.0 (265.1) | **236.4** (234.8) |
| fs (fs_hot) | 395.2 (392.3) | 374.1 (372.8) | 415.5 (414.3) | 382.4 (380.6) |

The named corners gave 333.2 (tt), 331.2 (ss_hot), 337.3 (ss_cold), 279.7 (ff_hot), 315.3 (ff_cold), 249.6
(sf_cold) and 374.2 mV (fs_hot).

Both lobes came out equal in every run, and each equals the read SNM at the same point. The half-selected
cell is symmetric, and its state-1 lobe is set by N4 lifting QB from WBLB at VDD exactly as N5 lifts it from
RBL in a read, now that N3, N4 and N5 are all 0.42/0.18 um. The least figure is 236.4 mV at sf, 1.98 V and
125 C, 116.4 mV over the limit and 13.2 mV under the least named corner. No crossing falls under 120 mV, so no
row is added to the project's configuration.

## trip bench

The trip bench prints `swing_needed_mv`, the least input difference at which the extracted zs_sense
resolves OUT = 1 (doc/sense-latch.md). Its rows judge 40 samples at tt, 1.62 and 1.98 V, -40 and 125 C
only, so the nominal latch is run here at the same twenty crossings, with `--samples 0`:

```sh
for corner in tt ss_hot ff_hot sf_cold fs_hot; do
    for vdd in 1.62 1.98; do
        for temp in -40 125; do
            signoff sim signoff/col16.toml trip --corner $corner --at vdd=$vdd --at temp=$temp --samples 0
        done
    done
done
signoff sim signoff/col16.toml trip --samples 0
```

### Run of 2026-12-24: the first sized latch

The crossings and the seven corners were run on the build that commit 2185547 holds in designs/col16/,
after `make NAME=col16 build`.

Swing needed at the crossings, extracted (mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 73.65 | 70.67 | 76.43 | 77.89 |
| ss (ss_hot) | no figure | 74.16 | 78.19 | 81.13 |
| ff (ff_hot) | 75.60 | 70.84 | 79.52 | 78.12 |
| sf (sf_cold) | no figure | 90.14 | **98.05** | 93.23 |
| fs (fs_hot) | 58.19 | 57.41 | 63.81 | 65.71 |

Swing needed at the named corners (mV):

| tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 74.22 | 74.16 | no figure | 78.12 | 79.52 | no figure | 57.41 |

The nominal swing needed runs from 57.4 mV (fs) to 98.1 mV (sf, 1.98 V, -40 C), inside the 0 to 150 mV
window everywhere it was measured, so the bias stays positive and no crossing reads equal inputs as 1. At
ss and sf, 1.62 V, -40 C the run gave no figure. There, at the step of the search nearest the trip, OUT and
OUTB still sat within 0.02 V of each other near 0.65 V, 3 ns after SE, and the measure fails such a run. The
latch regenerates slowest at its metastable point when both NMOS and PMOS are slow and cold at the lowest
supply. A read swing of 150 mV lies far past that point, but the read bench must show that the latch still
resolves a read in time at these points, as `Design review of the plan`, L2 asks. The read bench below
shows it.

### Run of 2026-12-25: the latch sized on the column's loads

The trip bench now carries the column's loads and drivers (doc/sense-latch.md) and runs a step that is still
undecided 3 ns after SE again, read 8 ns after SE. The crossings and the seven corners were run on the build
that commit 30c0952 holds in designs/col16/, after `make NAME=col16 build` (the latch sized on the column's
loads: pass devices 1.5/0.15 um, NMOS pair 0.84/0.35 um, foot 0.42/0.5 um), with the commands above and `--out
build/signoff/cross-trip-CORNER`. ngspice ran on one thread a run, and every run gave its figure.

Swing needed at the crossings, extracted (mV), the greatest marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 83.95 | 89.56 | 124.77 | 124.35 |
| ss (ss_hot) | 70.80 | 75.36 | 108.79 | 107.12 |
| ff (ff_hot) | 97.75 | 102.08 | 141.17 | 137.88 |
| sf (sf_cold) | 100.66 | 107.53 | 140.60 | **141.40** |
| fs (fs_hot) | 67.83 | 72.77 | 109.00 | 106.98 |

The named corners gave 104.27 (tt), 75.36 (ss_hot), 70.80 (ss_cold), 137.88 (ff_hot), 141.17 (ff_cold),
100.66 (sf_cold) and 72.77 mV (fs_hot).

The nominal swing needed runs from 67.8 mV (fs, 1.62 V, -40 C) to 141.4 mV (sf, 1.98 V, 125 C), inside the 0
to 150 mV window at every crossing, so no crossing reads equal inputs as 1. The two trip rows judge 40 samples
at 1.62 V only. At 1.98 V the bias stands 32 to 43 mV higher than at 1.62 V, and with the 19 mV sigma of the
1.62 V samples its mean plus 3 sigma would reach 198 mV at sf, 1.98 V, 125 C, past the 150 mV of the row. The
read bench below shows what that leaves: at 1.98 V a read 1 carries at least 302 mV at SE on the latch node
(ss, 125 C), and every read at every crossing is right. No row is added to the project's configuration.
Every crossing gave a figure, where the first sized latch gave none at ss and sf, 1.62 V, -40 C.

### Run of 2026-12-26: the latch sized at both supply edges

The latch search now holds its window at tt, 1.62 and 1.98 V (doc/sense-latch.md). The crossings and the
seven corners were run on the build that commit aed8ac1 holds in designs/col16/, after `make NAME=col16
build` (pass devices 2.0/0.15 um, NMOS pair 1.5/0.5 um, tail 1.5/0.15 um, foot 0.42/0.5 um), with the
commands above, the four points of each process in one `signoff sim` with `--at vdd=1.62,1.98 --at
temp=-40,125`, and `--out build/signoff/cross-trip-CORNER`. ngspice ran on one thread a run, and every run
gave its figure.

Swing needed at the crossings, extracted (mV), the least and the greatest marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 50.24 | 59.09 | 77.51 | 81.48 |
| ss (ss_hot) | 38.18 | 46.40 | 62.91 | 66.61 |
| ff (ff_hot) | 64.48 | 71.70 | 93.47 | 94.06 |
| sf (sf_cold) | 65.42 | 76.12 | 91.92 | **96.97** |
| fs (fs_hot) | **37.49** | 44.75 | 63.77 | 66.66 |

The named corners gave 67.31 (tt), 46.40 (ss_hot), 38.18 (ss_cold), 94.06 (ff_hot), 93.47 (ff_cold),
65.42 (sf_cold) and 44.75 mV (fs_hot).

The nominal swing needed runs from 37.5 mV (fs, 1.62 V, -40 C) to 97.0 mV (sf, 1.98 V, 125 C). The 40
samples of the trip rows at tt gave a sigma of 10.3 to 10.5 mV (runs/signoff-latch-supply.md). With 10.4 mV,
mean less 3 sigma stays over 0 at the least crossing (6.3 mV) and mean plus 3 sigma under 150 mV at the
greatest (128.2 mV). The bias rises by 20 to 29 mV from 1.62 to 1.98 V, where the latch of the run above
rose by 32 to 43 mV. Samples were run at tt only, so this holds only if the sigma at the other processes is
that of tt. No row is added to the project's configuration.

## read bench

The read bench reads a 0 and a 1 from the far and the near row of the extracted zs_column
(doc/read-column.md). Its rows judge access at ss_hot and ss_cold and the energy ratio at tt only, so the
column is run here at the twenty crossings. Each process is reached from its own named corner with `--at`:

```sh
for corner in tt ss_hot ff_hot sf_cold fs_hot; do
    signoff sim signoff/col16.toml read --corner $corner --at vdd=1.62,1.98 --at temp=-40,125
done
signoff sim signoff/col16.toml read
```

### Run of 2026-12-24: the read column with checked reads

The crossing of passives against transistors is not run, because zs_column contains no resistor or
capacitor device of the PDK. HI's capacitor is an NMOS, and the extraction gives the wire as plain resistors
and capacitors, which the res and cap corners do not move.

The crossings and the rows' own points were run on the build of commit 25dcd9b, after `make NAME=col16
build`. ngspice ran on one thread a run. Every run exited with status 0, and every read of every run was
right, the four checked reads of each file included (a read 0 right after a read 1, and the reverse), so
each run printed all its figures.

Access at the crossings (ns, limit at most 3 ns at ss_hot and ss_cold):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.464 | 0.493 | 0.396 | 0.430 |
| ss (ss_hot) | 0.510 | 0.525 | 0.411 | 0.448 |
| ff (ff_hot) | 0.437 | 0.468 | 0.383 | 0.415 |
| sf (sf_cold) | 0.454 | 0.467 | 0.496 | 0.490 |
| fs (fs_hot) | 0.490 | **0.534** | 0.407 | 0.452 |

Energy ratio at the crossings (limit at most 0.6 at tt):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.636 | 0.693 | 0.665 | 0.722 |
| ss (ss_hot) | 0.620 | 0.675 | 0.655 | 0.711 |
| ff (ff_hot) | 0.648 | 0.709 | 0.670 | 0.727 |
| sf (sf_cold) | 0.634 | 0.681 | 0.662 | 0.711 |
| fs (fs_hot) | 0.637 | 0.709 | 0.668 | **0.736** |

Read-0 and read-1 energy at the crossings (fJ):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 102.3, 160.9 | 117.3, 169.2 | 162.1, 243.7 | 186.0, 257.6 |
| ss (ss_hot) | 100.3, 161.9 | 113.6, 168.2 | 160.8, 245.5 | 182.0, 256.2 |
| ff (ff_hot) | 103.5, 159.6 | 121.1, 170.8 | 163.3, 243.6 | 191.2, 263.2 |
| sf (sf_cold) | 99.9, 157.6 | 113.0, 166.0 | 158.4, 239.3 | 179.8, 253.0 |
| fs (fs_hot) | 104.5, 164.0 | 122.6, 172.8 | 165.6, 248.0 | **194.0**, **263.7** |

What the precharge leaves RBL or HI short of the supply after a read (restore_mv, mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.91 | 0.54 | 0.23 | 0.37 |
| ss (ss_hot) | **4.38** | 1.52 | 0.24 | 0.41 |
| ff (ff_hot) | 0.22 | 0.36 | 0.19 | 0.32 |
| sf (sf_cold) | 4.30 | 0.91 | 0.21 | 0.32 |
| fs (fs_hot) | 0.27 | 0.46 | 0.25 | 0.41 |

HI - RBL at SE on a read 0 lay between -2.3 mV (fs, 1.62 V, -40 C) and -8.7 mV (ff, 1.98 V, 125 C), so RBL
stood above HI at every crossing. The least swing at the latch node at SE on a read 1 was 266 mV (ss,
1.62 V, 125 C), over the 153.7 mV that the sizer holds there, and 393 mV at sf, 1.62 V, -40 C, where the
trip bench gave no figure (design review L2).

The slowest access is 0.534 ns at fs, 1.62 V, 125 C, 0.009 ns over the slowest named corner (ss_hot,
0.525 ns) and far inside 3 ns. The ratio, which binds at tt only, misses 0.6 at every crossing. Its worst,
0.736 at fs, 1.98 V, 125 C, lies 0.014 over the worst tt point. That miss is the one of read0_energy_ratio on
signoff/pending (doc/energy-budget.md), so no row is added to the project's configuration. The precharge
leaves RBL 4.4 mV short at ss and sf, 1.62 V, -40 C, over the 2 mV that the sizer holds at ss, 1.62 V,
125 C only. The reads there are right, and the shortfall stands on signoff/pending. No crossing read wrong.

### Run of 2026-12-24: the column with its write driver

The column gained its write driver (doc/write-driver.md), and the bench now writes through D and WE. The
crossings were run again with the same commands on the build of commit 703a98c, after `make NAME=col16
build` (the sizing record of designs/col16/sizing.json). ngspice ran on one thread a run. Every run exited
with status 0, and every read of every run was right, the eight checked reads included.

Access at the crossings (ns, limit at most 3 ns at ss_hot and ss_cold):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.474 | 0.505 | 0.399 | 0.435 |
| ss (ss_hot) | 0.516 | 0.536 | 0.529 | 0.453 |
| ff (ff_hot) | 0.445 | 0.478 | 0.386 | 0.420 |
| sf (sf_cold) | **0.707** | 0.474 | 0.526 | 0.526 |
| fs (fs_hot) | 0.506 | 0.556 | 0.412 | 0.461 |

Energy ratio at the crossings (limit at most 0.6 at tt):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.633 | 0.692 | 0.663 | 0.720 |
| ss (ss_hot) | 0.618 | 0.675 | 0.653 | 0.710 |
| ff (ff_hot) | 0.646 | 0.706 | 0.668 | 0.722 |
| sf (sf_cold) | 0.631 | 0.679 | 0.659 | 0.709 |
| fs (fs_hot) | 0.635 | 0.708 | 0.666 | **0.733** |

What the precharge leaves RBL or HI short of the supply after a read (restore_mv, mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 1.30 | 0.70 | 0.23 | 0.37 |
| ss (ss_hot) | **5.28** | 2.00 | 0.35 | 0.47 |
| ff (ff_hot) | 0.33 | 0.35 | 0.19 | 0.32 |
| sf (sf_cold) | 5.26 | 1.28 | 0.29 | 0.32 |
| fs (fs_hot) | 0.44 | 0.46 | 0.25 | 0.41 |

The slowest access, 0.707 ns at sf, 1.62 V, -40 C, is a checked read: the four measured reads of that run
took at most 0.447 ns. The same holds at ss, 1.98 V, -40 C (0.529 ns against 0.412 ns measured). Both lie far
inside 3 ns, but they grew from 0.454 and 0.411 ns in the run above, in step with the precharge shortfall at
-40 C, which grew from 4.4 to 5.3 mV. That shortfall is finding H5 of the design review and stands on
signoff/pending. The ratio misses 0.6 at every crossing as before, worst 0.733 at fs, 1.98 V, 125 C, which is
the miss of read0_energy_ratio on signoff/pending. No crossing read wrong, so no row is added to the
project's configuration.

The run of commit 35a6f6e, with 1 ns of precharge and no checked reads, is not repeated here. Its bench
read each row only after a read of the same kind, and a read 0 right after a read 1 was later found to be
read as 1 at ss_hot (design review H4).

### Run of 2026-12-25: the latch sized on the column's loads

The crossings and the rows' own points were run again with the commands above and `--out
build/signoff/cross-read-CORNER`, on the build that commit 30c0952 holds in designs/col16/, after `make
NAME=col16 build` (the latch sized on the column's loads: pass devices 1.5/0.15 um, NMOS pair 0.84/0.35 um,
foot 0.42/0.5 um). The column's read times are t_se 296 ps and t_rwl 859 ps. ngspice ran on one thread a run.
Every read of every run was right, the checked reads included.

Access at the crossings (ns, limit at most 3 ns at ss_hot and ss_cold), the slowest marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.440 | 0.477 | 0.395 | 0.428 |
| ss (ss_hot) | 0.468 | **0.516** | 0.411 | 0.453 |
| ff (ff_hot) | 0.418 | 0.449 | 0.383 | 0.410 |
| sf (sf_cold) | 0.432 | 0.459 | 0.390 | 0.418 |
| fs (fs_hot) | 0.454 | 0.503 | 0.402 | 0.442 |

Energy ratio at the crossings (limit at most 0.6 at tt), the worst marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.534 | 0.601 | 0.495 | 0.558 |
| ss (ss_hot) | 0.580 | 0.648 | 0.519 | 0.596 |
| ff (ff_hot) | 0.502 | 0.566 | 0.482 | 0.538 |
| sf (sf_cold) | 0.503 | 0.562 | 0.485 | 0.533 |
| fs (fs_hot) | 0.579 | **0.651** | 0.513 | 0.595 |

What the precharge leaves RBL or HI short of the supply after a read (restore_mv, mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.18 | 0.27 | 0.13 | 0.20 |
| ss (ss_hot) | 0.34 | 0.39 | 0.16 | 0.23 |
| ff (ff_hot) | 0.13 | 0.20 | 0.11 | 0.17 |
| sf (sf_cold) | **0.45** | 0.30 | 0.12 | 0.18 |
| fs (fs_hot) | 0.17 | 0.25 | 0.13 | 0.21 |

Swing at the latch node at SE on a read 1 (mV), the least marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 297.8 | 234.0 | 511.6 | 383.0 |
| ss (ss_hot) | 229.6 | **176.4** | 417.2 | 302.0 |
| ff (ff_hot) | 374.8 | 300.4 | 613.5 | 474.9 |
| sf (sf_cold) | 341.9 | 282.9 | 571.7 | 444.6 |
| fs (fs_hot) | 244.5 | 187.2 | 444.2 | 324.3 |

HI - RBL at SE on a read 0 lay between -5.44 mV (ss, 1.62 V, -40 C) and -10.68 mV (ff, 1.98 V, -40 C), so RBL
stood above HI at every crossing. The slowest access is the row's own point, ss, 1.62 V, 125 C (0.516 ns).
The ratio, which binds at tt only, misses 0.6 at ss and fs, 1.62 V, 125 C (0.648 and 0.651) and at the tt
point of the same supply and temperature (0.601). That miss is the one of read0_energy_ratio on
signoff/pending, so no row is added. The precharge leaves at most 0.45 mV (sf, 1.62 V, -40 C), inside the
2 mV at every crossing. No crossing read wrong.

### Run of 2026-12-26: the latch sized at both supply edges

The crossings and the rows' own points were run again with the commands above, `--samples 0` and `--out
build/signoff/cross-read-CORNER`, on the build that commit aed8ac1 holds in designs/col16/ (pass devices
2.0/0.15 um, NMOS pair 1.5/0.5 um). The column's read times are t_se 246 ps and t_rwl 1121 ps. ngspice ran on
one thread a run. Every read of every run was right, the checked reads included.

Access at the crossings (ns, limit at most 3 ns at ss_hot and ss_cold), the slowest marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.417 | 0.450 | 0.357 | 0.391 |
| ss (ss_hot) | 0.452 | **0.491** | 0.374 | 0.414 |
| ff (ff_hot) | 0.391 | 0.421 | 0.344 | 0.373 |
| sf (sf_cold) | 0.406 | 0.428 | 0.352 | 0.379 |
| fs (fs_hot) | 0.439 | 0.485 | 0.366 | 0.407 |

Energy ratio at the crossings (limit at most 0.6 at tt), the worst marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.533 | 0.603 | 0.519 | 0.580 |
| ss (ss_hot) | 0.567 | 0.646 | 0.530 | 0.607 |
| ff (ff_hot) | 0.518 | 0.580 | 0.519 | 0.573 |
| sf (sf_cold) | 0.515 | 0.566 | 0.515 | 0.559 |
| fs (fs_hot) | 0.571 | **0.659** | 0.530 | 0.614 |

What the precharge leaves RBL or HI short of the supply after a read (restore_mv, mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.40 | 0.40 | 0.12 | 0.24 |
| ss (ss_hot) | 0.94 | 0.62 | 0.17 | 0.33 |
| ff (ff_hot) | 0.16 | 0.28 | 0.11 | 0.19 |
| sf (sf_cold) | **1.13** | 0.48 | 0.14 | 0.26 |
| fs (fs_hot) | 0.21 | 0.37 | 0.14 | 0.23 |

Swing at the latch node at SE on a read 1 (mV), the least marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 226.3 | 175.4 | 394.8 | 290.1 |
| ss (ss_hot) | 173.0 | **131.7** | 319.3 | 227.6 |
| ff (ff_hot) | 288.3 | 226.4 | 478.5 | 361.8 |
| sf (sf_cold) | 265.2 | 212.9 | 446.9 | 338.1 |
| fs (fs_hot) | 184.3 | 139.8 | 340.8 | 245.0 |

HI - RBL at SE on a read 0 lay between -4.75 mV (ss, 1.62 V, -40 C) and -9.42 mV (ff, 1.98 V, 125 C), so RBL
stood above HI at every crossing. The slowest access is the row's own point, ss, 1.62 V, 125 C (0.491 ns).
The least swing at SE on a read 1, 131.7 mV at the same point, lies 54 mV over the nominal swing needed
there plus 3 sigma (46.4 + 3 x 10.4 mV, the tt sigma). The ratio, which binds at tt only, misses 0.6 at ss
and fs at 125 C at both supplies and at the tt point of 1.62 V, 125 C (0.603). That miss is the one of
read0_energy_ratio on signoff/pending, so no row is added. The precharge leaves at most 1.13 mV (sf, 1.62 V,
-40 C), inside the 2 mV at every crossing. No crossing read wrong.

## misread bench

The misread bench reads row 0 (a 0), row 1 (a 1) and row 0 again on the extracted zs_column, every other row
holding 1 (doc/read-column.md). Its row read_mismatch judges 40 samples at ss_cold, so the nominal column is
run here at the twenty crossings and the seven corners:

```sh
for corner in tt ss_hot ff_hot sf_cold fs_hot; do
    signoff sim signoff/col16.toml misread --corner $corner --at vdd=1.62,1.98 --at temp=-40,125 --samples 0 \
        --out build/signoff/cross-misread-$corner
done
signoff sim signoff/col16.toml misread --samples 0 --out build/signoff/cross-misread-named
```

### Run of 2026-12-25: the first misread bench

Run on the build that commit 30c0952 holds in designs/col16/, after `make NAME=col16 build` (the latch sized
on the column's loads: pass devices 1.5/0.15 um, NMOS pair 0.84/0.35 um, foot 0.42/0.5 um). ngspice ran on one
thread a run. No read was wrong at any crossing or corner. The least distance of DOUT inside its band
(worst_dout_margin_mv, mV, a tenth of VDD is 162 and 198 mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 154.3 | 154.8 | 189.0 | 189.5 |
| ss (ss_hot) | 154.6 | 155.2 | 189.0 | 189.5 |
| ff (ff_hot) | **154.3** | 154.8 | 189.1 | 189.8 |
| sf (sf_cold) | 154.5 | 154.6 | 189.0 | 189.3 |
| fs (fs_hot) | 154.4 | 155.3 | 189.0 | 189.8 |

The committed bench in 40 mismatch samples (`signoff sim signoff/col16.toml misread --samples 40`) read every
bit right at ss_cold, at sf_cold and at tt, 1.62 V, -40 C, each with SE from its inverter and with `--at
se_ideal=1`, SE from an ideal source with 20 ps edges (runs/signoff-read-mismatch.md). Its least DOUT margin
was 153.8 mV. An earlier deck with its first read 1.5 ns after the operating point gave the same. On
the build of commit 73e960f, with this bench copied in, the same 40 samples at ss_cold had wrong reads in 5
samples with SE from its inverter and in 4 with the ideal SE.

### Run of 2026-12-26: the latch sized at both supply edges

Run with the commands above on the build that commit aed8ac1 holds in designs/col16/ (pass devices 2.0/0.15
um, NMOS pair 1.5/0.5 um). ngspice ran on one thread a run. No read was wrong at any crossing or corner. The
least distance of DOUT inside its band (worst_dout_margin_mv, mV, a tenth of VDD is 162 and 198 mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 154.3 | 154.9 | 188.7 | 189.3 |
| ss (ss_hot) | 154.5 | 155.2 | 188.7 | 189.3 |
| ff (ff_hot) | **154.1** | 154.7 | 188.9 | 189.6 |
| sf (sf_cold) | 154.3 | 154.4 | 188.7 | 189.1 |
| fs (fs_hot) | 154.3 | 155.4 | 188.7 | 189.6 |

The committed bench in 40 mismatch samples at ss_cold is the read_mismatch row, met in the sign-off run of
runs/signoff-latch-supply.md.

## march bench

The march bench runs March C- and a half-select pass on every row of the extracted zs_column through D, WE
and DOUT (doc/pattern-test.md) and prints `errors`, the reads whose DOUT differs from the expected bit. Its
row pattern_test is judged at the seven named corners, so the bench is run here at the twenty crossings.
The write is weakest at fs, 1.62 V (design review T2), and both of its temperature edges are among them:

```sh
for corner in tt ss_hot ff_hot sf_cold fs_hot; do
    signoff sim signoff/col16.toml march --corner $corner --at vdd=1.62,1.98 --at temp=-40,125 --samples 0
done
```

zs_column contained no resistor or capacitor device of the PDK when this bench was first run, so the crossing
of passives against transistors was not run, as for the read bench. Since the MiM-load issue its one PDK
passive is the MiM, which a read and a write leave off RBL behind the open switch, so the crossing is still
not run for this bench; the compute bench below runs it.

### Run of 2026-12-24: the first pattern bench

Run on the build of commit 703a98c (the sizing record of designs/col16/sizing.json) with the march deck
that commit c2b31cc generates, before that commit was made: the deck of the commit is the same file. ngspice
ran on one thread a run. Every run exited with status 0 and found all 96 reads of its sequence.

Wrong reads at the crossings (errors of 96 reads):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0 | 0 | 0 | 0 |
| ss (ss_hot) | 0 | 0 | 0 | 0 |
| ff (ff_hot) | 0 | 0 | 0 | 0 |
| sf (sf_cold) | 0 | 0 | 0 | 0 |
| fs (fs_hot) | 0 | 0 | 0 | 0 |

Every write, read and half-select pulse of the sequence held at every crossing, fs at 1.62 V and both
temperature edges included, so no row is added to the project's configuration.

### Run of 2026-12-26: the latch sized at both supply edges

Run with the command above, `-j 6` and `--out build/signoff/cross-march-CORNER` on the build that commit
aed8ac1 holds in designs/col16/ (pass devices 2.0/0.15 um, NMOS pair 1.5/0.5 um). ngspice ran on one thread
a run. Every run exited with status 0, found all 96 reads of its sequence and read every one right: 0 errors
at each of the twenty crossings, so no row is added.

## compute bench

The compute bench raises eight rows of the extracted zs_column together, counts 0 to 8, each after a count-8
history cycle, from a MiM that starts at 0 V (doc/compute-bench.md). It prints `step_min_mv` and `inl_lsb`,
which the rows compute_step (at least 30 mV) and compute_inl (at most 0.5 LSB) judge at the seven named
corners. It is run here at the twenty crossings, each process from its own named corner:

```sh
for corner in tt ss_hot ff_hot sf_cold fs_hot; do
    signoff sim signoff/col16.toml compute --corner $corner --at vdd=1.62,1.98 --at temp=-40,125 --samples 0 \
        --out build/signoff/cross-$corner
done
```

The MiM is a capacitor of the PDK, so the crossing of passives against transistors is run too, from
runs/crossings/col16-passives.toml, the project's configuration with four more corners: ss at 1.62 V, 125 C
and fs at 1.62 V, 125 C with res and cap low, ff at 1.98 V, -40 C with res and cap high, and sf at 1.62 V,
-40 C with res and cap low (the greatest drop at the lowest supply, where the switch conducts least):

```sh
signoff sim runs/crossings/col16-passives.toml compute --corner ss_caplow,ff_caphigh,sf_caplow,fs_caplow \
    --samples 0 --out build/signoff/cross-passives
```

### Run of 2026-12-25: the first compute bench

Run on the build of commit a5b049c (four switch copies, the MiM 4.0 x 26.59 um with its 5/0.15 um precharge
pair, HI's capacitor 5/1.0 um, compute_sample_ns 1.5, compute_precharge_ns 2.5), whose compute deck is the
committed designs/col16/benches/compute.spice, after `make NAME=col16 build` and before the commit was made.
ngspice ran on one thread a run. Every run found its nine levels, and no raised cell flipped.

Least step at the crossings (mV), the least of all marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 55.84 | 45.69 | 89.90 | 70.47 |
| ss (ss_hot) | 41.23 | **32.61** | 69.84 | 53.56 |
| ff (ff_hot) | 70.91 | 60.01 | 110.21 | 88.03 |
| sf (sf_cold) | 59.08 | 52.89 | 98.45 | 77.95 |
| fs (fs_hot) | 46.75 | 37.66 | 81.29 | 61.75 |

INL at the crossings (LSB), the greatest marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.062 | 0.030 | 0.106 | 0.066 |
| ss (ss_hot) | 0.035 | 0.021 | 0.070 | 0.032 |
| ff (ff_hot) | 0.120 | 0.068 | **0.215** | 0.136 |
| sf (sf_cold) | 0.179 | 0.057 | 0.170 | 0.106 |
| fs (fs_hot) | 0.042 | 0.020 | 0.066 | 0.046 |

Passives against transistors:

| corner | least step (mV) | INL (LSB) | drop (mV) |
|---|---|---|---|
| ss, 1.62 V, 125 C, res and cap low | 38.25 | 0.019 | 308.4 |
| fs, 1.62 V, 125 C, res and cap low | 40.84 | 0.019 | 329.3 |
| ff, 1.98 V, -40 C, res and cap high | 96.30 | 0.148 | 828.0 |
| sf, 1.62 V, -40 C, res and cap low | 66.14 | 0.149 | 581.2 |

The least step, 32.61 mV, lies at ss, 1.62 V, 125 C, the named corner ss_hot, and the greatest INL, 0.215
LSB, at ff, 1.98 V, -40 C, the named corner ff_cold. No crossing misses either row, so no row is added to the
project's configuration. The step runs from 32.61 to 110.21 mV over the box, a spread of 3.4 times (design
review C1). Against the process, the cap corner raised the least step at ss, fs and sf and lowered it at ff,
and each INL there lay below that of the same process at its named corner. Why sf's INL fell with cap low,
although its drop grew, was not looked into. An earlier run of the same crossings, with the MiM's precharge
pair at 3/0.15 um (compute_precharge_ns 4.0) and a bench step of 0.2 ns, gave a least step of 33.75 mV at the
same crossing and a greatest INL of 0.228 LSB at the same crossing.

### Run of 2026-12-25: the latch sized on the column's loads

Run with the same commands and `--out build/signoff/cross-compute-CORNER` on the build that commit 30c0952
holds in designs/col16/, after `make NAME=col16 build` (the MiM 4.0 x 26.405 um, its precharge pair 5/0.15
um, four switch copies). ngspice ran on one thread a run. Every run found its nine levels, and no raised cell
flipped.

Least step at the crossings (mV), the least marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 56.07 | 45.86 | 90.28 | 70.82 |
| ss (ss_hot) | 41.41 | **32.77** | 70.19 | 53.75 |
| ff (ff_hot) | 71.24 | 60.31 | 111.68 | 89.01 |
| sf (sf_cold) | 59.45 | 53.16 | 99.04 | 78.42 |
| fs (fs_hot) | 46.98 | 37.82 | 81.67 | 62.02 |

INL at the crossings (LSB), the greatest marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.061 | 0.030 | 0.104 | 0.065 |
| ss (ss_hot) | 0.037 | 0.019 | 0.067 | 0.032 |
| ff (ff_hot) | 0.118 | 0.067 | **0.205** | 0.130 |
| sf (sf_cold) | 0.176 | 0.055 | 0.167 | 0.104 |
| fs (fs_hot) | 0.042 | 0.020 | 0.064 | 0.045 |

The crossings of passives against transistors gave least steps of 38.43 mV (ss, 1.62 V, 125 C, res and cap
low), 97.05 (ff, 1.98 V, -40 C, high), 66.65 (sf, 1.62 V, -40 C, low) and 41.00 mV (fs, 1.62 V, 125 C, low),
and INLs of 0.017, 0.145, 0.133 and 0.019 LSB. The least step of all is the row's own point, ss_hot, 32.775 mV,
and the greatest INL 0.205 LSB at ff, 1.98 V, -40 C, the row's ff_cold. Both rows hold at every crossing, so
no row is added.

### Run of 2026-12-26: the latch sized at both supply edges

Run with the same commands, `-j 6` and `--out build/signoff/cross-CORNER` on the build that commit aed8ac1
holds in designs/col16/ (the MiM 4.0 x 26.13 um, its precharge pair 5/0.15 um, four switch copies). ngspice
ran on one thread a run. Every run exited with status 0 and printed its figures.

Least step at the crossings (mV), the least marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 56.10 | 45.81 | 90.24 | 70.68 |
| ss (ss_hot) | 41.35 | **32.78** | 70.37 | 53.70 |
| ff (ff_hot) | 71.32 | 60.18 | 110.40 | 88.18 |
| sf (sf_cold) | 59.49 | 53.13 | 98.98 | 78.19 |
| fs (fs_hot) | 46.94 | 37.79 | 81.78 | 62.02 |

INL at the crossings (LSB), the greatest marked:

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 0.058 | 0.029 | 0.102 | 0.064 |
| ss (ss_hot) | 0.037 | 0.018 | 0.063 | 0.031 |
| ff (ff_hot) | 0.114 | 0.065 | **0.212** | 0.133 |
| sf (sf_cold) | 0.170 | 0.053 | 0.168 | 0.103 |
| fs (fs_hot) | 0.040 | 0.019 | 0.061 | 0.043 |

The crossings of passives against transistors gave least steps of 38.35 mV (ss, 1.62 V, 125 C, res and cap
low), 96.76 (ff, 1.98 V, -40 C, high), 67.03 (sf, 1.62 V, -40 C, low) and 40.93 mV (fs, 1.62 V, 125 C, low),
and INLs of 0.015, 0.145, 0.133 and 0.017 LSB. The least step of all is the row's own point, ss_hot, 32.78 mV,
and the greatest INL 0.212 LSB at ff, 1.98 V, -40 C, the row's ff_cold. Both rows hold at every crossing, so
no row is added.
