from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import ROOT
from ..kit import design, gmid, pdk, records
from . import bias

SIZES = ROOT / "designs" / "filter" / "sizes.toml"
SPREAD = ROOT / "designs" / "filter" / "bias_spread.toml"
GENERATOR = "designsizer/opamp/opamp.py (make size)"
# the files that sizing reads, the sweep record standing for the tables
INPUTS = tuple(records.name(p) for p in (design.DESIGN, SPREAD, gmid.SWEEP_RECORD, pdk.LIMITS)) + (records.CORNERS,)

VDD_V = 1.8
FC_TOP_KHZ = 12.0              # top of the tuning range
AMPLIFIERS = 4                 # op-amps in the filter
VCM_RANGE_V = (0.30, 0.45)
VCM_STEP_V = 0.005
VCM_BAND_V = 0.03              # the filter's vcm band, each way
SWING_V = 0.15                 # output swing a side about vcm
SIZING_CORNER = "tt"
NOISE_BAND_HZ = (100.0, 10e3)  # the noise row's band
FREQ_HZ = np.logspace(0, 9, 721)
NOISE_HZ = np.logspace(2, 4, 201)
LOOKUP_VDS_V = (0.1, 1.8)      # the tables' VDS grid
LOOKUP_VSB_V = (0.0, 0.9)
PASSES = 2                     # node voltages and lookups alternate this often
POLY_DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
POLY_W_UM = 0.35
POLY_MIN_L_UM = 0.5
MIN_W_UM = 0.42                # least drawn finger width of the 1.8 V devices
ROLES = ("input", "tail_cascode", "pmirror", "load", "cascode", "out", "sense")
CURRENT_KEYS = ("ibias_ua", "unit_ua", "tail_ua", "out_ua", "sense_ua", "cascode_bias_ua")
LOAD_KEYS = ("c_f_pf", "lead_ns", "r_f_kohm", "r_in_kohm", "r_out_kohm", "c_in_pf", "c_out_pf")
SENSE_KEYS = ("r_kohm", "c_w_um", "c_l_um")


class OpampError(RuntimeError):
    """A design choice, table or record that cannot size the op-amp, or a figure that is not finite."""


# CHOICES

@dataclass(frozen=True)
class Role:
    device: str
    l_um: float
    gm_id: float | None
    finger_w_um: float | None = None   # a tabled width; None lets sizing pick the widest that fits


@dataclass(frozen=True)
class Load:
    c_f_pf: float
    lead_ns: float             # the lead resistor in series with C_F, as R C_F
    r_f_kohm: float
    r_in_kohm: float
    r_out_kohm: float
    c_in_pf: float
    c_out_pf: float

    @property
    def r_lead_ohm(self) -> float:
        return self.lead_ns * 1e-9 / (self.c_f_pf * 1e-12)


@dataclass(frozen=True)
class SenseNetwork:
    r_kohm: float              # each averaging part
    c_w_um: float              # the MiM across it
    c_l_um: float


@dataclass(frozen=True)
class Choices:
    ibias_ua: float
    unit_ua: float
    tail_ua: float
    out_ua: float
    sense_ua: float
    cascode_bias_ua: float
    gbw_ratio: float
    rz_gm2: float
    x_v: float
    margin_mv: float
    cm_excursion_mv: float
    roles: dict[str, Role]
    sense_network: SenseNetwork
    load: Load
    mim_device: str
    mim_w_um: float
    mim_l_um: float


def _number(section: dict, where: str, key: str, lo: float, hi: float) -> float:
    return design.number(section, where, key, lo, hi, OpampError)


def _table(data: dict, name: str, where: str) -> dict:
    value = data.get(name)
    if not isinstance(value, dict):
        raise OpampError(f"design file lacks [{where}]")
    return value


def choices(data: dict) -> Choices:
    amp = _table(data, "opamp", "opamp")
    currents = {k: _number(amp, "[opamp]", k, 0.05, 100) for k in CURRENT_KEYS}
    roles = {}
    for name in ROLES:
        section = _table(amp, name, f"opamp.{name}")
        device = design.text(section, f"[opamp.{name}]", "device", tuple(gmid.DEVICES), OpampError)
        _, l_min = gmid.DEVICES[device]
        l_um = _number(section, f"[opamp.{name}]", "l_um", l_min, 10)
        gm_id = _number(section, f"[opamp.{name}]", "gm_id", 3, 30)
        finger = None
        if "finger_w_um" in section:
            finger = _number(section, f"[opamp.{name}]", "finger_w_um", MIN_W_UM, gmid.W_REF_UM)
            if finger not in gmid.WIDTHS_UM[device]:
                raise OpampError(f"[opamp.{name}] finger_w_um = {finger:g} is not a swept width of {device} "
                                 f"({', '.join(f'{w:g}' for w in gmid.WIDTHS_UM[device])} um)")
        roles[name] = Role(device, l_um, gm_id, finger)
    polarity = {name: gmid.DEVICES[r.device][0] for name, r in roles.items()}
    for name, want in (("input", "p"), ("tail_cascode", "p"), ("pmirror", "p"), ("sense", "p"), ("load", "n"),
                       ("cascode", "n"),
                       ("out", "n")):
        if polarity[name] != want:
            raise OpampError(f"[opamp.{name}] needs a {want}fet, not {roles[name].device}")
    load_section = _table(data, "opamp_load", "opamp_load")
    load = Load(*(_number(load_section, "[opamp_load]", k, 0 if k == "lead_ns" else 1e-3, 1e6) for k in LOAD_KEYS))
    network_section = _table(amp, "sense_network", "opamp.sense_network")
    network = SenseNetwork(_number(network_section, "[opamp.sense_network]", "r_kohm", 10, 1e5),
                           *(_number(network_section, "[opamp.sense_network]", k, 2, 100) for k in SENSE_KEYS[1:]))
    mim = _table(data, "mim", "mim")
    c = Choices(**currents, gbw_ratio=_number(amp, "[opamp]", "gbw_ratio", 10, 1000),
                rz_gm2=_number(amp, "[opamp]", "rz_gm2", 0, 5), x_v=_number(amp, "[opamp]", "x_v", 0.1, 0.6),
                margin_mv=_number(amp, "[opamp]", "margin_mv", 0, 300),
                cm_excursion_mv=_number(amp, "[opamp]", "cm_excursion_mv", 0, 100), roles=roles,
                sense_network=network, load=load,
                mim_device=_mim_device(mim), mim_w_um=_number(mim, "[mim]", "unit_w_um", 2, 30),
                mim_l_um=_number(mim, "[mim]", "unit_l_um", 2, 30))
    for key in ("ibias_ua", "tail_ua", "out_ua", "sense_ua", "cascode_bias_ua"):
        _whole(getattr(c, key) / c.unit_ua, f"[opamp] {key} over unit_ua")
    _whole(c.tail_ua / c.sense_ua + 1, "[opamp] the load over the CMFB diode, (tail_ua/2 + sense_ua/2) / (sense_ua/2)")
    _whole((c.tail_ua + c.sense_ua) / 2 / c.cascode_bias_ua, "[opamp] the cascode over its bias replica, "
           "(tail_ua/2 + sense_ua/2) / cascode_bias_ua")
    return c


