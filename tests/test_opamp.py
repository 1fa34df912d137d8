import copy
import dataclasses
import math
import re

import numpy as np
import pytest

from designsizer.kit import design, gmid, pdk, records
from designsizer.opamp import bias, opamp

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ROUND = dict(gm1=1e-4, gm2=1e-3, r1=1e6, r2=1e5, c1=1e-12, c2=5e-12, c_c=2e-12, r_z=500.0)
PAST = 1e-9
WHOLE = dict(ibias_ua=2.0, unit_ua=1.0, tail_ua=10.0, out_ua=7.0, sense_ua=2.0, cascode_bias_ua=2.0)


@pytest.fixture(scope="module")
def committed():
    return design.load()


@pytest.fixture
def data(committed):
    return copy.deepcopy(committed)


@pytest.fixture(scope="module")
def chosen(committed):
    return opamp.choices(committed)


@pytest.fixture(scope="module")
def names():
    return list(opamp.read_sizes().devices)


@pytest.fixture(scope="module")
def base():
    return gmid.size(NFET, "tt", 1.0, 12.0, 10e-6, 0.6)


@pytest.fixture(scope="module")
def fresh(chosen):
    return opamp.size(chosen)


def point(base, names, corner="tt", vgs=None, vdsat=None, nodes=None):
    """An operating point made by hand: every device is the base device with its own VGS and VDSAT."""
    vgs = {"M3": 0.9, "M1": 0.5, "M22": 0.7, "M15": 0.7} | (vgs or {})
    vdsat = {"M0": 0.1, "M3": 0.1, "M7": 0.1, "M19": 0.1, "MB2": 0.1} | (vdsat or {})
    nodes = {"o1": 0.6, "tail": 0.9, "t0": 1.3, "x": 0.3, "vcb": 1.0, "cmv": 0.5, "ts": 1.1, "pb": 1.1} | (nodes or {})
    op = {name: dataclasses.replace(base, vgs_v=vgs.get(name, 0.5), vdsat_v=vdsat.get(name, 0.05))
          for name in names}
    return opamp.OperatingPoint(corner, 1.0, 0.37, nodes, op)


def part(data, path):
    """The table that holds the last key of path, and that key."""
    section = data
    for key in path[:-1]:
        section = section[key]
    return section, path[-1]


def set_field(data, path, value):
    section, key = part(data, path)
    section[key] = value
    return data


def two_pole(a0, f1_hz, f2_hz, f_hz=opamp.FREQ_HZ):
    s = 2j * math.pi * f_hz
    return a0 / ((1 + s / (2 * math.pi * f1_hz)) * (1 + s / (2 * math.pi * f2_hz)))


# CHOICES

def test_committed_design_gives_its_choices(committed, chosen):
    amp = committed["opamp"]
    for key in opamp.CURRENT_KEYS + ("gbw_ratio", "rz_gm2", "x_v", "margin_mv"):
        assert getattr(chosen, key) == amp[key], key
    for role in opamp.ROLES:
        assert chosen.roles[role] == opamp.Role(amp[role]["device"], amp[role]["l_um"], amp[role]["gm_id"]), role
    for key in opamp.LOAD_KEYS:
        assert getattr(chosen.load, key) == committed["opamp_load"][key], key
    for key in opamp.SENSE_KEYS:
        assert getattr(chosen.sense_network, key) == amp["sense_network"][key], key
    assert chosen.mim_device == committed["mim"]["device"]


def test_lead_resistor_by_hand(chosen):
    # 200 ns over 10 pF is 20 kOhm
    assert dataclasses.replace(chosen.load, lead_ns=200.0, c_f_pf=10.0).r_lead_ohm == pytest.approx(20e3, rel=1e-12)


@pytest.mark.parametrize("path, message", [
    (("opamp", "ibias_ua"), "lacks \\[opamp\\] ibias_ua"),
    (("opamp", "rz_gm2"), "lacks \\[opamp\\] rz_gm2"),
    (("opamp", "input", "gm_id"), "lacks \\[opamp.input\\] gm_id"),
    (("opamp", "out", "device"), "lacks \\[opamp.out\\] device"),
    (("opamp", "sense"), "lacks \\[opamp.sense\\]"),
    (("opamp", "cm_excursion_mv"), "lacks \\[opamp\\] cm_excursion_mv"),
    (("opamp", "sense_network"), "lacks \\[opamp.sense_network\\]"),
    (("opamp", "sense_network", "r_kohm"), "lacks \\[opamp.sense_network\\] r_kohm"),
    (("opamp", "sense_network", "c_w_um"), "lacks \\[opamp.sense_network\\] c_w_um"),
    (("opamp_load", "c_f_pf"), "lacks \\[opamp_load\\] c_f_pf"),
    (("opamp_load", "lead_ns"), "lacks \\[opamp_load\\] lead_ns"),
    (("opamp_load",), "lacks \\[opamp_load\\]"),
    (("mim", "unit_w_um"), "lacks \\[mim\\] unit_w_um"),
])
def test_missing_field_fails(data, path, message):
    section, key = part(data, path)
    del section[key]
    with pytest.raises(opamp.OpampError, match=message):
        opamp.choices(data)


