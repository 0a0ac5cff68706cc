"""Bitcell prediction tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from khurel import accuracy, config, ngspice, tables
from khurel.predict import cell as predict
from khurel.predict import headroom
from khurel.tables import TableError, Tables

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "tables"
SIZED = dict(pd_w_um=0.42, pd_l_um=0.15, pu_w_um=0.42, pu_l_um=0.15, wa_w_um=0.42, wa_l_um=0.15, ra_w_um=0.42,
             ra_l_um=0.18)

# Conductance of the straight-line devices
G = 1e-4


@pytest.fixture(scope="module")
def subset():
    return Tables(FIXTURE)


def line_cell(vdd, gain, n5=0.0, access=0.0):
    """A cell of straight-line devices: each pull-up a resistor to VDD, each pull-down a current of gain * G
    per volt of input, N5 and the write access resistors."""
    def resistor(conductance):
        return lambda vgs, vds, vsb=0.0: conductance * np.asarray(vds, dtype=float) + 0 * np.asarray(vgs)

    def source(vgs, vds, vsb=0.0):
        return gain * G * np.asarray(vgs, dtype=float) + 0 * np.asarray(vds)

    return predict.Cell({"pd": source, "pu": resistor(G), "ra": resistor(n5 * G), "wa": resistor(access * G)}, vdd)


# ---- straight lines against hand calculations ----

@pytest.mark.parametrize("gain", [3.0, 5.0])
def test_read_snm_of_straight_lines_matches_the_hand_value(gain):
    # Each curve runs from (0, VDD) down to (VDD / a, 0); the largest square of each lobe has its corners on the
    # two lines at x = 0 and at the steep line, side VDD (a - 1) / (a (a + 1))
    vdd = 1.8
    hand_mv = 1e3 * vdd * (gain - 1) / (gain * (gain + 1))
    found = predict.read_snm_mv(line_cell(vdd, gain))
    print(f"gain {gain}: read SNM {found:.2f} mV, hand {hand_mv:.2f} mV")
    assert found == pytest.approx(hand_mv, abs=2.0)


def test_a_stronger_read_access_lowers_the_read_snm():
    margins = [predict.read_snm_mv(line_cell(1.8, 3.0, n5=n5)) for n5 in (0.0, 0.5, 1.0)]
    print("read SNM with N5 at 0, 0.5 and 1 G:", [round(m, 1) for m in margins])
    assert margins[0] > margins[1] > margins[2]


def test_read_current_of_two_resistors_in_series():
    # N2 and N5 as resistors of 2 G and 1 G: the stack draws VDD over both resistances
    vdd = 1.8
    cell = predict.Cell({"pd": lambda vgs, vds, vsb=0.0: 2 * G * np.asarray(vds) + 0 * np.asarray(vgs),
                         "ra": lambda vgs, vds, vsb=0.0: G * np.asarray(vds) + 0 * np.asarray(vgs),
                         "pu": None, "wa": None}, vdd)
    hand = vdd / (1 / (2 * G) + 1 / G)
    assert predict.read_current_a(cell) == pytest.approx(hand, rel=1e-6)
    assert predict.read_current_a(cell, rbl=vdd - 0.3) == pytest.approx((vdd - 0.3) / (1 / (2 * G) + 1 / G), rel=1e-6)


def test_write_trip_of_straight_lines_matches_the_hand_value():
    # Pull-downs k = 6 G per volt, pull-ups and access resistors G and 2 G. The cell holds Q high while
    # (G VDD + 2G WBL) / 3G reaches 3G VDD / k, so it flips below WBL = (9 G^2 VDD / k - G VDD) / 2G = 0.45 V
    vdd = 1.8
    cell = line_cell(vdd, 6.0, access=2.0)
    hand = (9 * G * G * vdd / (6 * G) - G * vdd) / (2 * G)
    found = predict.write_trip_v(cell)
    print(f"write trip {found:.4f} V, hand {hand:.4f} V")
    assert found == pytest.approx(hand, abs=2e-3)


def test_a_cell_that_no_wbl_level_writes_trips_at_zero():
    # Access resistors far weaker than the pull-ups never pull Q under the other inverter's trip point
    assert predict.write_trip_v(line_cell(1.8, 6.0, access=0.01)) == 0.0


def test_sigma_of_adds_each_instance_in_quadrature():
    def figure(cell):
        return 2 * cell.shifts.get("N1", 0.0) - 3 * cell.shifts.get("P1", 0.0)

    def make(shifts):
        return predict.Cell({}, 1.8, shifts)

    sigma = predict.sigma_of(figure, make, {"N1": 0.01, "P1": 0.02})
    assert sigma == pytest.approx(math.hypot(2 * 0.01, 3 * 0.02))


def test_a_positive_shift_weakens_the_instance():
    cell = predict.Cell({"pd": lambda vgs, vds, vsb=0.0: np.asarray(vgs, dtype=float)}, 1.8, {"N1": 0.1})
    assert float(cell.current("N1", 1.0, 1.0)) == pytest.approx(0.9)
    assert float(cell.current("N2", 1.0, 1.0)) == pytest.approx(1.0)


def test_a_shift_on_an_unknown_instance_fails():
    with pytest.raises(predict.PredictError, match="no instance N9"):
        predict.Cell({}, 1.8, {"N9": 0.01})


# ---- conditions ----

def test_the_box_holds_every_crossing_and_the_nominal_point():
    col16 = predict.box(config.load(ROOT / "configs/col16.toml"))
    col32 = predict.box(config.load(ROOT / "configs/col32.toml"))
    print(f"col16: {len(col16)} conditions, col32: {len(col32)}")
    assert col16[0] == predict.Condition("tt", 1.8, 27)
    assert len(col16) == 21 and predict.Condition("sf", 1.62, 125) in col16
    assert predict.Condition("fs", 1.98, -40) in col16
    assert len(col32) == 11 and {c.vdd for c in col32} == {1.62}


# ---- the kit's tables ----

def test_single_sigma_is_the_pair_sigma_over_root_two(subset):
    sigmas = predict.single_sigmas_v(subset, SIZED, ("N2", "P1", "N5"))
    assert sigmas["N2"] == pytest.approx(subset.sigma_vt("nfet", 0.42, 0.15) / math.sqrt(2))
    assert sigmas["P1"] == pytest.approx(subset.sigma_vt("pfet", 0.42, 0.15) / math.sqrt(2))
    assert sigmas["N5"] == pytest.approx(subset.sigma_vt("nfet", 0.42, 0.18) / math.sqrt(2))


def test_a_size_outside_the_tables_fails(subset):
    with pytest.raises(TableError, match="outside the table"):
        predict.Cell.from_tables(subset, dict(SIZED, pd_w_um=1.0), predict.Condition("tt", 1.8, 27))


def test_a_corner_missing_from_the_tables_fails(subset, tmp_path):
    # Cut the fixture again without ss
    tables.subset(subset.folder, tmp_path, corners=["tt", "sf", "fs"], temps=[27.0],
                  widths={"nfet": [0.42, 0.84], "pfet": [0.42, 0.84]},
                  lengths={"nfet": [0.15, 0.18], "pfet": [0.15, 0.18]}, vsb=subset.axes("nfet")["vsb"],
                  stride=1, command="test cut without ss")
    with pytest.raises(TableError, match="corner 'ss' is not in the table"):
        predict.Cell.from_tables(Tables(tmp_path), SIZED, predict.Condition("ss", 1.8, 27))


def cell_netlist(folder):
    """One cell of the kit's devices at the sized cell's sizes, as a netlist file in folder."""
    netlist = folder / "zs_cell.spice"
    devices = [("N1", "q qb vss vss", "pd"), ("P1", "q qb vdd vdd", "pu"), ("N2", "qb q vss vss", "pd"),
               ("P2", "qb q vdd vdd", "pu"), ("N3", "wbl wwl q vss", "wa"), ("N4", "wblb wwl qb vss", "wa"),
               ("N5", "rbl rwl qb vss", "ra")]
    lines = [".subckt zs_cell rbl rwl wbl wblb wwl q qb vdd vss"]
    for name, nets, role in devices:
        model = "pfet" if role == "pu" else "nfet"
        lines.append(f"X{name} {nets} sky130_fd_pr__{model}_01v8 w={SIZED[role + '_w_um']} l={SIZED[role + '_l_um']}")
    netlist.write_text("\n".join(lines + [".ends"]) + "\n")
    return netlist


def test_predictions_against_ngspice_at_one_point(subset, tmp_path):
    # One cell of the kit's devices at tt, 1.8 V, 27 C: both SNM sweeps, the read current and the write sweep
    netlist = cell_netlist(tmp_path)
    corner = accuracy.Corner("tt", "tt", 1.8, 27.0)
    pdk = Path(config.load(ROOT / "configs/col16.toml").pdk_dir)
    decks = accuracy.decks(corner, netlist, pdk)
    print("running the four decks of tt 1.8 V 27 C")
    results = ngspice.run_all([ngspice.Job(tmp_path / kind, deck) for kind, deck in decks.items()], 2,
                              keep_raw=False)
    measured = accuracy.measured(corner, dict(zip(decks, results)))
    cell = predict.Cell.from_tables(subset, SIZED, predict.Condition("tt", 1.8, 27))
    found = {"read_snm_mv": predict.read_snm_mv(cell), "read_current_ua": predict.read_current_a(cell) * 1e6,
             "write_trip_v": predict.write_trip_v(cell)}
    for key in found:
        print(f"{key}: predicted {found[key]:.4g}, ngspice {measured[key]:.4g}")

    # The subset steps its bias by 0.1 V, so the bands are wider than the full tables' errors
    assert found["read_snm_mv"] == pytest.approx(measured["read_snm_mv"], rel=0.10)
    assert found["read_current_ua"] == pytest.approx(measured["read_current_ua"], rel=0.25)
    assert found["write_trip_v"] == pytest.approx(measured["write_trip_v"], rel=0.10)


# ---- headroom ----

def test_gate_reach_adds_the_sigma_count_of_the_largest_shift():
    # 1.98 V and three sigmas of 60 mV, and a count under the difference step takes the step
    assert headroom.gate_reach_v(1.98, 0.060, 3.0) == pytest.approx(2.16)
    assert headroom.gate_reach_v(1.62, 0.060, 0.5) == pytest.approx(1.62 + headroom.DIFFERENCE_SIGMAS * 0.060)


def test_the_solver_asks_for_no_bias_past_its_bound():
    asked = []

    def balance(v):
        asked.append(np.max(v))
        return 1.0 - v

    found = predict.solve(balance, 1.98, (3,))
    print(f"solver asked up to {max(asked):.6f} V for a bound of 1.98 V")
    assert np.allclose(found, 1.0, atol=1e-6) and max(asked) < 1.98


def test_sigma_of_steps_each_threshold_by_the_difference_step():
    steps = []

    def make(shifts):
        steps.extend(shifts.values())
        return shifts

    sigma = predict.sigma_of(lambda shifts: 3.0 * sum(shifts.values()), make, {"N1": 0.02})
    assert sorted(steps) == pytest.approx([-headroom.DIFFERENCE_SIGMAS * 0.02, headroom.DIFFERENCE_SIGMAS * 0.02])
    assert sigma == pytest.approx(3.0 * 0.02)


# ---- half select ----

def symmetric_lobes(cell):
    """Two lobes that a shift of N1 or P1 moves by as much in opposite senses, as in a half-selected cell."""
    shift = 3.0 * cell.shifts.get("N1", 0.0) - 2.0 * cell.shifts.get("P1", 0.0)
    return 200.0 + 1e3 * shift, 200.0 - 1e3 * shift


def test_least_lobe_difference_cancels_where_each_lobe_keeps_its_sigma():
    sigmas = {"N1": 0.01, "P1": 0.02}

    def make(shifts):
        return predict.Cell({}, 1.8, shifts)

    least = predict.sigma_of(lambda cell: min(symmetric_lobes(cell)), make, sigmas)
    lobes = predict.lobe_sigmas(symmetric_lobes, make, sigmas)
    single = 1e3 * math.hypot(3.0 * 0.01, 2.0 * 0.02)
    print(f"least-lobe difference {least:.3f} mV, lobe sigmas {lobes}, single lobe by hand {single:.3f} mV")
    assert least == pytest.approx(0.0, abs=1e-9)
    assert lobes == pytest.approx([single, single])


@pytest.mark.parametrize("nominal, sigmas", [((300.0, 280.0), (40.0, 10.0)), ((280.0, 300.0), (10.0, 40.0))])
def test_the_lesser_lobe_less_its_sigmas_is_held_in_either_order(nominal, sigmas):
    # 300 - 3 x 40 = 180 against 280 - 3 x 10 = 250: the larger lobe holds the lesser margin
    found = predict.least_lobe_low(nominal, sigmas, 3.0)
    print(f"lobes {nominal}, sigmas {sigmas}: held {found} mV")
    assert found == pytest.approx(180.0)


def test_lobes_without_sigmas_fail():
    with pytest.raises(predict.PredictError, match="2 lobes against 1 sigmas"):
        predict.least_lobe_low((300.0, 280.0), (40.0,), 3.0)


def test_half_select_against_ngspice_at_one_point(subset, tmp_path):
    # The half-selected cell at tt, 1.62 V, 27 C: both sweeps with WWL on and RWL off
    netlist = cell_netlist(tmp_path)
    corner = accuracy.Corner("tt", "tt", 1.62, 27.0)
    pdk = Path(config.load(ROOT / "configs/col16.toml").pdk_dir)
    decks = {kind: deck for kind, deck in accuracy.decks(corner, netlist, pdk).items() if kind.startswith("hsnm")}
    print("running both half-select sweeps at tt 1.62 V 27 C")
    runs = dict(zip(decks, ngspice.run_all([ngspice.Job(tmp_path / kind, deck) for kind, deck in decks.items()], 2,
                                           keep_raw=False)))
    measured = accuracy.snm.read_snm_mv(runs["hsnm_q"]["v(q)"], runs["hsnm_q"]["v(qb)"], runs["hsnm_qb"]["v(qb)"],
                                        runs["hsnm_qb"]["v(q)"])
    lobes = predict.half_select_lobes_mv(predict.Cell.from_tables(subset, SIZED, predict.Condition("tt", 1.62, 27)))
    print(f"half-select lobes predicted {lobes}, ngspice {measured[1:]}")
    assert min(lobes) == pytest.approx(measured[0], rel=0.10)
    assert lobes[0] == pytest.approx(measured[1], rel=0.10) and lobes[1] == pytest.approx(measured[2], rel=0.10)
