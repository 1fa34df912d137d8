from __future__ import annotations

import hashlib
import os
import re
from functools import lru_cache
from pathlib import Path

from .. import ROOT
from . import pdk

SHA256 = re.compile(r"[0-9a-f]{64}")
CORNERS = "corners"            # not a file: the project's corners as pdk.all_corners reads them


def write(path: Path, content: str | bytes) -> Path:
    """Writes a generated record through a temporary file in its own folder, renamed over the old one,
    so that an interrupt leaves either the old record or the new one, never a part of either."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "wb") as fh:
            fh.write(content.encode() if isinstance(content, str) else content)
            fh.flush()
            os.fsync(fh.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


# INPUTS

def name(path: Path) -> str:
    """A file of the repository as a record names it."""
    return Path(path).relative_to(ROOT).as_posix()


def shown(path: Path) -> str:
    """A record's path in a message: inside the repository as a record names it, elsewhere whole."""
    path = Path(path)
    return name(path.resolve()) if path.resolve().is_relative_to(ROOT) else str(path)


@lru_cache(maxsize=64)
def _sha256(path: str, mtime_ns: int, size: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def sha256(path: Path) -> str:
    stat = Path(path).stat()
    return _sha256(str(Path(path).resolve()), stat.st_mtime_ns, stat.st_size)


def corners_sha256() -> str:
    """The corners, not the sign-off configuration that holds them, so that a new cell or fault in
    signoff/filter.toml leaves the records alone."""
    text = "".join(f"{c.name} {c.process} {c.vdd!r} {c.temp!r} {c.res} {c.cap} {locked}\n"
                   for c, locked in pdk.all_corners())
    return hashlib.sha256(text.encode()).hexdigest()


def digest(item: str) -> str:
    return corners_sha256() if item == CORNERS else sha256(ROOT / item)


def inputs_lines(inputs: tuple[str, ...]) -> list[str]:
    """The [inputs] table of a record: each file it was made from, and its corners, with their sha256."""
    return ["[inputs]  # the sha256 of each file this record was made from, and of its corners"] + [
        f'"{item}" = "{digest(item)}"' for item in inputs]


def check_inputs(data: dict, path: Path, inputs: tuple[str, ...], target: str, error: type[Exception]) -> None:
    """Refuses a record whose [inputs] table is missing or garbled, names other files than `inputs`,
    or gives a sha256 that is not that of the file as it is now."""
    where = shown(path)
    table = data.get("inputs")
    if not isinstance(table, dict):
        raise error(f"{where} lacks its [inputs] table: run make {target}")
    if sorted(table) != sorted(inputs):
        raise error(f"{where} names the inputs {', '.join(sorted(table)) or 'none'}, not "
                    f"{', '.join(sorted(inputs))}: run make {target}")
    for item in inputs:
        recorded = table[item]
        if not isinstance(recorded, str) or not SHA256.fullmatch(recorded):
            raise error(f"{where}: the sha256 of {item} is garbled ({recorded!r}): run make {target}")
        if item == CORNERS:
            try:
                now = corners_sha256()
            except pdk.PdkError as err:
                raise error(f"{where}: {err}") from None
            if now != recorded:
                raise error(f"{where} was made at other corners: run make {target}")
            continue
        if not (ROOT / item).is_file():
            raise error(f"{where} was made from {item}, which is missing")
        if sha256(ROOT / item) != recorded:
            raise error(f"{where} was made from another {item}: run make {target}")
