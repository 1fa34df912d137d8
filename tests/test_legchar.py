import contextlib
import dataclasses
import io
import math
import re
from types import SimpleNamespace

import pytest

from designsizer import ROOT
from designsizer.kit import design, pdk, spice, tuning
from designsizer.filter import legchar

S = tuning.settings(design.load())
TT = pdk.all_corners()[0][0]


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


def _config(tmp_path, own: str):
    config = tmp_path / "filter.toml"
    config.write_text('include = "signoff/filter.limits.toml"\n' + own)
    return config


def test_project_corner_with_a_locked_name_is_refused(tmp_path):
    own = '[[corner]]\nname = "NAME"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\n'
    with pytest.raises(legchar.LegCharError, match="tt"):
        legchar.all_corners(_config(tmp_path, own.replace("NAME", "tt")))
    with pytest.raises(legchar.LegCharError, match="more than once"):
        legchar.all_corners(_config(tmp_path, own.replace("NAME", "own") * 2))
    found = legchar.all_corners()
    assert [c.name for c, locked in found if not locked] == ["ss_hot_rchigh", "ff_cold_rclow"]
    assert [c.name for c, locked in found if locked] == ["tt", "ss_cold_rchigh", "ff_hot_rclow", "sf_hot", "fs_cold"]


def test_corners_without_tt_are_refused(monkeypatch):
    everything = pdk.all_corners()
    monkeypatch.setattr(pdk, "all_corners", lambda config: [(c, locked) for c, locked in everything if c.name != "tt"])
    with pytest.raises(legchar.LegCharError, match="lack tt"):
        legchar.all_corners()


def test_ratio_on_known_numbers():
    v = [0.6, 1.0, 1.1, 1.8]
    falling = [2e9, 4e6, 5e5, 4e5]
    assert legchar.ratio(v, falling, 0.6, 1.8) == pytest.approx(5000, rel=1e-12)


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


@pytest.mark.parametrize("column", range(6))
def test_nan_in_any_column_of_the_dc_table_raises(tmp_path, column):
    pts = grid_points(lambda v: 1e6)
    pts[7] = tuple(math.nan if k == column else x for k, x in enumerate(pts[7]))
    with pytest.raises(legchar.LegCharError, match="row 8 holds nan"):
        legchar.read_dc(write_dc(tmp_path / "nan.txt", pts), S)


