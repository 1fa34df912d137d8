from __future__ import annotations

import argparse
import datetime
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design as design_mod
from ..kit import pdk, spice
from ..kit import progress, publish
from ..filter import schematic

CASES = ROOT / "tests" / "cases" / "study_second_review.toml"
BUILD = ROOT / "build" / "study"
DOC = ROOT / "docs" / "study_second_review.md"
COMMAND = "python3 -m designsizer.studies.study"
WORKERS = 3  # the machine is shared: at most 3 ngspice runs at once


class StudyError(ValueError):
    """Samples, settings or results that cannot give a figure."""


# THD POST-PROCESSING

@dataclass(frozen=True)
class Spectrum:
    """Harmonic content of a coherently sampled periodic signal."""
    fundamental: float               # peak amplitude of the fundamental, in the signal's unit
    hd_db: dict[int, float]          # harmonic number -> level against the fundamental, dB
    thd_db: float                    # harmonics 2..hmax, power sum against the fundamental
    residual_db: float               # energy off the harmonic bins against the fundamental

    def worst_harmonic(self) -> tuple[int, float]:
        """The largest harmonic (the lowest number on a tie)."""
        if not self.hd_db:
            raise StudyError("spectrum has no harmonics")
        n = max(sorted(self.hd_db), key=lambda h: self.hd_db[h])
        return n, self.hd_db[n]


def _db(ratio: float) -> float:
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def spectrum(y, periods: int, hmax: int = 9, residual_max_db: float = -80.0) -> Spectrum:
    """Spectrum of samples y spanning exactly `periods` periods of the fundamental (no repeated end
    sample). Raises StudyError on garbled, empty, too short, non-coherent or fundamental-free input."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise StudyError(f"periods = {periods!r}: coherent sampling needs a whole number of periods")
    if isinstance(hmax, bool) or not isinstance(hmax, int) or hmax < 2:
        raise StudyError(f"hmax = {hmax!r} is not an integer of at least 2")
    try:
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise StudyError("samples are not numbers") from None
    if y.ndim != 1:
        raise StudyError(f"samples have shape {y.shape}, not one row")
    if y.size == 0:
        raise StudyError("no samples")
    if not np.all(np.isfinite(y)):
        raise StudyError("samples hold nan or inf")
    n = y.size
    if n <= 2 * hmax * periods:
        raise StudyError(f"{n} samples cannot resolve harmonic {hmax} of {periods} periods "
                         f"(more than {2 * hmax * periods} needed)")
    x = np.fft.rfft(y) / n
    amp = 2 * np.abs(x)
    amp[0] = abs(x[0])
    if n % 2 == 0:
        amp[-1] = abs(x[-1])
    fund = float(amp[periods])
    ac_power = float(np.sum(amp[1:] ** 2))
    if not fund > 0 or fund ** 2 < 0.5 * ac_power:
        raise StudyError("no fundamental: the signal's power is not at the fundamental's bin")
    harmonic_bins = np.zeros(amp.size, bool)
    harmonic_bins[::periods] = True
    residual = float(np.sum(amp[~harmonic_bins] ** 2))
    residual_db = 10 * math.log10(residual / fund ** 2) if residual > 0 else -math.inf
    if residual_db > residual_max_db:
        raise StudyError(f"energy off the harmonic bins is {residual_db:.1f} dB, above "
                         f"{residual_max_db:g} dB: the window is not coherent or the data are noisy")
    hd = {h: _db(float(amp[h * periods]) / fund) for h in range(2, hmax + 1)}
    power = sum((float(amp[h * periods]) / fund) ** 2 for h in range(2, hmax + 1))
    thd = 10 * math.log10(power) if power > 0 else -math.inf
    return Spectrum(fund, hd, thd, residual_db)


def coherent_window(t, y, f0_hz: float, periods: int, rel_tol: float = 1e-6) -> np.ndarray:
    """Samples of one coherent window from a fixed-step table that holds both ends, as ngspice's
    linearize writes from tstart to tstop: checks the step and the span, drops the end sample."""
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise StudyError("time or samples are not numbers") from None
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise StudyError("time and samples must be two rows of equal length, at least 3")
    if not (np.all(np.isfinite(t)) and f0_hz > 0):
        raise StudyError("time holds nan or inf, or f0 is not positive")
    span = periods / f0_hz
    dt = span / (t.size - 1)
    if abs((t[-1] - t[0]) - span) > rel_tol * span:
        raise StudyError(f"window spans {t[-1] - t[0]:.9g} s, not {periods} periods ({span:.9g} s)")
    if np.max(np.abs(np.diff(t) - dt)) > rel_tol * dt:
        raise StudyError("time step is not fixed: the table was not linearized")
    return y[:-1]


def chebyshev_harmonics(v, i, amplitude: float, degree: int, hmax: int = 9) -> Spectrum:
    """Second method, for a memoryless element: fit i(v) on [-A, A] with a Chebyshev series; with
    v = A cos(theta), T_n(v/A) = cos(n theta), so coefficient n is harmonic n's amplitude."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size <= degree + 1 or degree < hmax:
        raise StudyError("sweep too short for the Chebyshev degree, or degree below hmax")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise StudyError("sweep holds nan or inf")
    if abs(v.min() + amplitude) > 1e-6 * amplitude or abs(v.max() - amplitude) > 1e-6 * amplitude:
        raise StudyError("sweep does not span -A to A")
    c = np.polynomial.chebyshev.Chebyshev.fit(v, i, degree, domain=[-amplitude, amplitude]).coef
    fund = abs(float(c[1]))
    if not fund > 0:
        raise StudyError("no fundamental in the sweep")
    hd = {h: _db(abs(float(c[h])) / fund) for h in range(2, hmax + 1)}
    power = sum((float(c[h]) / fund) ** 2 for h in range(2, hmax + 1))
    resid = float(np.sum(c[hmax + 1:] ** 2)) / fund ** 2
    return Spectrum(fund, hd, 10 * math.log10(power) if power > 0 else -math.inf,
                    10 * math.log10(resid) if resid > 0 else -math.inf)


def spec_limit(name: str, bound: str, limits: Path = pdk.LIMITS) -> float:
    """The bound ("min" or "max") of one row of the project's copy of the locked limits file."""
    return pdk.spec_limit(name, bound, StudyError, limits)


def thd_limit_db(limits: Path = pdk.LIMITS) -> float:
    """The specification's THD limit (row thd, at most)."""
    return spec_limit("thd", "max", limits)


def judge_thd(thd_db: float, limit_db: float) -> bool:
    """True when thd_db meets the specification's limit (at most limit_db)."""
    if isinstance(thd_db, bool) or not isinstance(thd_db, (int, float)) or math.isnan(thd_db):
        raise StudyError(f"THD {thd_db!r} is not a number")
    return thd_db <= limit_db


def worst(rows: list, key):
    """The row with the highest (worst) value of key(row); the first on a tie."""
    rows = list(rows)
    if not rows:
        raise StudyError("nothing to pick the worst of")
    values = [key(r) for r in rows]
    if any(not isinstance(v, (int, float)) or math.isnan(v) for v in values):
        raise StudyError("a row has no number to compare")
    return rows[max(range(len(rows)), key=lambda j: (values[j], -j))]


