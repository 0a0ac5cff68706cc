# Cell sizing

`make size` (or `python3 -m khurel size configs/NAME.toml`) sizes zs_cell from the device tables and writes
build/NAME/sizing.json. The schematic and layout stages read the cell's sizes from that record, so every
netlist and layout of the configuration follows it, and `make designs` copies it to designs/NAME/sizing.json,
which signoff compares with the one just built. col16 and col32 are sized by the same command, and neither
configuration holds a device size of its own, so you never edit a size by hand.

## What the sizer holds

Each figure is predicted from the device tables (doc/device-tables.md) and held where the table below says.
The box is every crossing of the configuration's supply and temperature range at each of the five processes,
plus tt at the nominal point, 21 conditions in col16 and 11 in col32.

| figure | held at | target | source of the target |
|---|---|---|---|
| read SNM | every condition of the box | at least 150 mV | the read_snm limit of 120 mV plus `sizing.snm_margin_mv` |
| read SNM less 3 sigma of mismatch | tt, lowest supply, both temperature edges | at least 150 mV | the same, with `sizing.mismatch_sigmas` |
| half-select SNM | every condition of the box | at least 150 mV | as the read SNM |
| lesser half-select lobe less 3 of its own sigma | tt, lowest supply, both temperature edges | at least 150 mV | as the read SNM less 3 sigma |
| write trip less 3 sigma of mismatch | fs, lowest supply, both temperature edges | at least 0.2 V | `sizing.write_trip_min_v` |
| read current | ss, lowest supply, both temperature edges | at least 1.01 uA in col16 | `sizing.rbl_cap_ff` taken down by the read1_swing_needed limit (150 mV) in the read_access limit (3 ns) less `sizing.sense_ns` |

The read SNM margin of 30 mV is a quarter of the limit, the band inside which a prediction is accepted. The
write trip is held at fs because in this kit fs is slow NMOS with fast PMOS, so the write access is weakest
against the pull-up there (`Design review`, T2).

The sizer reads the limits from signoff/NAME.limits.toml and the margins from the `[sizing]` section of the
configuration. When you change a margin or the grid, `make size` sizes the cell again, and `make designs`
copies the new record for you to commit.

## How the figures are predicted

The two transfer curves are solved from the tables' drain currents, one point every 1/400 of the supply, by
bisection with a fixed count of steps. Q against QB comes from N1 and P1. QB against Q comes from N2 and P2
with N5 on and RBL at the supply, the read disturb that the snm bench applies. The read SNM is the largest
square of the butterfly, found by the same code that measures the snm bench (khurel.measure.snm).

The half-select SNM takes both curves with WWL on and WBL and WBLB at the supply, N3 on Q's side and N4 on
QB's, and RWL off. Its two lobes and their sigmas are kept apart (doc/write-driver.md, section Half-select
margin).

The read current is the current of the N5 and N2 stack with Q and RBL at the supply. The write trip is the
highest WBL level at which a cell holding 1 loses its state with Q high, with WWL and WBLB at the supply and
RWL off. It is found by bisection on WBL, counting the stable states of the two curves at each level.

Mismatch shifts the threshold of each instance on its own. The sigma of one device is the tables' pair sigma
at its own width and length over the square root of 2. The sigma of a figure adds, in quadrature, the change
that each instance's one-sigma shift causes, taken as a central difference. Mobility mismatch and higher
terms are left out.

## Search

The candidates are every size set of the grid (`[grid]` of the configuration) that the zs_cell template
draws. Its template has two rules, which `zs_cell::place` enforces:

- The pull-down and pull-up of each inverter share one gate length, because one poly strip gates both.
- The write access is no wider than the pull-down, because the n row steps down from one to the other.

col16's grid gives 497,664 sets. Each set's box is placed by the cell's own layout proc in tclsh, without
drawing, so the area that the sizer ranks is the area that Magic draws. The sets are walked from the least
area up, ties going to the least total gate area, and the first set that meets every target is taken. A
figure is computed once for the devices it depends on, and the walk stops with an error after 400 sets
without a pass. The error names each figure that no set met, with the best value found.

Random samples of the grid were drawn in Magic with full DRC (40 sets with seed 4 and 60 with seed 5, by a
scratch script outside the tests), and all 100 were clean on the template of commit 7f05de7. Three places
of the template had to be fixed for that, each a contact column whose li came within li.3 of a poly
contact's li: the VSS column at a narrow n row, the VDD column at a p row just wide enough for one more cut,
and N5's columns when N5 holds several cuts. tests/test_layout_template.py draws the template at seven size
sets, among them the last two cases.

