"""Device table reader and fit tests on hand-made tables."""

import itertools
import json
import math

import numpy as np
import pytest

from khurel import tables
from khurel.tables import TableError, Tables

ORDER = ("corner", "temp", "quantity", "w", "l", "vsb", "vgs", "vds")
CORNER_BASE = {"tt": 0.0, "ss": -5.0, "ff": 5.0}

# Weight each axis by its own power of ten, so that a value names the point it came from
WEIGHTS = {"temp": 1e-3, "w": 1.0, "l": 10.0, "vsb": 100.0, "vgs": 1e3, "vds": 1e4}
SIDES = [5.0, 10.0, 20.0]
RES_W = [0.35, 0.69]
RES_L = [5.0, 20.0]


def linear(corner, quantity, temp, w, l, vsb, vgs, vds):
    """Return the hand-made table value, linear on every axis so that interpolation is exact."""
    point = {"temp": temp, "w": w, "l": l, "vsb": vsb, "vgs": vgs, "vds": vds}
    return CORNER_BASE[corner] + tables.QUANTITIES.index(quantity) * 1e5 + sum(WEIGHTS[k] * v for k, v in point.items())


def make(folder, corners=("tt", "ss", "ff"), temps=(-40.0, 27.0, 125.0), a_vt=None, corner_base=None):
    """Write hand-made tables into folder and return the folder."""
    base = corner_base or CORNER_BASE
    folder.mkdir(parents=True, exist_ok=True)
    index = {"plan": {}, "iv": {}}

    # Write the sweeps of both devices
    for device in tables.DEVICES:
        axes = {"corner": list(corners), "temp": list(temps), "quantity": list(tables.QUANTITIES), "w": [0.42, 0.84],
                "l": [0.15, 0.3], "vsb": [0.0, 0.5], "vgs": [0.0, 1.0, 2.0], "vds": [0.0, 1.0, 2.0]}
        array = np.empty([len(axes[name]) for name in ORDER])
        for position in itertools.product(*[range(len(axes[name])) for name in ORDER]):
            values = [axes[name][i] for name, i in zip(ORDER, position)]
            corner, temp, quantity = values[:3]
            array[position] = linear(corner, quantity, temp, *values[3:]) - CORNER_BASE[corner] + base[corner]
        index["iv"][device] = tables.write_array(folder, f"iv-{device}.npy", array, axes)

    # Write the pair sigmas, A_VT = 5 mV um + 2 mV um^2 / L + 1 mV um^2 / W + 0.5 mV um^3 / (W L) unless given
    widths, lengths = [0.5, 1.0], [0.2, 0.4]
    rule = a_vt or (lambda w, l: 5e-3 + 2e-3 / l + 1e-3 / w + 0.5e-3 / (w * l))
    sizes = list(itertools.product(widths, lengths))
    arrays = {"w": np.array([w for w, _ in sizes]), "l": np.array([l for _, l in sizes])}
    fits = {}
    for device in tables.DEVICES:
        sigmas = np.array([[rule(w, l) / math.sqrt(w * l), 0.01 / math.sqrt(w * l)] for w, l in sizes])
        arrays[f"{device}_sigma"] = sigmas
        fits[device] = {"a_vt_terms": tables.geometry_fit(arrays["w"], arrays["l"], sigmas[:, 0])[0],
                        "a_id_terms": tables.geometry_fit(arrays["w"], arrays["l"], sigmas[:, 1])[0]}
    index["mismatch"] = tables.write_arrays(folder, "mismatch.npz", arrays)
    index["mismatch"].update({"widths": widths, "lengths": lengths, "fit": fits})

    # Write passives: Ca 2 fF/um2 with dw 0.15 um, 1 kohm/um with 500 ohm ends, scaled by corner and temperature
    levels = ["low", "nom", "high"]
    scale = {"low": 0.9, "nom": 1.0, "high": 1.1}
    mim = np.array([[[2e-15 * scale[c] * (s + 0.15) ** 2 for s in SIDES] for _ in temps] for c in levels])
    res = np.array([[[[(1000 * scale[c] * (1 + 1e-3 * t) * l + 500) * 0.35 / w for l in RES_L] for w in RES_W]
                     for t in temps] for c in levels])
    index["passives"] = tables.write_arrays(folder, "passives.npz", {"mim": mim, "res": res})
    index["passives"].update({"corner": levels, "temp": list(temps), "mim_side_um": SIDES, "res_w_um": RES_W,
                              "res_l_um": RES_L})
    (folder / "index.json").write_text(json.dumps(index))
    return folder


