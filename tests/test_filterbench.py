import dataclasses
import math
import types
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from designsizer import ROOT
from designsizer.kit import design, spice, tuning
from designsizer.opamp import linearity, opamp
from designsizer.filter import filterbench, graphnoise, ladder, synthesis

FB = filterbench
F = FB.design_filter()
ORDER = F.realisation.prototype.order
TT = FB.corners(["tt"])[0]
VCM_V = opamp.read_sizes(c=opamp.choices(design.load())).vcm_v
DV_V = tuning.settings(design.load()).dv_v
INSTANCE = re.compile(r"^([RX])(\d+)_(in|y\d+)([pn])_(\d+)$")


def with_capacitor(f, k, factor):
    c = list(f.realisation.c)
    c[k] *= factor
    return dataclasses.replace(f, realisation=dataclasses.replace(f.realisation, c=tuple(c)))


# NODAL SOLUTION OF A BENCH

SUFFIX = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    assert m, text
    return float(m.group(1)) * SUFFIX[m.group(2)]


def solve(text, f_hz):
    """Every node voltage of the R, C, E and V lines of a bench at f_hz, by modified nodal analysis
    with node 0 as ground and the V sources at their AC values."""
    lines = [w for w in map(str.split, text.splitlines()) if w and w[0][0] in "RCEV"]
    nodes = sorted({n for w in lines for n in (w[1:5] if w[0][0] == "E" else w[1:3])} - {"0"})
    index = {n: i for i, n in enumerate(nodes)}
    sources = [w for w in lines if w[0][0] in "EV"]
    size = len(nodes) + len(sources)
    out = []
    for x in np.atleast_1d(f_hz):
        s = 2j * math.pi * x
        y = np.zeros((size, size), complex)
        rhs = np.zeros(size, complex)

        def stamp(a, b, g):
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p != "0" and q != "0":
                    y[index[p], index[q]] += sign * g

        def branch(row, node, sign):
            if node != "0":
                y[index[node], row] += sign
                y[row, index[node]] += sign

        for w in lines:
            if w[0][0] == "R":
                stamp(w[1], w[2], 1 / value(w[3]))
            elif w[0][0] == "C":
                stamp(w[1], w[2], s * value(w[3]))
        for m, w in enumerate(sources):
            row = len(nodes) + m
            branch(row, w[1], 1)
            branch(row, w[2], -1)
            if w[0][0] == "E":
                gain = value(w[5])
                for node, sign in ((w[3], -gain), (w[4], gain)):
                    if node != "0":
                        y[row, index[node]] += sign
            elif "ac" in w:
                i = w.index("ac")
                phase = float(w[i + 2]) if len(w) > i + 2 and re.fullmatch(r"[-+0-9.]+", w[i + 2]) else 0.0
                rhs[row] = float(w[i + 1]) * np.exp(1j * math.radians(phase))
        v = np.linalg.solve(y, rhs)
        out.append({n: v[index[n]] for n in nodes})
    return out


def bench_states(text, f_hz):
    """Each integrator's differential output over the differential input."""
    rows = []
    for v in solve(text, f_hz):
        vin = v["inp"] - v["inn"]
        rows.append([(v[FB.node(k, ORDER, "p")] - v[FB.node(k, ORDER, "n")]) / vin for k in range(ORDER)])
    return np.array(rows)


def finite_gain_states(f, f_hz, gain):
    """The same from the integrator equations with op-amps of differential gain `gain`: at each
    virtual ground pair, sC x_k (1 + 1/A) + U_k x_k / (A R0) = sum of sign u x_j / R0."""
    rows = []
    for x in f_hz:
        s = 2j * math.pi * x
        m = np.zeros((ORDER, ORDER), complex)
        b = np.zeros(ORDER, complex)
        for k, row in enumerate(f.realisation.counts):
            total = sum(u for u, _ in row.values())
            m[k, k] += s * f.capacitors_f[k] * (1 + 1 / gain) + total / (gain * f.r0_ohm)
            for j, (u, sign) in row.items():
                if j < 0:
                    b[k] += sign * u / f.r0_ohm
                else:
                    m[k, j] -= sign * u / f.r0_ohm
        rows.append(np.linalg.solve(m, b))
    return np.array(rows)


# BENCH TEXT

def instances(text):
    """(kind, integrator, source, side, unit, nodes) of every unit line."""
    found = []
    for w in map(str.split, text.splitlines()):
        m = INSTANCE.match(w[0]) if w else None
        if m:
            found.append((m.group(1), int(m.group(2)), m.group(3), m.group(4), int(m.group(5)), w[1:]))
    return found


@pytest.mark.parametrize("leg", [None, FB.Leg()])
def test_every_resistor_is_its_count_of_repeated_units(leg):
    text = FB.bench(F, leg, FB.ANALYSES)
    assert not re.search(r"\bm\s*=", text, re.I)
    found = instances(text)
    assert len(found) == 2 * F.realisation.units
    assert {kind for kind, *_ in found} == {"X" if leg else "R"}
    groups = {}
    for _, k, source, side, unit, _ in found:
        groups.setdefault((k, source, side), []).append(unit)
    expected = {}
    for k, row in enumerate(F.realisation.counts):
        for j, (units, _) in row.items():
            for side in "pn":
                expected[(k + 1, "in" if j < 0 else f"y{j + 1}", side)] = list(range(1, units + 1))
    assert groups == expected


