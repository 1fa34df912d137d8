from __future__ import annotations

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

SEED = 1  # the fixed seed of every run
# The kit's own spinit sets hsa. Without it ngspice bins a multi-finger device by its total width
# and evaluates it at its finger width, which stops some sizes and silently changes others.
SPICEINIT = ("set ngbehavior=hsa", "set num_threads=1", f"set rndseed={SEED}")
# ngspice exits 0 after most control-section errors, so its output is read for them. A print of a
# missing vector leaves only a checkvalid warning, and a failed meas leaves a "failed!" line.
ERROR = re.compile(r"^\s*(Error|ERROR|.*fatal error|.*could not find a valid modelname|.*singular matrix"
                   r"|Warning from checkvalid: vector .* is not available|\.?meas\w*\s.*\bfailed!).*", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def fill(template: str, fields: dict[str, object], error: type[Exception] = SpiceError) -> str:
    """Replaces each @name@ of a bench template; a mark left over or a field unused raises error."""
    text = template
    for key, value in fields.items():
        mark = f"@{key}@"
        if mark not in text:
            raise error(f"bench template has no {mark}")
        text = text.replace(mark, str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise error(f"bench template marks {sorted(set(left))} are not filled")
    return text


def run(deck: str, run_dir: Path, name: str = "deck", timeout_s: int = 1800) -> str:
    """Writes deck to run_dir/name.sp, runs ngspice -b there and returns its output. A failed run
    keeps its deck and output (name.out) in run_dir. The time-out is a guard against a hung process,
    never a simulation limit: it fails the run."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    (run_dir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(run_dir))
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, env=env, capture_output=True,
                              text=True, timeout=timeout_s, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice run {path} timed out after {timeout_s} s") from None
    out = proc.stdout + proc.stderr
    (run_dir / f"{name}.out").write_text(out)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} on {path} (see {name}.out)")
    m = ERROR.search(out)
    if m:
        raise SpiceError(f"ngspice printed an error on {path}: {m.group(0).strip()}")
    return out


def run_many(jobs: list[tuple[str, Path, str]], workers: int | None = None,
             finished: Callable[[int, float, float], None] | None = None) -> list[str]:
    """Runs (deck, run_dir, name) jobs, one folder each, on up to `workers` processes at once.
    finished(index, start, end) is called from the run's thread as each run ends without error
    (time.monotonic seconds)."""
    dirs = [Path(d).resolve() for _, d, _ in jobs]
    if len(set(dirs)) != len(dirs):
        raise SpiceError("two runs share a run folder")
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))

    def one(index: int, job: tuple[str, Path, str]) -> str:
        start = time.monotonic()
        out = run(*job)
        if finished is not None:
            finished(index, start, time.monotonic())
        return out

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(jobs)), jobs))


def read_table(path: Path, columns: int) -> list[list[float]]:
    """Reads an ngspice wrdata file of `columns` numbers a line; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"result file {path} is missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise SpiceError(f"{path}:{n}: unparsed line {line!r}") from None
        if len(values) != columns:
            raise SpiceError(f"{path}:{n}: {len(values)} numbers, expected {columns}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"result file {path} is empty")
    return rows
