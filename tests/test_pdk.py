import pytest

from designsizer.kit import pdk

CORNER = 'kit = "sky130"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
OWN = '[[corner]]\nname = "own"\nprocess = "ff"\nvdd = 1.8\ntemp = 85\n'
SEVEN = [("tt", True), ("ss_cold_rchigh", True), ("ff_hot_rclow", True), ("sf_hot", True), ("fs_cold", True),
         ("ss_hot_rchigh", False), ("ff_cold_rclow", False)]


def _config(tmp_path, limits_text: str, own_text: str = "") -> object:
    """A sign-off configuration that includes its own limits file, both in tmp_path."""
    limits = tmp_path / "l.toml"
    limits.write_text(limits_text)
    config = tmp_path / "c.toml"
    config.write_text(f'include = "{limits}"\n' + own_text)
    return config


def _locked(tmp_path, limits_text: str) -> list:
    return [c for c, locked in pdk.all_corners(_config(tmp_path, limits_text)) if locked]


# CORNERS

def test_the_locked_corners_then_the_projects_own():
    found = pdk.all_corners()
    assert [(c.name, locked) for c, locked in found] == SEVEN
    ss = found[1][0]
    assert (ss.process, ss.temp, ss.res, ss.cap, ss.vdd) == ("ss", -40.0, "high", "high", 1.8)
    hot = found[5][0]
    assert (hot.process, hot.temp, hot.res, hot.cap, hot.vdd) == ("ss", 85.0, "high", "high", 1.8)


def test_header_swaps_res_and_cap_files():
    corners = [c for c, _ in pdk.all_corners()]
    ss, ff = corners[1], corners[2]
    h = pdk.corner_header(ss)
    assert "parameters_fet_ss.spice" in h and "parameters_res_high.spice" in h
    assert "parameters_cap_high.spice" in h and "res_high__cap_high.spice" in h
    assert "parameters_res_nom.spice" not in h and ".temp -40" in h
    h = pdk.corner_header(ff)
    assert "parameters_res_low.spice" in h and "res_low__cap_low__lin.spice" in h and ".temp 85" in h
    tt = pdk.corner_header(corners[0])
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical.spice" in tt


def test_unknown_kit_fails():
    with pytest.raises(pdk.PdkError, match="nokit"):
        pdk.kit_dir("nokit")


def test_missing_or_garbled_configuration_or_limits_file_fails(tmp_path):
    with pytest.raises(pdk.PdkError, match="sign-off configuration .* is missing"):
        pdk.all_corners(tmp_path / "none.toml")
    config = tmp_path / "c.toml"
    config.write_text(f'include = "{tmp_path / "none.toml"}"\n')
    with pytest.raises(pdk.PdkError, match="limits file .* is missing"):
        pdk.all_corners(config)
    config.write_text('include = "signoff/filter.limits.toml"\n[[corner]\n')
    with pytest.raises(pdk.PdkError, match="garbled"):
        pdk.all_corners(config)
    for text in ("", "include = 3\n", 'include = ""\n', 'include = ["signoff/filter.limits.toml"]\n'):
        config.write_text(text)
        with pytest.raises(pdk.PdkError, match="includes no limits file"):
            pdk.all_corners(config)


def test_misspelled_configuration_key_fails(tmp_path):
    config = _config(tmp_path, CORNER, OWN.replace("[[corner]]", "[[corners]]"))
    with pytest.raises(pdk.PdkError, match="sign-off configuration .*c.toml has unknown key corners"):
        pdk.all_corners(config)
    config = _config(tmp_path, CORNER.replace("[[corner]]", "[[corners]]"))
    with pytest.raises(pdk.PdkError, match="limits file .*l.toml has unknown key corners"):
        pdk.all_corners(config)


def test_garbled_corner_fails(tmp_path):
    with pytest.raises(pdk.PdkError, match="unknown process"):
        _locked(tmp_path, CORNER.replace('"tt"', '"qq"'))
    with pytest.raises(pdk.PdkError, match="lacks"):
        _locked(tmp_path, CORNER.replace("vdd = 1.8\n", ""))
    with pytest.raises(pdk.PdkError, match="res"):
        _locked(tmp_path, CORNER + 'res = "mid"\n')
    with pytest.raises(pdk.PdkError, match="nokit"):
        _locked(tmp_path, CORNER.replace("sky130", "nokit"))
    with pytest.raises(pdk.PdkError, match="no \\[\\[corner\\]\\]"):
        _locked(tmp_path, 'kit = "sky130"\n')
    with pytest.raises(pdk.PdkError, match="garbled"):
        _locked(tmp_path, 'kit = "sky130"\n[[corner]\nname = ')
    with pytest.raises(pdk.PdkError, match="not a list"):
        _locked(tmp_path, 'kit = "sky130"\ncorner = 3\n')
    with pytest.raises(pdk.PdkError, match="c.toml: corner 3 is not a table"):
        pdk.all_corners(_config(tmp_path, CORNER, "corner = [3]\n"))


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT"):
        pdk.model_library()


