import lzma
import math
import re
import shutil

import numpy as np
import pytest

from designsizer.kit import gmid

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
CORNERS = ("tt", "ss_cold_rchigh", "ff_hot_rclow", "sf_hot", "fs_cold", "ss_hot_rchigh", "ff_cold_rclow")
BIAS = dict(L=1.0, VDS=0.6, VSB=0.0)   # a grid column
PAST = 1e-6
INSIDE = gmid.EDGE_TOL / 2
CUT_L = ("0.15", "0.18")


@pytest.fixture(scope="module")
def nfet():
    return gmid.load(NFET, "tt")


@pytest.fixture(scope="module")
def text():
    """The committed nfet tt table cut to its two shortest lengths, which packs in a few ms."""
    lines = lzma.decompress((gmid.TABLES / gmid.file_name(NFET, "tt")).read_bytes()).decode().split("\n")
    kept = [f"# l_um: {' '.join(CUT_L)}" if line.startswith("# l_um:") else line for line in lines
            if line.startswith("#") or line.split()[:1] in ([CUT_L[0]], [CUT_L[1]])]
    return "\n".join(kept) + "\n"


def pack(tmp_path, text):
    path = tmp_path / gmid.file_name(NFET, "tt")
    path.write_bytes(lzma.compress(text.encode(), preset=0))
    return path


def row(text, k):
    """The numbers of data row k as strings."""
    return [line for line in text.split("\n") if line and not line.startswith("#")][k].split()


def put(text, k, fields):
    """text with data row k replaced by fields, or dropped if fields is None."""
    lines = text.split("\n")
    n = [i for i, line in enumerate(lines) if line and not line.startswith("#")][k]
    if fields is None:
        del lines[n]
    else:
        lines[n] = " ".join(fields)
    return "\n".join(lines)


def field(text, k, column, value):
    fields = row(text, k)
    fields[column] = value
    return put(text, k, fields)


# COMMITTED TABLES

def test_every_committed_table_loads_on_its_grid():
    for device in gmid.DEVICES:
        for w_um in gmid.WIDTHS_UM[device]:
            grid = gmid.grid_for(device, w_um)
            for corner in CORNERS:
                table = gmid.load(device, corner, w_um)
                assert (table.device, table.corner, table.w_um) == (device, corner, w_um)
                assert table.l_um.tolist() == list(grid.l_um)
                assert table.vgs_v.tolist() == list(grid.vgs_v)
                assert table.vds_v.tolist() == list(grid.vds_v)
                assert table.vsb_v.tolist() == list(grid.vsb_v)


def test_the_record_holds_every_committed_table_and_nothing_else():
    record = gmid.read_record()
    wanted = {(d, c, w) for d in gmid.DEVICES for w in gmid.WIDTHS_UM[d] for c in CORNERS}
    assert set(record) == wanted
    assert sorted(p.name for p in gmid.TABLES.glob("*.tsv.xz")) == sorted(e["file"] for e in record.values())


def test_tables_stay_under_40_mb():
    assert sum(p.stat().st_size for p in gmid.TABLES.iterdir()) < 40e6


def test_committed_tables_equal_a_fresh_sweep_of_a_subset(tmp_path, capsys):
    subset = gmid.Grid((0.5, 2.0), 0.4, 1.2, 0.4, (0.6,), (0.0, 0.9))
    corners = {c.name: c for c, _ in gmid.table_corners()}
    jobs = [(NFET, 10.0, "tt"), (PFET_LVT, 4.0, "fs_cold"), (NFET, 0.84, "ss_hot_rchigh")]
    stored = gmid.make_tables([(device, w_um, corners[name]) for device, w_um, name in jobs],
                              grid_of=lambda d, w: subset, folder=tmp_path / "tables", run_root=tmp_path / "run")
    # a line a table as its run ends
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(stored)
    for path, _ in stored:
        (line,) = [x for x in lines if x.startswith(f"tables {path.name}: ")]
        assert re.fullmatch(rf"tables {re.escape(path.name)}: {path.stat().st_size / 1024:.0f} kB \(\d+\.\d s\)", line)
    for (path, _), (device, w_um, name) in zip(stored, jobs):
        fresh = gmid.load(device, name, w_um, folder=tmp_path / "tables")
        assert fresh.header["w_um"] == f"{w_um:g}"
        committed = gmid.load(device, name, w_um)
        index = []
        for axis in gmid.COORDINATES:
            at = np.searchsorted(getattr(committed, axis), getattr(fresh, axis))
            assert getattr(committed, axis)[at] == pytest.approx(getattr(fresh, axis), abs=1e-9)
            index.append(at)
        for q in gmid.QUANTITIES:
            # the files hold 5 significant digits
            assert fresh.data[q] == pytest.approx(committed.data[q][np.ix_(*index)], rel=1e-4), (device, q)


# GRID LIMITS

@pytest.mark.parametrize("name, past, inside", [
    ("L", 0.15 * (1 - PAST), 0.15 * (1 - INSIDE)),
    ("L", 10.0 * (1 + PAST), 10.0 * (1 + INSIDE)),
    ("VDS", 0.1 - PAST, 0.1 - INSIDE),
    ("VDS", 1.8 + PAST, 1.8 + INSIDE),
    ("VSB", -PAST, -INSIDE),
    ("VSB", 0.9 + PAST, 0.9 + INSIDE),
    ("VGS", -PAST, -INSIDE),
    ("VGS", 1.8 + PAST, 1.8 + INSIDE),
])
def test_grid_edges(nfet, name, past, inside):
    bias = dict(BIAS, VGS=0.9)
    assert nfet.lookup("ID", **dict(bias, **{name: inside})) > 0
    with pytest.raises(gmid.GmidError, match=f"{name} = .* is outside the grid"):
        nfet.lookup("ID", **dict(bias, **{name: past}))