@pytest.fixture
def made(tmp_path):
    return Tables(make(tmp_path / "tables"))


POINT = {"temp": 27.0, "w": 0.42, "l": 0.15, "vsb": 0.0, "vgs": 1.0, "vds": 1.0}


def test_grid_point_and_midpoint_are_exact(made):
    print("reading a grid point and a point between grid lines")
    assert made.iv("nfet", "tt", "id", **POINT) == pytest.approx(linear("tt", "id", **POINT))
    middle = {"temp": 76.0, "w": 0.63, "l": 0.2, "vsb": 0.25, "vgs": 1.5, "vds": 0.3}
    assert made.iv("pfet", "ss", "gm", **middle) == pytest.approx(linear("ss", "gm", **middle))


@pytest.mark.parametrize("axis, edge", [(axis, edge) for axis in POINT for edge in ("low", "high")])
def test_point_just_outside_each_edge_fails(made, axis, edge):
    grid = made.axes("nfet")[axis]
    value = grid[0] - 1e-4 if edge == "low" else grid[-1] + 1e-4
    print(f"asking {axis} = {value} against {grid[0]} to {grid[-1]}")
    with pytest.raises(TableError, match=rf"{axis} = .* is outside the table"):
        made.iv("nfet", "tt", "id", **{**POINT, axis: value})

    # The edge itself still answers
    assert made.iv("nfet", "tt", "id", **{**POINT, axis: grid[0] if edge == "low" else grid[-1]})


def test_not_a_number_fails(made):
    with pytest.raises(TableError, match="vgs = nan"):
        made.iv("nfet", "tt", "id", **{**POINT, "vgs": float("nan")})


@pytest.mark.parametrize("device, corner, quantity, match", [
    ("nfet", "sf", "id", "corner 'sf' is not in the table"),
    ("nfet", "tt", "beta", "quantity 'beta' is not in the table"),
    ("nokit_fet", "tt", "id", "no table of device 'nokit_fet'"),
])
def test_unknown_name_fails(made, device, corner, quantity, match):
    with pytest.raises(TableError, match=match):
        made.iv(device, corner, quantity, **POINT)


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_extreme_picks_by_value_in_either_order(tmp_path, order):
    print(f"corners stored in the order {order}")
    found = Tables(make(tmp_path / "t", corners=order))
    least = found.extreme("nfet", "id", "least", w=0.42, l=0.15, vgs=1.0, vds=1.0)
    greatest = found.extreme("nfet", "id", "greatest", w=0.42, l=0.15, vgs=1.0, vds=1.0)
    assert least[1:] == ("ss", -40.0)
    assert greatest[1:] == ("ff", 125.0)
    assert least[0] == pytest.approx(linear("ss", "id", -40.0, 0.42, 0.15, 0.0, 1.0, 1.0))


def test_extreme_picks_temperature_in_either_order(made):
    temps = (-40.0, 27.0, 125.0)
    found = made
    forward = found.extreme("nfet", "id", "least", w=0.42, l=0.15, vgs=1.0, vds=1.0, corners=["tt"], temps=temps)
    backward = found.extreme("nfet", "id", "least", w=0.42, l=0.15, vgs=1.0, vds=1.0, corners=["tt"],
                             temps=temps[::-1])
    assert forward[2] == backward[2] == -40.0


def test_extreme_with_a_bad_pick_or_nothing_to_pick_fails(made):
    with pytest.raises(TableError, match="pick must be"):
        made.extreme("nfet", "id", "worst", w=0.42, l=0.15, vgs=1.0, vds=1.0)
    with pytest.raises(TableError, match="nothing|no corner"):
        made.extreme("nfet", "id", "least", w=0.42, l=0.15, vgs=1.0, vds=1.0, corners=[])


# ---- files ----

def test_missing_index_fails_naming_it(tmp_path):
    with pytest.raises(TableError, match=r"index.json: no tables index"):
        Tables(tmp_path)


