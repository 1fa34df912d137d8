import contextlib
import io
import math
import os
import re

import numpy as np
import pytest

from designsizer.kit import design, pdk, spice
from designsizer.opamp import linearity, opamp, schematic

L = linearity
VCM_V = 0.375
CHOICES = opamp.choices(design.load())
LIMIT_MV = CHOICES.cm_excursion_mv
SAMPLES = L.PERIODS * L.SAMPLES
THETA = 2 * np.pi * L.PERIODS * np.arange(SAMPLES) / SAMPLES


# SIGNAL PROCESSING

def test_thd_of_known_harmonics():
    """Hand value: sqrt(3^2 + 1^2 + 0.5^2) mV over 300 mV is -39.435 dB; DC and harmonic 10 do not count."""
    x = (0.4 + 0.3 * np.sin(THETA) + 0.003 * np.sin(3 * THETA + 0.7) + 0.001 * np.cos(5 * THETA)
         + 0.0005 * np.sin(9 * THETA - 1.1) + 0.01 * np.sin(10 * THETA))
    assert L.thd_db(x, L.PERIODS) == pytest.approx(-39.435, abs=0.001)
    h = L.harmonics(x, L.PERIODS, 9)
    assert np.abs(h) == pytest.approx([0.4, 0.3, 0, 0.003, 0, 0.001, 0, 0, 0, 0.0005], abs=1e-12)
    assert np.angle(h[1]) == pytest.approx(-np.pi / 2, abs=1e-9)     # a sine lags the cosine


def test_thd_falls_as_the_harmonic_falls():
    x = np.sin(THETA)
    assert L.thd_db(x + 1e-3 * np.sin(3 * THETA), L.PERIODS) == pytest.approx(-60.0, abs=1e-6)
    assert L.thd_db(x + 1e-4 * np.sin(3 * THETA), L.PERIODS) == pytest.approx(-80.0, abs=1e-6)


@pytest.mark.parametrize("samples, message", [
    (np.zeros(SAMPLES), "no fundamental"),
    (np.where(np.arange(SAMPLES) == 7, np.nan, np.sin(THETA)), "finite"),
    (np.sin(THETA[:30]), "cannot hold harmonic 9"),
])
def test_record_without_a_spectrum_fails(samples, message):
    with pytest.raises(L.LinearityError, match=message):
        L.thd_db(samples, L.PERIODS)


def test_ripple_is_the_second_harmonic_peak_to_peak():
    cm = (VCM_V + 0.002 * np.sin(2 * THETA + 0.3) + 0.001 * np.sin(THETA) + 0.0005 * np.sin(4 * THETA)
          - 0.003)
    assert L.ripple_mv_pp(cm, L.PERIODS) == pytest.approx(4.0, abs=1e-9)


def test_excursion_is_the_largest_distance_from_vcm():
    assert L.excursion_mv(VCM_V + 0.001 + 0.002 * np.cos(2 * THETA), VCM_V) == pytest.approx(3.0, abs=1e-9)
    assert L.excursion_mv(VCM_V - 0.001 - 0.002 * np.cos(2 * THETA), VCM_V) == pytest.approx(3.0, abs=1e-9)


# HAND CALCULATION

def test_integrator_gain_against_the_hand_value():
    """Without the lead resistor |H| = 1 / sqrt(1 + (2 pi 2 kHz 1 MOhm 13 pF)^2) = 0.986918; the lead
    resistor of 220 ns / 13 pF = 16.9 kOhm takes 0.04 % off."""
    assert L.integrator_gain(1e6, 1e6, 13e-12, 0.0) == pytest.approx(0.986918, abs=1e-6)
    load = CHOICES.load
    gain = L.integrator_gain(load.r_f_kohm * 1e3, load.r_in_kohm * 1e3, load.c_f_pf * 1e-12, load.r_lead_ohm)
    assert gain == pytest.approx(0.98648, abs=1e-5)
    assert L.integrator_gain(2e6, 1e6, 13e-12, 0.0, 1e-3) == pytest.approx(2.0, rel=1e-9)
    assert L.side_amplitude_v(gain) == pytest.approx(0.152055, abs=1e-6)