def setting_for(vctrl, r_ohm, target_ohm: float) -> float:
    """The vctrl where a leg's R falls through target_ohm, from a fixed fine sweep (rising vctrl):
    the highest bracket, log-linear between its points. Raises if the sweep does not cross it."""
    v = np.asarray(vctrl, dtype=float)
    r = np.asarray(r_ohm, dtype=float)
    if v.ndim != 1 or v.shape != r.shape or v.size < 2 or np.any(np.diff(v) <= 0):
        raise StudyError("sweep must be one rising row of vctrl with one R each")
    if not r[-1] > 0 or r[-1] >= target_ohm:
        raise StudyError(f"R = {r[-1]:.4g} ohm at vctrl = {v[-1]:g} V: {target_ohm:g} ohm is out of reach")
    j = v.size - 1
    while j > 0 and 0 < r[j - 1] < target_ohm:
        j -= 1
    if j == 0 or not r[j - 1] > 0:
        raise StudyError(f"the sweep does not cross {target_ohm:g} ohm")
    lo, hi = math.log(r[j - 1]), math.log(r[j])
    frac = (lo - math.log(target_ohm)) / (lo - hi)
    return float(v[j - 1] + frac * (v[j] - v[j - 1]))


# INPUTS

VARIANT_KEYS = {"name", "about", "vcm_v", "k", "mos_l_um", "mos_w_um", "poly_l_um", "mos_device"}
CASE_KEYS = {
    "drive": ("f0_hz", "vd_pp_v", "settle_periods", "periods", "samples_per_period", "hmax", "residual_max_db"),
    "setting": ("r_leg_ohm", "vctrl_start_v", "vctrl_stop_v", "vctrl_step_mv", "vctrl_reach_v"),
    "cheb": ("points", "degree"),
    "sim": ("options",),
    "case1": ("corners", "reach_corners"),
    "case2": ("reach_corners", "thd_corners"),
    "case4": ("vcm_v", "corners"),
}
EQUIVALENCE_KEYS = ("a", "b")
LEG_KEYS = ("k", "mos_l_um", "mos_w_um", "poly_l_um", "mos_device")  # vcm_v is the bench's
TABLE_HMAX = 9  # the tables print harmonics up to 9


def _table(data: dict, name: str, what: str = "study input") -> dict:
    if name not in data:
        raise StudyError(f"{what} lacks [{name}]")
    if not isinstance(data[name], dict):
        raise StudyError(f"{what}: [{name}] is not a table")
    return data[name]


def _entry(table: dict, section: str, key: str, what: str):
    if key not in table:
        raise StudyError(f"{what} lacks [{section}].{key}")
    return table[key]


def _count(table: dict, section: str, key: str, least: int = 1, what: str = "study input") -> int:
    value = _entry(table, section, key, what)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise StudyError(f"{what}: [{section}].{key} = {value!r} is not a whole count of at least {least}")
    return value


def _quantity(table: dict, section: str, key: str, least: float | None = None, above: float | None = None,
              below: float | None = None, what: str = "study input") -> float:
    """A finite number; `least` is inclusive, `above` and `below` are strict."""
    value = _entry(table, section, key, what)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what}: [{section}].{key} = {value!r} is not a number")
    if (least is not None and value < least) or (above is not None and not value > above) \
            or (below is not None and not value < below):
        bounds = [f"at least {least:g}" if least is not None else "", f"above {above:g}" if above is not None else "",
                  f"below {below:g}" if below is not None else ""]
        raise StudyError(f"{what}: [{section}].{key} = {value!r} is not {' and '.join(b for b in bounds if b)}")
    return float(value)


def _names(table: dict, section: str, key: str, what: str = "study input") -> list[str]:
    value = _entry(table, section, key, what)
    if not isinstance(value, list) or not value or not all(isinstance(n, str) and n for n in value):
        raise StudyError(f"{what}: [{section}].{key} = {value!r} is not a list of corner names")
    if len(set(value)) != len(value):
        raise StudyError(f"{what}: [{section}].{key} names a corner twice")
    return value


def check_cases(data: dict) -> dict:
    """Every section and key that the study reads, with its type and range. A key that it does not
    read is refused, so that a misspelled one fails."""
    pdk.check_keys(data, tuple(CASE_KEYS) + ("variant", "equivalence"), "study input (top level)", StudyError)
    for section, known in CASE_KEYS.items():
        if isinstance(data.get(section), dict):
            pdk.check_keys(data[section], known, f"study input: [{section}]", StudyError)

    drive = _table(data, "drive")
    for key in ("settle_periods", "periods", "samples_per_period"):
        _count(drive, "drive", key)
    hmax = _count(drive, "drive", "hmax", TABLE_HMAX)
    if drive["samples_per_period"] <= 2 * hmax:
        raise StudyError(f"[drive].samples_per_period = {drive['samples_per_period']} cannot resolve "
                         f"harmonic {hmax} (more than {2 * hmax} needed)")
    _quantity(drive, "drive", "f0_hz", above=0)
    _quantity(drive, "drive", "vd_pp_v", above=0)
    _quantity(drive, "drive", "residual_max_db", below=0)

    setting = _table(data, "setting")
    _quantity(setting, "setting", "r_leg_ohm", above=0)
    start_v = _quantity(setting, "setting", "vctrl_start_v", least=0)
    _quantity(setting, "setting", "vctrl_stop_v", above=start_v)
    step_v = _quantity(setting, "setting", "vctrl_step_mv", above=0) / 1000
    points = sweep_points(setting)
    reach_steps = (_quantity(setting, "setting", "vctrl_reach_v", above=0) - start_v) / step_v
    if abs(reach_steps - round(reach_steps)) > 1e-6 or not 0 <= round(reach_steps) < points:
        raise StudyError(f"[setting].vctrl_reach_v = {setting['vctrl_reach_v']!r} is not a point of the vctrl sweep")

    cheb = _table(data, "cheb")
    degree = _count(cheb, "cheb", "degree", hmax)
    _count(cheb, "cheb", "points", degree + 2)
    options = _entry(_table(data, "sim"), "sim", "options", "study input")
    if not isinstance(options, str):
        raise StudyError(f"study input: [sim].options = {options!r} is not a line of ngspice options")

    variants = data.get("variant")
    if not isinstance(variants, list) or not variants or not all(isinstance(v, dict) for v in variants):
        raise StudyError("study input lacks [[variant]] tables")
    for variant in variants:
        name = variant.get("name")
        if not isinstance(name, str) or not name or not isinstance(variant.get("about"), str):
            raise StudyError(f"variant {variant!r} lacks a name or an about text")
        pdk.check_keys(variant, VARIANT_KEYS, f"study input: [[variant]] {name}", StudyError)
        if "k" in variant:
            _count(variant, f"variant {name}", "k")
        for key in ("mos_l_um", "mos_w_um", "poly_l_um", "vcm_v"):
            if key in variant:
                _quantity(variant, f"variant {name}", key, above=0)
        if "mos_device" in variant and not isinstance(variant["mos_device"], str):
            raise StudyError(f"variant {name}: mos_device {variant['mos_device']!r} is not a device name")
    names = [v["name"] for v in variants]
    if len(set(names)) != len(names) or names[0] != "k2_l10":
        raise StudyError("variants must be unique and start with the design leg k2_l10")
    pairs = data.get("equivalence")
    if not isinstance(pairs, list) or not all(isinstance(pair, dict) for pair in pairs):
        raise StudyError("study input lacks [[equivalence]] tables")
    for pair in pairs:
        pdk.check_keys(pair, EQUIVALENCE_KEYS, f"study input: [[equivalence]] {pair}", StudyError)
        if pair.get("a") not in names or pair.get("b") not in names:
            raise StudyError(f"equivalence {pair} names an unknown variant")

    for section, keys in (("case1", ("corners", "reach_corners")), ("case2", ("reach_corners", "thd_corners")),
                          ("case4", ("corners",))):
        table = _table(data, section)
        for key in keys:
            _names(table, section, key)
    for key in ("corners", "reach_corners"):
        if "tt" not in data["case1"][key]:
            raise StudyError(f"[case1].{key} lacks tt, which the equivalence and the checks need")
    vcm_list = _entry(data["case4"], "case4", "vcm_v", "study input")
    if not isinstance(vcm_list, list) or not vcm_list:
        raise StudyError(f"study input: [case4].vcm_v = {vcm_list!r} is not a list of voltages")
    for value in vcm_list:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise StudyError(f"study input: [case4].vcm_v holds {value!r}, not a positive voltage")
    return data


