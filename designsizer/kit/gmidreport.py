from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .. import ROOT
from . import gmid, pdk, spice
from . import progress, publish

POINT_BENCH = ROOT / "benches" / "gmid_point.spice"
RUN_ROOT = ROOT / "build" / "gmid_check"
ACCURACY_RUN_ROOT = ROOT / "build" / "gmid_accuracy"
DOC = ROOT / "docs" / "gmid.md"
PLOTS = ROOT / "docs" / "gmid"
SWEEP_RECORD = gmid.SWEEP_RECORD

CHECK_CORNERS = ("tt", "ss_cold_rchigh", "ff_hot_rclow")
# just above the worst interpolation error that make gmid-report measures between grid points at tt;
# a factor of 2 or an nfet/pfet swap is far outside
TOLERANCE = {"id": 0.08, "gm": 0.08, "gds": 0.15}
POINT_COLUMNS = 6              # three wrdata pairs: id gm gds

ACCURACY_CORNER = "tt"
ACCURACY_BIAS = (1.0, 0.45, 0.0, 12.0)   # L um, |VDS| V, VSB V, gm/ID on the two axes held
HEADROOM_GM_ID = (10.0, 15.0, 20.0)
HEADROOM_L_UM = (0.5, 1.0, 2.0, 4.0)
HEADROOM_VDS_V = 0.6
PLOT_L_UM = 1.0
PLOT_VDS_V = 0.6
KINK_MIN = 0.01               # 1/V
PLOT_VGS_V = (0.2, 1.8)
PLOT_POINTS = 161
BENCH_POINTS = 1000
BENCH_SEED = 1

KIT_BENCH = ROOT / "benches" / "kit_vth.spice"
KIT_RUN_ROOT = ROOT / "build" / "kit_vth"
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
KIT_CORNER = "tt"
KIT_W_UM, KIT_L_UM = 3.0, 0.15     # the kit's regression test size, M=1
KIT_SUPPLY_V = 3.3
KIT_RG_OHM, KIT_RD_OHM = 680.0, 100.0
KIT_GATE_STOP_V, KIT_GATE_STEP_V = 1.2, 0.01
KIT_GATE_POINTS_V = (0.85, 0.98)   # sweep points 85 and 98, through which the line is drawn
KIT_MATCH_V = 0.005                # the bench at the kit's size against the kit's baseline


class ReportError(RuntimeError):
    """A check or report of the gm/ID tables that cannot be made."""


@dataclass(frozen=True)
class CheckPoint:
    device: str
    l_um: float
    gm_id: float
    id_ua: float
    vds_v: float
    vsb_v: float
    finger_w_um: float | None = None   # forces a tabled width; None lets sizing pick


# Off the grid in L, gm/ID, vds and vsb, so that every interpolation is used. The first four take
# the width that sizing picks; the others force each narrow width, with currents for about eight
# fingers at tt, so that a whole number of fingers fits at every check corner.
CHECK_POINTS = (
    CheckPoint("sky130_fd_pr__nfet_01v8", 1.2, 12.0, 40.0, 0.5, 0.15),
    CheckPoint("sky130_fd_pr__pfet_01v8", 0.6, 12.0, 20.0, 0.4, 0.1),
    CheckPoint("sky130_fd_pr__nfet_01v8_lvt", 1.2, 14.0, 40.0, 0.5, 0.0),
    CheckPoint("sky130_fd_pr__pfet_01v8_lvt", 0.6, 12.0, 20.0, 0.4, 0.0),
    CheckPoint("sky130_fd_pr__nfet_01v8", 1.2, 12.0, 79.7, 0.5, 0.2, 4.0),
    CheckPoint("sky130_fd_pr__nfet_01v8", 1.2, 12.0, 37.7, 0.5, 0.2, 2.0),
    CheckPoint("sky130_fd_pr__nfet_01v8", 2.5, 10.0, 10.8, 0.5, 0.2, 0.84),
    CheckPoint("sky130_fd_pr__nfet_01v8", 2.5, 10.0, 6.4, 0.5, 0.2, 0.5),
    CheckPoint("sky130_fd_pr__pfet_01v8", 2.5, 12.0, 8.7, 0.5, 0.2, 4.0),
    CheckPoint("sky130_fd_pr__pfet_01v8", 2.5, 12.0, 4.2, 0.5, 0.2, 2.0),
    CheckPoint("sky130_fd_pr__nfet_01v8_lvt", 2.5, 12.0, 13.5, 0.5, 0.2, 1.5),
    CheckPoint("sky130_fd_pr__pfet_01v8_lvt", 2.5, 12.0, 5.1, 0.5, 0.2, 4.0),
)


# SECOND SIMULATION

def point_deck(device: str, corner: pdk.Corner, w_um: float, nf: int, l_um: float, vgs_v: float, vds_v: float,
               vsb_v: float, bench: Path = POINT_BENCH) -> str:
    polarity, _ = gmid.device_info(device)
    if not Path(bench).is_file():
        raise ReportError(f"bench template {bench} is missing")
    if not (w_um > 0 and l_um > 0 and isinstance(nf, int) and nf >= 1):
        raise ReportError(f"W {w_um} um, L {l_um} um and {nf} fingers must be above 0")
    sign = 1 if polarity == "n" else -1
    ad, as_, pd, ps = gmid.diffusion(w_um, nf)
    return spice.fill(Path(bench).read_text(), {
        "device": device, "polarity": "nfet" if polarity == "n" else "pfet", "corner": corner.name,
        "corner_header": pdk.corner_header(corner).rstrip("\n"),
        "vg_v": f"{sign * vgs_v:.6g}", "vd_v": f"{sign * vds_v:.6g}", "vb_v": f"{-sign * vsb_v:.6g}",
        "w_um": f"{w_um:.6g}", "l_um": f"{l_um:.6g}", "nf": nf,
        "ad_um2": f"{ad:.6g}", "as_um2": f"{as_:.6g}", "pd_um": f"{pd:.6g}", "ps_um": f"{ps:.6g}"},
                      ReportError)


