# Trip bench test logs

Each folder contains a hand-made stand-in for the `run.log` that the `trip` bench of `zs_sense` leaves in
`$SIGNOFF_DIR`. A file holds one `trip_search N LOW HIGH` line and the steps `trip_step K TRY VINP VINN VOUT VOUTB`
for K = 0 to N, with a few of ngspice's own lines (the circuit title, one analysis block with its `meas` results,
the run times) around them. The trip lines follow the bench's bisection exactly. Each TRY is a midpoint of the
bracket left by the decisions before it, and step N runs the least passing swing again, so you can check every
decision by hand. A step resolved OUT = 1 where VOUT > VOUTB.

| folder     | search                        | least passing TRY (V) | swing needed (mV) |
|------------|-------------------------------|-----------------------|-------------------|
| `example`  | 10 halvings of -0.15 to 0.3 V | 0.241113              | 207.54            |
| `negative` | 12 halvings of -0.15 to 0.3 V | -0.0186035            | -15.53            |

The `example` steps K = 0 to 3 and 10 are copied from a scratch run of the bench. Step 10 repeats the TRY of
step 8, so that run searched in 10 halvings. Steps 4 to 9 were filled in to continue the same bisection. Their
input voltages are interpolated between steps 3 and 2, and step 8 repeats the outputs of step 10 because it ran
the same swing.

The `negative` steps were written by a one-off Python loop that bisects the bench's own range (12 halvings of
-0.15 to 0.3 V) against a latch that resolves 1 above a swing of -18.7 mV. The lowered input falls by 0.862 V per
volt of swing, as in the scratch run, and the outputs end further from the rails near that swing. The file stands
for a mismatch sample whose offset favours 1, so the passing steps nearest the trip point have INP below INN
(VINP < VINN).

No simulator made the filled-in lines. The tests in `tests/test_measure_trip.py` build every faulty log from
these two files.
