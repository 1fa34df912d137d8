from __future__ import annotations

import hashlib
import lzma
import math
import os
import re
import sys
import time
import warnings
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import ROOT
from . import pdk, progress, records, spice

BENCH = ROOT / "benches" / "gmid_sweep.spice"
TABLES = ROOT / "tables"
RUN_ROOT = ROOT / "build" / "tables"
SWEEP_RECORD = TABLES / "sweep.toml"
GENERATOR = "designsizer/kit/gmid.py (make tables)"
# the files a sweep is made from, besides the kit's library
INPUTS = tuple(records.name(p) for p in (BENCH, pdk.LIMITS)) + (records.CORNERS,)

# kit name: (polarity, least drawn L in um)
DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("n", 0.15),
    "sky130_fd_pr__pfet_01v8": ("p", 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", 0.35),
}
W_REF_UM = 10.0                # the widest tabled finger
# Finger widths swept a device: 10 um, then the narrower ones that the op-amp, the bias and the
# tuning unit draw. Each sits inside one of the kit's width bins (edges at 0.55, 1, 3, 5 and 7 um),
# since a table holds exactly only at its own finger width.
WIDTHS_UM = {
    "sky130_fd_pr__nfet_01v8": (10.0, 4.0, 2.0, 0.84, 0.5),
    "sky130_fd_pr__pfet_01v8": (10.0, 4.0, 2.0),
    "sky130_fd_pr__nfet_01v8_lvt": (10.0, 1.5),
    "sky130_fd_pr__pfet_01v8_lvt": (10.0, 4.0),
}
FIT_TOL = 0.10                 # drawn W against the W that the gm/ID asks for
DIFF_EXT_UM = 0.29             # drain and source extension for ad, as, pd and ps (the kit's symbols)
# Short lengths are dense because ID at a fixed VGS is not monotonic in L there (reverse short-channel
# effect near 0.2 and 0.3 um), which a cubic through sparse lengths misses by 10 % and more.
L_UM = (0.15, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 10.0)
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.0, 1.8, 0.05
VDS_V = (0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.8)
VSB_V = (0.0, 0.3, 0.6, 0.9)
# narrow fingers are analog devices of L 0.5 um and more, on a thinner body grid
NARROW_L_UM = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 10.0)
NARROW_VSB_V = (0.0, 0.45, 0.9)
NOISE_HZ = (1.0, 10.0)

# operating-point values read from ngspice for each instance
OP_NAMES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
# drain-current noise generators of a BSIM4 instance in ngspice; every one but 1overf is white
FLICKER = "1overf"
WHITE = ("id", "rd", "rs", "rg", "rbpb", "rbpd", "rbps", "rbdb", "rbsb", "igs", "igd", "igb")
QUANTITIES = ("id", "gm", "gds", "gmb", "vt", "vdsat", "cgg", "cgs", "cgd", "cdd", "sth", "sfl", "ef")
UNITS = {"id": "a", "gm": "s", "gds": "s", "gmb": "s", "vt": "v", "vdsat": "v", "cgg": "f", "cgs": "f",
         "cgd": "f", "cdd": "f", "sth": "a2hz", "sfl": "a2hz", "ef": "1"}
COORDINATES = ("l_um", "vgs_v", "vds_v", "vsb_v")
COLUMNS = COORDINATES + tuple(f"{q}_{UNITS[q]}" for q in QUANTITIES)
# interpolated as logarithms: exact for the exponential weak-inversion region and the power laws in L.
# The capacitances are interpolated as they are, since a short pfet's total cgd goes below 0 at high vds.
LOG_QUANTITIES = ("id", "gm", "gds", "sth", "sfl")
# gmb goes slightly below 0 for a short, off nfet at high vds and vsb (ff_cold_rclow), so gmb/gm is
# interpolated as it is and multiplied by the interpolated gm
OVER_GM = ("gmb",)
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sth", "sfl")
HEADER_KEYS = ("generator", "kit", "device", "polarity", "corner", "process", "temp_c", "vdd_v", "res", "cap",
               "models", "w_um", "nf", "diffusion_ext_um", "l_um", "vgs_v", "vds_v", "vsb_v", "noise",
               "columns")
EDGE_TOL = 1e-9                # a lookup this close to a grid edge is on it
GRID_TOL_V = 1e-6              # wrdata prints 9 digits
BISECTIONS = 40                # VGS solved to 50 mV / 2^40


class GmidError(RuntimeError):
    """A table that cannot be made, read or looked up."""


# GRID

@dataclass(frozen=True)
class Grid:
    l_um: tuple[float, ...]
    vgs_start_v: float
    vgs_stop_v: float
    vgs_step_v: float
    vds_v: tuple[float, ...]
    vsb_v: tuple[float, ...]

    @property
    def vgs_v(self) -> tuple[float, ...]:
        count = round((self.vgs_stop_v - self.vgs_start_v) / self.vgs_step_v)
        return tuple(round(self.vgs_start_v + k * self.vgs_step_v, 9) for k in range(count + 1))

    def check(self) -> None:
        count = (self.vgs_stop_v - self.vgs_start_v) / self.vgs_step_v if self.vgs_step_v > 0 else -1.0
        if not (count >= 0 and abs(count - round(count)) < 1e-6):
            raise GmidError(f"vgs grid {self.vgs_start_v} to {self.vgs_stop_v} V in steps of "
                            f"{self.vgs_step_v} V is not a whole number of steps")
        for name, axis in (("l_um", self.l_um), ("vds_v", self.vds_v), ("vsb_v", self.vsb_v)):
            if not axis or any(b <= a for a, b in zip(axis, axis[1:])):
                raise GmidError(f"grid {name} {axis} is empty or not rising")
        if self.l_um[0] <= 0 or self.vds_v[0] <= 0 or self.vsb_v[0] < 0:
            raise GmidError("grid lengths and vds must be above 0, vsb at least 0")


def grid_for(device: str, w_um: float = W_REF_UM) -> Grid:
    _, l_min = device_info(device)
    check_width(device, w_um)
    lengths, bodies = (L_UM, VSB_V) if w_um == W_REF_UM else (NARROW_L_UM, NARROW_VSB_V)
    return Grid(tuple(l for l in lengths if l >= l_min), VGS_START_V, VGS_STOP_V, VGS_STEP_V, VDS_V, bodies)


def check_width(device: str, w_um: float) -> float:
    """w_um if it is one of the device's swept finger widths."""
    device_info(device)
    if isinstance(w_um, bool) or not isinstance(w_um, (int, float)) or float(w_um) not in WIDTHS_UM[device]:
        raise GmidError(f"{device} is not swept at a finger width of {w_um!r} um (swept: "
                        f"{', '.join(f'{w:g}' for w in WIDTHS_UM[device])} um)")
    return float(w_um)


def device_info(device: str) -> tuple[str, float]:
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}: tables exist for {', '.join(DEVICES)}")
    return DEVICES[device]


def table_corners() -> list[tuple[pdk.Corner, bool]]:
    """The locked corners, then the project's own, as pdk.all_corners reads them."""
    try:
        return pdk.all_corners()
    except pdk.PdkError as err:
        raise GmidError(f"corners: {err}") from None


# DECK

def diffusion(w_um: float, nf: int) -> tuple[float, float, float, float]:
    """ad, as (um2), pd, ps (um) of nf fingers of total width w_um, as the kit's symbols give them."""
    finger = w_um / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (drains * finger * DIFF_EXT_UM, sources * finger * DIFF_EXT_UM,
            2 * drains * (finger + DIFF_EXT_UM), 2 * sources * (finger + DIFF_EXT_UM))


def instance(device: str, k: int) -> str:
    return f"m.xl{k}.m{device}"


def op_vectors(device: str, count: int) -> list[str]:
    return [f"@{instance(device, k)}[{name}]" for k in range(count) for name in OP_NAMES]


