"""Second review of the plan: the shortest simulations of its cases 1, 2 and 4, and the THD post-processing.

Run as `python3 -m designsizer.study`. It reads tests/cases/study_second_review.toml (fixed counts and
leg variants) and designs/filter/design.toml (the base leg), writes one ngspice run folder a deck
under build/study/, the figures to build/study/results.json and the tables to
docs/study_second_review.md. Schematic-level legs: the kit's devices straight from the model library.

The THD routine is the project's bench post-processing (tests/test_study.py): coherent sampling of an
integer number of periods, FFT, harmonics 2 to hmax against the fundamental; input that is not
coherent, garbled, empty or too short raises StudyError, never a number.
"""

from __future__ import annotations

import argparse
import datetime
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT
from . import design as design_mod
from . import pdk, schematic, spice

CASES = ROOT / "tests" / "cases" / "study_second_review.toml"
BUILD = ROOT / "build" / "study"
DOC = ROOT / "docs" / "study_second_review.md"
COMMAND = "python3 -m designsizer.study"
WORKERS = 3  # the machine is shared: at most 3 ngspice runs at once


class StudyError(ValueError):
    """Samples, settings or results that cannot give a figure."""


# ---------------------------------------------------------------- THD post-processing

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


def thd_limit_db(limits: Path = pdk.LIMITS) -> float:
    """The specification's THD limit (row thd, max) from the project's copy of the locked file."""
    with open(limits, "rb") as fh:
        data = tomllib.load(fh)
    rows = [s for s in data.get("spec", []) if s.get("name") == "thd"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise StudyError(f"{limits} has no single thd row with a max")
    return float(rows[0]["max"])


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


# ---------------------------------------------------------------- inputs

def load_cases(path: Path = CASES) -> dict:
    data = design_mod.read_toml(path, "study input", StudyError)
    d = data.get("drive", {})
    for key in ("settle_periods", "periods", "samples_per_period", "hmax"):
        if not isinstance(d.get(key), int) or isinstance(d.get(key), bool) or d[key] < 1:
            raise StudyError(f"[drive].{key} must be a positive integer (a fixed count)")
    names = [v.get("name") for v in data.get("variant", [])]
    if not names or len(set(names)) != len(names) or names[0] != "k2_l10":
        raise StudyError("variants must be named, unique, and start with the design leg k2_l10")
    for eq in data.get("equivalence", []):
        if eq.get("a") not in names or eq.get("b") not in names:
            raise StudyError(f"equivalence {eq} names an unknown variant")
    return data


def variant_leg(base: dict, variant: dict) -> dict:
    leg = dict(base)
    for key in ("k", "mos_l_um", "mos_w_um", "poly_l_um", "mos_device"):  # vcm_v is the bench's
        if key in variant:
            leg[key] = variant[key]
    design_mod.check_leg(leg)
    return leg


def all_corners(design: dict) -> dict[str, pdk.Corner]:
    found = pdk.corners() + pdk.extra_corners(design["leg_char"].get("extra_corners", []))
    return {c.name: c for c in found}


# ---------------------------------------------------------------- decks

HEAD = "* designsizer study: {what}\n* Generated by designsizer/study.py ({cmd}).\n"


def _g(x: float) -> str:
    return f"{x:.10g}"


def sweep_deck(header: str, leg_text: str, mim: dict, vcm_v: float, dv_v: float, s: dict,
               options: str, what: str) -> str:
    """R_leg(vctrl) of one leg, dv centred on vcm, with the inner node between poly and MOS; and the
    capacitance of one MiM unit at the same corner (AC at 1 MHz)."""
    return (HEAD.format(what=what, cmd=COMMAND) + header + leg_text + options + "\n"
            + "X1 a b ctl vss ds_rmos_leg\nVss vss 0 0\n"
            + f"Va a 0 {_g(vcm_v + dv_v / 2)}\nVb b 0 {_g(vcm_v - dv_v / 2)}\n"
            + f"Vc ctl 0 {_g(s['vctrl_stop_v'])}\n"
            + f"XC1 t 0 {mim['device']} W={mim['unit_w_um']:g} L={mim['unit_l_um']:g} MF=1 m=1\n"
            + "Vt t 0 DC 0 AC 1\n"
            + ".control\nset numdgt=12\n"
            + f"dc Vc {_g(s['vctrl_start_v'])} {_g(s['vctrl_stop_v'])} {_g(s['vctrl_step_mv'] / 1000)}\n"
            + "wrdata sweep.txt v(ctl) i(Vb) v(x1.n1)\n"
            + "ac lin 1 1meg 1meg\nlet cunit = -imag(i(Vt))/(2*pi*1e6)\nwrdata cap.txt cunit\n"
            + ".endc\n.end\n")


def _pair_net(leg_text: str, vcm_v: float, vctrl_v: float, options: str) -> str:
    # vd drives both sides through ideal VCVS: inp = vcm + vd/2, inn = vcm - vd/2; each leg ends in
    # an ideal virtual ground (0 V source to vcm) whose current is measured.
    return (leg_text + options + "\n"
            + "Xp inp gp ctl vss ds_rmos_leg\nXn inn gn ctl vss ds_rmos_leg\nVss vss 0 0\n"
            + "Vgp gp vcm 0\nVgn gn vcm 0\n"
            + f"Vcm vcm 0 {_g(vcm_v)}\nEp inp vcm d 0 0.5\nEn inn vcm d 0 -0.5\n"
            + f"Vc ctl 0 {_g(vctrl_v)}\n")


def pair_tran_deck(header: str, leg_text: str, vcm_v: float, vctrl_v: float, drive: dict,
                   options: str, what: str) -> str:
    """The leg pair driven by a 2 kHz sine, settled, then a coherent fixed-step window."""
    f0, amp = drive["f0_hz"], drive["vd_pp_v"] / 2
    step = 1 / (f0 * drive["samples_per_period"])
    t0 = drive["settle_periods"] / f0
    t1 = t0 + drive["periods"] / f0
    return (HEAD.format(what=what, cmd=COMMAND) + header
            + _pair_net(leg_text, vcm_v, vctrl_v, options)
            + f"Vd d 0 SIN(0 {_g(amp)} {_g(f0)})\n"
            + ".control\nset numdgt=12\n"
            + f"tran {_g(step)} {_g(t1)} {_g(t0)} {_g(step)}\n"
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
            + f"dc Vd {_g(-amp)} {_g(amp + step / 2)} {_g(step)}\n"
            + "wrdata pairdc.txt v(d) i(Vgp) i(Vgn)\n.endc\n.end\n")


def ideal_leg(r_ohm: float, c3_per_v2: float = 0.0) -> str:
    """A kit-free leg for the runner's own checks: i = (v + c3 v^3)/R between a and b."""
    return (".subckt ds_rmos_leg a b vctrl vss\n"
            + f"B1 a b I = (v(a,b) + {_g(c3_per_v2)}*v(a,b)*v(a,b)*v(a,b))/{_g(r_ohm)}\n"
            + ".ends ds_rmos_leg\n")


# ---------------------------------------------------------------- reading runs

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


def sweep_points(s: dict) -> int:
    """The fixed count of the vctrl sweep; the range must hold a whole number of steps."""
    steps = (s["vctrl_stop_v"] - s["vctrl_start_v"]) / (s["vctrl_step_mv"] / 1000)
    if abs(steps - round(steps)) > 1e-6 or round(steps) < 1:
        raise StudyError("the vctrl sweep does not hold a whole number of steps")
    return round(steps) + 1


def read_sweep(run_dir: Path, vcm_v: float, dv_v: float, points: int) -> Sweep:
    rows = np.array(spice.read_table(Path(run_dir) / "sweep.txt", 6))
    if rows.shape[0] != points:
        raise StudyError(f"{run_dir}: {rows.shape[0]} sweep points, expected {points}")
    v, i, n1 = rows[:, 1], rows[:, 3], rows[:, 5]
    with np.errstate(divide="ignore"):
        r = np.where(i > 0, dv_v / i, np.inf)
        rp = np.where(i > 0, (vcm_v + dv_v / 2 - n1) / i, np.inf)
    cap = spice.read_table(Path(run_dir) / "cap.txt", 2)
    if len(cap) != 1 or not cap[0][1] > 0:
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


# ---------------------------------------------------------------- the poly's temperature coefficient

def poly_tc(corner: pdk.Corner, kit: str = pdk.KIT) -> tuple[float, float, float]:
    """tc1, tc2 and tnom of res_xhigh_po's body at the corner's res level, read from the kit's files.
    ngspice drops a model's tc1 and tc2 on a resistor whose r is an expression (the kit's body is
    one), so the kit's poly is flat over temperature in every ngspice run."""
    cont = pdk.model_library(kit).parent / "continuous"
    models = (cont / "models_resistors.spice").read_text()
    num = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    m = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", models, re.M | re.S)
    tc = m and re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*{num}\s*{num}\s*\*\s*"
                         rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s*tc2\s*=\s*{num}\s*tnom\s*=\s*{num}",
                         m.group(0))
    params = (cont / f"parameters_res_{corner.res}.spice").read_text()
    rs = re.search(rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*{num}\s*\+\s*corner_factor\s*\*\s*{num}\s*\}}",
                   params)
    if not (tc and rs):
        raise StudyError("the kit's res_xhigh_po body model or sheet resistance is not in the expected form")
    cf = re.search(rf"^\.param\s+corner_factor\s*=\s*{num}\s*$", pdk.corner_header(corner, kit), re.M)
    if not cf:
        raise StudyError(f"corner {corner.name}: no corner_factor in its section of the model library")
    rsheet = float(rs.group(1)) + float(cf.group(1)) * float(rs.group(2))
    return float(tc.group(1)) + float(tc.group(2)) * rsheet, float(tc.group(3)), float(tc.group(4))