def _mim_device(mim: dict) -> str:
    return design.text(mim, "[mim]", "device", design.MIM_DEVICES, OpampError)


def _whole(ratio: float, what: str) -> int:
    n = round(ratio)
    if n < 1 or abs(ratio - n) > 1e-6:
        raise OpampError(f"{what} = {ratio:g} is not a whole number of fingers")
    return n


# BIAS SPREAD

def read_spread(path: Path = SPREAD) -> dict[str, float]:
    """Reference current at each corner over its value at tt (make bias-spread)."""
    data = bias.read_record(path, OpampError)
    ratios = data.get("ratio")
    if not isinstance(ratios, dict) or not ratios:
        raise OpampError(f"{path} lacks its [ratio] table")
    for name, value in ratios.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.2 < value < 5:
            raise OpampError(f"{path}: ratio at {name} = {value!r} is not a number in 0.2 to 5")
    if SIZING_CORNER not in ratios or abs(ratios[SIZING_CORNER] - 1) > 1e-9:
        raise OpampError(f"{path}: the ratio at {SIZING_CORNER} must be 1")
    reference = data.get("reference_ua")
    if isinstance(reference, bool) or not isinstance(reference, (int, float)) or not 0 < reference < 100:
        raise OpampError(f"{path}: reference_ua = {reference!r} is not a current in uA")
    return {k: float(v) for k, v in ratios.items()} | {"reference_ua": float(reference)}


# SIZES

@dataclass(frozen=True)
class Device:
    name: str
    role: str
    device: str
    w_um: float
    l_um: float
    nf: int
    i_ua: float                # drain current at tt


# instance: role
INSTANCES = {
    "M1": "input", "M2": "input", "M0": "pmirror", "M3": "tail_cascode", "M9": "cascode", "M10": "cascode", "M11": "load",
    "M12": "load", "M5": "out", "M6": "out", "M7": "pmirror", "M8": "pmirror", "M15": "sense", "M16": "sense",
    "M17": "sense", "M18": "sense", "M22": "sense", "M23": "sense", "M19": "pmirror", "M20": "pmirror",
    "M26": "load", "MB1": "pmirror", "MB2": "pmirror", "MB3": "cascode",
}


@dataclass(frozen=True)
class Sizes:
    devices: dict[str, Device]
    c_c_units: int
    r_z_l_um: float | None     # None: no R_Z (a wire)
    r_b_l_um: float            # the cascode bias resistor under MB3
    vcm_v: float
    mim_device: str
    mim_w_um: float
    mim_l_um: float
    r_avg_l_um: float          # each averaging part of the CM sense
    c_avg_w_um: float          # the MiM across it
    c_avg_l_um: float


def _lookup_vds(v: float) -> float:
    return min(max(v, LOOKUP_VDS_V[0]), LOOKUP_VDS_V[1])


def _lookup_vsb(v: float) -> float:
    return min(max(v, LOOKUP_VSB_V[0]), LOOKUP_VSB_V[1])


def _unit(c: Choices, role: str, i_ua: float, vds_v: float, what: str, vsb_v: float = 0.0,
          folder: Path = gmid.TABLES) -> gmid.Sized:
    """Whole fingers of a tabled width for one unit of a role at the sizing corner."""
    r = c.roles[role]
    try:
        return gmid.size(r.device, SIZING_CORNER, r.l_um, r.gm_id, i_ua * 1e-6, _lookup_vds(vds_v), vsb_v,
                         finger_w_um=r.finger_w_um, folder=folder)
    except gmid.GmidError as err:
        raise OpampError(f"{what}: {err}") from None