def noise_vectors(device: str, count: int) -> list[str]:
    return [f"onoise.{instance(device, k)}.{g}" for k in range(count) for g in (FLICKER,) + WHITE]


def deck(device: str, corner: pdk.Corner, grid: Grid, w_um: float = W_REF_UM, bench: Path = BENCH) -> str:
    """One run a device, finger width and corner: one instance a length, one finger each."""
    polarity, _ = device_info(device)
    grid.check()
    if not Path(bench).is_file():
        raise GmidError(f"bench template {bench} is missing")
    sign = 1 if polarity == "n" else -1
    ad, as_, pd, ps = diffusion(w_um, 1)
    devices = [f"XL{k} dm g 0 b {device} W={w_um:g} L={l:g} nf=1 ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}"
               for k, l in enumerate(grid.l_um)]
    ops = " ".join(op_vectors(device, len(grid.l_um)))
    noises = " ".join(noise_vectors(device, len(grid.l_um)))
    vgs_list = " ".join(f"{sign * v:g}" for v in grid.vgs_v)
    blocks = []
    for k, (vds, vsb) in enumerate((vds, vsb) for vds in grid.vds_v for vsb in grid.vsb_v):
        blocks += [f"* block {k}: vds {vds:g} V, vsb {vsb:g} V",
                   f"alter Vd dc = {sign * vds:g}",
                   f"alter Vb dc = {-sign * vsb:g}",
                   f"save {ops}",
                   f"dc Vg {sign * grid.vgs_start_v:g} {sign * grid.vgs_stop_v:g} {sign * grid.vgs_step_v:g}",
                   f"wrdata dc_{k}.txt {ops}",
                   "destroy all",
                   "save all",
                   f"foreach v {vgs_list}",
                   "  alter Vg dc = $v",
                   f"  noise v(sense) Vg dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g} 1",
                   "  setplot noise1",
                   f"  wrdata noise_{k}.txt {noises}",
                   "  destroy all",
                   "end"]
    return spice.fill(Path(bench).read_text(), {
        "device": device, "corner": corner.name, "w_um": f"{w_um:g}",
        "polarity": "nfet" if polarity == "n" else "pfet",
        "dc_count": len(grid.l_um) * len(OP_NAMES),
        "corner_header": pdk.corner_header(corner).rstrip("\n"),
        "devices": "\n".join(devices), "blocks": "\n".join(blocks)}, GmidError)


# READING THE RUN

def read_block(run_dir: Path, k: int, grid: Grid, polarity: str) -> dict[str, np.ndarray]:
    """One (vds, vsb) block: every quantity as an array [l, vgs]."""
    count = len(grid.l_um)
    vgs = grid.vgs_v
    sign = 1 if polarity == "n" else -1
    dc = np.array(spice.read_table(Path(run_dir) / f"dc_{k}.txt", 1 + count * len(OP_NAMES)))
    if dc.shape[0] != len(vgs):
        raise GmidError(f"{run_dir}/dc_{k}.txt: {dc.shape[0]} rows, the grid has {len(vgs)} vgs points")
    if np.max(np.abs(dc[:, 0] - sign * np.array(vgs))) > GRID_TOL_V:
        raise GmidError(f"{run_dir}/dc_{k}.txt: the sweep is not on the vgs grid")
    noise = np.array(spice.read_table(Path(run_dir) / f"noise_{k}.txt", 1 + count * (1 + len(WHITE))))
    if noise.shape[0] != 2 * len(vgs):
        raise GmidError(f"{run_dir}/noise_{k}.txt: {noise.shape[0]} rows, expected {2 * len(vgs)}")
    if not (np.allclose(noise[0::2, 0], NOISE_HZ[0]) and np.allclose(noise[1::2, 0], NOISE_HZ[1])):
        raise GmidError(f"{run_dir}/noise_{k}.txt: rows are not at {NOISE_HZ} Hz in turn")
    for name, values in (("dc", dc), ("noise", noise)):
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{run_dir}: block {k} {name} holds nan or inf")
    op = dc[:, 1:].reshape(len(vgs), count, len(OP_NAMES)).transpose(1, 0, 2)
    get = {name: op[:, :, i] for i, name in enumerate(OP_NAMES)}
    gens = noise[:, 1:].reshape(2 * len(vgs), count, 1 + len(WHITE)).transpose(1, 0, 2) ** 2
    flicker_1, flicker_10 = gens[:, 0::2, 0], gens[:, 1::2, 0]
    white = gens[:, 0::2, 1:].sum(axis=2)
    with np.errstate(divide="ignore", invalid="ignore"):
        ef = np.log10(flicker_1 / flicker_10) / math.log10(NOISE_HZ[1] / NOISE_HZ[0])
    # ngspice gives charge derivatives: the gate-source and gate-drain ones are negative. The
    # overlap and drain junction parts are separate values, added here as the gm/ID books do.
    return {
        "id": sign * get["id"] if polarity == "n" else get["id"],
        "gm": get["gm"], "gds": get["gds"], "gmb": get["gmbs"],
        "vt": np.abs(get["vth"]), "vdsat": np.abs(get["vdsat"]),
        "cgg": get["cgg"] + get["cgso"] + get["cgdo"] + get["cgbo"],
        "cgs": -get["cgs"] + get["cgso"], "cgd": -get["cgd"] + get["cgdo"],
        "cdd": get["cdd"] + get["capbd"] + get["cgdo"],
        "sth": white, "sfl": flicker_1, "ef": ef,
    }


def read_run(run_dir: Path, device: str, corner: pdk.Corner, grid: Grid, w_um: float = W_REF_UM) -> "Table":
    polarity, _ = device_info(device)
    shape = (len(grid.l_um), len(grid.vgs_v), len(grid.vds_v), len(grid.vsb_v))
    data = {q: np.empty(shape) for q in QUANTITIES}
    pairs = [(i, j) for i in range(len(grid.vds_v)) for j in range(len(grid.vsb_v))]
    for k, (i, j) in enumerate(pairs):
        block = read_block(run_dir, k, grid, polarity)
        for q in QUANTITIES:
            data[q][:, :, i, j] = block[q]
    header = header_for(device, corner, grid, w_um)
    table = Table(header, np.array(grid.l_um), np.array(grid.vgs_v), np.array(grid.vds_v),
                  np.array(grid.vsb_v), data)
    table.check()
    return table


# STORED TABLES

def header_for(device: str, corner: pdk.Corner, grid: Grid, w_um: float) -> dict[str, str]:
    polarity, _ = device_info(device)
    kit = pdk.kit_dir()
    return {
        "generator": GENERATOR, "kit": pdk.KIT, "device": device, "polarity": polarity,
        "corner": corner.name, "process": corner.process, "temp_c": f"{corner.temp:g}",
        "vdd_v": f"{corner.vdd:g}", "res": corner.res, "cap": corner.cap,
        "models": f"{kit.name}/{library()}, section {corner.process}",
        "w_um": f"{w_um:g}", "nf": "1", "diffusion_ext_um": f"{DIFF_EXT_UM:g}",
        "l_um": " ".join(f"{v:g}" for v in grid.l_um),
        "vgs_v": f"{grid.vgs_start_v:g} to {grid.vgs_stop_v:g} step {grid.vgs_step_v:g}",
        "vds_v": " ".join(f"{v:g}" for v in grid.vds_v),
        "vsb_v": " ".join(f"{v:g}" for v in grid.vsb_v),
        "noise": (f"sth (every generator but flicker) and sfl (flicker) in A^2/Hz at {NOISE_HZ[0]:g} Hz, "
                  f"ef the flicker slope between {NOISE_HZ[0]:g} and {NOISE_HZ[1]:g} Hz"),
        "columns": " ".join(COLUMNS),
    }


