from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, pdk

ORDERS = (3, 7)                # the prototypes this module computes
RIPPLE_DB = (0.1, 3.0)
LOADS = ("conductance", "resistance")
GRID_POINTS = 2001             # log grid of the checks, a decade either side of the edge
GRID_DECADES = (-2.0, 1.0)     # in units of the ripple edge
CHEBY1_TOL = 1e-6              # the synthesis against cheby1, relative error of the complex response
SHAPE_TOL_DB = 0.05            # the whole-unit realisation against cheby1, gain shape about its peak


class LadderError(RuntimeError):
    """A prototype outside the computed range, a design field that is missing or garbled, or a
    synthesis that cannot be realised."""


# PROTOTYPE

@dataclass(frozen=True)
class Prototype:
    order: int
    ripple_db: float
    g: tuple[float, ...]       # g1 .. g_n, then g_{n+1}
    load: str = "conductance"  # how g_{n+1} is taken

    @property
    def r_load(self) -> float:
        """The load resistance over the source's."""
        last = self.g[-1]
        return 1 / last if self.load == "conductance" else last


def _ripple(order: int, ripple_db: float) -> None:
    if isinstance(order, bool) or not isinstance(order, int) or not ORDERS[0] <= order <= ORDERS[1]:
        raise LadderError(f"order {order!r} is outside {ORDERS[0]} to {ORDERS[1]}")
    if isinstance(ripple_db, bool) or not isinstance(ripple_db, (int, float)) or \
            not RIPPLE_DB[0] <= ripple_db <= RIPPLE_DB[1]:
        raise LadderError(f"ripple {ripple_db!r} dB is outside {RIPPLE_DB[0]} to {RIPPLE_DB[1]} dB")


def g_values(order: int, ripple_db: float) -> tuple[float, ...]:
    """The Chebyshev low-pass prototype's g1 .. g_{n+1} in closed form, ripple edge at 1 rad/s."""
    _ripple(order, ripple_db)
    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    g.append(1.0 if order % 2 else 1 / math.tanh(beta / 4) ** 2)
    return tuple(g)


def prototype(order: int, ripple_db: float, load: str = "conductance") -> Prototype:
    """The doubly terminated prototype in the shunt-C-first form. For an even order the last element
    is a series inductor, so g_{n+1} is the load's conductance; load="resistance" takes it the
    wrong way, as a check's planted case."""
    if load not in LOADS:
        raise LadderError(f"load {load!r} is not one of {', '.join(LOADS)}")
    return Prototype(order, float(ripple_db), g_values(order, ripple_db), load)


def edge_ratio(order: int, ripple_db: float) -> float:
    """The -3 dB cutoff over the ripple-band edge, the frequency scipy.signal.cheby1 takes."""
    _ripple(order, ripple_db)
    eps = math.sqrt(10 ** (ripple_db / 10) - 1)
    return math.cosh(math.acosh(1 / eps) / order)


# SIGNAL-FLOW GRAPH

def state_space(p: Prototype) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The leapfrog graph of the ladder, dx/dt = A x + B v_s, v_out = C x, with R_S = 1 and time in
    units of 1/omega_edge. The states are the shunt capacitors' voltages and the series inductors'
    currents (times R_S), in ladder order."""
    n = p.order
    a = np.zeros((n, n))
    b = np.zeros(n)
    for k in range(n):
        if k > 0:
            a[k, k - 1] = 1 / p.g[k]
        if k < n - 1:
            a[k, k + 1] = -1 / p.g[k]
    a[0, 0] -= 1 / p.g[0]                   # the source's termination
    b[0] = 1 / p.g[0]
    c = np.zeros(n)
    if n % 2:                               # a shunt capacitor ends the ladder
        a[n - 1, n - 1] -= 1 / (p.r_load * p.g[n - 1])
        c[n - 1] = 1.0
    else:                                   # a series inductor into the load
        a[n - 1, n - 1] -= p.r_load / p.g[n - 1]
        c[n - 1] = p.r_load
    return a, b, c


def states(a: np.ndarray, b: np.ndarray, w: np.ndarray) -> np.ndarray:
    """Each state's transfer from the source, one row a state, at the angular frequencies w."""
    n = len(b)
    w = np.asarray(w, dtype=float)
    m = 1j * w[:, None, None] * np.eye(n) - a
    return np.linalg.solve(m, np.broadcast_to(b.astype(complex), (len(w), n))[..., None])[..., 0].T