def size(c: Choices, folder: Path = gmid.TABLES, spread: dict[str, float] | None = None,
         vcm_v: float | None = None) -> Sizes:
    """Every device from gm/ID lookups at tt; C_C from the GBW aim at the lowest-current corner; R_Z
    from g_m2 at tt. vcm_v is chosen by the headroom check unless given."""
    r = c.roles
    i1 = c.tail_ua / 2
    inj = c.sense_ua / 2           # current CMFB into each first-stage output
    icas = i1 + inj

    # PMOS mirror unit: a diode at the unit current
    vsg_guess = 1.0
    for _ in range(PASSES):
        pu = _unit(c, "pmirror", c.unit_ua, vsg_guess, "PMOS mirror unit", folder=folder)
        vsg_guess = pu.vgs_v
    # NMOS load unit: the CMFB diode's share at half the sense current
    nu = _unit(c, "load", c.sense_ua / 2, 0.6, "NMOS load unit", folder=folder)
    # sense unit: the reference-side half of a pair at a quarter of its tail
    su = _unit(c, "sense", c.sense_ua / 4, 0.6, "sense unit", folder=folder)

    def units(name: str, role: str, unit: gmid.Sized, count: int, i_ua: float) -> Device:
        return Device(name, role, r[role].device, count * unit.w_um, r[role].l_um, count * unit.nf, i_ua)

    def pm(name: str, i_ua: float) -> Device:
        return units(name, "pmirror", pu, _whole(i_ua / c.unit_ua, name), i_ua)

    def sized(name: str, role: str, i_ua: float, vds_v: float, vsb_v: float = 0.0) -> Device:
        one = _unit(c, role, i_ua, vds_v, name, vsb_v, folder=folder)
        return units(name, role, one, 1, i_ua)

    devices = {}
    # the input pair's well is at the tail cascode's source, about 0.7 V above its own: the body
    # effect lifts its VSG, which keeps it saturated above the first-stage outputs
    for name in ("M1", "M2"):
        devices[name] = sized(name, "input", i1, 0.6, 0.7)
    devices["M3"] = sized("M3", "tail_cascode", c.tail_ua, 0.5)
    # the cascodes and their bias replica MB3 are fingers of one width at one current density
    n_cas = _whole(icas / c.cascode_bias_ua, "cascode units")
    cu = _unit(c, "cascode", c.cascode_bias_ua, 0.3, "cascode unit", c.x_v, folder=folder)
    for name in ("M9", "M10"):
        devices[name] = units(name, "cascode", cu, n_cas, icas)
    devices["MB3"] = units("MB3", "cascode", cu, 1, c.cascode_bias_ua)
    for name in ("M5", "M6"):
        devices[name] = sized(name, "out", c.out_ua, 0.4)
    n_load = _whole(icas / (c.sense_ua / 2), "load units")
    for name in ("M11", "M12"):
        devices[name] = units(name, "load", nu, n_load, icas)
    devices["M26"] = units("M26", "load", nu, 2, c.sense_ua)
    for name in ("M22", "M23"):
        devices[name] = units(name, "sense", su, 2, c.sense_ua / 2)
    for name in ("M15", "M16", "M17", "M18"):
        devices[name] = units(name, "sense", su, 1, c.sense_ua / 4)
    devices["M0"] = pm("M0", c.tail_ua)
    for name in ("M7", "M8"):
        devices[name] = pm(name, c.out_ua)
    for name in ("M19", "M20"):
        devices[name] = pm(name, c.sense_ua)
    devices["MB1"] = pm("MB1", c.ibias_ua)
    devices["MB2"] = pm("MB2", c.cascode_bias_ua)

    spread = spread if spread is not None else read_spread()
    # the cascode gate sits x_v above a replica of the cascode, across a poly part: I R_b follows
    # T / R_ref x R_b, so x rises with temperature as the loads' VDSAT does, and the poly cancels
    r_b_l_um = poly_length(c.x_v / (c.cascode_bias_ua * 1e-6))
    net = c.sense_network
    partial = Sizes(devices, 1, None, r_b_l_um, vcm_v if vcm_v is not None else sum(VCM_RANGE_V) / 2,
                    c.mim_device, c.mim_w_um, c.mim_l_um, poly_length(net.r_kohm * 1e3), net.c_w_um, net.c_l_um)
    if vcm_v is None:
        ops = {k: operating_point(c, partial, k, spread, folder) for k in corner_names(spread)}
        vcm_v = choose_vcm(c, ops)[0]
        partial = replace(partial, vcm_v=vcm_v)

    # C_C from the GBW aim at the lowest-current corner, then R_Z from g_m2 at tt
    low = min(corner_names(spread), key=lambda k: spread[k])
    op_low = operating_point(c, partial, low, spread, folder)
    corner_low = pdk.corner_by_name(low)
    c_c_pf = op_low.gm["M1"] / (2 * math.pi * c.gbw_ratio * FC_TOP_KHZ * 1e3) * 1e12
    unit_pf = pdk.hand_mim_pf(c.mim_w_um, c.mim_l_um, corner_low.cap)
    units = max(1, math.ceil(c_c_pf / unit_pf - 1e-9))
    op_tt = operating_point(c, partial, SIZING_CORNER, spread, folder)
    return replace(partial, c_c_units=units, r_z_l_um=poly_length(c.rz_gm2 / op_tt.gm["M5"]))


def poly_length(r_ohm: float) -> float | None:
    """Drawn length of a res_xhigh_po_0p35 part at tt; 0 ohm is a wire."""
    if not math.isfinite(r_ohm) or r_ohm < 0:
        raise OpampError(f"R = {r_ohm} ohm is not a finite resistance")
    if r_ohm == 0:
        return None
    hand = pdk.hand_poly(pdk.corner_by_name(SIZING_CORNER), POLY_W_UM, 1.0)
    heads = 2 * hand.rhead_nom_ohm
    if r_ohm <= heads:
        raise OpampError(f"R = {r_ohm:.0f} ohm is below the contact heads' {heads:.0f} ohm")
    l_um = (r_ohm - heads) / hand.rs_ohm_sq * hand.wbody_um + 0.0592
    return round(max(l_um, POLY_MIN_L_UM), 3)


def poly_ohm(l_um: float | None, corner: pdk.Corner) -> float:
    """A res_xhigh_po_0p35 part as ngspice gives it: the body without a TC (the combined models have none), heads with theirs."""
    if l_um is None:
        return 0.0
    hand = pdk.hand_poly(corner, POLY_W_UM, l_um)
    return hand.rbody_nom_ohm + hand.rheads_ohm


def c_c_farad(s: Sizes, corner: pdk.Corner) -> float:
    return s.c_c_units * pdk.hand_mim_pf(s.mim_w_um, s.mim_l_um, corner.cap) * 1e-12


def c_avg_farad(s: Sizes, corner: pdk.Corner) -> float:
    return pdk.hand_mim_pf(s.c_avg_w_um, s.c_avg_l_um, corner.cap) * 1e-12


# CORNERS

def corner_names(spread: dict[str, float]) -> list[str]:
    names = [corner.name for corner in pdk.corner_list()]
    missing = [n for n in names if n not in spread]
    if missing:
        raise OpampError(f"the bias spread record lacks {', '.join(missing)}: run make bias-spread")
    return names


# OPERATING POINT

