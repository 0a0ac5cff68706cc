"""Sizing results."""

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Callable


class SizingError(RuntimeError):
    """No size in the grid meets the targets, or an input is missing; the message names the figure."""


@dataclass
class Result:
    """Figures of one check: passed, the value that decided it and where."""

    passed: bool
    value: float
    where: str
    detail: dict[str, Any] = field(default_factory=dict)


def reuse(saved: Path, key: str, what: str, compute: Callable[[], dict[str, Any]]) -> dict[str, Any]:
    """The record saved under key in saved, or compute's record, which is then saved with key."""
    try:
        found = json.loads(Path(saved).read_text())
        if found.get("key") == key:
            print(f"size: {what} read back from {saved}, whose inputs are unchanged", file=sys.stderr)
            return found["record"]
    except (OSError, ValueError, AttributeError, KeyError):
        pass
    record = compute()
    Path(saved).parent.mkdir(parents=True, exist_ok=True)
    Path(saved).write_text(json.dumps({"key": key, "record": record}, indent=1) + "\n")
    return record