def test_garbled_index_fails(tmp_path):
    folder = make(tmp_path / "t")
    (folder / "index.json").write_text("{\"iv\": ")
    with pytest.raises(TableError, match="garbled tables index"):
        Tables(folder)


def test_index_without_an_entry_fails(tmp_path):
    folder = make(tmp_path / "t")
    index = json.loads((folder / "index.json").read_text())
    del index["passives"]
    (folder / "index.json").write_text(json.dumps(index))
    with pytest.raises(TableError, match="no entry 'passives'"):
        Tables(folder)


@pytest.mark.parametrize("name", ["iv-nfet.npy", "iv-pfet.npy", "mismatch.npz", "passives.npz"])
def test_missing_table_fails_naming_it(tmp_path, name):
    folder = make(tmp_path / "t")
    (folder / name).unlink()
    with pytest.raises(TableError, match=rf"{name}: table missing"):
        Tables(folder)


@pytest.mark.parametrize("name", ["iv-nfet.npy", "mismatch.npz", "passives.npz"])
def test_changed_byte_fails_naming_the_file(tmp_path, name):
    folder = make(tmp_path / "t")
    data = bytearray((folder / name).read_bytes())
    data[-3] ^= 0x40
    (folder / name).write_bytes(bytes(data))
    with pytest.raises(TableError, match=rf"{name}: table garbled"):
        Tables(folder)


def test_truncated_table_with_matching_checksum_fails(tmp_path):
    # A file cut short whose checksum was written after the cut must still fail on its shape
    folder = make(tmp_path / "t")
    path = folder / "iv-nfet.npy"
    path.write_bytes(path.read_bytes()[:200])
    index = json.loads((folder / "index.json").read_text())
    index["iv"]["nfet"]["sha256"] = tables._digest(path)
    (folder / "index.json").write_text(json.dumps(index))
    with pytest.raises(TableError, match="iv-nfet.npy: table garbled"):
        Tables(folder)


def test_shape_that_disagrees_with_the_axes_fails(tmp_path):
    folder = make(tmp_path / "t")
    index = json.loads((folder / "index.json").read_text())
    index["iv"]["pfet"]["axes"]["vgs"].append(3.0)
    (folder / "index.json").write_text(json.dumps(index))
    with pytest.raises(TableError, match="iv-pfet.npy: table garbled .shape"):
        Tables(folder)


# ---- mismatch ----

def hand_a_vt(w, l):
    return 5e-3 + 2e-3 / l + 1e-3 / w + 0.5e-3 / (w * l)


def test_a_vt_at_a_size_and_between_sizes(made):
    print("the hand-made A_VT has the fit's own form, so the fit returns it exactly")
    assert made.a_vt("nfet", 0.5, 0.2) == pytest.approx(hand_a_vt(0.5, 0.2))
    assert made.a_vt("pfet", 0.7, 0.3) == pytest.approx(hand_a_vt(0.7, 0.3))
    assert made.sigma_vt("nfet", 0.7, 0.3) == pytest.approx(hand_a_vt(0.7, 0.3) / math.sqrt(0.21))
    assert made.a_id("nfet", 0.7, 0.3) == pytest.approx(0.01)


@pytest.mark.parametrize("w, l", [(0.4999, 0.3), (1.0001, 0.3), (0.7, 0.1999), (0.7, 0.4001), (0.0, 0.3)])
def test_a_vt_outside_the_mismatch_sizes_fails(made, w, l):
    with pytest.raises(TableError, match="outside the table"):
        made.a_vt("nfet", w, l)


def test_geometry_fit_recovers_known_terms():
    widths = [0.42, 0.42, 0.84, 0.84, 2.0, 2.0]
    lengths = [0.15, 0.5, 0.15, 0.5, 0.15, 0.5]
    terms = [4e-3, 0.3e-3, 0.7e-3, 0.6e-3]
    sigmas = [tables.geometry_value(terms, w, l) / math.sqrt(w * l) for w, l in zip(widths, lengths)]
    fitted, residual = tables.geometry_fit(widths, lengths, sigmas)
    assert fitted == pytest.approx(terms, rel=1e-9, abs=1e-12)
    assert residual == pytest.approx(0, abs=1e-9)