@pytest.mark.parametrize("values", [(0, 1e6, 13e-12, 0), (1e6, 1e6, -13e-12, 0), (1e6, math.nan, 13e-12, 0),
                                    (1e6, 1e6, 13e-12, -1)])
def test_integrator_gain_of_a_bad_value_fails(values):
    with pytest.raises(L.LinearityError, match="not positive"):
        L.integrator_gain(*values)


# CHECK

def transient(thd_db=-60.0, amplitude_v=0.3, excursion_mv=3.0):
    return L.Transient(amplitude_v, thd_db, 0.003, excursion_mv, -excursion_mv, 30.0)


def row(corner="tt", difference_db=0.0, excursion_mv=3.0, reference=True, amplitudes=(0.3, 0.3, 0.3),
        leg_error=0.0):
    return L.Row(corner, 1.2, leg_error, transient(amplitude_v=amplitudes[0], excursion_mv=excursion_mv),
                 transient(-60.0 + difference_db, amplitudes[1]),
                 transient(-60.0, amplitudes[2]) if reference else None, LIMIT_MV)


@pytest.mark.parametrize("difference_db, past", [(0.99, False), (1.0, False), (1.01, True), (1.05, True),
                                                 (-0.99, False), (-1.01, True)])
def test_thd_rule_at_its_limit(difference_db, past):
    r = row(difference_db=difference_db)
    assert r.difference_db == pytest.approx(difference_db, abs=1e-9)
    assert r.margin_db == pytest.approx(1.0 - abs(difference_db), abs=1e-9)
    assert r.failed == (["THD against the reference"] if past else [])


@pytest.mark.parametrize("excursion_mv, past", [(LIMIT_MV - 0.01, False), (LIMIT_MV, False),
                                                 (LIMIT_MV + 0.01, True)])
def test_excursion_limit(excursion_mv, past):
    assert row(excursion_mv=excursion_mv).failed == (["CM excursion"] if past else [])


@pytest.mark.parametrize("bench", range(3))
@pytest.mark.parametrize("share, past", [(0.099, False), (0.101, True), (-0.099, False), (-0.101, True)])
def test_output_amplitude_limit(bench, share, past):
    amplitudes = [0.3, 0.3, 0.3]
    amplitudes[bench] = 0.3 * (1 + share)
    assert row(amplitudes=tuple(amplitudes)).failed == (["output amplitude"] if past else [])


@pytest.mark.parametrize("error, past", [(0.0019, False), (0.0021, True), (-0.0019, False), (-0.0021, True),
                                         (math.nan, True)])
def test_check_leg_limit(error, past):
    assert row(leg_error=error).failed == (["leg at vctrl"] if past else [])


def test_row_without_a_reference_fails():
    r = row(reference=False)
    assert r.failed == ["no reference"]
    assert math.isnan(r.difference_db)


def test_a_nan_thd_fails():
    r = L.Row("tt", 1.2, 0.0, transient(), transient(math.nan), transient(), LIMIT_MV)
    assert r.failed == ["THD against the reference"]


def test_worst_margin_in_both_orders():
    a, b = row("tt", difference_db=0.5), row("sf_hot", difference_db=-0.8)
    assert L.worst([a, b]).corner == "sf_hot"
    assert L.worst([b, a]).corner == "sf_hot"
    assert L.worst([row("tt", 0.3), b, row("fs_cold", 0.9)]).corner == "fs_cold"


def test_worst_margin_tie_goes_to_the_first():
    a, b = row("tt", difference_db=0.5), row("sf_hot", difference_db=-0.5)
    assert a.margin_db == b.margin_db
    assert L.worst([a, b]) is a
    assert L.worst([b, a]) is b


def test_worst_skips_rows_without_a_reference_and_fails_without_any():
    assert L.worst([row("tt", reference=False), row("sf_hot", 0.2)]).corner == "sf_hot"
    with pytest.raises(L.LinearityError, match="no row has a reference"):
        L.worst([row(reference=False)])


def test_largest_excursion_in_both_orders():
    a, b = row("tt", excursion_mv=3.0), row("ss_cold_rchigh", excursion_mv=4.5)
    assert L.largest_excursion([a, b]).corner == "ss_cold_rchigh"
    assert L.largest_excursion([b, a]).corner == "ss_cold_rchigh"
    with pytest.raises(L.LinearityError):
        L.largest_excursion([])