def response(a: np.ndarray, b: np.ndarray, c: np.ndarray, w: np.ndarray) -> np.ndarray:
    return c @ states(a, b, w)


def grid(points: int = GRID_POINTS) -> np.ndarray:
    return np.logspace(GRID_DECADES[0], GRID_DECADES[1], points)


def cheby1_error(p: Prototype, w: np.ndarray | None = None) -> float:
    """The largest relative error of the synthesised response with ideal integrators against
    scipy.signal.cheby1 of the same order and ripple with its edge at 1 rad/s, both taken relative
    to their own DC gain (the shape, not the level)."""
    from scipy import signal
    w = grid() if w is None else w
    a, b, c = state_space(p)
    h = response(a, b, c, np.concatenate(([0.0], w)))
    z, poles, k = signal.cheby1(p.order, p.ripple_db, 1.0, analog=True, output="zpk")
    _, ref = signal.freqs_zpk(z, poles, k, worN=np.concatenate(([0.0], w)))
    return float(np.max(np.abs(h[1:] / h[0] - ref[1:] / ref[0]) / np.abs(ref[1:] / ref[0])))


def check_cheby1(p: Prototype, tol: float = CHEBY1_TOL) -> float:
    error = cheby1_error(p)
    if not error <= tol:
        raise LadderError(f"order {p.order}, {p.ripple_db:g} dB, load taken as a {p.load}: the synthesis is "
                          f"{error:.3g} from cheby1, past {tol:g}")
    return error


def shape_error_db(a: np.ndarray, b: np.ndarray, c: np.ndarray, order: int, ripple_db: float,
                   w: np.ndarray | None = None) -> float:
    """The largest difference in dB between the graph's gain and cheby1's, each taken about its own
    passband peak, over the grid (edge at 1 rad/s)."""
    from scipy import signal
    w = grid() if w is None else w
    h = 20 * np.log10(np.abs(response(a, b, c, w)))
    z, poles, k = signal.cheby1(order, ripple_db, 1.0, analog=True, output="zpk")
    _, ref = signal.freqs_zpk(z, poles, k, worN=w)
    ref = 20 * np.log10(np.abs(ref))
    return float(np.max(np.abs((h - np.max(h)) - (ref - np.max(ref)))))


def node_peaks(a: np.ndarray, b: np.ndarray, c: np.ndarray, w: np.ndarray | None = None) -> np.ndarray:
    """Each state's peak gain over the output's, over the grid."""
    w = grid() if w is None else w
    x = states(a, b, w)
    return np.max(np.abs(x), axis=1) / np.max(np.abs(c @ x))


# REALISATION

COUNT_MAX = 8                  # unit elements in one resistor, searched
ROW_SPREAD = 1.6               # a row's count ratio against the ideally scaled one, either way
PEAK_MAX = 1.0                 # no state may swing past the output (DR2)
TERMINATION_TOL = 0.005        # the realised load ratio against g_{n+1}
GAIN_TOL_DB = 0.25             # the passband peak against 0 dB, from the input resistor's count