def file_name(device: str, corner: str, w_um: float = W_REF_UM) -> str:
    width = f"{w_um:g}".replace(".", "p")
    return f"{device.removeprefix('sky130_fd_pr__')}__w{width}__{corner}.tsv.xz"


def write(table: "Table", path: Path) -> Path:
    """An xz text file: xz stores no time stamp, so the same sweep gives the same bytes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# gm/ID table, generated by {GENERATOR}"]
    lines += [f"# {key}: {table.header[key]}" for key in HEADER_KEYS]
    grid = np.meshgrid(table.l_um, table.vgs_v, table.vds_v, table.vsb_v, indexing="ij")
    for index in np.ndindex(*grid[0].shape):
        coords = " ".join(f"{g[index]:g}" for g in grid)
        values = " ".join(f"{table.data[q][index]:.5g}" for q in QUANTITIES)
        lines.append(f"{coords} {values}")
    return records.write(path, lzma.compress(("\n".join(lines) + "\n").encode()))


def _axis(text: str, key: str, path: Path) -> np.ndarray:
    try:
        if key == "vgs_v":
            parts = text.split()
            if len(parts) != 5 or parts[1] != "to" or parts[3] != "step":
                raise ValueError
            g = Grid((1.0,), float(parts[0]), float(parts[2]), float(parts[4]), (1.0,), (0.0,))
            g.check()
            return np.array(g.vgs_v)
        values = np.array([float(v) for v in text.split()])
    except (ValueError, GmidError):
        raise GmidError(f"{path}: header {key} = {text!r} is not a grid") from None
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise GmidError(f"{path}: header {key} = {text!r} is not a rising grid")
    return values


def _numbers(rows: list[tuple[int, str]], path: Path) -> np.ndarray:
    """The table's numbers, one row a line. np.fromstring reads them all at once, to the same numbers
    as float() for every committed table; a table it stops short in, or reads a number too many from,
    is read again line by line, which names the line at fault."""
    count = len(COLUMNS)
    if all(len(line.split()) == count for _, line in rows):
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            try:
                values = np.fromstring("\n".join(line for _, line in rows), sep=" ")
            except (ValueError, DeprecationWarning):
                values = None
        if values is not None and values.size == len(rows) * count:
            return values.reshape(len(rows), count)
    values = np.empty((len(rows), count))
    for r, (n, line) in enumerate(rows):
        parts = line.split()
        if len(parts) != count:
            raise GmidError(f"{path}:{n}: {len(parts)} numbers, expected {count}")
        try:
            values[r] = [float(p) for p in parts]
        except ValueError:
            raise GmidError(f"{path}:{n}: unparsed line {line!r}") from None
    return values


def read(path: Path) -> "Table":
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table {path} is missing (run make tables)")
    try:
        text = lzma.decompress(path.read_bytes()).decode()
    except (lzma.LZMAError, EOFError, UnicodeDecodeError) as err:
        raise GmidError(f"table {path} is garbled: {err}") from None
    header: dict[str, str] = {}
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            key, sep, value = line[1:].partition(":")
            key = key.strip()
            if sep and key in HEADER_KEYS:
                if key in header:
                    raise GmidError(f"{path}:{n}: header {key} given twice")
                header[key] = value.strip()
            continue
        if line.strip():
            rows.append((n, line))
    missing = [k for k in HEADER_KEYS if k not in header]
    if missing:
        raise GmidError(f"{path}: header lacks {missing}")
    if header["columns"].split() != list(COLUMNS):
        raise GmidError(f"{path}: columns {header['columns']!r} are not {' '.join(COLUMNS)}")
    axes = [_axis(header[key], key, path) for key in COORDINATES]
    shape = tuple(a.size for a in axes)
    if len(rows) != int(np.prod(shape)):
        raise GmidError(f"{path}: {len(rows)} rows, the grid has {int(np.prod(shape))} points")
    values = _numbers(rows, path)
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{path}: nan or inf in the table")
    index = []
    for a, axis in enumerate(axes):
        i = np.searchsorted(axis, values[:, a])
        i = np.clip(i, 0, axis.size - 1)
        near = np.abs(axis[i] - values[:, a]) <= 1e-9 * np.maximum(1.0, np.abs(axis[i]))
        lower = np.clip(i - 1, 0, axis.size - 1)
        near_lower = np.abs(axis[lower] - values[:, a]) <= 1e-9 * np.maximum(1.0, np.abs(axis[lower]))
        i = np.where(near, i, lower)
        if not np.all(near | near_lower):
            bad = int(np.argmin(near | near_lower))
            raise GmidError(f"{path}:{rows[bad][0]}: {COORDINATES[a]} = {values[bad, a]} is off the grid")
        index.append(i)
    flat = np.ravel_multi_index(index, shape)
    if np.unique(flat).size != flat.size:
        raise GmidError(f"{path}: a grid point is given twice")
    data = {}
    for c, q in enumerate(QUANTITIES):
        array = np.empty(int(np.prod(shape)))
        array[flat] = values[:, len(COORDINATES) + c]
        data[q] = array.reshape(shape)
    table = Table(header, *axes, data, path)
    table.check()
    return table


# LOOKUP

@dataclass
class Table:
    header: dict[str, str]
    l_um: np.ndarray
    vgs_v: np.ndarray
    vds_v: np.ndarray
    vsb_v: np.ndarray
    data: dict[str, np.ndarray]
    path: Path | None = None

    @property
    def device(self) -> str:
        return self.header["device"]

    @property
    def corner(self) -> str:
        return self.header["corner"]

    @property
    def w_um(self) -> float:
        return float(self.header["w_um"])

    def check(self) -> None:
        where = self.path or f"{self.device} at {self.corner}"
        device_info(self.device)
        if self.header.get("kit") != pdk.KIT:
            raise GmidError(f"{where}: kit {self.header.get('kit')!r} is not {pdk.KIT}")
        try:
            w = float(self.header["w_um"])
        except ValueError:
            w = float("nan")
        if not (math.isfinite(w) and w > 0):
            raise GmidError(f"{where}: w_um = {self.header['w_um']!r}")
        if self.header.get("nf") != "1":
            raise GmidError(f"{where}: nf = {self.header.get('nf')!r}; a table holds one finger")
        for q in LOG_QUANTITIES:
            if not np.all(self.data[q] > 0):
                raise GmidError(f"{where}: {q} is not above 0 everywhere")
        self._stored = {q: (np.log(self.data[q]) if q in LOG_QUANTITIES else
                            self.data[q] / self.data["gm"] if q in OVER_GM else self.data[q])
                        for q in QUANTITIES}
        self._slopes: dict[str, np.ndarray] = {}

    def slope(self, q: str) -> np.ndarray:
        """d/dVGS of the stored q by finite differences, over the whole table at its first use."""
        if q not in self._slopes:
            self._slopes[q] = np.gradient(self._stored[q], self.vgs_v, axis=1)
        return self._slopes[q]

    def lookup(self, out: str, *, L, VDS, VSB=0.0, VGS=None, GM_ID=None, ID_W=None):
        """pygmid's convention: out is a quantity (ID, GM, ...), VGS, or a ratio of two (GM_ID,
        GM_CGG, ID_W with W in um). The bias is given by VGS, or by GM_ID or ID_W. At a given VGS
        the table is interpolated at that VGS. At a given GM_ID or ID_W, VGS is solved on each
        neighbouring grid column (on the branch above the gm/ID peak) and the results are
        interpolated across L, VDS and VSB at that ratio, which holds ID/W far better than a fixed
        VGS does in short devices. Voltages are magnitudes, so a pfet's VGS is its source-gate
        voltage. Scalars give a float, arrays an array."""
        given = [name for name, v in (("VGS", VGS), ("GM_ID", GM_ID), ("ID_W", ID_W)) if v is not None]
        if len(given) != 1:
            raise GmidError(f"give exactly one of VGS, GM_ID and ID_W (given: {given or 'none'})")
        bias = VGS if VGS is not None else GM_ID if GM_ID is not None else ID_W
        try:
            arrays = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (L, VDS, VSB, bias)))
        except (TypeError, ValueError) as err:
            raise GmidError(f"lookup inputs are not numbers of one shape: {err}") from None
        scalar = arrays[0].ndim == 0
        l_um, vds, vsb, x = (a.ravel() for a in arrays)
        for name, v in (("L", l_um), ("VDS", vds), ("VSB", vsb), (given[0], x)):
            if not np.all(np.isfinite(v)):
                raise GmidError(f"{name} = {v} is not finite")
        if given[0] != "VGS" and np.any(x <= 0):
            raise GmidError(f"{given[0]} = {x} must be above 0")
        names = output_names(out)
        values = self._values(names, given[0], x, l_um, vds, vsb)
        parts = out.upper().split("_")
        result = values[parts[0]] if len(parts) == 1 else values[parts[0]] / values[parts[1]]
        return float(result[0]) if scalar else result.reshape(arrays[0].shape)

    def _values(self, names: list[str], given: str, x, l_um, vds, vsb) -> dict[str, np.ndarray]:
        """Each named quantity at each point. All neighbouring columns of all points are solved as
        one batch, so a single point costs about as much as a thousand."""
        corners = self._corners(l_um, vds, vsb)
        count = len(corners)
        weight = np.concatenate([w for w, _, _, _ in corners])
        index = [np.concatenate([c[k] for c in corners]) for k in (1, 2, 3)]
        cols = _ColumnSet(self, *index)
        repeat = [np.tile(v, count) for v in (x, l_um, vds, vsb)]
        if given == "VGS":
            i, t = _place(self.vgs_v, repeat[0], "VGS", self)
        else:
            i, t = cols.solve(given, repeat[0], weight != 0, *repeat[1:])
        found = {q: (weight * cols.stored_value(q, i, t)).reshape(count, -1).sum(axis=0) for q in names}
        values = {q: _unstore(q, found[q], found) for q in names}
        values["W"] = np.full(l_um.shape, self.w_um)
        return values

    def lookup_all(self, *, L: float, VDS: float, VSB: float = 0.0, GM_ID: float) -> dict[str, float]:
        """Every quantity and VGS at one point given by gm/ID, from one solve."""
        names = [q.upper() for q in QUANTITIES] + ["VGS"]
        for name, v in (("L", L), ("VDS", VDS), ("VSB", VSB), ("GM_ID", GM_ID)):
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise GmidError(f"{name} = {v!r} is not a finite number")
        if GM_ID <= 0:
            raise GmidError(f"GM_ID = {GM_ID} must be above 0")
        values = self._values(names, "GM_ID", *(np.array([float(v)]) for v in (GM_ID, L, VDS, VSB)))
        return {q: float(v[0]) for q, v in values.items()}

    def _corners(self, l_um, vds, vsb):
        """(weight, L index, VDS index, VSB index) of the neighbouring grid columns, on cubic Hermite
        curves through four grid values on each axis (log L). Straight lines miss by several
        percent: VT moves fast with L in short devices, and gds with VDS near saturation."""
        il, tl = _place(np.log(self.l_um), np.log(l_um), "L", self, shown=self.l_um, value=l_um)
        idd, td = _place(self.vds_v, vds, "VDS", self)
        ib, tb = _place(self.vsb_v, vsb, "VSB", self)
        found = []
        by_vds, by_vsb = cubic_weights(self.vds_v, idd, td), cubic_weights(self.vsb_v, ib, tb)
        for li, wl in cubic_weights(np.log(self.l_um), il, tl):
            for di, wd in by_vds:
                for bi, wb in by_vsb:
                    found.append((wl * wd * wb, li, di, bi))
        return found


def cubic_weights(axis: np.ndarray, i, t) -> list[tuple[np.ndarray, np.ndarray]]:
    """Four (index, weight) slots a point for a cubic Hermite interpolation in interval i at
    fraction t, with the slope at each node from its two neighbours (one-sided at the ends). The
    slots may repeat an index near the ends; the weights sum to 1."""
    n = axis.size
    if n == 1:
        return [(np.zeros_like(i), np.ones(t.shape))]
    a, b, c, d = np.maximum(i - 1, 0), i, i + 1, np.minimum(i + 2, n - 1)
    t2, t3 = t * t, t * t * t
    h00, h10, h01, h11 = 2 * t3 - 3 * t2 + 1, t3 - 2 * t2 + t, -2 * t3 + 3 * t2, t3 - t2
    h = axis[c] - axis[b]
    left = h10 * h / (axis[c] - axis[a])
    right = h11 * h / (axis[d] - axis[b])
    return [(a, -left), (b, h00 - right), (c, h01 + left), (d, right)]


def output_names(out: str) -> list[str]:
    """The base quantities an output needs, in upper case; gmb also needs gm."""
    if not isinstance(out, str):
        raise GmidError(f"output {out!r} is not a name")
    parts = out.upper().split("_")
    known = [q.upper() for q in QUANTITIES] + ["VGS"]
    if len(parts) > 2 or not all(parts) or not all(p in known or (p == "W" and k == 1)
                                                      for k, p in enumerate(parts)):
        raise GmidError(f"unknown output {out!r}: quantities are {', '.join(known)}, and ratios of two "
                        f"of them or of one to W")
    names = [p for p in parts if p != "W"]
    if "GMB" in names and "GM" not in names:
        names.append("GM")
    return names


def _unstore(q: str, value, found: dict) -> np.ndarray:
    name = q.lower()
    if name in LOG_QUANTITIES:
        return np.exp(value)
    if name in OVER_GM:
        return value * np.exp(found["GM"])
    return value


class _ColumnSet:
    """The stored quantities on one grid column (one L, VDS and VSB a point) over the vgs axis."""

    def __init__(self, table: Table, li, di, bi):
        self.table = table
        self.index = (li, di, bi)
        self.cache: dict[str, np.ndarray] = {}

    def column(self, q: str) -> np.ndarray:
        if q not in self.cache:
            li, di, bi = self.index
            self.cache[q] = self.table._stored[q][li, :, di, bi]
        return self.cache[q]

    def slope(self, q: str) -> np.ndarray:
        """d/dVGS at each grid vgs: ln ID has its exact slope, gm/ID; the others take finite differences."""
        key = f"slope {q}"
        if key not in self.cache:
            col = self.column(q)
            if q == "id":
                self.cache[key] = np.exp(self.column("gm") - col)
            elif col.shape[1] < 2:
                self.cache[key] = np.zeros_like(col)
            else:
                li, di, bi = self.index
                self.cache[key] = self.table.slope(q)[li, :, di, bi]
        return self.cache[key]

    def stored_value(self, q: str, i, t) -> np.ndarray:
        """q as stored (ln ID, gmb/gm, ...) between grid vgs values on a cubic Hermite curve: with
        50 mV steps a straight line through ln ID is about 2 % low in moderate inversion."""
        vgs = self.table.vgs_v
        if q == "VGS":
            return vgs[i] + t * (vgs[np.minimum(i + 1, vgs.size - 1)] - vgs[i])
        name = q.lower()
        return hermite(self.column(name), self.slope(name), vgs, i, t)

    def _fail(self, name, x, curve, start, l_um, vds, vsb, p, kind, crossings=None):
        table = self.table
        where = (f"{table.device} at {table.corner}: {name} = {x[p]:g} at L {l_um[p]:g} um, "
                 f"VDS {vds[p]:g} V, VSB {vsb[p]:g} V")
        branch = curve[p, start[p]:]
        if kind == "twice":
            raise GmidError(f"{where} is reached at {crossings[p]} values of VGS, where the model's curve "
                            f"is not monotonic")
        raise GmidError(f"{where} is outside {math.exp(branch.min()):.4g} to {math.exp(branch.max()):.4g} "
                        f"(the grid's range there)")

    def solve(self, name: str, x, live, l_um, vds, vsb):
        """(interval, fraction) of the VGS at which GM_ID or ID_W equals x on each column. Points
        whose weight is 0 are not solved (they may lie past the column's range)."""
        table = self.table
        log_id = self.column("id")
        if name == "GM_ID":
            curve = self.column("gm") - log_id
            start = np.argmax(curve, axis=1)
            terms = (("gm", 1.0), ("id", -1.0))
        else:
            curve = log_id - math.log(table.w_um)
            start = np.zeros(curve.shape[0], dtype=int)
            terms = (("id", 1.0),)
        target = np.log(x)
        count = curve.shape[1]
        i_out = np.zeros(x.size, dtype=int)
        t_out = np.zeros(x.size)
        if count == 1:
            bad = live & (np.abs(curve[:, 0] - target) > EDGE_TOL)
            if np.any(bad):
                self._fail(name, x, curve, start, l_um, vds, vsb, int(np.argmax(bad)), "only")
            return i_out, t_out
        on_branch = np.arange(count - 1)[None, :] >= start[:, None]
        low = np.minimum(curve[:, :-1], curve[:, 1:]) - EDGE_TOL
        high = np.maximum(curve[:, :-1], curve[:, 1:]) + EDGE_TOL
        hit = on_branch & (low <= target[:, None]) & (target[:, None] <= high)
        # neighbouring intervals that meet at the goal are one crossing
        crossings = hit.sum(axis=1) - (hit[:, 1:] & hit[:, :-1]).sum(axis=1)
        for kind, bad in (("outside", live & (crossings == 0)), ("twice", live & (crossings > 1))):
            if np.any(bad):
                self._fail(name, x, curve, start, l_um, vds, vsb, int(np.argmax(bad)), kind, crossings)
        i_out = np.where(live, np.argmax(hit, axis=1), 0)
        rows = np.flatnonzero(live)
        if rows.size:
            k = i_out[rows]
            h = table.vgs_v[k + 1] - table.vgs_v[k]
            # the curve on each row's interval: values and slopes at both ends
            ends = [(sign, self.column(q)[rows, k], self.column(q)[rows, k + 1], h * self.slope(q)[rows, k],
                     h * self.slope(q)[rows, k + 1]) for q, sign in terms]
            offset = 0.0 if name == "GM_ID" else math.log(table.w_um)

            def between(t):
                t2, t3 = t * t, t * t * t
                h00, h10, h01, h11 = 2 * t3 - 3 * t2 + 1, t3 - 2 * t2 + t, -2 * t3 + 3 * t2, t3 - t2
                total = -offset
                for sign, y0, y1, m0, m1 in ends:
                    total = total + sign * (h00 * y0 + h10 * m0 + h01 * y1 + h11 * m1)
                return total

            lo, hi = np.zeros(rows.size), np.ones(rows.size)
            rising = between(hi) >= between(lo)
            for _ in range(BISECTIONS):
                mid = (lo + hi) / 2
                above = between(mid) >= target[rows]
                go_low = above == rising
                hi = np.where(go_low, mid, hi)
                lo = np.where(go_low, lo, mid)
            t_out[rows] = (lo + hi) / 2
        return i_out, t_out


def hermite(col: np.ndarray, slope: np.ndarray, axis: np.ndarray, i, t) -> np.ndarray:
    """Cubic Hermite value of each row of col in grid interval i at fraction t."""
    if col.shape[1] == 1:
        return col[:, 0]
    rows = np.arange(col.shape[0])
    i = np.minimum(i, axis.size - 2)
    h = axis[i + 1] - axis[i]
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * col[rows, i] + (t3 - 2 * t2 + t) * h * slope[rows, i]
            + (-2 * t3 + 3 * t2) * col[rows, i + 1] + (t3 - t2) * h * slope[rows, i + 1])