def test_table_marks_failures():
    text = L.table([row("tt"), row("sf_hot", difference_db=1.2), row("fs_cold", reference=False)])
    lines = text.splitlines()
    assert lines[-3].endswith("pass")
    assert lines[-2].endswith("FAIL THD against the reference")
    assert "none" in lines[-1] and lines[-1].endswith("FAIL no reference")


# NETLISTS

CHOSEN = schematic.fd_opamp(opamp.read_sizes())


def test_reference_copy_replaces_the_averaging_network():
    copy = L.reference_copy(CHOSEN)
    lines = copy.splitlines()
    assert [w for w in (line.split()[:1] for line in lines) if w and w[0] in L.AVERAGE_LINES] == []
    assert lines.count(L.IDEAL_AVERAGE) == 1
    assert f".subckt {L.REFERENCE_NAME} inp inn outp outn vcm ibias vdd vss" in lines
    assert lines[-1] == f".ends {L.REFERENCE_NAME}"
    kept = [line for line in CHOSEN.splitlines() if line.split()[:1] not in [[n] for n in L.AVERAGE_LINES]
            and not line.startswith((".subckt", ".ends"))]
    assert [line for line in lines[1:] if line != L.IDEAL_AVERAGE and not line.startswith((".subckt", ".ends"))] \
        == kept
    assert L.subckt_name(copy) == L.REFERENCE_NAME


def without(text, names):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[n] for n in names]) + "\n"


@pytest.mark.parametrize("text", [
    without(CHOSEN, L.AVERAGE_LINES),                                  # the sense gates on the outputs
    without(CHOSEN, ["XCAn"]),
    CHOSEN.replace("XRAp ", "XRAp outp cms vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=1\nXRAp ", 1),
])
def test_reference_copy_without_exactly_one_of_each_line_fails(text):
    with pytest.raises(L.LinearityError, match="exactly one each"):
        L.reference_copy(text)


def test_reference_copy_needs_the_sense_gates_at_cms():
    moved = CHOSEN.replace("XM23 cmv cms ", "XM23 cmv outn ", 1)
    assert moved != CHOSEN
    with pytest.raises(L.LinearityError, match=r"at \['cms', 'outn'\], not both at cms"):
        L.reference_copy(moved)


def test_has_average():
    assert L.has_average(CHOSEN)
    assert not L.has_average(without(CHOSEN, L.AVERAGE_LINES))


def test_netlist_of_two_subcircuits_fails():
    with pytest.raises(L.LinearityError, match="2 subcircuits"):
        L.subckt_name(CHOSEN + CHOSEN)


def test_nodeset_names_the_sense_node_only_where_there_is_one():
    nodes = {"o1": 0.6, "tail": 1.0, "t0": 1.4, "x": 0.3, "cmv": 0.6, "vcb": 0.9, "ts": 1.1}
    assert "v(xa.cms)=0.375" in L.nodeset(CHOSEN, VCM_V, nodes)
    bare = without(CHOSEN, L.AVERAGE_LINES).replace(" cms ", " outp ")
    assert "cms" not in L.nodeset(bare, VCM_V, nodes)
    with pytest.raises(L.LinearityError, match="lacks"):
        L.nodeset(CHOSEN, VCM_V, {"o1": 0.6})


# RESULT FILES

def write_op(path, idd_a=30e-6, outp_v=VCM_V - 0.003, outn_v=VCM_V - 0.003, check_a=None):
    values = [idd_a, outp_v, outn_v] + ([] if check_a is None else [check_a])
    path.write_text(" ".join(f"0.000000e+00 {v:.9e}" for v in values) + "\n")
    return path


