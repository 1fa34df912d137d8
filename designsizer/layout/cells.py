"""Builds each cell's layout: Magic writes the devices, KLayout places and wires them.
Writes build/gds/CELL.gds; device GDS and Magic's output go to build/layout/CELL/."""

from __future__ import annotations

from pathlib import Path

from .. import ROOT
from ..kit import design as design_mod
from . import magic, place

BUILD = ROOT / "build"
CELLS = ("ds_rmos_leg", "ds_mim_unit", "ds_mim_array")


def build_rmos_leg(data: dict, build: Path = BUILD) -> Path:
    work = build / "layout" / "ds_rmos_leg"
    devices = magic.write_devices(magic.rmos_leg_devices(data["leg"]), work, "devices")

    def ring_writer(w_um: float, h_um: float) -> Path:
        name = "ds_rmos_leg__ring"
        return magic.write_devices([magic.ring_device(name, w_um, h_um)], work, "ring")[name]

    return place.rmos_leg(devices, data["leg"], ring_writer, build / "gds" / "ds_rmos_leg.gds")


def build_mim(data: dict, build: Path = BUILD) -> list[Path]:
    work = build / "layout" / "ds_mim"
    devices = magic.write_devices(magic.mim_unit_devices(data["mim"]), work, "devices")
    return [place.mim_unit(devices, build / "gds" / "ds_mim_unit.gds"),
            place.mim_array(devices, data["mim"], data["mim_array"], build / "gds" / "ds_mim_array.gds")]


def build_all(data: dict | None = None, build: Path = BUILD) -> list[Path]:
    data = data or design_mod.load()
    return [build_rmos_leg(data, build), *build_mim(data, build)]
