from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, gmid, pdk, records
from ..opamp import opamp
from . import graphnoise, ladder

FILTER = ROOT / "designs" / "filter" / "filter.toml"
GENERATOR = "designsizer/filter/synthesis.py (make size)"
# the files that synthesis reads, the sweep record standing for the tables
INPUTS = tuple(records.name(p) for p in (design.DESIGN, opamp.SIZES, opamp.SPREAD, gmid.SWEEP_RECORD,
                                         pdk.LIMITS)) + (records.CORNERS,)
FC_HZ = (8e3, 12e3)            # the cutoff a design may ask for
R0_STEP_OHM = 10e3             # the chosen unit level is rounded down to this step
MIM_UNIT_PF = (1.0, 4.0)       # the filter's MiM unit (DR9)
MIM_UNITS_MAX = ladder.UNITS_MAX
MIM_STACK = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")   # bottom device, stacked one
CANDIDATES_SHOWN = 6
SWING_V = opamp.SWING_V        # each output's peak about vcm at 0.6 Vpp differential
# The reference paper's section 5: its 138 kHz design at 100 kOhm, C1 to C4 in pF
PAPER_FC_HZ = 138e3
PAPER_R_OHM = 100e3
PAPER_C_PF = (15.576, 23.195, 17.168, 12.758)


class SynthesisError(RuntimeError):
    """A design field that is missing or garbled, or a synthesis that misses one of its own checks."""


# SETTINGS

@dataclass(frozen=True)
class Settings:
    order: int
    ripple_db: float
    fc_hz: float
    r0_max_ohm: float
    noise_margin: float


def settings(data: dict) -> Settings:
    section, filter_section = data.get("synthesis"), data.get("filter")
    if not isinstance(section, dict):
        raise SynthesisError("design file lacks [synthesis]")
    if not isinstance(filter_section, dict):
        raise SynthesisError("design file lacks [filter]")

    def number(key: str, lo: float, hi: float) -> float:
        return design.number(section, "[synthesis]", key, lo, hi, SynthesisError)

    order = design.whole(section, "[synthesis]", "order", *ladder.ORDERS, SynthesisError)
    fc_khz = design.number(filter_section, "[filter]", "fc_khz", FC_HZ[0] / 1e3, FC_HZ[1] / 1e3, SynthesisError)
    return Settings(order, number("ripple_db", *ladder.RIPPLE_DB), fc_khz * 1e3,
                    number("r0_max_kohm", 100, 1e4) * 1e3, number("noise_margin", 0, 0.5))


def candidates(s: Settings) -> list[ladder.Realisation]:
    try:
        return ladder.candidates(ladder.prototype(s.order, s.ripple_db))
    except ladder.LadderError as err:
        raise SynthesisError(str(err)) from None


# CHOICE

@dataclass(frozen=True)
class Candidate:
    realisation: ladder.Realisation
    bounds_ohm: dict[str, float | None]   # each noise corner's largest R0 that holds the limit
    r0_ohm: float | None                  # the least bound, capped and rounded down; None if one is missing
    capacitance_f: float | None           # both sides at r0_ohm

    @property
    def setting(self) -> str | None:
        """The corner whose bound sets R0, or None where R0 is capped or missing."""
        known = {k: v for k, v in self.bounds_ohm.items() if v is not None}
        if self.r0_ohm is None or len(known) != len(self.bounds_ohm):
            return None
        name, _ = graphnoise.least(known)
        return name if known[name] < self.r0_ohm + R0_STEP_OHM else None


def unit_level(bounds_ohm: dict[str, float | None], r0_max_ohm: float) -> float | None:
    """The least bound over the corners, capped at r0_max_ohm and rounded down to R0_STEP_OHM."""
    if not bounds_ohm or any(v is None for v in bounds_ohm.values()):
        return None
    _, least = graphnoise.least(bounds_ohm)
    r0 = math.floor(min(least, r0_max_ohm) / R0_STEP_OHM + 1e-9) * R0_STEP_OHM
    return r0 if r0 > 0 else None