@pytest.mark.parametrize("leg", [None, FB.Leg()])
def test_negative_signs_are_crossed_pairs(leg):
    """A unit into vg{k}p starts at its source's p side for a positive sign and at its n side for a
    negative one; a leg has its MOS end (b) at the virtual ground, gate at vctrl and body at 0."""
    text = FB.bench(F, leg, ("sweep",))
    signs = {}
    for k, row in enumerate(F.realisation.counts):
        for j, (_, sign) in row.items():
            signs[(k + 1, "in" if j < 0 else f"y{j + 1}")] = (j, sign)
    crossed = 0
    for kind, k, source, side, _, nodes in instances(text):
        j, sign = signs[(k, source)]
        other = "n" if side == "p" else "p"
        assert nodes[0] == FB.node(j, ORDER, side if sign > 0 else other)
        assert nodes[1] == f"vg{k}{side}"
        if kind == "X":
            assert nodes[2:] == ["vctrl", "0", FB.LEG_SUBCKT]
        else:
            assert value(nodes[2]) == F.r0_ohm
        crossed += sign < 0
    assert crossed == 2 * sum(u for row in F.realisation.counts for u, sign in row.values() if sign < 0)
    assert crossed > 0


def test_each_capacitor_and_op_amp_faces_the_other_side():
    text = FB.bench(F, None, ("sweep",))
    for k in range(ORDER):
        p, n = FB.node(k, ORDER, "p"), FB.node(k, ORDER, "n")
        assert f"C{k + 1}p {p} vg{k + 1}n " in text and f"C{k + 1}n {n} vg{k + 1}p " in text
        assert f"E{k + 1}p {p} vcm vg{k + 1}p vg{k + 1}n 500000\n" in text
        assert f"E{k + 1}n {n} vcm vg{k + 1}n vg{k + 1}p 500000\n" in text
        line = next(w for w in map(str.split, text.splitlines()) if w and w[0] == f"C{k + 1}p")
        assert value(line[3]) == pytest.approx(F.capacitors_f[k], rel=1e-8, abs=0)


def test_nodal_solution_of_the_text_is_the_synthesis(monkeypatch):
    """The text alone, solved by hand, gives the finite-gain equations and, with a gain of 1e12, the
    synthesis itself, both to 2e-8 (the capacitors are printed to 9 digits). With the gain of 1e6 it
    is off the synthesis by about 1.4e-5 at most."""
    hz = np.array(FB.COMPARE_HZ)
    found = bench_states(FB.bench(F, None, ("points",)), hz)
    ideal = F.state_responses(hz).T
    assert np.max(FB.relative_errors(found, finite_gain_states(F, hz, FB.GAIN))) < 2e-8
    assert 1e-5 < np.max(FB.relative_errors(found, ideal)) < 2e-5
    monkeypatch.setattr(FB, "GAIN", 1e12)
    found = bench_states(FB.bench(F, None, ("points",)), hz)
    assert np.max(FB.relative_errors(found, ideal)) < 2e-8


def test_a_doubled_capacitor_moves_the_text_far_off():
    hz = np.array(FB.COMPARE_HZ)
    for k in range(ORDER):
        found = bench_states(FB.bench(with_capacitor(F, k, 2.0), None, ("points",)), hz)
        assert np.max(FB.relative_errors(found[:, -1], F.response(hz))) > 0.1


def test_generator_line_and_committed_bench():
    lines = FB.bench_text().splitlines()
    assert lines[0].startswith("* filter_ideal_opamp: ")
    assert lines[1] == "* Generated by designsizer/filter/filterbench.py (make filter-bench-deck) " \
                       "from designs/filter/filter.toml."
    assert FB.BENCH.read_text().splitlines()[1] == lines[1]
    assert FB.bench_current(), f"{FB.BENCH} is stale: run {FB.WRITE_COMMAND}"


def test_stale_or_missing_bench_is_not_current(tmp_path):
    path = FB.write_bench(tmp_path / "bench.spice")
    assert FB.bench_current(path)
    path.write_text(path.read_text().replace("\n.end\n", "\n.end\n\n"))
    assert not FB.bench_current(path)
    assert not FB.bench_current(tmp_path / "none.spice")


# FILTER RECORD

RECORD = synthesis.FILTER.read_text()
SOURCES = re.compile(r"^sources = \[.*\]$", re.M)
ENTRY = re.compile(r'\{ source = "\w+", units = (\d+), sign = (-?1) \}')


def test_design_filter_is_the_record():
    data = tomllib.loads(RECORD)
    assert (F.r0_ohm, F.fc_hz, ORDER) == (data["filter"]["r0_ohm"], data["filter"]["fc_hz"], data["filter"]["order"])
    assert F.realisation.c == tuple(row["c"] for row in data["integrator"])
    assert [c * 1e12 for c in F.capacitors_f] == pytest.approx([row["capacitor_pf"] for row in data["integrator"]],
                                                               abs=1e-4)
    names = {"in": -1} | {f"y{k + 1}": k for k in range(ORDER)}
    assert F.realisation.counts == tuple({names[s["source"]]: (s["units"], s["sign"]) for s in row["sources"]}
                                         for row in data["integrator"])


def test_design_filter_reads_the_record_named_at_call_time(tmp_path, monkeypatch):
    path = tmp_path / "filter.toml"
    synthesis.write_filter(ladder.Filter(F.realisation, F.r0_ohm / 2, F.fc_hz), path)
    monkeypatch.setattr(synthesis, "FILTER", path)
    assert FB.design_filter().r0_ohm == F.r0_ohm / 2
    assert f", R0 {F.r0_ohm / 2e3:g} kOhm, " in FB.bench_text().splitlines()[2]
    path.unlink()
    with pytest.raises(FB.FilterBenchError, match="is missing"):
        FB.design_filter()
    with pytest.raises(FB.FilterBenchError, match="is missing"):
        FB.main([])


def first_sources_line():
    return SOURCES.search(RECORD).group(0)


def repeated_source():
    """The first integrator's first source again at another count, which a table keyed by source loses."""
    line = first_sources_line()
    entry = ENTRY.search(line)
    other = entry.group(0).replace(f"units = {entry.group(1)}", f"units = {int(entry.group(1)) + 1}")
    return RECORD.replace(line, line[:-1] + ", " + other + "]", 1)


