# Read column

zs_column holds the array of zs_cell, the write driver zs_wdrv (doc/write-driver.md), the compute load
mim_load on RBL (doc/mim-load.md) and the read path: the RBL and HI precharge pair, a MOS capacitor on HI, the DZS latch zs_sense and the output inverter. This page
covers the read path. A cell holding 1 discharges RBL through its read stack
while its RWL is high, and a cell holding 0 leaves RBL at the precharge level. HI is a second precharged node
that no cell touches. The latch compares HI (INP) with RBL (INN) and resolves equal inputs as 0, so a read 0
needs no bitline swing at all.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | inout | supply |
| PRE_N | in | precharge of RBL and HI while low |
| RWL[rows-1:0] | in | read wordlines |
| WWL[rows-1:0] | in | write wordlines |
| D | in | write data |
| WE | in | write enable: with WE low a write wordline only half-selects its row |
| SE | in | sense enable, also the latch's EQ |
| CMODE | in | compute mode: ties the MiM to RBL while high, held low in a read |
| DOUT | out | read data, OUTB inverted |

## Devices

| device | type | connection | size |
|---|---|---|---|
| MPR | PMOS | RBL precharge, gate PRE_N | pre_w_um / pre_l_um |
| MPH | PMOS | HI precharge, gate PRE_N | as MPR |
| MCH | NMOS capacitor | gate HI, source, drain and body VSS | hi_w_um / hi_l_um |
| MPO, MNO | inverter | SA_OUTB to DOUT | inv_p and inv_n |
| MPD, MND | dummy gate load | on SA_OUT | as MPO and MNO |
| MPM, MNM | inverter | CMODE to CMODE_N for mim_load | as MPO and MNO |
| MDN, MDP | off copies of the MiM switch | drain HI, gate VSS or VDD, source VDD | dummy_n and dummy_p, the switch's sizes |

The latch's connections are INP = HI, INN = RBL, EQ = SE, OUT = SA_OUT and OUTB = SA_OUTB. You find the
sizes of each configuration in designs/NAME/sizing.json under `column`.

## Layout

The periphery is placed above the array and the latch is placed upside down on top of it, so that INN sits
over RBL. HI and RBL run in metal2 from the precharge drains to the latch inputs on mirrored paths. MCH lies
under HI. PRE_N is contacted at the centre of the precharge gate bar and runs in metal1 to the left edge, and
also runs on past RBL and SA_OUTB as far as it runs past HI and SA_OUT. A PRE_N wire that passes one input
only lifts that input further at the end of the precharge (design review H3). RBL, HI, SA_OUT and SA_OUTB
are labelled as inner nets for the benches.

## Read cycle

A read cycle starts when PRE_N rises. The read row's RWL rises t_gap later, SE rises t_se after RWL, and the
latch has t_sense to resolve. RWL falls t_rwl after it rose. PRE_N and SE then fall together, and the
precharge lasts t_pre. Every time is in the sizing record:

| time (ns) | col16 | col32 |
|---|---|---|
| t_pre | 1.5 | 1.5 |
| t_gap | 0.1 | 0.1 |
| t_se | 0.296 | 0.350 |
| t_rwl | 0.859 | 1.038 |
| t_sense | 1.0 | 1.0 |
| cycle | 2.896 | 2.950 |
 While
SE is low the latch's pass devices join SA_OUT to HI and SA_OUTB to RBL, so the output nodes follow the
inputs before SE.

## Sizing

`khurel size` sizes the column after the cell and the latch, on ngspice runs of the schematic netlists:

- The precharge width starts at the narrowest of the grid that restores RBL from 0 V to within 2 mV of the
  supply in t_pre at ss, 1.62 V, 125 C, by integrating the PMOS current of the device tables. It is then
  widened until the read bench at ss, 1.62 V, at -40 and at 125 C leaves RBL and HI within 2 mV of the supply
  after every read (design review H5).
  The tables leave out OUTB and the latch's inner nodes, which refill through the pass device behind RBL,
  and a precharge that leaves RBL short makes the next read 0 look like a read 1 (design review H4).
- C_RBL and C_HI come from an AC run of the column between reads. Each netlist carries the wire capacitance
  of every drawn net from the extraction (RBL at 0.1945 fF/um over the array and 42.7 um of the same wire
  below it, down to the MiM switch, and HI, SA_OUT, SA_OUTB, SE and PRE_N as fixed values), because the
  extracted wire adds 0.08 to 0.10 to the energy ratio (design review E2). The netlists carry mim_load with
  the sized switch, which is open in a read, and its junctions load RBL. MDN and MDP give HI the same load.
