"""Small PNG views of the built layouts for docs/ (make layout-views), drawn by KLayout with the
kit's layer properties."""

from __future__ import annotations

from pathlib import Path

import klayout.lay as lay

from ..kit import pdk


def png(gds: Path, out: Path, width_px: int = 900, height_px: int = 700) -> Path:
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
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width_px, height_px)
    return out
