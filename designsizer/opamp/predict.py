from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, pdk, spice
from ..kit import progress
from . import opamp, schematic

LOOP_BENCH = ROOT / "benches" / "opamp_loop.spice"
NOISE_BENCH = ROOT / "benches" / "opamp_noise.spice"
CASES = ROOT / "tests" / "cases"
CASE_GLOB = "opamp_*.toml"
RUN_ROOT = ROOT / "build" / "predict"
CHOSEN = "chosen"
CHOSEN_CORNERS = ("tt", "ss_cold_rchigh", "ff_hot_rclow", "sf_hot", "fs_cold", "ss_hot_rchigh", "ff_cold_rclow")
TOLERANCE = {"gbw_hz": 0.25, "pm_diff_deg": 0.25, "pm_cm_deg": 0.25, "noise_uvrms": 0.25, "idd_ua": 0.03}
BRANCH_TOL = 0.03              # each mirrored branch against its device's simulated drain current
GROUP_TOL = 0.25               # each noise group against ngspice's devices of that group
GROUP_SHARE = 0.1              # groups below this share of the total noise (rms) are shown, not held
REQUIRED_RZ_GM2 = (0.0, 2.0)   # the zero's cases: without them a flipped zero can pass
FIGURES = tuple(TOLERANCE)
# the model's node voltages (from vss) in the order of op.txt's inner nodes
NODES = ("o1", "tail", "t0", "x", "cmv", "vcb", "ts")
NODE_TOL_V = 0.05              # the headroom margins rest on these
OP_CM_TOL_V = 0.05             # a run whose output CM is further from vcm settled elsewhere
LOOP_POINTS = 40               # a decade
LOOP_BAND_HZ = (1.0, 1e9)
NOISE_POINTS = 40
OP_COLUMNS = 24                # twelve wrdata pairs
AC_COLUMNS = 12                # four complex vectors: frequency, real, imaginary each


class PredictError(RuntimeError):
    """A bench that did not run, a result that is missing or not finite, or a garbled case."""


# CASES

@dataclass(frozen=True)
class Case:
    name: str
    rz_gm2: float | None       # None: the chosen op-amp's own R_Z
    corners: tuple[str, ...]


CASE_KEYS = ("name", "rz_gm2", "corners")


def read_case(path: Path) -> Case:
    data = design.read_toml(path, "prediction case", PredictError)
    pdk.check_keys(data, CASE_KEYS, f"prediction case {path}", PredictError)
    name = data.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
        raise PredictError(f"{path}: name {name!r} is not a lower-case word")
    rz = data.get("rz_gm2")
    if isinstance(rz, bool) or not isinstance(rz, (int, float)) or not 0 <= rz <= 5:
        raise PredictError(f"{path}: rz_gm2 = {rz!r} is not a number in 0 to 5")
    corners = data.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
        raise PredictError(f"{path}: corners {corners!r} is not a list of corner names")
    known = [c.name for c in pdk.corner_list()]
    unknown = [c for c in corners if c not in known]
    if unknown:
        raise PredictError(f"{path}: corners {unknown} are not among {', '.join(known)}")
    return Case(name, float(rz), tuple(corners))


def cases(folder: Path = CASES) -> list[Case]:
    found = [Case(CHOSEN, None, CHOSEN_CORNERS)]
    found += [read_case(p) for p in sorted(Path(folder).glob(CASE_GLOB))]
    names = [c.name for c in found]
    if len(set(names)) != len(names):
        raise PredictError(f"two cases share a name: {names}")
    for rz in REQUIRED_RZ_GM2:
        if not any(c.rz_gm2 == rz for c in found):
            raise PredictError(f"no case in {folder} has rz_gm2 = {rz:g}: the check needs the op-amp at R_Z = 0 and "
                               "at R_Z = 2/g_m2, without which a zero of the wrong sign can pass")
    return found


def case_sizes(case: Case, sizes: opamp.Sizes, gm2_tt: float) -> opamp.Sizes:
    if case.rz_gm2 is None:
        return sizes
    return replace(sizes, r_z_l_um=opamp.poly_length(case.rz_gm2 / gm2_tt))


