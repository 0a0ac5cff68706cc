# Device table subset

These files are a cut of the device tables that `make tables` builds from configs/col16.toml. The unit tests
in tests/test_tables_kit.py, tests/test_predict_cell.py, tests/test_size.py and tests/test_predict_sense.py
read them, so that the tests need no full table build. The subset holds:

| part | kept |
|---|---|
| sweeps (iv-nfet.npy, iv-pfet.npy) | all five corners at 27 C, W 0.42 and 0.84 um, L 0.15 and 0.18 um, source-bulk bias at 0, 0.3, 1.2 and 1.98 V (four of the grid's seven values, to keep each file under 1 MiB), gate and drain voltage in 0.1 V steps (every second point) up to the top of the sweep (2.2 V) |
| mismatch.npz | the pair sigmas of every mismatch size and both devices, without the samples |
| passives.npz | all of it |

index.json keeps the full grid under `plan`, and its `made_by` entry holds the command below. The command
was run from the root of the tree after `make tables`:

    env PYTHONPATH=src python3 -m khurel.tables subset build/tables tests/cases/tables --corners tt,ss,ff,sf,fs \
        --temps 27 --nfet-w 0.42,0.84 --nfet-l 0.15,0.18 --pfet-w 0.42,0.84 --pfet-l 0.15,0.18 \
        --vsb 0,0.3,1.2,1.98 --stride 2

Make the subset again in the same way whenever the table format or the sweep decks change.
