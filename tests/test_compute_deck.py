"""Compute deck tests."""

import re
from pathlib import Path

import pytest

from khurel import config
from khurel.predict import column
from khurel.predict.cell import Condition

ROOT = Path(__file__).resolve().parents[1]

CELL = {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15, "wa_w_um": 0.42, "wa_l_um": 0.18,
        "ra_w_um": 0.42, "ra_l_um": 0.18}
SENSE = {"pass_w_um": 0.84, "pass_l_um": 0.15, "pp_w_um": 0.42, "pp_l_um": 0.15, "np_w_um": 1.5, "np_l_um": 0.5,
         "tail_w_um": 1.5, "tail_l_um": 0.15, "dzs_w_um": 0.42, "dzs_l_um": 0.15, "foot_w_um": 0.42, "foot_l_um": 1.0}
COLUMN = {"pre_w_um": 2.0, "pre_l_um": 0.15, "hi_w_um": 5.0, "hi_l_um": 1.0, "inv_n_w_um": 0.42, "inv_n_l_um": 0.15,
          "inv_p_w_um": 0.84, "inv_p_l_um": 0.15, "dummy_n_w_um": 15.0, "dummy_n_l_um": 0.15, "dummy_p_w_um": 15.0,
          "dummy_p_l_um": 0.15}
DRIVER = {"pd_w_um": 3.0, "pd_l_um": 0.15, "pu_w_um": 0.84, "pu_l_um": 0.15, "inv_n_w_um": 0.42, "inv_n_l_um": 0.15,
          "inv_p_w_um": 0.84, "inv_p_l_um": 0.15}
MIM = {"sw_n_w_um": 15.0, "sw_n_l_um": 0.15, "sw_p_w_um": 15.0, "sw_p_l_um": 0.15, "pre_w_um": 5.0, "pre_l_um": 0.15,
       "mim_w_um": 4.0, "mim_l_um": 32.67}


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs" / "col16.toml")


def deck(cfg, count, process="tt"):
    return column.compute_deck(cfg, CELL, SENSE, COLUMN, DRIVER, MIM, {"RBL": 15.0}, Condition(process, 1.8, 27.0),
                               0.3, count, 0.5)


def test_deck_raises_the_compute_rows_and_writes_count_of_them_to_one(col16):
    text = deck(col16, 3)
    line = next(line for line in text.splitlines() if line.startswith("xcol "))
    nets = line.split()[1:-1]
    rwl = nets[3:3 + 16]
    print(f"RWL[15:0] nets {rwl}")
    assert rwl == ["RWLOFF"] * 8 + ["RWLON"] * 8
    initial = next(line for line in text.splitlines() if line.startswith(".ic "))
    ones = sorted(int(row) for row in re.findall(r"v\(xcol\.xarray\.q\[(\d+)\]\)=1\.8\b", initial))
    print(f"rows holding 1: {ones}")
    assert ones == [0, 1, 2]
    assert "v(xcol.xmim.mim)=1.8" in initial and "vcmode CMODE 0 1.8" in text
    assert len(re.findall(r'^echo "compute_cell', text, re.M)) == 8


def test_deck_holds_the_pulse_of_the_record(col16):
    text = deck(col16, 8)
    pulse = re.search(r"vrwl_on RWLON 0 pwl\(0 0 ([\d.]+)n 0 ([\d.]+)n 1.8 ([\d.]+)n 1.8 ([\d.]+)n 0\)", text)
    start, risen, fall, fallen = (float(value) for value in pulse.groups())
    print(f"wordline {start} to {fallen} ns")
    assert (fall + fallen) / 2 - (start + risen) / 2 == pytest.approx(0.3)


@pytest.mark.parametrize("process, level", [("ss", "high"), ("ff", "low")])
def test_compute_models_take_the_capacitor_corner_of_the_process(col16, process, level):
    text = deck(col16, 1, process)
    print([line for line in text.splitlines() if "cap" in line and "include" in line])
    assert f"parameters_cap_{level}.spice" in text and f"res_{level}__cap_{level}.spice" in text
    assert "parameters_cap_nom.spice" not in text and "cap_typical" not in text


def test_compute_models_at_tt_stay_nominal(col16):
    text = deck(col16, 1, "tt")
    assert "parameters_cap_nom.spice" in text and "res_typical__cap_typical.spice" in text


def test_a_model_section_without_the_nominal_cards_fails(col16, monkeypatch):
    monkeypatch.setattr(column, "_head", lambda cfg, condition: [".include models_fet.spice"])
    with pytest.raises(column.ColumnError, match="hold no"):
        column.passive_head(col16, Condition("ff", 1.98, -40.0))
