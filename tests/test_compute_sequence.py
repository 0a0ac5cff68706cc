"""Compute bench sequence and deck tests."""

import re
from pathlib import Path

import pytest

from khurel import compute_sequence as seq
from khurel import config
from khurel.cells import zs_column

ROOT = Path(__file__).parents[1]

# Read column and MiM load times, in ns
TIMING = {"t_pre_ns": 1.0, "t_gap_ns": 0.1, "t_se_ns": 0.215, "t_rwl_ns": 1.215, "t_sense_ns": 1.0, "t_wset_ns": 0.3,
          "t_write_ns": 0.2, "t_wrec_ns": 1.0, "t_edge_ns": 0.02}
COMPUTE = {"t_c_ns": 0.3, "t_cpre_ns": 4.0, "t_csample_ns": 0.5}


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs" / "col16.toml")


@pytest.fixture(scope="module")
def col32():
    return config.load(ROOT / "configs" / "col32.toml")


# ---- rows and sequence ----

def test_sixteen_rows_split_into_alternate_sets():
    measured, history, rest = seq.row_sets(16, 8)
    assert measured == [0, 2, 4, 6, 8, 10, 12, 14]
    assert history == [1, 3, 5, 7, 9, 11, 13, 15]
    assert rest == []


def test_thirty_two_rows_spread_both_sets_over_the_column():
    measured, history, rest = seq.row_sets(32, 8)
    assert measured == [0, 4, 8, 12, 16, 20, 24, 28]
    assert history == [2, 6, 10, 14, 18, 22, 26, 30]
    assert rest == list(range(1, 32, 2))


def test_too_few_rows_for_two_sets_fail():
    with pytest.raises(ValueError, match="15 rows cannot hold two sets of 8"):
        seq.row_sets(15, 8)
    with pytest.raises(ValueError, match="below 1"):
        seq.row_sets(16, 0)


def test_the_sequence_of_two_measured_rows_as_typed_from_the_plan():
    # A history cycle before each measured count, one more measured row written to 1 after each count but the
    # last: counts 0 to 2
    assert seq.sequence([3, 7]) == [
        seq.Step("history", 2), seq.Step("measure", 0), seq.Step("write", 1, 3),
        seq.Step("history", 2), seq.Step("measure", 1), seq.Step("write", 2, 7),
        seq.Step("history", 2), seq.Step("measure", 2),
    ]


def test_eight_measured_rows_give_nine_counts_nine_histories_and_eight_writes():
    steps = seq.sequence(list(range(0, 16, 2)))
    kinds = [step.operation for step in steps]
    assert kinds.count("history") == 9 and kinds.count("measure") == 9 and kinds.count("write") == 8
    assert [step.count for step in steps if step.operation == "measure"] == list(range(9))


def test_raised_bits_follow_the_writes():
    measured, history = [0, 2, 4], [1, 3, 5]
    assert seq.raised_bits(seq.Step("measure", 2), measured, history) == {0: 1, 2: 1, 4: 0}
    assert seq.raised_bits(seq.Step("history", 3), measured, history) == {1: 1, 3: 1, 5: 1}
    with pytest.raises(ValueError):
        seq.raised_bits(seq.Step("write", 1, 0), measured, history)


# ---- deck ----

def pwl_points(deck, name):
    """(time ns, value text) of the pwl source vNAME_in."""
    found = re.search(rf"(?ms)^v{name}_in {name}_in 0 pwl\((.*?)\)$", deck)
    assert found, f"no pwl source for {name}"
    fields = found[1].replace("\n+", " ").split()
    return [(float(time.rstrip("n")), value) for time, value in zip(fields[0::2], fields[1::2])]


def high_at(points, time):
    """Whether the driver's output (the input inverted) is high at time: the input is at 0."""
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level == "0"


