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
    "cell": {
        "pd_w_um": ("number", "nmos_w_um"),
        "pd_l_um": ("number", "nmos_l_um"),
        "pu_w_um": ("number", "pmos_w_um"),
        "pu_l_um": ("number", "pmos_l_um"),
        "wa_w_um": ("number", "nmos_w_um"),
        "wa_l_um": ("number", "nmos_l_um"),
        "ra_w_um": ("number", "nmos_w_um"),
        "ra_l_um": ("number", "nmos_l_um"),
    },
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
            # Take W and L from the extremes of the bins sky130_fd_pr__nfet_01v8__model.0-179 in
            # $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice. The ss, ff, sf
            # and fs files give the same bounds.
            "nmos_w_um": (0.36, 100.0),
            "nmos_l_um": (0.15, 100.0),
            # Take the PMOS bounds from sky130_fd_pr__pfet_01v8__model.0-107 in sky130_fd_pr__pfet_01v8__tt.pm3.spice
            # of the same folder. The other corners give the same bounds.
            "pmos_w_um": (0.42, 100.0),
            "pmos_l_um": (0.15, 100.0),
        },
        # Refuse sizes off the 5 nm manufacturing grid, because Magic's sky130A technology uses it as its internal
        # unit and cannot draw them as given.
        "grid_um": 0.005,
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
    """Checked configuration with read-only sections and float numbers."""

    path: Path
    pdk_dir: Path
    name: str
    kit: str
    rows: int
    compute_rows: int
    supply: Mapping[str, float]
    temperature: Mapping[str, float]
    cell: Mapping[str, float]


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
    need = {"str": "a string", "int": "an integer", "number": "a number"}[want]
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
    for key, spec in KEYS.items():
        if isinstance(spec, dict):
            for sub, (_, limit) in spec.items():
                if limit is not None:
                    _in_range(path, f"{key}.{sub}", values[key][sub], limits[limit])
        elif spec[1] is not None:
            _in_range(path, key, values[key], limits[spec[1]])

    # Check the grid
    for sub, value in values["cell"].items():
        steps = value / grid_um
        if abs(steps - round(steps)) > 1e-6:
            raise ConfigError(path, f"cell.{sub}", f"{value:g} um is not on the kit's {grid_um:g} um grid")

    # Check min, nom and max order
    for section, lo_key, nom_key, hi_key in ORDERED:
        lo, nom, hi = (values[section][k] for k in (lo_key, nom_key, hi_key))
        if lo > nom:
            raise ConfigError(path, f"{section}.{lo_key}", f"{lo:g} is above {section}.{nom_key} {nom:g}")
        if nom > hi:
            raise ConfigError(path, f"{section}.{hi_key}", f"{hi:g} is below {section}.{nom_key} {nom:g}")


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
