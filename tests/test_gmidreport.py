import dataclasses
import math
import re

import pytest

from designsizer.kit import gmid, gmidreport, publish, spice

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
POINT = gmidreport.CHECK_POINTS[0]
PREDICTED = {"id": 1e-5, "gm": 1.2e-4, "gds": 2e-6}
POINT_LINE = " 0 1e-05 0 0.00012 0 2e-06\n"   # wrdata pairs of id, gm and gds


@pytest.fixture(scope="module")
def sized():
    real = gmid.size(NFET, "tt", 1.0, 12.0, 10e-6, 0.6)
    return dataclasses.replace(real, id_a=PREDICTED["id"], gm_s=PREDICTED["gm"], gds_s=PREDICTED["gds"])


@pytest.fixture(scope="module")
def tt():
    return {c.name: c for c, _ in gmid.table_corners()}["tt"]


@pytest.fixture(scope="module")
def checked(tmp_path_factory, tt):
    (result,) = gmidreport.run_checks(points=[POINT], corners=[tt], run_root=tmp_path_factory.mktemp("point"))
    return result


def simulated_with(errors):
    """Simulated values that leave these relative errors in the prediction."""
    return {q: p / (1 + errors.get(q, 0.0)) for q, p in PREDICTED.items()}


# COMPARISON

@pytest.mark.parametrize("quantity", list(gmidreport.TOLERANCE))
@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_tolerance_edges(sized, quantity, share, passed):
    error = share * gmidreport.TOLERANCE[quantity]
    result = gmidreport.compare(POINT, "tt", sized, simulated_with({quantity: error}))
    assert result.errors[quantity] == pytest.approx(error, rel=1e-9)
    assert result.passed is passed


def test_missing_simulated_quantity_fails(sized):
    for q in gmidreport.TOLERANCE:
        simulated = simulated_with({})
        del simulated[q]
        with pytest.raises(gmidreport.ReportError, match=f"lacks {q}"):
            gmidreport.compare(POINT, "tt", sized, simulated)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -2e-6])
def test_simulated_or_predicted_value_that_is_not_positive_fails(sized, value):
    with pytest.raises(gmidreport.ReportError, match="gds"):
        gmidreport.compare(POINT, "tt", sized, dict(simulated_with({}), gds=value))
    with pytest.raises(gmidreport.ReportError, match="gds"):
        gmidreport.compare(POINT, "tt", dataclasses.replace(sized, gds_s=value), simulated_with({}))


@pytest.mark.parametrize("shares, name", [
    ({"id": 0.9, "gds": 0.6}, "id"),
    ({"id": 0.6, "gds": 0.9}, "gds"),
    ({"id": -0.9, "gds": -0.6}, "id"),
    ({"id": -0.6, "gds": -0.9}, "gds"),
    ({"gm": 1.3, "gds": 1.2}, "gm"),
    ({"gm": 1.2, "gds": -1.3}, "gds"),
])
def test_worst_quantity_is_the_furthest_outside_its_tolerance(sized, shares, name):
    errors = {q: share * gmidreport.TOLERANCE[q] for q, share in shares.items()}
    for tolerance in (gmidreport.TOLERANCE, dict(reversed(gmidreport.TOLERANCE.items()))):
        result = gmidreport.compare(POINT, "tt", sized, simulated_with(errors), tolerance)
        assert result.worst[0] == name
        assert result.worst[1] == pytest.approx(errors[name], rel=1e-9)


def test_accuracy_summary_keeps_the_largest_error_in_both_orders(sized):
    near = dataclasses.replace(POINT, l_um=0.9)
    far = dataclasses.replace(POINT, l_um=1.7)
    small = gmidreport.compare(near, "tt", sized, simulated_with({"id": 0.01, "gds": -0.05}))
    large = gmidreport.compare(far, "tt", sized, simulated_with({"id": -0.03, "gds": 0.02}))
    for labelled, results in (([("L", near), ("L", far)], [small, large]),
                              ([("L", far), ("L", near)], [large, small])):
        (row,) = gmidreport.accuracy_summary(labelled, results)
        assert row["points"] == 2
        assert row["id"][0] == pytest.approx(-0.03, rel=1e-9) and row["id"][1] is far
        assert row["gds"][0] == pytest.approx(-0.05, rel=1e-9) and row["gds"][1] is near


# HEADROOM