def load_cases(path: Path = CASES) -> dict:
    return check_cases(pdk.read_toml(path, "study input", StudyError))


def design_inputs(design: dict) -> dict[str, float]:
    """The fields of design.toml that the study reads besides [leg] and [mim]."""
    what = "design file"
    filter_table = _table(design, "filter", what)
    leg_char = _table(design, "leg_char", what)
    return {"vcm_v": _quantity(filter_table, "filter", "vcm_v", above=0, what=what),
            "fc_khz": _quantity(filter_table, "filter", "fc_khz", above=0, what=what),
            "dv_mv": _quantity(leg_char, "leg_char", "dv_mv", above=0, what=what)}


def variant_leg(base: dict, variant: dict) -> dict:
    leg = dict(base)
    for key in LEG_KEYS:
        if key in variant:
            leg[key] = variant[key]
    try:
        design_mod.check_leg(leg)
    except design_mod.DesignError as err:
        raise StudyError(f"variant {variant.get('name')}: {err}") from None
    return leg


def all_corners(config: Path = pdk.CONFIG) -> dict[str, pdk.Corner]:
    """The locked corners, then the project's own, by name."""
    try:
        found = pdk.all_corners(config)
    except pdk.PdkError as err:
        raise StudyError(f"corners: {err}") from None
    return {corner.name: corner for corner, _ in found}


def check_corners(cases: dict, corners: dict[str, pdk.Corner]) -> None:
    for section in ("case1", "case2", "case4"):
        for key, names in cases[section].items():
            if key.endswith("corners"):
                for name in names:
                    if name not in corners:
                        raise StudyError(f"[{section}].{key}: corner {name} is neither locked nor one of the "
                                         f"project's own corners in signoff/filter.toml")


# DECKS

HEAD = "* designsizer study: {what}\n* Generated by designsizer/studies/study.py ({cmd}).\n"


def _number(x: float) -> str:
    return f"{x:.10g}"


def sweep_deck(header: str, leg_text: str, mim: dict, vcm_v: float, dv_v: float, setting: dict,
               options: str, what: str) -> str:
    """R_leg(vctrl) of one leg, dv centred on vcm, with the inner node between poly and MOS; and the
    capacitance of one MiM unit at the same corner (AC at 1 MHz)."""
    return (HEAD.format(what=what, cmd=COMMAND) + header + leg_text + options + "\n"
            + "X1 a b ctl vss ds_rmos_leg\nVss vss 0 0\n"
            + f"Va a 0 {_number(vcm_v + dv_v / 2)}\nVb b 0 {_number(vcm_v - dv_v / 2)}\n"
            + f"Vc ctl 0 {_number(setting['vctrl_stop_v'])}\n"
            + f"XC1 t 0 {mim['device']} W={mim['unit_w_um']:g} L={mim['unit_l_um']:g} MF=1 m=1\n"
            + "Vt t 0 DC 0 AC 1\n"
            + ".control\nset numdgt=12\n"
            + f"dc Vc {_number(setting['vctrl_start_v'])} {_number(setting['vctrl_stop_v'])} "
              f"{_number(setting['vctrl_step_mv'] / 1000)}\n"
            + "wrdata sweep.txt v(ctl) i(Vb) v(x1.n1)\n"
            + "ac lin 1 1meg 1meg\nlet cunit = -imag(i(Vt))/(2*pi*1e6)\nwrdata cap.txt cunit\n"
            + ".endc\n.end\n")


def _pair_net(leg_text: str, vcm_v: float, vctrl_v: float, options: str) -> str:
    # vd drives both sides through ideal VCVS: inp = vcm + vd/2, inn = vcm - vd/2; each leg ends in
    # an ideal virtual ground (0 V source to vcm) whose current is measured.
    return (leg_text + options + "\n"
            + "Xp inp gp ctl vss ds_rmos_leg\nXn inn gn ctl vss ds_rmos_leg\nVss vss 0 0\n"
            + "Vgp gp vcm 0\nVgn gn vcm 0\n"
            + f"Vcm vcm 0 {_number(vcm_v)}\nEp inp vcm d 0 0.5\nEn inn vcm d 0 -0.5\n"
            + f"Vc ctl 0 {_number(vctrl_v)}\n")


def pair_tran_deck(header: str, leg_text: str, vcm_v: float, vctrl_v: float, drive: dict,
                   options: str, what: str) -> str:
    """The leg pair driven by a 2 kHz sine, settled, then a coherent fixed-step window."""
    f0, amp = drive["f0_hz"], drive["vd_pp_v"] / 2
    step = 1 / (f0 * drive["samples_per_period"])
    t0 = drive["settle_periods"] / f0
    t1 = t0 + drive["periods"] / f0
    return (HEAD.format(what=what, cmd=COMMAND) + header
            + _pair_net(leg_text, vcm_v, vctrl_v, options)
            + f"Vd d 0 SIN(0 {_number(amp)} {_number(f0)})\n"
            + ".control\nset numdgt=12\n"
            + f"tran {_number(step)} {_number(t1)} {_number(t0)} {_number(step)}\n"
            + "linearize i(Vgp) i(Vgn)\nwrdata pair.txt i(Vgp) i(Vgn)\n"
            + ".endc\n.end\n")


def pair_dc_deck(header: str, leg_text: str, vcm_v: float, vctrl_v: float, drive: dict, cheb: dict,
                 options: str, what: str) -> str:
    """The same pair swept in DC over the sine's range, for the Chebyshev cross-check."""
    amp = drive["vd_pp_v"] / 2
    step = 2 * amp / (cheb["points"] - 1)
    return (HEAD.format(what=what, cmd=COMMAND) + header
            + _pair_net(leg_text, vcm_v, vctrl_v, options)
            + "Vd d 0 0\n.control\nset numdgt=12\n"
            + f"dc Vd {_number(-amp)} {_number(amp + step / 2)} {_number(step)}\n"
            + "wrdata pairdc.txt v(d) i(Vgp) i(Vgn)\n.endc\n.end\n")


def ideal_leg(r_ohm: float, c3_per_v2: float = 0.0) -> str:
    """A kit-free leg for the runner's own checks: i = (v + c3 v^3)/R between a and b."""
    return (".subckt ds_rmos_leg a b vctrl vss\n"
            + f"B1 a b I = (v(a,b) + {_number(c3_per_v2)}*v(a,b)*v(a,b)*v(a,b))/{_number(r_ohm)}\n"
            + ".ends ds_rmos_leg\n")


# READING RUNS

@dataclass
class Sweep:
    vctrl_v: np.ndarray
    r_leg_ohm: np.ndarray
    r_poly_ohm: np.ndarray
    c_unit_f: float

    def at(self, vctrl_v: float) -> tuple[float, float]:
        j = int(np.argmin(np.abs(self.vctrl_v - vctrl_v)))
        if abs(self.vctrl_v[j] - vctrl_v) > 1e-6:
            raise StudyError(f"vctrl = {vctrl_v} V is not a point of the sweep")
        return float(self.r_leg_ohm[j]), float(self.r_poly_ohm[j])

    def poly_at(self, vctrl_v: float) -> float:
        """R_poly between sweep points (it barely moves with vctrl)."""
        return float(np.interp(vctrl_v, self.vctrl_v, self.r_poly_ohm))


def sweep_points(setting: dict) -> int:
    """The fixed count of the vctrl sweep; the range must hold a whole number of steps."""
    steps = (setting["vctrl_stop_v"] - setting["vctrl_start_v"]) / (setting["vctrl_step_mv"] / 1000)
    if abs(steps - round(steps)) > 1e-6 or round(steps) < 1:
        raise StudyError(f"[setting]: the vctrl sweep from {setting['vctrl_start_v']!r} to "
                         f"{setting['vctrl_stop_v']!r} V does not hold a whole number of "
                         f"{setting['vctrl_step_mv']!r} mV steps")
    return round(steps) + 1


