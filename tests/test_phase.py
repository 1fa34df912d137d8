import cmath
import contextlib
import io
import math
import os
import re
from dataclasses import replace

import numpy as np
import pytest

from designsizer.kit import design, pdk
from designsizer.opamp import opamp, phase

LOAD = opamp.Load(c_f_pf=13.0, lead_ns=220.0, r_f_kohm=1000.0, r_in_kohm=1000.0, r_out_kohm=500.0,
                  c_in_pf=2.0, c_out_pf=3.0)
F_CORNER_HZ = 1 / (2 * math.pi * 1e6 * 13e-12)   # where C_F's reactance equals R_F


# CLOSED FORM

def test_integrator_without_the_lead():
    h = complex(phase.ideal(F_CORNER_HZ, LOAD, 0.0))
    assert h == pytest.approx(-1 / (1 + 1j), rel=1e-12)
    assert math.degrees(cmath.phase(h)) == pytest.approx(135.0, abs=1e-9)
    assert complex(phase.reference(F_CORNER_HZ, LOAD)) == h


def test_integrator_with_a_lead_of_r_f():
    # C_F's reactance equals R_F, so Z_F = R_F (1 - j) / (2 - j) = R_F (3 - j) / 5
    h = complex(phase.ideal(F_CORNER_HZ, LOAD, 1e6))
    assert h == pytest.approx(-(3 - 1j) / 5, rel=1e-12)


def test_integrator_scales_with_r_in_and_leads_with_its_resistor():
    halved = replace(LOAD, r_in_kohm=500.0)
    assert complex(phase.ideal(1e4, halved, 0.0)) == pytest.approx(2 * complex(phase.ideal(1e4, LOAD, 0.0)), rel=1e-12)
    lead = phase.phase_error_deg(phase.ideal(1e4, LOAD, LOAD.r_lead_ohm), phase.reference(1e4, LOAD))
    assert 0.2 < float(lead) < math.degrees(2 * math.pi * 1e4 * 220e-9)


def test_feedback_factor():
    bare = replace(LOAD, c_in_pf=0.0)
    # Z_g = R, Z_F = R / (1 + j): beta = (1 + j) / (2 + j) = (3 + j) / 5
    assert complex(phase.feedback_factor(F_CORNER_HZ, bare, 0.0)) == pytest.approx((3 + 1j) / 5, rel=1e-12)
    assert abs(complex(phase.feedback_factor(F_CORNER_HZ, LOAD, 0.0))) < abs((3 + 1j) / 5)


def test_phase_error_sign():
    h = np.array([-1 + 0.5j])
    lag = phase.phase_error_deg(h * cmath.exp(-0.01j), h)
    assert float(lag[0]) == pytest.approx(-math.degrees(0.01), rel=1e-12)


# HAND VALUE

@pytest.mark.parametrize("beta", [1.0, 0.5, 0.584 * cmath.exp(0.244j)])
def test_hand_value_is_about_minus_f_over_beta_gbw(beta):
    found = phase.hand_deg(1e4, 8e5, beta)
    assert found < 0
    assert found == pytest.approx(-math.degrees((1e4 / (beta * 8e5)).real), rel=0.02)


def test_hand_value_with_a_real_beta_is_an_arctangent():
    assert phase.hand_deg(1e4, 8e5, 0.5) == pytest.approx(-math.degrees(math.atan(1e4 / (0.5 * 8e5))), rel=1e-12)


@pytest.mark.parametrize("gbw_hz", [0.0, -8e5, math.nan, math.inf])
def test_hand_value_without_a_gbw_fails(gbw_hz):
    with pytest.raises(phase.PhaseError, match="is not a positive number"):
        phase.hand_deg(1e4, gbw_hz, 0.5)


@pytest.mark.parametrize("simulated, agrees", [
    (-1.0, True), (-1.19, True), (-1.21, False), (-0.81, True), (-0.79, False), (-2.0, False), (-0.5, False), (1.0, False)])
def test_hand_value_catches_a_factor_of_two_and_a_sign(simulated, agrees):
    hand = phase.Hand("tt", 1e4, 8e5, 0.5 + 0j, -1.0, simulated)
    assert hand.agrees == agrees


# RUNS AT EVERY CORNER

@pytest.fixture(scope="module")
def printed_run(tmp_path_factory):
    root, printed = tmp_path_factory.mktemp("phase"), io.StringIO()
    with contextlib.redirect_stdout(printed):
        found = phase.run(None, root, workers=os.cpu_count())
    return root, found, printed.getvalue().splitlines()