def poly_tc_factor(corner: pdk.Corner, kit: str = pdk.KIT) -> float:
    tc1, tc2, tnom = poly_tc(corner, kit)
    dt = corner.temp - tnom
    return 1 + tc1 * dt + tc2 * dt * dt


def with_poly_tc(leg_text: str, r_tc_ohm: float) -> str:
    """The leg with a linear series resistor that gives the poly its temperature change (study only)."""
    old = "\nXR1 a n1 "
    if leg_text.count(old) != 1:
        raise StudyError("leg netlist has no single poly device XR1 from a to n1")
    return leg_text.replace(old, f"\nRTC a atc {_g(r_tc_ohm)}\nXR1 atc n1 ")


# ---------------------------------------------------------------- the study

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
        dv = self.design["leg_char"]["dv_mv"] / 1000
        todo = [k for k in dict.fromkeys(keys) if k not in self.sweeps]
        jobs = []
        for key in todo:
            variant, corner, vcm, tc = key
            what = f"R_leg(vctrl) of {variant} at {corner}, vcm {vcm:g} V" + (", poly TC applied" if tc else "")
            deck = sweep_deck(pdk.corner_header(self.corners[corner]), self.leg_text(variant, corner, tc),
                              self.design["mim"], vcm, dv, self.cases["setting"], self.cases["sim"]["options"],
                              what)
            jobs.append((deck, self._dir("sweep", key), "sweep"))
        if jobs:
            spice.run_many(jobs, workers=WORKERS)
        for key, (_, d, _) in zip(todo, jobs):
            self.sweeps[key] = read_sweep(d, key[2], dv, sweep_points(self.cases["setting"]))

    def run_pairs(self, keys: list[tuple]) -> None:
        keys = list(dict.fromkeys(keys))
        self.run_sweeps([k[:4] for k in keys])
        drive, opts = self.cases["drive"], self.cases["sim"]["options"]
        todo = [k for k in keys if k not in self.pairs]
        jobs, settings = [], []
        for key in todo:
            variant, corner, vcm, tc, r_ohm = key
            sw = self.sweeps[key[:4]]
            vctrl = round(setting_for(sw.vctrl_v, sw.r_leg_ohm, r_ohm), 5)
            what = (f"THD of the {variant} leg pair at {corner}, R_leg {r_ohm:.6g} ohm, vctrl {vctrl:g} V"
                    + (", poly TC applied" if tc else ""))
            deck = pair_tran_deck(pdk.corner_header(self.corners[corner]), self.leg_text(variant, corner, tc),
                                  vcm, vctrl, drive, opts, what)
            jobs.append((deck, self._dir("pair", key, f"__r{r_ohm / 1e3:.0f}k"), "pair"))
            settings.append(vctrl)
        if jobs:
            spice.run_many(jobs, workers=WORKERS)
        for key, vctrl, (_, d, _) in zip(todo, settings, jobs):
            self.pairs[key] = (vctrl, read_pair(d, drive))


