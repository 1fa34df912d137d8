from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT

KIT = "sky130"
CONFIG = ROOT / "signoff" / "filter.toml"
LIMITS = ROOT / "signoff" / "filter.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP_NAME = {"high": "high", "low": "low", "nom": "typical"}
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
VDD_RANGE_V = (0.5, 5.5)  # a corner outside these is a typing error
TEMP_RANGE_C = (-55.0, 150.0)
# top-level keys of signoff's analog kind (signoff help settings)
SIGNOFF_KEYS = ("include", "name", "vars", "kind", "kit", "limits", "patience", "library", "spice", "cell",
                "rebuilt", "fault", "corner", "bench", "spec", "goal")

# sky130_fd_pr__res_xhigh_po in continuous/models_resistors.spice; the kit text is checked for them.
KIT_RES_FILE = "models_resistors.spice"
KIT_TERMS = ("leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
             "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
             "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
             ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25",
             ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25")
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
BODY_TC2 = 2.7e-6
TNOM_C = 25.0


# Hand value of one cap_mim_m3_1 unit, from the kit model's equation (models_capacitors.spice):
# C = ca * (w + dw) * (l + dw).
CA_FF_UM2 = {"nom": 2.0, "high": 2.23, "low": 1.78}   # sw_cap_mim_ca of the kit's parameter files
DW_UM = {"nom": 0.15, "high": 0.245, "low": 0.055}    # sw_cap_mim_dw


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


def mim_side_max_um(device: str, kit: str = KIT) -> float:
    """The largest side the kit's Magic device generator draws for a MiM device: the lesser of wmax
    and lmax in its defaults procedure of libs.tech/magic/<kit>.tcl."""
    kit_path = kit_dir(kit)
    tcl = kit_path / "libs.tech" / "magic" / f"{kit_path.name}.tcl"
    if not tcl.is_file():
        raise PdkError(f"Magic device file {tcl} is missing")
    body = re.search(r"proc sky130::" + re.escape(device) + r"_defaults \{\} \{\s*return \{([^}]*)\}",
                     tcl.read_text(errors="replace"))
    if not body:
        raise PdkError(f"{tcl.name} has no defaults procedure for {device}")
    words = body.group(1).split()
    sizes = {}
    for key in ("wmax", "lmax"):
        if key not in words[:-1:2]:
            raise PdkError(f"{tcl.name}: the defaults of {device} give no {key}")
        text = words[words.index(key) + 1]
        try:
            sizes[key] = float(text)
        except ValueError:
            raise PdkError(f"{tcl.name}: {device} {key} {text!r} is not a number") from None
        if not 0 < sizes[key] < math.inf:
            raise PdkError(f"{tcl.name}: {device} {key} {text!r} is not a positive size")
    return min(sizes.values())


# TOML INPUTS

def read_toml(path: Path, what: str, error: type[Exception]) -> dict:
    """A TOML input of the project; a missing or garbled file raises `error`."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except tomllib.TOMLDecodeError as err:
        raise error(f"{what} {path} is garbled: {err}") from None


def spec_limit(name: str, bound: str, error: type[Exception], limits: Path = LIMITS) -> float:
    """The bound ("min" or "max") of one row of the project's copy of the locked limits file."""
    data = read_toml(limits, "limits file", error)
    specs = data.get("spec")
    if not isinstance(specs, list):
        raise error(f"limits file {limits} has no [[spec]] rows")
    rows = [row for row in specs if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise error(f"limits file {limits} holds {len(rows)} {name} rows, not one with a {bound}")
    value = rows[0][bound]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"limits file {limits}: {name} {bound} = {value!r} is not a number")
    return float(value)


def check_keys(table: dict, known, where: str, error: type[Exception]) -> None:
    """Refuses every key of `table` outside `known`, naming the keys and `where` they stand."""
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise error(f"{where} has unknown {'key' if len(unknown) == 1 else 'keys'} {', '.join(unknown)}")


# CORNERS

def _corner_from(entry: dict, where: str) -> Corner:
    if not isinstance(entry, dict):
        raise PdkError(f"{where}: corner {entry!r} is not a table")
    check_keys(entry, CORNER_KEYS, f"{where}: [[corner]] {entry.get('name')!r}", PdkError)
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise PdkError(f"{where}: corner {entry!r} lacks {missing}")
    levels = []
    for what in ("res", "cap"):
        value = entry.get(what)
        if not (value is None or isinstance(value, str)) or value not in RC_LEVELS:
            raise PdkError(f"{where}: corner {entry['name']!r}: {what} = {value!r} is not high or low")
        levels.append(RC_LEVELS[value])
    return Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], *levels)


def _corner_entries(data: dict, where: str) -> list[Corner]:
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise PdkError(f"{where}: corner is not a list of [[corner]] tables")
    found = [_corner_from(entry, where) for entry in entries]
    names = [c.name for c in found]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise PdkError(f"{where} names corners {repeated} more than once")
    return found


