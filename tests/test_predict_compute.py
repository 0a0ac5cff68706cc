"""Compute-mode prediction tests."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from khurel import ngspice
from khurel.predict import compute
from khurel.predict.cell import Cell, Condition, PredictError
from khurel.tables import Tables

CASES = Path(__file__).parent / "cases" / "tables"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"

# The landed cell, whose devices the table subset holds
CELL = {"pd_w_um": 0.42, "pd_l_um": 0.15, "pu_w_um": 0.42, "pu_l_um": 0.15, "wa_w_um": 0.42, "wa_l_um": 0.18,
        "ra_w_um": 0.42, "ra_l_um": 0.18}
TT = Condition("tt", 1.8, 27.0)


@pytest.fixture(scope="module")
def tables():
    return Tables(CASES)


# ---- levels on a hand-made current ----

def linear_curve(vdd, at_vdd_a, slope_a_per_v):
    levels = np.linspace(0.0, vdd, 2001)
    return levels, at_vdd_a + slope_a_per_v * (levels - vdd)


def closed_form_levels(vdd, at_vdd_a, slope_a_per_v, total_ff, pulse_ns, count=8):
    """dV/dt = -k (a + b (V - vdd)) / C, solved exactly."""
    farad, seconds = total_ff * 1e-15, pulse_ns * 1e-9
    floor = vdd - at_vdd_a / slope_a_per_v
    return np.array([floor + (vdd - floor) * math.exp(-k * slope_a_per_v * seconds / farad) for k in range(count + 1)])


def test_levels_on_a_linear_current_match_the_closed_form():
    vdd, current, slope, load, pulse = 1.8, 100e-6, 40e-6, 400.0, 0.3
    found = compute.levels_v(linear_curve(vdd, current, slope), load, pulse, vdd)
    exact = closed_form_levels(vdd, current, slope, load, pulse)
    print(f"levels {np.round(found, 5)}, exact {np.round(exact, 5)}")
    print(f"INL {compute.inl_lsb(found):.5f} LSB, exact {compute.inl_lsb(exact):.5f} LSB")
    assert np.max(np.abs(found - exact)) < 1e-5
    assert compute.inl_lsb(found) == pytest.approx(compute.inl_lsb(exact), abs=1e-3)
    assert compute.inl_lsb(exact) > 0.05


def test_a_flat_current_gives_equal_steps_and_no_inl():
    vdd = 1.8
    found = compute.levels_v(linear_curve(vdd, 60e-6, 0.0), 300.0, 0.3, vdd)
    steps = compute.steps_mv(found)
    print(f"steps {np.round(steps, 3)} mV")
    assert steps == pytest.approx(60e-6 * 0.3e-9 / 300e-15 * 1e3)
    assert compute.inl_lsb(found) < 1e-9


def test_least_step_takes_the_least_of_unequal_steps_in_both_orders():
    levels = [1.8, 1.75, 1.71, 1.66]
    assert compute.least_step_mv(levels) == pytest.approx(40.0)
    assert compute.least_step_mv([1.8, 1.76, 1.71, 1.66]) == pytest.approx(40.0)


def test_inl_takes_the_greatest_distance_in_both_orders():
    bowed = [1.8, 1.76, 1.70, 1.64, 1.60]
    print(f"INL {compute.inl_lsb(bowed):.4f}, reversed bow {compute.inl_lsb([1.8, 1.74, 1.70, 1.66, 1.60]):.4f}")
    assert compute.inl_lsb(bowed) == pytest.approx(0.2)
    assert compute.inl_lsb([1.8, 1.74, 1.70, 1.66, 1.60]) == pytest.approx(0.2)


def test_levels_that_rise_fail():
    with pytest.raises(PredictError):
        compute.inl_lsb([1.6, 1.65, 1.7])


@pytest.mark.parametrize("load, pulse", [(0.0, 0.3), (100.0, 0.0), (-1.0, 0.3)])
def test_a_load_or_pulse_not_above_zero_fails(load, pulse):
    with pytest.raises(PredictError):
        compute.levels_v(linear_curve(1.8, 1e-4, 0.0), load, pulse, 1.8)


# ---- INL spread under mismatch ----

def test_inl_sigma_against_a_monte_carlo_of_eight_stacks_on_one_capacitor():
    """Each of the eight raised stacks draws its own current; the levels come from integrating their sum."""
    vdd, load, pulse, sigma = 1.8, 350.0, 0.3, 0.06
    levels, currents = linear_curve(vdd, 100e-6, 0.0)
    generator = np.random.default_rng(7)
    found = []
    for _ in range(2000):
        scale = 1 + sigma * generator.standard_normal(8)
        drops = np.cumsum(np.concatenate([[0.0], scale])) * 100e-6 * pulse * 1e-9 / (load * 1e-15)
        level = vdd - drops
        lsb = (level[0] - level[-1]) / 8
        found.append((level[4] - (level[0] - 4 * lsb)) / lsb)
    spread = float(np.std(found))
    print(f"INL at count 4: sigma {spread:.4f} LSB in 2000 samples, predicted {compute.inl_sigma_lsb(sigma):.4f}")
    assert spread == pytest.approx(compute.inl_sigma_lsb(sigma), rel=0.06)


# ---- the tables' stack ----

def test_stack_curve_agrees_with_the_read_current(tables):
    from khurel.predict.cell import read_current_a
    cell = Cell.from_tables(tables, CELL, TT)
    levels, currents = compute.stack_curve(cell)
    for level in (1.8, 1.2, 0.6):
        expected = read_current_a(cell, level)
        print(f"RBL {level} V: {np.interp(level, levels, currents) * 1e6:.2f} uA, read_current_a {expected * 1e6:.2f}")
        assert np.interp(level, levels, currents) == pytest.approx(expected, rel=2e-3)


def test_flip_level_lies_inside_the_supply_and_orders_with_the_stack(tables):
    found = {process: compute.flip_level_v(Cell.from_tables(tables, CELL, Condition(process, 1.8, 27.0)))
             for process in ("ss", "tt", "ff")}
    print(f"flip levels {found}")
    assert 0 < found["ss"] < found["tt"] < found["ff"] < 1.8


# ---- a second simulation: one stack on one capacitor ----

STEP_DECK = """\
* one read stack of zs_cell on one capacitor, holding 1
{models}
.temp 27
.option klu
xn5 rbl rwl qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
xn2 qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vq q 0 1.8
vvdd vdd 0 1.8
vrwl rwl 0 pwl(0 0 0.2n 0 0.21n 1.8 {fall:.4f}n 1.8 {end:.4f}n 0)
cload rbl 0 {load:g}f
.ic v(rbl)=1.8 v(qb)=0
.control
tran 1p 1.5n
meas tran rbl_end find v(rbl) at=1.4n
echo "step_v $&rbl_end"
.endc
.end
"""


def test_step_against_a_transient_of_one_stack_on_one_capacitor(tables, tmp_path):
    """step = I t / C at tt, 1.8 V, 27 C, against ngspice: the wordline is 0.3 ns wide at half swing."""
    load_ff, pulse_ns = 300.0, 0.3
    deck = STEP_DECK.format(models="\n".join(ngspice.model_lines(PDK, "tt")), fall=0.205 + pulse_ns,
                            end=0.215 + pulse_ns, load=load_ff)
    job = ngspice.Job(tmp_path / "step", deck)
    log = ngspice.run_all([job], reduce=lambda job, text: text, vectors=False)[0]
    found = [line.split() for line in log.splitlines() if line.startswith("step_v ")]
    assert len(found) == 1, log[-2000:]
    simulated_mv = (1.8 - float(found[0][1])) * 1e3
    cell = Cell.from_tables(tables, CELL, TT)
    predicted_mv = compute.least_step_mv(compute.levels_v(compute.stack_curve(cell), load_ff, pulse_ns, 1.8, 1))
    print(f"step: predicted {predicted_mv:.2f} mV, ngspice {simulated_mv:.2f} mV")
    assert predicted_mv == pytest.approx(simulated_mv, rel=0.15)


# ---- RBL and the MiM joined by the switch ----

def resistor(ohm):
    def current(mim, rbl):
        return (np.asarray(mim) - np.asarray(rbl)) / ohm

    return current


def test_shared_levels_of_a_flat_current_do_not_depend_on_the_switch():
    """Charge is conserved, so with a current that does not depend on RBL the shared level is V0 - k I t / C."""
    vdd, current, mim_ff, rbl_ff, pulse = 1.8, 100e-6, 300.0, 40.0, 0.3
    curve = linear_curve(vdd, current, 0.0)
    ideal = compute.levels_v(curve, mim_ff + rbl_ff, pulse, vdd)
    for ohm in (20.0, 1000.0):
        shared, _ = compute.switched_levels_v(curve, mim_ff, rbl_ff, resistor(ohm), pulse, vdd)
        print(f"{ohm:g} ohm: shared {np.round(shared, 5)}, ideal {np.round(ideal, 5)}")
        assert shared == pytest.approx(ideal, abs=2e-4)


def test_lowest_rbl_behind_a_resistor_against_its_closed_form():
    """With a flat current k I the difference across R settles to k I R Cm / (Cm + Cr) with time constant
    R Cm Cr / (Cm + Cr), and RBL lies Cm / (Cm + Cr) of it under the shared level."""
    vdd, current, mim_ff, rbl_ff, pulse, ohm = 1.8, 100e-6, 300.0, 40.0, 0.3, 1000.0
    shared, lowest = compute.switched_levels_v(linear_curve(vdd, current, 0.0), mim_ff, rbl_ff, resistor(ohm), pulse,
                                               vdd)
    cells = np.arange(9)
    total = (mim_ff + rbl_ff) * 1e-15
    tau = ohm * mim_ff * rbl_ff * 1e-30 / total
    mean = vdd - cells * current * pulse * 1e-9 / total
    share = mim_ff * 1e-15 / total
    gap = cells * current * ohm * share * (1 - np.exp(-pulse * 1e-9 / tau))
    exact = mean - gap * share
    print(f"lowest {np.round(lowest, 5)}, closed form {np.round(exact, 5)}")
    assert lowest == pytest.approx(exact, abs=1e-3)


def test_rbl_at_the_sample_behind_a_resistor_against_its_closed_form():
    """After the pulse the difference across R decays with time constant R Cm Cr / (Cm + Cr), and RBL lies
    Cm / (Cm + Cr) of it under the shared level: one time constant after the pulse, e^-1 of the gap is left."""
    vdd, current, mim_ff, rbl_ff, pulse, ohm = 1.8, 100e-6, 300.0, 40.0, 0.3, 5000.0
    curve = linear_curve(vdd, current, 0.0)
    shared, lowest = compute.switched_levels_v(curve, mim_ff, rbl_ff, resistor(ohm), pulse, vdd)
    total = (mim_ff + rbl_ff) * 1e-15
    tau_ns = ohm * mim_ff * rbl_ff * 1e-30 / total * 1e9
    at_end = shared - lowest
    for periods in (1.0, 3.0):
        sampled, _ = compute.switched_levels_v(curve, mim_ff, rbl_ff, resistor(ohm), pulse, vdd, sample_ns=periods * tau_ns)
        print(f"{periods:g} time constants: shared - RBL {np.round((shared - sampled) * 1e3, 3)} mV, at the end "
              f"{np.round(at_end * 1e3, 3)} mV")
        # The sample ends on the integration's step, up to one step (about 1 percent of a time constant) late
        assert shared - sampled == pytest.approx(at_end * np.exp(-periods), rel=0.02, abs=1e-6)
    settled, _ = compute.switched_levels_v(curve, mim_ff, rbl_ff, resistor(ohm), pulse, vdd, sample_ns=40 * tau_ns)
    assert settled == pytest.approx(shared, abs=1e-5)
    with pytest.raises(compute.PredictError, match="must not be negative"):
        compute.switched_levels_v(curve, mim_ff, rbl_ff, resistor(ohm), pulse, vdd, sample_ns=-0.1)


def test_raised_cells_holding_0_lift_the_levels_by_their_current():
    """With a flat current I0 out of each raised 0-cell, count k lies (8 - k) I0 t / C above the levels without
    them, and the all-ones count does not move."""
    vdd, current, zero, mim_ff, rbl_ff, pulse = 1.8, 100e-6, 10e-6, 300.0, 40.0, 0.3
    curve = linear_curve(vdd, current, 0.0)
    plain, _ = compute.switched_levels_v(curve, mim_ff, rbl_ff, resistor(20.0), pulse, vdd)
    lifted, _ = compute.switched_levels_v(curve, mim_ff, rbl_ff, resistor(20.0), pulse, vdd,
                                          zeros=linear_curve(vdd, zero, 0.0))
    cells = np.arange(9)
    expected = (8 - cells) * zero * pulse * 1e-9 / ((mim_ff + rbl_ff) * 1e-15)
    print(f"lift {np.round((lifted - plain) * 1e3, 3)} mV, expected {np.round(expected * 1e3, 3)} mV")
    assert lifted - plain == pytest.approx(expected, abs=2e-5)


def test_a_raised_cell_holding_0_drives_rbl_only_below_its_qb(tables):
    cell = Cell.from_tables(tables, CELL, TT)
    levels, currents = compute.zero_curve(cell)
    at = {level: float(np.interp(level, levels, currents)) for level in (1.8, 1.2, 0.8)}
    stack = {level: float(np.interp(level, *compute.stack_curve(cell))) for level in at}
    print(f"0-cell current into RBL (uA): {({k: round(v * 1e6, 2) for k, v in at.items()})}, stack "
          f"{({k: round(v * 1e6, 2) for k, v in stack.items()})}")
    assert abs(at[1.8]) < 1e-7
    assert 0 < at[1.2] < at[0.8] < stack[0.8]


def test_a_strong_switch_gives_the_ideal_levels():
    vdd = 1.8
    curve = linear_curve(vdd, 100e-6, 40e-6)
    ideal = compute.levels_v(curve, 340.0, 0.3, vdd)
    shared, lowest = compute.switched_levels_v(curve, 300.0, 40.0, resistor(5.0), 0.3, vdd)
    print(f"shared {np.round(shared, 4)}, lowest {np.round(lowest, 4)}, ideal {np.round(ideal, 4)}")
    assert shared == pytest.approx(ideal, abs=1e-3) and lowest == pytest.approx(ideal, abs=2e-3)


def test_the_switch_of_the_tables_conducts_both_ways(tables):
    switch = compute.switch_model(tables, TT, {"sw_n_w_um": 0.84, "sw_n_l_um": 0.15, "sw_p_w_um": 0.84,
                                               "sw_p_l_um": 0.15})
    forward, backward = switch(1.7, 1.2), switch(1.2, 1.7)
    print(f"MiM 1.7 V, RBL 1.2 V: {forward * 1e6:.1f} uA; reversed {backward * 1e6:.1f} uA")
    assert forward > 0 and backward == pytest.approx(-forward)
    assert switch(1.5, 1.5) == pytest.approx(0.0, abs=1e-9)