def write_tran(path, start_v=VCM_V - 0.003, third=0.001, shift_s=0.0, count=None):
    count = count or round(L.stop_s() / L.STEP_S) + 1
    t = np.arange(count) * L.STEP_S
    theta = 2 * np.pi * L.FREQUENCY_HZ * t
    side = 0.075 * np.sin(theta) + third * np.sin(3 * theta)
    cm = start_v + 0.0005 * (1 - np.cos(2 * theta))
    t = t + np.where(np.arange(count) == count // 2, shift_s, 0.0)
    path.write_text("".join(f"{a:.9e} {p:.9e} {a:.9e} {n:.9e}\n" for a, p, n in zip(t, cm + side, cm - side)))
    return path


def test_transient_reads(tmp_path):
    write_op(tmp_path / "op.txt")
    write_tran(tmp_path / "tran.txt")
    found, op = L.read_transient(tmp_path, VCM_V, 6)
    assert found.amplitude_v == pytest.approx(0.15, abs=1e-9)
    assert found.thd_db == pytest.approx(20 * math.log10(0.002 / 0.15), abs=1e-6)
    assert found.ripple_mv_pp == pytest.approx(1.0, abs=1e-6)
    assert found.excursion_mv == pytest.approx(3.0, abs=1e-6)    # cm reaches vcm - 3 mV, at most vcm - 2 mV
    assert found.offset_mv == pytest.approx(-3.0, abs=1e-6)
    assert found.idd_ua == pytest.approx(30.0, rel=1e-9)


@pytest.mark.parametrize("name", ["op.txt", "tran.txt"])
def test_missing_result_fails(tmp_path, name):
    write_op(tmp_path / "op.txt")
    write_tran(tmp_path / "tran.txt")
    (tmp_path / name).unlink()
    with pytest.raises(L.LinearityError, match="missing"):
        L.read_transient(tmp_path, VCM_V, 6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("e-", "x-", 1), "unparsed line"),
    (lambda text: text.replace(text.splitlines()[5], " ".join(text.splitlines()[5].split()[:3])), "3 numbers"),
    (lambda text: "\n".join(text.splitlines()[:-1]), "points, the fixed grid has"),
    (lambda text: text.replace(text.splitlines()[9].split()[1], "nan", 1), "not finite"),
    (lambda text: "", "empty"),
])
def test_garbled_transient_fails(tmp_path, edit, message):
    write_op(tmp_path / "op.txt")
    path = write_tran(tmp_path / "tran.txt")
    path.write_text(edit(path.read_text()))
    with pytest.raises(L.LinearityError, match=message):
        L.read_transient(tmp_path, VCM_V, 6)


def test_transient_off_the_fixed_grid_fails(tmp_path):
    write_op(tmp_path / "op.txt")
    write_tran(tmp_path / "tran.txt", shift_s=1e-8)
    with pytest.raises(L.LinearityError, match="not the fixed grid"):
        L.read_transient(tmp_path, VCM_V, 6)


def test_transient_that_starts_away_from_the_operating_point_fails(tmp_path):
    write_op(tmp_path / "op.txt")
    write_tran(tmp_path / "tran.txt", start_v=VCM_V - 0.0045)
    with pytest.raises(L.LinearityError, match="not at the operating point"):
        L.read_transient(tmp_path, VCM_V, 6)


@pytest.mark.parametrize("idd_a, cm_v, good", [(30e-6, VCM_V + 0.049, True), (30e-6, VCM_V - 0.049, True),
                                                (30e-6, VCM_V + 0.051, False), (30e-6, VCM_V - 0.051, False),
                                                (0.0, VCM_V, False), (-1e-9, VCM_V, False)])
def test_false_operating_point_is_refused(tmp_path, idd_a, cm_v, good):
    path = write_op(tmp_path / "op.txt", idd_a, cm_v + 0.1, cm_v - 0.1, 1e-8)
    if good:
        assert L.read_operating_point(path, VCM_V, 8)[7] == pytest.approx(1e-8, rel=1e-9, abs=0)
    else:
        with pytest.raises(L.LinearityError, match="false operating point"):
            L.read_operating_point(path, VCM_V, 8)


def write_leg(path, r_of_v, count=None):
    count = count or round((L.VCTRL_RANGE_V[1] - L.VCTRL_RANGE_V[0]) / L.VCTRL_STEP_V) + 1
    path.write_text("".join(f"{n * L.VCTRL_STEP_V:.9e} {r_of_v(n * L.VCTRL_STEP_V):.9e}\n" for n in range(count)))
    return path