@pytest.fixture(scope="module")
def result(printed_run):
    root, found, _ = printed_run
    return root, found


def test_a_line_a_corner_as_it_finishes(printed_run):
    _, found, lines = printed_run
    assert len(lines) == len(found.rows)
    for r in found.rows:
        (line,) = [x for x in lines if x.startswith(f"phase {r.corner}: ")]
        assert line.startswith(f"phase {r.corner}: phase error at 10 kHz {r.no_lead_deg[1]:+.3f} deg without the "
                               f"lead, {r.lead_deg[1]:+.3f} deg with it (")
        assert re.search(r"\(\d+\.\d s\)$", line)


def test_every_corner_passes(result):
    _, found = result
    assert [r.corner for r in found.rows] == [c.name for c in pdk.corner_list()]
    assert phase.failures(found) == []


def test_simulated_lag_matches_the_hand_value(result):
    _, found = result
    hand = found.hand
    assert hand.corner == "tt" and hand.f_hz == 1e4
    assert 0.3e6 < hand.gbw_hz < 3e6
    assert hand.simulated_deg < 0
    assert hand.agrees, f"simulated {hand.simulated_deg:.3f} deg, hand {hand.hand_deg:.3f} deg"


def test_vcvs_run_matches_the_closed_form(result):
    root, found = result
    load = opamp.choices(design.load()).load
    f = np.array(phase.FREQUENCIES_HZ)
    for variant in phase.IDEAL_VARIANTS:
        assert found.ideal_deviation[variant] <= phase.IDEAL_TOLERANCE
        h_vcvs = phase.read_ac(root / "tt" / variant / "ac.txt")
        closed = phase.ideal(f, load, phase.lead_ohm(variant, load))
        assert np.allclose(phase.phase_error_deg(h_vcvs, closed), 0, atol=1e-3)
        assert np.allclose(np.abs(h_vcvs / closed), 1, atol=1e-4)
    # the two variants differ by far more than the tolerance, so the check sees the lead
    with_lead = phase.read_ac(root / "tt" / "ideal_lead" / "ac.txt")
    without = phase.read_ac(root / "tt" / "ideal_no_lead" / "ac.txt")
    assert np.all(phase.phase_error_deg(with_lead, without) > 0.1)


def test_runs_settle_and_the_lead_helps_at_tt(result):
    _, found = result
    (row,) = [r for r in found.rows if r.corner == "tt"]
    assert all(v < 0 for v in row.no_lead_deg)
    assert row.lead_fails == []
    assert phase.failures(found) == []


def test_corners_without_tt_are_refused(tmp_path):
    with pytest.raises(phase.PhaseError, match="lack tt"):
        phase.run(["ss_cold_rchigh"], tmp_path)


def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(phase, "BENCH", tmp_path / "opamp_phase.spice")
    monkeypatch.setattr(phase, "RUN_ROOT", tmp_path / "runs")
    with pytest.raises(phase.PhaseError, match="bench template"):
        phase.main()


def test_runs_that_leave_no_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(phase.spice, "run_many", lambda jobs, workers=None, finished=None: ["" for _ in jobs])
    monkeypatch.setattr(phase, "RUN_ROOT", tmp_path / "runs")
    with pytest.raises(phase.PhaseError, match="op.txt is missing"):
        phase.main()


# RESULTS

def ac_text(rows):
    return "".join(" ".join(f"{v:.8e}" for v in r) + "\n" for r in rows)


def good_rows():
    return [[f, 1.0, 0.0, f, -0.5, 0.5] for f in phase.FREQUENCIES_HZ]


