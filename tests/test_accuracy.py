"""Accuracy stage tests."""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from khurel import accuracy, config, ngspice, xschem
from khurel.accuracy import AccuracyError, Corner
from khurel.cells import zs_cell
from khurel.measure import snm

ROOT = Path(__file__).resolve().parents[1]

# Sizes of the sized cell, in um
SIZED = {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15,
         "wa_w_um": 0.42, "wa_l_um": 0.15, "ra_w_um": 0.42, "ra_l_um": 0.18}

PENDING = {"khurel:accuracy:read_current"}

TT = Corner("tt", "tt", 1.8, 27.0)

LIMITS = """\
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"

[[spec]]
name = "read_snm"
min = 120
"""


# Corners

def test_corners_reads_every_corner(tmp_path):
    path = tmp_path / "col16.limits.toml"
    path.write_text(LIMITS)
    found = accuracy.corners(path)
    print(found)
    assert found == [Corner("tt", "tt", 1.8, 27.0), Corner("ss_hot", "ss", 1.62, 125.0)]
    assert all(type(corner.vdd) is float and type(corner.temp) is float for corner in found)


def test_corners_without_a_file_fails(tmp_path):
    with pytest.raises(AccuracyError, match="no limits file"):
        accuracy.corners(tmp_path / "col16.limits.toml")


