# Read energy budget

The specification holds the energy of a read 0 to at most 0.6 of the energy of a read 1, at tt, over the
supply and temperature box of each configuration. A read's energy is one whole cycle of the read bench,
the precharge that restores RBL included: VDD times VDD's charge, plus VDRV times the charge that the
drivers deliver into PRE_N, SE and the read row's RWL (doc/read-column.md). A zero-sensitive column earns
its ratio from the bitline, because a read 1 discharges RBL and a read 0 leaves it precharged. Everything
that both reads spend (the latch's decision, the control inputs, leakage) pushes the ratio towards 1.

## Measured ratios

The extracted column was run with `signoff sim signoff/NAME.toml read` on the build of commit 25dcd9b.
Beside each figure stands the sizer's prediction on the schematic netlists (designs/NAME/sizing.json,
`column.predicted.energy`).

| configuration, point | read 0 (fJ) | read 1 (fJ) | ratio | sizer | ratio, VDD alone | ratio, all of VDRV |
|---|---|---|---|---|---|---|
| col16, 1.62 V, -40 C | 102.3 | 160.9 | 0.636 | 0.610 | 0.494 | 0.651 |
| col16, 1.62 V, 125 C | 117.3 | 169.2 | 0.693 | 0.663 | 0.577 | 0.710 |
| col16, 1.98 V, -40 C | 162.1 | 243.7 | 0.665 | 0.631 | 0.538 | 0.681 |
| col16, 1.98 V, 125 C | 186.0 | 257.6 | **0.722** | 0.688 | 0.621 | 0.736 |
| col32, 1.62 V, -40 C | 98.3 | 193.5 | 0.508 | 0.482 | 0.361 | 0.526 |
| col32, 1.62 V, 125 C | 110.4 | 187.6 | 0.588 | 0.558 | 0.453 | 0.615 |

col32 meets the row and col16 misses it at every point. The sizer reads 0.026 to 0.034 under the
extraction, inside the 0.04 by which it aims under the limit. Part of the gap is wire inside zs_sense
(1.8 fF on its tail and 0.6 fF on the foot of its equal-input path), which the sizer's netlists do not
carry.

## Where a read's energy goes

The split below is taken at the worst point of each configuration. The pin figures and the column total are
the bench's own. Within VDD's share, RBL's and HI's restore are estimated as C x dV x VDD, with C from an AC
run of the extracted column (col16 RBL 30.7 fF and HI 33.4 fF, col32 RBL 49.2 fF and HI 53.1 fF) and dV
the node's lowest level before the precharge restores it. The rest of VDD's share is the latch, the output
inverter and leakage, which the bench does not separate. The idle current before each read, 0.2 to 0.6 uA,
puts leakage at 1 to 3 fJ a cycle.

| part (fJ) | col16 read 0 | col16 read 1 | col32 read 0 | col32 read 1 |
|---|---|---|---|---|
| RBL restore | 2.5 | 122.8 | 1.4 | 93.4 |
| HI restore | 19.4 | 4.9 | 14.5 | 3.1 |
| latch, inverter and leakage | 92.1 | 55.8 | 47.2 | 42.9 |
| PRE_N | 21.3 | 21.5 | 17.6 | 17.7 |
| SE | 44.9 | 45.1 | 25.7 | 25.7 |
| RWL | 5.8 | 7.5 | 4.1 | 4.9 |
| total | 186.0 | 257.6 | 110.4 | 187.6 |

col16 is at tt, 1.98 V, 125 C and col32 at tt, 1.62 V, 125 C. HI drops on a read 0 because SA_OUT, which
fell to 0 V, shares its charge with HI when SE falls. RBL does not fall as far on a read 1 in col32 (to
0.45 V), because its wordline falls at 949 ps.