- HI's capacitor is the least of the grid that makes HI no lighter than RBL at tt and at ss, 1.62 V, 125 C,
  with hi_extra_ff of [sizing] more (12 fF in col16, 1 fF in col32). A lighter HI takes a larger kick than
  RBL from the PRE_N and SE edges, and that kick reads as a read 1. With HI matched on the schematic, the
  extracted col16 column with its MiM block gave HI - RBL at SE on a read 0 of +3.6 to +4.4 mV, and its far
  read 0 at ss_cold did not resolve within t_sense (CI run of the MiM-load issue, runs/ci-time.md). With
  12 fF more, HI - RBL lay between -6.2 and -9.9 mV at the six read points and every read resolved (signoff
  sim of the read bench on the sources of the compute-bench issue). In col32 the grid's largest capacitor,
  5/1.0 um, leaves less than 2 fF over RBL, and HI - RBL stays at +3.0 to +3.4 mV at the four read points
  of col32, where every read still resolves. In mismatch that is not enough: 2 of 40 col32 samples read a 0
  wrong at ss_cold (runs/signoff-latch-supply.md). 10 fF more on HI read all 40 right with a latch of wider
  pass devices (1.0/0.15 um, runs/signoff-read-mismatch.md), but was not run on the present latch. The HI
  capacitor that this needs lies beyond the grid (pending item khurel:review:H6).
- The swing that the latch needs at each sense point (ss 1.62 V at both temperatures, sf 1.62 V -40 C) is
  its bias on the trip bench there, plus 3 sigma of its offset times 1.22 and sense_margin_mv. t_se starts
  at C_RBL x swing / I_cell. It is then lengthened until the latch node itself carries the swing on every
  read 1 of the read bench, because OUTB follows RBL through the pass device with a lag (design review L2).
  A wrong read 0 is recorded and does not lengthen t_se.
- t_rwl is the shortest pulse, at least t_se, whose read energy ratio is under 0.6 less
  energy_ratio_margin at every tt point of the box, by bisection. If even the pulse held to the precharge
  misses, the held pulse is kept and the record says so.

## Read bench

The bench `read` (designs/NAME/benches/read.spice) runs on the extracted column. You run it alone with
`signoff sim signoff/NAME.toml read`, which prints every figure below at the rows' corners. Every control input
comes from an inverter on a second supply VDRV, and VDRV's charge into PRE_N, SE and the read rows' RWL is
metered apart from VDD. The cells are written through D and WE, and every row takes the background at the
operating point with all write wordlines on and WE high. The bench starts WBL and WBLB at the background's
levels (.ic), because with every write wordline raised the operating point can otherwise settle with every
cell holding the other value and the driver's hold device losing to all of them at once. The far row (row 0) and the near row (the last row) are
each written opposite to the background. The other row is then read, and the row is read twice and written
back. The second read of the row is measured, and it follows a read of the same kind. The first follows a
read of the other value. The background is 1 for the reads of 0 and 0 for the reads of 1, so the other rows
leak against the read. Every read, measured or not, must be right.

khurel.measure.read prints:

| figure | meaning |
|---|---|
| access_ns | RWL at half swing to the half-swing fall of the node that falls (SA_OUT on a read 0, SA_OUTB on a read 1), the slowest of all reads |
| read0_fj, read1_fj | VDD's energy plus VDRV's charge into PRE_N, SE and RWL, over one whole cycle including the precharge that follows, the worst read of each kind |
| energy_ratio | read0_fj / read1_fj |
| energy_ratio_column | the same on VDD alone |
| energy_ratio_with_drivers | the same with VDRV's whole charge |
| swing_at_se_mv | SA_OUT - SA_OUTB as SE leaves ground, the least of the reads of 1 |
| hi_minus_rbl_at_se_mv | HI - RBL at the same instant on a read 0 |
| rbl_drop_mv | RBL's drop on a read 1 |
| restore_mv | the most that the precharge leaves RBL or HI short of the supply at the end of any read's cycle |
| reads_checked | the reads that are checked for their data but not measured |

A read is wrong, and the run is void, when the falling node never falls through half swing, when either
node stands on the wrong side of half swing at the end of the sense time, or when DOUT is wrong then. As
the tail turns on, both nodes fall together, and on a read 0 at low supply and cold the holding node can
dip through half swing before it rises back. Such a read is slower, not wrong, and its access runs until
the holding node is back above half swing (design review R13).

The deck solves with ngspice's KLU solver (`.option klu`). A run of the extracted col16 column of the build
of commit 703a98c at fs, 1.62 V, 125 C printed every figure to the same digit with KLU and with the default
solver, and took 33.5 s instead of 1 min 58 s on one core. The sizer's read runs on the schematic take the
same deck.

## Misread bench

The bench `misread` (designs/col16/benches/misread.spice) reads a 0 among rows of 1 on the extracted column,
as most reads are, in mismatch. Row 0 holds 0 and every other row 1 (`.ic` on Q and QB), and row 0, row 1
and row 0 again are read with the sizing record's times, the first read 0.1 ns after the operating point.
Every control input comes from an inverter on VDRV as in the read bench, and DOUT drives the same load. With
`--at se_ideal=1`, SE comes from an ideal source with the record's 20 ps edges, and SE's inverter is cut off
by 1e12 ohm. You run it alone with `signoff sim signoff/col16.toml misread --corner ss_cold --samples 40`,
which prints its figures for every sample.