def test_missing_mim_device_fails(data):
    del data["mim"]["device"]
    with pytest.raises(opamp.OpampError, match="device"):
        opamp.choices(data)


@pytest.mark.parametrize("path, value", [
    (("opamp", "tail_ua"), "10"),
    (("opamp", "gbw_ratio"), True),
    (("opamp", "input", "gm_id"), [16.0]),
    (("opamp", "out", "l_um"), math.nan),
    (("opamp_load", "r_f_kohm"), math.inf),
])
def test_field_of_the_wrong_type_fails(data, path, value):
    with pytest.raises(opamp.OpampError, match=f"{path[-1]} = .* is not a number$"):
        opamp.choices(set_field(data, path, value))


@pytest.mark.parametrize("role, device, message", [
    ("input", NFET, "\\[opamp.input\\] needs a pfet"),
    ("sense", "sky130_fd_pr__nfet_01v8_lvt", "\\[opamp.sense\\] needs a pfet"),
    ("out", PFET, "\\[opamp.out\\] needs a nfet"),
    ("load", PFET, "\\[opamp.load\\] needs a nfet"),
    ("cascode", "sky130_fd_pr__nfet_99v9", "\\[opamp.cascode\\] device .* is not one of"),
])
def test_device_of_the_wrong_polarity_fails(data, role, device, message):
    data["opamp"][role]["device"] = device
    with pytest.raises(opamp.OpampError, match=message):
        opamp.choices(data)


@pytest.mark.parametrize("key, value, message", [
    ("tail_ua", 10.5, "tail_ua over unit_ua = 10.5 is not a whole number"),
    ("tail_ua", 10 + 1e-5, "tail_ua over unit_ua"),
    ("out_ua", 6.5, "out_ua over unit_ua"),
    ("sense_ua", 3.0, "the load over the CMFB diode"),
    ("cascode_bias_ua", 4.0, "the cascode over its bias replica"),
    ("unit_ua", 3.0, "ibias_ua over unit_ua = 0.666667"),
])
def test_current_that_is_not_whole_fingers_fails(data, key, value, message):
    data["opamp"].update(WHOLE, **{key: value})
    with pytest.raises(opamp.OpampError, match=message):
        opamp.choices(data)


def test_current_within_the_finger_tolerance_reads(data):
    data["opamp"].update(WHOLE, tail_ua=10 + 1e-7)
    assert opamp.choices(data).tail_ua == 10 + 1e-7


@pytest.mark.parametrize("path, low, high", [
    (("opamp", "gbw_ratio"), 10, 1000),
    (("opamp", "rz_gm2"), 0, 5),
    (("opamp", "x_v"), 0.1, 0.6),
    (("opamp", "margin_mv"), 0, 300),
    (("opamp", "input", "gm_id"), 3, 30),
    (("opamp", "input", "l_um"), 0.35, 10),
    (("opamp", "out", "l_um"), 0.15, 10),
    (("opamp_load", "c_out_pf"), 1e-3, 1e6),
    (("mim", "unit_l_um"), 2, 30),
])
def test_field_limits(data, path, low, high):
    for value in (low, high):
        opamp.choices(set_field(data, path, value))
    for value in (low - max(abs(low), 1) * PAST, high * (1 + PAST)):
        with pytest.raises(opamp.OpampError, match="is outside"):
            opamp.choices(set_field(data, path, value))


# TABLES

def test_folder_without_tables_fails(chosen, tmp_path):
    with pytest.raises(opamp.OpampError, match="sweep record .* is missing"):
        opamp.size(chosen, folder=tmp_path)


def test_unknown_corner_has_no_tables(chosen, names):
    sizes = opamp.read_sizes()
    with pytest.raises(opamp.OpampError, match="no table of .* 'nocorner'"):
        opamp._device_op(sizes.devices[names[0]], "nocorner", 1e-6, 0.6)


# BIAS SPREAD

SPREAD_TEXT = ("reference_ua = 3.864\n\n" + "\n".join(records.inputs_lines(bias.INPUTS))
               + "\n\n[ratio]\ntt = 1.0\nss_cold_rchigh = 0.6899\n")


def test_committed_spread_reads():
    spread = opamp.read_spread()
    raw = design.read_toml(opamp.SPREAD, "bias spread record", opamp.OpampError)
    assert spread == raw["ratio"] | {"reference_ua": raw["reference_ua"]}
    assert spread["tt"] == 1.0
    assert "tt" in opamp.corner_names(spread)