def _sp_row(sp: Spectrum, drive: dict, limit: float) -> dict:
    n, lvl = sp.worst_harmonic()
    return {"thd_db": sp.thd_db, "hd_db": sp.hd_db, "worst_harmonic": n, "worst_db": lvl,
            "residual_db": sp.residual_db, "r_large_ohm": drive["vd_pp_v"] / 2 / sp.fundamental,
            "passes": judge_thd(sp.thd_db, limit)}


def run_study(build: Path = BUILD, cases_path: Path = CASES) -> dict:
    cases = load_cases(cases_path)
    design = design_mod.load()
    st = Study(cases, design, Path(build))
    st.corners = all_corners(design)
    s, drive, opts = cases["setting"], cases["drive"], cases["sim"]["options"]
    vcm0 = float(design["filter"]["vcm_v"])
    r_set = float(s["r_leg_ohm"])
    v_top = float(s["vctrl_reach_v"])
    fc_khz = float(design["filter"]["fc_khz"])
    names = [v["name"] for v in cases["variant"]]
    vcm_of = {v["name"]: float(v.get("vcm_v", vcm0)) for v in cases["variant"]}
    c1, c2, c4 = cases["case1"], cases["case2"], cases["case4"]
    for corner in set(c1["corners"] + c1["reach_corners"] + c2["reach_corners"] + c2["thd_corners"]
                      + c4["corners"] + ["tt"]):
        if corner not in st.corners:
            raise StudyError(f"corner {corner} is neither locked nor in design.toml's extra corners")
    both = (False, True)

    # Sweeps first (they give the settings and the reach), then the pairs.
    st.run_sweeps([(n, c, vcm_of[n], tc) for n in names for c in c1["corners"] + c1["reach_corners"] for tc in both]
                  + [("k2_l10", c, vcm0, tc) for c in c2["reach_corners"] + c2["thd_corners"] + ["tt"]
                     for tc in both]
                  + [("k2_l10", c, v, tc) for c in c4["corners"] for v in c4["vcm_v"] for tc in both])
    c_tt = st.sweeps[("k2_l10", "tt", vcm0, False)].c_unit_f

    def r10k(corner: str) -> float:
        # the corner's 10 kHz setting if tt's sits at r_set: the same R*C as tt
        return r_set if corner == "tt" else r_set * c_tt / st.sweeps[("k2_l10", corner, vcm0, False)].c_unit_f

    st.run_pairs([(n, c, vcm_of[n], tc, r_set) for n in names for c in c1["corners"] for tc in both]
                 + [("k2_l10", c, vcm0, tc, r) for c in c2["thd_corners"] for tc in both
                    for r in dict.fromkeys((r_set, r10k(c)))])

    # Second method and numeric floor, design leg at tt.
    vctrl_tt = st.pairs[("k2_l10", "tt", vcm0, False, r_set)][0]
    checks = [(pair_dc_deck(pdk.corner_header(st.corners["tt"]), st.leg_text("k2_l10", "tt", False), vcm0,
                            vctrl_tt, drive, cases["cheb"], opts, "DC sweep of the k2_l10 pair at tt (Chebyshev check)"),
               st.build / "check" / "k2_l10__tt__dc", "pairdc"),
              (pair_tran_deck("", ideal_leg(r_set), vcm0, 1.0, drive, opts, "numeric floor: ideal 1 MOhm leg pair"),
               st.build / "check" / "ideal_r__tran", "pair")]
    spice.run_many(checks, workers=WORKERS)
    cheb = read_pair_dc(checks[0][1], drive, cases["cheb"])
    floor = read_pair(checks[1][1], drive)

    limit = thd_limit_db()
    out = {"date": datetime.datetime.now(datetime.timezone.utc).date().isoformat(),
           "command": COMMAND, "thd_limit_db": limit, "vcm_v": vcm0, "r_set_ohm": r_set,
           "dv_mv": design["leg_char"]["dv_mv"], "vctrl_reach_v": v_top, "fc_khz": fc_khz, "c_unit_tt_f": c_tt,
           "drive": drive, "poly_tc": {}, "case1": [], "equivalence": [], "case2_reach": [], "case2_thd": [],
           "case4": [], "checks": {}}
    for c in dict.fromkeys(c1["corners"] + c1["reach_corners"] + c2["reach_corners"] + c4["corners"]):
        tc1, tc2, tnom = poly_tc(st.corners[c])
        out["poly_tc"][c] = {"tc1_per_k": tc1, "tc2_per_k2": tc2, "tnom_c": tnom, "temp_c": st.corners[c].temp,
                             "factor": poly_tc_factor(st.corners[c])}

    def reach(variant: str, corner: str, vcm: float, tc: bool) -> dict:
        sw = st.sweeps[(variant, corner, vcm, tc)]
        r, rp = sw.at(v_top)
        rel = (r_set * c_tt) / (r * sw.c_unit_f)
        return {"corner": corner, "poly_tc": tc, "r_leg_ohm": r, "r_poly_ohm": rp, "r_mos_ohm": r - rp,
                "c_unit_f": sw.c_unit_f, "fc_hi_rel": rel, "fc_hi_khz": fc_khz * rel}

    def thd(variant: str, corner: str, vcm: float, tc: bool, r_ohm: float) -> dict:
        vctrl, sp = st.pairs[(variant, corner, vcm, tc, r_ohm)]
        share = st.sweeps[(variant, corner, vcm, tc)].poly_at(vctrl) / r_ohm
        return dict(_sp_row(sp, drive, limit), vctrl_v=vctrl, poly_share=share, r_set_ohm=r_ohm)

    for v in cases["variant"]:
        n = v["name"]
        leg = variant_leg(design["leg"], v)
        vcm = vcm_of[n]
        out["case1"].append({
            "name": n, "about": v["about"], "k": leg["k"], "mos_device": leg["mos_device"],
            "mos_w_um": leg["mos_w_um"], "mos_l_um": leg["mos_l_um"], "poly_l_um": leg["poly_l_um"], "vcm_v": vcm,
            "thd": {c: thd(n, c, vcm, False, r_set) for c in c1["corners"]},
            "thd_tc": {c: thd(n, c, vcm, True, r_set) for c in c1["corners"]},
            "reach": {c: reach(n, c, vcm, False) for c in c1["reach_corners"]},
            "reach_tc": {c: reach(n, c, vcm, True) for c in c1["reach_corners"]}})
        row = out["case1"][-1]
        for key in ("thd", "thd_tc"):
            c = worst(list(row[key]), lambda c: row[key][c]["thd_db"])
            row[f"worst_{key}"] = {"corner": c, "thd_db": row[key][c]["thd_db"]}
    for eq in cases["equivalence"]:
        a, b = st.sweeps[(eq["a"], "tt", vcm_of[eq["a"]], False)], st.sweeps[(eq["b"], "tt", vcm_of[eq["b"]], False)]
        on = (a.r_leg_ohm < 10 * r_set) & (b.r_leg_ohm < 10 * r_set)
        dev = np.abs(a.r_leg_ohm[on] / b.r_leg_ohm[on] - 1)
        va, vb = (st.pairs[(x, "tt", vcm_of[x], False, r_set)][0] for x in (eq["a"], eq["b"]))
        out["equivalence"].append({"a": eq["a"], "b": eq["b"], "max_dr_rel": float(dev.max()),
                                   "vctrl_from_v": float(a.vctrl_v[on].min()),
                                   "dr_rel_top": float(a.at(v_top)[0] / b.at(v_top)[0] - 1),
                                   "dvctrl_1meg_mv": (va - vb) * 1000})
    out["case2_reach"] = [{"kit": reach("k2_l10", c, vcm0, False), "tc": reach("k2_l10", c, vcm0, True)}
                          for c in c2["reach_corners"]]
    for c in c2["thd_corners"]:
        out["case2_thd"].append({"corner": c, "temp_c": st.corners[c].temp, "r_10k_ohm": r10k(c),
                                 "at_1meg": thd("k2_l10", c, vcm0, False, r_set),
                                 "at_1meg_tc": thd("k2_l10", c, vcm0, True, r_set),
                                 "at_10k": thd("k2_l10", c, vcm0, False, r10k(c)),
                                 "at_10k_tc": thd("k2_l10", c, vcm0, True, r10k(c))})
    for c in c4["corners"]:
        for tc in both:
            base = reach("k2_l10", c, c4["vcm_v"][0], tc)
            for vcm in c4["vcm_v"]:
                r = dict(reach("k2_l10", c, vcm, tc), vcm_v=vcm)
                r["fc_change_rel"] = base["r_leg_ohm"] / r["r_leg_ohm"] - 1
                out["case4"].append(r)
    tr = st.pairs[("k2_l10", "tt", vcm0, False, r_set)][1]
    out["checks"] = {"cheb": _sp_row(cheb, drive, limit), "tran": _sp_row(tr, drive, limit),
                     "floor": _sp_row(floor, drive, limit), "vctrl_v": vctrl_tt}
    for key in ("at_1meg", "at_1meg_tc", "at_10k", "at_10k_tc"):
        out["checks"][f"worst_{key}"] = worst(out["case2_thd"], lambda r: r[key]["thd_db"])["corner"]
    return out


