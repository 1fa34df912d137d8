from __future__ import annotations

import math
import os
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path


from .. import ROOT
from ..kit import design, pdk
from ..kit import publish
from . import cmloop, linearity, opamp, phase, polefit, predict

DOC = ROOT / "docs" / "opamp.md"
GENERATOR = "designsizer/opamp/opampdoc.py (make opamp-doc)"
ROLE_TEXT = {
    "MB1": "reference diode (pin ibias)", "MB2": "cascode bias source", "MB3": "cascode replica over R_B",
    "M0": "tail", "M3": "tail cascode, gate at vcm", "M1": "input pair", "M2": "input pair",
    "M9": "load cascode", "M10": "load cascode", "M11": "load", "M12": "load",
    "M5": "second stage", "M6": "second stage", "M7": "second-stage source", "M8": "second-stage source",
    "M19": "sense pair tail", "M20": "sense pair tail", "M22": "CM sense, output side", "M23": "CM sense, output side",
    "M15": "CM sense, vcm side", "M16": "CM sense, vcm side", "M17": "CM sense, vcm side",
    "M18": "CM sense, vcm side", "M26": "CMFB diode to the load gates",
}
PINS = (("inp, inn", "input", "the differential input, at the virtual grounds of the integrator"),
        ("outp, outn", "output", "the differential output"),
        ("vcm", "input", "the common-mode reference of the outputs and the tail cascode's gate"),
        ("ibias", "bias", "the reference current, drawn out of the pin through the PMOS diode MB1"),
        ("vdd, vss", "supply", "1.8 V and ground"))
# The op-amp of commit 7153a71 (sense pairs gated by the outputs, vcm 0.370 V) through the linearity
# benches once, in today's load: `python3 -m designsizer.cli linearity --netlist ... --vcm 0.370`,
# 2026-12-24. Corner: (CM ripple at 2f mVpp, largest CM excursion mV, THD of the integrator of legs dB).
OLD_OPAMP = {
    "tt": (2.6246, 5.091, -54.61), "ss_cold_rchigh": (7.0009, 9.479, -44.90), "ff_hot_rclow": (1.3263, 3.969, -58.59),
    "sf_hot": (2.6093, 5.658, -57.10), "fs_cold": (2.1132, 3.978, -52.58), "ss_hot_rchigh": (1.1411, 2.862, -63.28),
    "ff_cold_rclow": (6.6532, 9.837, -43.33),
}
GBW_AIM_HZ = 5e6               # the ladder's ripple without the lead resistor needs about this
SHOWN = ("MB1", "MB2", "MB3", "M0", "M3", "M1", "M9", "M11", "M5", "M7", "M19", "M22", "M15", "M26")


def short(device: str) -> str:
    return device.removeprefix("sky130_fd_pr__")


def noise_parts(c: opamp.Choices, s: opamp.Sizes, op: opamp.OperatingPoint) -> dict[str, float]:
    """Each group's share of the model's input-referred noise over the band, uVrms."""
    return opamp.noise_parts(op, opamp.model(c, s, op))


@dataclass(frozen=True)
class Runs:
    rows: list[predict.Row]
    fits: list[polefit.Row]
    linearity: list[linearity.Row]
    loops: list[cmloop.Point]
    phase: phase.Result
    seconds: dict[str, float]


def run_all(workers: int | None = None) -> Runs:
    """The prediction check, the linearity, CM loop and phase benches, each timed on its own."""
    workers = workers or os.cpu_count()
    seconds, found = {}, {}
    for name, call in (("predict", lambda: predict.run(workers=workers)),
                       ("pole-fit", lambda: polefit.read_run(predict.RUN_ROOT, ("driven",))),
                       ("linearity", lambda: linearity.run(workers=workers)),
                       ("cm-loop", lambda: cmloop.run(workers=workers)),
                       ("phase", lambda: phase.run(workers=workers))):
        start = time.monotonic()
        found[name] = call()
        seconds[name] = time.monotonic() - start
    return Runs(found["predict"], found["pole-fit"], found["linearity"], found["cm-loop"], found["phase"], seconds)


def failures(runs: Runs) -> list[str]:
    bad = [f"prediction {r.case} {r.corner}: {', '.join(r.failed)}" for r in runs.rows if r.failed]
    bad += [f"linearity {r.corner}: {', '.join(r.failed)}" for r in runs.linearity if r.failed]
    bad += [f"CM loop {p.corner} {p.condition.name}: {'; '.join(cmloop.failures(p))}" for p in runs.loops
            if cmloop.failures(p)]
    return bad + [f"phase {b}" for b in phase.failures(runs.phase)]


def sense_network(c: opamp.Choices, s: opamp.Sizes, op: opamp.OperatingPoint) -> dict[str, float]:
    """The averaging network at a corner: its zero and pole with the sense gates, the share of the
    output load it takes, and the output CM that a 1 % mismatch of its parts leaves under the swing."""
    corner = pdk.corner_by_name(op.corner)
    r = opamp.poly_ohm(s.r_avg_l_um, corner)
    c_avg = opamp.c_avg_farad(s, corner)
    c_gates = 2 * op.op["M22"].cgg_f
    r_out = c.load.r_out_kohm * 1e3
    return {"r_kohm": r / 1e3, "c_pf": c_avg * 1e12, "c_gates_pf": c_gates * 1e12,
            "zero_khz": 1 / (2 * math.pi * r * c_avg) / 1e3,
            "pole_khz": 1 / (2 * math.pi * r * (c_avg + c_gates / 2)) / 1e3,
            "divider": c_avg / (c_avg + c_gates / 2),
            "load_share": r_out / r,
            "poly_um": 2 * s.r_avg_l_um, "mim_um2": 2 * s.c_avg_w_um * s.c_avg_l_um,
            "c_c_um2": 2 * s.c_c_units * s.mim_w_um * s.mim_l_um,
            "mismatch_mv": 0.01 / 4 * 2 * opamp.SWING_V * 1e3}