khurel.measure.misread takes each read where SE starts to fall through 0.9 VDD, before the pass devices of
the latch conduct and before SE's fall kicks its outputs. A read is wrong when DOUT, SA_OUT or SA_OUTB stands
on the wrong side of half swing there, or DOUT lies more than a tenth of VDD from its rail. It prints
wrong_reads, reads_checked and worst_dout_margin_mv (the least distance of DOUT inside its band). The row
read_mismatch of signoff/col16.toml holds wrong_reads to 0 in 40 samples at ss_cold. col32 has no such row.

## Results

The read rows were run with `signoff sim signoff/NAME.toml read` on the build of commit 25dcd9b. The same
build's twenty crossings of col16 are in runs/crossings-col16.md.

| figure | col16 | col32 | limit |
|---|---|---|---|
| access, ss_hot | 0.525 ns | 0.532 ns | at most 3 ns |
| access, ss_cold | 0.510 ns | 0.506 ns | at most 3 ns |
| energy ratio, worst tt point | 0.722 at 1.98 V, 125 C | 0.588 at 1.62 V, 125 C | at most 0.6 |
| swing at SE on a read 1, ss_hot | 266.3 mV | 202.4 mV | |
| HI - RBL at SE on a read 0, ss_hot | -3.7 mV | -0.2 mV | |
| restore_mv, ss_hot and ss_cold | 1.52 and 4.38 mV | 1.53 and 5.04 mV | |

Every read of every run was right, the four checked reads of each file included. col16 misses the energy
ratio, and doc/energy-budget.md has the split and the attempts. The sizer holds the precharge's restore to
2 mV at ss, 1.62 V, 125 C, which both columns meet. At ss, 1.62 V, -40 C the PMOS is weaker, and the restore
leaves 4.4 mV (col16) and 5.0 mV (col32). That is finding H5 of `Design review`, open in signoff/pending
under khurel:review:H5, because the sizer does not hold it there.

With the write driver in the column (`signoff run` of both configurations on the build of commit 703a98c)
the figures moved little:

| figure | col16 | col32 | limit |
|---|---|---|---|
| access, ss_hot | 0.536 ns | 0.541 ns | at most 3 ns |
| access, ss_cold | 0.516 ns | 0.508 ns | at most 3 ns |
| energy ratio, worst tt point | 0.720 at 1.98 V, 125 C | 0.589 at 1.62 V, 125 C | at most 0.6 |
| swing at SE on a read 1, ss_hot | 273.0 mV | 208.7 mV | |
| HI - RBL at SE on a read 0, ss_hot | -2.9 mV | 0.5 mV | |
| restore_mv, ss_hot and ss_cold | 2.00 and 5.28 mV | 2.13 and 5.97 mV | |

With the MiM block, four switch copies, HI's dummy switch and HI's capacitor over RBL (`signoff run` of both
configurations in the CI run of commit 291188a):

| figure | col16 | col32 | limit |
|---|---|---|---|
| access, ss_hot | 0.675 ns | 0.649 ns | at most 3 ns |
| access, ss_cold | 0.645 ns | 0.611 ns | at most 3 ns |
| energy ratio, worst tt point | 0.614 at 1.62 V, 125 C | 0.564 at 1.62 V, 125 C | at most 0.6 |
| swing at SE on a read 1, ss_hot | 228.9 mV | 177.9 mV | |
| HI - RBL at SE on a read 0, ss_hot | -7.1 mV | 3.4 mV | |
| restore_mv, ss_hot and ss_cold | 0.95 and 2.38 mV | 0.67 and 1.32 mV | |

The restore loop now runs at both temperature edges (design review H5); the extracted col16 column is still
left 2.38 mV short at ss_cold, 0.38 mV over the sizer's 2 mV, and every read there is right.

Every read was right. The restore at ss_cold grew by about 1 mV and col32's at ss_hot passed 2 mV, which
finding H5 now covers.

With the latch sized on the column's loads at both supply edges (pass devices 2.0/0.15 um and NMOS pair
1.5/0.5 um in col16, pass devices 0.84/0.15 um and NMOS pair 1.0/0.35 um in col32, doc/sense-latch.md), the
sign-off runs of runs/signoff-latch-supply.md:

| figure | col16 | col32 | limit |
|---|---|---|---|
| access, ss_hot | 0.491 ns | 0.596 ns | at most 3 ns |
| access, ss_cold | 0.452 ns | 0.548 ns | at most 3 ns |
| energy ratio, worst tt point | 0.603 at 1.62 V, 125 C | 0.567 at 1.62 V, 125 C | at most 0.6 |
| swing at SE on a read 1, ss_hot | 131.7 mV | 178.3 mV | |
| HI - RBL at SE on a read 0, ss_hot | -5.8 mV | 3.4 mV | |
| restore_mv, ss_hot and ss_cold | 0.62 and 0.94 mV | 1.23 and 2.17 mV | |

Every read was right. col32's restore is left 2.17 mV short at ss_cold, which finding H5 covers.
