import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from designsizer.kit import spice
from designsizer.opamp import polefit, predict

TWO_PI = 2 * math.pi
F_HZ = np.logspace(0, 9, 361)                     # the loop bench's grid, 40 a decade
POLES_HZ = (-150.0, -2.4e6, -1.1e8)
ZEROS_HZ = (2.5e7, -4.6e6)                        # one in each half-plane
DC_GAIN = 5830.0


def rational(f_hz, poles_hz, zeros_hz, dc_gain):
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    h = np.full(s.shape, dc_gain, dtype=complex)
    for z in zeros_hz:
        h *= 1 - s / (TWO_PI * z)
    for p in poles_hz:
        h /= 1 - s / (TWO_PI * p)
    return h


def assert_roots(found_rad_s, expected_hz, tolerance):
    """Every expected root has a found root of the same sign within tolerance, one for one."""
    found = sorted(np.asarray(found_rad_s) / TWO_PI, key=abs)
    expected = sorted(expected_hz, key=abs)
    assert len(found) == len(expected)
    for f, e in zip(found, expected):
        assert abs(f.imag) <= tolerance * abs(e)
        assert f.real == pytest.approx(e, rel=tolerance)


# FIT OF KNOWN FUNCTIONS

def test_fit_recovers_poles_and_zeros():
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    result = polefit.fit(F_HZ, h, 3, 2)
    assert_roots(result.poles, POLES_HZ, 0.01)
    assert_roots(result.zeros, ZEROS_HZ, 0.01)
    assert result.dc_gain == pytest.approx(DC_GAIN, rel=0.01)
    assert (result.n_poles, result.n_zeros, result.band_hz) == (3, 2, (1.0, 1e9))
    assert result.max_error < 1e-9
    assert np.allclose(result.response(F_HZ), h, rtol=1e-9, atol=0)


def test_fit_with_noise_still_recovers_them():
    rng = np.random.default_rng(1)
    clean = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    noisy = clean * (1 + 1e-6 * (rng.standard_normal(F_HZ.size) + 1j * rng.standard_normal(F_HZ.size)))
    result = polefit.fit(F_HZ, noisy, 3, 2)
    assert_roots(result.poles, POLES_HZ, 0.01)
    assert_roots(result.zeros, ZEROS_HZ, 0.01)
    assert 1e-6 < result.max_error < 1e-5


@pytest.mark.parametrize("poles_hz, zeros_hz", [
    (POLES_HZ, (2.5e7,)),                                   # two degrees down: the numerator held
    ((-1e3, -1e6), (-3e4, 5e5)),                            # as many zeros as poles
    ((-1e2, -1e5), ()),                                     # no zero
])
def test_fit_of_other_degrees(poles_hz, zeros_hz):
    result = polefit.fit(F_HZ, rational(F_HZ, poles_hz, zeros_hz, -40.0), len(poles_hz), len(zeros_hz))
    assert_roots(result.poles, poles_hz, 1e-6)
    assert_roots(result.zeros, zeros_hz, 1e-6)
    assert result.dc_gain == pytest.approx(-40.0, rel=1e-6)


def test_complex_poles_come_in_pairs():
    s = 2j * math.pi * F_HZ
    w0 = TWO_PI * 1e5
    h = w0 ** 2 / (s ** 2 + s * w0 / 5 + w0 ** 2) / (1 + s / (TWO_PI * 1e7))
    result = polefit.fit(F_HZ, h, 3, 0)
    upper = [p for p in result.poles if p.imag > 0]
    assert len(upper) == 1 and np.conj(upper[0]) in result.poles
    assert abs(upper[0]) == pytest.approx(w0, rel=1e-6)
    assert abs(upper[0]) / (2 * abs(upper[0].real)) == pytest.approx(5.0, rel=1e-6)


def test_the_fit_error_is_the_fit_against_the_response():
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    short = polefit.fit(F_HZ, h, 2, 1)
    error = np.abs(short.response(F_HZ) - h) / np.abs(h)
    assert short.max_error == pytest.approx(float(np.max(error)), rel=1e-12)
    assert short.rms_error == pytest.approx(float(np.sqrt(np.mean(error ** 2))), rel=1e-12)
    assert short.max_error > 0.1


