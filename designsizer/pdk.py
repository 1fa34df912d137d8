from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, design

KIT = "sky130"
LIMITS = ROOT / "signoff" / "filter.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP_NAME = {"high": "high", "low": "low", "nom": "typical"}
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
VDD_RANGE_V = (0.5, 5.5)  # a corner outside these is a typing error
TEMP_RANGE_C = (-55.0, 150.0)


class PdkError(RuntimeError):
    """A kit, a model file or a corner that cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.strip():
            raise PdkError(f"corner name {self.name!r} is not a non-empty string")
        if self.process not in PROCESSES:
            raise PdkError(f"corner {self.name}: unknown process {self.process!r}")
        for what, value, (lo, hi) in (("vdd", self.vdd, VDD_RANGE_V), ("temp", self.temp, TEMP_RANGE_C)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not lo <= value <= hi:
                raise PdkError(f"corner {self.name}: {what} = {value!r} is not a number in {lo:g} to {hi:g}")
            object.__setattr__(self, what, float(value))
        for what, value in (("res", self.res), ("cap", self.cap)):
            if not isinstance(value, str) or value not in RESCAP_NAME:
                raise PdkError(f"corner {self.name}: {what} level {value!r} is not nom, high or low")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit: str = KIT) -> Path:
    if kit != KIT:
        raise PdkError(f"unknown kit {kit!r}: only {KIT} is supported")
    path = pdk_root() / (os.environ.get("PDK") or "sky130A")
    if not path.is_dir():
        raise PdkError(f"kit folder {path} is missing")
    return path


def model_library(kit: str = KIT) -> Path:
    lib = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise PdkError(f"model library {lib} is missing")
    return lib


def magicrc(kit: str = KIT) -> Path:
    kit_path = kit_dir(kit)
    rc = kit_path / "libs.tech" / "magic" / f"{kit_path.name}.magicrc"
    if not rc.is_file():
        raise PdkError(f"Magic start-up file {rc} is missing")
    return rc


def _corner_from(entry: dict) -> Corner:
    if not isinstance(entry, dict):
        raise PdkError(f"corner {entry!r} is not a table")
    unknown = sorted(set(entry) - set(CORNER_KEYS))
    if unknown:
        raise PdkError(f"corner {entry.get('name')!r} has unknown keys {unknown}")
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise PdkError(f"corner {entry!r} lacks {missing}")
    levels = []
    for what in ("res", "cap"):
        value = entry.get(what)
        if not (value is None or isinstance(value, str)) or value not in RC_LEVELS:
            raise PdkError(f"corner {entry['name']!r}: {what} = {value!r} is not high or low")
        levels.append(RC_LEVELS[value])
    return Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], *levels)


def corners(limits: Path = LIMITS) -> list[Corner]:
    """The locked corners, in the locked file's order."""
    if not Path(limits).is_file():
        raise PdkError(f"limits file {limits} is missing (run make lock)")
    data = design.read_toml(limits, "limits file", PdkError)
    if data.get("kit") != KIT:
        raise PdkError(f"limits file {limits} names kit {data.get('kit')!r}, not {KIT}")
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise PdkError(f"limits file {limits}: corner is not a list of [[corner]] tables")
    found = [_corner_from(c) for c in entries]
    if not found:
        raise PdkError(f"limits file {limits} has no [[corner]]")
    names = [c.name for c in found]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise PdkError(f"limits file {limits} names corners {repeated} more than once")
    return found


def extra_corners(entries: list[dict], locked_names: tuple[str, ...] = ()) -> list[Corner]:
    """The project's own corners from a design file. A name may appear once, and never as a locked
    corner's, so that a project corner can never stand in for a locked one."""
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise PdkError(f"extra corners {entries!r} are not a list of tables")
    found = [_corner_from(e) for e in entries]
    names = [c.name for c in found]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise PdkError(f"project corners {repeated} are named more than once")
    taken = sorted(set(names) & set(locked_names))
    if taken:
        raise PdkError(f"project corners {taken} take the names of locked corners")
    return found


def all_corners(extra_entries: list[dict], limits: Path = LIMITS) -> list[tuple[Corner, bool]]:
    """(corner, locked): the locked corners in their order, then the project's own."""
    locked = corners(limits)
    own = extra_corners(extra_entries, tuple(c.name for c in locked))
    return [(c, True) for c in locked] + [(c, False) for c in own]


def section(process: str, kit: str = KIT) -> str:
    """The body of the kit's library section for a process."""
    lib = model_library(kit)
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}\b", lib.read_text(), re.M | re.S)
    if not match:
        raise PdkError(f"section {process} not found in {lib}")
    return match.group(1)


def section_params(process: str, kit: str = KIT) -> dict[str, float]:
    """The numbers that the section sets with .param (corner_factor, the Monte Carlo switches), in lower case."""
    found = {}
    for line in section(process, kit).splitlines():
        m = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.I)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise PdkError(f"section {process}: {line!r} is not a number") from None
    return found


def corner_header(corner: Corner, kit: str = KIT) -> str:
    """ngspice lines that load the models of one corner, with absolute include paths: the kit's own
    section for the process, with the resistor and capacitor parameter files swapped for the corner's."""
    lib = model_library(kit)
    body = section(corner.process, kit)
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{corner.res}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{corner.cap}.spice",
        "rescap/res_typical__cap_typical.spice":
            f"rescap/res_{RESCAP_NAME[corner.res]}__cap_{RESCAP_NAME[corner.cap]}.spice",
        "rescap/res_typical__cap_typical__lin.spice":
            f"rescap/res_{RESCAP_NAME[corner.res]}__cap_{RESCAP_NAME[corner.cap]}__lin.spice",
    }
    lines = [f"* models of corner {corner.name}: section {corner.process} of {lib.name}, "
             f"res {corner.res}, cap {corner.cap}"]
    seen = set()
    for line in body.splitlines():
        m = re.match(r"\.include\s+(\S+)", line)
        if m:
            rel = swaps.get(m.group(1), m.group(1))
            seen.add(m.group(1))
            path = lib.parent / rel
            if not path.is_file():
                raise PdkError(f"model file {path} is missing")
            lines.append(f".include {path}")
        elif line.strip():
            lines.append(line)
    for original in ("continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice"):
        if original not in seen:
            raise PdkError(f"section {corner.process} of {lib} has no {original} to swap")
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"
