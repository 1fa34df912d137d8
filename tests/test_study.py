import copy
import math

import numpy as np
import pytest

from designsizer.kit import design, spice
from designsizer.filter import schematic
from designsizer.studies import study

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


def test_residual_limit_just_inside_and_just_past():
    # an off-harmonic tone at bin 9 (9/8 of the fundamental) is the whole residual
    inside = study.spectrum(tone({3: -50.0, 9 / 8: -80.1}), P)
    assert inside.residual_db == pytest.approx(-80.1, abs=0.01)
    with pytest.raises(study.StudyError, match="off the harmonic bins"):
        study.spectrum(tone({3: -50.0, 9 / 8: -79.9}), P)


def test_fundamental_share_just_inside_and_just_past():
    # fund^2 must be at least half the AC power: a harmonic just below the fundamental passes
    inside = study.spectrum(tone({3: -0.05}), P)
    assert inside.hd_db[3] == pytest.approx(-0.05, abs=0.001)
    with pytest.raises(study.StudyError, match="no fundamental"):
        study.spectrum(tone({3: +0.05}), P)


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


def test_worst_harmonic_tie_goes_to_the_lowest_number():
    for levels in ({2: -60.0, 3: -50.0, 5: -50.0}, {5: -50.0, 3: -50.0, 2: -60.0}):
        assert study.Spectrum(1.0, levels, -49.0, -120.0).worst_harmonic() == (3, -50.0)


def test_worst_of_rows_in_both_orders():
    bad = {"corner": "fs_cold", "thd_db": -41.9}
    good = {"corner": "tt", "thd_db": -47.5}
    assert study.worst([bad, good], lambda r: r["thd_db"]) is bad
    assert study.worst([good, bad], lambda r: r["thd_db"]) is bad
    with pytest.raises(study.StudyError):
        study.worst([], lambda r: r["thd_db"])
    with pytest.raises(study.StudyError):
        study.worst([good, {"thd_db": float("nan")}], lambda r: r["thd_db"])


def test_worst_of_rows_tie_goes_to_the_first():
    a, b = {"corner": "fs_cold", "thd_db": -41.9}, {"corner": "sf_hot", "thd_db": -41.9}
    assert study.worst([a, b], lambda r: r["thd_db"]) is a
    assert study.worst([b, a], lambda r: r["thd_db"]) is b


def _variant(name, worst_corner, worst_db, fc_hi_khz):
    thd = {c: {"thd_db": worst_db if c == worst_corner else -60.0, "passes": True} for c in ("tt", "sf_hot", "fs_cold")}
    return {"name": name, "about": f"about {name}", "thd": thd,
            "worst_thd": {"corner": worst_corner, "thd_db": worst_db},
            "reach": {c: {"corner": c, "fc_hi_khz": f} for c, f in fc_hi_khz}}


def test_summary_names_the_best_variant_and_the_slowest_corners_in_both_orders():
    fast_first = [("tt", 12.5), ("ss_cold_rchigh", 11.2), ("ff_hot_rclow", 13.0)]
    case1 = [_variant("k2_l10", "sf_hot", -45.0, fast_first),
             _variant("k4_l5", "fs_cold", -50.0, fast_first[::-1]),
             _variant("k1_l20", "sf_hot", -47.0, fast_first)]
    reach = [{"kit": {"corner": c, "fc_hi_khz": kit}, "tc": {"corner": c, "fc_hi_khz": tc}}
             for c, kit, tc in (("tt", 12.4, 12.3), ("ss_cold_rchigh", 11.0, 11.5), ("ff_hot_rclow", 13.1, 10.9))]
    for order in (1, -1):
        results = {"thd_limit_db": -40.0, "case1": case1[::order], "case2_reach": reach[::order],
                   "checks": {"worst_at_1meg": "tt", "worst_at_1meg_tc": "tt", "tran": {"thd_db": -61.0},
                              "cheb": {"thd_db": -61.5}, "floor": {"thd_db": -150.0}},
                   "case2_thd": [{"corner": "tt", "at_1meg": {"thd_db": -60.0}, "at_1meg_tc": {"thd_db": -59.0}}],
                   "vctrl_reach_v": 1.8, "fc_hi_limit_khz": 12.0, "equivalence": [],
                   "case4": [{"vcm_v": 0.5, "poly_tc": False, "corner": "tt", "fc_change_rel": 0.0}]}
        text = " ".join(study.summary(results))
        assert ("The best at its worst corner is k4_l5 (about k4_l5), with -50.0 dB at fs_cold, and its fc_hi "
                "estimate falls to 11.20 kHz at ss_cold_rchigh") in text
        assert ("12.40 kHz at tt and 11.00 kHz at its slowest corner, ss_cold_rchigh (10.90 kHz at ff_hot_rclow "
                "with the poly TC estimate)") in text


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
    assert x == pytest.approx(1.3 + 0.1 * math.log(1.5) / math.log(1.5 / 0.9), rel=1e-9)
    with pytest.raises(study.StudyError, match="out of reach"):
        study.setting_for(v, r, 4e5)
    with pytest.raises(study.StudyError, match="does not cross"):
        study.setting_for(v, np.array([8e5, 7e5, 6e5, 5.5e5, 5e5]), 1e6)


