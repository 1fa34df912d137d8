from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, pdk, spice, tuning
from ..kit import progress
from . import opamp, predict, schematic

RIPPLE_BENCH = ROOT / "benches" / "opamp_cm_ripple.spice"
THD_BENCH = ROOT / "benches" / "opamp_integrator_thd.spice"
LEG_BENCH = ROOT / "benches" / "leg_vctrl.spice"
LEG = ROOT / "cells" / "ds_rmos_leg.spice"
RUN_ROOT = ROOT / "build" / "linearity"
WORKERS = 3

# SIGNAL
FREQUENCY_HZ = 2e3
OUTPUT_PEAK_V = 0.3            # differential, 0.6 Vpp
STEP_S = 1e-6                  # the solver's largest step and the resampled grid
SAMPLES = round(1 / (FREQUENCY_HZ * STEP_S))    # a period on the grid
SETTLE_PERIODS = 1             # R_F C_F is 13 us, so one period leaves nothing of the start
PERIODS = 2                    # analysed, after the settling
HIGHEST_HARMONIC = 9           # THD from harmonics 2 to this
GRID_TOL_S = 1e-10             # wrdata prints 9 digits

# CHECKS
THD_TOL_DB = 1.0               # the op-amp against the ideal average, either way
AMPLITUDE_TOL = 0.10           # the output's peak against OUTPUT_PEAK_V
VCTRL_RANGE_V = (0.0, 1.8)
VCTRL_STEP_V = 0.005
LEG_TOL = 0.002                # the check leg at the vctrl found, against R0
START_TOL_V = 1e-3             # the transient's first point against the operating point

# REFERENCE COPY
AVERAGE_LINES = ("XRAp", "XCAp", "XRAn", "XCAn")
IDEAL_AVERAGE = "Eavg cms 0 poly(2) outp 0 outn 0 0 0.5 0.5"
REFERENCE_NAME = "ds_fd_opamp_ideal_average"
SENSE_GATES = ("XM22", "XM23")

BENCHES = ("leg_vctrl", "cm_ripple", "integrator_thd", "integrator_thd_reference")
OP_COLUMNS = {"cm_ripple": 6, "integrator_thd": 8, "integrator_thd_reference": 8}
TRAN_COLUMNS = 4


class LinearityError(RuntimeError):
    """A bench that did not run or settled at a false point, a result that is missing or garbled, or a
    netlist that cannot be rewritten."""


# SIGNAL PROCESSING

def harmonics(samples, periods: int, highest: int) -> np.ndarray:
    """Complex peak amplitudes of harmonics 0 to highest of a record that holds exactly `periods`
    periods of the fundamental on a uniform grid; term 0 is the mean."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise LinearityError("the record is not a row of finite numbers")
    if periods < 1 or highest < 1:
        raise LinearityError(f"{periods} periods and harmonics up to {highest} make no spectrum")
    if x.size <= 2 * highest * periods:
        raise LinearityError(f"{x.size} samples cannot hold harmonic {highest} of {periods} periods")
    n = np.arange(x.size)
    out = np.empty(highest + 1, dtype=complex)
    for k in range(highest + 1):
        term = np.dot(x, np.exp(-2j * np.pi * k * periods * n / x.size)) / x.size
        out[k] = term if k == 0 else 2 * term
    return out


def thd_db(samples, periods: int, highest: int = HIGHEST_HARMONIC) -> float:
    h = np.abs(harmonics(samples, periods, highest))
    if not h[1] > 0:
        raise LinearityError("the record has no fundamental")
    return 10 * math.log10(float(np.sum(h[2:] ** 2) / h[1] ** 2))


def ripple_mv_pp(cm, periods: int) -> float:
    """Peak to peak of the output CM's component at twice the signal frequency."""
    return 2 * abs(harmonics(cm, periods, 2)[2]) * 1e3


def excursion_mv(cm, vcm_v: float) -> float:
    cm = np.asarray(cm, dtype=float)
    if cm.size == 0 or not np.all(np.isfinite(cm)):
        raise LinearityError("the output CM is empty or not finite")
    return float(np.max(np.abs(cm - vcm_v))) * 1e3


# HAND CALCULATION