def read_point(path: Path) -> dict[str, float]:
    rows = spice.read_table(path, POINT_COLUMNS)
    if len(rows) != 1:
        raise ReportError(f"{path}: {len(rows)} rows, expected one operating point")
    values = dict(zip(("id", "gm", "gds"), rows[0][1::2]))
    for name, v in values.items():
        if not (math.isfinite(v) and v > 0):
            raise ReportError(f"{path}: {name} = {v} is not a positive number")
    return values


@dataclass(frozen=True)
class Comparison:
    point: CheckPoint
    corner: str
    sized: gmid.Sized
    simulated: dict[str, float]
    errors: dict[str, float]
    tolerance: dict[str, float]

    @property
    def passed(self) -> bool:
        return all(abs(self.errors[q]) <= self.tolerance[q] for q in self.tolerance)

    @property
    def worst(self) -> tuple[str, float]:
        """The quantity furthest outside its tolerance, as a share of the tolerance."""
        name = max(self.tolerance, key=lambda q: abs(self.errors[q]) / self.tolerance[q])
        return name, self.errors[name]


def compare(point: CheckPoint, corner: str, sized: gmid.Sized, simulated: dict[str, float],
            tolerance: dict[str, float] = TOLERANCE) -> Comparison:
    predicted = {"id": sized.id_a, "gm": sized.gm_s, "gds": sized.gds_s}
    errors = {}
    for q in tolerance:
        if q not in simulated:
            raise ReportError(f"the simulation lacks {q}")
        p, s = predicted[q], simulated[q]
        if not (math.isfinite(p) and math.isfinite(s) and p > 0 and s > 0):
            raise ReportError(f"{q}: predicted {p}, simulated {s}; both must be positive numbers")
        errors[q] = p / s - 1
    return Comparison(point, corner, sized, dict(simulated), errors, dict(tolerance))


def check_corners() -> list[pdk.Corner]:
    found = {c.name: c for c, _ in gmid.table_corners()}
    missing = [name for name in CHECK_CORNERS if name not in found]
    if missing:
        raise ReportError(f"check corners {missing} are not corners of the project")
    return [found[name] for name in CHECK_CORNERS]


def run_checks(points=CHECK_POINTS, corners: list[pdk.Corner] | None = None, folder: Path = gmid.TABLES,
               run_root: Path = RUN_ROOT, simulate_as: dict[str, str] | None = None,
               name: str = "check") -> list[Comparison]:
    """Sizes each point from the tables and simulates that device directly. simulate_as maps a
    device to the one put in the deck (tests use it to plant an nfet/pfet swap). A line a device and
    corner, named by name, reports the points' worst ID error as they finish."""
    corners = corners if corners is not None else check_corners()
    simulate_as = simulate_as or {}
    jobs, sized_all = [], []
    for corner in corners:
        for number, point in enumerate(points):
            sized = gmid.size(point.device, corner.name, point.l_um, point.gm_id, point.id_ua * 1e-6, point.vds_v,
                              point.vsb_v, finger_w_um=point.finger_w_um, folder=folder)
            device = simulate_as.get(point.device, point.device)
            run_dir = Path(run_root) / f"{number:03d}_{point.device}__{corner.name}"
            stale = run_dir / "point.txt"
            if stale.exists():
                stale.unlink()
            jobs.append((point_deck(device, corner, sized.w_um, sized.nf, point.l_um, sized.vgs_v, point.vds_v,
                                    point.vsb_v), run_dir, "point"))
            sized_all.append((point, corner, sized))
    labels = [f"gmid-report {name} {point.device.removeprefix('sky130_fd_pr__')} {corner.name}"
              for point, corner, _ in sized_all]

    def figure(label: str) -> str:
        found = [compare(point, corner.name, sized, read_point(Path(run_dir) / "point.txt"))
                 for each, (point, corner, sized), (_, run_dir, _) in zip(labels, sized_all, jobs) if each == label]
        worst_id = max((c.errors["id"] for c in found), key=abs)
        outside = sum(not c.passed for c in found)
        return (f"{len(found)} points, worst ID error {100 * worst_id:+.2f} %, "
                + (f"{outside} outside their tolerance" if outside else "all inside their tolerance"))

    spice.run_many(jobs, finished=progress.Batch(labels, figure).finished)
    return [compare(point, corner.name, sized, read_point(Path(run_dir) / "point.txt"))
            for (point, corner, sized), (_, run_dir, _) in zip(sized_all, jobs)]


# INTERPOLATION

def accuracy_points(device: str, w_um: float = gmid.W_REF_UM, folder: Path = gmid.TABLES) -> list[tuple[str, CheckPoint]]:
    """(axis, point) halfway between neighbouring grid values on one axis at a time (geometric
    halfway in L), with the others on the grid, and the current that gives one finger of the
    table's width, so that only the interpolation is seen."""
    table = gmid.load(device, ACCURACY_CORNER, w_um, folder=folder)
    l_um, vds, vsb, gm_id = ACCURACY_BIAS
    found = []
    halves = {
        "L": [(math.sqrt(a * b), vds, vsb) for a, b in zip(table.l_um, table.l_um[1:])],
        "VDS": [(l_um, (a + b) / 2, vsb) for a, b in zip(table.vds_v, table.vds_v[1:])],
        "VSB": [(l_um, vds, (a + b) / 2) for a, b in zip(table.vsb_v, table.vsb_v[1:])],
    }
    for axis, biases in halves.items():
        for length, drain, body in biases:
            id_w = table.lookup("ID_W", L=length, VDS=drain, VSB=body, GM_ID=gm_id)
            found.append((axis, CheckPoint(device, float(length), gm_id, 1e6 * id_w * table.w_um,
                                           float(drain), float(body), table.w_um)))
    return found


def accuracy_summary(labelled: list[tuple[str, CheckPoint]], results: list[Comparison]) -> list[dict]:
    """Per device and axis, the largest error of each quantity and the point where it occurs."""
    rows = {}
    for (axis, point), result in zip(labelled, results):
        width = result.sized.finger_w_um
        row = rows.setdefault((point.device, width, axis),
                              {"device": point.device, "w_um": width, "axis": axis, "points": 0, "failed": 0})
        row["failed"] += not result.passed
        row["points"] += 1
        for q, error in result.errors.items():
            if q not in row or abs(error) > abs(row[q][0]):
                row[q] = (error, point)
    return list(rows.values())


