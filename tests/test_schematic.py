"""Tests of designsizer/schematic.py: the cells' schematics follow design.toml and stay committed."""

import copy

from designsizer import ROOT
from designsizer.kit import design
from designsizer.opamp import schematic as opamp_schematic
from designsizer.filter import schematic

DATA = design.load()


def test_committed_cells_equal_the_generated_ones(tmp_path):
    for path in schematic.write_all(tmp_path, DATA):
        assert (ROOT / "cells" / path.name).read_text() == path.read_text(), path.name


def test_leg_chain_follows_k():
    leg = copy.deepcopy(DATA["leg"])
    for k in (1, 2, 3):
        leg["k"] = k
        text = schematic.rmos_leg(leg)
        mos = [line for line in text.splitlines() if line.startswith("XM")]
        assert len(mos) == k
        assert mos[0].split()[1] == "n1" and mos[-1].split()[3] == "b"
        assert all(line.split()[2] == "vctrl" and line.split()[4] == "vss" for line in mos)
        assert f"L={leg['mos_l_um']:g}" in mos[0]
    assert "XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=27 " in text


def test_array_counts_active_and_dummy_units():
    def count(text, prefix, nets):
        return sum(1 for line in text.splitlines() if line.startswith(prefix) and line.split()[1:3] == nets)
    text = schematic.mim_array(DATA["mim"], {"cols": 2, "rows": 2, "dummy_rings": 1})
    assert count(text, "XC", ["top", "bot"]) == 4 and count(text, "XD", ["vss", "vss"]) == 12
    text = schematic.mim_array(DATA["mim"], {"cols": 2, "rows": 1, "dummy_rings": 0})
    assert count(text, "XC", ["top", "bot"]) == 2 and count(text, "XD", ["vss", "vss"]) == 0


def test_opamp_senses_a_linear_average():
    from designsizer.opamp import opamp
    sizes = opamp.read_sizes()
    lines = opamp_schematic.fd_opamp(sizes).splitlines()
    words = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    # no sense gate sees an output; each output reaches cms through a poly part with a MiM across it
    assert words["XM22"][2] == words["XM23"][2] == "cms"
    assert words["XRAp"][1:4] == ["outp", "cms", "vss"] and words["XRAn"][1:4] == ["outn", "cms", "vss"]
    assert words["XCAp"][1:3] == ["cms", "outp"] and words["XCAn"][1:3] == ["cms", "outn"]
    assert f"L={sizes.r_avg_l_um:g}" in words["XRAp"] and f"W={sizes.c_avg_w_um:g}" in words["XCAn"]
    gates = [w[2] for name, w in words.items() if name.startswith("XM")]
    assert "outp" not in gates and "outn" not in gates
