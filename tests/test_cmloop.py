import contextlib
import io
import math
import os
import re
import shutil

import numpy as np
import pytest

from designsizer import ROOT
from designsizer.kit import design, pdk, spice
from designsizer.opamp import cmloop, opamp, predict

F_HZ = np.logspace(0, 9, 9 * 200 + 1)
P1_HZ, P2_HZ, FC_HZ = 1e3, 1e5, 1e5
# |T| = 1 at FC_HZ: (1 + (fc/p1)^2)(1 + (fc/p2)^2) = A^2, with fc/p1 = 100 and fc/p2 = 1
GAIN = math.sqrt((1 + (FC_HZ / P1_HZ) ** 2) * (1 + (FC_HZ / P2_HZ) ** 2))
PM_LHP_DEG = 180 - math.degrees(math.atan(100)) - 45     # 45.573
PM_RHP_DEG = math.degrees(math.atan(100)) - 45           # 44.427


def lhp_loop(f_hz):
    s = 2j * math.pi * np.asarray(f_hz)
    return GAIN / ((1 + s / (2 * math.pi * P1_HZ)) * (1 + s / (2 * math.pi * P2_HZ)))


def rhp_loop(f_hz):
    s = 2j * math.pi * np.asarray(f_hz)
    return GAIN / ((s / (2 * math.pi * P1_HZ) - 1) * (1 + s / (2 * math.pi * P2_HZ)))


# LOOP GAIN

def test_lhp_loop_by_hand():
    x = cmloop.crossing(F_HZ, lhp_loop(F_HZ))
    assert x.f_hz == pytest.approx(FC_HZ, rel=1e-3)
    assert x.pm_deg == pytest.approx(PM_LHP_DEG, abs=0.02)
    assert not x.rhp
    assert x.t_low.real == pytest.approx(GAIN, rel=1e-3)
    f, pm = opamp.crossing(F_HZ, lhp_loop(F_HZ))
    assert (f, pm) == pytest.approx((x.f_hz, x.pm_deg), rel=1e-9)


def test_rhp_loop_by_hand():
    x = cmloop.crossing(F_HZ, rhp_loop(F_HZ))
    assert x.f_hz == pytest.approx(FC_HZ, rel=1e-3)
    assert x.pm_deg == pytest.approx(PM_RHP_DEG, abs=0.02)
    assert x.rhp
    assert x.t_low.real == pytest.approx(-GAIN, rel=1e-3)
    with pytest.raises(opamp.OpampError, match="negative at low frequency"):
        opamp.crossing(F_HZ, rhp_loop(F_HZ))


@pytest.mark.parametrize("loop", [lhp_loop, rhp_loop])
def test_branch_does_not_hang_on_the_sign_of_a_small_imaginary_part(loop):
    h = loop(F_HZ)
    h[0] = complex(h[0].real, -h[0].imag)
    assert cmloop.crossing(F_HZ, h).pm_deg == pytest.approx(cmloop.crossing(F_HZ, loop(F_HZ)).pm_deg, abs=1e-9)


@pytest.mark.parametrize("loop, pm_deg", [(lhp_loop, PM_LHP_DEG), (rhp_loop, PM_RHP_DEG)])
def test_delay_that_winds_the_top_costs_its_hand_phase(loop, pm_deg):
    # 100 ns: 3.6 deg at the crossover, and many turns between samples near 1 GHz
    delay_s = 100e-9
    x = cmloop.crossing(F_HZ, loop(F_HZ) * np.exp(-2j * math.pi * F_HZ * delay_s))
    assert x.f_hz == pytest.approx(FC_HZ, rel=1e-3)
    assert x.pm_deg == pytest.approx(pm_deg - 360 * FC_HZ * delay_s, abs=0.02)


