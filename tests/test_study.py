"""Tests of designsizer/study.py: the THD post-processing, the pickers, the setting search, the study
input, and two short ngspice runs of the pair bench with kit-free legs of known distortion."""

import math

import numpy as np
import pytest

from designsizer import design, schematic, spice, study

P, N = 8, 2048  # periods and samples of a coherent window


def tone(levels_db: dict[int, float], periods: int = P, n: int = N, amp: float = 1e-6, cycles=None):
    """A sampled fundamental with harmonics h at levels_db[h] dB against it, random phases (seed 1)."""
    rng = np.random.default_rng(1)
    x = np.arange(n) / n
    c = periods if cycles is None else cycles
    y = amp * np.sin(2 * np.pi * c * x)
    for h, db in levels_db.items():
        y += amp * 10 ** (db / 20) * np.sin(2 * np.pi * h * c * x + rng.uniform(0, 2 * np.pi))
    return y


def test_thd_of_known_harmonics_matches_the_hand_sum():
    sp = study.spectrum(tone({2: -60.0, 3: -40.0}), P)
    hand = 10 * math.log10(10 ** (-60 / 10) + 10 ** (-40 / 10))  # -39.9957 dB
    assert abs(sp.thd_db - hand) < 0.1
    assert sp.hd_db[2] == pytest.approx(-60.0, abs=0.01)
    assert sp.hd_db[3] == pytest.approx(-40.0, abs=0.01)
    assert sp.fundamental == pytest.approx(1e-6, rel=1e-9)
    assert sp.hd_db[5] < -200


def test_harmonics_past_nine_are_not_counted():
    sp = study.spectrum(tone({3: -50.0, 11: -30.0}), P)
    assert sp.thd_db == pytest.approx(-50.0, abs=0.01)


def test_the_specifications_limit_just_past_and_just_inside():
    limit = study.thd_limit_db()
    assert limit == -60.0
    past = study.spectrum(tone({3: -59.95}), P)
    inside = study.spectrum(tone({3: -60.05}), P)
    assert not study.judge_thd(past.thd_db, limit)
    assert study.judge_thd(inside.thd_db, limit)
    with pytest.raises(study.StudyError):
        study.judge_thd(float("nan"), limit)


