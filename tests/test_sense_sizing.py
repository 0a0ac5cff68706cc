"""Sense latch sizing tests."""

import json
import math
from pathlib import Path

import pytest

from khurel import config, sense_sizing
from khurel.predict import sense
from khurel.predict.sense import Spread
from khurel.sense_sizing import Window
from khurel.size import limits
from khurel.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]

WINDOW = Window(low_mv=0.0, high_mv=150.0, sigmas=3.0, sigma_target_mv=20.0)

GRID = {"nmos_w_um": (0.42, 0.55, 0.84, 1.0, 1.5, 2.0, 3.0, 5.0), "nmos_l_um": (0.15, 0.18, 0.25, 0.35, 0.5, 1.0),
        "pmos_w_um": (0.42, 0.55, 0.84, 1.0, 1.5, 2.0, 3.0, 5.0), "pmos_l_um": (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)}

LEAST = {"pass_w_um": 0.42, "pass_l_um": 0.15, "pp_w_um": 0.42, "pp_l_um": 0.15, "np_w_um": 0.42, "np_l_um": 0.15,
         "tail_w_um": 0.42, "tail_l_um": 0.15, "dzs_w_um": 0.42, "dzs_l_um": 0.15, "foot_w_um": 0.42,
         "foot_l_um": 0.15}


def spread(bias, sigma):
    return Spread(bias, sigma, {"MN1": sigma}, {"MN1": sigma})


# ---- the window ----

@pytest.mark.parametrize("bias, sigma, passed", [
    (75.0, 20.0, True),
    (90.0, 19.99, True),        # 149.97 mV at the top
    (90.0, 20.0, True),         # sigma at its target and 150.0 mV at the top
    (90.01, 20.0, False),       # 150.01 mV at the top
    (59.99, 20.0, False),       # -0.01 mV at the bottom
    (60.0, 20.0, True),         # 0.0 mV at the bottom
    (75.0, 20.01, False),       # sigma just over its target, inside the window
])
def test_window_edges(bias, sigma, passed):
    result = sense_sizing.window_check({"tt 1.62 V 125 C": spread(bias, sigma)}, WINDOW)
    print(f"bias {bias} mV, sigma {sigma} mV: margin {result.value:.3f} mV, passed {result.passed}")
    assert result.passed is passed


@pytest.mark.parametrize("first, second, worst", [
    ((128.0, 5.0), (24.0, 5.0), "hot"),
    ((24.0, 5.0), (128.0, 5.0), "cold"),
])
def test_window_holds_the_worst_condition_in_either_order(first, second, worst):
    # 128 + 15 leaves 7 mV at the top, and 24 - 15 leaves 9 mV at the bottom
    result = sense_sizing.window_check({"hot": spread(*first), "cold": spread(*second)}, WINDOW)
    print(f"worst {result.where}, margin {result.value:.2f} mV")
    assert result.where == worst and result.value == pytest.approx(7.0)


def test_window_with_no_condition_fails():
    with pytest.raises(SizingError, match="no condition"):
        sense_sizing.window_check({}, WINDOW)


def test_a_sigma_target_that_does_not_fit_the_window_fails():
    cfg = config.load(ROOT / "configs/col16.toml")
    bounds = {"read0_equal_inputs": 0.0, "read1_swing_needed": 150.0}
    assert sense_sizing.trip_window(cfg, bounds).band_mv == pytest.approx(15.0)
    with pytest.raises(SizingError, match="sense_sigma_mv 20 mV at 3 sigma does not fit"):
        sense_sizing.trip_window(cfg, {"read0_equal_inputs": 0.0, "read1_swing_needed": 119.9})


# ---- ladders ----

def test_ladder_keeps_the_ratio_and_grows_by_area():
    steps = sense_sizing.ladder(GRID["nmos_w_um"], GRID["nmos_l_um"], (0.42, 0.15))
    print("ladder from 0.42/0.15:", steps)
    assert steps[0] == (0.42, 0.15)
    assert all(2.8 / 1.3 <= w / l <= 2.8 * 1.3 for w, l in steps)
    areas = [w * l for w, l in steps]
    assert areas == sorted(areas) and (1.5, 0.5) in steps and (5.0, 0.15) not in steps