def test_ac_result_reads(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(ac_text(good_rows()))
    assert np.allclose(phase.read_ac(path), -0.5 + 0.5j)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("1.00000000e+00", "x", 1), "unparsed line"),
    (lambda t: t.replace("5.00000000e-01\n", "\n", 1), "5 numbers, expected 6"),
    (lambda t: t.replace("-5.00000000e-01", "nan", 1), "not finite"),
    (lambda t: t.replace("-5.00000000e-01", "inf", 1), "not finite"),
    (lambda t: t.split("\n", 1)[1], "frequencies"),
    (lambda t: t.replace("1.20000000e+04", "1.30000000e+04", 1), "frequencies"),
    (lambda t: t.replace("1.00000000e+00 0.00000000e+00", "0.00000000e+00 0.00000000e+00", 1), "input is zero"),
    (lambda t: "", "empty"),
])
def test_garbled_ac_result_fails(tmp_path, edit, message):
    path = tmp_path / "ac.txt"
    path.write_text(edit(ac_text(good_rows())))
    with pytest.raises(phase.PhaseError, match=message):
        phase.read_ac(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(phase.PhaseError, match="missing"):
        phase.read_ac(tmp_path / "ac.txt")
    for ideal in (False, True):
        with pytest.raises(phase.PhaseError, match="missing"):
            phase.settled(tmp_path / "op.txt", 0.375, ideal)
    with pytest.raises(phase.PhaseError, match="missing"):
        phase.loop_gbw(tmp_path, 0.375)


def op_line(idd_a, outp_v, outn_v):
    return " ".join(f"0 {v}" for v in (idd_a, outp_v, outn_v, 0.375, 0.375)) + "\n"


@pytest.mark.parametrize("idd_a, vocm_v, good", [
    (30e-6, 0.375 + 0.049, True),
    (30e-6, 0.375 + 0.051, False),
    (30e-6, 0.375 - 0.051, False),
    (0.0, 0.375, False),
])
def test_false_operating_point_fails(tmp_path, idd_a, vocm_v, good):
    path = tmp_path / "op.txt"
    path.write_text(op_line(idd_a, vocm_v + 0.1, vocm_v - 0.1))
    if good:
        assert phase.settled(path, 0.375, False)[1] == idd_a
    else:
        with pytest.raises(phase.PhaseError, match="false operating point"):
            phase.settled(path, 0.375, False)


def test_ideal_run_is_read_without_a_cm_judgement(tmp_path):
    # the VCVS pair's output CM is vcm by construction, so no CM figure of an ideal run is judged
    path = tmp_path / "op.txt"
    path.write_text(op_line(0.0, 0.375 + 0.2, 0.375))
    assert phase.settled(path, 0.375, True)[3] == pytest.approx(0.575, abs=1e-12)


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(op_line(30e-6, "nan", 0.375))
    for ideal in (False, True):
        with pytest.raises(phase.PhaseError, match="nan"):
            phase.settled(path, 0.375, ideal)
    path.write_text(op_line(30e-6, 0.375, 0.375).replace("\n", " 0 1\n"))
    with pytest.raises(phase.PhaseError, match="12 numbers, expected 10"):
        phase.settled(path, 0.375, True)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_phase_error_that_is_not_finite_fails(value):
    with pytest.raises(phase.PhaseError, match="not finite"):
        phase.row("tt", [-1.0, value, -1.2], [-0.5, -0.6, -0.7])
    with pytest.raises(phase.PhaseError, match="not finite"):
        phase.row("tt", [-1.0, -1.1, -1.2], [value, -0.6, -0.7])


def test_short_row_fails():
    with pytest.raises(phase.PhaseError, match="expected 3 each"):
        phase.row("tt", [-1.0, -1.1], [-0.5, -0.6, -0.7, -0.8])


# WORST AND THE LEAD RULE

@pytest.mark.parametrize("values, picked", [
    ({"tt": -1.0, "ss_cold_rchigh": -1.4}, ("ss_cold_rchigh", -1.4)),
    ({"ss_cold_rchigh": -1.4, "tt": -1.0}, ("ss_cold_rchigh", -1.4)),
    ({"tt": 0.9, "ff_hot_rclow": -1.1}, ("ff_hot_rclow", -1.1)),
    ({"ff_hot_rclow": -1.1, "tt": 0.9}, ("ff_hot_rclow", -1.1)),
    ({"tt": -0.9, "ff_hot_rclow": 1.1}, ("ff_hot_rclow", 1.1)),
    ({"ff_hot_rclow": 1.1, "tt": -0.9}, ("ff_hot_rclow", 1.1)),
    ({"tt": 1.0, "sf_hot": -1.0}, ("tt", 1.0)),
])
def test_worst_is_the_greatest_magnitude(values, picked):
    assert phase.worst(values) == picked


def test_worst_tie_goes_to_the_first_in_both_orders():
    assert phase.worst({"tt": 1.0, "sf_hot": -1.0}) == ("tt", 1.0)
    assert phase.worst({"sf_hot": -1.0, "tt": 1.0}) == ("sf_hot", -1.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(phase.PhaseError, match="nothing"):
        phase.worst({})
    with pytest.raises(phase.PhaseError, match="sf_hot not finite"):
        phase.worst({"tt": -1.0, "sf_hot": math.nan})


@pytest.mark.parametrize("residual, helps", [(-0.99, True), (-1.01, False), (0.99, True), (1.01, False),
                                             (-1.0, False), (1.0, False), (0.0, True)])
@pytest.mark.parametrize("at", range(3))
def test_lead_must_shrink_the_error(residual, helps, at):
    no_lead = [-1.0, -1.0, -1.0]
    lead = [-0.5, -0.5, -0.5]
    lead[at] = residual
    r = phase.row("tt", no_lead, lead)
    assert r.lead_fails == ([] if helps else [phase.FREQUENCIES_HZ[at]])
    result = phase.Result([phase.row("sf_hot", no_lead, [-0.5] * 3), r], {"ideal_no_lead": 1e-6},
                          phase.Hand("tt", 1e4, 8e5, 0.5 + 0j, -1.0, -1.0))
    bad = phase.failures(result)
    line = phase.table(result).splitlines()[4]
    if helps:
        assert bad == [] and line.endswith("yes")
    else:
        khz = f"{phase.FREQUENCIES_HZ[at] / 1e3:g} kHz"
        assert bad == [f"tt: the lead does not shrink the phase error at {khz}"]
        assert line.endswith(f"NO at {khz}")


def test_vcvs_run_off_the_closed_form_fails():
    no_lead, lead = [-1.0] * 3, [-0.5] * 3
    hand = phase.Hand("tt", 1e4, 8e5, 0.5 + 0j, -1.0, -1.0)
    for deviation, good in ((0.99e-4, True), (1.01e-4, False), (math.nan, False)):
        result = phase.Result([phase.row("tt", no_lead, lead)], {"ideal_lead": deviation}, hand)
        assert (phase.failures(result) == []) == good


def test_table_names_the_worst_corner():
    rows = [phase.row("tt", [-0.9, -1.1, -1.3], [-0.7, -0.8, -0.8]),
            phase.row("ss_cold_rchigh", [-1.1, -1.4, -1.6], [-0.9, -1.0, 0.85])]
    text = phase.table(phase.Result(rows, {}, phase.Hand("tt", 1e4, 8e5, 0.5 + 0j, -1.0, -1.0)))
    assert "worst without the lead: -1.100 at 8 kHz (ss_cold_rchigh), -1.400 at 10 kHz (ss_cold_rchigh)" in text
    assert "worst with the lead: -0.900 at 8 kHz (ss_cold_rchigh), -1.000 at 10 kHz (ss_cold_rchigh), " \
           "0.850 at 12 kHz (ss_cold_rchigh)" in text
    rows[1] = phase.row("ss_cold_rchigh", [-1.1, -1.4, -1.6], [-0.9, -1.0, 0.75])
    text = phase.table(phase.Result(rows, {}, phase.Hand("tt", 1e4, 8e5, 0.5 + 0j, -1.0, -1.0)))
    assert "-0.800 at 12 kHz (tt)" in text


# DECKS

def test_decks_fill_and_differ_only_where_they_should(tmp_path):
    load = LOAD
    corner = pdk.corner_by_name("tt")
    nodes = {"o1": 0.65, "tail": 1.2, "t0": 1.5, "x": 0.3, "cmv": 0.65, "vcb": 1.0, "ts": 1.1}
    real = phase.deck(corner, "no_lead", tmp_path / "n.spice", load, 0.375, 2e-6, nodes)
    lead = phase.deck(corner, "lead", tmp_path / "n.spice", load, 0.375, 2e-6, nodes)
    ideal = phase.deck(corner, "ideal_no_lead", tmp_path / "n.spice", load, 0.375, None, None)
    assert real.startswith("* opamp_phase:")
    assert "Rlfp lfp vgn 0.001\n" in real and "Rlfn lfn vgp 0.001\n" in real
    assert "Rlfp lfp vgn 16923.1\n" in lead
    assert "XA vgp vgn outp outn vcm ibias vdd 0 ds_fd_opamp" in real and "Ibias ibias 0 2e-06" in real
    assert "v(xa.o1p)=0.6500" in real
    assert "XA " not in ideal and "Ibias" not in ideal and "xa." not in ideal
    assert "Eap outp vcm vgp vgn 500000\nEan outn vcm vgn vgp 500000" in ideal
    assert "ac lin 3 8000 12000" in real