def assess(r: ladder.Realisation, s: Settings, corners: dict[str, graphnoise.Corner],
           limit_uvrms: float) -> Candidate:
    f = ladder.Filter(r, 1e6, s.fc_hz)
    bounds = graphnoise.thermal_bound(f, corners, limit_uvrms)
    r0 = unit_level(bounds, s.r0_max_ohm)
    return Candidate(r, bounds, r0, None if r0 is None else 2 * sum(ladder.Filter(r, r0, s.fc_hz).capacitors_f))


def best(found: list[Candidate]) -> Candidate:
    """The candidate of least capacitance at its own unit level; fewer units, then the first, break a tie."""
    usable = [c for c in found if c.capacitance_f is not None]
    if not usable:
        raise SynthesisError("no realisation holds the noise limit at any unit level from "
                             f"{graphnoise.R0_BOUNDS_OHM[0] / 1e3:g} kOhm")
    return min(usable, key=lambda c: (round(c.capacitance_f * 1e15), c.realisation.units))


def noise_limit_uvrms(s: Settings) -> float:
    try:
        return graphnoise.spec_limit_uvrms() * (1 - s.noise_margin)
    except graphnoise.GraphNoiseError as err:
        raise SynthesisError(str(err)) from None


# MIM UNIT

def mim_unit(f: ladder.Filter, drawn: dict) -> tuple[float, ladder.MimPlan]:
    """The square unit of least drawn area that holds the filter in MIM_UNITS_MAX units: a whole-um
    side up to what the kit's generator draws, cap_mim_m3_1 alone or with cap_mim_m3_2 stacked over
    it (design review DR10's second lever), one unit inside MIM_UNIT_PF. Equal areas go to the
    plan of fewer units."""
    try:
        side_max = min(pdk.mim_side_max_um(name) for name in MIM_STACK)
    except pdk.PdkError as err:
        raise SynthesisError(str(err)) from None
    plans = []
    for plates in (1, 2):
        for side in range(1, int(side_max) + 1):
            if not MIM_UNIT_PF[0] <= plates * pdk.hand_mim_pf(side, side) <= MIM_UNIT_PF[1]:
                continue
            try:
                plans.append(ladder.mim_plan(f, side, side, plates=plates))
            except ladder.LadderError:
                continue
    if not plans:
        raise SynthesisError(f"no MiM unit of {MIM_UNIT_PF[0]:g} to {MIM_UNIT_PF[1]:g} pF and at most "
                             f"{side_max:g} um a side holds the filter in {MIM_UNITS_MAX} units")
    gap_um = design.number(drawn, "[mim]", "gap_um", 0, math.inf, SynthesisError)
    plan = least_area(plans, gap_um)
    return plan.unit_w_um, plan


def least_area(plans: list[ladder.MimPlan], gap_um: float) -> ladder.MimPlan:
    """The plan of least drawn area, then of fewest units."""
    if not plans:
        raise SynthesisError("no MiM plan to choose from")
    return min(plans, key=lambda p: (round(p.area_um2(gap_um), 3), p.units))


def filter_text(f: ladder.Filter) -> str:
    r = f.realisation
    p = r.prototype
    lines = [f"# Generated by {GENERATOR} from designs/filter/design.toml and designs/filter/sizes.toml.",
             *records.inputs_lines(INPUTS), "", "[filter]", f"order = {p.order}", f"ripple_db = {p.ripple_db!r}",
             f"fc_hz = {f.fc_hz!r}", f"r0_ohm = {f.r0_ohm!r}", ""]
    for k, row in enumerate(r.counts):
        lines += ["[[integrator]]", f"c = {r.c[k]!r}  # the capacitor over 1/(omega_edge R0)",
                  f"capacitor_pf = {f.capacitors_f[k] * 1e12:.4f}  # a side, for reading",
                  "sources = [" + ", ".join(f'{{ source = "{_name(j)}", units = {u}, sign = {sg} }}'
                                            for j, (u, sg) in sorted(row.items())) + "]", ""]
    return "\n".join(lines)