def test_band_limits_the_fit():
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    result = polefit.fit(F_HZ, h, 2, 1, (1.0, 1e6))
    assert result.band_hz == (1.0, 1e6)
    inside = F_HZ <= 1e6
    assert result.max_error == pytest.approx(float(np.max(np.abs(result.response(F_HZ[inside]) / h[inside] - 1))), rel=1e-9)


# DEGREE

def test_least_degree_under_the_bound():
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    result = polefit.fit_least_degree(F_HZ, h, (1.0, 1e9), bound=1e-6)
    assert (result.n_poles, result.n_zeros) == (3, 2)
    assert result.max_error < 1e-6


@pytest.mark.parametrize("share, degree", [(1.01, (2, 1)), (0.99, None)])
def test_bound_just_above_and_below_a_fit(share, degree):
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    error = polefit.fit(F_HZ, h, 2, 1).max_error
    assert min(polefit.fit(F_HZ, h, 1, n).max_error for n in (0, 1)) > 1.01 * error
    result = polefit.fit_least_degree(F_HZ, h, (1.0, 1e9), bound=share * error)
    if degree:
        assert (result.n_poles, result.n_zeros) == degree
    else:
        assert (result.n_poles, result.n_zeros) > (2, 1) and result.max_error < share * error


def test_no_degree_under_the_bound_fails():
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    with pytest.raises(polefit.PoleFitError, match="no fit of up to 2 poles came under 1e-06"):
        polefit.fit_least_degree(F_HZ, h, (1.0, 1e9), bound=1e-6, most_poles=2)


@pytest.mark.parametrize("errors, closest", [
    ((0.01, 0.02, 0.03, 0.04), "0 over 1 at 0.01"),
    ((0.04, 0.03, 0.02, 0.01), "2 over 2 at 0.01"),
    ((0.03, 0.01, 0.04, 0.02), "1 over 1 at 0.01"),
])
def test_no_degree_under_the_bound_names_the_closest_in_any_order(monkeypatch, errors, closest):
    trials = [(1, 0), (1, 1), (2, 1), (2, 2)]

    def fit(f_hz, h, n_poles, n_zeros, band_hz):
        return SimpleNamespace(n_poles=n_poles, n_zeros=n_zeros, max_error=errors[trials.index((n_poles, n_zeros))])

    monkeypatch.setattr(polefit, "fit", fit)
    with pytest.raises(polefit.PoleFitError, match=f"; the closest was {closest}$"):
        polefit.fit_least_degree(F_HZ, np.ones(len(F_HZ)), (1.0, 1e9), bound=1e-3, most_poles=2)


# REFUSED RESPONSES

def test_shortest_response_for_the_degrees():
    f = np.logspace(0, 9, 6)          # n_poles + n_zeros + 1 points
    h = rational(f, POLES_HZ, ZEROS_HZ, DC_GAIN)
    assert_roots(polefit.fit(f, h, 3, 2).poles, POLES_HZ, 1e-6)
    with pytest.raises(polefit.PoleFitError, match="5 points in .* are too few for 2 zeros over 3 poles"):
        polefit.fit(f[:5], h[:5], 3, 2)


@pytest.mark.parametrize("where, value", [("h", math.nan), ("h", math.inf), ("f", math.nan), ("f", math.inf)])
def test_response_that_is_not_finite_fails(where, value):
    f = F_HZ.copy()
    h = rational(f, POLES_HZ, ZEROS_HZ, DC_GAIN)
    (f if where == "f" else h)[100] = value
    with pytest.raises(polefit.PoleFitError, match="nan or inf"):
        polefit.fit(f, h, 3, 2)


def test_unequal_lengths_fail():
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    with pytest.raises(polefit.PoleFitError, match="361 frequencies against 360 values"):
        polefit.fit(F_HZ, h[:-1], 3, 2)
    with pytest.raises(polefit.PoleFitError, match="360 frequencies against 361 values"):
        polefit.fit(F_HZ[1:], h, 3, 2)