def test_pfet_lvt_starts_at_its_own_least_length():
    table = gmid.load(PFET_LVT, "tt")
    assert table.lookup("ID", L=0.35 * (1 - INSIDE), VDS=0.6, VGS=0.9) > 0
    for l_um in (0.35 * (1 - PAST), 0.15):
        with pytest.raises(gmid.GmidError, match="L = .* outside the grid 0.35 to 10"):
            table.lookup("ID", L=l_um, VDS=0.6, VGS=0.9)


def test_gm_id_past_the_peak_or_the_least_fails(nfet):
    curve = nfet.lookup("GM_ID", VGS=nfet.vgs_v, **BIAS)
    peak = curve.max()
    least = curve[curve.argmax():].min()
    for gm_id in (peak * (1 - PAST), peak * (1 + INSIDE), least * (1 + PAST), least * (1 - INSIDE)):
        assert 0 <= nfet.lookup("VGS", GM_ID=gm_id, **BIAS) <= 1.8
    for gm_id in (peak * (1 + PAST), least * (1 - PAST)):
        with pytest.raises(gmid.GmidError, match="outside"):
            nfet.lookup("VGS", GM_ID=gm_id, **BIAS)


def test_id_w_outside_its_range_fails(nfet):
    curve = nfet.lookup("ID_W", VGS=nfet.vgs_v, **BIAS)
    low, high = curve.min(), curve.max()
    for id_w in (low * (1 + PAST), low * (1 - INSIDE), high * (1 - PAST), high * (1 + INSIDE)):
        assert 0 <= nfet.lookup("VGS", ID_W=id_w, **BIAS) <= 1.8
    for id_w in (low * (1 - PAST), high * (1 + PAST)):
        with pytest.raises(gmid.GmidError, match="outside"):
            nfet.lookup("VGS", ID_W=id_w, **BIAS)


@pytest.mark.parametrize("bias, message", [
    (dict(GM_ID=0.0), "above 0"), (dict(GM_ID=-10.0), "above 0"), (dict(ID_W=0.0), "above 0"),
    (dict(GM_ID=math.nan), "not finite"), (dict(VGS=math.inf), "not finite"),
])
def test_bias_that_is_not_positive_or_finite_fails(nfet, bias, message):
    with pytest.raises(gmid.GmidError, match=message):
        nfet.lookup("ID", **BIAS, **bias)


# NAMES

@pytest.mark.parametrize("device", ["sky130_fd_pr__nfet_99v9", "nfet_01v8"])
def test_unknown_device_fails(device):
    with pytest.raises(gmid.GmidError, match=f"unknown device '{device}'"):
        gmid.load(device, "tt")


def test_unknown_corner_or_kit_fails():
    with pytest.raises(gmid.GmidError, match="corner 'nocorner'"):
        gmid.load(NFET, "nocorner")
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.load(NFET, "tt", kit="nokit")


@pytest.mark.parametrize("out", ["XYZ", "GM_ID_X", "W_ID", "GM_", ""])
def test_unknown_output_fails(nfet, out):
    with pytest.raises(gmid.GmidError, match="unknown output"):
        nfet.lookup(out, VGS=0.9, **BIAS)


@pytest.mark.parametrize("bias", [{}, dict(VGS=0.9, GM_ID=12.0), dict(GM_ID=12.0, ID_W=1e-6),
                                  dict(VGS=0.9, GM_ID=12.0, ID_W=1e-6)])
def test_bias_given_twice_or_not_at_all_fails(nfet, bias):
    with pytest.raises(gmid.GmidError, match="exactly one of VGS, GM_ID and ID_W"):
        nfet.lookup("ID", **BIAS, **bias)


# GARBLED TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="sweep record .* is missing"):
        gmid.load(NFET, "tt", folder=tmp_path)
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.read(tmp_path / gmid.file_name(NFET, "tt"))
    shutil.copy(gmid.SWEEP_RECORD, tmp_path)
    with pytest.raises(gmid.GmidError, match="nfet_01v8__w10__tt.tsv.xz is missing"):
        gmid.load(NFET, "tt", folder=tmp_path)


def test_cut_table_reads(tmp_path, text, nfet):
    table = gmid.read(pack(tmp_path, text))
    assert table.l_um.tolist() == [float(l_um) for l_um in CUT_L]
    for q in gmid.QUANTITIES:
        assert np.array_equal(table.data[q], nfet.data[q][:len(CUT_L)]), q