def all_corners(config: Path = CONFIG) -> list[tuple[Corner, bool]]:
    """(corner, locked) for every corner of the project: the locked ones of the limits file that the
    sign-off configuration includes, in their order, then the configuration's own [[corner]] entries.
    signoff holds every specification row at all of them."""
    config = Path(config)
    where = f"sign-off configuration {config}"
    data = read_toml(config, "sign-off configuration", PdkError)
    check_keys(data, SIGNOFF_KEYS, where, PdkError)
    include = data.get("include")
    if not isinstance(include, str) or not include.strip():
        raise PdkError(f"{where} includes no limits file (include = {include!r})")
    limits = ROOT / include
    if not limits.is_file():
        raise PdkError(f"limits file {limits} is missing (run make lock)")
    locked_data = read_toml(limits, "limits file", PdkError)
    check_keys(locked_data, SIGNOFF_KEYS, f"limits file {limits}", PdkError)
    if locked_data.get("kit") != KIT:
        raise PdkError(f"limits file {limits} names kit {locked_data.get('kit')!r}, not {KIT}")
    locked = _corner_entries(locked_data, f"limits file {limits}")
    if not locked:
        raise PdkError(f"limits file {limits} has no [[corner]]")
    own = _corner_entries(data, where)
    taken = sorted({c.name for c in own} & {c.name for c in locked})
    if taken:
        raise PdkError(f"{where}: project corners {taken} take the names of locked corners")
    return [(c, True) for c in locked] + [(c, False) for c in own]


# MODELS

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


# HAND VALUE OF THE POLY RESISTOR

def kit_param(text: str, name: str, corner_factor: float) -> float:
    """Nominal value of `.param name = {a+corner_factor*b} + ...` in a kit parameter file."""
    m = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                  rf"([-+0-9.eE]+)\s*\}}", text, re.M)
    if not m:
        raise PdkError(f"parameter {name} not found in the form {{a+corner_factor*b}}")
    return _kit_number(m.group(1), name) + corner_factor * _kit_number(m.group(2), name)


def _kit_number(text: str, name: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise PdkError(f"kit parameter {name}: {text!r} is not a number") from None


@dataclass(frozen=True)
class HandPoly:
    w_um: float
    l_um: float
    temp_c: float
    rs_ohm_sq: float
    polycd_um: float
    head_mult: float
    fet_file: str
    res_file: str

    @property
    def leff_um(self) -> float:
        return self.l_um - 0.0592

    @property
    def weff_um(self) -> float:
        return self.w_um - 0.056 + 2 * self.polycd_um

    @property
    def wbody_um(self) -> float:
        """Width the body current sees, less the kit's crowding term for w < 0.69 um."""
        return self.weff_um - 0.0672 * max(0.69 - self.w_um, 0)

    @property
    def squares(self) -> float:
        return self.leff_um / self.wbody_um

    @property
    def tc1_body(self) -> float:
        return -1.47e-3 - 5e-7 * self.rs_ohm_sq

    @property
    def rbody_nom_ohm(self) -> float:
        return self.rs_ohm_sq * self.squares

    @property
    def rhead_nom_ohm(self) -> float:
        return 188.2 / (self.wbody_um + 1.41) * self.head_mult

    @property
    def rbody_ohm(self) -> float:
        dt = self.temp_c - TNOM_C
        return self.rbody_nom_ohm * (1 + self.tc1_body * dt + BODY_TC2 * dt * dt)

    @property
    def rheads_ohm(self) -> float:
        dt = self.temp_c - TNOM_C
        return 2 * self.rhead_nom_ohm * (1 + HEAD_TC1 * dt + HEAD_TC2 * dt * dt)

    @property
    def r_ohm(self) -> float:
        return self.rbody_ohm + self.rheads_ohm


def hand_poly(corner: Corner, w_um: float, l_um: float, kit: str = KIT) -> HandPoly:
    """The poly part from the kit's sheet resistance, squares, heads and TC at the corner's temperature."""
    cont = model_library(kit).parent / "continuous"
    models = cont / KIT_RES_FILE
    fet, res = cont / f"parameters_fet_{corner.process}.spice", cont / f"parameters_res_{corner.res}.spice"
    for path in (models, fet, res):
        if not path.is_file():
            raise PdkError(f"kit file {path} is missing")
    text = re.sub(r"[ \t]+", " ", models.read_text())
    for term in KIT_TERMS:
        if re.sub(r"[ \t]+", " ", term) not in text:
            raise PdkError(f"{KIT_RES_FILE} no longer holds {term!r}: the hand equations are stale")
    m = re.search(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", corner_header(corner, kit), re.M)
    if not m:
        raise PdkError(f"corner {corner.name}: no corner_factor in the model header")
    corner_factor = _kit_number(m.group(1), "corner_factor")
    fet_text, res_text = fet.read_text(), res.read_text()
    return HandPoly(w_um, l_um, corner.temp, kit_param(res_text, "sw_sky130_fd_pr__res_xhigh_po_rs", corner_factor),
                    kit_param(fet_text, "sw_polycd", corner_factor),
                    kit_param(res_text, "sw_poly_head_res", corner_factor), fet.name, res.name)


def hand_mim_pf(w_um: float, l_um: float, cap: str = "nom") -> float:
    if not isinstance(cap, str) or cap not in CA_FF_UM2:
        raise PdkError(f"cap level {cap!r} is not one of {sorted(CA_FF_UM2)}")
    for what, value in (("w", w_um), ("l", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise PdkError(f"unit {what} = {value!r} um is not a positive number")
    return CA_FF_UM2[cap] * (w_um + DW_UM[cap]) * (l_um + DW_UM[cap]) * 1e-3


def corner_list(config: Path = CONFIG) -> list[Corner]:
    return [corner for corner, _ in all_corners(config)]


def corner_by_name(name: str, config: Path = CONFIG) -> Corner:
    for corner in corner_list(config):
        if corner.name == name:
            return corner
    raise PdkError(f"unknown corner {name!r}")
