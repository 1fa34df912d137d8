"""PDK_ROOT, the sky130 model library and the corners (read from the locked limits file).

The corners are never retyped: they come from signoff/filter.limits.toml, the project's copy of the
locked specification. A corner's model header is the kit's own section of sky130.lib.spice for its
process, with the resistor and capacitor parameter files swapped for the corner's res and cap.
"""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

KIT = "sky130"
LIMITS = ROOT / "signoff" / "filter.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP_NAME = {"high": "high", "low": "low", "nom": "typical"}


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
    rc = kit_dir(kit) / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise PdkError(f"Magic start-up file {rc} is missing")
    return rc


def _corner_from(entry: dict) -> Corner:
    try:
        name, process = entry["name"], entry["process"]
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
    except KeyError as err:
        raise PdkError(f"corner {entry!r} lacks {err}") from None
    if process not in PROCESSES:
        raise PdkError(f"corner {name}: unknown process {process!r}")
    res, cap = entry.get("res"), entry.get("cap")
    for what, value in (("res", res), ("cap", cap)):
        if value not in RC_LEVELS:
            raise PdkError(f"corner {name}: {what} = {value!r} is not high or low")
    return Corner(name, process, vdd, temp, RC_LEVELS[res], RC_LEVELS[cap])


def corners(limits: Path = LIMITS) -> list[Corner]:
    """The locked corners, in the locked file's order."""
    if not Path(limits).is_file():
        raise PdkError(f"limits file {limits} is missing (run make lock)")
    with open(limits, "rb") as fh:
        data = tomllib.load(fh)
    if data.get("kit") != KIT:
        raise PdkError(f"limits file {limits} names kit {data.get('kit')!r}, not {KIT}")
    found = [_corner_from(c) for c in data.get("corner", [])]
    if not found:
        raise PdkError(f"limits file {limits} has no [[corner]]")
    return found


def extra_corners(entries: list[dict]) -> list[Corner]:
    """The project's own corners from a design file (never the locked ones)."""
    return [_corner_from(e) for e in entries]


def corner_header(corner: Corner, kit: str = KIT) -> str:
    """ngspice lines that load the models of one corner, with absolute include paths."""
    lib = model_library(kit)
    text = lib.read_text()
    match = re.search(rf"^\.lib {corner.process}\n(.*?)^\.endl {corner.process}\b", text, re.M | re.S)
    if not match:
        raise PdkError(f"section {corner.process} not found in {lib}")
    body = match.group(1)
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
