# Offset sigma of zs_sense against 300 samples

The sizer predicts the latch's offset sigma by Pelgrom, from each device's own threshold sigma and the slope
of the swing needed against it (doc/sense-latch.md). Forty samples estimate a sigma only to within 0.78 to
1.22 of the truth, so the prediction is checked here against 300 samples (0.92 to 1.08), outside CI.

## Run of 2026-12-24: the first sized latch

Each line below is one `signoff sim` of the trip bench on the schematic of the sized latch, run on the
build that commit 2185547 holds in designs/NAME/, for both configurations:

    signoff sim signoff/NAME.toml trip --schematic --samples 300 --at vdd=1.62 --at temp=TEMP

| configuration | condition | predicted bias (mV) | mean of 300 (mV) | predicted sigma (mV) | sigma of 300 (mV) | error of sigma |
|---|---|---|---|---|---|---|
| col16 | tt, 1.62 V, -40 C | 82.1 | 82.2 | 14.84 | 14.57 | +1.9% |
| col16 | tt, 1.62 V, 125 C | 77.6 | 76.3 | 16.82 | 14.33 | +17.4% |
| col32 | tt, 1.62 V, -40 C | 70.8 | 71.3 | 17.49 | 17.58 | -0.5% |
| col32 | tt, 1.62 V, 125 C | 70.4 | 69.6 | 17.19 | 15.95 | +7.8% |

Every error lies within the 25 percent band, so no pending row khurel:accuracy:offset_sigma stands. The
means and sigmas are worked out from the mean less and plus 3 sigma that signoff printed. The largest error, +17.4
percent at 125 C in col16, errs on the safe side, because the prediction is larger than the samples.

The schematic is not the extracted latch. On the extracted col32 latch the nominal swing needed at tt,
1.62 V, -40 C is 85.7 mV against 70.8 mV on the schematic, a bias that the sizer does not predict.

## Run of 2026-12-25: the latch sized on the column's loads

The trip bench now carries the column's loads and drivers (doc/sense-latch.md). Each line below was run on
the build that commit 30c0952 holds in designs/NAME/, with the record's bench, one `signoff sim` a
configuration:

    signoff sim signoff/NAME.toml trip --schematic --samples 300 --at vdd=1.62 --at temp=-40,125

| configuration | condition | predicted bias (mV) | mean of 300 (mV) | predicted sigma (mV) | sigma of 300 (mV) | error of sigma |
|---|---|---|---|---|---|---|
| col16 | tt, 1.62 V, -40 C | 76.8 | 78.9 | 17.16 | 16.92 | +1.4% |
| col16 | tt, 1.62 V, 125 C | 83.7 | 85.3 | 16.73 | 16.79 | -0.4% |
| col32 | tt, 1.62 V, -40 C | 68.9 | 70.5 | 16.59 | 16.06 | +3.3% |
| col32 | tt, 1.62 V, 125 C | 73.7 | 74.9 | 15.72 | 15.71 | +0.1% |

Every error lies within the 25 percent band, so no pending row khurel:accuracy:offset_sigma stands. The
means and sigmas are worked out from the mean less and plus 3 sigma that signoff printed. The predicted
sigma is the search's, on the search's bench, which differs from the sized column's in the precharge pair
alone (1.5 and 2.0 um against 3.0 um in col16 and col32); the predicted bias is the one run again on the
sized column's bench.

tests/test_predict_sense.py checks the same prediction against 40 samples of one latch on the col16
column's bench in every CI run (10.53 mV predicted against 10.42 mV at tt, 1.62 V, 125 C when written).

## Run of 2026-12-26: the latch sized at both supply edges

The latch search now holds its window at tt at both supply edges (doc/sense-latch.md). Each line below was
run on the build that commit aed8ac1 holds in designs/NAME/, with the record's bench, one `signoff sim` a
configuration, on cores 2 to 7 with `-j 6`:

    signoff sim signoff/col16.toml trip --schematic --samples 300 --at vdd=1.62,1.98 --at temp=-40,125
    signoff sim signoff/col32.toml trip --schematic --samples 300 --at vdd=1.62 --at temp=-40,125

| configuration | condition | predicted bias (mV) | mean of 300 (mV) | predicted sigma (mV) | sigma of 300 (mV) | error of sigma |
|---|---|---|---|---|---|---|
| col16 | tt, 1.62 V, -40 C | 52.2 | 54.0 | 11.42 | 10.95 | +4.3% |
| col16 | tt, 1.62 V, 125 C | 60.9 | 62.2 | 11.51 | 11.12 | +3.5% |
| col16 | tt, 1.98 V, -40 C | 79.5 | 80.9 | 11.49 | 11.29 | +1.8% |
| col16 | tt, 1.98 V, 125 C | 83.1 | 84.4 | 11.17 | 11.26 | -0.8% |
| col32 | tt, 1.62 V, -40 C | 74.0 | 75.7 | 17.42 | 16.90 | +3.1% |
| col32 | tt, 1.62 V, 125 C | 78.5 | 80.0 | 16.54 | 16.40 | +0.9% |

Every error lies within the 25 percent band, so no pending row khurel:accuracy:offset_sigma stands. The
means and sigmas are worked out from the mean less and plus 3 sigma that signoff printed. As above, the
predicted sigma is the search's, on the search's bench, whose precharge pair (1.5 um in col16, 2.0 um in
col32) differs from the sized column's (3.0 um). The predicted bias is the one run again on the sized
column's bench.
