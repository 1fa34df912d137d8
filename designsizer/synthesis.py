from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from . import design, ladder, opamp

SWING_V = opamp.SWING_V        # each output's peak about vcm at 0.6 Vpp differential
# The reference paper's section 5: its 138 kHz design at 100 kOhm, C1 to C4 in pF
PAPER_FC_HZ = 138e3
PAPER_R_OHM = 100e3
PAPER_C_PF = (15.576, 23.195, 17.168, 12.758)


class SynthesisError(RuntimeError):
    """A design field that is missing or garbled, or a synthesis that misses one of its own checks."""


# SETTINGS

@dataclass(frozen=True)
class Settings:
    order: int
    ripple_db: float
    fc_hz: float
    r0_ohm: float
    noise_margin: float


def settings(data: dict) -> Settings:
    section = data.get("synthesis")
    if not isinstance(section, dict):
        raise SynthesisError("design file lacks [synthesis]")

    def number(key: str, lo: float, hi: float) -> float:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not lo <= value <= hi:
            raise SynthesisError(f"[synthesis] {key} = {value!r} is not a number in {lo:g} to {hi:g}")
        return float(value)

    order = section.get("order")
    if isinstance(order, bool) or not isinstance(order, int) or not ladder.ORDERS[0] <= order <= ladder.ORDERS[1]:
        raise SynthesisError(f"[synthesis] order = {order!r} is not a whole number in {ladder.ORDERS[0]} to "
                             f"{ladder.ORDERS[1]}")
    fc_khz = data.get("filter", {}).get("fc_khz")
    if isinstance(fc_khz, bool) or not isinstance(fc_khz, (int, float)) or not 8 <= fc_khz <= 12:
        raise SynthesisError(f"[filter] fc_khz = {fc_khz!r} is not a number in 8 to 12")
    return Settings(order, number("ripple_db", *ladder.RIPPLE_DB), float(fc_khz) * 1e3,
                    number("r0_kohm", 10, 1e4) * 1e3, number("noise_margin", 0, 0.5))


def build(s: Settings, r0_ohm: float | None = None) -> ladder.Filter:
    try:
        return ladder.build(s.order, s.ripple_db, s.r0_ohm if r0_ohm is None else r0_ohm, s.fc_hz)
    except ladder.LadderError as err:
        raise SynthesisError(str(err)) from None


# HEADROOM

def windows(c: opamp.Choices, sizes: opamp.Sizes, spread: dict[str, float]) -> dict[str, float]:
    """Each corner's largest swing of one output about vcm (V) at which the output stage keeps step 2's
    saturation margin, at the worse end of the vcm band and with the CM excursion allowance."""
    found = {}
    for name in opamp.corner_names(spread):
        op = opamp.operating_point(c, sizes, name, spread)
        m = opamp.margins(op, sizes.vcm_v, excursion_v=c.cm_excursion_mv / 1e3)
        worst = min(m["M5 output"], m["M7 output source"])
        found[name] = SWING_V + worst - c.margin_mv / 1e3
    return found


def swings(f: ladder.Filter) -> tuple[float, ...]:
    """Each integrator output's peak swing a side (V) when the filter's output swings SWING_V."""
    a, b, out = f.realisation.matrices()
    return tuple(float(x) * SWING_V for x in ladder.node_peaks(a, b, out))


@dataclass(frozen=True)
class SwingRow:
    corner: str
    window_v: float
    swings_v: tuple[float, ...]

    @property
    def worst(self) -> tuple[int, float]:
        """The integrator with the least room and that room (V); a tie goes to the first."""
        room = [self.window_v - s for s in self.swings_v]
        k = min(range(len(room)), key=lambda i: room[i])
        return k, room[k]

    @property
    def failed(self) -> bool:
        return not self.worst[1] >= 0


def swing_table(node_swings_v: tuple[float, ...], windows_v: dict[str, float]) -> list[SwingRow]:
    bad = [k for k, v in windows_v.items() if not math.isfinite(v)]
    if bad or not all(math.isfinite(v) for v in node_swings_v):
        raise SynthesisError(f"a headroom window or a node swing is not finite ({', '.join(bad) or 'a swing'})")
    return [SwingRow(k, v, tuple(node_swings_v)) for k, v in windows_v.items()]


def least_room(rows: list[SwingRow]) -> SwingRow:
    """The corner whose worst node has the least room; a tie goes to the first."""
    if not rows:
        raise SynthesisError("no corners to pick the least room from")
    return min(rows, key=lambda r: r.worst[1])


