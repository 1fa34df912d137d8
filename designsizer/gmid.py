from __future__ import annotations

import lzma
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import ROOT, design, pdk, spice

BENCH = ROOT / "benches" / "gmid_sweep.spice"
TABLES = ROOT / "tables"
RUN_ROOT = ROOT / "build" / "tables"
SWEEP_RECORD = TABLES / "sweep.toml"
GENERATOR = "designsizer/gmid.py (make tables)"

# kit name: (polarity, least drawn L in um)
DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("n", 0.15),
    "sky130_fd_pr__pfet_01v8": ("p", 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", 0.35),
}
W_REF_UM = 10.0                # one finger; a sized device is drawn as fingers near this width
DIFF_EXT_UM = 0.29             # drain and source extension for ad, as, pd and ps (the kit's symbols)
# Short lengths are dense because ID at a fixed VGS is not monotonic in L there (reverse short-channel
# effect near 0.2 and 0.3 um), which a cubic through sparse lengths misses by 10 % and more.
L_UM = (0.15, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 10.0)
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.0, 1.8, 0.05
VDS_V = (0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.8)
VSB_V = (0.0, 0.3, 0.6, 0.9)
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


def grid_for(device: str) -> Grid:
    _, l_min = device_info(device)
    return Grid(tuple(l for l in L_UM if l >= l_min), VGS_START_V, VGS_STOP_V, VGS_STEP_V, VDS_V, VSB_V)


def device_info(device: str) -> tuple[str, float]:
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}: tables exist for {', '.join(DEVICES)}")
    return DEVICES[device]


def table_corners() -> list[tuple[pdk.Corner, bool]]:
    """The locked corners, then the project's own from the design file."""
    data = design.load()
    try:
        return pdk.all_corners(data["leg_char"].get("extra_corners", []))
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
        "device": device, "corner": corner.name, "polarity": "nfet" if polarity == "n" else "pfet",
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
    lib = pdk.model_library()
    return {
        "generator": GENERATOR, "kit": pdk.KIT, "device": device, "polarity": polarity,
        "corner": corner.name, "process": corner.process, "temp_c": f"{corner.temp:g}",
        "vdd_v": f"{corner.vdd:g}", "res": corner.res, "cap": corner.cap,
        "models": f"{lib.parent.parent.parent.name}/libs.tech/combined/{lib.name}, section {corner.process}",
        "w_um": f"{w_um:g}", "nf": "1", "diffusion_ext_um": f"{DIFF_EXT_UM:g}",
        "l_um": " ".join(f"{v:g}" for v in grid.l_um),
        "vgs_v": f"{grid.vgs_start_v:g} to {grid.vgs_stop_v:g} step {grid.vgs_step_v:g}",
        "vds_v": " ".join(f"{v:g}" for v in grid.vds_v),
        "vsb_v": " ".join(f"{v:g}" for v in grid.vsb_v),
        "noise": (f"sth (every generator but flicker) and sfl (flicker) in A^2/Hz at {NOISE_HZ[0]:g} Hz, "
                  f"ef the flicker slope between {NOISE_HZ[0]:g} and {NOISE_HZ[1]:g} Hz"),
        "columns": " ".join(COLUMNS),
    }