@pytest.mark.parametrize("h, message", [
    (lambda f: 0.5 * lhp_loop(f) / GAIN, "not above 1"),
    (lambda f: 1e12 * lhp_loop(f), "stays above 1"),
    (lambda f: np.where(f > 1e4, np.nan, lhp_loop(f)), "not finite"),
    (lambda f: 1j * np.abs(lhp_loop(f)), "imaginary"),
])
def test_unreadable_loop_fails(h, message):
    with pytest.raises(cmloop.CmLoopError, match=message):
        cmloop.crossing(F_HZ, h(F_HZ))


def test_frequencies_that_do_not_rise_fail():
    with pytest.raises(cmloop.CmLoopError, match="do not rise"):
        cmloop.crossing(F_HZ[::-1], lhp_loop(F_HZ[::-1]))
    with pytest.raises(cmloop.CmLoopError, match="frequencies for"):
        cmloop.crossing(F_HZ[:-1], lhp_loop(F_HZ))


# STEP

T_S = np.arange(0, cmloop.STOP_S, cmloop.TIME_STEP_S)
BASE_V = 0.375
AFTER_S = np.maximum(T_S - cmloop.STEP_AT_S, 0)


def record(deviation):
    return T_S, BASE_V + np.where(T_S >= cmloop.STEP_AT_S, deviation(AFTER_S), 0.0)


def test_exponential_return_by_hand():
    peak, tau = 6e-3, 1e-6
    s = cmloop.settling(*record(lambda t: peak * np.exp(-t / tau)))
    assert s.peak_v == pytest.approx(peak, rel=1e-6)
    assert s.time_s == pytest.approx(tau * math.log(peak / cmloop.SETTLE_TOL_V), rel=1e-3)
    assert s.overshoot == 0 and not s.growing and s.settled
    assert s.baseline_v == pytest.approx(BASE_V, abs=1e-12)


def test_overshoot_and_settling_of_a_piecewise_record_by_hand():
    # up to 6 mV at 0.1 us, down to -0.6 mV at 2 us, back to 0 at 4 us
    s = cmloop.settling(*record(lambda t: np.interp(t, [0, 1e-7, 2e-6, 4e-6], [0, 6e-3, -0.6e-3, 0])))
    assert s.overshoot == pytest.approx(0.1, rel=1e-3)
    assert s.time_s == pytest.approx(2e-6 + 2e-6 * 0.5 / 0.6, rel=1e-3)
    assert s.settled


def test_falling_step_reads_its_overshoot_upward():
    s = cmloop.settling(*record(lambda t: -np.interp(t, [0, 1e-7, 2e-6, 4e-6], [0, 6e-3, -0.6e-3, 0])))
    assert s.peak_v == pytest.approx(-6e-3, rel=1e-6)
    assert s.overshoot == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("share, late", [(0.99, False), (1.01, True)])
def test_settling_limit_edges(share, late):
    peak = 6e-3
    tau = share * cmloop.SETTLE_LIMIT_S / math.log(peak / cmloop.SETTLE_TOL_V)
    s = cmloop.settling(*record(lambda t: peak * np.exp(-t / tau)))
    assert s.time_s == pytest.approx(share * cmloop.SETTLE_LIMIT_S, rel=1e-3)
    assert s.settled is not late
    assert not s.growing


def test_growing_ringing_fails():
    s = cmloop.settling(*record(lambda t: 1e-4 * np.exp(t / 5e-6) * np.sin(2 * math.pi * t / 1e-6)))
    assert s.growing and not s.settled
    assert math.isinf(s.time_s)


def test_steady_ringing_over_the_tolerance_never_settles():
    s = cmloop.settling(*record(lambda t: 1e-3 * np.sin(2 * math.pi * t / 1e-6)))
    assert math.isinf(s.time_s) and not s.settled and not s.growing


def test_static_error_that_approaches_from_below_is_not_growth():
    s = cmloop.settling(*record(lambda t: 6e-3 * np.exp(-t / 1e-6) - 5e-5 * (1 - np.exp(-t / 3e-6))))
    assert not s.growing and s.settled