@pytest.mark.parametrize("edit", [
    lambda f: f[::-1],
    lambda f: np.concatenate([f[:10], f[9:]])[:-1],     # one frequency twice
    lambda f: np.concatenate([[0.0], f[1:]]),
    lambda f: np.concatenate([[-1.0], f[1:]]),
])
def test_frequencies_not_positive_and_rising_fail(edit):
    with pytest.raises(polefit.PoleFitError, match="not positive and rising"):
        polefit.fit(edit(F_HZ.copy()), rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN), 3, 2)


@pytest.mark.parametrize("n_poles, n_zeros", [(0, 0), (2, 3), (3, -1), (2.0, 1), (True, 0)])
def test_degrees_out_of_range_fail(n_poles, n_zeros):
    with pytest.raises(polefit.PoleFitError, match="the fit needs"):
        polefit.fit(F_HZ, rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN), n_poles, n_zeros)


def test_empty_or_zero_response_fails():
    with pytest.raises(polefit.PoleFitError, match="empty"):
        polefit.fit([], [], 1, 0)
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    h[5] = 0
    with pytest.raises(polefit.PoleFitError, match="is 0 at a frequency"):
        polefit.fit(F_HZ, h, 3, 2)


def test_band_without_enough_points_fails():
    h = rational(F_HZ, POLES_HZ, ZEROS_HZ, DC_GAIN)
    with pytest.raises(polefit.PoleFitError, match="too few"):
        polefit.fit(F_HZ, h, 3, 2, (2e9, 3e9))
    with pytest.raises(polefit.PoleFitError, match="not a rising band"):
        polefit.fit(F_HZ, h, 3, 2, (1e6, 1e6))


# RESULT FILES

def ac_line(f_hz, values):
    return " ".join(f"{f_hz:.9e} {v.real:.9e} {v.imag:.9e}" for v in values)


def write_ac(path, f_hz, va, vb, ia, vo):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(ac_line(f, [a, b, i, o]) for f, a, b, i, o in zip(f_hz, va, vb, ia, vo)) + "\n")


F_SHORT = np.logspace(0, 9, 37)


def two_port(f_hz):
    """A linear network at the break: vo = alpha vA + beta vB, iA = y11 vA + y12 vB."""
    s = 2j * math.pi * f_hz
    return {"alpha": 0.2 / (1 + s / 1e7), "beta": 1e4 / (1 + s / 1e3), "y11": 1e-6 + s * 2e-12,
            "y12": s * 0.5e-12}


def injection_runs(folder, f_hz):
    """Both runs of the bench, with the B side drawing g_B vB: vB = vA + 2 with iA = -g_B vB, then 2
    injected into B with vB = vA."""
    n = two_port(f_hz)
    g_b = 3e-6 + 2j * math.pi * f_hz * 1e-12
    y = n["y11"] + n["y12"] + g_b

    # voltage run
    vb = 2 * n["y11"] / y
    va = vb - 2
    ia = n["y11"] * va + n["y12"] * vb
    write_ac(folder / "diff" / "vinj.txt", f_hz, va, vb, ia, n["alpha"] * va + n["beta"] * vb)

    # current run
    vb = 2 / y
    write_ac(folder / "diff" / "iinj.txt", f_hz, vb, vb, (n["y11"] + n["y12"]) * vb, (n["alpha"] + n["beta"]) * vb)
    return n


def test_injected_response_is_vo_over_vb(tmp_path):
    path = tmp_path / "vinj.txt"
    write_ac(path, [1.0, 10.0], [1 + 1j, 2], [0.5 - 0.5j, 4j], [0, 1], [3 + 0j, -8])
    f, h = polefit.read_response(path)
    assert f.tolist() == [1.0, 10.0]
    assert np.allclose(h, [3 / (0.5 - 0.5j), -8 / 4j], rtol=1e-9)