GARBLED = {
    "empty": (lambda: "", r"lacks \[filter\]"),
    "toml": (lambda: RECORD.replace("[[integrator]]", "[integrator]", 1), "is garbled"),
    "short": (lambda: RECORD[:RECORD.rindex("[[integrator]]")], f"order {ORDER} with {ORDER - 1} integrators"),
    "r0": (lambda: re.sub(r"^r0_ohm = .*$", "r0_ohm = -1.0", RECORD, flags=re.M), "r0_ohm = -1.0 is not a positive"),
    "units": (lambda: re.sub(r"units = (\d+)", r"units = \1.0", RECORD, count=1), "garbled source"),
    "source": (lambda: re.sub(r'source = "\w+"', 'source = "y0"', RECORD, count=1), "garbled source"),
    "sign": (lambda: re.sub(r"sign = -?1", "sign = 2", RECORD, count=1), "garbled source"),
    "none": (lambda: RECORD.replace(first_sources_line(), "sources = []", 1), "has no list of sources"),
    "not a list": (lambda: RECORD.replace(first_sources_line(), "sources = 5", 1), "has no list of sources"),
    "repeated": (repeated_source, "twice"),
}


@pytest.mark.parametrize("kind", ["missing", *GARBLED])
def test_garbled_or_missing_record_is_refused(tmp_path, kind):
    path = tmp_path / "filter.toml"
    if kind == "missing":
        message = "is missing"
    else:
        text, message = GARBLED[kind][0](), GARBLED[kind][1]
        assert text != RECORD
        path.write_text(text)
    with pytest.raises(FB.FilterBenchError, match=message):
        FB.design_filter(path)


@pytest.mark.parametrize("analyses", [("ac",), (), ("sweep", "sweep"), ("points", "Noise")])
def test_unknown_or_repeated_analysis_is_refused(analyses):
    with pytest.raises(FB.FilterBenchError, match="are not distinct names"):
        FB.bench(F, None, analyses)


def test_analyses_run_in_a_fixed_order():
    text = FB.bench(F, None, ("noise", "points", "tran", "sweep"))
    assert [text.index(x) for x in ("foreach", "ac dec", "tran 1e-06", "noise v(outp, outn)")] == \
        sorted(text.index(x) for x in ("foreach", "ac dec", "tran 1e-06", "noise v(outp, outn)"))


@pytest.mark.parametrize("vctrl_v, good", [(0.0, True), (1.8, True), (-1e-4, False), (1.8001, False),
                                           (None, False), (math.nan, False)])
def test_vctrl_out_of_range_is_refused(vctrl_v, good):
    if good:
        text = FB.deck(F, TT, VCM_V, ("sweep",), FB.Leg(), vctrl_v)
        assert f"Vctrl vctrl 0 {vctrl_v:g}\n" in text
        assert f".include {FB.LEG.resolve()}\n" in text
        assert "@" not in text
    else:
        with pytest.raises(FB.FilterBenchError, match="vctrl .* is not inside"):
            FB.deck(F, TT, VCM_V, ("sweep",), FB.Leg(), vctrl_v)


@pytest.mark.parametrize("side_v, good", [(0.155, True), (None, False), (0.0, False), (VCM_V, False)])
def test_source_peak_of_a_transient_is_checked(side_v, good):
    if good:
        assert f"sin({VCM_V:g} -{side_v:g} 2000)" in FB.deck(F, TT, VCM_V, ("tran",), side_v=side_v)
    else:
        with pytest.raises(FB.FilterBenchError, match="source peak"):
            FB.deck(F, TT, VCM_V, ("tran",), side_v=side_v)


LEG_TEXT = FB.LEG.read_text()


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (LEG_TEXT.replace(".subckt ds_rmos_leg a b vctrl vss", ".subckt ds_rmos_leg a b vctrl"), "exactly one"),
    (LEG_TEXT.replace(".subckt ds_rmos_leg a b vctrl vss", ".subckt ds_rmos_leg b a vctrl vss"), "exactly one"),
    (LEG_TEXT.replace(".subckt ds_rmos_leg", ".subckt ds_tune_unit"), "exactly one"),
    (LEG_TEXT + LEG_TEXT, "exactly one"),
])
def test_leg_netlist_missing_or_wrong_is_refused(tmp_path, text, message):
    path = tmp_path / "leg.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FB.FilterBenchError, match=message):
        FB.deck(F, TT, VCM_V, ("sweep",), FB.Leg(path), 1.2)


def test_leg_body_must_be_ground_or_vcm():
    FB.check_leg(FB.Leg(body="vcm"))
    assert " vctrl vcm ds_rmos_leg\n" in FB.deck(F, TT, VCM_V, ("sweep",), FB.Leg(body="vcm"), 1.2)
    with pytest.raises(FB.FilterBenchError, match="is not 0 or vcm"):
        FB.check_leg(FB.Leg(body="vss"))


def test_a_mark_left_unfilled_is_refused(monkeypatch):
    plain = FB.bench
    monkeypatch.setattr(FB, "bench", lambda *args: plain(*args) + "* @unit_ohm@\n")
    with pytest.raises(FB.FilterBenchError, match="not filled"):
        FB.deck(F, TT, VCM_V, ("sweep",))


def test_unknown_corner_is_refused():
    with pytest.raises(FB.FilterBenchError, match="nocorner are not among"):
        FB.corners(["tt", "nocorner"])
    assert [c.name for c in FB.corners(["tt", "fs_cold", "tt"])] == ["tt", "fs_cold"]
    with pytest.raises(FB.FilterBenchError, match="nocorner are not among"):
        FB.main(["nocorner"])


# RESULT FILES

def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    return path


