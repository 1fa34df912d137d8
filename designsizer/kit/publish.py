from __future__ import annotations

import io
import re
from pathlib import Path

from . import records

DATE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b")


def undated(text: str) -> str:
    return DATE.sub("YYYY-MM-DD", text)


def _replace(path: Path, data: bytes) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    records.write(path, data)


def write_doc(path: Path, text: str) -> bool:
    """Writes a generated document unless the file there differs from text only in its dates, so that
    a rerun that changes no figure leaves the file as it was. Returns whether it wrote."""
    path = Path(path)
    if path.is_file():
        try:
            if undated(path.read_text()) == undated(text):
                return False
        except UnicodeDecodeError:
            pass
    _replace(path, text.encode())
    return True


def pixels(data: bytes):
    """The decoded image of PNG bytes, or None when they are not a PNG."""
    import matplotlib.image
    try:
        return matplotlib.image.imread(io.BytesIO(data), format="png")
    except (OSError, ValueError, SyntaxError):
        return None


def write_png(path: Path, data: bytes) -> bool:
    """Writes a PNG unless the file there has the same pixels. Returns whether it wrote."""
    import numpy as np
    path = Path(path)
    if path.is_file():
        old, new = pixels(path.read_bytes()), pixels(data)
        if old is not None and new is not None and old.shape == new.shape and np.array_equal(old, new):
            return False
    _replace(path, data)
    return True


def save_figure(fig, path: Path, dpi: float) -> bool:
    """A matplotlib figure as a PNG through write_png. The PNG carries no Software entry, so that
    another matplotlib version alone does not change the file."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=dpi, metadata={"Software": None})
    return write_png(path, buffer.getvalue())
