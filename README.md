# Khurel

Khurel sizes a zero-sensitive SRAM column on SKY130 and proves each size by drawing, extracting and
re-simulating the column. The column holds 7T cells with a differential write port and one read bitline that
stays precharged on a read 0, the DZS sense latch that reads equal inputs as 0, and a compute mode in which up
to eight read wordlines discharge a bitline loaded by a MiM capacitor, compared against a resistor ladder by
the same latch. The plan is `Khurel: architecture`. The specification is the locked limits file of each
configuration (`signoff/col16.limits.toml` and `signoff/col32.limits.toml`).

## Running it

You run Khurel from the root of this tree with two commands:

    make          # build col16 (device tables, cell sizes, schematics, benches, Magic layouts) and sign it off
    make check    # the tests, every layout and netlist of col16 and col32 built from source, signoff run on
                  # both, and the list of what is unmet (signoff/pending)

Each command first installs the Python dependencies of pyproject.toml into the Python that runs it, once. A
stamp (build/setup.stamp) holds the install, so a second `make` does not reinstall. A pyproject.toml newer
than the stamp, or `make clean`, installs again. Khurel itself is never installed and runs from this tree
with PYTHONPATH=src.

Other targets are `make NAME=col32`, `tables`, `size`, `schematic`, `benches`, `layout`, `accuracy`,
`energy` (the read energy study on the schematic, doc/energy-budget.md), `designs` (which copies the small
generated views into designs/NAME/ for committing), `signoff`, `test` and `clean`.

`make tables` simulates the kit's transistors, mismatch pairs, MiM capacitor and res_high_po resistor over
the configuration's sizing grid and writes the device tables under build/tables/ (71 ngspice runs). In the CI
run of commit 7f05de7 the tables, the sizing and the layouts of both configurations took 3 min 34 s on two
cores (runs/ci-time.md). doc/device-tables.md describes
them and how you read them.

