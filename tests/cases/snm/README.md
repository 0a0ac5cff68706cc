# Butterfly sweeps for tests/test_measure_snm.py

Hand-made stand-ins for the two files the bench `snm` writes with ngspice `wrdata` (`set wr_singlescale`,
`set wr_vecnames`): a header of vector names, then rows of sweep fraction, forced voltage, response voltage.
No simulator made them. A one-off Python loop wrote them from piecewise-linear inverters at VDD = 1.8 V, forced
voltage 0 to 1.8 V in 0.1 V steps (19 rows), so every row can be checked by hand.

inv(a, b, low): out = 1.8 V for in <= a, out = low for in >= b, linear between (low = 0 unless given).

| folder      | snm_q.dat: QB = f(Q) | snm_qb.dat: Q = g(QB) | state 1 (mV) | state 0 (mV) | read SNM (mV) |
|-------------|----------------------|-----------------------|--------------|--------------|---------------|
| `symmetric` | inv(0.6, 1.2)        | inv(0.6, 1.2)         | 600          | 600          | 600           |
| `shifted`   | inv(0.6, 1.2)        | inv(0.8, 1.4)         | 650          | 450          | 450           |
| `one_lobe`  | inv(0.6, 1.4, 1.0)   | inv(0.6, 1.2)         | 0            | 600          | 0             |

`one_lobe` stands for a read disturb that lifts the low QB level to 1.0 V, above the 0.6 V where the other inverter
starts to switch: only state 0 holds. The derivations of the margins are in the comments of the tests.
