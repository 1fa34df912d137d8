from __future__ import annotations

import math
from dataclasses import dataclass

from . import design

TARGET_OHM = 1e6               # the leg value the plan aims at
GRID_STEPS_TOL = 1e-6          # a sweep span is a whole number of steps within this
DV_MAX_V = design.DV_MAX_MV / 1e3


class LegCharError(RuntimeError):
    """A characterisation that cannot be run or read, or a table that lacks a point."""


@dataclass(frozen=True)
class Settings:
    vcm_v: float
    dv_v: float
    start_v: float
    stop_v: float
    step_v: float
    count: int
    ratio_lo_v: float
    ratio_hi_v: float
    hand_check_vctrl_v: float


def sweep_count(start_v: float, stop_v: float, step_v: float) -> int:
    """Number of fixed points from start to stop in step; the span must be whole steps."""
    if not all(math.isfinite(x) for x in (start_v, stop_v, step_v)):
        raise LegCharError(f"sweep {start_v} to {stop_v} V in {step_v} V is not a finite range")
    if not step_v > 0 or not stop_v > start_v:
        raise LegCharError(f"sweep {start_v} to {stop_v} V in {step_v} V is not increasing")
    steps = (stop_v - start_v) / step_v
    if abs(steps - round(steps)) > GRID_STEPS_TOL:
        raise LegCharError(f"sweep {start_v} to {stop_v} V is not a whole number of {step_v} V steps")
    return int(round(steps)) + 1


def _table(data: dict, name: str) -> dict:
    if not isinstance(data.get(name), dict):
        raise LegCharError(f"design file lacks the table [{name}]")
    return data[name]


def _number(table: dict, section: str, key: str) -> float:
    """A finite TOML number; a string, a bool or nan is an error, never converted."""
    if key not in table:
        raise LegCharError(f"design file lacks [{section}].{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LegCharError(f"design file: [{section}].{key} = {value!r} is not a number")
    return float(value)


def settings(data: dict) -> Settings:
    leg_char = _table(data, "leg_char")
    vcm_v = _number(_table(data, "filter"), "filter", "vcm_v")
    if not vcm_v > 0:
        raise LegCharError(f"vcm = {vcm_v:g} V is not a positive voltage")
    dv_v = _number(leg_char, "leg_char", "dv_mv") / 1e3
    if not 0 < dv_v <= DV_MAX_V:
        raise LegCharError(f"dv = {dv_v * 1e3:g} mV is not a small-signal test voltage (above 0, at most "
                           f"{DV_MAX_V * 1e3:g} mV)")
    start_v, stop_v, step_v = (_number(leg_char, "leg_char", key)
                               for key in ("vctrl_start_v", "vctrl_stop_v", "vctrl_step_v"))
    return Settings(vcm_v, dv_v, start_v, stop_v, step_v, sweep_count(start_v, stop_v, step_v),
                    _number(leg_char, "leg_char", "ratio_lo_v"), _number(leg_char, "leg_char", "ratio_hi_v"),
                    _number(leg_char, "leg_char", "hand_check_vctrl_v"))


def crossing_v(vctrl_v: list[float], r_ohm: list[float], target_ohm: float = TARGET_OHM) -> float | None:
    """vctrl where R crosses target, by linear interpolation in log R; None if never reached.
    More than one crossing has no single answer and is an error."""
    if len(vctrl_v) != len(r_ohm) or len(r_ohm) < 2:
        raise LegCharError("a crossing needs two or more points")
    if any(not (math.isfinite(r) and r > 0) for r in r_ohm):
        raise LegCharError(f"resistances {r_ohm} are not all positive")
    d = [math.log(r / target_ohm) for r in r_ohm]
    found = []
    for i in range(len(d) - 1):
        if d[i] == 0:
            found.append(vctrl_v[i])
        elif d[i] * d[i + 1] < 0:
            found.append(vctrl_v[i] + (vctrl_v[i + 1] - vctrl_v[i]) * d[i] / (d[i] - d[i + 1]))
    if d[-1] == 0:
        found.append(vctrl_v[-1])
    if len(found) > 1:
        raise LegCharError(f"R crosses {target_ohm:g} ohm {len(found)} times, at {found} V")
    return found[0] if found else None