def test_driven_response_leaves_no_current_at_the_break(tmp_path):
    n = injection_runs(tmp_path, F_SHORT)
    f, h = polefit.driven_response(tmp_path)
    assert np.allclose(f, F_SHORT, rtol=1e-9, atol=0)
    assert np.allclose(h, n["beta"] - n["alpha"] * n["y12"] / n["y11"], rtol=1e-6, atol=0)
    _, injected = polefit.opamp_response(tmp_path, "injected")
    assert not np.allclose(h, injected, rtol=1e-3)


def test_unknown_response_fails(tmp_path):
    with pytest.raises(polefit.PoleFitError, match="unknown response 'closed'"):
        polefit.opamp_response(tmp_path, "closed")


@pytest.mark.parametrize("response", polefit.RESPONSES)
def test_missing_result_file_fails(tmp_path, response):
    with pytest.raises(polefit.PoleFitError, match="missing"):
        polefit.fit_opamp(tmp_path, response)


def test_missing_current_run_fails(tmp_path):
    injection_runs(tmp_path, F_SHORT)
    (tmp_path / "diff" / "iinj.txt").unlink()
    with pytest.raises(polefit.PoleFitError, match="iinj.txt is missing"):
        polefit.driven_response(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("e+00", "x", 1), "unparsed line"),
    (lambda text: text.replace("\n", " 1.0\n", 1), "13 numbers, expected 12"),
    (lambda text: re.sub(r"^\S+", "nan", text, count=1), "not finite"),
    (lambda text: "", "empty"),
])
def test_garbled_result_file_fails(tmp_path, edit, message):
    injection_runs(tmp_path, F_SHORT)
    path = tmp_path / "diff" / "vinj.txt"
    path.write_text(edit(path.read_text()))
    for response in polefit.RESPONSES:
        with pytest.raises(polefit.PoleFitError, match=message):
            polefit.fit_opamp(tmp_path, response)


def test_runs_on_different_grids_fail(tmp_path):
    injection_runs(tmp_path, F_SHORT)
    n = two_port(F_SHORT * 1.01)
    path = tmp_path / "diff" / "iinj.txt"
    write_ac(path, F_SHORT * 1.01, *([n["beta"]] * 4))
    with pytest.raises(polefit.PoleFitError, match="different frequency grids"):
        polefit.driven_response(tmp_path)


# PAIRING

MODEL = SimpleNamespace(p1=-TWO_PI * 150, p2=-TWO_PI * 2.44e6, p3=-TWO_PI * 1.08e8, z1=-TWO_PI * 4.59e6)


def fit_with(poles_hz, zeros_hz, band_hz=(1.0, 3e8)):
    return polefit.Fit(TWO_PI * np.array(poles_hz, dtype=complex), TWO_PI * np.array(zeros_hz, dtype=complex),
                       1.0, len(poles_hz), len(zeros_hz), band_hz, 0.0, 0.0, 1)


def fitted_hz(pairing, name):
    (match,) = [m for m in pairing.matches if m.name == name]
    return match.fitted.real / TWO_PI


@pytest.mark.parametrize("order", [1, -1])
def test_pairing_takes_the_nearest_in_either_order(order):
    poles = [-157, -2.5e6, -2.2e6, -1.35e8][::order]          # 2.5e6 is nearer 2.44e6 in log frequency
    pairing = polefit.pair(fit_with(poles, [-4.5e6, -5.6e6][::order]), MODEL)
    assert [m.name for m in pairing.matches] == ["p1", "p2", "p3", "z1"]
    assert fitted_hz(pairing, "p2") == pytest.approx(-2.5e6, rel=1e-12)
    assert fitted_hz(pairing, "z1") == pytest.approx(-4.5e6, rel=1e-12)
    assert [p.real / TWO_PI for p in pairing.poles] == pytest.approx([-2.2e6], rel=1e-12)
    assert [z.real / TWO_PI for z in pairing.zeros] == pytest.approx([-5.6e6], rel=1e-12)
    (p2,) = [m for m in pairing.matches if m.name == "p2"]
    assert p2.ratio == pytest.approx(2.5 / 2.44, rel=1e-12)
    assert p2.same_plane


