import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal

from designsizer.filter import ladder

L = ladder

# The published Chebyshev prototype tables (Matthaei, Young and Jones, Microwave Filters,
# Impedance-Matching Networks, and Coupling Structures, section 4.05), g1 .. g_{n+1}
TABLE = {
    (3, 0.1): (1.0316, 1.1474, 1.0316, 1.0),
    (4, 0.1): (1.1088, 1.3061, 1.7703, 0.8180, 1.3554),
    (5, 0.1): (1.1468, 1.3712, 1.9750, 1.3712, 1.1468, 1.0),
    (3, 1.0): (2.0236, 0.9941, 2.0236, 1.0),
    (4, 1.0): (2.0991, 1.0644, 2.8311, 0.7892, 3.0 - 0.3401),
    (5, 1.0): (2.1349, 1.0911, 3.0009, 1.0911, 2.1349, 1.0),
    (3, 3.0): (3.3487, 0.7117, 3.3487, 1.0),
    (4, 3.0): (3.4389, 0.7483, 4.3471, 0.5920, 5.8095),
}
ORDERS = range(L.ORDERS[0], L.ORDERS[1] + 1)
RIPPLES_DB = (0.1, 0.5, 1.0, 2.0, 3.0)


def _cheby1(order, ripple_db, w):
    z, p, k = signal.cheby1(order, ripple_db, 1.0, analog=True, output="zpk")
    return signal.freqs_zpk(z, p, k, worN=w)[1]


# PROTOTYPE

@pytest.mark.parametrize("key", sorted(TABLE))
def test_g_values_match_the_published_table(key):
    assert L.g_values(*key) == pytest.approx(TABLE[key], rel=5e-4)


def test_even_order_load_is_a_conductance():
    p = L.prototype(4, 1.0)
    assert p.g[-1] == pytest.approx(2.6599, rel=5e-4)
    assert p.r_load == pytest.approx(0.3760, abs=2e-4)
    assert L.prototype(4, 1.0, "resistance").r_load == pytest.approx(2.6599, rel=5e-4)


@pytest.mark.parametrize("order, ripple_db", [(3, 0.1), (7, 0.1), (3, 3.0), (7, 3.0)])
def test_range_ends_are_computed(order, ripple_db):
    assert len(L.g_values(order, ripple_db)) == order + 1


@pytest.mark.parametrize("order, ripple_db, message", [
    (2, 1.0, "order 2"), (8, 1.0, "order 8"), (4.0, 1.0, "order 4.0"), (True, 1.0, "order True"),
    (4, 0.099, "ripple 0.099"), (4, 3.001, "ripple 3.001"), (4, "1", "ripple '1'"), (4, math.nan, "ripple nan"),
])
def test_orders_and_ripples_just_outside_the_range_fail(order, ripple_db, message):
    with pytest.raises(L.LadderError, match=message):
        L.g_values(order, ripple_db)


def test_unknown_load_sense_fails():
    with pytest.raises(L.LadderError, match="load 'ohms'"):
        L.prototype(4, 1.0, "ohms")


# CUTOFF AGAINST THE RIPPLE EDGE

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("ripple_db", RIPPLES_DB)
def test_edge_ratio_puts_cheby1_at_minus_3_db(order, ripple_db):
    ratio = L.edge_ratio(order, ripple_db)
    h = _cheby1(order, ripple_db, np.array([1.0, ratio]))
    db = 20 * np.log10(np.abs(h))           # cheby1's passband peak is 0 dB
    dc_db = 20 * math.log10(abs(_cheby1(order, ripple_db, np.array([0.0]))[0]))
    assert dc_db == pytest.approx(0.0 if order % 2 else -ripple_db, abs=1e-9)
    assert db[0] == pytest.approx(-ripple_db, abs=1e-9)
    assert db[1] == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert ratio > 1


def test_edge_ratio_of_the_design():
    assert L.edge_ratio(4, 1.0) == pytest.approx(1.0530, abs=1e-4)


# CHEBY1 CHECK

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("ripple_db", RIPPLES_DB)
def test_synthesis_matches_cheby1(order, ripple_db):
    assert L.check_cheby1(L.prototype(order, ripple_db)) <= L.CHEBY1_TOL


def _perturbed(relative):
    p = L.prototype(4, 1.0)
    g = list(p.g)
    g[1] *= 1 + relative
    return L.Prototype(p.order, p.ripple_db, tuple(g), p.load)


