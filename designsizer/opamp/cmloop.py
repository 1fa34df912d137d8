from __future__ import annotations

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, pdk, spice
from ..kit import progress
from . import opamp, predict, schematic

STEP_BENCH = ROOT / "benches" / "opamp_cm_step.spice"
RUN_ROOT = ROOT / "build" / "cmloop"
WORKERS = 2
SUPPLY_V = (1.62, 1.98)        # the nominal 1.8 V less and plus 10 %
STEP_A = 1e-6                  # into each output
STEP_AT_S = 2e-6
STEP_RISE_S = 10e-9
TIME_STEP_S = 5e-9
SETTLE_TOL_V = 0.1e-3          # about 1.5 % of the step's peak at tt
SETTLE_LIMIT_S = 10e-6         # under 1/(2 pi 12 kHz), the filter's shortest time constant
STOP_S = STEP_AT_S + 3 * SETTLE_LIMIT_S
GROWTH_FLOOR_V = SETTLE_TOL_V / 10
GROWTH_RATIO = 1.1             # a steady ringing's sampled peaks differ by far less
DC_HZ = 1e-3
LOW_HZ = predict.LOOP_BAND_HZ[0]
AGREE_TOLERANCE = 0.01         # the step bench's T at LOW_HZ against the loop bench's, as |ratio - 1|
OP_COLUMNS = predict.OP_COLUMNS
DC_COLUMNS = 6                 # two complex vectors
STEP_COLUMNS = 2
STEP_FIELDS = ("start", "corner", "corner_header", "vcm_v", "ibias_a", "c_f", "r_lead", "r_f", "r_in", "c_in",
               "r_out", "c_out")
VCM_NODES = ("tail", "t0", "ts")     # one VGS from vcm


class CmLoopError(RuntimeError):
    """A loop gain or step record that cannot be read, or a bench that cannot be filled."""


@dataclass(frozen=True)
class Condition:
    name: str
    vcm_shift_v: float
    vdd_v: float


CONDITIONS = (
    Condition("vcm_low", -opamp.VCM_BAND_V, opamp.VDD_V),
    Condition("vcm_high", opamp.VCM_BAND_V, opamp.VDD_V),
    Condition("vdd_low", 0.0, SUPPLY_V[0]),
    Condition("vdd_high", 0.0, SUPPLY_V[1]),
)


def condition_by_name(name: str) -> Condition:
    for condition in CONDITIONS:
        if condition.name == name:
            return condition
    raise CmLoopError(f"unknown condition {name!r}: {', '.join(c.name for c in CONDITIONS)}")


# LOOP GAIN

@dataclass(frozen=True)
class Crossing:
    f_hz: float                # where |T| first falls through 1
    pm_deg: float
    t_low: complex             # T at the lowest frequency

    @property
    def rhp(self) -> bool:
        return self.t_low.real < 0


def crossing(f_hz, t) -> Crossing:
    """Crossover and phase margin of a return ratio T (positive at DC for negative feedback), which
    also reads a loop whose real part is negative at the lowest frequency, the mark of a
    right-half-plane open-loop pole.

    The phase is unwrapped from the highest frequency down and then moved by whole turns so that the
    lowest frequency sits within half a turn of 0 deg, or of -180 deg when the real part there is
    negative. A negative real T has a principal angle of +180 or -180 deg by the sign of a small
    imaginary part, and an RHP pole's own phase rises from -180 toward -90 deg, so -180 is the
    branch on which PM = 180 + phase at the crossover holds for both kinds of loop."""
    f = np.asarray(f_hz, dtype=float)
    h = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2:
        raise CmLoopError(f"{f.size} frequencies for {h.size} loop gains")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise CmLoopError("a frequency or loop gain is not finite")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise CmLoopError("the frequencies do not rise from above 0")
    mag = np.abs(h)
    if mag[0] <= 1:
        raise CmLoopError(f"|T| is {mag[0]:.3g} at {f[0]:g} Hz, not above 1")
    if h[0].real == 0:
        raise CmLoopError(f"T is imaginary at {f[0]:g} Hz, so its sign is not defined")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise CmLoopError(f"|T| stays above 1 up to {f[-1]:g} Hz")
    i = int(below[0])

    phase = np.unwrap(np.angle(h[::-1]))[::-1]
    anchor = -math.pi if h[0].real < 0 else 0.0
    phase = phase - 2 * math.pi * round((phase[0] - anchor) / (2 * math.pi))

    lm0, lm1 = math.log(mag[i - 1]), math.log(mag[i])
    share = lm0 / (lm0 - lm1)
    fc = math.exp(math.log(f[i - 1]) + share * (math.log(f[i]) - math.log(f[i - 1])))
    ph = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return Crossing(fc, 180 + math.degrees(ph), complex(h[0]))


