import os
import re

import pytest

from designsizer.kit import design
from designsizer.opamp import opamp, opampdoc


@pytest.fixture(scope="module")
def document(tmp_path_factory):
    runs = opampdoc.run_all(workers=os.cpu_count())
    path = opampdoc.write(runs, tmp_path_factory.mktemp("doc") / "opamp.md")
    return runs, path.read_text()


def test_document_holds_every_section(document):
    _, text = document
    for heading in ("## Sizes", "## VCM and headroom", "## Equation model",
                    "## Poles and zeros against a fit of the simulated response", "## Prediction check", "## Noise",
                    "## Linearity in the integrator", "## Integrator phase error (DR20)",
                    "## The loops over the vcm band and the supply (DR25, DR26, DR27)", "## Bandwidth and its cost",
                    "## Supply current (DR3)", "## Budget"):
        assert f"\n{heading}\n" in text, heading
    # no figure of a table reads nan or inf
    assert not re.search(r"(\||/|\()\s*[-+]?(nan|inf)\b|\b(nan|inf)\s*(\||/|%|\))", text)


def test_document_runs_pass(document):
    runs, _ = document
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