@pytest.mark.parametrize("share, past", [(0.99, False), (1.01, True)])
def test_rest_before_the_step_edges(share, past):
    t, v = record(lambda t: 6e-3 * np.exp(-t / 1e-6))
    v = np.where(t < 1e-6, v + share * cmloop.SETTLE_TOL_V / 2, v)
    if past:
        with pytest.raises(cmloop.CmLoopError, match="before the step"):
            cmloop.settling(t, v)
    else:
        assert cmloop.settling(t, v).settled


def ringing_after_the_limit(first_v, last_v):
    middle_s = (cmloop.SETTLE_LIMIT_S + (cmloop.STOP_S - cmloop.STEP_AT_S)) / 2
    amplitude = lambda t: np.where(t < cmloop.SETTLE_LIMIT_S, 0.0, np.where(t < middle_s, first_v, last_v))
    return record(lambda t: 6e-3 * np.exp(-t / 1e-6) + amplitude(t) * np.sin(2 * math.pi * t / 1e-6))


@pytest.mark.parametrize("ratio, growing", [(0.99 * cmloop.GROWTH_RATIO, False), (1.01 * cmloop.GROWTH_RATIO, True)])
def test_growth_ratio_edges(ratio, growing):
    s = cmloop.settling(*ringing_after_the_limit(40e-6, 40e-6 * ratio))
    assert s.growing is growing
    assert s.settled is not growing


def test_growth_under_the_floor_is_not_growth():
    floor = cmloop.GROWTH_FLOOR_V
    assert not cmloop.settling(*ringing_after_the_limit(0.1 * floor, 0.4 * floor)).growing
    assert cmloop.settling(*ringing_after_the_limit(0.1 * floor, 0.6 * floor)).growing


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(t > 2e-5, np.nan, v)), "not finite"),
    (lambda t, v: (t[t < 1.5e-5], v[t < 1.5e-5]), "ends at"),
    (lambda t, v: (t[::-1], v[::-1]), "do not rise"),
    (lambda t, v: (t[t > 3e-6], v[t > 3e-6]), "before the step"),
    (lambda t, v: (t, np.full_like(v, BASE_V)), "did not move"),
])
def test_garbled_record_fails(change, message):
    t, v = record(lambda t: 6e-3 * np.exp(-t / 1e-6))
    with pytest.raises(cmloop.CmLoopError, match=message):
        cmloop.settling(*change(t, v))


# VERDICT

CONDITION = cmloop.CONDITIONS[0]


def point(pm_diff=70.0, pm_cm=65.0, settle_s=5e-6, growing=False, t_low=1e5, t_check=1e5, t_dc=1e5, error=None):
    loop = cmloop.Crossing(3e5, pm_diff, complex(t_low))
    cm = cmloop.Crossing(2.5e5, pm_cm, complex(t_low))
    step = cmloop.Settling(0.375, 6e-3, 0.07, settle_s, growing)
    return cmloop.Point("tt", CONDITION, 0.345, loop, cm, complex(t_dc), complex(t_check), step, error)


def test_clean_point_passes():
    assert cmloop.failures(point()) == []


@pytest.mark.parametrize("loop, limit", [("diff", 55), ("cm", 45)])   # the specification's pm_diff and pm_cm
@pytest.mark.parametrize("margin, past", [(0.01, False), (-0.01, True)])
def test_phase_margin_limit_edges(loop, limit, margin, past):
    p = point(**{f"pm_{loop}": limit + margin})
    assert cmloop.failures(p) == ([f"PM {loop} {limit + margin:.1f} deg under {limit}"] if past else [])