SWEEP_TABLES = ("sweep.txt", "cap.txt")
PAIR_TABLES = ("pair.txt",)
PAIR_DC_TABLES = ("pairdc.txt",)


def clear_tables(run_dir: Path, names: tuple[str, ...]) -> None:
    """Deletes a run folder's old result tables, so that a run that writes none fails when read and an
    old table never passes for this run's."""
    for name in names:
        (Path(run_dir) / name).unlink(missing_ok=True)


def read_sweep(run_dir: Path, vcm_v: float, dv_v: float, points: int) -> Sweep:
    rows = np.array(spice.read_table(Path(run_dir) / "sweep.txt", 6))
    if rows.shape[0] != points:
        raise StudyError(f"{run_dir}: {rows.shape[0]} sweep points, expected {points}")
    if not np.all(np.isfinite(rows)):
        bad = int(np.argmax(~np.all(np.isfinite(rows), axis=1)))
        raise StudyError(f"{run_dir}/sweep.txt: row {bad + 1} holds nan or inf ({rows[bad].tolist()})")
    v, i, n1 = rows[:, 1], rows[:, 3], rows[:, 5]
    with np.errstate(divide="ignore"):
        r = np.where(i > 0, dv_v / i, np.inf)
        rp = np.where(i > 0, (vcm_v + dv_v / 2 - n1) / i, np.inf)
    cap = spice.read_table(Path(run_dir) / "cap.txt", 2)
    if len(cap) != 1 or not (math.isfinite(cap[0][1]) and cap[0][1] > 0):
        raise StudyError(f"{run_dir}: no MiM unit capacitance")
    return Sweep(v, r, rp, cap[0][1])


def read_pair(run_dir: Path, drive: dict) -> Spectrum:
    rows = np.array(spice.read_table(Path(run_dir) / "pair.txt", 4))
    y = coherent_window(rows[:, 0], rows[:, 1] - rows[:, 3], drive["f0_hz"], drive["periods"])
    return spectrum(y, drive["periods"], drive["hmax"], drive["residual_max_db"])


def read_pair_dc(run_dir: Path, drive: dict, cheb: dict) -> Spectrum:
    rows = np.array(spice.read_table(Path(run_dir) / "pairdc.txt", 6))
    if rows.shape[0] != cheb["points"]:
        raise StudyError(f"{run_dir}: {rows.shape[0]} DC points, expected {cheb['points']}")
    return chebyshev_harmonics(rows[:, 1], rows[:, 3] - rows[:, 5], drive["vd_pp_v"] / 2,
                               cheb["degree"], drive["hmax"])


# POLY TEMPERATURE COEFFICIENT

POLY_W_UM, POLY_L_UM = 0.35, 27.0  # any part: the TC does not depend on its size

def poly_tc(corner: pdk.Corner, kit: str = pdk.KIT) -> tuple[float, float, float]:
    """tc1, tc2 and tnom of res_xhigh_po's body at the corner's res level, from the kit's equations
    (pdk.hand_poly checks that its files still hold them). With the kit's combined models, which
    signoff and the project load, the body's r is an expression, and ngspice drops a model's tc1 and
    tc2 on such a resistor, so the simulated poly is flat over temperature. The kit's older ngspice
    library (libs.tech/ngspice) does move it."""
    try:
        hand = pdk.hand_poly(corner, POLY_W_UM, POLY_L_UM, kit)
    except pdk.PdkError as err:
        raise StudyError(f"poly TC at {corner.name}: {err}") from None
    return hand.tc1_body, pdk.BODY_TC2, pdk.TNOM_C


def poly_tc_factor(corner: pdk.Corner, kit: str = pdk.KIT) -> float:
    tc1, tc2, tnom = poly_tc(corner, kit)
    dt = corner.temp - tnom
    return 1 + tc1 * dt + tc2 * dt * dt


def with_poly_tc(leg_text: str, r_tc_ohm: float) -> str:
    """The leg with a linear series resistor that gives the poly its temperature change (study only)."""
    old = "\nXR1 a n1 "
    if leg_text.count(old) != 1:
        raise StudyError("leg netlist has no single poly device XR1 from a to n1")
    return leg_text.replace(old, f"\nRTC a atc {_number(r_tc_ohm)}\nXR1 atc n1 ")


# THE STUDY