def _place(axis: np.ndarray, x: np.ndarray, name: str, table: Table, shown=None, value=None):
    """Index of the grid interval holding each x and the fraction across it; outside is an error."""
    shown = axis if shown is None else shown
    value = x if value is None else value
    span = max(abs(axis[-1] - axis[0]), 1.0)
    low = x < axis[0] - EDGE_TOL * span
    high = x > axis[-1] + EDGE_TOL * span
    if np.any(low | high):
        bad = int(np.argmax(low | high))
        raise GmidError(f"{table.device} at {table.corner}: {name} = {value[bad]:g} is outside the grid "
                        f"{shown[0]:g} to {shown[-1]:g}")
    if axis.size == 1:
        return np.zeros(x.size, dtype=int), np.zeros(x.size)
    i = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2)
    t = np.clip((x - axis[i]) / (axis[i + 1] - axis[i]), 0.0, 1.0)
    return i, t


# SWEEP RECORD

# header keys that the record repeats, as the header gives them
RECORDED = ("device", "corner", "process", "temp_c", "vdd_v", "res", "cap", "w_um", "nf", "l_um", "vgs_v", "vds_v",
            "vsb_v")
ENTRY_KEYS = ("file",) + RECORDED + ("sha256",)
SUMMARY_KEYS = ("date", "tables", "largest_kb", "total_kb")
RECORD_KEYS = SUMMARY_KEYS + ("library", "inputs", "table")


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def library() -> str:
    """The model library that the project loads, as a path inside the kit's folder."""
    try:
        return pdk.model_library().relative_to(pdk.kit_dir()).as_posix()
    except pdk.PdkError as err:
        raise GmidError(str(err)) from None


