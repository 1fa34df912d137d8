"""Small PNG views of the built layouts for docs/ (make layout-views), drawn by KLayout with the
kit's layer properties."""

from __future__ import annotations

import tempfile
from pathlib import Path

import klayout.lay as lay

from ..kit import pdk, publish


class ViewError(RuntimeError):
    """A built layout that KLayout cannot read."""


def png(gds: Path, out: Path, width_px: int = 900, height_px: int = 700) -> bool:
    """Writes the view unless the PNG there has the same pixels; returns whether it wrote."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise FileNotFoundError(f"layout {gds} is missing (make layout)")
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as err:
        raise ViewError(f"layout {gds} cannot be read by KLayout (make layout)") from err
    lyp = pdk.kit_dir() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.is_file():
        raise FileNotFoundError(f"layer properties {lyp} are missing")
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()

    # KLayout saves into a folder of its own and Python writes the image, so that an out path that
    # cannot be written raises an OSError naming it, not KLayout's bare RuntimeError.
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / out.name
        view.save_image(str(drawn), width_px, height_px)
        return publish.write_png(out, drawn.read_bytes())