def test_table_that_is_not_xz_or_is_cut_short_fails(tmp_path, text):
    path = pack(tmp_path, text)
    packed = path.read_bytes()
    for data in (text.encode(), packed[:len(packed) // 2], b""):
        path.write_bytes(data)
        with pytest.raises(gmid.GmidError, match="garbled"):
            gmid.read(path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("# vdd_v: 1.8\n", ""), "lacks \\['vdd_v'\\]"),
    (lambda t: t.replace("# vdd_v: 1.8\n", "# vdd_v: 1.8\n# vdd_v: 1.8\n"), "vdd_v given twice"),
    (lambda t: t.replace(" gm_s gds_s ", " gds_s gm_s "), "columns"),
    (lambda t: t.replace(" vt_v ", " "), "columns"),
    (lambda t: t.replace("# vgs_v: 0 to 1.8 step 0.05", "# vgs_v: 0 to 1.8 step 0.07"), "vgs_v .* not a grid"),
    (lambda t: t.replace("# vgs_v: 0 to 1.8 step 0.05", "# vgs_v: 0 to 1.8 step -0.05"), "vgs_v .* not a grid"),
    pytest.param(lambda t: t.replace("# vgs_v: 0 to 1.8 step 0.05", "# vgs_v: 0 to 1.8 step 0"),
                 "vgs_v .* not a grid"),
    (lambda t: t.replace("# vds_v: 0.1 0.2 ", "# vds_v: 0.2 0.1 "), "vds_v .* not a rising grid"),
    (lambda t: t.replace("# kit: sky130\n", "# kit: nokit\n"), "nokit"),
    (lambda t: t.replace("# device: sky130_fd_pr__nfet_01v8\n", "# device: sky130_fd_pr__nfet_99v9\n"),
     "unknown device"),
    (lambda t: field(t, 5, 6, "x"), "unparsed"),
    (lambda t: put(t, 5, row(t, 5)[:-1]), f"{len(gmid.COLUMNS) - 1} numbers, expected {len(gmid.COLUMNS)}"),
    (lambda t: put(put(t, 5, row(t, 5)[:-1]), 7, row(t, 7) + ["1"]), f":\\d+: {len(gmid.COLUMNS) - 1} numbers"),
    (lambda t: field(t, 5, 6, "nan"), "nan"),
    (lambda t: put(t, 5, None), "rows, the grid has"),
    (lambda t: put(t, 5, row(t, 4)), "given twice"),
    (lambda t: field(t, 0, 1, "0.025"), "vgs_v = 0.025 is off the grid"),
    (lambda t: field(t, 0, 2, "2.0"), "vds_v = 2.0 is off the grid"),
    (lambda t: field(t, 5, 4, "0"), "id is not above 0"),
    (lambda t: field(t, 5, 4, "-1e-12"), "id is not above 0"),
    (lambda t: field(t, 5, 6, "-1e-9"), "gds is not above 0"),
])
def test_garbled_table_fails(tmp_path, text, edit, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read(pack(tmp_path, edit(text)))


def test_table_in_other_spacing_reads_the_same(tmp_path, text):
    """Tabs, runs of spaces, a trailing space, a blank line and a comment amid the rows read number for
    number as the single spaces do."""
    plain = gmid.read(pack(tmp_path, text))
    lines = text.split("\n")
    first = next(i for i, line in enumerate(lines) if line and not line.startswith("#"))
    spaced = [line.replace(" ", "\t", 3).replace(" ", "   ", 2) + " " if i > first and line and not line.startswith("#")
              else line for i, line in enumerate(lines)]
    spaced[first + 4:first + 4] = ["", "# a note amid the rows"]
    other = gmid.read(pack(tmp_path, "\n".join(spaced)))
    for q in gmid.QUANTITIES:
        assert np.array_equal(other.data[q], plain.data[q]), q


# INTEGRITY

@pytest.fixture
def copied(tmp_path):
    """The committed nfet tt table and the record entry of it alone, in a folder of their own."""
    name = gmid.file_name(NFET, "tt")
    shutil.copy(gmid.TABLES / name, tmp_path / name)
    entry = gmid.read_record()[(NFET, "tt", 10.0)]
    gmid.write_record(tmp_path, [entry])
    return tmp_path, dict(entry)


def test_copied_table_loads(copied):
    folder, _ = copied
    assert gmid.load(NFET, "tt", folder=folder).w_um == 10.0
    assert gmid.widths(NFET, "tt", folder) == (10.0,)


def test_table_edited_after_the_sweep_fails(copied, text):
    folder, _ = copied
    path = folder / gmid.file_name(NFET, "tt")
    path.write_bytes(lzma.compress(text.encode()))
    with pytest.raises(gmid.GmidError, match="changed since the sweep"):
        gmid.load(NFET, "tt", folder=folder)


@pytest.mark.parametrize("key, value", [("temp_c", "-40"), ("w_um", "4"), ("vsb_v", "0 0.3 0.6"),
                                        ("l_um", "0.15 10"), ("device", PFET), ("corner", "ff_hot_rclow")])
def test_header_that_disagrees_with_the_record_fails(copied, key, value):
    folder, entry = copied
    entry[key] = value
    if key in ("w_um", "device", "corner"):
        entry["file"] = gmid.file_name(entry["device"], entry["corner"], float(entry["w_um"]))
        shutil.copy(folder / gmid.file_name(NFET, "tt"), folder / entry["file"])
    gmid.write_record(folder, [entry])
    with pytest.raises(gmid.GmidError, match=f"header {key} .* differs from the sweep record"):
        gmid.load(entry["device"], entry["corner"], float(entry["w_um"]), folder=folder)


@pytest.mark.parametrize("key, value", [("temp_c", "30"), ("vdd_v", "1.62"), ("res", "high"), ("process", "ss")])
def test_table_swept_at_another_corner_definition_fails(copied, key, value):
    folder, _ = copied
    table = gmid.load(NFET, "tt", folder=folder)
    table.header[key] = value
    path = gmid.write(table, folder / gmid.file_name(NFET, "tt"))
    gmid.write_record(folder, [gmid.entry_for(gmid.read(path), path)])
    with pytest.raises(gmid.GmidError, match="but corner tt is"):
        gmid.load(NFET, "tt", folder=folder)


def test_width_or_corner_not_in_the_record_fails(copied):
    folder, _ = copied
    with pytest.raises(gmid.GmidError, match="no table of .* finger width 4 um .* widths at tt: 10"):
        gmid.load(NFET, "tt", 4.0, folder=folder)
    with pytest.raises(gmid.GmidError, match="no table of .* corner 'fs_cold'"):
        gmid.load(NFET, "fs_cold", folder=folder)
    with pytest.raises(gmid.GmidError, match="not a number"):
        gmid.load(NFET, "tt", "10", folder=folder)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace('w_um = "10"', 'w_um = "ten"'), "w_um = 'ten'"),
    (lambda t: t.replace('sha256 =', 'digest =', 1), "\\[\\[table\\]\\] entry 1 has unknown key digest$"),
    (lambda t: t.replace('sha256 =', '# sha256 =', 1), "entry 1 does not hold exactly .* \\(it lacks sha256\\)"),
    (lambda t: t.replace('nf = "1"', 'nf = 1', 1), "entry 1 does not hold exactly .* as text$"),
    (lambda t: t + t[t.index("[[table]]"):], "twice"),
    (lambda t: t.replace('file = "nfet_01v8__w10__tt', 'file = "nfet_01v8__tt'), "names file"),
    (lambda t: t.replace("[inputs]", "spare = 1\n[inputs]", 1), "\\(top level\\) has unknown key spare$"),
    (lambda t: t[:t.index("[[table]]")], "no \\[\\[table\\]\\]"),
    (lambda t: t.replace('corner = "tt"', 'corner = "tt'), "garbled"),
])
def test_garbled_record_fails(copied, edit, message):
    folder, _ = copied
    path = folder / "sweep.toml"
    path.write_text(edit(path.read_text()))
    with pytest.raises(gmid.GmidError, match=message):
        gmid.load(NFET, "tt", folder=folder)


