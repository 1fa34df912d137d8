from __future__ import annotations

import threading
from collections import Counter
from typing import Callable

_printing = threading.Lock()


def line(label: str, figure: str, seconds: float) -> None:
    """One line for a finished run or corner, flushed at once, since the runs end in other threads."""
    with _printing:
        print(f"{label}: {figure} ({seconds:.1f} s)", flush=True)


class Batch:
    """The runs of a batch grouped by label, one label a run (a corner, or a case and corner). When
    the last run of a group ends, one line gives the label, the figure that figure(label) reads from
    the group's results and the seconds from the group's first start to its last end. A figure that
    cannot be read is named in the line and left to the check that reads every run afterwards."""

    def __init__(self, labels: list[str], figure: Callable[[str], str]):
        self.labels = list(labels)
        self.figure = figure
        self.left = Counter(self.labels)
        self.span: dict[str, tuple[float, float]] = {}
        self.lock = threading.Lock()

    def finished(self, index: int, start: float, end: float) -> None:
        label = self.labels[index]
        with self.lock:
            first, last = self.span.get(label, (start, end))
            self.span[label] = first, last = min(first, start), max(last, end)
            self.left[label] -= 1
            done = self.left[label] == 0
        if not done:
            return
        try:
            text = self.figure(label)
        except Exception as err:
            text = f"no figure ({' '.join(str(err).split()) or type(err).__name__})"
        line(label, text, last - first)