def test_setting_for_picks_the_highest_of_two_crossings_in_both_orders():
    v = np.array([1.0, 1.1, 1.2, 1.3, 1.4, 1.5])
    steep_first = np.array([3e6, 8e5, 1.5e6, 9e5, 6e5, 5e5])   # falls through at 1.0-1.1 and 1.2-1.3
    steep_last = np.array([3e6, 1.5e6, 9e5, 2e6, 8e5, 5e5])    # falls through at 1.1-1.2 and 1.3-1.4
    assert study.setting_for(v, steep_first, 1e6) == pytest.approx(1.2 + 0.1 * math.log(1.5) / math.log(1.5 / 0.9), rel=1e-9)
    assert study.setting_for(v, steep_last, 1e6) == pytest.approx(1.3 + 0.1 * math.log(2) / math.log(2 / 0.8), rel=1e-9)


def test_study_input_has_fixed_counts_and_known_variants():
    cases = study.load_cases()
    d = cases["drive"]
    assert d["samples_per_period"] * d["periods"] > 2 * d["hmax"] * d["periods"]
    assert d["vd_pp_v"] == 0.6 and d["f0_hz"] == 2000.0
    base = design.load()["leg"]
    for v in cases["variant"]:
        study.variant_leg(base, v)               # every variant is a valid leg of design.py
    corners = study.all_corners()
    for key in ("case1", "case2", "case4"):
        for name in [c for k, cs in cases[key].items() if "corners" in k for c in cs]:
            assert name in corners


def test_poly_tc_is_read_from_the_kit():
    corners = study.all_corners()
    tc1, tc2, tnom = study.poly_tc(corners["ss_cold_rchigh"])
    assert tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300, rel=1e-9, abs=0) and tc2 == pytest.approx(2.7e-6, rel=1e-9, abs=0) and tnom == 25
    assert study.poly_tc_factor(corners["tt"]) == pytest.approx(1 - 2.47e-3 * 2 + 2.7e-6 * 4, rel=1e-12)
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