def test_write_then_read_is_exact(tmp_path):
    committed = gmid.TABLES / gmid.file_name(NFET, "tt")
    table = gmid.read(committed)
    path = gmid.write(table, tmp_path / committed.name)
    again = gmid.read(path)
    assert again.header == table.header
    for axis in gmid.COORDINATES:
        assert np.array_equal(getattr(again, axis), getattr(table, axis))
    for q in gmid.QUANTITIES:
        assert np.array_equal(again.data[q], table.data[q]), q

    # make tables wrote the committed file in another process, so this is the second write
    assert path.read_bytes() == committed.read_bytes()


# LOOKUP

@pytest.mark.parametrize("device", [NFET, PFET])
def test_vgs_and_ratio_lookups_agree(device):
    table = gmid.load(device, "tt")
    for gm_id in (6.0, 12.0, 22.0):
        vgs = table.lookup("VGS", GM_ID=gm_id, **BIAS)
        assert table.lookup("GM_ID", VGS=vgs, **BIAS) == pytest.approx(gm_id, rel=1e-6)
    for id_w in (1e-9, 1e-6):
        vgs = table.lookup("VGS", ID_W=id_w, **BIAS)
        assert table.lookup("ID_W", VGS=vgs, **BIAS) == pytest.approx(id_w, rel=1e-6)


@pytest.mark.parametrize("index", [(0, 0, 0, 0), (-1, -1, -1, -1), (10, 20, 4, 1), (3, 17, 0, 3)])
def test_grid_points_give_the_stored_values(nfet, index):
    at = dict(L=nfet.l_um[index[0]], VGS=nfet.vgs_v[index[1]], VDS=nfet.vds_v[index[2]], VSB=nfet.vsb_v[index[3]])
    for q in gmid.QUANTITIES:
        assert nfet.lookup(q.upper(), **at) == pytest.approx(nfet.data[q][index], rel=1e-9), q


def test_pfet_lookups_are_magnitudes():
    pfet = gmid.load(PFET, "tt")
    assert pfet.lookup("ID", VGS=1.2, **BIAS) > 1e-6
    vgs = pfet.lookup("VGS", GM_ID=10.0, **BIAS)
    assert 0.3 < vgs < 1.8
    assert pfet.lookup("VT", VGS=vgs, **BIAS) > 0.3
    assert pfet.lookup("VDSAT", VGS=vgs, **BIAS) > 0


def test_arrays_keep_their_shape(nfet):
    l_um = np.array([[0.5, 1.0, 2.0], [0.6, 1.2, 3.5]])
    id_w = nfet.lookup("ID_W", L=l_um, VDS=0.6, VGS=0.9)
    assert isinstance(id_w, np.ndarray) and id_w.shape == (2, 3)
    scalar = nfet.lookup("ID_W", L=1.0, VDS=0.6, VGS=0.9)
    assert type(scalar) is float
    assert id_w[0, 1] == pytest.approx(scalar, rel=1e-12)
    vgs = nfet.lookup("VGS", L=l_um, VDS=0.6, GM_ID=np.full((2, 3), 12.0))
    assert vgs.shape == (2, 3)
    assert type(nfet.lookup("VGS", GM_ID=12.0, **BIAS)) is float


