"""Sign-off corners"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "edtile.limits.toml"


class CornerError(ValueError):
    """A limits file whose corners cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    """The corners of the locked limits, by name, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: corner file is missing")
    try:
        with path.open("rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                   for entry in entries]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{path}: corners not readable: {error}") from None
    if not corners:
        raise CornerError(f"{path}: no corner")
    return {corner.name: corner for corner in corners}
