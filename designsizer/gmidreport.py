from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import ROOT, design, gmid, pdk, spice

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


# Off the grid in L, gm/ID, vds and vsb, so that every interpolation is used, and W within a few
# times the reference finger, so that the width bin is the table's.
CHECK_POINTS = (
    CheckPoint("sky130_fd_pr__nfet_01v8", 1.2, 12.0, 40.0, 0.5, 0.15),
    CheckPoint("sky130_fd_pr__pfet_01v8", 0.6, 12.0, 20.0, 0.4, 0.1),
    CheckPoint("sky130_fd_pr__nfet_01v8_lvt", 1.2, 14.0, 40.0, 0.5, 0.0),
    CheckPoint("sky130_fd_pr__pfet_01v8_lvt", 0.6, 12.0, 20.0, 0.4, 0.0),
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
               run_root: Path = RUN_ROOT, simulate_as: dict[str, str] | None = None) -> list[Comparison]:
    """Sizes each point from the tables and simulates that device directly. simulate_as maps a
    device to the one put in the deck (tests use it to plant an nfet/pfet swap)."""
    corners = corners if corners is not None else check_corners()
    simulate_as = simulate_as or {}
    jobs, sized_all = [], []
    for corner in corners:
        for number, point in enumerate(points):
            table = gmid.load(point.device, corner.name, folder=folder)
            sized = gmid.size(table, point.l_um, point.gm_id, point.id_ua * 1e-6, point.vds_v, point.vsb_v)
            device = simulate_as.get(point.device, point.device)
            run_dir = Path(run_root) / f"{number:03d}_{point.device}__{corner.name}"
            stale = run_dir / "point.txt"
            if stale.exists():
                stale.unlink()
            jobs.append((point_deck(device, corner, sized.w_um, sized.nf, point.l_um, sized.vgs_v, point.vds_v,
                                    point.vsb_v), run_dir, "point"))
            sized_all.append((point, corner, sized))
    spice.run_many(jobs)
    return [compare(point, corner.name, sized, read_point(Path(run_dir) / "point.txt"))
            for (point, corner, sized), (_, run_dir, _) in zip(sized_all, jobs)]


# INTERPOLATION

def accuracy_points(device: str, folder: Path = gmid.TABLES) -> list[tuple[str, CheckPoint]]:
    """(axis, point) halfway between neighbouring grid values on one axis at a time (geometric
    halfway in L), with the others on the grid, and the current that gives one finger of the
    table's width, so that only the interpolation is seen."""
    table = gmid.load(device, ACCURACY_CORNER, folder=folder)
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
                                           float(drain), float(body))))
    return found


def accuracy_summary(labelled: list[tuple[str, CheckPoint]], results: list[Comparison]) -> list[dict]:
    """Per device and axis, the largest error of each quantity and the point where it occurs."""
    rows = {}
    for (axis, point), result in zip(labelled, results):
        row = rows.setdefault((point.device, axis), {"device": point.device, "axis": axis, "points": 0})
        row["points"] += 1
        for q, error in result.errors.items():
            if q not in row or abs(error) > abs(row[q][0]):
                row[q] = (error, point)
    return list(rows.values())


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
    data = design.read_toml(path, "sweep record", ReportError)
    for key in ("date", "tables", "workers", "elapsed_s", "largest_kb"):
        if key not in data:
            raise ReportError(f"sweep record {path} lacks {key}")
    return data


def plot(device: str, corners: list[str], path: Path, folder: Path = gmid.TABLES) -> None:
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
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)


