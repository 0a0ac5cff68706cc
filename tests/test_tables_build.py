"""Table build tests on a small grid."""

import dataclasses
import json
import math
from pathlib import Path
from types import MappingProxyType

import pytest

from khurel import config, ngspice, tables
from khurel.tables import Tables

ROOT = Path(__file__).resolve().parents[1]

SMALL = {
    "nmos_w_um": (0.42, 0.84), "nmos_l_um": (0.15, 0.18), "pmos_w_um": (0.42, 0.84), "pmos_l_um": (0.15, 0.18),
    "vsb_v": (0.0, 0.3), "bias_step_v": 0.1, "mismatch_w_um": (0.42, 0.84), "mismatch_l_um": (0.15, 0.25),
    "mismatch_pairs": 20, "mim_side_um": (5.0, 10.0), "res_w_um": (0.35,), "res_l_um": (5.0, 20.0),
}


def small(**changes):
    cfg = config.load(ROOT / "configs" / "col16.toml")
    return dataclasses.replace(cfg, grid=MappingProxyType({**SMALL, **changes}))


def build(cfg, folder):
    lines = list(tables.build(cfg, folder / "col16"))
    print("\n".join(lines))
    return lines


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    return folder, build(small(), folder)


def test_plan_holds_the_top_supply_and_the_sigma_count():
    found = tables.plan(config.load(ROOT / "configs" / "col16.toml"))
    assert found["vdd_top_v"] == 1.98 and found["sigmas"] == 3.0
    assert "bias_v" not in found


def test_both_configurations_share_one_plan():
    # col32 runs at 1.62 V only, and must still find the tables that col16 built
    plans = [tables.plan(config.load(ROOT / "configs" / f"{name}.toml")) for name in ("col16", "col32")]
    assert plans[0] == plans[1]
    assert plans[0]["vdd_nom_v"] == 1.8


def test_build_writes_tables_that_open(built):
    folder, lines = built
    found = Tables(folder / "tables")
    runs = 2 * 5 * 3 + 2 * 4 + 3 * 3
    assert lines[0].startswith(f"running {runs} ngspice runs on {ngspice.workers()} workers")
    assert found.index["runs"] == runs

    # The sweeps reach the top supply plus three of the largest single-device sigmas, and no step further
    largest = max(found.sigma_vt(device, w, l) / math.sqrt(2) for device, kind in (("nfet", "nmos"), ("pfet", "pmos"))
                  for w in SMALL[f"{kind}_w_um"] for l in SMALL[f"{kind}_l_um"])
    reach = 1.98 + 3 * largest
    top = found.axes("nfet")["vgs"][-1]
    print(f"largest single sigma {largest * 1e3:.1f} mV, reach {reach:.3f} V, sweep top {top:g} V")
    assert found.index["bias_reach"]["single_sigma_v"] == pytest.approx(largest)
    assert reach <= top < reach + SMALL["bias_step_v"]
    assert found.axes("pfet")["vgs"] == found.axes("nfet")["vgs"] == found.axes("nfet")["vds"]
    assert found.iv("nfet", "tt", "id", temp=27.0, w=0.42, l=0.15, vgs=1.8, vds=1.8) > 1e-4
    assert not list((folder / "tables" / "runs").rglob("*.raw"))


def test_second_build_of_the_same_grid_runs_nothing(built):
    folder, _ = built
    assert build(small(), folder) == [f"{folder / 'tables'} is current for this grid; nothing run"]


def test_changed_byte_makes_the_tables_stale(built, tmp_path):
    folder, _ = built
    copy = tmp_path / "tables"
    (copy).mkdir()
    for path in (folder / "tables").glob("*.*"):
        (copy / path.name).write_bytes(path.read_bytes())
    assert tables._current(copy, json.loads((copy / "index.json").read_text())["plan"])
    data = bytearray((copy / "passives.npz").read_bytes())
    data[-5] ^= 1
    (copy / "passives.npz").write_bytes(bytes(data))
    assert not tables._current(copy, json.loads((copy / "index.json").read_text())["plan"])


def test_failed_run_names_its_deck_and_keeps_the_old_tables(built, monkeypatch, tmp_path):
    folder, _ = built
    before = (folder / "tables" / "index.json").read_text()
    monkeypatch.setitem(tables.DEVICES, "pfet", "nokit_pfet")
    with pytest.raises(ngspice.NgspiceError, match=r"mismatch-pfet-w0\.42-l0\.15/run\.sp: "):
        build(small(mismatch_pairs=21), folder)
    assert (folder / "tables" / "index.json").read_text() == before


def test_missing_kit_fails_naming_the_library(tmp_path):
    cfg = dataclasses.replace(small(), pdk_dir=tmp_path / "nokit")
    with pytest.raises(ngspice.NgspiceError, match="nokit.*sky130.lib.spice: cannot read"):
        build(cfg, tmp_path)
