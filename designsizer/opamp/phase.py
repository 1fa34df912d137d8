from __future__ import annotations

import cmath
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, pdk, spice
from ..kit import progress
from . import opamp, predict, schematic

BENCH = ROOT / "benches" / "opamp_phase.spice"
RUN_ROOT = ROOT / "build" / "phase"
FREQUENCIES_HZ = (8e3, 10e3, 12e3)   # evenly spaced: one linear AC sweep
VARIANTS = ("no_lead", "lead")
IDEAL_VARIANTS = ("ideal_no_lead", "ideal_lead")
CHECK_CORNER = "tt"                  # the VCVS runs and the hand value
HAND_FREQUENCY_HZ = 10e3
HAND_TOLERANCE = 0.2                 # simulated over the hand value, less 1
IDEAL_GAIN = 1e6                     # differential gain of the VCVS pair
IDEAL_TOLERANCE = 1e-4               # VCVS run against the closed form, relative and complex
WORKERS = 2
# The runs without the lead hold 1 mOhm in its place. ngspice raises a zero resistor to 1e-12 Ohm,
# and with that the operating point of the VCVS bench did not converge (the run hung).
NO_LEAD_OHM = 1e-3
OP_COLUMNS = 10                      # five wrdata pairs
AC_COLUMNS = 6                       # two complex vectors


class PhaseError(RuntimeError):
    """A bench that did not run, a result that is missing or garbled, or a false operating point."""


# CLOSED FORM

def _omega(f_hz) -> np.ndarray:
    return 2 * math.pi * np.asarray(f_hz, dtype=float)


def feedback_impedance(f_hz, load: opamp.Load, r_lead_ohm: float) -> np.ndarray:
    s = 1j * _omega(f_hz)
    branch = r_lead_ohm + 1 / (s * load.c_f_pf * 1e-12)
    r_f = load.r_f_kohm * 1e3
    return r_f * branch / (r_f + branch)


def ideal(f_hz, load: opamp.Load, r_lead_ohm: float) -> np.ndarray:
    """-Z_F/Z_in of the bench's elements with an ideal op-amp: c_in, r_out and c_out drop out."""
    return -feedback_impedance(f_hz, load, r_lead_ohm) / (load.r_in_kohm * 1e3)


def reference(f_hz, load: opamp.Load) -> np.ndarray:
    """The integrator that the ladder asks for, against which both variants are measured: R_F across
    C_F, no lead resistor, ideal op-amp. The lead's own phase is the correction."""
    return ideal(f_hz, load, 0.0)


def feedback_factor(f_hz, load: opamp.Load, r_lead_ohm: float) -> np.ndarray:
    """beta = Z_g/(Z_g + Z_F), Z_g being R_in across c_in at the virtual ground. The op-amp's own
    input capacitance is left out, which makes beta a little too large."""
    s = 1j * _omega(f_hz)
    z_g = 1 / (1 / (load.r_in_kohm * 1e3) + s * load.c_in_pf * 1e-12)
    return z_g / (z_g + feedback_impedance(f_hz, load, r_lead_ohm))


def hand_deg(f_hz: float, gbw_hz: float, beta: complex) -> float:
    """Phase of 1/(1 + 1/(A beta)) with a single-pole A = GBW/(j f): about -f/(beta GBW) radians."""
    if not (math.isfinite(gbw_hz) and gbw_hz > 0):
        raise PhaseError(f"GBW {gbw_hz} is not a positive number")
    return -math.degrees(cmath.phase(1 + 1j * f_hz / (beta * gbw_hz)))


def phase_error_deg(h_sim: np.ndarray, h_reference: np.ndarray) -> np.ndarray:
    return np.degrees(np.angle(np.asarray(h_sim) / np.asarray(h_reference)))


# DECKS

def _ohm(value: float) -> str:
    return f"{value:.6g}"


def amplifier(ibias_a: float | None) -> str:
    """The op-amp at instance XA, or with ibias None the VCVS pair of differential gain IDEAL_GAIN
    that holds the outputs' CM at vcm."""
    if ibias_a is None:
        half = f"{IDEAL_GAIN / 2:g}"
        return f"Eap outp vcm vgp vgn {half}\nEan outn vcm vgn vgp {half}"
    return f"Ibias ibias 0 {ibias_a:.6g}\nXA vgp vgn outp outn vcm ibias vdd 0 ds_fd_opamp"


