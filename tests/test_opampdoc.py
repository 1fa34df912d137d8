import os
import re

import pytest

from designsizer.opamp import opampdoc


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