def test_worst_corner_is_the_largest_in_both_orders():
    assert gmidreport.worst({"tt": 0.9, "ss_cold_rchigh": 1.1}) == ("ss_cold_rchigh", 1.1)
    assert gmidreport.worst({"ss_cold_rchigh": 1.1, "tt": 0.9}) == ("ss_cold_rchigh", 1.1)
    assert gmidreport.worst({"tt": 1.1, "ss_cold_rchigh": 0.9}) == ("tt", 1.1)
    assert gmidreport.worst({"ss_cold_rchigh": 0.9, "tt": 1.1}) == ("tt", 1.1)
    assert gmidreport.worst({"tt": 1.0, "ff_hot_rclow": 1.0}) == ("tt", 1.0)
    assert gmidreport.worst({"ff_hot_rclow": 1.0, "tt": 1.0}) == ("ff_hot_rclow", 1.0)


@pytest.mark.parametrize("values", [{}, {"tt": math.nan, "ss_cold_rchigh": 1.1},
                                    {"tt": 1.1, "ss_cold_rchigh": math.nan}, {"tt": math.inf}])
def test_worst_corner_refuses_empty_or_nan(values):
    with pytest.raises(gmidreport.ReportError):
        gmidreport.worst(values)


def test_headroom_has_every_length_and_gm_id_at_each_corner():
    corners = ["tt", "ss_cold_rchigh"]
    found = gmidreport.headroom(NFET, corners, "VGS")
    assert list(found) == [(l_um, g) for l_um in gmidreport.HEADROOM_L_UM for g in gmidreport.HEADROOM_GM_ID]
    for values in found.values():
        assert list(values) == corners
        assert all(0 < v < 1.8 for v in values.values())
    assert found[(1.0, 10.0)]["tt"] > found[(1.0, 20.0)]["tt"]


def test_headroom_marks_a_gm_id_above_the_peak():
    found = gmidreport.headroom("sky130_fd_pr__pfet_01v8_lvt", ["tt", "ff_hot_rclow"], "VGS")
    assert len(found) == len(gmidreport.HEADROOM_L_UM) * len(gmidreport.HEADROOM_GM_ID)
    # peak 19.83 there
    assert found[(0.5, 20.0)]["ff_hot_rclow"] is None
    assert found[(0.5, 20.0)]["tt"] is not None
    table = gmid.load("sky130_fd_pr__pfet_01v8_lvt", "ff_hot_rclow")
    peak = gmidreport.peak_gm_id(table, 0.5, gmidreport.HEADROOM_VDS_V, 0.0)
    assert 19.5 < peak < 20.0


# SECOND SIMULATION

def test_check_point_passes(checked):
    assert checked.passed, checked.errors


def test_planted_nfet_pfet_swap_fails(tmp_path, tt):
    # the run completes, and the pfet carries about 1e-4 of the sized current
    (result,) = gmidreport.run_checks(points=[POINT], corners=[tt], run_root=tmp_path, simulate_as={NFET: PFET})
    assert not result.passed
    assert abs(result.errors["id"]) > 1


def test_planted_factor_of_two_fails(checked):
    for factor in (2.0, 0.5):
        sized = dataclasses.replace(checked.sized, id_a=factor * checked.sized.id_a)
        result = gmidreport.compare(checked.point, checked.corner, sized, checked.simulated)
        assert not result.passed
        assert result.worst[0] == "id"


# FILES

