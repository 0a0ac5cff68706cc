"""Sizing record reader."""

import json
import math
from pathlib import Path


def path(cfg):
    return Path("build", cfg.name, "sizing.json")


def entry(cfg, name):
    """One entry of the sizing record that `khurel size` wrote, as a dictionary."""
    where = path(cfg)
    try:
        found = json.loads(where.read_text())
    except FileNotFoundError:
        raise RuntimeError(f"{where} is missing: size the column first (make size NAME={cfg.name})") from None
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{where}: garbled sizing record ({error})") from None
    part = found.get(name) if isinstance(found, dict) else None
    if not isinstance(part, dict):
        raise RuntimeError(f"{where}: garbled sizing record (no {name} entry)")
    return part


def numbers(cfg, part, keys, label):
    """The positive finite numbers of part under exactly keys; label names them in a message."""
    where = path(cfg)
    if not isinstance(part, dict) or sorted(part) != sorted(keys):
        raise RuntimeError(f"{where}: garbled sizing record ({label} must hold {', '.join(keys)})")
    for key in keys:
        value = part[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise RuntimeError(f"{where}: garbled sizing record ({label} {key} is {value!r})")
    return {key: float(part[key]) for key in keys}