@pytest.mark.parametrize("text, reason", [
    ("[[corner]]\nname = \"tt\nprocess = \"tt\"\n", "unreadable limits file"),
    ("kind = \"analog\"\n\n[[spec]]\nname = \"read_snm\"\nmin = 120\n", r"no \[\[corner\]\] entries"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n", "needs a name, a process and numbers"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n", "needs a name, a process and numbers"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = true\ntemp = 27\n", "needs a name, a process and numbers"),
    ("corner = [\"tt\", \"ss_hot\"]\n", "corner 1 is not a table"),
    ("[corner]\nname = \"tt\"\n", r"must be an array of tables"),
], ids=["not-toml", "no-corners", "no-vdd", "text-vdd", "boolean-vdd", "corner-names-only", "one-table"])
def test_corners_of_a_garbled_file_fails(tmp_path, text, reason):
    path = tmp_path / "col16.limits.toml"
    path.write_text(text)
    with pytest.raises(AccuracyError, match=reason) as caught:
        accuracy.corners(path)
    print(caught.value)


def test_corners_of_a_file_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "col16.limits.toml"
    path.write_bytes(b"kind = \"\xff\"\n")
    with pytest.raises(AccuracyError, match="unreadable limits file"):
        accuracy.corners(path)


# Errors and misses

def test_error_is_signed_against_the_measurement():
    assert accuracy.error(110.0, 100.0) == pytest.approx(0.1)
    assert accuracy.error(90.0, 100.0) == pytest.approx(-0.1)
    assert accuracy.error(-90.0, -100.0) == pytest.approx(0.1)
    assert accuracy.error(-110.0, -100.0) == pytest.approx(-0.1)


def test_error_of_a_zero_measurement():
    assert accuracy.error(0.0, 0.0) == 0.0
    assert accuracy.error(1e-9, 0.0) == math.inf
    assert accuracy.error(-1e-9, 0.0) == math.inf


def row(corner, current, snm_error=0.0, write_error=0.0, half_error=0.0, flip_error=0.0, step_error=0.0,
        inl_error=0.0):
    return {"corner": corner, "error": {"read_snm_mv": snm_error, "read_current_ua": current,
                                        "write_trip_v": write_error, "half_select_snm_mv": half_error,
                                        "flip_ns": flip_error, "least_step_mv": step_error, "inl_lsb": inl_error}}


@pytest.mark.parametrize("current, missed", [(0.249, False), (-0.249, False), (0.251, True), (-0.251, True),
                                             (math.inf, True), (math.nan, True)])
def test_misses_of_the_read_current_without_its_pending_row(current, missed):
    found = accuracy.misses([row("tt", 0.0), row("ss_hot", current)], set())
    print(found)
    assert len(found) == int(missed)
    if missed:
        assert found[0].startswith("read current at ss_hot") and "khurel:accuracy:read_current" in found[0]


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_misses_name_the_corner_that_leaves_the_band(first, second):
    found = accuracy.misses([row("tt", first), row("ss_hot", second)], set())
    print(found)
    assert len(found) == 1 and found[0].startswith(f"read current at {'tt' if first > second else 'ss_hot'}:")
    assert "+30.0%" in found[0]


@pytest.mark.parametrize("current", [0.251, -0.251, math.inf])
def test_misses_with_the_pending_row_are_none(current):
    assert accuracy.misses([row("tt", current), row("ss_hot", current)], PENDING) == []


def test_misses_only_report_the_snm_and_write_trip():
    rows = [row("tt", 0.0, snm_error=40.0, write_error=-0.9, half_error=0.5), row(
        "ss_hot", 0.1, snm_error=-5.0, write_error=math.inf, flip_error=-0.6)]
    assert accuracy.misses(rows, set()) == []
    text = accuracy.report("col16", [full_row(r) for r in rows], SIZED)
    print(text)
    assert "read SNM: largest error +4000.0% at tt, outside the 25% band (reported only)." in text


@pytest.mark.parametrize("step, missed", [(0.249, False), (-0.249, False), (0.251, True), (-0.251, True),
                                          (math.nan, True)])
def test_misses_of_the_least_step_without_its_pending_row(step, missed):
    found = accuracy.misses([row("tt", 0.0), row("ff_cold", 0.0, step_error=step)], set())
    print(found)
    assert len(found) == int(missed)
    if missed:
        assert found[0].startswith("least compute step at ff_cold") and "khurel:accuracy:step" in found[0]
    assert accuracy.misses([row("ff_cold", 0.0, step_error=step)], {"khurel:accuracy:step"}) == []


def test_the_compute_inl_is_reported_only():
    assert accuracy.misses([row("tt", 0.0, inl_error=-0.9)], set()) == []


def test_misses_of_another_pending_row_still_fail():
    found = accuracy.misses([row("tt", 0.3)], {"khurel:accuracy:offset_sigma", "col16:spec:read_access"})
    assert len(found) == 1


# Measured figures

def inverter(forced, vdd, gain=20.0):
    """A steep symmetric inverter's response."""
    return vdd / 2 * (1 - np.tanh(gain * (forced - vdd / 2) / vdd))


def runs(vdd=1.8, qb_current=0.0, rbl_current=-91.5e-6, trip=0.45, q_start=None):
    forced = np.linspace(0.0, vdd, 401)
    wbl = np.round(np.linspace(vdd, 0.0, 721), 6)
    q = np.where(wbl > trip + 1e-9, vdd, 0.02)
    if q_start is not None:
        q[0] = q_start
    return {
        "snm_q": {"v(q)": forced, "v(qb)": inverter(forced, vdd), "v(frac)": forced / vdd},
        "snm_qb": {"v(qb)": forced, "v(q)": inverter(forced, vdd), "v(frac)": forced / vdd},
        "hsnm_q": {"v(q)": forced, "v(qb)": inverter(forced, vdd, 8.0), "v(frac)": forced / vdd},
        "hsnm_qb": {"v(qb)": forced, "v(q)": inverter(forced, vdd, 8.0), "v(frac)": forced / vdd},
        "current": {"v(q)": np.array([vdd]), "v(qb)": np.array([qb_current]), "i(vrbl)": np.array([rbl_current])},
        "write": {"v(q)": q, "v(qb)": vdd - q, "v(wbl)": wbl},
    }


def test_measured_figures_of_a_hand_made_cell():
    vectors = runs()
    figures = accuracy.measured(TT, vectors)
    print(figures)
    expected = snm.read_snm_mv(vectors["snm_q"]["v(q)"], vectors["snm_q"]["v(qb)"], vectors["snm_qb"]["v(qb)"],
                               vectors["snm_qb"]["v(q)"])[0]
    assert figures["read_snm_mv"] == pytest.approx(expected) and 300 < expected < 900
    half = snm.read_snm_mv(vectors["hsnm_q"]["v(q)"], vectors["hsnm_q"]["v(qb)"], vectors["hsnm_qb"]["v(qb)"],
                           vectors["hsnm_qb"]["v(q)"])[0]
    assert figures["half_select_snm_mv"] == pytest.approx(half) and 0 < half < expected
    assert figures["read_current_ua"] == pytest.approx(91.5)
    assert figures["write_trip_v"] == pytest.approx(0.45)


@pytest.mark.parametrize("trip", [0.45, 1.2])
def test_measured_write_trip_is_the_first_level_where_q_falls(trip):
    assert accuracy.measured(TT, runs(trip=trip))["write_trip_v"] == pytest.approx(trip)


def test_measured_write_trip_of_a_cell_that_never_flips_is_zero():
    vectors = runs()
    vectors["write"]["v(q)"] = np.full(721, 1.8)
    assert accuracy.measured(TT, vectors)["write_trip_v"] == 0.0


@pytest.mark.parametrize("rbl_current, reported", [(-91.5e-6, 91.5), (91.5e-6, -91.5), (-20e-6, 20.0)])
def test_measured_read_current_out_of_the_source_is_positive(rbl_current, reported):
    assert accuracy.measured(TT, runs(rbl_current=rbl_current))["read_current_ua"] == pytest.approx(reported)


@pytest.mark.parametrize("qb", [0.9, 1.8])
def test_measured_of_a_cell_that_did_not_hold_1_fails(qb):
    with pytest.raises(AccuracyError, match="did not hold 1 in the read current run"):
        accuracy.measured(TT, runs(qb_current=qb))


def test_measured_just_below_half_the_supply_holds():
    assert accuracy.measured(TT, runs(qb_current=0.899))["read_current_ua"] == pytest.approx(91.5)


@pytest.mark.parametrize("q_start", [0.9, 0.0])
def test_measured_of_a_write_sweep_from_0_fails(q_start):
    with pytest.raises(AccuracyError, match="did not hold 1 at the start of the write sweep"):
        accuracy.measured(TT, runs(q_start=q_start))


@pytest.mark.parametrize("run, name", [("current", "i(vrbl)"), ("write", "v(wbl)"), ("snm_qb", "v(q)"),
                                       ("hsnm_q", "v(qb)")])
def test_measured_with_a_missing_vector_fails(run, name):
    vectors = runs()
    del vectors[run][name]
    with pytest.raises(AccuracyError, match=rf"{run}: vector {re.escape(name)} missing"):
        accuracy.measured(TT, vectors)


def test_measured_takes_vector_names_in_any_case():
    vectors = runs()
    vectors["current"] = {key.upper(): value for key, value in vectors["current"].items()}
    assert accuracy.measured(TT, vectors)["read_current_ua"] == pytest.approx(91.5)


# Report

def full_row(errors):
    predicted = {"read_snm_mv": 330.0, "read_current_ua": 100.0, "write_trip_v": 0.7, "half_select_snm_mv": 300.0,
                 "flip_ns": 0.06, "least_step_mv": 40.0, "inl_lsb": 0.1}
    measured = {key: value / (1 + errors["error"][key]) if math.isfinite(errors["error"][key]) else 0.0
                for key, value in predicted.items()}
    return {"corner": errors["corner"], "predicted": predicted, "measured": measured, "error": errors["error"]}


def test_report_holds_one_row_a_corner():
    rows = [full_row(row("tt", 0.094)), full_row(row("ss_hot", -0.3)), full_row(row("ff_cold", 0.129))]
    text = accuracy.report("col16", rows, SIZED)
    print(text)
    assert text.startswith("<!-- generated by khurel accuracy from configs/col16.toml; do not edit -->")
    table = [line for line in text.splitlines() if line.startswith("| ")]
    assert len(table) == 1 + len(rows)
    assert [line.split(" | ")[0] for line in table[1:]] == ["| tt", "| ss_hot", "| ff_cold"]
    assert all(line.count("|") == 23 for line in table)
    assert "read current: largest error -30.0% at ss_hot, outside the 25% band" in text
    assert "ra_l_um 0.18" in text


# One real corner

def test_tt_corner_of_the_sized_cell_in_ngspice(tmp_path, monkeypatch):
    cfg = config.load(ROOT / "configs/col16.toml")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("HOME", str(tmp_path))
    record = zs_cell.record_path(cfg)
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"cell": SIZED}))
    print(f"netlisting zs_cell of {cfg.name} in {tmp_path}")
    sch = Path("build", cfg.name, "xschem", "zs_cell.sch")
    sch.parent.mkdir(parents=True)
    sch.write_text(zs_cell.schematic(cfg, "configs/col16.toml"))
    netlist = xschem.netlist(sch, Path("build", cfg.name, "spice"), "configs/col16.toml", cfg.pdk_dir)

    # Run the six decks on two workers
    decks = accuracy.decks(TT, netlist, cfg.pdk_dir)
    assert sorted(decks) == ["current", "hsnm_q", "hsnm_qb", "snm_q", "snm_qb", "write"]
    jobs = [ngspice.Job(tmp_path / "runs" / kind, deck) for kind, deck in decks.items()]
    print(f"running {len(jobs)} decks at {TT.name}")
    results = ngspice.run_all(jobs, count=2, keep_raw=False)
    figures = accuracy.measured(TT, dict(zip(decks, results)))
    print(f"{TT.name}: read SNM {figures['read_snm_mv']:.1f} mV, read current {figures['read_current_ua']:.1f} uA, "
          f"write trip {figures['write_trip_v']:.3f} V")
    assert 200 < figures["read_snm_mv"] < 450
    assert 50 < figures["read_current_ua"] < 200
    assert 0.3 < figures["write_trip_v"] < 1.2
    assert 200 < figures["half_select_snm_mv"] < 450


