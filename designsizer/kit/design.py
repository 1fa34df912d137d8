from __future__ import annotations

import math
from pathlib import Path

from .. import ROOT
from . import pdk
from .pdk import read_toml  # opamp and predict still read their own files through design.read_toml

DESIGN = ROOT / "designs" / "filter" / "design.toml"

MOS_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
POLY_WIDTH_UM = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
                 "sky130_fd_pr__res_xhigh_po_1p41": 1.41}
MIM_DEVICES = ("sky130_fd_pr__cap_mim_m3_1",)
MAX_COUNT = 16  # units a side of the MiM array, and dummy rings
DV_MAX_MV = 50.0  # the leg test voltage stays small-signal up to here

# KNOWN KEYS

# The [opamp] sections are read by opamp.choices; their lists follow its ROLES, CURRENT_KEYS,
# LOAD_KEYS and SENSE_KEYS, which a test holds them to.
OPAMP_ROLES = ("input", "tail_cascode", "pmirror", "load", "cascode", "out", "sense")
ROLE_KEYS = ("device", "gm_id", "l_um", "finger_w_um")
SENSE_NETWORK_KEYS = ("r_kohm", "c_w_um", "c_l_um")
OPAMP_KEYS = ("ibias_ua", "unit_ua", "tail_ua", "out_ua", "sense_ua", "cascode_bias_ua", "gbw_ratio", "rz_gm2",
              "x_v", "margin_mv", "cm_excursion_mv") + OPAMP_ROLES + ("sense_network",)
OPAMP_LOAD_KEYS = ("c_f_pf", "lead_ns", "r_f_kohm", "r_in_kohm", "r_out_kohm", "c_in_pf", "c_out_pf")
SECTION_KEYS = {
    "filter": ("fc_khz", "vcm_v"),
    "leg": ("poly_device", "poly_w_um", "poly_l_um", "k", "mos_device", "mos_w_um", "mos_l_um", "guard_gap_um"),
    "mim": ("device", "unit_w_um", "unit_l_um", "gap_um"),
    "mim_array": ("cols", "rows", "dummy_rings"),
    "leg_char": ("vctrl_start_v", "vctrl_stop_v", "vctrl_step_v", "dv_mv", "ratio_lo_v", "ratio_hi_v",
                 "hand_check_vctrl_v"),
    "opamp": OPAMP_KEYS,
    "opamp_load": OPAMP_LOAD_KEYS,
    "synthesis": ("order", "ripple_db", "r0_max_kohm", "noise_margin"),
}


class DesignError(ValueError):
    """A design file that is missing, garbled or out of the devices' range."""


# READING

def load(path: Path = DESIGN) -> dict:
    data = read_toml(path, "design file", DesignError)
    check_known_keys(data)
    check_filter(_section(data, "filter"))
    check_leg(_section(data, "leg"))
    check_mim(_section(data, "mim"), _section(data, "mim_array"))
    check_leg_char(_section(data, "leg_char"))
    return data


def check_known_keys(data: dict) -> None:
    """Refuses a key that no step reads, in every section and subsection, so that a misspelled key
    fails instead of leaving its value unread."""
    leg_char = data.get("leg_char")
    if isinstance(leg_char, dict) and "extra_corners" in leg_char:
        raise DesignError(f"design file: [leg_char] extra_corners is no longer read: the project's own corners "
                          f"are [[corner]] entries of {pdk.CONFIG.relative_to(ROOT)}")
    pdk.check_keys(data, SECTION_KEYS, "design file (top level)", DesignError)
    for name, known in SECTION_KEYS.items():
        if isinstance(data.get(name), dict):
            pdk.check_keys(data[name], known, f"design file: [{name}]", DesignError)
    amp = data.get("opamp")
    if not isinstance(amp, dict):
        return
    for name in OPAMP_ROLES + ("sense_network",):
        if name not in amp:
            continue
        if not isinstance(amp[name], dict):
            raise DesignError(f"design file: opamp.{name} is not an [opamp.{name}] table")
        known = SENSE_NETWORK_KEYS if name == "sense_network" else ROLE_KEYS
        pdk.check_keys(amp[name], known, f"design file: [opamp.{name}]", DesignError)


