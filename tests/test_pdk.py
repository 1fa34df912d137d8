"""Tests of designsizer/pdk.py: corners from the locked file, model headers, kit errors."""

import pytest

from designsizer import pdk


def test_corners_come_from_the_locked_file():
    names = [c.name for c in pdk.corners()]
    assert names == ["tt", "ss_cold_rchigh", "ff_hot_rclow", "sf_hot", "fs_cold"]
    ss = pdk.corners()[1]
    assert (ss.process, ss.temp, ss.res, ss.cap, ss.vdd) == ("ss", -40.0, "high", "high", 1.8)


def test_header_swaps_res_and_cap_files():
    ss, ff = pdk.corners()[1], pdk.corners()[2]
    h = pdk.corner_header(ss)
    assert "parameters_fet_ss.spice" in h and "parameters_res_high.spice" in h
    assert "parameters_cap_high.spice" in h and "res_high__cap_high.spice" in h
    assert "parameters_res_nom.spice" not in h and ".temp -40" in h
    h = pdk.corner_header(ff)
    assert "parameters_res_low.spice" in h and "res_low__cap_low__lin.spice" in h and ".temp 85" in h
    tt = pdk.corner_header(pdk.corners()[0])
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical.spice" in tt


def test_unknown_kit_fails():
    with pytest.raises(pdk.PdkError, match="nokit"):
        pdk.kit_dir("nokit")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(pdk.PdkError, match="missing"):
        pdk.corners(tmp_path / "none.toml")


def test_garbled_corner_fails(tmp_path):
    bad = tmp_path / "l.toml"
    bad.write_text('kit = "sky130"\n[[corner]]\nname = "x"\nprocess = "qq"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(pdk.PdkError, match="unknown process"):
        pdk.corners(bad)
    bad.write_text('kit = "sky130"\n[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(pdk.PdkError, match="lacks"):
        pdk.corners(bad)
    bad.write_text('kit = "sky130"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "mid"\n')
    with pytest.raises(pdk.PdkError, match="res"):
        pdk.corners(bad)
    bad.write_text('kit = "nokit"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(pdk.PdkError, match="nokit"):
        pdk.corners(bad)
    bad.write_text('kit = "sky130"\n')
    with pytest.raises(pdk.PdkError, match="no \\[\\[corner\\]\\]"):
        pdk.corners(bad)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT"):
        pdk.model_library()
