"""Tests of designsizer/legchar.py: post-processing of the leg tables, the hand check, one real tt run."""

import math

import pytest

from designsizer import ROOT, design, legchar, pdk, spice

S = legchar.settings(design.load())
TT = pdk.corners()[0]


def write_dc(path, points):
    """A wrdata table of the bench: (vctrl, r_leg, r_poly, r_mos, i_a, i_b) a point."""
    path.write_text("".join(" ".join(f"{v:.8e} {x:.8e}" for x in (r, rp, rm, ia, ib)) + "\n"
                            for v, r, rp, rm, ia, ib in points))
    return path


def grid_points(r_of_v):
    pts = []
    for n in range(S.count):
        v = S.start_v + n * S.step_v
        r = r_of_v(v)
        pts.append((v, r, 2e5, r - 2e5, S.dv_v / r, S.dv_v / r))
    return pts


def test_sweep_count_is_computed():
    assert S.count == 37
    assert legchar.sweep_count(0.0, 1.8, 0.05) == 37
    with pytest.raises(legchar.LegCharError, match="whole number"):
        legchar.sweep_count(0.0, 1.8, 0.07)


def test_ratio_and_crossing_on_known_numbers():
    v = [0.6, 1.0, 1.1, 1.8]
    falling = [2e9, 4e6, 5e5, 4e5]
    assert legchar.ratio(v, falling, 0.6, 1.8) == pytest.approx(5000)
    # log interpolation: 1.0 + 0.1 * ln(4) / ln(8) = 1.0667 V
    assert legchar.crossing_v(v, falling) == pytest.approx(1.0 + 0.1 * 2 / 3)
    # rising, the other order: 1.0 + 0.1 * ln(2) / ln(8) = 1.0333 V
    assert legchar.crossing_v(v, [4e5, 5e5, 4e6, 2e9]) == pytest.approx(1.0 + 0.1 / 3)
    assert legchar.crossing_v(v, [2e9, 4e6, 2e6, 1.5e6]) is None
    with pytest.raises(legchar.LegCharError, match="2 times"):
        legchar.crossing_v(v, [2e6, 5e5, 4e6, 4e6])


def test_missing_ratio_point_raises():
    with pytest.raises(legchar.LegCharError, match="0.6 V"):
        legchar.ratio([0.55, 0.65, 1.8], [1e9, 1e8, 5e5], 0.6, 1.8)
    with pytest.raises(legchar.LegCharError, match="1.8 V"):
        legchar.ratio([0.6, 1.2, 1.75], [1e9, 1e8, 5e5], 0.6, 1.8)


def test_table_off_the_grid_or_short_raises(tmp_path):
    pts = grid_points(lambda v: 1e6)
    legchar.read_dc(write_dc(tmp_path / "ok.txt", pts), S)
    with pytest.raises(legchar.LegCharError, match="36 points"):
        legchar.read_dc(write_dc(tmp_path / "short.txt", pts[:12] + pts[13:]), S)
    with pytest.raises(legchar.LegCharError, match="not on the grid"):
        legchar.read_dc(write_dc(tmp_path / "off.txt", [(p[0] + 0.01,) + p[1:] for p in pts]), S)
    bad = list(pts)
    bad[5] = bad[5][:4] + (-1e-12, 1e-12)
    with pytest.raises(legchar.LegCharError, match="I\\(a\\)"):
        legchar.read_dc(write_dc(tmp_path / "neg.txt", bad), S)


def test_garbled_or_empty_table_raises(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1e6 0.0 2e5 0.0 8e5 0.0 1e-8 0.0 1e-8\nError: no such vector\n")
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0.0 1e6\n")
    for path in (empty, garbled, narrow, tmp_path / "none.txt"):
        with pytest.raises(spice.SpiceError):
            legchar.read_dc(path, S)
    (tmp_path / "ac.txt").write_text("1.0 nan\n")
    with pytest.raises(legchar.LegCharError):
        legchar.read_ac(tmp_path / "ac.txt")


def test_picks_do_not_depend_on_order():
    assert legchar.nearest_index([9e5, 1.2e6]) == 0
    assert legchar.nearest_index([1.2e6, 9e5]) == 1
    assert legchar.nearest_index([1.1e6, 9.5e5]) == 1
    assert legchar.nearest_index([9.5e5, 1.1e6]) == 0
    assert legchar.extremes({"a": 190.0, "b": 410.0}) == ("a", "b")
    assert legchar.extremes({"a": 410.0, "b": 190.0}) == ("b", "a")


def test_hand_check_tolerance_edges():
    assert not legchar.Check("poly", 1.051, 1.0, 0.05).passed
    assert legchar.Check("poly", 1.049, 1.0, 0.05).passed
    assert not legchar.Check("poly", 0.949, 1.0, 0.05).passed
    assert legchar.Check("poly", 0.951, 1.0, 0.05).passed
    assert not legchar.Check("poly", 2.0, 1.0, 0.05).passed
    assert not legchar.Check("poly", math.nan, 1.0, 0.05).passed
    assert not legchar.Check("poly", 1.0, 0.0, 0.05).passed


def test_hand_poly_at_tt():
    h = legchar.hand_poly(TT, 0.35, 27.0)
    assert (h.rs_ohm_sq, h.polycd_um, h.head_mult) == (2000.0, 0.0, 1.0)
    # 2000 * 26.9408 / (0.294 - 0.0672 * 0.34) = 198.71 kOhm at 25 C; tc1 -2.47e-3 over 2 K; heads 2 x 112 ohm
    assert h.rbody_nom_ohm == pytest.approx(198713.6, rel=1e-5)
    assert h.r_ohm == pytest.approx(197958, rel=1e-4)
    # a wrong width (the 0p69 device) is far outside the 5 % of the check
    assert not legchar.Check("poly", legchar.hand_poly(TT, 0.69, 27.0).r_ohm, h.r_ohm, legchar.POLY_TOL).passed


def test_first_cut_text_is_kept():
    doc = "# t\n\n## First cut\n\nW/L chosen from 1 MOhm.\nSecond line.\n\n## R_leg per corner\n| x |\n"
    assert legchar.first_cut(doc) == "W/L chosen from 1 MOhm.\nSecond line."
    assert legchar.first_cut("") == legchar.FIRST_CUT_PLACEHOLDER
    assert legchar.first_cut("## First cut\n\n## Next\n") == legchar.FIRST_CUT_PLACEHOLDER


def test_template_marks_all_filled():
    with pytest.raises(legchar.LegCharError, match="not filled"):
        legchar.fill("@a@ @b@", {"a": 1})
    with pytest.raises(legchar.LegCharError, match="no @c@"):
        legchar.fill("@a@", {"a": 1, "c": 2})


def test_real_tt_run_of_the_extracted_leg(tmp_path):
    netlist = ROOT / "build" / "extracted" / "ds_rmos_leg.spice"
    assert netlist.is_file(), f"{netlist} is missing: run signoff extract signoff/filter.toml ds_rmos_leg"
    ext, sch = legchar.characterise([(TT, True)], netlist, S, tmp_path)
    (tt,) = ext
    assert len(tt.vctrl_v) == 37 and sch is not None
    results = legchar.checks(tt, sch, legchar.hand_poly(TT, 0.35, 27.0), S)
    assert all(c.passed for c in results), [(c.name, c.rel_err) for c in results]
    assert legchar.ratio(tt.vctrl_v, tt.r_leg_ohm, S.ratio_lo_v, S.ratio_hi_v) > 1