@dataclass
class Study:
    cases: dict
    design: dict
    build: Path
    corners: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)  # (variant, corner, vcm, tc) -> Sweep
    pairs: dict = field(default_factory=dict)   # (variant, corner, vcm, tc, r_ohm) -> (vctrl, Spectrum)
    r_tc: dict = field(default_factory=dict)    # (variant, corner) -> series R of the poly's TC

    def leg_text(self, variant: str, corner: str, tc: bool) -> str:
        v = next(v for v in self.cases["variant"] if v["name"] == variant)
        text = schematic.rmos_leg(variant_leg(self.design["leg"], v))
        return with_poly_tc(text, self.r_tc[(variant, corner)]) if tc else text

    def _dir(self, kind: str, key: tuple, extra: str = "") -> Path:
        variant, corner, vcm, tc = key[:4]
        return self.build / kind / (f"{variant}__{corner}__vcm{vcm * 1000:.0f}mv"
                                    f"{'__polytc' if tc else ''}{extra}")

    def run_sweeps(self, keys: list[tuple]) -> None:
        keys = list(dict.fromkeys(keys))
        base = [k for k in keys if not k[3]] + [(k[0], k[1], k[2], False) for k in keys if k[3]]
        self._sweep_batch(base)
        for variant, corner, vcm, tc in keys:
            if tc and (variant, corner) not in self.r_tc:
                # the poly's R barely moves with vcm or vctrl: one value a variant and corner
                r_poly = self.sweeps[(variant, corner, vcm, False)].at(self.cases["setting"]["vctrl_reach_v"])[1]
                self.r_tc[(variant, corner)] = r_poly * (poly_tc_factor(self.corners[corner]) - 1)
        self._sweep_batch([k for k in keys if k[3]])

    def _sweep_batch(self, keys: list[tuple]) -> None:
        dv_v = self.design["leg_char"]["dv_mv"] / 1000
        todo = [k for k in dict.fromkeys(keys) if k not in self.sweeps]
        jobs, labels = [], []
        for key in todo:
            variant, corner, vcm, tc = key
            what = f"R_leg(vctrl) of {variant} at {corner}, vcm {vcm:g} V" + (", poly TC applied" if tc else "")
            labels.append(f"study sweep {variant} {corner} vcm {vcm:g} V" + (" poly TC" if tc else ""))
            deck = sweep_deck(pdk.corner_header(self.corners[corner]), self.leg_text(variant, corner, tc),
                              self.design["mim"], vcm, dv_v, self.cases["setting"], self.cases["sim"]["options"],
                              what)
            run_dir = self._dir("sweep", key)
            clear_tables(run_dir, SWEEP_TABLES)
            jobs.append((deck, run_dir, "sweep"))
        points = sweep_points(self.cases["setting"])
        reach_v = self.cases["setting"]["vctrl_reach_v"]

        def figure(label: str) -> str:
            k = labels.index(label)
            r_leg, _ = read_sweep(jobs[k][1], todo[k][2], dv_v, points).at(reach_v)
            return f"R_leg {r_leg / 1e3:.1f} kOhm at vctrl {reach_v:g} V"

        if jobs:
            spice.run_many(jobs, workers=WORKERS, finished=progress.Batch(labels, figure).finished)
        for key, (_, run_dir, _) in zip(todo, jobs):
            self.sweeps[key] = read_sweep(run_dir, key[2], dv_v, points)

    def run_pairs(self, keys: list[tuple]) -> None:
        keys = list(dict.fromkeys(keys))
        self.run_sweeps([k[:4] for k in keys])
        drive, options = self.cases["drive"], self.cases["sim"]["options"]
        todo = [k for k in keys if k not in self.pairs]
        jobs, vctrl_settings, labels = [], [], []
        for key in todo:
            variant, corner, vcm, tc, r_ohm = key
            sweep = self.sweeps[key[:4]]
            vctrl = round(setting_for(sweep.vctrl_v, sweep.r_leg_ohm, r_ohm), 5)
            what = (f"THD of the {variant} leg pair at {corner}, R_leg {r_ohm:.6g} ohm, vctrl {vctrl:g} V"
                    + (", poly TC applied" if tc else ""))
            labels.append(f"study pair {variant} {corner} vcm {vcm:g} V R_leg {r_ohm / 1e3:.0f} kOhm"
                          + (" poly TC" if tc else ""))
            deck = pair_tran_deck(pdk.corner_header(self.corners[corner]), self.leg_text(variant, corner, tc),
                                  vcm, vctrl, drive, options, what)
            run_dir = self._dir("pair", key, f"__r{r_ohm / 1e3:.0f}k")
            clear_tables(run_dir, PAIR_TABLES)
            jobs.append((deck, run_dir, "pair"))
            vctrl_settings.append(vctrl)

        def figure(label: str) -> str:
            k = labels.index(label)
            return f"THD {read_pair(jobs[k][1], drive).thd_db:.2f} dB at vctrl {vctrl_settings[k]:g} V"

        if jobs:
            spice.run_many(jobs, workers=WORKERS, finished=progress.Batch(labels, figure).finished)
        for key, vctrl, (_, run_dir, _) in zip(todo, vctrl_settings, jobs):
            self.pairs[key] = (vctrl, read_pair(run_dir, drive))

    def run_checks(self, vctrl_v: float, vcm_v: float, r_ohm: float) -> tuple[Spectrum, Spectrum]:
        """The design leg pair at tt swept in DC for the Chebyshev method, and the transient bench with
        ideal legs for the numeric floor."""
        drive, options, cheb = self.cases["drive"], self.cases["sim"]["options"], self.cases["cheb"]
        dc_dir, floor_dir = self.build / "check" / "k2_l10__tt__dc", self.build / "check" / "ideal_r__tran"
        jobs = [(pair_dc_deck(pdk.corner_header(self.corners["tt"]), self.leg_text("k2_l10", "tt", False), vcm_v,
                              vctrl_v, drive, cheb, options, "DC sweep of the k2_l10 pair at tt (Chebyshev check)"),
                 dc_dir, "pairdc"),
                (pair_tran_deck("", ideal_leg(r_ohm), vcm_v, 1.0, drive, options,
                                "numeric floor: ideal 1 MOhm leg pair"), floor_dir, "pair")]
        clear_tables(dc_dir, PAIR_DC_TABLES)
        clear_tables(floor_dir, PAIR_TABLES)
        labels = ["study check k2_l10 tt DC sweep", "study check numeric floor"]

        def figure(label: str) -> str:
            found = read_pair_dc(dc_dir, drive, cheb) if label == labels[0] else read_pair(floor_dir, drive)
            return f"THD {found.thd_db:.2f} dB"

        spice.run_many(jobs, workers=WORKERS, finished=progress.Batch(labels, figure).finished)
        return read_pair_dc(dc_dir, drive, cheb), read_pair(floor_dir, drive)


def _sp_row(sp: Spectrum, drive: dict, limit: float) -> dict:
    n, lvl = sp.worst_harmonic()
    return {"thd_db": sp.thd_db, "hd_db": sp.hd_db, "worst_harmonic": n, "worst_db": lvl,
            "residual_db": sp.residual_db, "r_large_ohm": drive["vd_pp_v"] / 2 / sp.fundamental,
            "passes": judge_thd(sp.thd_db, limit)}