# SIZING

def test_size_draws_whole_fingers_of_a_tabled_width(nfet):
    sized = gmid.size(NFET, "tt", 1.0, 12.0, 40e-6, 0.6)
    assert sized.finger_w_um in gmid.WIDTHS_UM[NFET]
    assert sized.w_um == pytest.approx(sized.nf * sized.finger_w_um, rel=1e-12)
    wanted = 40e-6 / gmid.load(NFET, "tt", sized.finger_w_um).lookup("ID_W", GM_ID=12.0, **BIAS)
    assert abs(sized.w_um / wanted - 1) <= gmid.FIT_TOL
    assert sized.id_a == pytest.approx(40e-6, rel=1e-4)
    assert sized.gm_id == pytest.approx(sized.gm_s / sized.id_a, rel=1e-4)


def test_size_takes_the_widest_finger_that_fits():
    for id_a in (4e-6, 12e-6, 40e-6, 200e-6):
        sized = gmid.size(NFET, "tt", 1.0, 12.0, id_a, 0.6)
        for wider in (w for w in gmid.WIDTHS_UM[NFET] if w > sized.finger_w_um):
            w_um = id_a / gmid.load(NFET, "tt", wider).lookup("ID_W", GM_ID=12.0, **BIAS)
            nf = max(1, round(w_um / wider))
            assert abs(nf * wider / w_um - 1) > gmid.FIT_TOL, (id_a, wider)


@pytest.mark.parametrize("wanted, picked", [
    ({10.0: 9.2, 4.0: 8.0}, (10.0, 1)),
    ({4.0: 8.0, 10.0: 9.2}, (10.0, 1)),
    ({10.0: 8.0, 4.0: 8.0}, (4.0, 2)),
    ({4.0: 8.0, 10.0: 8.0}, (4.0, 2)),
    ({10.0: 10.0 / 1.1 * 0.9999, 2.0: 8.0}, (2.0, 4)),
    ({10.0: 10.0 / 1.1 * 1.0001, 2.0: 8.0}, (10.0, 1)),
    ({10.0: 10.0 / 0.9 * 1.0001, 2.0: 3.0}, None),
    ({10.0: 10.0 / 0.9 * 0.9999, 2.0: 3.0}, (10.0, 1)),
    ({0.5: 0.2}, None),
    ({}, None),
])
def test_pick_fingers_edges_and_orders(wanted, picked):
    assert gmid.pick_fingers(wanted) == picked


def test_forced_finger_width():
    sized = gmid.size(NFET, "tt", 1.0, 12.0, 8e-6, 0.6, finger_w_um=0.84)
    assert sized.finger_w_um == 0.84 and sized.nf >= 2
    with pytest.raises(gmid.GmidError, match="no table at a finger width of 3 um .* 10, 4, 2, 0.84, 0.5"):
        gmid.size(NFET, "tt", 1.0, 12.0, 8e-6, 0.6, finger_w_um=3.0)


def test_no_width_that_fits_is_a_clear_error():
    with pytest.raises(gmid.GmidError, match="no whole number of fingers of a tabled width comes within .* 10 um"):
        gmid.size(NFET, "tt", 1.0, 12.0, 40e-6, 0.6, tol=1e-6)
    # 1 uA at gm/ID 12 asks for about 0.4 um, under the narrowest finger
    with pytest.raises(gmid.GmidError, match="1 x 0.5 um is \\+2\\d % of 0.39"):
        gmid.size(NFET, "tt", 1.0, 12.0, 1e-6, 0.6)


@pytest.mark.parametrize("bad", [dict(id_a="40e-6"), dict(l_um="1"), dict(gm_id="12"), dict(vds_v="0.6"),
                                 dict(finger_w_um="4"), dict(l_um=True), dict(vsb_v=math.nan)])
def test_strings_and_flags_are_refused(bad):
    args = dict(device=NFET, corner="tt", l_um=1.0, gm_id=12.0, id_a=40e-6, vds_v=0.6) | bad
    with pytest.raises(gmid.GmidError, match="not a finite number"):
        gmid.size(**args)


def test_drawn_device_scales_with_its_fingers():
    single = gmid.drawn(NFET, "tt", 1.0, 2.0, 2, 10e-6, 0.6)
    double = gmid.drawn(NFET, "tt", 1.0, 2.0, 4, 20e-6, 0.6)
    assert single.id_a == pytest.approx(10e-6, rel=1e-6)
    # off the grid the current found at the solved gm/ID stays within a few percent of the one given
    off = gmid.drawn(PFET, "ff_hot_rclow", 2.0, 4.0, 10, 10e-6, 0.6855, 0.0)
    assert off.id_a == pytest.approx(10e-6, rel=0.03)
    assert off.gm_s == pytest.approx(off.gm_id * off.id_a, rel=1e-9)
    for name in ("w_um", "id_a", "gm_s", "gds_s", "cgg_f", "sth_a2hz"):
        assert getattr(double, name) == pytest.approx(2 * getattr(single, name), rel=1e-9), name
    for name in ("vgs_v", "vt_v", "vdsat_v", "ef", "gm_id"):
        assert getattr(double, name) == pytest.approx(getattr(single, name), rel=1e-9), name
    with pytest.raises(gmid.GmidError, match="finger count"):
        gmid.drawn(NFET, "tt", 1.0, 2.0, 0, 10e-6, 0.6)
    with pytest.raises(gmid.GmidError, match="not swept|no table"):
        gmid.drawn(NFET, "tt", 1.0, 3.0, 2, 10e-6, 0.6)


