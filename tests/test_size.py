"""Sizer tests."""

import json
from pathlib import Path

import pytest

from khurel import config, size
from khurel.predict import cell as predict
from khurel.size import Result, SizingError
from khurel.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "tables"

# A grid that the table subset covers
SMALL_GRID = {"nmos_w_um": (0.42, 0.84), "nmos_l_um": (0.15, 0.18), "pmos_w_um": (0.42, 0.84),
              "pmos_l_um": (0.15, 0.18)}

# The least cell of the grid
LEAST = {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15, "wa_w_um": 0.42, "wa_l_um": 0.15,
         "ra_w_um": 0.42, "ra_l_um": 0.15}


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs/col16.toml")


def target(**changes):
    values = dict(snm_min_mv=150.0, sigmas=3.0, write_trip_min_v=0.2, t_se_max_ns=2.0, swing_mv=150.0,
                  rbl_cap_ff=13.5)
    values.update(changes)
    return size.Targets(**values)


# ---- limits and targets ----

def test_limits_come_from_the_specification():
    found = size.limits(ROOT / "signoff/col16.limits.toml")
    assert found == {"read_snm": 120.0, "read_access": 3.0, "read1_swing_needed": 150.0, "read0_equal_inputs": 0.0,
                     "read0_energy_ratio": 0.6, "compute_step": 30.0, "compute_inl": 0.5}