def document(checks: list[Comparison], accuracy: list[dict], corners: list[tuple[pdk.Corner, bool]],
             record: dict, bench_s: float, stamp: str) -> str:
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
    lines = [
        "# gm/ID tables",
        "",
        "Step 1 of the flow sweeps each MOS device of the kit that the designs use at every corner and "
        "stores one table a device and corner in tables/. Every later sizing step reads them through "
        "designsizer/gmid.py. This note was written by `make gmid-report` on "
        f"{stamp}, from the tables that `make tables` made on {record['date']}.",
        "",
        "## Tables",
        "",
        "Each table is an xz-compressed text file with a header that names the generator, the models, the corner, "
        "its temperature and the grid. One instance a length, W "
        f"{gmid.W_REF_UM:g} um and one finger, is swept with the drain and source extensions of the kit's "
        "symbols. Voltages and currents are magnitudes, so a pfet's VGS is its source-gate voltage.",
        "",
        "| axis | values |",
        "|---|---|",
        f"| L (um) | {', '.join(f'{v:g}' for v in gmid.L_UM)} (pfet_01v8_lvt from 0.35) |",
        f"| VGS (V) | {gmid.VGS_START_V:g} to {gmid.VGS_STOP_V:g} in steps of {gmid.VGS_STEP_V:g} |",
        f"| VDS (V) | {', '.join(f'{v:g}' for v in gmid.VDS_V)} |",
        f"| VSB (V) | {', '.join(f'{v:g}' for v in gmid.VSB_V)} |",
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
        "and an unknown device, corner or kit are errors. `gmid.size` returns W for a drain current with "
        "every small-signal figure scaled to it, and the number of fingers near the table's width that "
        "the device should be drawn with.",
        "",
        kink_note,
        "",
        f"Corners: {', '.join(n + ('' if locked else ' (project)') for n, (_, locked) in zip(names, corners))}.",
        "",
        "## Second simulation",
        "",
        "At one point a device, each device is sized from the tables, then simulated alone in ngspice "
        "(.op) with that W and VGS. The points sit between grid values on every axis. The tolerances are "
        + ", ".join(f"{q.upper() if q == 'id' else q} {100 * t:g} %" for q, t in TOLERANCE.items())
        + ", far inside a factor of 2 or an nfet and pfet swap. The tests plant both and see them fail.",
        "",
        "| device | corner | L (um) | gm/ID | ID (uA) | VDS, VSB (V) | W (um) | VGS (V) | ID error | gm error | gds error | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in checks:
        p = c.point
        lines.append(
            f"| {p.device.removeprefix('sky130_fd_pr__')} | {c.corner} | {p.l_um:g} | {p.gm_id:g} | {p.id_ua:g} "
            f"| {p.vds_v:g}, {p.vsb_v:g} | {c.sized.w_um:.2f} | {c.sized.vgs_v:.3f} "
            f"| {100 * c.errors['id']:+.2f} % | {100 * c.errors['gm']:+.2f} % | {100 * c.errors['gds']:+.2f} % "
            f"| {'pass' if c.passed else 'FAIL'} |")
    bias_l, bias_vds, bias_vsb, bias_gm_id = ACCURACY_BIAS
    lines += ["", "## Interpolation", "",
              "Between grid values the lookup is only as good as its interpolation. We sized one finger of "
              f"{gmid.W_REF_UM:g} um halfway between each pair of neighbouring grid values, one axis at a time "
              f"(the others at L {bias_l:g} um, |VDS| {bias_vds:g} V, VSB {bias_vsb:g} V), at gm/ID "
              f"{bias_gm_id:g} and {ACCURACY_CORNER}, and simulated it. The table gives the largest error on "
              "each axis and where it occurs. The short lengths and the lowest VDS are the weak spots, and "
              "the check's tolerances sit just above these figures.", "",
              "| device | axis | points | ID error | gm error | gds error |",
              "|---|---|---|---|---|---|"]

    def at(row: dict, q: str) -> str:
        error, point = row[q]
        where = {"L": f"L {point.l_um:.3g}", "VDS": f"VDS {point.vds_v:.3g}", "VSB": f"VSB {point.vsb_v:.3g}"}
        return f"{100 * error:+.2f} % ({where[row['axis']]})"

    for row in accuracy:
        lines.append(f"| {row['device'].removeprefix('sky130_fd_pr__')} | {row['axis']} | {row['points']} "
                     f"| {at(row, 'id')} | {at(row, 'gm')} | {at(row, 'gds')} |")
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
              f"`make tables` made {record['tables']} tables in {record['elapsed_s']:.0f} s on "
              f"{record['workers']} workers on {record['date']}, against a budget of 10 minutes. The largest "
              f"file is {record['largest_kb']:.0f} kB, against 1 MB. A lookup of {BENCH_POINTS} points "
              f"(ID/W at a given gm/ID, random L, VDS and VSB, seed {BENCH_SEED}) took {1e3 * bench_s:.0f} ms "
              f"in `make gmid-report` on {stamp}, against 1 s.", ""]
    return "\n".join(lines)


def main() -> int:
    corners = gmid.table_corners()
    names = [c.name for c, _ in corners]
    checks = run_checks()
    labelled = [pair for device in gmid.DEVICES for pair in accuracy_points(device)]
    tt = [c for c, _ in corners if c.name == ACCURACY_CORNER]
    accuracy = accuracy_summary(labelled, run_checks([p for _, p in labelled], tt, run_root=ACCURACY_RUN_ROOT))
    for c in checks:
        print(f"{c.point.device} at {c.corner}: W {c.sized.w_um:.2f} um, errors "
              + ", ".join(f"{q} {100 * e:+.2f} %" for q, e in c.errors.items())
              + (" pass" if c.passed else " FAIL"))
    record = read_sweep_record()
    bench_s = lookup_seconds(gmid.load("sky130_fd_pr__nfet_01v8", "tt"))
    for device in gmid.DEVICES:
        plot(device, names, PLOTS / f"{device.removeprefix('sky130_fd_pr__')}.png")
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    DOC.write_text(document(checks, accuracy, corners, record, bench_s, stamp))
    print(f"wrote {DOC.relative_to(ROOT)}")
    failed = [c for c in checks if not c.passed]
    if failed:
        print(f"{len(failed)} of {len(checks)} second-simulation points are outside the tolerance")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