@dataclass(frozen=True)
class OperatingPoint:
    corner: str
    scale: float                     # reference current over tt
    vcm_v: float
    nodes: dict[str, float]          # magnitudes: NMOS nodes from vss, PMOS VSG from vdd
    op: dict[str, gmid.Sized]

    @property
    def gm(self) -> dict[str, float]:
        return {k: v.gm_s for k, v in self.op.items()}


def finger_width(d: Device) -> float:
    """The tabled finger width that d is drawn with."""
    finger = d.w_um / d.nf
    for w in gmid.WIDTHS_UM.get(d.device, ()):
        if abs(finger - w) <= 0.005 / d.nf:
            return w
    raise OpampError(f"{d.name}: {d.nf} fingers in W {d.w_um:g} um are {finger:.4g} um each, which is not a swept "
                     f"width of {d.device}")


def _device_op(d: Device, corner: str, i_a: float, vds_v: float, vsb_v: float = 0.0,
               folder: Path = gmid.TABLES) -> gmid.Sized:
    try:
        return gmid.drawn(d.device, corner, d.l_um, finger_width(d), d.nf, i_a, _lookup_vds(vds_v),
                          _lookup_vsb(vsb_v), folder)
    except gmid.GmidError as err:
        raise OpampError(f"{d.name} at {corner}: {err}") from None


_OPS: dict[tuple, OperatingPoint] = {}


def operating_point(c: Choices, s: Sizes, corner: str, spread: dict[str, float],
                    folder: Path = gmid.TABLES) -> OperatingPoint:
    """Every device at the corner's reference current, with its drain at the node voltages that the
    VGS values give (the outputs and inputs at vcm). C_C and R_Z do not move it, so it is kept."""
    if corner not in spread:
        raise OpampError(f"the bias spread record lacks {corner}")
    key = (corner, spread[corner], s.vcm_v, str(Path(folder).resolve()), tuple(s.devices.values()),
           tuple(sorted(c.roles.items())))
    if key not in _OPS:
        _OPS[key] = _operating_point(c, s, corner, spread, folder)
    return _OPS[key]


def _biases(n: dict[str, float], vcm: float) -> tuple[dict[str, float], dict[str, float]]:
    """|VDS| and |VSB| of every device from the node voltages."""
    vds = {"M1": n["tail"] - n["o1"], "M2": n["tail"] - n["o1"], "M3": n["t0"] - n["tail"],
           "M9": n["o1"] - n["x"], "M10": n["o1"] - n["x"], "M11": n["x"], "M12": n["x"],
           "M5": vcm, "M6": vcm, "M7": VDD_V - vcm, "M8": VDD_V - vcm, "M0": VDD_V - n["t0"],
           "M19": VDD_V - n["ts"], "M20": VDD_V - n["ts"], "M22": n["ts"] - n["cmv"], "M23": n["ts"] - n["cmv"],
           "M15": n["ts"] - n["o1"], "M16": n["ts"] - n["o1"], "M17": n["ts"] - n["o1"], "M18": n["ts"] - n["o1"],
           "M26": n["cmv"], "MB1": n["pb"], "MB2": VDD_V - n["vcb"], "MB3": n["vcb"] - n["x"]}
    vsb = {"M9": n["x"], "M10": n["x"], "MB3": n["x"], "M1": n["t0"] - n["tail"], "M2": n["t0"] - n["tail"]}
    return vds, vsb


def _operating_point(c: Choices, s: Sizes, corner: str, spread: dict[str, float], folder: Path) -> OperatingPoint:
    k = spread[corner]
    d = s.devices
    vcm = s.vcm_v
    # first guesses near the usual solution; each pass looks every device up again
    nodes = {"o1": 0.65, "tail": vcm + 0.6, "t0": vcm + 1.1, "x": c.x_v, "vcb": 1.0, "cmv": 0.65,
             "ts": vcm + 1.1, "pb": 1.1}
    op: dict[str, gmid.Sized] = {}
    x = k * c.cascode_bias_ua * 1e-6 * poly_ohm(s.r_b_l_um, pdk.corner_by_name(corner))
    nodes["x"] = x
    # early passes may look up outside the grid from the guesses; the last node voltages may not
    for _ in range(PASSES):
        vds, vsb = _biases(nodes, vcm)
        # the two halves of a pair share one lookup
        done: dict[tuple, gmid.Sized] = {}
        for name, dev in d.items():
            bias = (dev.device, dev.w_um, dev.l_um, dev.nf, k * dev.i_ua * 1e-6, vds[name], vsb.get(name, 0.0))
            if bias not in done:
                done[bias] = _device_op(dev, corner, *bias[4:], folder)
            op[name] = done[bias]
        vgs = {name: o.vgs_v for name, o in op.items()}
        nodes = {"o1": vgs["M5"], "tail": vcm + vgs["M1"],
                 "t0": vcm + vgs["M3"],                   # the tail cascode's gate is at vcm
                 "x": x, "vcb": vgs["MB3"] + x, "cmv": vgs["M26"], "ts": vcm + vgs["M22"],
                 "pb": vgs["MB1"]}
    vds, vsb = _biases(nodes, vcm)
    for name in d:
        v, b_v = vds[name], vsb.get(name, 0.0)
        if not (LOOKUP_VDS_V[0] <= v <= LOOKUP_VDS_V[1] and LOOKUP_VSB_V[0] <= b_v <= LOOKUP_VSB_V[1]):
            raise OpampError(f"{name} at {corner}: |VDS| {v:.3f} V or |VSB| {b_v:.3f} V is outside the tables' "
                             f"grid ({LOOKUP_VDS_V[0]} to {LOOKUP_VDS_V[1]} V, {LOOKUP_VSB_V[0]} to "
                             f"{LOOKUP_VSB_V[1]} V)")
    return OperatingPoint(corner, k, vcm, nodes, dict(op))


# HEADROOM