def test_missing_spread_fails(tmp_path):
    with pytest.raises(opamp.OpampError, match="missing"):
        opamp.read_spread(tmp_path / "bias_spread.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[ratio]\n", "[ratios]\n", "has unknown key ratios"),
    ("ss_cold_rchigh = 0.6899", 'ss_cold_rchigh = "x"', "ratio at ss_cold_rchigh = 'x' is not a number"),
    ("ss_cold_rchigh = 0.6899", "ss_cold_rchigh = true", "ratio at ss_cold_rchigh = True"),
    ("ss_cold_rchigh = 0.6899", "ss_cold_rchigh = nan", "ratio at ss_cold_rchigh = nan"),
    ("ss_cold_rchigh = 0.6899", "ss_cold_rchigh = 0.2", "ratio at ss_cold_rchigh = 0.2"),
    ("ss_cold_rchigh = 0.6899", "ss_cold_rchigh = 5.0", "ratio at ss_cold_rchigh = 5.0"),
    ("tt = 1.0", "tt = 1.01", "the ratio at tt must be 1"),
    ("tt = 1.0", "tt = 1.00000001", "the ratio at tt must be 1"),
    ("reference_ua = 3.864", "reference_ua = 0", "reference_ua = 0 is not a current"),
    ("reference_ua = 3.864", "", "reference_ua = None"),
    ("[ratio]", "[ratio", "garbled"),
])
def test_garbled_spread_fails(tmp_path, old, new, message):
    path = tmp_path / "bias_spread.toml"
    path.write_text(SPREAD_TEXT.replace(old, new))
    with pytest.raises(opamp.OpampError, match=message):
        opamp.read_spread(path)


@pytest.mark.parametrize("old, new", [
    ("tt = 1.0", "tt = 1.0000000001"),
    ("ss_cold_rchigh = 0.6899", "ss_cold_rchigh = 0.2000001"),
    ("ss_cold_rchigh = 0.6899", "ss_cold_rchigh = 4.9999999"),
])
def test_spread_just_inside_its_limits_reads(tmp_path, old, new):
    path = tmp_path / "bias_spread.toml"
    path.write_text(SPREAD_TEXT.replace(old, new))
    assert set(opamp.read_spread(path)) == {"tt", "ss_cold_rchigh", "reference_ua"}


def test_spread_without_tt_fails(tmp_path):
    path = tmp_path / "bias_spread.toml"
    path.write_text(SPREAD_TEXT.replace("tt = 1.0\n", ""))
    with pytest.raises(opamp.OpampError, match="tt"):
        opamp.read_spread(path)


# SIZES

def device_block(text, name):
    start = text.index(f"[opamp.devices.{name}]\n")
    end = text.find("\n[", start + 1)
    return start, (end + 1 if end >= 0 else len(text))


def edit_line(text, key, line):
    """text with its first line setting key replaced by line, or dropped if line is empty."""
    found = re.search(rf"^{key} = .*\n", text, re.M)
    assert found
    return text[:found.start()] + (line + "\n" if line else "") + text[found.end():]


def edit_device(text, name, key, line):
    start, end = device_block(text, name)
    return text[:start] + edit_line(text[start:end], key, line) + text[end:]


def drop_device(text, name):
    start, end = device_block(text, name)
    return text[:start] + text[end:]


def test_committed_sizes_follow_the_design(chosen):
    sizes = opamp.read_sizes()
    assert len(sizes.devices) == 24
    assert opamp.VCM_RANGE_V[0] <= sizes.vcm_v <= opamp.VCM_RANGE_V[1]
    assert sizes.c_c_units >= 1
    for name, device in sizes.devices.items():
        role = chosen.roles[device.role]
        assert (device.name, device.device, device.l_um) == (name, role.device, role.l_um), name
    assert sizes.devices["M1"].i_ua == chosen.tail_ua / 2
    assert sizes.devices["M5"].i_ua == chosen.out_ua


def test_written_sizes_read_back(chosen, tmp_path):
    sizes = opamp.read_sizes()
    path = opamp.write_sizes(chosen, sizes, tmp_path / "sizes.toml")
    assert opamp.read_sizes(path) == sizes


@pytest.mark.parametrize("name, edit, message", [
    ("M9", lambda t: edit_device(t, "M9", "device", 'device = "sky130_fd_pr__nfet_01v8_lvt"'),
     "device M9 is sky130_fd_pr__nfet_01v8_lvt of L 1 um, but its role \\[opamp.cascode\\]"),
    ("MB3", lambda t: edit_device(t, "MB3", "device", 'device = "sky130_fd_pr__nfet_01v8_lvt"'),
     "device MB3 is sky130_fd_pr__nfet_01v8_lvt"),
    ("M11", lambda t: edit_device(t, "M11", "l_um", "l_um = 6"), "device M11 is .* of L 6 um, but its role \\[opamp.load\\]"),
])
def test_device_not_of_its_role_fails(tmp_path, name, edit, message):
    path = tmp_path / "sizes.toml"
    path.write_text(edit(opamp.SIZES.read_text()))
    with pytest.raises(opamp.OpampError, match=message):
        opamp.read_sizes(path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("vcm_v = ", "vcm_volt = 1\nvcm_v = ", 1), "\\[opamp\\] has unknown key vcm_volt"),
    (lambda t: edit_device(t, "M5", "nf", "nf = 3\nfingers = 3"), "\\[opamp.devices.M5\\] has unknown key fingers"),
    (lambda t: t + "\n[opamp.devices.M99]\nrole = \"out\"\n", "\\[opamp.devices\\] has unknown key M99"),
    (lambda t: t + "\n[extra]\nx = 1\n", "\\(top level\\) has unknown key extra"),
])
def test_sizes_with_an_unknown_key_fail(tmp_path, edit, message):
    path = tmp_path / "sizes.toml"
    path.write_text(edit(opamp.SIZES.read_text()))
    with pytest.raises(opamp.OpampError, match=message):
        opamp.read_sizes(path)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(opamp.OpampError, match="sizes file .* is missing"):
        opamp.read_sizes(tmp_path / "sizes.toml")


