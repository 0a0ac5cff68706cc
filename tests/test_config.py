"""Configuration reader tests."""

import dataclasses
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import khurel
from khurel import config
from khurel.config import ConfigError, load, main

CONFIGS = Path(__file__).resolve().parents[1] / "configs"

# Mark a key for removal
DROP = object()

# Give each range as (lo, hi, step past either end)
RANGES = {
    "supply.vdd_nom_v": (1.62, 1.98, 0.001),
    "supply.vdd_min_v": (1.62, 1.98, 0.001),
    "supply.vdd_max_v": (1.62, 1.98, 0.001),
    "temperature.temp_min_c": (-40, 125, 0.1),
    "temperature.temp_nom_c": (-40, 125, 0.1),
    "temperature.temp_max_c": (-40, 125, 0.1),
    "rows": (8, 256, 1),
    "compute_rows": (2, 8, 1),
    "march_end_rows": (1, 128, 1),
    "sizing.snm_margin_mv": (0, 500, 0.1),
    "sizing.mismatch_sigmas": (1, 6, 0.01),
    "sizing.write_trip_min_v": (0.05, 0.9, 0.001),
    "sizing.rbl_cap_ff": (1, 1000, 0.01),
    "sizing.sense_ns": (0.01, 10, 0.001),
    "sizing.sense_sigma_mv": (1, 50, 0.01),
    "sizing.sense_margin_mv": (0, 500, 0.1),
    "sizing.precharge_ns": (0.01, 10, 0.001),
    "sizing.precharge_residual_mv": (0.1, 50, 0.01),
    "sizing.hi_extra_ff": (0, 50, 0.1),
    "sizing.energy_ratio_margin": (0, 0.5, 0.001),
    "sizing.write_pulse_ratio": (1, 5, 0.001),
    "sizing.compute_pulse_ns": (0.01, 10, 0.001),
    "sizing.compute_precharge_ns": (0.01, 10, 0.001),
    "sizing.compute_sample_ns": (0.01, 10, 0.001),
    "sizing.step_margin_mv": (0, 500, 0.1),
    "sizing.inl_margin_lsb": (0, 0.4, 0.001),
    "grid.bias_step_v": (0.01, 0.1, 0.001),
    "grid.mismatch_pairs": (20, 200, 1),
}

# Give each list's range as (lo, hi, step past either end), stepping lengths by the 5 nm grid
LISTS = {
    "grid.nmos_w_um": (0.42, 100.0, 0.005),
    "grid.nmos_l_um": (0.15, 20.0, 0.005),
    "grid.pmos_w_um": (0.42, 100.0, 0.005),
    "grid.pmos_l_um": (0.15, 20.0, 0.005),
    "grid.vsb_v": (0.0, 1.98, 0.001),
    "grid.mismatch_w_um": (0.42, 100.0, 0.005),
    "grid.mismatch_l_um": (0.15, 20.0, 0.005),
    "grid.mim_side_um": (1.0, 100.0, 0.005),
    "grid.res_w_um": (0.35, 10.0, 0.005),
    "grid.res_l_um": (0.5, 1000.0, 0.005),
}
LENGTHS = [key for key in LISTS if key.endswith("_um")]

# Name the transistor bins of the combined models
MODELS = Path("sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
DEVICES = (("nfet_01v8", "nmos", "nshort_model."), ("pfet_01v8", "pmos", "pshort_model."))

# Group the min, nom and max keys
TRIPLES = (
    ("supply.vdd_min_v", "supply.vdd_nom_v", "supply.vdd_max_v"),
    ("temperature.temp_min_c", "temperature.temp_nom_c", "temperature.temp_max_c"),
)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(entry) for entry in value) + "]"
    return repr(value)


def toml_text(doc):
    lines = [f"{k} = {toml_value(v)}" for k, v in doc.items() if not isinstance(v, dict)]
    for section, table in doc.items():
        if isinstance(table, dict):
            lines.append(f"[{section}]")
            lines += [f"{k} = {toml_value(v)}" for k, v in table.items()]
    return "\n".join(lines) + "\n"


