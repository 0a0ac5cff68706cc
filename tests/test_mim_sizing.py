"""MiM load sizing tests."""

import json
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from khurel import config, mim_sizing
from khurel.cells import mim_load
from khurel.predict import compute
from khurel.predict.cell import Condition
from khurel.sizing import SizingError
from khurel.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "tables"

CELL = {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15, "wa_w_um": 0.42, "wa_l_um": 0.18,
        "ra_w_um": 0.42, "ra_l_um": 0.18}
BOUNDS = {"compute_step": 30.0, "compute_inl": 0.5}
NOMINAL = "tt 1.80 V 27 C"


def column_config():
    """A 16-row column at 1.8 V and 27 C only, the one temperature of the table subset, whose PMOS stop at
    0.84 um, so that the MiM precharge is given a long time."""
    return SimpleNamespace(
        name="col16", rows=16, compute_rows=8,
        supply={"vdd_min_v": 1.8, "vdd_nom_v": 1.8, "vdd_max_v": 1.8},
        temperature={"temp_min_c": 27.0, "temp_nom_c": 27.0, "temp_max_c": 27.0},
        sizing={"compute_pulse_ns": 0.3, "compute_precharge_ns": 40.0, "compute_sample_ns": 0.5, "step_margin_mv": 10.0, "inl_margin_lsb": 0.1,
                "mismatch_sigmas": 3.0, "precharge_residual_mv": 50.0},
        grid={"nmos_w_um": (0.42, 0.84), "nmos_l_um": (0.15, 0.18), "pmos_w_um": (0.42, 0.84),
              "pmos_l_um": (0.15, 0.18), "mim_side_um": (2.0, 5.0, 10.0, 20.0, 50.0, 100.0)})


def sizing_result(rbl_ff):
    return {"cell": CELL, "box_um": [3.145, 4.55], "column": {"capacitance": {NOMINAL: {"rbl_ff": rbl_ff}}},
            "read_current_mismatch": {NOMINAL: {"nominal_ua": 100.0, "sigma_percent": 6.0}}}


@pytest.fixture(scope="module")
def tables():
    return Tables(CASES)


def no_extra(copies):
    return defaultdict(float)


def strong_switch(tables, condition, sizes, copies=1):
    """A 50 ohm switch, because the subset's devices stop at 0.84 um, too weak for eight cells' current."""
    def current(mim, rbl):
        return copies * (np.asarray(mim) - np.asarray(rbl)) / 50.0

    return current


@pytest.fixture(scope="module")
def sized(tables):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(compute, "switch_model", strong_switch)
        found = {load: mim_sizing.size(column_config(), tables, sizing_result(load), BOUNDS, loads=no_extra)
                 for load in (30.0, 40.0)}
    for load, record in found.items():
        print(f"RBL {load} fF: MiM {record['sizes']['mim_w_um']} x {record['sizes']['mim_l_um']} um, least step "
              f"{record['predicted']['least_step_mv']}")
    return found


def least_step_condition(record):
    where = record["predicted"]["least_step_mv"]["where"]
    return where, record["predicted"]["by_condition"][where]


def test_the_sized_mim_meets_the_least_step_and_one_grid_step_longer_misses(sized):
    record = sized[30.0]
    predicted = record["predicted"]
    print(f"least step {predicted['least_step_mv']}, one step longer {predicted['longer_by_one_step_mv']:.4f} mV")
    assert predicted["least_step_mv"]["value"] >= record["targets"]["least_step_mv"] == 40.0
    assert predicted["longer_by_one_step_mv"] < record["targets"]["least_step_mv"]
    assert record["sizes"]["mim_l_um"] == pytest.approx(round(record["sizes"]["mim_l_um"] / 0.005) * 0.005)


def test_a_load_added_to_rbl_shrinks_the_mim_by_that_load(sized, tables):
    where, base = least_step_condition(sized[30.0])
    _, loaded = least_step_condition(sized[40.0])
    print(f"at {where}: MiM {base['mim_ff']:.3f} fF with 30 fF on RBL, {loaded['mim_ff']:.3f} fF with 40 fF")
    assert base["mim_ff"] - loaded["mim_ff"] == pytest.approx(10.0, abs=0.1)
    assert sized[40.0]["predicted"]["least_step_mv"]["value"] == pytest.approx(40.0, abs=0.05)