def test_cheby1_check_just_inside_and_just_past_its_tolerance():
    assert L.cheby1_error(_perturbed(1e-8)) < L.CHEBY1_TOL < L.cheby1_error(_perturbed(1e-5))
    L.check_cheby1(_perturbed(1e-8))
    with pytest.raises(L.LadderError, match="past 1e-06"):
        L.check_cheby1(_perturbed(1e-5))
    error = L.cheby1_error(_perturbed(1e-6))
    L.check_cheby1(_perturbed(1e-6), tol=error * 1.001)
    with pytest.raises(L.LadderError, match="from cheby1"):
        L.check_cheby1(_perturbed(1e-6), tol=error * 0.999)


@pytest.mark.parametrize("order", (4, 6))
def test_even_order_load_taken_as_a_resistance_fails(order):
    wrong = L.prototype(order, 1.0, "resistance")
    assert L.cheby1_error(wrong) > 0.1
    with pytest.raises(L.LadderError, match="load taken as a resistance"):
        L.check_cheby1(wrong)


def test_odd_order_load_is_the_same_either_way():
    assert L.cheby1_error(L.prototype(5, 1.0, "resistance")) <= L.CHEBY1_TOL


# REALISATION

@pytest.fixture(scope="module")
def design_filter():
    return L.build(4, 1.0, 1e6, 10e3)


def test_realisation_holds_its_checks(design_filter):
    r = design_filter.realisation
    a, b, out = r.matrices()
    w = L.grid()
    assert np.max(L.node_peaks(a, b, out, w)) <= L.PEAK_MAX * (1 + 1e-9)
    peak = np.max(np.abs(L.response(a, b, out, w)))
    assert abs(20 * math.log10(peak)) <= L.GAIN_TOL_DB
    assert L.shape_error_db(a, b, out, 4, 1.0, w) <= L.SHAPE_TOL_DB


def test_realisation_counts_and_signs(design_filter):
    counts = design_filter.realisation.counts
    n = len(counts)
    assert counts[0][-1][1] == 1
    for k, row in enumerate(counts):
        for j, (units, sign) in row.items():
            assert isinstance(units, int) and 1 <= units <= L.COUNT_MAX
            if j == k:
                assert sign == -1, "a loss is negative feedback"
            elif j == k + 1:
                assert sign == -1
            elif j == k - 1:
                assert sign == 1
    assert set(counts[0]) == {-1, 0, 1} and set(counts[n - 1]) == {n - 2, n - 1}
    assert design_filter.realisation.units == sum(u for row in counts for u, _ in row.values())


def test_realised_response_is_the_design_within_the_shape_tolerance(design_filter):
    f_hz = np.array([1e3, 5e3, 9.4967e3, 10e3, 20e3])
    h = np.abs(design_filter.response(f_hz))
    ref = np.abs(_cheby1(4, 1.0, 2 * np.pi * f_hz / (2 * np.pi * design_filter.f_edge_hz)))
    db = 20 * np.log10(h / np.max(np.abs(design_filter.response(np.linspace(100, 10e3, 2001)))))
    db_ref = 20 * np.log10(ref)
    assert db == pytest.approx(db_ref, abs=L.SHAPE_TOL_DB)
    peak = np.max(np.abs(design_filter.response(np.linspace(100, 10e3, 2001))))
    fc_db = 20 * math.log10(abs(design_filter.response(np.array([10e3]))[0]) / peak)
    assert fc_db == pytest.approx(-3.01, abs=0.05)


def test_shape_error_catches_a_doubled_capacitor(design_filter):
    r = design_filter.realisation
    for k in range(4):
        c = list(r.c)
        c[k] *= 2
        wrong = L.Realisation(r.prototype, r.counts, tuple(c))
        assert L.shape_error_db(*wrong.matrices(), 4, 1.0) > 1.0


@pytest.mark.parametrize("order, ripple_db", [(3, 0.1), (3, 1.0), (3, 3.0), (4, 0.1), (5, 1.0)])
def test_other_orders_are_realised(order, ripple_db):
    r = L.realise(L.prototype(order, ripple_db))
    a, b, out = r.matrices()
    assert np.max(L.node_peaks(a, b, out)) <= L.PEAK_MAX * (1 + 1e-9)
    assert L.shape_error_db(a, b, out, order, ripple_db) <= L.SHAPE_TOL_DB


def test_order_4_at_3_db_needs_more_than_8_units_a_resistor():
    p = L.prototype(4, 3.0)
    with pytest.raises(L.LadderError, match="no counts up to 8"):
        L.realise(p)
    assert max(u for row in L.realise(p, count_max=12).counts for u, _ in row.values()) > 8