def failures(checks: list[Comparison], accuracy: list[Comparison]) -> list[str]:
    """Every point outside its tolerance, in the second-simulation check and in the interpolation
    table. Either list empty is a failure too, since then nothing was judged."""
    found = []
    for kind, results in (("check", checks), ("interpolation", accuracy)):
        if not results:
            found.append(f"{kind}: no point was simulated")
        for r in results:
            if not r.passed:
                name, error = r.worst
                p, s = r.point, r.sized
                found.append(f"{kind}: {p.device.removeprefix('sky130_fd_pr__')} {s.nf} x {s.finger_w_um:g} um, "
                             f"L {p.l_um:.3g} um, VDS {p.vds_v:.3g} V, VSB {p.vsb_v:.3g} V at {r.corner}: "
                             f"{name} {100 * error:+.2f} % against {100 * r.tolerance[name]:g} %")
    return found


# HEADROOM

def worst(values: dict[str, float]) -> tuple[str, float]:
    """The corner with the largest value (the least headroom for |VGS| or VDSAT); the first of equals."""
    if not values:
        raise ReportError("no corner to pick from")
    for name, v in values.items():
        if not math.isfinite(v):
            raise ReportError(f"corner {name}: {v} is not a number")
    name = max(values, key=lambda k: values[k])
    return name, values[name]


def peak_gm_id(table: gmid.Table, l_um: float, vds_v: float, vsb_v: float) -> float:
    return float(np.max(table.lookup("GM_ID", L=l_um, VDS=vds_v, VSB=vsb_v, VGS=table.vgs_v)))


def kinks(table: gmid.Table, l_um: float, vds_v: float) -> list[tuple[float, float]]:
    """The gm/ID ranges that the device reaches at more than one VGS above its peak (VSB 0, grid
    values), merged, leaving out wiggles narrower than KINK_MIN on the weak-inversion plateau."""
    curve = table.lookup("GM_ID", L=l_um, VDS=vds_v, VSB=0.0, VGS=table.vgs_v)
    branch = curve[int(np.argmax(curve)):]
    spans = sorted((float(branch[k]), float(branch[k + 1])) for k in np.flatnonzero(np.diff(branch) > 0))
    merged: list[list[float]] = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [(low, high) for low, high in merged if high - low >= KINK_MIN]


def headroom(device: str, corners: list[str], out: str, folder: Path = gmid.TABLES) -> dict:
    """out (VGS or VDSAT) at each gm/ID and length of the headroom grid, per corner; None where the
    gm/ID is above the device's peak at that corner."""
    found = {}
    for l_um in HEADROOM_L_UM:
        for gm_id in HEADROOM_GM_ID:
            values = {}
            for c in corners:
                table = gmid.load(device, c, folder=folder)
                if gm_id > peak_gm_id(table, l_um, HEADROOM_VDS_V, 0.0):
                    values[c] = None
                else:
                    values[c] = table.lookup(out, L=l_um, VDS=HEADROOM_VDS_V, VSB=0.0, GM_ID=gm_id)
            found[(l_um, gm_id)] = values
    return found


# KIT THRESHOLD

def extrapolated_vth(low: tuple[float, float], high: tuple[float, float]) -> float:
    """The kit's threshold: the line through two (gate voltage, drain current) points, taken to zero current."""
    (vl, il), (vh, ih) = low, high
    if not all(math.isfinite(v) for v in (vl, il, vh, ih)):
        raise ReportError(f"points {low} and {high} are not all numbers")
    if ih == il:
        raise ReportError(f"equal currents {ih} A at {vl} and {vh} V give no line")
    if ih < il:
        raise ReportError(f"the high point's current {ih} A is not above the low point's {il} A")
    return vh - ih * (vh - vl) / (ih - il)


def kit_baseline_path() -> Path:
    try:
        return pdk.kit_dir() / "libs.tech" / "combined" / "test" / "baseline_results.txt"
    except pdk.PdkError as err:
        raise ReportError(f"kit baseline: {err}") from None


def kit_baseline(device: str, path: Path | None = None) -> float:
    """The figure that the kit's regression test lists for device."""
    path = Path(path) if path is not None else kit_baseline_path()
    if not path.is_file():
        raise ReportError(f"kit baseline {path} is missing")
    found = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if parts and parts[0] == device:
            if len(parts) != 2:
                raise ReportError(f"{path}:{n}: {line!r} is not a device and one number")
            try:
                value = float(parts[1])
            except ValueError:
                raise ReportError(f"{path}:{n}: unparsed number {parts[1]!r}") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{n}: {parts[1]!r} is not a number")
            found.append(value)
    if len(found) != 1:
        raise ReportError(f"kit baseline {path} lists {device} {len(found)} times, expected once")
    return found[0]


def nearest_width(widths, target_um: float = KIT_W_UM) -> float:
    """The width nearest to target_um by ratio; of two as near, the wider."""
    widths = list(widths)
    if not widths:
        raise ReportError("no tabled width to pick from")
    for w in [target_um] + widths:
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not (math.isfinite(w) and w > 0):
            raise ReportError(f"width {w!r} um is not a number above 0")
    distance = {float(w): abs(math.log(w / target_um)) for w in widths}
    least = min(distance.values())
    # a tie is two widths a ratio r above and below the target, which rounding can split
    return max(w for w, d in distance.items() if d <= least + 1e-12)


