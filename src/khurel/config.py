"""Configuration reader."""

from __future__ import annotations

import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Any, Mapping

# Declare keys, types and ranges
KEYS: dict[str, Any] = {
    "name": ("str", None),
    "kit": ("str", None),
    "rows": ("int", "rows"),
    "compute_rows": ("int", "compute_rows"),
    "march_end_rows": ("int", "march_end_rows"),
    "supply": {
        "vdd_nom_v": ("number", "vdd_v"),
        "vdd_min_v": ("number", "vdd_v"),
        "vdd_max_v": ("number", "vdd_v"),
    },
    "temperature": {
        "temp_min_c": ("number", "temp_c"),
        "temp_nom_c": ("number", "temp_c"),
        "temp_max_c": ("number", "temp_c"),
    },
    "sizing": {
        "snm_margin_mv": ("number", "margin_mv"),
        "mismatch_sigmas": ("number", "sigmas"),
        "write_trip_min_v": ("number", "write_trip_v"),
        "rbl_cap_ff": ("number", "cap_ff"),
        "sense_ns": ("number", "time_ns"),
        "sense_sigma_mv": ("number", "sense_sigma_mv"),
        "sense_margin_mv": ("number", "margin_mv"),
        "precharge_ns": ("number", "time_ns"),
        "precharge_residual_mv": ("number", "residual_mv"),
        "hi_extra_ff": ("number", "extra_ff"),
        "energy_ratio_margin": ("number", "ratio_margin"),
        "write_pulse_ratio": ("number", "pulse_ratio"),
        "compute_pulse_ns": ("number", "time_ns"),
        "compute_precharge_ns": ("number", "time_ns"),
        "compute_sample_ns": ("number", "time_ns"),
        "step_margin_mv": ("number", "margin_mv"),
        "inl_margin_lsb": ("number", "lsb_margin"),
    },
    "grid": {
        "nmos_w_um": ("list", "nmos_w_um"),
        "nmos_l_um": ("list", "nmos_l_um"),
        "pmos_w_um": ("list", "pmos_w_um"),
        "pmos_l_um": ("list", "pmos_l_um"),
        "vsb_v": ("list", "vsb_v"),
        "bias_step_v": ("number", "bias_step_v"),
        "mismatch_w_um": ("list", ("nmos_w_um", "pmos_w_um")),
        "mismatch_l_um": ("list", ("nmos_l_um", "pmos_l_um")),
        "mismatch_pairs": ("int", "mismatch_pairs"),
        "mim_side_um": ("list", "mim_side_um"),
        "res_w_um": ("list", "res_w_um"),
        "res_l_um": ("list", "res_l_um"),
    },
}

# Give the fewest entries of each list
SHORTEST = {
    "grid.nmos_w_um": 2,
    "grid.nmos_l_um": 2,
    "grid.pmos_w_um": 2,
    "grid.pmos_l_um": 2,
    "grid.vsb_v": 2,
    "grid.mismatch_w_um": 2,
    "grid.mismatch_l_um": 2,
    "grid.mim_side_um": 2,
    "grid.res_w_um": 1,
    "grid.res_l_um": 2,
}

# Order the min, nom and max keys
ORDERED = (
    ("supply", "vdd_min_v", "vdd_nom_v", "vdd_max_v"),
    ("temperature", "temp_min_c", "temp_nom_c", "temp_max_c"),
)