@pytest.mark.parametrize("edit, message", [
    (lambda t: drop_device(t, "M5"), "lacks device M5"),
    (lambda t: drop_device(t, "MB3"), "lacks device MB3"),
    (lambda t: edit_device(t, "M5", "w_um", 'w_um = "x"'), "device M5 is garbled"),
    (lambda t: edit_device(t, "M5", "w_um", ""), "device M5 is garbled .*w_um"),
    (lambda t: edit_device(t, "M5", "role", 'role = "load"'), "device M5 is garbled"),
    (lambda t: edit_device(t, "M5", "nf", "nf = 0"), "device M5 is garbled"),
    (lambda t: edit_device(t, "M5", "w_um", "w_um = nan"), "device M5 is garbled"),
    (lambda t: edit_device(t, "M5", "w_um", "w_um = -5.35"), "device M5 is garbled"),
    (lambda t: edit_line(t, "c_c_units", "c_c_units = 0"), "c_c_units 0"),
    (lambda t: edit_line(t, "vcm_v", "vcm_v = 0.299"), "vcm_v 0.299 is out of range"),
    (lambda t: edit_line(t, "vcm_v", "vcm_v = 0.451"), "vcm_v 0.451 is out of range"),
    (lambda t: edit_line(t, "vcm_v", "vcm_v = nan"), "vcm_v nan is out of range"),
    (lambda t: edit_line(t, "r_b_l_um", ""), "\\[opamp\\] is garbled"),
    (lambda t: edit_line(t, "r_avg_l_um", ""), "\\[opamp\\] is garbled .*r_avg_l_um"),
    (lambda t: edit_line(t, "r_avg_l_um", "r_avg_l_um = 0"), "\\[opamp\\] is garbled .*r_avg_l_um"),
    (lambda t: edit_line(t, "c_avg_w_um", "c_avg_w_um = nan"), "\\[opamp\\] is garbled .*c_avg_w_um"),
    (lambda t: edit_line(t, "c_avg_l_um", 'c_avg_l_um = "16"'), "\\[opamp\\] is garbled .*c_avg_l_um"),
    (lambda t: t.replace("[opamp]\n", "[opamp\n", 1), "sizes file .* is garbled"),
])
def test_garbled_sizes_fail(tmp_path, edit, message):
    path = tmp_path / "sizes.toml"
    path.write_text(edit(opamp.SIZES.read_text()))
    with pytest.raises(opamp.OpampError, match=message):
        opamp.read_sizes(path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: edit_device(t, "M5", "device", 'device = "sky130_fd_pr__nfet_nokit"'), "device M5 is garbled"),
    (lambda t: edit_line(t, "mim_device", 'mim_device = "nokit_mim"'), "mim_device 'nokit_mim'"),
])
def test_sizes_of_unknown_devices_fail(tmp_path, edit, message):
    path = tmp_path / "sizes.toml"
    path.write_text(edit(opamp.SIZES.read_text()))
    with pytest.raises(opamp.OpampError, match=message):
        opamp.read_sizes(path)


@pytest.mark.parametrize("edit", [
    pytest.param(lambda t: edit_device(t, "M5", "w_um", "w_um = inf"), id="w-inf"),
    pytest.param(lambda t: edit_device(t, "M5", "w_um", 'w_um = "5.35"'), id="w-quoted"),
    pytest.param(lambda t: edit_device(t, "M5", "l_um", "l_um = nan"), id="l-nan"),
    pytest.param(lambda t: edit_device(t, "M5", "l_um", "l_um = 0"), id="l-zero"),
    pytest.param(lambda t: edit_device(t, "M5", "i_ua", "i_ua = -7"), id="i-negative"),
    pytest.param(lambda t: edit_device(t, "M5", "nf", "nf = 2.5"), id="nf-fraction"),
    pytest.param(lambda t: edit_line(t, "r_z_l_um", "r_z_l_um = nan"), id="r_z-nan"),
    pytest.param(lambda t: edit_line(t, "r_z_l_um", "r_z_l_um = -1.24"), id="r_z-negative"),
    pytest.param(lambda t: edit_line(t, "r_b_l_um", "r_b_l_um = nan"), id="r_b-nan"),
    pytest.param(lambda t: edit_line(t, "mim_w_um", "mim_w_um = inf"), id="mim-inf"),
])
def test_sizes_not_finite_or_not_whole_fail(tmp_path, edit):
    path = tmp_path / "sizes.toml"
    path.write_text(edit(opamp.SIZES.read_text()))
    with pytest.raises(opamp.OpampError, match="garbled"):
        opamp.read_sizes(path)