def kit_vth_deck(device: str, corner: pdk.Corner, w_um: float, l_um: float, supply_v: float,
                 bench: Path = KIT_BENCH) -> str:
    polarity, _ = gmid.device_info(device)
    if not Path(bench).is_file():
        raise ReportError(f"bench template {bench} is missing")
    for name, value in (("W", w_um), ("L", l_um), ("supply", supply_v)):
        if not (math.isfinite(value) and value > 0):
            raise ReportError(f"{name} {value} must be above 0")
    sign = 1 if polarity == "n" else -1
    return spice.fill(Path(bench).read_text(), {
        "device": device, "polarity": "nfet" if polarity == "n" else "pfet", "corner": corner.name,
        "corner_header": pdk.corner_header(corner).rstrip("\n"),
        "w_um": f"{w_um:.6g}", "l_um": f"{l_um:.6g}", "supply_v": f"{supply_v:.6g}",
        "supply_signed_v": f"{sign * supply_v:.6g}", "rd_ohm": f"{KIT_RD_OHM:g}", "rg_ohm": f"{KIT_RG_OHM:g}",
        "gate_stop_v": f"{sign * KIT_GATE_STOP_V:g}", "gate_step_v": f"{sign * KIT_GATE_STEP_V:g}"},
                      ReportError)


def read_kit_sweep(path: Path) -> list[tuple[float, float]]:
    """(|VGS|, |ID|) at the kit's two gate points of a kit_vth run."""
    rows = np.array(spice.read_table(path, 4))
    count = round(KIT_GATE_STOP_V / KIT_GATE_STEP_V) + 1
    if rows.shape[0] != count:
        raise ReportError(f"{path}: {rows.shape[0]} rows, the gate sweep has {count}")
    steps = np.abs(rows[:, 0]) / KIT_GATE_STEP_V
    if np.max(np.abs(steps - np.arange(count))) * KIT_GATE_STEP_V > gmid.GRID_TOL_V:
        raise ReportError(f"{path}: the sweep is not 0 to {KIT_GATE_STOP_V:g} V in {KIT_GATE_STEP_V:g} V steps")
    if not np.all(np.isfinite(rows)):
        raise ReportError(f"{path}: the sweep holds nan or inf")
    picked = []
    for v in KIT_GATE_POINTS_V:
        k = round(v / KIT_GATE_STEP_V)
        picked.append((float(rows[k, 1]), float(rows[k, 3])))
    return picked


@dataclass(frozen=True)
class KitThreshold:
    device: str
    baseline_v: float          # the kit's baseline_results.txt
    kit_v: float               # (a) the kit's size and supply
    kit_vds_v: float           # |VDS| of (a) at the high point, after the drain resistor
    kit_low_supply_v: float    # the kit's size at the tables' supply, which splits (a) - (b)
    tabled_w_um: float
    supply_v: float            # the tables' top VDS
    tabled_v: float            # (b) the tabled width at the tables' supply
    tabled_vds_v: float
    table_line_v: float        # (c) the kit's method on the table
    table_vt_v: float          # (d) the table's VT column at the high point


def kit_thresholds(tables: dict[str, gmid.Table], widths: dict[str, list[float]], corner: pdk.Corner | None = None,
                   run_root: Path = KIT_RUN_ROOT, baseline: Path | None = None) -> list[KitThreshold]:
    """The kit's extrapolated threshold of each device of KIT_DEVICES, simulated and from its table.
    tables maps a device to its table at the tabled finger width nearest to the kit's, among widths."""
    if corner is None:
        found = {c.name: c for c, _ in gmid.table_corners()}
        if KIT_CORNER not in found:
            raise ReportError(f"corner {KIT_CORNER} is not a corner of the project")
        corner = found[KIT_CORNER]
    jobs, plans = [], []
    for device in KIT_DEVICES:
        if device not in tables or device not in widths:
            raise ReportError(f"no table or widths given for {device}")
        table = tables[device]
        w_um = nearest_width(widths[device])
        if table.device != device or table.corner != corner.name or not math.isclose(table.w_um, w_um):
            raise ReportError(f"the table of {device} is {table.device} at {table.corner}, W {table.w_um:g} um; "
                              f"expected {corner.name}, W {w_um:g} um")
        supply_v = float(table.vds_v[-1])
        runs = []
        for label, width, supply in (("kit", KIT_W_UM, KIT_SUPPLY_V), ("kit_low", KIT_W_UM, supply_v),
                                     ("tabled", w_um, supply_v)):
            run_dir = Path(run_root) / f"{device}__{label}"
            stale = run_dir / "sweep.txt"
            if stale.exists():
                stale.unlink()
            jobs.append((kit_vth_deck(device, corner, width, KIT_L_UM, supply), run_dir, "kit_vth"))
            runs.append((run_dir, supply))
        plans.append((device, table, w_um, supply_v, runs))
    where = {f"gmid-report kit threshold {device.removeprefix('sky130_fd_pr__')}": runs
             for device, _, _, _, runs in plans}
    labels = [label for label, runs in where.items() for _ in runs]

    def figure(label: str) -> str:
        kit_dir, _ = where[label][0]
        return f"{extrapolated_vth(*read_kit_sweep(Path(kit_dir) / 'sweep.txt')):.4f} V at the kit's size"

    spice.run_many(jobs, finished=progress.Batch(labels, figure).finished)

    rows = []
    for device, table, w_um, supply_v, runs in plans:
        figures, drains = [], []
        for run_dir, supply in runs:
            low, high = read_kit_sweep(Path(run_dir) / "sweep.txt")
            figures.append(extrapolated_vth(low, high))
            drains.append(supply - KIT_RD_OHM * high[1])
        bias = dict(L=KIT_L_UM, VDS=supply_v, VSB=0.0)
        line = extrapolated_vth(*[(v, float(table.lookup("ID", **bias, VGS=v))) for v in KIT_GATE_POINTS_V])
        vt = float(table.lookup("VT", **bias, VGS=KIT_GATE_POINTS_V[1]))
        rows.append(KitThreshold(device, kit_baseline(device, baseline), figures[0], drains[0], figures[1], w_um,
                                 supply_v, figures[2], drains[2], line, vt))
    return rows


def _mv(volts: float) -> str:
    return f"{round(1e3 * volts, 1) + 0.0:+.1f}"