def test_vctrl_is_interpolated_in_log_r(tmp_path):
    """R = 5 MOhm exp(-2 vctrl) is 1 MOhm at ln(5) / 2 = 0.804719 V, between grid points."""
    path = write_leg(tmp_path / "leg.txt", lambda v: 5e6 * math.exp(-2 * v))
    assert L.read_vctrl(path, 1e6) == pytest.approx(0.804719, abs=1e-6)


@pytest.mark.parametrize("r_of_v, message", [
    (lambda v: 2e6 - 5e5 * v, "no vctrl in 0 to 1.8 V"),            # 1.1 MOhm at 1.8 V
    (lambda v: 9e5, "no vctrl in 0 to 1.8 V"),
    (lambda v: 1e6 * (1 + 0.1 * math.cos(8 * v)), "crosses"),
    (lambda v: -1e6, "R_leg"),
])
def test_leg_that_never_reaches_r0_once_fails(tmp_path, r_of_v, message):
    path = write_leg(tmp_path / "leg.txt", r_of_v)
    with pytest.raises(L.LinearityError, match=message):
        L.read_vctrl(path, 1e6)


def test_missing_or_garbled_leg_sweep_fails(tmp_path):
    with pytest.raises(L.LinearityError, match="missing"):
        L.read_vctrl(tmp_path / "leg.txt", 1e6)
    write_leg(tmp_path / "leg.txt", lambda v: 5e6 * math.exp(-2 * v), count=100)
    with pytest.raises(L.LinearityError, match="100 points"):
        L.read_vctrl(tmp_path / "leg.txt", 1e6)
    path = write_leg(tmp_path / "leg.txt", lambda v: 5e6 * math.exp(-2 * v))
    path.write_text(path.read_text().replace("5.000000000e-03", "6.000000000e-03", 1))
    with pytest.raises(L.LinearityError, match="not on the grid"):
        L.read_vctrl(path, 1e6)


# DECKS AND MAIN

def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(L, "LEG_BENCH", tmp_path / "leg_vctrl.spice")
    with pytest.raises(L.LinearityError, match="is missing"):
        L.leg_deck(None)


def test_main_needs_vcm_with_a_netlist(capsys):
    with pytest.raises(SystemExit):
        L.main(["--netlist", "old.spice"])


def test_main_refuses_a_run_that_fails(monkeypatch):
    def broken(*args, **kwargs):
        raise L.LinearityError("result file op.txt is missing")
    monkeypatch.setattr(L, "run", broken)
    with pytest.raises(L.LinearityError, match="result file op.txt is missing"):
        L.main([])


@pytest.mark.parametrize("rows, code", [([row("tt"), row("sf_hot", 0.5)], 0),
                                        ([row("tt"), row("sf_hot", excursion_mv=LIMIT_MV + 0.2)], 1),
                                        ([row("tt", reference=False)], 1)])
def test_main_fails_on_any_failed_row(monkeypatch, capsys, rows, code):
    monkeypatch.setattr(L, "run", lambda *args, **kwargs: rows)
    assert L.main([]) == code


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(L.LinearityError, match="are not among"):
        L.run(tmp_path, 1, corners=["nocorner"])


# BENCHES AT EVERY CORNER

@pytest.fixture(scope="module")
def printed_run(tmp_path_factory):
    root, printed = tmp_path_factory.mktemp("linearity"), io.StringIO()
    with contextlib.redirect_stdout(printed):
        rows = L.run(root, os.cpu_count())
    return rows, root, printed.getvalue().splitlines()


@pytest.fixture(scope="module")
def every(printed_run):
    rows, root, _ = printed_run
    return rows, root


def test_two_lines_a_corner_as_its_runs_finish(printed_run):
    rows, _, lines = printed_run
    assert len(lines) == 2 * len(rows)
    for r in rows:
        (search,) = [x for x in lines if x.startswith(f"linearity {r.corner} leg and CM ripple: ")]
        assert re.search(r": vctrl \d\.\d{4} V, CM ripple \d+\.\d\d uVpp \(\d+\.\d s\)$", search)
        assert f"vctrl {r.vctrl_v:.4f} V" in search
        (thd,) = [x for x in lines if x.startswith(f"linearity {r.corner} THD: ")]
        assert re.search(r": THD -\d+\.\d\d dB, ideal average -\d+\.\d\d dB \(\d+\.\d s\)$", thd)
        assert f"THD {r.thd.thd_db:.2f} dB" in thd


