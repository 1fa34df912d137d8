import contextlib
import io
import math
import re

import numpy as np
import pytest

from designsizer.kit import design, pdk, spice, tuning
from designsizer.opamp import opamp
from designsizer.filter import filternoise, graphnoise, synthesis

N = filternoise
G = graphnoise
FILTER = synthesis.read_filter()
KT4_TT = 4 * 1.380649e-23 * 300.15
VECTORS = N.Vectors(("onoise.m.xleg.xm1.mnfet",), ("onoise.m.xleg.xm1.mnfet.1overf",), ("head1", "head2"))
READS_ABOVE = "ngspice reads above the figure used"


# THE LEG

def legnoise(leg_error=0.0, excess=0.0, poly=0.0, share=0.001, temp_c=27.0, flicker_share=0.1, name="tt"):
    """A leg whose checks come out at the figures given: a target of 1 MOhm, poly 200 kOhm of R_leg,
    flicker a share of the thermal noise at 100 Hz falling as 1/f, and ngspice's reading the figure
    used times 1 + excess (a number, or one a frequency)."""
    target = 1e6
    r_leg = target * (1 + leg_error)
    r_poly = 2e5
    f = N.leg_grid()
    kt4 = 4 * 1.380649e-23 * (temp_c + 273.15)
    flicker = flicker_share * kt4 / r_leg * f[0] / f
    poly_part = kt4 * r_poly / r_leg ** 2
    mos = (kt4 / r_leg + flicker) * (1 + np.asarray(excess)) - poly_part
    heads = np.full_like(f, share * poly_part)
    return N.LegNoise(name, temp_c, target, 1.2, r_leg, r_poly, r_poly / (1 + poly), f, mos + heads, mos, flicker,
                      heads)


def test_leg_figures_come_out_as_built():
    g = legnoise(0.003, 0.02, 0.01, 0.02)
    assert g.leg_error == pytest.approx(0.003, abs=1e-12)
    assert g.excess == pytest.approx(0.02, abs=1e-12)
    assert g.poly_error == pytest.approx(0.01, abs=1e-12)
    assert g.simulated_poly_share == pytest.approx(0.02, abs=1e-12)
    assert g.flicker_share == pytest.approx(0.1 / 1.1, rel=1e-12)
    assert g.failed == []


def test_figure_used_by_hand():
    """1 MOhm at 27 C: 4kT/R is 1.6576e-26 A^2/Hz, 0.2 of it in the poly and 0.8 in the MOS part,
    whatever ngspice reads."""
    g = legnoise(excess=-0.12, flicker_share=0.0)
    assert g.used_a2hz[-1] == pytest.approx(1.6576e-26, rel=1e-4, abs=0)
    assert g.poly_a2hz[-1] == pytest.approx(0.2 * 1.6576e-26, rel=1e-4, abs=0)
    assert g.used_mos_a2hz[-1] == pytest.approx(0.8 * 1.6576e-26, rel=1e-4, abs=0)
    assert g.reading_a2hz[-1] == pytest.approx(0.88 * 1.6576e-26, rel=1e-4, abs=0)
    hot = legnoise(temp_c=85.0, flicker_share=0.0)
    assert hot.used_a2hz[-1] == pytest.approx(1.9779e-26, rel=1e-4, abs=0)


