import copy
import dataclasses
import math
from types import SimpleNamespace

import pytest

from designsizer.kit import design, pdk
from designsizer.opamp import opamp
from designsizer.filter import ladder, synthesis

S = synthesis
DATA = design.load()


def _with(key, value, section="synthesis"):
    data = copy.deepcopy(DATA)
    if value is None:
        del data[section][key]
    else:
        data[section][key] = value
    return data


# SETTINGS

def test_design_settings():
    s = S.settings(DATA)
    assert (s.order, s.ripple_db, s.fc_hz) == (4, 1.0, 10e3)
    assert 0 < s.noise_margin < 0.5


@pytest.mark.parametrize("key, value, message", [
    ("order", None, "lacks \\[synthesis\\] order"),
    ("order", 4.0, "order = 4.0"),
    ("order", 8, "order = 8"),
    ("order", True, "order = True"),
    ("ripple_db", "1 dB", "ripple_db = '1 dB'"),
    ("ripple_db", 3.01, "ripple_db = 3.01"),
    ("ripple_db", math.nan, "ripple_db = nan"),
    ("r0_max_kohm", None, "lacks \\[synthesis\\] r0_max_kohm"),
    ("r0_max_kohm", 99.9, "r0_max_kohm = 99.9"),
    ("r0_max_kohm", 10001, "r0_max_kohm = 10001"),
    ("noise_margin", -0.01, "noise_margin = -0.01"),
    ("noise_margin", 0.51, "noise_margin = 0.51"),
    ("noise_margin", False, "noise_margin = False"),
])
def test_missing_or_garbled_field_fails(key, value, message):
    with pytest.raises(S.SynthesisError, match=message):
        S.settings(_with(key, value))


def test_missing_section_and_cutoff_fail():
    data = copy.deepcopy(DATA)
    del data["synthesis"]
    with pytest.raises(S.SynthesisError, match="lacks \\[synthesis\\]"):
        S.settings(data)
    with pytest.raises(S.SynthesisError, match="fc_khz = 12.5"):
        S.settings(_with("fc_khz", 12.5, "filter"))


def test_fields_at_their_range_ends_pass():
    for key, value in (("r0_max_kohm", 100), ("r0_max_kohm", 1e4), ("noise_margin", 0), ("ripple_db", 0.1)):
        S.settings(_with(key, value))


def test_unrealisable_design_fails_as_a_synthesis_error():
    s = S.settings(_with("ripple_db", 3.0))
    with pytest.raises(S.SynthesisError, match="no counts"):
        S.candidates(s)


@pytest.fixture(scope="module")
def synthesised():
    return S.synthesise(DATA)


@pytest.fixture(scope="module")
def design_filter(synthesised):
    return synthesised.filter


# CHOICE

def test_unit_level_is_the_least_bound_capped_and_rounded_down():
    assert S.unit_level({"a": 1.6789e6, "b": 2.5e6}, 2e6) == pytest.approx(1.67e6, rel=1e-12)
    assert S.unit_level({"b": 2.5e6, "a": 1.6789e6}, 2e6) == pytest.approx(1.67e6, rel=1e-12)
    assert S.unit_level({"a": 2.5e6, "b": 3e6}, 2e6) == pytest.approx(2e6, rel=1e-12)
    assert S.unit_level({"a": 1.67e6 - 1.0}, 2e6) == pytest.approx(1.66e6, rel=1e-12)
    assert S.unit_level({"a": 1.67e6}, 2e6) == pytest.approx(1.67e6, rel=1e-12)
    assert S.unit_level({"a": None, "b": 2e6}, 2e6) is None
    assert S.unit_level({"a": 5e3}, 2e6) is None
    assert S.unit_level({}, 2e6) is None


def _bounded(bounds_ohm, r0_max_ohm=2e6):
    r = _candidate(400.0, 40).realisation
    return S.Candidate(r, bounds_ohm, S.unit_level(bounds_ohm, r0_max_ohm), 400e-12)


