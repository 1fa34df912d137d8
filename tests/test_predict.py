import contextlib
import dataclasses
import io
import math
import os
import re

import numpy as np
import pytest

from designsizer.kit import design, pdk, spice
from designsizer.opamp import opamp, predict, schematic

PREDICTED = {"gbw_hz": 8e5, "pm_diff_deg": 75.0, "pm_cm_deg": 69.0, "noise_uvrms": 5.2, "idd_ua": 32.0}
NODES = {"o1": 0.65, "tail": 1.2, "t0": 1.5, "x": 0.3, "cmv": 0.65, "vcb": 1.0, "ts": 1.1}
SHARES = [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)]
F_HZ = np.array([1e2, 1e4, 1e6, 1e8])


def simulated_with(errors):
    """Simulated figures that leave these relative errors in the prediction."""
    return {k: p / (1 + errors.get(k, 0.0)) for k, p in PREDICTED.items()}


def nodes_with(errors):
    """Simulated node voltages that leave these errors (V) in the prediction."""
    return {k: v - errors.get(k, 0.0) for k, v in NODES.items()}


def check(sim=None, nodes=None, predicted=PREDICTED, nodes_predicted=NODES):
    return predict.compare("chosen", "tt", predicted, simulated_with({}) if sim is None else sim,
                           nodes_predicted, nodes_with({}) if nodes is None else nodes)


# COMPARISON

@pytest.mark.parametrize("figure", list(predict.TOLERANCE))
@pytest.mark.parametrize("share, past", SHARES)
def test_figure_tolerance_edges(figure, share, past):
    error = share * predict.TOLERANCE[figure]
    row = check(sim=simulated_with({figure: error}))
    assert row.errors[figure] == pytest.approx(error, rel=1e-9)
    assert row.failed == ([figure] if past else [])


@pytest.mark.parametrize("node", predict.NODES)
@pytest.mark.parametrize("share, past", SHARES)
def test_node_tolerance_edges(node, share, past):
    error = share * predict.NODE_TOL_V
    row = check(nodes=nodes_with({node: error}))
    assert row.node_errors[node] == pytest.approx(error, abs=1e-12)
    assert row.failed == ([f"node {node}"] if past else [])


def test_every_figure_and_node_past_its_tolerance_is_listed():
    sim = simulated_with({"gbw_hz": 0.3, "idd_ua": -0.11, "noise_uvrms": 0.2})
    row = check(sim=sim, nodes=nodes_with({"cmv": -0.06, "x": 0.04}))
    assert row.failed == ["gbw_hz", "idd_ua", "node cmv"]


@pytest.mark.parametrize("name", predict.FIGURES)
def test_missing_figure_fails(name):
    short = {k: v for k, v in PREDICTED.items() if k != name}
    with pytest.raises(predict.PredictError, match=f"chosen at tt: {name} is missing"):
        check(predicted=short)
    with pytest.raises(predict.PredictError, match=f"chosen at tt: {name} is missing"):
        check(sim={k: v for k, v in simulated_with({}).items() if k != name})


@pytest.mark.parametrize("name", predict.NODES)
def test_missing_node_fails(name):
    short = {k: v for k, v in NODES.items() if k != name}
    with pytest.raises(predict.PredictError, match=f"node {name} is missing"):
        check(nodes_predicted=short)
    with pytest.raises(predict.PredictError, match=f"node {name} is missing"):
        check(nodes={k: v for k, v in nodes_with({}).items() if k != name})


@pytest.mark.parametrize("name", predict.FIGURES)
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_figure_that_is_not_finite_fails(name, value):
    with pytest.raises(predict.PredictError, match=f"{name} predicted"):
        check(predicted=dict(PREDICTED, **{name: value}))
    with pytest.raises(predict.PredictError, match=f"{name} predicted"):
        check(sim=dict(simulated_with({}), **{name: value}))


@pytest.mark.parametrize("name", predict.FIGURES)
def test_simulated_zero_fails(name):
    with pytest.raises(predict.PredictError, match=f"{name} predicted .*, simulated 0"):
        check(sim=dict(simulated_with({}), **{name: 0.0}))


