from __future__ import annotations

import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, pdk, spice, tuning
from ..kit import progress
from ..opamp import linearity, opamp
from . import graphnoise, ladder, synthesis

BENCH = ROOT / "benches" / "leg_noise.spice"
LEG = linearity.LEG
RUN_ROOT = ROOT / "build" / "filternoise"
CORNERS = graphnoise.CORNERS
WORKERS = 2
BAND_HZ = graphnoise.BAND_HZ
LEG_POINTS = 20                # a decade, in the leg's .noise run
LEG_TOL = 0.005                # the leg's small-signal R against the unit resistance searched for
THERMAL_TOL = 0.03             # ngspice's reading over the figure used, at most
POLY_TOL = 0.03                # the simulated poly part against the kit's hand value
BODY_GUARD = 0.05              # ngspice's own poly noise over the hand value; above it the body is simulated
SUM_TOL = 1e-3                 # ngspice's total against its devices' sum: no noise source left unsorted
AMPLIFIERS = graphnoise.AMPLIFIERS


class FilterNoiseError(RuntimeError):
    """A leg whose noise cannot be measured: a missing or garbled result, a bench that did not run, or
    legs that do not match the noise corners."""


# THE LEG

def leg_devices(text: str) -> tuple[list[tuple[str, str]], tuple[str, str, str]]:
    """The leg cell's MOS instances (name, model) and its one poly instance (name, model, parameters)."""
    body = re.search(r"^\.subckt\s+ds_rmos_leg\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise FilterNoiseError("the leg netlist has no ds_rmos_leg subcircuit")
    mos, poly = [], []
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X"):
            raise FilterNoiseError(f"leg line {line.strip()!r} is not an instance of a tuning device or a poly part")
        if len(words) > 5 and words[5] in design.MOS_DEVICES:
            mos.append((words[0], words[5]))
        elif len(words) > 4 and words[4] in design.POLY_WIDTH_UM:
            poly.append((words[0], words[4], " ".join(words[5:])))
        else:
            raise FilterNoiseError(f"leg instance {line.strip()!r} is neither a tuning device nor a poly part")
    if not mos or len(poly) != 1:
        raise FilterNoiseError(f"the leg holds {len(mos)} tuning devices and {len(poly)} poly parts, not one "
                               "poly part and at least one device")
    return mos, poly[0]


@dataclass(frozen=True)
class Vectors:
    mos: tuple[str, ...]       # each device's whole noise
    flicker: tuple[str, ...]   # each device's 1/f generator
    heads: tuple[str, ...]     # the poly part as ngspice gives it

    @property
    def all(self) -> tuple[str, ...]:
        return ("inoise_spectrum", "onoise_spectrum") + self.mos + self.flicker + self.heads


def vectors(text: str) -> Vectors:
    """ngspice's noise vectors of the leg instance Xleg; the heads sit inside the kit's wrapper x0."""
    mos, (poly, _, _) = leg_devices(text)
    names = [f"onoise.m.xleg.{name.lower()}.m{model}" for name, model in mos]
    return Vectors(tuple(names), tuple(f"{n}.1overf" for n in names),
                   tuple(f"onoise_r.xleg.{poly.lower()}.x0.rend{k}" for k in (1, 2)))


def poly_line(text: str) -> str:
    _, (_, model, parameters) = leg_devices(text)
    return f"Xpoly pa pb 0 {model} {parameters}".rstrip()


def noise_deck(corner: pdk.Corner, vctrl_v: float, vcm_v: float, dv_v: float, leg: Path = LEG) -> str:
    if not BENCH.is_file():
        raise FilterNoiseError(f"bench template {BENCH} is missing")
    if not Path(leg).is_file():
        raise FilterNoiseError(f"leg netlist {leg} is missing")
    text = Path(leg).read_text()
    v = vectors(text)
    return spice.fill(BENCH.read_text(), {
        "corner": corner.name, "corner_header": pdk.corner_header(corner).rstrip("\n"), "leg": Path(leg).resolve(),
        "vcm_v": f"{vcm_v:g}", "vctrl_v": f"{vctrl_v:.6g}", "dv_v": f"{dv_v:g}", "poly_line": poly_line(text),
        "points": LEG_POINTS, "f_start_hz": f"{BAND_HZ[0]:g}", "f_stop_hz": f"{BAND_HZ[1]:g}",
        "spectra": " ".join(v.all[2:])}, FilterNoiseError)


def hand_poly_ohm(corner: pdk.Corner, leg: Path = LEG) -> float:
    """The leg's poly part from the kit's equations as ngspice evaluates them: the heads carry their TC
    and the body none (section 2 of the architecture notes)."""
    _, (_, model, parameters) = leg_devices(Path(leg).read_text())
    sizes = dict(re.findall(r"\b([WL])=([-+0-9.eE]+)", parameters))
    if set(sizes) != {"W", "L"}:
        raise FilterNoiseError(f"the leg's poly part {parameters!r} lacks W or L")
    hand = pdk.hand_poly(corner, float(sizes["W"]), float(sizes["L"]))
    return hand.rbody_nom_ohm + hand.rheads_ohm


@dataclass(frozen=True, eq=False)
class LegNoise:
    """One leg's short-circuit noise current at a corner, in A^2/Hz on the .noise run's grid."""
    corner: str
    temp_c: float
    target_ohm: float          # what the leg search aimed at
    vctrl_v: float
    r_leg_ohm: float           # small-signal, from the run's transfer
    r_poly_ohm: float          # the poly part alone, simulated
    r_poly_hand_ohm: float
    f_hz: np.ndarray
    total_sim_a2hz: np.ndarray     # ngspice's own total
    mos_a2hz: np.ndarray
    flicker_a2hz: np.ndarray
    heads_a2hz: np.ndarray         # ngspice's poly part

    @property
    def four_kt(self) -> float:
        return 4 * graphnoise.BOLTZMANN * (self.temp_c + graphnoise.ZERO_C_K)

    @property
    def poly_a2hz(self) -> np.ndarray:
        """The whole poly part's thermal noise at the short circuit, heads and body."""
        # ngspice turns the kit's poly body, whose value is an expression of its own voltage, into a
        # behavioural source without noise, and reports only the heads. The whole part is taken here
        # from the simulated R_poly, and the failed list guards against counting the body twice.
        return np.full_like(self.f_hz, self.four_kt * self.r_poly_ohm / self.r_leg_ohm ** 2)

    @property
    def reading_a2hz(self) -> np.ndarray:
        """ngspice's reading of the leg, with the poly body that it leaves out added as 4kT R_poly/R_leg^2."""
        return self.poly_a2hz + self.mos_a2hz

    @property
    def used_mos_a2hz(self) -> np.ndarray:
        """The MOS part's share of the figure used: the thermal noise of its small-signal resistance,
        R_leg less R_poly, and ngspice's flicker."""
        return self.four_kt * (self.r_leg_ohm - self.r_poly_ohm) / self.r_leg_ohm ** 2 + self.flicker_a2hz

    @property
    def used_a2hz(self) -> np.ndarray:
        """The figure used for the unit: 4kT/R_leg, exact for a passive two-terminal part at V_DS = 0,
        plus ngspice's flicker."""
        return self.poly_a2hz + self.used_mos_a2hz

    @property
    def excess(self) -> float:
        """ngspice's reading over the figure used, less 1, where that is greatest in the band."""
        return float(np.max(self.reading_a2hz / self.used_a2hz) - 1)

    @property
    def flicker_share(self) -> float:
        """The flicker part of the figure used at the band's bottom."""
        return float(self.flicker_a2hz[0] / self.used_a2hz[0])

    @property
    def poly_error(self) -> float:
        """The poly part at the band's top against 4kT R_hand / R_leg^2, less 1."""
        return float(self.poly_a2hz[-1] / (self.four_kt * self.r_poly_hand_ohm / self.r_leg_ohm ** 2) - 1)

    @property
    def simulated_poly_share(self) -> float:
        """ngspice's own poly noise over the whole poly part's."""
        return float(self.heads_a2hz[-1] / self.poly_a2hz[-1])

    @property
    def leg_error(self) -> float:
        return self.r_leg_ohm / self.target_ohm - 1

    @property
    def failed(self) -> list[str]:
        bad = []
        if not abs(self.leg_error) <= LEG_TOL:
            bad.append("leg off its target")
        # A reading below the figure used is ngspice's known shortfall at V_DS = 0 and is only printed.
        # A reading above it would make the sizing optimistic.
        if not self.excess <= THERMAL_TOL:
            bad.append("ngspice reads above the figure used")
        if not abs(self.poly_error) <= POLY_TOL:
            bad.append("poly against the hand value")
        if not self.simulated_poly_share <= BODY_GUARD:
            bad.append("ngspice now gives the poly body's noise, which is also added as 4kT R_poly/R_leg^2")
        return bad

    def scaled(self, r_ohm: float, f_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The poly and MOS parts of the figure used for a unit of r_ohm on the grid f_hz. The unit is
        taken as this leg scaled in length, so its current PSD scales as 1/R: exact for the thermal
        part, an approximation for flicker. Step 4 measures again with the unit it chooses."""
        if not (math.isfinite(r_ohm) and r_ohm > 0):
            raise FilterNoiseError(f"unit resistance {r_ohm!r} ohm is not positive")
        x = np.log(np.asarray(f_hz, dtype=float))
        scale = self.r_leg_ohm / r_ohm
        return (np.interp(x, np.log(self.f_hz), self.poly_a2hz) * scale,
                np.interp(x, np.log(self.f_hz), self.used_mos_a2hz) * scale)


def read_vctrl(forward: Path, reverse: Path, target_ohm: float) -> float:
    """The vctrl at which the leg's small-signal R crosses target_ohm, from the leg bench run with the
    test voltage dv one way and then the other."""
    low, high = linearity.VCTRL_RANGE_V
    count = round((high - low) / linearity.VCTRL_STEP_V) + 1
    tables = []
    for path in (forward, reverse):
        try:
            rows = np.array(spice.read_table(path, 2))
        except spice.SpiceError as err:
            raise FilterNoiseError(str(err)) from None
        if len(rows) != count:
            raise FilterNoiseError(f"{path}: {len(rows)} points, the sweep has {count}")
        if np.max(np.abs(rows[:, 0] - (low + np.arange(count) * linearity.VCTRL_STEP_V))) > 1e-6:
            raise FilterNoiseError(f"{path}: the vctrl points are not the sweep's grid")
        if not np.all(np.isfinite(rows[:, 1])) or np.any(rows[:, 1] == 0):
            raise FilterNoiseError(f"{path}: an R_leg is zero or not finite")
        tables.append(rows)
    # The bench takes R across dv, which shifts the MOS part's bias by about dv/2 and moves R by 0.5 to
    # 1 % at 10 mV. The mean conductance of both directions cancels that term and leaves the R that
    # the leg has with both ends at vcm, as in the filter and the noise bench.
    g = (1 / tables[0][:, 1] + 1 / tables[1][:, 1]) / 2
    # Below threshold, junction leakage can reverse one direction's current, so the search starts
    # above the last vctrl whose mean conductance is not positive.
    off = np.nonzero(g <= 0)[0]
    first = int(off[-1]) + 1 if off.size else 0
    if count - first < 2:
        raise FilterNoiseError(f"{forward}: the leg does not conduct both ways up to {high:g} V")
    try:
        found = tuning.crossing_v(list(tables[0][first:, 0]), list(1 / g[first:]), target_ohm)
    except tuning.LegCharError as err:
        raise FilterNoiseError(f"{forward}: {err}") from None
    if found is None:
        raise FilterNoiseError(f"{forward}: no vctrl in {low:g} to {high:g} V sets the leg to {target_ohm / 1e3:g} kOhm "
                               f"(small-signal R_leg {1 / g[-1] / 1e3:.0f} kOhm at {high:g} V)")
    return found


def leg_grid() -> np.ndarray:
    decades = math.log10(BAND_HZ[1] / BAND_HZ[0])
    return BAND_HZ[0] * 10 ** (np.arange(round(decades * LEG_POINTS) + 1) / LEG_POINTS)


def read_leg_noise(run_dir: Path, corner: pdk.Corner, target_ohm: float, vctrl_v: float, v: Vectors,
                   r_poly_hand_ohm: float) -> LegNoise:
    run_dir = Path(run_dir)
    try:
        op = spice.read_table(run_dir / "op.txt", 2)
        rows = np.array(spice.read_table(run_dir / "spectra.txt", 2 * len(v.all)))
    except spice.SpiceError as err:
        raise FilterNoiseError(str(err)) from None
    if len(op) != 1:
        raise FilterNoiseError(f"{run_dir}/op.txt: {len(op)} lines, the operating point has one")
    r_poly = op[0][1]
    if not (math.isfinite(r_poly) and r_poly > 0):
        raise FilterNoiseError(f"{run_dir}/op.txt: the poly part reads {r_poly} ohm")
    if not np.all(np.isfinite(rows)):
        raise FilterNoiseError(f"{run_dir}/spectra.txt: a value is not finite")
    f = leg_grid()
    if len(rows) != len(f) or np.max(np.abs(rows[:, 0::2] / f[:, None] - 1)) > 1e-6:
        raise FilterNoiseError(f"{run_dir}/spectra.txt: {len(rows)} points from {rows[0, 0]:g} to {rows[-1, 0]:g} Hz, "
                               f"not the {len(f)} of the band at {LEG_POINTS} a decade")
    values = dict(zip(v.all, rows[:, 1::2].T))
    if np.any(rows[:, 1::2] < 0) or not np.all(values["onoise_spectrum"] > 0):
        raise FilterNoiseError(f"{run_dir}/spectra.txt: a noise density is negative or the total is zero")

    def power(names: tuple[str, ...]) -> np.ndarray:
        return sum(values[n] ** 2 for n in names)

    total = values["onoise_spectrum"] ** 2
    mos, heads = power(v.mos), power(v.heads)
    if np.max(np.abs((mos + heads) / total - 1)) > SUM_TOL:
        raise FilterNoiseError(f"{run_dir}: ngspice's total is not the sum of the leg's devices: a noise source "
                               "is left unsorted")
    # the transfer from Va to the current is 1/R_leg, so the input-referred density is R_leg times the output's
    r_leg = float(np.median(values["inoise_spectrum"] / values["onoise_spectrum"]))
    if not r_leg > r_poly:
        raise FilterNoiseError(f"{run_dir}: the leg's transfer gives R_leg {r_leg:.6g} ohm, not above its poly "
                               f"part's {r_poly:.6g} ohm")
    return LegNoise(corner.name, corner.temp, target_ohm, vctrl_v, r_leg, r_poly, r_poly_hand_ohm, f, total, mos,
                    power(v.flicker), heads)


def measure_legs(targets_ohm: dict[str, float], run_root: Path = RUN_ROOT, workers: int = WORKERS,
                 leg: Path = LEG) -> dict[str, LegNoise]:
    """At each corner the leg search for its target resistance (the leg bench with dv one way and the
    other), then the leg's .noise run at the vctrl found."""
    names = list(targets_ohm)
    data = design.load()
    c = opamp.choices(data)
    vcm_v = opamp.read_sizes(c=c).vcm_v
    try:
        dv_v = tuning.settings(data).dv_v
    except tuning.LegCharError as err:
        raise FilterNoiseError(str(err)) from None
    corners = {n: pdk.corner_by_name(n) for n in names}
    folders = {n: {b: Path(run_root) / n / b for b in ("leg_forward", "leg_reverse", "leg_noise")} for n in names}
    for n in names:
        for folder in folders[n].values():
            for old in folder.glob("*.txt"):
                old.unlink()
            folder.mkdir(parents=True, exist_ok=True)

    jobs = []
    for n in names:
        for bench, sign in (("leg_forward", 1), ("leg_reverse", -1)):
            setting = linearity.Setting(corners[n], "leg", vcm_v, 0.0, c.load, {}, sign * dv_v)
            jobs.append((linearity.leg_deck(setting, leg), folders[n][bench], "leg"))

    def searched(label: str) -> str:
        n = label.split()[1]
        found = read_vctrl(folders[n]["leg_forward"] / "leg.txt", folders[n]["leg_reverse"] / "leg.txt",
                           targets_ohm[n])
        return f"vctrl {found:.4f} V for {targets_ohm[n] / 1e3:.1f} kOhm"

    _run(jobs, workers, progress.Batch([f"filter-noise {n} leg search" for n in names for _ in range(2)], searched))
    vctrl = {n: read_vctrl(folders[n]["leg_forward"] / "leg.txt", folders[n]["leg_reverse"] / "leg.txt",
                           targets_ohm[n]) for n in names}

    jobs = [(noise_deck(corners[n], vctrl[n], vcm_v, dv_v, leg), folders[n]["leg_noise"], "noise") for n in names]
    v = vectors(Path(leg).read_text())

    def measured(label: str) -> str:
        n = label.split()[1]
        g = read_leg_noise(folders[n]["leg_noise"], corners[n], targets_ohm[n], vctrl[n], v,
                           hand_poly_ohm(corners[n], leg))
        return f"R_leg {g.r_leg_ohm / 1e3:.1f} kOhm, flicker {g.flicker_share:.2%} of the figure at {BAND_HZ[0]:g} Hz"

    _run(jobs, workers, progress.Batch([f"filter-noise {n} leg noise" for n in names], measured))
    return {n: read_leg_noise(folders[n]["leg_noise"], corners[n], targets_ohm[n], vctrl[n], v,
                              hand_poly_ohm(corners[n], leg)) for n in names}


def _run(jobs: list[tuple[str, Path, str]], workers: int, batch: progress.Batch) -> None:
    try:
        spice.run_many(jobs, workers, batch.finished)
    except spice.SpiceError as err:
        raise FilterNoiseError(str(err)) from None


# THE FILTER

@dataclass(frozen=True, eq=False)
class Result:
    limit_uvrms: float
    filter: ladder.Filter      # step 3's record, at its R0
    corners: dict[str, graphnoise.Corner]
    legs: dict[str, LegNoise]
    bounds_ohm: dict[str, float | None]         # with the measured unit
    step3_bounds_ohm: dict[str, float | None]   # with 4kT/R units, as step 3 sizes

    def noise(self, name: str) -> graphnoise.GraphNoise:
        return self.corners[name].noise(self.filter, self.legs[name].scaled)

    @property
    def over(self) -> list[str]:
        return [n for n in self.corners if not self.noise(n).total_uvrms <= self.limit_uvrms]


def assess(f: ladder.Filter, corners: dict[str, graphnoise.Corner], legs: dict[str, LegNoise],
           limit_uvrms: float) -> Result:
    if list(corners) != list(legs):
        raise FilterNoiseError(f"legs measured at {', '.join(legs) or 'no corner'}, the noise corners are "
                               f"{', '.join(corners) or 'none'}")
    for name, k in corners.items():
        if legs[name].temp_c != k.temp_c:
            raise FilterNoiseError(f"{name}: the leg was measured at {legs[name].temp_c:g} C, the corner is at "
                                   f"{k.temp_c:g} C")
    measured = {n: graphnoise.bound(f, {n: k}, limit_uvrms, legs[n].scaled)[n] for n, k in corners.items()}
    return Result(limit_uvrms, f, corners, legs, measured, graphnoise.bound(f, corners, limit_uvrms))


def run(run_root: Path = RUN_ROOT, workers: int = WORKERS, names: tuple[str, ...] = CORNERS) -> Result:
    """Step 3's filter with each corner's leg measured at that corner's unit resistance, the one that
    graphnoise.Corner.noise gives the units at the 10 kHz setting."""
    data = design.load()
    f = synthesis.read_filter()
    limit = synthesis.noise_limit_uvrms(synthesis.settings(data))
    corners = graphnoise.corners(data, names)
    legs = measure_legs({n: f.r0_ohm / k.cap_factor for n, k in corners.items()}, run_root, workers)
    return assess(f, corners, legs, limit)


# REPORT

def leg_table(legs: list[LegNoise]) -> str:
    lines = [f"unit leg at each corner's 10 kHz setting, short-circuit noise current from {BAND_HZ[0]:g} Hz to "
             f"{BAND_HZ[1] / 1e3:g} kHz ({LEG_POINTS} points a decade)",
             "figure used: 4kT/R_leg plus ngspice's flicker. reading: ngspice's MOS and heads with the poly body "
             "added as 4kT R_poly/R_leg^2. shortfall: 1 less the reading over the figure where that ratio is "
             f"greatest, which fails below {-THERMAL_TOL:.0%}",
             f"{'corner':15s} {'target kOhm':>11s} {'vctrl V':>8s} {'R_leg kOhm':>10s} {'R_poly kOhm':>11s} "
             f"{'reading fA/rtHz':>15s} {'figure fA/rtHz':>14s} {'flicker':>8s} {'shortfall':>9s} {'poly':>7s} "
             f"{'ngspice poly':>12s}  result"]
    for g in legs:
        verdict = "pass" if not g.failed else "FAIL " + ", ".join(g.failed)
        lines.append(f"{g.corner:15s} {g.target_ohm / 1e3:11.1f} {g.vctrl_v:8.4f} {g.r_leg_ohm / 1e3:10.1f} "
                     f"{g.r_poly_ohm / 1e3:11.1f} {math.sqrt(g.reading_a2hz[-1]) * 1e15:15.2f} "
                     f"{math.sqrt(g.used_a2hz[-1]) * 1e15:14.2f} {g.flicker_share:8.2%} {-g.excess:+9.2%} "
                     f"{g.poly_error:+7.2%} {g.simulated_poly_share:12.2%}  {verdict}")
    lines.append(f"reading and figure at {BAND_HZ[1] / 1e3:g} kHz, flicker as a share of the figure at "
                 f"{BAND_HZ[0]:g} Hz")
    return "\n".join(lines)


def noise_table(result: Result) -> str:
    f = result.filter
    amps = " ".join(f"{f'y{k + 1}':>5s}" for k in range(AMPLIFIERS))
    lines = [f"graph noise at R0 {f.r0_ohm / 1e3:g} kOhm with the measured unit (uVrms; op-amps y1 to y4 by the "
             f"integrator they drive; limit {result.limit_uvrms:.1f} uVrms; step 3 with 4kT/R units)",
             f"{'corner':15s} {'unit kOhm':>9s} {'C/C_nom':>7s} {'poly':>6s} {'MOS':>6s} {amps} {'op-amps':>7s} "
             f"{'total':>6s} {'step 3':>6s}"]
    for name, k in result.corners.items():
        g = result.noise(name)
        each = " ".join(f"{x:5.2f}" for x in g.each_opamp_uvrms)
        mark = "" if g.total_uvrms <= result.limit_uvrms else "  over the limit"
        lines.append(f"{name:15s} {f.r0_ohm / k.cap_factor / 1e3:9.1f} {k.cap_factor:7.4f} {g.poly_uvrms:6.2f} "
                     f"{g.mos_uvrms:6.2f} {each} {g.opamps_uvrms:7.2f} {g.total_uvrms:6.2f} "
                     f"{k.noise(f).total_uvrms:6.2f}{mark}")
    return "\n".join(lines)


def _bound_text(value: float | None) -> str:
    return f"{value / 1e3:.1f}" if value is not None else f"none from {graphnoise.R0_BOUNDS_OHM[0] / 1e3:g}"


def _least_text(bounds: dict[str, float | None]) -> str:
    missed = [k for k, v in bounds.items() if v is None]
    if missed:
        return f"none at {', '.join(missed)}"
    name, value = graphnoise.least(bounds)
    return f"{value / 1e3:.1f} at {name}"


def bound_table(result: Result) -> str:
    lines = [f"largest R0 that holds {result.limit_uvrms:.1f} uVrms (kOhm; step 3's record has "
             f"{result.filter.r0_ohm / 1e3:g} kOhm)",
             f"{'corner':15s} {'measured unit':>16s} {'step 3':>16s}"]
    for name in result.corners:
        lines.append(f"{name:15s} {_bound_text(result.bounds_ohm[name]):>16s} "
                     f"{_bound_text(result.step3_bounds_ohm[name]):>16s}")
    lines.append(f"{'least':15s} {_least_text(result.bounds_ohm):>16s} {_least_text(result.step3_bounds_ohm):>16s}")
    return "\n".join(lines)


def report(result: Result) -> tuple[str, bool]:
    legs = list(result.legs.values())
    over = result.over
    text = [leg_table(legs), "", noise_table(result), "", bound_table(result)]
    if over:
        text.append(f"the design's R0 misses {result.limit_uvrms:.1f} uVrms with the measured unit at "
                    f"{', '.join(over)}")
    return "\n".join(text), bool(over) or any(g.failed for g in legs)


def main() -> int:
    start = time.monotonic()
    result = run()
    text, failed = report(result)
    print(text)
    print(f"{len(result.corners)} corners in {time.monotonic() - start:.0f} s")
    if failed:
        print("filter noise check failed")
        return 1
    print("filter noise check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
