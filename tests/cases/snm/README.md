# Butterfly test sweeps

Each folder contains hand-made stand-ins for the two files that the bench `snm` writes with ngspice `wrdata`
(`set wr_singlescale`, `set wr_vecnames`). A file begins with a header of vector names, followed by rows of sweep
fraction, forced voltage and response voltage. No simulator made them. A one-off Python loop wrote them from
piecewise-linear inverters at VDD = 1.8 V, with the forced voltage stepped from 0 to 1.8 V in 0.1 V steps
(19 rows), so you can check every row by hand.

An inverter is written inv(a, b, low). Its output is 1.8 V for inputs up to a and low for inputs from b, and it
is linear between. The low level is 0 V unless given.

| folder      | `snm_q.dat`, QB = f(Q) | `snm_qb.dat`, Q = g(QB) | state 1 (mV) | state 0 (mV) | read SNM (mV) |
|-------------|------------------------|-------------------------|--------------|--------------|---------------|
| `symmetric` | inv(0.6, 1.2)          | inv(0.6, 1.2)           | 600          | 600          | 600           |
| `shifted`   | inv(0.6, 1.2)          | inv(0.8, 1.4)           | 650          | 450          | 450           |
| `one_lobe`  | inv(0.6, 1.4, 1.0)     | inv(0.6, 1.2)           | 0            | 600          | 0             |

The `one_lobe` case stands for a read disturb that lifts the low QB level to 1.0 V, above the 0.6 V where the
other inverter starts to switch, so only state 0 holds. You will find the derivation of each margin in the
comments of `tests/test_measure_snm.py`.