def test_geometry_fit_weighs_relative_error():
    # Scale one size's sigma by 1.1 and the other three stay exact: the fit spreads a relative error, so no
    # size ends more than 10 percent off
    widths, lengths = [0.5, 0.5, 1.0, 1.0, 2.0], [0.2, 0.4, 0.2, 0.4, 0.3]
    sigmas = [hand_a_vt(w, l) / math.sqrt(w * l) for w, l in zip(widths, lengths)]
    sigmas[0] *= 1.1
    terms, residual = tables.geometry_fit(widths, lengths, sigmas)
    errors = [tables.geometry_value(terms, w, l) / (s * math.sqrt(w * l)) - 1 for w, l, s in zip(widths, lengths, sigmas)]
    assert 0 < residual < 0.1
    assert max(abs(e) for e in errors) < 0.1


@pytest.mark.parametrize("widths, lengths, sigmas", [
    ([0.5, 0.5, 1.0], [0.2, 0.4, 0.2], [0.01, 0.01, 0.01]),
    ([0.5, 0.5, 0.5, 0.5], [0.2, 0.4, 0.3, 0.5], [0.01] * 4),
    ([0.5, 0.5, 1.0, 1.0], [0.2, 0.4, 0.2, 0.4], [0.01, 0.01, 0.01, float("nan")]),
    ([0.5, 0.5, 1.0, 1.0], [0.2, 0.4, 0.2, 0.4], [0.01, 0.01, 0.01, 0.0]),
    ([0.5, 0.5, 1.0, 1.0], [0.2, 0.4, 0.2], [0.01] * 4),
])
def test_geometry_fit_of_bad_input_fails(widths, lengths, sigmas):
    with pytest.raises(TableError, match="geometry fit"):
        tables.geometry_fit(widths, lengths, sigmas)


def test_pelgrom_fit_of_an_exact_line():
    widths, lengths = [0.5, 1.0, 2.0], [0.2, 0.5, 1.0]
    sigmas = [4e-3 / math.sqrt(w * l) for w, l in zip(widths, lengths)]
    slope, residual = tables.pelgrom_fit(widths, lengths, sigmas)
    assert slope == pytest.approx(4e-3)
    assert residual == pytest.approx(0, abs=1e-12)


def test_pelgrom_fit_residual_of_a_bent_line():
    # Two sizes at 1/sqrt(WL) = 1 and 2 with sigma 1 and 4: the best slope is 9/5
    slope, residual = tables.pelgrom_fit([1.0, 0.5], [1.0, 0.5], [1.0, 4.0])
    assert slope == pytest.approx(1.8)
    assert residual == pytest.approx(math.sqrt(((1.8 - 1) ** 2 + (3.6 / 4 - 1) ** 2) / 2))


@pytest.mark.parametrize("widths, lengths, sigmas", [
    ([0.5], [0.2], [0.01]),
    ([0.5, 1.0], [0.2, 0.4], [0.01]),
    ([0.5, 1.0], [0.2, 0.4], [0.01, float("nan")]),
    ([0.5, 0.0], [0.2, 0.4], [0.01, 0.02]),
])
def test_pelgrom_fit_of_bad_input_fails(widths, lengths, sigmas):
    with pytest.raises(TableError, match="Pelgrom fit"):
        tables.pelgrom_fit(widths, lengths, sigmas)


def test_pair_sigmas_of_hand_made_pairs():
    # Pair differences +-10 mV and relative current differences +-2 percent
    vth = np.array([0.51, 0.50, 0.50, 0.51, 0.51, 0.50, 0.50, 0.51])
    current = np.array([101.0, 99.0, 99.0, 101.0, 101.0, 99.0, 99.0, 101.0])
    sigma_vt, sigma_id = tables.pair_sigmas(np.stack([vth, current]))
    assert sigma_vt == pytest.approx(0.01 * math.sqrt(4 / 3))
    assert sigma_id == pytest.approx(0.02 * math.sqrt(4 / 3))


@pytest.mark.parametrize("count", [2, 5])
def test_pair_sigmas_of_too_few_or_odd_samples_fail(count):
    with pytest.raises(TableError, match="pairs"):
        tables.pair_sigmas(np.ones((2, count)))


# ---- bias reach ----