def entry_for(table: "Table", path: Path) -> dict[str, str]:
    return {"file": Path(path).name} | {k: table.header[k] for k in RECORDED} | {"sha256": digest(path)}


def write_record(folder: Path, entries: list[dict[str, str]], summary: dict | None = None) -> Path:
    """tables/sweep.toml: the sweep's summary, then one entry a table with its content hash."""
    lines = [f"# Generated by {GENERATOR}: one entry a table, with the sha256 of its file."]
    for key, value in (summary or {}).items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    lines += [f'library = "{library()}"  # in the kit\'s folder', ""] + records.inputs_lines(INPUTS)
    for entry in sorted(entries, key=lambda e: e["file"]):
        lines += ["", "[[table]]"] + [f'{key} = "{entry[key]}"' for key in ENTRY_KEYS]
    return records.write(Path(folder) / SWEEP_RECORD.name, "\n".join(lines) + "\n")


def check_sweep(data: dict, path: Path, error: type[Exception] = GmidError) -> None:
    """Refuses a sweep record made with another library than the project loads, or from other inputs.
    The kit's libraries differ at the process corners, so a table holds for its own library only."""
    found, wanted = data.get("library"), library()
    if found != wanted:
        raise error(f"{records.shown(path)} was swept with the library {found!r}, but the project loads {wanted}: "
                    f"run make tables")
    records.check_inputs(data, path, INPUTS, "tables", error)