@pytest.mark.parametrize("field, tol, label", [
    ("leg_error", N.LEG_TOL, "leg off its target"),
    ("poly", N.POLY_TOL, "poly against the hand value"),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_leg_check_just_inside_and_just_past(field, tol, label, sign):
    assert legnoise(**{field: sign * tol * 0.99}).failed == []
    assert legnoise(**{field: sign * tol * 1.01}).failed == [label]


def test_reading_above_the_figure_fails_just_past_the_tolerance():
    assert legnoise(excess=N.THERMAL_TOL * 0.99).failed == []
    assert legnoise(excess=N.THERMAL_TOL * 1.01).failed == [READS_ABOVE]


@pytest.mark.parametrize("excess", [-N.THERMAL_TOL * 0.99, -N.THERMAL_TOL * 1.01, -0.15])
def test_reading_below_the_figure_passes_and_is_printed(excess):
    g = legnoise(excess=excess)
    assert g.failed == []
    row = N.leg_table([g]).splitlines()[3]
    assert row.split()[0] == "tt" and row.endswith("pass")
    assert f"{-excess:+.2%}" in row.split()


def test_leg_row_by_hand():
    """1 MOhm at 27 C read 19 % low: the figure is sqrt(4kT/R), 128.75 fA/rtHz, and the reading 0.9 of it."""
    row = N.leg_table([legnoise(excess=-0.19, flicker_share=0.0)]).splitlines()[3].split()
    assert row[:9] == ["tt", "1000.0", "1.2000", "1000.0", "200.0", "115.87", "128.75", "0.00%", "+19.00%"]


def test_greatest_excess_over_the_band_in_both_orders():
    """A reading above the figure at one end of the band only fails, at either end."""
    f = N.leg_grid()
    rising = np.linspace(-0.1, 1.5 * N.THERMAL_TOL, len(f))
    for profile in (rising, rising[::-1]):
        g = legnoise(excess=profile)
        assert g.excess == pytest.approx(1.5 * N.THERMAL_TOL, abs=1e-12)
        assert g.failed == [READS_ABOVE]


def test_body_guard_just_inside_and_just_past():
    assert legnoise(share=N.BODY_GUARD * 0.99).failed == []
    assert legnoise(share=N.BODY_GUARD * 1.01).failed == [
        "ngspice now gives the poly body's noise, which is also added as 4kT R_poly/R_leg^2"]


def test_leg_scaled_as_one_over_r_from_the_figure_used():
    """The unit handed to the graph is the figure used, never ngspice's reading: a leg read 12 % low
    still gives 4kT/R for a unit of 2 MOhm."""
    g = legnoise(leg_error=0.002, excess=-0.12, flicker_share=0.0)
    f = np.array([100.0, 1e3, 1e4])
    poly, mos = g.scaled(2e6, f)
    assert poly + mos == pytest.approx(np.full(3, 1.6576e-26 / 2), rel=1e-4, abs=0)
    assert poly == pytest.approx(np.full(3, 1.6576e-26 / 2 * 2e5 / 1.002e6), rel=1e-4, abs=0)
    flickering = legnoise(leg_error=0.002)
    _, mos = flickering.scaled(2e6, f)
    assert mos[1] == pytest.approx(flickering.used_mos_a2hz[20] * flickering.r_leg_ohm / 2e6, rel=1e-9, abs=0)
    for r in (0.0, -1e6, math.nan):
        with pytest.raises(N.FilterNoiseError, match="not positive"):
            g.scaled(r, f)


# RESULT FILES

def write_leg_run(folder, r_leg=1.0e6, r_poly=2e5, sum_error=0.0, f=None, op_lines=None):
    """op.txt and spectra.txt as the leg bench writes them: densities in A/rtHz, each with its
    frequency, the output's total carrying sum_error past its devices' sum (in power)."""
    folder.mkdir(parents=True, exist_ok=True)
    f = N.leg_grid() if f is None else f
    mos = np.sqrt(1.2e-26 + 1e-30 * 100 / f)
    flicker = np.sqrt(1e-30 * 100 / f)
    head = np.full_like(f, 1.3e-15)
    total = np.sqrt((mos ** 2 + 2 * head ** 2) * (1 + sum_error))
    columns = [total * r_leg, total, mos, flicker, head, head]
    lines = [" ".join(f"{x:.9e} {v[k]:.9e}" for v in columns for x in [f[k]]) for k in range(len(f))]
    (folder / "spectra.txt").write_text("\n".join(lines) + "\n")
    (folder / "op.txt").write_text(op_lines if op_lines is not None else f" 3.750000e-01  {r_poly:.8e}\n")
    return folder


def read(folder):
    return N.read_leg_noise(folder, pdk.Corner("tt", "tt", 1.8, 27), 1e6, 1.2, VECTORS, 2e5)


def test_read_leg_noise_of_a_good_run(tmp_path):
    g = read(write_leg_run(tmp_path, r_leg=1.001e6, sum_error=0.9 * N.SUM_TOL))
    assert g.r_leg_ohm == pytest.approx(1.001e6, rel=1e-8)
    assert g.r_poly_ohm == pytest.approx(2e5, rel=1e-8)
    assert g.mos_a2hz[0] == pytest.approx(1.2e-26 + 1e-30, rel=1e-8, abs=0)
    assert g.flicker_a2hz[0] == pytest.approx(1e-30, rel=1e-8, abs=0)
    assert g.heads_a2hz[0] == pytest.approx(2 * 1.3e-15 ** 2, rel=1e-8, abs=0)
    assert g.poly_a2hz[0] == pytest.approx(KT4_TT * 2e5 / 1.001e6 ** 2, rel=1e-8, abs=0)
    assert g.used_a2hz[0] == pytest.approx(KT4_TT / 1.001e6 + 1e-30, rel=1e-8, abs=0)
    assert g.target_ohm == 1e6 and g.corner == "tt" and g.temp_c == 27


def garble(folder, old, new):
    path = folder / "spectra.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("case, message", [
    ("garbled line", "unparsed line"),
    ("column missing", "numbers, expected 12"),
    ("line missing", "points"),
    ("linear grid", "points"),
    ("negative density", "negative"),
    ("spectra missing", "missing"),
    ("op missing", "missing"),
    ("two op lines", "operating point has one"),
    ("negative poly", "poly part reads"),
    ("poly above the leg", "not above its poly part"),
    ("sum past SUM_TOL", "not the sum"),
    ("sum short of SUM_TOL", "not the sum"),
])
def test_read_leg_noise_refuses_a_bad_run(tmp_path, case, message):
    folder = tmp_path / "run"
    if case == "sum past SUM_TOL":
        write_leg_run(folder, sum_error=1.1 * N.SUM_TOL)
    elif case == "sum short of SUM_TOL":
        write_leg_run(folder, sum_error=-1.1 * N.SUM_TOL)
    elif case == "linear grid":
        write_leg_run(folder, f=np.linspace(N.BAND_HZ[0], N.BAND_HZ[1], len(N.leg_grid())))
    elif case == "two op lines":
        write_leg_run(folder, op_lines=" 0.375 2e5\n 0.375 2e5\n")
    elif case == "negative poly":
        write_leg_run(folder, r_poly=-2e5)
    elif case == "poly above the leg":
        write_leg_run(folder, r_poly=1.2e6)
    else:
        write_leg_run(folder)
    path = folder / "spectra.txt"
    lines = path.read_text().splitlines()
    if case == "garbled line":
        lines[3] = lines[3].replace("e", "x", 1)
    elif case == "column missing":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif case == "line missing":
        del lines[-1]
    elif case == "negative density":
        words = lines[7].split()
        words[7] = "-" + words[7]
        lines[7] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    if case == "spectra missing":
        path.unlink()
    elif case == "op missing":
        (folder / "op.txt").unlink()
    with pytest.raises(N.FilterNoiseError, match=message):
        read(folder)