def test_deck_powers_up_with_the_mim_at_zero_and_cmode_high(col16):
    deck = zs_column.compute_deck(col16, "configs/col16.toml", {"timing": TIMING}, COMPUTE)
    assert re.search(r"(?m)^\.ic v\(xcol\.xmim\.mim\)=0$", deck)
    measured, _, _ = seq.row_sets(16, 8)
    for row in range(16):
        one, zero = ("0", "{vdd}") if row in measured else ("{vdd}", "0")
        assert f".ic v(xcol.xarray.q[{row}])={one} v(xcol.xarray.qb[{row}])={zero}" in deck
    assert "vcmode_in cmode_in 0 0" in deck and "vse_in se_in 0 {vdd}" in deck
    assert re.search(r"(?m)^xcmode cmode_in cmode vdrv vss read_driver ", deck)


def test_deck_drives_each_set_of_wordlines_from_its_own_input(col16):
    deck = zs_column.compute_deck(col16, "configs/col16.toml", {"timing": TIMING}, COMPUTE)
    measured, history, _ = seq.row_sets(16, 8)
    for row in range(16):
        kind = "meas" if row in measured else "hist"
        assert re.search(rf"(?m)^xrwl_{row} rwl_{kind}_in rwl_{row} vdrv vss read_driver ", deck)
        wwl = f"wwl_{row}" if row in measured else "wwl_rest"
        assert re.search(rf"(?m)^xwwl_{row} {wwl}_in wwl_{row} vdrv vss read_driver ", deck)


def test_deck_samples_each_count_after_the_pulse_with_the_precharge_off(col16):
    deck = zs_column.compute_deck(col16, "configs/col16.toml", {"timing": TIMING}, COMPUTE)
    levels = [line.split() for line in deck.splitlines() if line.startswith('echo "compute_level ')]
    states = [line.split() for line in deck.splitlines() if line.startswith('echo "compute_state ')]
    assert [int(fields[3]) for fields in levels] == list(range(9))
    assert len(states) == 18 * 8
    rwl, pre_n = pwl_points(deck, "rwl_meas"), pwl_points(deck, "pre_n")
    falls = [when for (when, value), (_, before) in zip(rwl[1:], rwl) if value == "{vdd}" and before == "0"]
    for fields in levels:
        sample = float(fields[4].rstrip('"'))
        last_fall = max(when for when in falls if when < sample)
        print(f"count {fields[3]}: sample {sample} ns, wordlines fell at {last_fall} ns")
        assert sample == pytest.approx(last_fall + COMPUTE["t_csample_ns"], abs=1e-3)
        assert high_at(pre_n, sample)
        assert not high_at(rwl, sample)


def test_deck_pulses_the_wordlines_for_t_c(col16):
    deck = zs_column.compute_deck(col16, "configs/col16.toml", {"timing": TIMING}, COMPUTE)
    for name in ("rwl_meas", "rwl_hist"):
        points = pwl_points(deck, name)
        edges = [(when, value) for (when, value), (_, before) in zip(points[1:], points) if value != before]
        widths = [round(fall - rise, 4) for (rise, _), (fall, _) in zip(edges[0::2], edges[1::2])]
        assert widths == [COMPUTE["t_c_ns"]] * 9


def test_deck_of_col32_holds_the_other_rows_off(col32):
    deck = zs_column.compute_deck(col32, "configs/col32.toml", {"timing": TIMING}, COMPUTE)
    assert "vrwl_rest_in rwl_rest_in 0 {vdd}" in deck
    assert re.search(r"(?m)^xrwl_1 rwl_rest_in rwl_1 ", deck)
    rows = next(line for line in deck.splitlines() if line.startswith('echo "compute_rows'))
    assert rows == 'echo "compute_rows ' + " ".join(str(row) for row in range(0, 32, 2)) + '"'


def test_deck_without_a_record_fails(col16, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        zs_column.compute_deck(col16, "configs/col16.toml", {"timing": TIMING})