@lru_cache(maxsize=8)
def _record(path: str, mtime_ns: int, size: int) -> tuple[dict, dict[tuple[str, str, float], dict[str, str]]]:
    """(library and inputs, entries by device, corner and finger width) of a sweep record."""
    data = pdk.read_toml(Path(path), "sweep record", GmidError)
    pdk.check_keys(data, RECORD_KEYS, f"sweep record {path} (top level)", GmidError)
    entries = data.get("table")
    if not isinstance(entries, list) or not entries:
        raise GmidError(f"sweep record {path} has no [[table]] entries")
    found = {}
    for n, entry in enumerate(entries, 1):
        where = f"sweep record {path}: [[table]] entry {n}"
        if not isinstance(entry, dict):
            raise GmidError(f"{where} is not a table")
        pdk.check_keys(entry, ENTRY_KEYS, where, GmidError)
        missing = [key for key in ENTRY_KEYS if key not in entry]
        if missing or not all(isinstance(v, str) for v in entry.values()):
            raise GmidError(f"{where} does not hold exactly {', '.join(ENTRY_KEYS)} as text"
                            + (f" (it lacks {', '.join(missing)})" if missing else ""))
        try:
            w_um = float(entry["w_um"])
        except ValueError:
            raise GmidError(f"sweep record {path}: entry {n} has w_um = {entry['w_um']!r}") from None
        key = (entry["device"], entry["corner"], w_um)
        if key in found:
            raise GmidError(f"sweep record {path} names {entry['device']} at {entry['corner']}, {w_um:g} um twice")
        if entry["file"] != file_name(*key):
            raise GmidError(f"sweep record {path}: entry {n} names file {entry['file']}, not {file_name(*key)}")
        found[key] = entry
    return {key: data.get(key) for key in ("library", "inputs")}, found


def read_record(folder: Path = TABLES) -> dict[tuple[str, str, float], dict[str, str]]:
    """(device, corner, finger width): the record's entry, once its library and inputs are checked."""
    path = Path(folder) / SWEEP_RECORD.name
    if not path.is_file():
        raise GmidError(f"sweep record {path} is missing (run make tables)")
    stat = path.stat()
    provenance, found = _record(str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    check_sweep(provenance, path)
    return found


@lru_cache(maxsize=4)
def _corners(config_key: tuple, limits_key: tuple) -> dict[str, pdk.Corner]:
    return {c.name: c for c, _ in table_corners()}


def corner_definitions() -> dict[str, pdk.Corner]:
    keys = [(str(p), p.stat().st_mtime_ns) if p.is_file() else (str(p), None) for p in (pdk.CONFIG, pdk.LIMITS)]
    return _corners(*keys)


def check_corner(entry: dict[str, str], where: str) -> None:
    """A recorded table against the definition of its corner."""
    corner = corner_definitions().get(entry["corner"])
    if corner is None:
        raise GmidError(f"{where}: corner {entry['corner']!r} is not a corner of the project")
    try:
        values = (entry["process"], float(entry["temp_c"]), float(entry["vdd_v"]), entry["res"], entry["cap"])
    except ValueError:
        raise GmidError(f"{where}: temp_c {entry['temp_c']!r} or vdd_v {entry['vdd_v']!r} is not a number") from None
    wanted = (corner.process, corner.temp, corner.vdd, corner.res, corner.cap)
    if values != wanted:
        raise GmidError(f"{where} was swept at process, temp, vdd, res, cap {values}, but corner {corner.name} is "
                        f"{wanted} (run make tables)")


@lru_cache(maxsize=None)
def _cached(path: str, sha256: str) -> Table:
    return read(Path(path))


def load(device: str, corner: str, w_um: float = W_REF_UM, kit: str = pdk.KIT, folder: Path = TABLES) -> Table:
    """The table of one device, corner and finger width, after its integrity checks: its file's hash
    must be the record's, and its header must agree with the record and with the corner's definition."""
    if kit != pdk.KIT:
        raise GmidError(f"unknown kit {kit!r}: tables exist for {pdk.KIT} only")
    device_info(device)
    if isinstance(w_um, bool) or not isinstance(w_um, (int, float)):
        raise GmidError(f"finger width {w_um!r} is not a number")
    record = read_record(folder)
    entry = record.get((device, corner, float(w_um)))
    if entry is None:
        known = sorted({c for d, c, _ in record if d == device})
        widths_there = sorted({w for d, c, w in record if d == device and c == corner}, reverse=True)
        raise GmidError(f"no table of {device} at corner {corner!r} and finger width {w_um:g} um in the sweep record "
                        f"(its corners: {', '.join(known) or 'none'}; widths at {corner}: "
                        f"{', '.join(f'{w:g}' for w in widths_there) or 'none'})")
    path = Path(folder) / entry["file"]
    if not path.is_file():
        raise GmidError(f"table {path} is missing (run make tables)")
    found = digest(path)
    if found != entry["sha256"]:
        raise GmidError(f"table {path} has changed since the sweep: its sha256 is not the one in "
                        f"{SWEEP_RECORD.name} (run make tables)")
    table = _cached(str(path.resolve()), found)
    differ = [k for k in RECORDED if table.header[k] != entry[k]]
    if differ:
        raise GmidError(f"table {path}: header {', '.join(f'{k} {table.header[k]!r}' for k in differ)} differs from "
                        f"the sweep record's {', '.join(repr(entry[k]) for k in differ)}")
    check_corner(entry, f"table {path}")
    return table


def widths(device: str, corner: str, folder: Path = TABLES) -> tuple[float, ...]:
    """The finger widths tabled for a device at a corner, widest first."""
    device_info(device)
    found = sorted({w for d, c, w in read_record(folder) if d == device and c == corner}, reverse=True)
    if not found:
        raise GmidError(f"no table of {device} at corner {corner!r} in the sweep record")
    return tuple(found)


# CORNER THRESHOLD SHIFT

PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[-+.\deE]+)")


def _kit_file(name: str) -> Path:
    path = pdk.model_library().parent / "continuous" / name
    if not path.is_file():
        raise GmidError(f"kit model file {path} is missing")
    return path


def _joined(text: str) -> list[str]:
    """SPICE lines with their + continuations joined and comments dropped."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@lru_cache(maxsize=None)
def _subckt_lines(device: str) -> tuple[str, ...]:
    """The device's subcircuit in the kit's models_fet.spice, its model cards included, as joined lines."""
    path = _kit_file("models_fet.spice")
    match = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", path.read_text(), re.M | re.S)
    if not match:
        raise GmidError(f"{path} has no subcircuit {device}")
    return tuple(_joined(match.group(0)))


@lru_cache(maxsize=None)
def _subckt(device: str) -> tuple[dict[str, str], str]:
    """The device's own parameters and its delvto expression, from the kit's models_fet.spice."""
    path = _kit_file("models_fet.spice")
    params, delvto = {}, None
    for line in _subckt_lines(device):
        if line.lower().startswith(".param"):
            params.update((k.lower(), v) for k, v in PARAM.findall(line[6:]))
        elif line.lower().startswith("m"):
            found = re.search(r"\bdelvto\s*=\s*(\{[^}]*\})", line)
            delvto = found.group(1) if found else None
    if delvto is None:
        raise GmidError(f"{path}: subcircuit {device} sets no delvto")
    return params, delvto


@lru_cache(maxsize=None)
def _kit_params(process: str) -> dict[str, str]:
    """Global parameters: the mismatch and Monte Carlo constants, then the process corner's own."""
    params = {}
    for name in ("models_global.spice", f"parameters_fet_{process}.spice"):
        for line in _joined(_kit_file(name).read_text()):
            if line.lower().startswith(".param"):
                params.update((k.lower(), v) for k, v in PARAM.findall(line[6:]))
    return params


class _Names(dict):
    """Resolves a name of a kit expression on first use, so that only the terms of delvto are read."""

    def __init__(self, sources: list[dict[str, str]], fixed: dict):
        super().__init__()
        self.sources, self.fixed = sources, fixed

    def __missing__(self, name: str):
        if name in self.fixed:
            return self.fixed[name]
        for source in self.sources:
            if name in source:
                value = _evaluate(source[name], self)
                self[name] = value
                return value
        raise GmidError(f"kit expression names {name!r}, which no model file defines")