def _name(j: int) -> str:
    return "in" if j < 0 else f"y{j + 1}"


def write_filter(f: ladder.Filter, path: Path = FILTER) -> Path:
    return records.write(path, filter_text(f))


def read_filter(path: Path = FILTER) -> ladder.Filter:
    """The filter record written by make size."""
    data = pdk.read_toml(path, "filter record", SynthesisError)
    pdk.check_keys(data, ("inputs", "filter", "integrator"), f"filter record {path} (top level)", SynthesisError)
    head, rows = data.get("filter"), data.get("integrator")
    if not isinstance(head, dict) or not isinstance(rows, list):
        raise SynthesisError(f"filter record {path} lacks [filter] or its [[integrator]] tables")
    records.check_inputs(data, path, INPUTS, "size", SynthesisError)
    pdk.check_keys(head, ("order", "ripple_db", "fc_hz", "r0_ohm"), f"filter record {path} [filter]", SynthesisError)

    def number(entry: dict, key: str, where: str) -> float:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SynthesisError(f"filter record {path}: {where} {key} = {value!r} is not a positive number")
        return float(value)

    order = head.get("order")
    if isinstance(order, bool) or not isinstance(order, int) or len(rows) != order:
        raise SynthesisError(f"filter record {path}: order {order!r} with {len(rows)} integrators")
    names = {_name(j): j for j in range(-1, order)}
    counts, cs = [], []
    for k, entry in enumerate(rows):
        where = f"integrator {k + 1}"
        if not isinstance(entry, dict):
            raise SynthesisError(f"filter record {path}: {where} is not a table")
        pdk.check_keys(entry, ("c", "capacitor_pf", "sources"), f"filter record {path} {where}", SynthesisError)
        cs.append(number(entry, "c", where))
        row = {}
        sources = entry.get("sources")
        if not isinstance(sources, list) or not sources:
            raise SynthesisError(f"filter record {path}: {where} has no list of sources")
        for source in sources:
            if not isinstance(source, dict) or set(source) != {"source", "units", "sign"} \
                    or source["source"] not in names or source["sign"] not in (1, -1) \
                    or isinstance(source["units"], bool) or not isinstance(source["units"], int) or source["units"] < 1:
                raise SynthesisError(f"filter record {path}: {where} has a garbled source {source!r}")
            if names[source["source"]] in row:
                raise SynthesisError(f"filter record {path}: {where} lists source {source['source']} twice")
            row[names[source["source"]]] = (source["units"], source["sign"])
        counts.append(row)
    try:
        p = ladder.prototype(order, number(head, "ripple_db", "[filter]"))
    except ladder.LadderError as err:
        raise SynthesisError(f"filter record {path}: {err}") from None
    fc_hz = number(head, "fc_hz", "[filter]")
    if not FC_HZ[0] <= fc_hz <= FC_HZ[1]:
        raise SynthesisError(f"filter record {path}: fc_hz = {fc_hz!r} is not in {FC_HZ[0]:g} to {FC_HZ[1]:g}")
    f = ladder.Filter(ladder.Realisation(p, tuple(counts), tuple(cs)), number(head, "r0_ohm", "[filter]"), fc_hz)
    for k, entry in enumerate(rows):
        shown = number(entry, "capacitor_pf", f"integrator {k + 1}")
        if abs(shown / (f.capacitors_f[k] * 1e12) - 1) > 1e-4:
            raise SynthesisError(f"filter record {path}: integrator {k + 1} capacitor_pf = {shown!r} is not its c "
                                 f"at R0 ({f.capacitors_f[k] * 1e12:.4f} pF)")
    return f


def filter_current(path: Path = FILTER) -> bool:
    """The record holds exactly what a fresh synthesis writes."""
    return Path(path).is_file() and Path(path).read_text() == filter_text(synthesise(design.load()).filter)


# HEADROOM