def test_missing_garbled_or_short_limits_fail(tmp_path):
    with pytest.raises(SizingError, match="no limits file"):
        size.limits(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(SizingError, match="unreadable limits file"):
        size.limits(tmp_path / "bad.toml")
    (tmp_path / "short.toml").write_text('[[spec]]\nname = "read_snm"\nmin = 120\n')
    with pytest.raises(SizingError, match="row read_access has no max bound"):
        size.limits(tmp_path / "short.toml")


def test_targets_add_the_margins(col16):
    found = size.targets(col16, {"read_snm": 120.0, "read_access": 3.0, "read1_swing_needed": 150.0})
    assert found.snm_min_mv == 150.0 and found.t_se_max_ns == pytest.approx(2.0)
    # 13.5 fF taken down by 150 mV in 2 ns
    assert found.read_current_min_a == pytest.approx(13.5e-15 * 0.15 / 2e-9)


def test_a_sense_time_that_fills_the_access_fails(col16):
    with pytest.raises(SizingError, match="leaves no time for the bitline"):
        size.targets(col16, {"read_snm": 120.0, "read_access": 1.0, "read1_swing_needed": 150.0})


# ---- candidates ----

def test_candidates_keep_to_the_template():
    sets = size.candidates(SMALL_GRID)
    print(f"{len(sets)} sets in the small grid")
    assert all(s["pd_l_um"] == s["pu_l_um"] and s["wa_w_um"] <= s["pd_w_um"] for s in sets)
    # Pull-downs of 0.42 um take one access width and those of 0.84 um two, each at two lengths; the pull-up
    # has two widths and N5 four sizes
    assert len(sets) == (2 * 2 + 2 * 4) * 2 * 4


# ---- search ----

def test_search_takes_the_least_area_that_passes():
    sets = [dict(LEAST, pd_w_um=width) for width in (0.84, 0.42, 0.55)]
    boxes = [(3.0, 5.0), (3.0, 4.0), (3.0, 4.5)]

    def check(sizes):
        if sizes["pd_w_um"] < 0.5:
            return "read_snm", Result(False, 140.0, "sf 1.62 V 125 C"), ["read_current"]
        return None

    chosen, rejected = size.search(sets, boxes, check, lambda name, result: f"{name} {result.value}")
    assert sets[chosen]["pd_w_um"] == 0.55
    assert [entry["cell"]["pd_w_um"] for entry in rejected] == [0.42]
    assert rejected[0]["missed"] == "read_snm 140.0"


def test_search_breaks_ties_by_gate_area():
    sets = [dict(LEAST, ra_l_um=length) for length in (0.25, 0.18)]
    chosen, _ = size.search(sets, [(3.0, 4.0), (3.0, 4.0)], lambda sizes: None, str)
    assert sets[chosen]["ra_l_um"] == 0.18


def test_search_with_no_pass_names_the_figure_never_met():
    sets = [dict(LEAST, pd_w_um=0.42 + 0.01 * index) for index in range(5)]
    boxes = [(1.0, 1.0 + index) for index in range(5)]

    def check(sizes):
        return "read_snm", Result(False, 100.0 + sizes["pd_w_um"], "sf 1.98 V 125 C"), ["read_current"]

    with pytest.raises(SizingError, match=r"none of the 5 smallest of 5 .*read_snm 100.46 \(the best of any set"):
        size.search(sets, boxes, check, lambda name, result: f"{name} {result.value:.2f}")


def test_search_stops_after_its_count(monkeypatch):
    monkeypatch.setattr(size, "MAX_SETS", 3)
    calls = []

    def check(sizes):
        calls.append(sizes)
        return "write_trip", Result(False, 0.1, "fs 1.62 V 125 C"), []

    with pytest.raises(SizingError, match="none of the 3 smallest of 10"):
        size.search([dict(LEAST, ra_w_um=0.42 + 0.1 * index) for index in range(10)], [(1.0, 1.0)] * 10, check,
                    lambda n, r: n)
    assert len(calls) == 3


# ---- figures: the worst is held, in both orders ----

def fake_figures(monkeypatch, values, **changes):
    """Figures whose read SNM at each condition comes from values, by condition name."""
    where = size.Conditions(box=[predict.Condition("sf", 1.62, 125), predict.Condition("ff", 1.98, -40)],
                            mismatch=[], write=[], access=[])
    monkeypatch.setattr(predict.Cell, "from_tables", classmethod(
        lambda cls, tables, sizes, condition, shifts=None: condition))
    monkeypatch.setattr(predict, "read_snm_mv", lambda condition: values[condition.name])
    return size.Figures(None, target(**changes), where)


@pytest.mark.parametrize("values, worst", [
    ({"sf 1.62 V 125 C": 160.0, "ff 1.98 V -40 C": 200.0}, ("sf 1.62 V 125 C", 160.0)),
    ({"sf 1.62 V 125 C": 200.0, "ff 1.98 V -40 C": 160.0}, ("ff 1.98 V -40 C", 160.0)),
])
def test_read_snm_holds_the_worst_condition(monkeypatch, values, worst):
    result = fake_figures(monkeypatch, values).read_snm(LEAST)
    assert (result.where, result.value) == worst and result.passed


@pytest.mark.parametrize("least, passed", [(150.0, True), (149.99, False)])
def test_read_snm_just_at_and_just_under_the_target(monkeypatch, least, passed):
    figures = fake_figures(monkeypatch, {"sf 1.62 V 125 C": least, "ff 1.98 V -40 C": 300.0})
    assert figures.read_snm(LEAST).passed is passed


# ---- the kit's tables: one step above a failing size ----

@pytest.fixture(scope="module")
def kit_search():
    """Figures of the table subset at 27 C, with every set of the small grid and its drawn box."""
    tables = Tables(FIXTURE)
    where = size.Conditions(box=[predict.Condition("tt", 1.8, 27), predict.Condition("sf", 1.62, 27)],
                            mismatch=[predict.Condition("tt", 1.62, 27)],
                            write=[predict.Condition("fs", 1.62, 27)],
                            access=[predict.Condition("tt", 1.62, 27)])
    sets = size.candidates(SMALL_GRID)
    boxes = size.areas(sets, SMALL_GRID)
    return tables, where, sets, boxes


def run_search(kit_search, snm_min_mv):
    tables, where, sets, boxes = kit_search
    figures = size.Figures(tables, target(snm_min_mv=snm_min_mv), where)
    chosen, rejected = size.search(sets, boxes, figures.first_miss, lambda name, result: name)
    return sets[chosen], rejected, figures


def test_the_smallest_cell_is_taken_when_it_passes_and_skipped_just_past_it(kit_search):
    smallest, rejected, figures = run_search(kit_search, 100.0)
    assert rejected == []
    low = figures.read_snm_mismatch(smallest).value
    print(f"smallest cell {smallest}: read SNM less 3 sigma {low:.2f} mV")

    # Just under its figure it still passes; just over it, the next size up is taken
    again, rejected, _ = run_search(kit_search, low - 0.01)
    assert again == smallest and rejected == []
    larger, rejected, figures = run_search(kit_search, low + 0.01)
    print(f"target {low + 0.01:.2f} mV: took {larger} after {len(rejected)} misses")
    assert larger != smallest and rejected[0]["cell"] == smallest
    assert rejected[0]["missed"] == "read_snm_mismatch"
    assert figures.read_snm_mismatch(larger).value >= low + 0.01


def test_a_cell_just_past_its_half_select_margin_is_skipped(kit_search):
    # With N5 longer than N3 and N4, each half-select lobe's own sigma leaves less than the read SNM does, so
    # between the two margins the half-select check alone rejects the cell and the next one is taken
    tables, where, _, _ = kit_search
    short = {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15, "wa_w_um": 0.42, "wa_l_um": 0.15,
             "ra_w_um": 0.42, "ra_l_um": 0.18}
    matched = dict(short, wa_l_um=0.18)
    probe = size.Figures(tables, target(snm_min_mv=100.0), where)
    read, half = probe.read_snm_mismatch(short).value, probe.half_select_mismatch(short).value
    print(f"write access 0.15 um: read SNM less 3 sigma {read:.2f} mV, least lobe less 3 sigma {half:.2f} mV")
    assert half < read

    def search(need):
        figures = size.Figures(tables, target(snm_min_mv=need), where)
        chosen, rejected = size.search([short, matched], [(1.0, 1.0), (1.0, 1.1)], figures.first_miss,
                                       lambda name, result: name)
        return chosen, rejected

    assert search(half - 0.01) == (0, [])
    chosen, rejected = search(half + 0.01)
    print(f"target {half + 0.01:.2f} mV: took set {chosen}, rejected {rejected}")
    assert chosen == 1 and rejected[0]["missed"] == "half_select_mismatch"


def test_a_target_that_no_size_meets_fails_naming_it(kit_search):
    with pytest.raises(SizingError, match=r"read_snm_mismatch \(the best of any set\)"):
        run_search(kit_search, 1000.0)


def test_sizing_record_holds_the_chosen_cell(kit_search, col16, tmp_path):
    tables, where, sets, boxes = kit_search
    figures = size.Figures(tables, target(snm_min_mv=100.0), where)
    chosen, rejected = size.search(sets, boxes, figures.first_miss, lambda name, result: name)
    record = size.record(col16, tables, target(snm_min_mv=100.0), where, sets[chosen], boxes[chosen], rejected,
                         figures)
    text = json.dumps(record)
    assert record["cell"] == sets[chosen]
    assert record["generated"].startswith("generated by khurel size from configs/col16.toml")
    assert set(record["worst"]) == {"read_snm_mv", "read_snm_mismatch_mv", "write_trip_v", "read_current_ua",
                                    "t_se_ns", "half_select_snm_mv", "half_select_mismatch_mv"}
    lobes = record["worst"]["half_select_mismatch_mv"]["by_condition"]["tt 1.62 V 27 C"]
    assert len(lobes["lobes_mv"]) == len(lobes["sigma_mv"]) == 2
    assert record["area_um2"] == pytest.approx(boxes[chosen][0] * boxes[chosen][1], abs=1e-3)
    assert "NaN" not in text and "Infinity" not in text


# ---- the kit's top supply ----

def test_a_configuration_at_the_top_supply_sizes(tmp_path, monkeypatch):
    # Size the bitcell as the size stage does, in a tree of its own: the table subset as its tables and col16's
    # specification. The latch is not sized here, because the subset's grid holds no latch that meets its window.
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tables").symlink_to(FIXTURE)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "top198.limits.toml").write_text((ROOT / "signoff/col16.limits.toml").read_text())
    monkeypatch.chdir(tmp_path)
    cfg = config.load(ROOT / "tests/cases/top_supply/top198.toml")
    record = size.size_cell(cfg, Tables(Path("build", "tables")))
    print(f"top198: {record['cell']}, least read SNM less 3 sigma {record['worst']['read_snm_mismatch_mv']}")

    # The record holds the read SNM less three sigma at 1.98 V
    rows = record["worst"]["read_snm_mismatch_mv"]["by_condition"]
    assert list(rows) == ["tt 1.98 V 27 C"]
    row = rows["tt 1.98 V 27 C"]
    assert row["low_mv"] == pytest.approx(row["nominal_mv"] - 3 * row["sigma_mv"], abs=1e-3)
    assert row["low_mv"] >= 150.0