# EQUATION MODEL

def test_coefficients_by_hand():
    a, b, c, d, tau_z = opamp.coefficients(**ROUND)
    assert a == pytest.approx(1e-4 * 1e-3 * 1e6 * 1e5, rel=1e-12, abs=0)
    assert b == pytest.approx((5e-12 + 2e-12) * 1e5 + (1e-12 + 2e-12) * 1e6 + 1e-3 * 1e6 * 1e5 * 2e-12
                              + 500 * 2e-12, rel=1e-12, abs=0)
    assert c == pytest.approx(1e6 * 1e5 * (1e-12 * 5e-12 + 2e-12 * 1e-12 + 2e-12 * 5e-12)
                              + 500 * 2e-12 * (1e6 * 1e-12 + 1e5 * 5e-12), rel=1e-12, abs=0)
    assert d == pytest.approx(1e6 * 1e5 * 500 * 1e-12 * 5e-12 * 2e-12, rel=1e-12, abs=0)
    assert tau_z == pytest.approx(2e-12 * (1 / 1e-3 - 500), rel=1e-12, abs=0)
    assert (a, b, c, d, tau_z) == pytest.approx((1e4, 2.03701e-4, 1.7015e-12, 5e-22, 1e-9), rel=1e-12, abs=0)


def test_poles_and_zero_by_hand():
    _, _, _, _, tau_z = opamp.coefficients(**ROUND)
    p1, p2, p3, z1 = opamp.poles_zero(**{k: v for k, v in ROUND.items() if k != "gm1"}, tau_z=tau_z)
    assert p1 == pytest.approx(-1 / ((1 + 1e-3 * 1e5) * 1e6 * 2e-12), rel=1e-12)
    assert p2 == pytest.approx(-1e-3 * 2e-12 / (1e-12 * 5e-12 + 2e-12 * 1e-12 + 2e-12 * 5e-12), rel=1e-12)
    assert p3 == pytest.approx(-1 / (500 * 1e-12), rel=1e-12)
    assert z1 == pytest.approx(1 / (2e-12 * (1 / 1e-3 - 500)), rel=1e-12)


def test_gain_equals_a_nodal_solve_of_the_two_stages():
    f_hz = np.array([1.0, 1e3, 1e5, 1e6, 1e7, 1e8, 1e9])
    h = opamp.gain(*opamp.coefficients(**ROUND), f_hz)
    g = ROUND
    for k, s in enumerate(2j * math.pi * f_hz):
        # C_C in series with R_Z between the first-stage output and the output
        y_c = 1 / (g["r_z"] + 1 / (s * g["c_c"]))
        nodal = np.array([[1 / g["r1"] + s * g["c1"] + y_c, -y_c], [g["gm2"] - y_c, 1 / g["r2"] + s * g["c2"] + y_c]])
        _, out = np.linalg.solve(nodal, np.array([-g["gm1"], 0.0]))
        assert h[k] == pytest.approx(out, rel=1e-9)


def test_r_z_at_one_over_g_m2_cancels_the_zero():
    values = dict(ROUND, r_z=1 / 1e-3)
    a, b, c, d, tau_z = opamp.coefficients(**values)
    assert tau_z == 0
    _, _, p3, z1 = opamp.poles_zero(**{k: v for k, v in values.items() if k != "gm1"}, tau_z=tau_z)
    assert z1 is None
    assert p3 == pytest.approx(-1 / (1000 * 1e-12), rel=1e-12)
    s = 2j * math.pi * opamp.FREQ_HZ
    poles_only = a / (1 + b * s + c * s ** 2 + d * s ** 3)
    assert np.allclose(opamp.gain(a, b, c, d, tau_z, opamp.FREQ_HZ), poles_only, rtol=1e-12, atol=0)


def test_no_r_z_leaves_a_right_half_plane_zero():
    values = dict(ROUND, r_z=0.0)
    a, b, c, d, tau_z = opamp.coefficients(**values)
    assert d == 0
    assert tau_z == pytest.approx(2e-12 / 1e-3, rel=1e-12)
    _, _, p3, z1 = opamp.poles_zero(**{k: v for k, v in values.items() if k != "gm1"}, tau_z=tau_z)
    assert p3 is None
    assert z1 == pytest.approx(1e-3 / 2e-12, rel=1e-12)
    assert z1 > 0

    # up to a decade above the zero
    f_hz = np.logspace(0, math.log10(10 * z1 / (2 * math.pi)), 400)
    with_zero = np.unwrap(np.angle(opamp.gain(a, b, c, d, tau_z, f_hz)))
    without = np.unwrap(np.angle(opamp.gain(a, b, c, d, 0.0, f_hz)))
    assert with_zero[-1] < without[-1] - math.radians(60)


@pytest.mark.parametrize("name", list(ROUND))
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_coefficients_of_a_value_that_is_not_finite_fail(name, value):
    with pytest.raises(opamp.OpampError, match="not finite"):
        opamp.coefficients(**dict(ROUND, **{name: value}))