The latch costs a read 0 more than a read 1 in col16 (92.1 against 55.8 fJ). On a read 1, SA_OUTB has
already followed RBL down through the pass device when SE rises, so the decision is short. On a read 0
both nodes start at the supply with only the latch's bias and HI - RBL between them, and the tail pulls
both down together before SA_OUT wins. In the sizer's schematic runs of commit 35a6f6e at the four tt points
of col16, SA_OUTB fell to 0.95 to 1.09 V on a read 0 before it rose back.

SE carries the gates of the two pass devices, the tail and the equal-input foot (0.42/1.0 um in col16),
plus 2.9 fF of wire, so it costs both reads 45 fJ at 1.98 V.

HI - RBL at SE on a read 0 was -3.0 to -7.0 mV at the four tt points of col16 and -3.7 mV at ss_hot. In
col32 it was -0.8 and +0.9 mV at tt and -0.2 mV at ss_hot. RBL takes the RWL edge and HI does not, which
pushes the latch towards 0, and every read 0 was read right.

## Ratio against the wordline pulse and the latch size

`make NAME=col16 energy` runs the read bench on the schematic at every tt point for the sized column and for
one change at a time, and writes build/NAME/energy-study.md, which you find committed as
runs/energy-study-NAME.md (run on the build of commit 25dcd9b). Its worst ratios:

| variant | col16 | col32 |
|---|---|---|
| sized (col16 held to the precharge, col32 949 ps) | 0.688 | 0.558 |
| wordline cut at SE | 0.879 | 0.797 |
| wordline at the middle of t_se and the held pulse | 0.699 | 0.588 |
| precharge one grid step narrower | 0.684 | 0.551 |
| HI's capacitor at the grid's largest (5/1 um) | 0.668 | already sized so |
| sense time 0.5 ns | 0.683 | 0.570 |
| latch cross-coupled NMOS 0.84/0.5 um | 0.636 | 0.513 |
| latch at the grid's least (NMOS pair, tail and pass devices) | 0.532 | 0.429 |

A longer wordline raises the read-1 energy (col16 at 1.98 V, 125 C: 198.9 fJ cut at SE, 246.1 fJ at 782 ps,
249.9 fJ held) and leaves the read-0 energy where it is, so the held pulse gives the least ratio.

## The three attempts on col16

1. Wordline pulse. The sizer's bisection starts from the pulse held to the precharge, which gives the least
   ratio, 0.688 on the schematic and 0.722 on the extraction. No pulse reaches the target.
2. Shared parts. HI's capacitor at the grid's largest lowers the ratio by 0.020 on the schematic, because a
   heavier HI sits further below RBL at SE and the latch leaves the equal-input state sooner. A precharge
   one step narrower (1.0 um) lowers it by 0.004, but it leaves RBL 12.9 mV short after a read 1 at ss,
   1.62 V, 125 C, and a sense time of 0.5 ns by 0.005. Each gain is a small part of the 0.12 gap.
3. Latch size. Only a latch well under the sized one reaches 0.6: the grid's least gives 0.532, but its
   0.42/0.15 um pairs alone have a threshold sigma of about 84 mV (design review P1). A cross-coupled pair
   of 0.84/0.5 um gives 0.636 and was not run on the trip bench. The latch search rejected every smaller
   latch that it tried, because it missed the trip window (margins of -124, -17 and -7.4 mV for
   cross-coupled pairs of 0.84/0.25, 0.84/0.35 and 1.0/0.35 um, in the steps of `sense` in
   designs/col16/sizing.json).

Those attempts ran on the latch sized on the old trip bench (13.5 fF on each input). Sized on the column's
own loads and drivers, at both supply edges (doc/sense-latch.md), the col16 latch has an NMOS pair of
1.5/0.5 um and pass devices of 2.0/0.15 um, and the extracted ratio is 0.603 at tt, 1.62 V, 125 C (0.519 to
0.603 at the four tt points, the sign-off run of runs/signoff-latch-supply.md). read0_energy_ratio of col16
therefore stays on signoff/pending as missed, with 0.603. The latch's share, and above all its read-0 decision, has to shrink
while the latch still meets the trip window. The latch search takes the first latch that meets the window,
without weighing its energy (design review L1).
