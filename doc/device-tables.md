# Device tables

The sizer reads transistor and passive figures from tables rather than from hand sweeps. You build them with
`make tables`, which simulates the kit's models in batch ngspice over the sizing grid of the configuration
(the `[grid]` section of configs/NAME.toml) and writes the results under build/tables/. The sweeps reach past
the kit's highest supply (1.98 V) and the mismatch pairs sit at its nominal 1.8 V, whatever the configuration's
own supply, so col16 and col32, which have the same grid, temperatures and sigma count, share one set of
tables and the second build runs nothing. A changed grid, temperature range, sigma count or table source
rebuilds them.

Every run loads the models as the `.include` lines of one section of the kit's
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, the same cards that signoff writes into its decks.
Each run has its own folder under build/tables/runs/, one ngspice thread (`set num_threads=1` in the
folder's .spiceinit, because ngspice otherwise starts two threads for the kit's BSIM4 devices) and a fixed
seed, and the kit's ngspice mode `ngbehavior=hsa`. Runs are bounded by ngspice's iteration counts, never by
time. The raw files are deleted once read, and the decks and logs stay.

## Transistor sweeps

Each of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 is placed at every width, length and source-bulk
bias of the grid in one deck, with the source grounded. The deck sweeps the drain inside the gate from 0 to
the top of the bias axis in steps of `bias_step_v`, at tt, ss, ff, sf and fs and at the configuration's three
temperatures (-40, 27 and 125 C). Each narrow device is simulated, not scaled from a wide one, because the
models are binned.

The top of the bias axis is the first step at or above the kit's highest supply plus the largest threshold
shift that the sizer can apply. The sizer shifts a threshold down by up to the configuration's sigma count
(`sizing.mismatch_sigmas`) of a single device's sigma, and a device with its threshold lowered by s draws
the current of one whose gate stands s higher. The mismatch pairs therefore run first, and the largest
single-device sigma of the sizing grid sets the reach. In the table build of commit 961cfa1 that is 60.2 mV
(NMOS 0.42/0.15 um), so the sweeps reach 1.98 + 3 x 0.0602 = 2.16 V and the axis ends at 2.2 V. The reader still
stops at any bias past 2.2 V. Without that headroom a configuration whose supply is 1.98 V stopped in
`khurel size` at `vgs` = 2.00064 V (`Design review of the plan`, later finding V1).

| quantity | unit | meaning |
|---|---|---|
| `id` | A | drain current magnitude |
| `gm` | S | BSIM4 `gm` at the operating point |
| `gds` | S | BSIM4 `gds` at the operating point |
| `vth` | V | BSIM4 `vth` magnitude at the operating point |
| `cgg` | F | BSIM4 `cgg` plus the overlap terms `cgso`, `cgdo` and `cgbo` |

Voltages are magnitudes (`vgs`, `vds`, and `vsb`, which reverse-biases the body). A PMOS at `vgs` 1.2 V
therefore stands for a gate 1.2 V below its source. Note that BSIM4 gives `gm` and `gds` at the internal
nodes inside the source and drain resistance, so the slopes of `id` at the terminals are a few percent lower
(4 percent at the test point). The gate capacitance sum agrees with an AC run of the gate current to within
about 3 percent.

The grid of both configurations:

| axis | NMOS | PMOS |
|---|---|---|
| W (um) | 0.42 0.55 0.84 1.0 1.5 2.0 3.0 5.0 | the same |
| L (um) | 0.15 0.18 0.25 0.35 0.5 1.0 | the same |
| source-bulk bias (V) | 0 0.3 0.6 0.9 1.2 1.5 1.98 | the same |

The source-bulk bias reaches the highest supply because the read access N5 of zs_cell has its body at VSS
and its source on QB, which the transfer curves sweep from 0 to the supply.

The narrowest width and the longest length that a configuration accepts (0.42 um and 20 um) are those of the
models' bins. An NMOS of W 0.36 um has no bin, and ngspice stops with "could not find a valid modelname".

Drain current of a 0.42/0.15 um device at `vgs` = `vds` = 1.8 V, from the tables of the run below:

| corner | NMOS -40 C (uA) | NMOS 27 C | NMOS 125 C | PMOS -40 C (uA) | PMOS 27 C | PMOS 125 C |
|---|---|---|---|---|---|---|
| tt | 202.9 | 184.9 | 164.6 | 69.9 | 76.1 | 84.9 |
| ss | 161.0 | 144.9 | 127.0 | 54.9 | 59.7 | 66.6 |
| ff | 253.5 | 231.8 | 206.8 | 89.7 | 96.8 | 106.7 |
| sf | 233.7 | 213.8 | 190.7 | 50.4 | 57.5 | 67.6 |
| fs | 172.5 | 156.7 | 139.5 | 90.2 | 95.0 | 101.9 |

In this kit sf is fast NMOS with slow PMOS and fs the reverse. Note also that this minimum PMOS carries more
current hot than cold at full gate drive.

## Mismatch

For each device and each mismatch size (W 0.42, 0.84, 2.0 and 5.0 um by L 0.15, 0.25, 0.5 and 1.0 um), one
deck places 200 pairs under the section `tt_mm`, in which the kit draws an independent threshold shift for
every instance. All devices sit at `vgs` = `vds` = 1.8 V and 27 C. The table holds, for each size, the sigma
of the pair's threshold difference and of its relative current difference. The mismatch coefficient is
given for the pair, A_VT = sigma(delta VT) sqrt(W L), so the offset of a differential pair is A_VT over
sqrt(W L) directly.