def lead_ohm(variant: str, load: opamp.Load) -> float:
    return NO_LEAD_OHM if variant.endswith("no_lead") else load.r_lead_ohm


def deck(corner: pdk.Corner, variant: str, netlist: Path, load: opamp.Load, vcm_v: float,
         ibias_a: float | None, nodes: dict[str, float] | None) -> str:
    if not BENCH.is_file():
        raise PhaseError(f"bench template {BENCH} is missing")
    start = "" if ibias_a is None else f"v(xa.cms)={vcm_v:g} " + predict.start(nodes or {})
    fields = {"corner": corner.name, "variant": variant.replace("_", " "),
              "corner_header": pdk.corner_header(corner).rstrip("\n"), "netlist": Path(netlist).resolve(),
              "vcm_v": f"{vcm_v:g}", "r_in": _ohm(load.r_in_kohm * 1e3), "c_f": f"{load.c_f_pf:g}p",
              "r_lead": _ohm(lead_ohm(variant, load)), "r_f": _ohm(load.r_f_kohm * 1e3),
              "c_in": f"{load.c_in_pf:g}p", "r_out": _ohm(load.r_out_kohm * 1e3), "c_out": f"{load.c_out_pf:g}p",
              "amplifier": amplifier(ibias_a), "start": start, "points": len(FREQUENCIES_HZ),
              "f_start_hz": f"{FREQUENCIES_HZ[0]:g}", "f_stop_hz": f"{FREQUENCIES_HZ[-1]:g}"}
    return spice.fill(BENCH.read_text(), fields, PhaseError)


# RESULTS

def read_ac(path: Path) -> np.ndarray:
    """Output over input at FREQUENCIES_HZ from one run's ac.txt."""
    try:
        rows = np.array(spice.read_table(path, AC_COLUMNS))
    except spice.SpiceError as err:
        raise PhaseError(str(err)) from None
    if not np.all(np.isfinite(rows)):
        raise PhaseError(f"{path}: a value is not finite")
    if rows.shape[0] != len(FREQUENCIES_HZ) or not np.allclose(rows[:, 0], FREQUENCIES_HZ, rtol=1e-9, atol=0):
        raise PhaseError(f"{path}: frequencies {rows[:, 0].tolist()} are not {list(FREQUENCIES_HZ)}")
    v_in = rows[:, 1] + 1j * rows[:, 2]
    v_out = rows[:, 4] + 1j * rows[:, 5]
    if np.any(v_in == 0):
        raise PhaseError(f"{path}: the input is zero")
    return v_out / v_in


def settled(path: Path, vcm_v: float, ideal_amplifier: bool = False) -> list[float]:
    """predict.settled for the op-amp. The VCVS pair draws no supply current and drives its outputs
    from vcm with opposite signs, so its output CM is vcm whatever the run: an ideal run is only read."""
    if not ideal_amplifier:
        try:
            return predict.settled(path, vcm_v, OP_COLUMNS)
        except predict.PredictError as err:
            raise PhaseError(str(err)) from None
    try:
        op = spice.read_table(path, OP_COLUMNS)[0]
    except spice.SpiceError as err:
        raise PhaseError(str(err)) from None
    if not all(math.isfinite(v) for v in op):
        raise PhaseError(f"{path}: the operating point holds nan or inf")
    return op


def loop_gbw(run_dir: Path, vcm_v: float) -> float:
    """Unity crossing of the loaded op-amp's gain from make predict's differential loop bench."""
    run_dir = Path(run_dir)
    try:
        predict.settled(run_dir / "op.txt", vcm_v, predict.OP_COLUMNS)
        f, values = predict.read_ac(run_dir / "vinj.txt")
        gbw, _ = opamp.crossing(f, values["vo"] / values["vb"])
    except (predict.PredictError, opamp.OpampError) as err:
        raise PhaseError(f"{run_dir}: {err}") from None
    return gbw


# CHECKS

def worst(values: dict[str, float]) -> tuple[str, float]:
    """The key of the value of greatest magnitude; a tie goes to the first."""
    if not values:
        raise PhaseError("nothing to pick the worst of")
    bad = [k for k, v in values.items() if not math.isfinite(v)]
    if bad:
        raise PhaseError(f"{', '.join(bad)} not finite")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


