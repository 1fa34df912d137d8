from __future__ import annotations

import math
import sys
from pathlib import Path

from .. import ROOT
from ..kit import design, pdk, spice

# The extracted cell also holds Magic's met3-to-met4 plate capacitance and the wiring, so a run reads
# a few percent above the device alone. The tolerance catches a lost unit or a factor of 2, not that.
TOLERANCE = 0.10
FREQ_HZ = 1e3
TABLE_CORNERS = ("tt", "ss_cold_rchigh", "ff_hot_rclow")
RUN_ROOT = ROOT / "build" / "mim"


class MimError(RuntimeError):
    """A capacitance that could not be measured or that is off its hand value."""


# CHECK

def check(measured_pf: float, hand_pf: float, tolerance: float = TOLERANCE) -> float:
    """Relative error of the run against the hand value; fails outside the tolerance."""
    if not 0 < hand_pf < math.inf:
        raise MimError(f"hand value {hand_pf!r} pF is not positive")
    error = measured_pf / hand_pf - 1
    if not abs(error) <= tolerance:
        raise MimError(f"{measured_pf:.4g} pF is {error:+.1%} off the hand value {hand_pf:.4g} pF")
    return error


# RUNS

def deck(cell: str, ports: list[str], netlist: Path, corner: pdk.Corner) -> str:
    """1 V AC on top, every other port at 0 V; C = |I| / (2 pi f)."""
    connections = " ".join("t" if p == "top" else "0" for p in ports)
    return (f"* designsizer/filter/mimchar.py: top-to-rest capacitance of {cell} at {corner.name}\n"
            + pdk.corner_header(corner)
            + f".include {Path(netlist).resolve()}\n"
            + f"xdut {connections} {cell}\n"
            + "vt t 0 dc 0 ac 1\n"
            + ".control\n"
            + f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}\n"
            + f"let c_pf = abs(i(vt)) / (2 * pi * {FREQ_HZ:g}) * 1e12\n"
            + "print c_pf\n"
            + ".endc\n.end\n")


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise MimError(f"{netlist} holds no .subckt {cell}")


def measure_pf(cell: str, ports: list[str], netlist: Path, corner: pdk.Corner, run_dir: Path) -> float:
    if not Path(netlist).is_file():
        raise MimError(f"extracted netlist {netlist} is missing (make extract)")
    found = subckt_ports(netlist, cell)
    if found != list(ports):
        raise MimError(f"{netlist}: {cell} has ports {found}, expected {list(ports)}")
    out = spice.run(deck(cell, ports, netlist, corner), run_dir, cell)
    return parse_c_pf(out)


def parse_c_pf(out: str) -> float:
    for line in out.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] == "c_pf":
            try:
                value = float(parts[1])
            except ValueError:
                raise MimError(f"unparsed capacitance line {line.strip()!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise MimError(f"capacitance {value} is not a positive number")
            return value
    raise MimError("the run printed no c_pf")


def extracted(cell: str) -> Path:
    return ROOT / "build" / "extracted" / f"{cell}.spice"


# TABLE

def main(run_root: Path = RUN_ROOT) -> int:
    """Extracted unit and array against the hand value at the table's corners, as a markdown table."""
    data = design.load()
    mim, array = data["mim"], data["mim_array"]
    count = array["cols"] * array["rows"]
    by_name = {c.name: c for c, _ in pdk.all_corners()}
    missing = [name for name in TABLE_CORNERS if name not in by_name]
    if missing:
        raise MimError(f"corners {missing} are not corners of the project")
    rows = []
    for name in TABLE_CORNERS:
        corner = by_name[name]
        hand_pf = pdk.hand_mim_pf(mim["unit_w_um"], mim["unit_l_um"], corner.cap)
        unit_pf = measure_pf("ds_mim_unit", ["top", "bot"], extracted("ds_mim_unit"), corner,
                             Path(run_root) / name / "unit")
        array_pf = measure_pf("ds_mim_array", ["top", "bot", "vss"], extracted("ds_mim_array"), corner,
                              Path(run_root) / name / "array")
        rows.append((name, hand_pf, unit_pf, array_pf))

    print(f"| corner | hand unit (pF) | extracted unit (pF) | extracted array (pF) | unit vs hand "
          f"| array vs {count} x hand |")
    print("|---|---|---|---|---|---|")
    failures = []
    for name, hand_pf, unit_pf, array_pf in rows:
        fields = [name, f"{hand_pf:.3f}", f"{unit_pf:.3f}", f"{array_pf:.3f}"]
        for what, measured_pf, expected_pf in (("unit", unit_pf, hand_pf), ("array", array_pf, count * hand_pf)):
            try:
                fields.append(f"{check(measured_pf, expected_pf):+.1%}".replace("%", " %"))
            except MimError as err:
                fields.append(f"{measured_pf / expected_pf - 1:+.1%} FAIL".replace("%", " %"))
                failures.append(f"{name}, {what}: {err}")
        print("| " + " | ".join(fields) + " |")
    for failure in failures:
        print(f"mim: FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0