# Limit each known kit
KITS: dict[str, dict[str, Any]] = {
    "sky130": {
        "folder": "sky130A",
        "limits": {
            # Hold the 1.8 V supply within 10 percent
            "vdd_v": (1.62, 1.98),
            # Use the model temperature range
            "temp_c": (-40.0, 125.0),
            # Keep at least the eight rows raised in compute (Khurel: architecture, section 2.2). The upper bound
            # of 256 is a limit of this tool, whose configurations have 16 and 32 rows (section 1).
            "rows": (8, 256),
            # Raise at least two rows, because one raised row is a plain read, and at most eight, one for each
            # comparator (Khurel: architecture, section 2.1).
            "compute_rows": (2, 8),
            # Test at least one row at each end of the column in the pattern test, and at most 128, every row of
            # the longest column
            "march_end_rows": (1, 128),
            # Refuse a negative SNM margin, which would size the cell below the 120 mV limit. The upper bound of
            # 500 mV is a limit of this tool.
            "margin_mv": (0.0, 500.0),
            # Absorb at least one sigma of mismatch and at most six, a limit of this tool
            "sigmas": (1.0, 6.0),
            # Ask the cell to write with WBL at least 50 mV above ground, to keep room for the write driver's drop,
            # and at most 0.9 V, half the nominal supply, where WBL no longer counts as low.
            "write_trip_v": (0.05, 0.9),
            # Bound the RBL load and the time left after SE, limits of this tool
            "cap_ff": (1.0, 1000.0),
            "time_ns": (0.01, 10.0),
            # Keep the latch's offset sigma target inside its 150 mV window, a limit of this tool
            "sense_sigma_mv": (1.0, 50.0),
            # Make HI at most 50 fF heavier than RBL, a limit of this tool, and never lighter
            "extra_ff": (0.0, 50.0),
            # Restore RBL to within at least 0.1 mV and at most 50 mV of the supply, limits of this tool
            "residual_mv": (0.1, 50.0),
            # Keep the read energy ratio's margin below half of any ratio limit, a limit of this tool
            "ratio_margin": (0.0, 0.5),
            # Keep the INL's margin under the specification's 0.5 LSB, a limit of this tool
            "lsb_margin": (0.0, 0.4),
            # Hold the write wordline at least as long as the cell takes to flip, and at most five times, a limit of
            # this tool
            "pulse_ratio": (1.0, 5.0),
            # Keep W and L inside the bins nshort_model.* and pshort_model.* of sky130_fd_pr__nfet_01v8 and
            # sky130_fd_pr__pfet_01v8 in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, the
            # models that every simulation loads. Both devices start at W 0.42 um and L 0.15 um. Their bins end at
            # L 20.2 um, which ngspice itself refuses, so L stops at 20 um. W stops at 100 um, a limit of this tool.
            "nmos_w_um": (0.42, 100.0),
            "nmos_l_um": (0.15, 20.0),
            "pmos_w_um": (0.42, 100.0),
            "pmos_l_um": (0.15, 20.0),
            # Bound the table sweeps
            "vsb_v": (0.0, 1.98),
            "bias_step_v": (0.01, 0.1),
            # Hold at most 200 pairs, because one ngspice run holds one geometry's pairs and 400 instances of the
            # kit's binned transistor already take about 330 MB.
            "mismatch_pairs": (20, 200),
            # Bound the passive structures
            "mim_side_um": (1.0, 100.0),
            "res_w_um": (0.35, 10.0),
            "res_l_um": (0.5, 1000.0),
        },
        # Refuse sizes off the 5 nm manufacturing grid, because Magic's sky130A technology uses it as its internal
        # unit and cannot draw them as given.
        "grid_um": 0.005,
        # Bias the shared device tables' mismatch pairs at the kit's nominal supply
        "vdd_nom_v": 1.8,
    },
}


class ConfigError(Exception):
    """Unusable configuration, named by its file and, where there is one, its key."""

    def __init__(self, path: Path | str, key: str | None, detail: str):
        self.path = str(path)
        self.key = key
        self.detail = detail
        where = f"{self.path}: {key}" if key else self.path
        super().__init__(f"{where}: {detail}")


@dataclass(frozen=True)
class Config:
    """Checked configuration with read-only sections, float numbers and lists as tuples."""

    path: Path
    pdk_dir: Path
    name: str
    kit: str
    rows: int
    compute_rows: int
    march_end_rows: int
    supply: Mapping[str, float]
    temperature: Mapping[str, float]
    sizing: Mapping[str, float]
    grid: Mapping[str, Any]


