# Pattern test

The march bench writes and reads the extracted zs_column through its own ports only. Data enters at D and WE
through the write driver (doc/write-driver.md), and leaves at DOUT through the read latch and output inverter
(doc/read-column.md). It writes every cell of the tested rows to both states, each write against the state
that the cell held, reads each state back, and checks that a cell holds while its write wordline is raised
with WE low. The specification's row pattern_test holds the count
of wrong reads, `march.errors`, to 0 at all seven named corners.

## Sequence

The bench runs March C- and then a half-select pass. In the list below, up runs from row 0 to the last
tested row and down runs the other way.

| element | order | operations on each row |
|---|---|---|
| M0 | up | write 0 |
| M1 | up | read 0, write 1 |
| M2 | up | read 1, write 0 |
| M3 | down | read 0, write 1 |
| M4 | down | read 1, write 0 |
| M5 | up | read 0 |
| half-select, write | up | write the row's own bit, 0 on even rows and 1 on odd rows |
| half-select, pulse | up | raise WWL with WE low and D at the opposite bit |
| half-select, read | up | read the row's own bit |

Before M0 every row is written to 1 with all write wordlines raised at once, so that M0 must flip every cell.
A write cycle sets D and WE, raises the row's WWL t_wset_ns later for t_write_ns, drops WE 0.1 ns after WWL
falls and leaves t_wrec_ns before the next cycle. A half-select pulse has the same timing with WE held low. A
read cycle is the read bench's own (t_gap_ns, t_se_ns, t_rwl_ns, t_sense_ns and t_pre_ns). Every time comes
from the sizing record (build/NAME/sizing.json), and every control input comes from an inverter on VDRV, as
in the read bench. DOUT is sampled as SE starts to fall, and a read is right when DOUT lies on the expected
side of half the supply.

| configuration | tested rows | cycles | reads | transient |
|---|---|---|---|---|
| col16 | every row, 0 to 15 | 208 | 96 | 488 ns |
| col32 | 0 to 3 and 28 to 31, as the specification allows | 104 | 48 | 254 ns |

The configuration key `march_end_rows` sets how many rows at each end of the column are tested: 8 in col16,
so that every row is, and 4 in col32.

## Measurement

`python3 -m khurel.measure.march FOLDER` reads run.log and march.dat of one run and prints:

| figure | meaning |
|---|---|
| `errors` | reads whose DOUT differs from the expected bit |
| `reads` | reads found in the data |
| `errors_march` | of the errors, those in March C- |
| `errors_half_select` | of the errors, those of the half-select pass |

The bench echoes the number of reads that its sequence holds. A run in which fewer reads are found, because
the transient stopped short or a line is missing, is void and fails its row, as does a log whose sample
times find SE low.

## Simulation

The deck runs ngspice with the KLU solver and a 50 ps largest step. On the extracted col16 column at ss,
1.62 V, -40 C, one run took 58 s on one core. The same run at a 5 ps step took 4 min 19 s and gave the same
DOUT within 0.2 mV at every sample, and the default solver at 50 ps had reached 225 ns of the 488 ns after
90 s. One col32 run took 1 min 31 s at fs_hot. These runs were made on the build of commit 703a98c, while
other simulations shared the machine. runs/ci-time.md has the bench's share of CI.

## Results

Pattern test on the extracted zs_column at the seven named corners, each with `signoff sim
signoff/NAME.toml march --corner CORNER --samples 0`, on the build of commit 703a98c with the march deck that
commit c2b31cc generates (for col32 the same deck but for the order of two source lines and one comment):

| corner | col16 errors (reads) | col32 errors (reads) |
|---|---|---|
| tt | 0 (96) | 0 (48) |
| ss_hot | 0 (96) | 0 (48) |
| ss_cold | 0 (96) | 0 (48) |
| ff_hot | 0 (96) | 0 (48) |
| ff_cold | 0 (96) | 0 (48) |
| sf_cold | 0 (96) | 0 (48) |
| fs_hot | 0 (96) | 0 (48) |

runs/crossings-col16.md has the bench at the twenty crossings of the supply and temperature box.