# ---------------------------------------------------------------- the figures document

def _k(x: float) -> str:
    return f"{x / 1e3:.1f}"


def _d(x: float) -> str:
    return "below -200" if x == -math.inf or x < -200 else f"{x:.1f}"


def render(res: dict) -> str:
    date, cmd, dr = res["date"], f"`{res['command']}`", res["drive"]
    amp = dr["vd_pp_v"] / 2
    c1 = res["case1"]
    thd_c = [c for c in c1[0]["thd"] if c != "tt"]
    reach_c = [c for c in c1[0]["reach"] if c != "tt"]

    def made(corners) -> str:
        return f"Made by {cmd} on {date}; corners {', '.join(dict.fromkeys(corners))}; schematic-level legs."

    tc_rows = " ".join(f"{c} {x['factor']:.4f}" for c, x in res["poly_tc"].items())
    L = ["# Second review of the plan: figures of the shortest simulations", "",
         f"Generated by designsizer/study.py (`{res['command']}`) from tests/cases/study_second_review.toml",
         "and designs/filter/design.toml. The verdicts are in docs/review.md, section",
         "\"Second review of the plan\". How the figures were made: the last section.", ""]
    notes = ["## How the figures were made", "",
             f"THD bench: two legs, each from vcm +- vd/2 (vcm = {res['vcm_v']:g} V unless a row says otherwise) "
             "into an ideal",
             "virtual ground at vcm (a 0 V source whose current is measured); vd, one sine source through two ideal",
             f"VCVS, {amp:g} V peak ({dr['vd_pp_v']:g} Vpp differential across the legs, {amp / 2:g} V peak a side) "
             f"at {dr['f0_hz'] / 1e3:g} kHz; {dr['settle_periods']} periods",
             f"to settle, then {dr['periods']} periods at {dr['samples_per_period']} fixed steps a period "
             "(coherent); FFT of the differential current, harmonics",
             f"2 to {dr['hmax']} against the fundamental. Each leg at its own setting: the vctrl where its "
             f"small-signal R_leg ({res['dv_mv']:g} mV",
             f"centred on vcm) is {res['r_set_ohm'] / 1e6:g} MOhm, from a 1 mV vctrl sweep read log-linearly. "
             f"The specification's THD limit is {res['thd_limit_db']:g} dB",
             "(row thd).", "",
             "Poly TC: ngspice applies no model tc1 or tc2 to a resistor whose r is an expression, and the kit's",
             "res_xhigh_po body is one, so as simulated the poly is flat over temperature. The \"poly TC\" columns add",
             "a linear series resistor per leg that gives the poly the kit's own tc1 and tc2 (tnom 25 C) at the",
             f"corner's temperature, a study estimate. R_poly factors: {tc_rows}.", "",
             f"fc_hi estimate: {res['fc_khz']:g} kHz x (1 MOhm x C_tt) / (R_leg({res['vctrl_reach_v']:g} V) x C), "
             "C one MiM unit of design.toml at",
             "the corner's cap level: the reach if tt's 10 kHz setting sits at R_leg = 1 MOhm (the specification's",
             "fc_hi row needs at least 12 kHz).", ""]

    L += ["## Table 1. Case 1: THD of the leg pair at tt, each leg at its own 1 MOhm setting", "",
          made(["tt"]) + " Poly share is R_poly / R_leg at the setting; R_ls is the large-signal R",
          "from the fundamental; harmonics in dB against the fundamental.", "",
          "| variant | leg | vcm (V) | poly L (um) | vctrl (V) | poly share | R_ls (kOhm) | HD2 | HD3 | HD5 | HD7 | HD9 | THD (dB) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in c1:
        t = r["thd"]["tt"]
        h = t["hd_db"]
        L.append(f"| {r['name']} | {r['about']} | {r['vcm_v']:g} | {r['poly_l_um']:g} | {t['vctrl_v']:.4f} | {t['poly_share']:.3f} | "
                 f"{_k(t['r_large_ohm'])} | {_d(h[2])} | {_d(h[3])} | {_d(h[5])} | {_d(h[7])} | {_d(h[9])} | "
                 f"{_d(t['thd_db'])} |")

    head = ["variant"]
    for c in thd_c:
        head += [f"THD {c} (dB)", f"THD {c}, poly TC (dB)"]
    head += ["worst THD (dB)", "worst THD, poly TC (dB)", "R_leg(1.8 V) tt (kOhm)", "fc_hi tt (kHz)"]
    for c in reach_c:
        head += [f"fc_hi {c} (kHz)", f"fc_hi {c}, poly TC (kHz)"]
    L += ["", f"## Table 2. Case 1: the variants at {', '.join(thd_c)} and their tuning reach", "",
          made(thd_c + ["tt"] + reach_c) + " THD at each corner's own 1 MOhm setting; worst over tt and",
          "these corners; fc_hi estimate from R_leg at vctrl = 1.8 V.", "",
          "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in c1:
        cells = [r["name"]]
        for c in thd_c:
            t = r["thd"][c]
            cells += [_d(t["thd_db"]), _d(r["thd_tc"][c]["thd_db"])]
        cells += [f"{_d(r[k]['thd_db'])} ({r[k]['corner']})" for k in ("worst_thd", "worst_thd_tc")]
        cells += [_k(r["reach"]["tt"]["r_leg_ohm"]), f"{r['reach']['tt']['fc_hi_khz']:.2f}"]
        for c in reach_c:
            cells += [f"{r['reach'][c]['fc_hi_khz']:.2f}", f"{r['reach_tc'][c]['fc_hi_khz']:.2f}"]
        L.append("| " + " | ".join(cells) + " |")

    L += ["", "## Table 3. Case 1: R(vctrl) of equal total length and different k", "",
          made(["tt"]) + " Largest relative difference of R_leg over the sweep where both are below",
          "10 MOhm, the difference at 1.8 V and the difference of the 1 MOhm settings.", "",
          "| a | b | from vctrl (V) | max abs(R_a/R_b - 1) | R_a/R_b - 1 at 1.8 V | vctrl_a - vctrl_b at 1 MOhm (mV) |",
          "|---|---|---|---|---|---|"]
    for e in res["equivalence"]:
        L.append(f"| {e['a']} | {e['b']} | {e['vctrl_from_v']:.3f} | {e['max_dr_rel'] * 100:.2f} % | "
                 f"{e['dr_rel_top'] * 100:+.2f} % | {e['dvctrl_1meg_mv']:+.1f} |")

    ch = res["checks"]
    L += ["", "## Table 4. Checks of the THD bench: a second method and the numeric floor", "",
          made(["tt"]) + f" k2_l10 at vctrl = {ch['vctrl_v']:.4f} V: the transient FFT against a DC sweep",
          "of the same pair fitted with a Chebyshev series (a memoryless leg: coefficient n is harmonic n);",
          "the floor is the transient bench with ideal linear 1 MOhm legs (no kit).", "",
          "| method | R_ls (kOhm) | HD3 | HD5 | HD7 | THD (dB) | off-bin residual (dB) |", "|---|---|---|---|---|---|---|"]
    for name, key in (("transient, FFT", "tran"), ("DC sweep, Chebyshev", "cheb"), ("ideal legs, FFT", "floor")):
        x = ch[key]
        L.append(f"| {name} | {_k(x['r_large_ohm'])} | {_d(x['hd_db'][3])} | {_d(x['hd_db'][5])} | "
                 f"{_d(x['hd_db'][7])} | {_d(x['thd_db'])} | {_d(x['residual_db'])} |")

    L += ["", "## Table 5. Case 2: R_leg of the design leg at vctrl = 1.8 V and the reach estimate", "",
          made([x["kit"]["corner"] for x in res["case2_reach"]]) + " Poly and MOS parts from the node",
          "between them; C is one MiM unit of design.toml (cap_mim_m3_1) at the corner's cap level.", "",
          "| corner | R_leg (kOhm) | R_poly (kOhm) | R_mos (kOhm) | C unit (pF) | C / C_tt | fc_hi (kHz) | "
          "R_poly, poly TC (kOhm) | R_leg, poly TC (kOhm) | fc_hi, poly TC (kHz) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for x in res["case2_reach"]:
        k, t = x["kit"], x["tc"]
        L.append(f"| {k['corner']} | {_k(k['r_leg_ohm'])} | {_k(k['r_poly_ohm'])} | {_k(k['r_mos_ohm'])} | "
                 f"{k['c_unit_f'] * 1e12:.4f} | {k['c_unit_f'] / res['c_unit_tt_f']:.4f} | {k['fc_hi_khz']:.2f} | "
                 f"{_k(t['r_poly_ohm'])} | {_k(t['r_leg_ohm'])} | {t['fc_hi_khz']:.2f} |")

    L += ["", "## Table 6. Case 2: THD of the design leg pair at every corner", "",
          made([x["corner"] for x in res["case2_thd"]]) + " At the corner's own 1 MOhm setting, and at its",
          "10 kHz setting if tt's is 1 MOhm (R = 1 MOhm x C_tt / C). Worst corner: "
          f"{ch['worst_at_1meg']} at 1 MOhm, {ch['worst_at_1meg_tc']} at 1 MOhm with poly TC, "
          f"{ch['worst_at_10k']} at the 10 kHz setting, {ch['worst_at_10k_tc']} there with poly TC.", "",
          "| corner | temp (C) | vctrl at 1 MOhm (V) | HD3 | THD at 1 MOhm (dB) | THD at 1 MOhm, poly TC (dB) | "
          "R at 10 kHz setting (kOhm) | THD there (dB) | THD there, poly TC (dB) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for x in res["case2_thd"]:
        a = x["at_1meg"]
        L.append(f"| {x['corner']} | {x['temp_c']:g} | {a['vctrl_v']:.4f} | {_d(a['hd_db'][3])} | {_d(a['thd_db'])} | "
                 f"{_d(x['at_1meg_tc']['thd_db'])} | {_k(x['r_10k_ohm'])} | {_d(x['at_10k']['thd_db'])} | "
                 f"{_d(x['at_10k_tc']['thd_db'])} |")

    L += ["", "## Table 7. Case 4: R_leg of the design leg at vctrl = 1.8 V against vcm", "",
          made([x["corner"] for x in res["case4"]]) + " fc change is fc(vcm) / fc(0.5 V) - 1 at vctrl = 1.8 V",
          "(the same C).", "",
          "| corner | poly TC | vcm (V) | R_leg (kOhm) | R_poly (kOhm) | R_mos (kOhm) | fc change | fc_hi (kHz) |",
          "|---|---|---|---|---|---|---|---|"]
    for x in res["case4"]:
        L.append(f"| {x['corner']} | {'applied' if x['poly_tc'] else 'as simulated'} | {x['vcm_v']:g} | "
                 f"{_k(x['r_leg_ohm'])} | {_k(x['r_poly_ohm'])} | {_k(x['r_mos_ohm'])} | "
                 f"{x['fc_change_rel'] * 100:+.1f} % | {x['fc_hi_khz']:.2f} |")
    L += [""] + notes
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m designsizer.study", description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=str(BUILD))
    ap.add_argument("--doc", default=str(DOC))
    args = ap.parse_args(argv)
    res = run_study(Path(args.build))
    Path(args.build).mkdir(parents=True, exist_ok=True)
    (Path(args.build) / "results.json").write_text(json.dumps(res, indent=1, default=float) + "\n")
    Path(args.doc).write_text(render(res))
    print(f"wrote {Path(args.build) / 'results.json'} and {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