@pytest.mark.parametrize("line,message", [
    ('vdd = "x"', "vdd"), ("vdd = [1.8]", "vdd"), ("vdd = true", "vdd"), ("vdd = 6.0", "vdd"),
    ('temp = "x"', "temp"), ("temp = [27]", "temp"), ("temp = nan", "temp"), ("temp = 151", "temp"),
    ("name = 3", "name"), ('name = ""', "name"), ('process = ["tt"]', "process"),
    ('cap = "mid"', "cap"), ('cap = ["high"]', "cap"), ('res = 1', "res"),
    ('cap_level = "high"', "\\[\\[corner\\]\\] 'x' has unknown key cap_level"),
])
def test_corner_with_a_bad_field_fails(tmp_path, line, message):
    key = line.split()[0]
    lines = [entry for entry in CORNER.splitlines() if not entry.startswith(f"{key} ")]
    with pytest.raises(pdk.PdkError, match=message):
        _locked(tmp_path, "\n".join(lines) + f"\n{line}\n")
    own = [entry for entry in CORNER.splitlines()[1:] if not entry.startswith(f"{key} ")]
    with pytest.raises(pdk.PdkError, match=message):
        pdk.all_corners(_config(tmp_path, CORNER.replace('"x"', '"y"'), "\n".join(own) + f"\n{line}\n"))


def test_corner_at_its_range_edges():
    assert pdk.Corner("x", "tt", 5.5, 150).temp == 150.0
    assert pdk.Corner("x", "tt", 0.5, -55, "high", "low").vdd == 0.5
    with pytest.raises(pdk.PdkError, match="vdd"):
        pdk.Corner("x", "tt", 0.49, 27)
    with pytest.raises(pdk.PdkError, match="temp"):
        pdk.Corner("x", "tt", 1.8, -55.1)
    with pytest.raises(pdk.PdkError, match="cap level 'mid'"):
        pdk.Corner("x", "tt", 1.8, 27, cap="mid")


def test_repeated_locked_corner_fails(tmp_path):
    with pytest.raises(pdk.PdkError, match="limits file .* names corners \\['x'\\] more than once"):
        _locked(tmp_path, CORNER + CORNER.replace('kit = "sky130"\n', ""))


def test_project_corner_never_takes_a_locked_name(tmp_path):
    tt_as_ss = OWN.replace('"own"', '"x"').replace('"ff"', '"ss"')
    for own in (tt_as_ss + OWN, OWN + tt_as_ss):
        with pytest.raises(pdk.PdkError, match="\\['x'\\] take the names of locked corners"):
            pdk.all_corners(_config(tmp_path, CORNER, own))


def test_project_corner_named_twice_fails(tmp_path):
    other = OWN.replace('"ff"', '"ss"').replace("85", "-40")
    for own in (OWN + other, other + OWN, OWN + OWN.replace('"own"', '"x"') + OWN):
        with pytest.raises(pdk.PdkError, match="c.toml names corners .* more than once"):
            pdk.all_corners(_config(tmp_path, CORNER, own))


def test_project_corners_follow_the_locked_ones_in_file_order(tmp_path):
    second = OWN.replace('"own"', '"second"')
    found = pdk.all_corners(_config(tmp_path, CORNER, second + OWN))
    assert [(c.name, locked) for c, locked in found] == [("x", True), ("second", False), ("own", False)]
    assert pdk.all_corners(_config(tmp_path, CORNER)) == [(pdk.Corner("x", "tt", 1.8, 27), True)]


# TOML INPUTS

def test_read_toml_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="input .* is missing"):
        pdk.read_toml(tmp_path / "none.toml", "input", ValueError)
    (tmp_path / "g.toml").write_text("a = \n")
    with pytest.raises(ValueError, match="input .* is garbled"):
        pdk.read_toml(tmp_path / "g.toml", "input", ValueError)
    (tmp_path / "g.toml").write_text("a = 1\n")
    assert pdk.read_toml(tmp_path / "g.toml", "input", ValueError) == {"a": 1}