def test_read_point(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(POINT_LINE)
    assert gmidreport.read_point(path) == pytest.approx(PREDICTED, rel=1e-12, abs=0)
    path.write_text(POINT_LINE * 2)
    with pytest.raises(gmidreport.ReportError, match="2 rows"):
        gmidreport.read_point(path)
    for value in ("0", "-2e-06", "nan"):
        path.write_text(POINT_LINE.replace("2e-06", value))
        with pytest.raises(gmidreport.ReportError, match="gds"):
            gmidreport.read_point(path)
    with pytest.raises(spice.SpiceError, match="missing"):
        gmidreport.read_point(tmp_path / "none.txt")


def test_committed_sweep_record_reads():
    record = gmidreport.read_sweep_record()
    assert record["tables"] == sum(len(w) for w in gmid.WIDTHS_UM.values()) * 7


@pytest.mark.parametrize("key", ["date", "tables", "largest_kb", "total_kb"])
def test_sweep_record_without_a_key_fails(tmp_path, key):
    lines = gmidreport.SWEEP_RECORD.read_text().splitlines(keepends=True)
    path = tmp_path / "sweep.toml"
    path.write_text("".join(line for line in lines if not line.startswith(f"{key} =")))
    with pytest.raises(gmidreport.ReportError, match=f"lacks {key}"):
        gmidreport.read_sweep_record(path)


def test_sweep_record_with_a_misspelled_key_fails(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text(gmidreport.SWEEP_RECORD.read_text().replace("tables =", "table_count =", 1))
    with pytest.raises(gmidreport.ReportError, match="\\(top level\\) has unknown key table_count$"):
        gmidreport.read_sweep_record(path)


def test_missing_or_garbled_sweep_record_fails(tmp_path):
    with pytest.raises(gmidreport.ReportError, match="missing"):
        gmidreport.read_sweep_record(tmp_path / "sweep.toml")
    (tmp_path / "sweep.toml").write_text('date = "\n')
    with pytest.raises(gmidreport.ReportError, match="garbled"):
        gmidreport.read_sweep_record(tmp_path / "sweep.toml")


# KINKS

def test_kink_of_the_cold_pfet_is_refused_by_the_lookup():
    cold = gmid.load("sky130_fd_pr__pfet_01v8", "ss_cold_rchigh")
    (low, high), = gmidreport.kinks(cold, 1.0, 0.6)
    assert 20.5 < low < 21.5 < high < 22.0
    with pytest.raises(gmid.GmidError, match="not monotonic"):
        cold.lookup("VGS", L=1.0, VDS=0.6, GM_ID=(low + high) / 2)
    assert cold.lookup("VGS", L=1.0, VDS=0.6, GM_ID=low - 0.5) > 0
    assert gmidreport.kinks(gmid.load("sky130_fd_pr__pfet_01v8", "tt"), 1.0, 0.6) == []


# DOCUMENT

def test_document_holds_every_section(checked):
    corners = gmid.table_corners()
    record = gmidreport.read_sweep_record()
    labelled = [("L", checked.point)]
    accuracy = gmidreport.accuracy_summary(labelled, [checked])
    text = gmidreport.document([checked], accuracy, corners, record, "2026-12-23", [])
    for heading in ("## Tables", "## Second simulation", "## Interpolation", "## Headroom", "## Plots", "## Budget",
                    "## Verdict"):
        assert heading in text
    assert "| nfet_01v8 | tt |" in text and "rises again" in text
    assert "Passed:" in text and "failed" not in text
    failed = gmidreport.document([checked], accuracy, corners, record, "2026-12-23", ["check: a point"])
    assert "**This run failed.**" in failed and "- check: a point" in failed


def test_document_keeps_no_timing(checked):
    # a record of an earlier sweep that still carried its time
    record = dict(gmidreport.read_sweep_record(), elapsed_s=987.6)
    text = gmidreport.document([checked], gmidreport.accuracy_summary([("L", checked.point)], [checked]),
                               gmid.table_corners(), record, "2026-12-23", [])
    # the sweep's time of the record and the lookup's time stay out
    assert "988" not in text and "987" not in text and " ms" not in text


def test_document_is_rewritten_only_when_a_figure_changes(tmp_path, checked):
    corners, record = gmid.table_corners(), gmidreport.read_sweep_record()
    accuracy = gmidreport.accuracy_summary([("L", checked.point)], [checked])
    path = tmp_path / "gmid.md"
    assert publish.write_doc(path, gmidreport.document([checked], accuracy, corners, record, "2026-12-23", []))
    before = path.read_bytes()
    assert not publish.write_doc(path, gmidreport.document([checked], accuracy, corners, record, "2026-12-25", []))
    assert path.read_bytes() == before
    moved = dataclasses.replace(checked, errors=dict(checked.errors, id=checked.errors["id"] + 0.001))
    assert publish.write_doc(path, gmidreport.document([moved], accuracy, corners, record, "2026-12-25", []))
    assert path.read_bytes() != before and "2026-12-25" in path.read_text()


def test_plot_is_rewritten_only_when_its_pixels_change(tmp_path):
    path = tmp_path / "nfet_01v8.png"
    assert gmidreport.plot(NFET, ["tt"], path)
    before = path.read_bytes()
    assert not gmidreport.plot(NFET, ["tt"], path)
    assert path.read_bytes() == before
    assert gmidreport.plot(NFET, ["tt", "ff_hot_rclow"], path)
    assert path.read_bytes() != before


# KIT THRESHOLD

def test_extrapolated_vth_is_the_zero_of_the_line():
    # I = 2 mA/V (V - 0.4 V) through the kit's two gate points
    low, high = (0.85, 2e-3 * 0.45), (0.98, 2e-3 * 0.58)
    assert gmidreport.extrapolated_vth(low, high) == pytest.approx(0.4, abs=1e-12)
    # I = 0.5 mA/V (V - 0.65 V)
    assert gmidreport.extrapolated_vth((0.7, 2.5e-5), (0.9, 1.25e-4)) == pytest.approx(0.65, abs=1e-12)


def test_extrapolated_vth_refuses_a_bad_pair():
    low, high = (0.85, 0.9e-3), (0.98, 1.16e-3)
    with pytest.raises(gmidreport.ReportError, match="not above"):
        gmidreport.extrapolated_vth(high, low)
    with pytest.raises(gmidreport.ReportError, match="equal currents"):
        gmidreport.extrapolated_vth(low, (0.98, 0.9e-3))
    with pytest.raises(gmidreport.ReportError, match="not all numbers"):
        gmidreport.extrapolated_vth(low, (0.98, math.nan))


def test_kit_baseline_reads_one_device(tmp_path):
    path = tmp_path / "baseline_results.txt"
    path.write_text(f"{NFET}_lvt    4.5e-01\n{NFET}    7.5e-01\n{PFET}    6.25e-01\n")
    assert gmidreport.kit_baseline(NFET, path) == 0.75
    assert gmidreport.kit_baseline(PFET, path) == 0.625


def test_kit_baseline_fails_clearly(tmp_path):
    path = tmp_path / "baseline_results.txt"
    with pytest.raises(gmidreport.ReportError, match="missing"):
        gmidreport.kit_baseline(NFET, path)
    path.write_text(f"{NFET}_lvt    4.5e-01\n{PFET}    6.25e-01\n")
    with pytest.raises(gmidreport.ReportError, match="0 times"):
        gmidreport.kit_baseline(NFET, path)
    path.write_text(f"{NFET}    7.5e-0l\n")
    with pytest.raises(gmidreport.ReportError, match="unparsed number"):
        gmidreport.kit_baseline(NFET, path)


def test_kit_baseline_of_the_kit_reads():
    for device in gmidreport.KIT_DEVICES:
        assert 0.3 < gmidreport.kit_baseline(device) < 1.0


@pytest.mark.parametrize("widths, picked", [
    ((10.0, 4.0, 2.0, 0.84, 0.5), 4.0),
    ((0.5, 0.84, 2.0, 4.0, 10.0), 4.0),
    ((2.0, 10.0), 2.0),
    ((10.0, 2.0), 2.0),
    ((1.5, 6.0), 6.0),
    ((6.0, 1.5), 6.0),
])
def test_nearest_width_by_ratio(widths, picked):
    assert gmidreport.nearest_width(widths) == picked


def test_nearest_width_refuses_nothing_or_nonsense():
    with pytest.raises(gmidreport.ReportError, match="no tabled width"):
        gmidreport.nearest_width([])
    with pytest.raises(gmidreport.ReportError, match="above 0"):
        gmidreport.nearest_width([4.0, 0.0])


def test_kit_vth_deck_carries_the_polarity(tt):
    nfet = gmidreport.kit_vth_deck(NFET, tt, 3.0, 0.15, 3.3)
    pfet = gmidreport.kit_vth_deck(PFET, tt, 3.0, 0.15, 3.3)
    assert "Vsup sup 0 dc 3.3" in nfet and "dc Vg 0 1.2 0.01" in nfet
    assert "Vsup sup 0 dc -3.3" in pfet and "dc Vg 0 -1.2 -0.01" in pfet
    with pytest.raises(gmidreport.ReportError, match="above 0"):
        gmidreport.kit_vth_deck(NFET, tt, 3.0, 0.15, 0.0)


def test_kit_sweep_off_its_grid_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f" {0.01 * k:g} 0.5 {0.01 * k:g} 1e-3\n" for k in range(120)))
    with pytest.raises(gmidreport.ReportError, match="120 rows"):
        gmidreport.read_kit_sweep(path)
    path.write_text("".join(f" {0.02 * k:g} 0.5 {0.02 * k:g} 1e-3\n" for k in range(121)))
    with pytest.raises(gmidreport.ReportError, match="not 0 to 1.2 V"):
        gmidreport.read_kit_sweep(path)