def integrator_gain(r_f_ohm: float, r_in_ohm: float, c_f_farad: float, r_lead_ohm: float,
                    f_hz: float = FREQUENCY_HZ) -> float:
    """|Z_F / R_in| of the inverting integrator with an ideal op-amp, Z_F being R_F across C_F in
    series with its lead resistor."""
    values = (r_f_ohm, r_in_ohm, c_f_farad, f_hz)
    if not all(math.isfinite(v) and v > 0 for v in values) or not (math.isfinite(r_lead_ohm) and r_lead_ohm >= 0):
        raise LinearityError(f"integrator values {values + (r_lead_ohm,)} are not positive numbers")
    branch = r_lead_ohm + 1 / (2j * math.pi * f_hz * c_f_farad)
    return abs(r_f_ohm * branch / (r_f_ohm + branch)) / r_in_ohm


def side_amplitude_v(gain: float, output_peak_v: float = OUTPUT_PEAK_V) -> float:
    """Peak of each input source, whose differential peak is output_peak_v over the gain."""
    return output_peak_v / gain / 2


# NETLISTS

def subckt_name(text: str) -> str:
    names = [words[1] for words in map(str.split, text.splitlines()) if words[:1] == [".subckt"] and len(words) > 1]
    if len(names) != 1:
        raise LinearityError(f"the op-amp netlist holds {len(names)} subcircuits, needs one")
    return names[0]


def has_average(text: str) -> bool:
    return any(line.split()[:1] == [name] for line in text.splitlines() for name in AVERAGE_LINES)


def reference_copy(text: str) -> str:
    """The op-amp with its averaging network replaced by an ideal average of its outputs at cms,
    under a subcircuit name of its own. A bench netlist, never a cell."""
    name = subckt_name(text)
    found = {k: 0 for k in AVERAGE_LINES}
    gates = [words[2] for words in map(str.split, text.splitlines()) if words[:1] and words[0] in SENSE_GATES]
    if gates != ["cms", "cms"]:
        raise LinearityError(f"the sense gates {', '.join(SENSE_GATES)} are at {gates}, not both at cms")
    out = [f"* {REFERENCE_NAME}: bench copy of {name} with an ideal average at cms (designsizer/opamp/linearity.py)"]
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0] in found:
            found[words[0]] += 1
            if words[0] == AVERAGE_LINES[0]:
                out.append(IDEAL_AVERAGE)
            continue
        if words[:2] == [".subckt", name]:
            line = line.replace(name, REFERENCE_NAME, 1)
        elif words[:1] == [".ends"]:
            line = f".ends {REFERENCE_NAME}"
        out.append(line)
    wrong = [k for k, n in found.items() if n != 1]
    if wrong:
        raise LinearityError("the op-amp netlist does not hold exactly one each of "
                             f"{', '.join(wrong)} ({', '.join(str(found[k]) for k in wrong)} found)")
    return "\n".join(out) + "\n"


def nodeset(text: str, vcm_v: float, nodes: dict[str, float]) -> str:
    """Nodesets at vcm and at the model's inner nodes; the sense node only where the netlist has one."""
    words = {w for line in text.splitlines() if not line.lstrip().startswith("*") for w in line.split()}
    outer = ["outp", "outn", "vgp", "vgn"] + (["xa.cms"] if "cms" in words else [])
    try:
        inner = predict.start(nodes)
    except predict.PredictError as err:
        raise LinearityError(str(err)) from None
    return " ".join(f"v({name})={vcm_v:g}" for name in outer) + "\n+ " + inner


# DECKS

@dataclass(frozen=True)
class Setting:
    corner: pdk.Corner
    case: str
    vcm_v: float
    ibias_a: float
    load: opamp.Load
    nodes: dict[str, float]
    dv_v: float


def _template(path: Path) -> str:
    if not Path(path).is_file():
        raise LinearityError(f"bench template {path} is missing")
    return Path(path).read_text()


def leg_deck(s: Setting, leg: Path = LEG) -> str:
    return spice.fill(_template(LEG_BENCH), {
        "corner": s.corner.name, "corner_header": pdk.corner_header(s.corner).rstrip("\n"),
        "leg": Path(leg).resolve(), "vcm_v": f"{s.vcm_v:g}", "dv_v": f"{s.dv_v:g}",
        "vctrl_start_v": f"{VCTRL_RANGE_V[0]:g}", "vctrl_stop_v": f"{VCTRL_RANGE_V[1]:g}",
        "vctrl_step_v": f"{VCTRL_STEP_V:g}"}, LinearityError)