def hand_mismatch(nfet_mv, pfet_mv):
    """Pair sigmas of two sizes a device, each sigma sqrt(W L) flat at the given mV um."""
    sizes = [(0.42, 0.15), (0.42, 0.3), (0.84, 0.15), (0.84, 0.3)]
    arrays = {"w": np.array([w for w, _ in sizes]), "l": np.array([l for _, l in sizes])}
    for device, a_mv in (("nfet", nfet_mv), ("pfet", pfet_mv)):
        arrays[f"{device}_sigma"] = np.array([[a_mv * 1e-3 / math.sqrt(w * l), 0.01] for w, l in sizes])
    return arrays


REACH_GRID = {"nmos_w_um": [0.42, 0.84, 5.0], "nmos_l_um": [0.15, 0.3], "pmos_w_um": [0.84, 5.0],
              "pmos_l_um": [0.15, 0.3]}


@pytest.mark.parametrize("nfet_mv, pfet_mv, device, w", [(20.0, 10.0, "nfet", 0.42), (10.0, 30.0, "pfet", 0.84)])
def test_largest_single_sigma_picks_the_device_in_either_order(nfet_mv, pfet_mv, device, w):
    found = tables.largest_single_sigma(hand_mismatch(nfet_mv, pfet_mv), [0.42, 0.84], [0.15, 0.3], REACH_GRID)
    print(f"largest single sigma {found}")
    a_mv = nfet_mv if device == "nfet" else pfet_mv
    assert (found["device"], found["w"], found["l"]) == (device, w, 0.15)
    assert found["single_sigma_v"] == pytest.approx(a_mv * 1e-3 / math.sqrt(w * 0.15) / math.sqrt(2))


def test_largest_single_sigma_leaves_out_sizes_past_the_measured_ones():
    # W 5 um lies past the measured 0.84 um, where the reader would stop, so only W 0.84 um counts
    grid = {**REACH_GRID, "nmos_w_um": [0.84, 5.0]}
    found = tables.largest_single_sigma(hand_mismatch(20.0, 10.0), [0.42, 0.84], [0.15, 0.3], grid)
    assert (found["device"], found["w"], found["l"]) == ("nfet", 0.84, 0.15)


def test_largest_single_sigma_with_no_size_inside_fails():
    with pytest.raises(TableError, match="no size of the grid lies inside the measured mismatch sizes"):
        tables.largest_single_sigma(hand_mismatch(20.0, 10.0), [0.42, 0.84], [0.15, 0.3],
                                    {**REACH_GRID, "nmos_w_um": [5.0], "pmos_w_um": [5.0]})


@pytest.mark.parametrize("top, last, count", [(2.0, 2.0, 41), (2.0001, 2.05, 42), (2.1607, 2.2, 45)])
def test_bias_axis_reaches_the_first_step_at_or_above_the_top(top, last, count):
    axis = tables.bias_axis(top, 0.05)
    assert axis[0] == 0 and axis[-1] == pytest.approx(last) and len(axis) == count


# ---- passives ----

def test_mim_fit_and_capacitance(made):
    density, edge = made.mim("nom", 27.0)
    assert density == pytest.approx(2e-15)
    assert edge == pytest.approx(0.15)
    assert made.mim_capacitance("high", 27.0, 10.0, 8.0) == pytest.approx(2.2e-15 * 10.15 * 8.15)


def test_res_fit_and_resistance(made):
    per_um, end = made.res_high_po("low", 125.0, 0.69)
    assert per_um == pytest.approx(900 * 1.125 * 0.35 / 0.69)
    assert end == pytest.approx(500 * 0.35 / 0.69)
    assert made.resistance("nom", -40.0, 0.35, 12.0) == pytest.approx(1000 * 0.96 * 12 + 500)


@pytest.mark.parametrize("call, match", [
    (lambda t: t.mim("typical", 27.0), "corner 'typical' is not in the table"),
    (lambda t: t.mim("nom", 125.5), "temp = 125.5 is outside"),
    (lambda t: t.mim_capacitance("nom", 27.0, 4.9, 10.0), "w = 4.9 is outside"),
    (lambda t: t.mim_capacitance("nom", 27.0, 10.0, 20.1), "l = 20.1 is outside"),
    (lambda t: t.res_high_po("nom", 27.0, 0.5), "width 0.5 um is not a measured width"),
    (lambda t: t.resistance("nom", 27.0, 0.35, 4.9), "l = 4.9 is outside"),
    (lambda t: t.resistance("nom", 27.0, 0.35, 20.1), "l = 20.1 is outside"),
])
def test_passive_outside_the_table_fails(made, call, match):
    with pytest.raises(TableError, match=match):
        call(made)


