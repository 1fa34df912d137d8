from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from ..kit import pdk
from ..opamp import opamp
from . import ladder

CORNERS = ("tt", "ff_hot_rclow", "sf_hot", "ss_hot_rchigh", "ff_cold_rclow")
BOLTZMANN = 1.380649e-23
ZERO_C_K = 273.15
BAND_HZ = opamp.NOISE_BAND_HZ
GRID_POINTS = 801              # the graph's log grid over the band
R0_BOUNDS_OHM = (100e3, 10e6)
BISECTIONS = 30                # in log R0: the bounds' ratio of 100 to 2e-9 of a decade
SPEC_ROW = "noise"
AMPLIFIERS = opamp.AMPLIFIERS


class GraphNoiseError(RuntimeError):
    """A graph, a part's noise or a limit that cannot give a noise figure."""


# THE GRAPH

def grid(points: int = GRID_POINTS) -> np.ndarray:
    return np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), points)


def units_at(counts: tuple[dict[int, tuple[int, int]], ...]) -> list[int]:
    """Unit elements that feed each integrator's virtual ground, a side."""
    return [sum(units for units, _ in row.values()) for row in counts]


def node_transfers(counts, capacitors_f, r0_ohm: float, f_hz: np.ndarray) -> np.ndarray:
    """From a differential current into each integrator's node to the output (the last state), in ohms:
    one row an integrator, one column a frequency. The filter's input is held at zero."""
    n = len(counts)
    if len(capacitors_f) != n or n == 0:
        raise GraphNoiseError(f"{n} integrators and {len(capacitors_f)} capacitors")
    g = np.zeros((n, n))
    for k, row in enumerate(counts):
        for j, (units, sign) in row.items():
            if j >= n or j < -1 or sign not in (1, -1) or units < 1:
                raise GraphNoiseError(f"integrator {k + 1}: source {j} with {units} units and sign {sign}")
            if j >= 0:
                g[k, j] = sign * units / r0_ohm
    w = 2 * math.pi * np.asarray(f_hz, dtype=float)
    m = 1j * w[:, None, None] * np.diag(np.asarray(capacitors_f, dtype=float)) - g
    out = np.zeros(n, dtype=complex)
    out[-1] = 1.0
    # row n-1 of the inverse: solve M^T x = e_out at every frequency
    x = np.linalg.solve(np.transpose(m, (0, 2, 1)), np.broadcast_to(out, (len(w), n))[..., None])[..., 0]
    return x.T


@dataclass(frozen=True, eq=False)
class GraphNoise:
    """The differential output PSD (V^2/Hz) of each part on the grid f_hz."""
    f_hz: np.ndarray
    poly_v2hz: np.ndarray
    mos_v2hz: np.ndarray
    opamp_v2hz: np.ndarray     # one row an op-amp

    @staticmethod
    def uvrms(f_hz: np.ndarray, psd: np.ndarray) -> float:
        value = float(np.trapezoid(psd, f_hz))
        if not (math.isfinite(value) and value >= 0):
            raise GraphNoiseError(f"an integrated noise power of {value} V^2 is not a finite number")
        return math.sqrt(value) * 1e6

    @property
    def poly_uvrms(self) -> float:
        return self.uvrms(self.f_hz, self.poly_v2hz)

    @property
    def mos_uvrms(self) -> float:
        return self.uvrms(self.f_hz, self.mos_v2hz)

    @property
    def units_uvrms(self) -> float:
        return self.uvrms(self.f_hz, self.poly_v2hz + self.mos_v2hz)

    @property
    def each_opamp_uvrms(self) -> tuple[float, ...]:
        return tuple(self.uvrms(self.f_hz, row) for row in self.opamp_v2hz)

    @property
    def opamps_uvrms(self) -> float:
        return self.uvrms(self.f_hz, np.sum(self.opamp_v2hz, axis=0))

    @property
    def total_uvrms(self) -> float:
        return self.uvrms(self.f_hz, self.poly_v2hz + self.mos_v2hz + np.sum(self.opamp_v2hz, axis=0))