def _each(rows: list[KitThreshold], text) -> str:
    parts = [f"{text(r)} ({r.device.removeprefix('sky130_fd_pr__')})" for r in rows]
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def kit_threshold_lines(rows: list[KitThreshold]) -> list[str]:
    """Markdown for docs/gmid.md: the VT column against the kit's extrapolated threshold."""
    if not rows:
        raise ReportError("no kit threshold figures to report")
    low, high = KIT_GATE_POINTS_V
    supply = " and ".join(sorted({f"{r.supply_v:g}" for r in rows}))
    lines = [
        "The VT column is the model's threshold, the BSIM4 vth that ngspice reports for the instance at each "
        "bias. It is not the Vth that the kit quotes, which its regression test extrapolates from the drain "
        f"current. That test feeds the gate through {KIT_RG_OHM:g} ohm and the drain through {KIT_RD_OHM:g} ohm "
        f"from a {KIT_SUPPLY_V:g} V supply, sweeps the gate from 0 to {KIT_GATE_STOP_V:g} V in "
        f"{1e3 * KIT_GATE_STEP_V:g} mV steps and extends the straight line through the drain current at {low:g} V "
        f"and {high:g} V to zero current, at W {KIT_W_UM:g} um and L {KIT_L_UM:g} um. We ran that method at "
        f"{KIT_CORNER} (benches/kit_vth.spice) at the kit's size and supply (a), at the tabled finger width with "
        f"a {supply} V supply (b), and at the kit's width with the same supply to split the two changes. We also "
        f"applied it to the table at L {KIT_L_UM:g} um, |VDS| {supply} V and VSB 0 (c), and read the VT column "
        f"there at |VGS| {high:g} V (d).",
        "",
        f"| device | kit baseline (V) | (a) bench, W {KIT_W_UM:g} um, {KIT_SUPPLY_V:g} V (V) | tabled W (um) "
        f"| (b) bench, tabled W, {supply} V (V) | (c) kit method on the table (V) | (d) VT column (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r.device.removeprefix('sky130_fd_pr__')} | {r.baseline_v:.4f} | {r.kit_v:.4f} "
                     f"| {r.tabled_w_um:g} | {r.tabled_v:.4f} | {r.table_line_v:.4f} | {r.table_vt_v:.4f} |")
    lines += [
        "",
        f"| device | (a) - baseline (mV) | {KIT_SUPPLY_V:g} V to {supply} V at W {KIT_W_UM:g} um (mV) "
        f"| W {KIT_W_UM:g} um to tabled W at {supply} V (mV) | (b) - (c) (mV) | (c) - (d) (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r.device.removeprefix('sky130_fd_pr__')} | {_mv(r.kit_v - r.baseline_v)} "
                     f"| {_mv(r.kit_low_supply_v - r.kit_v)} | {_mv(r.tabled_v - r.kit_low_supply_v)} "
                     f"| {_mv(r.tabled_v - r.table_line_v)} | {_mv(r.table_line_v - r.table_vt_v)} |")

    gap = max(abs(r.kit_v - r.baseline_v) for r in rows)
    if gap <= KIT_MATCH_V:
        within = "better than 1 uV" if gap < 1e-6 else f"{1e3 * gap:.2f} mV"
        match = (f"- The bench at the kit's size and supply reproduces the kit's baseline to {within}, so it is "
                 "the kit's method with the kit's models.")
    else:
        match = (f"- The bench at the kit's size and supply misses the kit's baseline by up to {1e3 * gap:.1f} mV, "
                 f"more than the {1e3 * KIT_MATCH_V:g} mV allowed, so the other figures are not yet the kit's method.")
    rises = all(r.kit_low_supply_v > r.kit_v for r in rows)
    supply_note = (f"- At W {KIT_W_UM:g} um the {supply} V supply moves the figure by "
                   + _each(rows, lambda r: f"{_mv(r.kit_low_supply_v - r.kit_v)} mV")
                   + f" against {KIT_SUPPLY_V:g} V. "
                   + ("The lower drain voltage lowers the barrier less, which is drain-induced barrier lowering "
                      f"at L {KIT_L_UM:g} um." if rises else
                      "Drain-induced barrier lowering alone would raise it at the lower supply, so these runs "
                      "show more than that."))
    width_note = (f"- At {supply} V the tabled width instead of {KIT_W_UM:g} um moves the figure by "
                  + _each(rows, lambda r: f"{_mv(r.tabled_v - r.kit_low_supply_v)} mV at W {r.tabled_w_um:g} um")
                  + ".")
    table_note = (f"- The bench at the tabled width and the kit's method on the table differ by "
                  + _each(rows, lambda r: f"{_mv(r.tabled_v - r.table_line_v)} mV")
                  + f". The {KIT_RD_OHM:g} ohm drain resistor leaves |VDS| at "
                  + _each(rows, lambda r: f"{r.tabled_vds_v:.2f} V")
                  + f" at the {high:g} V point, where the table holds {supply} V, and the table is interpolated "
                  "between its VGS grid values. These runs do not separate the two.")
    vt_note = ("- On the table itself the kit's method and the VT column differ by "
               + _each(rows, lambda r: f"{_mv(r.table_line_v - r.table_vt_v)} mV")
               + ". Both come from the same table at the same bias, so this gap is the definition alone, and a "
               "threshold from the kit's test must not be compared with VT directly.")
    return lines + ["", match, supply_note, width_note, table_note, vt_note, ""]


# REPORT

def lookup_seconds(table: gmid.Table, count: int = BENCH_POINTS) -> float:
    rng = np.random.default_rng(BENCH_SEED)
    l_um = np.exp(rng.uniform(np.log(table.l_um[0]), np.log(table.l_um[-1]), count))
    vds = rng.uniform(0.2, 1.2, count)
    vsb = rng.uniform(0.0, 0.6, count)
    gm_id = rng.uniform(6.0, 18.0, count)
    start = time.perf_counter()
    table.lookup("ID_W", L=l_um, VDS=vds, VSB=vsb, GM_ID=gm_id)
    return time.perf_counter() - start


def read_sweep_record(path: Path = SWEEP_RECORD) -> dict:
    data = pdk.read_toml(path, "sweep record", ReportError)
    pdk.check_keys(data, gmid.RECORD_KEYS, f"sweep record {path} (top level)", ReportError)
    for key in gmid.SUMMARY_KEYS:
        if key not in data:
            raise ReportError(f"sweep record {path} lacks {key}")
    gmid.check_sweep(data, path, ReportError)
    return data