def sweep_file(path, r_ohm):
    low, step = N.linearity.VCTRL_RANGE_V[0], N.linearity.VCTRL_STEP_V
    path.write_text("".join(f" {low + k * step:.8e}  {r:.8e}\n" for k, r in enumerate(r_ohm)))
    return path


def leg_sweeps(tmp_path, c_per_v=1.0, leak_rows=0):
    """A leg whose conductance rises as exp(8 (vctrl - 1.2 V)) / R0 from its threshold at 0.6 V, and
    whose R across dv moves by c_per_v x dv one way and the other; junction leakage reverses the
    reverse sweep's current in the first leak_rows rows."""
    v = N.linearity.VCTRL_RANGE_V[0] + np.arange(361) * N.linearity.VCTRL_STEP_V
    g = np.where(v > 0.6, np.exp(8 * (v - 1.2)) / 1e6, 1e-12)
    dv = 0.01
    forward = 1 / (g * (1 + c_per_v * dv))
    reverse = 1 / (g * (1 - c_per_v * dv))
    reverse[:leak_rows] = -1e11
    return sweep_file(tmp_path / "forward.txt", forward), sweep_file(tmp_path / "reverse.txt", reverse)


def test_read_vctrl_finds_the_small_signal_crossing(tmp_path):
    """The mean conductance of both directions is g itself, which crosses 1/R0 at 1.2 V exactly; the
    forward sweep alone lands ln(1.01)/8 = 1.24 mV low."""
    forward, reverse = leg_sweeps(tmp_path, leak_rows=100)
    assert N.read_vctrl(forward, reverse, 1e6) == pytest.approx(1.2, abs=1e-6)
    assert N.read_vctrl(forward, reverse, 2e6) == pytest.approx(1.2 - math.log(2) / 8, abs=1e-6)
    rows = np.array(spice.read_table(forward, 2))
    alone = tuning.crossing_v(list(rows[:, 0]), list(rows[:, 1]), 1e6)
    assert alone == pytest.approx(1.2 - math.log(1.01) / 8, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("short", "points, the sweep has 361"),
    ("zero", "zero or not finite"),
    ("missing", "missing"),
    ("unreached", "no vctrl"),
    ("never conducts", "does not conduct"),
])
def test_read_vctrl_refuses_a_bad_sweep(tmp_path, case, message):
    forward, reverse = leg_sweeps(tmp_path)
    lines = reverse.read_text().splitlines(keepends=True)
    if case == "never conducts":
        rows = spice.read_table(forward, 2)
        sweep_file(reverse, [-r / 2 for _, r in rows])
    elif case == "short":
        reverse.write_text("".join(lines[:-1]))
    elif case == "zero":
        reverse.write_text("".join(lines[:50]) + lines[50].split()[0] + " 0\n" + "".join(lines[51:]))
    elif case == "missing":
        reverse.unlink()
    with pytest.raises(N.FilterNoiseError, match=message):
        N.read_vctrl(forward, reverse, 1e3 if case == "unreached" else 1e6)