def test_margin_limits_are_the_specification_rows(tmp_path, monkeypatch):
    # a changed limits file moves the check with it
    text = (ROOT / "signoff" / "filter.limits.toml").read_text()
    limits = tmp_path / "filter.limits.toml"
    limits.write_text(text.replace('figure = "loop.pm_diff_deg"\nmin = 55', 'figure = "loop.pm_diff_deg"\nmin = 57'))
    spec_limit = pdk.spec_limit
    monkeypatch.setattr(pdk, "spec_limit", lambda name, bound, error: spec_limit(name, bound, error, limits))
    assert cmloop.pm_limits_deg() == {"diff": 57.0, "cm": 45.0}
    assert cmloop.failures(point(pm_diff=56.0)) == ["PM diff 56.0 deg under 57"]


def test_hand_loops_on_either_side_of_the_limit():
    lhp = cmloop.crossing(F_HZ, lhp_loop(F_HZ))
    rhp = cmloop.crossing(F_HZ, rhp_loop(F_HZ))
    assert cmloop.failures(point(pm_cm=lhp.pm_deg)) == []
    assert cmloop.failures(point(pm_cm=rhp.pm_deg)) == ["PM cm 44.4 deg under 45"]


def test_rhp_point_that_settles_passes():
    p = point(t_low=-2e4, t_check=-2e4, t_dc=-2.1e4)
    assert p.cm.rhp and cmloop.failures(p) == []


@pytest.mark.parametrize("share, late", [(0.999, False), (1.001, True)])
def test_late_step_fails(share, late):
    bad = cmloop.failures(point(settle_s=share * cmloop.SETTLE_LIMIT_S))
    assert bad == (["the CM step does not settle within 10 us"] if late else [])


def test_growing_step_fails():
    assert cmloop.failures(point(growing=True)) == ["the CM step's ringing grows"]


@pytest.mark.parametrize("share, past", [(1 + 0.99 * cmloop.AGREE_TOLERANCE, False),
                                         (1 + 1.01 * cmloop.AGREE_TOLERANCE, True),
                                         (1 - 0.99 * cmloop.AGREE_TOLERANCE, False),
                                         (1 - 1.01 * cmloop.AGREE_TOLERANCE, True)])
def test_benches_must_agree_on_t(share, past):
    bad = cmloop.failures(point(t_check=1e5 * share))
    assert (len(bad) == 1 and "in the step bench" in bad[0]) is past


def test_sign_at_dc_must_match():
    assert cmloop.failures(point(t_dc=-1e5)) == ["the sign of T at 0.001 Hz differs from that at 1 Hz"]
    assert cmloop.failures(point(t_low=-1e5, t_check=-1e5, t_dc=1e5)) == [
        "the sign of T at 0.001 Hz differs from that at 1 Hz"]


def test_unreadable_point_fails():
    p = cmloop.Point("tt", CONDITION, 0.345, error="result file x is missing")
    assert cmloop.failures(p) == ["result file x is missing"]
    assert cmloop.failures(cmloop.Point("tt", CONDITION, 0.345)) == ["a result is missing"]


def test_least_margin_in_both_orders():
    low = point(pm_diff=70.0, pm_cm=52.0)
    high = point(pm_diff=58.0, pm_cm=66.0)
    for order in ([low, high], [high, low]):
        p, loop, pm = cmloop.least_margin(order)
        assert (p, loop, pm) == (low, "cm", 52.0)
    for order in ([point(pm_diff=50.0), point(pm_cm=51.0)], [point(pm_cm=51.0), point(pm_diff=50.0)]):
        assert cmloop.least_margin(order)[1:] == ("diff", 50.0)


def test_slowest_in_both_orders():
    fast, slow = point(settle_s=4e-6), point(settle_s=7e-6)
    assert cmloop.slowest([fast, slow]) is slow
    assert cmloop.slowest([slow, fast]) is slow


