"""Measurements taken from the isalow bench outputs, and the corners that they run at."""

import tomllib
from numbers import Real
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/isalow.limits.toml"


class CornerError(ValueError):
    """A configuration whose corners are missing or garbled."""


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


def corners(path=LIMITS):
    """The corners of a sign-off configuration, those of the files it includes first, keyed by name.

    Paths, the included ones too, are taken from the project's root as sign-off takes them.
    """
    path = ROOT / path
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise CornerError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    found = corners(config["include"]) if "include" in config else {}
    for entry in config.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path}: a corner without a name")
        if name in found:
            raise CornerError(f"{path}: corner {name} given twice")
        numbers = [entry.get(key) for key in ("vdd", "temp")]
        if not isinstance(entry.get("process"), str) or not all(
                isinstance(value, Real) and not isinstance(value, bool) for value in numbers):
            raise CornerError(f"{path}: corner {name} needs a process, a vdd and a temp")
        found[name] = Corner(name, entry["process"], float(numbers[0]), float(numbers[1]),
                             entry.get("res"), entry.get("cap"))
    if not found:
        raise CornerError(f"{path}: no corners")
    return found