# THE LEG CELL

LEG_TEXT = N.LEG.read_text()


def test_leg_devices_of_the_cell():
    mos, poly = N.leg_devices(LEG_TEXT)
    assert mos == [("XM1", "sky130_fd_pr__nfet_01v8"), ("XM2", "sky130_fd_pr__nfet_01v8")]
    assert poly[:2] == ("XR1", "sky130_fd_pr__res_xhigh_po_0p35")
    assert "W=0.35" in poly[2] and "L=27" in poly[2]
    v = N.vectors(LEG_TEXT)
    assert v.mos == ("onoise.m.xleg.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xleg.xm2.msky130_fd_pr__nfet_01v8")
    assert v.heads == ("onoise_r.xleg.xr1.x0.rend1", "onoise_r.xleg.xr1.x0.rend2")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("ds_rmos_leg", "ds_other_leg"), "no ds_rmos_leg"),
    (lambda t: t.replace("XM2 ", "XR2 n2 b vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=5\nXM2 "), "2 poly parts"),
    (lambda t: t.replace("XM2 ", "XC1 n2 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5\nXM2 "), "neither"),
    (lambda t: t.replace("XM2 ", "R9 n2 vss 1k\nXM2 "), "not an instance"),
    (lambda t: t.replace("XR1", "* XR1"), "0 poly parts"),
    (lambda t: t.replace("XM1", "* XM1").replace("XM2", "* XM2"), "0 tuning devices"),
])
def test_leg_devices_refuses_a_bad_netlist(edit, message):
    text = edit(LEG_TEXT)
    assert text != LEG_TEXT
    with pytest.raises(N.FilterNoiseError, match=message):
        N.leg_devices(text)


def test_noise_deck_marks_all_filled():
    text = N.noise_deck(pdk.corner_by_name("tt"), 1.2345, 0.375, 0.01)
    assert "@" not in text
    assert "Xpoly pa pb 0 sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=27" in text
    assert "noise v(out) Va dec 20 100 10000 1" in text


# REPORT

def corners_and_legs(names_temps, flicker_share=0.0, excess=-0.1):
    """Corners of op-amps at 20 nV/rtHz and nominal MiM, each with a leg of its own temperature."""
    f_hz = G.grid()
    corners = {n: G.Corner(n, t, 1.0, np.full(len(f_hz), 4e-16), 2e-12, f_hz) for n, t in names_temps}
    legs = {n: legnoise(temp_c=t, name=n, flicker_share=flicker_share, excess=excess) for n, t in names_temps}
    return corners, legs


def test_total_just_past_the_limit_fails():
    corners, legs = corners_and_legs([("tt", 27.0)])
    total = corners["tt"].noise(FILTER, legs["tt"].scaled).total_uvrms
    text, failed = N.report(N.assess(FILTER, corners, legs, total * (1 + 1e-6)))
    assert not failed and "over the limit" not in text and "misses" not in text
    text, failed = N.report(N.assess(FILTER, corners, legs, total * (1 - 1e-6)))
    assert failed and "over the limit" in text and "misses" in text and text.endswith("at tt")


def test_measured_flicker_adds_to_step_3():
    """A leg with flicker raises the total over step 3's 4kT/R figure and lowers the bound; without
    flicker the two are the same, whatever ngspice's shortfall."""
    for share, same in ((0.0, True), (2.0, False)):
        corners, legs = corners_and_legs([("tt", 27.0)], flicker_share=share)
        result = N.assess(FILTER, corners, legs, 45.0)
        measured, plain = result.noise("tt").total_uvrms, corners["tt"].noise(FILTER).total_uvrms
        if same:
            g = result.noise("tt")
            assert g.poly_uvrms ** 2 / g.units_uvrms ** 2 == pytest.approx(0.2, rel=1e-9)
            assert measured == pytest.approx(plain, rel=1e-9)
            assert result.bounds_ohm["tt"] == pytest.approx(result.step3_bounds_ohm["tt"], rel=1e-9)
        else:
            assert measured > plain * 1.01
            assert result.bounds_ohm["tt"] < result.step3_bounds_ohm["tt"]


