"""Small PNG views of the built layouts for docs/ (make layout-views), drawn by KLayout with the
kit's layer properties."""

from __future__ import annotations

import tempfile
from pathlib import Path

import klayout.lay as lay

from ..kit import pdk, publish


def png(gds: Path, out: Path, width_px: int = 900, height_px: int = 700) -> bool:
    """Writes the view unless the PNG there has the same pixels; returns whether it wrote."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise FileNotFoundError(f"layout {gds} is missing (make layout)")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = pdk.kit_dir() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.is_file():
        raise FileNotFoundError(f"layer properties {lyp} are missing")
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / out.name
        view.save_image(str(drawn), width_px, height_px)
        return publish.write_png(out, drawn.read_bytes())