@pytest.mark.parametrize("order", [1, -1])
def test_a_fitted_root_serves_one_model_root(order):
    model = SimpleNamespace(p1=-TWO_PI * 1e6, p2=-TWO_PI * 1.2e6, p3=None, z1=None)
    pairing = polefit.pair(fit_with([-1.1e6, -5e6][::order], []), model)
    # 1.1e6 is nearer 1.2e6 (log 0.087) than 1e6 (log 0.095), so p1 takes what is left
    assert fitted_hz(pairing, "p2") == pytest.approx(-1.1e6, rel=1e-12)
    assert fitted_hz(pairing, "p1") == pytest.approx(-5e6, rel=1e-12)


def test_pairing_notes_the_other_half_plane():
    pairing = polefit.pair(fit_with([-150, -2.4e6, -1e8], [2e7]), MODEL)
    (z1,) = [m for m in pairing.matches if m.name == "z1"]
    assert not z1.same_plane
    assert z1.ratio == pytest.approx(2e7 / 4.59e6, rel=1e-12)
    table_line = polefit.table([polefit.Row("chosen", "tt", "driven", MODEL, TWO_PI * 2e7,
                                            fit_with([-150, -2.4e6, -1e8], [2e7]), pairing)]).splitlines()[-1]
    assert "2e+07 / -4.59e+06 (4.36, other half-plane)" in table_line


def test_pairing_without_p3_and_z1():
    model = SimpleNamespace(p1=MODEL.p1, p2=MODEL.p2, p3=None, z1=None)
    pairing = polefit.pair(fit_with([-150, -2.4e6, -1e8], [-5e6]), model)
    assert [m.name for m in pairing.matches] == ["p1", "p2"]
    assert len(pairing.poles) == 1 and len(pairing.zeros) == 1


def test_input_pair_zero_takes_what_the_model_leaves():
    pairing = polefit.pair(fit_with([-150, -2.4e6, -1e8], [-4.5e6, 2.2e7, -5.6e6]), MODEL, TWO_PI * 2.16e7)
    assert fitted_hz(pairing, "pair_zero") == pytest.approx(2.2e7, rel=1e-12)
    assert fitted_hz(pairing, "z1") == pytest.approx(-4.5e6, rel=1e-12)
    assert [z.real / TWO_PI for z in pairing.zeros] == pytest.approx([-5.6e6], rel=1e-12)


@pytest.mark.parametrize("zero_hz, cancels", [(-2.07e4 * 1.0199, True), (-2.07e4 * 1.0201, False),
                                               (-2.07e4 / 1.0199, True), (2.07e4, False)])
def test_doublets(zero_hz, cancels):
    pairing = polefit.pair(fit_with([-150, -2.07e4, -2.4e6, -1e8], [-4.5e6, zero_hz]), MODEL)
    assert bool(pairing.doublets) == cancels
    assert len(pairing.poles) == (0 if cancels else 1)


def test_roots_above_the_band_are_counted_not_listed():
    pairing = polefit.pair(fit_with([-150, -2.4e6, -1e8, -2.9e8, -3.1e8], [-4.5e6, 3.5e9]), MODEL)
    assert pairing.beyond == 2
    assert [p.real / TWO_PI for p in pairing.poles] == pytest.approx([-2.9e8], rel=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, "1e6"])
def test_model_root_that_is_not_a_number_fails(value):
    model = SimpleNamespace(p1=MODEL.p1, p2=value, p3=None, z1=None)
    with pytest.raises(polefit.PoleFitError, match="reference p2"):
        polefit.pair(fit_with([-150, -2.4e6], []), model)


# THE OP-AMP AT EVERY CORNER

@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    root = tmp_path_factory.mktemp("polefit")
    return root, predict.run(root, workers=2)


@pytest.fixture(scope="module")
def run_root(predicted):
    return predicted[0]


@pytest.fixture(scope="module")
def rows(run_root):
    return polefit.read_run(run_root)


def row_of(rows, case, corner="tt", response="driven"):
    (row,) = [r for r in rows if (r.case, r.corner, r.response) == (case, corner, response)]
    return row