def _signal_fields(s: Setting, netlist: Path, text: str, side_v: float) -> dict:
    return {"corner": s.corner.name, "case": s.case, "corner_header": pdk.corner_header(s.corner).rstrip("\n"),
            "netlist": Path(netlist).resolve(), "subckt": subckt_name(text), "vcm_v": f"{s.vcm_v:g}",
            "ibias_a": f"{s.ibias_a:.6g}", "f_hz": f"{FREQUENCY_HZ:g}", "side_v": f"{side_v:.6g}",
            "c_f": f"{s.load.c_f_pf:g}p", "r_lead": f"{s.load.r_lead_ohm:.6g}", "c_in": f"{s.load.c_in_pf:g}p",
            "r_out": f"{s.load.r_out_kohm:g}k", "c_out": f"{s.load.c_out_pf:g}p",
            "step_s": f"{STEP_S:g}", "stop_s": f"{stop_s():.6g}", "nodeset": nodeset(text, s.vcm_v, s.nodes)}


def ripple_deck(s: Setting, netlist: Path, text: str, side_v: float) -> str:
    fields = dict(_signal_fields(s, netlist, text, side_v), r_f=f"{s.load.r_f_kohm:g}k", r_in=f"{s.load.r_in_kohm:g}k")
    return spice.fill(_template(RIPPLE_BENCH), fields, LinearityError)


def thd_deck(s: Setting, netlist: Path, text: str, side_v: float, vctrl_v: float, leg: Path = LEG) -> str:
    fields = dict(_signal_fields(s, netlist, text, side_v), leg=Path(leg).resolve(), vctrl_v=f"{vctrl_v:.6g}",
                  dv_v=f"{s.dv_v:g}")
    return spice.fill(_template(THD_BENCH), fields, LinearityError)


def stop_s(settle_periods: int = SETTLE_PERIODS) -> float:
    return (settle_periods + PERIODS) / FREQUENCY_HZ


# RESULTS

def _table(path: Path, columns: int) -> list[list[float]]:
    try:
        rows = spice.read_table(path, columns)
    except spice.SpiceError as err:
        raise LinearityError(str(err)) from None
    if not all(math.isfinite(v) for row in rows for v in row):
        raise LinearityError(f"{path}: a value is not finite")
    return rows


def read_vctrl(path: Path, target_ohm: float) -> float:
    """The vctrl at which the leg's R crosses target, interpolated in log R between sweep points."""
    rows = _table(path, 2)
    low, high = VCTRL_RANGE_V
    count = round((high - low) / VCTRL_STEP_V) + 1
    if len(rows) != count:
        raise LinearityError(f"{path}: {len(rows)} points, the sweep has {count}")
    for n, (v, r) in enumerate(rows):
        if abs(v - (low + n * VCTRL_STEP_V)) > 1e-6:
            raise LinearityError(f"{path}: row {n + 1} is at vctrl {v} V, not on the grid")
        if not r > 0:
            raise LinearityError(f"{path}: row {n + 1} has R_leg {r} ohm")
    try:
        found = tuning.crossing_v([v for v, _ in rows], [r for _, r in rows], target_ohm)
    except tuning.LegCharError as err:
        raise LinearityError(f"{path}: {err}") from None
    if found is None:
        raise LinearityError(f"{path}: no vctrl in {low:g} to {high:g} V sets the leg to {target_ohm / 1e3:g} kOhm "
                             f"(R_leg {rows[-1][1] / 1e3:.0f} to {rows[0][1] / 1e3:.0f} kOhm)")
    return found


def read_operating_point(path: Path, vcm_v: float, columns: int) -> list[float]:
    try:
        return predict.settled(path, vcm_v, columns)
    except predict.PredictError as err:
        raise LinearityError(str(err)) from None


def read_window(path: Path, outputs_v: tuple[float, float],
                settle_periods: int = SETTLE_PERIODS) -> tuple[np.ndarray, np.ndarray]:
    """outp and outn over the analysed periods. The grid must be the fixed one from 0 to the stop
    time, and its first point the operating point, or the run is refused."""
    rows = np.array(_table(path, TRAN_COLUMNS))
    count = round(stop_s(settle_periods) / STEP_S) + 1
    if rows.shape[0] != count:
        raise LinearityError(f"{path}: {rows.shape[0]} points, the fixed grid has {count}")
    grid = np.arange(count) * STEP_S
    if np.max(np.abs(rows[:, 0] - grid)) > GRID_TOL_S or np.max(np.abs(rows[:, 2] - grid)) > GRID_TOL_S:
        raise LinearityError(f"{path}: the time points are not the fixed grid of {STEP_S:g} s")
    start = rows[0, [1, 3]]
    if np.max(np.abs(start - np.array(outputs_v))) > START_TOL_V:
        raise LinearityError(f"{path}: the transient starts at {start} V, not at the operating point {outputs_v} V")
    first = settle_periods * SAMPLES
    window = rows[first:first + PERIODS * SAMPLES]
    return window[:, 1], window[:, 3]


