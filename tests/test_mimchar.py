import pytest

from designsizer.kit import design, pdk
from designsizer.filter import mimchar

MIM = design.load()["mim"]
ARR = design.load()["mim_array"]
TT = pdk.all_corners()[0][0]


def test_check_limits():
    assert mimchar.check(1.09, 1.0) == pytest.approx(0.09, rel=1e-9)
    assert mimchar.check(0.91, 1.0) == pytest.approx(-0.09, rel=1e-9)
    for hand_pf in (0.0, -1.0, float("nan")):
        with pytest.raises(mimchar.MimError, match="hand value"):
            mimchar.check(1.0, hand_pf)
    with pytest.raises(mimchar.MimError):
        mimchar.check(1.11, 1.0)
    with pytest.raises(mimchar.MimError):
        mimchar.check(0.89, 1.0)
    with pytest.raises(mimchar.MimError):
        mimchar.check(2.0, 1.0)
    with pytest.raises(mimchar.MimError):
        mimchar.check(float("nan"), 1.0)


def test_parse_refuses_garbled_output():
    assert mimchar.parse_c_pf("noise\nc_pf = 1.90e+00\n") == pytest.approx(1.9, rel=1e-12)
    for bad in ("", "c_pf = nan", "c_pf = -1.0", "c_pf = 0", "c_pf = abc", "c_pf = 1.9p"):
        with pytest.raises(mimchar.MimError):
            mimchar.parse_c_pf(bad)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mimchar.MimError, match="missing"):
        mimchar.measure_pf("ds_mim_unit", ["top", "bot"], tmp_path / "none.spice", TT, tmp_path)


def test_wrong_ports_fail(tmp_path):
    with pytest.raises(mimchar.MimError, match="has ports"):
        mimchar.measure_pf("ds_mim_array", ["bot", "top", "vss"], mimchar.extracted("ds_mim_array"), TT, tmp_path)
    with pytest.raises(mimchar.MimError, match="no .subckt ds_mim_unit"):
        mimchar.measure_pf("ds_mim_unit", ["top", "bot"], mimchar.extracted("ds_mim_array"), TT, tmp_path)


def test_table_at_three_corners(tmp_path, capsys):
    assert mimchar.main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("| unit vs hand | array vs 4 x hand |")
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| tt", "| ss_cold_rchigh", "| ff_hot_rclow"]


def test_table_fails_on_a_check_or_a_run(tmp_path, capsys, monkeypatch):
    hand = pdk.hand_mim_pf
    monkeypatch.setattr(pdk, "hand_mim_pf", lambda w_um, l_um, cap: 2 * hand(w_um, l_um, cap))
    assert mimchar.main(tmp_path) == 1
    captured = capsys.readouterr()
    assert "FAIL |" in captured.out and "off the hand value" in captured.err
    monkeypatch.setattr(mimchar, "extracted", lambda cell: tmp_path / f"{cell}.spice")
    with pytest.raises(mimchar.MimError, match="extracted netlist"):
        mimchar.main(tmp_path)


def test_extracted_unit_and_array_against_hand(tmp_path):
    unit_hand = pdk.hand_mim_pf(MIM["unit_w_um"], MIM["unit_l_um"])
    unit = mimchar.measure_pf("ds_mim_unit", ["top", "bot"], mimchar.extracted("ds_mim_unit"), TT,
                              tmp_path / "unit")
    mimchar.check(unit, unit_hand)
    n = ARR["cols"] * ARR["rows"]
    arr = mimchar.measure_pf("ds_mim_array", ["top", "bot", "vss"], mimchar.extracted("ds_mim_array"), TT,
                             tmp_path / "array")
    mimchar.check(arr, n * unit_hand)
    # the array is n units: a lost or doubled unit is 25 % or more off
    assert arr / unit == pytest.approx(n, rel=0.05)