# Half-select lobes of the signed-off samples

def sample_folders(folder, lobes, text=None):
    for index, (one, zero) in enumerate(lobes, start=1):
        run = folder / f"tt_temp_125_vdd_1.62_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(text if text is not None else
                                      f"read_snm_mv = {min(one, zero):.2f}\nsnm_state1_mv = {one:.2f}\n"
                                      f"snm_state0_mv = {zero:.2f}\n")


def test_sample_lobes_reads_both_lobes_of_every_sample(tmp_path):
    # Lobes that move apart by +-d around 300 mV: each lobe's sigma is that of d
    shifts = np.linspace(-60, 60, 40)
    sample_folders(tmp_path, [(300 + d, 300 - d) for d in shifts])
    found = accuracy.sample_lobes(tmp_path)
    print(f"lobe sigmas {found.std(axis=0, ddof=1)}, least-lobe sigma {found.min(axis=1).std(ddof=1):.2f}")
    assert found.shape == (40, 2)
    assert found.std(axis=0, ddof=1) == pytest.approx([shifts.std(ddof=1)] * 2, rel=1e-3)
    assert found.min(axis=1).std(ddof=1) < found.std(axis=0, ddof=1)[0]


def test_sample_lobes_with_a_sample_missing_fails(tmp_path):
    sample_folders(tmp_path, [(300, 300)] * 39)
    with pytest.raises(AccuracyError, match="39 sample folders, expected 40"):
        accuracy.sample_lobes(tmp_path)


