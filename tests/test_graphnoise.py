import math

import numpy as np
import pytest

from designsizer.kit import design, pdk
from designsizer.opamp import opamp
from designsizer.filter import filterbench, graphnoise, ladder, synthesis

G = graphnoise
FILTER = synthesis.read_filter()
KT4_TT = 4 * 1.380649e-23 * 300.15


# THE GRAPH

def test_lossy_integrator_against_the_closed_form():
    """Integrator of 3 input units and 2 loss units a side: the node sees G = 2/R0 towards the state, so
    a current reaches the output through 1/(G + jwC). Each side's 5 units give i_n^2 each, and the
    differential current twice one side's. The op-amp's e_n enters as e_n (5/R0 + jw(C + c_in))."""
    r0, c, c_in = 1e6, 100e-12, 2e-12
    counts = ({-1: (3, 1), 0: (2, -1)},)
    f = np.logspace(0, 5, 41)
    w = 2 * math.pi * f
    h = G.node_transfers(counts, (c,), r0, f)
    assert h.shape == (1, len(f))
    assert np.max(np.abs(h[0] * (2 / r0 + 1j * w * c) - 1)) < 1e-9

    i2, mos2, en2 = 3e-27, 1e-27, 4e-16
    g = G.graph_noise(counts, (c,), r0, f, i2, mos2, np.full(len(f), en2), c_in)
    hand = 2 * 5 / ((2 / r0) ** 2 + (w * c) ** 2)
    assert np.max(np.abs(g.poly_v2hz / (hand * i2) - 1)) < 1e-9
    assert np.max(np.abs(g.mos_v2hz / (hand * mos2) - 1)) < 1e-9
    opamp_hand = en2 * ((5 / r0) ** 2 + (w * (c + c_in)) ** 2) / ((2 / r0) ** 2 + (w * c) ** 2)
    assert np.max(np.abs(g.opamp_v2hz[0] / opamp_hand - 1)) < 1e-9

    # at DC the op-amp sees the noise gain 1 + 3/2
    dc = G.graph_noise(counts, (c,), r0, np.array([1e-6]), 0.0, 0.0, en2, c_in)
    assert dc.opamp_v2hz[0, 0] == pytest.approx(en2 * 2.5 ** 2, rel=1e-9, abs=0)


def test_two_integrators_feed_forward_only():
    """y1 feeds y2 through 4 units and nothing returns: a current into node 1 reaches the output through
    both stages, one into node 2 through the second alone. A transposed solve would swap them."""
    r0, c1, c2 = 1e6, 50e-12, 80e-12
    counts = ({-1: (1, 1), 0: (1, -1)}, {0: (4, 1), 1: (3, -1)})
    f = np.array([10.0, 1e3, 3e3, 1e4])
    w = 2 * math.pi * f
    stage1 = 1 / (1 / r0 + 1j * w * c1)
    stage2 = 1 / (3 / r0 + 1j * w * c2)
    h = G.node_transfers(counts, (c1, c2), r0, f)
    assert np.max(np.abs(h[0] / (stage1 * (4 / r0) * stage2) - 1)) < 1e-9
    assert np.max(np.abs(h[1] / stage2 - 1)) < 1e-9
    assert G.units_at(counts) == [2, 7]


def test_design_filter_with_ideal_units_against_filterbench_hand():
    """Ideal units of 4kT/R0 at tt and no other source: the graph must equal filterbench's closed form,
    written apart from it, and the noise power must scale as R0 with C as 1/R0."""
    f_hz = G.grid()
    found = {}
    for r0 in (1e6, 2.2e6):
        f = G.at_r0(FILTER, r0)
        g = G.graph_noise(f.realisation.counts, f.capacitors_f, r0, f_hz, KT4_TT / r0, 0.0, 0.0, 0.0)
        hand = filterbench.hand_noise_psd(f, f_hz, 27.0)
        assert np.max(np.abs(g.poly_v2hz / hand - 1)) < 1e-9
        assert g.mos_uvrms == 0 and g.opamps_uvrms == 0
        found[r0] = g.units_uvrms
    assert found[2.2e6] / found[1e6] == pytest.approx(math.sqrt(2.2), rel=1e-6)