@dataclass(frozen=True)
class Transient:
    amplitude_v: float         # differential peak at the signal frequency
    thd_db: float
    ripple_mv_pp: float
    excursion_mv: float
    offset_mv: float           # output CM at the operating point, less vcm
    idd_ua: float


def read_transient(run_dir: Path, vcm_v: float, columns: int) -> tuple[Transient, list[float]]:
    op = read_operating_point(Path(run_dir) / "op.txt", vcm_v, columns)
    outp, outn = read_window(Path(run_dir) / "tran.txt", (op[3], op[5]))
    diff, cm = outp - outn, (outp + outn) / 2
    amplitude = abs(harmonics(diff, PERIODS, 1)[1])
    return Transient(amplitude, thd_db(diff, PERIODS), ripple_mv_pp(cm, PERIODS), excursion_mv(cm, vcm_v),
                     ((op[3] + op[5]) / 2 - vcm_v) * 1e3, op[1] * 1e6), op


# CHECK

@dataclass(frozen=True)
class Row:
    corner: str
    vctrl_v: float
    leg_error: float           # the check leg over R0, less 1
    ripple: Transient          # the CM ripple bench
    thd: Transient             # the integrator of legs, the op-amp as drawn
    reference: Transient | None  # the same with the ideal average; None where the netlist has no network
    excursion_limit_mv: float

    @property
    def difference_db(self) -> float:
        return self.thd.thd_db - self.reference.thd_db if self.reference else math.nan

    @property
    def margin_db(self) -> float:
        return THD_TOL_DB - abs(self.difference_db)

    @property
    def failed(self) -> list[str]:
        bad = []
        if not self.ripple.excursion_mv <= self.excursion_limit_mv:
            bad.append("CM excursion")
        if self.reference is None:
            bad.append("no reference")
        elif not self.margin_db >= 0:
            bad.append("THD against the reference")
        runs = [self.ripple, self.thd] + ([self.reference] if self.reference else [])
        if not all(abs(t.amplitude_v / OUTPUT_PEAK_V - 1) <= AMPLITUDE_TOL for t in runs):
            bad.append("output amplitude")
        if not abs(self.leg_error) <= LEG_TOL:
            bad.append("leg at vctrl")
        return bad


def worst(rows: list[Row]) -> Row:
    """The row of least THD margin; a tie goes to the first. A row without a reference has no margin."""
    judged = [r for r in rows if r.reference is not None]
    if not judged:
        raise LinearityError("no row has a reference to pick the worst THD margin from")
    if not all(math.isfinite(r.margin_db) for r in judged):
        raise LinearityError("a THD margin is not finite")
    return min(judged, key=lambda r: r.margin_db)


def largest_excursion(rows: list[Row]) -> Row:
    if not rows:
        raise LinearityError("no rows to pick the largest CM excursion from")
    if not all(math.isfinite(r.ripple.excursion_mv) for r in rows):
        raise LinearityError("a CM excursion is not finite")
    return max(rows, key=lambda r: r.ripple.excursion_mv)


# RUN