def test_growing_keeps_the_tail_and_foot_with_what_they_feed():
    bigger = sense_sizing.grown(LEAST, "np", GRID)
    assert (bigger["np_w_um"], bigger["np_l_um"]) == (0.42, 0.18) and bigger["tail_w_um"] == 0.42
    bigger = sense_sizing.grown(bigger, "np", GRID)
    assert (bigger["np_w_um"], bigger["np_l_um"]) == (0.55, 0.18) and bigger["tail_w_um"] == 0.55
    bigger = sense_sizing.grown(dict(LEAST, dzs_w_um=0.84, dzs_l_um=0.25, foot_w_um=0.84), "dzs", GRID)
    assert (bigger["dzs_w_um"], bigger["dzs_l_um"]) == (0.84, 0.35)
    assert bigger["foot_w_um"] == 0.84 and bigger["foot_l_um"] == 0.15
    for group in ("pp", "pass"):
        bigger = sense_sizing.grown(dict(LEAST, pass_l_um=0.15), group, GRID)
        assert bigger[f"{group}_w_um"] == 0.55 and bigger[f"{group}_l_um"] == 0.15
    assert sense_sizing.grown(dict(LEAST, pass_w_um=5.0), "pass", GRID) is None


# ---- the search, on made-up latches ----

def made_up(bias_of, sigma_of):
    """Evaluators of a latch whose bias and sigma follow the given functions of its sizes."""
    calls = {"bias": 0, "spread": 0}

    def biases(sets):
        calls["bias"] += len(sets)
        return [{"cold": bias_of(sizes), "hot": bias_of(sizes) - 5.0} for sizes in sets]

    def spreads(sizes):
        calls["spread"] += 1
        sigma = sigma_of(sizes)
        return {"cold": Spread(bias_of(sizes), sigma, {"MN1": sigma, "MP1": 1.0}, {}),
                "hot": Spread(bias_of(sizes) - 5.0, sigma, {"MN1": sigma, "MP1": 1.0}, {})}

    return biases, spreads, calls


def test_search_grows_the_largest_contributor_until_the_window_is_met():
    # The foot's length sets the bias, and the NMOS pair's area the sigma
    biases, spreads, calls = made_up(lambda s: 100.0 - 25.0 * s["foot_l_um"],
                                     lambda s: 8.0 / math.sqrt(s["np_w_um"] * s["np_l_um"]))
    sizes, result, history = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads)
    print(f"{len(history)} steps, {calls}: {sizes}")
    assert result.passed and sizes["foot_l_um"] == 1.0
    assert 8.0 / math.sqrt(sizes["np_w_um"] * sizes["np_l_um"]) <= 20.0
    assert [step.get("grew") for step in history][:-1] == ["np"] * (len(history) - 1)


def test_search_widens_the_pass_devices_when_every_foot_leaves_the_bias_high():
    biases, spreads, _ = made_up(lambda s: 200.0 - 200.0 * s["pass_w_um"] + 84.0, lambda s: 10.0)
    sizes, result, history = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads)
    print([step.get("grew") for step in history], sizes["pass_w_um"])
    assert history[0]["grew"] == "pass" and result.passed


def off_of(value_of):
    """path_off of a made-up latch: the bias with EQ held low, the same at both conditions but 5 mV apart."""
    return lambda sizes: {"cold": value_of(sizes), "hot": value_of(sizes) - 5.0}


def test_search_leaves_a_foot_whose_path_sets_under_half_the_bias():
    # The long foot centres the bias, but the path off leaves 40 mV of it; only feet of 0.35 um and shorter
    # double that, and of those 0.35 um lies nearest the centre
    biases, spreads, _ = made_up(lambda s: 40.0 + 16.0 / s["foot_l_um"], lambda s: 10.0)
    sizes, result, history = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, path_off=off_of(lambda s: 40.0))
    print(f"foot {sizes['foot_l_um']}, biases {history[-1]['bias_mv']}, path off {history[-1]['path_off_mv']}")
    assert result.passed and sizes["foot_l_um"] == 0.35
    # Without the rule the same latch takes the foot of 0.5 um, whose path sets 24 of its 72 mV at the cold side
    sizes, _, _ = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads)
    assert sizes["foot_l_um"] == 0.5