def gbw_cost(c: opamp.Choices, spread: dict[str, float], gbw_hz: float) -> dict[str, float]:
    """What a GBW of GBW_AIM_HZ at the slowest corner costs: g_m1 and g_m2 scale together at their
    gm/ID, because C_C is already near the least that the second pole allows, so the tail and both
    output branches scale by the same factor."""
    scale = GBW_AIM_HZ / gbw_hz
    extra_ua = (scale - 1) * (c.tail_ua + 2 * c.out_ua)
    four = opamp.AMPLIFIERS * extra_ua * max(spread[k] for k in opamp.corner_names(spread))
    return {"scale": scale, "extra_ua": extra_ua, "four_worst_ua": four}


# THE DOCUMENT

@dataclass(frozen=True)
class Sizing:
    """The sizing that the document describes: the choices, the sizes, the bias spread, and the
    operating point, model and vcm table that step 2 derives from them."""
    choices: opamp.Choices
    sizes: opamp.Sizes
    spread: dict[str, float]
    ops: dict[str, opamp.OperatingPoint]
    models: dict
    vcm_table: dict

    @property
    def corners(self) -> list[str]:
        return list(self.ops)

    @property
    def tt(self) -> opamp.OperatingPoint:
        return self.ops["tt"]


def sizing() -> Sizing:
    c = opamp.choices(design.load())
    s = opamp.read_sizes()
    spread = opamp.read_spread()
    _, found = opamp.report(c, s, spread)
    return Sizing(c, s, spread, found["ops"], found["models"], found["vcm_table"])


def chosen_rows(rows: list[predict.Row]) -> list[predict.Row]:
    return [r for r in rows if r.case == predict.CHOSEN]


def opening(z: Sizing) -> list[str]:
    c, tt = z.choices, z.tt
    out = [f"<!-- Generated by {GENERATOR} from designs/filter/sizes.toml, the tables and the runs of the "
           "prediction, linearity, CM loop and phase checks. -->",
           "# Op-amp ds_fd_opamp",
           "",
           "The four integrators of the filter share one two-stage fully differential op-amp, drawn after the "
           "reference paper's section 3. A PMOS input pair drives a cascoded NMOS load, and NMOS common-source "
           "stages with PMOS sources drive the outputs. Each side is compensated by a Miller capacitor in series "
           "with a nulling resistor. A poly part from each output to the node cms, with a MiM across it, forms "
           "the outputs' average, and two sense pairs compare it with vcm. Their output sides feed a diode "
           "(M26) whose voltage drives the load gates, which is the voltage CMFB. Their vcm sides inject their "
           "current straight into the first-stage outputs, which is the current CMFB. Every current is a mirror "
           "of the reference current that leaves through the PMOS diode at pin ibias.",
           "",
           "| pin | kind | function |",
           "|---|---|---|"]
    out += [f"| {pin} | {kind} | {what} |" for pin, kind, what in PINS]
    return out + [
        "",
        f"The reference current is {c.ibias_ua:g} uA at tt. The schematic is cells/ds_fd_opamp.spice, written "
        "by `make netlists` from designs/filter/sizes.toml, which `make size` writes from "
        "designs/filter/design.toml and the gm/ID tables.",
        "",
        "We made these choices, which the paper does not show, each for a reason found in the sizing or the "
        "benches.",
        "",
        "- The input pair is pfet_01v8_lvt with its well at the tail cascode's source. The body effect lifts "
        f"its VSG to {tt.op['M1'].vgs_v:.2f} V at tt, so the pair stays saturated above the first-stage "
        "outputs, and its flicker noise is lower than that of pfet_01v8.",
        "- The tail is cascoded by M3, whose gate is at vcm and whose body sits in the pair's well at its own "
        "source. The virtual grounds' CM follows the output CM through the integrator's resistors and moves "
        "the tail node, so the tail's output conductance closes a positive CM loop inside the CMFB loop. "
        "With M3 at L 1 um and the loads and sense re-sized for noise, the CM return ratio at the sense gates "
        "started negative at tt (a right-half-plane open-loop pole near 1 Hz). An ideal tail current or an "
        "ideal M0 removed it, so M3 went to L 2 um at gm/ID 16. Its body at its source lowers its VSG, which "
        "gives M0 70 to 100 mV more headroom.",
        "- The cascode gate is a replica of the cascode (MB3, one of its fingers) over a poly part R_B. Its "
        "drop follows T/R_ref times R_B, so the load's drain voltage rises with temperature as the load's "
        "VDSAT does, and the poly spread cancels.",
        "- The CM sense is linear (DR21). A sense pair whose gates see the outputs turns the +-0.15 V swing "
        "into a 2f ripple on the output CM, which the triode tuning elements turn into HD3. The averaging "
        "parts carry no DC current, and each has a MiM across it that keeps the CM loop's phase (DR26).",
        f"- R_Z is {c.rz_gm2:g}/g_m2 at tt rather than 1/g_m2. The lead resistor in series with C_F and the "
        "virtual ground's capacitance put a pole in the feedback factor, and the zero moved into the left "
        "half-plane pays the phase back (DR27).",
        ""]