def test_least_margin_and_slowest_ties_go_to_the_first():
    a, b = point(pm_cm=52.0, settle_s=7e-6), point(pm_cm=52.0, settle_s=7e-6)
    assert cmloop.least_margin([a, b])[0] is a
    assert cmloop.least_margin([b, a])[0] is b
    assert cmloop.slowest([a, b]) is a
    assert cmloop.slowest([b, a]) is b
    assert cmloop.least_margin([point(pm_diff=55.0, pm_cm=55.0)])[1:] == ("diff", 55.0)


def test_worst_of_nothing_fails():
    unread = cmloop.Point("tt", CONDITION, 0.345, error="missing")
    with pytest.raises(cmloop.CmLoopError):
        cmloop.least_margin([unread])
    with pytest.raises(cmloop.CmLoopError):
        cmloop.slowest([])


@pytest.mark.parametrize("points, code", [([point()], 0), ([point(), point(pm_cm=44.9)], 1),
                                          ([point(error="unparsed line")], 1),
                                          ([point(), cmloop.Point("tt", CONDITION, 0.345)], 1)])
def test_main_returns_one_on_any_failure(monkeypatch, capsys, points, code):
    monkeypatch.setattr(cmloop, "run", lambda workers: points)
    assert cmloop.main() == code
    assert ("CM loop check passed" in capsys.readouterr().out) is (code == 0)


def test_main_refuses_a_run_that_cannot_start(monkeypatch):
    def broken(workers):
        raise cmloop.CmLoopError("bench template is missing")
    monkeypatch.setattr(cmloop, "run", broken)
    with pytest.raises(cmloop.CmLoopError, match="bench template is missing"):
        cmloop.main()


# DECKS

def test_supply_line_is_replaced_once():
    deck = "* title\nVdd vdd 0 1.8\nVvcm vcm 0 0.375\n"
    assert cmloop.with_supply(deck, 1.62) == "* title\nVdd vdd 0 1.62\nVvcm vcm 0 0.375\n"
    for bad in ("* title\nVvcm vcm 0 0.375\n", deck + "Vdd vdd 0 1.8\n"):
        with pytest.raises(cmloop.CmLoopError, match="supply lines"):
            cmloop.with_supply(bad, 1.62)


def test_unknown_condition_fails():
    with pytest.raises(cmloop.CmLoopError, match="unknown condition"):
        cmloop.condition_by_name("vdd_nominal")


def test_missing_step_template_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cmloop, "STEP_BENCH", tmp_path / "opamp_cm_step.spice")
    with pytest.raises(cmloop.CmLoopError, match="is missing"):
        cmloop.step_deck({}, CONDITION, tmp_path / "x.spice")


def test_step_deck_lacking_a_field_fails(tmp_path):
    with pytest.raises(cmloop.CmLoopError, match="lack start"):
        cmloop.step_deck({}, CONDITION, tmp_path / "x.spice")


# EVERY REAL POINT

@pytest.fixture(scope="module")
def printed_run(tmp_path_factory):
    root, printed = tmp_path_factory.mktemp("cmloop"), io.StringIO()
    with contextlib.redirect_stdout(printed):
        points = cmloop.run(run_root=root, workers=os.cpu_count())
    return root, points, printed.getvalue().splitlines()


@pytest.fixture(scope="module")
def every(printed_run):
    root, points, _ = printed_run
    return root, points


def test_a_line_a_corner_and_condition_as_it_finishes(printed_run):
    _, points, lines = printed_run
    assert len(lines) == len(points)
    for p in points:
        (line,) = [x for x in lines if x.startswith(f"cm-loop {p.corner} {p.condition.name}: ")]
        assert re.search(r": PM diff \d+\.\d deg, PM cm \d+\.\d deg, step settles in \d+\.\d\d us \(\d+\.\d s\)$", line)
        assert f"PM cm {p.cm.pm_deg:.1f} deg" in line


@pytest.fixture(scope="module")
def real(every):
    root, points = every
    return root, [p for p in points if (p.corner, p.condition.name) == ("tt", "vcm_high")]


