# Corners and limits of the sizing study

import tomllib
from dataclasses import dataclass
from pathlib import Path

from surfbaseband.sizing import tempco

ROOT = Path(__file__).resolve().parents[3]
SPECIFICATION = ROOT / "signoff" / "surfbaseband.limits.toml"
PROJECT = ROOT / "signoff" / "surfbaseband.toml"
TEMPERATURES = (-40.0, 27.0, 85.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None
    locked: bool = True

    @property
    def sheet(self):
        return tempco.corner_sheet(self.res)

    def at(self, temp):
        """The same process, supply, R and C at another temperature."""
        return Corner(f"{self.name}@{temp:g}", self.process, self.vdd, temp, self.res, self.cap,
                      self.locked)


# crossings that the specification's ranges allow, run by hand here and outside CI later
CROSSINGS = (
    Corner("sf_cold", "sf", 1.14, -40.0, "high", "high", False),
    Corner("sf_hot", "sf", 1.14, 85.0, "low", "low", False),
    Corner("fs_cold", "fs", 1.14, -40.0, "high", "high", False),
    Corner("fs_hot", "fs", 1.14, 85.0, "low", "low", False),
    Corner("ss_cold_low_rc", "ss", 1.14, -40.0, "low", "low", False),
    Corner("ff_hot_low_vdd", "ff", 1.14, 85.0, "low", "low", False),
    Corner("ff_hot_high_rc", "ff", 1.26, 85.0, "high", "high", False),
)


def read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read {path}: {error}") from error


def check(corner):
    if corner.process not in PROCESSES:
        raise CornerError(f"{corner.name}: process {corner.process!r} has no table")
    if float(corner.temp) not in TEMPERATURES:
        raise CornerError(f"{corner.name}: {corner.temp} C is not a table temperature")
    for key in (corner.res, corner.cap):
        if key not in (None, "low", "high"):
            raise CornerError(f"{corner.name}: unknown R or C corner {key!r}")
    if not 1.0 <= corner.vdd <= 1.4:
        raise CornerError(f"{corner.name}: supply {corner.vdd} V is outside the block's range")
    return corner


def locked(path=SPECIFICATION):
    """The five corners of the specification, in its order."""
    corners = []
    for entry in read(path).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry!r} is incomplete: {error}") from error
        corners.append(check(corner))
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def every(path=SPECIFICATION):
    return locked(path) + [check(corner) for corner in CROSSINGS]


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    def margin(self, value):
        """Distance inside the limit, negative for a miss, in the figure's unit."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins) if margins else None

    def met(self, value):
        margin = self.margin(value)
        return margin is None or margin >= 0

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}"
        if self.high is not None:
            return f"at most {self.high:g} {self.unit}"
        return "printed"


def limits(paths=(SPECIFICATION, PROJECT)):
    """Every spec row of the specification and the project, by name."""
    rows = {}
    for path in paths:
        for entry in read(path).get("spec", []):
            try:
                rows[entry["name"]] = Limit(entry["name"], entry["figure"], entry.get("min"),
                                            entry.get("max"), entry.get("unit", ""),
                                            bool(entry.get("stretch", False)))
            except (KeyError, TypeError) as error:
                raise CornerError(f"{path}: spec row {entry!r} is incomplete") from error
    return rows
