from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

from .. import ROOT
from ..kit import design
from . import opamp, predict

RUN_ROOT = ROOT / "build" / "polefit"
WORKERS = 2

# FIT
ITERATIONS = 60                # pole relocations, fewer when the poles settle
SETTLED = 1e-12                # largest relative pole move that ends the relocation
RELAXED_FLOOR = 1e-8           # the least |d| of the relocating function before it is pinned

# OP-AMP
# The band stops short of the sweep's last half decade. Up there the schematic's response turns on
# poles and zeros in the GHz range that it cannot predict without wiring and gate resistance, and a
# fit that had to follow them would spend its degree on them.
OPAMP_BAND_HZ = (1.0, 3e8)
OPAMP_ERROR_BOUND = 1e-4       # largest relative error that ends the degree search
OPAMP_MOST_POLES = 10
RESPONSES = ("driven", "injected")
DOUBLET = 0.02                 # a pole and a zero closer than this (relative) cancel
ROOTS = ("p1", "p2", "p3", "z1")
PAIR_ZERO = "pair_zero"
# The kit's models partition the channel charge 40/60 (XPART = 0), so in saturation the drain
# carries 40 % of it and dQ_D/dV_G is about 0.4 C_gs
DRAIN_SHARE = 0.4


class PoleFitError(RuntimeError):
    """A response that is short, not finite, of unequal lengths or off a rising grid, a garbled result
    file, or a fit that did not come out."""


# RESPONSE

def checked(f_hz, h) -> tuple[np.ndarray, np.ndarray]:
    try:
        f = np.asarray(f_hz, dtype=float)
        v = np.asarray(h, dtype=complex)
    except (TypeError, ValueError) as err:
        raise PoleFitError(f"the response is not numeric: {err}") from None
    if f.ndim != 1 or v.ndim != 1:
        raise PoleFitError(f"the response is not one row (frequency {f.shape}, values {v.shape})")
    if f.size != v.size:
        raise PoleFitError(f"{f.size} frequencies against {v.size} values")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(v))):
        raise PoleFitError("the response holds nan or inf")
    if f.size == 0:
        raise PoleFitError("the response is empty")
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise PoleFitError("the frequencies are not positive and rising")
    if np.any(v == 0):
        raise PoleFitError("the response is 0 at a frequency, so its relative error is undefined")
    return f, v