@dataclass(frozen=True)
class Realisation:
    """Whole unit counts of every resistor and the capacitors that take the rest, one integrator a
    state. counts[k] maps a source (k - 1, k + 1, k itself for a loss, or -1 for the input) to its
    unit count and sign; c[k] is the capacitor with unit resistors of 1 ohm and time in 1/omega_edge."""
    prototype: Prototype
    counts: tuple[dict[int, tuple[int, int]], ...]
    c: tuple[float, ...]

    def matrices(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        n = self.prototype.order
        a, b = np.zeros((n, n)), np.zeros(n)
        for k, row in enumerate(self.counts):
            for j, (units, sign) in row.items():
                if j < 0:
                    b[k] = sign * units / self.c[k]
                else:
                    a[k, j] = sign * units / self.c[k]
        out = np.zeros(n)
        out[n - 1] = 1.0
        return a, b, out

    @property
    def units(self) -> int:
        """Unit elements a side."""
        return sum(units for row in self.counts for units, _ in row.values())


def _invariants(p: Prototype) -> tuple[float, float, list[float]]:
    """The ladder's loss rates at both ends and its loop products of neighbouring integrators, which
    any scaling of the states leaves alone."""
    a, _, _ = state_space(p)
    n = p.order
    return -a[0, 0], -a[n - 1, n - 1], [-a[k, k + 1] * a[k + 1, k] for k in range(n - 1)]


def _invariant_rows(n: int) -> np.ndarray:
    """The invariants' rows in log c: the first loss, the last loss, then each loop product."""
    m = np.zeros((n + 1, n))
    m[0, 0] = m[1, n - 1] = 1
    for k in range(n - 1):
        m[k + 2, k] = m[k + 2, k + 1] = 1
    return m


def capacitors(p: Prototype, loss: tuple[int, int], couplings: list[tuple[int, int]]) -> tuple[np.ndarray, float]:
    """The capacitors for given counts: log c holds the n + 1 invariants in the least-squares sense
    (there are n capacitors), and the largest log error left is returned with them."""
    alpha_first, alpha_last, products = _invariants(p)
    rhs = [math.log(loss[0] / alpha_first), math.log(loss[1] / alpha_last)]
    rhs += [math.log(down * up / products[k]) for k, (down, up) in enumerate(couplings)]
    m, y = _invariant_rows(p.order), np.array(rhs)
    log_c, *_ = np.linalg.lstsq(m, y, rcond=None)
    return np.exp(log_c), float(np.max(np.abs(m @ log_c - y)))


def scaled(p: Prototype, w: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """The graph with every state scaled so that its peak gain equals the output's (DR2), and the
    output's peak at 1: the gain goes into the input's coefficient. Returns A, B, C and the scale of
    each state (its peak over the output's before scaling)."""
    w = grid(401) if w is None else w
    a, b, c = state_space(p)
    x = states(a, b, w)
    out_peak = float(np.max(np.abs(c @ x)))
    scale = np.max(np.abs(x), axis=1) / out_peak
    # the last state is the output itself, up to the load's factor
    scale[-1] = 1 / c[-1]
    s = np.diag(scale)
    s_inv = np.diag(1 / scale)
    return s_inv @ a @ s, s_inv @ b / out_peak, c @ s, scale


def _row_pairs(ideal: float, count_max: int, reduced: bool) -> list[tuple[int, int]]:
    """Whole counts (first, second) of a row's two coefficients whose ratio lies within ROW_SPREAD of
    the ideal second/first."""
    found = []
    for first in range(1, count_max + 1):
        for second in range(1, count_max + 1):
            if reduced and math.gcd(first, second) != 1:
                continue
            if abs(math.log(second / first / ideal)) <= math.log(ROW_SPREAD):
                found.append((first, second))
    return found


EXAMINED_MAX = 2500            # sets of counts one search checks in full
WINDOW_MAX = 3_000_000         # sets of counts in the load-ratio window, screened as arrays
SCREEN_BLOCK = 200_000         # sets screened at a time
SCREEN_SAMPLES = 17            # the reference graph's peaks across the load-ratio window


def _load_target(p: Prototype) -> tuple[float, int]:
    """The load ratio's log that the counts' loop products must hold, and the last loss's sign in it."""
    n = p.order
    alpha_first, alpha_last, products = _invariants(p)
    # the n + 1 invariants over-determine n capacitors by one ratio, the load's; the last loss enters
    # it with the sign that cancels the last capacitor, which alternates with the order
    last_sign = 1 if n % 2 == 0 else -1
    target = math.log(alpha_first) + last_sign * math.log(alpha_last) + sum(math.log(x) for x in products[1::2]) \
        - sum(math.log(x) for x in products[0::2])
    return target, last_sign


def _sums(terms: list[np.ndarray]) -> np.ndarray:
    """Every sum of one term a row, in itertools.product order."""
    total = np.zeros(1)
    for t in terms:
        total = (total[:, None] + t[None, :]).ravel()
    return total


@dataclass(frozen=True, eq=False)
class Search:
    """The sets of counts left for the full checks, in itertools.product order over the rows' pairs:
    one set a line, each row's pair as its index into rows."""
    prototype: Prototype
    rows: tuple[tuple[tuple[int, int], ...], ...]
    sets: np.ndarray
    capacitance: np.ndarray    # each set's sum of c, from the least squares in closed form
    window: int                # sets in the load-ratio window, before the screen
    w: np.ndarray
    target: float
    last_sign: int

    def examine(self, i: int) -> Realisation | None:
        """The full checks of one set on the grid: the realisation if it holds them all."""
        p = self.prototype
        n = p.order
        choice = tuple(self.rows[k][j] for k, j in enumerate(self.sets[i]))
        loss = (choice[0][0], choice[-1][1])
        couplings = [(choice[k][1], choice[k + 1][0]) for k in range(n - 1)]
        held = math.log(loss[0]) + self.last_sign * math.log(loss[1]) \
            + sum(math.log(u * d) for d, u in couplings[1::2]) - sum(math.log(u * d) for d, u in couplings[0::2])
        if abs(held - self.target) > math.log(1 + TERMINATION_TOL):
            return None
        c, _ = capacitors(p, loss, couplings)
        a, b, out = _assemble(p, loss, couplings, c, 1).matrices()
        x = states(a, b, self.w)
        peak = float(np.max(np.abs(out @ x)))
        count_in = max(1, round(1 / peak))
        if abs(20 * math.log10(count_in * peak)) > GAIN_TOL_DB:
            return None
        if np.max(np.abs(x)) / peak > PEAK_MAX * (1 + 1e-9):
            return None
        trial = _assemble(p, loss, couplings, c, count_in)
        if shape_error_db(*trial.matrices(), p.order, p.ripple_db, self.w) > SHAPE_TOL_DB:
            return None
        return trial


def _log_invariants(p: Prototype) -> np.ndarray:
    alpha_first, alpha_last, products = _invariants(p)
    return np.log([alpha_first, alpha_last, *products])


def _peak_brackets(p: Prototype, tolerance: float, w: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The least and greatest log peak of each state of a reference graph across the load-ratio window.

    The least squares leave a set's invariants off the ladder's along one fixed direction only, by the
    set's load-ratio error over n + 1. Its graph is then a diagonal scaling of the reference graph
    (couplings of -1 above the diagonal, those invariants on and below it), and each state's peak is
    the reference state's peak times its scale. The samples are widened by their largest step, which
    covers the curve between them and the rounding."""
    n = p.order
    log_ideal = _log_invariants(p)
    direction = np.array([1.0, 1 if n % 2 == 0 else -1] + [(-1) ** (k + 1) for k in range(n - 1)]) / (n + 1)
    peaks = []
    for error in np.linspace(-tolerance, tolerance, SCREEN_SAMPLES):
        invariants = np.exp(log_ideal + error * direction)
        a = np.zeros((n, n))
        for k in range(n - 1):
            a[k, k + 1] = -1.0
            a[k + 1, k] = invariants[2 + k]
        a[0, 0] -= invariants[0]
        a[n - 1, n - 1] -= invariants[1]
        b = np.zeros(n)
        b[0] = 1.0
        peaks.append(np.log(np.max(np.abs(states(a, b, w)), axis=1)))
    peaks = np.array(peaks)
    widen = max(float(np.max(np.abs(np.diff(peaks, axis=0)))), 1e-9)
    return peaks.min(axis=0) - widen, peaks.max(axis=0) + widen


def _screen(p: Prototype, pairs: list[np.ndarray], sets: np.ndarray,
            brackets: tuple[np.ndarray, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Which sets may hold the gain and swing checks, and each set's sum of c. A set is dropped only
    when its peaks fail a check everywhere inside the brackets."""
    n = p.order
    low, high = brackets
    first = np.stack([pairs[k][sets[:, k], 0] for k in range(n)], axis=1)
    second = np.stack([pairs[k][sets[:, k], 1] for k in range(n)], axis=1)
    rhs = np.column_stack([np.log(first[:, 0]), np.log(second[:, n - 1])]
                          + [np.log(second[:, k] * first[:, k + 1]) for k in range(n - 1)]) - _log_invariants(p)
    log_c = rhs @ np.linalg.pinv(_invariant_rows(n)).T
    # each state's scale against the reference graph, the first at 1
    log_d = np.zeros_like(log_c)
    for k in range(n - 1):
        log_d[:, k + 1] = log_d[:, k] + log_c[:, k] - np.log(second[:, k])

    # swing: every state's least peak against the output's greatest
    over = log_d[:, :n - 1] - log_d[:, [n - 1]] + low[:n - 1] - high[n - 1]
    swing = np.max(over, axis=1) <= math.log(PEAK_MAX * (1 + 1e-9))

    # gain: some whole input count puts a peak inside the bracket within GAIN_TOL_DB of 0 dB
    g = 10 ** (GAIN_TOL_DB / 20)
    out_low = np.exp(log_d[:, n - 1] - log_c[:, 0] + low[n - 1])
    out_high = np.exp(log_d[:, n - 1] - log_c[:, 0] + high[n - 1])
    gain = np.maximum(1, np.ceil(1 / (g * out_high) - 1e-9)) <= np.floor(g / out_low + 1e-9)
    return swing & gain, np.sum(np.exp(log_c), axis=1)


def search(p: Prototype, count_max: int = COUNT_MAX, w: np.ndarray | None = None,
           window_max: int = WINDOW_MAX, screen: bool = True) -> Search:
    """The sets of counts that may hold every check. Each row's two counts are searched near the ratio
    of the ideally scaled graph, since exact scaling would need fractional units. The load ratio's log
    is a signed sum of one term a row, so the sets inside its window are found by halves (the sums of
    the first rows against the sorted sums of the rest), then screened by their bracketed peaks unless
    screen is False."""
    n = p.order
    w = grid(401) if w is None else w
    a_ideal, _, _, _ = scaled(p, w)
    # row k holds (from k - 1 or its own loss, from k + 1 or its own loss)
    ideal = [abs(a_ideal[0, 1] / a_ideal[0, 0])]
    ideal += [abs(a_ideal[k, k + 1] / a_ideal[k, k - 1]) for k in range(1, n - 1)]
    ideal.append(abs(a_ideal[n - 1, n - 1] / a_ideal[n - 1, n - 2]))
    rows = tuple(tuple(_row_pairs(r, count_max, k > 0)) for k, r in enumerate(ideal))
    target, last_sign = _load_target(p)
    # a little wider than the load-ratio check, which each set meets again in full
    tolerance = math.log(1 + TERMINATION_TOL) + 1e-9
    sizes = [len(row) for row in rows]
    empty = Search(p, rows, np.zeros((0, n), dtype=int), np.zeros(0), 0, w, target, last_sign)
    if min(sizes) == 0:
        return empty

    # the load-ratio window
    terms = [np.array([(-1) ** k * math.log(first / second) for first, second in row]) for k, row in enumerate(rows)]
    half = (n + 1) // 2
    head, tail = _sums(terms[:half]), _sums(terms[half:])
    if max(head.size, tail.size) > window_max:
        raise LadderError(f"order {n} at {p.ripple_db:g} dB with counts up to {count_max}: "
                          f"{max(head.size, tail.size)} sets of half the rows, past the {window_max} a search holds")
    order = np.argsort(tail, kind="stable")
    ordered = tail[order]
    low = np.searchsorted(ordered, target - tolerance - head, side="left")
    count = np.searchsorted(ordered, target + tolerance - head, side="right") - low
    ends = np.cumsum(count)
    window = int(ends[-1])
    if window > window_max:
        raise LadderError(f"order {n} at {p.ripple_db:g} dB with counts up to {count_max}: {window} sets in the "
                          f"load-ratio window, past the {window_max} a search screens")
    if window == 0:
        return empty

    # the screen
    brackets = _peak_brackets(p, tolerance, w)
    pairs = [np.array(row, dtype=float) for row in rows]
    kept, capacitance = [], []
    cuts = np.searchsorted(ends, np.arange(SCREEN_BLOCK, window, SCREEN_BLOCK), side="left") + 1
    for first, last in zip(np.concatenate(([0], cuts)), np.concatenate((cuts, [head.size]))):
        counts = count[first:last]
        heads = np.repeat(np.arange(first, last), counts)
        step = np.arange(heads.size) - np.repeat(np.cumsum(counts) - counts, counts)
        flat = np.sort(heads * tail.size + order[np.repeat(low[first:last], counts) + step])
        sets = np.array(np.unravel_index(flat, sizes)).T
        keep, sums = _screen(p, pairs, sets, brackets)
        keep |= not screen
        kept.append(sets[keep])
        capacitance.append(sums[keep])
    return Search(p, rows, np.concatenate(kept), np.concatenate(capacitance), window, w, target, last_sign)


def _nothing(count_max: int) -> LadderError:
    return LadderError(f"no counts up to {count_max} hold the load ratio within {TERMINATION_TOL:.1%}, the "
                       f"peak within {GAIN_TOL_DB:g} dB of 0 dB, the shape within {SHAPE_TOL_DB:g} dB and "
                       f"every state under the output")


def candidates(p: Prototype, count_max: int = COUNT_MAX, w: np.ndarray | None = None,
               examined_max: int = EXAMINED_MAX) -> list[Realisation]:
    """Every set of whole counts whose states never swing past the output (DR2), whose loop products
    hold the load ratio within TERMINATION_TOL, whose input count puts the passband peak within
    GAIN_TOL_DB of 0 dB and whose gain holds cheby1's shape within SHAPE_TOL_DB, in the order of
    itertools.product over the rows. More sets left by the screen than examined_max is an error."""
    s = search(p, count_max, w)
    if len(s.sets) > examined_max:
        raise LadderError(f"order {p.order} at {p.ripple_db:g} dB: {len(s.sets)} sets of counts pass the screen, "
                          f"past the {examined_max} that one search checks in full")
    found = [r for r in map(s.examine, range(len(s.sets))) if r is not None]
    if not found:
        raise _nothing(count_max)
    return found


def least_capacitance(found: list[Realisation]) -> Realisation:
    """The realisation of least total capacitance at a given unit level; fewer units, then the first,
    break a tie."""
    if not found:
        raise LadderError("no realisation to pick the least capacitance from")
    return min(found, key=lambda r: (round(sum(r.c), 6), r.units))


def realise(p: Prototype, count_max: int = COUNT_MAX, w: np.ndarray | None = None,
            examined_max: int = EXAMINED_MAX) -> Realisation:
    """least_capacitance() of every candidate. Sets are checked in order of their closed-form sum of
    c, and the search ends once that sum is a whole rounding step past the least found: lstsq and the
    closed form agree far more closely than that step. Checking examined_max sets before that end is
    an error."""
    s = search(p, count_max, w)
    passed: dict[int, Realisation] = {}
    least_sum = math.inf
    examined = 0
    for i in np.lexsort((np.arange(len(s.sets)), s.capacitance)):
        if s.capacitance[i] > least_sum + 1e-6:
            break
        if examined == examined_max:
            raise LadderError(f"order {p.order} at {p.ripple_db:g} dB: {examined_max} sets of counts checked in "
                              f"full without settling the least capacitance, the most one search checks")
        examined += 1
        r = s.examine(int(i))
        if r is not None:
            passed[int(i)] = r
            least_sum = min(least_sum, round(sum(r.c), 6))
    if not passed:
        raise _nothing(count_max)
    # in the candidates' own order, so that a tie goes to the first as in candidates()
    return least_capacitance([passed[i] for i in sorted(passed)])


def _assemble(p: Prototype, loss: tuple[int, int], couplings: list[tuple[int, int]], c: np.ndarray,
              count_in: int) -> Realisation:
    """Signs as the ladder has them: each state is fed by the one before and held back by the one
    after, and an inverting integrator's own sign is a crossing of the differential wires."""
    n = p.order
    rows = [dict() for _ in range(n)]
    rows[0][-1] = (count_in, 1)
    rows[0][0] = (loss[0], -1)
    rows[n - 1][n - 1] = (loss[1], -1)
    for k, (down, up) in enumerate(couplings):
        rows[k][k + 1] = (down, -1)
        rows[k + 1][k] = (up, 1)
    return Realisation(p, tuple(rows), tuple(float(x) for x in c))


# COMPONENTS

@dataclass(frozen=True)
class Filter:
    """The realisation at a unit resistance and a -3 dB cutoff: every resistor a count of unit
    elements of r0_ohm, every capacitor in farads, each a side of the differential filter."""
    realisation: Realisation
    r0_ohm: float
    fc_hz: float

    @property
    def f_edge_hz(self) -> float:
        p = self.realisation.prototype
        return self.fc_hz / edge_ratio(p.order, p.ripple_db)

    @property
    def capacitors_f(self) -> tuple[float, ...]:
        return tuple(c / (2 * math.pi * self.f_edge_hz * self.r0_ohm) for c in self.realisation.c)

    def response(self, f_hz: np.ndarray) -> np.ndarray:
        """v_out/v_in with ideal op-amps (differential in, differential out)."""
        a, b, out = self.realisation.matrices()
        return response(a, b, out, np.asarray(f_hz, dtype=float) / self.f_edge_hz)

    def state_responses(self, f_hz: np.ndarray) -> np.ndarray:
        a, b, _ = self.realisation.matrices()
        return states(a, b, np.asarray(f_hz, dtype=float) / self.f_edge_hz)


def build(order: int, ripple_db: float, r0_ohm: float, fc_hz: float) -> Filter:
    return Filter(realise(prototype(order, ripple_db)), float(r0_ohm), float(fc_hz))


# MIM UNITS

UNITS_MAX = 200                # MiM units in the whole filter, both sides (DR9)


@dataclass(frozen=True)
class MimPlan:
    unit_pf: float             # one whole unit at the corner's cap level
    whole: tuple[int, ...]     # whole units of each capacitor, a side
    fraction_pf: tuple[float, ...]   # the one fractional unit of each, 0 for none
    unit_w_um: float
    unit_l_um: float
    plates: int = 1            # MiM devices stacked in one unit's footprint, in parallel

    @property
    def units(self) -> int:
        """Units of the whole filter, both sides, each fractional unit counted as one."""
        return 2 * sum(w + (1 if f > 0 else 0) for w, f in zip(self.whole, self.fraction_pf))

    def area_um2(self, gap_um: float) -> float:
        """Drawn MiM area of both sides: every unit at its own pitch, a fractional one as a whole."""
        return self.units * (self.unit_w_um + gap_um) * (self.unit_l_um + gap_um)


def mim_plan(f: Filter, unit_w_um: float, unit_l_um: float, cap: str = "nom", plates: int = 1) -> MimPlan:
    """Each capacitor as whole MiM units plus at most one fractional unit, from the kit's hand value
    of one device (pdk.hand_mim_pf) times the devices stacked in a unit: 1 for cap_mim_m3_1
    alone, 2 for cap_mim_m3_2 stacked over it, whose model gives the same value at every corner."""
    if plates not in (1, 2):
        raise LadderError(f"a MiM unit stacks 1 or 2 devices, not {plates!r}")
    unit_pf = plates * pdk.hand_mim_pf(unit_w_um, unit_l_um, cap)
    whole, fraction = [], []
    for c in f.capacitors_f:
        pf = c * 1e12
        n = math.floor(pf / unit_pf + 1e-9)
        rest = pf - n * unit_pf
        whole.append(n)
        fraction.append(rest if rest > 1e-3 * unit_pf else 0.0)
    plan = MimPlan(unit_pf, tuple(whole), tuple(fraction), unit_w_um, unit_l_um, plates)
    if plan.units > UNITS_MAX:
        raise LadderError(f"{plan.units} MiM units of {unit_pf:.3f} pF, past the {UNITS_MAX} the extraction budget allows")
    return plan