# STEP

@dataclass(frozen=True)
class Settling:
    baseline_v: float          # the output CM before the step
    peak_v: float              # the largest deviation, signed
    overshoot: float           # the largest swing past the baseline after the peak, over |peak|
    time_s: float              # from the step until the deviation stays within tolerance; inf if it
                               # still leaves the band in the record's last half after the limit
    growing: bool

    @property
    def settled(self) -> bool:
        return self.time_s <= SETTLE_LIMIT_S and not self.growing


def settling(t_s, v, step_at_s: float = STEP_AT_S, tolerance_v: float = SETTLE_TOL_V,
             limit_s: float = SETTLE_LIMIT_S, floor_v: float = GROWTH_FLOOR_V) -> Settling:
    """The output CM's return after the step. Ringing grows when the peak-to-peak deviation in the
    last half of the record after the limit exceeds GROWTH_RATIO times that in the first half, and
    the floor. A static error that the output approaches from either side is not growth."""
    t = np.asarray(t_s, dtype=float)
    x = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 4:
        raise CmLoopError(f"{t.size} times for {x.size} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise CmLoopError("a time or value of the step record is not finite")
    if not np.all(np.diff(t) > 0):
        raise CmLoopError("the step record's times do not rise")
    before = x[t < step_at_s]
    if before.size < 2:
        raise CmLoopError(f"the step record holds {before.size} samples before the step at {step_at_s:g} s")
    if t[-1] < step_at_s + 2 * limit_s:
        raise CmLoopError(f"the step record ends at {t[-1]:g} s, before twice the settling limit after the step")
    if np.ptp(before) > tolerance_v / 2:
        raise CmLoopError(f"the output CM moved by {np.ptp(before) * 1e3:.3g} mV before the step: "
                          "the run did not start at rest")

    baseline = float(before.mean())
    after = t >= step_at_s
    ta, d = t[after] - step_at_s, x[after] - baseline
    k = int(np.argmax(np.abs(d)))
    peak = float(d[k])
    if peak == 0:
        raise CmLoopError("the step did not move the output CM")
    overshoot = max(0.0, float(np.max(-math.copysign(1, peak) * d[k:]))) / abs(peak)

    late = ta >= limit_s
    middle = (limit_s + ta[-1]) / 2
    outside = np.nonzero(np.abs(d) > tolerance_v)[0]
    if outside.size == 0:
        settle = 0.0
    elif ta[outside[-1]] >= middle or outside[-1] == d.size - 1:
        settle = math.inf
    else:
        j = int(outside[-1])
        a, b = abs(d[j]), abs(d[j + 1])
        settle = float(ta[j] + (a - tolerance_v) / (a - b) * (ta[j + 1] - ta[j]))

    first, last = d[late & (ta < middle)], d[ta >= middle]
    if first.size < 2 or last.size < 2:
        raise CmLoopError("the step record is too sparse after the settling limit")
    growing = bool(np.ptp(last) > GROWTH_RATIO * np.ptp(first) and np.ptp(last) > floor_v)
    return Settling(baseline, peak, overshoot, settle, growing)


# DECKS

def with_supply(deck: str, vdd_v: float) -> str:
    """The loop bench's deck with its supply source set to vdd_v."""
    lines = deck.splitlines()
    found = [i for i, line in enumerate(lines) if line.split()[:3] == ["Vdd", "vdd", "0"]]
    if len(found) != 1:
        raise CmLoopError(f"the loop deck has {len(found)} supply lines 'Vdd vdd 0 ...', not one")
    lines[found[0]] = f"Vdd vdd 0 {vdd_v:g}"
    return "\n".join(lines) + "\n"


def start_nodes(nodes: dict[str, float], vcm_shift_v: float) -> dict[str, float]:
    """The model's nodes at the nominal vcm, those that ride on vcm moved with it. The model itself is
    not solved at the shifted vcm because its lookups can fail off the sizing point."""
    return {k: v + vcm_shift_v if k in VCM_NODES else v for k, v in nodes.items()}


def step_deck(common: dict, condition: Condition, netlist: Path, time_step_s: float = TIME_STEP_S) -> str:
    if not STEP_BENCH.is_file():
        raise CmLoopError(f"bench template {STEP_BENCH} is missing")
    missing = [k for k in STEP_FIELDS if k not in common]
    if missing:
        raise CmLoopError(f"the loop bench's fields lack {', '.join(missing)}")
    fields = {k: common[k] for k in STEP_FIELDS} | {
        "condition": condition.name, "vdd_v": f"{condition.vdd_v:g}", "netlist": Path(netlist).resolve(),
        "step_at_s": f"{STEP_AT_S:g}", "step_end_s": f"{STEP_AT_S + STEP_RISE_S:g}", "step_a": f"{STEP_A:g}",
        "dc_hz": f"{DC_HZ:g}", "low_hz": f"{LOW_HZ:g}", "t_step_s": f"{time_step_s:g}", "t_stop_s": f"{STOP_S:g}"}
    return spice.fill(STEP_BENCH.read_text(), fields, CmLoopError)


def shifted(sizes: opamp.Sizes, condition: Condition) -> opamp.Sizes:
    return replace(sizes, vcm_v=round(sizes.vcm_v + condition.vcm_shift_v, 6))


def decks(c: opamp.Choices, sizes: opamp.Sizes, spread: dict[str, float], corner: pdk.Corner, condition: Condition,
          netlist: Path, cm_netlist: Path, time_step_s: float = TIME_STEP_S) -> dict[str, str]:
    """The differential and CM loop decks of the loop bench and the step deck of one point."""
    try:
        nodes = start_nodes(opamp.operating_point(c, sizes, corner.name, spread).nodes, condition.vcm_shift_v)
        common = predict.common(c, shifted(sizes, condition), corner, condition.name, netlist, spread, nodes)
        cm_common = dict(common, netlist=Path(cm_netlist).resolve())
        return {"diff": with_supply(predict.loop_deck(common, "diff"), condition.vdd_v),
                "cm": with_supply(predict.loop_deck(cm_common, "cm"), condition.vdd_v),
                "step": step_deck(common, condition, cm_netlist, time_step_s)}
    except (predict.PredictError, opamp.OpampError, pdk.PdkError) as err:
        raise CmLoopError(f"{corner.name} {condition.name}: {err}") from None


# RESULTS

@dataclass(frozen=True)
class Point:
    corner: str
    condition: Condition
    vcm_v: float
    diff: Crossing | None = None
    cm: Crossing | None = None
    t_dc: complex | None = None          # the step bench's CM return ratio at DC_HZ
    t_check: complex | None = None       # and at LOW_HZ, against the loop bench's
    step: Settling | None = None
    error: str | None = None


def complete(p: Point) -> bool:
    return p.error is None and None not in (p.diff, p.cm, p.t_dc, p.t_check, p.step)


def pm_limits_deg() -> dict[str, float]:
    """The specification's margins of the filter's loops, which each op-amp must hold on its own."""
    return {"diff": pdk.spec_limit("pm_diff", "min", CmLoopError), "cm": pdk.spec_limit("pm_cm", "min", CmLoopError)}


def failures(p: Point) -> list[str]:
    if p.error is not None:
        return [p.error]
    if not complete(p):
        return ["a result is missing"]
    limits = pm_limits_deg()
    bad = [f"PM {name} {x.pm_deg:.1f} deg under {limits[name]:g}" for name, x in (("diff", p.diff), ("cm", p.cm))
           if not x.pm_deg >= limits[name]]
    if p.step.growing:
        bad.append("the CM step's ringing grows")
    elif not p.step.time_s <= SETTLE_LIMIT_S:
        bad.append(f"the CM step does not settle within {SETTLE_LIMIT_S * 1e6:g} us")
    if not abs(p.t_check / p.cm.t_low - 1) <= AGREE_TOLERANCE:
        bad.append(f"T at {LOW_HZ:g} Hz is {p.cm.t_low:.3g} in the loop bench, {p.t_check:.3g} in the step bench")
    if (p.t_dc.real < 0) != (p.cm.t_low.real < 0):
        bad.append(f"the sign of T at {DC_HZ:g} Hz differs from that at {LOW_HZ:g} Hz")
    return bad


def least_margin(points: list[Point]) -> tuple[Point, str, float]:
    """The point and loop of the least phase margin; a tie goes to the first."""
    found = [(p, name, x.pm_deg) for p in points if complete(p) for name, x in (("diff", p.diff), ("cm", p.cm))]
    if not found:
        raise CmLoopError("no point has a phase margin")
    return min(found, key=lambda item: item[2])


def slowest(points: list[Point]) -> Point:
    """The point whose CM step settles last; a tie goes to the first."""
    found = [p for p in points if complete(p)]
    if not found:
        raise CmLoopError("no point has a step record")
    return max(found, key=lambda p: p.step.time_s)


def read_dc(path: Path) -> tuple[complex, complex]:
    """T = -v(cms)/v(gs) at DC_HZ and LOW_HZ from the step bench's voltage injection."""
    try:
        rows = spice.read_table(path, DC_COLUMNS)
    except spice.SpiceError as err:
        raise CmLoopError(str(err)) from None
    found = []
    for f_hz in (DC_HZ, LOW_HZ):
        row = [r for r in rows if math.isclose(r[0], f_hz, rel_tol=1e-6)]
        if len(row) != 1:
            raise CmLoopError(f"{path}: {len(row)} rows at {f_hz:g} Hz, not one")
        r = row[0]
        cms, gs = complex(r[1], r[2]), complex(r[4], r[5])
        if not all(math.isfinite(v) for v in r) or gs == 0:
            raise CmLoopError(f"{path}: v(cms) {cms}, v(gs) {gs} at {f_hz:g} Hz")
        found.append(-cms / gs)
    return found[0], found[1]


def read_step(path: Path) -> tuple[np.ndarray, np.ndarray]:
    try:
        rows = np.array(spice.read_table(path, STEP_COLUMNS))
    except spice.SpiceError as err:
        raise CmLoopError(str(err)) from None
    return rows[:, 0], rows[:, 1]


def read_loop(run_dir: Path) -> Crossing:
    try:
        f, v = predict.read_ac(run_dir / "vinj.txt")
        _, i = predict.read_ac(run_dir / "iinj.txt")
    except predict.PredictError as err:
        raise CmLoopError(str(err)) from None
    try:
        return crossing(f, predict.tian(v, i))
    except CmLoopError as err:
        raise CmLoopError(f"{run_dir}: {err}") from None


def read_point(point_dir: Path, corner: str, condition: Condition, vcm_v: float) -> Point:
    point = Point(corner, condition, vcm_v)
    try:
        for bench in ("diff", "cm", "step"):
            predict.settled(point_dir / bench / "op.txt", vcm_v, OP_COLUMNS)
        step = settling(*read_step(point_dir / "step" / "step.txt"))
        if abs(step.baseline_v - vcm_v) > predict.OP_CM_TOL_V:
            raise CmLoopError(f"the step run's output CM starts at {step.baseline_v:.3f} V against vcm {vcm_v:.3f} V")
        t_dc, t_check = read_dc(point_dir / "step" / "dc.txt")
        return replace(point, diff=read_loop(point_dir / "diff"), cm=read_loop(point_dir / "cm"), t_dc=t_dc,
                       t_check=t_check, step=step)
    except (CmLoopError, predict.PredictError) as err:
        return replace(point, error=str(err))


# CHECK

def _run_all(jobs: list[tuple[str, Path, str]], workers: int, batch: progress.Batch) -> dict[Path, str]:
    """Runs every job through spice.run and returns the error of each run that failed, by folder."""
    def one(index, job):
        start = time.monotonic()
        try:
            spice.run(*job)
        except spice.SpiceError as err:
            return str(err)
        finally:
            batch.finished(index, start, time.monotonic())
        return None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        errors = list(pool.map(one, range(len(jobs)), jobs))
    return {Path(job[1]): e for job, e in zip(jobs, errors) if e is not None}


def run(run_root: Path = RUN_ROOT, workers: int = WORKERS, corners: list[str] | None = None,
        conditions: tuple[Condition, ...] = CONDITIONS) -> list[Point]:
    c = opamp.choices(design.load())
    sizes = opamp.read_sizes()
    spread = opamp.read_spread()
    names = corners if corners is not None else [corner.name for corner in pdk.corner_list()]
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    text = schematic.fd_opamp(sizes)
    netlist = run_root / "ds_fd_opamp.spice"
    netlist.write_text(text)
    cm_netlist = run_root / "ds_fd_opamp_cmbreak.spice"
    try:
        cm_netlist.write_text(predict.cm_break(text))
    except predict.PredictError as err:
        raise CmLoopError(str(err)) from None

    jobs, plan, labels = [], [], []
    for name in names:
        corner = pdk.corner_by_name(name)
        for condition in conditions:
            point_dir = run_root / name / condition.name
            for old in point_dir.glob("*/*.txt"):
                old.unlink()
            benches = decks(c, sizes, spread, corner, condition, netlist, cm_netlist)
            jobs += [(deck, point_dir / bench, "step" if bench == "step" else "loop")
                     for bench, deck in benches.items()]
            labels += [f"cm-loop {name} {condition.name}"] * len(benches)
            plan.append((name, condition, shifted(sizes, condition).vcm_v, point_dir))

    where = {f"cm-loop {name} {condition.name}": (name, condition, vcm_v, point_dir)
             for name, condition, vcm_v, point_dir in plan}
    found = {}

    def figure(label: str) -> str:
        name, condition, vcm_v, point_dir = where[label]
        p = found[point_dir] = read_point(point_dir, name, condition, vcm_v)
        if not complete(p):
            return f"no figure ({p.error})"
        settle = "never" if math.isinf(p.step.time_s) else f"in {p.step.time_s * 1e6:.2f} us"
        return f"PM diff {p.diff.pm_deg:.1f} deg, PM cm {p.cm.pm_deg:.1f} deg, step settles {settle}"

    errors = _run_all(jobs, workers, progress.Batch(labels, figure))
    points = []
    for name, condition, vcm_v, point_dir in plan:
        failed = [errors[d] for d in (point_dir / "diff", point_dir / "cm", point_dir / "step") if d in errors]
        if failed:
            points.append(Point(name, condition, vcm_v, error=failed[0]))
        else:
            points.append(found[point_dir] if point_dir in found else read_point(point_dir, name, condition, vcm_v))
    return points


def table(points: list[Point]) -> str:
    lines = [f"{'corner':15s} {'condition':9s} {'vcm V':>6s} {'vdd V':>5s} {'PM diff':>7s} {'PM cm':>6s} "
             f"{'fc cm kHz':>9s} {'DC sign':>7s} {'|T| 1 Hz':>9s} {'T 1 mHz':>9s} {'RHP':>3s} {'peak mV':>7s} "
             f"{'settle us':>9s} {'overshoot':>9s}  result"]
    for p in points:
        lead = f"{p.corner:15s} {p.condition.name:9s} {p.vcm_v:6.3f} {p.condition.vdd_v:5.2f}"
        bad = failures(p)
        if not complete(p):
            lines.append(f"{lead}  FAIL {bad[0]}")
            continue
        settle = "never" if math.isinf(p.step.time_s) else f"{p.step.time_s * 1e6:.2f}"
        lines.append(f"{lead} {p.diff.pm_deg:7.1f} {p.cm.pm_deg:6.1f} {p.cm.f_hz / 1e3:9.1f} "
                     f"{'-' if p.cm.rhp else '+':>7s} {abs(p.cm.t_low):9.3g} {p.t_dc.real:+9.3g} "
                     f"{'yes' if p.cm.rhp else 'no':>3s} {p.step.peak_v * 1e3:7.2f} {settle:>9s} "
                     f"{p.step.overshoot:9.1%}  " + ("settled" if not bad else "FAIL " + "; ".join(bad)))
    return "\n".join(lines)


def main(workers: int = WORKERS) -> int:
    start = time.monotonic()
    points = run(workers=workers)
    elapsed = time.monotonic() - start
    limits = pm_limits_deg()
    print(f"PM in deg (limits {limits['diff']:g} diff, {limits['cm']:g} cm); the CM return ratio T from the loop bench at {LOW_HZ:g} Hz and "
          f"from the step bench at {DC_HZ:g} Hz; step: {STEP_A * 1e6:g} uA into each output, settled within "
          f"{SETTLE_TOL_V * 1e3:g} mV of the output CM before it by {SETTLE_LIMIT_S * 1e6:g} us; overshoot: "
          "the swing past that CM after the peak, over the peak")
    print(table(points))
    rhp = [p for p in points if complete(p) and p.cm.rhp]
    if rhp:
        print("RHP open-loop pole in the CM loop (reported, judged by the CM step): "
              + ", ".join(f"{p.corner} {p.condition.name}" for p in rhp))
    else:
        print("RHP open-loop pole in the CM loop: none")
    readable = [p for p in points if complete(p)]
    if readable:
        p, loop, pm = least_margin(readable)
        late = slowest(readable)
        print(f"least PM: {loop} {pm:.1f} deg at {p.corner} {p.condition.name}; longest settling: "
              f"{late.step.time_s * 1e6:.2f} us at {late.corner} {late.condition.name}")
    bad = [p for p in points if failures(p)]
    print(f"{len(points)} points on {workers} ngspice processes in {elapsed:.1f} s")
    if bad:
        print(f"CM loop check failed: {len(bad)} of {len(points)} points")
        return 1
    print(f"CM loop check passed: {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