def margins(op: OperatingPoint, vcm_v: float, band_v: float = VCM_BAND_V, swing_v: float = SWING_V,
            excursion_v: float = 0.0) -> dict[str, float]:
    """Saturation margin (V) of each device that can leave saturation, at the worse end of the vcm
    band and of the output swing, the output CM moved by excursion_v. The sense gates see only the
    averaged CM. The node voltages other than vcm come from the operating point."""
    g = {name: o.vgs_v for name, o in op.op.items()}
    sat = {name: o.vdsat_v for name, o in op.op.items()}
    n = op.nodes
    lo, hi = vcm_v - band_v, vcm_v + band_v
    # the sense pair's tail rises to vcm plus the whole tail current's VSG on the reference side
    vsg_full = g["M22"] + (g["M22"] - g["M15"])
    return {
        "M0 tail": VDD_V - (hi + g["M3"]) - sat["M0"],
        "M3 tail cascode": g["M3"] - g["M1"] - sat["M3"],
        "M1 input": (lo + g["M1"]) - n["o1"] - sat["M1"],
        "M9 cascode": n["o1"] - n["x"] - sat["M9"],
        "M11 load": n["x"] - sat["M11"],
        "M5 output": (lo - swing_v - excursion_v) - sat["M5"],
        "M7 output source": VDD_V - (hi + swing_v + excursion_v) - sat["M7"],
        "M19 sense tail": VDD_V - (hi + vsg_full) - sat["M19"],
        "M22 sense": (lo - excursion_v + vsg_full) - n["cmv"] - sat["M22"],
        "M15 sense reference": (lo + g["M22"]) - n["o1"] - sat["M15"],
        "MB2 cascode bias source": VDD_V - n["vcb"] - sat["MB2"],
    }


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The key of the least value; a tie goes to the first."""
    if not values:
        raise OpampError("nothing to pick the worst of")
    bad = [k for k, v in values.items() if not math.isfinite(v)]
    if bad:
        raise OpampError(f"{', '.join(bad)} not finite")
    key = min(values, key=lambda k: values[k])
    return key, values[key]


def vcm_candidates() -> list[float]:
    count = round((VCM_RANGE_V[1] - VCM_RANGE_V[0]) / VCM_STEP_V)
    return [round(VCM_RANGE_V[0] + i * VCM_STEP_V, 6) for i in range(count + 1)]


def choose_vcm(c: Choices, ops: dict[str, OperatingPoint]) -> tuple[float, dict[float, tuple[str, str, float]]]:
    """The lowest vcm whose worst margin over devices and corners is at least margin_mv: a low vcm
    gives the tuning devices at the virtual grounds more overdrive. Returns it with the worst
    (corner, device, margin) at each candidate."""
    table = {}
    for vcm in vcm_candidates():
        per_corner = {k: worst(margins(op, vcm, excursion_v=c.cm_excursion_mv / 1e3)) for k, op in ops.items()}
        corner, (dev, m) = min(per_corner.items(), key=lambda kv: kv[1][1])
        table[vcm] = (corner, dev, m)
    for vcm, (_, _, m) in table.items():
        if m >= c.margin_mv / 1e3:
            return vcm, table
    best = max(table, key=lambda v: table[v][2])
    corner, dev, m = table[best]
    raise OpampError(f"no vcm in {VCM_RANGE_V[0]} to {VCM_RANGE_V[1]} V leaves {c.margin_mv:g} mV of margin; "
                     f"the best is {best:.3f} V with {m * 1e3:.0f} mV ({dev} at {corner})")


# EQUATION MODEL

@dataclass(frozen=True)
class Model:
    """The reference paper's two-stage model (section 3, eq. 3 to 7) at one corner, with the integrator
    load, and the figures predicted from it."""
    corner: str
    gm1: float
    gm2: float
    r1: float
    r2: float
    c1: float
    c2: float
    c_c: float
    r_z: float
    a: float
    b: float
    c: float
    d: float
    tau_z: float               # C_C (1/g_m2 - R_Z); 0 means no zero
    p1: float                  # rad/s, negative in the left half-plane
    p2: float
    p3: float | None           # None without R_Z
    z1: float | None           # 1/tau_z; None when tau_z is 0
    gbw_hz: float
    pm_diff_deg: float
    pm_cm_deg: float
    ugf_cm_hz: float
    a0_db: float
    noise_uvrms: float
    idd_ua: float              # this op-amp's supply current


def coefficients(gm1, gm2, r1, r2, c1, c2, c_c, r_z) -> tuple[float, float, float, float, float]:
    """a, b, c, d and tau_z of eq. 3, with the zero as tau_z = C_C (1/g_m2 - R_Z)."""
    a = gm1 * gm2 * r1 * r2
    b = (c2 + c_c) * r2 + (c1 + c_c) * r1 + gm2 * r1 * r2 * c_c + r_z * c_c
    c = r1 * r2 * (c1 * c2 + c_c * c1 + c_c * c2) + r_z * c_c * (r1 * c1 + r2 * c2)
    d = r1 * r2 * r_z * c1 * c2 * c_c
    tau_z = c_c * (1 / gm2 - r_z)
    for name, v in (("a", a), ("b", b), ("c", c), ("d", d), ("tau_z", tau_z)):
        if not math.isfinite(v):
            raise OpampError(f"coefficient {name} = {v} is not finite")
    return a, b, c, d, tau_z


def poles_zero(gm2, r1, r2, c1, c2, c_c, r_z, tau_z) -> tuple[float, float, float | None, float | None]:
    """p1, p2, p3 and z1 of eq. 4 to 7 in rad/s. z1 is 1/tau_z, so tau_z = 0 gives no zero."""
    for name, v in (("gm2", gm2), ("r1", r1), ("r2", r2), ("c1", c1), ("c2", c2), ("c_c", c_c), ("r_z", r_z),
                    ("tau_z", tau_z)):
        if not math.isfinite(v):
            raise OpampError(f"{name} = {v} is not finite")
    p1 = -1 / ((1 + gm2 * r2) * r1 * c_c)
    p2 = -gm2 * c_c / (c1 * c2 + c_c * c1 + c_c * c2)
    p3 = -1 / (r_z * c1) if r_z > 0 else None
    z1 = 1 / tau_z if tau_z != 0 else None
    for name, v in (("p1", p1), ("p2", p2), ("p3", p3), ("z1", z1)):
        if v is not None and not math.isfinite(v):
            raise OpampError(f"{name} = {v} is not finite")
    return p1, p2, p3, z1


def gain(a, b, c, d, tau_z, f_hz: np.ndarray) -> np.ndarray:
    s = 2j * math.pi * f_hz
    return a * (1 - s * tau_z) / (1 + b * s + c * s ** 2 + d * s ** 3)


def crossing(f_hz: np.ndarray, h: np.ndarray) -> tuple[float, float]:
    """Frequency and phase margin (degrees) where |h| first falls through 1. The phase is unwrapped
    from the lowest frequency, where h must have a positive real part (negative feedback)."""
    mag = np.abs(h)
    if not np.all(np.isfinite(mag)):
        raise OpampError("a loop gain is not finite")
    if mag[0] <= 1:
        raise OpampError(f"the loop gain is {mag[0]:.3g} at {f_hz[0]:g} Hz, not above 1")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise OpampError(f"the loop gain stays above 1 up to {f_hz[-1]:g} Hz")
    i = int(below[0])
    phase = np.unwrap(np.angle(h))
    if abs(phase[0]) > math.pi / 2:
        raise OpampError("the loop gain is negative at low frequency: the feedback is positive")
    lm0, lm1 = math.log(mag[i - 1]), math.log(mag[i])
    t = lm0 / (lm0 - lm1)
    f = math.exp(math.log(f_hz[i - 1]) + t * (math.log(f_hz[i]) - math.log(f_hz[i - 1])))
    ph = phase[i - 1] + t * (phase[i] - phase[i - 1])
    return f, 180 + math.degrees(ph)


def noise_psd(o: gmid.Sized, f_hz: np.ndarray) -> np.ndarray:
    """Drain-current noise of a device (A^2/Hz): white plus flicker, 1/f^ef from its 1 Hz value."""
    return o.sth_a2hz + o.sfl_a2hz / f_hz ** o.ef


# model's noise group: the instances whose noise it holds
NOISE_DEVICES = {"input pair M1, M2": ("M1", "M2"), "loads M11, M12": ("M11", "M12"),
                 "CM sense, vcm sides M15 to M18": ("M15", "M16", "M17", "M18"),
                 "second stage M5 to M8": ("M5", "M6", "M7", "M8")}


def noise_groups(o: dict[str, gmid.Sized], gm1: float, gm2: float, r1: float, c_c: float,
                 f_hz: np.ndarray) -> dict[str, np.ndarray]:
    """Differential input-referred noise (V^2/Hz) of each device group, both sides. A current into a
    first-stage output is divided by g_m1; one into an output by g_m1 (g_m2 - sC_C) / (1/R_1 + sC_C),
    since C_C ties the two nodes together in band."""
    y_c = 2j * math.pi * f_hz * c_c
    second = np.abs((1 / r1 + y_c) / (gm2 - y_c)) ** 2
    groups = {"input pair M1, M2": noise_psd(o["M1"], f_hz), "loads M11, M12": noise_psd(o["M11"], f_hz),
              "CM sense, vcm sides M15 to M18": 2 * noise_psd(o["M15"], f_hz),
              "second stage M5 to M8": (noise_psd(o["M5"], f_hz) + noise_psd(o["M7"], f_hz)) * second}
    return {k: 2 * v / gm1 ** 2 for k, v in groups.items()}


def noise_parts(op: OperatingPoint, m: Model) -> dict[str, float]:
    """Each group's input-referred noise over the noise band, uVrms."""
    groups = noise_groups(op.op, m.gm1, m.gm2, m.r1, m.c_c, NOISE_HZ)
    return {k: math.sqrt(float(np.trapezoid(v, NOISE_HZ))) * 1e6 for k, v in groups.items()}