@pytest.fixture(scope="module")
def tt(every):
    rows, root = every
    (found,) = [r for r in rows if r.corner == "tt"]
    return found, root / "tt"


def test_every_corner_passes(every):
    rows, _ = every
    assert [r.corner for r in rows] == [c.name for c in pdk.corner_list()]
    assert [(r.corner, r.failed) for r in rows if r.failed] == []


def fourier(run_dir, tmp_path, name):
    """ngspice's own Fourier analysis of the last period of the same deck: the differential output's
    fundamental and THD (harmonics 2 to 9), and the output CM's harmonic 2."""
    deck = (run_dir / f"{name}.sp").read_text()
    old = "linearize v(outp) v(outn)\nwrdata tran.txt v(outp) v(outn)\n"
    assert deck.count(old) == 1
    new = ("let vd = v(outp) - v(outn)\nlet vc = (v(outp) + v(outn)) / 2\nset fourgridsize=1000\n"
           f"fourier {L.FREQUENCY_HZ:g} vd vc\n")
    out = spice.run(deck.replace(old, new), tmp_path / name, name)
    parts = re.split(r"Fourier analysis for (vd|vc):", out)
    tables = dict(zip(parts[1::2], parts[2::2]))
    thd = re.search(r"No\. Harmonics: 10, THD: (\S+) %", tables["vd"])
    assert thd, out

    def magnitude(text, k):
        m = re.search(rf"^\s*{k}\s+{k * L.FREQUENCY_HZ:g}\s+(\S+)", text, re.M)
        assert m, text
        return float(m.group(1))
    return (20 * math.log10(float(thd.group(1)) / 100), magnitude(tables["vd"], 1),
            2 * magnitude(tables["vc"], 2) * 1e3)


def test_tt_passes(tt):
    found, _ = tt
    assert found.failed == []
    assert found.reference is not None
    assert abs(found.leg_error) <= L.LEG_TOL


def test_tt_output_amplitude_against_the_hand_gain(tt):
    """The sources are set from the hand gain (0.98648 with R_F = R_in = 1 MOhm), so the output must come
    out at 0.3 V peak: within 1 % with ideal resistors, where the op-amp's loop gain at 2 kHz is the
    difference, and within 3 % with legs, whose large-signal R moves off the small-signal R0."""
    found, run_dir = tt
    deck = (run_dir / "cm_ripple" / "ripple.sp").read_text()
    assert "sin(0.375 0.152055 2000)" in deck and "sin(0.375 -0.152055 2000)" in deck
    assert found.ripple.amplitude_v == pytest.approx(0.3, rel=0.01)
    assert found.thd.amplitude_v == pytest.approx(0.3, rel=0.03)
    assert found.reference.amplitude_v == pytest.approx(0.3, rel=0.03)


def test_tt_figures_against_ngspice_fourier(tt, tmp_path):
    found, run_dir = tt
    thd, amplitude, _ = fourier(run_dir / "integrator_thd", tmp_path, "thd")
    assert found.thd.thd_db == pytest.approx(thd, abs=0.1)
    assert found.thd.amplitude_v == pytest.approx(amplitude, rel=0.002)
    _, amplitude, ripple = fourier(run_dir / "cm_ripple", tmp_path, "ripple")
    assert found.ripple.amplitude_v == pytest.approx(amplitude, rel=0.002)
    assert found.ripple.ripple_mv_pp == pytest.approx(ripple, rel=0.02)


def test_tt_excursion_against_offset_and_ripple(tt):
    """With a linear sense the CM holds its offset and swings by half its 2f ripple about it; the
    offset of the bench of legs is a second simulation of the same operating point."""
    found, _ = tt
    r = found.ripple
    assert r.excursion_mv == pytest.approx(abs(r.offset_mv) + r.ripple_mv_pp / 2, abs=0.01)
    assert found.thd.offset_mv == pytest.approx(r.offset_mv, abs=0.1)