def graph_noise(counts, capacitors_f, r0_ohm: float, f_hz: np.ndarray, unit_poly_a2hz, unit_mos_a2hz,
                opamp_v2hz, c_in_f: float) -> GraphNoise:
    """Units of r0_ohm whose current PSDs (one side, one unit) are given on f_hz, and op-amps whose
    differential input-referred PSD is opamp_v2hz. Each unit's current enters the virtual ground that
    it feeds. Each op-amp's noise e_n enters its node as the current e_n Y_k, with Y_k the admittance
    that the node sees: its unit conductances, its capacitor and c_in_f."""
    f_hz = np.asarray(f_hz, dtype=float)
    h2 = np.abs(node_transfers(counts, capacitors_f, r0_ohm, f_hz)) ** 2
    units = np.array(units_at(counts), dtype=float)
    poly = np.broadcast_to(np.asarray(unit_poly_a2hz, dtype=float), f_hz.shape)
    mos = np.broadcast_to(np.asarray(unit_mos_a2hz, dtype=float), f_hz.shape)
    en2 = np.broadcast_to(np.asarray(opamp_v2hz, dtype=float), f_hz.shape)
    for name, part in (("unit poly", poly), ("unit MOS", mos), ("op-amp", en2)):
        if not np.all(np.isfinite(part)) or np.any(part < 0):
            raise GraphNoiseError(f"the {name} noise is negative or not finite")
    # both sides: the differential current's PSD is twice one side's
    shares = 2 * units[:, None] * h2
    w = 2 * math.pi * f_hz
    y2 = (units[:, None] / r0_ohm) ** 2 + (w[None, :] * (np.asarray(capacitors_f)[:, None] + c_in_f)) ** 2
    return GraphNoise(f_hz, np.sum(shares, axis=0) * poly, np.sum(shares, axis=0) * mos, en2[None, :] * y2 * h2)


def at_r0(f: ladder.Filter, r0_ohm: float) -> ladder.Filter:
    return ladder.Filter(f.realisation, float(r0_ohm), f.fc_hz)


# CORNERS

def cap_factor(corner: pdk.Corner, mim: dict) -> float:
    """The corner's MiM unit over the nominal one."""
    try:
        return (pdk.hand_mim_pf(mim["unit_w_um"], mim["unit_l_um"], corner.cap)
                / pdk.hand_mim_pf(mim["unit_w_um"], mim["unit_l_um"]))
    except pdk.PdkError as err:
        raise GraphNoiseError(str(err)) from None


def opamp_psd(c: opamp.Choices, sizes: opamp.Sizes, spread: dict[str, float], name: str,
              f_hz: np.ndarray) -> np.ndarray:
    """One op-amp's differential input-referred noise (V^2/Hz), the sum of step 2's device groups."""
    op = opamp.operating_point(c, sizes, name, spread)
    m = opamp.model(c, sizes, op)
    return sum(opamp.noise_groups(op.op, m.gm1, m.gm2, m.r1, m.c_c, f_hz).values())


def thermal_a2hz(temp_c: float, r_ohm: float) -> float:
    """A unit's short-circuit noise current at its operating point (V_DS = 0 in the triode devices):
    a passive resistance in equilibrium, 4kT/R."""
    if not (math.isfinite(r_ohm) and r_ohm > 0):
        raise GraphNoiseError(f"unit resistance {r_ohm!r} ohm is not positive")
    return 4 * BOLTZMANN * (temp_c + ZERO_C_K) / r_ohm


@dataclass(frozen=True, eq=False)
class Corner:
    """What the graph's noise needs of a corner. Without a measured unit (filternoise) a unit gives
    4kT/R at the corner's temperature, all of it in the poly column."""
    name: str
    temp_c: float
    cap_factor: float
    opamp_v2hz: np.ndarray     # on f_hz
    c_in_f: float
    f_hz: np.ndarray

    def noise(self, f: ladder.Filter, unit=None) -> GraphNoise:
        """The filter at this corner's own 10 kHz setting: capacitors at the corner's MiM level, units
        tuned to R0 C_nom/C_corner. unit(r_ohm, f_hz) gives a unit's poly and MOS current PSDs."""
        unit_ohm = f.r0_ohm / self.cap_factor
        caps = [c * self.cap_factor for c in f.capacitors_f]
        if unit is None:
            poly, mos = thermal_a2hz(self.temp_c, unit_ohm), 0.0
        else:
            poly, mos = unit(unit_ohm, self.f_hz)
        return graph_noise(f.realisation.counts, caps, unit_ohm, self.f_hz, poly, mos, self.opamp_v2hz, self.c_in_f)


def corners(data: dict, names: tuple[str, ...] = CORNERS, f_hz: np.ndarray | None = None) -> dict[str, Corner]:
    """The noise corners from the design and step 2's op-amp model."""
    f_hz = grid() if f_hz is None else f_hz
    c = opamp.choices(data)
    sizes = opamp.read_sizes(c=c)
    spread = opamp.read_spread()
    found = {}
    for name in names:
        corner = pdk.corner_by_name(name)
        found[name] = Corner(name, corner.temp, cap_factor(corner, data["mim"]),
                             opamp_psd(c, sizes, spread, name, f_hz), c.load.c_in_pf * 1e-12, f_hz)
    return found


# THE UNIT LEVEL

