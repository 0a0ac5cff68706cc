"""Device tables against separate ngspice runs of the kit's models."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from khurel import ngspice
from khurel.ngspice import Job
from khurel.tables import TableError, Tables

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "tables"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
NAMES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Bias of the cross-check, a grid point of the fixture with body bias
POINT = {"temp": 27.0, "w": 0.84, "l": 0.18, "vgs": 1.2, "vds": 0.9, "vsb": 0.3}


@pytest.fixture(scope="module")
def subset():
    return Tables(FIXTURE)


def terminals(device, vgs, vds, vsb):
    """Return source, gate, drain and bulk voltages with the source lifted off ground."""
    if device == "nfet":
        source = 0.5
        return source, source + vgs, source + vds, source - vsb
    source = 1.8
    return source, source - vgs, source - vds, source + vsb


def single_deck(device, corner, analysis, gate_ac=False):
    source, gate, drain, bulk = terminals(device, POINT["vgs"], POINT["vds"], POINT["vsb"])
    model = f"@m.xm.m{NAMES[device]}"
    lines = [f"* one {device} at {corner}", *ngspice.model_lines(PDK, corner), f".temp {POINT['temp']:g}",
             f"vs s 0 {source}", f"vg g 0 dc {gate}" + (" ac 1" if gate_ac else ""), f"vd d 0 {drain}",
             f"vb b 0 {bulk}", f"xm d g s b {NAMES[device]} w={POINT['w']} l={POINT['l']}",
             f".save i(vd) i(vg) {model}[gm] {model}[gds] {model}[vth]", analysis, ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def single(tmp_path_factory):
    folder = tmp_path_factory.mktemp("single")
    jobs = [Job(folder / f"{device}-{kind}", single_deck(device, "tt", analysis, kind == "ac"))
            for device in NAMES for kind, analysis in (("op", ".op"), ("ac", ".ac lin 1 1e6 1e6"))]
    print(f"running {len(jobs)} single-device decks")
    results = ngspice.run_all(jobs, 2)
    return {(device, kind): result for (device, kind), result in
            zip([(d, k) for d in NAMES for k in ("op", "ac")], results)}


def pick(vectors, part):
    found = [wave for name, wave in vectors.items() if part in name.lower()]
    assert len(found) == 1, f"{len(found)} vectors hold {part!r}: {sorted(vectors)}"
    return np.real(found[0][0])


@pytest.mark.parametrize("device", NAMES)
def test_drain_current_matches_a_separate_operating_point(subset, single, device):
    table = subset.iv(device, "tt", "id", **POINT)
    measured = abs(pick(single[device, "op"], "i(vd)"))
    print(f"{device}: table {table * 1e6:.3f} uA, separate run {measured * 1e6:.3f} uA")
    assert table == pytest.approx(measured, rel=0.01)


@pytest.mark.parametrize("device", NAMES)
@pytest.mark.parametrize("quantity", ["gm", "gds", "vth"])
def test_small_signal_and_threshold_match_a_separate_operating_point(subset, single, device, quantity):
    table = subset.iv(device, "tt", quantity, **POINT)
    measured = abs(pick(single[device, "op"], f"[{quantity}]"))
    print(f"{device} {quantity}: table {table:.5g}, separate run {measured:.5g}")
    assert table == pytest.approx(measured, rel=0.01)


@pytest.mark.parametrize("device", NAMES)
def test_gate_capacitance_matches_an_ac_run(subset, single, device):
    table = subset.iv(device, "tt", "cgg", **POINT)
    current = complex(single[device, "ac"]["i(vg)"][0])
    measured = -current.imag / (2 * math.pi * 1e6)
    print(f"{device}: table {table * 1e15:.3f} fF, AC gate current {measured * 1e15:.3f} fF")
    assert table == pytest.approx(measured, rel=0.05)


@pytest.mark.parametrize("device", NAMES)
def test_gm_and_gds_match_slopes_of_the_table_current(subset, device):
    # Central differences over the fixture's 0.1 V steps. BSIM4's gm and gds are taken at the internal nodes,
    # inside the source and drain resistance, so the terminal slopes are a few percent lower.
    step = 0.1
    slope_gate = (subset.iv(device, "tt", "id", **{**POINT, "vgs": POINT["vgs"] + step})
                  - subset.iv(device, "tt", "id", **{**POINT, "vgs": POINT["vgs"] - step})) / (2 * step)
    slope_drain = (subset.iv(device, "tt", "id", **{**POINT, "vds": POINT["vds"] + step})
                   - subset.iv(device, "tt", "id", **{**POINT, "vds": POINT["vds"] - step})) / (2 * step)
    gm = subset.iv(device, "tt", "gm", **POINT)
    gds = subset.iv(device, "tt", "gds", **POINT)
    print(f"{device}: gm {gm:.4g} against slope {slope_gate:.4g}, gds {gds:.4g} against slope {slope_drain:.4g}")
    assert slope_gate == pytest.approx(gm, rel=0.15)
    assert slope_drain == pytest.approx(gds, rel=0.25)


def test_current_ordering_of_the_skewed_corners(subset):
    # In this kit sf is fast NMOS with slow PMOS and fs the reverse
    bias = {"temp": 27.0, "w": 0.42, "l": 0.15, "vgs": 1.8, "vds": 1.8}
    nmos = {corner: subset.iv("nfet", corner, "id", **bias) for corner in ("sf", "tt", "fs")}
    pmos = {corner: subset.iv("pfet", corner, "id", **bias) for corner in ("sf", "tt", "fs")}
    print("NMOS uA", {k: round(v * 1e6, 1) for k, v in nmos.items()}, "PMOS uA", {k: round(v * 1e6, 1) for k, v in pmos.items()})
    assert nmos["sf"] > nmos["tt"] > nmos["fs"]
    assert pmos["fs"] > pmos["tt"] > pmos["sf"]


def pair_deck(device, width, length, seed):
    sign = 1 if device == "nfet" else -1
    lines = [f"* one {device} pair, sample {seed}", *ngspice.model_lines(PDK, "tt_mm"), f".option seed={seed}",
             ".temp 27", f"vg g 0 {sign * 1.8}", f"vd d 0 {sign * 1.8}",
             f"xa d g 0 0 {NAMES[device]} w={width} l={length}", f"xb d g 0 0 {NAMES[device]} w={width} l={length}",
             f".save @m.xa.m{NAMES[device]}[vth] @m.xb.m{NAMES[device]}[vth]", ".op", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device, width, length", [("nfet", 1.5, 0.35), ("pfet", 0.6, 0.2)])
def test_a_vt_fit_matches_a_monte_carlo_of_one_pair(subset, tmp_path, device, width, length):
    # Neither size is a mismatch size of the tables; 100 samples give the sigma to about 7 percent
    samples = 100
    jobs = [Job(tmp_path / f"s{seed}", pair_deck(device, width, length, seed)) for seed in range(1, samples + 1)]
    print(f"running {samples} samples of one {device} pair {width}/{length} um")
    deltas = ngspice.run_all(jobs, 2, keep_raw=False, reduce=lambda job, vectors: float(
        abs(pick(vectors, f"xa.m{NAMES[device]}[vth]")) - abs(pick(vectors, f"xb.m{NAMES[device]}[vth]"))))
    measured = float(np.std(deltas, ddof=1))
    predicted = subset.sigma_vt(device, width, length)
    print(f"{device}: sigma of the threshold difference {measured * 1e3:.2f} mV, fit {predicted * 1e3:.2f} mV")
    assert predicted == pytest.approx(measured, rel=0.25)


def test_mim_density_against_the_hand_value(subset):
    # 2 fF/um2 over the drawn side plus 0.15 um, at the typical corner
    hand = 2e-15 * (10 + 0.15) ** 2
    assert subset.mim_capacitance("nom", 27.0, 10.0, 10.0) == pytest.approx(hand, rel=0.01)


def test_res_high_po_sheet_against_the_hand_value(subset):
    # Sheet resistance of res_high_po is about 325 ohm per square at the typical corner
    per_um, end = subset.res_high_po("nom", 27.0, 1.41)
    print(f"res_high_po 1.41 um: {per_um:.1f} ohm/um, {per_um * 1.41:.1f} ohm/sq, ends {end:.1f} ohm")
    assert per_um * 1.41 == pytest.approx(325, rel=0.03)
    assert end > 0


def test_passives_follow_their_corners_and_temperature(subset):
    caps = [subset.mim_capacitance(corner, 27.0, 10.0, 10.0) for corner in ("low", "nom", "high")]
    res = [subset.resistance(corner, 27.0, 0.69, 10.0) for corner in ("low", "nom", "high")]
    assert caps[0] < caps[1] < caps[2]
    assert res[0] < res[1] < res[2]
    assert subset.resistance("nom", -40.0, 0.69, 10.0) < subset.resistance("nom", 125.0, 0.69, 10.0)


def test_a_bias_past_the_top_of_the_tables_stops(subset):
    top = subset.axes("nfet")["vgs"][-1]
    print(f"subset sweeps reach {top:g} V")
    assert top >= subset.index["bias_reach"]["gate_reach_v"] >= 1.98
    surface = subset.surface("nfet", "tt", "id", temp=27.0, w=0.42, l=0.15)
    assert surface(top, 1.0) > 0
    for vgs, vds, axis in ((top + 1e-3, 1.0, "vgs"), (1.0, top + 1e-3, "vds")):
        with pytest.raises(TableError, match=rf"{axis} = {top + 1e-3:g} is outside the table \(0 to {top:g}\)"):
            surface(vgs, vds)
        with pytest.raises(TableError, match=rf"{axis} = {top + 1e-3:g} is outside the table \(0 to {top:g}\)"):
            subset.iv("pfet", "tt", "id", temp=27.0, w=0.42, l=0.15, vgs=vgs, vds=vds)