def test_narrow_fingers_carry_less_than_the_wide_table_says():
    """The reason for the narrow tables: a 0.84 um finger is in another bin and narrower than its
    drawn width, and the 10 um table would oversize its current."""
    wide = gmid.load(NFET, "tt").lookup("ID_W", VGS=0.8, **BIAS)
    narrow = gmid.load(NFET, "tt", 0.84).lookup("ID_W", VGS=0.8, **BIAS)
    assert narrow < 0.9 * wide


@pytest.mark.parametrize("id_a", [0.0, -40e-6, math.nan, math.inf])
def test_size_needs_a_positive_current(id_a):
    with pytest.raises(gmid.GmidError, match="drain current"):
        gmid.size(NFET, "tt", 1.0, 12.0, id_a, 0.6)


# GRID CHECK

def test_vgs_grid_step_edges():
    # 36 steps of 50 mV: off by 0.9e-6 of a step is whole, by 1.1e-6 is not
    gmid.Grid((1.0,), 0.0, 1.8 + 0.9e-6 * 0.05, 0.05, (0.6,), (0.0,)).check()
    for stop_v in (1.8 + 1.1e-6 * 0.05, 1.8 - 1.1e-6 * 0.05):
        with pytest.raises(gmid.GmidError, match="whole number"):
            gmid.Grid((1.0,), 0.0, stop_v, 0.05, (0.6,), (0.0,)).check()


@pytest.mark.parametrize("grid, message", [
    (gmid.Grid((1.0,), 0.0, 1.8, 0.07, (0.6,), (0.0,)), "whole number"),
    pytest.param(gmid.Grid((1.0,), 0.0, 1.8, 0.0, (0.6,), (0.0,)), "whole number"),
    (gmid.Grid((1.0,), 0.0, 1.8, -0.05, (0.6,), (0.0,)), "whole number"),
    (gmid.Grid((1.0,), 1.8, 0.0, 0.05, (0.6,), (0.0,)), "whole number"),
    (gmid.Grid((2.0, 0.5), 0.0, 1.8, 0.05, (0.6,), (0.0,)), "l_um .* not rising"),
    (gmid.Grid((0.5, 0.5), 0.0, 1.8, 0.05, (0.6,), (0.0,)), "l_um .* not rising"),
    (gmid.Grid((), 0.0, 1.8, 0.05, (0.6,), (0.0,)), "l_um .* empty"),
    (gmid.Grid((1.0,), 0.0, 1.8, 0.05, (), (0.0,)), "vds_v .* empty"),
    (gmid.Grid((1.0,), 0.0, 1.8, 0.05, (0.6,), (0.3, 0.0)), "vsb_v .* not rising"),
    (gmid.Grid((0.0, 1.0), 0.0, 1.8, 0.05, (0.6,), (0.0,)), "above 0"),
    (gmid.Grid((1.0,), 0.0, 1.8, 0.05, (0.6,), (-0.3, 0.0)), "at least 0"),
])
def test_bad_grid_fails(grid, message):
    with pytest.raises(gmid.GmidError, match=message):
        grid.check()


# BATCHES

def test_a_batch_equals_single_lookups(nfet):
    lengths = np.array([0.3, 1.2, 5.0])
    drains = np.array([0.25, 0.5, 1.0])
    bodies = np.array([0.0, 0.15, 0.45])
    gm_id = np.array([8.0, 12.0, 18.0])
    batch = nfet.lookup("ID_W", L=lengths, VDS=drains, VSB=bodies, GM_ID=gm_id)
    for k in range(3):
        single = nfet.lookup("ID_W", L=lengths[k], VDS=drains[k], VSB=bodies[k], GM_ID=gm_id[k])
        assert batch[k] == pytest.approx(single, rel=1e-12)


def test_lookup_all_agrees_with_lookup(nfet):
    found = nfet.lookup_all(L=1.2, VDS=0.5, VSB=0.15, GM_ID=12.0)
    for name in ("ID", "GDS", "CGG", "STH", "VGS"):
        assert found[name] == pytest.approx(nfet.lookup(name, L=1.2, VDS=0.5, VSB=0.15, GM_ID=12.0), rel=1e-12)
    assert found["GM"] / found["ID"] == pytest.approx(12.0, rel=1e-9)


@pytest.mark.parametrize("bad", [dict(L="1"), dict(GM_ID=0.0), dict(VDS=float("nan")), dict(VSB=True)])
def test_lookup_all_refuses_bad_input(nfet, bad):
    bias = dict(L=1.0, VDS=0.6, VSB=0.0, GM_ID=12.0) | bad
    with pytest.raises(gmid.GmidError):
        nfet.lookup_all(**bias)


# CORNER THRESHOLD SHIFT

