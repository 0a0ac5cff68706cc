"""Write driver sizing tests."""

import json
from pathlib import Path

import numpy as np
import pytest

from khurel import config, ngspice, write_sizing
from khurel.cells import zs_wdrv
from khurel.measure import write as measure
from khurel.predict import cell as predict_cell
from khurel.predict import write as predict
from khurel.predict.cell import Condition
from khurel.sizing import SizingError
from khurel.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "tables"
CELL = dict(pd_w_um=0.42, pd_l_um=0.15, pu_w_um=0.42, pu_l_um=0.15, wa_w_um=0.42, wa_l_um=0.18, ra_w_um=0.42,
            ra_l_um=0.18)
DRIVER = {"pd_w_um": 0.84, "pd_l_um": 0.15, "pu_w_um": 0.84, "pu_l_um": 0.15, "inv_n_w_um": 0.42,
          "inv_n_l_um": 0.15, "inv_p_w_um": 0.84, "inv_p_l_um": 0.15}

# The fixture tables hold 27 C only
FS_ROOM = Condition("fs", 1.62, 27)
TT_ROOM = Condition("tt", 1.8, 27)


@pytest.fixture(scope="module")
def tables():
    return Tables(FIXTURE)


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs" / "col16.toml")


# ---- pull-down ----

def margins_at(tables, width, trip_low):
    trips = {FS_ROOM.name: {"low_v": trip_low}}
    return write_sizing.write_margins_v(tables, CELL, trips, dict(DRIVER, pd_w_um=width), [FS_ROOM])


def test_a_pulldown_one_step_narrower_misses_the_write_margin(tables):
    # Ask for the margin that the 0.84 um stack gives exactly: 0.84 um is sized, 0.42 um misses
    need = margins_at(tables, 0.84, 0.3)[FS_ROOM.name]
    narrow = margins_at(tables, 0.42, 0.3)[FS_ROOM.name]
    width, rounds = write_sizing.least_pulldown([0.42, 0.84], lambda w: margins_at(tables, w, 0.3), need)
    print(f"margin {narrow:.4f} V at 0.42 um, {need:.4f} V at 0.84 um; sized {width} um after {len(rounds)} widths")
    assert width == 0.84 and narrow < need


def test_no_pulldown_reaches_the_margin(tables):
    with pytest.raises(SizingError, match="no pull-down up to 0.84 um keeps the write margin at 0.3 V"):
        write_sizing.least_pulldown([0.42, 0.84], lambda w: margins_at(tables, w, 0.3), 0.3)


def test_a_record_without_the_write_condition_fails(tables):
    with pytest.raises(SizingError, match="no write trip at fs 1.62 V 27 C"):
        write_sizing.write_margins_v(tables, CELL, {}, DRIVER, [FS_ROOM])


def test_driver_drop_against_ngspice(tables, col16, tmp_path):
    # N3 with its drain and gate at VDD over the driver's two NMOS, gates at VDD
    cell = predict_cell.Cell.from_tables(tables, CELL, FS_ROOM)
    drop = predict.driver_drop_v(tables, FS_ROOM, DRIVER, cell)
    deck = "\n".join([
        "* driver drop", *ngspice.model_lines(Path(col16.pdk_dir), "fs"), ".temp 27", "vvdd vdd 0 1.62",
        f"xn3 vdd vdd wbl 0 sky130_fd_pr__nfet_01v8 w={CELL['wa_w_um']} l={CELL['wa_l_um']}",
        f"xna wbl vdd xa 0 sky130_fd_pr__nfet_01v8 w={DRIVER['pd_w_um']} l={DRIVER['pd_l_um']}",
        f"xnb xa vdd 0 0 sky130_fd_pr__nfet_01v8 w={DRIVER['pd_w_um']} l={DRIVER['pd_l_um']}",
        ".save v(wbl)", ".op", ".end"]) + "\n"
    found = ngspice.run(ngspice.Job(tmp_path / "drop", deck), keep_raw=False)
    simulated = float(np.real(found["v(wbl)"][0]))
    print(f"drop predicted {drop * 1e3:.1f} mV, ngspice {simulated * 1e3:.1f} mV")
    assert drop == pytest.approx(simulated, rel=0.15)


def test_a_wider_stack_drops_less(tables):
    cell = predict_cell.Cell.from_tables(tables, CELL, FS_ROOM)
    drops = [predict.driver_drop_v(tables, FS_ROOM, dict(DRIVER, pd_w_um=w), cell) for w in (0.42, 0.84)]
    print(f"drops {drops}")
    assert drops[0] > drops[1] > 0


# ---- pulse ----

def test_the_pulse_is_the_flip_times_the_ratio_rounded_up():
    assert write_sizing.pulse_ns(0.0851, 2.0) == pytest.approx(0.18)
    assert write_sizing.pulse_ns(0.08, 2.0) == pytest.approx(0.16)


def test_a_pulse_one_step_shorter_misses_the_write_time():
    flip, ratio = 0.0851, 2.0
    pulse = write_sizing.pulse_ns(flip, ratio)
    shorter = round(pulse - write_sizing.PULSE_STEP_NS, 6)
    print(f"flip {flip} ns x {ratio}: pulse {pulse} ns; one step shorter {shorter} ns")
    assert pulse >= flip * ratio > shorter


