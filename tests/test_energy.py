"""Read energy study tests."""

import pytest

from khurel import energy

GRID = {"pmos_w_um": [0.42, 0.55, 0.84, 1.0, 1.5, 2.0], "nmos_w_um": [0.42, 0.55, 0.84, 1.0, 1.5, 2.0],
        "nmos_l_um": [0.15, 0.18, 0.25, 0.5]}
RECORD = {"column": {"sizes": {"pre_w_um": 1.5, "hi_w_um": 2.0, "hi_l_um": 0.25},
                     "timing": {"t_se_ns": 0.215, "t_sense_ns": 1.0, "t_rwl_ns": 1.215}},
          "sense": {"sizes": {"np_w_um": 1.5, "np_l_um": 0.5}}}


def test_variants_of_the_sized_column():
    found = {variant.name: variant for variant in energy.variants(RECORD, GRID)}
    print("variants:", list(found))
    assert found["sized"].column == {} and found["sized"].timing == {}
    assert found["t_rwl 215 ps (cut at SE)"].timing == {"t_rwl_ns": 0.215}
    assert found["t_rwl 715 ps"].timing == {"t_rwl_ns": 0.715}
    assert found["precharge 1 um"].column == {"pre_w_um": 1.0}
    assert found["HI capacitor 2/0.5 um"].column == {"hi_w_um": 2.0, "hi_l_um": 0.5}
    assert found["sense time 0.5 ns"].timing == {"t_sense_ns": 0.5, "t_rwl_ns": 0.715}
    assert found["latch np 0.84/0.5 um"].latch == {"np_w_um": 0.84}
    assert found["latch least (np, tail and pass at the grid's least)"].latch["np_w_um"] == 0.42


def test_least_precharge_has_no_narrower_variant():
    record = {**RECORD, "column": {**RECORD["column"], "sizes": {"pre_w_um": 0.42, "hi_w_um": 2.0, "hi_l_um": 0.5}}}
    names = [variant.name for variant in energy.variants(record, GRID)]
    assert not any(name.startswith(("precharge", "HI capacitor")) for name in names)


class Config:
    name = "col16"


def test_missing_record_fails(tmp_path):
    with pytest.raises(RuntimeError, match="is missing"):
        energy.build(Config(), tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "sizing.json").write_text('{"column": {}}')
    with pytest.raises(RuntimeError, match="garbled sizing record"):
        energy.build(Config(), tmp_path)