def test_kit_bench_reproduces_the_kit_baseline(tmp_path, tt):
    deck = gmidreport.kit_vth_deck(NFET, tt, gmidreport.KIT_W_UM, gmidreport.KIT_L_UM, gmidreport.KIT_SUPPLY_V)
    spice.run(deck, tmp_path, "kit_vth")
    vth = gmidreport.extrapolated_vth(*gmidreport.read_kit_sweep(tmp_path / "sweep.txt"))
    assert vth == pytest.approx(gmidreport.kit_baseline(NFET), abs=gmidreport.KIT_MATCH_V)


def kit_row(device, supply_step_v):
    return gmidreport.KitThreshold(device, 0.70, 0.70, 3.25, 0.70 + supply_step_v, 10.0, 1.8, 0.71, 1.7, 0.712,
                                   0.69)


def test_kit_threshold_lines_give_the_differences():
    text = "\n".join(gmidreport.kit_threshold_lines([kit_row(NFET, 0.02), kit_row(PFET, 0.09)]))
    assert "BSIM4 vth" in text and "drain-induced barrier lowering" in text
    assert "| nfet_01v8 | +0.0 | +20.0 | -10.0 | -2.0 | +22.0 |" in text
    assert "| pfet_01v8 | +0.0 | +90.0 | -80.0 | -2.0 | +22.0 |" in text
    text = "\n".join(gmidreport.kit_threshold_lines([kit_row(NFET, -0.02)]))
    assert "more than that" in text
    with pytest.raises(gmidreport.ReportError, match="no kit threshold"):
        gmidreport.kit_threshold_lines([])