@pytest.mark.parametrize("name", ["o1", "ts"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_node_that_is_not_finite_fails(name, value):
    with pytest.raises(predict.PredictError, match=f"node {name} predicted"):
        check(nodes_predicted=dict(NODES, **{name: value}))
    with pytest.raises(predict.PredictError, match=f"node {name} predicted"):
        check(nodes=dict(nodes_with({}), **{name: value}))


@pytest.mark.parametrize("errors, shown", [
    ({"tail": 0.02, "cmv": -0.03}, "cmv  -30 mV"),
    ({"tail": -0.03, "cmv": 0.02}, "tail  -30 mV"),
    ({"o1": 0.01, "ts": 0.012}, "ts  +12 mV"),
    ({"o1": 0.012, "ts": 0.01}, "o1  +12 mV"),
])
def test_table_shows_the_largest_node_error(errors, shown):
    line = predict.table([check(nodes=nodes_with(errors))]).splitlines()[-1]
    assert shown in line
    assert line.endswith("pass")


@pytest.mark.parametrize("branches, groups, shown", [
    ({"M0": 0.01, "M7": -0.02}, {"input pair M1, M2": 0.1, "loads M11, M12": -0.2}, ("M7 -2.0%", "loads -20%")),
    ({"M7": -0.02, "M0": 0.01}, {"loads M11, M12": -0.2, "input pair M1, M2": 0.1}, ("M7 -2.0%", "loads -20%")),
    ({"M0": -0.02, "M7": 0.01}, {"input pair M1, M2": -0.2, "loads M11, M12": 0.1}, ("M0 -2.0%", "input -20%")),
    ({"M7": 0.01, "M0": -0.02}, {"loads M11, M12": 0.1, "input pair M1, M2": -0.2}, ("M0 -2.0%", "input -20%")),
])
def test_table_shows_the_largest_branch_and_group_error(branches, groups, shown):
    row = dataclasses.replace(check(), branch_errors=branches, group_errors=groups)
    line = predict.table([row]).splitlines()[-1]
    assert all(text in line for text in shown)
    assert line.endswith("pass")


# TIAN

def injections(k, z_a, y_b):
    """Both runs of a unilateral loop: gain k, return side Z_A, forward side Y_B, 1 and -1 injected."""
    zy = z_a * y_b
    vb = 2 / (1 + k + zy)
    ia = 2 * (1 + k) / (1 + k + zy)
    v_run = {"va": -(k + zy) * vb, "vb": vb}
    i_run = {"ia": ia}
    assert np.allclose(v_run["vb"] - v_run["va"], 2)
    assert np.allclose(ia / (2 - ia), (1 + k) / zy)
    return v_run, i_run


@pytest.mark.parametrize("gain", [
    lambda f: np.full(f.shape, 1e3 + 0j),
    lambda f: 1e4 / (1 + 1j * f / 1e3),
    lambda f: 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6)),
    lambda f: np.full(f.shape, -0.5 + 0j),
])
def test_tian_gives_the_loaded_loop_gain(gain):
    k = gain(F_HZ)
    w = 2 * math.pi * F_HZ
    z_a = 1e4 / (1 + 1j * w * 1e4 * 1e-12)
    y_b = 1e-6 + 1j * w * 2e-12
    v_run, i_run = injections(k, z_a, y_b)
    found = predict.tian(v_run, i_run)
    assert np.allclose(found, k / (1 + z_a * y_b), rtol=1e-9, atol=0)


def test_tian_is_positive_at_low_frequency_for_negative_feedback():
    k = 1e4 / (1 + 1j * F_HZ / 1e3)
    v_run, i_run = injections(k, 1e3 + 0j, 1e-6 + 1j * 2 * math.pi * F_HZ * 1e-12)
    found = predict.tian(v_run, i_run)
    assert found[0].real > 0
    assert abs(np.angle(found[0])) < math.radians(10)


# CASES