def run(run_root: Path = RUN_ROOT, workers: int | None = WORKERS, netlist: Path | None = None,
        vcm_v: float | None = None, corners: list[str] | None = None) -> list[Row]:
    """Every corner (or those named) through the leg search, the CM ripple bench and the integrator of
    legs, with the chosen op-amp (netlist None) or with a netlist file at its own vcm."""
    data = design.load()
    c = opamp.choices(data)
    sizes = opamp.read_sizes()
    spread = opamp.read_spread()
    names = opamp.corner_names(spread)
    if corners is not None:
        unknown = [n for n in corners if n not in names]
        if unknown or not corners:
            raise LinearityError(f"corners {corners} are not among {', '.join(names)}")
        names = list(corners)
    if netlist is None:
        text, case = schematic.fd_opamp(sizes), "chosen"
        vcm_v = sizes.vcm_v
    else:
        if vcm_v is None:
            raise LinearityError("a netlist of its own needs its vcm")
        if not Path(netlist).is_file():
            raise LinearityError(f"op-amp netlist {netlist} is missing")
        text, case = Path(netlist).read_text(), f"netlist {Path(netlist).name}"
    if not (isinstance(vcm_v, (int, float)) and 0.1 < vcm_v < 1.7):
        raise LinearityError(f"vcm {vcm_v!r} V is not a voltage inside the supply")
    subckt_name(text)
    reference = reference_copy(text) if netlist is None or has_average(text) else None
    if not LEG.is_file():
        raise LinearityError(f"leg netlist {LEG} is missing")
    dv_v = tuning.settings(data).dv_v
    load = c.load
    r0_ohm = load.r_f_kohm * 1e3

    settings, folders = {}, {}
    for name in names:
        # the chosen op-amp's model nodes are only a start for another netlist; settled() judges the landing
        nodes = opamp.operating_point(c, replace(sizes, vcm_v=vcm_v), name, spread).nodes
        settings[name] = Setting(pdk.corner_by_name(name), case, vcm_v, c.ibias_ua * spread[name] * 1e-6, load,
                                 nodes, dv_v)
        folders[name] = {b: Path(run_root) / name / b for b in BENCHES}
        for folder in folders[name].values():
            for old in folder.glob("*.txt"):
                old.unlink()
            folder.mkdir(parents=True, exist_ok=True)

    # leg search and CM ripple
    ripple_side = side_amplitude_v(integrator_gain(load.r_f_kohm * 1e3, load.r_in_kohm * 1e3, load.c_f_pf * 1e-12,
                                                   load.r_lead_ohm))
    jobs = [(leg_deck(settings[n]), folders[n]["leg_vctrl"], "leg") for n in names]
    for n in names:
        path = folders[n]["cm_ripple"] / "ds_fd_opamp.spice"
        path.write_text(text)
        jobs.append((ripple_deck(settings[n], path, text, ripple_side), folders[n]["cm_ripple"], "ripple"))

    def searched(label: str) -> str:
        n = label.split()[1]
        ripple, _ = read_transient(folders[n]["cm_ripple"], vcm_v, OP_COLUMNS["cm_ripple"])
        return (f"vctrl {read_vctrl(folders[n]['leg_vctrl'] / 'leg.txt', r0_ohm):.4f} V, CM ripple "
                f"{ripple.ripple_mv_pp * 1e3:.2f} uVpp")

    _run(jobs, workers, progress.Batch([f"linearity {n} leg and CM ripple" for n in names * 2], searched))
    vctrl = {n: read_vctrl(folders[n]["leg_vctrl"] / "leg.txt", r0_ohm) for n in names}

    # integrator of legs, as drawn and with the ideal average
    thd_side = side_amplitude_v(integrator_gain(r0_ohm, r0_ohm, load.c_f_pf * 1e-12, load.r_lead_ohm))
    jobs = []
    for n in names:
        copies = [("integrator_thd", "ds_fd_opamp.spice", text)]
        if reference is not None:
            copies.append(("integrator_thd_reference", f"{REFERENCE_NAME}.spice", reference))
        for bench, file, body in copies:
            path = folders[n][bench] / file
            path.write_text(body)
            jobs.append((thd_deck(settings[n], path, body, thd_side, vctrl[n]), folders[n][bench], "thd"))

    def distortion(label: str) -> str:
        n = label.split()[1]
        thd, _ = read_transient(folders[n]["integrator_thd"], vcm_v, OP_COLUMNS["integrator_thd"])
        if reference is None:
            return f"THD {thd.thd_db:.2f} dB"
        ideal, _ = read_transient(folders[n]["integrator_thd_reference"], vcm_v,
                                  OP_COLUMNS["integrator_thd_reference"])
        return f"THD {thd.thd_db:.2f} dB, ideal average {ideal.thd_db:.2f} dB"

    _run(jobs, workers, progress.Batch([f"linearity {n} THD" for n in names
                                        for _ in range(1 if reference is None else 2)], distortion))

    rows = []
    for n in names:
        ripple, _ = read_transient(folders[n]["cm_ripple"], vcm_v, OP_COLUMNS["cm_ripple"])
        thd, op = read_transient(folders[n]["integrator_thd"], vcm_v, OP_COLUMNS["integrator_thd"])
        ref = None
        if reference is not None:
            ref, _ = read_transient(folders[n]["integrator_thd_reference"], vcm_v,
                                    OP_COLUMNS["integrator_thd_reference"])
        leg_ohm = dv_v / op[7] if op[7] > 0 else math.nan
        rows.append(Row(n, vctrl[n], leg_ohm / r0_ohm - 1, ripple, thd, ref, c.cm_excursion_mv))
    return rows