def test_the_record_holds_every_size_key_and_the_pulse(sized):
    record = sized[30.0]
    assert record["switch_copies"] == 1 and record["sizes"]["sw_n_w_um"] == 0.84
    assert sorted(record["sizes"]) == sorted(mim_load.SIZE_KEYS)
    assert record["timing"] == {"t_c_ns": 0.3, "t_cpre_ns": 40.0, "t_csample_ns": 0.5}
    assert record["predicted"]["inl_lsb"]["met"] and record["predicted"]["above_flip_v"]["met"]


def test_largest_length_just_past_its_limit():
    def least(length):
        return 100.0 - length

    def meets(length):
        return least(length) >= 60.0

    assert mim_sizing.largest_length(2.0, 100.0, meets, least) == pytest.approx(40.0)
    assert mim_sizing.largest_length(2.0, 100.0, lambda length: least(length) >= 60.001, least) == pytest.approx(39.995)


def test_largest_length_starts_past_the_peak_of_the_least_step():
    def least(length):
        return min(10.0 * length, 100.0 - length)

    assert mim_sizing.largest_length(2.0, 100.0, lambda length: least(length) >= 60.0, least) == pytest.approx(40.0)


def test_no_length_that_meets_fails():
    with pytest.raises(SizingError, match="no MiM"):
        mim_sizing.largest_length(2.0, 100.0, lambda length: False, lambda length: 1.0)


def test_a_record_without_the_stack_mismatch_fails(tables):
    result = sizing_result(30.0)
    result["read_current_mismatch"] = {}
    with pytest.raises(SizingError, match="read-stack mismatch"):
        mim_sizing.size(column_config(), tables, result, BOUNDS, loads=no_extra)


# ---- the sizing record ----

def write_record(folder, mim):
    (folder / "build" / "col16").mkdir(parents=True)
    (folder / "build" / "col16" / "sizing.json").write_text(json.dumps({"mim": mim} if mim is not None else {}))


@pytest.fixture
def col16():
    return config.load(ROOT / "configs" / "col16.toml")


TIMING = {"t_c_ns": 0.3, "t_cpre_ns": 4.0, "t_csample_ns": 1.5}


def test_record_reads_back(col16, tmp_path, monkeypatch):
    sizes = {key: 4.0 for key in mim_load.SIZE_KEYS}
    write_record(tmp_path, {"sizes": sizes, "timing": TIMING})
    monkeypatch.chdir(tmp_path)
    assert mim_load.sizes(col16) == sizes
    assert mim_load.record(col16)["timing"] == TIMING


@pytest.mark.parametrize("mim, message", [
    (None, "no mim entry"),
    ({"sizes": {"mim_w_um": 4.0}}, "must hold"),
    ({"sizes": {**{key: 4.0 for key in mim_load.SIZE_KEYS}, "mim_l_um": "long"}}, "mim_l_um"),
    ({"sizes": {**{key: 4.0 for key in mim_load.SIZE_KEYS}, "pre_w_um": -1.0}}, "pre_w_um"),
    ({"sizes": {key: 4.0 for key in mim_load.SIZE_KEYS}}, "mim timing must hold"),
    ({"sizes": {key: 4.0 for key in mim_load.SIZE_KEYS}, "timing": {**TIMING, "t_csample_ns": 0}}, "t_csample_ns"),
])
def test_a_missing_or_garbled_record_fails(col16, tmp_path, monkeypatch, mim, message):
    write_record(tmp_path, mim)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match=message):
        mim_load.sizes(col16)


def test_a_missing_record_file_fails(col16, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        mim_load.sizes(col16)


def test_the_read_stand_in_holds_the_switch_and_the_least_mim(col16):
    stand_in = mim_sizing.read_stand_in(col16.grid)
    assert sorted(stand_in) == sorted(mim_load.SIZE_KEYS)
    assert stand_in["sw_n_w_um"] == max(col16.grid["nmos_w_um"]) and stand_in["mim_l_um"] == min(col16.grid["mim_side_um"])
