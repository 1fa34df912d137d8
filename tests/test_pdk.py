import pytest

from designsizer import design, pdk

CORNER = 'kit = "sky130"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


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


def test_garbled_limits_file_fails(tmp_path):
    bad = tmp_path / "l.toml"
    bad.write_text('kit = "sky130"\n[[corner]\nname = ')
    with pytest.raises(pdk.PdkError, match="garbled"):
        pdk.corners(bad)
    bad.write_text('kit = "sky130"\ncorner = 3\n')
    with pytest.raises(pdk.PdkError, match="not a list"):
        pdk.corners(bad)


@pytest.mark.parametrize("line,message", [
    ('vdd = "x"', "vdd"), ("vdd = [1.8]", "vdd"), ("vdd = true", "vdd"), ("vdd = 6.0", "vdd"),
    ('temp = "x"', "temp"), ("temp = [27]", "temp"), ("temp = nan", "temp"), ("temp = 151", "temp"),
    ("name = 3", "name"), ('name = ""', "name"), ('process = ["tt"]', "process"),
    ('cap = "mid"', "cap"), ('cap = ["high"]', "cap"), ('res = 1', "res"), ('cap_level = "high"', "unknown keys"),
])
def test_corner_with_a_bad_field_fails(tmp_path, line, message):
    key = line.split()[0]
    lines = [entry for entry in CORNER.splitlines() if not entry.startswith(f"{key} ")]
    bad = tmp_path / "l.toml"
    bad.write_text("\n".join(lines) + f"\n{line}\n")
    with pytest.raises(pdk.PdkError, match=message):
        pdk.corners(bad)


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
    bad = tmp_path / "l.toml"
    bad.write_text(CORNER + CORNER.replace('kit = "sky130"\n', ""))
    with pytest.raises(pdk.PdkError, match="more than once"):
        pdk.corners(bad)


OWN = {"name": "own", "process": "ff", "vdd": 1.8, "temp": 85}
TT_AS_SS = {"name": "tt", "process": "ss", "vdd": 1.8, "temp": -40, "res": "high", "cap": "high"}


def test_project_corner_never_takes_a_locked_name():
    for entries in ([TT_AS_SS, OWN], [OWN, TT_AS_SS]):
        with pytest.raises(pdk.PdkError, match="names of locked corners"):
            pdk.all_corners(entries)
        with pytest.raises(pdk.PdkError, match="names of locked corners"):
            pdk.extra_corners(entries, ("tt", "ss_cold_rchigh"))


def test_project_corner_named_twice_fails():
    other = dict(OWN, process="ss", temp=-40)
    for entries in ([OWN, other], [other, OWN], [OWN, TT_AS_SS, OWN]):
        with pytest.raises(pdk.PdkError, match="more than once"):
            pdk.extra_corners(entries)
    for entries in ({"name": "own"}, [OWN, "own"], [[OWN]]):
        with pytest.raises(pdk.PdkError, match="list of tables"):
            pdk.extra_corners(entries)


def test_all_corners_puts_the_locked_ones_first():
    extra = design.load()["leg_char"]["extra_corners"]
    found = pdk.all_corners(extra)
    assert [(c.name, locked) for c, locked in found] == [
        ("tt", True), ("ss_cold_rchigh", True), ("ff_hot_rclow", True), ("sf_hot", True), ("fs_cold", True),
        ("ss_hot_rchigh", False), ("ff_cold_rclow", False)]
    assert pdk.all_corners([]) == [(c, True) for c in pdk.corners()]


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