def write_case(tmp_path, text, name="opamp_case.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


CASE = 'name = "rz_3"\nrz_gm2 = 3.0\ncorners = ["tt", "ss_cold_rchigh"]\n'


def test_case_reads(tmp_path):
    case = predict.read_case(write_case(tmp_path, CASE))
    assert case == predict.Case("rz_3", 3.0, ("tt", "ss_cold_rchigh"))


def test_committed_cases():
    found = predict.cases()
    assert [c.name for c in found] == ["chosen", "rz_0", "rz_2"]
    assert found[0] == predict.Case("chosen", None, predict.CHOSEN_CORNERS)
    assert (found[1].rz_gm2, found[2].rz_gm2) == (0.0, 2.0)


RZ_0 = 'name = "rz_0"\nrz_gm2 = 0\ncorners = ["tt"]\n'
RZ_2 = 'name = "rz_2"\nrz_gm2 = 2\ncorners = ["tt"]\n'


@pytest.mark.parametrize("files, missing", [
    ({}, "0"),
    ({"opamp_rz_2.toml": RZ_2}, "0"),
    ({"opamp_rz_0.toml": RZ_0}, "2"),
    ({"rz_0.toml": RZ_0, "rz_2.toml": RZ_2}, "0"),          # renamed out of the glob
    ({"opamp_rz_0.toml": RZ_0, "opamp_b.toml": CASE}, "2"),
])
def test_cases_without_the_zero_cases_fail(tmp_path, files, missing):
    for name, text in files.items():
        write_case(tmp_path, text, name)
    with pytest.raises(predict.PredictError, match=f"no case in .* has rz_gm2 = {missing}:"):
        predict.cases(tmp_path)


def test_cases_with_both_zero_cases_read(tmp_path):
    write_case(tmp_path, RZ_2, "opamp_b.toml")
    write_case(tmp_path, RZ_0, "opamp_a.toml")
    assert [c.rz_gm2 for c in predict.cases(tmp_path)] == [None, 0.0, 2.0]


@pytest.mark.parametrize("text, key", [(CASE + "rz_gm = 2.0\n", "rz_gm"), ("corner = 1\n" + CASE, "corner")])
def test_case_with_an_unknown_key_fails(tmp_path, text, key):
    with pytest.raises(predict.PredictError, match=f"prediction case .* has unknown key {key}"):
        predict.read_case(write_case(tmp_path, text))


def test_missing_case_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="prediction case .* is missing"):
        predict.read_case(tmp_path / "opamp_case.toml")