def run_study(build: Path = BUILD, cases_path: Path = CASES) -> dict:
    cases = load_cases(cases_path)
    design = design_mod.load()
    inputs = design_inputs(design)
    the_study = Study(cases, design, Path(build))
    the_study.corners = all_corners()
    check_corners(cases, the_study.corners)
    for variant in cases["variant"]:
        variant_leg(design["leg"], variant)
    limit, fc_hi_limit = thd_limit_db(), spec_limit("fc_hi", "min")
    setting, drive = cases["setting"], cases["drive"]
    vcm0, fc_khz = inputs["vcm_v"], inputs["fc_khz"]
    r_set = float(setting["r_leg_ohm"])
    v_top = float(setting["vctrl_reach_v"])
    names = [v["name"] for v in cases["variant"]]
    vcm_of = {v["name"]: float(v.get("vcm_v", vcm0)) for v in cases["variant"]}
    case1, case2, case4 = cases["case1"], cases["case2"], cases["case4"]
    both = (False, True)

    # sweeps first (they give the settings and the reach), then the pairs
    the_study.run_sweeps([(n, c, vcm_of[n], tc) for n in names for c in case1["corners"] + case1["reach_corners"]
                          for tc in both]
                         + [("k2_l10", c, vcm0, tc) for c in case2["reach_corners"] + case2["thd_corners"] + ["tt"]
                            for tc in both]
                         + [("k2_l10", c, v, tc) for c in case4["corners"] for v in case4["vcm_v"] for tc in both])
    c_tt = the_study.sweeps[("k2_l10", "tt", vcm0, False)].c_unit_f

    def r10k(corner: str) -> float:
        # the corner's 10 kHz setting if tt's sits at r_set: the same R*C as tt
        return r_set if corner == "tt" else r_set * c_tt / the_study.sweeps[("k2_l10", corner, vcm0, False)].c_unit_f

    the_study.run_pairs([(n, c, vcm_of[n], tc, r_set) for n in names for c in case1["corners"] for tc in both]
                        + [("k2_l10", c, vcm0, tc, r) for c in case2["thd_corners"] for tc in both
                           for r in dict.fromkeys((r_set, r10k(c)))])

    # second method and numeric floor, design leg at tt
    vctrl_tt = the_study.pairs[("k2_l10", "tt", vcm0, False, r_set)][0]
    cheb, floor = the_study.run_checks(vctrl_tt, vcm0, r_set)

    leg = design["leg"]
    out = {"date": datetime.datetime.now(datetime.timezone.utc).date().isoformat(),
           "command": COMMAND, "thd_limit_db": limit, "fc_hi_limit_khz": fc_hi_limit, "vcm_v": vcm0,
           "r_set_ohm": r_set, "dv_mv": inputs["dv_mv"], "vctrl_step_mv": setting["vctrl_step_mv"],
           "vctrl_reach_v": v_top, "fc_khz": fc_khz, "c_unit_tt_f": c_tt, "drive": drive,
           "leg": {key: leg[key] for key in ("poly_device", "poly_l_um", "k", "mos_device", "mos_w_um", "mos_l_um")},
           "poly_tc": {}, "case1": [], "equivalence": [], "case2_reach": [], "case2_thd": [], "case4": [],
           "checks": {}}
    for c in dict.fromkeys(case1["corners"] + case1["reach_corners"] + case2["reach_corners"] + case4["corners"]):
        tc1, tc2, tnom = poly_tc(the_study.corners[c])
        out["poly_tc"][c] = {"tc1_per_k": tc1, "tc2_per_k2": tc2, "tnom_c": tnom,
                             "temp_c": the_study.corners[c].temp, "factor": poly_tc_factor(the_study.corners[c])}

    def reach(variant: str, corner: str, vcm: float, tc: bool) -> dict:
        sweep = the_study.sweeps[(variant, corner, vcm, tc)]
        r, rp = sweep.at(v_top)
        if not (math.isfinite(r) and r > 0):
            raise StudyError(f"{variant} at {corner}, vcm {vcm:g} V: no leg current at vctrl {v_top:g} V, "
                             f"so no reach figure")
        rel = (r_set * c_tt) / (r * sweep.c_unit_f)
        return {"corner": corner, "poly_tc": tc, "r_leg_ohm": r, "r_poly_ohm": rp, "r_mos_ohm": r - rp,
                "c_unit_f": sweep.c_unit_f, "fc_hi_rel": rel, "fc_hi_khz": fc_khz * rel}

    def thd(variant: str, corner: str, vcm: float, tc: bool, r_ohm: float) -> dict:
        vctrl, sp = the_study.pairs[(variant, corner, vcm, tc, r_ohm)]
        share = the_study.sweeps[(variant, corner, vcm, tc)].poly_at(vctrl) / r_ohm
        return dict(_sp_row(sp, drive, limit), vctrl_v=vctrl, poly_share=share, r_set_ohm=r_ohm)

    for v in cases["variant"]:
        n = v["name"]
        variant = variant_leg(leg, v)
        vcm = vcm_of[n]
        out["case1"].append({
            "name": n, "about": v["about"], "poly_device": variant["poly_device"], "k": variant["k"],
            "mos_device": variant["mos_device"], "mos_w_um": variant["mos_w_um"], "mos_l_um": variant["mos_l_um"],
            "poly_l_um": variant["poly_l_um"], "vcm_v": vcm,
            "thd": {c: thd(n, c, vcm, False, r_set) for c in case1["corners"]},
            "thd_tc": {c: thd(n, c, vcm, True, r_set) for c in case1["corners"]},
            "reach": {c: reach(n, c, vcm, False) for c in case1["reach_corners"]},
            "reach_tc": {c: reach(n, c, vcm, True) for c in case1["reach_corners"]}})
        row = out["case1"][-1]
        for key in ("thd", "thd_tc"):
            c = worst(list(row[key]), lambda c: row[key][c]["thd_db"])
            row[f"worst_{key}"] = {"corner": c, "thd_db": row[key][c]["thd_db"]}
    for pair in cases["equivalence"]:
        a, b = (the_study.sweeps[(x, "tt", vcm_of[x], False)] for x in (pair["a"], pair["b"]))
        on = (a.r_leg_ohm < 10 * r_set) & (b.r_leg_ohm < 10 * r_set)
        if not np.any(on):
            raise StudyError(f"{pair['a']} and {pair['b']} are never both below {10 * r_set:g} ohm at tt")
        deviation = np.abs(a.r_leg_ohm[on] / b.r_leg_ohm[on] - 1)
        va, vb = (the_study.pairs[(x, "tt", vcm_of[x], False, r_set)][0] for x in (pair["a"], pair["b"]))
        out["equivalence"].append({"a": pair["a"], "b": pair["b"], "max_dr_rel": float(deviation.max()),
                                   "vctrl_from_v": float(a.vctrl_v[on].min()),
                                   "dr_rel_top": float(a.at(v_top)[0] / b.at(v_top)[0] - 1),
                                   "dvctrl_1meg_mv": (va - vb) * 1000})
    out["case2_reach"] = [{"kit": reach("k2_l10", c, vcm0, False), "tc": reach("k2_l10", c, vcm0, True)}
                          for c in case2["reach_corners"]]
    for c in case2["thd_corners"]:
        out["case2_thd"].append({"corner": c, "temp_c": the_study.corners[c].temp, "r_10k_ohm": r10k(c),
                                 "at_1meg": thd("k2_l10", c, vcm0, False, r_set),
                                 "at_1meg_tc": thd("k2_l10", c, vcm0, True, r_set),
                                 "at_10k": thd("k2_l10", c, vcm0, False, r10k(c)),
                                 "at_10k_tc": thd("k2_l10", c, vcm0, True, r10k(c))})
    for c in case4["corners"]:
        for tc in both:
            base = reach("k2_l10", c, case4["vcm_v"][0], tc)
            for vcm in case4["vcm_v"]:
                r = dict(reach("k2_l10", c, vcm, tc), vcm_v=vcm)
                r["fc_change_rel"] = base["r_leg_ohm"] / r["r_leg_ohm"] - 1
                out["case4"].append(r)
    tran = the_study.pairs[("k2_l10", "tt", vcm0, False, r_set)][1]
    out["checks"] = {"cheb": _sp_row(cheb, drive, limit), "tran": _sp_row(tran, drive, limit),
                     "floor": _sp_row(floor, drive, limit), "vctrl_v": vctrl_tt}
    for key in ("at_1meg", "at_1meg_tc", "at_10k", "at_10k_tc"):
        out["checks"][f"worst_{key}"] = worst(out["case2_thd"], lambda r: r[key]["thd_db"])["corner"]
    return out


# DOCUMENT

def _kohm(x: float) -> str:
    return f"{x / 1e3:.1f}"


def _decibel(x: float) -> str:
    return "below -200" if x == -math.inf or x < -200 else f"{x:.1f}"


def _device(name: str) -> str:
    return name.removeprefix("sky130_fd_pr__")


def summary(results: dict) -> list[str]:
    """The results paragraph of the document, every figure read from the results."""
    limit, case1, checks = results["thd_limit_db"], results["case1"], results["checks"]
    case1_corners = list(case1[0]["thd"])
    thd_at = {x["corner"]: x for x in results["case2_thd"]}
    worst_kit, worst_tc = thd_at[checks["worst_at_1meg"]], thd_at[checks["worst_at_1meg_tc"]]
    found = [f"- The design leg pair gives a THD of {_decibel(thd_at['tt']['at_1meg']['thd_db'])} dB at tt and "
             f"{_decibel(worst_kit['at_1meg']['thd_db'])} dB at its worst corner, {worst_kit['corner']}, against the "
             f"specification's limit of {limit:g} dB. With the poly TC estimate its worst is "
             f"{_decibel(worst_tc['at_1meg_tc']['thd_db'])} dB at {worst_tc['corner']} (Tables 1 and 6)."]

    passing = [r["name"] for r in case1 if all(r["thd"][c]["passes"] for c in case1_corners)]
    best = worst(case1, lambda r: -r["worst_thd"]["thd_db"])
    slowest = worst(list(best["reach"].values()), lambda x: -x["fc_hi_khz"])
    if passing:
        found.append(f"- {', '.join(passing)} meet the limit at every case-1 corner ({', '.join(case1_corners)}).")
    else:
        found.append(f"- No variant meets the limit at every case-1 corner ({', '.join(case1_corners)}).")
    found[-1] += (f" The best at its worst corner is {best['name']} ({best['about']}), with "
                  f"{_decibel(best['worst_thd']['thd_db'])} dB at {best['worst_thd']['corner']}, and its fc_hi "
                  f"estimate falls to {slowest['fc_hi_khz']:.2f} kHz at {slowest['corner']} (Table 2).")

    reach = [x["kit"] for x in results["case2_reach"]]
    reach_tc = [x["tc"] for x in results["case2_reach"]]
    slow, slow_tc = (worst(rows, lambda x: -x["fc_hi_khz"]) for rows in (reach, reach_tc))
    tt = next(x for x in reach if x["corner"] == "tt")
    found.append(f"- At vctrl {results['vctrl_reach_v']:g} V the design leg's fc_hi estimate is "
                 f"{tt['fc_hi_khz']:.2f} kHz "
                 f"at tt and {slow['fc_hi_khz']:.2f} kHz at its slowest corner, {slow['corner']} "
                 f"({slow_tc['fc_hi_khz']:.2f} kHz at {slow_tc['corner']} with the poly TC estimate). The "
                 f"specification's fc_hi row needs at least {results['fc_hi_limit_khz']:g} kHz (Table 5).")

    for e in results["equivalence"]:
        found.append(f"- {e['a']} and {e['b']} have the same total MOS length. Their R_leg differs by at most "
                     f"{e['max_dr_rel'] * 100:.2f} % where both are below 10 MOhm and by "
                     f"{e['dr_rel_top'] * 100:+.2f} % "
                     f"at {results['vctrl_reach_v']:g} V, and their 1 MOhm settings are {e['dvctrl_1meg_mv']:+.1f} mV "
                     f"apart (Table 3).")

    base_vcm = results["case4"][0]["vcm_v"]
    moved = [x for x in results["case4"] if not x["poly_tc"] and x["vcm_v"] != base_vcm]
    for vcm in dict.fromkeys(x["vcm_v"] for x in moved):
        changes = [f"{x['fc_change_rel'] * 100:+.1f} % at {x['corner']}" for x in moved if x["vcm_v"] == vcm]
        found.append(f"- Moving vcm from {base_vcm:g} to {vcm:g} V changes fc_hi at vctrl "
                     f"{results['vctrl_reach_v']:g} V "
                     f"by {' and '.join(changes)}, poly as simulated (Table 7).")

    found.append(f"- The transient FFT gives {_decibel(checks['tran']['thd_db'])} dB for the design leg pair at tt, "
                 f"and a Chebyshev fit to a DC sweep of the same pair gives {_decibel(checks['cheb']['thd_db'])} dB. "
                 f"Ideal linear legs give a floor of {_decibel(checks['floor']['thd_db'])} dB (Table 4).")
    return found