def test_tuning_runs_the_feet_from_the_longest_and_stops_past_the_centre():
    # 1.0 and 0.5 um leave the bias under the centre, 0.35 um puts it over at both conditions with the path's
    # share met, so 0.25 um is run beside it and 0.18 and 0.15 um are not
    biases, spreads, calls = made_up(lambda s: 40.0 + 16.0 / s["foot_l_um"], lambda s: 10.0)
    sizes, result, _ = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, steps=1,
                                           path_off=off_of(lambda s: 40.0))
    print(f"foot {sizes['foot_l_um']} after {calls['bias']} latches run")
    assert result.passed and sizes["foot_l_um"] == 0.35 and calls["bias"] == 4


@pytest.mark.parametrize("off_mv, share_held", [(37.5, True), (37.6, False)])
def test_path_share_edge(off_mv, share_held):
    # A bias of 80 mV at the cold side and 75 at the hot: the path must set at least half at both
    biases, spreads, _ = made_up(lambda s: 80.0, lambda s: 10.0)
    off = lambda sizes: {"cold": 30.0, "hot": off_mv}
    if share_held:
        sizes, result, _ = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, steps=1, path_off=off)
        assert result.passed
    else:
        with pytest.raises(SizingError, match="no step centred the bias"):
            sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, steps=1, path_off=off)


def test_path_share_holds_the_worst_condition_in_either_order():
    biases, spreads, _ = made_up(lambda s: 80.0, lambda s: 10.0)
    for off in ({"cold": 41.0, "hot": 10.0}, {"cold": 10.0, "hot": 38.0}):
        with pytest.raises(SizingError, match="no step centred the bias"):
            sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, steps=1, path_off=lambda sizes: off)


def test_search_widens_the_pull_down_when_no_foot_gives_the_path_its_share():
    # The path's strength follows MND's width over the foot's length; the path off leaves 30 mV whatever the
    # sizes (25 mV at the hot side), so the path must set at least as much, and the middle of the biases (the
    # cold side's less 2.5 mV) must come within 15 mV of the 75 mV centre. MND at 1.0 um on the shortest foot
    # sets 33.3 mV, a middle of 60.8 mV; 0.84 um sets 28 mV, a middle of 55.5 mV.
    biases, spreads, _ = made_up(lambda s: 30.0 + 5.0 * s["dzs_w_um"] / s["foot_l_um"], lambda s: 10.0)
    sizes, result, history = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads,
                                                 path_off=off_of(lambda s: 30.0))
    print([step.get("grew") for step in history], sizes["dzs_w_um"], sizes["foot_l_um"])
    assert result.passed and history[0]["grew"] == "dzs_width"
    assert (sizes["dzs_w_um"], sizes["foot_l_um"]) == (1.0, 0.15)


def test_search_that_never_meets_the_window_fails_naming_its_best_margin():
    biases, spreads, _ = made_up(lambda s: 75.0, lambda s: 30.0)
    with pytest.raises(SizingError, match=r"after 3 steps; its best margin -30.0 mV"):
        sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, steps=3)


# ---- both supply edges ----

def made_up_supplies(bias_of, sigma_of, rise=1.5):
    """Evaluators of a latch whose bias at the lowest supply follows bias_of (5 mV more when hot), and rises by
    the factor rise at the highest supply, with the same sigma everywhere."""
    def by_condition(sizes):
        low = bias_of(sizes)
        return {"low cold": low, "low hot": low + 5.0, "high cold": rise * low, "high hot": rise * low}

    def biases(sets):
        return [by_condition(sizes) for sizes in sets]

    def spreads(sizes):
        sigma = sigma_of(sizes)
        return {name: Spread(bias, sigma, {"MN1": sigma, "MP1": 1.0}, {})
                for name, bias in by_condition(sizes).items()}

    return biases, spreads