def test_corner_shift_against_a_hand_calculation():
    # the kit's nfet_01v8 delvto at ff: sw_vth0 -0.015 V times its L, W and W L factors
    hand = -0.015 * (0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 8 + 0.999)
    assert gmid.corner_shift_v(NFET, "ff", 4.0, 2.0) == pytest.approx(hand, rel=1e-9)
    assert gmid.corner_shift_v(NFET, "ss", 4.0, 2.0) == pytest.approx(-hand, rel=1e-9)
    for device in gmid.DEVICES:
        assert gmid.corner_shift_v(device, "tt", 4.0, 2.0) == 0.0


def test_drawn_device_moves_by_the_shift_of_its_whole_width():
    one = gmid.drawn(NFET, "ff_hot_rclow", 2.5, 0.5, 1, 0.8e-6, 0.5)
    eight = gmid.drawn(NFET, "ff_hot_rclow", 2.5, 0.5, 8, 6.4e-6, 0.5)
    shift = gmid.corner_shift_v(NFET, "ff", 4.0, 2.5) - gmid.corner_shift_v(NFET, "ff", 0.5, 2.5)
    assert shift > 0.005
    assert eight.vgs_v - one.vgs_v == pytest.approx(shift, rel=1e-6)
    assert eight.vt_v - one.vt_v == pytest.approx(shift, rel=1e-6)
    assert eight.gm_id == pytest.approx(one.gm_id, rel=1e-9)
    # a pfet's threshold magnitude falls as its delvto rises
    p_one = gmid.drawn(PFET, "ff_hot_rclow", 2.5, 2.0, 1, 0.5e-6, 0.5)
    p_eight = gmid.drawn(PFET, "ff_hot_rclow", 2.5, 2.0, 8, 4e-6, 0.5)
    p_shift = gmid.corner_shift_v(PFET, "ff", 16.0, 2.5) - gmid.corner_shift_v(PFET, "ff", 2.0, 2.5)
    assert p_one.vgs_v - p_eight.vgs_v == pytest.approx(p_shift, rel=1e-6)


def test_corner_shift_refuses_what_it_cannot_read():
    with pytest.raises(gmid.GmidError, match="no subcircuit sky130_fd_pr__nfet_99v9"):
        gmid.corner_shift_v("sky130_fd_pr__nfet_99v9", "ff", 4.0, 2.0)
    with pytest.raises(gmid.GmidError, match="unknown process"):
        gmid.corner_shift_v(NFET, "nokit", 4.0, 2.0)
    with pytest.raises(gmid.GmidError, match="not a finite number"):
        gmid.corner_shift_v(NFET, "ff", "4", 2.0)
    names = gmid._Names([{"a": "{b*2}"}], {})
    with pytest.raises(gmid.GmidError, match="names 'b'"):
        gmid._evaluate("{a+1}", names)
    with pytest.raises(gmid.GmidError, match="cannot be evaluated"):
        gmid._evaluate("{1+*2}", gmid._Names([], {}))
    with pytest.raises(gmid.GmidError, match="gives"):
        gmid._evaluate("{1/0.0 if 0 else 'x'}", gmid._Names([], {}))


# DRAIN JUNCTION

def test_shared_diffusions_against_a_hand_calculation():
    # one finger has a drain of its own, 0.29 um by its width
    assert gmid.diffusion(10.0, 1) == pytest.approx((2.9, 2.9, 20.58, 20.58), rel=1e-12)
    # three fingers of 2 um: two drains, the outer one unshared, and two sources
    assert gmid.diffusion(6.0, 3) == pytest.approx((1.16, 1.16, 9.16, 9.16), rel=1e-12)
    # eighteen fingers of 10 um share nine drains; the ten sources include both ends
    ad, as_, pd, ps = gmid.diffusion(180.0, 18)
    assert (ad, as_) == pytest.approx((26.1, 29.0), rel=1e-12)
    assert (pd, ps) == pytest.approx((185.22, 205.8), rel=1e-12)


# the kit's plowvt_model cards at tt, 27 C against their tnom of 30 C, sw_psd_nw_cj 0.0007408 over 7.3802e-4
PSD = 0.0007408 / 7.3802e-4
LVT_CJ = 7.682e-4 * PSD * (1 + 1.2407e-3 * -3)                 # F/m2
LVT_PB, LVT_MJ = 0.6587 - 1.671e-3 * -3, 0.3362
LVT_CJSW = 9.1602368e-11 * PSD * (1 + 3.7357e-4 * -3)          # F/m
LVT_PBSW, LVT_MJSW = 0.7418 - 1.246e-3 * -3, 0.2659


def lvt_junction_f(ad_um2, pd_um, reverse_v):
    return (LVT_CJ * ad_um2 * 1e-12 * (1 + reverse_v / LVT_PB) ** -LVT_MJ
            + LVT_CJSW * pd_um * 1e-6 * (1 + reverse_v / LVT_PBSW) ** -LVT_MJSW)


@pytest.mark.parametrize("ad_um2, pd_um, reverse_v", [(26.1, 185.22, 0.77), (2.9, 20.58, 0.0), (-26.1, -185.22, 1.8)])
def test_drain_junction_against_a_hand_calculation(ad_um2, pd_um, reverse_v):
    assert gmid.drain_junction_f(PFET_LVT, "tt", 27.0, ad_um2, pd_um, reverse_v) == \
        pytest.approx(lvt_junction_f(ad_um2, pd_um, reverse_v), rel=1e-9, abs=0)