@dataclass(frozen=True)
class Row:
    corner: str
    no_lead_deg: tuple[float, ...]   # at FREQUENCIES_HZ
    lead_deg: tuple[float, ...]

    @property
    def lead_fails(self) -> list[float]:
        """Frequencies where the residual with the lead is not smaller than the error without it."""
        return [f for f, a, b in zip(FREQUENCIES_HZ, self.no_lead_deg, self.lead_deg) if not abs(b) < abs(a)]


def row(corner: str, no_lead_deg, lead_deg) -> Row:
    values = [float(v) for v in (*no_lead_deg, *lead_deg)]
    count = len(FREQUENCIES_HZ)
    if len(values) != 2 * count or len(no_lead_deg) != count:
        raise PhaseError(f"{corner}: {len(no_lead_deg)} and {len(lead_deg)} phase errors, expected {count} each")
    if not all(math.isfinite(v) for v in values):
        raise PhaseError(f"{corner}: a phase error is not finite")
    return Row(corner, tuple(values[:count]), tuple(values[count:]))


@dataclass(frozen=True)
class Hand:
    corner: str
    f_hz: float
    gbw_hz: float
    beta: complex
    hand_deg: float
    simulated_deg: float

    @property
    def error(self) -> float:
        return self.simulated_deg / self.hand_deg - 1

    @property
    def agrees(self) -> bool:
        return abs(self.error) <= HAND_TOLERANCE


@dataclass(frozen=True)
class Result:
    rows: list[Row]
    ideal_deviation: dict[str, float]    # VCVS run against the closed form, greatest over frequency
    hand: Hand


# RUN

def run(corners: list[str] | None = None, run_root: Path = RUN_ROOT, workers: int = WORKERS) -> Result:
    c = opamp.choices(design.load())
    sizes = opamp.read_sizes()
    spread = opamp.read_spread()
    names = corners or [k.name for k in pdk.corner_list()]
    if CHECK_CORNER not in names:
        raise PhaseError(f"the corners {names} lack {CHECK_CORNER}, where the VCVS runs and the hand value are")
    text = schematic.fd_opamp(sizes)
    jobs, labels = [], []
    for name in names:
        corner = pdk.corner_by_name(name)
        if name not in spread:
            raise PhaseError(f"the bias spread record lacks {name}: run make bias-spread")
        corner_dir = Path(run_root) / name
        corner_dir.mkdir(parents=True, exist_ok=True)
        netlist = corner_dir / "ds_fd_opamp.spice"
        netlist.write_text(text)
        nodes = opamp.operating_point(c, sizes, name, spread).nodes
        ibias_a = c.ibias_ua * spread[name] * 1e-6
        for variant in VARIANTS:
            jobs.append((deck(corner, variant, netlist, c.load, sizes.vcm_v, ibias_a, nodes), corner_dir / variant))
        if name == CHECK_CORNER:
            for variant in IDEAL_VARIANTS:
                jobs.append((deck(corner, variant, netlist, c.load, sizes.vcm_v, None, None), corner_dir / variant))
            common = predict.common(c, sizes, corner, "phase", netlist, spread, nodes)
            jobs.append((predict.loop_deck(dict(common, r_lead=_ohm(NO_LEAD_OHM)), "diff"), corner_dir / "loop"))
        labels += [f"phase {name}"] * (len(jobs) - len(labels))
    for _, run_dir in jobs:
        for old in Path(run_dir).glob("*.txt"):
            old.unlink()

    def figure(label: str) -> str:
        corner_dir = Path(run_root) / label.split()[1]
        k = FREQUENCIES_HZ.index(HAND_FREQUENCY_HZ)
        h_reference = reference(np.array(FREQUENCIES_HZ), c.load)
        errors = {v: phase_error_deg(read_ac(corner_dir / v / "ac.txt"), h_reference)[k] for v in VARIANTS}
        return (f"phase error at {HAND_FREQUENCY_HZ / 1e3:g} kHz {errors['no_lead']:+.3f} deg without the lead, "
                f"{errors['lead']:+.3f} deg with it")

    try:
        spice.run_many([(d, r, "deck") for d, r in jobs], workers, progress.Batch(labels, figure).finished)
    except spice.SpiceError as err:
        raise PhaseError(str(err)) from None

    f = np.array(FREQUENCIES_HZ)
    h_reference = reference(f, c.load)
    rows, deviation, hand = [], {}, None
    for name in names:
        corner_dir = Path(run_root) / name
        errors = {}
        for variant in VARIANTS:
            settled(corner_dir / variant / "op.txt", sizes.vcm_v)
            errors[variant] = phase_error_deg(read_ac(corner_dir / variant / "ac.txt"), h_reference)
        rows.append(row(name, errors["no_lead"], errors["lead"]))
        if name != CHECK_CORNER:
            continue
        for variant in IDEAL_VARIANTS:
            settled(corner_dir / variant / "op.txt", sizes.vcm_v, ideal_amplifier=True)
            h_vcvs = read_ac(corner_dir / variant / "ac.txt")
            h_closed = ideal(f, c.load, lead_ohm(variant, c.load))
            deviation[variant] = float(np.max(np.abs(h_vcvs / h_closed - 1)))
        gbw = loop_gbw(corner_dir / "loop", sizes.vcm_v)
        k = FREQUENCIES_HZ.index(HAND_FREQUENCY_HZ)
        beta = complex(feedback_factor(HAND_FREQUENCY_HZ, c.load, NO_LEAD_OHM))
        hand = Hand(name, HAND_FREQUENCY_HZ, gbw, beta, hand_deg(HAND_FREQUENCY_HZ, gbw, beta), errors["no_lead"][k])
    return Result(rows, deviation, hand)