@pytest.mark.parametrize("name, value", [
    ("gm2", math.nan), ("gm2", math.inf), ("r1", math.nan), ("r1", math.inf),
    ("r2", math.nan), ("r2", math.inf), ("c1", math.nan), ("c1", math.inf),
    ("c2", math.nan), ("c2", math.inf), ("c_c", math.nan), ("c_c", math.inf),
    ("r_z", math.nan), ("r_z", math.inf), ("tau_z", math.nan),
    ("tau_z", math.inf),
])
def test_poles_of_a_value_that_is_not_finite_fail(name, value):
    values = {k: v for k, v in ROUND.items() if k != "gm1"} | {"tau_z": 1e-9}
    with pytest.raises(opamp.OpampError, match="not finite"):
        opamp.poles_zero(**dict(values, **{name: value}))


# CROSSING

def turned(phase):
    """The two-pole loop gain turned to this phase at the lowest frequency."""
    h = two_pole(1e3, 1e3, 2e6)
    return h * np.exp(1j * (phase - np.angle(h[0])))


def exact_crossing(a0, f1_hz, f2_hz):
    """Unity frequency and phase margin of a0 / ((1 + s/w1) (1 + s/w2)), from the quadratic in w^2."""
    w1, w2 = 2 * math.pi * f1_hz, 2 * math.pi * f2_hz
    q2, q1, q0 = 1 / (w1 ** 2 * w2 ** 2), 1 / w1 ** 2 + 1 / w2 ** 2, 1 - a0 ** 2
    w = math.sqrt((-q1 + math.sqrt(q1 ** 2 - 4 * q2 * q0)) / (2 * q2))
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2))


@pytest.mark.parametrize("a0, f1_hz, f2_hz", [(1e3, 1e3, 2e6), (1e4, 10.0, 5e4), (3e4, 30.0, 1e7)])
def test_two_pole_crossing(a0, f1_hz, f2_hz):
    f_hz, margin = opamp.crossing(opamp.FREQ_HZ, two_pole(a0, f1_hz, f2_hz))
    exact_hz, exact_margin = exact_crossing(a0, f1_hz, f2_hz)
    assert f_hz == pytest.approx(exact_hz, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.5)


@pytest.mark.parametrize("loop, message", [
    (lambda: two_pole(1e12, 1e3, 1e12), "stays above 1 up to"),
    (lambda: two_pole(0.5, 1e3, 2e6), "not above 1"),
    (lambda: two_pole(1.0, 1e3, 2e6), "not above 1"),
    (lambda: -two_pole(1e3, 1e3, 2e6), "negative at low frequency"),
    (lambda: turned(math.pi / 2 * (1 + 1e-6)), "negative at low frequency"),
    (lambda: turned(-math.pi / 2 * (1 + 1e-6)), "negative at low frequency"),
    (lambda: np.where(opamp.FREQ_HZ > 1e4, np.nan, two_pole(1e3, 1e3, 2e6)), "not finite"),
    (lambda: np.where(opamp.FREQ_HZ > 1e7, np.inf, two_pole(1e3, 1e3, 2e6)), "not finite"),
])
def test_loop_gain_without_a_clean_crossing_fails(loop, message):
    with pytest.raises(opamp.OpampError, match=message):
        opamp.crossing(opamp.FREQ_HZ, loop())


# HEADROOM

@pytest.mark.parametrize("values, key", [
    ({"M5 output": 0.04, "M0 tail": 0.06}, "M5 output"),
    ({"M0 tail": 0.06, "M5 output": 0.04}, "M5 output"),
    ({"M5 output": 0.06, "M0 tail": -0.04}, "M0 tail"),
    ({"M0 tail": -0.04, "M5 output": 0.06}, "M0 tail"),
    ({"M0 tail": 0.05, "M5 output": 0.05}, "M0 tail"),
])
def test_worst_picks_the_least(values, key):
    assert opamp.worst(values) == (key, values[key])


def test_worst_tie_goes_to_the_first_in_both_orders():
    assert opamp.worst({"M0 tail": 0.05, "M5 output": 0.05}) == ("M0 tail", 0.05)
    assert opamp.worst({"M5 output": 0.05, "M0 tail": 0.05}) == ("M5 output", 0.05)


@pytest.mark.parametrize("values, message", [
    ({}, "nothing"),
    ({"M5 output": 0.04, "M0 tail": math.nan}, "M0 tail not finite"),
    ({"M5 output": -math.inf, "M0 tail": 0.06}, "M5 output not finite"),
])
def test_worst_of_nothing_or_not_finite_fails(values, message):
    with pytest.raises(opamp.OpampError, match=message):
        opamp.worst(values)