def test_setting_corner_is_the_least_bound_in_both_orders():
    for bounds in ({"tt": 1.6789e6, "sf_hot": 2.5e6}, {"sf_hot": 2.5e6, "tt": 1.6789e6}):
        assert _bounded(bounds).setting == "tt"
    for bounds in ({"tt": 2.5e6, "sf_hot": 1.6789e6}, {"sf_hot": 1.6789e6, "tt": 2.5e6}):
        assert _bounded(bounds).setting == "sf_hot"
    # a tie goes to the first corner, and a bound above the cap sets nothing
    assert _bounded({"tt": 1.6e6, "sf_hot": 1.6e6}).setting == "tt"
    assert _bounded({"sf_hot": 1.6e6, "tt": 1.6e6}).setting == "sf_hot"
    assert _bounded({"tt": 2.5e6, "sf_hot": 3e6}).setting is None


def _candidate(capacitance_pf, units):
    r = ladder.Realisation(ladder.prototype(4, 1.0), tuple({-1: (units, 1)} for _ in range(4)), (1.0,) * 4)
    return S.Candidate(r, {"tt": 1e6}, 1e6, None if capacitance_pf is None else capacitance_pf * 1e-12)


def test_best_candidate_in_both_orders():
    small, large = _candidate(400.0, 40), _candidate(450.0, 30)
    assert S.best([small, large]) is small
    assert S.best([large, small]) is small
    fewer, more = _candidate(400.0, 30), _candidate(400.0, 40)
    assert S.best([more, fewer]) is fewer
    assert S.best([_candidate(None, 10), large]) is large
    with pytest.raises(S.SynthesisError, match="no realisation holds the noise limit"):
        S.best([_candidate(None, 10)])


def test_best_candidate_ties_in_both_orders():
    fewer, more = _candidate(400.0, 30), _candidate(400.0, 40)
    assert S.best([fewer, more]) is fewer
    assert S.best([more, fewer]) is fewer
    first, second = _candidate(400.0, 30), _candidate(400.0, 30)
    assert S.best([first, second]) is first
    assert S.best([second, first]) is second


def test_chosen_candidate_holds_the_limit_at_every_corner(synthesised):
    x = synthesised
    assert x.filter.r0_ohm == x.chosen.r0_ohm <= x.settings.r0_max_ohm
    for corner in x.corners.values():
        assert corner.noise(x.filter).total_uvrms <= x.limit_uvrms
    # a step of R0 more breaks the limit at the setting corner, or R0 is capped
    if x.chosen.setting is not None:
        up = ladder.Filter(x.filter.realisation, x.filter.r0_ohm + 2 * S.R0_STEP_OHM, x.settings.fc_hz)
        assert x.corners[x.chosen.setting].noise(up).total_uvrms > x.limit_uvrms
    for c in x.candidates:
        if c.capacitance_f is not None:
            assert c.capacitance_f >= x.chosen.capacitance_f


def test_noise_of_the_chosen_filter_against_the_hand_form(synthesised):
    """The graph's unit noise with op-amps left out against filterbench's closed form at tt."""
    import numpy as np
    from designsizer.filter import filterbench, graphnoise
    x = synthesised
    tt = x.corners["tt"]
    f_hz = tt.f_hz
    hand = filterbench.integrate_uvrms(f_hz, filterbench.hand_noise_psd(x.filter, f_hz, 27.0))
    quiet = graphnoise.Corner("tt", 27.0, 1.0, np.zeros_like(f_hz), tt.c_in_f, f_hz)
    assert quiet.noise(x.filter).total_uvrms == pytest.approx(hand, rel=1e-9)


# ORDERS 6 AND 7

@pytest.fixture(scope="module")
def windows():
    c = opamp.choices(DATA)
    return S.windows(c, opamp.read_sizes(c=c), opamp.read_spread())