def windows(c: opamp.Choices, sizes: opamp.Sizes, spread: dict[str, float]) -> dict[str, float]:
    """Each corner's largest swing of one output about vcm (V) at which the output stage keeps step 2's
    saturation margin, at the worse end of the vcm band and with the CM excursion allowance."""
    found = {}
    for name in opamp.corner_names(spread):
        op = opamp.operating_point(c, sizes, name, spread)
        m = opamp.margins(op, sizes.vcm_v, excursion_v=c.cm_excursion_mv / 1e3)
        worst = min(m["M5 output"], m["M7 output source"])
        found[name] = SWING_V + worst - c.margin_mv / 1e3
    return found


def swings(f: ladder.Filter) -> tuple[float, ...]:
    """Each integrator output's peak swing a side (V) when the filter's output swings SWING_V."""
    a, b, out = f.realisation.matrices()
    return tuple(float(x) * SWING_V for x in ladder.node_peaks(a, b, out))


@dataclass(frozen=True)
class SwingRow:
    corner: str
    window_v: float
    swings_v: tuple[float, ...]

    @property
    def worst(self) -> tuple[int, float]:
        """The integrator with the least room and that room (V); a tie goes to the first."""
        room = [self.window_v - s for s in self.swings_v]
        k = min(range(len(room)), key=lambda i: room[i])
        return k, room[k]

    @property
    def failed(self) -> bool:
        return not self.worst[1] >= 0


def swing_table(node_swings_v: tuple[float, ...], windows_v: dict[str, float]) -> list[SwingRow]:
    bad = [k for k, v in windows_v.items() if not math.isfinite(v)]
    if bad or not all(math.isfinite(v) for v in node_swings_v):
        raise SynthesisError(f"a headroom window or a node swing is not finite ({', '.join(bad) or 'a swing'})")
    return [SwingRow(k, v, tuple(node_swings_v)) for k, v in windows_v.items()]


def least_room(rows: list[SwingRow]) -> SwingRow:
    """The corner whose worst node has the least room; a tie goes to the first."""
    if not rows:
        raise SynthesisError("no corners to pick the least room from")
    return min(rows, key=lambda r: r.worst[1])


# PAPER

def paper_beside_ours(f: ladder.Filter) -> list[tuple[str, float, float, float]]:
    """The paper's C1 to C4 beside ours at its 138 kHz and 100 kOhm: our realisation's, and the plain
    prototype's g_k/(omega R) at that cutoff (no scaling, one unit a resistor)."""
    p = f.realisation.prototype
    ours = ladder.Filter(f.realisation, PAPER_R_OHM, PAPER_FC_HZ)
    g = ladder.g_values(p.order, p.ripple_db)
    omega = 2 * math.pi * ours.f_edge_hz
    plain = [g[k] / (omega * PAPER_R_OHM) for k in range(p.order)]
    paper = list(PAPER_C_PF) + [math.nan] * (p.order - len(PAPER_C_PF))
    return [(f"C{k + 1}", paper[k], plain[k] * 1e12, ours.capacitors_f[k] * 1e12) for k in range(p.order)]


# SYNTHESIS

@dataclass(frozen=True)
class Synthesis:
    settings: Settings
    limit_uvrms: float
    corners: dict[str, graphnoise.Corner]
    candidates: list[Candidate]
    chosen: Candidate
    filter: ladder.Filter


def synthesise(data: dict) -> Synthesis:
    s = settings(data)
    limit = noise_limit_uvrms(s)
    try:
        corners = graphnoise.corners(data)
        found = [assess(r, s, corners, limit) for r in candidates(s)]
    except graphnoise.GraphNoiseError as err:
        raise SynthesisError(str(err)) from None
    chosen = best(found)
    return Synthesis(s, limit, corners, found, chosen, ladder.Filter(chosen.realisation, chosen.r0_ohm, s.fc_hz))


# REPORT

def _counts_text(r: ladder.Realisation) -> str:
    return "; ".join(f"y{k + 1} " + " ".join(f"{'+' if sg > 0 else '-'}{u}{_name(j)}" for j, (u, sg) in sorted(row.items()))
                     for k, row in enumerate(r.counts))