# REPORT

def table(result: Result) -> str:
    count = len(FREQUENCIES_HZ)
    khz = [f"{f / 1e3:g} kHz" for f in FREQUENCIES_HZ]
    lines = ["phase error arg(H_sim / H_ideal) in degrees, H_ideal being R_F across C_F with an ideal op-amp",
             f"{'':15s} {'without the lead':^{10 * count}s}  {'with the lead':^{10 * count}s}".rstrip(),
             f"{'corner':15s} " + "".join(f"{k:>10s}" for k in khz) + "  " + "".join(f"{k:>10s}" for k in khz)
             + "  lead helps"]
    for r in result.rows:
        verdict = "yes" if not r.lead_fails else "NO at " + ", ".join(f"{f / 1e3:g} kHz" for f in r.lead_fails)
        lines.append(f"{r.corner:15s} " + "".join(f"{v:10.3f}" for v in r.no_lead_deg) + "  "
                     + "".join(f"{v:10.3f}" for v in r.lead_deg) + f"  {verdict}")
    for what, pick in (("without the lead", lambda r: r.no_lead_deg), ("with the lead", lambda r: r.lead_deg)):
        cells = []
        for k in range(count):
            corner, value = worst({r.corner: pick(r)[k] for r in result.rows})
            cells.append(f"{value:.3f} at {khz[k]} ({corner})")
        lines.append(f"worst {what}: " + ", ".join(cells))
    for variant, d in result.ideal_deviation.items():
        lines.append(f"{variant} at {CHECK_CORNER} (VCVS of gain {IDEAL_GAIN:g}) against the closed form: "
                     f"|H_vcvs / H_closed - 1| <= {d:.2e}")
    h = result.hand
    lines.append(f"hand value at {h.corner}, {h.f_hz / 1e3:g} kHz, without the lead: -f/(beta GBW) = {h.hand_deg:.3f} "
                 f"deg (GBW {h.gbw_hz / 1e6:.3f} MHz, beta {abs(h.beta):.3f} at {math.degrees(cmath.phase(h.beta)):+.1f} "
                 f"deg), simulated {h.simulated_deg:.3f} deg ({h.error:+.0%}, the tests allow "
                 f"{HAND_TOLERANCE:.0%})")
    return "\n".join(lines)


def failures(result: Result) -> list[str]:
    bad = [f"{r.corner}: the lead does not shrink the phase error at "
           + ", ".join(f"{f / 1e3:g} kHz" for f in r.lead_fails) for r in result.rows if r.lead_fails]
    bad += [f"{v}: the VCVS run is {d:.2e} from the closed form" for v, d in result.ideal_deviation.items()
            if not d <= IDEAL_TOLERANCE]
    return bad


def main() -> int:
    began = time.monotonic()
    result = run(run_root=RUN_ROOT, workers=WORKERS)
    print(table(result))
    bad = failures(result)
    print(f"{len(result.rows)} corners in {time.monotonic() - began:.0f} s on {WORKERS} workers")
    if bad:
        print("phase check failed: " + "; ".join(bad))
        return 1
    print("phase check passed: the lead shrinks the phase error at every corner and frequency")
    return 0


if __name__ == "__main__":
    sys.exit(main())
