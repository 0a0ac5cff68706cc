"""Sense latch prediction tests."""

import math
import re
import statistics
from pathlib import Path

import pytest

from khurel import config, ngspice
from khurel.cells import zs_sense
from khurel.measure import trip
from khurel.predict import sense
from khurel.predict.cell import Condition
from khurel.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "tables"

# A latch inside the window at tt, 1.62 V (sizes in um), and the bench of the 16-row column: its loads on HI and
# RBL beyond the latch (fF), the cell current (uA), the precharge pair, drivers and output inverter (um)
SIZES = {"pass_w_um": 0.84, "pass_l_um": 0.15, "pp_w_um": 0.42, "pp_l_um": 0.15, "np_w_um": 1.5, "np_l_um": 0.5,
         "tail_w_um": 1.5, "tail_l_um": 0.15, "dzs_w_um": 0.42, "dzs_l_um": 0.15, "foot_w_um": 0.42,
         "foot_l_um": 1.0}
BENCH = {"c_hi_ff": 74.622, "c_rbl_ff": 52.083, "i_cell_ua": 87.212, "pre_w_um": 3.0, "pre_l_um": 0.15,
         "drv_n_w_um": 1.0, "drv_p_w_um": 2.0, "inv_n_w_um": 0.42, "inv_n_l_um": 0.15, "inv_p_w_um": 0.84,
         "inv_p_l_um": 0.15, "se_wire_ff": 2.86, "out_wire_ff": 3.71, "outb_wire_ff": 3.93}

# Mismatch samples of the Monte Carlo check
SAMPLES = 40


@pytest.fixture(scope="module")
def col16():
    return config.load(ROOT / "configs/col16.toml")


# ---- netlist ----

def test_a_positive_shift_lowers_an_nmos_gate_and_raises_a_pmos_gate():
    text = sense.netlist(SIZES, {"MN1": 0.01, "MP1": 0.02})
    assert re.search(r"(?m)^vshift_MN1 shift_MN1 OUTB -0\.01$", text)
    assert re.search(r"(?m)^vshift_MP1 shift_MP1 OUTB 0\.02$", text)
    assert re.search(r"(?m)^xMN1 OUT shift_MN1 TAIL VSS sky130_fd_pr__nfet_01v8 L=0\.500 W=1\.500 ", text)
    assert text.count("vshift_") == 2 and text.count("\nx") == len(zs_sense.DEVICES)


def test_a_shift_on_an_unknown_device_fails():
    with pytest.raises(sense.SenseError, match="no device MN9"):
        sense.netlist(SIZES, {"MN9": 0.01})


def test_devices_held_off_are_left_out_of_the_spread():
    assert sense.HELD_OFF == ("MNM",)


# ---- energy against a hand sum of gate capacitance ----

def test_decision_energy_is_the_heavier_output_and_se_times_vdd_squared():
    tables = Tables(FIXTURE)
    sizes = {key: (0.84 if key.endswith("_w_um") else 0.15) for key in zs_sense.SIZE_KEYS}
    sizes["np_l_um"] = 0.18
    vdd = 1.62

    def cgg(device, w, l):
        return tables.iv(device, "tt", "cgg", temp=27.0, w=w, l=l, vgs=vdd, vds=vdd / 2)

    # SE and EQ drive MPI, MPIB, MNT and MNF; OUT drives MP2 and MN2; OUTB drives MP1, MN1 and MND
    se = 2 * cgg("pfet", 0.84, 0.15) + 2 * cgg("nfet", 0.84, 0.15)
    out = cgg("pfet", 0.84, 0.15) + cgg("nfet", 0.84, 0.18)
    outb = out + cgg("nfet", 0.84, 0.15)
    hand_fj = (se + max(out, outb)) * vdd ** 2 * 1e15
    found = sense.decision_energy_fj(tables, sizes, vdd)
    print(f"decision energy {found:.3f} fJ, by hand {hand_fj:.3f} fJ")
    assert found == pytest.approx(hand_fj, rel=1e-9) and 5 < found < 100


# ---- Pelgrom against a Monte Carlo of the latch ----

def test_predicted_sigma_against_a_monte_carlo_of_the_latch(col16, tmp_path):
    condition = Condition("tt", 1.62, 125.0)
    predicted = sense.spread(col16, Tables(FIXTURE), SIZES, BENCH, [condition], tmp_path / "spread")[condition.name]
    print(f"predicted: bias {predicted.bias_mv:.2f} mV, sigma {predicted.sigma_mv:.2f} mV, slopes "
          f"{ {name: round(slope, 2) for name, slope in predicted.slopes_mv.items()} }")

    # Run the same bench under the kit's mismatch models, one seed a sample
    jobs = []
    for seed in range(1, SAMPLES + 1):
        deck = sense.deck(col16, SIZES, BENCH, Condition("tt_mm", 1.62, 125.0))
        title, rest = deck.split("\n", 1)
        jobs.append(ngspice.Job(tmp_path / f"sample{seed:02d}", f"{title}\n.option seed={seed}\n{rest}"))

    def reduce(job, log):
        path = job.folder / trip.FILE_LOG
        return trip.swing_needed_mv(*trip.load_log(path), path)

    swings = ngspice.run_all(jobs, reduce=reduce, vectors=False)
    mean, sigma = statistics.mean(swings), statistics.stdev(swings)
    print(f"{SAMPLES} samples: mean {mean:.2f} mV, sigma {sigma:.2f} mV; predicted over measured sigma "
          f"{predicted.sigma_mv / sigma:.3f}")

    # Forty samples give sigma within 0.78 to 1.22 of the truth, so a factor of 2 either way must fail
    assert 0.7 <= predicted.sigma_mv / sigma <= 1.43
    assert abs(mean - predicted.bias_mv) <= 3 * sigma / math.sqrt(SAMPLES) + 2.0