def test_drawn_drain_is_the_shared_one():
    """The op-amp's M1: the table's finger carries a drain of its own, 2.9 um2 and 20.58 um, so eighteen
    of them would carry 52.2 um2 and 370.44 um. Drawn, they share 26.1 um2 and 185.22 um, and cdd
    loses the junction of the difference at VDB = VDS + VSB."""
    bias = dict(device=PFET_LVT, corner="tt", l_um=6.0, finger_w_um=10.0, vds_v=0.34, vsb_v=0.43)
    one = gmid.drawn(nf=1, id_a=5e-6 / 18, **bias)
    many = gmid.drawn(nf=18, id_a=5e-6, **bias)
    assert many.gm_id == pytest.approx(one.gm_id, rel=1e-9)
    assert many.cgg_f == pytest.approx(18 * one.cgg_f, rel=1e-9, abs=0)
    taken = lvt_junction_f(26.1 - 52.2, 185.22 - 370.44, 0.77)
    assert taken == pytest.approx(-29.5e-15, rel=0.02, abs=0)
    assert many.cdd_f - 18 * one.cdd_f == pytest.approx(taken, rel=1e-6, abs=0)
    # one finger is the table's own drain
    table = gmid.load(PFET_LVT, "tt", 10.0)
    found = table.lookup_all(L=6.0, VDS=0.34, VSB=0.43, GM_ID=one.gm_id)
    assert one.cdd_f == pytest.approx(found["CDD"], rel=1e-9, abs=0)


CARD = (".model x.{n} nmos level = 54 cjs = {{1e-3*2}} mjs = {mj} pbs = 0.7 cjsws = 1e-11 mjsws = 0.3 pbsws = 0.8"
        " tcj = 0 tcjsw = 0 tpb = 0 tpbsw = 0 tnom = 30")


@pytest.mark.parametrize("cards, message", [
    ([CARD.format(n=1, mj=0.4), CARD.format(n=2, mj=0.41)], "give mj as 0.4, 0.41, so its drain junction depends"),
    ([CARD.format(n=1, mj=0.4), CARD.format(n=2, mj=0.4).replace(" tpb = 0", "")], "gives no tpb"),
    ([], "holds no model card"),
])
def test_junction_cards_that_disagree_or_lack_a_value_fail(monkeypatch, cards, message):
    monkeypatch.setattr(gmid, "_subckt_lines", lambda device: (".subckt nokit_fet d g s b", *cards, ".ends"))
    with pytest.raises(gmid.GmidError, match=message):
        gmid._junction_params.__wrapped__("nokit_fet")


def test_junction_cards_that_agree_read(monkeypatch):
    monkeypatch.setattr(gmid, "_subckt_lines", lambda device: (CARD.format(n=1, mj=0.4), CARD.format(n=2, mj=0.4)))
    params = gmid._junction_params.__wrapped__("nokit_fet")
    assert (params["cj"], params["mj"], params["tnom"]) == ("{1e-3*2}", "0.4", "30")


@pytest.mark.parametrize("args, message", [
    (dict(device="sky130_fd_pr__nfet_99v9"), "unknown device"),
    (dict(process="nokit"), "unknown process"),
    (dict(reverse_v=-1e-9), "reverse bias = -1e-09 must be at least 0"),
    (dict(ad_um2="2.9"), "drain area = '2.9' is not a finite number"),
    (dict(pd_um=math.nan), "drain perimeter = nan is not a finite number"),
    (dict(temp_c=True), "temperature = True is not a finite number"),
])
def test_drain_junction_refuses_what_it_cannot_read(args, message):
    call = dict(device=NFET, process="tt", temp_c=27.0, ad_um2=2.9, pd_um=20.58, reverse_v=0.5) | args
    with pytest.raises(gmid.GmidError, match=message):
        gmid.drain_junction_f(**call)


def test_drain_junction_at_zero_reverse_bias_reads():
    assert gmid.drain_junction_f(NFET, "tt", 27.0, 2.9, 20.58, 0.0) > 0


JUNCTION = {"cj": "1e-3", "mj": "0.4", "pb": "0.7", "cjsw": "1e-10", "mjsw": "0.3", "pbsw": "0.8", "tcj": "0",
            "tcjsw": "0", "tpb": "0", "tpbsw": "0", "tnom": "30"}


# 70 C above tnom: cj and cjsw go to 0 at a coefficient of -1/70, the potentials to 0.01 V at (0.7 - 0.01)/70
@pytest.mark.parametrize("key, value, fails", [
    ("tcj", -0.99 / 70, False), ("tcj", -1.01 / 70, True), ("tcjsw", -0.99 / 70, False), ("tcjsw", -1.01 / 70, True),
    ("tpb", 0.689 / 70, False), ("tpb", 0.691 / 70, True), ("tpbsw", 0.789 / 70, False), ("tpbsw", 0.791 / 70, True),
])
def test_junction_that_bsim4_would_clamp_fails(monkeypatch, key, value, fails):
    monkeypatch.setattr(gmid, "_junction_params", lambda device: JUNCTION | {key: repr(value)})
    if fails:
        with pytest.raises(gmid.GmidError, match=f"the drain junction's {key[1:]} = "):
            gmid._junction.__wrapped__(NFET, "tt", 100.0)
    else:
        assert all(v > 0 for v in gmid._junction.__wrapped__(NFET, "tt", 100.0))