# DECKS

def cm_break(netlist: str) -> str:
    """The op-amp with the CMFB sense gates (XM22, XM23) on ports of their own, gsp and gsn, and the
    averaging network's node cms on a port, as the loop bench of the filter breaks them on the flat
    netlist. Both gates see cms, so the two breaks carry one loop."""
    out = []
    found = {"subckt": 0, "XM22": 0, "XM23": 0}
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ds_fd_opamp"]:
            line = line.replace("ds_fd_opamp", "ds_fd_opamp_cmbreak", 1) + " gsp gsn cms"
            found["subckt"] += 1
        elif words[:1] == [".ends"]:
            line = ".ends ds_fd_opamp_cmbreak"
        elif words[:1] in (["XM22"], ["XM23"]):
            gate = "gsp" if words[0] == "XM22" else "gsn"
            if len(words) < 5 or words[2] != "cms":
                raise PredictError(f"{words[0]}'s gate is not cms: {line!r}")
            words[2] = gate
            line = " ".join(words)
            found[words[0]] += 1
        out.append(line)
    missing = [k for k, n in found.items() if n != 1]
    if missing:
        raise PredictError(f"the op-amp netlist has no single {', '.join(missing)} to break the CM loop at")
    return "\n".join(out) + "\n"


# the model's nodes: the op-amp's own nodes that start at their value
START_NODES = {"o1": ("o1p", "o1n", "zp", "zn"), "tail": ("tail",), "t0": ("t0",), "x": ("xp", "xn"),
               "cmv": ("cmv",), "vcb": ("vcb",), "ts": ("ta", "tb")}


def start(nodes: dict[str, float]) -> str:
    """Nodesets of the op-amp's inner nodes (instance XA) at the model's node voltages from vss."""
    missing = [k for k in START_NODES if k not in nodes]
    if missing:
        raise PredictError(f"the model's operating point lacks {', '.join(missing)}")
    return " ".join(f"v(xa.{name})={nodes[k]:.4f}" for k, names in START_NODES.items() for name in names)


def instance_vector(s: opamp.Sizes, name: str) -> str:
    """ngspice's name of the op-amp's (instance XA) device inside its kit subcircuit."""
    return f"m.xa.x{name.lower()}.m{s.devices[name].device}"


def common(c: opamp.Choices, s: opamp.Sizes, corner: pdk.Corner, case: str, netlist: Path,
           spread: dict[str, float], nodes: dict[str, float]) -> dict:
    load = c.load
    noisy = [name for names in opamp.NOISE_DEVICES.values() for name in names]
    return {"start": start(nodes),
            "branches": " ".join(f"@{instance_vector(s, name)}[id]" for name in opamp.BRANCHES),
            "device_noise": " ".join(f"inoise_total.{instance_vector(s, name)}" for name in noisy),"corner": corner.name, "case": case, "corner_header": pdk.corner_header(corner).rstrip("\n"),
            "netlist": netlist.resolve(), "vcm_v": f"{s.vcm_v:g}",
            "ibias_a": f"{c.ibias_ua * spread[corner.name] * 1e-6:.6g}",
            "c_f": f"{load.c_f_pf:g}p", "r_lead": f"{load.r_lead_ohm:.6g}", "r_f": f"{load.r_f_kohm:g}k", "r_in": f"{load.r_in_kohm:g}k",
            "c_in": f"{load.c_in_pf:g}p", "r_out": f"{load.r_out_kohm:g}k", "c_out": f"{load.c_out_pf:g}p"}