def sizes_section(z: Sizing, loops: list[cmloop.Point], run: str) -> list[str]:
    c, s, tt = z.choices, z.sizes, z.tt
    tt_corner = pdk.corner_by_name("tt")
    c_c_pf = opamp.c_c_farad(s, tt_corner) * 1e12
    r_z_k = opamp.poly_ohm(s.r_z_l_um, tt_corner) / 1e3
    r_b_k = opamp.poly_ohm(s.r_b_l_um, tt_corner) / 1e3
    net = sense_network(c, s, tt)
    cm_least = min(p.cm.pm_deg for p in loops if cmloop.complete(p))
    out = ["## Sizes",
           "",
           f"Sizes and operating point at tt ({run}, from the tables). Devices of a pair or a group are alike, "
           "so one of each is shown. Each device is whole fingers of a tabled width. I is the current that the "
           "tables give at the gm/ID solved for the branch's current, which lies within about 2 % of it off "
           "the grid.",
           "",
           "| instance | role | device | W (um) | L (um) | fingers | I at tt (uA) | gm/ID (1/V) | VGS (V) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for name in SHOWN:
        d, o = s.devices[name], tt.op[name]
        out.append(f"| {name} | {ROLE_TEXT[name]} | {short(d.device)} | {d.w_um:.2f} | {d.l_um:g} | {d.nf} | "
                   f"{o.id_a * 1e6:.2f} | {o.gm_id:.1f} | {o.vgs_v:.3f} |")
    return out + [
        "",
        f"C_C is {s.c_c_units} cap_mim_m3_1 units of {s.mim_w_um:g} x {s.mim_l_um:g} um a side ({c_c_pf:.2f} pF "
        f"at tt), sized for a GBW of {c.gbw_ratio:g} times the 12 kHz top cutoff at the lowest-current corner "
        f"with the integrator load. R_Z is res_xhigh_po_0p35 of L {s.r_z_l_um:g} um ({r_z_k:.2f} kOhm at tt, "
        f"{c.rz_gm2:g}/g_m2 at tt). R_B is res_xhigh_po_0p35 of L {s.r_b_l_um:g} um ({r_b_k:.1f} kOhm at tt).",
        "",
        f"Each averaging part is res_xhigh_po_0p35 of L {s.r_avg_l_um:g} um ({net['r_kohm']:.0f} kOhm at tt) "
        f"with a cap_mim_m3_1 of {s.c_avg_w_um:g} x {s.c_avg_l_um:g} um ({net['c_pf']:.2f} pF) across it, its "
        "bottom plate on the output. We sized the network as follows.",
        "",
        f"- Load. The two parts in series load the outputs by {2 * net['r_kohm'] / 1e3:.0f} MOhm differential, "
        f"which adds {net['load_share'] * 100:.0f} % to the conductance of the {c.load.r_out_kohm:g} kOhm that "
        "the filter's resistors put on each output.",
        f"- Pole and zero. With the gates of M22 and M23 ({net['c_gates_pf']:.2f} pF at tt) the network has a "
        f"zero at {net['zero_khz']:.0f} kHz and a pole at {net['pole_khz']:.0f} kHz, and above both it is a "
        f"capacitive divider of {net['divider']:.2f}. That lowers the CM loop's crossover without a phase "
        f"dip, and the CM margins below are at least {cm_least:.1f} degrees.",
        f"- Mismatch. A 1 % mismatch between the two parts moves the sensed CM by {net['mismatch_mv']:.2f} mV "
        "at the signal frequency under the full swing, and not at all at DC, since no DC current flows.",
        f"- Area. The two parts are {net['poly_um']:.0f} um of 0.35 um poly and the two MiMs "
        f"{net['mim_um2']:.0f} um2, against {net['c_c_um2']:.0f} um2 of C_C.",
        "",
        "The integrator that each side drives in the benches comes from design.toml's [opamp_load] until step "
        f"3 supplies it. C_F is {c.load.c_f_pf:g} pF, the smallest capacitor of a 10 kHz ladder at 1 MOhm, "
        f"in series with a lead resistor of {c.load.r_lead_ohm / 1e3:.1f} kOhm ({c.load.lead_ns:g} ns with "
        f"C_F), with R_F {c.load.r_f_kohm:g} kOhm across both. {c.load.r_in_kohm:g} kOhm runs from the virtual "
        f"ground to vcm, and {c.load.r_out_kohm:g} kOhm from the output to vcm. The virtual ground carries "
        f"{c.load.c_in_pf:g} pF of elements and wiring besides M1's own gate ({tt.op['M1'].cgg_f * 1e12:.1f} pF "
        f"at tt), and the output {c.load.c_out_pf:g} pF. The filter's outputs drive at most "
        f"{c.load.c_out_pf:g} pF to ground on each side, their own wiring included, and no resistive load "
        "besides the filter's own resistors: that is the load at which the margins below are measured. A larger "
        "load needs a buffer.",
        ""]


def headroom_section(z: Sizing, rows: list[predict.Row], lin: list[linearity.Row], run: str) -> list[str]:
    c, s, corners = z.choices, z.sizes, z.corners
    worst_vcm = z.vcm_table[s.vcm_v]
    widest = linearity.largest_excursion(lin)
    node_worst_mv = max(abs(e) for r in rows for e in r.node_errors.values()) * 1e3
    out = ["## VCM and headroom",
           "",
           f"vcm is {s.vcm_v:.3f} V: the lowest value in 0.30 to 0.45 V (5 mV steps) at which every device keeps "
           f"at least {c.margin_mv:g} mV of saturation margin at every corner, at both ends of the +-30 mV vcm band "
           f"and at both ends of the +-0.15 V output swing, with the output CM moved by {c.cm_excursion_mv:g} mV. "
           "The lowest qualifying value is taken because a low vcm gives the tuning devices at the virtual "
           "grounds more overdrive. The worst margin there is "
           f"{worst_vcm[2] * 1e3:.0f} mV ({worst_vcm[1]} at {worst_vcm[0]}).",
           "",
           f"The {c.cm_excursion_mv:g} mV is an allowance for the output CM's largest distance from vcm under the "
           "full swing. The linearity check below measures it at every corner and fails a corner past the "
           f"allowance. The largest measured is {widest.ripple.excursion_mv:.2f} mV at {widest.corner}, almost all "
           "of it the CMFB's static offset.",
           "",
           "The margin is VDS less VDSAT (magnitudes) at the worse end of the band and the swing, from table "
           "lookups of every device at the corner's own reference current. The sense gates see the averaged "
           "CM, not the swing. The node voltages that it rests on "
           f"agree with ngspice within {node_worst_mv:.0f} mV in every row of the prediction check below.",
           "",
           f"Margins in mV at vcm {s.vcm_v:.3f} V ({run}):",
           "",
           "| device | " + " | ".join(corners) + " |",
           "|---|" + "---|" * len(corners)]
    margins = {k: opamp.margins(op, s.vcm_v, excursion_v=c.cm_excursion_mv / 1e3) for k, op in z.ops.items()}
    for dev in next(iter(margins.values())):
        out.append(f"| {dev} | " + " | ".join(f"{margins[k][dev] * 1e3:.0f}" for k in corners) + " |")
    out += ["", "The worst margin over devices and corners against vcm:", "",
            "| vcm (V) | worst margin (mV) | device | corner |", "|---|---|---|---|"]
    for vcm, (corner, dev, m) in z.vcm_table.items():
        if round(vcm * 1000) % 20 == 0 or vcm == s.vcm_v:
            out.append(f"| {vcm:.3f} | {m * 1e3:.0f} | {dev} | {corner} |")
    return out + [""]


def model_section(z: Sizing, rows: list[predict.Row], run: str) -> list[str]:
    out = ["## Equation model",
           "",
           "The model is the paper's eq. 3 to 7 as given: A(s) = a (1 - s tau_z) / (1 + b s + c s^2 + d s^3), "
           "with a = g_m1 g_m2 R_1 R_2, the zero coded as tau_z = C_C (1/g_m2 - R_Z) so that tau_z = 0 is no "
           "zero, p1 = -1/((1 + g_m2 R_2) R_1 C_C), p2 = -g_m2 C_C/(C_1 C_2 + C_C C_1 + C_C C_2), p3 = -1/(R_Z C_1) "
           "and z1 = 1/tau_z. R_1 is the input pair's output resistance in parallel with the cascoded load's, "
           "g_ds9 g_ds11/(g_m9 + g_mb9 + g_ds9), and the current CMFB devices'. C_1 holds the second stage's gate and the drains at the first-stage output. "
           "R_2 and C_2 hold the second stage, the averaging network (its part and MiM to the sense node, a "
           "virtual ground for the differential signal), the output resistors and wiring, and C_F in series "
           "with the virtual ground's capacitance. The differential loop gain is A(s) times the integrator's "
           "feedback factor, whose feedback branch is C_F in series with the lead resistor, across R_F. The CM "
           "loop gain runs through the averaging network's zero and pole with the sense gates, then through "
           "the same two stages from the sense pairs' transconductance, with the pole of the CMFB diode and "
           "the load gates.",
           "",
           "Coefficients, poles and zero per corner, with ngspice's DC gain and -3 dB frequency of the same "
           f"op-amp beside them (the first point of the sweep, 40 a decade, below -3 dB; {run}). The next "
           "section holds p2, p3 and z1 against a fit of the simulated response.",
           "",
           "| corner | a (dB) | b (s) | c (s^2) | d (s^3) | tau_z (s) | p1 (Hz) | p2 (Hz) | p3 (Hz) | z1 (Hz) | "
           "ngspice DC gain (dB) | ngspice -3 dB (Hz) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    sims = {r.corner: r.sim for r in chosen_rows(rows)}
    for k, m in z.models.items():
        sim = sims.get(k)
        p3 = f"{-m.p3 / 2 / math.pi:.3g}" if m.p3 is not None else "none"
        z1 = f"{m.z1 / 2 / math.pi:.3g}" if m.z1 is not None else "none"
        ref = f"{sim.a0_db:.1f} | {sim.p1_hz:.0f}" if sim else "not run | not run"
        out.append(f"| {k} | {m.a0_db:.1f} | {m.b:.3g} | {m.c:.3g} | {m.d:.3g} | {m.tau_z:.3g} | "
                   f"{-m.p1 / 2 / math.pi:.3g} | {-m.p2 / 2 / math.pi:.3g} | {p3} | {z1} | {ref} |")
    return out + [
        "",
        "A z1 of either sign above 1 GHz is the zero nearly cancelled by R_Z. R_Z is poly and g_m2 moves with "
        "the corner, so tau_z is not 0 away from tt.",
        ""]


def pole_fit_section(rows: list[predict.Row], fits: list[polefit.Row], run: str) -> list[str]:
    chosen_fits = [f for f in fits if f.case == predict.CHOSEN]
    ratios = {name: [m.ratio for f in chosen_fits for m in f.pairing.matches if m.name == name]
              for name in polefit.ROOTS}

    def spread_of(name: str) -> str:
        low, high = (min(ratios[name]) - 1) * 100, (max(ratios[name]) - 1) * 100
        return f"{low:+.0f} to {high:+.0f} %"

    zeros_hz = [abs(m.fitted) / (2 * math.pi) for f in chosen_fits for m in f.pairing.matches
                if m.name == polefit.PAIR_ZERO]
    gbw_by_corner = {r.corner: r.simulated["gbw_hz"] for r in chosen_rows(rows)}
    zero_over_gbw = [abs(m.fitted) / (2 * math.pi) / gbw_by_corner[f.corner] for f in chosen_fits
                     for m in f.pairing.matches if m.name == polefit.PAIR_ZERO]
    return [
        "## Poles and zeros against a fit of the simulated response",
        "",
        "ngspice's pz analysis gives up on this circuit, so we fit a rational function to the op-amp's own "
        "simulated gain from the prediction check's runs (vector fitting with pole relocation, "
        "designsizer/opamp/polefit.py, weighted for relative error over "
        f"{polefit.OPAMP_BAND_HZ[0]:g} Hz to {polefit.OPAMP_BAND_HZ[1] / 1e6:g} MHz). The degree is the least "
        f"whose largest relative error falls under {polefit.OPAMP_ERROR_BOUND:g}, and each fitted root is "
        "paired with the nearest of the model's. These are reference points, not pass marks. Each cell is "
        f"fitted / model (ratio of magnitudes) in Hz, negative in the left half-plane ({run}):",
        "",
        polefit.table(fits, "driven"),
        "",
        f"p1 lands within {spread_of('p1')} of the model and z1 within {spread_of('z1')}. p2 lies "
        f"{spread_of('p2')} and p3 {spread_of('p3')} from it. The fit also finds a right-half-plane zero "
        f"at {min(zeros_hz) / 1e6:.0f} to {max(zeros_hz) / 1e6:.0f} MHz that the model does not have. It "
        "is the input pair's own transcapacitance: in saturation the kit's charge partition gives M1's drain "
        "40 % of the channel charge, so the gate pushes a current s C_dg into the first-stage output that "
        "opposes g_m1, and the two cancel at g_m1/C_dg. M1 is long and wide, so the zero sits only "
        f"{min(zero_over_gbw):.0f} to {max(zero_over_gbw):.0f} times above the GBW. The table's hand column is "
        "g_m1/(0.4 C_gs1) from the gm/ID tables. The "
        "-5.6 MHz zero and the doublet near -20 kHz belong to the integrator load (where Z_F + Z_in = 0), "
        "not to the op-amp.",
        ""]


def prediction_section(z: Sizing, rows: list[predict.Row], run: str) -> list[str]:
    s = z.sizes
    by_case = {(r.case, r.corner): r for r in rows}
    zero_row, chosen_row = by_case[("rz_0", "tt")], by_case[(predict.CHOSEN, "tt")]
    z_ratio = zero_row.model.z1 / (2 * math.pi) / zero_row.model.gbw_hz
    pm_drop = chosen_row.simulated["pm_diff_deg"] - zero_row.simulated["pm_diff_deg"]
    out = ["## Prediction check",
           "",
           "`make predict` sizes nothing. It writes the op-amp of designs/filter/sizes.toml and the cases of "
           "tests/cases/opamp_*.toml (the same op-amp at R_Z = 0 and at R_Z = 2/g_m2) into build/predict, "
           "simulates each in its integrator load, and holds the model to ngspice. The benches are "
           "benches/opamp_loop.spice and benches/opamp_noise.spice, run with every bench resistor noiseless.",
           "",
           "Each run starts from nodesets at vcm and at the model's inner node voltages, and its operating point "
           "is refused unless the supply current is positive and the output CM lies within 50 mV of vcm. Without "
           "the nodesets at vcm the R_Z = 2/g_m2 case once settled with both outputs at 4 mV and a supply current "
           "of -4.2 mA, which the check had read as a loop gain of 1e-7 (`make predict`, tt, 2026-12-24). With "
           "the averaging network and nodesets at vcm alone, ngspice reached the operating point at "
           "ss_cold_rchigh only after gmin stepping had failed on a singular matrix, which the run treats as an "
           "error, so the inner nodes start at the model's values.",
           "",
           "- GBW is where the op-amp's own gain v(outp, outn)/v(gp, gn) falls through 1, with its gates driven "
           "at the break and the integrator load at its output. It is formed from the two injection runs so "
           "that no current crosses the break, because in the voltage run alone the feedback branch also "
           "carries the injection to the output, which read the GBW 8 to 10 % low.",
           "- The phase margins come from Tian's double injection (a series voltage and a shunt current, "
           "differential at the input pair's gates, common-mode between the sense node cms and the sense "
           "gates), with "
           "T = (Tv Ti - 1)/(Tv + Ti + 2). The break leaves the operating point alone.",
           "- Noise is the input-referred noise at the gate of M1, integrated over 100 Hz to 10 kHz, with the loop "
           "closed.",
           "- idd is the op-amp's own supply current, the reference current included.",
           "",
           f"The check passes when GBW, both margins and noise are within 25 %, idd and each of its "
           f"{len(opamp.BRANCHES)} mirrored branches within {predict.BRANCH_TOL:.0%} of its device's simulated drain "
           f"current, each noise group of the model above a tenth of the total within {predict.GROUP_TOL:.0%} of "
           "ngspice's own noise of that group's devices, and the seven node voltages within "
           f"{predict.NODE_TOL_V * 1e3:.0f} mV. A nan, an inf or a missing figure, branch or group fails it, and "
           "the check refuses to run without the cases at R_Z = 0 and R_Z = 2/g_m2. "
           f"Results ({run}, predicted/simulated):",
           "",
           "| case | corner | GBW (MHz) | PM diff (deg) | PM CM (deg) | noise (uVrms) | idd (uA) | worst node (mV) | "
           "worst branch | worst noise group | output CM - vcm (mV) | result |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        node = max(r.node_errors, key=lambda k: abs(r.node_errors[k]))
        cells = []
        for key, scale, digits in (("gbw_hz", 1e-6, 3), ("pm_diff_deg", 1, 1), ("pm_cm_deg", 1, 1),
                                   ("noise_uvrms", 1, 2), ("idd_ua", 1, 1)):
            cells.append(f"{r.predicted[key] * scale:.{digits}f} / {r.simulated[key] * scale:.{digits}f} "
                         f"({r.errors[key]:+.0%})")
        branch = max(r.branch_errors, key=lambda k: abs(r.branch_errors[k]))
        group = max(r.group_errors, key=lambda k: abs(r.group_errors[k]))
        out.append(f"| {r.case} | {r.corner} | " + " | ".join(cells)
                   + f" | {node} {r.node_errors[node] * 1e3:+.0f} | {branch} {r.branch_errors[branch]:+.1%} | "
                   f"{group.split(' M')[0]} {r.group_errors[group]:+.0%} | {(r.sim.vocm_v - s.vcm_v) * 1e3:+.0f} | "
                   + ("pass" if not r.failed else "FAIL " + ", ".join(r.failed)) + " |")
    return out + [
        "",
        f"At R_Z = 0 the zero sits in the right half-plane at {z_ratio:.1f} times the GBW and takes "
        f"{pm_drop:.0f} degrees off the simulated margin. The fault z1_sign_flipped "
        "(tests/faults/z1_sign_flipped.patch, a [[fault]] of signoff/filter.toml with command `make predict`) "
        "flips the zero's sign in the model, which then predicts the R_Z = 0 op-amp about as the R_Z = 2/g_m2 "
        "row and the other way round, and the check fails on both rows.",
        ""]


def noise_section(z: Sizing, rows: list[predict.Row], run: str) -> list[str]:
    c, s = z.choices, z.sizes
    chosen = chosen_rows(rows)
    noise_sim = {r.corner: r.simulated["noise_uvrms"] for r in chosen}
    over_aim = [k for k, v in noise_sim.items() if v > 4.0]
    out = ["## Noise",
           "",
           "The input-referred noise over 100 Hz to 10 kHz by device group, the model's against ngspice's own "
           "integrated noise of the group's devices, and in total, per corner (uVrms, model / ngspice, "
           f"{run}). We aim at 4 uVrms at every corner.",
           "",
           "| corner | " + " | ".join(opamp.NOISE_DEVICES) + " | total |",
           "|---|" + "---|" * (len(opamp.NOISE_DEVICES) + 1)]
    sims_by_corner = {r.corner: r.sim for r in chosen}
    for k in z.corners:
        parts = noise_parts(c, s, z.ops[k])
        groups = sims_by_corner[k].groups_uvrms
        out.append(f"| {k} | " + " | ".join(f"{parts[g]:.2f} / {groups[g]:.2f}" for g in opamp.NOISE_DEVICES)
                   + f" | {z.models[k].noise_uvrms:.2f} / {noise_sim[k]:.2f} |")
    return out + [
        "",
        "Flicker noise of the loads dominates. They are nfet_01v8_lvt at the longest length in the tables "
        f"(10 um), at gm/ID {c.roles['load'].gm_id:g}. At that length the kit's flicker noise, referred to the "
        "input, falls as the loads widen, but each step costs CM phase through the larger gates at the CMFB "
        "diode, so we stopped there. The sense pairs are at L 10 um, which lowers the flicker noise that "
        "their vcm sides inject into the first-stage outputs. "
        + (f"The aim is missed at {', '.join(over_aim)}, by at most "
           f"{max(noise_sim[k] for k in over_aim) - 4.0:.2f} uVrms. The thermal noise of the pair and the loads "
           "alone comes to about 2.5 uVrms at the hot corners (a hand estimate from 4 kT gamma/g_m), and a "
           "longer load needs tables past L 10 um."
           if over_aim else "The aim is met at every corner."),
        ""]


def linearity_section(z: Sizing, lin: list[linearity.Row]) -> list[str]:
    c = z.choices
    thd_worst = linearity.worst(lin)
    old_ripple = [v[0] for v in OLD_OPAMP.values()]
    new_ripple = [r.ripple.ripple_mv_pp * 1e3 for r in lin]
    gained = {r.corner: OLD_OPAMP[r.corner][2] - r.thd.thd_db for r in lin if r.corner in OLD_OPAMP}
    out = ["## Linearity in the integrator",
           "",
           "`make linearity` drives the op-amp in its integrator load with a 2 kHz sine sized for 0.6 Vpp "
           "differential at the output, at every corner. The CM ripple bench uses the ideal resistors of the "
           "load and reports the output CM's component at 4 kHz and its largest distance from vcm. The THD "
           "bench replaces R_in and R_F by unit legs (designs/filter/design.toml's [leg], the MOS end at the "
           "virtual ground) at the vctrl that sets a leg to R_F, which is the leg's 10 kHz setting. It runs "
           "twice, with the op-amp as drawn and with a bench copy whose averaging network is replaced by an "
           "ideal average (a VCVS). THD counts harmonics 2 to 9 of two periods after one. The check fails a "
           f"corner whose THD is more than {linearity.THD_TOL_DB:g} dB from the ideal average's, or whose CM "
           f"excursion exceeds the {c.cm_excursion_mv:g} mV allowance.",
           "",
           "The op-amp as drawn beside the op-amp of the first part of step 2, whose sense pairs saw the outputs "
           "(commit 7153a71, vcm 0.370 V, run once through the same benches in the same load with "
           "`python3 -m designsizer.cli linearity --netlist ... --vcm 0.370`, 2026-12-24):",
           "",
           "| corner | vctrl (V) | CM ripple at 2f (mVpp) | CM excursion (mV) | THD (dB) | THD, ideal average (dB) | "
           "difference (dB) | old op-amp: CM ripple (mVpp) | old: excursion (mV) | old: THD (dB) | result |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in lin:
        old = OLD_OPAMP.get(r.corner)
        old_cells = f"{old[0]:.2f} | {old[1]:.2f} | {old[2]:.1f}" if old else "not run | not run | not run"
        ref = f"{r.reference.thd_db:.2f} | {r.difference_db:+.2f}" if r.reference else "none | none"
        out.append(f"| {r.corner} | {r.vctrl_v:.3f} | {r.ripple.ripple_mv_pp:.4f} | {r.ripple.excursion_mv:.2f} | "
                   f"{r.thd.thd_db:.2f} | {ref} | {old_cells} | "
                   + ("pass" if not r.failed else "FAIL " + ", ".join(r.failed)) + " |")
    return out + [
        "",
        f"The linear sense takes the 2f ripple from {min(old_ripple):.1f} to {max(old_ripple):.1f} mVpp down "
        f"to {min(new_ripple):.1f} to {max(new_ripple):.1f} uVpp, and the op-amp's THD stays within "
        f"{abs(thd_worst.difference_db):.2f} dB of the ideal average ({thd_worst.corner}). The THD that "
        "remains is the legs' own, which step 4 chooses. The old op-amp's THD in the same bench was "
        f"{min(gained.values()):.1f} ({min(gained, key=gained.get)}) to {max(gained.values()):.1f} dB "
        f"({max(gained, key=gained.get)}) worse.",
        ""]


def phase_section(z: Sizing, result: phase.Result, run: str) -> list[str]:
    c = z.choices
    out = ["## Integrator phase error (DR20)",
           "",
           "`make phase` measures the loaded integrator's phase against the same elements with an ideal op-amp, "
           "arg(H_sim/H_ideal), at 8, 10 and 12 kHz, without and with the lead resistor "
           f"({c.load.r_lead_ohm / 1e3:.1f} kOhm in series with C_F). Without it the error is the op-amp's share, "
           "about -f/(beta GBW). In this lossy integrator R_F takes back part of the lead's phase, since "
           "1/(2 pi f C_F) is near R_F here, so the residual is larger than in the ladder's lossless "
           "integrators. The lead resistor itself is step 3's to size with the filter's own elements "
           f"({run}, degrees):",
           "",
           "| corner | no lead 8 kHz | no lead 10 kHz | no lead 12 kHz | lead 8 kHz | lead 10 kHz | lead 12 kHz |",
           "|---|---|---|---|---|---|---|"]
    for r in result.rows:
        out.append(f"| {r.corner} | " + " | ".join(f"{v:+.3f}" for v in r.no_lead_deg + r.lead_deg) + " |")
    hand = result.hand
    return out + [
        "",
        f"The hand value at {hand.corner} and {hand.f_hz / 1e3:g} kHz with the simulated GBW "
        f"({hand.gbw_hz / 1e6:.3f} MHz) is {hand.hand_deg:+.3f} degrees against {hand.simulated_deg:+.3f} "
        f"simulated ({hand.error:+.0%}).",
        ""]


def loops_section(z: Sizing, rows: list[predict.Row], loops: list[cmloop.Point], run: str) -> list[str]:
    pm_diff = [r.simulated["pm_diff_deg"] for r in chosen_rows(rows)]
    rhp = [p for p in loops if cmloop.complete(p) and p.cm.rhp]
    rhp_corners = sorted({p.corner for p in rhp}, key=z.corners.index)
    rhp_conditions = sorted({f"vdd {p.condition.vdd_v:g} V and vcm {p.vcm_v:.3f} V" for p in rhp})
    loop_least, loop_name, loop_pm = cmloop.least_margin(loops)
    late = cmloop.slowest(loops)
    out = ["## The loops over the vcm band and the supply (DR25, DR26, DR27)",
           "",
           "`make cm-loop` runs both loops at every corner at the two ends of the vcm band (at 1.8 V) and at vdd "
           "1.62 and 1.98 V (at vcm), and a CM step of 1 uA into each output in the integrator load. The CM "
           "return ratio's sign at low frequency is reported. A negative one is a right-half-plane open-loop "
           "pole, which is judged by the closed loop: the step must settle within 0.1 mV by 10 us with no "
           f"growing ringing. The differential margin must be at least {cmloop.pm_limits_deg()['diff']:g} degrees "
           f"and the CM margin {cmloop.pm_limits_deg()['cm']:g}, the specification's rows for the filter ({run}):",
           "",
           "| corner | condition | vcm (V) | vdd (V) | PM diff (deg) | PM cm (deg) | CM return ratio at 1 Hz | "
           "RHP pole | step settles (us) | overshoot | result |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for pt in loops:
        bad = cmloop.failures(pt)
        if not cmloop.complete(pt):
            out.append(f"| {pt.corner} | {pt.condition.name} | {pt.vcm_v:.3f} | {pt.condition.vdd_v:.2f} | "
                       f"FAIL {bad[0]} | | | | | | FAIL |")
            continue
        out.append(f"| {pt.corner} | {pt.condition.name} | {pt.vcm_v:.3f} | {pt.condition.vdd_v:.2f} | "
                   f"{pt.diff.pm_deg:.1f} | {pt.cm.pm_deg:.1f} | {pt.cm.t_low.real:+.3g} | "
                   f"{'yes' if pt.cm.rhp else 'no'} | {pt.step.time_s * 1e6:.2f} | {pt.step.overshoot:.1%} | "
                   + ("pass" if not bad else "FAIL " + "; ".join(bad)) + " |")
    out += ["",
            f"The least margin is {loop_pm:.1f} degrees ({loop_name}, {loop_least.corner} "
            f"{loop_least.condition.name}), and the slowest step settles in {late.step.time_s * 1e6:.2f} us "
            f"({late.corner} {late.condition.name}). The differential margin with the lead resistor, the smallest "
            f"C_F and the virtual ground's capacitance lies between {min(pm_diff):.1f} and {max(pm_diff):.1f} "
            "degrees over the corners at 1.8 V.",
            ""]
    if rhp:
        out += [f"The CM return ratio starts negative at {', '.join(rhp_conditions)} at {', '.join(rhp_corners)}. "
                "At 1.62 V the sense pairs' tails M19 and M20 leave saturation (0.11 V across M19 at tt), and "
                "the tail M0 is near its edge. The top of the vcm band, where the earlier review found the sign "
                "negative, is now positive everywhere, and the body of M3 at its source removed the case at the "
                "two hot corners. At every listed point the closed loop settles. The specification's corners "
                "are all at 1.8 V, so we list the case rather than give the sense pairs a lower VSG, which the "
                "vcm sides' drains at the first-stage outputs do not allow.",
                ""]
    return out


def bandwidth_section(z: Sizing, rows: list[predict.Row]) -> list[str]:
    slowest = min(chosen_rows(rows), key=lambda r: r.simulated["gbw_hz"])
    cost = gbw_cost(z.choices, z.spread, slowest.simulated["gbw_hz"])
    return [
        "## Bandwidth and its cost",
        "",
        f"The slowest corner's GBW is {slowest.simulated['gbw_hz'] / 1e6:.3f} MHz ({slowest.corner}). Without "
        f"the lead resistor the ladder's ripple would need about {GBW_AIM_HZ / 1e6:g} MHz. C_C is already near "
        "the least that keeps the second pole past the crossover, so g_m1 and g_m2 would have to grow together "
        f"by {cost['scale']:.1f} times at their gm/ID. That is {cost['extra_ua']:.0f} uA more per op-amp at tt "
        f"in the tail and the two output branches, and {cost['four_worst_ua']:.0f} uA more for four op-amps at "
        "the highest-current corner, against the 200 uA of the whole filter. The lead resistor costs no "
        "current.",
        ""]


def supply_section(z: Sizing, rows: list[predict.Row], run: str) -> list[str]:
    idd_worst = max(abs(r.errors["idd_ua"]) for r in rows)
    idd = opamp.idd_table(z.choices, z.sizes, z.spread)
    idd_top = max(idd.items(), key=lambda kv: kv[1]["idd_ua"])
    crossing_corners = [k for k, row in idd.items() if row["fault_over_ua"] > 0]
    out = ["## Supply current (DR3)",
           "",
           "Every branch is a mirror of the reference current, so the supply current follows the reference "
           "over the corners. The reference is not drawn yet (ds_bias, step 6). Its spread comes from a sketch "
           "of a resistor-set reference in weak inversion (benches/bias_spread.spice, `make bias-spread`, "
           "designs/filter/bias_spread.toml), whose current runs as T/R. The table gives four op-amps and the "
           f"reference's own {z.spread['reference_ua']:.2f} uA at tt, each scaled by the spread ({run}). The "
           f"prediction check holds one op-amp's idd to ngspice within {idd_worst * 100:.0f} % in every row.",
           "",
           "| corner | reference over tt | idd (uA) | margin to 200 uA | four doubled tails add (uA) | "
           "with them, over 200 uA by |",
           "|---|---|---|---|---|---|"]
    for k, row in idd.items():
        out.append(f"| {k} | {row['scale']:.3f} | {row['idd_ua']:.1f} | {row['margin_ua']:.1f} | "
                   f"{row['tails_2x_ua']:.1f} | {row['fault_over_ua']:+.1f} |")
    return out + [
        "",
        f"idd is at most {idd_top[1]['idd_ua']:.1f} uA ({idd_top[0]}). GBW and the phase margins are sized at "
        "the lowest-current corner, ss_cold_rchigh. The fault tail_mirror_2x (four tails of twice the width, "
        f"in the shared cell) crosses 200 uA at {', '.join(crossing_corners) or 'no corner'} by the last "
        "column. Its current flows: a test runs one op-amp with M0 at twice its width and fingers at "
        "ff_hot_rclow and finds idd raised by the tail current within 10 %. The faulty op-amp's output CM "
        "then sits near 0.2 V, because the CMFB diode cannot sink the extra current. The fault itself is "
        "built with ds_filter and spec:idd.",
        ""]


def not_covered_section(z: Sizing, rows: list[predict.Row]) -> list[str]:
    cm = [(r.sim.vocm_v - z.sizes.vcm_v) * 1e3 for r in rows]
    return [
        "## Not covered yet",
        "",
        "- The layout (step 6), and so the extracted op-amp. The MiM bottom plates sit on the outputs and are "
        "not in the schematic's figures.",
        "- Mismatch, offset and the output CM error under mismatch. Without mismatch the output CM sits "
        f"{min(cm):+.0f} to {max(cm):+.0f} mV from vcm (the prediction check's rows).",
        "- Slew rate and large-signal settling.",
        "- The reference itself: its spread is a sketch's, and its start-up belongs to ds_bias.",
        ""]


def text(runs: Runs, z: Sizing, date: str) -> str:
    run = f"`make opamp-doc`, {date}"
    sections = [opening(z),
                sizes_section(z, runs.loops, run),
                headroom_section(z, runs.rows, runs.linearity, run),
                model_section(z, runs.rows, run),
                pole_fit_section(runs.rows, runs.fits, run),
                prediction_section(z, runs.rows, run),
                noise_section(z, runs.rows, run),
                linearity_section(z, runs.linearity),
                phase_section(z, runs.phase, run),
                loops_section(z, runs.rows, runs.loops, run),
                bandwidth_section(z, runs.rows),
                supply_section(z, runs.rows, run),
                not_covered_section(z, runs.rows)]
    return "\n".join(line for section in sections for line in section)


def write(runs: Runs, path: Path = DOC) -> bool:
    """docs/opamp.md from the sizing and the runs, unless only its dates would change. Returns
    whether it wrote."""
    return publish.write_doc(path, text(runs, sizing(), datetime.now(timezone.utc).strftime("%Y-%m-%d")))


def main() -> int:
    workers = os.cpu_count()
    runs = run_all(workers)
    print(predict.table(runs.rows))
    print(linearity.table(runs.linearity))
    print(cmloop.table(runs.loops))
    print(phase.table(runs.phase))
    print(f"{'wrote' if write(runs) else 'unchanged'} {DOC.relative_to(ROOT)}")
    print(f"checks on {workers} workers: " + ", ".join(f"{name} {t:.1f} s" for name, t in runs.seconds.items()))
    bad = failures(runs)
    if bad:
        print("opamp-doc: the document shows failed checks: " + "; ".join(bad))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