@pytest.mark.parametrize("offsets_v, shown", [((0.001, -0.003), "to 3.00 mV, so it is"),
                                              ((0.002, -0.008), "by up to 8.0 mV, more than the 5 mV")])
def test_kit_threshold_lines_give_the_largest_baseline_gap_in_both_orders(offsets_v, shown):
    rows = [dataclasses.replace(kit_row(device, 0.02), kit_v=0.70 + offset)
            for device, offset in zip((NFET, PFET), offsets_v)]
    for order in (rows, rows[::-1]):
        assert shown in "\n".join(gmidreport.kit_threshold_lines(order))


# THE GATE

def test_every_device_has_a_multi_finger_point_below_5_um_at_each_check_corner():
    for corner in gmidreport.CHECK_CORNERS:
        for device in gmid.DEVICES:
            fingers = []
            for p in gmidreport.CHECK_POINTS:
                if p.device == device:
                    sized = gmid.size(device, corner, p.l_um, p.gm_id, p.id_ua * 1e-6, p.vds_v, p.vsb_v,
                                      finger_w_um=p.finger_w_um)
                    fingers.append((sized.finger_w_um, sized.nf))
            assert any(w < 5 and nf >= 2 for w, nf in fingers), (device, corner, fingers)


def test_every_narrow_width_has_a_check_point():
    forced = {(p.device, p.finger_w_um) for p in gmidreport.CHECK_POINTS}
    for device, widths in gmid.WIDTHS_UM.items():
        for w_um in widths[1:]:
            assert (device, w_um) in forced


def test_failures_name_each_point_outside_and_refuse_empty_lists(checked, sized):
    assert gmidreport.failures([checked], [checked]) == []
    bad = gmidreport.compare(POINT, "tt", sized, simulated_with({"gds": 1.01 * gmidreport.TOLERANCE["gds"]}))
    for checks, accuracy in (([bad], [checked]), ([checked], [bad])):
        (line,) = gmidreport.failures(checks, accuracy)
        assert "gds" in line
    assert gmidreport.failures([], [checked]) == ["check: no point was simulated"]
    assert gmidreport.failures([checked], []) == ["interpolation: no point was simulated"]


def test_accuracy_run_simulated_as_the_wrong_polarity_fails(tmp_path, tt, checked, capsys):
    labelled = gmidreport.accuracy_points(NFET, 4.0)[:2]
    results = gmidreport.run_checks([p for _, p in labelled], [tt], run_root=tmp_path, simulate_as={NFET: PFET})
    # one progress line for the device at the corner, as its last run ends
    (line,) = [x for x in capsys.readouterr().out.splitlines() if x.startswith("gmid-report check nfet_01v8 tt: ")]
    assert re.search(r": 2 points, worst ID error [-+]\d+\.\d\d %, 2 outside their tolerance \(\d+\.\d s\)$", line)
    found = gmidreport.failures([checked], results)
    assert len(found) == 2 and all(f.startswith("interpolation: nfet_01v8 1 x 4 um") for f in found)
    (row,) = gmidreport.accuracy_summary(labelled, results)
    assert row["failed"] == 2


def test_narrow_multi_finger_point_holds_at_the_fast_corner(tmp_path):
    """Eight fingers of 0.5 um at ff_hot_rclow: the point that missed ID by +9.5 % before the kit's
    corner threshold shift was applied to the drawn device."""
    corner = {c.name: c for c, _ in gmid.table_corners()}["ff_hot_rclow"]
    point = next(p for p in gmidreport.CHECK_POINTS if p.finger_w_um == 0.5)
    (result,) = gmidreport.run_checks([point], [corner], run_root=tmp_path)
    assert result.sized.nf >= 2
    assert result.passed, result.errors