@pytest.mark.parametrize("order", (6, 7))
def test_orders_6_and_7_at_1_db_hold_the_swing_check(order, windows):
    """The least capacitance at order 6 and 7 at 10 kHz: no node swings past the output's 0.3 V peak
    differential, so the least room of every corner is the output's, which step 2's windows hold."""
    f = ladder.Filter(ladder.realise(ladder.prototype(order, 1.0)), 1e6, 10e3)
    node_swings = S.swings(f)
    assert len(node_swings) == order
    assert max(node_swings) == pytest.approx(S.SWING_V, rel=1e-9)
    rows = S.swing_table(node_swings, windows)
    assert [row.corner for row in rows] == list(windows)
    for row in rows:
        assert not row.failed
        assert row.worst[1] == pytest.approx(windows[row.corner] - S.SWING_V, rel=1e-9, abs=1e-12)


def test_order_7_synthesis_stops_at_the_search_bound():
    with pytest.raises(S.SynthesisError, match=rf"order 7 at 1 dB: \d+ sets of counts pass the screen, past the "
                                               rf"{ladder.EXAMINED_MAX} "):
        S.candidates(S.settings(_with("order", 7)))


def test_noise_limit_is_the_row_less_the_margin():
    s = S.settings(DATA)
    row = pdk.spec_limit("noise", "max", S.SynthesisError)
    assert S.noise_limit_uvrms(s) == pytest.approx(row * (1 - s.noise_margin), rel=1e-12)


def test_ladder_peak_by_hand_and_the_realised_peak(design_filter):
    # a doubly terminated ladder passes at most the available power: |v_out/v_s| = sqrt(R_L/R_S)/2
    p = ladder.prototype(4, 1.0)
    assert S.ladder_peak_db(p) == pytest.approx(20 * math.log10(math.sqrt(p.r_load) / 2), abs=1e-3)
    assert S.ladder_peak_db(p) == pytest.approx(-10.27, abs=0.005)
    assert abs(S.realised_peak_db(design_filter)) <= ladder.GAIN_TOL_DB


# MIM UNIT

def test_filter_unit_is_the_least_area_that_holds_200_units(design_filter):
    side, plan = S.mim_unit(design_filter, DATA["mim"])
    assert plan.units <= S.MIM_UNITS_MAX
    assert S.MIM_UNIT_PF[0] <= plan.unit_pf <= S.MIM_UNIT_PF[1]
    assert side == plan.unit_w_um == plan.unit_l_um <= 30
    # the largest single device the kit draws is past the budget, so the unit stacks two
    with pytest.raises(ladder.LadderError, match="past the 200"):
        ladder.mim_plan(design_filter, 30, 30)
    assert plan.plates == 2
    # by hand: two devices of 2.0 fF/um2 over (side + 0.15 um) squared
    assert plan.unit_pf == pytest.approx(2 * 2.0 * (side + 0.15) ** 2 * 1e-3, rel=1e-9, abs=0)
    gap = DATA["mim"]["gap_um"]
    for plates in (1, 2):
        for other in range(1, 31):
            try:
                rival = ladder.mim_plan(design_filter, other, other, plates=plates)
            except ladder.LadderError:
                continue
            if S.MIM_UNIT_PF[0] <= rival.unit_pf <= S.MIM_UNIT_PF[1]:
                assert plan.area_um2(gap) <= rival.area_um2(gap) + 1e-3


def test_filter_unit_keeps_to_the_kit_side(design_filter, monkeypatch):
    monkeypatch.setattr(S.pdk, "mim_side_max_um", lambda device: 28.0)
    side, plan = S.mim_unit(design_filter, DATA["mim"])
    assert side <= 28