def read_response(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """vo/vb of one wrdata file of the loop bench (va, vb, ia, vo)."""
    try:
        f, values = predict.read_ac(Path(path))
    except predict.PredictError as err:
        raise PoleFitError(str(err)) from None
    return checked(f, values["vo"] / values["vb"])


def driven_response(run_dir: Path) -> tuple[np.ndarray, np.ndarray]:
    """The op-amp's differential gain with its gates driven and the far end of the integrator load
    left to itself, from the two injection runs of a predict run folder (diff/vinj.txt, iinj.txt).

    In the voltage-injection run the far end of each feedback branch sits at vA = vB - 2, which the
    injection itself drives, so vo/vB there holds a passive path from the injection through Z_F. The
    two runs are combined so that no current crosses the break (iA = 0), which is the op-amp driven
    at its gates with the feedback network loading its output alone."""
    folder = Path(run_dir) / "diff"
    try:
        f, voltage = predict.read_ac(folder / "vinj.txt")
        f_current, current = predict.read_ac(folder / "iinj.txt")
    except predict.PredictError as err:
        raise PoleFitError(str(err)) from None
    if f.shape != f_current.shape or not np.array_equal(f, f_current):
        raise PoleFitError(f"{folder}: the two injection runs are on different frequency grids")
    below = voltage["vb"] * current["ia"] - current["vb"] * voltage["ia"]
    if np.any(below == 0):
        raise PoleFitError(f"{folder}: the two injection runs are not independent at some frequency")
    return checked(f, (voltage["vo"] * current["ia"] - current["vo"] * voltage["ia"]) / below)


def opamp_response(run_dir: Path, response: str = "driven") -> tuple[np.ndarray, np.ndarray]:
    if response == "driven":
        return driven_response(run_dir)
    if response == "injected":
        return read_response(Path(run_dir) / "diff" / "vinj.txt")
    raise PoleFitError(f"unknown response {response!r}, not one of {', '.join(RESPONSES)}")


# FIT

@dataclass(frozen=True)
class Fit:
    """k (s - z1)...(s - zm) / ((s - p1)...(s - pn)) with s in rad/s, fitted over band_hz."""
    poles: np.ndarray          # rad/s, negative real part in the left half-plane
    zeros: np.ndarray
    gain: float                # k
    n_poles: int
    n_zeros: int
    band_hz: tuple[float, float]
    max_error: float           # relative, over the fitted band
    rms_error: float
    iterations: int

    def response(self, f_hz) -> np.ndarray:
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        h = np.full(s.shape, self.gain, dtype=complex)
        for z in self.zeros:
            h = h * (s - z)
        for p in self.poles:
            h = h / (s - p)
        return h

    @property
    def dc_gain(self) -> float:
        return float(np.real(self.gain * np.prod(-self.zeros) / np.prod(-self.poles)))


def _paired(poles: np.ndarray) -> np.ndarray:
    """Real poles first, then each complex pair as (upper, lower). A pole whose partner is missing is
    refused."""
    real = sorted(p.real for p in poles if p.imag == 0)
    upper = sorted((p for p in poles if p.imag > 0), key=lambda p: (p.real, p.imag))
    lower = [p for p in poles if p.imag < 0]
    if len(upper) != len(lower):
        raise PoleFitError("the relocated poles hold a complex pole without its conjugate")
    out = [complex(p) for p in real]
    for p in upper:
        out += [p, p.conjugate()]
    return np.array(out, dtype=complex)


def _basis(s: np.ndarray, poles: np.ndarray) -> np.ndarray:
    """Partial fractions in real form, 1/(s - a) for a real pole and for a pair the sum and j times the
    difference of its two fractions, so that every unknown is real."""
    columns = []
    i = 0
    while i < len(poles):
        a = poles[i]
        if a.imag == 0:
            columns.append(1 / (s - a))
            i += 1
        else:
            columns.append(1 / (s - a) + 1 / (s - a.conjugate()))
            columns.append(1j / (s - a) - 1j / (s - a.conjugate()))
            i += 2
    return np.array(columns).T


def _moments(poles: np.ndarray, rows: int) -> np.ndarray:
    """Rows k = 0 .. rows-1 of sum(residue * pole^k) in the real unknowns. Each vanishing row takes
    one degree off the numerator, which is how a numerator below n - 1 is imposed."""
    m = np.zeros((rows, len(poles)))
    for k in range(rows):
        i = 0
        while i < len(poles):
            a = poles[i] ** k
            if poles[i].imag == 0:
                m[k, i] = a.real
                i += 1
            else:
                m[k, i], m[k, i + 1] = 2 * a.real, -2 * a.imag
                i += 2
        m[k] /= np.max(np.abs(m[k]))
    return m


def _numerator_space(poles: np.ndarray, n_zeros: int) -> np.ndarray:
    """Columns spanning the residues whose numerator has at most n_zeros degrees."""
    n = len(poles)
    rows = n - 1 - n_zeros
    if rows <= 0:
        return np.eye(n)
    _, _, vt = np.linalg.svd(_moments(poles, rows))
    return vt[rows:].T


def _solve(matrix: np.ndarray, rhs: np.ndarray) -> np.ndarray:
    norms = np.linalg.norm(matrix, axis=0)
    norms[norms == 0] = 1
    x, *_ = np.linalg.lstsq(matrix / norms, rhs, rcond=None)
    return x / norms


def _stacked(rows: np.ndarray) -> np.ndarray:
    return np.vstack([rows.real, rows.imag])


def _relocate(s: np.ndarray, h: np.ndarray, weight: np.ndarray, poles: np.ndarray, n_zeros: int) -> np.ndarray:
    """One relaxed vector-fitting step (Gustavsen, 2006). sigma H and sigma are fitted with the same
    poles, and the zeros of sigma are the new poles."""
    n = len(poles)
    phi = _basis(s, poles)
    space = _numerator_space(poles, n_zeros)
    numerator = phi @ space
    if n_zeros == n:
        numerator = np.hstack([numerator, np.ones((len(s), 1))])
    sigma = np.hstack([phi, np.ones((len(s), 1))])
    fitted = _stacked(weight[:, None] * np.hstack([numerator, -h[:, None] * sigma]))
    # the relaxation row keeps sigma from the trivial solution without fixing its constant
    scale = np.linalg.norm(weight * h) / len(s)
    relax = np.zeros(fitted.shape[1])
    relax[numerator.shape[1]:] = scale * np.sum(sigma, axis=0).real
    matrix = np.vstack([fitted, relax])
    rhs = np.zeros(matrix.shape[0])
    rhs[-1] = scale * len(s)
    x = _solve(matrix, rhs)
    tilde, d = x[numerator.shape[1]:-1], x[-1]
    if abs(d) < RELAXED_FLOOR:
        # pin a near-zero constant and drop the relaxation, since the new poles blow up with it
        d = RELAXED_FLOOR if d >= 0 else -RELAXED_FLOOR
        x = _solve(fitted[:, :-1], -d * fitted[:, -1])
        tilde = x[numerator.shape[1]:]
    return _paired(_zeros_of(poles, tilde, d))


def _state(poles: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Real A and b whose c^T (sI - A)^-1 b is the real-form basis."""
    n = len(poles)
    a = np.zeros((n, n))
    b = np.zeros(n)
    i = 0
    while i < n:
        p = poles[i]
        if p.imag == 0:
            a[i, i], b[i] = p.real, 1
            i += 1
        else:
            a[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[i:i + 2] = [2, 0]
            i += 2
    return a, b


def _zeros_of(poles: np.ndarray, residues: np.ndarray, d: float) -> np.ndarray:
    a, b = _state(poles)
    new = np.linalg.eigvals(a - np.outer(b, residues) / d)
    # unstable poles are flipped, as vector fitting does, so a response with a right-half-plane pole
    # shows up as a poor fit rather than as a wrong pole
    return np.where(new.real > 0, -new.real + 1j * new.imag, new)


def _residues(s: np.ndarray, h: np.ndarray, weight: np.ndarray, poles: np.ndarray,
              n_zeros: int) -> tuple[np.ndarray, float]:
    phi = _basis(s, poles)
    space = _numerator_space(poles, n_zeros)
    columns = phi @ space
    if n_zeros == len(poles):
        columns = np.hstack([columns, np.ones((len(s), 1))])
    x = _solve(_stacked(weight[:, None] * columns), np.concatenate([(weight * h).real, (weight * h).imag]))
    if n_zeros == len(poles):
        return space @ x[:-1], float(x[-1])
    return space @ x, 0.0


def _transmission_zeros(poles: np.ndarray, residues: np.ndarray, d: float, n_zeros: int) -> np.ndarray:
    """The finite eigenvalues of the system pencil [[A, b], [c, d]] against [[I, 0], [0, 0]], the
    n_zeros of least magnitude."""
    if n_zeros == 0:
        return np.zeros(0, dtype=complex)
    a, b = _state(poles)
    n = len(poles)
    system = np.block([[a, b[:, None]], [residues[None, :], np.array([[d]])]])
    mass = np.zeros((n + 1, n + 1))
    mass[:n, :n] = np.eye(n)
    alpha, beta = scipy.linalg.eig(system, mass, right=False, homogeneous_eigvals=True)
    with np.errstate(divide="ignore", invalid="ignore"):
        values = alpha / beta
    values = values[np.argsort(np.abs(values))][:n_zeros]
    if not np.all(np.isfinite(values)):
        raise PoleFitError(f"the fitted numerator has fewer than {n_zeros} finite zeros")
    return values


def _evaluate(s: np.ndarray, poles: np.ndarray, residues: np.ndarray, d: float) -> np.ndarray:
    return _basis(s, poles) @ residues + d


def fit(f_hz, h, n_poles: int, n_zeros: int, band_hz: tuple[float, float] | None = None,
        iterations: int = ITERATIONS) -> Fit:
    """Poles, zeros and gain of a rational function of n_zeros over n_poles degrees fitted to the
    sampled response h(f) by vector fitting with relaxed pole relocation, weighted for relative
    error. The frequency is scaled by the band's geometric middle, and the relocation starts from
    real poles spread evenly in log frequency over the band."""
    f, v = checked(f_hz, h)
    whole = all(isinstance(n, int) and not isinstance(n, bool) for n in (n_poles, n_zeros))
    if not (whole and n_poles >= 1 and 0 <= n_zeros <= n_poles):
        raise PoleFitError(f"degrees {n_zeros} over {n_poles}: the fit needs 1 or more poles and 0 to "
                           f"{n_poles} zeros")
    if band_hz is None:
        band_hz = (float(f[0]), float(f[-1]))
    lo, hi = band_hz
    if not (0 < lo < hi):
        raise PoleFitError(f"band {lo:g} to {hi:g} Hz is not a rising band of positive frequencies")
    inside = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    f, v = f[inside], v[inside]
    # as many points as real unknowns (poles, zeros and the gain): twice as many equations
    if f.size < n_poles + n_zeros + 1:
        raise PoleFitError(f"{f.size} points in {lo:g} to {hi:g} Hz are too few for {n_zeros} zeros over "
                           f"{n_poles} poles")

    scale_hz = math.sqrt(f[0] * f[-1])
    s = 1j * f / scale_hz
    weight = 1 / np.abs(v)
    poles = -np.geomspace(f[0], f[-1], n_poles) / scale_hz + 0j
    done = 0
    try:
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            for done in range(1, iterations + 1):
                moved = _relocate(s, v, weight, poles, n_zeros)
                step = np.max(np.abs(moved - poles) / np.abs(moved))
                poles = moved
                if step < SETTLED:
                    break
            residues, d = _residues(s, v, weight, poles, n_zeros)
            zeros = _transmission_zeros(poles, residues, d, n_zeros)
    except (np.linalg.LinAlgError, ValueError, FloatingPointError) as err:
        raise PoleFitError(f"the fit of {n_zeros} zeros over {n_poles} poles broke down after {done} "
                           f"relocations: {err}") from None

    # gain from the middle of the band, then everything in rad/s
    middle = s[len(s) // 2]
    k = _evaluate(np.array([middle]), poles, residues, d)[0] * np.prod(middle - poles) / np.prod(middle - zeros)
    if not abs(k.imag) <= 1e-6 * abs(k):
        raise PoleFitError(f"the fitted gain {k:.6g} is not real")
    omega = 2 * math.pi * scale_hz
    result = Fit(poles * omega, zeros * omega, float(k.real) * omega ** (n_poles - n_zeros), n_poles, n_zeros,
                 (float(lo), float(hi)), math.nan, math.nan, done)
    error = np.abs(result.response(f) - v) / np.abs(v)
    if not np.all(np.isfinite(error)):
        raise PoleFitError("the fitted response is not finite over the band")
    return Fit(result.poles, result.zeros, result.gain, n_poles, n_zeros, result.band_hz,
               float(np.max(error)), float(np.sqrt(np.mean(error ** 2))), done)


def fit_least_degree(f_hz, h, band_hz: tuple[float, float], bound: float = OPAMP_ERROR_BOUND,
                     most_poles: int = OPAMP_MOST_POLES) -> Fit:
    """The first fit whose largest relative error over the band is under bound, trying n - 1 and then
    n zeros over n poles for n = 1, 2, ... most_poles."""
    best: Fit | None = None
    last = ""
    for n in range(1, most_poles + 1):
        for n_zeros in (n - 1, n):
            try:
                found = fit(f_hz, h, n, n_zeros, band_hz)
            except PoleFitError as err:
                last = str(err)
                continue
            if found.max_error < bound:
                return found
            if best is None or found.max_error < best.max_error:
                best = found
    closest = (f"; the closest was {best.n_zeros} over {best.n_poles} at {best.max_error:.3g}" if best else "")
    raise PoleFitError(f"no fit of up to {most_poles} poles came under {bound:g} relative error{closest}"
                       + (f" ({last})" if last and best is None else ""))


def fit_opamp(run_dir: Path, response: str = "driven") -> Fit:
    """The op-amp's poles and zeros at one corner of a predict run folder, by the least degree under
    OPAMP_ERROR_BOUND over OPAMP_BAND_HZ."""
    f, h = opamp_response(run_dir, response)
    try:
        return fit_least_degree(f, h, OPAMP_BAND_HZ)
    except PoleFitError as err:
        raise PoleFitError(f"{run_dir} ({response}): {err}") from None


# PAIRING WITH THE MODEL

@dataclass(frozen=True)
class Match:
    name: str                  # p1, p2, p3 or z1
    model: float               # rad/s, negative in the left half-plane
    fitted: complex            # rad/s; the upper one of a complex pair

    @property
    def ratio(self) -> float:
        return abs(self.fitted) / abs(self.model)

    @property
    def same_plane(self) -> bool:
        return (self.fitted.real < 0) == (self.model < 0)


@dataclass(frozen=True)
class Pairing:
    matches: tuple[Match, ...]
    poles: tuple[complex, ...]         # fitted in the band, no model counterpart
    zeros: tuple[complex, ...]
    doublets: tuple[complex, ...]      # the pole of each pole and zero that cancel
    beyond: int                        # fitted poles and zeros above the band


def _upper(roots: np.ndarray) -> list[complex]:
    """One root of each complex pair (the upper) and every real root."""
    return [complex(r) for r in roots if r.imag >= 0]


def _distance(a: complex, b: float) -> float:
    return abs(math.log(abs(a)) - math.log(abs(b)))


def pair(result: Fit, model, pair_zero: float | None = None) -> Pairing:
    """Each of the model's p1, p2, p3 and z1 (None ones skipped) with the nearest fitted pole or zero in
    log frequency, closest pairs first and every fitted root used once. The hand value of the input
    pair's zero (rad/s), when given, then takes the nearest zero left. A reference, not a mark."""
    wanted = {"poles": [(k, getattr(model, k)) for k in ROOTS[:3] if getattr(model, k) is not None],
              "zeros": [(k, getattr(model, k)) for k in ROOTS[3:] if getattr(model, k) is not None]}
    if pair_zero is not None:
        wanted["zeros"].append((PAIR_ZERO, pair_zero))
    fitted = {"poles": _upper(result.poles), "zeros": _upper(result.zeros)}
    matches = {}
    left = {}
    for kind in ("poles", "zeros"):
        for name, value in wanted[kind]:
            if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value != 0):
                raise PoleFitError(f"the reference {name} = {value!r} is not a finite nonzero number")
        taken = set()
        # the model's roots first, so that the hand value takes what they leave
        for group in ([w for w in wanted[kind] if w[0] != PAIR_ZERO], [w for w in wanted[kind] if w[0] == PAIR_ZERO]):
            candidates = sorted((_distance(r, value), name, i) for name, value in group
                                for i, r in enumerate(fitted[kind]))
            for _, name, i in candidates:
                if name not in matches and i not in taken:
                    matches[name] = Match(name, float(dict(group)[name]), fitted[kind][i])
                    taken.add(i)
        left[kind] = [r for i, r in enumerate(fitted[kind]) if i not in taken]

    top = 2 * math.pi * result.band_hz[1]
    beyond = sum(abs(r) > top for kind in left for r in left[kind])
    poles = [r for r in left["poles"] if abs(r) <= top]
    zeros = [r for r in left["zeros"] if abs(r) <= top]
    doublets = []
    closeness = [(max(abs(p), abs(z)) / min(abs(p), abs(z)) - 1, p, z) for p in poles for z in zeros
                 if (p.real < 0) == (z.real < 0)]
    for gap, p, z in sorted(closeness, key=lambda c: c[0]):
        if gap < DOUBLET and p in poles and z in zeros:
            doublets.append(p)
            poles.remove(p)
            zeros.remove(z)
    ordered = tuple(matches[k] for k in ROOTS + (PAIR_ZERO,) if k in matches)
    return Pairing(ordered, tuple(sorted(poles, key=abs)), tuple(sorted(zeros, key=abs)),
                   tuple(sorted(doublets, key=abs)), beyond)


# CORNERS

def input_pair_zero(op: opamp.OperatingPoint) -> float:
    """The right-half-plane zero of the input pair's own transcapacitance (rad/s). The gate moves the
    drain's share of the channel charge, so a current sC_dg opposes g_m1 and cancels it at g_m1/C_dg."""
    o = op.op["M1"]
    return o.gm_s / (DRAIN_SHARE * o.cgs_f)


@dataclass(frozen=True)
class Row:
    case: str
    corner: str
    response: str
    model: opamp.Model
    pair_zero: float           # the hand value of input_pair_zero, rad/s
    fit: Fit
    pairing: Pairing


def references() -> dict[tuple[str, str], tuple[opamp.Model, float]]:
    """opamp.model and the input pair's zero for every case and corner of the prediction check, from
    the committed sizes."""
    chosen = opamp.choices(design.load())
    sizes = opamp.read_sizes()
    spread = opamp.read_spread()
    gm2_tt = opamp.operating_point(chosen, sizes, opamp.SIZING_CORNER, spread).gm["M5"]
    found = {}
    for case in predict.cases():
        s = predict.case_sizes(case, sizes, gm2_tt)
        for corner in case.corners:
            op = opamp.operating_point(chosen, s, corner, spread)
            found[(case.name, corner)] = (opamp.model(chosen, s, op), input_pair_zero(op))
    return found


def read_run(run_root: Path, responses: tuple[str, ...] = RESPONSES) -> list[Row]:
    """Fits of every case and corner of a predict run root (CASE/CORNER/diff), each response."""
    rows = []
    by_case = references()
    for response in responses:
        for (case, corner), (model, zero) in by_case.items():
            result = fit_opamp(Path(run_root) / case / corner, response)
            rows.append(Row(case, corner, response, model, zero, result, pair(result, model, zero)))
    return rows


def run(run_root: Path = RUN_ROOT, workers: int = WORKERS) -> list[Row]:
    predict.run(run_root, workers=workers)
    return read_run(run_root)


# REPORT

def _hz(root: complex) -> str:
    """Hz with the sign of the real part, as the model's roots are given, and the Q of a complex pair."""
    value = math.copysign(abs(root) / (2 * math.pi), root.real if root.real != 0 else 1.0)
    text = f"{value:.3g}"
    if root.imag != 0:
        text += f" (pair, Q {abs(root) / (2 * abs(root.real)):.2g})"
    return text


def table(rows: list[Row], response: str = "driven") -> str:
    """A markdown table of fitted / model (ratio of magnitudes) in Hz, negative in the left half-plane."""
    lines = ["| case | corner | degree | largest error | rms error | p1 (Hz) | p2 (Hz) | p3 (Hz) | z1 (Hz) | "
             "input pair's zero, fitted / hand (Hz) | fitted, no counterpart (Hz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.response != response:
            continue
        cells = {}
        for m in r.pairing.matches:
            plane = "" if m.same_plane else ", other half-plane"
            cells[m.name] = f"{_hz(m.fitted)} / {m.model / (2 * math.pi):.3g} ({m.ratio:.2f}{plane})"
        other = []
        if r.pairing.poles:
            other.append("poles " + ", ".join(_hz(p) for p in r.pairing.poles))
        if r.pairing.zeros:
            other.append("zeros " + ", ".join(_hz(z) for z in r.pairing.zeros))
        if r.pairing.doublets:
            other.append("doublets at " + ", ".join(_hz(p) for p in r.pairing.doublets))
        if r.pairing.beyond:
            other.append(f"{r.pairing.beyond} above the band")
        lines.append(f"| {r.case} | {r.corner} | {r.fit.n_zeros}/{r.fit.n_poles} | {r.fit.max_error:.1e} | "
                     f"{r.fit.rms_error:.1e} | " + " | ".join(cells.get(k, "none") for k in ROOTS + (PAIR_ZERO,))
                     + f" | {'; '.join(other) or 'none'} |")
    return "\n".join(lines)


HEADINGS = {"driven": "The op-amp driven at its gates, the integrator load at its output (both injection runs)",
            "injected": "vo/vb of the voltage-injection run"}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m designsizer.opamp.polefit",
                                     description="Poles and zeros of the op-amp from its simulated open-loop "
                                                 "response, against the equation model.")
    parser.add_argument("run_root", nargs="?", type=Path,
                        help="an existing predict run root (CASE/CORNER/diff); without it, make predict's runs "
                             f"are made in {RUN_ROOT.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    rows = read_run(args.run_root) if args.run_root else run()
    low, high = OPAMP_BAND_HZ
    print(f"Fitted over {low:g} to {high:g} Hz, the least degree (zeros/poles) under {OPAMP_ERROR_BOUND:g} "
          "relative error. Each cell: fitted / model (ratio of magnitudes), Hz, negative in the left half-plane.")
    for response in RESPONSES:
        print(f"\n{HEADINGS[response]}\n")
        print(table(rows, response))
    return 0


if __name__ == "__main__":
    sys.exit(main())