def file_name(device: str, corner: str) -> str:
    return f"{device.removeprefix('sky130_fd_pr__')}__{corner}.tsv.xz"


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
    path.write_bytes(lzma.compress(("\n".join(lines) + "\n").encode()))
    return path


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
    values = np.empty((len(rows), len(COLUMNS)))
    for r, (n, line) in enumerate(rows):
        parts = line.split()
        if len(parts) != len(COLUMNS):
            raise GmidError(f"{path}:{n}: {len(parts)} numbers, expected {len(COLUMNS)}")
        try:
            values[r] = [float(p) for p in parts]
        except ValueError:
            raise GmidError(f"{path}:{n}: unparsed line {line!r}") from None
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
        for q in LOG_QUANTITIES:
            if not np.all(self.data[q] > 0):
                raise GmidError(f"{where}: {q} is not above 0 everywhere")
        self._stored = {q: (np.log(self.data[q]) if q in LOG_QUANTITIES else
                            self.data[q] / self.data["gm"] if q in OVER_GM else self.data[q])
                        for q in QUANTITIES}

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
        for li, wl in cubic_weights(np.log(self.l_um), il, tl):
            for di, wd in cubic_weights(self.vds_v, idd, td):
                for bi, wb in cubic_weights(self.vsb_v, ib, tb):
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
                self.cache[key] = np.gradient(col, self.table.vgs_v, axis=1)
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
                total = -offset
                for sign, y0, y1, m0, m1 in ends:
                    total = total + sign * ((2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * m0
                                            + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * m1)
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


@lru_cache(maxsize=None)
def _cached(path: str, mtime_ns: int) -> Table:
    return read(Path(path))


def load(device: str, corner: str, kit: str = pdk.KIT, folder: Path = TABLES) -> Table:
    if kit != pdk.KIT:
        raise GmidError(f"unknown kit {kit!r}: tables exist for {pdk.KIT} only")
    device_info(device)
    path = Path(folder) / file_name(device, corner)
    if not path.is_file():
        known = sorted(p.name for p in Path(folder).glob(f"{device.removeprefix('sky130_fd_pr__')}__*.tsv.xz"))
        raise GmidError(f"no table of {device} at corner {corner!r} ({path} is missing; "
                        f"found {', '.join(known) or 'none'})")
    table = _cached(str(path.resolve()), path.stat().st_mtime_ns)
    if table.device != device or table.corner != corner:
        raise GmidError(f"{path} holds {table.device} at {table.corner}, not {device} at {corner}")
    return table


# SIZING

@dataclass(frozen=True)
class Sized:
    device: str
    corner: str
    l_um: float
    w_um: float
    nf: int                    # fingers near the table's width, as the device is to be drawn
    vgs_v: float
    vds_v: float
    vsb_v: float
    gm_id: float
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


def size(table: Table, l_um: float, gm_id: float, id_a: float, vds_v: float, vsb_v: float = 0.0) -> Sized:
    """W for a drain current at a gm/ID; every extensive figure scales with W at a fixed ID/W. The
    device is to be drawn as fingers near the table's width, since ID/W moves by several percent
    between width bins (a pfet_01v8 of one 40 um finger carries about 5 % more than four of 10 um)."""
    if not (math.isfinite(id_a) and id_a > 0):
        raise GmidError(f"drain current {id_a} A must be above 0")
    found = table.lookup_all(L=l_um, VDS=vds_v, VSB=vsb_v, GM_ID=gm_id)
    w_um = id_a / (found["ID"] / table.w_um)
    scale = w_um / table.w_um
    values = {q: found[q.upper()] for q in QUANTITIES}
    for q in EXTENSIVE:
        values[q] *= scale
    nf = max(1, round(w_um / table.w_um))
    return Sized(table.device, table.corner, l_um, w_um, nf, found["VGS"], vds_v, vsb_v, gm_id,
                 values["id"], values["gm"], values["gds"], values["gmb"], values["vt"], values["vdsat"],
                 values["cgg"], values["cgs"], values["cgd"], values["cdd"], values["sth"], values["sfl"],
                 values["ef"])


# MAKING THE TABLES

def make_tables(jobs: list[tuple[str, pdk.Corner]], grid_of=grid_for, folder: Path = TABLES,
                run_root: Path = RUN_ROOT, workers: int | None = None) -> list[Path]:
    runs = []
    for device, corner in jobs:
        run_dir = Path(run_root) / f"{device}__{corner.name}"
        if run_dir.exists():
            for old in run_dir.glob("*.txt"):
                old.unlink()
        runs.append((deck(device, corner, grid_of(device)), run_dir, "gmid"))
    spice.run_many(runs, workers)

    def store(job, run):
        (device, corner), (_, run_dir, _) = job, run
        table = read_run(run_dir, device, corner, grid_of(device))
        return write(table, Path(folder) / file_name(device, corner.name))

    # xz compression releases the interpreter lock, so the files are written in parallel too
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(store, jobs, runs))


def main() -> int:
    corners = [c for c, _ in table_corners()]
    jobs = [(device, corner) for device in DEVICES for corner in corners]
    workers = os.cpu_count() or 1
    start = time.monotonic()
    paths = make_tables(jobs, workers=workers)
    elapsed = time.monotonic() - start
    for p in paths:
        print(f"wrote {p.relative_to(ROOT)} ({p.stat().st_size / 1024:.0f} kB)")
    largest_kb = max(p.stat().st_size for p in paths) / 1024
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    SWEEP_RECORD.write_text(f"# Generated by {GENERATOR}: the last full sweep, read by docs/gmid.md's generator.\n"
                            f'date = "{stamp}"\ntables = {len(paths)}\nworkers = {workers}\n'
                            f"elapsed_s = {elapsed:.1f}\nlargest_kb = {largest_kb:.0f}\n")
    print(f"{len(paths)} tables in {elapsed:.1f} s on {workers} workers ({stamp}), largest {largest_kb:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