def test_filter_unit_keeps_to_the_lesser_side_of_the_stack(design_filter, monkeypatch):
    # the unit drawn at the kit's 30 um is 29 um, so a 28 um limit on either device bites
    assert S.mim_unit(design_filter, DATA["mim"])[0] == 29
    bottom, top = S.MIM_STACK
    for sides in ({bottom: 28.0, top: 30.0}, {bottom: 30.0, top: 28.0}):
        monkeypatch.setattr(S.pdk, "mim_side_max_um", lambda device, sides=sides: sides[device])
        assert S.mim_unit(design_filter, DATA["mim"])[0] == 28


def test_no_unit_holds_a_filter_too_large(design_filter):
    big = ladder.Filter(design_filter.realisation, design_filter.r0_ohm / 10, design_filter.fc_hz)
    with pytest.raises(S.SynthesisError, match="no MiM unit of 1 to 4 pF and at most 30 um"):
        S.mim_unit(big, DATA["mim"])


@pytest.mark.parametrize("key, value, message", [
    ("gap_um", None, "lacks \\[mim\\] gap_um"),
    ("gap_um", "2", "gap_um = '2'"),
    ("gap_um", -1.0, "gap_um = -1.0"),
])
def test_filter_unit_refuses_a_garbled_mim_field(design_filter, key, value, message):
    mim = dict(DATA["mim"])
    if value is None:
        del mim[key]
    else:
        mim[key] = value
    with pytest.raises(S.SynthesisError, match=message):
        S.mim_unit(design_filter, mim)