def write_points(folder):
    hz = np.array(FB.COMPARE_HZ)
    states = F.state_responses(hz).T * 0.5
    rows = []
    for x, row in zip(hz, states):
        values = [0.5 + 0j] + list(row)
        rows.append([v for z in values for v in (x, z.real, z.imag)])
    return write_rows(folder / "points.txt", rows)


def write_sweep(folder):
    grid = FB.sweep_grid()
    h = F.response(grid)
    return write_rows(folder / "sweep.txt", [(x, z.real, z.imag) for x, z in zip(grid, h)])


def write_op(folder):
    values = [VCM_V + 0.001 * k for k in range(2 * ORDER)]
    return write_rows(folder / "op.txt", [[x for v in values for x in (v, v)]])


def write_noise(folder):
    grid = FB.sweep_grid(FB.NOISE_BAND_HZ, FB.NOISE_POINTS)
    write_rows(folder / "noise_total.txt", [(4.3e-5, 4.3e-5)])
    return write_rows(folder / "noise.txt", [(x, 3e-7 / (1 + (x / 1e4) ** 4)) for x in grid])


def write_tran(folder, start=(VCM_V, VCM_V)):
    t = np.arange(round(FB.stop_s() / FB.STEP_S) + 1) * FB.STEP_S
    side = 0.15 * np.sin(2 * math.pi * FB.FREQUENCY_HZ * t) + 1.5e-4 * np.sin(6 * math.pi * FB.FREQUENCY_HZ * t)
    return write_rows(folder / "tran.txt", [(x, start[0] + v, x, start[1] - v) for x, v in zip(t, side)])


READERS = {
    "points": (write_points, lambda d: FB.read_points(d / "points.txt", ORDER), "the frequencies are not"),
    "sweep": (write_sweep, lambda d: FB.read_sweep(d / "sweep.txt"), "the frequencies are not"),
    "noise": (write_noise, FB.read_noise, "the frequencies are not"),
    "tran": (write_tran, lambda d: FB.read_thd(d / "tran.txt", (VCM_V, VCM_V)), "not the fixed grid"),
    "op": (write_op, lambda d: FB.read_op(d / "op.txt", ORDER), None),
}


def test_readers_read_what_was_written(tmp_path):
    for write, _, _ in READERS.values():
        write(tmp_path)
    hz = np.array(FB.COMPARE_HZ)
    assert np.max(FB.relative_errors(FB.read_points(tmp_path / "points.txt", ORDER), F.state_responses(hz).T)) < 1e-8
    grid, h = FB.read_sweep(tmp_path / "sweep.txt")
    assert np.max(FB.relative_errors(h, F.response(grid))) < 1e-8
    assert FB.read_op(tmp_path / "op.txt", ORDER) == pytest.approx([VCM_V + 0.001 * k for k in range(2 * ORDER)], abs=1e-12)
    noise = FB.read_noise(tmp_path)
    assert noise.total_uvrms == pytest.approx(43.0, rel=1e-9)
    assert noise.psd_v2_hz[0] == pytest.approx((3e-7 / (1 + 1e-8)) ** 2, rel=1e-8, abs=0)
    thd = FB.read_thd(tmp_path / "tran.txt", (VCM_V, VCM_V))
    assert thd.amplitude_v == pytest.approx(0.3, rel=1e-9)
    assert thd.thd_db == pytest.approx(-60.0, abs=1e-6)


def grid_edit(name):
    def edit(text):
        if name == "op":
            return text + text
        lines = text.splitlines()
        first = lines[3].split()
        first[0] = f"{float(first[0]) * 1.01:.9e}" if name != "tran" else f"{float(first[0]) + 1e-8:.9e}"
        lines[3] = " ".join(first)
        return "\n".join(lines) + "\n"
    return edit


EDITS = {
    "garbled": (lambda text: text.replace("e-", "x-", 1), "unparsed line"),
    "columns": (lambda text: "\n".join([" ".join(text.splitlines()[0].split()[:-1])] + text.splitlines()[1:]),
                "numbers, expected"),
    "not finite": (lambda text: text.replace(text.split()[1], "nan", 1), "not finite"),
    "empty": (lambda text: "", "empty"),
}


@pytest.mark.parametrize("reader", list(READERS))
@pytest.mark.parametrize("edit", list(EDITS) + ["grid", "missing"])
def test_garbled_missing_or_off_grid_result_is_refused(tmp_path, reader, edit):
    write, read, grid_message = READERS[reader]
    path = write(tmp_path)
    if edit == "missing":
        path.unlink()
        message = "is missing"
    elif edit == "grid":
        path.write_text(grid_edit(reader)(path.read_text()))
        message = grid_message or "2 lines, the operating point has one"
    else:
        change, message = EDITS[edit]
        path.write_text(change(path.read_text()))
    with pytest.raises(FB.FilterBenchError, match=message):
        read(tmp_path)


@pytest.mark.parametrize("name", ["noise_total.txt", "noise.txt"])
def test_noise_needs_both_files_and_a_positive_total(tmp_path, name):
    write_noise(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FB.FilterBenchError, match="is missing"):
        FB.read_noise(tmp_path)
    write_noise(tmp_path)
    write_rows(tmp_path / "noise_total.txt", [(0.0, 0.0)])
    with pytest.raises(FB.FilterBenchError, match="not one positive integral"):
        FB.read_noise(tmp_path)


def test_points_of_a_mixed_grid_are_refused(tmp_path):
    path = write_points(tmp_path)
    rows = [line.split() for line in path.read_text().splitlines()]
    rows[1][9] = "5.1e3"
    path.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(FB.FilterBenchError, match="the frequencies are not"):
        FB.read_points(path, ORDER)


def test_points_with_a_zero_input_are_refused(tmp_path):
    path = write_points(tmp_path)
    rows = [line.split() for line in path.read_text().splitlines()]
    rows[2][1] = "0.0"
    path.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(FB.FilterBenchError, match="the input is zero"):
        FB.read_points(path, ORDER)