def test_search_holds_the_window_at_both_supply_edges():
    # 60 mV at the lowest supply and 90 mV at the highest: the middle, 75 mV, lies on the centre, and the span
    # of 30 mV leaves 60 mV on either side, so sigma must come to 60 / 3 = 20 mV. The foot of 0.5 um sets it.
    biases, spreads = made_up_supplies(lambda s: 30.0 / s["foot_l_um"], lambda s: 6.0 / (s["np_w_um"] * s["np_l_um"]))
    sizes, result, history = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads)
    sigma = 6.0 / (sizes["np_w_um"] * sizes["np_l_um"])
    print(f"foot {sizes['foot_l_um']}, NMOS pair {sizes['np_w_um']}/{sizes['np_l_um']}, sigma {sigma:.2f} mV, "
          f"margin {result.value:.2f} mV, grew {[step.get('grew') for step in history]}")
    assert result.passed and sizes["foot_l_um"] == 0.5 and sigma <= 20.0
    assert all(step.get("grew") in ("np", None) for step in history)


def test_search_at_both_supply_edges_grows_until_sigma_fits_the_span():
    # The same middle with a span of 50 mV (50 and 100 mV) leaves 50 mV on either side: sigma at most 16.7 mV,
    # under the 20 mV target, so the pair grows past the size at which sigma meets the target alone
    biases, spreads = made_up_supplies(lambda s: 25.0 / s["foot_l_um"], lambda s: 6.0 / (s["np_w_um"] * s["np_l_um"]),
                                       rise=2.0)
    sizes, result, _ = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads)
    sigma = 6.0 / (sizes["np_w_um"] * sizes["np_l_um"])
    print(f"foot {sizes['foot_l_um']}, sigma {sigma:.2f} mV, margin {result.value:.2f} mV")
    assert result.passed and sigma <= 50.0 / 3


def test_search_grows_the_nmos_pair_when_it_alone_centres_the_biases():
    # Only the NMOS pair's area moves the bias (150 mV less 100 mV per um2), so widening the pass devices or the
    # pull-down leaves it high, and the pair grows along its ladder until the middle of the biases lies within
    # 15 mV of the centre: 1.5/0.5 um (0.75 um2) gives 75 mV, where 1.0/0.35 um (0.35 um2) gives 115 mV
    biases, spreads = made_up_supplies(lambda s: 150.0 - 100.0 * s["np_w_um"] * s["np_l_um"], lambda s: 5.0,
                                       rise=1.0)
    sizes, result, history = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads)
    grew = [step.get("grew") for step in history]
    print(f"grew {grew}, NMOS pair {sizes['np_w_um']}/{sizes['np_l_um']}, margin {result.value:.2f} mV")
    assert result.passed and (sizes["np_w_um"], sizes["np_l_um"]) == (1.5, 0.5)
    assert set(grew[:-1]) == {"np"} and grew[-1] is None
    assert sizes["pass_w_um"] == 0.42 and sizes["dzs_w_um"] == 0.42


@pytest.mark.parametrize("low_mv, centred", [(50.0, True), (49.99, False)])
def test_middle_of_the_biases_edge(low_mv, centred):
    # The biases run from low_mv to 70 mV over the conditions: a middle of 60 mV lies 15 mV under the centre,
    # the most that the 15 mV band takes before the pass devices, the pull-down or the NMOS pair grow
    def biases(sets):
        return [{"low cold": low_mv, "low hot": 70.0} for _ in sets]

    def spreads(sizes):
        return {"low cold": Spread(low_mv, 1.0, {"MN1": 1.0}, {}), "low hot": Spread(70.0, 1.0, {"MN1": 1.0}, {})}

    if centred:
        _, result, history = sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, steps=1)
        assert result.passed and "grew" not in history[0]
    else:
        with pytest.raises(SizingError, match="after 1 steps; no step centred the bias"):
            sense_sizing.search(LEAST, GRID, WINDOW, biases, spreads, steps=1)


def test_the_latch_is_sized_at_both_supply_edges_and_its_bench_current_at_the_lowest():
    cfg = config.load(ROOT / "configs/col16.toml")
    names = [condition.name for condition in sense_sizing.conditions(cfg)]
    print(names)
    assert names == ["tt 1.62 V -40 C", "tt 1.62 V 125 C", "tt 1.98 V -40 C", "tt 1.98 V 125 C"]
    assert [condition.name for condition in sense_sizing.current_conditions(cfg)] == names[:2]