def largest_r0(noise_uvrms: Callable[[float], float], limit_uvrms: float, bounds_ohm=R0_BOUNDS_OHM,
               steps: int = BISECTIONS) -> float | None:
    """The largest R0 within bounds whose noise holds the limit, by a bisection in log R0; None if even
    the least R0 misses it. The noise must rise with R0."""
    def holds(r_ohm: float) -> bool:
        value = noise_uvrms(r_ohm)
        if not math.isfinite(value):
            raise GraphNoiseError(f"the noise at R0 {r_ohm:.4g} ohm is {value}")
        return value <= limit_uvrms

    low, high = (float(b) for b in bounds_ohm)
    if not holds(low):
        return None
    if holds(high):
        return high
    lo, hi = math.log(low), math.log(high)
    for _ in range(steps):
        mid = (lo + hi) / 2
        if holds(math.exp(mid)):
            lo = mid
        else:
            hi = mid
    return math.exp(lo)


def least(values: dict[str, float]) -> tuple[str, float]:
    """The corner of least R0 and that R0; a tie goes to the first corner."""
    if not values:
        raise GraphNoiseError("no corners to pick the least R0 from")
    bad = [k for k, v in values.items()
           if isinstance(v, bool) or not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0)]
    if bad:
        raise GraphNoiseError(f"the R0 of {', '.join(bad)} is not a positive number")
    name = min(values, key=lambda k: values[k])
    return name, values[name]


def spec_limit_uvrms(path: Path = pdk.LIMITS) -> float:
    value = pdk.spec_limit(SPEC_ROW, "max", GraphNoiseError, path)
    if not value > 0:
        raise GraphNoiseError(f"limits file {path}: the {SPEC_ROW} row's max {value!r} is not a positive number")
    return value


def bound(f: ladder.Filter, found: dict[str, Corner], limit_uvrms: float, unit=None) -> dict[str, float | None]:
    """Each corner's largest R0 that holds the limit, for the realisation of f."""
    return {name: largest_r0(lambda r, k=k: k.noise(at_r0(f, r), unit).total_uvrms, limit_uvrms)
            for name, k in found.items()}


def power_terms(f: ladder.Filter, k: Corner, transfers: np.ndarray | None = None) -> tuple[float, float, float]:
    """The corner's output noise power (V^2) with units of 4kT/R, as a0 + a1 x + a2 x^2 in the unit
    resistance x = R0 / cap_factor. With the capacitors at 1/R0 each node transfer is x times its value
    at 1 ohm, a unit's current PSD goes as 1/x, and a node's admittance is its units' and capacitor's
    over x plus c_in. transfers are node_transfers at 1 ohm on k.f_hz, when already known."""
    one = at_r0(f, 1.0)
    caps = np.asarray(one.capacitors_f, dtype=float)
    if transfers is None:
        transfers = node_transfers(f.realisation.counts, caps, 1.0, k.f_hz)
    en2 = np.broadcast_to(np.asarray(k.opamp_v2hz, dtype=float), k.f_hz.shape)
    if not np.all(np.isfinite(en2)) or np.any(en2 < 0):
        raise GraphNoiseError("the op-amp noise is negative or not finite")
    h2 = np.abs(transfers) ** 2
    units = np.array(units_at(f.realisation.counts), dtype=float)
    w2 = (2 * math.pi * k.f_hz) ** 2
    kt = BOLTZMANN * (k.temp_c + ZERO_C_K)
    terms = (np.sum(h2 * (units[:, None] ** 2 + w2 * caps[:, None] ** 2), axis=0) * en2,
             np.sum(h2 * (8 * kt * units[:, None] + 2 * w2 * caps[:, None] * k.c_in_f * en2), axis=0),
             np.sum(h2, axis=0) * w2 * k.c_in_f ** 2 * en2)
    return tuple(float(np.trapezoid(t, k.f_hz)) for t in terms)


def thermal_bound(f: ladder.Filter, found: dict[str, Corner], limit_uvrms: float) -> dict[str, float | None]:
    """bound() with units of 4kT/R, from each corner's power terms: the same bisection without a
    graph solve at each step. Corners on one grid share the node transfers."""
    known: list[tuple[np.ndarray, np.ndarray]] = []
    result = {}
    for name, k in found.items():
        transfers = next((t for grid_hz, t in known if grid_hz is k.f_hz), None)
        if transfers is None:
            transfers = node_transfers(f.realisation.counts, at_r0(f, 1.0).capacitors_f, 1.0, k.f_hz)
            known.append((k.f_hz, transfers))
        terms = power_terms(f, k, transfers)

        def noise_uvrms(r_ohm: float, k=k, terms=terms) -> float:
            x = r_ohm / k.cap_factor
            value = terms[0] + terms[1] * x + terms[2] * x * x
            if not (math.isfinite(value) and value >= 0):
                raise GraphNoiseError(f"an integrated noise power of {value} V^2 is not a finite number")
            return math.sqrt(value) * 1e6

        result[name] = largest_r0(noise_uvrms, limit_uvrms)
    return result