def test_ac_table_needs_one_point_at_1_hz(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1.0 4.945e5\n")
    assert legchar.read_ac(path) == 4.945e5
    for text in ("10.0 4.945e5\n", "1.0 4.945e5\n1.0 4.945e5\n", "nan 4.945e5\n", "1.0 -4.945e5\n"):
        path.write_text(text)
        with pytest.raises(legchar.LegCharError):
            legchar.read_ac(path)


def test_picks_do_not_depend_on_order():
    assert legchar.nearest_index([9e5, 1.2e6]) == 0
    assert legchar.nearest_index([1.2e6, 9e5]) == 1
    assert legchar.nearest_index([1.1e6, 9.5e5]) == 1
    assert legchar.nearest_index([9.5e5, 1.1e6]) == 0
    assert legchar.extremes({"a": 190.0, "b": 410.0}) == ("a", "b")
    assert legchar.extremes({"a": 410.0, "b": 190.0}) == ("b", "a")


def test_extremes_refuse_nan_in_both_orders():
    for values in ({"a": math.nan, "b": 190.0}, {"a": 190.0, "b": math.nan}):
        with pytest.raises(legchar.LegCharError, match="not numbers"):
            legchar.extremes(values)


def test_picks_break_ties_by_their_rules():
    # 2 MOhm and 0.5 MOhm are as near 1 MOhm in log R: the first point
    assert legchar.nearest_index([2e6, 5e5]) == 0
    assert legchar.nearest_index([5e5, 2e6]) == 0
    # equal values go to the first name in sort order, whatever the order given
    assert legchar.extremes({"b": 300.0, "a": 300.0}) == ("a", "a")
    assert legchar.extremes({"a": 300.0, "b": 300.0}) == ("a", "a")
    assert legchar.extremes({"c": 410.0, "a": 190.0, "b": 410.0}) == ("a", "b")
    assert legchar.extremes({"b": 190.0, "c": 190.0, "a": 410.0}) == ("b", "a")


def _noted_sweep(name, r_poly_ohm, r_mos_ohm, bound=()):
    """A sweep over the design's grid whose points in bound are leakage-bound."""
    corner = {c.name: c for c, _ in pdk.all_corners()}[name]
    v = [S.start_v + n * S.step_v for n in range(S.count)]
    i_b = [1e-8 * (0.98 if n in bound else 1.0) for n in range(S.count)]
    return legchar.Sweep(corner, True, "extracted", v, [1e8 / 10 ** (3 * n / S.count) for n in range(S.count)],
                         [r_poly_ohm] * S.count, [r_mos_ohm] * S.count, [1e-8] * S.count, i_b, 1.8, 1e6)


def test_notes_name_the_extremes_in_both_orders():
    lo = legchar.index_at([S.start_v + n * S.step_v for n in range(S.count)], S.ratio_lo_v)
    sweeps = [_noted_sweep("tt", 2.0e5, 6.0e5, bound=(0, 1, lo, lo + 1, lo + 8)),
              _noted_sweep("sf_hot", 2.1e5, 7.5e5), _noted_sweep("fs_cold", 1.9e5, 9.0e5)]
    hands = {"sf_hot": SimpleNamespace(r_ohm=2.2e5), "fs_cold": SimpleNamespace(r_ohm=1.8e5)}
    top = S.start_v + (lo + 8) * S.step_v
    for order in (sweeps, sweeps[::-1]):
        text = "\n".join(legchar.notes(order, hands, S))
        assert f"tt up to {top:.2f} V." in text
        assert "fs_cold (-40 C) to sf_hot (85 C): simulated +10.53%, kit equations +22.2%." in text
        assert "least 600.0 kOhm (tt), greatest 900.0 kOhm (fs_cold)." in text


def sweep_of(i_a_a, i_b_a):
    n = len(i_a_a)
    return legchar.Sweep(TT, True, "extracted", [0.6 + 0.05 * k for k in range(n)], [1e6] * n, [2e5] * n,
                         [8e5] * n, list(i_a_a), list(i_b_a), 1.8, 1e6)


def test_leakage_bound_edges_in_both_orders():
    # LEAK_SHARE is 1 %: i_b off i_a by 1.01 % is leakage-bound, by 0.99 % is not, either way round
    w = sweep_of([1e-8] * 4, [1e-8 * 0.9899, 1e-8 * 0.9901, 1e-8 * 1.0101, 1e-8 * 1.0099])
    assert [legchar.leakage_bound(w, i) for i in range(4)] == [True, False, True, False]


def test_hand_check_tolerance_edges():
    assert not legchar.Check("poly", 1.051, 1.0, 0.05).passed
    assert legchar.Check("poly", 1.049, 1.0, 0.05).passed
    assert not legchar.Check("poly", 0.949, 1.0, 0.05).passed
    assert legchar.Check("poly", 0.951, 1.0, 0.05).passed
    assert not legchar.Check("poly", 2.0, 1.0, 0.05).passed
    assert not legchar.Check("poly", math.nan, 1.0, 0.05).passed
    assert not legchar.Check("poly", 1.0, 0.0, 0.05).passed


def test_poly_check_catches_a_wrong_width():
    h = pdk.hand_poly(TT, 0.35, 27.0)
    assert legchar.Check("poly", pdk.hand_poly(TT, 0.35, 27.0 * 1.04).r_ohm, h.r_ohm, legchar.POLY_TOL).passed
    assert not legchar.Check("poly", pdk.hand_poly(TT, 0.69, 27.0).r_ohm, h.r_ohm, legchar.POLY_TOL).passed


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


NETLIST = ROOT / "build" / "extracted" / "ds_rmos_leg.spice"


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run signoff extract signoff/filter.toml ds_rmos_leg"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        ext, sch = legchar.characterise([(TT, True)], NETLIST, S, tmp_path_factory.mktemp("legchar"))
    return ext, sch, printed.getvalue().splitlines()


def test_a_line_a_run_as_it_finishes(tt_run):
    ext, sch, lines = tt_run
    assert len(lines) == 2
    for w in (*ext, sch):
        (line,) = [x for x in lines if x.startswith(f"characterise tt {w.source}: ")]
        crossing = legchar.crossing_v(w.vctrl_v, w.r_leg_ohm)
        assert line.startswith(f"characterise tt {w.source}: R_leg {legchar.kohm(w.r_leg_ohm[-1])} kOhm at vctrl "
                               f"{w.vctrl_v[-1]:g} V, 1 MOhm at {crossing:.3f} V (")
        assert re.search(r"\(\d+\.\d s\)$", line)


def test_a_rerun_leaves_the_document_and_plot_and_a_changed_figure_rewrites_them(tt_run, tmp_path, monkeypatch):
    ext, sch, _ = tt_run
    found = {"sweeps": ext}
    monkeypatch.setattr(legchar, "all_corners", lambda: [(TT, True)])
    monkeypatch.setattr(legchar, "characterise", lambda corners, netlist, s, run_root: (found["sweeps"], sch))
    doc, plot = tmp_path / legchar.DOC_NAME, tmp_path / legchar.PLOT_NAME
    legchar.main(NETLIST, tmp_path)
    before = doc.read_bytes(), plot.read_bytes()
    assert b" UTC" not in before[0]
    legchar.main(NETLIST, tmp_path)
    assert (doc.read_bytes(), plot.read_bytes()) == before
    (tt,) = ext
    found["sweeps"] = [dataclasses.replace(tt, r_leg_ohm=[r * 1.01 for r in tt.r_leg_ohm])]
    legchar.main(NETLIST, tmp_path)
    assert doc.read_bytes() != before[0] and plot.read_bytes() != before[1]


def test_real_tt_run_of_the_extracted_leg(tt_run):
    ext, sch, _ = tt_run
    (tt,) = ext
    assert len(tt.vctrl_v) == 37 and sch is not None
    results = legchar.checks(tt, sch, pdk.hand_poly(TT, 0.35, 27.0), S)
    assert all(c.passed for c in results), [(c.name, c.rel_err) for c in results]
    assert legchar.ratio(tt.vctrl_v, tt.r_leg_ohm, S.ratio_lo_v, S.ratio_hi_v) > 1