def test_fits_with_one_point_fail():
    with pytest.raises(TableError, match="MiM fit"):
        tables.mim_fit([10.0], [2e-13])
    with pytest.raises(TableError, match="res_high_po fit"):
        tables.res_fit([10.0], [1e4])


# ---- run output ----

def fake_sweep(count, gate_outer=True):
    bias = np.linspace(0, 1, count)
    gate, drain = np.meshgrid(bias, bias, indexing="ij")
    if not gate_outer:
        gate, drain = drain, gate
    return {"v(g)": gate.ravel(), "v(d)": drain.ravel()}


def tiny_plan():
    return {"grid": {"nmos_w_um": [0.42], "nmos_l_um": [0.15], "vsb_v": [0.0]}, "bias_v": [0.0, 0.5, 1.0]}


def test_sweep_in_the_wrong_order_fails():
    vectors = fake_sweep(3, gate_outer=False)
    vectors.update({f"@m.x0.msky130_fd_pr__nfet_01v8[{name}]": np.ones(9)
                    for name in ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")})
    with pytest.raises(TableError, match="not in the table's order"):
        tables.iv_reduce("nfet", tiny_plan(), "deck", vectors)


def test_sweep_with_a_missing_vector_fails():
    vectors = fake_sweep(3)
    vectors.update({f"@m.x0.msky130_fd_pr__nfet_01v8[{name}]": np.ones(9)
                    for name in ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo")})
    with pytest.raises(TableError, match="cgbo of x0 missing"):
        tables.iv_reduce("nfet", tiny_plan(), "deck", vectors)


def test_sweep_adds_the_overlap_capacitances_and_takes_magnitudes():
    vectors = fake_sweep(3)
    values = {"id": -2.0, "gm": 3.0, "gds": 4.0, "vth": -0.5, "cgg": 1.0, "cgso": 0.25, "cgdo": 0.125, "cgbo": 0.0625}
    vectors.update({f"@m.x0.msky130_fd_pr__nfet_01v8[{name}]": np.full(9, value) for name, value in values.items()})
    table = tables.iv_reduce("nfet", tiny_plan(), "deck", vectors)
    assert table[:, 0, 0, 0, 1, 2].tolist() == [2.0, 3.0, 4.0, 0.5, 1.4375]


def test_passive_run_without_a_current_fails():
    plan = {"grid": {"mim_side_um": [5.0, 10.0], "res_w_um": [0.35], "res_l_um": [5.0, 20.0]}}
    vectors = {"i(vc0)": np.array([-1j]), "i(vc1)": np.array([-2j]), "i(vr0)": np.array([-1.0 + 0j])}
    with pytest.raises(TableError, match="current of vr1 missing"):
        tables.passive_reduce(plan, "deck", vectors)


def test_passive_run_reads_the_current_into_the_device():
    plan = {"grid": {"mim_side_um": [5.0], "res_w_um": [0.35], "res_l_um": [5.0]}}
    omega = 2 * math.pi * tables.PASSIVE_HZ
    vectors = {"i(vc0)": np.array([-1j * omega * 1e-13]), "i(vr0)": np.array([-1e-3 + 0j])}
    caps, res = tables.passive_reduce(plan, "deck", vectors)
    assert caps[0] == pytest.approx(1e-13)
    assert res[0, 0] == pytest.approx(1e3)

    # A current of the other sign gives a negative capacitance and fails
    vectors = {"i(vc0)": np.array([1j * omega * 1e-13]), "i(vr0)": np.array([-1e-3 + 0j])}
    with pytest.raises(TableError, match="not positive"):
        tables.passive_reduce(plan, "deck", vectors)


# ---- subset ----

def cut(source, dest, **changes):
    options = {"corners": ["tt", "ff"], "temps": [27.0], "widths": {"nfet": [0.84], "pfet": [0.42]},
               "lengths": {"nfet": [0.15, 0.3], "pfet": [0.3]}, "vsb": [0.5], "stride": 2, "command": "test cut"}
    tables.subset(source, dest, **{**options, **changes})
    return dest


def test_subset_reads_back_the_same_values(tmp_path):
    source = make(tmp_path / "full")
    part = Tables(cut(source, tmp_path / "part"))
    print("subset axes", part.axes("nfet"))
    assert part.axes("nfet")["vgs"] == [0.0, 2.0]
    assert part.index["made_by"] == "test cut"
    point = {"temp": 27.0, "w": 0.84, "l": 0.2, "vsb": 0.5, "vgs": 2.0, "vds": 0.0}
    assert part.iv("nfet", "ff", "cgg", **point) == pytest.approx(Tables(source).iv("nfet", "ff", "cgg", **point))
    assert part.a_vt("pfet", 0.7, 0.3) == pytest.approx(hand_a_vt(0.7, 0.3))
    with pytest.raises(TableError, match="corner 'ss' is not in the table"):
        part.iv("nfet", "ss", "id", **point)


def test_subset_of_a_value_not_in_the_table_fails(tmp_path):
    source = make(tmp_path / "full")
    with pytest.raises(TableError, match="subset: nfet w"):
        cut(source, tmp_path / "part", widths={"nfet": [0.5], "pfet": [0.42]})


# ---- bias surfaces ----

def test_surface_agrees_with_iv_between_sizes_and_temperatures(made):
    point = {"temp": 76.0, "w": 0.63, "l": 0.2}
    surface = made.surface("pfet", "ss", "gm", **point)
    bias = {"vsb": np.array([0.0, 0.25, 0.5]), "vgs": np.array([1.5, 0.3, 2.0]), "vds": np.array([0.3, 1.9, 0.0])}
    found = surface(bias["vgs"], bias["vds"], bias["vsb"])
    for index in range(3):
        single = {name: float(values[index]) for name, values in bias.items()}
        assert found[index] == pytest.approx(made.iv("pfet", "ss", "gm", **point, **single))


def test_surface_on_an_uneven_axis_is_exact_for_a_linear_table():
    vsb, bias = [0.0, 0.3, 1.0], [0.0, 0.5, 1.0, 1.5]
    grid = np.array([[[2 * b + 3 * g - 5 * d for d in bias] for g in bias] for b in vsb])
    surface = tables.Surface(grid, vsb, bias, "hand-made")
    vgs, vds, body = np.array([0.25, 1.5, 0.7]), np.array([1.2, 0.0, 0.45]), np.array([0.65, 1.0, 0.1])
    assert surface(vgs, vds, body) == pytest.approx(2 * body + 3 * vgs - 5 * vds)


@pytest.mark.parametrize("vgs, vds, vsb, axis", [(1.5001, 0.5, 0.0, "vgs"), (0.5, -0.0001, 0.0, "vds"),
                                                  (0.5, 0.5, 1.0001, "vsb"), (float("nan"), 0.5, 0.0, "vgs")])
def test_surface_outside_its_axes_fails(vgs, vds, vsb, axis):
    vsb_axis, bias = [0.0, 0.3, 1.0], [0.0, 0.5, 1.0, 1.5]
    surface = tables.Surface(np.zeros((3, 4, 4)), vsb_axis, bias, "hand-made")
    with pytest.raises(TableError, match=rf"hand-made: {axis} = "):
        surface(np.array([0.5, vgs]), np.array([0.5, vds]), np.array([0.0, vsb]))


def test_surface_of_the_wrong_shape_fails():
    with pytest.raises(TableError, match="does not fit its axes"):
        tables.Surface(np.zeros((2, 4, 4)), [0.0, 0.3, 1.0], [0.0, 0.5, 1.0, 1.5], "hand-made")


def test_a_vt_returns_each_measured_size_exactly(tmp_path):
    # A rule outside the fit's form: the reader keeps the measured values at the sizes it measured
    def rule(w, l):
        return 0.01 * (1 + (w * l) ** 2)

    made = Tables(make(tmp_path / "t", a_vt=rule))
    for w, l in [(0.5, 0.2), (1.0, 0.4), (0.5, 0.4)]:
        assert made.a_vt("nfet", w, l) == pytest.approx(rule(w, l), rel=1e-9)
    between = made.a_vt("nfet", 0.7, 0.3)
    assert min(rule(0.5, 0.2), rule(1.0, 0.4)) <= between <= max(rule(0.5, 0.2), rule(1.0, 0.4))