def test_check_keys_names_every_unknown_key_and_where():
    pdk.check_keys({"a": 1}, ("a", "b"), "[x]", ValueError)
    with pytest.raises(ValueError, match="^\\[x\\] has unknown key c$"):
        pdk.check_keys({"a": 1, "c": 2}, ("a", "b"), "[x]", ValueError)
    with pytest.raises(ValueError, match="^\\[x\\] has unknown keys c, d$"):
        pdk.check_keys({"d": 1, "c": 2}, ("a", "b"), "[x]", ValueError)


# A MADE-UP KIT UNDER A FAKE PDK_ROOT

LIBRARY = """.lib tt
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include models.spice
.endl tt
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(LIBRARY)
    for name in ("continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice", "models.spice"):
        (combined / name).write_text("* model\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    return combined


def test_fake_kit_gives_a_header(fake_kit):
    header = pdk.corner_header(pdk.Corner("x", "tt", 1.8, 27))
    assert f".include {fake_kit / 'models.spice'}" in header and ".temp 27" in header


def test_missing_kit_folder_fails(fake_kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pdk.PdkError, match="kit folder .*nokit is missing"):
        pdk.kit_dir()


def test_missing_model_library_fails(fake_kit):
    (fake_kit / "sky130.lib.spice").unlink()
    with pytest.raises(pdk.PdkError, match="model library .* is missing"):
        pdk.corner_header(pdk.Corner("x", "tt", 1.8, 27))


def test_missing_library_section_fails(fake_kit):
    with pytest.raises(pdk.PdkError, match="section ss not found"):
        pdk.corner_header(pdk.Corner("x", "ss", 1.8, 27))
    without_cap = LIBRARY.replace(".include continuous/parameters_cap_nom.spice\n", "")
    (fake_kit / "sky130.lib.spice").write_text(without_cap)
    with pytest.raises(pdk.PdkError, match="parameters_cap_nom.spice to swap"):
        pdk.corner_header(pdk.Corner("x", "tt", 1.8, 27))


def test_missing_model_file_fails(fake_kit):
    with pytest.raises(pdk.PdkError, match="parameters_res_high.spice is missing"):
        pdk.corner_header(pdk.Corner("x", "tt", 1.8, 27, res="high"))
    (fake_kit / "models.spice").unlink()
    with pytest.raises(pdk.PdkError, match="models.spice is missing"):
        pdk.corner_header(pdk.Corner("x", "tt", 1.8, 27))


def test_missing_magic_start_up_file_fails(fake_kit):
    with pytest.raises(pdk.PdkError, match="sky130A.magicrc is missing"):
        pdk.magicrc()


def test_section_params_are_the_kit_numbers():
    found = pdk.section_params("ff")
    assert found["corner_factor"] == 1.0 and found["mismatch_factor"] == 1.0
    assert found["mc_mm_switch"] == 0.0 and found["mc_pr_switch"] == 0.0


def test_garbled_or_missing_section_param_fails(fake_kit):
    (fake_kit / "sky130.lib.spice").write_text(LIBRARY.replace(".lib tt\n", ".lib tt\n.param corner_factor=one\n"))
    with pytest.raises(pdk.PdkError, match="corner_factor=one.* is not a number"):
        pdk.section_params("tt")
    with pytest.raises(pdk.PdkError, match="section ss not found"):
        pdk.section_params("ss")


# HAND VALUE OF THE POLY RESISTOR

def test_hand_poly_at_tt():
    tt = pdk.all_corners()[0][0]
    h = pdk.hand_poly(tt, 0.35, 27.0)
    assert (h.rs_ohm_sq, h.polycd_um, h.head_mult) == (2000.0, 0.0, 1.0)
    # 2000 * 26.9408 / (0.294 - 0.0672 * 0.34) = 198.71 kOhm at 25 C; tc1 -2.47e-3 over 2 K; heads 2 x 112 ohm
    assert h.rbody_nom_ohm == pytest.approx(198713.6, rel=1e-5)
    assert h.r_ohm == pytest.approx(197958, rel=1e-4)
    with pytest.raises(pdk.PdkError, match="nokit"):
        pdk.hand_poly(tt, 0.35, 27.0, "nokit")


def test_kit_parameter_that_is_not_a_number_raises():
    assert pdk.kit_param(".param sw_x = {2000+corner_factor*300}\n", "sw_x", -1.0) == 1700.0
    with pytest.raises(pdk.PdkError, match="not a number"):
        pdk.kit_param(".param sw_x = {2000+corner_factor*e}\n", "sw_x", 1.0)
    with pytest.raises(pdk.PdkError, match="not found"):
        pdk.kit_param(".param sw_y = 2000\n", "sw_y", 1.0)


def test_hand_poly_refuses_a_kit_it_cannot_read(fake_kit):
    tt = pdk.Corner("x", "tt", 1.8, 27)
    with pytest.raises(pdk.PdkError, match="models_resistors.spice is missing"):
        pdk.hand_poly(tt, 0.35, 27.0)
    continuous = fake_kit / "continuous"
    (continuous / "parameters_fet_tt.spice").write_text(".param sw_polycd = {0.0+corner_factor*0.01}\n")
    (continuous / "parameters_res_nom.spice").write_text(
        ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000+corner_factor*300}\n"
        ".param sw_poly_head_res = {1.0+corner_factor*0.1}\n")
    (continuous / pdk.KIT_RES_FILE).write_text("\n".join(pdk.KIT_TERMS[1:]) + "\n")
    with pytest.raises(pdk.PdkError, match="hand equations are stale"):
        pdk.hand_poly(tt, 0.35, 27.0)
    (continuous / pdk.KIT_RES_FILE).write_text("\n".join(pdk.KIT_TERMS) + "\n")
    with pytest.raises(pdk.PdkError, match="no corner_factor"):
        pdk.hand_poly(tt, 0.35, 27.0)
    (fake_kit / "sky130.lib.spice").write_text(LIBRARY.replace(".lib tt\n", ".lib tt\n.param corner_factor=0.0\n"))
    assert pdk.hand_poly(tt, 0.35, 27.0).rs_ohm_sq == 2000.0


# MIM SIDE FROM THE KIT'S MAGIC GENERATOR

MIM_DEFAULTS = ("proc sky130::{device}_defaults {{}} {{\n    return {{w 2.00 l 2.00 val 8.0 \\\n"
                "\t\tlmin 2.00 wmin 2.00 \\\n\t\t{sizes} dc 0 bconnect 1}}\n}}\n")


def _magic_tcl(fake_kit, text):
    magic = fake_kit.parent / "magic"
    magic.mkdir(exist_ok=True)
    (magic / "sky130A.tcl").write_text(text)


def test_kit_mim_side_is_30_um():
    for device in ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"):
        assert pdk.mim_side_max_um(device) == 30.0


@pytest.mark.parametrize("sizes, side", [("lmax 30.0 wmax 28.0", 28.0), ("lmax 28.0 wmax 30.0", 28.0),
                                         ("lmax 30.5 wmax 30.5", 30.5)])
def test_mim_side_is_the_lesser_of_wmax_and_lmax(fake_kit, sizes, side):
    _magic_tcl(fake_kit, MIM_DEFAULTS.format(device="sky130_fd_pr__cap_mim_m3_1", sizes=sizes))
    assert pdk.mim_side_max_um("sky130_fd_pr__cap_mim_m3_1") == side


@pytest.mark.parametrize("text, message", [
    (None, "Magic device file .* is missing"),
    (MIM_DEFAULTS.format(device="sky130_fd_pr__cap_mim_m3_2", sizes="lmax 30 wmax 30"), "no defaults procedure"),
    (MIM_DEFAULTS.format(device="sky130_fd_pr__cap_mim_m3_1", sizes="lmax 30"), "give no wmax"),
    (MIM_DEFAULTS.format(device="sky130_fd_pr__cap_mim_m3_1", sizes="lmax 3O wmax 30"), "lmax '3O' is not a number"),
    (MIM_DEFAULTS.format(device="sky130_fd_pr__cap_mim_m3_1", sizes="lmax 0 wmax 30"), "not a positive size"),
])
def test_mim_side_refuses_a_missing_or_garbled_generator(fake_kit, text, message):
    if text is not None:
        _magic_tcl(fake_kit, text)
    with pytest.raises(pdk.PdkError, match=message):
        pdk.mim_side_max_um("sky130_fd_pr__cap_mim_m3_1")


def test_hand_value_of_one_unit():
    # 2.0 fF/um2 x 30.15 um x 30.15 um = 1.818 pF
    assert pdk.hand_mim_pf(30, 30) == pytest.approx(1.81804, rel=1e-4)
    assert pdk.hand_mim_pf(30, 30, "high") > pdk.hand_mim_pf(30, 30) > pdk.hand_mim_pf(30, 30, "low")


def test_unknown_cap_level_or_size_fails():
    for cap in ("mid", None, ["nom"]):
        with pytest.raises(pdk.PdkError, match="cap level"):
            pdk.hand_mim_pf(30, 30, cap)
    for w_um in (0, -1.0, float("nan"), "30", True):
        with pytest.raises(pdk.PdkError, match="unit w"):
            pdk.hand_mim_pf(w_um, 30)