def test_graph_refuses_bad_inputs():
    counts = ({-1: (1, 1), 0: (1, -1)},)
    with pytest.raises(G.GraphNoiseError, match="capacitors"):
        G.node_transfers(counts, (1e-12, 2e-12), 1e6, [1e3])
    with pytest.raises(G.GraphNoiseError, match="source 3"):
        G.node_transfers(({3: (1, 1)},), (1e-12,), 1e6, [1e3])
    with pytest.raises(G.GraphNoiseError, match="sign 2"):
        G.node_transfers(({0: (1, 2)},), (1e-12,), 1e6, [1e3])
    with pytest.raises(G.GraphNoiseError, match="0 units"):
        G.node_transfers(({0: (0, 1)},), (1e-12,), 1e6, [1e3])
    for poly, mos, amp in ((-1e-27, 0.0, 0.0), (0.0, math.nan, 0.0), (0.0, 0.0, -1e-18)):
        with pytest.raises(G.GraphNoiseError, match="negative or not finite"):
            G.graph_noise(counts, (1e-12,), 1e6, [1e3], poly, mos, amp, 0.0)


def test_integral_that_is_not_a_number_fails():
    with pytest.raises(G.GraphNoiseError, match="not a finite number"):
        G.GraphNoise.uvrms(np.array([1.0, 2.0]), np.array([1e-12, math.inf]))


# CORNERS

def test_thermal_unit_by_hand():
    """4kT/R: 1.6576e-26 A^2/Hz for 1 MOhm at 27 C, 1.9779e-26 at 85 C."""
    assert G.thermal_a2hz(27.0, 1e6) == pytest.approx(1.6576e-26, rel=1e-4, abs=0)
    assert G.thermal_a2hz(85.0, 1e6) == pytest.approx(1.9779e-26, rel=1e-4, abs=0)
    assert G.thermal_a2hz(27.0, 2e6) == pytest.approx(0.8288e-26, rel=1e-4, abs=0)
    for r in (0.0, -1e6, math.nan, math.inf):
        with pytest.raises(G.GraphNoiseError, match="not positive"):
            G.thermal_a2hz(27.0, r)


def quiet_corner(cap_factor, temp_c=27.0, opamp_v2hz=4e-16):
    """Op-amps of 20 nV/rtHz."""
    f_hz = G.grid()
    return G.Corner("tt", temp_c, cap_factor, np.full(len(f_hz), opamp_v2hz), 2e-12, f_hz)


def test_corner_cap_factor_scales_units_noise_as_kt_over_c():
    """A corner of MiM 0.8 times nominal tunes its units to R0/0.8, so every unit's noise power rises by
    1/0.8 while the op-amps' hardly moves."""
    nominal, low = quiet_corner(1.0).noise(FILTER), quiet_corner(0.8).noise(FILTER)
    assert low.units_uvrms ** 2 / nominal.units_uvrms ** 2 == pytest.approx(1 / 0.8, rel=1e-9)
    assert low.opamps_uvrms == pytest.approx(nominal.opamps_uvrms, rel=0.01)
    hand = filterbench.integrate_uvrms(G.grid(), filterbench.hand_noise_psd(FILTER, G.grid(), 27.0))
    assert nominal.units_uvrms == pytest.approx(hand, rel=1e-9)
    assert nominal.mos_uvrms == 0


def test_corner_hands_the_unit_its_own_resistance():
    """A measured unit is asked for its PSDs at R0/cap_factor on the corner's grid. A unit giving 4kT/R
    all as MOS must match the default, column for column swapped."""
    corner = quiet_corner(0.8, temp_c=85.0)
    asked = []

    def unit(r_ohm, f_hz):
        asked.append((r_ohm, len(f_hz)))
        return 0.0, np.full(len(f_hz), G.thermal_a2hz(85.0, r_ohm))

    measured, default = corner.noise(FILTER, unit), corner.noise(FILTER)
    assert asked == [(FILTER.r0_ohm / 0.8, len(G.grid()))]
    assert measured.mos_uvrms == pytest.approx(default.poly_uvrms, rel=1e-12)
    assert measured.poly_uvrms == 0 and default.mos_uvrms == 0
    assert measured.total_uvrms == pytest.approx(default.total_uvrms, rel=1e-12)


def test_cap_factor_follows_the_corner_level():
    mim = design.load()["mim"]
    low = G.cap_factor(pdk.Corner("low", "ff", 1.8, 27, "low", "low"), mim)
    high = G.cap_factor(pdk.Corner("high", "ss", 1.8, 27, "high", "high"), mim)
    assert G.cap_factor(pdk.Corner("nom", "tt", 1.8, 27), mim) == 1.0
    assert 0.85 < low < 0.9 and 1.1 < high < 1.15


