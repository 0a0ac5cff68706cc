"""Reads and checks a Khurel configuration (configs/NAME.toml): the column's rows, its supply and temperature
range, and the starting sizes of zs_cell. Every check stops with a ConfigError that names the key in dotted
form and the file. Reads only; writes nothing.

    python3 -m khurel.config configs/col16.toml configs/col32.toml
"""

from __future__ import annotations

import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Any, Mapping

# Every key of a configuration, in one place: a top-level key maps to (type, range), a section maps to a
# table of its own keys. The range names a row of the kit's table below (None: no range). Keys pd_*, wa_*
# and ra_* size NMOS devices of zs_cell, pu_* sizes its PMOS pull-ups.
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

# Keys that hold a (min, nom, max) triple: min <= nom <= max.
ORDERED = (
    ("supply", "vdd_min_v", "vdd_nom_v", "vdd_max_v"),
    ("temperature", "temp_min_c", "temp_nom_c", "temp_max_c"),
)

# Kits Khurel knows, by the name a configuration gives, with the folder under $PDK_ROOT and the limits of each
# ranged key (inclusive). W and L in um.
KITS: dict[str, dict[str, Any]] = {
    "sky130": {
        "folder": "sky130A",
        "limits": {
            # the kit's 1.8 V devices (sky130_fd_pr__nfet_01v8, __pfet_01v8), 1.8 V nominal plus and minus 10 percent
            "vdd_v": (1.62, 1.98),
            # the temperature range the kit's device models cover
            "temp_c": (-40.0, 125.0),
            # rows of one column: at least the eight rows raised in compute (Khurel: architecture, section 2.2);
            # at most 256, a bound of this tool, whose configurations have 16 and 32 rows (section 1)
            "rows": (8, 256),
            # at most 8: the column has eight comparators (section 2.1); at least 2: one raised row is a read
            "compute_rows": (2, 8),
            # smallest wmin / largest wmax and lmin / lmax over the model bins sky130_fd_pr__nfet_01v8__model.0-179
            # in $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice (included by
            # libs.tech/ngspice/corners/tt.spice; the ss, ff, sf and fs .pm3.spice files give the same bounds)
            "nmos_w_um": (0.36, 100.0),
            "nmos_l_um": (0.15, 100.0),
            # the same over sky130_fd_pr__pfet_01v8__model.0-107 in
            # $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8__tt.pm3.spice (included through
            # sky130_fd_pr__pfet_01v8__tt.corner.spice; the other corners' .pm3.spice files give the same bounds)
            "pmos_w_um": (0.42, 100.0),
            "pmos_l_um": (0.15, 100.0),
        },
        # the kit's manufacturing grid, 5 nm, which Magic's sky130A technology takes as its internal unit:
        # a width or length off it can't be drawn as given
        "grid_um": 0.005,
    },
}


class ConfigError(Exception):
    """A configuration that cannot be used; the message names the file and, where there is one, the key."""

    def __init__(self, path: Path | str, key: str | None, detail: str):
        self.path = str(path)
        self.key = key
        self.detail = detail
        where = f"{self.path}: {key}" if key else self.path
        super().__init__(f"{where}: {detail}")


@dataclass(frozen=True)
class Config:
    """One checked configuration. Sections are read-only mappings of their keys; numbers are floats."""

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
    """Reads the configuration at path and checks it; raises ConfigError on the first fault."""
    path = Path(path)
    doc = _read_toml(path)
    values = _check_keys_and_types(path, doc)
    if values["name"] != path.stem:
        raise ConfigError(path, "name", f"is {values['name']!r}, but the file is {path.name}: "
                                        f"name must equal the file's stem {path.stem!r}")
    kit = KITS.get(values["kit"])
    if kit is None:
        raise ConfigError(path, "kit", f"unknown kit {values['kit']!r} (known: {', '.join(sorted(KITS))})")
    pdk_dir = _kit_dir(path, values["kit"], kit["folder"])
    _check_ranges(path, values, kit["limits"], kit["grid_um"])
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
    # bool is a subclass of int in Python; TOML true/false is never a count or a number here.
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
    # compute_rows before rows, so a column shorter than its compute rows is reported as such.
    _in_range(path, "compute_rows", values["compute_rows"], limits["compute_rows"])
    if values["rows"] < values["compute_rows"]:
        raise ConfigError(path, "rows", f"{values['rows']} is fewer than compute_rows {values['compute_rows']}")
    for key, spec in KEYS.items():
        if isinstance(spec, dict):
            for sub, (_, limit) in spec.items():
                if limit is not None:
                    _in_range(path, f"{key}.{sub}", values[key][sub], limits[limit])
        elif spec[1] is not None:
            _in_range(path, key, values[key], limits[spec[1]])
    for sub, value in values["cell"].items():
        steps = value / grid_um
        if abs(steps - round(steps)) > 1e-6:
            raise ConfigError(path, f"cell.{sub}", f"{value:g} um is not on the kit's {grid_um:g} um grid")
    for section, lo_key, nom_key, hi_key in ORDERED:
        lo, nom, hi = (values[section][k] for k in (lo_key, nom_key, hi_key))
        if lo > nom:
            raise ConfigError(path, f"{section}.{lo_key}", f"{lo:g} is above {section}.{nom_key} {nom:g}")
        if nom > hi:
            raise ConfigError(path, f"{section}.{hi_key}", f"{hi:g} is below {section}.{nom_key} {nom:g}")


def _in_range(path: Path, dotted: str, value: float, limit: tuple[float, float]) -> None:
    lo, hi = limit
    # Written as a negation so that nan, which TOML allows, is refused too.
    if not lo <= value <= hi:
        raise ConfigError(path, dotted, f"{value:g} is outside {lo:g} to {hi:g}")


def main(argv: list[str]) -> int:
    """Checks each file named in argv; prints 'config ok: FILE' or the error. Returns 1 if any file is bad."""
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
