from __future__ import annotations

import tomllib
from pathlib import Path

from . import ROOT

DESIGN = ROOT / "designs" / "filter" / "design.toml"

MOS_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
POLY_WIDTH_UM = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
                 "sky130_fd_pr__res_xhigh_po_1p41": 1.41}
MIM_DEVICES = ("sky130_fd_pr__cap_mim_m3_1",)
MAX_COUNT = 16  # units a side of the MiM array, and dummy rings
DV_MAX_MV = 50.0  # the leg test voltage stays small-signal up to here


class DesignError(ValueError):
    """A design file that is missing, garbled or out of the devices' range."""


# READING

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
    check_filter(_section(data, "filter"))
    check_leg(_section(data, "leg"))
    check_mim(_section(data, "mim"), _section(data, "mim_array"))
    check_leg_char(_section(data, "leg_char"))
    return data


def _section(data: dict, name: str) -> dict:
    if name not in data:
        raise DesignError(f"design file lacks [{name}]")
    if not isinstance(data[name], dict):
        raise DesignError(f"design file's {name} is not a [{name}] table")
    return data[name]


def _num(section: dict, key: str, lo: float, hi: float) -> float:
    if key not in section:
        raise DesignError(f"design file lacks {key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not lo <= value <= hi:
        raise DesignError(f"{key} = {value!r} is outside {lo} to {hi}")
    return float(value)


def _count(section: dict, key: str, lo: int, hi: int) -> int:
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or not lo <= value <= hi:
        raise DesignError(f"mim_array {key} = {value!r} is not a count in {lo} to {hi}")
    return value


# SECTIONS OF THE DESIGN FILE

def check_filter(filter_section: dict) -> None:
    _num(filter_section, "fc_khz", 8, 12)  # the specification's tuning range
    _num(filter_section, "vcm_v", 0.1, 1.0)  # an NMOS leg needs vctrl (at most 1.8 V) a threshold above vcm


def check_leg(leg: dict) -> None:
    if not isinstance(leg, dict):
        raise DesignError(f"leg {leg!r} is not a table")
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


def check_mim(mim: dict, array: dict) -> None:
    if mim.get("device") not in MIM_DEVICES:
        raise DesignError(f"MiM device {mim.get('device')!r} is not one of {MIM_DEVICES}")
    _num(mim, "unit_w_um", 2, 30)
    _num(mim, "unit_l_um", 2, 30)
    _num(mim, "gap_um", 1.2, 20)
    _count(array, "cols", 1, MAX_COUNT)
    _count(array, "rows", 1, MAX_COUNT)
    # At least one ring: the array's vss is labelled on a dummy, and with none it would land on
    # an active unit's bottom plate and short vss to bot.
    _count(array, "dummy_rings", 1, MAX_COUNT)


def check_leg_char(leg_char: dict) -> None:
    for key in ("vctrl_start_v", "vctrl_stop_v", "ratio_lo_v", "ratio_hi_v", "hand_check_vctrl_v"):
        _num(leg_char, key, 0, 1.8)
    _num(leg_char, "vctrl_step_v", 0.001, 1.8)
    _num(leg_char, "dv_mv", 0.1, DV_MAX_MV)

    # The locked names are pdk.all_corners' check: it needs the limits file, which a design
    # file does not.
    from . import pdk
    try:
        pdk.extra_corners(leg_char.get("extra_corners", []))
    except pdk.PdkError as err:
        raise DesignError(f"[leg_char] extra_corners: {err}") from None