def model(c: Choices, s: Sizes, op: OperatingPoint) -> Model:
    corner = pdk.corner_by_name(op.corner)
    o = op.op
    load = c.load
    c_f, c_in = load.c_f_pf * 1e-12, load.c_in_pf * 1e-12
    r_f, r_in, r_out = load.r_f_kohm * 1e3, load.r_in_kohm * 1e3, load.r_out_kohm * 1e3
    r_lead = load.r_lead_ohm
    # the averaging network: the sense node is a virtual ground for the differential signal
    r_avg, c_avg = poly_ohm(s.r_avg_l_um, corner), c_avg_farad(s, corner)
    gm1, gm2 = o["M1"].gm_s, o["M5"].gm_s
    g_cas = o["M9"].gds_s * o["M11"].gds_s / (o["M9"].gm_s + o["M9"].gmb_s + o["M9"].gds_s)
    r1 = 1 / (o["M1"].gds_s + g_cas + 2 * o["M15"].gds_s)
    # M5's gate less its gate-drain part, which C_C carries: cgs and cgb
    c1 = o["M5"].cgg_f - o["M5"].cgd_f + o["M1"].cdd_f + o["M9"].cdd_f + 2 * o["M15"].cdd_f
    c_in_all = c_in + o["M1"].cgg_f
    c_net = c_f * c_in_all / (c_f + c_in_all)
    r2 = 1 / (o["M5"].gds_s + o["M7"].gds_s + 1 / r_out + 1 / (r_f + r_in) + 1 / r_avg)
    c2 = o["M5"].cdd_f + o["M7"].cdd_f + c_avg + load.c_out_pf * 1e-12 + c_net
    c_c = c_c_farad(s, corner) + o["M5"].cgd_f
    r_z = poly_ohm(s.r_z_l_um, corner)
    a, b, cc, d, tau_z = coefficients(gm1, gm2, r1, r2, c1, c2, c_c, r_z)
    p1, p2, p3, z1 = poles_zero(gm2, r1, r2, c1, c2, c_c, r_z, tau_z)

    f = FREQ_HZ
    amp = gain(a, b, cc, d, tau_z, f)
    w = 2 * math.pi * f
    z_lead = r_lead + 1 / (1j * w * c_f)
    z_f = r_f * z_lead / (r_f + z_lead)
    z_in = r_in / (1 + 1j * w * r_in * c_in_all)
    beta = z_in / (z_in + z_f)
    gbw, _ = crossing(f, amp)
    _, pm_diff = crossing(f, amp * beta)

    # CM loop: the averaging network's pole with the sense gates and its zero, then the sense pairs,
    # which inject into the first-stage outputs directly and, through the diode M26 and the loads
    # M11, M12, by their gates
    c_gates = 2 * o["M22"].cgg_f
    h_avg = (1 + 1j * w * r_avg * c_avg) / (1 + 1j * w * r_avg * (c_avg + c_gates / 2))
    g_s = o["M22"].gm_s
    mirror = o["M11"].gm_s / o["M26"].gm_s
    c_cmv = o["M26"].cgg_f + 2 * o["M11"].cgg_f + 2 * o["M22"].cdd_f
    g_cm = g_s * (0.5 + mirror / (1 + 1j * w * c_cmv / o["M26"].gm_s))
    t_cm = g_cm / gm1 * amp * h_avg
    ugf_cm, pm_cm = crossing(f, t_cm)

    fn = NOISE_HZ
    psd = sum(noise_groups(o, gm1, gm2, r1, c_c, fn).values())
    noise = math.sqrt(float(np.trapezoid(psd, fn)))

    idd = idd_ua(c, s, op)
    return Model(op.corner, gm1, gm2, r1, r2, c1, c2, c_c, r_z, a, b, cc, d, tau_z, p1, p2, p3, z1, gbw,
                 pm_diff, pm_cm, ugf_cm, 20 * math.log10(a), noise * 1e6, idd)


