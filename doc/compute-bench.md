# Compute bench

The compute bench measures the specification's four compute rows (compute_step, compute_step_mismatch,
compute_inl and compute_inl_mismatch) on the extracted zs_column. In compute mode CMODE ties the MiM to RBL,
eight read wordlines rise together for t_c, and RBL falls one step for each raised cell that holds 1
(doc/mim-load.md). The bench is written by `khurel benches` into build/NAME/benches/compute.spice from the
sequence in src/khurel/compute_sequence.py, and `khurel.measure.compute` reads each run. You run it on its own
with `signoff sim signoff/NAME.toml compute`. In the CI run of commit 5c0e030 its 87 runs took 916 s (col16)
and 1759 s (col32) of one core, summed over the runs.

## Rows and sequence

Sixteen rows of the column take part. The measured set is eight rows spread over the column (rows 0, 2, ...,
14 of col16 and rows 0, 4, ..., 28 of col32), and the history set is the row after each of them (rows 1, 3,
..., 15 and 2, 6, ..., 30). In col32 the other sixteen rows hold 1 with their wordlines off, the leakage
worst case for a falling RBL.

| step | what the bench does |
|---|---|
| power-up | the MiM's top plate starts at 0 V (`.ic`, design review R2), CMODE is high from the start, and PRE_N is low for a whole MiM precharge (t_cpre) before the first cycle; the first compute after power-up is not valid, because the MiM starts discharged, so one compute cycle must be spent before the first count |
| history | the eight history rows, all holding 1, rise for t_c, so that RBL and the MiM fall to the count-8 level before the precharge that the measured compute follows; the first history cycle is the compute cycle spent after power-up |
| measured count k | the eight measured rows rise for t_c, k of them holding 1; RBL is sampled t_csample after the wordlines fall, where the comparators will fire |
| write | after each measured count but the last, the next measured row is written to 1 through D and WE |

A run therefore holds nine history computes, nine measured computes (counts 0 to 8) and eight writes, and is
one mismatch sample. Every control input comes from an inverter on VDRV as in the read bench, each wordline
from its own inverter, and every time comes from the sizing record: t_c, t_cpre and t_csample from the MiM
load's record, t_gap, t_sense and the write times from the read column's. In a compute cycle PRE_N rises, the
wordlines rise t_gap later and fall t_c after that, RBL is sampled t_csample after their fall, and PRE_N falls
t_sense after the sample, the time that the read latch takes to decide, which the comparators are given too.
The read latch's SE stays low.

The cells start in the state that the sequence needs (measured rows 0, the others 1) through `.ic` on Q and
QB. An earlier version wrote them at the start, with every write wordline raised and D at 1, but eight cells
written at once through the one write driver did not flip, and the measure found every history cell at 0.

## Measure

`khurel.measure.compute` reads the run log's `compute_` lines and the waveform compute.dat:

- `compute_level FILE COUNT T_SAMPLE`: RBL at the sample of each measured count, where PRE_N must be high (a
  sample in the precharge means the log's times do not match the waveform, and the run is void);
- `compute_state FILE CYCLE ROW BIT T_CHECK`: Q of every raised cell at the end of each compute's precharge
  against the bit that the sequence wrote. A raised cell that flipped voids the run, which then fails its
  rows (architecture, section 2.2).

You can run it by hand on a run folder with `env PYTHONPATH=src python3 -m khurel.measure.compute FOLDER`.
It prints `step_min_mv`, the least of the eight steps V(k-1) - V(k), and `inl_lsb`, the largest distance of a
level from the line through V(0) and V(8) in units of (V(0) - V(8)) / 8, as section 3 of the architecture
defines them, and beside them `drop_mv` and `level0_v`. Levels that rise from count 0 to count 8 are a
swapped sense and void the run, and so do fewer levels than the sequence holds. tests/test_measure_compute.py
holds the hand-made cases.

## Sample time

RBL and the MiM part during the pulse, because the switch carries the cells' current, and they share their
charge again after it. At 1.62 V both devices of the transmission gate conduct weakly where the two nodes
meet near mid-supply, so the sharing is slow at the cold corners. On the extracted col16 column at sf_cold
with t_csample 0.5 ns, the count-8 level still rose by 49 mV after the sample, and the INL read 0.48 LSB
against 0.30 LSB once settled (signoff sim of the compute bench, sources of this issue before the change).
compute_sample_ns is therefore 1.5 ns, and the sizer's level prediction now follows RBL through the switch
for t_csample after the pulse instead of taking the shared level (src/khurel/predict/compute.py), and counts
the current that each raised cell holding 0 drives into RBL once RBL falls below its QB.

## Results

`signoff run` of both configurations in the CI run of commit 3be88f4 on six cores (runs/ci-time.md),
extracted zs_column:

| row | col16 | col32 | limit |
|---|---|---|---|
| compute_step, least of 7 corners | 32.78 mV at ss_hot | 31.85 mV at ss_hot | at least 30 mV |
| compute_step_mismatch, least of 80 samples at tt, 1.62 V | 36.92 mV at 125 C | 38.00 mV at 125 C | at least 30 mV |
| compute_inl, greatest of 7 corners | 0.212 LSB at ff_cold | 0.123 LSB at sf_cold | at most 0.5 LSB |
| compute_inl_mismatch, greatest of 80 samples | 0.313 LSB at -40 C | 0.310 LSB at 125 C | at most 0.5 LSB |

No raised cell flipped in any run, and count 0, measured after a count-8 history cycle, lay above the supply
at every corner (1.637 to 1.644 V at 1.62 V). The least step runs from 32.78 to 110.40 mV over the corners of
col16 and from 31.85 to 70.98 mV over those of col32; runs/crossings-col16.md has the twenty crossings, where
the least step and the greatest INL lie at ss_hot's and ff_cold's points.

The sizer predicts a least step of 40.0 mV at ss, 1.62 V, 125 C, 22.1 and 25.6 percent over the extracted
column's 32.78 and 31.85 mV there. Across the corners the prediction lies 21.5 to 38.9 percent over the
extracted column's least step, and 25.2 (col16) and 30.7 percent (col32) under it at sf_cold, where the
predicted settling through the switch is slower than ngspice's (runs/accuracy-col16.md, runs/accuracy-col32.md,
pending item khurel:accuracy:step). col32's least step at ss_hot therefore keeps only 1.85 mV of the 10 mV
margin that the sizer holds on its prediction.
