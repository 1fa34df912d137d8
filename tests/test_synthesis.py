import copy
import math

import pytest

from designsizer import design, ladder, opamp, synthesis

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
    ("order", None, "order = None"),
    ("order", 4.0, "order = 4.0"),
    ("order", 8, "order = 8"),
    ("order", True, "order = True"),
    ("ripple_db", "1 dB", "ripple_db = '1 dB'"),
    ("ripple_db", 3.01, "ripple_db = 3.01"),
    ("ripple_db", math.nan, "ripple_db = nan"),
    ("r0_kohm", None, "r0_kohm = None"),
    ("r0_kohm", 9.99, "r0_kohm = 9.99"),
    ("r0_kohm", 10001, "r0_kohm = 10001"),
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
    for key, value in (("r0_kohm", 10), ("r0_kohm", 1e4), ("noise_margin", 0), ("ripple_db", 0.1)):
        S.settings(_with(key, value))


def test_unrealisable_design_fails_as_a_synthesis_error():
    s = S.settings(_with("ripple_db", 3.0))
    with pytest.raises(S.SynthesisError, match="no counts"):
        S.build(s)


# NODE SWINGS

@pytest.fixture(scope="module")
def design_filter():
    return S.build(S.settings(DATA))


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
    assert S.SwingRow("x", 0.2, (0.10, 0.15)).worst == (1, pytest.approx(0.05))
    assert S.SwingRow("x", 0.2, (0.15, 0.10)).worst == (0, pytest.approx(0.05))
    assert S.SwingRow("x", 0.2, (0.15, 0.15)).worst[0] == 0


def test_least_room_corner_in_both_orders():
    swings = (0.1, 0.15)
    for windows in ({"a": 0.16, "b": 0.18}, {"b": 0.18, "a": 0.16}):
        assert S.least_room(S.swing_table(swings, windows)).corner == "a"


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


# PAPER

def test_plain_prototype_capacitor_by_hand():
    # C1 = g1 / (omega_edge R) with the 138 kHz cutoff on the ripple edge's scale
    g1 = ladder.g_values(4, 1.0)[0]
    c1_pf = g1 / (2 * math.pi * 138e3 / ladder.edge_ratio(4, 1.0) * 100e3) * 1e12
    rows = S.paper_beside_ours(S.settings(DATA))
    assert [r[0] for r in rows] == ["C1", "C2", "C3", "C4"]
    assert rows[0][2] == pytest.approx(c1_pf, rel=1e-9)
    assert rows[0][1] == S.PAPER_C_PF[0]


def test_ours_at_the_paper_point_scale_from_the_design(design_filter):
    rows = S.paper_beside_ours(S.settings(DATA))
    scale = (10e3 * 1e6) / (138e3 * 100e3)
    for (_, _, _, ours), c in zip(rows, design_filter.capacitors_f):
        assert ours == pytest.approx(c * 1e12 * scale, rel=1e-9)


# REPORT

def test_report_of_the_design_passes():
    text, failed = S.report(DATA)
    assert not failed
    assert "g5 a load conductance, R_L = 0.3760 R_S" in text
    assert "fc over the ripple edge: 1.0530" in text
    assert text.count(" window ") == len(opamp.corner_names(opamp.read_spread()))
    assert "least room of all: " in text