The kit scales the NMOS threshold mismatch by factors in 1/L, 1/W and 1/(W L), so A_VT of a minimum NMOS is
about four times that of a large one. A single coefficient fitted to all sizes leaves an rms error of 88
percent on the NMOS. Each device therefore gets a geometry fit,

    A_VT(W, L) = A0 + a/L + b/W + c/(W L)

by least squares on relative error. The fit gives the terms in the table below. `Tables.a_vt(device, w,
l)` does not evaluate the fit itself. It interpolates the measured coefficients bilinearly in 1/W and 1/L,
which is the fit's own form taken between neighbouring sizes, so that a measured size returns its measured
value. It stops outside the mismatch sizes. The same holds for the current coefficient A_ID. Note that A_ID
holds at the 1.8 V bias of the pairs only. The kit draws threshold shifts alone, so for another bias (col32
runs at 1.62 V) you take the current mismatch as sigma(delta VT) times gm/id from the sweeps at that bias.

| device | A0 (mV um) | a (mV um2) | b (mV um2) | c (mV um3) | rms residual | A_VT at 0.42/0.15 | A_VT at 5/1 | single coefficient, rms residual |
|---|---|---|---|---|---|---|---|---|
| NMOS | 4.729 | 0.213 | 0.675 | 0.692 | 6.1 % | 18.74 mV um | 5.22 mV um | 13.25 mV um, 88 % |
| PMOS | 7.872 | 0.019 | 0.329 | -0.007 | 2.3 % | 8.66 mV um | 7.96 mV um | 8.47 mV um, 5 % |

With 200 pairs a size, each measured sigma carries about 5 percent of sampling error, which is the size of the
residuals. At 0.42/0.15 the measured NMOS value is 21.38 mV um and the fit 18.74, 12 percent lower. The
sized cell decided between the two. Its read SNM sigma predicted with the measured values (42.4 mV at tt,
1.62 V, 125 C) lies within 2 percent of the 40 samples of signoff's read_snm_mismatch row (41.7 mV), and with
the fit it would fall about 10 percent short (doc/cell-sizing.md). The reader therefore keeps each measured
value.

## Passives

One deck a corner and temperature drives three MiM squares (cap_mim_m3_1, sides 5, 10 and 20 um) and
res_high_po strips (widths 0.35, 0.69 and 1.41 um, lengths 5 and 20 um) with AC sources at 1 kHz. The
corners are the kit's sections ll (`low`), tt (`nom`) and hh (`high`), which set resistance and
capacitance together.

The MiM capacitance is fitted as C = Ca (W + dw)(L + dw), and `Tables.mim_capacitance` returns it for a
W x L plate inside the measured sides. res_high_po is fitted at each width as R = r L + R_end, and
`Tables.resistance` returns it for a measured width and a length inside the measured lengths.

| corner | Ca (fF/um2) | dw (um) | r at W 0.35 um, 27 C (ohm/um) | r at W 1.41 um, 27 C (ohm/um) | sheet at W 1.41 um, -40 / 27 / 125 C (ohm/sq) |
|---|---|---|---|---|---|
| low | 1.780 | 0.055 | 848.0 | 196.3 | 268.9 / 276.8 / 293.8 |
| nom | 2.000 | 0.150 | 994.9 | 230.3 | 315.5 / 324.7 / 344.7 |
| high | 2.230 | 0.245 | 1132.7 | 262.2 | 359.2 / 369.7 / 392.4 |

The MiM model has no temperature term, so its figures hold at every temperature.

## Reading the tables

You open the tables with `Tables` from Python, run from the root of the tree with PYTHONPATH=src:

    from khurel.tables import Tables

    tables = Tables("build/tables")
    tables.iv("nfet", "ss", "id", temp=125, w=0.42, l=0.15, vgs=1.62, vds=1.62)
    tables.extreme("nfet", "id", "least", w=0.42, l=0.15, vgs=1.62, vds=1.62)   # (value, corner, temp)
    tables.sigma_vt("nfet", 1.5, 0.35)      # pair threshold sigma in V
    tables.resistance("high", 125, 0.35, 12.0)

The reader interpolates linearly in temperature, W, L, source-bulk bias, `vgs` and `vds`, and stops with
`TableError` for any point outside the grid, an unknown corner or quantity, or a missing or changed file.
Every file's checksum is held in build/tables/index.json and checked when the tables are opened. Because the
models are binned, a size between grid points is an interpolation, and the sizer picks grid sizes.

## Checks

tests/test_tables_kit.py compares a subset of the tables (tests/cases/tables/, made from the run below) with
separate ngspice runs. At W 0.84 um, L 0.18 um, tt, 27 C, `vgs` 1.2 V, `vds` 0.9 V and `vsb` 0.3 V, with the
source lifted off ground, the table matches a separate operating point in drain current, `gm`, `gds` and
`vth` to within 1 percent (it agrees to the printed digits) and an AC run's gate capacitance to within 5
percent (1.6 and 2.1 percent for NMOS and PMOS). One pair at a size that is not a mismatch size, simulated
over 100 seeds, gives a threshold sigma of 10.30 mV against the reader's 9.62 mV (NMOS 1.5/0.35 um) and
25.30 mV against 24.64 mV (PMOS 0.6/0.2 um). The test also asserts the corner ordering of the current (NMOS sf > tt >
fs, PMOS fs > tt > sf), the MiM density against 2 fF/um2 and the res_high_po sheet against 325 ohm/sq.

The figures on this page come from the tables that the CI run of commit 52a7277 built on 2026-12-24, read
with that commit's reader, and from one pytest run of tests/test_tables_kit.py on the same day. A build of
the same tables in a clean clone of 52a7277 took 78 s on two cores (71 runs). An earlier local build, made
while commit 849c807 was written, gave the same sweeps, pair sigmas and passives to the last bit.