@pytest.mark.parametrize("bad", [
    tone({3: -50.0}, cycles=8.5),           # 8.5 cycles in a window read as 8: not coherent
    tone({3: -50.0}, cycles=8.02),          # slightly off: leakage above the residual bound
    np.zeros(N),                            # no fundamental
    tone({3: -50.0}, periods=24),           # the power sits at another bin
    np.full(N, np.nan),                     # garbled
    ["1.0", "x"] * (N // 2),                # garbled text
    [],                                     # empty
    np.ones((2, N)),                        # not one row
])
def test_non_coherent_garbled_or_empty_input_raises(bad):
    with pytest.raises(study.StudyError):
        study.spectrum(bad, P)


def test_too_few_samples_raises():
    study.spectrum(tone({3: -50.0}, n=2 * 9 * P + 2), P)
    with pytest.raises(study.StudyError, match="cannot resolve"):
        study.spectrum(tone({3: -50.0}, n=2 * 9 * P), P)
    with pytest.raises(study.StudyError, match="whole number"):
        study.spectrum(tone({3: -50.0}), 8.0)


def test_coherent_window_checks_span_and_step():
    f0 = 2000.0
    t = 2e-3 + np.arange(N + 1) / (f0 * 256)
    y = np.sin(2 * np.pi * f0 * t)
    assert study.coherent_window(t, y, f0, P).size == N
    with pytest.raises(study.StudyError, match="spans"):
        study.coherent_window(t[:-1], y[:-1], f0, P)
    uneven = t.copy()
    uneven[5] += 1e-7
    with pytest.raises(study.StudyError, match="not fixed"):
        study.coherent_window(uneven, y, f0, P)


def test_worst_harmonic_in_both_orders():
    a = study.spectrum(tone({3: -50.0, 5: -70.0}), P)
    b = study.spectrum(tone({3: -70.0, 5: -50.0}), P)
    assert a.worst_harmonic()[0] == 3
    assert b.worst_harmonic()[0] == 5
    assert a.worst_harmonic()[1] == pytest.approx(-50.0, abs=0.01)


def test_worst_of_rows_in_both_orders():
    bad = {"corner": "fs_cold", "thd_db": -41.9}
    good = {"corner": "tt", "thd_db": -47.5}
    assert study.worst([bad, good], lambda r: r["thd_db"]) is bad
    assert study.worst([good, bad], lambda r: r["thd_db"]) is bad
    with pytest.raises(study.StudyError):
        study.worst([], lambda r: r["thd_db"])
    with pytest.raises(study.StudyError):
        study.worst([good, {"thd_db": float("nan")}], lambda r: r["thd_db"])


def test_chebyshev_method_gives_the_harmonics_of_a_cubic():
    # i = v + c v^3 on v = A cos: HD3 = (c A^2 / 4) / (1 + 3 c A^2 / 4)
    a, c = 0.3, 0.05
    v = np.linspace(-a, a, 601)
    sp = study.chebyshev_harmonics(v, v + c * v ** 3, a, 15)
    hand = 20 * math.log10((c * a * a / 4) / (1 + 3 * c * a * a / 4))
    assert sp.hd_db[3] == pytest.approx(hand, abs=1e-6)
    with pytest.raises(study.StudyError):
        study.chebyshev_harmonics(v[:10], v[:10], a, 15)


def test_setting_for_finds_the_falling_crossing_or_raises():
    v = np.array([0.3, 1.0, 1.3, 1.4, 1.8])
    r = np.array([-1e10, 5e7, 1.5e6, 9e5, 5e5])      # leakage gives a negative R at the bottom
    x = study.setting_for(v, r, 1e6)
    assert x == pytest.approx(1.3 + 0.1 * math.log(1.5) / math.log(1.5 / 0.9))
    with pytest.raises(study.StudyError, match="out of reach"):
        study.setting_for(v, r, 4e5)
    with pytest.raises(study.StudyError, match="does not cross"):
        study.setting_for(v, np.array([8e5, 7e5, 6e5, 5.5e5, 5e5]), 1e6)


def test_study_input_has_fixed_counts_and_known_variants():
    cases = study.load_cases()
    d = cases["drive"]
    assert d["samples_per_period"] * d["periods"] > 2 * d["hmax"] * d["periods"]
    assert d["vd_pp_v"] == 0.6 and d["f0_hz"] == 2000.0
    base = design.load()["leg"]
    for v in cases["variant"]:
        study.variant_leg(base, v)               # every variant is a valid leg of design.py
    corners = study.all_corners(design.load())
    for key in ("case1", "case2", "case4"):
        for name in [c for k, cs in cases[key].items() if "corners" in k for c in cs]:
            assert name in corners


def test_poly_tc_is_read_from_the_kit():
    corners = study.all_corners(design.load())
    tc1, tc2, tnom = study.poly_tc(corners["ss_cold_rchigh"])
    assert tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300) and tc2 == pytest.approx(2.7e-6) and tnom == 25
    assert study.poly_tc_factor(corners["tt"]) == pytest.approx(1 - 2.47e-3 * 2 + 2.7e-6 * 4)
    leg = schematic.rmos_leg(design.load()["leg"])
    assert "RTC a atc 1000\nXR1 atc n1 " in study.with_poly_tc(leg, 1000.0)
    with pytest.raises(study.StudyError):
        study.with_poly_tc(leg.replace("XR1 a n1", "XR9 a n1"), 1000.0)


def _pair(tmp_path, c3_per_v2):
    cases = study.load_cases()
    drive = cases["drive"]
    deck = study.pair_tran_deck("", study.ideal_leg(1e6, c3_per_v2), 0.5, 1.0, drive,
                                cases["sim"]["options"], "test pair")
    spice.run(deck, tmp_path, "pair")
    return study.read_pair(tmp_path, drive), drive


def test_pair_bench_ideal_legs_give_the_floor_and_the_resistance(tmp_path):
    sp, drive = _pair(tmp_path, 0.0)
    assert sp.thd_db < -120
    assert drive["vd_pp_v"] / 2 / sp.fundamental == pytest.approx(1e6, rel=1e-4)


def test_pair_bench_cubic_legs_give_the_hand_hd3(tmp_path):
    # each leg sees a = vd/2 peak: HD3 = (c a^2 / 4) / (1 + 3 c a^2 / 4); c chosen for about -50 dB
    a = 0.15
    c = 4 * 10 ** (-50 / 20) / (a * a)
    sp, _ = _pair(tmp_path, c)
    hand = 20 * math.log10((c * a * a / 4) / (1 + 3 * c * a * a / 4))
    assert abs(sp.hd_db[3] - hand) < 0.1
    assert abs(sp.thd_db - hand) < 0.1