@pytest.mark.parametrize("flip, ratio", [(0.0, 2.0), (-0.1, 2.0), (0.1, 0.5), (float("nan"), 2.0)])
def test_a_pulse_from_a_bad_input_fails(flip, ratio):
    with pytest.raises(SizingError, match="write pulse needs"):
        write_sizing.pulse_ns(flip, ratio)


def test_schedule_writes_a_zero_then_a_one():
    levels, windows, stop = write_sizing.schedule(0.15, 0.2)
    print(f"windows {windows}, stop {stop}")
    assert [w.bit for w in windows] == [0, 1]
    assert [level for _, level in levels["d"]] == [1, 0, 1]
    rises = [time for time, level in levels["we"] if level == 1]
    changes = [time for time, _ in levels["d"][1:]]
    assert rises == changes == [w.we_rise for w in windows]
    for window in windows:
        assert window.wwl_rise - window.we_rise == pytest.approx(0.15)
        assert window.wwl_fall - window.wwl_rise == pytest.approx(0.2)
        assert window.we_fall - window.wwl_fall == pytest.approx(write_sizing.HOLD_NS)
        assert window.end - window.we_fall == pytest.approx(write_sizing.SETTLE_NS)


# ---- the flip against a second simulation ----

def test_flip_prediction_against_the_write_bench(tables, col16, tmp_path):
    # The long setup lets WBL reach the driver's drop before WWL rises, where the prediction starts
    wire = {"WBL": 11.4, "WBLB": 13.3}
    times = (write_sizing.LONG_SETUP_NS, write_sizing.LONG_PULSE_NS)
    found = write_sizing.run_writes(col16, CELL, DRIVER, wire, [(times, TT_ROOM)],
                                    tmp_path / "write", 0.002)[0]
    assert not isinstance(found, str), found
    simulated = max(w.flip_ns for w in found)
    cap = write_sizing.q_capacitance_ff(col16, CELL, [TT_ROOM], tmp_path / "cq")[0]
    predicted = write_sizing.predicted_flip_ns(tables, CELL, DRIVER, TT_ROOM, cap)
    print(f"Q {cap:.2f} fF; flip predicted {predicted * 1e3:.1f} ps, write bench {simulated * 1e3:.1f} ps")
    assert 0.6 < predicted / simulated < 1.5


# ---- the measure on hand-made waveforms ----

VDD = 1.8
TIME = np.linspace(0, 10e-9, 2001)


def ramp(time_ns, start, stop, low, high):
    """A level moving from low to high between start and stop (ns)."""
    return np.interp(time_ns, [start, stop], [low, high])


def waves(flip_at=1.5, back_at=3.0, fall_back=None):
    """One write of 0: WE rises at 0.5 ns and WBL falls from 0.5 to 0.6 ns, WWL 1.0 to 2.0 ns, WE falls at
    2.1 ns, Q and QB cross at flip_at, WBL is back within 1 mV at back_at."""
    t = TIME * 1e9
    wwl = ramp(t, 0.99, 1.01, 0, VDD) - ramp(t, 1.99, 2.01, 0, VDD)
    we = ramp(t, 0.49, 0.51, 0, VDD) - ramp(t, 2.09, 2.11, 0, VDD)
    q = ramp(t, flip_at - 0.1, flip_at + 0.1, VDD, 0)
    qb = VDD - q
    if fall_back is not None:
        q = np.where(t > fall_back, VDD, q)
        qb = VDD - q
    wbl = VDD - ramp(t, 0.5, 0.6, 0, VDD) + ramp(t, 2.1, back_at, 0, VDD - 0.0005)
    wblb = np.full_like(t, VDD)
    return wwl, we, q, qb, wbl, wblb


WINDOW = [measure.Window(0, 0.5, 1.0, 2.0, 2.1, 8.0)]


def test_a_write_by_hand():
    found = measure.writes(TIME, *waves(), WINDOW, VDD, 0.001)
    print(f"found {found}")
    assert len(found) == 1 and found[0].bit == 0
    assert found[0].flip_ns == pytest.approx(0.5, abs=0.01)
    # WBL falls 1.8 V in 0.1 ns from 0.5 ns, so it is at a tenth of the supply 0.09 ns after WE at half swing
    assert found[0].fall_ns == pytest.approx(0.09, abs=0.005)
    # WBL climbs 1.8 V in 0.9 ns from 2.1 ns, so it is within 1 mV at 2.1 + 0.9 x 1.799 / 1.7995 ns
    assert found[0].recovery_ns == pytest.approx(0.9 * (VDD - 0.001) / (VDD - 0.0005), abs=0.01)


@pytest.mark.parametrize("flip_at, expected", [(1.3, 0.3), (1.7, 0.7)])
def test_a_later_flip_reads_longer(flip_at, expected):
    assert measure.writes(TIME, *waves(flip_at=flip_at), WINDOW, VDD, 0.001)[0].flip_ns == pytest.approx(expected,
                                                                                                          abs=0.01)