# CURRENT

# the supply's branches, every one a PMOS mirror of the diode MB1
BRANCHES = ("MB1", "M0", "M7", "M8", "M19", "M20", "MB2")


def branches(c: Choices, s: Sizes, op: OperatingPoint, folder: Path = gmid.TABLES) -> dict[str, float]:
    """The supply current of each mirrored branch (uA) at the corner: the reference current times the
    table's current of the branch's device at the diode's gate voltage and its own VDS, over the
    diode's own at its VDS. That holds the mirror's VDS error (2 to 5 % at L 2 um) and each device's
    own corner shift."""
    diode = op.op["MB1"]

    def current(name: str, vds_v: float) -> float:
        d = s.devices[name]
        try:
            return gmid.current_at(d.device, op.corner, d.l_um, finger_width(d), d.nf, diode.vgs_v,
                                   _lookup_vds(vds_v), 0.0, folder)
        except gmid.GmidError as err:
            raise OpampError(f"{name} at {op.corner}: {err}") from None

    reference = current("MB1", diode.vds_v)
    return {name: op.scale * c.ibias_ua * current(name, op.op[name].vds_v) / reference for name in BRANCHES}


def idd_ua(c: Choices, s: Sizes, op: OperatingPoint, folder: Path = gmid.TABLES) -> float:
    """One op-amp's supply current at the corner, the reference current included."""
    return sum(branches(c, s, op, folder).values())


def idd_table(c: Choices, s: Sizes, spread: dict[str, float], folder: Path = gmid.TABLES) -> dict[str, dict[str, float]]:
    """Supply current at each corner of four op-amps and the reference (DR3), and what four tails of
    twice their width add (the fault tail_mirror_2x)."""
    limit_ua = pdk.spec_limit("idd", "max", OpampError)
    rows = {}
    for name in corner_names(spread):
        k = spread[name]
        op = operating_point(c, s, name, spread, folder)
        total = AMPLIFIERS * idd_ua(c, s, op, folder) + k * spread["reference_ua"]
        extra = AMPLIFIERS * branches(c, s, op, folder)["M0"]
        rows[name] = {"scale": k, "idd_ua": total, "margin_ua": limit_ua - total, "tails_2x_ua": extra,
                      "fault_over_ua": total + extra - limit_ua}
    return rows


# RECORD

SIZES_KEYS = ("vcm_v", "c_c_units", "mim_device", "mim_w_um", "mim_l_um", "r_z_device", "r_z_w_um", "r_z_l_um",
              "r_b_l_um", "r_avg_l_um", "c_avg_w_um", "c_avg_l_um", "devices")
DEVICE_KEYS = ("role", "device", "w_um", "l_um", "nf", "i_ua")


def write_sizes(c: Choices, s: Sizes, path: Path = SIZES) -> Path:
    lines = [f"# Generated by {GENERATOR} from designs/filter/design.toml, tables/ and the bias spread.",
             *records.inputs_lines(INPUTS), "", "[opamp]", f"vcm_v = {s.vcm_v:.3f}", f"c_c_units = {s.c_c_units}",
             f'mim_device = "{s.mim_device}"', f"mim_w_um = {s.mim_w_um:g}", f"mim_l_um = {s.mim_l_um:g}",
             f'r_z_device = "{POLY_DEVICE}"', f"r_z_w_um = {POLY_W_UM:g}",
             f"r_z_l_um = {s.r_z_l_um if s.r_z_l_um is not None else 0:g}", f"r_b_l_um = {s.r_b_l_um:g}",
             f"r_avg_l_um = {s.r_avg_l_um:g}", f"c_avg_w_um = {s.c_avg_w_um:g}", f"c_avg_l_um = {s.c_avg_l_um:g}", ""]
    for name, dev in s.devices.items():
        lines += [f"[opamp.devices.{name}]", f'role = "{dev.role}"', f'device = "{dev.device}"',
                  f"w_um = {dev.w_um:.2f}", f"l_um = {dev.l_um:g}", f"nf = {dev.nf}", f"i_ua = {dev.i_ua:g}", ""]
    return records.write(path, "\n".join(lines))


def _positive(entry: dict, key: str, where: str, zero: bool = False) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not (value >= 0 if zero else value > 0):
        raise OpampError(f"{where} ({key} = {value!r} is not a finite number {'of 0 or more' if zero else 'above 0'})")
    return float(value)


