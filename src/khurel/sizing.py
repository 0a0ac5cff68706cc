"""Sizing results."""

from dataclasses import dataclass, field
from typing import Any


class SizingError(RuntimeError):
    """No size in the grid meets the targets, or an input is missing; the message names the figure."""


@dataclass
class Result:
    """Figures of one check: passed, the value that decided it and where."""

    passed: bool
    value: float
    where: str
    detail: dict[str, Any] = field(default_factory=dict)
