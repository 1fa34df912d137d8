import hashlib
import importlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from designsizer import cli, ROOT

COPIED = ("designsizer", "designs", "signoff", "benches", "cells", "layout", "tests/cases", "Makefile")
PLAIN_PATH = "/usr/bin:/bin"   # no ngspice, magic or klayout
FIRST_TABLE = "pfet_01v8__w10__tt.tsv.xz"   # the first table that step 2 reads
NGSPICE_FOLDER = str(Path(shutil.which("ngspice") or "/nonexistent/ngspice").parent)
MAGIC_FOLDER = str(Path(shutil.which("magic") or "/nonexistent/magic").parent)


# A COPY OF THE PROJECT

@pytest.fixture
def tree(tmp_path):
    """The inputs of the quick sub-commands, copied; the tables are links to the committed ones."""
    root = tmp_path / "project"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, root / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, root / name)
    (root / "tables").mkdir()
    for table in (ROOT / "tables").iterdir():
        if table.suffix == ".xz":
            (root / "tables" / table.name).symlink_to(table)
        else:
            shutil.copy2(table, root / "tables" / table.name)
    return root


def environment(root: Path, **changes) -> dict:
    env = dict(os.environ, PATH=PLAIN_PATH, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1")
    env.update(changes)
    return env


def run(root: Path, *args, env: dict | None = None, command: list | None = None):
    command = command or [sys.executable, "-m", "designsizer.cli"]
    return subprocess.run(command + list(args), cwd=root, env=env or environment(root), capture_output=True,
                          text=True, timeout=120, stdin=subprocess.DEVNULL)


def refused(result, command: str, *causes: str) -> str:
    """Exit 2 and exactly one line on stderr, which names the sub-command and each cause."""
    lines = result.stderr.splitlines()
    assert result.returncode == 2, (result.returncode, result.stdout[-2000:], result.stderr[-2000:])
    assert "Traceback" not in result.stderr + result.stdout
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"designsizer {command}: "), lines[0]
    for cause in causes:
        assert cause in lines[0], lines[0]
    return lines[0]


def edit_section(path: Path, section: str, change) -> None:
    """Applies change to the lines of one [section] of a TOML file, header included."""
    lines = path.read_text().splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.startswith(f"[{section}]"))
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    path.write_text("".join(lines[:start] + change(lines[start:end]) + lines[end:]))


def set_key(key: str, text: str):
    def change(lines):
        found = [i for i, line in enumerate(lines) if re.match(rf"{key}\s*=", line)]
        assert len(found) == 1, lines
        lines[found[0]] = f"{key} = {text}\n"
        return lines
    return change


def design_file(root: Path) -> Path:
    return root / "designs" / "filter" / "design.toml"


# GARBLED NUMBER

def test_number_that_toml_rejects_refuses_size(tree):
    edit_section(design_file(tree), "opamp.load", set_key("gm_id", "1x5"))
    refused(run(tree, "size"), "size", "design.toml", "garbled")


def test_number_given_as_text_refuses_size(tree):
    edit_section(design_file(tree), "opamp.load", set_key("gm_id", '"x"'))
    refused(run(tree, "size"), "size", "gm_id", "'x'")


def test_number_just_past_its_limit_refuses_size(tree):
    edit_section(design_file(tree), "opamp.load", set_key("gm_id", "30.001"))
    refused(run(tree, "size"), "size", "gm_id", "30.001")


# MISSING SECTION

def test_missing_section_refuses_size(tree):
    edit_section(design_file(tree), "opamp.load", lambda lines: [])
    refused(run(tree, "size"), "size", "opamp.load")


# Their own mains print an error of the run as a failed check, which would be exit 1.
@pytest.mark.parametrize("command", ["predict", "phase", "cm-loop", "linearity", "opamp-doc"])
def test_missing_section_refuses_every_opamp_check(tree, command):
    edit_section(design_file(tree), "opamp.load", lambda lines: [])
    result = run(tree, command)
    refused(result, command, "opamp.load")
    assert "failed" not in result.stdout


@pytest.mark.parametrize("command", ["characterise", "mim"])
def test_garbled_design_refuses_the_extracted_checks(tree, command):
    edit_section(design_file(tree), "leg", set_key("k", "2x"))
    result = run(tree, command)
    refused(result, command, "design.toml")
    assert "FAIL" not in result.stdout


def test_garbled_synthesis_field_refuses_step_3(tree):
    edit_section(design_file(tree), "synthesis", set_key("ripple_db", '"1 dB"'))
    result = run(tree, "synthesis")
    refused(result, "synthesis", "ripple_db", "'1 dB'")


