import ast

import pytest

from designsizer import ROOT


def imported(module: str) -> set[str]:
    """The project's modules that designsizer/<module>.py imports at any depth of its own code."""
    tree = ast.parse((ROOT / "designsizer" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found.update(a.name for a in node.names) if node.module is None else found.add(node.module)
    return found


@pytest.mark.parametrize("module, other", [("pdk", "design"), ("predict", "opampdoc")])
def test_no_import_circle(module, other):
    # the other imports this module, so this one must not import it back
    assert module in imported(other)
    assert other not in imported(module)


def test_hand_poly_lives_with_the_kit():
    from designsizer import legchar, pdk
    assert callable(pdk.hand_poly) and not hasattr(legchar, "hand_poly")