# PAPER

def paper_beside_ours(s: Settings) -> list[tuple[str, float, float, float]]:
    """The paper's C1 to C4 beside ours at its 138 kHz and 100 kOhm: our realisation's, and the plain
    prototype's g_k/(omega R) at that cutoff (no scaling, one unit a resistor)."""
    ours = build(s, PAPER_R_OHM)
    ours = ladder.Filter(ours.realisation, PAPER_R_OHM, PAPER_FC_HZ)
    g = ladder.g_values(s.order, s.ripple_db)
    omega = 2 * math.pi * ours.f_edge_hz
    plain = [g[k] / (omega * PAPER_R_OHM) for k in range(s.order)]
    paper = list(PAPER_C_PF) + [math.nan] * (s.order - len(PAPER_C_PF))
    return [(f"C{k + 1}", paper[k], plain[k] * 1e12, ours.capacitors_f[k] * 1e12) for k in range(s.order)]


# REPORT

def report(data: dict | None = None) -> tuple[str, bool]:
    data = data if data is not None else design.load()
    s = settings(data)
    proto = ladder.prototype(s.order, s.ripple_db)
    error = ladder.check_cheby1(proto)
    wrong = ladder.cheby1_error(ladder.prototype(s.order, s.ripple_db, "resistance"))
    f = build(s)
    r = f.realisation
    c_choices = opamp.choices(data)
    sizes = opamp.read_sizes(c=c_choices)
    spread = opamp.read_spread()
    rows = swing_table(swings(f), windows(c_choices, sizes, spread))
    mim = data["mim"]
    try:
        plan = ladder.mim_plan(f, mim["unit_w_um"], mim["unit_l_um"])
        mim_text = (f"MiM: {plan.units} units of {plan.unit_pf:.3f} pF ({mim['unit_w_um']:g} x {mim['unit_l_um']:g} um) "
                    f"in the filter, {plan.area_um2(mim['gap_um']) / 1e6:.3f} mm2 drawn")
    except ladder.LadderError as err:
        plan, mim_text = None, f"MiM: {err}"
    out = [f"prototype: order {s.order}, {s.ripple_db:g} dB, g = " + ", ".join(f"{g:.4f}" for g in proto.g)
           + f" (g{s.order + 1} a load conductance, R_L = {proto.r_load:.4f} R_S)",
           f"fc over the ripple edge: {ladder.edge_ratio(s.order, s.ripple_db):.4f}; edge {f.f_edge_hz:.1f} Hz for "
           f"fc {s.fc_hz / 1e3:g} kHz",
           f"cheby1 check: {error:.2e} (tolerance {ladder.CHEBY1_TOL:g}); with g{s.order + 1} taken as a resistance "
           f"{wrong:.3g}",
           f"integrators (unit R0 {s.r0_ohm / 1e3:g} kOhm, {r.units} units a side):"]
    names = {-1: "in"}
    for k, row in enumerate(r.counts):
        parts = [f"{'+' if sign > 0 else '-'}{units} from {names.get(j, f'y{j + 1}')}"
                 for j, (units, sign) in sorted(row.items())]
        out.append(f"  y{k + 1}: C {f.capacitors_f[k] * 1e12:8.2f} pF  " + ", ".join(parts))
    out.append(mim_text)
    out.append(f"node swings a side at {2 * SWING_V:g} V peak differential out (V): "
               + " ".join(f"y{k + 1} {v:.3f}" for k, v in enumerate(rows[0].swings_v)))
    for row in rows:
        k, room = row.worst
        out.append(f"  {row.corner:16s} window {row.window_v:.3f} V  least room {room * 1e3:+.0f} mV (y{k + 1})"
                   + ("  FAIL" if row.failed else ""))
    tight = least_room(rows)
    out.append(f"  least room of all: {tight.worst[1] * 1e3:+.0f} mV at {tight.corner} (y{tight.worst[0] + 1})")
    out.append("the reference paper's 138 kHz, 100 kOhm set beside ours (pF, for comparison only):")
    for name, paper, plain, ours in paper_beside_ours(s):
        out.append(f"  {name}: paper {paper:.3f}, plain prototype {plain:.2f}, ours {ours:.2f}")
    return "\n".join(out), any(row.failed for row in rows)


def main() -> int:
    start = time.monotonic()
    text, failed = report()
    print(text)
    print(f"step 3 took {time.monotonic() - start:.1f} s")
    if failed:
        print("synthesis failed: a node swings past the op-amp's headroom window")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
