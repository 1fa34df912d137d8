"""Reads designs/filter/design.toml, the hand-written choices, and checks the fields each step uses."""

from __future__ import annotations

import tomllib
from pathlib import Path

from . import ROOT

DESIGN = ROOT / "designs" / "filter" / "design.toml"

MOS_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
POLY_WIDTH_UM = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
                 "sky130_fd_pr__res_xhigh_po_1p41": 1.41}
MIM_DEVICES = ("sky130_fd_pr__cap_mim_m3_1",)


class DesignError(ValueError):
    """A design file that is missing, garbled or out of the devices' range."""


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


def load(path: Path = DESIGN) -> dict:
    data = read_toml(path, "design file", DesignError)
    check_leg(_section(data, "leg"))
    check_mim(_section(data, "mim"), _section(data, "mim_array"))
    return data


def _section(data: dict, name: str) -> dict:
    if name not in data:
        raise DesignError(f"design file lacks [{name}]")
    return data[name]


def _num(sec: dict, key: str, lo: float, hi: float) -> float:
    if key not in sec:
        raise DesignError(f"design file lacks {key}")
    value = sec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not lo <= value <= hi:
        raise DesignError(f"{key} = {value!r} is outside {lo} to {hi}")
    return float(value)


def check_leg(leg: dict) -> None:
    if leg.get("mos_device") not in MOS_DEVICES:
        raise DesignError(f"mos_device {leg.get('mos_device')!r} is not one of {MOS_DEVICES}")
    if leg.get("poly_device") not in POLY_WIDTH_UM:
        raise DesignError(f"poly_device {leg.get('poly_device')!r} is not a res_xhigh_po device")
    if abs(_num(leg, "poly_w_um", 0.3, 6) - POLY_WIDTH_UM[leg["poly_device"]]) > 1e-9:
        raise DesignError(f"poly_w_um does not match {leg['poly_device']}")
    _num(leg, "poly_l_um", 0.5, 200)
    k = leg.get("k")
    if not isinstance(k, int) or isinstance(k, bool) or k not in (1, 2, 3):
        raise DesignError(f"k = {k!r} is not 1, 2 or 3")
    _num(leg, "mos_w_um", 0.42, 20)
    _num(leg, "mos_l_um", 0.15, 40)
    _num(leg, "guard_gap_um", 0.5, 10)


def check_mim(mim: dict, arr: dict) -> None:
    if mim.get("device") not in MIM_DEVICES:
        raise DesignError(f"MiM device {mim.get('device')!r} is not one of {MIM_DEVICES}")
    _num(mim, "unit_w_um", 2, 30)
    _num(mim, "unit_l_um", 2, 30)
    _num(mim, "gap_um", 1.2, 20)
    for key in ("cols", "rows", "dummy_rings"):
        v = arr.get(key)
        if not isinstance(v, int) or isinstance(v, bool) or not 0 <= v <= 16 or (v == 0 and key != "dummy_rings"):
            raise DesignError(f"mim_array {key} = {v!r} is not a count in range")