@pytest.mark.parametrize("old, new, message", [
    ('name = "rz_3"', 'name = "RZ-3"', "name 'RZ-3' is not a lower-case word"),
    ('name = "rz_3"', "name = 3", "name 3 is not"),
    ('name = "rz_3"\n', "", "name None is not"),
    ("rz_gm2 = 3.0", "rz_gm2 = -1e-09", "rz_gm2 = -1e-09 is not a number in 0 to 5"),
    ("rz_gm2 = 3.0", "rz_gm2 = 5.000000001", "rz_gm2 = 5.000000001 is not a number in 0 to 5"),
    ("rz_gm2 = 3.0", 'rz_gm2 = "3"', "rz_gm2 = '3' is not"),
    ("rz_gm2 = 3.0", "rz_gm2 = true", "rz_gm2 = True is not"),
    ("rz_gm2 = 3.0", "rz_gm2 = nan", "rz_gm2 = nan is not"),
    ("rz_gm2 = 3.0\n", "", "rz_gm2 = None is not"),
    ('corners = ["tt", "ss_cold_rchigh"]', 'corners = "tt"', "corners 'tt' is not a list"),
    ('corners = ["tt", "ss_cold_rchigh"]', "corners = []", "corners \\[\\] is not a list"),
    ('corners = ["tt", "ss_cold_rchigh"]', 'corners = ["tt", 1]', "is not a list of corner names"),
    ('name = "rz_3"', 'name = "rz_3', "garbled"),
    ('corners = ["tt", "ss_cold_rchigh"]', 'corners = ["tt", "nokit_corner"]', "\\['nokit_corner'\\] are not among"),
])
def test_garbled_case_fails(tmp_path, old, new, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.read_case(write_case(tmp_path, CASE.replace(old, new)))


@pytest.mark.parametrize("rz_gm2", ["0", "5", "0.0", "5.0"])
def test_case_at_the_ends_of_its_range_reads(tmp_path, rz_gm2):
    assert predict.read_case(write_case(tmp_path, CASE.replace("3.0", rz_gm2))).rz_gm2 == float(rz_gm2)


@pytest.mark.parametrize("name", ["rz_0", "chosen"])
def test_two_cases_of_one_name_fail(tmp_path, name):
    write_case(tmp_path, CASE.replace("rz_3", name), "opamp_a.toml")
    write_case(tmp_path, CASE.replace("rz_3", name), "opamp_b.toml")
    with pytest.raises(predict.PredictError, match="two cases share a name"):
        predict.cases(tmp_path)


# DECKS

@pytest.fixture(scope="module")
def netlist():
    return schematic.fd_opamp(opamp.read_sizes())


def test_cm_break_moves_the_sense_gates(netlist):
    broken = predict.cm_break(netlist).splitlines()
    assert [line for line in broken if line.startswith(".subckt")] == \
        [f".subckt ds_fd_opamp_cmbreak {schematic.OPAMP_PORTS} gsp gsn cms"]
    assert broken[-1] == ".ends ds_fd_opamp_cmbreak"
    assert [line.split()[:5] for line in broken if line.split()[:1] in (["XM22"], ["XM23"])] == \
        [["XM22", "cmv", "gsp", "ta", "ta"], ["XM23", "cmv", "gsn", "tb", "tb"]]
    assert sum(1 for line in broken if " gsp " in f" {line} ") == 2
    # the averaging network still ends at cms, now a port of its own
    assert [line.split()[:3] for line in broken if line.split()[:1] in (["XRAp"], ["XRAn"])] == \
        [["XRAp", "outp", "cms"], ["XRAn", "outn", "cms"]]


def without(netlist, name):
    return "\n".join(line for line in netlist.splitlines() if not line.startswith(f"{name} "))


def cut(netlist, name, words):
    return "\n".join(" ".join(line.split()[:words]) if line.startswith(f"{name} ") else line
                     for line in netlist.splitlines())


@pytest.mark.parametrize("edit, message", [
    (lambda n: without(n, "XM22"), "no single XM22 to break"),
    (lambda n: without(n, "XM23"), "no single XM23 to break"),
    (lambda n: n.replace("XM22 cmv cms ", "XM22 cmv outp "), "XM22's gate is not cms"),
    (lambda n: n.replace("XM23 cmv cms ", "XM23 cmv vcm "), "XM23's gate is not cms"),
    (lambda n: cut(n, "XM22", 4), "XM22's gate is not cms"),
    (lambda n: cut(n, "XM23", 2), "XM23's gate is not cms"),
    (lambda n: n.replace(".ends", "XM22 cmv cms ta ta sky130_fd_pr__pfet_01v8 W=1 L=4\n.ends"), "no single XM22"),
    (lambda n: n.replace(".subckt ds_fd_opamp ", ".subckt ds_other "), "no single subckt"),
])
def test_netlist_without_a_clean_sense_gate_fails(netlist, edit, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.cm_break(edit(netlist))


def test_start_sets_every_inner_node_at_the_model():
    nodes = {"o1": 0.61, "tail": 1.02, "t0": 1.51, "x": 0.3, "cmv": 0.52, "vcb": 0.98, "ts": 1.4}
    words = predict.start(nodes).split()
    assert "v(xa.o1p)=0.6100" in words and "v(xa.zn)=0.6100" in words
    assert "v(xa.ta)=1.4000" in words and "v(xa.tb)=1.4000" in words
    assert len(words) == sum(len(v) for v in predict.START_NODES.values())


def test_start_without_a_node_fails():
    with pytest.raises(predict.PredictError, match="lacks cmv"):
        predict.start({"o1": 0.61, "tail": 1.02, "t0": 1.51, "x": 0.3, "vcb": 0.98, "ts": 1.4})


def test_unknown_loop_fails():
    with pytest.raises(predict.PredictError, match="unknown loop 'dm'"):
        predict.loop_deck({}, "dm")


# RESULTS

def ac_line(f_hz, values):
    """One wrdata line of four complex vectors, each with its own frequency column."""
    return " ".join(f"{f_hz:.6e} {v.real:.6e} {v.imag:.6e}" for v in values)


def test_ac_results_read(tmp_path):
    path = tmp_path / "vinj.txt"
    path.write_text("\n".join([ac_line(1.0, [1 + 2j, 3 - 4j, 5 + 6j, 7 - 8j]),
                               ac_line(10.0, [-1 + 0j, 0.5j, 2 + 0j, 1e3 - 1e2j])]) + "\n")
    f_hz, values = predict.read_ac(path)
    assert f_hz.tolist() == [1.0, 10.0]
    assert values["va"].tolist() == [1 + 2j, -1 + 0j]
    assert values["vb"].tolist() == [3 - 4j, 0.5j]
    assert values["ia"].tolist() == [5 + 6j, 2 + 0j]
    assert values["vo"].tolist() == [7 - 8j, 1e3 - 1e2j]


@pytest.mark.parametrize("text, message", [
    (ac_line(1.0, [1, 2, 3, 4]).replace("2.000000e+00", "x", 1), "unparsed line"),
    (" ".join(ac_line(1.0, [1, 2, 3, 4]).split()[:-1]), "11 numbers, expected 12"),
    (ac_line(1.0, [1, 2, 3, 4]).replace("2.000000e+00", "nan", 1), "not finite"),
    (ac_line(1.0, [1, 2, 3, 4]).replace("4.000000e+00", "inf", 1), "not finite"),
    (ac_line(1.0, [1, 2, 3, 4]).replace("1.000000e+00", "-inf", 1), "not finite"),
    ("", "empty"),
])
def test_garbled_ac_results_fail(tmp_path, text, message):
    path = tmp_path / "vinj.txt"
    path.write_text(text + "\n")
    with pytest.raises(predict.PredictError, match=message):
        predict.read_ac(path)


def test_missing_ac_results_fail(tmp_path):
    with pytest.raises(predict.PredictError, match="missing"):
        predict.read_ac(tmp_path / "vinj.txt")


# PREDICTION CHECK

@pytest.fixture(scope="module")
def printed_run(tmp_path_factory):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        found = predict.run(tmp_path_factory.mktemp("predict"), workers=os.cpu_count())
    return found, printed.getvalue().splitlines()


@pytest.fixture(scope="module")
def rows(printed_run):
    return printed_run[0]


def test_a_line_a_case_and_corner_as_it_finishes(printed_run):
    found, lines = printed_run
    for r in found:
        (line,) = [x for x in lines if x.startswith(f"predict {r.case} {r.corner}: ")]
        assert re.fullmatch(r".*: GBW \d+\.\d{3} MHz, PM diff -?\d+\.\d deg, noise \d+\.\d\d uVrms \(\d+\.\d s\)", line)
        assert f"GBW {r.simulated['gbw_hz'] / 1e6:.3f} MHz" in line


def row_of(rows, case, corner="tt"):
    (row,) = [r for r in rows if (r.case, r.corner) == (case, corner)]
    return row


def test_every_row_passes(rows):
    assert [(r.case, r.corner) for r in rows] == \
        [("chosen", k) for k in predict.CHOSEN_CORNERS] + [("rz_0", "tt"), ("rz_2", "tt")]
    assert [(r.case, r.corner, r.failed) for r in rows if r.failed] == []


def test_dc_gain_and_p1_against_ngspice(rows):
    """R_1 from the cascode's own output resistance: the model's DC gain within 1.5 dB of ngspice and
    p1 within 25 % of ngspice's -3 dB point (one step of the 40-a-decade sweep is 6 %), every corner."""
    for r in rows:
        if r.case != predict.CHOSEN:
            continue
        assert r.model.a0_db == pytest.approx(r.sim.a0_db, abs=1.5), r.corner
        assert -r.model.p1 / (2 * math.pi) == pytest.approx(r.sim.p1_hz, rel=0.25), r.corner


def model_and_sim(rows, corner="tt"):
    chosen = opamp.choices(design.load())
    sizes = opamp.read_sizes()
    op = opamp.operating_point(chosen, sizes, corner, opamp.read_spread())
    return chosen, sizes, op, opamp.model(chosen, sizes, op), row_of(rows, "chosen", corner).sim


def test_branches_and_groups_pass_as_drawn(rows):
    for r in rows:
        assert set(r.branch_errors) == set(opamp.BRANCHES)
        assert all(abs(e) <= predict.BRANCH_TOL for e in r.branch_errors.values()), r.branch_errors
        held = {k for k, v in r.sim.groups_uvrms.items() if v > predict.GROUP_SHARE * r.sim.noise_uvrms}
        assert set(r.group_errors) == held and "input pair M1, M2" in held


@pytest.mark.parametrize("group", list(opamp.NOISE_DEVICES))
def test_model_without_a_noise_group_fails(rows, group):
    _, _, op, m, sim = model_and_sim(rows)
    parts = opamp.noise_parts(op, m)
    del parts[group]
    with pytest.raises(predict.PredictError, match="noise group .* is missing"):
        predict.compare_groups("chosen", "tt", parts, sim.groups_uvrms, sim.noise_uvrms)


@pytest.mark.parametrize("scale, fails", [(1.24, False), (1.26, True), (0.76, False), (0.74, True), (0.0, True)])
def test_noise_group_at_its_limit(rows, scale, fails):
    _, _, op, m, sim = model_and_sim(rows)
    parts = opamp.noise_parts(op, m)
    parts["input pair M1, M2"] = sim.groups_uvrms["input pair M1, M2"] * scale
    errors = predict.compare_groups("chosen", "tt", parts, sim.groups_uvrms, sim.noise_uvrms)
    row = predict.Row("chosen", "tt", {}, {}, {}, {}, group_errors=errors)
    assert ("noise of input pair M1, M2" in row.failed) == fails


def test_small_noise_group_is_shown_not_held():
    parts = {name: 1.0 for name in opamp.NOISE_DEVICES}
    sim = dict(parts, **{"second stage M5 to M8": 0.05})
    parts["second stage M5 to M8"] = 5.0
    errors = predict.compare_groups("chosen", "tt", parts, sim, 2.0)
    assert "second stage M5 to M8" not in errors and len(errors) == 3


@pytest.mark.parametrize("branch", list(opamp.BRANCHES))
def test_model_without_a_branch_fails(rows, branch):
    chosen, sizes, op, _, sim = model_and_sim(rows)
    found = opamp.branches(chosen, sizes, op)
    del found[branch]
    with pytest.raises(predict.PredictError, match=f"the branch of {branch} is missing"):
        predict.compare_branches("chosen", "tt", found, sim.branches_ua)


@pytest.mark.parametrize("scale, fails", [(1.029, False), (1.031, True), (0.971, False), (0.969, True)])
def test_branch_at_its_limit(rows, scale, fails):
    chosen, sizes, op, _, sim = model_and_sim(rows)
    found = dict(sim.branches_ua)
    found["MB2"] *= scale
    errors = predict.compare_branches("chosen", "tt", found, sim.branches_ua)
    assert ("branch MB2" in predict.Row("chosen", "tt", {}, {}, {}, {}, branch_errors=errors).failed) == fails


def test_printed_values_read(tmp_path):
    path = tmp_path / "branches.txt"
    path.write_text("@m.xa.xm0.msky130_fd_pr__pfet_01v8[id] = 9.817192e-06\n\ninoise_total.m.xa.xm1.x = 1.4e-06\n")
    assert predict.read_printed(path, ["@m.xa.xm0.msky130_fd_pr__pfet_01v8[id]", "inoise_total.m.xa.xm1.x"]) == \
        {"@m.xa.xm0.msky130_fd_pr__pfet_01v8[id]": 9.817192e-06, "inoise_total.m.xa.xm1.x": 1.4e-06}


@pytest.mark.parametrize("text, message", [
    ("a = 1e-6\n", "lacks b"),
    ("a = 1e-6\nb = nan\n", "unparsed line"),
    ("a = 1e-6\nb 2e-6\n", "unparsed line"),
    ("a = 1e-6\nb = x\n", "unparsed line"),
    ("a = 1e-6\nError: b not found\n", "unparsed line"),
])
def test_garbled_printed_values_fail(tmp_path, text, message):
    path = tmp_path / "branches.txt"
    path.write_text(text)
    with pytest.raises(predict.PredictError, match=message):
        predict.read_printed(path, ["a", "b"])


def test_missing_printed_values_fail(tmp_path):
    with pytest.raises(predict.PredictError, match="missing"):
        predict.read_printed(tmp_path / "devices.txt", ["a"])


def test_zero_moves_the_simulated_phase_margin(rows):
    chosen = row_of(rows, "chosen").sim.pm_diff_deg
    assert row_of(rows, "rz_0").sim.pm_diff_deg < chosen < row_of(rows, "rz_2").sim.pm_diff_deg


def test_zero_of_the_wrong_sign_fails_the_check(rows, monkeypatch):
    chosen = opamp.choices(design.load())
    committed = opamp.read_sizes()
    spread = opamp.read_spread()
    gm2_tt = opamp.operating_point(chosen, committed, "tt", spread).gm["M5"]
    (case,) = [k for k in predict.cases() if k.name == "rz_0"]
    sizes = predict.case_sizes(case, committed, gm2_tt)
    op = opamp.operating_point(chosen, sizes, "tt", spread)
    sim = row_of(rows, "rz_0").sim

    def row_with(m):
        return predict.compare("rz_0", "tt", {k: getattr(m, k) for k in predict.FIGURES},
                               {k: getattr(sim, k) for k in predict.FIGURES}, op.nodes, sim.nodes)

    assert sizes.r_z_l_um is None
    assert row_with(opamp.model(chosen, sizes, op)).failed == []

    def flipped(a, b, c, d, tau_z, f_hz):
        s = 2j * math.pi * f_hz
        return a * (1 + s * tau_z) / (1 + b * s + c * s ** 2 + d * s ** 3)

    monkeypatch.setattr(opamp, "gain", flipped)
    assert "pm_diff_deg" in row_with(opamp.model(chosen, sizes, op)).failed


# OPERATING POINT OF A RUN

def op_line(idd_a, outp_v, outn_v, extra=0):
    """A wrdata line of pairs: idd, outp, outn, then extra zero pairs."""
    return " ".join(f"0 {v}" for v in [idd_a, outp_v, outn_v] + [0.0] * extra) + "\n"


@pytest.mark.parametrize("idd_a, outp_v, outn_v, good", [
    (30e-6, 0.37, 0.37, True),
    (30e-6, 0.37 + 0.049, 0.37 + 0.049, True),
    (30e-6, 0.37 + 0.051, 0.37 + 0.051, False),
    (30e-6, 0.37 - 0.051, 0.37 - 0.051, False),
    (30e-6, 0.37 + 0.3, 0.37 - 0.3, True),      # a differential swing leaves the CM at vcm
    (-4.15e-3, 0.0042, 0.0042, False),          # the false point the R_Z = 2/g_m2 run once found
    (0.0, 0.37, 0.37, False),
    (-1e-9, 0.37, 0.37, False),
])
def test_run_at_a_false_operating_point_fails(tmp_path, idd_a, outp_v, outn_v, good):
    path = tmp_path / "op.txt"
    path.write_text(op_line(idd_a, outp_v, outn_v))
    if good:
        assert predict.settled(path, 0.37, 6)[1] == idd_a
    else:
        with pytest.raises(predict.PredictError, match="false operating point"):
            predict.settled(path, 0.37, 6)


def test_missing_or_garbled_operating_point_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="missing"):
        predict.settled(tmp_path / "op.txt", 0.37, 6)
    path = tmp_path / "op.txt"
    path.write_text(op_line(30e-6, 0.37, 0.37).replace("0.37", "nan", 1))
    with pytest.raises(predict.PredictError, match="nan"):
        predict.settled(path, 0.37, 6)
    path.write_text(op_line(30e-6, 0.37, 0.37, extra=1))
    with pytest.raises(predict.PredictError, match="8 numbers, expected 6"):
        predict.settled(path, 0.37, 6)


# THE FAULT tail_mirror_2x

def doubled_tail(netlist: str) -> str:
    """M0 drawn at twice its width and fingers, as the fault plants it in the shared cell."""
    out, found = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == ["XM0"]:
            fields = dict(w.split("=", 1) for w in words[6:])
            fields["W"] = f"{2 * float(fields['W']):.2f}"
            fields["nf"] = str(2 * int(fields["nf"]))
            line = " ".join(words[:6] + [f"{k}={v}" for k, v in fields.items()])
            found += 1
        out.append(line)
    assert found == 1
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("corner", ["ff_hot_rclow"])
def test_doubled_tail_raises_the_supply_current(tmp_path, corner):
    """The doubled tail's current must flow: idd rises by about the tail current at that corner. The
    faulty op-amp's output CM leaves vcm (0.20 V against 0.375 V at ff_hot_rclow), because the CMFB
    diode cannot carry enough current to sink it, so its operating point is read as it is."""
    chosen = opamp.choices(design.load())
    sizes = opamp.read_sizes()
    spread = opamp.read_spread()
    nodes = opamp.operating_point(chosen, sizes, corner, spread).nodes
    text = schematic.fd_opamp(sizes)
    idd = {}
    for name, netlist in (("clean", text), ("fault", doubled_tail(text))):
        run_dir = tmp_path / name
        run_dir.mkdir()
        path = run_dir / "ds_fd_opamp.spice"
        path.write_text(netlist)
        common = predict.common(chosen, sizes, pdk.corner_by_name(corner), name, path, spread, nodes)
        spice.run(predict.noise_deck(common), run_dir, "noise")
        idd[name] = spice.read_table(run_dir / "op.txt", 6)[0][1] * 1e6
    tail_ua = chosen.tail_ua * spread[corner]
    assert idd["fault"] - idd["clean"] == pytest.approx(tail_ua, rel=0.1)


# C1 AND C2 AGAINST THE OPERATING POINT

CAP_TOL = 0.10
CAP_NAMES = ("cgg", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
# the kit's capacitors at the two nodes (the averaging MiM, each poly part's substrate end) and the bench's
PASSIVES = {"c_avg": "@c.xa.xcap.c1[capacitance]", "r_avg_end": "@c.xa.xrap.x0.xc0.c0[capacitance]",
            "r_z_end": "@c.xa.xrzp.x0.xc0.c0[capacitance]", "c_out": "@cop[capacitance]",
            "c_f": "@cfp[capacitance]", "c_in": "@cin[capacitance]"}


def test_c1_and_c2_against_the_operating_point(tmp_path):
    """The model's C1 and C2 at tt against what ngspice's operating point gives at o1p and outp: every
    capacitance from the node to AC ground but the Miller path to the other node, which the model holds
    in C_C. At o1p that is M5's gate less its gate-drain part, the drains of M1, M9, M15 and M17 (cdd,
    capbd and cgdo) and R_Z's substrate end. At outp it is M5's drain less its gate-drain part, M7's
    drain, the averaging MiM and its part's substrate end, C_out, and C_F in series with the opposite
    virtual ground (C_in and M2's gate). The two drains at outp are held on their own as well, since
    the load's 7 pF would hide them."""
    chosen = opamp.choices(design.load())
    sizes = opamp.read_sizes()
    spread = opamp.read_spread()
    op = opamp.operating_point(chosen, sizes, "tt", spread)
    model = opamp.model(chosen, sizes, op)
    netlist = tmp_path / "ds_fd_opamp.spice"
    netlist.write_text(schematic.fd_opamp(sizes))
    common = predict.common(chosen, sizes, pdk.corner_by_name("tt"), "chosen", netlist, spread, op.nodes)
    head, control, _ = predict.noise_deck(common).partition(".control\n")
    assert control
    devices = {name: {q: f"@{predict.instance_vector(sizes, name)}[{q}]" for q in CAP_NAMES}
               for name in ("M1", "M2", "M5", "M7", "M9", "M15", "M17")}
    vectors = [v for names in devices.values() for v in names.values()] + list(PASSIVES.values())
    spice.run(head + ".control\nop\nprint " + " ".join(vectors) + " > caps.txt\n.endc\n.end\n", tmp_path, "caps")
    found = predict.read_printed(tmp_path / "caps.txt", vectors)
    value = {name: {q: found[v] for q, v in names.items()} for name, names in devices.items()}
    passive = {k: found[v] for k, v in PASSIVES.items()}

    def drain(name):
        return value[name]["cdd"] + value[name]["capbd"] + value[name]["cgdo"]

    def gate(name):
        return sum(value[name][q] for q in ("cgg", "cgso", "cgdo", "cgbo"))

    def gate_drain(name):
        return -value[name]["cgd"] + value[name]["cgdo"]

    c1 = gate("M5") - gate_drain("M5") + sum(drain(n) for n in ("M1", "M9", "M15", "M17")) + passive["r_z_end"]
    ground = passive["c_in"] + gate("M2")
    c2 = (drain("M5") - gate_drain("M5") + drain("M7") + passive["c_avg"] + passive["r_avg_end"] + passive["c_out"]
          + passive["c_f"] * ground / (passive["c_f"] + ground))
    assert model.c1 == pytest.approx(c1, rel=CAP_TOL, abs=0)
    assert model.c2 == pytest.approx(c2, rel=CAP_TOL, abs=0)
    assert op.op["M5"].cdd_f + op.op["M7"].cdd_f == pytest.approx(drain("M5") + drain("M7"), rel=CAP_TOL, abs=0)
