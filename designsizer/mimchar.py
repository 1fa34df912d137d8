"""Capacitance of the extracted MiM cells at one corner, by an AC run, against the hand value.

Hand value of one cap_mim_m3_1 unit, from the kit model's equation (models_capacitors.spice):
C = ca * (w + dw) * (l + dw), with ca = 2.0 fF/um2 and dw = 0.15 um at nominal cap. The extracted
cell also holds Magic's met3-to-met4 plate capacitance and the wiring, so the run reads a few
percent above the device alone; the tolerance catches a lost unit or a factor of 2, not that.
"""

from __future__ import annotations

import math
from pathlib import Path

from . import ROOT, pdk, spice

CA_FF_UM2 = {"nom": 2.0, "high": 2.23, "low": 1.78}   # sw_cap_mim_ca of the kit's parameter files
DW_UM = {"nom": 0.15, "high": 0.245, "low": 0.055}    # sw_cap_mim_dw
TOLERANCE = 0.10
FREQ_HZ = 1e3


class MimError(RuntimeError):
    """A capacitance that could not be measured or that is off its hand value."""


def hand_unit_pf(w_um: float, l_um: float, cap: str = "nom") -> float:
    return CA_FF_UM2[cap] * (w_um + DW_UM[cap]) * (l_um + DW_UM[cap]) * 1e-3


def deck(cell: str, ports: list[str], netlist: Path, corner: pdk.Corner) -> str:
    """1 V AC on top, every other port at 0 V; C = |I| / (2 pi f)."""
    conns = " ".join("t" if p == "top" else "0" for p in ports)
    return (f"* designsizer/mimchar.py: top-to-rest capacitance of {cell} at {corner.name}\n"
            + pdk.corner_header(corner)
            + f".include {Path(netlist).resolve()}\n"
            + f"xdut {conns} {cell}\n"
            + "vt t 0 dc 0 ac 1\n"
            + ".control\n"
            + f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}\n"
            + f"let c_pf = abs(i(vt)) / (2 * pi * {FREQ_HZ:g}) * 1e12\n"
            + "print c_pf\n"
            + ".endc\n.end\n")


def measure_pf(cell: str, ports: list[str], netlist: Path, corner: pdk.Corner, run_dir: Path) -> float:
    if not Path(netlist).is_file():
        raise MimError(f"extracted netlist {netlist} is missing (make extract)")
    out = spice.run(deck(cell, ports, netlist, corner), run_dir, cell)
    return parse_c_pf(out)


def parse_c_pf(out: str) -> float:
    for line in out.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] == "c_pf":
            value = float(parts[1])
            if not math.isfinite(value) or value <= 0:
                raise MimError(f"capacitance {value} is not a positive number")
            return value
    raise MimError("the run printed no c_pf")


def check(measured_pf: float, hand_pf: float, tolerance: float = TOLERANCE) -> float:
    """Relative error of the run against the hand value; fails outside the tolerance."""
    if hand_pf <= 0:
        raise MimError("hand value must be positive")
    err = measured_pf / hand_pf - 1
    if not abs(err) <= tolerance:
        raise MimError(f"{measured_pf:.4g} pF is {err:+.1%} off the hand value {hand_pf:.4g} pF")
    return err


def extracted(cell: str) -> Path:
    return ROOT / "build" / "extracted" / f"{cell}.spice"