# THE SEARCH

@pytest.mark.parametrize("order", (6, 7))
def test_orders_6_and_7_at_1_db_are_realised(order):
    """The least capacitance at order 6 and 7 holds the swing, gain and shape checks on the 2001-point
    grid, five times finer than the search's, and cuts off at fc: -3.01 dB below its peak at the
    edge ratio, -1 dB at the ripple edge."""
    p = L.prototype(order, 1.0)
    assert L.check_cheby1(p) <= L.CHEBY1_TOL
    r = L.realise(p)
    assert len(r.counts) == order
    assert all(1 <= units <= L.COUNT_MAX for row in r.counts for j, (units, _) in row.items() if j >= 0)
    a, b, out = r.matrices()
    w = L.grid()
    assert np.max(L.node_peaks(a, b, out, w)) <= L.PEAK_MAX * (1 + 1e-9)
    assert L.shape_error_db(a, b, out, order, 1.0, w) <= L.SHAPE_TOL_DB
    peak = np.max(np.abs(L.response(a, b, out, w)))
    assert abs(20 * math.log10(peak)) <= L.GAIN_TOL_DB
    edges = np.abs(L.response(a, b, out, np.array([1.0, L.edge_ratio(order, 1.0)]))) / peak
    assert 20 * np.log10(edges) == pytest.approx([-1.0, -3.01], abs=L.SHAPE_TOL_DB)


def _found(c, units):
    return L.Realisation(L.prototype(4, 1.0), tuple({-1: (units, 1)} for _ in c), c)


def test_least_capacitance_in_both_orders():
    small, large = _found((1.0, 2.0, 1.0, 1.0), 40), _found((1.5, 2.0, 1.0, 1.0), 30)
    fewer, more = _found((2.0, 1.0, 1.0, 1.0), 30), _found((1.0, 2.0, 1.0, 1.0), 40)
    first, second = _found((1.0, 2.0, 1.0, 1.0), 30), _found((2.0, 1.0, 1.0, 1.0), 30)
    for found, least in (([small, large], small), ([large, small], small), ([more, fewer], fewer),
                         ([fewer, more], fewer), ([first, second], first), ([second, first], second)):
        assert L.least_capacitance(found) is least
    with pytest.raises(L.LadderError, match="no realisation to pick"):
        L.least_capacitance([])


@pytest.mark.parametrize("order, ripple_db", [(3, 1.0), (4, 1.0), (4, 3.0), (5, 1.0), (6, 1.0)])
def test_realise_takes_the_least_of_every_candidate(order, ripple_db):
    p = L.prototype(order, ripple_db)
    count_max = 12 if ripple_db == 3.0 else L.COUNT_MAX
    least = L.least_capacitance(L.candidates(p, count_max))
    chosen = L.realise(p, count_max)
    assert (chosen.counts, chosen.c) == (least.counts, least.c)


@pytest.mark.parametrize("order, ripple_db", [(3, 0.1), (3, 3.0), (4, 0.1), (4, 1.0)])
def test_screen_drops_no_realisation(order, ripple_db):
    """Every set in the load-ratio window, checked in full, gives the realisations of the screened sets."""
    p = L.prototype(order, ripple_db)
    every, screened = L.search(p, screen=False), L.search(p)
    assert len(every.sets) == every.window == screened.window > len(screened.sets)

    def passing(s):
        return [s.sets[i].tolist() for i in range(len(s.sets)) if s.examine(i) is not None]

    assert passing(every) == passing(screened)
    assert len(passing(screened)) > 0


@pytest.mark.parametrize("order, ripple_db", [(3, 1.0), (4, 3.0)])
def test_load_ratio_window_against_the_least_squares(order, ripple_db):
    """Off by e in the load ratio's log, the least squares leave each of the n + 1 invariants off by
    e/(n + 1), so the window holds exactly the sets whose residual is within log(1.005)/(n + 1). Every
    set of the rows is tried, and the window keeps itertools.product order."""
    p = L.prototype(order, ripple_db)
    s = L.search(p, screen=False)
    window = [tuple(index) for index in s.sets.tolist()]
    assert window == sorted(window)
    limit = math.log(1 + L.TERMINATION_TOL) / (order + 1)
    inside = outside = 0
    for index in itertools.product(*(range(len(row)) for row in s.rows)):
        choice = [s.rows[k][i] for k, i in enumerate(index)]
        couplings = [(choice[k][1], choice[k + 1][0]) for k in range(order - 1)]
        _, residual = L.capacitors(p, (choice[0][0], choice[-1][1]), couplings)
        if residual < limit * (1 - 1e-6):
            assert index in window
            inside += 1
        elif residual > limit * (1 + 1e-6):
            assert index not in window
            outside += 1
    assert inside == len(window) and outside > inside


