from __future__ import annotations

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
    _num(filter_section, "fc_khz", 8, 12)  # the tuning range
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