def ladder_peak_db(p: ladder.Prototype) -> float:
    a, b, c = ladder.state_space(p)
    return 20 * math.log10(float(np.max(np.abs(ladder.response(a, b, c, ladder.grid())))))


def realised_peak_db(f: ladder.Filter) -> float:
    return 20 * math.log10(float(np.max(np.abs(f.response(ladder.grid() * f.f_edge_hz)))))


def noise_lines(x: Synthesis) -> list[str]:
    f = x.filter
    out = [f"noise at R0 {f.r0_ohm / 1e3:g} kOhm, {graphnoise.BAND_HZ[0]:g} Hz to {graphnoise.BAND_HZ[1] / 1e3:g} kHz "
           f"(uVrms; units 4kT/R at each corner's 10 kHz setting; limit {x.limit_uvrms:.1f}):",
           f"  {'corner':16s} {'unit kOhm':>9s} {'C/C_nom':>7s} {'units':>6s} "
           + " ".join(f"{f'y{k + 1}':>5s}" for k in range(graphnoise.AMPLIFIERS)) + f" {'op-amps':>7s} {'total':>6s}"]
    for name, k in x.corners.items():
        g = k.noise(f)
        out.append(f"  {name:16s} {f.r0_ohm / k.cap_factor / 1e3:9.1f} {k.cap_factor:7.4f} {g.units_uvrms:6.2f} "
                   + " ".join(f"{v:5.2f}" for v in g.each_opamp_uvrms) + f" {g.opamps_uvrms:7.2f} {g.total_uvrms:6.2f}"
                   + ("  over the limit" if g.total_uvrms > x.limit_uvrms else ""))
    return out