@pytest.mark.parametrize("name", ["col16", "col32"])
def test_recorded_latch_holds_its_window_at_both_supply_edges(name, tmp_path, monkeypatch):
    """The committed latch's nominal swing needed, run on its own trip bench at tt at both supply and temperature
    edges, held with the record's greatest sigma against the sizer's own window (the limits file's bounds and
    sample count)."""
    monkeypatch.chdir(ROOT)
    cfg = config.load(ROOT / f"configs/{name}.toml")
    latch = json.loads((ROOT / f"designs/{name}/sizing.json").read_text())["sense"]
    where = sense_sizing.conditions(cfg)
    found = sense.swings_mv(cfg, [(latch["sizes"], latch["bench"], condition, {}) for condition in where], tmp_path)
    sigma = max(row["sigma_mv"] for row in latch["by_condition"].values())
    path = ROOT / f"signoff/{name}.limits.toml"
    window = sense_sizing.trip_window(cfg, limits(path), sense_sizing.row_samples(path, "read1_swing_needed"))
    result = sense_sizing.window_check({c.name: Spread(bias, sigma) for c, bias in zip(where, found)}, window)
    for condition, bias in zip(where, found):
        print(f"{name} {condition.name}: bias {bias:.1f} mV, sigma {sigma:.2f} mV, "
              f"{result.detail['by_condition'][condition.name]['low_mv']:.1f} to "
              f"{result.detail['by_condition'][condition.name]['high_mv']:.1f} mV")
    assert result.passed, f"{name}: margin {result.value:.1f} mV at {result.where}"


def test_search_key_follows_its_inputs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    cfg = config.load(ROOT / "configs/col16.toml")

    class Folder:
        folder = ROOT / "tests/cases/tables"

    bench = {"c_hi_ff": 74.622, "c_rbl_ff": 52.083, "i_cell_ua": 80.0}
    key = sense_sizing.search_key(cfg, Folder, bench, WINDOW)
    assert key == sense_sizing.search_key(cfg, Folder, dict(bench), WINDOW)
    assert key != sense_sizing.search_key(cfg, Folder, dict(bench, i_cell_ua=80.001), WINDOW)
    assert key != sense_sizing.search_key(cfg, Folder, bench, Window(0.0, 150.0, 3.0, 19.0))


# ---- the spread that forty samples can report ----

@pytest.mark.parametrize("samples, ratio", [(40, 1.22), (300, 1.08)])
def test_estimate_ratio_gives_the_sampling_band_of_the_plan(samples, ratio):
    # A sigma from 40 samples lies within 0.78 to 1.22 of the truth, from 300 within 0.92 to 1.08
    found = sense_sizing.estimate_ratio(samples)
    print(f"{samples} samples: a sigma estimate reads up to {found:.4f} of the truth")
    assert found == pytest.approx(ratio, abs=0.005)


def test_estimate_ratio_of_one_sample_fails():
    with pytest.raises(SizingError, match="two or more samples"):
        sense_sizing.estimate_ratio(1)


def test_window_widens_the_predicted_spread_by_the_estimate_ratio():
    # 86 + 3 x 17.8 = 139.4 mV fits, but 86 + 3 x 1.2208 x 17.8 = 151.2 mV does not
    found = {"cold": spread(86.0, 17.8)}
    assert sense_sizing.window_check(found, WINDOW).passed
    widened = Window(0.0, 150.0, 3.0, 20.0, sense_sizing.estimate_ratio(40))
    result = sense_sizing.window_check(found, widened)
    print(f"widened margin {result.value:.2f} mV")
    assert not result.passed and result.value == pytest.approx(150.0 - 86.0 - 3 * 1.22076 * 17.8, abs=0.01)


def test_row_samples_come_from_the_specification(tmp_path):
    assert sense_sizing.row_samples(ROOT / "signoff/col16.limits.toml", "read1_swing_needed") == 40
    (tmp_path / "short.toml").write_text('[[spec]]\nname = "read1_swing_needed"\nmax = 150\n')
    with pytest.raises(SizingError, match="row read1_swing_needed has no sample count"):
        sense_sizing.row_samples(tmp_path / "short.toml", "read1_swing_needed")
    with pytest.raises(SizingError, match="no limits file"):
        sense_sizing.row_samples(tmp_path / "none.toml", "read1_swing_needed")