def test_opamp_psd_against_step_2_noise_parts():
    """The op-amp's PSD summed here, integrated over the band, against step 2's own group figures."""
    data = design.load()
    c = opamp.choices(data)
    sizes, spread = opamp.read_sizes(c=c), opamp.read_spread()
    psd = G.opamp_psd(c, sizes, spread, "tt", G.grid())
    op = opamp.operating_point(c, sizes, "tt", spread)
    parts = opamp.noise_parts(op, opamp.model(c, sizes, op))
    total = math.sqrt(sum(x ** 2 for x in parts.values()))
    assert G.GraphNoise.uvrms(G.grid(), psd) == pytest.approx(total, rel=1e-3)


# THE UNIT LEVEL

def root_law(r_ohm):
    return 30 * math.sqrt(r_ohm / 1e6)


def test_largest_r0_converges_to_the_analytic_answer():
    assert G.largest_r0(root_law, 44.0) == pytest.approx((44 / 30) ** 2 * 1e6, rel=1e-8)
    assert G.largest_r0(root_law, 51.0) == pytest.approx((51 / 30) ** 2 * 1e6, rel=1e-8)


def test_largest_r0_at_the_bounds():
    low, high = G.R0_BOUNDS_OHM
    at_low = root_law(low)
    assert G.largest_r0(root_law, at_low * (1 + 1e-6)) == pytest.approx(low, rel=1e-5)
    assert G.largest_r0(root_law, at_low * (1 - 1e-6)) is None
    assert G.largest_r0(root_law, root_law(high)) == high
    assert G.largest_r0(root_law, root_law(high) * (1 - 1e-6)) == pytest.approx(high, rel=1e-5)
    assert G.largest_r0(root_law, root_law(high) * (1 - 1e-6)) < high


def test_largest_r0_refuses_a_noise_that_is_not_a_number():
    with pytest.raises(G.GraphNoiseError, match="nan"):
        G.largest_r0(lambda r: math.nan, 50.0)


def test_bound_holds_the_limit_and_a_step_more_does_not():
    """Each corner's bound: the noise at it holds the limit and 0.1 % more R0 breaks it. A unit of twice
    4kT/R lowers the bound. The hot corner's bound is the lower, in either order of the corners."""
    cold, hot = quiet_corner(1.0), quiet_corner(1.0, temp_c=85.0)
    for corners in ({"tt": cold, "hot": hot}, {"hot": hot, "tt": cold}):
        found = G.bound(FILTER, corners, 45.0)
        assert list(found) == list(corners)
        for name, k in corners.items():
            assert k.noise(G.at_r0(FILTER, found[name])).total_uvrms <= 45.0
            assert k.noise(G.at_r0(FILTER, found[name] * 1.001)).total_uvrms > 45.0
        assert G.least(found)[0] == "hot"

    def doubled(r_ohm, f_hz):
        return 2 * G.thermal_a2hz(27.0, r_ohm), 0.0

    assert G.bound(FILTER, {"tt": cold}, 45.0, doubled)["tt"] < 0.6 * G.bound(FILTER, {"tt": cold}, 45.0)["tt"]


def test_power_terms_against_the_graph():
    """The quadratic in the unit resistance against the graph solved at each unit level, for corners of
    unequal temperature, MiM level and op-amp noise."""
    for k in (quiet_corner(1.0), quiet_corner(0.8, temp_c=85.0), quiet_corner(1.15, temp_c=-40.0, opamp_v2hz=9e-16)):
        a0, a1, a2 = G.power_terms(FILTER, k)
        for r0 in (2e5, FILTER.r0_ohm, 7e6):
            x = r0 / k.cap_factor
            direct = k.noise(G.at_r0(FILTER, r0)).total_uvrms
            assert math.sqrt(a0 + a1 * x + a2 * x * x) * 1e6 == pytest.approx(direct, rel=1e-12)
            assert min(a0, a1, a2) > 0


