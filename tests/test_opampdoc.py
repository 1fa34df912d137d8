import contextlib
import dataclasses
import io
import os
import re

import pytest

from designsizer.kit import design, pdk, publish
from designsizer.opamp import opamp, opampdoc

SECTIONS = ("## Sizes", "## VCM and headroom", "## Equation model",
            "## Poles and zeros against a fit of the simulated response", "## Prediction check", "## Noise",
            "## Linearity in the integrator", "## Integrator phase error (DR20)",
            "## The loops over the vcm band and the supply (DR25, DR26, DR27)", "## Bandwidth and its cost",
            "## Supply current (DR3)", "## Not covered yet")


@pytest.fixture(scope="module")
def document(tmp_path_factory):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        runs = opampdoc.run_all(workers=os.cpu_count())
    path = tmp_path_factory.mktemp("doc") / "opamp.md"
    assert opampdoc.write(runs, path)
    return runs, path, printed.getvalue()


def test_document_holds_every_section(document):
    _, path, _ = document
    text = path.read_text()
    found = [line for line in text.splitlines() if line.startswith("## ")]
    assert found == list(SECTIONS)
    # no figure of a table reads nan or inf
    assert not re.search(r"(\||/|\()\s*[-+]?(nan|inf)\b|\b(nan|inf)\s*(\||/|%|\))", text)


def test_document_keeps_no_timing(document):
    _, path, _ = document
    text = path.read_text()
    assert "## Budget" not in text and not re.search(r"\btook\b|\d s\b", text)


def test_document_runs_pass(document):
    runs, _, _ = document
    assert opampdoc.failures(runs) == []


def test_gbw_cost_takes_the_highest_current_corner_in_both_orders():
    c = opamp.choices(design.load())
    names = opamp.corner_names(opamp.read_spread())
    extra_ua = c.tail_ua + 2 * c.out_ua
    for highest in (names[0], names[-1]):
        # the record's reference current sits beside the ratios and is no corner
        spread = {name: 0.8 + 0.02 * i for i, name in enumerate(names)} | {highest: 1.5, "reference_ua": 3.863}
        cost = opampdoc.gbw_cost(c, spread, opampdoc.GBW_AIM_HZ / 2)
        assert cost["scale"] == 2.0
        assert cost["extra_ua"] == pytest.approx(extra_ua, rel=1e-12)
        assert cost["four_worst_ua"] == pytest.approx(opamp.AMPLIFIERS * extra_ua * 1.5, rel=1e-12)


def test_a_rerun_leaves_the_document_and_a_changed_figure_rewrites_it(document):
    runs, path, _ = document
    before = path.read_bytes()
    assert not opampdoc.write(runs, path)
    assert path.read_bytes() == before
    later = opampdoc.text(runs, opampdoc.sizing(), "2027-01-02")
    assert "`make opamp-doc`, 2027-01-02" in later and publish.undated(later) == publish.undated(before.decode())
    assert not publish.write_doc(path, later)
    hand = dataclasses.replace(runs.phase.hand, hand_deg=runs.phase.hand.hand_deg + 0.5)
    moved = dataclasses.replace(runs, phase=dataclasses.replace(runs.phase, hand=hand))
    assert opampdoc.write(moved, path)
    assert path.read_bytes() != before


def test_a_section_writer_takes_its_own_inputs(document):
    runs, _, _ = document
    z = opampdoc.sizing()
    lines = opampdoc.phase_section(z, runs.phase, "`make opamp-doc`, 2027-01-02")
    assert lines[0] == "## Integrator phase error (DR20)" and lines[-1] == ""
    assert sum(line.startswith("| ") for line in lines) == 1 + len(runs.phase.rows)   # the heading and a row a corner


def test_the_checks_report_a_line_a_corner(document):
    runs, _, printed = document
    lines = printed.splitlines()
    corners = [k.name for k in pdk.corner_list()]
    for prefix in ("linearity {} THD: THD ", "phase {}: phase error at 10 kHz ", "predict chosen {}: GBW "):
        for corner in corners:
            assert sum(line.startswith(prefix.format(corner)) and bool(re.search(r"\(\d+\.\d s\)$", line))
                       for line in lines) == 1, (prefix, corner)
    assert sum(line.startswith("cm-loop ") for line in lines) == len(runs.loops)