def test_margins_by_hand(base, names, chosen):
    op = point(base, names, vgs={"M3": 0.93, "M22": 0.74, "M15": 0.68},
               vdsat={"M0": 0.11, "M5": 0.07, "M11": 0.09, "M22": 0.06}, nodes={"x": 0.28, "cmv": 0.55})
    found = opamp.margins(op, 0.37)
    assert found["M5 output"] == (0.37 - 0.03 - 0.15) - 0.07
    assert found["M0 tail"] == 1.8 - ((0.37 + 0.03) + 0.93) - 0.11
    assert found["M11 load"] == 0.28 - 0.09
    # the sense gates see the averaged CM, never the swing
    assert found["M22 sense"] == ((0.37 - 0.03) + (0.74 + (0.74 - 0.68))) - 0.55 - 0.06
    assert len(found) == 11


def test_cm_excursion_costs_the_output_devices_and_the_sense(base, names):
    op = point(base, names, vgs={"M3": 0.93, "M22": 0.74, "M15": 0.68},
               vdsat={"M0": 0.11, "M5": 0.07, "M7": 0.1, "M11": 0.09, "M22": 0.06}, nodes={"x": 0.28, "cmv": 0.55})
    still = opamp.margins(op, 0.37)
    moved = opamp.margins(op, 0.37, excursion_v=0.004)
    for name in ("M5 output", "M7 output source", "M22 sense"):
        assert moved[name] == pytest.approx(still[name] - 0.004, abs=1e-12)
    assert moved["M0 tail"] == still["M0 tail"]


def test_vcm_candidates():
    candidates = opamp.vcm_candidates()
    assert len(candidates) == 31
    assert (candidates[0], candidates[1], candidates[-1]) == (0.3, 0.305, 0.45)


def limited(base, names, name, kind, amount):
    """A corner limited by one margin: the output device by its VDSAT, or the input pair by o1."""
    if kind == "output":
        return point(base, names, name, vdsat={"M5": amount})
    return point(base, names, name, vdsat={"M1": amount}, nodes={"o1": 0.7})


@pytest.mark.parametrize("corners, vcm, corner, device, margin, below", [
    # M5 output needs vcm - 0.18 - VDSAT >= 0.05
    ({"A": ("output", 0.098), "B": ("output", 0.118)}, 0.35, "B", "M5 output", 0.052, 0.047),
    ({"A": ("output", 0.118), "B": ("output", 0.098)}, 0.35, "A", "M5 output", 0.052, 0.047),
    # M1 input needs vcm - 0.03 + 0.5 - 0.7 - VDSAT >= 0.05
    ({"A": ("output", 0.098), "B": ("input", 0.097)}, 0.38, "B", "M1 input", 0.053, 0.048),
    ({"A": ("input", 0.097), "B": ("output", 0.098)}, 0.38, "A", "M1 input", 0.053, 0.048),
    ({"A": ("output", 0.128), "B": ("input", 0.077)}, 0.36, "A", "M5 output", 0.052, 0.047),
])
@pytest.mark.parametrize("order", [1, -1])
def test_lowest_vcm_with_the_margin(base, names, chosen, corners, vcm, corner, device, margin, below, order):
    ops = {name: limited(base, names, name, *spec) for name, spec in list(corners.items())[::order]}
    found, table = opamp.choose_vcm(dataclasses.replace(chosen, margin_mv=50.0, cm_excursion_mv=0.0), ops)
    assert found == vcm
    assert table[vcm][:2] == (corner, device)
    assert table[vcm][2] == pytest.approx(margin, abs=1e-9)
    step_below = round(vcm - opamp.VCM_STEP_V, 6)
    assert table[step_below][:2] == (corner, device)
    assert table[step_below][2] == pytest.approx(below, abs=1e-9)
    assert all(table[v][2] < 0.05 for v in opamp.vcm_candidates() if v < vcm)


@pytest.mark.parametrize("order", [1, -1])
def test_no_vcm_with_the_margin_names_the_best(base, names, chosen, order):
    # M5 output is vcm - 0.28 and M0 tail 0.566 - vcm: the best is 0.425 V with 141 mV
    squeezed = point(base, names, "A", vgs={"M3": 1.1}, vdsat={"M5": 0.1, "M0": 0.104})
    ops = dict([("A", squeezed), ("B", point(base, names, "B"))][::order])
    with pytest.raises(opamp.OpampError, match="leaves 200 mV of margin; the best is 0.425 V with 141 mV "
                                               "\\(M0 tail at A\\)"):
        opamp.choose_vcm(dataclasses.replace(chosen, margin_mv=200.0, cm_excursion_mv=0.0), ops)


@pytest.mark.parametrize("order", [1, -1])
def test_cm_excursion_raises_the_chosen_vcm(base, names, chosen, order):
    # M5 output needs vcm - 0.18 - 0.098 - excursion >= 0.05
    ops = {name: limited(base, names, name, "output", vdsat) for name, vdsat in
           [("A", 0.098), ("B", 0.088)][::order]}
    still, _ = opamp.choose_vcm(dataclasses.replace(chosen, margin_mv=50.0, cm_excursion_mv=0.0), ops)
    moved, table = opamp.choose_vcm(dataclasses.replace(chosen, margin_mv=50.0, cm_excursion_mv=5.0), ops)
    assert (still, moved) == (0.33, 0.335)
    assert table[moved][:2] == ("A", "M5 output")


class Picked(Exception):
    pass