def write_case(tmp_path, overrides=None, stem="case"):
    """Write col16 as stem.toml with overrides {dotted key: value or DROP} and return its path."""
    with (CONFIGS / "col16.toml").open("rb") as f:
        doc = tomllib.load(f)
    doc["name"] = stem
    for dotted, value in (overrides or {}).items():
        *outer, key = dotted.split(".")
        table = doc[outer[0]] if outer else doc
        if value is DROP:
            del table[key]
        else:
            table[key] = value
    path = tmp_path / f"{stem}.toml"
    path.write_text(toml_text(doc))
    return path


def fails_naming(path, key):
    with pytest.raises(ConfigError) as e:
        load(path)
    message = str(e.value)
    assert message.startswith(f"{path}: {key}: "), message
    assert e.value.key == key
    return message


def entries(key):
    """Return the col16 list at dotted key."""
    section, sub = key.split(".")
    with (CONFIGS / "col16.toml").open("rb") as f:
        return list(tomllib.load(f)[section][sub])


def replaced(key, index, value):
    changed = entries(key)
    changed[index] = value
    return changed


def model_bins(device, prefix):
    """Return (lmin, lmax, wmin, wmax) in um of each bin of the device's subcircuit in the combined models."""
    text = (Path(os.environ["PDK_ROOT"]) / MODELS).read_text()
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text, re.M | re.S | re.I).group(0)
    bins = []
    for model in re.split(r"(?=^\.model\s)", body, flags=re.M)[1:]:
        assert model.split()[1].startswith(prefix), model.split()[1]
        bins.append(tuple(float(re.search(rf"\b{name}\s*=\s*(\S+)", model, re.I).group(1)) * 1e6
                          for name in ("lmin", "lmax", "wmin", "wmax")))
    return bins


def listing(folder):
    return sorted((str(p.relative_to(folder)), p.stat().st_size, p.stat().st_mtime_ns) for p in folder.rglob("*"))


# Load the real configurations