def _section(data: dict, name: str) -> dict:
    if name not in data:
        raise DesignError(f"design file lacks [{name}]")
    if not isinstance(data[name], dict):
        raise DesignError(f"design file's {name} is not a [{name}] table")
    return data[name]


# FIELDS

# Every reader of the design file takes its fields through these, so that a value of the wrong type
# is named as such before its range is tried: a string, a bool, a list or nan is never "outside".

def _field(table: dict, where: str, key: str, error: type[Exception]):
    if key not in table:
        raise error(f"design file lacks {where} {key}")
    return table[key]


def number(table: dict, where: str, key: str, lo: float, hi: float, error: type[Exception] = DesignError) -> float:
    """A finite TOML number from lo to hi."""
    value = _field(table, where, key, error)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where} {key} = {value!r} is not a number")
    if not lo <= value <= hi:
        raise error(f"{where} {key} = {value!r} is outside {lo:g} to {hi:g}")
    return float(value)


def whole(table: dict, where: str, key: str, lo: int, hi: int, error: type[Exception] = DesignError) -> int:
    """A TOML integer from lo to hi (2.0 is not one)."""
    value = _field(table, where, key, error)
    if isinstance(value, bool) or not isinstance(value, int):
        raise error(f"{where} {key} = {value!r} is not a whole number")
    if not lo <= value <= hi:
        raise error(f"{where} {key} = {value!r} is outside {lo} to {hi}")
    return value


def text(table: dict, where: str, key: str, allowed, error: type[Exception] = DesignError) -> str:
    """A TOML string, one of allowed."""
    value = _field(table, where, key, error)
    if not isinstance(value, str):
        raise error(f"{where} {key} = {value!r} is not a string")
    if value not in allowed:
        raise error(f"{where} {key} = {value!r} is not one of {', '.join(allowed)}")
    return value


# SECTIONS OF THE DESIGN FILE

def check_filter(filter_section: dict) -> None:
    number(filter_section, "[filter]", "fc_khz", 8, 12)  # the tuning range
    # an NMOS leg needs vctrl (at most 1.8 V) a threshold above vcm
    number(filter_section, "[filter]", "vcm_v", 0.1, 1.0)


def check_leg(leg: dict) -> None:
    text(leg, "[leg]", "mos_device", MOS_DEVICES)
    poly_device = text(leg, "[leg]", "poly_device", tuple(POLY_WIDTH_UM))
    if abs(number(leg, "[leg]", "poly_w_um", 0.3, 6) - POLY_WIDTH_UM[poly_device]) > 1e-9:
        raise DesignError(f"[leg] poly_w_um does not match {poly_device}")
    number(leg, "[leg]", "poly_l_um", 0.5, 200)
    whole(leg, "[leg]", "k", 1, 3)
    number(leg, "[leg]", "mos_w_um", 0.42, 20)
    number(leg, "[leg]", "mos_l_um", 0.15, 40)
    number(leg, "[leg]", "guard_gap_um", 0.5, 10)


def check_mim(mim: dict, array: dict) -> None:
    text(mim, "[mim]", "device", MIM_DEVICES)
    number(mim, "[mim]", "unit_w_um", 2, 30)
    number(mim, "[mim]", "unit_l_um", 2, 30)
    number(mim, "[mim]", "gap_um", 1.2, 20)
    whole(array, "[mim_array]", "cols", 1, MAX_COUNT)
    whole(array, "[mim_array]", "rows", 1, MAX_COUNT)
    # At least one ring: the array's vss is labelled on a dummy, and with none it would land on
    # an active unit's bottom plate and short vss to bot.
    whole(array, "[mim_array]", "dummy_rings", 1, MAX_COUNT)


def check_leg_char(leg_char: dict) -> None:
    for key in ("vctrl_start_v", "vctrl_stop_v", "ratio_lo_v", "ratio_hi_v", "hand_check_vctrl_v"):
        number(leg_char, "[leg_char]", key, 0, 1.8)
    number(leg_char, "[leg_char]", "vctrl_step_v", 0.001, 1.8)
    number(leg_char, "[leg_char]", "dv_mv", 0.1, DV_MAX_MV)
