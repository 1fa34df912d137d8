import re
import subprocess

import pytest

from designsizer import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
HUNK = re.compile(r"^@@ -(\d+)(,\d+)? \+(\d+)(,\d+)? @@", re.M)
NAMED = re.compile(r"^(?:---|\+\+\+) (\S+)", re.M)


def patch_problems(patch, root=ROOT) -> list[str]:
    """What keeps a fault patch from applying to the tree at root exactly as written."""
    text = patch.read_text()
    problems = []
    first = text.splitlines()[0] if text.strip() else ""
    if "deliberate test bug" not in first.lower():
        problems.append(f"{patch.name}: the first line does not say it is a deliberate test bug")

    names = sorted({name.split("/", 1)[1] if name[:2] in ("a/", "b/") else name for name in NAMED.findall(text)})
    if not names:
        problems.append(f"{patch.name}: names no file")
    problems += [f"{patch.name}: {name} does not exist" for name in names if not (root / name).is_file()]

    result = subprocess.run(["git", "apply", "--check", "-v", str(patch)], cwd=root, capture_output=True, text=True,
                            timeout=60)
    output = " ".join((result.stdout + result.stderr).split())
    if result.returncode != 0:
        problems.append(f"{patch.name}: git apply exited {result.returncode}: {output}")
    elif re.search(r"offset|fuzz", output, re.I):
        problems.append(f"{patch.name}: applies only with {output}")
    return problems


def shifted(patch, lines: int, folder):
    def move(m):
        return f"@@ -{int(m.group(1)) + lines}{m.group(2) or ''} +{int(m.group(3)) + lines}{m.group(4) or ''} @@"
    copy = folder / patch.name
    copy.write_text(HUNK.sub(move, patch.read_text()))
    return copy


def test_faults_folder_holds_patches():
    assert PATCHES, "tests/faults holds no patch"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_exactly(patch):
    assert patch_problems(patch) == []


@pytest.mark.parametrize("lines", [18, -18])
@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_hunk_moved_18_lines_fails(patch, lines, tmp_path):
    problems = patch_problems(shifted(patch, lines, tmp_path))
    assert len(problems) == 1 and f"offset {-lines} lines" in problems[0], problems


def test_patch_without_its_warning_fails(tmp_path):
    copy = tmp_path / PATCHES[0].name
    copy.write_text(re.sub(r"(?i)deliberate test bug", "A change", PATCHES[0].read_text()))
    problems = patch_problems(copy)
    assert len(problems) == 1 and "deliberate test bug" in problems[0], problems


def test_patch_of_a_missing_file_fails(tmp_path):
    text = PATCHES[0].read_text()
    name = NAMED.search(text).group(1).split("/", 1)[1]
    copy = tmp_path / PATCHES[0].name
    copy.write_text(text.replace(name, "designsizer/nofile.py"))
    problems = patch_problems(copy)
    assert any("designsizer/nofile.py does not exist" in p for p in problems), problems
    assert any("git apply exited" in p for p in problems), problems


def test_patch_whose_context_differs_fails(tmp_path):
    text = PATCHES[0].read_text()
    context = next(line for line in text.splitlines() if line.startswith(" ") and line.strip())
    copy = tmp_path / PATCHES[0].name
    copy.write_text(text.replace(context + "\n", context + "  # not in the tree\n", 1))
    problems = patch_problems(copy)
    assert len(problems) == 1 and "git apply exited" in problems[0], problems


def test_empty_patch_fails(tmp_path):
    copy = tmp_path / "empty.patch"
    copy.write_text("")
    problems = patch_problems(copy)
    assert any("deliberate test bug" in p for p in problems) and any("names no file" in p for p in problems)