def read_sizes(path: Path = SIZES, c: Choices | None = None) -> Sizes:
    """The sizes record; each device must be its role's device and length in design.toml (c, read from
    designs/filter/design.toml unless given)."""
    c = c if c is not None else choices(design.load())
    data = design.read_toml(path, "sizes file", OpampError)
    amp = data.get("opamp")
    if not isinstance(amp, dict) or not isinstance(amp.get("devices"), dict):
        raise OpampError(f"{path} lacks [opamp] and its devices")
    pdk.check_keys(data, ("inputs", "opamp"), f"sizes file {path} (top level)", OpampError)
    records.check_inputs(data, path, INPUTS, "size", OpampError)
    pdk.check_keys(amp, SIZES_KEYS, f"sizes file {path} [opamp]", OpampError)
    pdk.check_keys(amp["devices"], INSTANCES, f"sizes file {path} [opamp.devices]", OpampError)
    for name, entry in amp["devices"].items():
        if isinstance(entry, dict):
            pdk.check_keys(entry, DEVICE_KEYS, f"sizes file {path} [opamp.devices.{name}]", OpampError)
    devices = {}
    for name, role in INSTANCES.items():
        entry = amp["devices"].get(name)
        where = f"{path}: device {name} is garbled"
        if not isinstance(entry, dict):
            raise OpampError(f"{path} lacks device {name}")
        nf = entry.get("nf")
        if entry.get("role") != role or entry.get("device") not in gmid.DEVICES:
            raise OpampError(f"{where} (role {entry.get('role')!r}, device {entry.get('device')!r})")
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise OpampError(f"{where} (nf = {nf!r} is not a whole number of fingers)")
        devices[name] = Device(name, role, entry["device"], _positive(entry, "w_um", where),
                               _positive(entry, "l_um", where), nf, _positive(entry, "i_ua", where))
        want = c.roles[role]
        if (entry["device"], devices[name].l_um) != (want.device, want.l_um):
            raise OpampError(f"{path}: device {name} is {entry['device']} of L {devices[name].l_um:g} um, but its role "
                             f"[opamp.{role}] is {want.device} of L {want.l_um:g} um: run make size")
        finger_width(devices[name])
    where = f"{path}: [opamp] is garbled"
    units, vcm = amp.get("c_c_units"), amp.get("vcm_v")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise OpampError(f"{where} (c_c_units {units!r} is out of range)")
    if isinstance(vcm, bool) or not isinstance(vcm, (int, float)) or not VCM_RANGE_V[0] <= vcm <= VCM_RANGE_V[1]:
        raise OpampError(f"{where} (vcm_v {vcm!r} is out of range)")
    if amp.get("mim_device") not in design.MIM_DEVICES:
        raise OpampError(f"{where} (mim_device {amp.get('mim_device')!r})")
    l_z = _positive(amp, "r_z_l_um", where, zero=True)
    return Sizes(devices, units, l_z if l_z > 0 else None, _positive(amp, "r_b_l_um", where), float(vcm),
                 amp["mim_device"], _positive(amp, "mim_w_um", where), _positive(amp, "mim_l_um", where),
                 _positive(amp, "r_avg_l_um", where), _positive(amp, "c_avg_w_um", where),
                 _positive(amp, "c_avg_l_um", where))


# REPORT

def report(c: Choices, s: Sizes, spread: dict[str, float], folder: Path = gmid.TABLES) -> tuple[str, dict]:
    names = corner_names(spread)
    ops = {k: operating_point(c, s, k, spread, folder) for k in names}
    models = {k: model(c, s, op) for k, op in ops.items()}
    _, vcm_table = choose_vcm(c, ops)
    out = [f"vcm {s.vcm_v:.3f} V (lowest in {VCM_RANGE_V[0]} to {VCM_RANGE_V[1]} V with every margin "
           f"at least {c.margin_mv:g} mV, vcm band +-{VCM_BAND_V * 1e3:.0f} mV, swing +-{SWING_V:g} V)",
           f"C_C {s.c_c_units} MiM units ({c_c_farad(s, pdk.corner_by_name('tt')) * 1e12:.2f} pF at tt), "
           f"R_Z {poly_ohm(s.r_z_l_um, pdk.corner_by_name('tt')) / 1e3:.2f} kOhm at tt (L {s.r_z_l_um} um)"]
    out.append("margins (mV) at the chosen vcm:")
    rows = {k: margins(op, s.vcm_v, excursion_v=c.cm_excursion_mv / 1e3) for k, op in ops.items()}
    devices = list(next(iter(rows.values())))
    out.append(f"  {'device':26s}" + "".join(f"{k:>16s}" for k in names))
    for dev in devices:
        out.append(f"  {dev:26s}" + "".join(f"{rows[k][dev] * 1e3:16.0f}" for k in names))
    out.append("model per corner:")
    for k, m in models.items():
        out.append(f"  {k:16s} GBW {m.gbw_hz / 1e6:.3f} MHz  PM diff {m.pm_diff_deg:.1f}  PM cm {m.pm_cm_deg:.1f} "
                   f"(ugf {m.ugf_cm_hz / 1e6:.3f} MHz)  A0 {m.a0_db:.1f} dB  noise {m.noise_uvrms:.2f} uVrms  "
                   f"p1 {-m.p1 / 2 / math.pi:.3g} p2 {-m.p2 / 2 / math.pi:.3g} Hz  tau_z {m.tau_z:.3g} s")
    out.append("idd (uA), four op-amps and the reference:")
    for k, row in idd_table(c, s, spread, folder).items():
        out.append(f"  {k:16s} x{row['scale']:.3f}  {row['idd_ua']:.1f}  margin {row['margin_ua']:.1f}  "
                   f"tails 2x add {row['tails_2x_ua']:.1f}  ({row['fault_over_ua']:+.1f} over the limit)")
    return "\n".join(out), {"ops": ops, "models": models, "vcm_table": vcm_table}


def main(argv: list[str] | None = None) -> int:
    start = time.monotonic()
    c = choices(design.load())
    spread = read_spread()
    s = size(c, spread=spread)
    path = write_sizes(c, s)
    text, _ = report(c, s, spread)
    print(text)
    print(f"wrote {path.relative_to(ROOT)}; step 2 took {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