def _plan(side_um, units):
    return ladder.MimPlan(1.0, (units // 2,), (0.0,), side_um, side_um)


def test_least_area_in_both_orders():
    small, large = _plan(10, 100), _plan(11, 100)
    assert S.least_area([small, large], 2.0) is small
    assert S.least_area([large, small], 2.0) is small
    # equal areas, 100 units at a 14 um pitch and 64 at 17.5 um: the plan of fewer units
    many, few = _plan(12, 100), _plan(15.5, 64)
    assert many.area_um2(2.0) == few.area_um2(2.0) == 19600
    assert S.least_area([many, few], 2.0) is few
    assert S.least_area([few, many], 2.0) is few
    with pytest.raises(S.SynthesisError, match="no MiM plan"):
        S.least_area([], 2.0)


def test_mim_plan_stacks_one_or_two_devices(design_filter):
    small = ladder.Filter(design_filter.realisation, 2 * design_filter.r0_ohm, design_filter.fc_hz)
    one = ladder.mim_plan(small, 24, 24)
    two = ladder.mim_plan(small, 24, 24, plates=2)
    assert two.unit_pf == pytest.approx(2 * one.unit_pf, rel=1e-12, abs=0)
    assert two.area_um2(2.0) < one.area_um2(2.0)
    with pytest.raises(ladder.LadderError, match="stacks 1 or 2 devices, not 3"):
        ladder.mim_plan(small, 24, 24, plates=3)


# RECORD

def test_record_reads_back_the_same_filter(tmp_path, design_filter):
    path = S.write_filter(design_filter, tmp_path / "filter.toml")
    back = S.read_filter(path)
    assert back.realisation.counts == design_filter.realisation.counts
    assert back.realisation.c == design_filter.realisation.c
    assert (back.r0_ohm, back.fc_hz) == (design_filter.r0_ohm, design_filter.fc_hz)


def test_committed_record_is_current():
    assert S.filter_current(), "designs/filter/filter.toml is stale: run make size"


@pytest.mark.parametrize("old, new, message", [
    ("order = 4", "order = 5", "order 5 with 4 integrators"),
    ("r0_ohm = ", "r0_ohm = -", "r0_ohm = -"),
    ('source = "y2"', 'source = "y9"', "garbled source"),
    ("sign = -1", "sign = 2", "garbled source"),
    ("units = 4", "units = 0", "garbled source"),
    ("[filter]", "[filters]", "unknown key filters"),
    ("c = ", "cap = ", "unknown key cap"),
    ("fc_hz = ", "fc_hz = 'x' #", "fc_hz = 'x'"),
    ("ripple_db = 1.0", "ripple_db = 5.0", "ripple 5.0"),
    ("fc_hz = 10000.0", "fc_hz = 12000.1", "fc_hz = 12000.1"),
    ("capacitor_pf = 63.2272", "capacitor_pf = 126.4544", "capacitor_pf = 126.4544"),
    ("capacitor_pf = 63.2272", 'capacitor_pf = "63"', "capacitor_pf = '63'"),
    ('sources = [{ source = "in"', 'sources = 5 #', "no list of sources"),
    ('{ source = "y1", units = 3, sign = -1 }', '{ source = "in", units = 3, sign = -1 }', "source in twice"),
])
def test_garbled_record_fails(tmp_path, design_filter, old, new, message):
    text = S.filter_text(design_filter)
    assert old in text
    path = tmp_path / "filter.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(S.SynthesisError, match=message):
        S.read_filter(path)


def test_missing_or_unparsed_record_fails(tmp_path):
    with pytest.raises(S.SynthesisError, match="missing|not found|No such"):
        S.read_filter(tmp_path / "none.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[filter\norder = 4\n")
    with pytest.raises(S.SynthesisError):
        S.read_filter(path)
    path.write_text("[filter]\norder = 4\nripple_db = 1.0\nfc_hz = 1e4\nr0_ohm = 1e6\n")
    with pytest.raises(S.SynthesisError, match="lacks"):
        S.read_filter(path)


# NODE SWINGS


def test_output_swings_the_full_swing_and_no_node_more(design_filter):
    swings = S.swings(design_filter)
    assert swings[-1] == pytest.approx(S.SWING_V, rel=1e-9)
    assert max(swings) <= S.SWING_V * (1 + 1e-9)


def test_swings_against_a_dense_second_computation(design_filter):
    import numpy as np
    f_hz = np.linspace(10.0, 100e3, 40001)
    x = np.abs(design_filter.state_responses(f_hz))
    dense = np.max(x, axis=1) / np.max(np.abs(design_filter.response(f_hz))) * S.SWING_V
    assert S.swings(design_filter) == pytest.approx(tuple(dense), rel=2e-3)


def test_row_just_past_its_window_fails():
    swings = (0.10, 0.14, 0.12)
    assert not S.SwingRow("x", 0.14 + 1e-6, swings).failed
    assert not S.SwingRow("x", 0.14, swings).failed
    row = S.SwingRow("x", 0.14 - 1e-6, swings)
    assert row.failed and row.worst[0] == 1


def test_worst_node_in_both_orders():
    assert S.SwingRow("x", 0.2, (0.10, 0.15)).worst == (1, pytest.approx(0.05, rel=1e-9))
    assert S.SwingRow("x", 0.2, (0.15, 0.10)).worst == (0, pytest.approx(0.05, rel=1e-9))
    assert S.SwingRow("x", 0.2, (0.15, 0.15)).worst[0] == 0


def test_least_room_corner_in_both_orders():
    swings = (0.1, 0.15)
    for windows in ({"a": 0.16, "b": 0.18}, {"b": 0.18, "a": 0.16}):
        assert S.least_room(S.swing_table(swings, windows)).corner == "a"


def test_least_room_tie_goes_to_the_first():
    swings = (0.1, 0.15)
    assert S.least_room(S.swing_table(swings, {"a": 0.17, "b": 0.17})).corner == "a"
    assert S.least_room(S.swing_table(swings, {"b": 0.17, "a": 0.17})).corner == "b"


def test_non_finite_window_or_swing_fails():
    with pytest.raises(S.SynthesisError, match="not finite \\(b\\)"):
        S.swing_table((0.1,), {"a": 0.2, "b": math.nan})
    with pytest.raises(S.SynthesisError, match="a swing"):
        S.swing_table((math.inf,), {"a": 0.2})
    with pytest.raises(S.SynthesisError, match="no corners"):
        S.least_room([])


def test_windows_cover_every_corner():
    c = opamp.choices(DATA)
    spread = opamp.read_spread()
    found = S.windows(c, opamp.read_sizes(c=c), spread)
    assert list(found) == opamp.corner_names(spread)
    assert all(0.1 < v < 0.3 for v in found.values())


def test_windows_take_the_lesser_output_margin_in_both_orders(monkeypatch):
    c = opamp.choices(DATA)
    spread = opamp.read_spread()
    names = opamp.corner_names(spread)
    lesser = {name: 0.05 + 0.01 * i for i, name in enumerate(names)}
    monkeypatch.setattr(S.opamp, "operating_point", lambda c, sizes, name, spread: name)
    for m5_first in (True, False):
        def margins(name, vcm_v, excursion_v):
            assert (vcm_v, excursion_v) == (0.4, c.cm_excursion_mv / 1e3)
            low, high = lesser[name], lesser[name] + 0.03
            m5, m7 = (low, high) if (names.index(name) % 2 == 0) == m5_first else (high, low)
            # a lesser margin of another device does not narrow the output's window
            return {"M0 tail": 0.001, "M5 output": m5, "M7 output source": m7}
        monkeypatch.setattr(S.opamp, "margins", margins)
        found = S.windows(c, SimpleNamespace(vcm_v=0.4), spread)
        assert list(found) == names
        for name in names:
            assert found[name] == pytest.approx(S.SWING_V + lesser[name] - c.margin_mv / 1e3, abs=1e-12)


# PAPER

def test_plain_prototype_capacitor_by_hand():
    # C1 = g1 / (omega_edge R) with the 138 kHz cutoff on the ripple edge's scale
    g1 = ladder.g_values(4, 1.0)[0]
    c1_pf = g1 / (2 * math.pi * 138e3 / ladder.edge_ratio(4, 1.0) * 100e3) * 1e12
    rows = S.paper_beside_ours(S.read_filter())
    assert [r[0] for r in rows] == ["C1", "C2", "C3", "C4"]
    assert rows[0][2] == pytest.approx(c1_pf, rel=1e-9)
    assert rows[0][1] == S.PAPER_C_PF[0]


def test_ours_at_the_paper_point_scale_from_the_design(design_filter):
    rows = S.paper_beside_ours(design_filter)
    scale = (10e3 * design_filter.r0_ohm) / (138e3 * 100e3)
    for (_, _, _, ours), c in zip(rows, design_filter.capacitors_f):
        assert ours == pytest.approx(c * 1e12 * scale, rel=1e-9)


# REPORT

def test_report_of_the_design_passes():
    text, failed, _ = S.report(DATA)
    assert not failed
    assert "g5 a load conductance, R_L = 0.3760 R_S" in text
    assert "fc over the ripple edge: 1.0530" in text
    assert text.count(" window ") == len(opamp.corner_names(opamp.read_spread()))
    assert "least room of all: " in text


def _spent(c, units, capacitance_pf):
    """A candidate whose capacitors sum to c at R0 = 1 MOhm, its units spread over four rows."""
    r = ladder.Realisation(ladder.prototype(4, 1.0), tuple({-1: (units // 4, 1)} for _ in range(4)), (c / 4,) * 4)
    return S.Candidate(r, {"tt": 1e6}, 1e6, capacitance_pf * 1e-12)


def test_report_names_the_least_capacitance_at_equal_r0_in_both_orders(synthesised, monkeypatch):
    least, tied_more, other = _spent(3.2, 32, 450.0), _spent(3.2, 40, 470.0), _spent(3.6, 32, 420.0)
    for candidates in ([least, tied_more, other], [other, tied_more, least]):
        monkeypatch.setattr(S, "synthesise", lambda data, c=candidates: dataclasses.replace(synthesised, candidates=c))
        text, _, _ = S.report(DATA)
        assert "least capacitance at equal R0 needs 450.0 pF at its own bound, R0 1000 kOhm, 32 units a side" in text