def test_a_cell_that_never_flips_fails():
    wwl, we, q, qb, wbl, wblb = waves()
    with pytest.raises(measure.WriteDataError, match="never cross"):
        measure.writes(TIME, wwl, we, np.full_like(q, VDD), np.zeros_like(qb), wbl, wblb, WINDOW, VDD, 0.001)


def test_a_cell_that_flips_back_fails():
    with pytest.raises(measure.WriteDataError, match="does not hold the written value"):
        measure.writes(TIME, *waves(fall_back=4.0), WINDOW, VDD, 0.001)


def test_a_bitline_that_never_recovers_fails():
    wwl, we, q, qb, wbl, wblb = waves()
    with pytest.raises(measure.WriteDataError, match="not back within 1 mV"):
        measure.writes(TIME, wwl, we, q, qb, np.minimum(wbl, VDD - 0.01), wblb, WINDOW, VDD, 0.001)


def test_a_window_past_the_run_fails():
    with pytest.raises(measure.WriteDataError, match="after the run's"):
        measure.writes(TIME, *waves(), [measure.Window(0, 0.5, 1.0, 2.0, 2.1, 12.0)], VDD, 0.001)


def test_a_bitline_that_never_falls_fails():
    wwl, we, q, qb, wbl, wblb = waves()
    with pytest.raises(measure.WriteDataError, match="never falls to a tenth"):
        measure.writes(TIME, wwl, we, q, qb, np.maximum(wbl, 0.5), wblb, WINDOW, VDD, 0.001)


def test_a_short_write_reads_its_recovery_from_the_fall_of_we():
    # WE high from 0.5 to 0.8 ns only: the recovery must run from WE's fall at 0.8 ns, never from its low
    # level before 0.5 ns
    t = TIME * 1e9
    wwl = ramp(t, 0.59, 0.61, 0, VDD) - ramp(t, 0.69, 0.71, 0, VDD)
    we = ramp(t, 0.49, 0.51, 0, VDD) - ramp(t, 0.79, 0.81, 0, VDD)
    q = ramp(t, 0.6, 0.7, VDD, 0)
    wbl = VDD - ramp(t, 0.5, 0.6, 0, VDD) + ramp(t, 0.8, 1.7, 0, VDD - 0.0005)
    found = measure.writes(TIME, wwl, we, q, VDD - q, wbl, np.full_like(t, VDD),
                           [measure.Window(0, 0.5, 0.6, 0.7, 0.8, 8.0)], VDD, 0.001)
    print(f"found {found}")
    assert found[0].recovery_ns == pytest.approx(0.9 * (VDD - 0.001) / (VDD - 0.0005), abs=0.01)


@pytest.mark.parametrize("damage, match", [
    (lambda t, w: (t[:5], w), "a time axis of 5 points"),
    (lambda t, w: (t[::-1], w), "does not rise"),
    (lambda t, w: (t, [w[0][:-1]] + list(w[1:])), "wwl has 2000 points"),
    (lambda t, w: (t, [np.where(t > 5e-9, np.nan, w[0])] + list(w[1:])), "wwl holds a value that is not finite"),
])
def test_garbled_waveforms_fail(damage, match):
    time, found = damage(TIME, list(waves()))
    with pytest.raises(measure.WriteDataError, match=match):
        measure.writes(time, *found, WINDOW, VDD, 0.001)


def test_no_window_fails():
    with pytest.raises(measure.WriteDataError, match="no write window"):
        measure.writes(TIME, *waves(), [], VDD, 0.001)


# ---- the sizing record ----

TIMES = {"t_wset_ns": 0.3, "t_wwl_ns": 0.18, "t_wrec_ns": 1.27}


def write_record(folder, wdrv):
    (folder / "build" / "col16").mkdir(parents=True)
    (folder / "build" / "col16" / "sizing.json").write_text(json.dumps({"wdrv": wdrv}))


def test_record_reads_back(col16, tmp_path, monkeypatch):
    write_record(tmp_path, {"sizes": DRIVER, "timing": TIMES})
    monkeypatch.chdir(tmp_path)
    assert zs_wdrv.record(col16)["timing"] == TIMES


def test_missing_record_fails(col16, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="is missing"):
        zs_wdrv.sizes(col16)


@pytest.mark.parametrize("wdrv, match", [
    (None, "no wdrv entry"),
    ({"sizes": DRIVER}, "wdrv timing must hold"),
    ({"sizes": {**DRIVER, "pd_w_um": "wide"}, "timing": TIMES}, "wdrv sizes pd_w_um is 'wide'"),
    ({"sizes": DRIVER, "timing": {**TIMES, "t_wwl_ns": 0.0}}, "wdrv timing t_wwl_ns is 0.0"),
    ({"sizes": DRIVER, "timing": {"t_wwl_ns": 0.18, "t_wrec_ns": 1.27}}, "wdrv timing must hold"),
])
def test_garbled_record_fails(col16, tmp_path, monkeypatch, wdrv, match):
    write_record(tmp_path, wdrv)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match=match):
        zs_wdrv.record(col16)