def _run(jobs: list[tuple[str, Path, str]], workers: int | None, batch: progress.Batch) -> None:
    try:
        spice.run_many(jobs, workers, batch.finished)
    except spice.SpiceError as err:
        raise LinearityError(str(err)) from None


# REPORT

def table(rows: list[Row]) -> str:
    columns = (("corner", 15), ("vctrl V", 8), ("R/R0-1", 7), ("ripple mVpp", 11), ("offset mV", 9),
               ("excursion mV", 12), ("out V", 6), ("THD dB", 7), ("ideal dB", 8), ("diff dB", 7),
               ("margin dB", 9), ("ripple mVpp", 11), ("out V", 6))
    lines = [f"{FREQUENCY_HZ / 1e3:g} kHz sine, {OUTPUT_PEAK_V:g} V peak differential aimed at, "
             f"step {STEP_S * 1e6:g} us, {PERIODS} periods analysed after {SETTLE_PERIODS}; "
             f"THD from harmonics 2 to {HIGHEST_HARMONIC}",
             "vctrl and R/R0-1: the leg search and its check leg; ripple to out V: the CM ripple bench (R_F and R_in "
             "ideal); THD to the last out V: the integrator of legs, as drawn and with the ideal average",
             " ".join(f"{name:>{width}s}" if k else f"{name:{width}s}" for k, (name, width) in enumerate(columns))
             + "  result"]
    for r in rows:
        if r.reference:
            ideal, diff, margin = f"{r.reference.thd_db:8.2f}", f"{r.difference_db:+7.2f}", f"{r.margin_db:9.2f}"
        else:
            ideal, diff, margin = f"{'none':>8s}", f"{'-':>7s}", f"{'-':>9s}"
        verdict = "pass" if not r.failed else "FAIL " + ", ".join(r.failed)
        lines.append(f"{r.corner:15s} {r.vctrl_v:8.4f} {r.leg_error:+7.2%} {r.ripple.ripple_mv_pp:11.4f} "
                     f"{r.ripple.offset_mv:+9.3f} {r.ripple.excursion_mv:12.3f} {r.ripple.amplitude_v:6.4f} "
                     f"{r.thd.thd_db:7.2f} {ideal} {diff} {margin} {r.thd.ripple_mv_pp:11.4f} "
                     f"{r.thd.amplitude_v:6.4f}  {verdict}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="designsizer linearity",
                                     description="the op-amp's output CM ripple and integrator THD at every corner")
    parser.add_argument("--netlist", help="an op-amp netlist file in place of the chosen op-amp")
    parser.add_argument("--vcm", type=float, help="that netlist's vcm (V)")
    parser.add_argument("--run-root", help=f"run folders (default {RUN_ROOT.relative_to(ROOT)}, and for a netlist "
                                           "of its own a folder named after it inside)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if (args.netlist is None) != (args.vcm is None):
        parser.error("--netlist and --vcm go together")
    start = time.monotonic()
    netlist = Path(args.netlist) if args.netlist else None
    run_root = RUN_ROOT / f"netlist_{netlist.stem}" if netlist else RUN_ROOT
    if args.run_root:
        run_root = Path(args.run_root)
    rows = run(run_root, args.workers, netlist, args.vcm)
    print(table(rows))
    widest = largest_excursion(rows)
    worst_row = worst(rows) if any(r.reference for r in rows) else None
    if worst_row:
        print(f"least THD margin {worst_row.margin_db:.2f} dB at {worst_row.corner}; ", end="")
    print(f"largest CM excursion {widest.ripple.excursion_mv:.3f} mV at {widest.corner} "
          f"(allowance {widest.excursion_limit_mv:g} mV); {time.monotonic() - start:.0f} s")
    bad = [r for r in rows if r.failed]
    if bad:
        print(f"linearity check failed: {len(bad)} of {len(rows)} corners")
        return 1
    print(f"linearity check passed: {len(rows)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
