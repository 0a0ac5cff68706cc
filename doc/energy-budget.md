# Read energy budget

The specification holds the energy of a read 0 to at most 0.6 of the energy of a read 1, at tt, over the
supply and temperature box of each configuration. A read's energy is one whole cycle of the read bench,
the precharge that restores RBL included: VDD times VDD's charge, plus VDRV times the charge that the
drivers deliver into PRE_N, SE and the read row's RWL (doc/read-column.md). A zero-sensitive column earns
its ratio from the bitline, because a read 1 discharges RBL and a read 0 leaves it precharged. Everything
that both reads spend (the latch's decision, the control inputs, leakage) pushes the ratio towards 1.

## Measured ratios

The extracted column was run with `signoff sim signoff/NAME.toml read` on the build of commit 35a6f6e.
Beside each figure stands the sizer's prediction on the schematic netlists (designs/NAME/sizing.json,
`column.predicted.energy`).

| configuration, point | read 0 (fJ) | read 1 (fJ) | ratio | sizer | ratio, VDD alone | ratio, all of VDRV |
|---|---|---|---|---|---|---|
| col16, 1.62 V, -40 C | 100.9 | 159.5 | 0.633 | 0.609 | 0.488 | 0.647 |
| col16, 1.62 V, 125 C | 114.0 | 169.2 | 0.674 | 0.651 | 0.550 | 0.690 |
| col16, 1.98 V, -40 C | 160.9 | 243.9 | 0.660 | 0.628 | 0.530 | 0.674 |
| col16, 1.98 V, 125 C | 183.5 | 258.1 | **0.711** | 0.681 | 0.606 | 0.723 |
| col32, 1.62 V, -40 C | 97.5 | 187.9 | 0.519 | 0.494 | 0.370 | 0.533 |
| col32, 1.62 V, 125 C | 108.7 | 183.4 | 0.593 | 0.566 | 0.454 | 0.615 |

col32 meets the row and col16 misses it at every point. The sizer reads 0.023 to 0.032 under the
extraction. Part of that is wire inside zs_sense (1.8 fF on its tail and 0.6 fF on the foot of its
equal-input path), which the sizer's netlists do not carry.

## Where a read's energy goes

The split below is taken at the worst point of each configuration. The pin figures and the column total are
the bench's own. Within VDD's share, RBL's and HI's restore are estimated as C x dV x VDD, with C from an AC
run of the extracted column (col16 RBL 30.7 fF and HI 33.2 fF, col32 RBL 49.2 fF and HI 53.1 fF) and dV
the node's lowest level before the precharge restores it. The rest of VDD's share is the latch, the output
inverter and leakage, which the bench does not separate.

| part (fJ) | col16 read 0 | col16 read 1 | col32 read 0 | col32 read 1 |
|---|---|---|---|---|
| RBL restore | 2.5 | 122.8 | 1.4 | 87.3 |
| HI restore | 19.3 | 4.2 | 14.6 | 3.2 |
| latch, inverter and leakage | 89.7 | 57.0 | 45.5 | 44.8 |
| PRE_N | 21.3 | 21.5 | 17.5 | 17.7 |
| SE | 44.9 | 45.0 | 25.6 | 25.6 |
| RWL | 5.8 | 7.5 | 4.1 | 4.9 |
| total | 183.5 | 258.1 | 108.7 | 183.4 |

col16 is at tt, 1.98 V, 125 C and col32 at tt, 1.62 V, 125 C. HI drops on a read 0 because SA_OUT, which
fell to 0 V, shares its charge with HI when SE falls. RBL does not drop as far on a read 1 in col32 (to
0.53 V), because its wordline falls at 864 ps.

The latch costs a read 0 more than a read 1 in col16 (89.7 against 57.0 fJ). On a read 1, SA_OUTB has
already followed RBL down through the pass device when SE rises, so the decision is short. On a read 0
both nodes start at the supply with only the latch's bias and HI - RBL between them, and the tail pulls
both down together before SA_OUT wins. In the sizer's schematic runs at the four tt points, SA_OUTB fell to
0.95 to 1.09 V on a read 0 before it rose back.

SE carries the gates of the two pass devices, the tail and the equal-input foot (0.42/1.0 um in col16),
plus 2.9 fF of wire, so it costs both reads 45 fJ at 1.98 V.

HI - RBL at SE on a read 0 was -9.2 to -16.3 mV at the four tt points of col16 and -22.3 mV at ss_hot.
In col32 it was -9.8 and -9.2 mV at tt and -14.4 mV at ss_hot. RBL stands above HI, which pushes the latch
towards 0, because RBL takes the RWL edge and HI does not, and HI is the heavier of the two.

## Ratio against the wordline pulse and the latch size

`make NAME=col16 energy` runs the read bench on the schematic at every tt point for the sized column and for
one change at a time, and writes build/NAME/energy-study.md, which you find committed as
runs/energy-study-NAME.md. Its worst ratios:

| variant | col16 | col32 |
|---|---|---|
| sized (col16 held to the precharge, col32 864 ps) | 0.681 | 0.566 |
| wordline cut at SE | 0.918 | 0.826 |
| wordline at the middle of t_se and the held pulse | 0.697 | 0.599 |
| precharge one grid step narrower | 0.668 | 0.558 |
| HI's capacitor at the grid's largest (5/1 um) | 0.659 | already sized so |
| sense time 0.5 ns | 0.683 | 0.585 |
| latch cross-coupled NMOS 0.84/0.5 um | 0.632 | 0.522 |
| latch at the grid's least (NMOS pair, tail and pass devices) | 0.528 | 0.437 |

A longer wordline raises the read-1 energy (col16 at 1.98 V, 125 C: 186.7 fJ cut at SE, 245.0 fJ at 683 ps,
250.6 fJ held) and leaves the read-0 energy where it is, so the held pulse gives the least ratio. A shorter
sense time saves leakage on both reads alike and does not help.

## The three attempts on col16

1. Wordline pulse. The sizer's bisection starts from the pulse held to the precharge, which gives the least
   ratio, 0.681 on the schematic and 0.711 on the extraction. No pulse reaches the target.
2. Shared parts. HI's capacitor at the grid's largest lowers the ratio by 0.022 on the schematic, because a
   heavier HI sits further below RBL at SE and the latch leaves the equal-input state sooner. A precharge
   one step narrower (1.0 um) lowers it by 0.013, but it restores RBL in more than t_pre at ss, 1.62 V,
   125 C. A sense time of 0.5 ns gives nothing. Each gain is a small part of the 0.08 to 0.11 gap.
3. Latch size. Only a latch well under the sized one reaches 0.6: the grid's least gives 0.528, but its
   0.42/0.15 um pairs alone have a threshold sigma of about 84 mV (design review P1). A cross-coupled pair
   of 0.84/0.5 um gives 0.632 and was not run on the trip bench. The latch search rejected every smaller
   latch that it tried, because it missed the trip window (margins of -124,
   -17 and -7.4 mV for cross-coupled pairs of 0.84/0.25, 0.84/0.35 and 1.0/0.35 um, in the steps of
   `sense` in designs/col16/sizing.json).

read0_energy_ratio of col16 therefore stays on signoff/pending as missed, with 0.711. The latch's share, and
above all its read-0 decision, has to shrink while the latch still meets the trip window. The latch search
takes the first latch that meets the window, without weighing its energy (design review L1).
