"""designsizer: sizes, draws and characterises the SKY130 R-MOSFET-C filter and its blocks."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

__all__ = ["ROOT"]