`make size` sizes the bitcell from those tables, then the write driver on a write bench in ngspice, then the
sense latch on its trip bench in ngspice, which carries the column's loads and drivers, then the read column
(precharge, HI's capacitor, t_se and the wordline pulse) on the column's read bench in ngspice, then the MiM
load (its switch, length and precharge) from the tables, and writes build/NAME/sizing.json, which the
schematic, bench and layout stages read. `make accuracy` compares the sized cell's predictions, the
half-select SNM and the write flip among them, with ngspice on the schematic at every corner of the
specification. After `signoff run`, `python3 -m khurel lobes configs/NAME.toml` compares the sizer's sigma of
each half-select lobe with the samples of the half_select_snm_mismatch row. doc/cell-sizing.md,
doc/write-driver.md, doc/sense-latch.md, doc/read-column.md and doc/mim-load.md describe them.
doc/read-column.md also describes the misread bench, which reads a 0 among rows of 1 on the extracted col16
column in 40 mismatch samples, and doc/pattern-test.md the march bench, which writes and reads the extracted
column through its own ports. The accuracy stage also runs a compute on the schematic column at every corner
and compares the least step and the INL with the MiM's prediction. doc/compute-bench.md describes the compute
bench, which measures the least step and the INL on the extracted column from power-up and after a count-8
history cycle. After `signoff run`, `python3 -m khurel steps configs/NAME.toml` puts the bench's least step
and INL at each corner beside the prediction and the schematic's (build/NAME/compute-accuracy.md).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches on the extracted netlists, and the limits |
| xschem, ngspice, Magic, Netgen, KLayout | schematics, simulation, layout and the checks that signoff runs |
| the sky130A PDK under `$PDK_ROOT` | device models, rules and the xschem symbols |
| Python 3.11 with numpy, scipy, spicelib and pytest | the tool and its tests (installed by `make`) |

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that every open
item is on signoff/pending, which `make check` prints.

## Cells

| cell | contents | ports |
|---|---|---|
| `zs_cell` | 7T bitcell with its own p-tap and n-tap rows | RBL RWL WBL WBLB WWL Q QB VDD VSS |
| `zs_array` | the configuration's rows of zs_cell, every second row mirrored so that neighbours share a tap row, with metal2 VDD and VSS straps joining every rail | RBL WBL WBLB RWL[rows-1:0] WWL[rows-1:0] VDD VSS |
| `zs_sense` | the DZS latch: an isolated latch and three NMOS that pull OUT low on equal inputs, their foot gated by EQ | INP INN SE EQ OUT OUTB VDD VSS |
| `zs_wdrv` | the write driver: two NAND2 gates that pull WBL low for D = 0 or WBLB low for D = 1 while WE is high, and hold both at VDD while WE is low | D WE WBL WBLB VDD VSS |
| `mim_load` | compute mode's load: a cap_mim_m3_1 capacitor, the transmission gate that ties it to RBL while CMODE is high, and the MiM's own precharge pair gated by PRE_N and CMODE_N | RBL PRE_N CMODE CMODE_N VDD VSS |
| `zs_column` | zs_array, zs_wdrv on its write bitlines, mim_load on RBL with the inverter that makes CMODE_N, and the read path: the RBL and HI precharge pair, an NMOS capacitor and off copies of the MiM switch on HI, zs_sense with INP = HI, INN = RBL and EQ = SE, and the output inverter with its dummy load | VDD VSS PRE_N RWL[rows-1:0] WWL[rows-1:0] D WE SE CMODE DOUT |

Each cell has a module under src/khurel/cells/ (ports, schematic, benches) and a Magic Tcl proc under
src/khurel/layout/. doc/cell-taps.md explains how the rows share their taps. doc/design_review.rst holds the
findings of the design review with the test or run that covers each.

## Results

| figure | col16 | col32 | limit | run |
|---|---|---|---|---|
| zs_cell sizes (W/L in um) | pull-down 0.42/0.15, pull-up 0.42/0.15, write access 0.42/0.18, read access 0.42/0.18 | the same | | `make size` in the build of commit 703a98c (doc/cell-sizing.md) |
| read SNM, least of 7 corners, extracted zs_cell | 249.6 mV at sf_cold | 249.6 mV at sf_cold | at least 120 mV | `signoff run` of both configurations on the build of commit 703a98c |
| read SNM, least of 80 mismatch samples (tt, 1.62 V, -40 and 125 C) | 245.1 mV at 125 C | 245.1 mV at 125 C | at least 120 mV | the same run |
| read SNM, least of the 20 crossings of the box | 236.4 mV at sf, 1.98 V, 125 C | not run | at least 120 mV | runs/crossings-col16.md, commit 703a98c |
| half_select_snm, least of 7 corners, extracted zs_cell | 249.6 mV at sf_cold | 249.6 mV at sf_cold | at least 120 mV | `signoff run` of both configurations on the build of commit 703a98c (doc/write-driver.md) |
| half_select_snm_mismatch, least of 80 samples | 192.3 mV at 125 C | 192.3 mV at 125 C | at least 120 mV | the same run |
| half-select SNM, least of the 20 crossings | 236.4 mV at sf, 1.98 V, 125 C | not run | at least 120 mV | runs/crossings-col16.md, commit 703a98c |
| half-select lobe sigma at tt, 1.62 V, 125 C, predicted against 40 samples | 42.4 mV against 42.1 and 46.5 mV | the same | 25% | `khurel lobes` after the same run (runs/accuracy-col16.md) |
| largest prediction error against ngspice (read SNM, read current, write trip, half-select SNM, write flip) | +4.7%, +12.9%, -2.7%, +4.7%, -24.7% | +1.5%, +12.1%, -1.9%, +1.5%, -19.8% | 25% | runs/accuracy-col16.md and runs/accuracy-col32.md, the accuracy stage of the build of commit 703a98c |
| zs_array DRC, LVS and extraction | pass (16 rows) | pass (32 rows) | clean | `signoff run` of both configurations on the build of commit 7f05de7 |
| zs_cell area, bounding box of the lone cell (stretch) | 16.18 um2 | 16.18 um2 | at most 10 um2 | `signoff run` of both configurations on the build of commit 703a98c |
| zs_cell box between the centre lines of its tap rows | 3.145 x 4.550 um = 14.31 um2 | the same | | `make layout` of both configurations on commit 703a98c |
| zs_array | 4.445 x 72.800 um = 323.60 um2, 20.22 um2 a row | 4.445 x 145.600 um = 647.19 um2, 20.22 um2 a row | | the same run |
| zs_sense sizes (W/L in um) | pass 2.0/0.15, PMOS pair 0.42/0.15, NMOS pair 1.5/0.5, tail 1.5/0.15, pull-down 0.42/0.15, foot 0.42/0.5 | the same but the pass devices 0.84/0.15, the NMOS pair 1.0/0.35 and the tail 1.0/0.15 | | `make size` on commit aed8ac1 (doc/sense-latch.md) |
| read1_swing_needed, mean + 3 sigma of 40 samples, extracted zs_sense on the column's loads, tt, col16 at 1.62 and 1.98 V, col32 at 1.62 V | 110.9 mV at 1.98 V, 125 C | 138.2 mV at 125 C | at most 150 mV | the sign-off runs of runs/signoff-latch-supply.md (doc/sense-latch.md) |
| read0_equal_inputs, mean - 3 sigma of 40 samples | 18.9 mV at 1.62 V, -40 C | 32.6 mV at -40 C | at least 0 mV | the same run |
| read_mismatch, wrong reads of the extracted zs_column in 40 samples at ss_cold | 0 | 2, in 2 samples; not a row of col32 | 0 | the same runs (doc/read-column.md) |
| trip bench, nominal swing needed at the 20 crossings | 37.5 to 97.0 mV | not run | | runs/crossings-col16.md, the build of commit aed8ac1 |
| offset sigma predicted against 300 samples of the schematic | -0.8 to +4.3 percent | +0.9 and +3.1 percent | 25% | runs/accuracy-offset.md, the build of commit aed8ac1 |
| zs_sense DRC, LVS and extraction | pass (3.010 x 12.890 um) | pass (3.010 x 10.730 um) | clean | the sign-off runs of runs/signoff-latch-supply.md |
| zs_column sizes (W/L in um) | precharge 3/0.15, HI capacitor 5/1.0, inverter 0.42/0.15 and 0.84/0.15, HI's dummy switch 20/0.15 | the same | | `make size` on commit aed8ac1 (doc/read-column.md) |
| read times t_pre, t_se, t_rwl | 1.5 ns, 246 ps, 1121 ps | 1.5 ns, 382 ps, 1007 ps | | the same build |
| read_access, extracted zs_column, slower of ss_hot and ss_cold | 0.491 ns at ss_hot | 0.596 ns at ss_hot | at most 3 ns | the sign-off runs of runs/signoff-latch-supply.md |
| read0_energy_ratio, extracted zs_column, worst tt point | 0.603 at 1.62 V, 125 C, missed | 0.567 at 1.62 V, 125 C | at most 0.6 | the same run (doc/energy-budget.md) |
| read access and energy ratio, worst of the 20 crossings | 0.491 ns at ss, 1.62 V, 125 C; 0.659 at fs, 1.62 V, 125 C | not run | | runs/crossings-col16.md, the build of commit aed8ac1 |
| misread bench, wrong reads at the 20 crossings | 0 | not run | | the same |
| zs_wdrv sizes (W/L in um) | pull-down stacks 3.0/0.15, hold PMOS 0.84/0.15 | pull-down stacks 3.0/0.15, hold PMOS 1.5/0.15 | | `make size` in the build of commit 703a98c (doc/write-driver.md) |
| write times t_wset, t_wwl, t_wrec; t_wwl is the least WWL pulse at half swing at the column's pin, which the wordline driver must deliver | 0.36, 0.14, 1.27 ns | 0.51, 0.14, 1.25 ns | | the same build (doc/write-driver.md) |
| zs_wdrv DRC, LVS and extraction | pass (3.450 x 7.060 um) | pass (3.450 x 7.720 um) | clean | `signoff run` of both configurations on the build of commit 703a98c |
| zs_column DRC, LVS and extraction with "rc", with mim_load | pass (6.105 x 132.395 um) | pass (6.105 x 203.695 um) | clean | the sign-off runs of runs/signoff-latch-supply.md |
| pattern_test, March C- and the half-select pass on the extracted zs_column, 7 corners | 0 errors of 96 reads (every row) at every corner | 0 errors of 48 reads (rows 0 to 3 and 28 to 31) at every corner | 0 errors | the sign-off runs of runs/signoff-latch-supply.md (doc/pattern-test.md) |
| pattern test, 20 crossings of the box | 0 errors at every crossing | not run | | runs/crossings-col16.md, the build of commit aed8ac1 |
| mim_load sizes (W/L in um) | switch NMOS and PMOS 20/0.15 (four 5 um copies), precharge pair 5/0.15, MiM 4.0 x 26.13 | the same, MiM 4.0 x 24.7 | | `make size` on commit aed8ac1 (doc/mim-load.md) |
| compute times t_c, t_cpre, t_csample; t_c is the least RWL pulse at half swing at the column's pins, which the wordline drivers must deliver | 0.3, 2.5, 1.5 ns | the same | | the same build (doc/mim-load.md) |
| least compute step predicted, ss, 1.62 V, 125 C, MiM cap high | 40.0 mV | 40.0 mV | 30 mV and the 10 mV margin | the same build |
| INL predicted, worst condition, and with 3 sigma of mismatch | 0.457 LSB at sf, 1.62 V, -40 C (over the sizer's 0.4 target), 0.364 LSB | 0.480 LSB at the same point (over the target), 0.343 LSB | at most 0.5 LSB | the same build |
| mim_load DRC, LVS and extraction | pass (4.645 x 39.750 um) | pass (4.645 x 38.320 um) | clean | the sign-off runs of runs/signoff-latch-supply.md |
| compute_step, extracted zs_column, 7 corners | 32.78 mV at ss_hot | 31.85 mV at ss_hot | at least 30 mV | the same run (doc/compute-bench.md) |
| compute_step_mismatch, least of 80 samples | 36.92 mV at 125 C | 38.00 mV at 125 C | at least 30 mV | the same run |
| compute_inl, 7 corners | 0.212 LSB at ff_cold | 0.123 LSB at sf_cold | at most 0.5 LSB | the same run |
| compute_inl_mismatch, greatest of 80 samples | 0.313 LSB at -40 C | 0.310 LSB at 125 C | at most 0.5 LSB | the same run |
| compute step and INL, 20 crossings and 4 crossings of passives against transistors | least step 32.78 mV at ss, 1.62 V, 125 C; greatest INL 0.212 LSB at ff, 1.98 V, -40 C | not run | | runs/crossings-col16.md, the build of commit aed8ac1 |
| least compute step predicted against the schematic | +15.0 to +25.7%, but -40.8% at sf_cold | +12.4 to +16.7%, but -44.8% at sf_cold | 25% (pending item khurel:accuracy:step) | the accuracy stage of the CI run of commit 3be88f4 on six cores (runs/ci-time.md, runs/accuracy-col16.md and runs/accuracy-col32.md) |

Both configurations size the same cell, so their cell figures agree. signoff measures the cell's area over the
bounding box of the lone cell, both full tap rows included. In zs_array neighbouring rows share their tap
rows, and the cell's box runs between the centre lines of its tap rows (14.31 um2). A row of the array is
1.300 um wider than the cell, because the metal2 VDD and VSS straps run in a column of their own beside the
cells. The straps cost 5.92 um2 a row, 41 percent over the cell's box, and bring a row to 20.22 um2. Moving
them is the work of the cell area study (`Khurel: architecture`, section 9, step 12). `Taps of zs_cell`
(section Area) has the figures in detail. The planted fault cell_pulldown_at_access_width is not caught,
because the sized cell already has its pull-downs at N5's width (doc/cell-sizing.md). The fault
sa_no_equal_pulldown is caught by read0_equal_inputs. The latch is sized on a trip bench that carries the
column's loads and drivers, at tt at both supply edges and both temperature edges, with its equal-input path
setting at least half its bias. Both trip rows are met in both configurations, in col16 at 1.62 and 1.98 V
(doc/sense-latch.md). The extracted col16 column reads every bit right in 40 mismatch samples at ss_cold
(read_mismatch), with SE from its inverter (doc/read-column.md). The extracted col32 column, which has no such
row, reads a 0 wrong in 2 of its 40 samples at ss_cold, because the grid's largest HI capacitor leaves its HI
only 3.4 fF over RBL (runs/signoff-latch-supply.md, pending item khurel:review:H6). The read column meets
read_access in both configurations and read0_energy_ratio in col32. col16 misses read0_energy_ratio (0.603
against 0.6) after three recorded attempts and the latch sized again, because a read 0 pays the latch's whole
decision while the 16-row bitline is short (doc/energy-budget.md). The half-select rows, the project's own,
are met in both configurations (doc/write-driver.md). The pattern test, March C- and a half-select pass
through D, WE and DOUT, reads every bit right at every corner of both configurations (doc/pattern-test.md).
The four compute rows are met in both configurations on the extracted column, counts 0 to 8 after a count-8
history cycle from a MiM that starts at 0 V (doc/compute-bench.md); col32's least step at ss_hot, 31.85 mV,
leaves 1.85 mV over the limit. The sizer's prediction of the least step lies 12.4 to 25.7 percent over the
schematic's, and under it at sf_cold (pending item khurel:accuracy:step). On two cores of this machine the CI
run of commit 2968e18 took 1 h 49 min 55 s, over the specification's 60 min, as did the runs of commits
5c0e030 and 4cf70af (1 h 34 min 52 s and 1 h 46 min 59 s). The CI run that landed commit 5c0e030 took 48 min
55 s, and a clean clone of commit 3be88f4 on six cores 58 min 3 s (runs/ci-time.md). In these runs `signoff
run` of col32 ended SIGNOFF PASS. Everything else of the specification is not built yet and stands on
signoff/pending with its reason.