def test_every_point_passes(every):
    _, points = every
    assert len(points) == len(pdk.corner_list()) * len(cmloop.CONDITIONS)
    assert [(p.corner, p.condition.name, cmloop.failures(p)) for p in points if cmloop.failures(p)] == []


def test_one_real_point_end_to_end(real):
    root, points = real
    assert len(points) == 1
    p = points[0]
    assert p.error is None and cmloop.failures(p) == []
    sizes = opamp.read_sizes()
    assert p.vcm_v == pytest.approx(sizes.vcm_v + 0.03, abs=1e-9)
    assert abs(p.step.baseline_v - p.vcm_v) <= predict.OP_CM_TOL_V
    assert not p.cm.rhp and p.t_dc.real > 0

    # the project's own routine reads the same positive loops alike
    for bench, x in (("diff", p.diff), ("cm", p.cm)):
        f, v = predict.read_ac(root / "tt" / "vcm_high" / bench / "vinj.txt")
        _, i = predict.read_ac(root / "tt" / "vcm_high" / bench / "iinj.txt")
        assert opamp.crossing(f, predict.tian(v, i)) == pytest.approx((x.f_hz, x.pm_deg), rel=1e-9)

    # hand: above the CM crossover C_C ties each output stage as a diode, so the step's peak is I over
    # g_m of M5 less what the loop takes back by then
    c = opamp.choices(design.load())
    gm5 = opamp.operating_point(c, sizes, "tt", opamp.read_spread()).gm["M5"]
    assert 0.5 < p.step.peak_v * gm5 / cmloop.STEP_A < 1.0


def test_step_at_half_the_time_step_agrees(real):
    root, points = real
    p = points[0]
    c, sizes, spread = opamp.choices(design.load()), opamp.read_sizes(), opamp.read_spread()
    fine = cmloop.decks(c, sizes, spread, pdk.corner_by_name("tt"), p.condition, root / "ds_fd_opamp.spice",
                        root / "ds_fd_opamp_cmbreak.spice", cmloop.TIME_STEP_S / 2)["step"]
    spice.run(fine, root / "fine", "step")
    s = cmloop.settling(*cmloop.read_step(root / "fine" / "step.txt"))
    assert s.peak_v == pytest.approx(p.step.peak_v, rel=0.01)
    assert s.time_s == pytest.approx(p.step.time_s, rel=0.03)
    assert s.overshoot == pytest.approx(p.step.overshoot, rel=0.05)


@pytest.mark.parametrize("bench, name", [("diff", "vinj.txt"), ("cm", "iinj.txt"), ("step", "step.txt"),
                                         ("step", "dc.txt"), ("step", "op.txt"), ("cm", "op.txt")])
@pytest.mark.parametrize("harm", ["missing", "garbled"])
def test_missing_or_garbled_result_fails(real, tmp_path, bench, name, harm):
    root, points = real
    p = points[0]
    copy = tmp_path / "point"
    shutil.copytree(root / "tt" / "vcm_high", copy)
    path = copy / bench / name
    if harm == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    again = cmloop.read_point(copy, p.corner, p.condition, p.vcm_v)
    assert again.error is not None
    assert cmloop.failures(again) == [again.error]
    assert ("missing" if harm == "missing" else "unparsed line") in again.error


@pytest.mark.parametrize("margin_v, past", [(-0.5e-3, False), (0.5e-3, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_output_cm_limit_edges(real, margin_v, past, side):
    root, points = real
    p = points[0]
    op = spice.read_table(root / "tt" / "vcm_high" / "diff" / "op.txt", predict.OP_COLUMNS)[0]
    vocm = (op[3] + op[5]) / 2
    vcm_v = vocm + side * (predict.OP_CM_TOL_V + margin_v)
    again = cmloop.read_point(root / "tt" / "vcm_high", p.corner, p.condition, vcm_v)
    if past:
        assert "false operating point" in again.error
    else:
        assert again.error is None