def _evaluate(text: str, names: _Names) -> float:
    expression = text.strip().removeprefix("{").removesuffix("}").lower()
    try:
        value = eval(expression, {"__builtins__": {}}, names)
    except GmidError:
        raise
    except Exception as err:
        raise GmidError(f"kit expression {text!r} cannot be evaluated: {err}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GmidError(f"kit expression {text!r} gives {value!r}")
    return float(value)


def corner_shift_v(device: str, process: str, w_um: float, l_um: float) -> float:
    """The kit's delvto of one instance of total width w_um (mismatch off). The process corner moves
    the threshold by an amount that scales with the instance's whole W and L, not its finger width,
    so a table of one finger predicts nf fingers only after this shift is applied."""
    if process not in pdk.PROCESSES:
        raise GmidError(f"unknown process {process!r}")
    return _corner_shift(device, process, number("W", w_um, above=0.0), number("L", l_um, above=0.0))


@lru_cache(maxsize=None)
def _corner_shift(device: str, process: str, w_um: float, l_um: float) -> float:
    params, delvto = _subckt(device)
    try:
        section = pdk.section_params(process)
    except pdk.PdkError as err:
        raise GmidError(str(err)) from None
    fixed = section | {"w": w_um, "l": l_um, "mult": 1.0, "nf": 1.0, "sqrt": math.sqrt, "agauss": lambda *_: 0.0}
    return _evaluate(delvto, _Names([params, _kit_params(process)], fixed))


# DRAIN JUNCTION

# BSIM4's drain junction parameters: the drain's own name if a card gives it, else the source's
JUNCTION_KEYS = {"cj": ("cjd", "cjs"), "mj": ("mjd", "mjs"), "pb": ("pbd", "pbs"), "cjsw": ("cjswd", "cjsws"),
                 "mjsw": ("mjswd", "mjsws"), "pbsw": ("pbswd", "pbsws"), "tcj": ("tcj",), "tcjsw": ("tcjsw",),
                 "tpb": ("tpb",), "tpbsw": ("tpbsw",), "tnom": ("tnom",)}
PB_FLOOR_V = 0.01              # BSIM4's least built-in potential after its temperature shift


@lru_cache(maxsize=None)
def _junction_params(device: str) -> dict[str, str]:
    """The drain junction's parameters as the device's model cards give them. Every bin of the device
    must give the same, since the junction is taken without picking a bin."""
    path = _kit_file("models_fet.spice")
    found: dict[str, set] = {name: set() for name in JUNCTION_KEYS}
    cards = 0
    for line in _subckt_lines(device):
        if not line.lower().startswith(".model"):
            continue
        cards += 1
        given = {k.lower(): v for k, v in PARAM.findall(line)}
        for name, keys in JUNCTION_KEYS.items():
            found[name].add(next((given[k] for k in keys if k in given), None))
    if cards == 0:
        raise GmidError(f"{path}: subcircuit {device} holds no model card")
    for name, values in found.items():
        if None in values:
            raise GmidError(f"{path}: a model card of {device} gives no {' or '.join(JUNCTION_KEYS[name])}")
        if len(values) > 1:
            raise GmidError(f"{path}: the model cards of {device} give {name} as {', '.join(sorted(values))}, "
                            f"so its drain junction depends on the bin")
    return {name: next(iter(values)) for name, values in found.items()}


@lru_cache(maxsize=None)
def _junction(device: str, process: str, temp_c: float) -> tuple[float, float, float, float, float, float]:
    """(cj F/m2, mj, pb V, cjsw F/m, mjsw, pbsw V) of the drain junction at the process and temperature."""
    if process not in pdk.PROCESSES:
        raise GmidError(f"unknown process {process!r}")
    try:
        section = pdk.section_params(process)
    except pdk.PdkError as err:
        raise GmidError(str(err)) from None
    names = _Names([_kit_params(process)], section)
    p = {name: _evaluate(text, names) for name, text in _junction_params(device).items()}
    # BSIM4's own temperature shift: the capacitances grow by tcj, tcjsw and the potentials fall by tpb, tpbsw
    hot = temp_c - p["tnom"]
    cj, cjsw = p["cj"] * (1 + p["tcj"] * hot), p["cjsw"] * (1 + p["tcjsw"] * hot)
    pb, pbsw = p["pb"] - p["tpb"] * hot, p["pbsw"] - p["tpbsw"] * hot
    # BSIM4 clamps these with a warning, which the figures here would not show, so they are refused
    for name, value, least in (("cj", cj, 0.0), ("cjsw", cjsw, 0.0), ("pb", pb, PB_FLOOR_V),
                               ("pbsw", pbsw, PB_FLOOR_V)):
        if value < least:
            raise GmidError(f"{device} at {process}, {temp_c:g} C: the drain junction's {name} = {value:g} is below "
                            f"{least:g}, where BSIM4 clamps it")
    return cj, p["mj"], pb, cjsw, p["mjsw"], pbsw


def drain_junction_f(device: str, process: str, temp_c: float, ad_um2: float, pd_um: float,
                     reverse_v: float) -> float:
    """cj ad + cjsw pd (F) at a reverse bias, with the kit's model cards at the process and temperature.
    It is exact for the difference of two drains of the same fingers, which may be negative: BSIM4
    takes the gate edges (nf finger widths, under cjswg) off pd, and those are the same for both."""
    temp_c = number("temperature", temp_c)
    ad_um2, pd_um = number("drain area", ad_um2), number("drain perimeter", pd_um)
    reverse_v = number("reverse bias", reverse_v, least=0.0)
    device_info(device)
    cj, mj, pb, cjsw, mjsw, pbsw = _junction(device, process, temp_c)
    return (cj * ad_um2 * 1e-12 * (1 + reverse_v / pb) ** -mj
            + cjsw * pd_um * 1e-6 * (1 + reverse_v / pbsw) ** -mjsw)


# SIZING

@dataclass(frozen=True)
class Sized:
    device: str
    corner: str
    l_um: float
    w_um: float                # the whole device: nf fingers of finger_w_um
    finger_w_um: float         # a tabled width
    nf: int
    vgs_v: float
    vds_v: float
    vsb_v: float
    gm_id: float               # as drawn
    id_a: float
    gm_s: float
    gds_s: float
    gmb_s: float
    vt_v: float
    vdsat_v: float
    cgg_f: float
    cgs_f: float
    cgd_f: float
    cdd_f: float
    sth_a2hz: float
    sfl_a2hz: float
    ef: float


def number(name: str, value, least: float | None = None, above: float | None = None) -> float:
    """A finite number (never a string or a bool), at least `least` or above `above`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GmidError(f"{name} = {value!r} is not a finite number")
    if least is not None and value < least:
        raise GmidError(f"{name} = {value!r} must be at least {least:g}")
    if above is not None and value <= above:
        raise GmidError(f"{name} = {value!r} must be above {above:g}")
    return float(value)


def pick_fingers(wanted: dict[float, float], tol: float = FIT_TOL) -> tuple[float, int] | None:
    """(finger width, count): the widest tabled finger whose whole number comes within tol of the W
    wanted at that width; None if none does. Fewer, wider fingers carry less edge capacitance."""
    for finger in sorted(wanted, reverse=True):
        w_um = wanted[finger]
        nf = max(1, round(w_um / finger))
        if abs(nf * finger / w_um - 1) <= tol:
            return finger, nf
    return None


def size(device: str, corner: str, l_um: float, gm_id: float, id_a: float, vds_v: float, vsb_v: float = 0.0,
         finger_w_um: float | None = None, folder: Path = TABLES, tol: float = FIT_TOL) -> Sized:
    """Whole fingers of a tabled width for a drain current at a gm/ID. Each tabled width is judged on
    its own table, since ID/W moves between the kit's width bins; finger_w_um forces one width. The
    figures returned are those of the device as drawn, whose gm/ID differs a little from the one asked."""
    for name, value in (("L", l_um), ("gm/ID", gm_id), ("drain current", id_a)):
        number(name, value, above=0.0)
    number("VDS", vds_v)
    number("VSB", vsb_v)
    tabled = widths(device, corner, folder)
    if finger_w_um is not None:
        number("finger width", finger_w_um, above=0.0)
        if float(finger_w_um) not in tabled:
            raise GmidError(f"{device} has no table at a finger width of {finger_w_um:g} um (tabled: "
                            f"{', '.join(f'{w:g}' for w in tabled)} um)")
        tabled = (float(finger_w_um),)
    wanted, refused = {}, []
    for finger in tabled:
        # a table that cannot be loaded stops the sizing; only a bias the table cannot reach skips a width
        table = load(device, corner, finger, folder=folder)
        try:
            found = table.lookup_all(L=l_um, VDS=vds_v, VSB=vsb_v, GM_ID=gm_id)
        except GmidError as err:
            refused.append(f"{finger:g} um: {err}")
            continue
        wanted[finger] = id_a / (found["ID"] / finger)
    picked = pick_fingers(wanted, tol)
    if picked is None:
        tried = [f"{max(1, round(w / f))} x {f:g} um is {100 * (max(1, round(w / f)) * f / w - 1):+.0f} % of "
                 f"{w:.3g} um" for f, w in sorted(wanted.items(), reverse=True)]
        raise GmidError(f"{device} at {corner}, L {l_um:g} um, gm/ID {gm_id:g}, {1e6 * id_a:g} uA: no whole number of "
                        f"fingers of a tabled width comes within {100 * tol:g} % of the W asked for ("
                        + "; ".join(tried + refused) + "). Change the current, gm/ID or L, or table another width")
    return drawn(device, corner, l_um, picked[0], picked[1], id_a, vds_v, vsb_v, folder)


def drawn(device: str, corner: str, l_um: float, finger_w_um: float, nf: int, id_a: float, vds_v: float,
          vsb_v: float = 0.0, folder: Path = TABLES) -> Sized:
    """The operating point of nf fingers of a tabled width carrying id_a, from that width's table."""
    number("L", l_um, above=0.0)
    number("drain current", id_a, above=0.0)
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise GmidError(f"finger count {nf!r} is not a whole number of 1 or more")
    table = load(device, corner, number("finger width", finger_w_um, above=0.0), folder=folder)
    w_um = nf * table.w_um
    # The figures are taken at the gm/ID that the drawn ID/W gives, since columns of one gm/ID share an
    # inversion level and interpolate more smoothly near triode. Off the grid the current found
    # there differs from id_a by up to about 2 %, and it is reported as found.
    gm_id = table.lookup("GM_ID", L=l_um, VDS=number("VDS", vds_v), VSB=number("VSB", vsb_v), ID_W=id_a / w_um)
    found = table.lookup_all(L=l_um, VDS=vds_v, VSB=vsb_v, GM_ID=gm_id)
    values = {q: found[q.upper()] * (w_um / table.w_um if q in EXTENSIVE else 1.0) for q in QUANTITIES}
    process = table.header["process"]
    # the table's finger has a drain of its own, while the drawn fingers share theirs (diffusion), so
    # the junction of nf table drains is swapped for that of the drawn drain
    ad, _, pd, _ = diffusion(w_um, nf)
    ad_1, _, pd_1, _ = diffusion(table.w_um, 1)
    values["cdd"] += drain_junction_f(device, process, float(table.header["temp_c"]), ad - nf * ad_1,
                                      pd - nf * pd_1, vds_v + vsb_v)
    # the drawn device's corner shift against the table's single finger moves VGS and VT alike; a
    # positive delvto raises an nfet's threshold and lowers a pfet's magnitude
    shift = corner_shift_v(device, process, w_um, l_um) - corner_shift_v(device, process, table.w_um, l_um)
    if table.header["polarity"] == "p":
        shift = -shift
    values["vt"] += shift
    return Sized(device, corner, float(l_um), w_um, table.w_um, nf, found["VGS"] + shift, float(vds_v), float(vsb_v),
                 gm_id,
                 values["id"], values["gm"], values["gds"], values["gmb"], values["vt"], values["vdsat"],
                 values["cgg"], values["cgs"], values["cgd"], values["cdd"], values["sth"], values["sfl"],
                 values["ef"])


def current_at(device: str, corner: str, l_um: float, finger_w_um: float, nf: int, vgs_v: float, vds_v: float,
               vsb_v: float = 0.0, folder: Path = TABLES) -> float:
    """The drain current (A) of nf fingers of a tabled width at a given VGS, with the drawn device's
    own corner shift taken off VGS before the lookup, as drawn() adds it."""
    number("L", l_um, above=0.0)
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise GmidError(f"finger count {nf!r} is not a whole number of 1 or more")
    table = load(device, corner, number("finger width", finger_w_um, above=0.0), folder=folder)
    process = table.header["process"]
    shift = corner_shift_v(device, process, nf * table.w_um, l_um) - corner_shift_v(device, process, table.w_um, l_um)
    if table.header["polarity"] == "p":
        shift = -shift
    return nf * table.lookup("ID", L=l_um, VDS=number("VDS", vds_v), VSB=number("VSB", vsb_v),
                             VGS=number("VGS", vgs_v) - shift)


# MAKING THE TABLES

def make_tables(jobs: list[tuple[str, float, pdk.Corner]], grid_of=grid_for, folder: Path = TABLES,
                run_root: Path = RUN_ROOT, workers: int | None = None) -> list[tuple[Path, dict[str, str]]]:
    """Sweeps (device, finger width, corner) jobs, writes one table each and the sweep record of the
    folder. Returns (path, record entry) a job."""
    runs = []
    for device, w_um, corner in jobs:
        run_dir = Path(run_root) / Path(file_name(device, corner.name, w_um)).name.removesuffix(".tsv.xz")
        if run_dir.exists():
            for old in run_dir.glob("*.txt"):
                old.unlink()
        runs.append((deck(device, corner, grid_of(device, w_um), w_um), run_dir, "gmid"))
    stored = [None] * len(jobs)

    # each table is read and written in its run's thread as the run ends (xz compression releases the
    # interpreter lock, so the files are written in parallel too)
    def store(index: int, start: float, end: float) -> None:
        (device, w_um, corner), (_, run_dir, _) = jobs[index], runs[index]
        table = read_run(run_dir, device, corner, grid_of(device, w_um), w_um)
        path = write(table, Path(folder) / file_name(device, corner.name, w_um))
        stored[index] = path, entry_for(table, path)
        progress.line(f"tables {path.name}", f"{path.stat().st_size / 1024:.0f} kB", end - start)

    spice.run_many(runs, workers, store)
    write_record(folder, [entry for _, entry in stored])
    return stored


def main() -> int:
    corners = [c for c, _ in table_corners()]
    jobs = [(device, w_um, corner) for device in DEVICES for w_um in WIDTHS_UM[device] for corner in corners]
    for old in TABLES.glob("*.tsv.xz"):
        old.unlink()
    workers = os.cpu_count() or 1
    start = time.monotonic()
    stored = make_tables(jobs, workers=workers)
    elapsed = time.monotonic() - start
    for path, _ in stored:
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")
    sizes_kb = [path.stat().st_size / 1024 for path, _ in stored]
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    summary = {"date": stamp, "tables": len(stored), "largest_kb": round(max(sizes_kb)), "total_kb": round(sum(sizes_kb))}
    write_record(TABLES, [entry for _, entry in stored], summary)
    print(f"{len(stored)} tables in {elapsed:.1f} s on {workers} workers ({stamp}), largest {max(sizes_kb):.0f} kB, "
          f"{sum(sizes_kb) / 1024:.1f} MB in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