@pytest.mark.parametrize("command", ["filter-bench", "filter-noise"])
def test_missing_filter_record_refuses_the_filter_checks(tree, command):
    (tree / "designs" / "filter" / "filter.toml").unlink()
    result = run(tree, command)
    refused(result, command, "filter.toml")
    assert "failed" not in result.stdout


# STALE RECORDS

@pytest.mark.parametrize("command", ["filter-bench", "filter-noise"])
def test_edited_sizes_refuse_the_filter_record(tree, command):
    path = tree / "designs" / "filter" / "sizes.toml"
    path.write_text(re.sub(r"^vcm_v = .*$", "vcm_v = 0.400", path.read_text(), count=1, flags=re.M))
    result = run(tree, command)
    refused(result, command,
            "designs/filter/filter.toml was made from another designs/filter/sizes.toml: run make size")
    assert "failed" not in result.stdout


def test_edited_design_refuses_a_check_of_the_sizes(tree):
    edit_section(design_file(tree), "filter", lambda lines: lines + ["\n"])
    refused(run(tree, "predict"), "predict",
            "designs/filter/sizes.toml was made from another designs/filter/design.toml: run make size")


def test_edited_bias_bench_refuses_size(tree):
    (tree / "benches" / "bias_spread.spice").write_text((tree / "benches" / "bias_spread.spice").read_text() + "\n")
    refused(run(tree, "size"), "size",
            "designs/filter/bias_spread.toml was made from another benches/bias_spread.spice: run make bias-spread")


# KIT