def test_thermal_bound_against_the_bisection_on_the_graph():
    """The same bounds as bound() in either order of the corners, one on a grid of its own, and None
    where even the least R0 misses the limit."""
    cold, hot = quiet_corner(1.0), quiet_corner(0.9, temp_c=85.0)
    f_hz = G.grid(401)
    coarse = G.Corner("coarse", 27.0, 1.0, np.full(len(f_hz), 4e-16), 2e-12, f_hz)
    for corners in ({"tt": cold, "hot": hot, "coarse": coarse}, {"coarse": coarse, "hot": hot, "tt": cold}):
        direct, fast = G.bound(FILTER, corners, 45.0), G.thermal_bound(FILTER, corners, 45.0)
        assert list(fast) == list(corners)
        for name in corners:
            assert fast[name] == pytest.approx(direct[name], rel=1e-12)
    assert fast["coarse"] != fast["tt"]
    assert G.thermal_bound(FILTER, {"tt": cold}, 1.0) == {"tt": None}


@pytest.mark.parametrize("psd", [math.nan, math.inf, -1e-16])
def test_power_terms_refuse_a_bad_opamp_noise(psd):
    f_hz = G.grid()
    corner = G.Corner("tt", 27.0, 1.0, np.full(len(f_hz), psd), 2e-12, f_hz)
    with pytest.raises(G.GraphNoiseError, match="op-amp noise is negative or not finite"):
        G.power_terms(FILTER, corner)
    with pytest.raises(G.GraphNoiseError, match="op-amp noise is negative or not finite"):
        G.thermal_bound(FILTER, {"tt": corner}, 45.0)


def test_thermal_bound_refuses_a_garbled_realisation():
    r = FILTER.realisation
    counts = tuple(dict(row) for row in r.counts)
    counts[1][0] = (0, 1)
    bad = ladder.Filter(ladder.Realisation(r.prototype, counts, r.c), FILTER.r0_ohm, FILTER.fc_hz)
    with pytest.raises(G.GraphNoiseError, match="integrator 2"):
        G.thermal_bound(bad, {"tt": quiet_corner(1.0)}, 45.0)


def test_least_in_both_orders():
    assert G.least({"tt": 1.2e6, "sf_hot": 0.9e6}) == ("sf_hot", 0.9e6)
    assert G.least({"sf_hot": 0.9e6, "tt": 1.2e6}) == ("sf_hot", 0.9e6)
    assert G.least({"tt": 1e6, "sf_hot": 1e6}) == ("tt", 1e6)


def test_least_tie_goes_to_the_first_in_both_orders():
    assert G.least({"tt": 1e6, "sf_hot": 1e6}) == ("tt", 1e6)
    assert G.least({"sf_hot": 1e6, "tt": 1e6}) == ("sf_hot", 1e6)


@pytest.mark.parametrize("value", [0, -1e6, math.nan, math.inf, True, None, "1e6"])
def test_least_refuses_a_value_that_is_not_a_positive_number(value):
    with pytest.raises(G.GraphNoiseError, match="tt"):
        G.least({"sf_hot": 1e6, "tt": value})


def test_least_of_nothing_fails():
    with pytest.raises(G.GraphNoiseError, match="no corners"):
        G.least({})


# INPUTS

def limits_file(tmp_path, rows):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "sky130"\n' + "".join(f'\n[[spec]]\nname = "{name}"\n{extra}\n' for name, extra in rows))
    return path


def test_spec_limit_of_the_project():
    assert G.spec_limit_uvrms() == 60.0


@pytest.mark.parametrize("rows, message", [
    ([("thd", "max = -60")], "holds 0"),
    ([("noise", "max = 60"), ("noise", "max = 50")], "holds 2"),
    ([("noise", 'max = "sixty"')], "noise max = 'sixty' is not a number"),
    ([("noise", "max = -60")], "not a positive number"),
    ([("noise", "max = 0")], "not a positive number"),
    ([("noise", "max = true")], "noise max = True is not a number"),
    ([("noise", "max = inf")], "noise max = inf is not a number"),
    ([("noise", "min = 10")], "holds 1 noise rows, not one with a max"),
])
def test_spec_limit_refuses_a_bad_file(tmp_path, rows, message):
    with pytest.raises(G.GraphNoiseError, match=message):
        G.spec_limit_uvrms(limits_file(tmp_path, rows))


def test_spec_limit_of_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(G.GraphNoiseError, match="missing"):
        G.spec_limit_uvrms(tmp_path / "none.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\nname = noise\n")
    with pytest.raises(G.GraphNoiseError, match="garbled"):
        G.spec_limit_uvrms(path)
