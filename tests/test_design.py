import copy

import pytest

from designsizer.kit import design

GOOD = design.load()


def _toml(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml(v) for v in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {_toml(v)}" for k, v in value.items()) + "}"
    return repr(value)


def _write(tmp_path, data):
    lines = [f"{key} = {_toml(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for section, body in data.items():
        if not isinstance(body, dict):
            continue
        lines.append(f"[{section}]")
        lines += [f"{k} = {_toml(v)}" for k, v in body.items()]
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def _with(section, key, value):
    data = copy.deepcopy(GOOD)
    data[section][key] = value
    return data


def test_committed_design_loads():
    assert GOOD["leg"]["k"] == 2 and GOOD["leg"]["mos_device"] == "sky130_fd_pr__nfet_01v8"


def test_written_copy_loads_the_same(tmp_path):
    assert design.load(_write(tmp_path, GOOD)) == GOOD


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.load(tmp_path / "none.toml")
    path = tmp_path / "g.toml"
    path.write_text("[leg\nk = ")
    with pytest.raises(design.DesignError, match="garbled"):
        design.load(path)


@pytest.mark.parametrize("key,value,message", [
    ("k", 4, "k = 4"), ("k", 0, "k = 0"), ("k", True, "k = True"),
    ("mos_l_um", 0.14, "mos_l_um"), ("mos_w_um", 0.41, "mos_w_um"),
    ("mos_device", "sky130_fd_pr__pfet_01v8", "mos_device"),
    ("poly_device", "sky130_fd_pr__res_high_po_0p35", "poly_device"),
    ("poly_w_um", 0.69, "poly_w_um"),
])
def test_leg_fields_just_past_their_range_fail(tmp_path, key, value, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(_write(tmp_path, _with("leg", key, value)))


def test_leg_fields_at_their_range_pass(tmp_path):
    data = copy.deepcopy(GOOD)
    data["leg"].update(k=3, mos_l_um=0.15, mos_w_um=0.42)
    assert design.load(_write(tmp_path, data))["leg"]["k"] == 3


@pytest.mark.parametrize("section,key,edge,past", [
    ("leg", "poly_l_um", 200, 200.01), ("leg", "mos_w_um", 20, 20.01), ("leg", "mos_l_um", 40, 40.01),
    ("leg", "guard_gap_um", 10, 10.01),
    ("mim", "unit_w_um", 30, 30.01), ("mim", "unit_l_um", 30, 30.01), ("mim", "gap_um", 20, 20.01),
    ("mim_array", "cols", 16, 17), ("mim_array", "rows", 16, 17), ("mim_array", "dummy_rings", 16, 17),
    ("filter", "fc_khz", 12, 12.01), ("filter", "vcm_v", 1.0, 1.01),
    ("leg_char", "vctrl_start_v", 1.8, 1.81), ("leg_char", "vctrl_stop_v", 1.8, 1.81),
    ("leg_char", "vctrl_step_v", 1.8, 1.81), ("leg_char", "dv_mv", 50, 50.1),
    ("leg_char", "ratio_lo_v", 1.8, 1.81), ("leg_char", "ratio_hi_v", 1.8, 1.81),
    ("leg_char", "hand_check_vctrl_v", 1.8, 1.81),
])
def test_upper_edge_passes_and_just_past_fails(tmp_path, section, key, edge, past):
    assert design.load(_write(tmp_path, _with(section, key, edge)))[section][key] == edge
    with pytest.raises(design.DesignError, match=key):
        design.load(_write(tmp_path, _with(section, key, past)))


@pytest.mark.parametrize("section,key,value", [
    ("mim", "unit_w_um", 30.5), ("mim", "gap_um", 1.1), ("mim_array", "cols", 0), ("mim_array", "rows", 2.0),
    ("mim_array", "dummy_rings", 0), ("mim_array", "dummy_rings", True),
    ("filter", "fc_khz", 7.99), ("filter", "fc_khz", True), ("filter", "vcm_v", 0.09), ("filter", "vcm_v", "0.5"),
    ("leg_char", "vctrl_start_v", -0.01), ("leg_char", "vctrl_step_v", 0.0009), ("leg_char", "vctrl_step_v", 0),
    ("leg_char", "dv_mv", 0.09), ("leg_char", "ratio_lo_v", [0.6]), ("leg_char", "hand_check_vctrl_v", False),
])
def test_fields_past_their_range_fail(tmp_path, section, key, value):
    with pytest.raises(design.DesignError, match=key):
        design.load(_write(tmp_path, _with(section, key, value)))


@pytest.mark.parametrize("section,key", [
    ("leg", "poly_l_um"), ("mim", "gap_um"), ("mim_array", "dummy_rings"), ("filter", "fc_khz"),
    ("filter", "vcm_v"), ("leg_char", "vctrl_step_v"), ("leg_char", "dv_mv"), ("leg_char", "hand_check_vctrl_v"),
])
def test_missing_key_fails(tmp_path, section, key):
    data = copy.deepcopy(GOOD)
    del data[section][key]
    with pytest.raises(design.DesignError, match=key):
        design.load(_write(tmp_path, data))


@pytest.mark.parametrize("section", ["filter", "leg", "mim", "mim_array", "leg_char"])
def test_missing_or_flat_section_fails(tmp_path, section):
    data = copy.deepcopy(GOOD)
    del data[section]
    with pytest.raises(design.DesignError, match=f"lacks \\[{section}\\]"):
        design.load(_write(tmp_path, data))
    data[section] = 3
    with pytest.raises(design.DesignError, match=f"not a \\[{section}\\] table"):
        design.load(_write(tmp_path, data))


def test_extra_corners_say_where_the_corners_live_now(tmp_path):
    own = {"name": "ss_hot_rchigh", "process": "ss", "vdd": 1.8, "temp": 85, "res": "high", "cap": "high"}
    with pytest.raises(design.DesignError, match="\\[leg_char\\] extra_corners .*\\[\\[corner\\]\\] entries "
                                                 "of signoff/filter.toml"):
        design.load(_write(tmp_path, _with("leg_char", "extra_corners", [own])))


# UNKNOWN KEYS

def _with_nested(section, key, value):
    data = copy.deepcopy(GOOD)
    data["opamp"][section][key] = value
    return data


@pytest.mark.parametrize("section,key", [
    ("filter", "fc_kHz"), ("leg", "poly_len_um"), ("mim", "unit_um"), ("mim_array", "col"),
    ("leg_char", "extra_corner"), ("opamp", "gbw"), ("opamp_load", "c_f"), ("synthesis", "r0_ohm"),
])
def test_misspelled_key_fails_naming_it_and_its_section(tmp_path, section, key):
    with pytest.raises(design.DesignError, match=f"\\[{section}\\] has unknown key {key}$"):
        design.load(_write(tmp_path, _with(section, key, 1.0)))


@pytest.mark.parametrize("section,key", [
    ("input", "gm_idd"), ("pmirror", "finger_w"), ("sense", "length_um"), ("sense_network", "r_ohm"),
])
def test_misspelled_key_of_an_opamp_subsection_fails(tmp_path, section, key):
    with pytest.raises(design.DesignError, match=f"\\[opamp.{section}\\] has unknown key {key}$"):
        design.load(_write(tmp_path, _with_nested(section, key, 1.0)))


def test_misspelled_section_fails(tmp_path):
    data = copy.deepcopy(GOOD)
    data["opamp_loads"] = data.pop("opamp_load")
    with pytest.raises(design.DesignError, match="top level\\) has unknown key opamp_loads$"):
        design.load(_write(tmp_path, data))
    data = copy.deepcopy(GOOD)
    data["opamp"]["inputs"] = data["opamp"].pop("input")
    with pytest.raises(design.DesignError, match="\\[opamp\\] has unknown key inputs$"):
        design.load(_write(tmp_path, data))
    data = copy.deepcopy(GOOD)
    data["opamp"]["sense_network"] = 3
    with pytest.raises(design.DesignError, match="opamp.sense_network is not an \\[opamp.sense_network\\] table"):
        design.load(_write(tmp_path, data))


def test_known_keys_are_the_ones_that_opamp_reads():
    from designsizer.opamp import opamp

    assert design.OPAMP_ROLES == opamp.ROLES
    assert design.OPAMP_LOAD_KEYS == opamp.LOAD_KEYS and design.SENSE_NETWORK_KEYS == opamp.SENSE_KEYS
    assert set(opamp.CURRENT_KEYS) <= set(design.OPAMP_KEYS)
    opamp.choices(GOOD)
    # every required key is read: without it, the op-amp's choices fail and name it
    scalars = [k for k in design.OPAMP_KEYS if not isinstance(GOOD["opamp"][k], dict)]
    for where, keys in [((), scalars), (("opamp_load",), design.OPAMP_LOAD_KEYS),
                        (("opamp", "sense_network"), design.SENSE_NETWORK_KEYS)] + \
            [(("opamp", role), [k for k in design.ROLE_KEYS if k != "finger_w_um"]) for role in design.OPAMP_ROLES]:
        for key in keys:
            data = copy.deepcopy(GOOD)
            table = data["opamp"] if not where else data[where[0]] if len(where) == 1 else data[where[0]][where[1]]
            del table[key]
            with pytest.raises(opamp.OpampError, match=key if key != "device" else "device None"):
                opamp.choices(data)
    # the optional finger width is read when given
    data = _with_nested("input", "finger_w_um", 3.0)
    with pytest.raises(opamp.OpampError, match="finger_w_um = 3"):
        opamp.choices(data)