@pytest.mark.parametrize("text, match", [
    ("read_snm_mv = 280.0\n", "needs one finite"),
    ("snm_state1_mv = high\nsnm_state0_mv = 300\n", "snm_state1_mv is 'high'"),
    ("snm_state1_mv = nan\nsnm_state0_mv = 300\n", "needs one finite"),
])
def test_sample_lobes_of_a_garbled_log_fails(tmp_path, text, match):
    sample_folders(tmp_path, [(300, 300)] * 40, text)
    with pytest.raises(AccuracyError, match=match):
        accuracy.sample_lobes(tmp_path)


def test_sample_lobes_without_a_log_fails(tmp_path):
    sample_folders(tmp_path, [(300, 300)] * 40)
    (tmp_path / "tt_temp_125_vdd_1.62_sample_7" / "post.log").unlink()
    with pytest.raises(AccuracyError, match="cannot read"):
        accuracy.sample_lobes(tmp_path)


# Compute step on the extracted column

def steps_run(root, extracted, accuracy_rows=None):
    """Lay out a project root with the limits file, the accuracy stage's rows and each corner's post.log;
    extracted maps a corner to its post.log text."""
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / "col16.limits.toml").write_text(LIMITS)
    build = root / "build" / "col16"
    build.mkdir(parents=True, exist_ok=True)
    rows = accuracy_rows if accuracy_rows is not None else [
        {"corner": "tt", "predicted": {"least_step_mv": 70.0, "inl_lsb": 0.10},
         "measured": {"least_step_mv": 64.0, "inl_lsb": 0.12}},
        {"corner": "ss_hot", "predicted": {"least_step_mv": 40.0, "inl_lsb": 0.04},
         "measured": {"least_step_mv": 36.0, "inl_lsb": 0.03}}]
    (build / "accuracy.json").write_text(json.dumps({"rows": rows}))
    for corner, text in extracted.items():
        folder = root / "build" / "signoff" / "col16" / "spec" / "compute" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text(text)
    return build