def render(results: dict) -> str:
    date, command, drive = results["date"], f"`{results['command']}`", results["drive"]
    amp_v = drive["vd_pp_v"] / 2
    case1, leg = results["case1"], results["leg"]
    case1_corners = list(case1[0]["thd"])
    thd_corners = [c for c in case1_corners if c != "tt"]
    reach_corners = [c for c in case1[0]["reach"] if c != "tt"]

    def made(corners) -> str:
        return (f"Made by {command} on {date} at corners {', '.join(dict.fromkeys(corners))}, with "
                f"schematic-level legs.")

    lines = ["# Second review of the plan: simulations of the tuning leg", "",
             f"We simulated the tuning leg of designs/filter/design.toml and {len(case1) - 1} variants of it, each as "
             f"a leg pair into an ideal virtual ground at its own {results['r_set_ohm'] / 1e6:g} MOhm setting. "
             f"The design "
             f"leg (k2_l10) is one {_device(leg['poly_device'])} of L {leg['poly_l_um']:g} um in series with "
             f"{leg['k']} {_device(leg['mos_device'])} of W {leg['mos_w_um']:g} um and L {leg['mos_l_um']:g} um, with "
             f"its MOS end at vcm {results['vcm_v']:g} V. Every figure is of one element at schematic level, from "
             f"{command} on {date} with the inputs of tests/cases/study_second_review.toml. The verdicts on the "
             f"review's cases are in docs/review.md.", "",
             "## Results", ""]
    lines += summary(results)
    lines += ["", "The HD3 and HD5 of every variant at every case-1 corner are in Table 8.", ""]

    lines += ["## Table 1. Case 1: THD of the leg pair at tt, each leg at its own 1 MOhm setting", "",
              made(["tt"]) + " Poly share is R_poly / R_leg at the setting, and R_ls is the large-signal R from the "
              "fundamental. Harmonics are in dB against the fundamental.", "",
              "| variant | leg | vcm (V) | poly L (um) | vctrl (V) | poly share | R_ls (kOhm) | HD2 | HD3 | HD5 "
              "| HD7 | HD9 | THD (dB) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in case1:
        t = r["thd"]["tt"]
        h = t["hd_db"]
        lines.append(f"| {r['name']} | {r['about']} | {r['vcm_v']:g} | {r['poly_l_um']:g} | {t['vctrl_v']:.4f} | "
                     f"{t['poly_share']:.3f} | {_kohm(t['r_large_ohm'])} | {_decibel(h[2])} | {_decibel(h[3])} | "
                     f"{_decibel(h[5])} | {_decibel(h[7])} | {_decibel(h[9])} | {_decibel(t['thd_db'])} |")

    head = ["variant"]
    for c in thd_corners:
        head += [f"THD {c} (dB)", f"THD {c}, poly TC (dB)"]
    head += ["worst THD (dB)", "worst THD, poly TC (dB)", "R_leg(1.8 V) tt (kOhm)", "fc_hi tt (kHz)"]
    for c in reach_corners:
        head += [f"fc_hi {c} (kHz)", f"fc_hi {c}, poly TC (kHz)"]
    lines += ["", f"## Table 2. Case 1: the variants at {', '.join(thd_corners)} and their tuning reach", "",
              made(thd_corners + ["tt"] + reach_corners) + " THD is taken at each corner's own 1 MOhm setting, and "
              "the worst is over tt and these corners. The fc_hi estimate comes from R_leg at vctrl = 1.8 V.", "",
              "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in case1:
        cells = [r["name"]]
        for c in thd_corners:
            cells += [_decibel(r["thd"][c]["thd_db"]), _decibel(r["thd_tc"][c]["thd_db"])]
        cells += [f"{_decibel(r[k]['thd_db'])} ({r[k]['corner']})" for k in ("worst_thd", "worst_thd_tc")]
        cells += [_kohm(r["reach"]["tt"]["r_leg_ohm"]), f"{r['reach']['tt']['fc_hi_khz']:.2f}"]
        for c in reach_corners:
            cells += [f"{r['reach'][c]['fc_hi_khz']:.2f}", f"{r['reach_tc'][c]['fc_hi_khz']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Table 3. Case 1: R(vctrl) of equal total length and different k", "",
              made(["tt"]) + " The table gives the largest relative difference of R_leg over the sweep where both "
              "legs are below 10 MOhm, the difference at 1.8 V and the difference of the 1 MOhm settings.", "",
              "| a | b | from vctrl (V) | max abs(R_a/R_b - 1) | R_a/R_b - 1 at 1.8 V "
              "| vctrl_a - vctrl_b at 1 MOhm (mV) |",
              "|---|---|---|---|---|---|"]
    for e in results["equivalence"]:
        lines.append(f"| {e['a']} | {e['b']} | {e['vctrl_from_v']:.3f} | {e['max_dr_rel'] * 100:.2f} % | "
                     f"{e['dr_rel_top'] * 100:+.2f} % | {e['dvctrl_1meg_mv']:+.1f} |")

    checks = results["checks"]
    lines += ["", "## Table 4. Checks of the THD bench: a second method and the numeric floor", "",
              made(["tt"]) + f" The design leg pair k2_l10 is set to vctrl = {checks['vctrl_v']:.4f} V. The "
              "transient FFT is compared with a DC sweep of the same pair fitted with a Chebyshev series, where "
              "coefficient n of a memoryless leg is harmonic n. The floor is the transient bench with ideal linear "
              "1 MOhm legs, without the kit.", "",
              "| method | R_ls (kOhm) | HD3 | HD5 | HD7 | THD (dB) | off-bin residual (dB) |",
              "|---|---|---|---|---|---|---|"]
    for name, key in (("transient, FFT", "tran"), ("DC sweep, Chebyshev", "cheb"), ("ideal legs, FFT", "floor")):
        x = checks[key]
        lines.append(f"| {name} | {_kohm(x['r_large_ohm'])} | {_decibel(x['hd_db'][3])} | {_decibel(x['hd_db'][5])} | "
                     f"{_decibel(x['hd_db'][7])} | {_decibel(x['thd_db'])} | {_decibel(x['residual_db'])} |")

    lines += ["", "## Table 5. Case 2: R_leg of the design leg at vctrl = 1.8 V and the reach estimate", "",
              made([x["kit"]["corner"] for x in results["case2_reach"]]) + " The poly and MOS parts are split at the "
              "node between them. C is one MiM unit of design.toml (cap_mim_m3_1) at the corner's cap level.", "",
              "| corner | R_leg (kOhm) | R_poly (kOhm) | R_mos (kOhm) | C unit (pF) | C / C_tt | fc_hi (kHz) | "
              "R_poly, poly TC (kOhm) | R_leg, poly TC (kOhm) | fc_hi, poly TC (kHz) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for x in results["case2_reach"]:
        kit, tc = x["kit"], x["tc"]
        lines.append(f"| {kit['corner']} | {_kohm(kit['r_leg_ohm'])} | {_kohm(kit['r_poly_ohm'])} | "
                     f"{_kohm(kit['r_mos_ohm'])} | {kit['c_unit_f'] * 1e12:.4f} | "
                     f"{kit['c_unit_f'] / results['c_unit_tt_f']:.4f} | {kit['fc_hi_khz']:.2f} | "
                     f"{_kohm(tc['r_poly_ohm'])} | {_kohm(tc['r_leg_ohm'])} | {tc['fc_hi_khz']:.2f} |")

    lines += ["", "## Table 6. Case 2: THD of the design leg pair at every corner", "",
              made([x["corner"] for x in results["case2_thd"]]) + " THD is taken at the corner's own 1 MOhm setting, "
              "and at its 10 kHz setting if tt's is 1 MOhm (R = 1 MOhm x C_tt / C). The worst corner is "
              f"{checks['worst_at_1meg']} at 1 MOhm, {checks['worst_at_1meg_tc']} at 1 MOhm with poly TC, "
              f"{checks['worst_at_10k']} at the 10 kHz setting and {checks['worst_at_10k_tc']} there with poly TC.", "",
              "| corner | temp (C) | vctrl at 1 MOhm (V) | HD3 | THD at 1 MOhm (dB) | THD at 1 MOhm, poly TC (dB) | "
              "R at 10 kHz setting (kOhm) | THD there (dB) | THD there, poly TC (dB) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for x in results["case2_thd"]:
        a = x["at_1meg"]
        lines.append(f"| {x['corner']} | {x['temp_c']:g} | {a['vctrl_v']:.4f} | {_decibel(a['hd_db'][3])} | "
                     f"{_decibel(a['thd_db'])} | {_decibel(x['at_1meg_tc']['thd_db'])} | {_kohm(x['r_10k_ohm'])} | "
                     f"{_decibel(x['at_10k']['thd_db'])} | {_decibel(x['at_10k_tc']['thd_db'])} |")

    base_vcm = results["case4"][0]["vcm_v"]
    lines += ["", "## Table 7. Case 4: R_leg of the design leg at vctrl = 1.8 V against vcm", "",
              made([x["corner"] for x in results["case4"]]) + f" The fc change is fc(vcm) / fc({base_vcm:g} V) - 1 at "
              "vctrl = 1.8 V with the same C.", "",
              "| corner | poly TC | vcm (V) | R_leg (kOhm) | R_poly (kOhm) | R_mos (kOhm) | fc change | fc_hi (kHz) |",
              "|---|---|---|---|---|---|---|---|"]
    for x in results["case4"]:
        lines.append(f"| {x['corner']} | {'applied' if x['poly_tc'] else 'as simulated'} | {x['vcm_v']:g} | "
                     f"{_kohm(x['r_leg_ohm'])} | {_kohm(x['r_poly_ohm'])} | {_kohm(x['r_mos_ohm'])} | "
                     f"{x['fc_change_rel'] * 100:+.1f} % | {x['fc_hi_khz']:.2f} |")

    head = ["variant"]
    for c in case1_corners:
        head += [f"HD3 {c}", f"HD5 {c}"]
    lines += ["", "## Table 8. Case 1: HD3 and HD5 of every variant at every corner", "",
              made(case1_corners) + " Each leg is at the corner's own 1 MOhm setting with the poly as simulated. "
              "Harmonics are in dB against the fundamental.", "",
              "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in case1:
        cells = [r["name"]]
        for c in case1_corners:
            cells += [_decibel(r["thd"][c]["hd_db"][3]), _decibel(r["thd"][c]["hd_db"][5])]
        lines.append("| " + " | ".join(cells) + " |")

    factors = results["poly_tc"]
    lines += ["", "## Method", "",
              f"Each leg runs from vcm + vd/2 or vcm - vd/2 into an ideal virtual ground at vcm, a 0 V source whose "
              f"current is measured. vcm is {results['vcm_v']:g} V unless a row says otherwise. One sine source "
              f"drives vd "
              f"through two ideal VCVS at {amp_v:g} V peak and {drive['f0_hz'] / 1e3:g} kHz, which is "
              f"{drive['vd_pp_v']:g} Vpp differential across the legs and {amp_v / 2:g} V peak a side. The run "
              f"settles for {drive['settle_periods']} periods and then samples {drive['periods']} periods at "
              f"{drive['samples_per_period']} fixed steps a period, so the window is coherent. The FFT of the "
              f"differential current gives harmonics 2 to {drive['hmax']} against the fundamental. The "
              f"specification's THD limit is {results['thd_limit_db']:g} dB (row thd).", "",
              f"Each leg is set to the vctrl where its small-signal R_leg ({results['dv_mv']:g} mV centred on vcm) is "
              f"{results['r_set_ohm'] / 1e6:g} MOhm, read log-linearly from a {results['vctrl_step_mv']:g} mV "
              "vctrl sweep.", "",
              "With the kit's combined models (libs.tech/combined/sky130.lib.spice), which signoff and the project "
              "load, the res_xhigh_po body is a resistor whose r is an expression. ngspice applies no model tc1 or "
              "tc2 to such a resistor, so the simulated poly is flat over temperature. The kit's older ngspice "
              "library (libs.tech/ngspice) does move it, by +11.0 % at -40 C and -7.6 % at 85 C for the same device "
              "according to the design review (DR16). The \"poly TC\" columns therefore add a linear series resistor "
              "to each leg, which gives the poly the kit's own tc1 and tc2 at the corner's temperature. This is an "
              "estimate of the study, and its factors on R_poly are given below.", "",
              f"Read from the kit's files by {command} on {date} for corners {', '.join(factors)}.", "",
              "| corner | temp (C) | tc1 (1/K) | tc2 (1/K2) | tnom (C) | R_poly factor |",
              "|---|---|---|---|---|---|"]
    for c, x in factors.items():
        lines.append(f"| {c} | {x['temp_c']:g} | {x['tc1_per_k']:.4g} | {x['tc2_per_k2']:.3g} | {x['tnom_c']:g} | "
                     f"{x['factor']:.4f} |")
    lines += ["",
              f"The fc_hi estimate is {results['fc_khz']:g} kHz x (1 MOhm x C_tt) / "
              f"(R_leg({results['vctrl_reach_v']:g} V) x C), "
              "where C is one MiM unit of design.toml at the corner's cap level. It is the reach if tt's 10 kHz "
              f"setting sits at R_leg = 1 MOhm. The specification's fc_hi row needs at least "
              f"{results['fc_hi_limit_khz']:g} kHz."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m designsizer.studies.study",
                                     description="Leg-pair simulations of the second review's cases 1, 2 and 4.")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    try:
        results = run_study(Path(args.build))
        text = render(results)
    except (StudyError, spice.SpiceError, pdk.PdkError, design_mod.DesignError) as err:
        print(f"study: FAIL: {err}", file=sys.stderr)
        return 1
    Path(args.build).mkdir(parents=True, exist_ok=True)
    (Path(args.build) / "results.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
    print(f"wrote {Path(args.build) / 'results.json'}")
    print(f"{'wrote' if publish.write_doc(Path(args.doc), text) else 'unchanged'} {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