def load(path: Path | str) -> Config:
    """Read and check the configuration at path, raising ConfigError at the first fault."""
    path = Path(path)
    doc = _read_toml(path)
    values = _check_keys_and_types(path, doc)

    # Check the name and kit
    if values["name"] != path.stem:
        raise ConfigError(path, "name", f"is {values['name']!r}, but the file is {path.name}: "
                                        f"name must equal the file's stem {path.stem!r}")
    kit = KITS.get(values["kit"])
    if kit is None:
        raise ConfigError(path, "kit", f"unknown kit {values['kit']!r} (known: {', '.join(sorted(KITS))})")
    pdk_dir = _kit_dir(path, values["kit"], kit["folder"])
    _check_ranges(path, values, kit["limits"], kit["grid_um"])

    # Freeze the sections
    sections = {key: MappingProxyType(val) for key, val in values.items() if isinstance(val, dict)}
    return Config(path=path, pdk_dir=pdk_dir, **{**values, **sections})


def _read_toml(path: Path) -> dict[str, Any]:
    try:
        with path.open("rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise ConfigError(path, None, "no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise ConfigError(path, None, f"not valid TOML: {e}") from None
    except UnicodeDecodeError as e:
        raise ConfigError(path, None, f"not valid TOML: not UTF-8 ({e.reason} at byte {e.start})") from None
    except OSError as e:
        raise ConfigError(path, None, f"cannot read: {e.strerror}") from None


def _check_keys_and_types(path: Path, doc: dict[str, Any]) -> dict[str, Any]:
    _refuse_unknown(path, doc, KEYS, prefix="")

    # Read keys and sections
    values: dict[str, Any] = {}
    for key, spec in KEYS.items():
        if key not in doc:
            raise ConfigError(path, key, "missing")
        if isinstance(spec, dict):
            table = doc[key]
            if not isinstance(table, dict):
                raise ConfigError(path, key, f"must be a table [{key}], not {_kind(table)}")
            _refuse_unknown(path, table, spec, prefix=f"{key}.")
            values[key] = {}
            for sub, (want, _) in spec.items():
                if sub not in table:
                    raise ConfigError(path, f"{key}.{sub}", "missing")
                values[key][sub] = _typed(path, f"{key}.{sub}", table[sub], want)
        else:
            values[key] = _typed(path, key, doc[key], spec[0])
    return values


def _refuse_unknown(path: Path, table: dict[str, Any], spec: dict[str, Any], prefix: str) -> None:
    for key in table:
        if key not in spec:
            raise ConfigError(path, f"{prefix}{key}", f"unknown key (known: {', '.join(spec)})")


def _typed(path: Path, dotted: str, value: Any, want: str) -> Any:
    # Refuse TOML booleans as counts and numbers, because bool is a subclass of int in Python.
    if want == "str" and isinstance(value, str):
        return value
    if want == "int" and isinstance(value, int) and not isinstance(value, bool):
        return value
    if want == "number" and isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if want == "list" and isinstance(value, list):
        return tuple(_typed(path, f"{dotted}[{index}]", entry, "number") for index, entry in enumerate(value))
    need = {"str": "a string", "int": "an integer", "number": "a number", "list": "an array of numbers"}[want]
    raise ConfigError(path, dotted, f"must be {need}, not {_kind(value)} {value!r}")


def _kind(value: Any) -> str:
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return {int: "an integer", float: "a float", str: "a string"}.get(type(value), type(value).__name__)


def _kit_dir(path: Path, kit: str, folder: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError(path, "kit", f"kit {kit!r} needs $PDK_ROOT/{folder}, but PDK_ROOT is not set")
    pdk_dir = Path(root) / folder
    if not (pdk_dir / "libs.tech" / "ngspice").is_dir():
        raise ConfigError(path, "kit", f"kit {kit!r} is not installed: no folder {pdk_dir / 'libs.tech' / 'ngspice'}")
    return pdk_dir


def _check_ranges(path: Path, values: dict[str, Any], limits: dict[str, tuple[float, float]], grid_um: float) -> None:
    # Compare rows with compute_rows before the range of rows is checked, to avoid reporting a short column as
    # out of range.
    _in_range(path, "compute_rows", values["compute_rows"], limits["compute_rows"])
    if values["rows"] < values["compute_rows"]:
        raise ConfigError(path, "rows", f"{values['rows']} is fewer than compute_rows {values['compute_rows']}")

    # Check the ranges
    for dotted, value, limit in _flat(values):
        if limit is not None:
            names = (limit,) if isinstance(limit, str) else limit
            bound = (max(limits[name][0] for name in names), min(limits[name][1] for name in names))
            for where, entry in _entries(dotted, value):
                _in_range(path, where, entry, bound)

    # Check the grid
    for dotted, value, _ in _flat(values):
        if dotted.endswith("_um"):
            for where, entry in _entries(dotted, value):
                steps = entry / grid_um
                if abs(steps - round(steps)) > 1e-6:
                    raise ConfigError(path, where, f"{entry:g} um is not on the kit's {grid_um:g} um grid")

    # Check list length and order
    for dotted, value, _ in _flat(values):
        if isinstance(value, tuple):
            fewest = SHORTEST[dotted]
            if len(value) < fewest:
                raise ConfigError(path, dotted, f"needs at least {fewest} entries, but has {len(value)}")
            for index in range(1, len(value)):
                if not value[index] > value[index - 1]:
                    raise ConfigError(path, f"{dotted}[{index}]", f"is {value[index]:g}, but must be above "
                                                                  f"{dotted}[{index - 1}] ({value[index - 1]:g})")
    if values["grid"]["vsb_v"][0] != 0:
        raise ConfigError(path, "grid.vsb_v[0]", f"is {values['grid']['vsb_v'][0]:g}, but must be 0")

    # Check min, nom and max order
    for section, lo_key, nom_key, hi_key in ORDERED:
        lo, nom, hi = (values[section][k] for k in (lo_key, nom_key, hi_key))
        if lo > nom:
            raise ConfigError(path, f"{section}.{lo_key}", f"{lo:g} is above {section}.{nom_key} {nom:g}")
        if nom > hi:
            raise ConfigError(path, f"{section}.{hi_key}", f"{hi:g} is below {section}.{nom_key} {nom:g}")


def _flat(values: dict[str, Any]) -> list[tuple[str, Any, Any]]:
    flat = []
    for key, spec in KEYS.items():
        if isinstance(spec, dict):
            flat += [(f"{key}.{sub}", values[key][sub], limit) for sub, (_, limit) in spec.items()]
        else:
            flat.append((key, values[key], spec[1]))
    return flat


def _entries(dotted: str, value: Any) -> list[tuple[str, Any]]:
    if isinstance(value, tuple):
        return [(f"{dotted}[{index}]", entry) for index, entry in enumerate(value)]
    return [(dotted, value)]


def _in_range(path: Path, dotted: str, value: float, limit: tuple[float, float]) -> None:
    lo, hi = limit
    # Keep the test negated so that nan, which TOML allows, is refused too.
    if not lo <= value <= hi:
        raise ConfigError(path, dotted, f"{value:g} is outside {lo:g} to {hi:g}")


def main(argv: list[str]) -> int:
    """Check each configuration in argv (configs/col16.toml configs/col32.toml), returning 1 if any fails."""
    if not argv:
        print("usage: python3 -m khurel.config FILE...", file=sys.stderr)
        return 2
    status = 0
    for arg in argv:
        try:
            load(arg)
        except ConfigError as e:
            print(f"config error: {e}", file=sys.stderr)
            status = 1
        else:
            print(f"config ok: {arg}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
