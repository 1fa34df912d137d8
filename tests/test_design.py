import copy
import math
import re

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
            with pytest.raises(opamp.OpampError, match=f"lacks .*{key}"):
                opamp.choices(data)
    # the optional finger width is read when given
    data = _with_nested("input", "finger_w_um", 3.0)
    with pytest.raises(opamp.OpampError, match="finger_w_um = 3"):
        opamp.choices(data)


# EVERY FIELD OF THE DESIGN FILE

COUNTS = {("leg", "k"), ("mim_array", "cols"), ("mim_array", "rows"), ("mim_array", "dummy_rings"),
          ("synthesis", "order")}
OPTIONAL = [("opamp", role, "finger_w_um") for role in design.OPAMP_ROLES]   # left out of the committed file
WRONG = {"string": "ten", "bool": True, "list": [1.0], "nan": math.nan}
PAST = 1e-6   # share of an end (or of 1 near zero) by which a value is just past it


def _walk(table, path=()):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _walk(value, path + (key,))
        else:
            yield path + (key,), value


NUMBERS = [p for p, v in _walk(GOOD) if isinstance(v, (int, float)) and not isinstance(v, bool)] + OPTIONAL
STRINGS = [p for p, v in _walk(GOOD) if isinstance(v, str)]


def _ranges() -> dict:
    """Each numeric field's range, as the readers of the design file hold it."""
    from designsizer.kit import gmid

    found = {
        ("filter", "fc_khz"): (8, 12), ("filter", "vcm_v"): (0.1, 1.0),
        ("leg", "poly_w_um"): (0.3, 6), ("leg", "poly_l_um"): (0.5, 200), ("leg", "k"): (1, 3),
        ("leg", "mos_w_um"): (0.42, 20), ("leg", "mos_l_um"): (0.15, 40), ("leg", "guard_gap_um"): (0.5, 10),
        ("mim", "unit_w_um"): (2, 30), ("mim", "unit_l_um"): (2, 30), ("mim", "gap_um"): (1.2, 20),
        ("mim_array", "cols"): (1, 16), ("mim_array", "rows"): (1, 16), ("mim_array", "dummy_rings"): (1, 16),
        ("leg_char", "vctrl_step_v"): (0.001, 1.8), ("leg_char", "dv_mv"): (0.1, 50),
        ("opamp", "gbw_ratio"): (10, 1000), ("opamp", "rz_gm2"): (0, 5), ("opamp", "x_v"): (0.1, 0.6),
        ("opamp", "margin_mv"): (0, 300), ("opamp", "cm_excursion_mv"): (0, 100),
        ("opamp", "sense_network", "r_kohm"): (10, 1e5), ("opamp", "sense_network", "c_w_um"): (2, 100),
        ("opamp", "sense_network", "c_l_um"): (2, 100), ("opamp_load", "lead_ns"): (0, 1e6),
        ("synthesis", "order"): (3, 7), ("synthesis", "ripple_db"): (0.1, 3.0),
        ("synthesis", "r0_max_kohm"): (100, 1e4), ("synthesis", "noise_margin"): (0, 0.5),
    }
    for key in ("vctrl_start_v", "vctrl_stop_v", "ratio_lo_v", "ratio_hi_v", "hand_check_vctrl_v"):
        found[("leg_char", key)] = (0, 1.8)
    for key in ("ibias_ua", "unit_ua", "tail_ua", "out_ua", "sense_ua", "cascode_bias_ua"):
        found[("opamp", key)] = (0.05, 100)
    for key in ("c_f_pf", "r_f_kohm", "r_in_kohm", "r_out_kohm", "c_in_pf", "c_out_pf"):
        found[("opamp_load", key)] = (1e-3, 1e6)
    for role in design.OPAMP_ROLES:
        found[("opamp", role, "gm_id")] = (3, 30)
        found[("opamp", role, "l_um")] = (gmid.DEVICES[GOOD["opamp"][role]["device"]][1], 10)  # the kit's least L
        found[("opamp", role, "finger_w_um")] = (0.42, gmid.W_REF_UM)
    return found


RANGES = _ranges()


def _set(path, value):
    data = copy.deepcopy(GOOD)
    table = data
    for key in path[:-1]:
        table = table[key]
    table[path[-1]] = value
    return data


def _refusals(data, tmp_path) -> list[str]:
    """The messages of every reader of the design file that refuses data."""
    from designsizer.filter import synthesis
    from designsizer.kit import tuning
    from designsizer.opamp import opamp

    readers = [(lambda: design.load(_write(tmp_path, data)), design.DesignError),
               (lambda: opamp.choices(data), opamp.OpampError),
               (lambda: synthesis.settings(data), synthesis.SynthesisError),
               (lambda: tuning.settings(data), tuning.LegCharError)]
    found = []
    for read, error in readers:
        try:
            read()
        except error as err:
            found.append(str(err))
    return found


def _names(path) -> str:
    """A pattern for the field's section and key as a refusal names them: [opamp.input] gm_id = ..."""
    return rf"\[{re.escape('.'.join(path[:-1]))}\]\.? ?{re.escape(path[-1])} = "


def test_every_field_is_walked():
    assert STRINGS and NUMBERS
    assert COUNTS <= {p for p, v in _walk(GOOD) if isinstance(v, int)}
    assert set(NUMBERS) == set(RANGES)


@pytest.mark.parametrize("kind", sorted(WRONG))
@pytest.mark.parametrize("path", NUMBERS, ids=".".join)
def test_number_of_the_wrong_type_is_named(tmp_path, path, kind):
    refusals = _refusals(_set(path, WRONG[kind]), tmp_path)
    wanted = "is not a whole number" if path in COUNTS else "is not a number"
    assert refusals, path
    for message in refusals:
        assert re.search(_names(path), message) and wanted in message and "outside" not in message, message


@pytest.mark.parametrize("value", [5, True, ["sky130_fd_pr__nfet_01v8"], math.nan], ids=repr)
@pytest.mark.parametrize("path", STRINGS, ids=".".join)
def test_string_of_the_wrong_type_is_named(tmp_path, path, value):
    refusals = _refusals(_set(path, value), tmp_path)
    assert refusals, path
    for message in refusals:
        assert re.search(_names(path), message) and "is not a string" in message, message


# An end may be refused for another reason (poly_w_um must match its device, a sweep must rise), never
# as outside.
@pytest.mark.parametrize("path", sorted(RANGES), ids=".".join)
def test_every_range_holds_at_both_ends(tmp_path, path):
    lo, hi = RANGES[path]
    step = (lambda end: 1) if path in COUNTS else (lambda end: max(abs(end), 1) * PAST)
    for end in (lo, hi):
        assert not [m for m in _refusals(_set(path, end), tmp_path) if "outside" in m], (path, end)
    for past in (lo - step(lo), hi + step(hi)):
        refusals = _refusals(_set(path, past), tmp_path)
        assert any(f"{path[-1]} = {past!r} is outside" in m for m in refusals), (path, past, refusals)
        assert not [m for m in refusals if f"{path[-1]} = {past!r} is not a" in m], refusals