def plot(device: str, corners: list[str], path: Path, folder: Path = gmid.TABLES) -> bool:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    # parametric in VGS, so that a kink of the model shows as it is
    vgs = np.linspace(PLOT_VGS_V[0], PLOT_VGS_V[1], PLOT_POINTS)
    for c in corners:
        table = gmid.load(device, c, folder=folder)
        bias = dict(L=PLOT_L_UM, VDS=PLOT_VDS_V, VSB=0.0, VGS=vgs)
        gm_id = table.lookup("GM_ID", **bias)
        left.semilogx(table.lookup("ID_W", **bias), gm_id, label=c)
        right.plot(gm_id, table.lookup("GM_GDS", **bias), label=c)
    left.set_xlim(left=1e-12)
    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_yscale("log")
    right.set_ylabel("gm/gds")
    for ax in (left, right):
        ax.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=8)
    fig.suptitle(f"{device}, L {PLOT_L_UM:g} um, |VDS| {PLOT_VDS_V:g} V, VSB 0")
    fig.tight_layout()
    wrote = publish.save_figure(fig, path, dpi=80)
    plt.close(fig)
    return wrote


def _shift_example() -> float:
    """nfet_01v8 at ff: eight fingers of 0.5 um against one, L 2.5 um."""
    device = "sky130_fd_pr__nfet_01v8"
    return gmid.corner_shift_v(device, "ff", 4.0, 2.5) - gmid.corner_shift_v(device, "ff", 0.5, 2.5)


