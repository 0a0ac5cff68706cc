# Write driver and half-select margin

zs_wdrv drives the column's two write bitlines from D and WE. WBL is NAND(WE, DN) and WBLB is NAND(WE, D), so
with WE high the stack under WBL pulls it low for D = 0 and the one under WBLB pulls it low for D = 1, while
the PMOS on D or DN holds the other bitline at VDD. With WE low the PMOS on WE hold both bitlines at VDD. A
macro raises a row's WWL for the columns that it writes, and in every other column of that row WE is low, so
the row's cell there is half-selected: a 6T cell in a read through N3 and N4 with both write bitlines at VDD.
zs_column places zs_wdrv under the array (doc/read-column.md has the read path).

## Ports

| port | direction | function |
|---|---|---|
| D | in | write data |
| WE | in | write enable |
| WBL, WBLB | out | write bitlines, inner nets of zs_column |
| VDD, VSS | inout | supply |

## Devices

| device | type | connection | size |
|---|---|---|---|
| MPI, MNI | inverter | D to DN | inv_p and inv_n |
| MNA over MNB | NMOS stack | WBL to VSS, gates WE and DN | pd_w_um / pd_l_um |
| MNC over MND | NMOS stack | WBLB to VSS, gates WE and D | as MNA |
| MPA, MPB | PMOS | VDD to WBL, gates WE and DN | pu_w_um / pu_l_um |
| MPC, MPD | PMOS | VDD to WBLB, gates WE and D | as MPA |

## Sizing

`khurel size` sizes zs_wdrv after the cell and records it under `wdrv` in sizing.json.

- The pull-down stacks take the narrowest grid width whose drop still leaves the write trip margin of
  [sizing] (write_trip_min_v, 0.2 V). The drop is the level of the pulled bitline while the stack sinks N3's
  current with Q still at VDD, the most that a write draws. It comes out of the cell's write trip less three
  sigma, at fs, 1.62 V, -40 and 125 C, where the write is weakest. Mismatch of the driver itself is not
  counted, because its devices are several times wider than the cell's.
- The PMOS that hold the bitlines take the narrowest grid width that brings the pulled bitline back within
  precharge_residual_mv (2 mV) of VDD within precharge_ns (1.5 ns) after WE falls, at ss and fs, 1.62 V, both
  temperature edges. The slowest of these recoveries, rounded up to 10 ps, is the write recovery time
  t_wrec_ns.
- The write times come from a write bench on the schematic at ss and fs, 1.62 V, -40 and 125 C, where the
  NMOS that pull the bitline and the cell's node are slow: two writes of the row farthest from the driver on
  every row's cell and the write bitlines' wire, with D, WE and WWL driven by the read bench's inverters. D and
  WE move together. The write setup t_wset_ns (D and WE to the rise of WWL) is the time from WE at half swing
  to the pulled bitline at a tenth of the supply, and the write wordline pulse t_wwl_ns is the time that the
  cell takes to flip (WWL at half swing to the crossing of Q and QB), each times write_pulse_ratio (2) and
  rounded up to 10 ps. Both are then run at the four points and lengthened while a write does not hold.