def report(data: dict | None = None) -> tuple[str, bool, Synthesis]:
    data = data if data is not None else design.load()
    x = synthesise(data)
    s = x.settings
    proto = ladder.prototype(s.order, s.ripple_db)
    error = ladder.check_cheby1(proto)
    wrong = ladder.cheby1_error(ladder.prototype(s.order, s.ripple_db, "resistance"))
    f = x.filter
    r = f.realisation
    c_choices = opamp.choices(data)
    sizes = opamp.read_sizes(c=c_choices)
    spread = opamp.read_spread()
    rows = swing_table(swings(f), windows(c_choices, sizes, spread))
    out = [f"prototype: order {s.order}, {s.ripple_db:g} dB, g = " + ", ".join(f"{g:.4f}" for g in proto.g)
           + (f" (g{s.order + 1} a load conductance, R_L = {proto.r_load:.4f} R_S)" if s.order % 2 == 0 else ""),
           f"fc over the ripple edge: {ladder.edge_ratio(s.order, s.ripple_db):.4f}; edge {f.f_edge_hz:.1f} Hz for "
           f"fc {s.fc_hz / 1e3:g} kHz",
           f"cheby1 check: {error:.2e} (tolerance {ladder.CHEBY1_TOL:g}); with g{s.order + 1} taken as a resistance "
           f"{wrong:.3g}",
           f"the ladder's peak gain is {ladder_peak_db(proto):+.2f} dB; the input resistor makes it up, and the "
           f"realised peak is {realised_peak_db(f):+.3f} dB; its gain against cheby1's, each about its own peak, "
           f"{ladder.shape_error_db(*r.matrices(), s.order, s.ripple_db):.4f} dB (tolerance {ladder.SHAPE_TOL_DB:g})",
           f"realisations that hold the swing, load, gain and shape checks: {len(x.candidates)}; the least "
           f"capacitance at each one's noise bound (limit {x.limit_uvrms:.1f} uVrms, R0 at most "
           f"{s.r0_max_ohm / 1e3:g} kOhm, in steps of {R0_STEP_OHM / 1e3:g} kOhm):"]
    ranked = sorted((c for c in x.candidates if c.capacitance_f is not None),
                    key=lambda c: (round(c.capacitance_f * 1e15), c.realisation.units))
    for c in ranked[:CANDIDATES_SHOWN]:
        out.append(f"  {c.capacitance_f * 1e12:7.1f} pF at R0 {c.r0_ohm / 1e3:6.0f} kOhm ({c.setting or 'capped'}), "
                   f"{c.realisation.units:2d} units a side: {_counts_text(c.realisation)}"
                   + ("  <- chosen" if c is x.chosen else ""))
    least_c = min(x.candidates, key=lambda c: (round(sum(c.realisation.c), 6), c.realisation.units))
    if least_c.capacitance_f is not None:
        out.append(f"  (the realisation of least capacitance at equal R0 needs {least_c.capacitance_f * 1e12:.1f} pF at "
                   f"its own bound, R0 {least_c.r0_ohm / 1e3:.0f} kOhm, {least_c.realisation.units} units a side)")
    out.append("largest R0 that holds the limit, chosen realisation: " + ", ".join(
        f"{k} {v / 1e3:.1f} kOhm" for k, v in x.chosen.bounds_ohm.items()))
    out.append(f"integrators (unit R0 {f.r0_ohm / 1e3:g} kOhm, {r.units} units a side, "
               f"{2 * sum(f.capacitors_f) * 1e12:.1f} pF both sides):")
    for k, row in enumerate(r.counts):
        parts = [f"{'+' if sign > 0 else '-'}{units} from {_name(j)}" for j, (units, sign) in sorted(row.items())]
        out.append(f"  y{k + 1}: C {f.capacitors_f[k] * 1e12:8.2f} pF  " + ", ".join(parts))
    out += noise_lines(x)
    mim = data["mim"]
    try:
        plan = ladder.mim_plan(f, mim["unit_w_um"], mim["unit_l_um"])
        out.append(f"MiM, drawn unit {mim['unit_w_um']:g} x {mim['unit_l_um']:g} um: {plan.units} units of "
                   f"{plan.unit_pf:.3f} pF, {plan.area_um2(mim['gap_um']) / 1e6:.3f} mm2 drawn")
    except ladder.LadderError as err:
        out.append(f"MiM, drawn unit {mim['unit_w_um']:g} x {mim['unit_l_um']:g} um: {err}")
    side, plan = mim_unit(f, mim)
    kind = "cap_mim_m3_2 stacked over cap_mim_m3_1" if plan.plates == 2 else "cap_mim_m3_1"
    out.append(f"MiM, the filter's unit {side:g} x {side:g} um, {kind}: {plan.units} units of {plan.unit_pf:.3f} pF "
               f"(whole units a side {', '.join(map(str, plan.whole))}, fractions "
               f"{', '.join(f'{x:.3f}' for x in plan.fraction_pf)} pF), {plan.area_um2(mim['gap_um']) / 1e6:.3f} mm2 drawn")
    out.append(f"node swings a side at {2 * SWING_V:g} V peak differential out (V): "
               + " ".join(f"y{k + 1} {v:.3f}" for k, v in enumerate(rows[0].swings_v)))
    for row in rows:
        k, room = row.worst
        out.append(f"  {row.corner:16s} window {row.window_v:.3f} V  least room {room * 1e3:+.0f} mV (y{k + 1})"
                   + ("  FAIL" if row.failed else ""))
    tight = least_room(rows)
    out.append(f"  least room of all: {tight.worst[1] * 1e3:+.0f} mV at {tight.corner} (y{tight.worst[0] + 1})")
    out.append("the reference paper's 138 kHz, 100 kOhm set beside ours (pF, for comparison only):")
    for name, paper, plain, ours in paper_beside_ours(f):
        out.append(f"  {name}: paper {paper:.3f}, plain prototype {plain:.2f}, ours {ours:.2f}")
    return "\n".join(out), any(row.failed for row in rows), x


def main() -> int:
    start = time.monotonic()
    text, failed, x = report()
    path = write_filter(x.filter)
    print(text)
    print(f"wrote {path.relative_to(ROOT)}; step 3 took {time.monotonic() - start:.1f} s")
    if failed:
        print("synthesis failed: a node swings past the op-amp's headroom window")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