def test_full_list_of_order_7_stops_at_the_bound():
    with pytest.raises(L.LadderError, match=rf"order 7 at 1 dB: \d+ sets of counts pass the screen, past the "
                                            rf"{L.EXAMINED_MAX} that one search checks in full"):
        L.candidates(L.prototype(7, 1.0))


def test_candidates_just_past_the_examined_bound_fail():
    p = L.prototype(4, 1.0)
    count = len(L.search(p).sets)
    assert len(L.candidates(p, examined_max=count)) > 0
    with pytest.raises(L.LadderError, match=f"{count} sets of counts pass the screen, past the {count - 1} "):
        L.candidates(p, examined_max=count - 1)


def test_realise_just_past_the_examined_bound_fails():
    """The fewest checks that settle the least capacitance, fewer than the screened sets: one check
    fewer stops the search with its count."""
    p = L.prototype(4, 1.0)
    design = L.realise(p)
    count = len(L.search(p).sets)
    for least in range(1, count):
        try:
            settled = L.realise(p, examined_max=least)
            break
        except L.LadderError as err:
            assert f"{least} sets of counts checked in full without settling" in str(err)
    assert (settled.counts, settled.c) == (design.counts, design.c)
    with pytest.raises(L.LadderError, match=f"dB: {least - 1} sets of counts checked in full without settling"):
        L.realise(p, examined_max=least - 1)


def test_search_just_past_the_window_bound_fails():
    p = L.prototype(4, 1.0)
    window = L.search(p).window
    assert L.search(p, window_max=window).window == window
    with pytest.raises(L.LadderError, match=f"{window} sets in the load-ratio window, past the {window - 1} "):
        L.search(p, window_max=window - 1)
    with pytest.raises(L.LadderError, match="sets of half the rows, past the 100 a search holds"):
        L.search(p, window_max=100)


# COMPONENTS

def test_capacitors_scale_as_one_over_r0_and_fc(design_filter):
    other = L.Filter(design_filter.realisation, 2e6, 20e3)
    assert np.array(other.capacitors_f) * 4 == pytest.approx(design_filter.capacitors_f, rel=1e-12, abs=0)


def test_first_capacitor_by_hand(design_filter):
    # C1 = c_1 / (omega_edge R0), omega_edge = 2 pi 10 kHz / 1.0530
    c1 = design_filter.realisation.c[0] / (2 * math.pi * 10e3 / L.edge_ratio(4, 1.0) * 1e6)
    assert design_filter.capacitors_f[0] == pytest.approx(c1, rel=1e-12, abs=0)
    assert design_filter.capacitors_f[0] * 1e12 == pytest.approx(140.79, abs=0.01)


UNIT_UM = (30.0, 30.0)


def test_mim_plan_whole_units_and_one_fraction(design_filter):
    f = L.Filter(design_filter.realisation, 3e6, 10e3)
    plan = L.mim_plan(f, *UNIT_UM)
    for c, whole, fraction in zip(f.capacitors_f, plan.whole, plan.fraction_pf):
        assert 0 <= fraction < plan.unit_pf
        assert whole * plan.unit_pf + fraction == pytest.approx(c * 1e12, rel=1e-9)
    assert plan.units == 2 * sum(w + (f > 0) for w, f in zip(plan.whole, plan.fraction_pf))


def test_mim_plan_just_past_200_units_fails(design_filter):
    def units(r0_ohm):
        try:
            return L.mim_plan(L.Filter(design_filter.realisation, r0_ohm, 10e3), *UNIT_UM).units
        except L.LadderError:
            return None

    low, high = 1e6, 1e7                    # past the budget, inside it
    assert units(low) is None and units(high) is not None
    for _ in range(60):
        mid = math.sqrt(low * high)
        low, high = (low, mid) if units(mid) is not None else (mid, high)
    assert units(high) <= L.UNITS_MAX
    with pytest.raises(L.LadderError, match="past the 200"):
        L.mim_plan(L.Filter(design_filter.realisation, low, 10e3), *UNIT_UM)