@pytest.mark.parametrize("shift_v, good", [(0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_transient_must_start_at_the_operating_point(tmp_path, shift_v, good):
    path = write_tran(tmp_path, (VCM_V + shift_v, VCM_V))
    if good:
        FB.read_thd(path, (VCM_V, VCM_V))
    else:
        with pytest.raises(FB.FilterBenchError, match="not at the operating point"):
            FB.read_thd(path, (VCM_V, VCM_V))


def leg_table(tmp_path, r_of_v, count=None, shift_v=0.0):
    low, high = linearity.VCTRL_RANGE_V
    count = count or round((high - low) / linearity.VCTRL_STEP_V) + 1
    v = low + np.arange(count) * linearity.VCTRL_STEP_V
    v[count // 2] += shift_v

    def run(text, folder, name):
        assert ".include " + str(FB.LEG.resolve()) in text
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_rows(Path(folder) / "leg.txt", [(x, r_of_v(x)) for x in v])
    return run


@pytest.mark.parametrize("r_of_v, count, shift_v, expected", [
    (lambda v: F.r0_ohm * math.exp(-5 * (v - 1.2)), None, 0.0, 1.2),          # exact in log R
    (lambda v: 10 * F.r0_ohm * math.exp(-v), None, 0.0, None),                 # never down to R0
    (lambda v: F.r0_ohm * math.exp(-5 * (v - 1.2)), 360, 0.0, "360 points"),
    (lambda v: F.r0_ohm * math.exp(-5 * (v - 1.2)), None, 2e-6, "vctrl points are not"),
    (lambda v: -1.0, None, 0.0, "not all positive"),
])
def test_leg_start_reads_the_leg_search(tmp_path, monkeypatch, r_of_v, count, shift_v, expected):
    monkeypatch.setattr(FB, "_run", leg_table(tmp_path, r_of_v, count, shift_v))
    if isinstance(expected, str):
        with pytest.raises(FB.FilterBenchError, match=expected):
            FB.leg_start(F, FB.Leg(), TT, VCM_V, DV_V, tmp_path)
    elif expected is None:
        assert FB.leg_start(F, FB.Leg(), TT, VCM_V, DV_V, tmp_path) is None
    else:
        assert FB.leg_start(F, FB.Leg(), TT, VCM_V, DV_V, tmp_path) == pytest.approx(expected, abs=1e-9)


# CUTOFF

GRID = FB.sweep_grid()
FC_SYNTHESIS_HZ = FB.cutoff_hz(GRID, F.response(GRID))


def test_sweep_grid():
    assert len(GRID) == 151 and GRID[0] == 100.0 and GRID[-1] == pytest.approx(1e5, rel=1e-12)
    assert len(FB.sweep_grid(FB.NOISE_BAND_HZ, FB.NOISE_POINTS)) == 101


def test_cutoff_of_a_first_order_response():
    """1/(1 + j f/f0) is 3 dB under its value at 100 Hz where 1 + (f/f0)^2 = (1 + (100/f0)^2) 10^0.3."""
    f0 = 5e3
    exact = f0 * math.sqrt((1 + (100 / f0) ** 2) * 10 ** 0.3 - 1)
    assert exact == pytest.approx(4990.14, abs=0.01)
    assert FB.cutoff_hz(GRID, 1 / (1 + 1j * GRID / f0)) == pytest.approx(exact, rel=1e-3)
    fine = np.logspace(2, 5, 3001)
    assert FB.cutoff_hz(fine, 1 / (1 + 1j * fine / f0)) == pytest.approx(exact, rel=1e-5)


def straight(knee_hz, slope_db=40.0):
    """Flat, then falling by slope_db a decade from knee_hz: 3 dB down exactly at knee 10^(3/slope)."""
    return 10 ** (-slope_db * np.maximum(0, np.log10(GRID / knee_hz)) / 20)


@pytest.mark.parametrize("fc_hz, found", [(1.001e3, True), (0.999e3, False), (7.7e3, True)])
def test_cutoff_floor(fc_hz, found):
    gain = straight(fc_hz / 10 ** (3 / 40))
    result = FB.cutoff_hz(GRID, gain)
    if found:
        assert result == pytest.approx(fc_hz, rel=1e-9)
    else:
        assert result is None


def test_passband_below_the_sweep_gives_no_cutoff():
    assert FB.cutoff_hz(GRID, 1 / np.sqrt(1 + (GRID / 50.0) ** 16)) is None


def test_sweep_without_a_drop_raises():
    with pytest.raises(FB.FilterBenchError, match="stays within 3 dB"):
        FB.cutoff_hz(GRID, np.full(GRID.shape, 0.5))


@pytest.mark.parametrize("rise_db, none", [(3.1, True), (2.9, False)])
def test_rising_gain_at_the_start(rise_db, none):
    gain = straight(5e3) * 10 ** (-rise_db * np.maximum(0, 1 - np.log10(GRID / 100)) / 20)
    result = FB.cutoff_hz(GRID, gain)
    assert (result is None) == none
    if not none:
        assert result == pytest.approx(5e3 * 10 ** (3 / 40), rel=1e-9)


@pytest.mark.parametrize("f_hz, gain", [(GRID[::-1], straight(5e3)), (GRID, straight(5e3)[:-1]),
                                        (GRID, np.where(GRID > 3e4, 0.0, straight(5e3))),
                                        (GRID, np.where(GRID == GRID[7], np.nan, straight(5e3)))])
def test_garbled_sweep_raises(f_hz, gain):
    with pytest.raises(FB.FilterBenchError):
        FB.cutoff_hz(f_hz, gain)


# VCTRL SEARCH

def exponential(v):
    return 5e3 * math.exp(v)


@pytest.mark.parametrize("start_v, sweeps", [(0.7, 12), (1.5, 13), (0.1, 13), (None, 12)])
def test_bisection_finds_the_analytic_vctrl(start_v, sweeps):
    """log fc is linear in vctrl, so the last log-linear step is exact: vctrl = ln 2 for 10 kHz."""
    found = FB.bisect_vctrl(exponential, 10e3, start_v)
    assert found.vctrl_v == pytest.approx(math.log(2), abs=1e-12)
    assert len(found.steps) == sweeps and found.start_v == start_v
    assert all(fc == pytest.approx(exponential(v), rel=1e-12) for v, fc in found.steps)


def test_bisection_of_a_curved_measure():
    found = FB.bisect_vctrl(lambda v: 5e3 * (1 + v) ** 2, 10e3, 0.45)
    assert found.vctrl_v == pytest.approx(math.sqrt(2) - 1, abs=1e-6)


def test_bisection_counts_no_cutoff_as_below():
    found = FB.bisect_vctrl(lambda v: None if v < 0.3 else exponential(v), 10e3, None)
    assert found.vctrl_v == pytest.approx(math.log(2), abs=1e-12)
    assert any(fc is None for _, fc in found.steps)
    edge = FB.bisect_vctrl(lambda v: None if v < 0.5 else 12e3, 10e3, 0.45)
    assert 0.5 <= edge.vctrl_v <= 0.5 + 0.2 / 2 ** FB.BISECTIONS


@pytest.mark.parametrize("target_hz", [40e3, 4e3])
def test_target_no_vctrl_reaches_raises(target_hz):
    with pytest.raises(FB.FilterBenchError, match="no vctrl in 0 to 1.8 V"):
        FB.bisect_vctrl(exponential, target_hz, 1.0)


@pytest.mark.parametrize("reading", [0.0, -1.0, math.nan, math.inf])
def test_a_cutoff_that_is_not_a_frequency_raises(reading):
    with pytest.raises(FB.FilterBenchError, match="is not a positive number"):
        FB.bisect_vctrl(lambda v: reading, 10e3, 1.0)


# WORST

def test_worst_in_both_orders():
    assert FB.worst({1e3: 1e-5, 5e3: 2e-5}) == (5e3, 2e-5)
    assert FB.worst({5e3: 2e-5, 1e3: 1e-5}) == (5e3, 2e-5)
    assert FB.worst({1: 3e-6, 2: 3e-6}) == (1, 3e-6)
    assert FB.worst({2: 3e-6, 1: 3e-6}) == (2, 3e-6)


def test_nan_is_the_worst_and_empty_raises():
    for errors in ({1e3: 0.5, 5e3: math.nan}, {5e3: math.nan, 1e3: 0.5}):
        key, error = FB.worst(errors)
        assert key == 5e3 and math.isnan(error)
    with pytest.raises(FB.FilterBenchError, match="no errors"):
        FB.worst({})


# LIMITS

def noise(total_error=0.0, vn_uvrms=43.0):
    return FB.Noise(np.array([1e2, 1e4]), np.array([1e-13, 1e-13]), vn_uvrms, vn_uvrms / (1 + total_error))


def ideal(response=1e-5, state=1e-5, fc_hz=FC_SYNTHESIS_HZ, thd_floor_db=-140.0, amplitude_v=0.3,
          total_error=0.0, hand_error=0.0):
    errors = dict.fromkeys(FB.COMPARE_HZ, 1e-6)
    errors[9.5e3] = response
    return FB.IdealRun(errors, {1: 1e-6, 2: state, 3: 1e-6, 4: 1e-6}, fc_hz, FC_SYNTHESIS_HZ, thd_floor_db, amplitude_v,
                       noise(total_error), 43.0 / (1 + hand_error))


def legs(fc_hz=F.fc_hz, amplitude_v=0.3, thd_db=-61.0, total_error=0.0):
    search = FB.Search(1.234, 1.2355, ((1.134, 8e3), (1.334, 12e3)))
    return FB.LegRun(search, F.fc_hz, fc_hz, FB.Thd(amplitude_v, thd_db), noise(total_error))


TOL = FB.COMPARE_TOL
CASES = [
    ("response", TOL * 0.99, "AC against the synthesis", TOL * 1.01),
    ("state", TOL * 0.99, "states against the synthesis", TOL * 1.01),
    ("fc_hz", FC_SYNTHESIS_HZ * (1 + 0.99 * FB.FC_TOL), "cutoff against the synthesis",
     FC_SYNTHESIS_HZ * (1 + 1.01 * FB.FC_TOL)),
    ("fc_hz", FC_SYNTHESIS_HZ * (1 - 0.99 * FB.FC_TOL), "cutoff against the synthesis",
     FC_SYNTHESIS_HZ * (1 - 1.01 * FB.FC_TOL)),
    ("thd_floor_db", FB.THD_FLOOR_DB - 0.01, "THD floor", FB.THD_FLOOR_DB + 0.01),
    ("amplitude_v", 0.3 * (1 + 0.99 * FB.AMPLITUDE_TOL), "output amplitude", 0.3 * (1 + 1.01 * FB.AMPLITUDE_TOL)),
    ("amplitude_v", 0.3 * (1 - 0.99 * FB.AMPLITUDE_TOL), "output amplitude", 0.3 * (1 - 1.01 * FB.AMPLITUDE_TOL)),
    ("total_error", 0.99 * FB.NOISE_TOTAL_TOL, "noise integral", 1.01 * FB.NOISE_TOTAL_TOL),
    ("total_error", -0.99 * FB.NOISE_TOTAL_TOL, "noise integral", -1.01 * FB.NOISE_TOTAL_TOL),
    ("hand_error", 0.99 * FB.HAND_TOL, "noise against the hand value", 1.01 * FB.HAND_TOL),
    ("hand_error", -0.99 * FB.HAND_TOL, "noise against the hand value", -1.01 * FB.HAND_TOL),
]


def test_limits_of_the_bench():
    """The compare limit against the nodal solution of the ideal-unit bench, whose only error is the gain
    of 1e6: it passes that error with room and stays within ten times of it. The other limits have no
    figure of their own, and CASES holds them just inside and just past."""
    hz = np.array(FB.COMPARE_HZ)
    exact = np.max(FB.relative_errors(bench_states(FB.bench(F, None, ("points",)), hz), F.state_responses(hz).T))
    assert 2 * exact < FB.COMPARE_TOL < 10 * exact
    assert ideal().failed == [] and legs().failed == []


@pytest.mark.parametrize("field, inside, name, past", CASES)
def test_ideal_run_limits(field, inside, name, past):
    assert ideal(**{field: inside}).failed == []
    assert ideal(**{field: past}).failed == [name]


def test_ideal_run_without_a_figure_fails():
    assert ideal(response=math.nan).failed == ["AC against the synthesis"]
    assert ideal(state=math.nan).failed == ["states against the synthesis"]
    assert dataclasses.replace(ideal(), fc_hz=None).failed == ["cutoff against the synthesis"]
    assert dataclasses.replace(ideal(), fc_synthesis_hz=None).failed == ["cutoff against the synthesis"]
    assert ideal(thd_floor_db=math.nan).failed == ["THD floor"]
    assert ideal(hand_error=math.nan).failed == ["noise against the hand value"]


@pytest.mark.parametrize("field, inside, name, past", [
    ("fc_hz", F.fc_hz * (1 + 0.99 * FB.FC_TOL), "cutoff at the vctrl found", F.fc_hz * (1 + 1.01 * FB.FC_TOL)),
    ("fc_hz", F.fc_hz * (1 - 0.99 * FB.FC_TOL), "cutoff at the vctrl found", F.fc_hz * (1 - 1.01 * FB.FC_TOL)),
    ("fc_hz", F.fc_hz, "cutoff at the vctrl found", None),
    ("amplitude_v", 0.3 * (1 + 0.99 * FB.AMPLITUDE_TOL), "output amplitude", 0.3 * (1 + 1.01 * FB.AMPLITUDE_TOL)),
    ("amplitude_v", 0.3 * (1 - 0.99 * FB.AMPLITUDE_TOL), "output amplitude", 0.3 * (1 - 1.01 * FB.AMPLITUDE_TOL)),
    ("thd_db", -20.0, "THD", math.nan),
    ("total_error", 0.99 * FB.NOISE_TOTAL_TOL, "noise integral", 1.01 * FB.NOISE_TOTAL_TOL),
    ("total_error", -0.99 * FB.NOISE_TOTAL_TOL, "noise integral", -1.01 * FB.NOISE_TOTAL_TOL),
])
def test_leg_run_limits(field, inside, name, past):
    assert legs(**{field: inside}).failed == []
    assert legs(**{field: past}).failed == [name]


def test_table_marks_failures():
    rows = [FB.Row("tt", ideal(), legs()), FB.Row("fs_cold", ideal(response=1e-3), legs(fc_hz=None))]
    text = FB.table(rows)
    assert "limit 0.01%" in text
    assert re.search(r"^tt .* pass$", text, re.M) and len(re.findall(r"^tt .* pass$", text, re.M)) == 2
    assert re.search(r"^fs_cold .*1\.0e-03 .*FAIL AC against the synthesis$", text, re.M)
    assert re.search(r"^fs_cold .* none .*FAIL cutoff at the vctrl found$", text, re.M)
    assert rows[1].failed == ["ideal: AC against the synthesis", "legs: cutoff at the vctrl found"]


# HAND CALCULATION

def test_hand_noise_of_one_lossy_integrator():
    """An output integrator fed by the input alone (3 units) with a loss of 2 units, the others apart:
    the 5 units a side each give 4kT/R0 into their virtual ground, the difference of the two grounds'
    currents drives jwC + 2/R0, so PSD = 2 * 5 * 4kT/R0 / ((wC)^2 + (2/R0)^2)."""
    p = F.realisation.prototype
    counts = ({0: (1, -1)}, {1: (1, -1)}, {2: (1, -1)}, {-1: (3, 1), 3: (2, -1)})
    f = ladder.Filter(ladder.Realisation(p, counts, (1.0, 1.0, 1.0, 0.7)), 1e6, 10e3)
    hz = np.array([100.0, 3e3, 9.5e3, 2e4])
    c = f.capacitors_f[3]
    for temp_c in (-40.0, 27.0, 85.0):
        kt = 1.380649e-23 * (temp_c + 273.15)
        closed = 2 * 5 * 4 * kt / 1e6 / ((2 * math.pi * hz * c) ** 2 + (2 / 1e6) ** 2)
        assert FB.hand_noise_psd(f, hz, temp_c) == pytest.approx(closed, rel=1e-9, abs=0)


def test_hand_noise_of_the_design_scales_with_temperature_and_r0():
    hz = np.array([1e3, 9e3])
    cold, hot = FB.hand_noise_psd(F, hz, -40.0), FB.hand_noise_psd(F, hz, 85.0)
    assert hot / cold == pytest.approx(358.15 / 233.15, rel=1e-12)
    half = ladder.Filter(F.realisation, F.r0_ohm / 2, F.fc_hz)
    assert FB.hand_noise_psd(half, hz, 27.0) / FB.hand_noise_psd(F, hz, 27.0) == pytest.approx(0.5, rel=1e-12)


def test_source_peak_gives_the_output_peak():
    side = FB.side_amplitude_v(F)
    assert 2 * side * abs(F.response(np.array([FB.FREQUENCY_HZ]))[0]) == pytest.approx(FB.OUTPUT_PEAK_V, rel=1e-12)


# NGSPICE

@pytest.fixture(scope="module")
def ideal_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filterbench") / "ideal"
    return FB.ideal_run(F, TT, VCM_V, folder), folder


def test_ideal_units_at_tt_pass(ideal_tt):
    found, folder = ideal_tt
    assert found.failed == []
    assert FB.worst(found.response_errors)[1] < 3e-5
    assert abs(found.hand_error) < 1e-4 and abs(found.noise.total_error) < 2e-3
    assert found.amplitude_v == pytest.approx(FB.OUTPUT_PEAK_V, rel=1e-4)
    assert found.fc_hz == pytest.approx(F.fc_hz, rel=1e-3)


def test_ideal_op_amps_hold_the_output_cm_at_vcm(ideal_tt):
    """Each VCVS pair drives its outputs from vcm in opposite senses, so the ideal bench has no CM to
    check: under the full swing the output's CM stays at vcm."""
    _, folder = ideal_tt
    outp, outn = FB.read_window(folder / "tran.txt", (VCM_V, VCM_V))
    assert np.max(np.abs(outp - outn)) > 0.25
    assert np.max(np.abs((outp + outn) / 2 - VCM_V)) < 1e-9


def test_ideal_units_at_tt_against_the_nodal_solution(ideal_tt):
    """ngspice's points against the hand solution of the very deck it ran, and its noise at each
    point against the closed form."""
    _, folder = ideal_tt
    hz = np.array(FB.COMPARE_HZ)
    simulated = FB.read_points(folder / "points.txt", ORDER)
    assert np.max(FB.relative_errors(simulated, bench_states((folder / "ideal.sp").read_text(), hz))) < 1e-7
    noise = FB.read_noise(folder)
    assert np.max(np.abs(noise.psd_v2_hz / FB.hand_noise_psd(F, noise.f_hz, TT.temp) - 1)) < 1e-4


def test_ideal_units_noise_at_tt_against_the_graph(ideal_tt):
    """ngspice's .noise total of the ideal units against graphnoise's units alone at tt (op-amp PSD
    zero, units of 4kT/R0), on the graph's own grid, and the spectrum point by point on ngspice's."""
    found, _ = ideal_tt
    assert TT.temp == 27.0
    f_hz = graphnoise.grid()
    graph = graphnoise.Corner(TT.name, TT.temp, 1.0, np.zeros_like(f_hz), 0.0, f_hz).noise(F)
    assert graph.opamps_uvrms == 0.0
    assert found.noise.total_uvrms == pytest.approx(graph.units_uvrms, rel=0.01)
    spot = graphnoise.Corner(TT.name, TT.temp, 1.0, np.zeros_like(found.noise.f_hz), 0.0,
                             found.noise.f_hz).noise(F)
    assert np.max(np.abs(found.noise.psd_v2_hz / (spot.poly_v2hz + spot.mos_v2hz) - 1)) < 1e-3


@pytest.mark.parametrize("k", range(ORDER))
def test_a_doubled_capacitor_is_caught(tmp_path, k):
    found = FB.ideal_run(with_capacitor(F, k, 2.0), TT, VCM_V, tmp_path, reference=F)
    assert "AC against the synthesis" in found.failed
    assert FB.worst(found.response_errors)[1] > 0.1


def test_legs_at_tt(tmp_path):
    """The vctrl search for the design's cutoff, then the THD and amplitude against ngspice's own Fourier analysis
    of the last period of the same deck."""
    found = FB.leg_run(F, FB.Leg(), TT, VCM_V, DV_V, tmp_path)
    assert found.failed == []
    assert abs(found.fc_hz / F.fc_hz - 1) <= FB.FC_TOL
    assert abs(found.search.vctrl_v - found.search.start_v) < FB.BRACKET_V
    deck = (tmp_path / "legs" / "legs.sp").read_text()
    old = "linearize v(outp) v(outn)\nwrdata tran.txt v(outp) v(outn)\n"
    assert deck.count(old) == 1
    new = f"let vd = v(outp) - v(outn)\nset fourgridsize=1000\nfourier {FB.FREQUENCY_HZ:g} vd\n"
    out = spice.run(deck.replace(old, new), tmp_path / "fourier", "fourier")
    thd = re.search(r"No\. Harmonics: 10, THD: (\S+) %", out)
    fundamental = re.search(rf"^\s*1\s+{FB.FREQUENCY_HZ:g}\s+(\S+)", out, re.M)
    assert thd and fundamental, out
    assert found.thd.thd_db == pytest.approx(20 * math.log10(float(thd.group(1)) / 100), abs=0.1)
    assert found.thd.amplitude_v == pytest.approx(float(fundamental.group(1)), rel=2e-3)


# PROGRESS

def test_a_line_a_corner_as_it_finishes(tmp_path, monkeypatch, capsys):
    def corner_row(f, corner, vcm_v, dv_v, run_root):
        # the corner's runs stubbed: its leg figures and verdict, as the progress line reads them
        legs = types.SimpleNamespace(search=types.SimpleNamespace(vctrl_v=1.25), fc_hz=10.01e3,
                                     thd=types.SimpleNamespace(thd_db=-61.5))
        return types.SimpleNamespace(corner=corner.name, legs=legs, failed=[] if corner.name == "tt" else ["THD"])

    monkeypatch.setattr(FB, "corner_row", corner_row)
    rows = FB.run(["ss_cold_rchigh"], tmp_path, workers=1)
    assert [r.corner for r in rows] == ["tt", "ss_cold_rchigh"]
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" (")[0] for line in lines] == [
        "filter-bench tt: vctrl 1.2500 V, fc 10.010 kHz, THD -61.50 dB, pass",
        "filter-bench ss_cold_rchigh: vctrl 1.2500 V, fc 10.010 kHz, THD -61.50 dB, FAIL"]
    assert all(re.search(r"\(\d+\.\d s\)$", line) for line in lines)
