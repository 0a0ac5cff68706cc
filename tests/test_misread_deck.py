"""Misread bench deck tests."""

import re
from pathlib import Path

import pytest

from khurel import config
from khurel.cells import zs_column

ROOT = Path(__file__).parents[1]

# Read column times, in ns
TIMING = {"t_pre_ns": 1.5, "t_gap_ns": 0.1, "t_se_ns": 0.412, "t_rwl_ns": 1.225, "t_sense_ns": 1.0, "t_wset_ns": 0.3,
          "t_write_ns": 0.2, "t_wrec_ns": 1.0, "t_edge_ns": 0.02}


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs" / "col16.toml")


@pytest.fixture(scope="module")
def deck(col16):
    return zs_column.misread_deck(col16, "configs/col16.toml", {"timing": TIMING})


def pwl_points(deck, source, net):
    """(time ns, value text) of the pwl source named source on net."""
    found = re.search(rf"(?ms)^{source} {net} 0 pwl\((.*?)\)$", deck)
    assert found, f"no pwl source {source}"
    fields = found[1].replace("\n+", " ").split()
    return [(float(time.rstrip("n")), value) for time, value in zip(fields[0::2], fields[1::2])]


def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def test_row_zero_holds_zero_and_every_other_row_one(deck):
    for row in range(16):
        q, qb = ("0", "{vdd}") if row == 0 else ("{vdd}", "0")
        assert f".ic v(xcol.xarray.q[{row}])={q} v(xcol.xarray.qb[{row}])={qb}" in deck
    assert deck.count(".ic v(xcol.xarray.q[") == 16


def test_reads_row_zero_row_one_and_row_zero_again(deck):
    reads = [line.split() for line in deck.splitlines() if line.startswith('echo "misread_read ')]
    assert [(fields[2], fields[3], fields[4]) for fields in reads] == [
        ("misread.dat", "0", "0"), ("misread.dat", "1", "1"), ("misread.dat", "0", "0")]
    # Each read's window starts where the last one ended, and SE rises t_gap + t_se after its start
    times = [[float(value.rstrip('"')) for value in fields[5:]] for fields in reads]
    for index, ((start, sense, end, after), before) in enumerate(zip(times, [None] + times[:-1])):
        assert sense == pytest.approx(start + TIMING["t_gap_ns"] + TIMING["t_se_ns"], abs=1e-4)
        assert end == pytest.approx(sense + TIMING["t_sense_ns"], abs=1e-4)
        # The last read's window closes 0.3 ns after SE falls, where the run stops
        tail = TIMING["t_pre_ns"] if index < len(times) - 1 else 0.3
        assert after == pytest.approx(end + tail, abs=1e-4)
        if before:
            assert start == pytest.approx(before[3], abs=1e-4)
    stop = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert stop == f"tran 0.005n {times[-1][3] + TIMING['t_edge_ns']:.4f}n"


def test_each_read_raises_its_own_wordline_under_the_inverted_drive(deck):
    reads = [line.split() for line in deck.splitlines() if line.startswith('echo "misread_read ')]
    for fields in reads:
        row, sense = fields[3], float(fields[6])
        for other in ("0", "1"):
            # The driver inverts: its input at 0 raises the pin
            expected = "0" if other == row else "{vdd}"
            assert level_at(pwl_points(deck, f"vrwl_{other}_in", f"rwl_{other}_in"), sense) == expected
    assert re.search(r"(?m)^xrwl_5 rwl_rest_in rwl_5 vdrv vss read_driver ", deck)
    assert re.search(r"(?m)^xwwl_0 wwl_rest_in wwl_0 vdrv vss read_driver ", deck)
    assert "vrwl_rest_in rwl_rest_in 0 {vdd}" in deck and "vwwl_rest_in wwl_rest_in 0 {vdd}" in deck


def test_se_comes_from_its_inverter_unless_se_ideal_is_set(deck):
    assert re.search(r"(?m)^xse se_in se_drv vdrv vss read_driver wn=1\.0 wp=2\.0$", deck)
    assert re.search(r"(?m)^\.param se_ideal=0$", deck)
    assert "rse_drv se_drv se {se_ideal ? 1e12 : 1}" in deck
    assert "rse_edge se_edge se {se_ideal ? 1 : 1e12}" in deck
    # The ideal source follows SE's level where the inverter's input is its opposite
    inverter = pwl_points(deck, "vse_in", "se_in")
    ideal = pwl_points(deck, "vse_edge", "se_edge")
    assert [when for when, _ in inverter] == [when for when, _ in ideal]
    opposite = {"0": "{vdd}", "{vdd}": "0"}
    assert [opposite[value] for _, value in inverter] == [value for _, value in ideal]


def test_vectors_are_in_the_measure_s_order(deck):
    line = next(line for line in deck.splitlines() if line.startswith("wrdata misread.dat"))
    assert line.split()[2:] == ["v(se)", "v(xcol.sa_out)", "v(xcol.sa_outb)", "v(dout)"]


def test_deck_without_a_record_fails(col16, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        zs_column.misread_deck(col16, "configs/col16.toml")