def loop_deck(common: dict, loop: str) -> str:
    if not LOOP_BENCH.is_file():
        raise PredictError(f"bench template {LOOP_BENCH} is missing")
    if loop == "diff":
        nodes = {"ap": "vgp", "an": "vgn", "bp": "gp", "bn": "gn", "phase": "180", "combine": "-", "cms": "xa.cms",
                 "amplifier": "XA gp gn outp outn vcm ibias vdd 0 ds_fd_opamp"}
    elif loop == "cm":
        nodes = {"ap": "cms", "an": "cms", "bp": "gsp", "bn": "gsn", "phase": "0", "combine": "+", "cms": "cms",
                 "amplifier": "XA vgp vgn outp outn vcm ibias vdd 0 gsp gsn cms ds_fd_opamp_cmbreak"}
    else:
        raise PredictError(f"unknown loop {loop!r}")
    fields = dict({k: v for k, v in common.items() if k != "device_noise"},
                  loop="differential" if loop == "diff" else "common-mode", points=LOOP_POINTS,
                  f_start_hz=f"{LOOP_BAND_HZ[0]:g}", f_stop_hz=f"{LOOP_BAND_HZ[1]:g}", **nodes)
    return spice.fill(LOOP_BENCH.read_text(), fields, PredictError)


def noise_deck(common: dict) -> str:
    if not NOISE_BENCH.is_file():
        raise PredictError(f"bench template {NOISE_BENCH} is missing")
    fields = dict({k: v for k, v in common.items() if k != "branches"}, points=NOISE_POINTS,
                  f_start_hz=f"{opamp.NOISE_BAND_HZ[0]:g}",
                  f_stop_hz=f"{opamp.NOISE_BAND_HZ[1]:g}")
    return spice.fill(NOISE_BENCH.read_text(), fields, PredictError)


# RESULTS