def test_project_corner_with_a_locked_name_is_refused(tmp_path):
    config = tmp_path / "filter.toml"
    config.write_text('include = "signoff/filter.limits.toml"\n'
                      '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(study.StudyError, match="tt"):
        study.all_corners(config)
    assert study.all_corners()["tt"].process == "tt"
    assert list(study.all_corners()) == ["tt", "ss_cold_rchigh", "ff_hot_rclow", "sf_hot", "fs_cold",
                                         "ss_hot_rchigh", "ff_cold_rclow"]


def test_limits_file_missing_garbled_or_without_a_number_raises(tmp_path):
    path = tmp_path / "limits.toml"
    with pytest.raises(study.StudyError, match="missing"):
        study.thd_limit_db(path)
    for text in ('[[spec]\nname = "thd"\n', '[[spec]]\nname = "thd"\nmax = "x"\n',
                 '[[spec]]\nname = "noise"\nmax = 60\n', '[[spec]]\nname = "thd"\nmax = nan\n', 'spec = 5\n'):
        path.write_text(text)
        with pytest.raises(study.StudyError):
            study.thd_limit_db(path)
    path.write_text('[[spec]]\nname = "thd"\nmax = -60\n')
    assert study.thd_limit_db(path) == -60.0


SECTIONS = ("drive", "setting", "cheb", "sim", "case1", "case2", "case4")


@pytest.mark.parametrize("section", SECTIONS)
def test_study_input_without_a_section_raises(section):
    cases = copy.deepcopy(study.load_cases())
    del cases[section]
    with pytest.raises(study.StudyError, match=f"lacks \\[{section}\\]"):
        study.check_cases(cases)


@pytest.mark.parametrize("section, key", [(s, k) for s in SECTIONS for k in study.load_cases()[s]])
def test_study_input_without_a_key_raises(section, key):
    cases = copy.deepcopy(study.load_cases())
    del cases[section][key]
    with pytest.raises(study.StudyError, match=f"{section}\\].{key}"):
        study.check_cases(cases)


@pytest.mark.parametrize("section, key, value", [
    ("drive", "periods", 0), ("drive", "periods", 8.0), ("drive", "hmax", True), ("drive", "hmax", 8),
    ("drive", "samples_per_period", 18), ("drive", "f0_hz", 0.0), ("drive", "f0_hz", "2000"),
    ("drive", "vd_pp_v", -0.6), ("drive", "residual_max_db", 0.0), ("setting", "r_leg_ohm", math.nan),
    ("setting", "vctrl_start_v", -0.1), ("setting", "vctrl_stop_v", 0.3), ("setting", "vctrl_step_mv", 0.7),
    ("setting", "vctrl_reach_v", 1.8005), ("setting", "vctrl_reach_v", 1.9), ("cheb", "degree", 8),
    ("cheb", "points", 16), ("sim", "options", 1), ("case1", "corners", "tt"), ("case1", "corners", ["tt", 3]),
    ("case1", "corners", ["ff_hot_rclow"]), ("case1", "reach_corners", []), ("case2", "thd_corners", ["tt", "tt"]),
    ("case4", "vcm_v", [0.5, 0.0]), ("case4", "vcm_v", 0.5),
])
def test_study_input_out_of_range_raises(section, key, value):
    cases = copy.deepcopy(study.load_cases())
    cases[section][key] = value
    with pytest.raises(study.StudyError):
        study.check_cases(cases)


def test_study_variants_and_pairs_are_checked():
    for change in (lambda c: c["variant"][1].update(mos_l=20.0), lambda c: c["variant"][1].update(k=0),
                   lambda c: c["variant"][1].update(vcm_v="0.4"), lambda c: c["variant"].reverse(),
                   lambda c: c["equivalence"][0].update(b="k9"), lambda c: c.pop("equivalence"),
                   lambda c: c["variant"][1].pop("about")):
        cases = copy.deepcopy(study.load_cases())
        change(cases)
        with pytest.raises(study.StudyError):
            study.check_cases(cases)
    with pytest.raises(study.StudyError, match="k1_l20"):
        study.variant_leg(design.load()["leg"], {"name": "k1_l20", "k": 4})


@pytest.mark.parametrize("section, key", [
    ("drive", "f0_hzz"), ("setting", "vctrl_step_v"), ("cheb", "point"), ("sim", "option"),
    ("case1", "corner"), ("case2", "thd_corner"), ("case4", "vcm"),
])
def test_study_input_with_a_misspelled_key_raises(section, key):
    cases = copy.deepcopy(study.load_cases())
    cases[section][key] = 1
    with pytest.raises(study.StudyError, match=f"\\[{section}\\] has unknown key {key}$"):
        study.check_cases(cases)


def test_study_input_with_a_misspelled_section_or_entry_key_raises():
    cases = copy.deepcopy(study.load_cases())
    cases["case3"] = {"corners": ["tt"]}
    with pytest.raises(study.StudyError, match="top level\\) has unknown key case3$"):
        study.check_cases(cases)
    cases = copy.deepcopy(study.load_cases())
    cases["variant"][1]["mos_l"] = 20.0
    with pytest.raises(study.StudyError, match="\\[\\[variant\\]\\] k1_l20 has unknown key mos_l$"):
        study.check_cases(cases)
    cases = copy.deepcopy(study.load_cases())
    cases["equivalence"][0]["c"] = "k1_l10"
    with pytest.raises(study.StudyError, match="\\[\\[equivalence\\]\\] .* has unknown key c$"):
        study.check_cases(cases)


def test_study_input_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.load_cases(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[drive\nperiods = 8\n")
    with pytest.raises(study.StudyError, match="garbled"):
        study.load_cases(garbled)


def test_unknown_corner_and_design_fields_raise():
    cases = copy.deepcopy(study.load_cases())
    cases["case2"]["thd_corners"].append("nokit_corner")
    with pytest.raises(study.StudyError, match="nokit_corner"):
        study.check_corners(cases, study.all_corners())
    for section, key, value in (("filter", "vcm_v", "0.5"), ("filter", "fc_khz", 0.0), ("leg_char", "dv_mv", -10.0)):
        data = copy.deepcopy(design.load())
        data[section][key] = value
        with pytest.raises(study.StudyError, match=key):
            study.design_inputs(data)
    data = copy.deepcopy(design.load())
    del data["leg_char"]
    with pytest.raises(study.StudyError, match="leg_char"):
        study.design_inputs(data)


# STALE TABLES AND NON-FINITE SWEEPS

def write_sweep(run_dir, points, current_a=1e-8):
    run_dir.mkdir(parents=True, exist_ok=True)
    setting = study.load_cases()["setting"]
    lines = []
    for n in range(points):
        v = setting["vctrl_start_v"] + n * setting["vctrl_step_mv"] / 1000
        lines.append(f"{v:.9e} {v:.9e} {v:.9e} {current_a:.9e} {v:.9e} 0.502\n")
    (run_dir / "sweep.txt").write_text("".join(lines))
    (run_dir / "cap.txt").write_text("1.000000e+06 1.818e-12\n")


def test_nan_current_in_a_sweep_raises(tmp_path):
    points = study.sweep_points(study.load_cases()["setting"])
    write_sweep(tmp_path, points, 1e-8)
    assert study.read_sweep(tmp_path, 0.5, 0.01, points).r_leg_ohm[0] == pytest.approx(1e6, rel=1e-6)
    for bad in (math.nan, math.inf):
        write_sweep(tmp_path, points, bad)
        with pytest.raises(study.StudyError, match="nan or inf"):
            study.read_sweep(tmp_path, 0.5, 0.01, points)
    write_sweep(tmp_path, points, 1e-8)
    (tmp_path / "cap.txt").write_text("1.000000e+06 inf\n")
    with pytest.raises(study.StudyError, match="capacitance"):
        study.read_sweep(tmp_path, 0.5, 0.01, points)


def write_pair(run_dir, drive):
    run_dir.mkdir(parents=True, exist_ok=True)
    n = drive["periods"] * drive["samples_per_period"]
    t0 = drive["settle_periods"] / drive["f0_hz"]
    lines = []
    for k in range(n + 1):
        t = t0 + k / (drive["f0_hz"] * drive["samples_per_period"])
        i = 1.5e-7 * math.sin(2 * math.pi * drive["f0_hz"] * t)
        lines.append(f"{t:.12e} {i:.12e} {t:.12e} {-i:.12e}\n")
    (run_dir / "pair.txt").write_text("".join(lines))


@pytest.fixture
def idle_study(tmp_path, monkeypatch):
    """A study whose ngspice runs write nothing, over the stale tables of an earlier run."""
    monkeypatch.setattr(study.spice, "run_many", lambda jobs, workers=None, finished=None: [])
    data = design.load()
    the_study = study.Study(study.load_cases(), data, tmp_path)
    the_study.corners = study.all_corners()
    return the_study


def test_clear_tables_deletes_only_the_named(tmp_path):
    for name in ("sweep.txt", "cap.txt", "sweep.sp"):
        (tmp_path / name).write_text("old\n")
    study.clear_tables(tmp_path, study.SWEEP_TABLES)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["sweep.sp"]
    study.clear_tables(tmp_path / "none", study.PAIR_TABLES)


def test_stale_sweep_table_is_never_read(idle_study):
    key = ("k2_l10", "tt", 0.5, False)
    points = study.sweep_points(idle_study.cases["setting"])
    write_sweep(idle_study._dir("sweep", key), points)
    study.read_sweep(idle_study._dir("sweep", key), 0.5, 0.01, points)
    with pytest.raises(spice.SpiceError, match="missing"):
        idle_study._sweep_batch([key])


def test_stale_pair_table_is_never_read(idle_study):
    key = ("k2_l10", "tt", 0.5, False, 1e6)
    v = np.linspace(0.3, 1.8, 1501)
    idle_study.sweeps[key[:4]] = study.Sweep(v, 1e6 * np.exp(2 * (1.38 - v)), np.full(v.size, 2e5), 1.818e-12)
    run_dir = idle_study._dir("pair", key, "__r1000k")
    write_pair(run_dir, idle_study.cases["drive"])
    study.read_pair(run_dir, idle_study.cases["drive"])
    with pytest.raises(spice.SpiceError, match="missing"):
        idle_study.run_pairs([key])


def test_stale_check_tables_are_never_read(idle_study):
    write_pair(idle_study.build / "check" / "ideal_r__tran", idle_study.cases["drive"])
    (idle_study.build / "check" / "k2_l10__tt__dc").mkdir(parents=True)
    (idle_study.build / "check" / "k2_l10__tt__dc" / "pairdc.txt").write_text("0 0 0 0 0 0\n")
    with pytest.raises(spice.SpiceError, match="missing"):
        idle_study.run_checks(1.38, 0.5, 1e6)
    assert not (idle_study.build / "check" / "ideal_r__tran" / "pair.txt").exists()


# PROGRESS AND THE DOCUMENT

def test_a_line_a_run_as_it_finishes(tmp_path, monkeypatch, capsys):
    the_study = study.Study(study.load_cases(), design.load(), tmp_path)
    the_study.corners = study.all_corners()
    points = study.sweep_points(the_study.cases["setting"])

    def run_many(jobs, workers=None, finished=None):
        # each run leaves its table, then reports its end as the real runner does
        for index, (_, run_dir, _) in enumerate(jobs):
            write_sweep(run_dir, points, 1e-8)
            finished(index, 10.0, 10.5 + index)
        return ["" for _ in jobs]

    monkeypatch.setattr(study.spice, "run_many", run_many)
    the_study._sweep_batch([("k2_l10", "tt", 0.5, False), ("k2_l10", "ss_cold_rchigh", 0.45, False)])
    reach = the_study.cases["setting"]["vctrl_reach_v"]
    assert capsys.readouterr().out.splitlines() == [
        f"study sweep k2_l10 tt vcm 0.5 V: R_leg 1000.0 kOhm at vctrl {reach:g} V (0.5 s)",
        f"study sweep k2_l10 ss_cold_rchigh vcm 0.45 V: R_leg 1000.0 kOhm at vctrl {reach:g} V (1.5 s)"]


def test_document_is_written_only_when_a_figure_changes(tmp_path, monkeypatch):
    doc = tmp_path / "study.md"
    found = {"date": "2026-12-23", "thd_db": -71.25}
    monkeypatch.setattr(study, "run_study", lambda build: dict(found))
    monkeypatch.setattr(study, "render", lambda r: f"# Study\n\nRun on {r['date']}: THD {r['thd_db']:.2f} dB.\n")
    args = ["--build", str(tmp_path / "build"), "--doc", str(doc)]
    assert study.main(args) == 0
    before = doc.read_bytes()
    found["date"] = "2026-12-24"
    assert study.main(args) == 0
    assert doc.read_bytes() == before
    found["thd_db"] = -70.5
    assert study.main(args) == 0
    assert doc.read_text() == "# Study\n\nRun on 2026-12-24: THD -70.50 dB.\n"
