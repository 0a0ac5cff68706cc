# Sense latch

zs_sense is the DZS latch of the read path. It is a latch with isolated inputs (seven devices) and three
added NMOS that pull OUT low when its inputs are equal, so a read 0, which leaves RBL at the precharge level
beside HI, resolves as 0. The foot of the added path is gated by EQ. The read latch ties EQ to SE, and the
compute comparators will tie it to VSS, so that the same template serves both (`Design review of the plan`,
R1).

| device | drain, gate, source | size keys | role |
|---|---|---|---|
| MPI, MPIB | OUT, SE, INP and OUTB, SE, INN | pass_w_um, pass_l_um | PMOS that let OUT and OUTB follow INP and INN until SE rises |
| MP1, MP2 | OUT, OUTB, VDD and OUTB, OUT, VDD | pp_w_um, pp_l_um | cross-coupled PMOS pair |
| MN1, MN2 | OUT, OUTB, TAIL and OUTB, OUT, TAIL | np_w_um, np_l_um | cross-coupled NMOS pair |
| MNT | TAIL, SE, VSS | tail_w_um, tail_l_um | tail, as wide as the NMOS pair |
| MND | OUT, OUTB, X | dzs_w_um, dzs_l_um | pulls OUT low while OUTB is high |
| MNM | OUTB, VSS, X | dzs_w_um, dzs_l_um | held off, gives OUTB the drain that MND gives OUT |
| MNF | X, EQ, VSS | foot_w_um, foot_l_um | foot of the equal-input path, as wide as MND |

| port | direction | use |
|---|---|---|
| INP | in | HI in a read, a ladder tap in compute |
| INN | in | RBL |
| SE | in | fires the latch |
| EQ | in | SE in a read, VSS in compute |
| OUT, OUTB | out | OUT = 1 when INN lies below INP by more than the bias |
| VDD, VSS | inout | supply |

MND's gate is on OUTB, which follows RBL through MPIB before SE, so no node of the equal-input path floats
before SE. X is tied to OUT through MND until the foot turns on (`Design review of the plan`, H2).

## Trip bench

The trip bench (build/NAME/benches/trip.spice) gives `trip.swing_needed_mv`, the least INP - INN at which
the latch resolves OUT = 1 in one mismatch sample. It drives and loads the latch as zs_column does. INP and
INN carry the column's load on HI and RBL beyond the latch and its precharge pair (`c_hi_ff`, `c_rbl_ff` in
the record's bench), are precharged by the column's own pair (`pre_w_um`, `pre_l_um`) and released. PRE_N and
SE come through inverters like the read bench's control drivers (1.0/0.15 um NMOS, 2.0/0.15 um PMOS) fed by
20 ps edges, and SE, OUT and OUTB carry the wire capacitance of Magic's extraction of zs_column. OUTB
drives the column's output inverter, which drives a minimum inverter, and OUT its dummy. One input is then
lowered at the sized cell's read current (the greatest of tt, lowest supply, both temperature edges), INN for a
positive swing and INP for a negative one, and SE (with EQ) fires at the end of that ramp. The kickback of SE
and PRE_N and the lag of OUTB behind INN are therefore inside the figure (H1, L2).

The column's load is taken at tt, the lowest supply and the nominal temperature, from the column's own
capacitance deck with the latch and the precharge pair left out and SA_OUT and SA_OUTB held at VDD
(src/khurel/column_sizing.py, `trip_side`).

Within one sample the bench bisects the swing from -150 to +300 mV ten times (0.44 mV) with `alterparam` and
`reset`, and runs the least passing swing again. Each run prints a `trip_step` line, and
khurel.measure.trip reads them. The bench reads OUT and OUTB 1.5 ns after the latest SE, and runs a step
whose outputs lie less than a tenth of the higher one apart there again, read 8 ns after SE. The measure takes
a step's decision from the sign of OUT - OUTB, and it fails the run when the outputs still lie less than a
tenth of the higher one apart, when the steps are not a bisection that narrowed, or when the decisions
contradict each other. read1_swing_needed holds the
mean plus 3 sigma of 40 samples to at most 150 mV, and read0_equal_inputs the mean less 3 sigma to at least 0.

## Sizing

`make size` sizes the latch after the bitcell and the write driver, on the trip bench itself, in ngspice with
the kit's models at tt, the lowest supply and both temperature edges (the conditions of the two trip rows). The
bias is the nominal swing needed. The bench's column side comes from the column's first sizes, its precharge
from the tables and HI's capacitor settled on its loads, with the least latch standing in. Once the read column
and the MiM load are sized around the latch, the latch's nominal bias is run again on the sized column's own
loads and held with the searched sigma against the window; a latch that misses it there is searched again on
those loads, at most three times.

The offset sigma is Pelgrom's: each device's threshold is shifted by its own sigma either way, that sigma
being the tables' pair sigma at its own width and length over the square root of 2, and the slopes of the
swing needed add in quadrature. The cross-coupled pairs and the pass devices are thus
referred to the input through the latch itself. MNM is left out, because a device held off moves nothing.

The latch meets its window when, at both temperatures, sigma is at most `sizing.sense_sigma_mv` (20 mV) and
the bias less and plus 3 sigma lies inside 0 to 150 mV. The predicted sigma is widened by 1.22 for that check,
the most that a sigma estimated from the rows' 40 samples reads over the true one (97.5 percent), so a true
spread inside the window is not lost to an unlucky set of samples (R8).

