import copy
import math

import pytest

from designsizer.kit import design, tuning

S = tuning.settings(design.load())


def test_sweep_count_is_computed():
    assert S.count == 37
    assert tuning.sweep_count(0.0, 1.8, 0.05) == 37
    with pytest.raises(tuning.LegCharError, match="whole number"):
        tuning.sweep_count(0.0, 1.8, 0.07)


@pytest.mark.parametrize("start_v, stop_v, step_v", [
    (1.8, 1.8, 0.05),                       # no span
    (1.8, 0.0, 0.05),                       # falling
    (0.0, 1.8, 0.0),                        # no step
    (0.0, 1.8, -0.05),                      # negative step
    (0.0, math.inf, 0.05),
    (0.0, 1.8, math.nan),
])
def test_sweep_that_does_not_increase_raises(start_v, stop_v, step_v):
    with pytest.raises(tuning.LegCharError):
        tuning.sweep_count(start_v, stop_v, step_v)


def test_sweep_step_tolerance_edges():
    # 36 steps of 1 V: off by 0.9e-6 of a step is whole, by 1.1e-6 is not
    assert tuning.sweep_count(0.0, 36.0 + 0.9e-6, 1.0) == 37
    with pytest.raises(tuning.LegCharError, match="whole number"):
        tuning.sweep_count(0.0, 36.0 + 1.1e-6, 1.0)
    with pytest.raises(tuning.LegCharError, match="whole number"):
        tuning.sweep_count(0.0, 36.0 - 1.1e-6, 1.0)


def with_leg_char(**fields):
    data = copy.deepcopy(design.load())
    data["leg_char"].update(fields)
    return data


def test_dv_limit_edges():
    assert tuning.settings(with_leg_char(dv_mv=50.0)).dv_v == pytest.approx(0.05, rel=1e-12)
    for dv_mv in (50.01, 100.0, 0.0, -10.0):
        with pytest.raises(tuning.LegCharError, match="small-signal"):
            tuning.settings(with_leg_char(dv_mv=dv_mv))


@pytest.mark.parametrize("key, value", [
    ("dv_mv", "x"), ("dv_mv", True), ("dv_mv", math.nan), ("vctrl_step_v", "0.05"), ("vctrl_stop_v", [1.8]),
    ("ratio_lo_v", math.inf), ("hand_check_vctrl_v", None),
])
def test_settings_that_are_not_numbers_raise(key, value):
    with pytest.raises(tuning.LegCharError, match=key):
        tuning.settings(with_leg_char(**{key: value}))


def test_settings_that_are_missing_raise():
    data = with_leg_char()
    del data["leg_char"]["vctrl_step_v"]
    with pytest.raises(tuning.LegCharError, match="lacks \\[leg_char\\].vctrl_step_v"):
        tuning.settings(data)
    data = with_leg_char()
    del data["filter"]
    with pytest.raises(tuning.LegCharError, match="filter"):
        tuning.settings(data)
    data = with_leg_char()
    data["leg_char"] = 5
    with pytest.raises(tuning.LegCharError, match="leg_char"):
        tuning.settings(data)


def test_crossing_on_known_numbers():
    v = [0.6, 1.0, 1.1, 1.8]
    falling = [2e9, 4e6, 5e5, 4e5]
    # log interpolation: 1.0 + 0.1 * ln(4) / ln(8) = 1.0667 V
    assert tuning.crossing_v(v, falling) == pytest.approx(1.0 + 0.1 * 2 / 3, rel=1e-9)
    # rising, the other order: 1.0 + 0.1 * ln(2) / ln(8) = 1.0333 V
    assert tuning.crossing_v(v, [4e5, 5e5, 4e6, 2e9]) == pytest.approx(1.0 + 0.1 / 3, rel=1e-9)
    assert tuning.crossing_v(v, [2e9, 4e6, 2e6, 1.5e6]) is None
    with pytest.raises(tuning.LegCharError, match="2 times"):
        tuning.crossing_v(v, [2e6, 5e5, 4e6, 4e6])