def test_empty_kit_folder_refuses_size(tree, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    refused(run(tree, "size", env=environment(tree, PDK_ROOT=str(empty))), "size", str(empty))


def test_empty_kit_folder_refuses_tables_and_keeps_them(tree, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    before = sorted(p.name for p in (tree / "tables").iterdir())
    result = run(tree, "tables", env=environment(tree, PDK_ROOT=str(empty), PATH=f"{NGSPICE_FOLDER}:{PLAIN_PATH}"))
    refused(result, "tables", str(empty))
    assert sorted(p.name for p in (tree / "tables").iterdir()) == before


def test_missing_ngspice_refuses_tables_and_keeps_them(tree):
    before = sorted(p.name for p in (tree / "tables").iterdir())
    refused(run(tree, "tables"), "tables", "ngspice")
    assert sorted(p.name for p in (tree / "tables").iterdir()) == before


def test_missing_ngspice_refuses_bias_spread(tree):
    refused(run(tree, "bias-spread"), "bias-spread", "ngspice")


def test_unset_kit_refuses_bias_spread(tree):
    env = environment(tree)
    env.pop("PDK_ROOT", None)
    refused(run(tree, "bias-spread", env=env), "bias-spread", "PDK_ROOT")


# TRUNCATED TABLE

def rehash(path: Path, change) -> None:
    """Applies change to a file's text, and gives every record of the tree made from it the new sha256."""
    old = hashlib.sha256(path.read_bytes()).hexdigest()
    path.write_text(change(path.read_text()))
    new = hashlib.sha256(path.read_bytes()).hexdigest()
    for record in ("sizes.toml", "filter.toml"):
        record = path.parents[1] / "designs" / "filter" / record
        record.write_text(record.read_text().replace(old, new))


def truncate(root: Path, name: str, record: bool) -> Path:
    """Cuts a table to half its length; with record, the sweep record takes the cut file's hash, and the
    records made from the sweep record take its own."""
    path = root / "tables" / name
    data = path.read_bytes()
    path.unlink()
    path.write_bytes(data[:len(data) // 2])
    if record:
        old, new = hashlib.sha256(data).hexdigest(), hashlib.sha256(path.read_bytes()).hexdigest()
        assert old in (root / "tables" / "sweep.toml").read_text()
        rehash(root / "tables" / "sweep.toml", lambda text: text.replace(old, new))
    return path


def test_truncated_table_refuses_predict(tree):
    truncate(tree, FIRST_TABLE, record=False)
    refused(run(tree, "predict"), "predict", FIRST_TABLE)


def test_truncated_table_with_its_hash_recorded_refuses_predict(tree):
    truncate(tree, FIRST_TABLE, record=True)
    refused(run(tree, "predict"), "predict", FIRST_TABLE, "garbled")


# gmid.size once took a table that could not be loaded for a width that does not fit, and step 2 drew M3
# at 26 x 4 um in place of 10 x 10 um.
def test_truncated_table_stops_sizing(tree):
    from designsizer.kit import gmid
    device, args = "sky130_fd_pr__pfet_01v8", ("tt", 2.0, 16.0, 10e-6, 0.3)
    assert gmid.size(device, *args, folder=tree / "tables").finger_w_um == 10.0
    truncate(tree, FIRST_TABLE, record=True)
    with pytest.raises(gmid.GmidError, match=FIRST_TABLE):
        gmid.size(device, *args, folder=tree / "tables")


# UNWRITABLE BUILD FOLDER

def unwritable_folder(tmp_path: Path) -> Path:
    """A read-only folder. Root ignores file modes, so under root the folder is placed under a
    regular file instead, which no user can create."""
    if os.geteuid() == 0:
        blocker = tmp_path / "blocker"
        blocker.write_text("a regular file\n")
        return blocker / "cells"
    folder = tmp_path / "cells"
    folder.mkdir()
    folder.chmod(0o555)
    return folder


def test_unwritable_out_folder_refuses_netlists(tree, tmp_path):
    out = unwritable_folder(tmp_path)
    refused(run(tree, "netlists", "--out", str(out)), "netlists", str(out))


def test_netlists_write_into_a_writable_folder(tree, tmp_path):
    result = run(tree, "netlists", "--out", str(tmp_path / "cells"))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in (tmp_path / "cells").iterdir()) == sorted(
        p.name for p in (tree / "cells").glob("*.spice"))


# UNWRITABLE OUTPUT FILE

def folder_in_place_of(path: Path) -> Path:
    """A folder where a file is to be written, which no user (root included) can overwrite."""
    path.mkdir(parents=True)
    return path


def unwritable_in_place(folder: Path) -> Path:
    """The folder itself made unwritable: read-only, or under root a regular file in its place."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    if os.geteuid() == 0:
        folder.write_text("a regular file\n")
    else:
        folder.mkdir()
        folder.chmod(0o555)
    return folder


BLOCKERS = {"file": lambda path: folder_in_place_of(path), "folder": lambda path: unwritable_in_place(path.parent)}

# The targets that write a file below a folder of their own, with that file (relative to the copy).
# The layout writes its first and its last cell into build/gds.
WRITERS = [
    ("layout", [], "build/gds/ds_rmos_leg.gds"),
    ("layout", [], "build/gds/ds_mim_array.gds"),
    ("netlists", ["--out", "{tree}/out"], "out/ds_mim_unit.spice"),
    ("views", ["--out", "{tree}/out"], "out/ds_mim_array.png"),
]


@pytest.mark.parametrize("blocker", sorted(BLOCKERS))
@pytest.mark.parametrize("command,options,written", WRITERS)
def test_unwritable_output_refuses_its_target(tree, command, options, written, blocker):
    if command == "views":
        shutil.copytree(ROOT / "build" / "gds", tree / "build" / "gds")
    blocked = BLOCKERS[blocker](tree / written)
    env = environment(tree, PATH=f"{MAGIC_FOLDER}:{PLAIN_PATH}")
    options = [option.format(tree=tree) for option in options]
    refused(run(tree, command, *options, env=env), command, str(blocked))


# The sweeps run on two ngspice processes in a folder of the test's own; the run takes its run folder
# from the module's default argument, so the sweep function is wrapped.
@pytest.mark.parametrize("blocked", ["rmos_leg.md", "rmos_leg_r_vctrl.png", "folder"])
def test_unwritable_docs_refuse_characterise(monkeypatch, capsys, tmp_path, blocked):
    from designsizer.filter import legchar
    from designsizer.kit import spice
    run_many, characterise = spice.run_many, legchar.characterise
    monkeypatch.setattr(spice, "run_many", lambda jobs, workers=None, finished=None: run_many(jobs, 2, finished))
    monkeypatch.setattr(legchar, "characterise",
                        lambda corners, netlist, s, run_root: characterise(corners, netlist, s, tmp_path / "run"))
    docs = tmp_path / "docs"
    path = unwritable_in_place(docs) if blocked == "folder" else folder_in_place_of(docs / blocked)
    netlist = ROOT / "build" / "extracted" / "ds_rmos_leg.spice"
    assert cli.main(["characterise", "--netlist", str(netlist), "--docs", str(docs)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("designsizer characterise: ") and str(path) in err, err


# MISSING TOOL OR PACKAGE

def test_missing_magic_refuses_layout(tree):
    refused(run(tree, "layout"), "layout", "magic")


def test_missing_klayout_package_refuses_layout(tree, tmp_path):
    fake = tmp_path / "fake" / "klayout"
    fake.mkdir(parents=True)
    (fake / "__init__.py").write_text("")
    env = environment(tree, PYTHONPATH=f"{tree}:{fake.parent}")
    refused(run(tree, "layout", env=env), "layout", "klayout")


# ENTRY POINT AND MAKE

def test_entry_point_refuses_a_garbled_design(tree):
    entry = shutil.which("designsizer")
    assert entry, "the designsizer entry point is not on PATH (pip install -e .)"
    edit_section(design_file(tree), "opamp.load", set_key("gm_id", "1x5"))
    env = environment(tree, PATH=f"{Path(entry).parent}:{PLAIN_PATH}")
    refused(run(tree, "size", env=env, command=[entry]), "size", str(design_file(tree)))


def test_make_target_shows_the_one_line(tree):
    edit_section(design_file(tree), "opamp.load", set_key("gm_id", "1x5"))
    result = subprocess.run(["make", "size", f"PYTHON={sys.executable}"], cwd=tree, env=environment(tree),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    ours = [line for line in result.stderr.splitlines() if not line.startswith("make")]
    assert len(ours) == 1 and ours[0].startswith("designsizer size: ") and str(design_file(tree)) in ours[0], \
        result.stderr


# IN-PROCESS CASES

def test_check_that_ran_and_failed_stays_exit_1(monkeypatch):
    from designsizer.opamp import predict
    monkeypatch.setattr(predict, "main", lambda: 1)
    assert cli.main(["predict"]) == 1


def test_error_of_a_check_run_refuses_past_its_handler(monkeypatch, capsys):
    from designsizer.opamp import predict

    def broken(*args, **kwargs):
        raise predict.PredictError("result file build/predict/x.txt: unparsed line 'nan?'")

    monkeypatch.setattr(predict, "run", broken)
    assert cli.main(["predict"]) == 2
    out, err = capsys.readouterr()
    assert "prediction check failed" not in out
    assert err == "designsizer predict: result file build/predict/x.txt: unparsed line 'nan?'\n"
    assert predict.run is broken


@pytest.mark.parametrize("error", [KeyError("vdd"), ZeroDivisionError("float division by zero"),
                                   ModuleNotFoundError("No module named 'nopackage'", name="nopackage")])
def test_real_bug_still_raises(monkeypatch, error):
    from designsizer.opamp import opamp

    def broken():
        raise error

    monkeypatch.setattr(opamp, "main", broken)
    with pytest.raises(type(error)):
        cli.main(["size"])


def own_errors() -> list[type]:
    found = []
    for path in sorted((ROOT / "designsizer").rglob("*.py")):
        names = re.findall(r"^class (\w+Error)\(", path.read_text(), re.M)
        if names:
            module = importlib.import_module(".".join(path.relative_to(ROOT).with_suffix("").parts))
            found += [getattr(module, name) for name in names]
    return found


def test_every_module_error_refuses():
    errors = own_errors()
    assert len(errors) >= 15
    for error in errors:
        assert cli.stops_run(error("x")), error


@pytest.mark.parametrize("error,expected", [
    (FileNotFoundError(2, "No such file or directory", "magic"), True),
    (PermissionError(13, "Permission denied", "build/cells/a.spice"), True),
    (ModuleNotFoundError("No module named 'klayout'", name="klayout"), True),
    (ModuleNotFoundError("No module named 'klayout.db'", name="klayout.db"), True),
    (ModuleNotFoundError("No module named 'numpyx'", name="numpyx"), False),
    (ValueError("x"), False), (RuntimeError("x"), False),
])
def test_which_errors_refuse(error, expected):
    assert cli.stops_run(error) is expected


def test_description_is_one_line():
    from designsizer.kit import spice
    assert cli.describe(spice.SpiceError("ngspice printed an error:\n  Error: no such vector\n")) == \
        "ngspice printed an error: Error: no such vector"
    assert cli.describe(NotADirectoryError(20, "Not a directory", "out/cells")) == "out/cells: Not a directory"
    assert cli.describe(FileNotFoundError("layout build/gds/x.gds is missing (make layout)")) == \
        "layout build/gds/x.gds is missing (make layout)"


def test_sweep_inputs_of_the_committed_project_pass():
    cli.check_sweep_inputs()


def test_filter_bench_write_goes_through_the_command_line(monkeypatch, capsys, tmp_path):
    from designsizer.filter import filterbench
    out = tmp_path / "bench.spice"
    monkeypatch.setattr(filterbench, "write_bench", lambda: out.write_text(filterbench.bench_text()) and filterbench.BENCH)
    assert cli.main(["filter-bench", "--write"]) == 0
    assert out.read_text() == filterbench.bench_text()
    assert "wrote benches/filter_ideal_opamp.spice" in capsys.readouterr().out
