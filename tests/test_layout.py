import copy
import subprocess

import klayout.db as db
import pytest

from designsizer import ROOT
from designsizer.kit import design
from designsizer.layout import cells, magic, place

DATA = design.load()


def _labels(gds, layer):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = {}
    li = ly.find_layer(*layer)
    if li is not None:
        for s in top.shapes(li).each():
            if s.is_text():
                out[s.text_string] = s.dtext.trans.disp
    return ly, top, out


def _covering(ly, top, layer, point):
    li = ly.find_layer(*layer)
    region = db.Region(top.begin_shapes_rec(li))
    p = db.Point.from_dpoint(point * (1 / ly.dbu))
    return not region.interacting(db.Region(db.Box(p, p).enlarged(1))).is_empty()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, cells.build_all(DATA, build)


def test_leg_ports_are_labelled_on_met1(built):
    build, _ = built
    ly, top, labels = _labels(build / "gds" / "ds_rmos_leg.gds", place.LABEL[place.MET1])
    assert set(labels) == {"a", "b", "vctrl", "vss"}
    for name, pt in labels.items():
        assert _covering(ly, top, place.MET1, pt), name


def test_leg_sits_inside_its_guard_ring(built):
    build, _ = built
    ly = db.Layout()
    ly.read(str(build / "gds" / "ds_rmos_leg.gds"))
    top = ly.top_cell()
    tap = db.Region(top.begin_shapes_rec(ly.find_layer(65, 44))).merged()
    assert tap.count() == 1
    ring = next(iter(tap.each()))
    assert ring.holes() == 1
    ring_hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    for layer in ((66, 20), (65, 20)):  # poly and diffusion of the devices
        inside = db.Region(top.begin_shapes_rec(ly.find_layer(*layer)))
        assert (inside - ring_hole).is_empty(), layer


def test_mim_ports_are_labelled(built):
    build, _ = built
    ly, top, labels = _labels(build / "gds" / "ds_mim_unit.gds", place.LABEL[place.MET4])
    assert set(labels) == {"top", "bot"}
    ly, top, m4 = _labels(build / "gds" / "ds_mim_array.gds", place.LABEL[place.MET4])
    _, _, m3 = _labels(build / "gds" / "ds_mim_array.gds", place.LABEL[place.MET3])
    assert set(m4) == {"top", "bot"} and set(m3) == {"vss"}
    assert _covering(ly, top, place.MET3, m3["vss"])


def test_array_has_every_unit(built):
    build, _ = built
    ly = db.Layout()
    ly.read(str(build / "gds" / "ds_mim_array.gds"))
    capm = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(89, 44))).merged()
    a = DATA["mim_array"]
    assert capm.count() == (a["cols"] + 2 * a["dummy_rings"]) * (a["rows"] + 2 * a["dummy_rings"])


def test_leg_with_three_devices_builds(tmp_path):
    data = copy.deepcopy(DATA)
    data["leg"]["k"] = 3
    gds = cells.build_rmos_leg(data, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    gates = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(66, 20))).merged()
    assert gates.count() == 3 + 1  # three gates and the resistor's poly


def test_placement_snaps_to_the_grid():
    assert place.snap(1.2345) == 1.23 and place.snap(-0.004) == 0.0 and place.snap(0.006) == 0.01


def test_wide_array_is_refused(tmp_path):
    with pytest.raises(place.PlaceError, match="met5"):
        place.mim_array({"ds_mim_unit__xc": tmp_path / "x.gds"}, DATA["mim"],
                        {"cols": 3, "rows": 2, "dummy_rings": 1}, tmp_path / "a.gds")


def test_array_without_a_dummy_ring_is_refused(tmp_path):
    for array in ({"cols": 2, "rows": 2, "dummy_rings": 0}, {"cols": 0, "rows": 2, "dummy_rings": 1},
                  {"cols": 2, "rows": 2, "dummy_rings": True}):
        with pytest.raises(place.PlaceError, match="count of 1 or more"):
            place.mim_array({"ds_mim_unit__xc": tmp_path / "x.gds"}, DATA["mim"], array, tmp_path / "a.gds")


def test_garbled_device_fails(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("bad")
    for x in (0, 2, 4):
        c.shapes(ly.layer(68, 20)).insert(db.Box(x * 1000, 0, x * 1000 + 500, 500))
    gds = tmp_path / "bad.gds"
    ly.write(str(gds))
    cv = place.Canvas("t")
    cell = cv.read(gds)
    with pytest.raises(place.PlaceError, match="expected 4 met1"):
        place.mos_terminals(cv, cell, db.DCplxTrans())
    with pytest.raises(place.PlaceError, match="expected 2 met1"):
        place.res_terminals(cv, cell, db.DCplxTrans())
    with pytest.raises(place.PlaceError, match="met3"):
        place.mim_terminals(cv, cell, db.DCplxTrans())


def test_magic_failure_is_reported(tmp_path):
    with pytest.raises(magic.LayoutError):
        magic.write_devices([("ds_bad__x", "sky130_fd_pr__nokit_device", {"w": 1})], tmp_path, "bad")


def test_view_of_a_missing_layout_fails(tmp_path):
    from designsizer.layout import view
    with pytest.raises(FileNotFoundError, match="missing"):
        view.png(tmp_path / "none.gds", tmp_path / "none.png")


def test_unwritable_layout_names_its_path(tmp_path):
    out = tmp_path / "t.gds"
    out.mkdir()
    with pytest.raises(OSError) as caught:
        place.Canvas("t").write(out)
    assert caught.value.filename == str(out)


def test_written_layout_reads_back(tmp_path):
    cv = place.Canvas("t")
    cv.box(place.MET1, 0.0, 0.0, 1.0, 2.0)
    ly = db.Layout()
    ly.read(str(cv.write(tmp_path / "gds" / "t.gds")))
    assert ly.top_cell().name == "t" and ly.top_cell().dbbox() == db.DBox(0.0, 0.0, 1.0, 2.0)


def test_missing_magic_script_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(magic, "DEVICES_TCL", tmp_path / "none.tcl")
    with pytest.raises(magic.LayoutError, match="none.tcl"):
        magic.write_devices(magic.mim_unit_devices(DATA["mim"]), tmp_path, "devices")


def test_garbled_device_layout_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(place.PlaceError, match="bad.gds"):
        place.Canvas("t").read(gds)


def test_view_of_a_garbled_layout_fails(tmp_path):
    from designsizer.layout import view
    gds = tmp_path / "bad.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(view.ViewError, match="bad.gds"):
        view.png(gds, tmp_path / "bad.png")


def test_magic_missing_or_hung_fails_in_one_line(monkeypatch, tmp_path):
    def missing(*args, **kwargs):
        raise FileNotFoundError("magic")

    def hung(*args, **kwargs):
        raise subprocess.TimeoutExpired("magic", magic.MAGIC_GUARD_S)

    for run, message in ((missing, "not on PATH"), (hung, "did not finish")):
        monkeypatch.setattr(magic.subprocess, "run", run)
        with pytest.raises(magic.LayoutError, match=message):
            magic.write_devices(magic.mim_unit_devices(DATA["mim"]), tmp_path, "devices")


def test_view_is_written_only_when_its_pixels_change(tmp_path):
    from designsizer.layout import view
    gds = ROOT / "build" / "gds" / "ds_mim_unit.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout"
    out = tmp_path / "ds_mim_unit.png"
    assert view.png(gds, out)
    before = out.read_bytes()
    assert not view.png(gds, out)
    assert out.read_bytes() == before
    assert view.png(gds, out, width_px=450, height_px=350)
    assert out.read_bytes() != before
