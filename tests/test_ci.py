import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from designsizer import ROOT

TEST_COMMAND = "bash .ci/setup && make test"
MAIN_JOB = "# The main job"
PAST_MARK = "ci: past the test step"
FAKES = ("make", "apt-get", "python3")
TOOLS = ("magic", "netgen", "klayout", "ngspice", "signoff")

# the shape of pip's refusal under PEP 668, in ASCII
PEP_668 = """error: externally-managed-environment

x This environment is externally managed
-> To install Python packages system-wide, try apt install
   python3-xyz, where xyz is the package you are trying to
   install.

hint: See PEP 668 for the detailed specification.
"""


# .CI/RUN UP TO ITS MAIN JOB

def ci_test_step() -> str:
    """.ci/run's own lines up to its main job, then a line that shows that the script went on."""
    lines = (ROOT / ".ci" / "run").read_text().splitlines(keepends=True)
    ends = [i for i, line in enumerate(lines) if line.startswith(MAIN_JOB)]
    assert len(ends) == 1, f".ci/run has no single '{MAIN_JOB}' label after its test step"
    step = "".join(lines[:ends[0]])
    assert TEST_COMMAND in step, f".ci/run runs no '{TEST_COMMAND}' before its main job"
    assert "make clean" not in step
    return step + f'echo "{PAST_MARK}"\n'


def executable(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(0o755)
    return path


def fake(name: str, record: Path) -> str:
    """Records its call; FAKE_<NAME>_OUTPUT goes to stderr and FAKE_<NAME>_STATUS is its exit."""
    key = "FAKE_" + name.upper().replace("-", "_")
    return (f'#!/usr/bin/env bash\necho "{name} $*" >> "{record}"\n'
            f'printf "%s" "${{{key}_OUTPUT:-}}" >&2\nexit "${{{key}_STATUS:-0}}"\n')


@pytest.fixture
def tree(tmp_path):
    """The set-up files copied, with fake make, apt-get and python3 first on PATH."""
    root = tmp_path / "project"
    shutil.copytree(ROOT / ".ci", root / ".ci")
    shutil.copy2(ROOT / "pyproject.toml", root / "pyproject.toml")
    for name in FAKES:
        executable(tmp_path / "fakes" / name, fake(name, tmp_path / "calls"))
    (tmp_path / "home").mkdir()
    return root


def environment(root: Path, **changes) -> dict:
    env = dict(os.environ, PATH=f"{root.parent / 'fakes'}:{os.environ['PATH']}",
               HOME=str(root.parent / "home"), PDK_ROOT=str(root.parent / "pdk"))
    env.update(changes)
    return env


def calls(root: Path) -> list[str]:
    record = root.parent / "calls"
    return record.read_text().splitlines() if record.exists() else []


def run(root: Path, script: Path, **changes):
    return subprocess.run(["bash", str(script)], cwd=root.parent, env=environment(root, **changes),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def run_step(root: Path, step: str | None = None, **changes):
    """The test step in place of the copy's .ci/run, so that it finds the copy's .ci/setup."""
    return run(root, executable(root / ".ci" / "run", step or ci_test_step()), **changes)


def set_up_exits(root: Path, status: int):
    executable(root / ".ci" / "setup", f'#!/usr/bin/env bash\necho "setup" >> "{root.parent / "calls"}"\nexit {status}\n')


# THE TEST STEP

def test_failed_set_up_ends_ci(tree):
    set_up_exits(tree, 1)
    result = run_step(tree)
    assert result.returncode != 0, result.stdout + result.stderr
    assert PAST_MARK not in result.stdout
    assert calls(tree) == ["setup"]


def test_set_up_refused_by_pip_ends_ci(tree):
    result = run_step(tree, FAKE_PYTHON3_STATUS="1", FAKE_PYTHON3_OUTPUT=PEP_668)
    assert result.returncode != 0, result.stdout + result.stderr
    assert PAST_MARK not in result.stdout
    assert "python3 -m pip install -q -e .[test]" in calls(tree)
    assert not [call for call in calls(tree) if call.startswith("make")]
    assert "externally-managed-environment" in result.stderr


def test_passed_set_up_and_tests_pass_ci(tree):
    set_up_exits(tree, 0)
    result = run_step(tree)
    assert result.returncode == 0, result.stdout + result.stderr
    assert PAST_MARK in result.stdout
    assert calls(tree) == ["setup", "make test"]


def test_failed_tests_end_ci(tree):
    set_up_exits(tree, 0)
    result = run_step(tree, FAKE_MAKE_STATUS="1")
    assert result.returncode != 0, result.stdout + result.stderr
    assert PAST_MARK not in result.stdout
    assert calls(tree) == ["setup", "make test"]


def test_bare_and_list_goes_on_past_a_failed_set_up(tree):
    """The defect itself, so that the cases above are known to tell the two forms apart."""
    set_up_exits(tree, 1)
    step = ci_test_step().replace(f"bash -c '{TEST_COMMAND}'", TEST_COMMAND)
    assert f"bash -c '{TEST_COMMAND}'" not in step
    result = run_step(tree, step)
    assert result.returncode == 0
    assert PAST_MARK in result.stdout
    assert calls(tree) == ["setup"]


# .CI/SETUP

def test_set_up_installs_the_test_group(tree):
    for tool in TOOLS:
        executable(tree.parent / "fakes" / tool, "#!/usr/bin/env bash\nexit 0\n")
    kit = tree.parent / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    kit.parent.mkdir(parents=True)
    kit.write_text("* sky130\n")
    result = run(tree, tree / ".ci" / "setup")
    assert result.returncode == 0, result.stderr
    assert calls(tree) == ["apt-get update -q", "apt-get install -y -q make rsync",
                           "python3 -m pip install -q -e .[test]"]


def test_pip_refused_is_one_line(tree):
    result = run(tree, tree / ".ci" / "setup", FAKE_PYTHON3_STATUS="1", FAKE_PYTHON3_OUTPUT=PEP_668)
    lines = result.stderr.splitlines()
    assert result.returncode == 1
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("setup: ") and "externally-managed-environment" in lines[0]


def test_other_pip_failure_is_one_line(tree):
    output = "ERROR: No matching distribution found for pytest\nhint: none\n"
    result = run(tree, tree / ".ci" / "setup", FAKE_PYTHON3_STATUS="1", FAKE_PYTHON3_OUTPUT=output)
    lines = result.stderr.splitlines()
    assert result.returncode == 1
    assert lines == ["setup: pip install -e .[test] failed with exit 1: ERROR: No matching distribution found for pytest"]


def test_pip_failure_without_output_is_one_line(tree):
    result = run(tree, tree / ".ci" / "setup", FAKE_PYTHON3_STATUS="1")
    assert result.returncode == 1
    assert result.stderr.splitlines() == ["setup: pip install -e .[test] failed with exit 1"]


def test_pytest_is_a_test_dependency_only():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert not [name for name in project["dependencies"] if name.startswith("pytest")]
    assert project["optional-dependencies"]["test"] == ["pytest"]
