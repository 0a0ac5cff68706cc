# Crossings of the supply and temperature box (col16)

The specification of col16 judges every row at seven named corners, and these leave most crossings of the
supply and temperature box (1.62 to 1.98 V, -40 to 125 C) unvisited. The shortest bench of each block is
therefore run once at every crossing, outside CI. A crossing where a row is missed becomes a row of the
project's configuration.

## snm bench

The snm bench prints `read_snm_mv`, the read SNM of the extracted zs_cell in mV, which the read_snm row holds
to at least 120 mV. It is run for the five processes (tt, ss, ff, sf, fs), each at both supply edges and both
temperature edges, twenty runs in all. Each process is reached from its own named corner with `--at`, so ss
keeps res and cap high from ss_hot and ff keeps res and cap low from ff_hot. Note that in this kit sf is fast
NMOS with slow PMOS and fs is the reverse, although the header of the PDK's
libs.tech/combined/sky130.lib.spice names them the other way round.

The crossing of passives against transistors (res and cap high with fast devices, or the reverse) is not run,
because zs_cell contains no resistor or capacitor device of the PDK and its figure cannot move with res or cap.

### Running it

From the project's root, after `make NAME=col16 build`:

```sh
for corner in tt ss_hot ff_hot sf_cold fs_hot; do
    for vdd in 1.62 1.98; do
        for temp in -40 125; do
            signoff sim signoff/col16.toml snm --corner $corner --at vdd=$vdd --at temp=$temp --samples 0
        done
    done
done
signoff sim signoff/col16.toml snm --samples 0
```

The last line runs the seven named corners for comparison. You must run the commands one after another,
because every `signoff sim` empties build/signoff/col16.sim.snm/ before it starts.

### Run of 2026-12-24

The twenty crossings and the seven corners were run on commit bd4d5be, with the zs_cell redrawn by the repairs
issue (`Khurel: architecture`, section 9, step 1a) in the working tree, uncommitted. ngspice ran on one
thread. Every run exited with status 0 and printed a figure. The redrawn cell was committed as 31ba7e8 while
this work was under way, and a repeat of all the runs on a clean export of 31ba7e8 printed the same figures.

Read SNM at the crossings (mV):

| process (from corner) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (tt) | 400.8 | 366.3 | 468.1 | 403.7 |
| ss (ss_hot) | 419.0 | 396.7 | 499.2 | 438.7 |
| ff (ff_hot) | 378.1 | 338.8 | 432.4 | 371.9 |
| sf (sf_cold) | 336.1 | **302.4** | 402.6 | 336.5 |
| fs (fs_hot) | 449.1 | 416.2 | 522.4 | 459.7 |

Read SNM at the named corners, from the last command above (mV):

| tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 416.6 | 396.7 | 419.0 | 371.9 | 432.4 | 336.1 | 416.2 |

The bench prints two decimals. Two figures print with a final 5 (338.85 and 522.45), and these are rounded
from the unrounded result of khurel.measure.snm on the same sweeps (338.848 and 522.446). The six named
corners other than tt lie on the box and print the same figures as the crossings they sit on. In every run
the state with Q high sets the figure.

The least figure is 302.4 mV at sf, 1.62 V and 125 C, which clears the 120 mV limit by 182.4 mV. The least of
the seven named corners is 336.1 mV at sf_cold, so the box reaches 33.7 mV lower than the corners do, and this
is the only crossing below that corner figure. No crossing falls under 120 mV, so no row is added to the
project's configuration.
