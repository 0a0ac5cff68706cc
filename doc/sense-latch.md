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
contradict each other. read1_swing_needed holds the mean plus 3 sigma of 40 samples to at most 150 mV, and
read0_equal_inputs the mean less 3 sigma to at least 0, at tt and both temperature edges, at 1.62 and 1.98 V in
col16 and at 1.62 V in col32.

## Sizing

When you run `make size`, it sizes the latch after the bitcell and the write driver, on the trip bench itself,
in ngspice with the kit's models at tt, both supply edges and both temperature edges, where the specification
binds the two trip figures: four conditions in col16 (1.62 and 1.98 V, -40 and 125 C), whose trip rows judge
all four, and two in col32, whose supply is 1.62 V alone. The latch's bias rises with the supply, so the
window has to hold at both supply edges. The bench's read current stays that of the lowest supply. The bias is
the nominal swing needed. The bench's column side comes from the column's first sizes, its precharge from the
tables and HI's capacitor settled on its loads, with the least latch standing in. Once the read column and the
MiM load are sized around the latch, the latch's nominal bias is run again on the sized column's own loads and
held with the searched sigma against the window; a latch that misses it there is searched again on those
loads, at most three times.

The offset sigma is Pelgrom's: each device's threshold is shifted by its own sigma either way, that sigma
being the tables' pair sigma at its own width and length over the square root of 2, and the slopes of the
swing needed add in quadrature. The cross-coupled pairs and the pass devices are thus
referred to the input through the latch itself. MNM is left out, because a device held off moves nothing.

The latch meets its window when, at every condition, sigma is at most `sizing.sense_sigma_mv` (20 mV) and
the bias less and plus 3 sigma lies inside 0 to 150 mV. The predicted sigma is widened by 1.22 for that check,
the most that a sigma estimated from the rows' 40 samples reads over the true one (97.5 percent), so a true
spread inside the window is not lost to an unlucky set of samples (R8).

The search starts from the grid's least devices, with the NMOS pair at the least size of its ladder whose own
pair sigma is at most 20 mV. Each step does this:

1. The foot's length is tuned over the grid's lengths to bring the bias at its farthest condition nearest
   the middle of the window, among the lengths at which the equal-input path sets at least half the bias at
   every condition. The path's part is the bias less the bias with EQ held at VSS. The rest of the bias
   comes from the kick of SE and the unequal loads of the latch's nodes, which the layout's wiring and the
   slow corners erode. A shorter foot raises the bias, so the lengths are run from the longest, two at a
   time, until one meets the path's share with the middle of its biases (halfway between the least and the
   greatest) at or over the middle of the window.
2. When no length brings the middle of the biases within 15 mV of the middle of the window, the pass
   devices widen (the outputs lag the inputs less, which lowers the part that the path does not set), MND
   and the foot widen (a stronger pull-down), or the NMOS pair grows along its ladder, whichever centres the
   biases best. The span of the biases, which the supply sets, is left to the window check: the wider it
   is, the smaller sigma has to be.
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
| pass (MPI, MPIB) | 2.0/0.15 | 0.84/0.15 |
| PMOS pair | 0.42/0.15 | 0.42/0.15 |
| NMOS pair | 1.5/0.5 | 1.0/0.35 |
| tail | 1.5/0.15 | 1.0/0.15 |
| MND, MNM | 0.42/0.15 | 0.42/0.15 |
| foot | 0.42/0.5 | 0.42/0.5 |
| bench: HI and RBL load beyond the latch, read current | 74.6 fF, 52.1 fF, 87.2 uA | 74.6 fF, 70.8 fF, 87.2 uA |
| predicted bias at 1.62 V, -40 / 125 C, on the sized column | 52.2 / 60.9 mV | 74.0 / 78.5 mV |
| predicted bias at 1.98 V, -40 / 125 C | 79.5 / 83.1 mV | (1.62 V alone) |
| of which with EQ at VSS at 1.62 V and at 1.98 V, on the search's bench | 24.9 / 29.3 and 34.5 / 36.2 mV | 33.9 / 36.8 mV |
| predicted sigma, least and greatest of the conditions | 11.2 to 11.5 mV | 16.5 to 17.4 mV |
| decision energy, gate capacitance only | 38.2 fJ | 22.2 fJ |

The col16 search took nine steps from the least latch (the steps of `sense` in designs/col16/sizing.json):
the NMOS pair grew three times, twice to centre the biases and once to cut sigma, and the pass devices five
times. Between 1.62 and 1.98 V the predicted bias rises by 27.3 mV at -40 C and 22.2 mV at 125 C, and with a
sigma of 11.2 to 11.5 mV the window holds at all four conditions.

The two trip rows on the extracted latch, from the sign-off runs of runs/signoff-latch-supply.md, 40 samples
at tt, -40 and 125 C, at 1.62 and 1.98 V in col16 and at 1.62 V in col32, are given below. You find each run's
command in that file.

| row | col16 | col32 | limit |
|---|---|---|---|
| read1_swing_needed, mean + 3 sigma | 110.9 mV at 1.98 V, 125 C (mean 79.7, sigma 10.4) | 138.2 mV at 125 C (mean 88.1, sigma 16.7) | at most 150 mV |
| read0_equal_inputs, mean - 3 sigma | 18.9 mV at 1.62 V, -40 C (mean 49.8, sigma 10.3) | 32.6 mV at -40 C (mean 85.2, sigma 17.6) | at least 0 mV |

The extracted mean lies 2.4 to 3.4 mV under the sizer's bias on the schematic in col16 (49.8 against
52.2 mV at 1.62 V, -40 C, and 79.7 against 83.1 mV at 1.98 V, 125 C), and 9.6 to 11.2 mV over it in col32
(85.2 against 74.0 mV at -40 C). The sigma of the 40 samples lies 7 to 10 percent under the prediction in
col16 (10.3 to 10.5 against 11.2 to 11.5 mV) and within 1.1 percent of it in col32.

A step of the bisection within a fraction of a mV of the trip can leave the latch undecided for long: in one
col32 sample at tt, 1.62 V, -40 C the outputs stood at 0.708 and 0.709 V 3 ns after SE. Such a step is run
again and read 8 ns after SE, where that sample had decided. With the first reading at 1.5 ns instead of 3 ns,
the latch searches of both configurations gave the same records and the trip rows the same figures (commit
4d9664c).

On the column itself, the misread bench reads every bit right in 40 samples of the extracted col16 column at
ss_cold (the read_mismatch row), and at sf_cold and at tt, 1.62 V, -40 C outside CI
(runs/signoff-latch-supply.md). The extracted col32 column, which has no such row, reads a 0 wrong in 2 of
40 samples at ss_cold (doc/read-column.md, HI's capacitor).

The fault sa_no_equal_pulldown (tests/faults/sa_no_equal_pulldown.patch) removes MND, MNM and MNF from the
schematic template and the layout proc alike. signoff catches it by read0_equal_inputs: -12.6 mV at tt,
1.62 V, -40 C (runs/signoff-latch-supply.md).

The accuracy of the predicted sigma against 300 samples is in runs/accuracy-offset.md, and the trip bench at
the crossings of the box in runs/crossings-col16.md.
