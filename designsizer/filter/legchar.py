from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .. import ROOT
from ..kit import design, pdk, spice
from ..kit import progress, publish
from ..kit.tuning import TARGET_OHM, LegCharError, Settings, crossing_v, settings

BENCH = ROOT / "benches" / "rmos_leg_char.spice"
SCHEMATIC = ROOT / "cells" / "ds_rmos_leg.spice"
RUN_ROOT = ROOT / "build" / "char" / "rmos_leg"
DOC_NAME = "rmos_leg.md"
PLOT_NAME = "rmos_leg_r_vctrl.png"
TABLE_VCTRL_V = (0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
POLY_TOL = 0.05                # catches a factor of 2 or a wrong width, not the model's fine terms
SCHEMATIC_TOL = 0.02           # the wiring of the extracted leg is below 1 % of R_leg
AC_TOL = 0.01                  # chord (dv = 10 mV) against slope of a near-linear leg
LEAK_SHARE = 0.01              # i_b off i_a by more than this: the point is set by leakage to vss
GRID_TOL_V = 1e-6              # wrdata prints 9 digits; a grid point is "exactly" within this
DC_COLUMNS = 10                # five wrdata pairs: r_leg r_poly r_mos i_a i_b
AC_COLUMNS = 2
FIRST_CUT = "## First cut"
FIRST_CUT_PLACEHOLDER = "(written by the cell designer)"


def all_corners(config: Path = pdk.CONFIG) -> list[tuple[pdk.Corner, bool]]:
    """(corner, locked): the locked corners in their order, then the project's own."""
    try:
        found = pdk.all_corners(config)
    except pdk.PdkError as err:
        raise LegCharError(f"corners: {err}") from None
    if "tt" not in [corner.name for corner, _ in found]:
        raise LegCharError("the corners lack tt, which the hand checks need")
    return found


# DECKS AND TABLES

def fill(template: str, fields: dict[str, object]) -> str:
    return spice.fill(template, fields, LegCharError)


def deck(corner: pdk.Corner, netlist: Path, s: Settings, bench: Path = BENCH) -> str:
    if not Path(bench).is_file():
        raise LegCharError(f"bench template {bench} is missing")
    if not Path(netlist).is_file():
        raise LegCharError(f"leg netlist {netlist} is missing")
    return fill(Path(bench).read_text(), {
        "corner_header": pdk.corner_header(corner).rstrip("\n"),
        "netlist": Path(netlist).resolve(),
        "vcm_v": f"{s.vcm_v:g}", "dv_v": f"{s.dv_v:g}",
        "vctrl_start_v": f"{s.start_v:g}", "vctrl_stop_v": f"{s.stop_v:g}", "vctrl_step_v": f"{s.step_v:g}",
        "vctrl_count": s.count, "ac_vctrl_v": f"{s.hand_check_vctrl_v:g}",
        "dc_file": "leg_dc.txt", "ac_file": "leg_ac.txt"})


@dataclass
class Sweep:
    corner: pdk.Corner
    locked: bool
    source: str                     # "extracted" or "schematic"
    vctrl_v: list[float]
    r_leg_ohm: list[float]
    r_poly_ohm: list[float]
    r_mos_ohm: list[float]
    i_a_a: list[float]
    i_b_a: list[float]
    ac_vctrl_v: float
    r_ac_ohm: float
    run_dir: Path = field(default=Path("."))


DC_NAMES = ("r_leg", "r_poly", "r_mos", "i_a", "i_b")


def read_dc(path: Path, config: Settings) -> dict[str, list[float]]:
    rows = spice.read_table(path, DC_COLUMNS)
    if len(rows) != config.count:
        raise LegCharError(f"{path}: {len(rows)} points, the sweep has {config.count}")
    for number, row in enumerate(rows, 1):
        if not all(math.isfinite(x) for x in row):
            raise LegCharError(f"{path}: row {number} holds nan or inf ({row})")
    columns = {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(DC_NAMES)}
    vctrl = [row[0] for row in rows]
    for n, row in enumerate(rows):
        if any(abs(row[2 * k] - row[0]) > GRID_TOL_V for k in range(len(DC_NAMES))):
            raise LegCharError(f"{path}: row {n + 1} mixes sweep values {row[0::2]}")
        if abs(row[0] - (config.start_v + n * config.step_v)) > GRID_TOL_V:
            raise LegCharError(f"{path}: row {n + 1} is at vctrl {row[0]} V, not on the grid")
    for n, (i_a, r_leg) in enumerate(zip(columns["i_a"], columns["r_leg"])):
        if not (i_a > 0 and r_leg > 0):
            raise LegCharError(f"{path}: row {n + 1} has I(a) = {i_a} A, R_leg = {r_leg} ohm")
    columns["vctrl"] = vctrl
    return columns


def read_ac(path: Path) -> float:
    rows = spice.read_table(path, AC_COLUMNS)
    if len(rows) != 1 or not abs(rows[0][0] - 1.0) <= 1e-9:
        raise LegCharError(f"{path}: expected one point at 1 Hz, got {rows}")
    r_ac = rows[0][1]
    if not (math.isfinite(r_ac) and r_ac > 0):
        raise LegCharError(f"{path}: AC resistance {r_ac} ohm")
    return r_ac


def read_sweep(run_dir: Path, corner: pdk.Corner, locked: bool, source: str, config: Settings) -> Sweep:
    dc = read_dc(Path(run_dir) / "leg_dc.txt", config)
    r_ac = read_ac(Path(run_dir) / "leg_ac.txt")
    return Sweep(corner, locked, source, dc["vctrl"], dc["r_leg"], dc["r_poly"], dc["r_mos"], dc["i_a"],
                 dc["i_b"], config.hand_check_vctrl_v, r_ac, Path(run_dir))


# POST-PROCESSING

def index_at(vctrl_v: list[float], v: float) -> int:
    """The index of the sweep point at exactly v (within GRID_TOL_V); none is an error."""
    hits = [i for i, x in enumerate(vctrl_v) if abs(x - v) <= GRID_TOL_V]
    if len(hits) != 1:
        raise LegCharError(f"the sweep has {len(hits)} points at vctrl = {v:g} V, needs one")
    return hits[0]


def value_at(vctrl_v: list[float], values: list[float], v: float) -> float:
    return values[index_at(vctrl_v, v)]


def ratio(vctrl_v: list[float], r_ohm: list[float], lo_v: float, hi_v: float) -> float:
    """Tuning reach R(lo_v) / R(hi_v)."""
    return value_at(vctrl_v, r_ohm, lo_v) / value_at(vctrl_v, r_ohm, hi_v)


def nearest_index(r_ohm: list[float], target_ohm: float = TARGET_OHM) -> int:
    """The point with R nearest target in log R; a tie goes to the first point."""
    if not r_ohm or any(not (math.isfinite(r) and r > 0) for r in r_ohm):
        raise LegCharError(f"resistances {r_ohm} are not all positive")
    return min(range(len(r_ohm)), key=lambda i: (abs(math.log(r_ohm[i] / target_ohm)), i))


def extremes(values: dict[str, float]) -> tuple[str, str]:
    """Names of the least and the greatest value; a tie goes to the first name in sort order."""
    if not values:
        raise LegCharError("no values to compare")
    odd = sorted(name for name, x in values.items()
                 if isinstance(x, bool) or not isinstance(x, (int, float)) or math.isnan(x))
    if odd:
        raise LegCharError(f"values of {odd} are not numbers, so there is no least or greatest")
    return (min(values, key=lambda n: (values[n], n)), min(values, key=lambda n: (-values[n], n)))


def leakage_bound(sweep: Sweep, i: int) -> bool:
    """True where the current out at b differs from the current in at a (leakage to vss)."""
    return abs(1 - sweep.i_b_a[i] / sweep.i_a_a[i]) > LEAK_SHARE


# HAND CHECKS

@dataclass(frozen=True)
class Check:
    name: str
    value: float
    reference: float
    tol: float
    unit: str = "kOhm"

    @property
    def rel_err(self) -> float:
        try:
            return (self.value - self.reference) / self.reference
        except ZeroDivisionError:
            return math.nan

    @property
    def passed(self) -> bool:
        """A check on a value that is not a finite number fails."""
        return math.isfinite(self.rel_err) and abs(self.rel_err) <= self.tol


def checks(ext_tt: Sweep, sch_tt: Sweep, hand: pdk.HandPoly, s: Settings) -> list[Check]:
    v = s.hand_check_vctrl_v
    i = index_at(ext_tt.vctrl_v, v)
    j = index_at(sch_tt.vctrl_v, v)
    return [
        Check(f"poly part at tt, vctrl {v:g} V: extracted vs kit equations",
              ext_tt.r_poly_ohm[i] / 1e3, hand.r_ohm / 1e3, POLY_TOL),
        Check(f"R_leg at tt, vctrl {v:g} V: extracted vs schematic leg",
              ext_tt.r_leg_ohm[i] / 1e3, sch_tt.r_leg_ohm[j] / 1e3, SCHEMATIC_TOL),
        Check(f"R_leg at tt, vctrl {v:g} V: DC dv/I vs AC 1/|I| at 1 Hz",
              ext_tt.r_leg_ohm[i] / 1e3, ext_tt.r_ac_ohm / 1e3, AC_TOL),
    ]


# RUNS

def characterise(corners: list[tuple[pdk.Corner, bool]], netlist: Path, s: Settings, run_root: Path = RUN_ROOT,
                 schematic: Path | None = SCHEMATIC) -> tuple[list[Sweep], Sweep | None]:
    """Runs the extracted leg at every corner, and the schematic leg at tt when `schematic` is given."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LegCharError(f"extracted netlist {netlist} is missing (run signoff extract signoff/filter.toml "
                           f"ds_rmos_leg)")
    jobs, what = [], []
    for corner, locked in corners:
        run_dir = Path(run_root) / corner.name
        jobs.append((deck(corner, netlist, s), run_dir, "rmos_leg_char"))
        what.append((run_dir, corner, locked, "extracted"))
    if schematic is not None:
        tt = next((c for c, _ in corners if c.name == "tt"), None)
        if tt is None:
            raise LegCharError("the schematic comparison needs the tt corner")
        run_dir = Path(run_root) / "tt_schematic"
        jobs.append((deck(tt, Path(schematic), s), run_dir, "rmos_leg_char"))
        what.append((run_dir, tt, True, "schematic"))
    for _, run_dir, _ in jobs:
        for old in ("leg_dc.txt", "leg_ac.txt"):
            (run_dir / old).unlink(missing_ok=True)  # a stale table must not pass for this run's
    labels = [f"characterise {c.name} {src}" for _, c, _, src in what]

    def figure(label: str) -> str:
        d, c, locked, src = what[labels.index(label)]
        w = read_sweep(d, c, locked, src, s)
        x = crossing_v(w.vctrl_v, w.r_leg_ohm)
        return (f"R_leg {kohm(w.r_leg_ohm[-1])} kOhm at vctrl {w.vctrl_v[-1]:g} V, 1 MOhm at "
                + ("no vctrl" if x is None else f"{x:.3f} V"))

    spice.run_many(jobs, finished=progress.Batch(labels, figure).finished)
    sweeps = [read_sweep(d, c, locked, src, s) for d, c, locked, src in what]
    ext = [w for w in sweeps if w.source == "extracted"]
    sch = next((w for w in sweeps if w.source == "schematic"), None)
    return ext, sch


# DOCUMENT

def rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def kohm(r_ohm: float) -> str:
    k = r_ohm / 1e3
    return f"{k:.4g}" if k < 1e5 else f"{k:.3e}"


def first_cut(existing: str) -> str:
    """The text of the "First cut" section of an existing document, or the placeholder."""
    lines = existing.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == FIRST_CUT)
    except StopIteration:
        return FIRST_CUT_PLACEHOLDER
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    body = "\n".join(lines[start + 1:end]).strip("\n")
    return body if body.strip() else FIRST_CUT_PLACEHOLDER


def plot(sweeps: list[Sweep], path: Path, run_label: str) -> bool:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7.5, 5))
    for w in sweeps:
        ax.semilogy(w.vctrl_v, w.r_leg_ohm, "-" if w.locked else "--", marker=".",
                    label=w.corner.name + ("" if w.locked else " (project's own)"))
    ax.axhline(TARGET_OHM, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("R_leg (ohm)")
    ax.set_title("ds_rmos_leg extracted, R_leg = dv / I(a)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.005, run_label, fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    wrote = publish.save_figure(fig, path, dpi=110)
    plt.close(fig)
    return wrote


def document(sweeps: list[Sweep], sch: Sweep, hand_tt: pdk.HandPoly, hands: dict[str, pdk.HandPoly],
             results: list[Check], s: Settings, netlist: Path, run_label: str, date: str, existing: str) -> str:
    locked = [w.corner.name for w in sweeps if w.locked]
    own = [w.corner.name for w in sweeps if not w.locked]
    lo, hi, v = s.ratio_lo_v, s.ratio_hi_v, s.hand_check_vctrl_v
    out = [
        "# ds_rmos_leg: characterisation of the extracted tuning leg",
        "",
        f"Generated by `make characterise` (python3 -m designsizer.cli characterise) on {date}, from "
        f"{rel(netlist)} with benches/rmos_leg_char.spice; run folders build/char/rmos_leg/CORNER/.",
        f"Corners: {', '.join(locked)} (locked, signoff/filter.limits.toml) and {', '.join(own) or 'none'} "
        f"(the project's own, signoff/filter.toml; not locked).",
        "",
        FIRST_CUT,
        "",
        first_cut(existing),
        "",
        "## R_leg per corner",
        "",
        f"a at vcm + dv/2, b at vcm - dv/2 (vcm {s.vcm_v:g} V, dv {s.dv_v * 1e3:g} mV), vss at 0; vctrl from "
        f"{s.start_v:g} to {s.stop_v:g} V in {s.step_v:g} V ({s.count} points). R_leg = dv / I(a) in kOhm. "
        f"(L): leakage-bound point, the current out at b differs from I(a) by more than {LEAK_SHARE:.0%}.",
        "",
        "| corner | kind | " + " | ".join(f"R @ {x:g} V" for x in TABLE_VCTRL_V)
        + f" | poly share near 1 MOhm | R({lo:g})/R({hi:g}) | vctrl at 1 MOhm (V) |",
        "|---|---|" + "---:|" * len(TABLE_VCTRL_V) + "---:|---:|---:|",
    ]
    for w in sweeps:
        cells = []
        for x in TABLE_VCTRL_V:
            i = index_at(w.vctrl_v, x)
            cells.append(kohm(w.r_leg_ohm[i]) + (" (L)" if leakage_bound(w, i) else ""))
        n = nearest_index(w.r_leg_ohm)
        share = f"{w.r_poly_ohm[n] / w.r_leg_ohm[n]:.1%} at {w.vctrl_v[n]:.2f} V"
        ratio_txt = f"{ratio(w.vctrl_v, w.r_leg_ohm, lo, hi):.4g}"
        if leakage_bound(w, index_at(w.vctrl_v, lo)):
            ratio_txt += " (L)"
        x = crossing_v(w.vctrl_v, w.r_leg_ohm)
        out.append(f"| {w.corner.name} | {'locked' if w.locked else 'project'} | " + " | ".join(cells)
                   + f" | {share} | {ratio_txt} | {'not reached' if x is None else f'{x:.3f}'} |")
    out += [
        "",
        "## Hand checks at tt",
        "",
        "| check | reference (kOhm) | simulated (kOhm) | difference | tolerance | result |",
        "|---|---:|---:|---:|---:|---|",
    ]
    for c in results:
        out.append(f"| {c.name} | {c.reference:.4g} | {c.value:.4g} | {c.rel_err:+.2%} | {c.tol:.0%} | "
                   f"{'pass' if c.passed else 'FAIL'} |")
    h = hand_tt
    out += [
        "",
        f"Poly part by hand, kit equations of sky130_fd_pr__res_xhigh_po ({pdk.KIT_RES_FILE}) at tt, "
        f"{h.temp_c:g} C:",
        "",
        "| quantity | value |",
        "|---|---:|",
        f"| w, l (um) | {h.w_um:g}, {h.l_um:g} |",
        f"| polycd (um), sw_polycd of {h.fet_file} | {h.polycd_um:g} |",
        f"| leff = l - 0.0592 (um) | {h.leff_um:.4f} |",
        f"| weff = w - 0.056 + 2 polycd (um) | {h.weff_um:.4f} |",
        f"| body width weff - 0.0672 (0.69 - w) (um) | {h.wbody_um:.6f} |",
        f"| squares | {h.squares:.3f} |",
        f"| rs (ohm/sq), {h.res_file} | {h.rs_ohm_sq:g} |",
        f"| body at 25 C (kOhm) | {h.rbody_nom_ohm / 1e3:.4f} |",
        f"| body tc1 = -1.47e-3 - 5e-7 rs (1/K), tc2 {pdk.BODY_TC2:g} | {h.tc1_body:.4g} |",
        f"| body at {h.temp_c:g} C (kOhm) | {h.rbody_ohm / 1e3:.4f} |",
        f"| two heads 188.2 / (body width + 1.41) each, at {h.temp_c:g} C (kOhm) | {h.rheads_ohm / 1e3:.4f} |",
        f"| poly part (kOhm) | {h.r_ohm / 1e3:.4f} |",
        "",
        f"The simulated poly part is (v(a) - v(xleg.n1)) / I(a), so it holds the extracted wiring of a as well. "
        f"The schematic leg at tt gives R_leg {kohm(sch.r_leg_ohm[index_at(sch.vctrl_v, v)])} kOhm at {v:g} V.",
        "",
        f"## Poly and MOS parts at vctrl {v:g} V per corner",
        "",
        "Information, not a check: the kit equations with their temperature coefficients against the simulated "
        "poly part.",
        "",
        "| corner | temp (C) | rs (ohm/sq) | poly, kit equations (kOhm) | poly, simulated (kOhm) | difference | "
        "MOS part, simulated (kOhm) |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    for w in sweeps:
        i, hp = index_at(w.vctrl_v, v), hands[w.corner.name]
        out.append(f"| {w.corner.name} | {w.corner.temp:g} | {hp.rs_ohm_sq:g} | {hp.r_ohm / 1e3:.2f} | "
                   f"{w.r_poly_ohm[i] / 1e3:.2f} | {(w.r_poly_ohm[i] - hp.r_ohm) / hp.r_ohm:+.1%} | "
                   f"{w.r_mos_ohm[i] / 1e3:.1f} |")
    out += ["", "## R_leg against vctrl", "",
            f"![R_leg against vctrl per corner]({PLOT_NAME})", "",
            f"{PLOT_NAME}: made by the run of {run_label}; log R_leg against vctrl, one curve a corner "
            f"(dashed: the project's own corners), dotted line at 1 MOhm.", "",
            "## Notes", ""]
    out += notes(sweeps, hands, s)
    return "\n".join(out) + "\n"


def notes(sweeps: list[Sweep], hands: dict[str, pdk.HandPoly], config: Settings) -> list[str]:
    """Observations read off the results (each line is computed, none is typed in)."""
    found = []
    lo = config.ratio_lo_v
    bound = [w for w in sweeps if leakage_bound(w, index_at(w.vctrl_v, lo))]
    if bound:
        tops = []
        for w in bound:
            top = max(w.vctrl_v[i] for i in range(len(w.vctrl_v)) if leakage_bound(w, i))
            tops.append(f"{w.corner.name} up to {top:.2f} V")
        found.append(f"- Leakage-bound points (current out at b differs from I(a) by more than "
                     f"{LEAK_SHARE:.0%}): {', '.join(tops)}. There R_leg is set by the current from the inner "
                     f"nodes to vss, not by the channel (junction leakage, and ngspice's default gmin of "
                     f"1e-12 S across each junction), "
                     f"so R({lo:g}) and the ratio R({lo:g})/R({config.ratio_hi_v:g}) are that current's figures.")
    missed = [w.corner.name for w in sweeps if crossing_v(w.vctrl_v, w.r_leg_ohm) is None]
    if missed:
        found.append(f"- R_leg = 1 MOhm is not reached in {config.start_v:g} to {config.stop_v:g} V at: "
                     f"{', '.join(missed)}.")
    v = config.hand_check_vctrl_v
    poly = {w.corner.name: w.r_poly_ohm[index_at(w.vctrl_v, v)] for w in sweeps}
    by_res: dict[str, list[Sweep]] = {}
    flat = False
    for w in sweeps:
        by_res.setdefault(w.corner.res, []).append(w)
    for res, group in by_res.items():
        if len({w.corner.temp for w in group}) < 2:
            continue
        named = {w.corner.name: w for w in group}
        cold, hot = (named[n] for n in extremes({n: w.corner.temp for n, w in named.items()}))
        sim = poly[hot.corner.name] / poly[cold.corner.name] - 1
        kit = hands[hot.corner.name].r_ohm / hands[cold.corner.name].r_ohm - 1
        found.append(f"- Poly part, res {res}, {cold.corner.name} ({cold.corner.temp:g} C) to {hot.corner.name} "
                     f"({hot.corner.temp:g} C): simulated {sim:+.2%}, kit equations {kit:+.1%}.")
        flat = flat or (abs(kit) > POLY_TOL and abs(sim) < 0.1 * abs(kit))
    if flat:
        found.append("- The simulated body of res_xhigh_po does not follow its model's tc1 and tc2. In the kit's "
                     "combined models, which signoff and the project load, the body resistance is an expression "
                     "of v(t1,t2), and ngspice applies no model temperature coefficients to such a resistor, so "
                     "only the heads move. Away from 25 C the simulated poly part is off the kit equations by the "
                     "tc1 term. The kit's older ngspice library (libs.tech/ngspice) does move the body "
                     "(design review DR16).")
    mos = {w.corner.name: w.r_mos_ohm[index_at(w.vctrl_v, v)] for w in sweeps}
    lo_c, hi_c = extremes(mos)
    found.append(f"- MOS part at {v:g} V: least {mos[lo_c] / 1e3:.1f} kOhm ({lo_c}), greatest "
                 f"{mos[hi_c] / 1e3:.1f} kOhm ({hi_c}).")
    return found or ["- none"]


# STEP

def main(netlist: Path, docs_dir: Path, run_root: Path = RUN_ROOT) -> int:
    data = design.load()
    s = settings(data)
    corners = all_corners()
    leg = data["leg"]
    for x in (*TABLE_VCTRL_V, s.ratio_lo_v, s.ratio_hi_v, s.hand_check_vctrl_v):
        index_at([s.start_v + n * s.step_v for n in range(s.count)], x)
    sweeps, sch = characterise(corners, Path(netlist), s, run_root)
    tt = next(w for w in sweeps if w.corner.name == "tt")
    hands = {c.name: pdk.hand_poly(c, leg["poly_w_um"], leg["poly_l_um"]) for c, _ in corners}
    results = checks(tt, sch, hands["tt"], s)
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    docs_dir = Path(docs_dir)
    docs_dir.mkdir(parents=True, exist_ok=True)
    doc_path = docs_dir / DOC_NAME
    existing = doc_path.read_text() if doc_path.is_file() else ""
    # the plot names the command and netlist but not the date, so that a rerun draws the same pixels
    wrote_plot = plot(sweeps, docs_dir / PLOT_NAME, f"make characterise, {rel(Path(netlist))}")
    run_label = f"make characterise, {date}, {rel(Path(netlist))}"
    text = document(sweeps, sch, hands["tt"], hands, results, s, Path(netlist), run_label, date, existing)
    wrote_doc = publish.write_doc(doc_path, text)
    for path, wrote in ((doc_path, wrote_doc), (docs_dir / PLOT_NAME, wrote_plot)):
        print(f"{'wrote' if wrote else 'unchanged'} {path}")
    for w in sweeps:
        x = crossing_v(w.vctrl_v, w.r_leg_ohm)
        print(f"{w.corner.name}: R_leg {' '.join(kohm(value_at(w.vctrl_v, w.r_leg_ohm, v)) for v in TABLE_VCTRL_V)}"
              f" kOhm; ratio {ratio(w.vctrl_v, w.r_leg_ohm, s.ratio_lo_v, s.ratio_hi_v):.4g}; 1 MOhm at "
              f"{'not reached' if x is None else f'{x:.3f} V'}")
    for c in results:
        print(f"{'pass' if c.passed else 'FAIL'}: {c.name}: {c.value:.4g} vs {c.reference:.4g} kOhm "
              f"({c.rel_err:+.2%}, tolerance {c.tol:.0%})")
    return 0 if all(c.passed for c in results) else 1