def test_col16_reads_back():
    cfg = load(CONFIGS / "col16.toml")
    assert (cfg.name, cfg.kit, cfg.rows, cfg.compute_rows, cfg.march_end_rows) == ("col16", "sky130", 16, 8, 8)
    assert cfg.supply == {"vdd_nom_v": 1.8, "vdd_min_v": 1.62, "vdd_max_v": 1.98}
    assert cfg.temperature == {"temp_min_c": -40, "temp_nom_c": 27, "temp_max_c": 125}
    assert cfg.sizing == {"snm_margin_mv": 30, "mismatch_sigmas": 3, "write_trip_min_v": 0.2, "rbl_cap_ff": 13.5,
                          "sense_ns": 1.0, "sense_sigma_mv": 20.0, "sense_margin_mv": 10.0, "precharge_ns": 1.5,
                          "precharge_residual_mv": 2.0, "hi_extra_ff": 12.0, "energy_ratio_margin": 0.04,
                          "write_pulse_ratio": 2.0, "compute_pulse_ns": 0.3, "compute_precharge_ns": 2.5,
                          "compute_sample_ns": 1.5, "step_margin_mv": 10.0, "inl_margin_lsb": 0.1}
    assert all(type(value) is float for value in cfg.sizing.values())
    assert cfg.grid["nmos_l_um"] == (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
    assert cfg.grid["mim_side_um"] == (2.0, 5.0, 10.0, 20.0, 50.0, 100.0) and cfg.grid["vsb_v"][0] == 0
    assert cfg.grid["bias_step_v"] == 0.05 and cfg.grid["mismatch_pairs"] == 200
    assert cfg.path == CONFIGS / "col16.toml"
    assert cfg.pdk_dir == Path(os.environ["PDK_ROOT"]) / "sky130A"


def test_col32_reads_back():
    cfg = load(str(CONFIGS / "col32.toml"))
    assert (cfg.name, cfg.rows, cfg.compute_rows, cfg.march_end_rows) == ("col32", 32, 8, 4)
    assert cfg.supply["vdd_nom_v"] == cfg.supply["vdd_min_v"] == cfg.supply["vdd_max_v"] == 1.62
    assert cfg.temperature["temp_max_c"] == 125 and cfg.sizing["rbl_cap_ff"] == 27


def test_both_configurations_share_one_grid():
    grids = [load(CONFIGS / f"{name}.toml").grid for name in ("col16", "col32")]
    assert dict(grids[0]) == dict(grids[1])
    assert list(grids[0]) == list(config.KEYS["grid"])


def test_grid_lists_are_tuples_of_floats():
    grid = load(CONFIGS / "col16.toml").grid
    for key in LISTS:
        value = grid[key.split(".")[1]]
        assert isinstance(value, tuple) and all(type(entry) is float for entry in value), key
    assert type(grid["mismatch_pairs"]) is int


def test_config_is_read_only():
    cfg = load(CONFIGS / "col16.toml")
    with pytest.raises(dataclasses.FrozenInstanceError):
        cfg.rows = 32
    with pytest.raises(TypeError):
        cfg.supply["vdd_nom_v"] = 1.2
    with pytest.raises(TypeError):
        cfg.grid["vsb_v"] = (0.0, 0.5)
    with pytest.raises(TypeError):
        cfg.grid["vsb_v"][0] = 0.1


def test_every_key_of_the_real_files_is_required():
    for name in ("col16", "col32"):
        with (CONFIGS / f"{name}.toml").open("rb") as f:
            doc = tomllib.load(f)
        keys = {k: set(v) if isinstance(v, dict) else None for k, v in doc.items()}
        assert keys == {k: set(v) if isinstance(v, dict) else None for k, v in config.KEYS.items()}


# Check the ranges

@pytest.mark.parametrize("key", RANGES)
@pytest.mark.parametrize("end", ["lo", "hi"])
def test_range_limit_passes_and_just_past_fails(tmp_path, key, end):
    lo, hi, step = RANGES[key]
    limit, past = (lo, lo - step) if end == "lo" else (hi, hi + step)

    # Move a whole triple to keep min <= nom <= max
    at_limit = {key: limit}
    for triple in TRIPLES:
        if key in triple:
            at_limit = {k: limit for k in triple}

    # Lower compute_rows so that rows 7 is refused by its own range rather than by compute_rows.
    past_limit = {key: past}
    if key == "rows":
        past_limit["compute_rows"] = 2

    # Pass at the limit, fail past it
    load(write_case(tmp_path, at_limit))
    message = fails_naming(write_case(tmp_path, past_limit), key)
    assert "outside" in message


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_nan_and_inf_fail(tmp_path, value):
    fails_naming(write_case(tmp_path, {"sizing.sense_ns": value}), "sizing.sense_ns")


@pytest.mark.parametrize("overrides, key", [
    ({"supply.vdd_min_v": 1.9, "supply.vdd_max_v": 1.98}, "supply.vdd_min_v"),
    ({"supply.vdd_nom_v": 1.9, "supply.vdd_max_v": 1.85}, "supply.vdd_max_v"),
    ({"temperature.temp_min_c": 30}, "temperature.temp_min_c"),
    ({"temperature.temp_max_c": 20}, "temperature.temp_max_c"),
])
def test_min_above_nom_or_nom_above_max_fails(tmp_path, overrides, key):
    message = fails_naming(write_case(tmp_path, overrides), key)
    assert "_nom_" in message


# Check the grid lists

@pytest.mark.parametrize("key", LISTS)
@pytest.mark.parametrize("end", ["lo", "hi"])
def test_list_limit_passes_and_just_past_fails(tmp_path, key, end):
    lo, hi, step = LISTS[key]
    index = 0 if end == "lo" else len(entries(key)) - 1
    limit, past = (lo, lo - step) if end == "lo" else (hi, hi + step)

    # Pass at the limit, fail past it
    assert load(write_case(tmp_path, {key: replaced(key, index, limit)})).grid[key.split(".")[1]][index] == limit
    message = fails_naming(write_case(tmp_path, {key: replaced(key, index, past)}), f"{key}[{index}]")
    assert "outside" in message


@pytest.mark.parametrize("key", ["grid.mismatch_w_um", "grid.mismatch_l_um"])
@pytest.mark.parametrize("tight", ["nmos", "pmos"])
@pytest.mark.parametrize("end", ["lo", "hi"])
def test_mismatch_sizes_keep_inside_both_devices(tmp_path, monkeypatch, key, tight, end):
    # Loosen one device's limit at one end and keep the other's, so that only the tighter limit refuses
    dimension = key[-4]
    limits = config.KITS["sky130"]["limits"]
    loose = "pmos" if tight == "nmos" else "nmos"
    lo, hi = limits[f"{tight}_{dimension}_um"]
    if end == "lo":
        monkeypatch.setitem(limits, f"{loose}_{dimension}_um", (lo - 0.05, hi))
        index, limit, past = 0, lo, lo - 0.005
    else:
        monkeypatch.setitem(limits, f"{loose}_{dimension}_um", (lo, hi * 2))
        index, limit, past = len(entries(key)) - 1, hi, hi + 0.005

    # Pass at the tighter limit, fail just past it
    load(write_case(tmp_path, {key: replaced(key, index, limit)}))
    message = fails_naming(write_case(tmp_path, {key: replaced(key, index, past)}), f"{key}[{index}]")
    assert "outside" in message


@pytest.mark.parametrize("key", LISTS)
def test_unsorted_list_fails(tmp_path, key):
    swapped = entries(key)
    swapped[0], swapped[1] = swapped[1], swapped[0]
    message = fails_naming(write_case(tmp_path, {key: swapped}), f"{key}[1]")
    assert "must be above" in message


@pytest.mark.parametrize("key", LISTS)
def test_repeated_entry_fails(tmp_path, key):
    message = fails_naming(write_case(tmp_path, {key: replaced(key, 1, entries(key)[0])}), f"{key}[1]")
    assert "must be above" in message


@pytest.mark.parametrize("key", LISTS)
def test_shortest_list_passes_and_one_entry_fewer_fails(tmp_path, key):
    fewest = config.SHORTEST[key]
    assert len(load(write_case(tmp_path, {key: entries(key)[:fewest]})).grid[key.split(".")[1]]) == fewest
    message = fails_naming(write_case(tmp_path, {key: entries(key)[:fewest - 1]}), key)
    assert "at least" in message


@pytest.mark.parametrize("key", LISTS)
def test_empty_list_fails(tmp_path, key):
    message = fails_naming(write_case(tmp_path, {key: []}), key)
    assert "at least" in message


@pytest.mark.parametrize("key", LISTS)
@pytest.mark.parametrize("kind", ["string", "boolean", "array"])
def test_list_entry_of_wrong_type_fails(tmp_path, key, kind):
    entry = entries(key)[1]
    wrong = {"string": str(entry), "boolean": True, "array": [entry]}[kind]
    message = fails_naming(write_case(tmp_path, {key: replaced(key, 1, wrong)}), f"{key}[1]")
    assert "must be a number" in message


@pytest.mark.parametrize("key", LISTS)
def test_list_given_as_a_value_fails(tmp_path, key):
    message = fails_naming(write_case(tmp_path, {key: entries(key)[0]}), key)
    assert "must be an array" in message


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_nan_and_inf_list_entries_fail(tmp_path, value):
    fails_naming(write_case(tmp_path, {"grid.res_l_um": [5.0, value]}), "grid.res_l_um[1]")


@pytest.mark.parametrize("first", [0.001, 0.3])
def test_vsb_not_starting_at_zero_fails(tmp_path, first):
    message = fails_naming(write_case(tmp_path, {"grid.vsb_v": [first, 0.6, 0.9]}), "grid.vsb_v[0]")
    assert "must be 0" in message


@pytest.mark.parametrize("key", LENGTHS)
def test_list_length_off_the_grid_fails(tmp_path, key):
    # Step 0.0025 um past a grid point, then a whole 0.005 um
    entry = entries(key)[1]
    message = fails_naming(write_case(tmp_path, {key: replaced(key, 1, entry + 0.0025)}), f"{key}[1]")
    assert "grid" in message
    assert load(write_case(tmp_path, {key: replaced(key, 1, entry + 0.005)})).grid[key.split(".")[1]][1] > entry


# Check sizes on the grid

@pytest.mark.parametrize("value", [0.4225, 0.4275])
def test_size_off_the_grid_fails(tmp_path, value):
    # Step 0.0025 um either side of 0.425 um, a grid point
    key = "grid.nmos_w_um"
    message = fails_naming(write_case(tmp_path, {key: replaced(key, 0, value)}), f"{key}[0]")
    assert "grid" in message


def test_size_on_the_grid_passes(tmp_path):
    overrides = {"grid.nmos_w_um": replaced("grid.nmos_w_um", 0, 0.425),
                 "grid.pmos_l_um": replaced("grid.pmos_l_um", 0, 0.155)}
    grid = load(write_case(tmp_path, overrides)).grid
    assert (grid["nmos_w_um"][0], grid["pmos_l_um"][0]) == (0.425, 0.155)


def test_rows_fewer_than_compute_rows_fails(tmp_path):
    message = fails_naming(write_case(tmp_path, {"rows": 6, "compute_rows": 8}), "rows")
    assert "compute_rows" in message


def test_rows_equal_to_compute_rows_passes(tmp_path):
    assert load(write_case(tmp_path, {"rows": 8, "compute_rows": 8})).rows == 8


def test_bounds_lie_inside_the_kits_model_bins():
    limits = config.KITS["sky130"]["limits"]
    for device, mos, prefix in DEVICES:
        bins = model_bins(device, prefix)
        assert len(bins) > 1

        # Start at the smallest bin, end below the largest, because ngspice refuses lmax and wmax themselves
        l_lo, l_hi = limits[f"{mos}_l_um"]
        w_lo, w_hi = limits[f"{mos}_w_um"]
        assert l_lo == pytest.approx(min(b[0] for b in bins)) and l_hi < max(b[1] for b in bins)
        assert w_lo == pytest.approx(min(b[2] for b in bins)) and w_hi < max(b[3] for b in bins)


def test_every_grid_size_falls_in_exactly_one_bin():
    limits = config.KITS["sky130"]["limits"]
    for name in ("col16", "col32"):
        grid = load(CONFIGS / f"{name}.toml").grid
        for device, mos, prefix in DEVICES:
            bins = model_bins(device, prefix)
            sizes = [(w, l) for w in grid[f"{mos}_w_um"] for l in grid[f"{mos}_l_um"]]
            sizes += [(w, l) for w in grid["mismatch_w_um"] for l in grid["mismatch_l_um"]]
            sizes += [(w, l) for w in limits[f"{mos}_w_um"] for l in limits[f"{mos}_l_um"]]
            for w, l in sizes:
                found = [b for b in bins if b[0] <= l < b[1] and b[2] <= w < b[3]]
                assert len(found) == 1, (name, device, w, l, found)


# Check keys, types and files

@pytest.mark.parametrize("overrides, key", [
    ({"colour": "red"}, "colour"),
    ({"supply.vdd_typ_v": 1.8}, "supply.vdd_typ_v"),
    ({"extra": {"a": 1}}, "extra"),
    ({"grid.res_l_nm": [5000.0, 20000.0]}, "grid.res_l_nm"),
])
def test_unknown_key_fails(tmp_path, overrides, key):
    fails_naming(write_case(tmp_path, overrides), key)


@pytest.mark.parametrize("key", ["rows", "name", "kit", "temperature", "sizing", "sizing.rbl_cap_ff", "supply.vdd_nom_v",
                                 "grid", "grid.res_l_um", "grid.mismatch_pairs"])
def test_missing_key_fails(tmp_path, key):
    message = fails_naming(write_case(tmp_path, {key: DROP}), key)
    assert "missing" in message


@pytest.mark.parametrize("overrides, key", [
    ({"supply.vdd_nom_v": "1.8"}, "supply.vdd_nom_v"),
    ({"rows": True}, "rows"),
    ({"compute_rows": False}, "compute_rows"),
    ({"rows": 16.0}, "rows"),
    ({"sizing.snm_margin_mv": True}, "sizing.snm_margin_mv"),
    ({"temperature.temp_nom_c": [27]}, "temperature.temp_nom_c"),
    ({"name": 16}, "name"),
    ({"kit": 130}, "kit"),
    ({"rows": {"count": 16}}, "rows"),
    ({"grid.mismatch_pairs": 200.0}, "grid.mismatch_pairs"),
    ({"grid.mismatch_pairs": True}, "grid.mismatch_pairs"),
    ({"grid.bias_step_v": "0.05"}, "grid.bias_step_v"),
    ({"grid.bias_step_v": [0.05]}, "grid.bias_step_v"),
])
def test_wrong_type_fails(tmp_path, overrides, key):
    message = fails_naming(write_case(tmp_path, overrides), key)
    assert "must be" in message


@pytest.mark.parametrize("key, value", [("supply", 1.8), ("grid", [0.42, 0.55])])
def test_section_given_as_a_value_fails(tmp_path, key, value):
    message = fails_naming(write_case(tmp_path, {key: value}), key)
    assert "table" in message


def test_name_other_than_the_file_stem_fails(tmp_path):
    fails_naming(write_case(tmp_path, {"name": "col16"}), "name")


def test_garbled_toml_fails_naming_the_file(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('name = "case"\nrows = = 16\n')
    with pytest.raises(ConfigError, match=rf"^{re.escape(str(path))}: not valid TOML"):
        load(path)


def test_missing_file_fails_naming_the_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(ConfigError, match=rf"^{re.escape(str(path))}: no such file"):
        load(path)


# Check the kit

def test_unknown_kit_fails(tmp_path):
    message = fails_naming(write_case(tmp_path, {"kit": "nokit"}), "kit")
    assert "nokit" in message


def test_known_kit_with_its_folder_missing_fails(tmp_path, monkeypatch):
    empty = tmp_path / "pdk_root"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    message = fails_naming(write_case(tmp_path), "kit")
    assert "not installed" in message


def test_known_kit_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails_naming(write_case(tmp_path), "kit")


# Run the command line

def test_main_passes_good_files(tmp_path, capsys):
    good = [str(write_case(tmp_path, stem="one")), str(write_case(tmp_path, stem="two"))]
    before = listing(tmp_path)
    assert main(good) == 0
    assert capsys.readouterr().out.splitlines() == [f"config ok: {good[0]}", f"config ok: {good[1]}"]
    assert listing(tmp_path) == before


def test_main_fails_a_bad_file(tmp_path, capsys):
    good = str(write_case(tmp_path, stem="good"))
    bad = str(write_case(tmp_path, {"kit": "nokit"}, stem="bad"))
    before = listing(tmp_path)
    assert main([bad, good]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines() == [f"config ok: {good}"]
    assert f"{bad}: kit: " in err and len(err.splitlines()) == 1
    assert listing(tmp_path) == before


def test_run_as_a_module(tmp_path):
    good = write_case(tmp_path, stem="good")
    bad = write_case(tmp_path, {"sizing.rbl_cap_ff": 0.1}, stem="bad")
    before = listing(tmp_path)

    # Run the module from tmp_path
    env = {**os.environ, "PYTHONPATH": str(Path(khurel.__file__).parents[1]), "PYTHONDONTWRITEBYTECODE": "1"}
    run = [sys.executable, "-m", "khurel.config"]
    ok = subprocess.run(run + [good.name], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert (ok.returncode, ok.stdout, ok.stderr) == (0, "config ok: good.toml\n", "")
    no = subprocess.run(run + [bad.name], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert no.returncode == 1 and "bad.toml: sizing.rbl_cap_ff: " in no.stderr and no.stdout == ""
    assert listing(tmp_path) == before
