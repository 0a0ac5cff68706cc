"""Specification limits file."""

import tomllib
from pathlib import Path
from typing import Any


def read(path: Path, error: type[Exception]) -> dict[str, Any]:
    """Parse a limits file, raising error with the path when it is missing or unreadable."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no limits file") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: unreadable limits file ({problem})") from None


def rows(path: Path, error: type[Exception]) -> dict[str, dict[str, Any]]:
    """The [[spec]] rows of a limits file by name."""
    return {row.get("name"): row for row in read(path, error).get("spec", []) if isinstance(row, dict)}