def test_every_corner_is_fitted_under_the_bound(rows):
    cases = [("chosen", k) for k in predict.CHOSEN_CORNERS] + [("rz_0", "tt"), ("rz_2", "tt")]
    assert [(r.case, r.corner, r.response) for r in rows] == \
        [(case, corner, response) for response in polefit.RESPONSES for case, corner in cases]
    assert all(r.fit.max_error < polefit.OPAMP_ERROR_BOUND for r in rows)
    assert all(r.fit.band_hz == polefit.OPAMP_BAND_HZ for r in rows)


@pytest.mark.parametrize("corner", predict.CHOSEN_CORNERS)
def test_fitted_p1_against_the_simulated_3db_point(predicted, rows, corner):
    (simulated,) = [r.sim for r in predicted[1] if (r.case, r.corner) == ("chosen", corner)]
    for response in polefit.RESPONSES:
        (p1,) = [m for m in row_of(rows, "chosen", corner, response).pairing.matches if m.name == "p1"]
        assert p1.fitted.imag == 0 and p1.fitted.real < 0
        assert abs(p1.fitted) / TWO_PI == pytest.approx(simulated.p1_hz, rel=0.10)


def test_driven_response_against_a_run_with_driven_gates(run_root, tmp_path):
    """The same bench with both gates on ideal sources at the loop's own gate voltage, and the feedback
    network's far end on nothing but its own elements."""
    folder = run_root / "chosen" / "tt" / "diff"
    op = spice.read_table(folder / "op.txt", predict.OP_COLUMNS)[0]
    gate_v = (op[7] + op[9]) / 2
    deck = (folder / "loop.sp").read_text()
    for pattern, line in ((r"^Vbp gp vgp .*$", f"Vbp gp 0 dc {gate_v:.9g} ac 0.5"),
                          (r"^Vbn gn vgn .*$", f"Vbn gn 0 dc {gate_v:.9g} ac 0.5 180"),
                          (r"^Ibp .*$", ""), (r"^Ibn .*$", "")):
        deck, count = re.subn(pattern, line, deck, flags=re.M)
        assert count == 1, pattern
    deck = deck[:deck.index("alter ")] + deck[deck.index(".endc"):]
    spice.run(deck, tmp_path, "driven")
    f, values = predict.read_ac(tmp_path / "vinj.txt")
    f_derived, derived = polefit.driven_response(run_root / "chosen" / "tt")
    assert np.array_equal(f, f_derived)
    assert np.allclose(derived, values["vo"] / values["vb"], rtol=1e-6, atol=0)


def test_input_pair_zero_against_its_hand_value(rows):
    for r in rows:
        if r.response != "driven":
            continue
        (zero,) = [m for m in r.pairing.matches if m.name == polefit.PAIR_ZERO]
        assert zero.fitted.imag == 0 and zero.fitted.real > 0, (r.case, r.corner)
        assert zero.ratio == pytest.approx(1.0, abs=0.15), (r.case, r.corner)


@pytest.mark.parametrize("case, right_half_plane", [("rz_0", True), ("rz_2", False), ("chosen", False)])
def test_miller_zero_against_the_model(rows, case, right_half_plane):
    (z1,) = [m for m in row_of(rows, case).pairing.matches if m.name == "z1"]
    assert (z1.fitted.real > 0) == right_half_plane
    assert z1.same_plane
    assert z1.ratio == pytest.approx(1.0, abs=0.3)


def test_table_has_a_line_for_every_row(rows):
    for response in polefit.RESPONSES:
        lines = polefit.table(rows, response).splitlines()
        assert len(lines) == 2 + len(rows) // len(polefit.RESPONSES)
        assert all(line.count("|") == lines[0].count("|") for line in lines)
    assert "| chosen | tt |" in polefit.table(rows)


def test_main_on_a_missing_run_fails(tmp_path):
    with pytest.raises(polefit.PoleFitError, match="vinj.txt is missing"):
        polefit.main([str(tmp_path / "nothing")])