def test_report_names_the_least_bound_in_both_orders():
    for order in ([("tt", 27.0), ("sf_hot", 85.0)], [("sf_hot", 85.0), ("tt", 27.0)]):
        corners, legs = corners_and_legs(order)
        result = N.assess(FILTER, corners, legs, 45.0)
        text, failed = N.report(result)
        least = [line for line in text.splitlines() if line.startswith("least")]
        assert least and least[0].split()[2:4] == ["at", "sf_hot"]
        assert result.bounds_ohm["sf_hot"] < result.bounds_ohm["tt"]
        assert [line.split()[0] for line in text.splitlines()[3:5]] == [n for n, _ in order]


def test_report_fails_a_leg_even_under_the_limit():
    corners, legs = corners_and_legs([("tt", 27.0)])
    legs["tt"] = legnoise(excess=2 * N.THERMAL_TOL)
    text, failed = N.report(N.assess(FILTER, corners, legs, 80.0))
    assert failed and "FAIL " + READS_ABOVE in text and "over the limit" not in text


def test_report_of_a_limit_that_no_r0_holds():
    corners, legs = corners_and_legs([("tt", 27.0)])
    text, failed = N.report(N.assess(FILTER, corners, legs, 1.0))
    assert failed and "none from 100" in text and "none at tt" in text


def test_assess_refuses_legs_that_do_not_match_the_corners():
    corners, legs = corners_and_legs([("tt", 27.0), ("sf_hot", 85.0)])
    with pytest.raises(N.FilterNoiseError, match="legs measured at tt, the noise corners are"):
        N.assess(FILTER, corners, {"tt": legs["tt"]}, 45.0)
    legs["sf_hot"] = legnoise(temp_c=27.0, name="sf_hot")
    with pytest.raises(N.FilterNoiseError, match="sf_hot: the leg was measured at 27 C, the corner is at 85 C"):
        N.assess(FILTER, corners, legs, 45.0)


# NGSPICE

@pytest.fixture(scope="module")
def printed_run(tmp_path_factory):
    """The leg at tt's own unit resistance, which is R0 at nominal MiM."""
    root, printed = tmp_path_factory.mktemp("filternoise"), io.StringIO()
    target = FILTER.r0_ohm / G.cap_factor(pdk.corner_by_name("tt"), design.load()["mim"])
    with contextlib.redirect_stdout(printed):
        leg = N.measure_legs({"tt": target}, root, 1)["tt"]
    return leg, printed.getvalue().splitlines()


@pytest.fixture(scope="module")
def tt_leg(printed_run):
    return printed_run[0]


def test_a_line_a_corner_for_the_search_and_the_noise_run(printed_run):
    g, lines = printed_run
    search, noise = lines
    assert search.startswith(f"filter-noise tt leg search: vctrl {g.vctrl_v:.4f} V for {g.target_ohm / 1e3:.1f} kOhm (")
    assert noise.startswith(f"filter-noise tt leg noise: R_leg {g.r_leg_ohm / 1e3:.1f} kOhm, flicker "
                            f"{g.flicker_share:.2%} of the figure at {N.BAND_HZ[0]:g} Hz (")
    assert all(re.search(r"\(\d+\.\d s\)$", line) for line in lines)


def test_tt_leg_holds_its_value_and_the_poly_split(tt_leg):
    """The leg search hits R0 in small signal, the simulated poly part matches the kit's equations and
    ngspice gives the heads only. ngspice reads 9 to 13 % under 4kT/R (see the next case), which
    passes the one-sided check."""
    g = tt_leg
    assert g.target_ohm == FILTER.r0_ohm
    assert abs(g.leg_error) <= N.LEG_TOL
    assert abs(g.poly_error) <= N.POLY_TOL
    assert g.simulated_poly_share <= N.BODY_GUARD
    assert g.r_poly_ohm == pytest.approx(198.9e3, rel=0.002)
    assert -0.13 < g.excess < -0.09
    assert g.failed == []


@pytest.mark.xfail(strict=True, reason="ngspice's tnoimod 1 subtracts the kit's induced-gate term (rnoib 0.26) "
                   "from the channel noise and adds no gate-side source, so at vds 0 the leg's total reads 9 to 15 % "
                   "under 4kT/R at the design's unit levels (11.4 % at tt, make filter-noise)")
def test_tt_leg_total_is_4kt_over_r(tt_leg):
    g = tt_leg
    k = int(np.argmin(np.abs(g.f_hz - 1e3)))
    assert g.f_hz[k] == pytest.approx(1e3, rel=1e-9)
    assert g.reading_a2hz[k] == pytest.approx(g.four_kt / g.r_leg_ohm + g.flicker_a2hz[k], rel=0.03, abs=0)