The table prediction of the flip (N3 pulling Q down to the crossing level against P1, then P2 and N4 lifting
QB, with Q's capacitance from an ngspice AC run) is recorded beside the bench's figure and compared at every
corner by the accuracy stage. It starts from the bitline already at the driver's drop and leaves out the
wordline's edge, so it reads 20 to 30 percent short.

The benches take the three times from the record. The read bench raises D and WE together, raises WWL
t_wset_ns later for t_wwl_ns, drops WE 0.1 ns after WWL and leaves t_wrec_ns before the next cycle.
t_wwl_ns is the least pulse width at half swing at the column's WWL pins, which the wordline drivers must
deliver. The benches time it at the inputs of their own wordline inverters, which load no other column; a
driver that also carries a row of other columns can narrow and slow the pulse at the pin.

Most of the setup is D's path through the driver's own inverter, which is drawn at the least size and drives
the gates of a pull-down and a hold device. An extracted col16 column whose write wordline rose 0.1 ns after D
and WE (the read bench's first setup) saw WBL still at the supply when WWL rose at ss, 1.62 V, 125 C, and the
far row kept its old value.

## Half-select margin

The half-selected cell is symmetric, so a threshold shift that grows one lobe of its butterfly shrinks the
other by about as much. A central difference of the lesser lobe then reads close to zero sensitivity and
understates the sigma by about half (`Design review`, W2). The sizer therefore computes each lobe's SNM and its
own sigma from the device tables, and holds the lesser of the two lobes less three sigma at tt, 1.62 V, -40
and 125 C, beside the least SNM over every condition of the box. Both must reach the read SNM limit plus
snm_margin_mv (150 mV).

This check changed the cell. With the write access at 0.42/0.15 um the lesser lobe less three sigma came to
146.1 mV at tt, 1.62 V, 125 C (lobe sigma 46 mV, against 20 mV from the difference of the lesser lobe), under
the 150 mV target, and the sizer lengthened the write access to 0.42/0.18 um, the length of N5. N3 and N4 then
match N5, and the half-selected cell's weaker lobe equals the read SNM's weaker lobe, because N5 disturbs QB
in a read exactly as N4 does in a half-select.

The bench `hsnm` (designs/NAME/benches/hsnm.spice) is the snm bench with WWL on, WBL and WBLB at VDD and RWL
off. The project's own rows half_select_snm (every corner) and half_select_snm_mismatch (40 samples at tt,
1.62 V, -40 and 125 C) in signoff/NAME.toml hold its least lobe to the read SNM limit of 120 mV. After
`signoff run`, `khurel lobes configs/NAME.toml` compares the sizer's sigma of each lobe with the 40 samples at
125 C and writes build/NAME/half-select-sigma.md.

## Results

Sizes and times from `make size` in the build of commit 703a98c, and figures from `signoff run` of both
configurations on the same build:

| figure | col16 | col32 |
|---|---|---|
| pull-down stacks (W/L in um) | 3.0/0.15 | 3.0/0.15 |
| hold PMOS (W/L in um) | 0.84/0.15 | 1.5/0.15 |
| inverter D to DN (n and p, W/L in um) | 0.42/0.15, 0.84/0.15 | the same |
| write margin with the driver's drop, least | 0.210 V at fs, 1.62 V, 125 C (2.0 um gave 0.179 V) | the same |
| bitline fall from WE, slowest (schematic) | 177 ps at ss, 1.62 V, 125 C | 254 ps at ss, 1.62 V, 125 C |
| flip, slowest (schematic) | 68 ps at fs, 1.62 V, 125 C | 66 ps at fs, 1.62 V, 125 C |
| t_wset_ns, t_wwl_ns, t_wrec_ns | 0.36, 0.14, 1.27 ns | 0.51, 0.14, 1.25 ns |
| half_select_snm, least of 7 corners, extracted zs_cell | 249.6 mV at sf_cold | 249.6 mV at sf_cold |
| half_select_snm_mismatch, least of 80 samples | 192.3 mV at tt, 1.62 V, 125 C | 192.3 mV at tt, 1.62 V, 125 C |
| lobe sigma at tt, 1.62 V, 125 C, predicted against 40 samples | 42.4 mV against 42.1 and 46.5 mV | the same |
| zs_wdrv box | 3.450 x 7.060 um | 3.450 x 7.720 um |
| zs_wdrv and zs_column DRC, LVS and extraction | pass | pass |

Both half-select rows are met in both configurations. At the twenty crossings of col16 the least figure is
236.4 mV at sf, 1.98 V, 125 C (runs/crossings-col16.md). The predicted half-select SNM lies within 4.7 percent
of ngspice on the schematic at every corner, and the predicted flip 6 to 25 percent under it
(runs/accuracy-col16.md and runs/accuracy-col32.md). The least lobe of the 40 samples has a sample sigma of
28.2 mV, so a sizer that took the difference of the least lobe (about 20 mV) would have passed the cell of
commit 7f05de7.

The zs_wdrv box grows with the hold PMOS, which col32 takes wider for its longer bitline. Its drawn height
also holds the driver's own taps and n-well.

## Running it

You size and draw it with the rest of the column (`make NAME=col16 build`). To run the half-select bench
alone, use `signoff sim signoff/NAME.toml hsnm`, which prints `read_snm_mv` and both lobes at every corner.
The sizer's write bench runs under build/NAME/wdrv/, one folder a run, and its record is
build/NAME/wdrv/search.json, which a later `make size` reads back while its inputs are unchanged.