def read_ac(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    try:
        rows = np.array(spice.read_table(path, AC_COLUMNS))
    except spice.SpiceError as err:
        raise PredictError(str(err)) from None
    f = rows[:, 0]
    values = {name: rows[:, 1 + 3 * k] + 1j * rows[:, 2 + 3 * k] for k, name in enumerate(("va", "vb", "ia", "vo"))}
    if not np.all(np.isfinite(rows)):
        raise PredictError(f"{path}: a value is not finite")
    return f, values


def tian(v_run: dict[str, np.ndarray], i_run: dict[str, np.ndarray], injected: float = 2.0) -> np.ndarray:
    """Loop gain (positive at DC for negative feedback) from the voltage and current injections:
    Tv = -vA/vB, Ti = iA/iB with iB the injected current less iA, T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    tv = -v_run["va"] / v_run["vb"]
    ti = i_run["ia"] / (injected - i_run["ia"])
    return (tv * ti - 1) / (tv + ti + 2)


@dataclass(frozen=True)
class Simulated:
    gbw_hz: float
    pm_diff_deg: float
    pm_cm_deg: float
    noise_uvrms: float
    idd_ua: float
    vocm_v: float
    nodes: dict[str, float]
    a0_db: float               # reference points, no pass mark: |A| at the lowest frequency
    p1_hz: float               # and where it is 3 dB down
    branches_ua: dict[str, float]      # each mirrored branch's drain current
    groups_uvrms: dict[str, float]     # the model's noise groups from ngspice's own devices


def read_printed(path: Path, names: list[str]) -> dict[str, float]:
    """Values of an ngspice print of scalars ("name = value" a line); a line of another form, a
    missing name or a value that is not finite raises."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"result file {path} is missing")
    found = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(m.group(2)) if m else math.nan
        except ValueError:
            value = math.nan
        if not m or not math.isfinite(value):
            raise PredictError(f"{path}:{n}: unparsed line {line!r}")
        found[m.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise PredictError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def noise_groups(devices_v: dict[str, float]) -> dict[str, float]:
    """Each of the model's noise groups from ngspice's integrated input noise of its devices, uVrms."""
    return {group: math.sqrt(sum(devices_v[name] ** 2 for name in names)) * 1e6
            for group, names in opamp.NOISE_DEVICES.items()}


def settled(path: Path, vcm_v: float, columns: int) -> list[float]:
    """The operating point of one run (idd, outp, outn first), refused unless the supply current is
    positive and the output CM is within OP_CM_TOL_V of vcm: four op-amps or an averaging network
    can settle at a false point, and its figures are then meaningless."""
    try:
        op = spice.read_table(path, columns)[0]
    except spice.SpiceError as err:
        raise PredictError(str(err)) from None
    idd, vocm = op[1], (op[3] + op[5]) / 2
    if not all(math.isfinite(v) for v in op):
        raise PredictError(f"{path}: the operating point holds nan or inf")
    if not idd > 0 or abs(vocm - vcm_v) > OP_CM_TOL_V:
        raise PredictError(f"{path}: the run settled at a false operating point (idd {idd * 1e6:.3g} uA, output CM "
                           f"{vocm:.3f} V against vcm {vcm_v:.3f} V)")
    return op


def simulated(run_dir: Path, vcm_v: float, s: opamp.Sizes) -> Simulated:
    f, v_diff = read_ac(run_dir / "diff" / "vinj.txt")
    _, i_diff = read_ac(run_dir / "diff" / "iinj.txt")
    f_cm, v_cm = read_ac(run_dir / "cm" / "vinj.txt")
    _, i_cm = read_ac(run_dir / "cm" / "iinj.txt")
    # the op-amp's own gain with its gates driven: the two injection runs combined so that no current
    # crosses the break, since in the voltage run the feedback branch also carries the injection to vo
    driven = ((v_diff["vo"] * i_diff["ia"] - i_diff["vo"] * v_diff["ia"])
              / (v_diff["vb"] * i_diff["ia"] - i_diff["vb"] * v_diff["ia"]))
    try:
        gbw, _ = opamp.crossing(f, driven)
        _, pm_diff = opamp.crossing(f, tian(v_diff, i_diff))
        _, pm_cm = opamp.crossing(f_cm, tian(v_cm, i_cm))
    except opamp.OpampError as err:
        raise PredictError(f"{run_dir}: {err}") from None
    op = [settled(run_dir / "diff" / "op.txt", vcm_v, OP_COLUMNS)]
    settled(run_dir / "cm" / "op.txt", vcm_v, OP_COLUMNS)
    settled(run_dir / "noise" / "op.txt", vcm_v, 6)
    try:
        noise = spice.read_table(run_dir / "noise" / "noise.txt", 4)
    except spice.SpiceError as err:
        raise PredictError(str(err)) from None
    vn = noise[0][1]
    idd = op[0][1]
    vocm = (op[0][3] + op[0][5]) / 2
    for name, v in (("noise", vn), ("idd", idd), ("output CM", vocm)):
        if not (math.isfinite(v) and v > 0):
            raise PredictError(f"{run_dir}: {name} = {v} is not a positive number")
    gain = np.abs(driven)
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    p1 = float(f[below[0]]) if below.size else float("nan")
    inner = dict(zip(NODES, op[0][11::2]))
    names = {name: f"@{instance_vector(s, name)}[id]" for name in opamp.BRANCHES}
    drains = read_printed(run_dir / "diff" / "branches.txt", list(names.values()))
    branches = {name: abs(drains[vector]) * 1e6 for name, vector in names.items()}
    noisy = {name: f"inoise_total.{instance_vector(s, name)}" for group in opamp.NOISE_DEVICES.values()
             for name in group}
    device_noise = read_printed(run_dir / "noise" / "devices.txt", list(noisy.values()))
    groups = noise_groups({name: device_noise[vector] for name, vector in noisy.items()})
    return Simulated(gbw, pm_diff, pm_cm, vn * 1e6, idd * 1e6, vocm, inner, 20 * math.log10(gain[0]), p1,
                     branches, groups)


# CHECK

@dataclass(frozen=True)
class Row:
    case: str
    corner: str
    predicted: dict[str, float]
    simulated: dict[str, float]
    errors: dict[str, float]             # predicted over simulated, less 1
    node_errors: dict[str, float]        # predicted less simulated, V
    branch_errors: dict[str, float] = field(default_factory=dict)    # predicted over simulated, less 1
    group_errors: dict[str, float] = field(default_factory=dict)     # held groups only
    model: opamp.Model | None = None
    sim: Simulated | None = None

    @property
    def failed(self) -> list[str]:
        bad = [k for k, e in self.errors.items() if not abs(e) <= TOLERANCE[k]]
        bad += [f"node {k}" for k, e in self.node_errors.items() if not abs(e) <= NODE_TOL_V]
        bad += [f"branch {k}" for k, e in self.branch_errors.items() if not abs(e) <= BRANCH_TOL]
        return bad + [f"noise of {k}" for k, e in self.group_errors.items() if not abs(e) <= GROUP_TOL]


def compare(case: str, corner: str, predicted: dict[str, float], sim: dict[str, float],
            nodes_predicted: dict[str, float], nodes_simulated: dict[str, float]) -> Row:
    """Relative error of each figure and the error of each node voltage; a figure or node that is
    missing or not finite raises."""
    errors = {}
    for name in FIGURES:
        if name not in predicted or name not in sim:
            raise PredictError(f"{case} at {corner}: {name} is missing")
        p, s = predicted[name], sim[name]
        if not (math.isfinite(p) and math.isfinite(s)) or s == 0:
            raise PredictError(f"{case} at {corner}: {name} predicted {p}, simulated {s}")
        errors[name] = p / s - 1
    node_errors = {}
    for name in NODES:
        if name not in nodes_predicted or name not in nodes_simulated:
            raise PredictError(f"{case} at {corner}: node {name} is missing")
        p, s = nodes_predicted[name], nodes_simulated[name]
        if not (math.isfinite(p) and math.isfinite(s)):
            raise PredictError(f"{case} at {corner}: node {name} predicted {p}, simulated {s}")
        node_errors[name] = p - s
    return Row(case, corner, dict(predicted), dict(sim), errors, node_errors)


def compare_branches(case: str, corner: str, predicted: dict[str, float], sim: dict[str, float]) -> dict[str, float]:
    """Each mirrored branch of the model over its device's simulated drain current, less 1."""
    errors = {}
    for name in opamp.BRANCHES:
        if name not in predicted or name not in sim:
            raise PredictError(f"{case} at {corner}: the branch of {name} is missing")
        p, s = predicted[name], sim[name]
        if not (math.isfinite(p) and math.isfinite(s)) or s <= 0:
            raise PredictError(f"{case} at {corner}: the branch of {name} predicted {p}, simulated {s}")
        errors[name] = p / s - 1
    return errors


def compare_groups(case: str, corner: str, predicted: dict[str, float], sim: dict[str, float],
                   total_uvrms: float) -> dict[str, float]:
    """Each noise group of the model over ngspice's own devices of that group, less 1, for the groups
    above GROUP_SHARE of the simulated total. A group missing on either side raises."""
    errors = {}
    for name in opamp.NOISE_DEVICES:
        if name not in predicted or name not in sim:
            raise PredictError(f"{case} at {corner}: the noise group {name!r} is missing")
        p, s = predicted[name], sim[name]
        if not (math.isfinite(p) and math.isfinite(s)) or s <= 0 or p < 0:
            raise PredictError(f"{case} at {corner}: the noise group {name!r} predicted {p}, simulated {s}")
        if s > GROUP_SHARE * total_uvrms:
            errors[name] = p / s - 1
    unknown = [name for name in predicted if name not in opamp.NOISE_DEVICES]
    if unknown:
        raise PredictError(f"{case} at {corner}: the model's noise groups {unknown} have no devices to hold them to")
    return errors


def run(run_root: Path = RUN_ROOT, case_folder: Path = CASES, workers: int | None = None) -> list[Row]:
    c = opamp.choices(design.load())
    sizes = opamp.read_sizes()
    spread = opamp.read_spread()
    gm2_tt = opamp.operating_point(c, sizes, opamp.SIZING_CORNER, spread).gm["M5"]
    jobs, plan = [], []
    for case in cases(case_folder):
        s = case_sizes(case, sizes, gm2_tt)
        text = schematic.fd_opamp(s, "designs/filter/sizes.toml, as the case " + case.name)
        for name in case.corners:
            corner = pdk.corner_by_name(name)
            run_dir = Path(run_root) / case.name / name
            for old in run_dir.glob("*/*.txt"):
                old.unlink()
            run_dir.mkdir(parents=True, exist_ok=True)
            netlist = run_dir / "ds_fd_opamp.spice"
            netlist.write_text(text)
            cm_netlist = run_dir / "ds_fd_opamp_cmbreak.spice"
            cm_netlist.write_text(cm_break(text))
            nodes = opamp.operating_point(c, s, name, spread).nodes
            jobs.append((loop_deck(common(c, s, corner, case.name, netlist, spread, nodes), "diff"), run_dir / "diff",
                         "loop"))
            jobs.append((loop_deck(common(c, s, corner, case.name, cm_netlist, spread, nodes), "cm"), run_dir / "cm",
                         "loop"))
            jobs.append((noise_deck(common(c, s, corner, case.name, netlist, spread, nodes)), run_dir / "noise",
                         "noise"))
            plan.append((case, name, s, run_dir))
    where = {f"predict {case.name} {name}": (s, run_dir) for case, name, s, run_dir in plan}
    found = {}

    def figure(label: str) -> str:
        s, run_dir = where[label]
        sim = found[run_dir] = simulated(run_dir, s.vcm_v, s)
        return f"GBW {sim.gbw_hz / 1e6:.3f} MHz, PM diff {sim.pm_diff_deg:.1f} deg, noise {sim.noise_uvrms:.2f} uVrms"

    batch = progress.Batch([label for label in where for _ in range(3)], figure)
    try:
        spice.run_many(jobs, workers, batch.finished)
    except spice.SpiceError as err:
        raise PredictError(str(err)) from None
    rows = []
    for case, name, s, run_dir in plan:
        op = opamp.operating_point(c, s, name, spread)
        m = opamp.model(c, s, op)
        sim = found[run_dir] if run_dir in found else simulated(run_dir, s.vcm_v, s)
        row = compare(case.name, name, {k: getattr(m, k) for k in FIGURES}, {k: getattr(sim, k) for k in FIGURES},
                      op.nodes, sim.nodes)
        branches = compare_branches(case.name, name, opamp.branches(c, s, op), sim.branches_ua)
        groups = compare_groups(case.name, name, opamp.noise_parts(op, m), sim.groups_uvrms, sim.noise_uvrms)
        rows.append(replace(row, branch_errors=branches, group_errors=groups, model=m, sim=sim))
    return rows


def table(rows: list[Row]) -> str:
    scale = {"gbw_hz": 1e-6, "pm_diff_deg": 1, "pm_cm_deg": 1, "noise_uvrms": 1, "idd_ua": 1}
    names = {"gbw_hz": "GBW MHz", "pm_diff_deg": "PM diff deg", "pm_cm_deg": "PM cm deg",
             "noise_uvrms": "noise uVrms", "idd_ua": "idd uA"}
    lines = [f"{'case':8s} {'corner':15s} " + " ".join(f"{names[k]:>19s}" for k in FIGURES)
             + "  worst node  worst branch  worst noise group  result",
             "predicted/simulated (error); node: model less ngspice; branch and noise group: model over ngspice"]
    for r in rows:
        cells = [f"{r.predicted[k] * scale[k]:.2f}/{r.simulated[k] * scale[k]:.2f} ({r.errors[k]:+.0%})"
                 for k in FIGURES]
        node = max(r.node_errors, key=lambda k: abs(r.node_errors[k]))
        branch = max(r.branch_errors, key=lambda k: abs(r.branch_errors[k]), default=None)
        group = max(r.group_errors, key=lambda k: abs(r.group_errors[k]), default=None)
        branch_text = f"{branch} {r.branch_errors[branch]:+.1%}" if branch else "none"
        group_text = f"{group.split()[0]} {r.group_errors[group]:+.0%}" if group else "none"
        verdict = "pass" if not r.failed else "FAIL " + ", ".join(r.failed)
        lines.append(f"{r.case:8s} {r.corner:15s} " + " ".join(f"{x:>19s}" for x in cells)
                     + f"  {node} {r.node_errors[node] * 1e3:+4.0f} mV  {branch_text:>12s}  {group_text:>17s}  {verdict}")
    return "\n".join(lines)


def main() -> int:
    rows = run(workers=os.cpu_count())
    print(table(rows))
    bad = [r for r in rows if r.failed]
    if bad:
        print(f"prediction check failed: {len(bad)} of {len(rows)} rows outside their tolerances")
        return 1
    print(f"prediction check passed: {len(rows)} rows within their tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