def test_c_c_is_sized_at_the_lowest_current_corner_in_both_orders(chosen, monkeypatch):
    spread = opamp.read_spread()
    names = opamp.corner_names(spread)

    def stop(c, s, corner, spread, folder=None):
        raise Picked(corner)

    # with vcm given, the first operating point that sizing asks for is the one C_C is sized at
    monkeypatch.setattr(opamp, "operating_point", stop)
    for lowest in (names[0], names[-1]):
        with pytest.raises(Picked) as found:
            opamp.size(chosen, spread=dict(spread, **{lowest: 0.5}), vcm_v=0.37)
        assert found.value.args == (lowest,)


# CURRENT

@pytest.mark.parametrize("corner", ["tt", "ss_cold_rchigh", "ff_hot_rclow"])
def test_idd_by_hand(chosen, corner):
    spread = opamp.read_spread()
    sizes = opamp.read_sizes()
    scale = spread[corner]
    row = opamp.idd_table(chosen, sizes, spread)[corner]
    op = opamp.operating_point(chosen, sizes, corner, spread)
    # ibias, tail, two outputs, two sense tails and the cascode bias of each op-amp, each mirrored from
    # the diode, then the reference; the mirrors' VDS moves each branch by a few percent at most
    per_amp = chosen.ibias_ua + chosen.tail_ua + 2 * chosen.out_ua + 2 * chosen.sense_ua + chosen.cascode_bias_ua
    branches = opamp.branches(chosen, sizes, op)
    assert branches["MB1"] == pytest.approx(scale * chosen.ibias_ua, rel=1e-9)
    assert sum(branches.values()) == pytest.approx(scale * per_amp, rel=0.05)
    total = 4 * sum(branches.values()) + scale * spread["reference_ua"]
    limit = pdk.spec_limit("idd", "max", opamp.OpampError)
    assert row["scale"] == scale
    assert row["idd_ua"] == pytest.approx(total, rel=1e-12)
    assert row["margin_ua"] == pytest.approx(limit - total, rel=1e-12)
    assert row["tails_2x_ua"] == pytest.approx(4 * branches["M0"], rel=1e-12)
    assert row["fault_over_ua"] == pytest.approx(total + 4 * branches["M0"] - limit, rel=1e-12)
    # one function gives the model's idd and the table's
    assert opamp.model(chosen, sizes, op).idd_ua == pytest.approx(sum(branches.values()), rel=1e-12)


@pytest.mark.parametrize("name, vds_v, sense", [("M0", 0.3, -1), ("M0", 1.6, 1), ("M7", 0.3, -1), ("M7", 1.6, 1)])
def test_branch_follows_its_vds(chosen, name, vds_v, sense):
    """A mirror output below the diode's VDS carries less than its ratio, above it more."""
    spread = opamp.read_spread()
    sizes = opamp.read_sizes()
    op = opamp.operating_point(chosen, sizes, "tt", spread)
    moved = dataclasses.replace(op, op=dict(op.op, **{name: dataclasses.replace(op.op[name], vds_v=vds_v)}))
    ratio = opamp.branches(chosen, sizes, moved)[name] / (sizes.devices[name].i_ua * op.scale)
    assert (ratio - 1) * sense > 0.005


# REGRESSION

def test_committed_sizes_equal_a_fresh_sizing(fresh):
    committed = opamp.read_sizes()
    assert fresh.vcm_v == committed.vcm_v
    assert fresh.c_c_units == committed.c_c_units
    assert fresh.r_z_l_um == committed.r_z_l_um
    assert fresh.r_b_l_um == committed.r_b_l_um
    assert set(fresh.devices) == set(committed.devices)
    for name, device in fresh.devices.items():
        other = committed.devices[name]
        assert device.w_um == pytest.approx(other.w_um, abs=0.01), name
        assert (device.role, device.device, device.l_um, device.nf, device.i_ua) == \
            (other.role, other.device, other.l_um, other.nf, other.i_ua), name


# FINGER WIDTH OF A ROLE

def test_role_finger_width_must_be_swept(data):
    chosen = opamp.choices(set_field(data, ("opamp", "out", "finger_w_um"), 0.5))
    assert chosen.roles["out"].finger_w_um == 0.5
    sized = opamp._unit(chosen, "out", chosen.out_ua, 0.4, "M5")
    assert sized.finger_w_um == 0.5 and sized.nf > 10
    # one 4 um finger is a third short of the W that gm/ID 16 asks for
    forced = opamp.choices(set_field(data, ("opamp", "out", "finger_w_um"), 4.0))
    with pytest.raises(opamp.OpampError, match=r"M5: .*\(1 x 4 um is -3[0-9] %"):
        opamp._unit(forced, "out", forced.out_ua, 0.4, "M5")
    with pytest.raises(opamp.OpampError, match="finger_w_um = 3 is not a swept width"):
        opamp.choices(set_field(data, ("opamp", "out", "finger_w_um"), 3.0))
    with pytest.raises(opamp.OpampError, match="finger_w_um"):
        opamp.choices(set_field(data, ("opamp", "out", "finger_w_um"), "4"))
