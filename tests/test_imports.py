import ast

import pytest

from designsizer import ROOT

LEVELS = {"kit": 0, "opamp": 1, "filter": 2, "layout": 3, "studies": 4}   # a block imports only those below it


def imported(path) -> set[tuple[str, str]]:
    """(subpackage, module) of every project module that the file imports, at any depth of its code."""
    package = path.parent.name
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module is None:
                found.update((package, a.name) for a in node.names)
            else:
                found.add((package, node.module.split(".")[0]))
        elif isinstance(node, ast.ImportFrom) and node.level == 2 and node.module is None:
            found.update(("designsizer", a.name) for a in node.names if a.name != "ROOT")
        elif isinstance(node, ast.ImportFrom) and node.level == 2:
            parts = node.module.split(".")
            found.update((parts[0], a.name) for a in node.names) if len(parts) == 1 else found.add((parts[0], parts[1]))
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith("designsizer."):
            parts = node.module.split(".")
            found.update((parts[1], a.name) for a in node.names) if len(parts) == 2 else found.add((parts[1], parts[2]))
    return found


def upward(root) -> list[str]:
    """Imports of a block from a block above it, or of a module that is not in a block."""
    problems = []
    for package, level in LEVELS.items():
        for path in sorted((root / "designsizer" / package).glob("*.py")):
            for target, module in sorted(imported(path)):
                if target not in LEVELS:
                    problems.append(f"{package}/{path.name} imports {target}.{module}, which is in no block")
                elif LEVELS[target] > level:
                    problems.append(f"{package}/{path.name} imports {target}.{module} from above")
    return problems


def test_blocks_import_only_below():
    assert upward(ROOT) == []


def test_every_module_lives_in_a_block():
    top = sorted(p.name for p in (ROOT / "designsizer").glob("*.py"))
    assert top == ["__init__.py", "cli.py"]
    for package in LEVELS:
        assert (ROOT / "designsizer" / package / "__init__.py").is_file()


@pytest.mark.parametrize("package, line, found", [
    ("kit", "from ..opamp import opamp", "kit/x.py imports opamp.opamp from above"),
    ("opamp", "from ..filter import legchar", "opamp/x.py imports filter.legchar from above"),
    ("filter", "    from ..layout import cells", "filter/x.py imports layout.cells from above"),
    ("opamp", "from designsizer.filter import ladder", "opamp/x.py imports filter.ladder from above"),
    ("kit", "from .. import ROOT, cli", "kit/x.py imports designsizer.cli, which is in no block"),
])
def test_an_upward_import_is_found(tmp_path, package, line, found):
    for name in LEVELS:
        (tmp_path / "designsizer" / name).mkdir(parents=True)
    (tmp_path / "designsizer" / package / "x.py").write_text(f"def f():\n{line}\n" if line.startswith(" ") else line)
    (tmp_path / "designsizer" / "opamp" / "ok.py").write_text("from ..kit import pdk\nfrom . import opamp\n")
    assert upward(tmp_path) == [found]


@pytest.mark.parametrize("module, other", [("kit/pdk", "kit/design"), ("opamp/predict", "opamp/opampdoc")])
def test_no_import_circle(module, other):
    # the other imports this module, so this one must not import it back
    def modules(name):
        return {m for _, m in imported(ROOT / "designsizer" / f"{name}.py")}
    assert module.split("/")[1] in modules(other)
    assert other.split("/")[1] not in modules(module)


def test_corner_lookup_and_hand_values_live_with_the_kit():
    from designsizer.filter import legchar, mimchar
    from designsizer.kit import pdk
    from designsizer.opamp import opamp
    assert callable(pdk.hand_poly) and not hasattr(legchar, "hand_poly")
    assert callable(pdk.hand_mim_pf) and not hasattr(mimchar, "hand_unit_pf")
    assert pdk.corner_by_name("tt").name == "tt" and not hasattr(opamp, "corner_by_name")