def test_steps_puts_the_extracted_step_beside_the_prediction(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    build = steps_run(tmp_path, {"tt": "step_min_mv = 56.0000\ninl_lsb = 0.1500\n",
                                 "ss_hot": "compute levels (V): 1.6 1.5\nstep_min_mv = 32.0000\ninl_lsb = 0.0400\n"})
    cfg = config.load(ROOT / "configs" / "col16.toml")
    lines = accuracy.steps(cfg, build)
    print("\n".join(lines))
    table = (build / "compute-accuracy.md").read_text()
    print(table)
    # 40 mV predicted against 32 mV extracted is +25.0%, and against 36 mV on the schematic +11.1%
    assert "| ss_hot | 40.0 | 36.0 | +11.1% | 32.0 | +25.0% | 0.040 | 0.030 | 0.040 |" in table
    assert "| tt | 70.0 | 64.0 | +9.4% | 56.0 | +25.0% | 0.100 | 0.120 | 0.150 |" in table
    assert lines[-1] == f"written {build / 'compute-accuracy.md'}"


def test_steps_reports_a_void_corner_as_void(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    build = steps_run(tmp_path, {"tt": "step_min_mv = 56.0\ninl_lsb = 0.15\n",
                                 "ss_hot": "khurel.measure.compute: 2 raised cells flipped; the run is void\n"})
    cfg = config.load(ROOT / "configs" / "col16.toml")
    lines = accuracy.steps(cfg, build)
    assert "ss_hot: step predicted 40.0 mV, the extracted run is void" in lines
    assert "| ss_hot | 40.0 | 36.0 | +11.1% | void |" in (build / "compute-accuracy.md").read_text()


@pytest.mark.parametrize("extracted, match", [
    ({"tt": "step_min_mv = 56.0\ninl_lsb = 0.15\n"}, "cannot read"),
    ({"tt": "step_min_mv = 56.0\n", "ss_hot": "step_min_mv = 32.0\ninl_lsb = 0.04\n"}, "needs one finite"),
    ({"tt": "step_min_mv = wide\ninl_lsb = 0.15\n", "ss_hot": "step_min_mv = 32.0\ninl_lsb = 0.04\n"},
     "step_min_mv is 'wide'"),
])
def test_steps_with_a_missing_or_garbled_corner_fails(tmp_path, monkeypatch, extracted, match):
    monkeypatch.chdir(tmp_path)
    build = steps_run(tmp_path, extracted)
    cfg = config.load(ROOT / "configs" / "col16.toml")
    with pytest.raises(AccuracyError, match=match):
        accuracy.steps(cfg, build)


def test_steps_without_the_accuracy_rows_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    build = steps_run(tmp_path, {}, accuracy_rows=[{"corner": "tt", "predicted": {}, "measured": {}}])
    cfg = config.load(ROOT / "configs" / "col16.toml")
    with pytest.raises(AccuracyError, match="no row for corner ss_hot"):
        accuracy.steps(cfg, build)
    (build / "accuracy.json").unlink()
    with pytest.raises(AccuracyError, match="run the accuracy stage first"):
        accuracy.steps(cfg, build)
