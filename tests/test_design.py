"""Tests of designsizer/design.py: the design file's fields are checked before any step uses them."""

import copy
import tomllib

import pytest

from designsizer import design

GOOD = design.load()


def _write(tmp_path, data):
    lines = []
    for sec, body in data.items():
        lines.append(f"[{sec}]")
        for k, v in body.items():
            if isinstance(v, str):
                lines.append(f'{k} = "{v}"')
            elif isinstance(v, bool):
                lines.append(f"{k} = {'true' if v else 'false'}")
            elif isinstance(v, (int, float)):
                lines.append(f"{k} = {v}")
    p = tmp_path / "design.toml"
    p.write_text("\n".join(lines) + "\n")
    return p


def test_committed_design_loads():
    assert GOOD["leg"]["k"] == 2 and GOOD["leg"]["mos_device"] == "sky130_fd_pr__nfet_01v8"


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.load(tmp_path / "none.toml")
    p = tmp_path / "g.toml"
    p.write_text("[leg\nk = ")
    with pytest.raises(design.DesignError, match="garbled"):
        design.load(p)


@pytest.mark.parametrize("key,value,msg", [
    ("k", 4, "k = 4"), ("k", 0, "k = 0"), ("k", True, "k = True"),
    ("mos_l_um", 0.14, "mos_l_um"), ("mos_w_um", 0.41, "mos_w_um"),
    ("mos_device", "sky130_fd_pr__pfet_01v8", "mos_device"),
    ("poly_device", "sky130_fd_pr__res_high_po_0p35", "poly_device"),
    ("poly_w_um", 0.69, "poly_w_um"),
])
def test_leg_fields_just_past_their_range_fail(tmp_path, key, value, msg):
    data = copy.deepcopy({s: GOOD[s] for s in ("leg", "mim", "mim_array")})
    data["leg"][key] = value
    with pytest.raises(design.DesignError, match=msg):
        design.load(_write(tmp_path, data))


def test_leg_fields_at_their_range_pass(tmp_path):
    data = copy.deepcopy({s: GOOD[s] for s in ("leg", "mim", "mim_array")})
    data["leg"].update(k=3, mos_l_um=0.15, mos_w_um=0.42)
    assert design.load(_write(tmp_path, data))["leg"]["k"] == 3


def test_mim_fields_past_their_range_fail(tmp_path):
    for sec, key, value in (("mim", "unit_w_um", 30.5), ("mim", "gap_um", 1.1), ("mim_array", "cols", 0)):
        data = copy.deepcopy({s: GOOD[s] for s in ("leg", "mim", "mim_array")})
        data[sec][key] = value
        with pytest.raises(design.DesignError, match=key):
            design.load(_write(tmp_path, data))


def test_missing_section_fails(tmp_path):
    data = {s: GOOD[s] for s in ("leg", "mim")}
    with pytest.raises(design.DesignError, match="mim_array"):
        design.load(_write(tmp_path, data))