The search starts from the grid's least devices, with the NMOS pair at the least size of its ladder whose own
pair sigma is at most 20 mV. Each step does this:

1. The foot's length is tuned over the grid's lengths to bring the bias nearest the middle of the window,
   among the lengths at which the equal-input path sets at least half the bias at both conditions. The
   path's part is the bias less the bias with EQ held at VSS. The rest of the bias comes from the kick of SE
   and the unequal loads of the latch's nodes, which the layout's wiring and the slow corners erode. A
   shorter foot raises the bias, so the lengths are run from the longest, two at a time, until one meets the
   path's share with the bias at or over the middle at both conditions.
2. When no length brings it within 15 mV of the middle, the pass devices widen (the outputs lag the inputs
   less, which lowers the part that the path does not set) or MND and the foot widen (a stronger pull-down),
   whichever centres the bias better.
3. Otherwise the offset sigma is computed. When the window is not met, the group whose devices add most to
   sigma grows: the NMOS pair, MND with MNM, or the pass devices along the ladder of grid sizes at about the
   least device's W/L, and the PMOS pair in width alone.

A PMOS pair longer than the minimum left the latch near its metastable point for over 2 ns at tt, 1.62 V,
-40 C, so the pair only widens. The search stops after 12 steps. It walks from small to large and takes the
first latch that meets the window, so it does not prove that latch the least in energy. The decision energy
in the record counts the gate capacitance that SE and EQ drive and the heavier output's, from the tables,
because the tables hold no junction capacitance, so it ranks sizes but understates the energy.

A search is saved with a digest of its inputs (configuration, specification, tables, bench and sources) in
build/NAME/sense/search.json and read back when none of them changed, so that a planted fault of the bitcell
does not repeat it.

## Results

Sizes and predictions from `make size` (designs/NAME/sizing.json under `sense`), in um:

| group | col16 | col32 |
|---|---|---|
| pass (MPI, MPIB) | 1.5/0.15 | 1.0/0.15 |
| PMOS pair | 0.42/0.15 | 0.42/0.15 |
| NMOS pair | 0.84/0.35 | 1.0/0.35 |
| tail | 0.84/0.15 | 1.0/0.15 |
| MND, MNM | 0.42/0.15 | 0.42/0.15 |
| foot | 0.42/0.5 | 0.42/0.5 |
| bench: HI and RBL load beyond the latch, read current | 74.6 fF, 52.1 fF, 87.2 uA | 74.6 fF, 70.8 fF, 87.2 uA |
| predicted bias at -40 / 125 C, on the sized column | 76.8 / 83.7 mV | 68.9 / 73.7 mV |
| of which with EQ at VSS, on the search's bench | 23.0 / 27.6 mV | 30.3 / 33.2 mV |
| predicted sigma at -40 / 125 C | 17.2 / 16.7 mV | 16.6 / 15.7 mV |
| decision energy, gate capacitance only | 24.6 fJ | 23.2 fJ |

The two trip rows on the extracted latch, from the sign-off runs of
runs/signoff-read-mismatch.md, 40 samples at tt, 1.62 V, -40 and 125 C:

| row | col16 | col32 | limit |
|---|---|---|---|
| read1_swing_needed, mean + 3 sigma | 139.6 mV at 125 C (mean 81.5, sigma 19.4) | 131.4 mV at 125 C (mean 83.1, sigma 16.1) | at most 150 mV |
| read0_equal_inputs, mean - 3 sigma | 17.3 mV at -40 C (mean 75.6, sigma 19.4) | 29.4 mV at -40 C (mean 79.7, sigma 16.8) | at least 0 mV |

The extracted mean lies within 1.2 mV of the sizer's bias on the schematic in col16 (75.6 against 76.8 mV at
-40 C), now that the bench carries the column's loads, drivers and the wire of SE, OUT and OUTB, and 10.8 mV
over it in col32 (79.7 against 68.9 mV). The sigma of the 40 samples lies over the prediction in col16 (19.4
against 17.2 mV), within the 1.22 that 40 samples allow, and within 2 percent of it in col32.

A step of the bisection within a fraction of a mV of the trip can leave the latch undecided for long: in one
col32 sample at tt, 1.62 V, -40 C the outputs stood at 0.708 and 0.709 V 3 ns after SE. Such a step is run
again and read 8 ns after SE, where that sample had decided. With the first reading at 1.5 ns instead of 3 ns,
the latch searches of both configurations gave the same records and the trip rows the same figures (commit
4d9664c).

On the column itself, the misread bench reads every bit right in 40 samples of the extracted col16 column at
ss_cold (the read_mismatch row), and at sf_cold and at tt, 1.62 V, -40 C outside CI. The extracted col32
column, which has no such row, reads a 0 wrong in 2 of 40 samples at ss_cold (doc/read-column.md, HI's
capacitor).

The fault sa_no_equal_pulldown (tests/faults/sa_no_equal_pulldown.patch) removes MND, MNM and MNF from the
schematic template and the layout proc alike. signoff catches it by read0_equal_inputs: -44.4 mV at tt,
1.62 V, -40 C.

The accuracy of the predicted sigma against 300 samples is in runs/accuracy-offset.md, and the trip bench at
the crossings of the box in runs/crossings-col16.md.