## The sized cell

The build of commit 703a98c sized col16 and col32 alike, because the two configurations differ only in rows,
supply box and bitline load, and none of these decides the cell.

| device | role | W (um) | L (um) |
|---|---|---|---|
| N1, N2 | pull-down | 0.42 | 0.15 |
| P1, P2 | pull-up | 0.42 | 0.15 |
| N3, N4 | write access | 0.42 | 0.18 |
| N5 | read access | 0.42 | 0.18 |

The cell box between the tap-row centres is 3.145 by 4.550 um (14.31 um2). Of the smaller sets, the one with
N5 at 0.15 um missed the read SNM less 3 sigma by 3.9 mV (146.1 mV at tt, 1.62 V, 125 C). The cell of commit
7f05de7, with N3 and N4 at 0.15 um, missed the lesser half-select lobe less its own 3 sigma by the same
3.9 mV and was the sized cell until that check came in (doc/write-driver.md). The sizing record lists each
smaller set that missed with the figure it missed.

Predicted figures of the sized cell in col16, from build/col16/sizing.json of the build of commit 703a98c:

| figure | value | where |
|---|---|---|
| read SNM, least of the box | 234.8 mV | sf, 1.98 V, 125 C |
| read SNM less 3 sigma | 189.1 mV (316.4 mV, sigma 42.4 mV) | tt, 1.62 V, 125 C |
| half-select SNM, least of the box | 234.8 mV | sf, 1.98 V, 125 C |
| lesser half-select lobe less 3 sigma | 189.1 mV (316.4 mV, lobe sigma 42.4 mV) | tt, 1.62 V, 125 C |
| write trip less 3 sigma | 0.277 V | fs, 1.62 V, 125 C |
| read current, least | 50.8 uA | ss, 1.62 V, 125 C |
| t_se for 150 mV on 13.5 fF | 39.9 ps | ss, 1.62 V, 125 C |
| read current sigma (N5 and N2) | 5.8 percent of 66.1 uA | tt, 1.62 V, 125 C |

The last row is the relative spread of the cell current that the compute steps inherit. A longer or wider
read stack lowers it at the price of cell area (`Khurel: architecture`, section 2.4, step over corners).

## Against ngspice

`make accuracy` (and `make check`, for both configurations) runs each corner of the specification's limits
file in ngspice on the schematic netlist of zs_cell and compares the read SNM, read current, write trip and
half-select SNM with their predictions, and the write driver's flip (doc/write-driver.md).
runs/accuracy-col16.md holds the report. The read SNM, the half-select SNM and the write trip agree within
5 percent. The read
current is predicted 6 to 13 percent high at every corner. The tables' devices carry no source and drain
diffusion, while the schematic's devices carry the kit symbol's default geometry (nrd and nrs of 0.29 um over
W), whose series resistance lowers the stack's current. The same stack drawn without that geometry draws
100.2 uA in ngspice at tt, 1.8 V, 27 C against 100.1 uA predicted (tests/test_predict_cell.py). The stage
fails when the read current's error leaves 25 percent while signoff/pending holds no row
khurel:accuracy:read_current.

After extraction, signoff's snm bench measured 249.6 mV at sf_cold, the least of the seven corners, and the
crossings reach 236.4 mV at sf, 1.98 V, 125 C (runs/crossings-col16.md). In the 80 mismatch samples of the
read_snm_mismatch row the sigma was 40.1 mV at -40 C and 41.7 mV at 125 C, against 40.6 and 42.4 mV
predicted, and the least sample was 195.8 mV. Those figures come from `signoff run signoff/col16.toml` on the
build of commit 7f05de7.

## Planted fault

The fault cell_pulldown_at_access_width (tests/faults/cell_pulldown_at_access_width.patch, declared in
signoff/col16.toml) sizes each pull-down at N5's width in the sizing stage, and its build makes the record,
the schematics, the benches and the layouts again from the patched source. It must fail read_snm. The sized
cell already has its pull-downs at N5's width (0.42 um, the least width of the grid), so the patch changes no
device and the fault survives. N5's 0.18 um length is what keeps the read SNM at 249.6 mV. This is the case
that the design review foresaw (`Design review`, R12), and the fault stands on signoff/pending as a listed
miss. The cell is not made weaker to catch it.