def document(checks: list[Comparison], accuracy: list[dict], corners: list[tuple[pdk.Corner, bool]],
             record: dict, stamp: str, failed: list[str], kit_rows: list[str] | None = None) -> str:
    names = [c.name for c, _ in corners]
    found = []
    for device in gmid.DEVICES:
        for c in names:
            for low, high in kinks(gmid.load(device, c), PLOT_L_UM, PLOT_VDS_V):
                found.append(f"{device.removeprefix('sky130_fd_pr__')} at {c} ({low:.2f} to {high:.2f})")
    kink_note = (f"At L {PLOT_L_UM:g} um and |VDS| {PLOT_VDS_V:g} V the model's gm/ID rises again after its fall "
             f"in {'; '.join(found)}, so a gm/ID in those ranges is refused there (grid values; see the "
             f"plots). Wiggles narrower than {KINK_MIN:g} on the weak-inversion plateau are refused too." if found else
             f"At L {PLOT_L_UM:g} um and |VDS| {PLOT_VDS_V:g} V gm/ID falls all the way above its peak at "
             "every corner.")
    short_name = {d: d.removeprefix("sky130_fd_pr__") for d in gmid.DEVICES}
    widest = max(len(w) for w in gmid.WIDTHS_UM.values())
    verdict = ([f"**This run failed.** {len(failed)} points lie outside their tolerance. They are listed under "
                "Verdict at the end, and no sizing should rely on these tables until the failure is understood.",
                ""] if failed else [])
    lines = [
        "# gm/ID tables",
        "",
        "Step 1 of the flow sweeps every MOS device that the designs use, at every corner and at each finger "
        "width that they draw, and stores one table a device, width and corner in tables/. Every later sizing "
        "step reads them through designsizer/kit/gmid.py. This note was written by `make gmid-report` on "
        f"{stamp}, from the tables that `make tables` made on {record['date']}, after the verdict of its checks.",
        "",
        *verdict,
        "## Tables",
        "",
        "Each table is an xz-compressed text file with a header that names the generator, the models, the corner, "
        "its temperature, the finger width and the grid. One instance a length, one finger of the table's width, "
        "is swept with the drain and source extensions of the kit's symbols. Voltages and currents are "
        "magnitudes, so a pfet's VGS is its source-gate voltage.",
        "",
        "| device | finger widths (um) |",
        "|---|---|",
        *[f"| {short_name[d]} | {', '.join(f'{w:g}' for w in gmid.WIDTHS_UM[d])} |" for d in gmid.DEVICES],
        "",
        "A table holds exactly only at its own finger width. The kit bins its models by width (edges at 0.55, 1, "
        "3, 5 and 7 um), and within a bin the narrow-width terms still move ID/W, so the widths sit inside the "
        "bins that the op-amp, the bias and the tuning unit draw. Every ngspice run of the project sets "
        "ngbehavior=hsa, as the kit's own spinit does, so that a device of nf fingers takes the bin of its "
        "finger width. The 10 um tables keep the full grid. The narrow ones start at L 0.5 um and step VSB "
        "in 0.45 V, which the interpolation table below shows to stay inside the check's tolerance.",
        "",
        "| axis | 10 um fingers | narrower fingers |",
        "|---|---|---|",
        f"| L (um) | {', '.join(f'{v:g}' for v in gmid.L_UM)} (pfet_01v8_lvt from 0.35) "
        f"| {', '.join(f'{v:g}' for v in gmid.NARROW_L_UM)} |",
        f"| VGS (V) | {gmid.VGS_START_V:g} to {gmid.VGS_STOP_V:g} in steps of {gmid.VGS_STEP_V:g} | the same |",
        f"| VDS (V) | {', '.join(f'{v:g}' for v in gmid.VDS_V)} | the same |",
        f"| VSB (V) | {', '.join(f'{v:g}' for v in gmid.VSB_V)} | {', '.join(f'{v:g}' for v in gmid.NARROW_VSB_V)} |",
        "",
        f"The tables hold for the kit's combined library ({gmid.library()} in the kit's folder), which every "
        "ngspice run of the project loads. The kit's older libs.tech/ngspice library gives drain currents that "
        "differ by tens of percent at the process corners, so a table swept with one does not hold for the other.",
        "",
        "tables/sweep.toml records the library, the sha256 of the sweep bench, of the locked limits and of the "
        "corners, and every table with its header values and the sha256 of its file. A table is refused "
        "at load when the record names another library than the one the project loads, when the bench, the "
        "limits or a corner have changed since the sweep, when its hash differs from the record's (it was edited "
        "after the sweep), when its header disagrees with the record, or when the recorded process, "
        "temperature, supply and resistor and capacitor levels differ from the corner's definition in the "
        "locked limits or signoff/filter.toml.",
        "",
        "The columns are ID, gm, gds, gmb, VT, VDSAT, cgg, cgs, cgd and cdd, then the drain-current noise. "
        "ngspice reports the gate charge derivatives without the overlap capacitances, so cgg, cgs, cgd "
        "and cdd add the instance's overlap values, and cdd adds the drain junction. sth is the white "
        "noise (the channel, the series and body resistors and the gate currents) and sfl the flicker "
        f"part, both at {gmid.NOISE_HZ[0]:g} Hz, and ef is the flicker slope between "
        f"{gmid.NOISE_HZ[0]:g} and {gmid.NOISE_HZ[1]:g} Hz.",
        "",
        "Lookups follow pygmid: `table.lookup('ID_W', L=1, VDS=0.6, VSB=0, GM_ID=15)` returns ID/W in "
        "A/um, and any quantity or ratio of two (GM_ID, GM_CGG, GM_GDS) can be asked for at a given VGS, "
        "gm/ID or ID/W. Along VGS the lookup follows cubic Hermite curves, through ln ID with its exact "
        "slope gm/ID, and through ln gm, gmb/gm and the other quantities with finite-difference slopes. "
        "At a given gm/ID or ID/W, VGS is solved on each neighbouring grid column, and the results are "
        "interpolated across L (in log L), VDS and VSB at that ratio on cubic curves through four grid "
        "values, which holds ID/W far better than a fixed VGS in short devices. A point outside the "
        "grid, a gm/ID above the device's peak, a gm/ID that the model reaches at two values of VGS, "
        "and an unknown device, corner, width or kit are errors.",
        "",
        "`gmid.size` returns whole fingers of a tabled width, never another width. Each width is judged on its "
        "own table, and the widest whose whole number of fingers comes within "
        f"{100 * gmid.FIT_TOL:g} % of the W that the gm/ID asks for is taken, since fewer and wider fingers "
        "carry less edge capacitance. A role may name its finger width instead. Where no width fits, sizing "
        "stops and names the W asked for and each width's nearest count. The figures returned are those of "
        "the device as drawn, whose gm/ID differs a little from the one asked for.",
        "",
        "The kit moves each process corner's threshold by a delvto that scales with the instance's whole W and "
        "L, not with its finger width. A table of one finger therefore predicts nf fingers of that width "
        "only at tt. `gmid.drawn` evaluates the kit's own delvto expression (models_fet.spice and "
        "parameters_fet_PROCESS.spice, read at run time) for the drawn device and for the table's finger, "
        "and moves VGS and VT by the difference. For nfet_01v8 at ff, eight fingers of 0.5 um at L 2.5 um "
        f"sit {1e3 * _shift_example():.1f} mV above one finger. Before the shift was applied, that check point "
        "missed ID by +9.5 % at ff_hot_rclow, outside the tolerance (`make gmid-report`, 2026-12-24). gm/ID, gm "
        "and gds at a given current do not move with the shift.",
        "",
        *(kit_rows or []),
        "",
        kink_note,
        "",
        f"Corners: {', '.join(n + ('' if locked else ' (project)') for n, (_, locked) in zip(names, corners))}.",
        "",
        "## Second simulation",
        "",
        "Each point is sized from the tables, then the device is simulated alone in ngspice (.op) with the "
        "fingers and VGS that sizing returned. The points sit between grid values on every axis. The first "
        "four take the width that sizing picks; the others force each narrower width with about eight fingers "
        "at tt. The tolerances are "
        + ", ".join(f"{q.upper() if q == 'id' else q} {100 * t:g} %" for q, t in TOLERANCE.items())
        + ", far inside a factor of 2 or an nfet and pfet swap. The tests plant both and see them fail.",
        "",
        "| device | corner | L (um) | gm/ID | ID (uA) | VDS, VSB (V) | fingers | VGS (V) | ID error | gm error "
        "| gds error | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in checks:
        p = c.point
        lines.append(
            f"| {short_name[p.device]} | {c.corner} | {p.l_um:g} | {p.gm_id:g} | {p.id_ua:g} "
            f"| {p.vds_v:g}, {p.vsb_v:g} | {c.sized.nf} x {c.sized.finger_w_um:g} | {c.sized.vgs_v:.3f} "
            f"| {100 * c.errors['id']:+.2f} % | {100 * c.errors['gm']:+.2f} % | {100 * c.errors['gds']:+.2f} % "
            f"| {'pass' if c.passed else 'FAIL'} |")
    bias_l, bias_vds, bias_vsb, bias_gm_id = ACCURACY_BIAS
    lines += ["", "## Interpolation", "",
              "Between grid values the lookup is only as good as its interpolation. On every table at "
              f"{ACCURACY_CORNER} we sized one finger halfway between each pair of neighbouring grid values, one "
              f"axis at a time (the others at L {bias_l:g} um, |VDS| {bias_vds:g} V, VSB {bias_vsb:g} V), at "
              f"gm/ID {bias_gm_id:g}, and simulated it. The table gives the largest error on each axis and where "
              "it occurs. The short lengths and the lowest VDS are the weak spots. Every point is held to the "
              "check's tolerances, and one outside them fails the command.", "",
              "| device | finger (um) | axis | points | outside | ID error | gm error | gds error |",
              "|---|---|---|---|---|---|---|---|"]

    def at(row: dict, q: str) -> str:
        error, point = row[q]
        where = {"L": f"L {point.l_um:.3g}", "VDS": f"VDS {point.vds_v:.3g}", "VSB": f"VSB {point.vsb_v:.3g}"}
        return f"{100 * error:+.2f} % ({where[row['axis']]})"

    for row in accuracy:
        lines.append(f"| {short_name[row['device']]} | {row['w_um']:g} | {row['axis']} | {row['points']} "
                     f"| {row['failed']} | {at(row, 'id')} | {at(row, 'gm')} | {at(row, 'gds')} |")
    lines += ["", "## Headroom", "",
              f"The VCM choice of step 2 needs |VGS| and VDSAT at the gm/ID values it may pick. The tables below "
              f"give them at |VDS| {HEADROOM_VDS_V:g} V and VSB 0 for the lengths step 2 is expected to use, "
              "with the corner that has the least headroom (the largest value). A gm/ID above the device's "
              "peak at a corner is marked, and the row is then unreachable.", ""]
    for device in gmid.DEVICES:
        for out, label in (("VGS", "|VGS|"), ("VDSAT", "VDSAT")):
            found = headroom(device, names, out)
            short = device.removeprefix("sky130_fd_pr__")
            lines += [f"{label} of {short} (V):", "",
                      "| L (um) | gm/ID | " + " | ".join(names) + " | worst |",
                      "|---|---|" + "---|" * len(names) + "---|"]
            for (l_um, gm_id), values in found.items():
                beyond = [n for n in names if values[n] is None]
                if beyond:
                    last = f"unreachable ({', '.join(beyond)})"
                else:
                    name, value = worst(values)
                    last = f"{value:.3f} ({name})"
                lines.append(f"| {l_um:g} | {gm_id:g} | "
                             + " | ".join("above peak" if values[n] is None else f"{values[n]:.3f}" for n in names)
                             + f" | {last} |")
            lines.append("")
    plan = gmid.load("sky130_fd_pr__pfet_01v8", "tt")
    plan_cold = gmid.load("sky130_fd_pr__pfet_01v8", "ss_cold_rchigh")
    lines += ["The plan's figure for the PMOS input pair, W/L 20/1 at 1 uA, is |VGS| of about 0.97 V at tt and "
              "1.11 V at ss, -40 C. The tables give "
              f"{plan.lookup('VGS', L=1.0, VDS=0.9, VSB=0.0, ID_W=1e-6 / 20):.3f} V and "
              f"{plan_cold.lookup('VGS', L=1.0, VDS=0.9, VSB=0.0, ID_W=1e-6 / 20):.3f} V at |VDS| 0.9 V.", ""]
    lines += ["## Plots", "",
              f"gm/ID against ID/W and the intrinsic gain gm/gds against gm/ID at L {PLOT_L_UM:g} um, "
              f"|VDS| {PLOT_VDS_V:g} V and VSB 0, for every corner.", ""]
    for device in gmid.DEVICES:
        short = device.removeprefix("sky130_fd_pr__")
        lines += [f"![{short}](gmid/{short}.png)", ""]
    lines += ["## Budget", "",
              f"`make tables` made {record['tables']} tables on {record['date']}. They take "
              f"{record['total_kb'] / 1024:.1f} MB in all, against 40 MB, and the largest file is "
              f"{record['largest_kb']:.0f} kB, against 1 MB. The budgets in time are 15 minutes on 8 cores for "
              f"the sweep and 1 s for a lookup of {BENCH_POINTS} points (ID/W at a given gm/ID, random L, VDS and "
              f"VSB, seed {BENCH_SEED}, nfet_01v8 at 10 um and tt). `make tables` prints the sweep's time and "
              "`make gmid-report` the lookup's. This note keeps neither, so that it changes only with a figure.", ""]
    lines += ["## Verdict", ""]
    if failed:
        lines += [f"Failed: {len(failed)} points lie outside their tolerance.", ""] + [f"- {f}" for f in failed]
    else:
        lines.append(f"Passed: all {len(checks)} check points and every interpolation point lie inside their "
                     "tolerance.")
    return "\n".join(lines) + "\n"


def main() -> int:
    corners = gmid.table_corners()
    names = [c.name for c, _ in corners]
    checks = run_checks()
    labelled = [pair for device in gmid.DEVICES for w_um in gmid.WIDTHS_UM[device]
                for pair in accuracy_points(device, w_um)]
    tt = [c for c, _ in corners if c.name == ACCURACY_CORNER]
    results = run_checks([p for _, p in labelled], tt, run_root=ACCURACY_RUN_ROOT, name="interpolation")
    accuracy = accuracy_summary(labelled, results)
    for c in checks:
        print(f"{c.point.device} at {c.corner}: {c.sized.nf} x {c.sized.finger_w_um:g} um, errors "
              + ", ".join(f"{q} {100 * e:+.2f} %" for q, e in c.errors.items())
              + (" pass" if c.passed else " FAIL"))
    failed = failures(checks, results)
    # only tables whose grid reaches the kit's L 0.15 um can take the kit's method
    reach = {d: [w for w in gmid.WIDTHS_UM[d] if gmid.grid_for(d, w).l_um[0] <= KIT_L_UM] for d in KIT_DEVICES}
    kit = kit_thresholds({d: gmid.load(d, KIT_CORNER, nearest_width(reach[d])) for d in KIT_DEVICES}, reach)
    failed += [f"kit threshold: the bench gives {r.kit_v:.4f} V for {r.device} at the kit's size, "
               f"{1e3 * (r.kit_v - r.baseline_v):+.1f} mV from the kit's baseline" for r in kit
               if abs(r.kit_v - r.baseline_v) > KIT_MATCH_V]
    record = read_sweep_record()
    bench_s = lookup_seconds(gmid.load("sky130_fd_pr__nfet_01v8", "tt"))
    print(f"lookup of {BENCH_POINTS} points: {1e3 * bench_s:.0f} ms (budget 1 s)")
    for device in gmid.DEVICES:
        path = PLOTS / f"{device.removeprefix('sky130_fd_pr__')}.png"
        print(f"{'wrote' if plot(device, names, path) else 'unchanged'} {path.relative_to(ROOT)}")
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    text = document(checks, accuracy, corners, record, stamp, failed, kit_threshold_lines(kit))
    print(f"{'wrote' if publish.write_doc(DOC, text) else 'unchanged'} {DOC.relative_to(ROOT)}")
    if failed:
        print(f"gm/ID check failed: {len(failed)} points outside their tolerance")
        for line in failed:
            print(f"  {line}")
        return 1
    print(f"gm/ID check passed: {len(checks)} check points and {len(results)} interpolation points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
