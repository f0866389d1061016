"""Sizing of the Q-enhanced LC bandpass core from the signed-off tank spiral and the gm/ID tables.

Each figure is kept with the equation that made it. The tank's loss, the cross-coupled pair's gm
against the tail code and the bias current are worked out at each corner of the specification, so
that the threshold code expected at each corner can be checked against the calibration's bounds
(design review, BR1 and CR1): at least two units of pair current left after backoff at the fast
corner, a threshold code there at least CODE_LEAST over BACKOFF, and the slow corner's threshold +
MARGIN + TOP_HEADROOM at 15 or below. A code counts TAIL_BASE units more than its binary value,
since TAIL_BASE units under the DAC are always on.
"""
import functools
import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from dowlq import ROOT, units
from dowlq.cal.model import BACKOFF, MARGIN, STEP1_QUIET
from dowlq.gmid import lookup, tables as gmid_tables
from dowlq.qbpf import biassim, cells, presc
from dowlq.qbpf.devices import (CASCODE_DENSITY, GM_ID_INPUT, GM_ID_MIRROR,
                                 GM_ID_PMIRROR, HBT_RATIO, HEADROOM, I_REF, L_CORE, L_INPUT,
                                 L_MIRROR, L_PMIRROR, SERIES_GATE, UT_TT, VDS_TABLE, mim_side,
                                 snap)

SPIRAL_MODEL = ROOT / "models" / "spiral.lib"
LIMITS = ROOT / "signoff" / "qbpf.limits.toml"

# CALIBRATION
CODES = 16
LEFT_LEAST = 2.0             # units of pair current after backoff at the lowest threshold
# Units always on under the DAC's four bits, so that the sixteen codes reach the slow corner's
# threshold with room to spare. A detection window finds the threshold over the small-signal one,
# since the tank must grow from noise to the prescaler's reach within it (14 against 13.33 codes at
# slow_hot on the tuning bench before the base), and the kit's mismatch spreads the threshold at
# cap 8 over 12.1 to 14.4 codes there; without a base 3 of 30 samples left step 1 quiet at code 15
# and failed (make slow-hot-mismatch on the cells of cd95cb6). Four units would leave fast_cold's
# threshold code under BACKOFF, where step 3 fails.
TAIL_BASE = 3
CODE_LEAST = 0.5             # the lowest threshold code less BACKOFF; under 0, step 3 fails
# Codes kept free over the slow corner's threshold + MARGIN: the sizing's threshold at slow_hot lies
# 1.95 codes under the tuning bench's transient one, step 1 finds it higher again, and mismatch
# spreads it by more than a code (make tuning, make slow-hot-mismatch).
TOP_HEADROOM = TAIL_BASE
# The bandwidth below zero at which the detection window finds the oscillation. Growth from the
# tank's noise (70 uV) to 50 mV within Wd would take 16.7 MHz, but the filter bench found codes
# whose small-signal bandwidth was 3 to 4 MHz below zero and missed one at 1 MHz (tt and
# slow_hot, signoff sim of the filter on the schematic against make tuning, 2026-12-26).
DETECT = 3e6

# THE PLAN'S SEARCH
PAIR_WIDTHS = [k * 5e-6 for k in range(4, 21)]
LOADS = [k * 0.2e-3 for k in range(9)]  # S a side, the fixed loss across the tank
# The pair no deeper in weak inversion than this at tt's threshold: deeper, its oscillation a code
# over threshold stayed under the prescaler's reach at slow_hot (66 mV two codes over, at 400 um)
GM_ID_PAIR_MOST = 16.0
PAIR_PROBE = 45e-6      # m, the pair whose admittance is simulated, a side
PROBE_DENSITIES = [0.2 * 1.3 ** k for k in range(20)]  # A/m a device, 0.2 to 29
UNIT_STEP = 1e-6
UNIT_RANGE = (20, 120)  # in UNIT_STEP

# TANK AND BANK
LOAD = 50e-15           # F on each output, the specification's gain row
Q_BANK = 40.0           # each switched branch at f0
RANGE_MARGIN = 0.02     # of frequency, beyond the tuning rows at both ends
MIM_SPREAD = 0.10       # cap_cmim's capacitance at cap_wcs and cap_bcs
JUNCTION = 1.0e-9       # F/m of NMOS width: drain junction and overlap, an estimate
SWITCH_BIAS_SQUARES = 400  # rppd from each switch node to VSS, about 104 kOhm
RPPD_TYP = 260.0        # Ohm/sq at res_typ
PAIR_C_DENSITY = 5.0    # A/m a device: the pair's capacitance is taken here, near threshold
CASCODE_MIDDLE = 8      # the code at which the DAC's common node sits at a unit's VGS
LOAD_W = 2e-6


class SizingError(Exception):
    """A target that the core can't meet; one line naming the limit."""


@dataclass(frozen=True)
class Spiral:
    L: float        # H, series
    R1: float       # Ohm, scaled by tm2_rs_scale
    R2: float       # Ohm, scaled by its square root
    Cs: float       # F, LA to LB
    Cox: float      # F, each port to the shield
    tc1: float
    tc1_root: float
    tc2_root: float

    def r(self, scale, temp):
        dt = temp - 27.0
        return (self.R1 * scale * (1 + self.tc1 * dt)
                + self.R2 * math.sqrt(scale) * (1 + self.tc1_root * dt + self.tc2_root * dt * dt))


def read_spiral(path=SPIRAL_MODEL):
    """The series L and R, Cs and Cox of models/spiral.lib, as the model file states them."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SizingError(f"{path}: can't read the spiral's model ({e.strerror})") from None

    def number(pattern, what):
        m = re.search(pattern, text, re.M)
        if not m:
            raise SizingError(f"{path}: no {what} in the spiral's model")
        return float(m.group(1))
    return Spiral(
        L=number(r"^L1 LA n1 (\S+)", "L1"),
        R1=number(r"^R1 n1 n2 \{(\S+)\*tm2_rs_scale\}", "R1"),
        R2=number(r"^R2 n2 LB \{(\S+)\*sqrt\(tm2_rs_scale\)\}", "R2"),
        Cs=number(r"^Cs LA LB (\S+)", "Cs"),
        Cox=number(r"cox=(\S+)\s*$", "cox"),
        tc1=number(r"^R1 .* tc1=(\S+)", "tc1 of R1"),
        tc1_root=number(r"^R2 .* tc1=(\S+)", "tc1 of R2"),
        tc2_root=number(r"^R2 .* tc2=(\S+)", "tc2 of R2"))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    res: str
    hbt: str
    tm2_rs_scale: float

    @property
    def mim(self):
        return {"typ": 1.0, "wcs": 1 + MIM_SPREAD, "bcs": 1 - MIM_SPREAD}[self.cap]

    @property
    def rppd_sheet(self):
        # cornerRES.lib: rsh_rppd 260, 234 and 286 Ohm/sq
        return {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}[self.res]


def read_limits(path=LIMITS):
    """The corners and the rows of the specification's limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        corners = {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                                     c["cap"], c["res"], c["hbt"],
                                     float(c["params"]["tm2_rs_scale"]))
                   for c in data["corner"]}
        specs = {s["name"]: s for s in data["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise SizingError(f"{path}: can't read the corners and rows ({e})") from None
    for name in ("tt", "slow_hot", "fast_cold"):
        if name not in corners:
            raise SizingError(f"{path}: no corner {name}")
    return corners, specs


def figure(value, unit, equation):
    return {"value": value, "unit": unit, "equation": equation}


def _index(table, length):
    hits = [k for k, l in enumerate(table["l"]) if abs(l - length) < 1e-12]
    if not hits:
        raise SizingError(f"L {length * 1e6:g} um is not a length of the gm/ID tables")
    return hits[0]


def gds_on(table, vdd):
    """gds per width of a bank switch fully on: VGS at the corner's supply (the table's last VGS),
    VDS at the table's least, 0.1 V."""
    if abs(table["vgs"][-1] - vdd) > 1e-9:
        raise SizingError(f"the gm/ID table ends at VGS {table['vgs'][-1]:g} V, not the supply {vdd:g} V")
    return float(table["gds"][_index(table, L_CORE), 0, -1])


# THE PIECES

def tank(f0, sp, specs):
    w0 = 2 * math.pi * f0
    f_low = specs["tuning_low"]["max"] * 1e9 * f0 / 2.4e9 * (1 - RANGE_MARGIN)
    f_high = specs["tuning_high"]["min"] * 1e9 * f0 / 2.4e9 * (1 + RANGE_MARGIN)
    return {"L": figure(sp.L, "H", "models/spiral.lib, L1"),
            "c_total": figure(1 / (w0 * w0 * sp.L), "F", "1/((2 pi f0)^2 L), a side"),
            "c_spiral": figure(sp.Cs + sp.Cox, "F", "Cs + Cox of models/spiral.lib at the output"),
            "c_load": figure(LOAD, "F", "the specification's 50 fF on each output"),
            "f_low": figure(f_low, "Hz", "tuning_low x f0/2.4 GHz x (1 - RANGE_MARGIN)"),
            "f_high": figure(f_high, "Hz", "tuning_high x f0/2.4 GHz x (1 + RANGE_MARGIN)")}


def unit_off(unit, c_j, mim=1.0):
    """A switched side with its switch off: the MIM in series with the switch node's junction."""
    return mim * unit * c_j / (mim * unit + c_j)


def bank(f0, sp, c_fixed, f_low, f_high, table_slow, vdd_slow):
    """Fixed and unit capacitance a side, and the unit switch: code 0 (every branch off) reaches
    f_high with the MIM 10% high, code 15 reaches f_low with it 10% low, and each branch keeps
    Q_BANK at f0."""
    w0 = 2 * math.pi * f0
    c_at_high = 1 / ((2 * math.pi * f_high) ** 2 * sp.L)
    c_at_low = 1 / ((2 * math.pi * f_low) ** 2 * sp.L)
    gds_w = gds_on(table_slow, vdd_slow)
    high, low = 1 + MIM_SPREAD, 1 - MIM_SPREAD
    unit, c_j = 50e-15, 0.0
    # The switch, and so its junction, grows with the unit, so the two are solved together
    for _ in range(40):
        c_fix = (c_at_high - c_fixed - (CODES - 1) * unit_off(unit, c_j, high)) / high
        unit = ((c_at_low - c_fixed) / low - c_fix) / (CODES - 1)
        if c_fix <= 0 or unit <= 0:
            raise SizingError(
                f"f0 {f0 / 1e9:g} GHz: the tank's fixed {c_fixed * 1e15:.0f} fF a side and the "
                f"spiral's {sp.L * 1e9:.3f} nH leave no room for the bank between "
                f"{f_low / 1e9:.3f} and {f_high / 1e9:.3f} GHz")
        ron_unit = 2 / (Q_BANK * w0 * unit)
        w_switch = snap(1 / (gds_w * ron_unit))
        c_j = w_switch * JUNCTION
    c_off = unit_off(unit, c_j)
    c0 = c_fixed + c_fix + (CODES - 1) * c_off
    step = 1 / (2 * math.pi * math.sqrt(sp.L * c0)) - 1 / (2 * math.pi * math.sqrt(
        sp.L * (c0 + unit - c_off)))
    return {
        "c_fix": figure(c_fix, "F", "(1/((2 pi f_high)^2 L) - c_fixed_side - 15 c_off(1.1))/1.1, "
                                    "a side"),
        "c_unit": figure(unit, "F", "((1/((2 pi f_low)^2 L) - c_fixed_side)/0.9 - c_fix)/15"),
        "c_off": figure(c_off, "F", "a unit side off: its MIM in series with the switch node's "
                                    "junction, w_switch_unit x JUNCTION"),
        "mim_unit_side": figure(snap(mim_side(unit)), "m", "square cap_cmim of c_unit at 1.5 fF/um2 "
                                                            "and 40 aF/um"),
        "mim_fix_side": figure(snap(mim_side(c_fix)), "m", "square cap_cmim of c_fix"),
        "ron_unit": figure(ron_unit, "Ohm", "2/(Q_BANK 2 pi f0 c_unit), half the switch to the "
                                           "virtual ground"),
        "w_switch_unit": figure(w_switch, "m", "1/(gds/W ron_unit), VGS at the supply, VDS 0.1 V, "
                                              "slow_hot"),
        "bias_squares": figure(SWITCH_BIAS_SQUARES, "", "rppd squares, each switch node to VSS"),
        "step_top": figure(step, "Hz", "f(C0) - f(C0 + c_unit - c_off), code 0 to 1 at typ, the "
                                       "largest step")}


def gate_resistance(pmos, vcm):
    """The series switch from INP to the input pair's gate, on: its PMOS at VSG = vcm, VDS 0.1 V."""
    k = int(round(vcm / gmid_tables.VGS_STEP))
    return 1 / (float(pmos["gds"][_index(pmos, L_CORE), 0, k]) * SERIES_GATE)


def losses(f0, sp, corners, tables, c_fixed, b, w_pair, w_in, vcm=None, ptables=None,
           g_load=0.0, g_presc=None):
    """Each corner's conductance a side at code 8 (spiral, bank, devices) and its capacitance."""
    w0 = 2 * math.pi * f0
    unit, c_fix = b["c_unit"]["value"], b["c_fix"]["value"]
    out = {}
    for name, c in corners.items():
        t = tables[name]
        r_s = sp.r(c.tm2_rs_scale, c.temp)
        g_spiral = r_s / (r_s * r_s + (w0 * sp.L) ** 2)
        c_on = 8 * unit * c.mim
        ron = 1 / (gds_on(t, c.vdd) * 8 * b["w_switch_unit"]["value"])
        g_bank = (w0 * c_on) ** 2 * ron / 2
        g_input = lookup.lookup_in(t, L_INPUT, GM_ID_INPUT, VDS_TABLE)["gds"] * w_in
        # Each branch off leaves its MIM in series with the switch node's rppd to VSS and its
        # junction: (C_mim/(C_mim + C_j))^2 / R a side while 2 pi f0 R C is large
        r_bias = SWITCH_BIAS_SQUARES * c.rppd_sheet
        c_j = b["w_switch_unit"]["value"] * JUNCTION
        g_bias = 3 * (unit / (unit + c_j)) ** 2 / r_bias
        c_side = c_fixed + c.mim * (c_fix + 8 * unit) + 7 * unit_off(unit, c_j, c.mim)
        # The input pair's drain reaches its gate through cgd; with the gate switch's resistance
        # in the way part of that comes back through gm in phase: a loss of gm cgd/cgg times
        # (w R cgg)^2 / (1 + (w R cgg)^2)
        g_gate = 0.0
        if vcm is not None:
            at = lookup.lookup_in(t, L_INPUT, GM_ID_INPUT, VDS_TABLE)
            r_gate = gate_resistance(ptables[name], vcm)
            x = (w0 * r_gate * at["cgg"] * w_in) ** 2
            g_gate = at["gm"] * w_in * at["cgd"] / at["cgg"] * x / (1 + x)
        g_input += g_gate
        g_added = g_load * RPPD_TYP / c.rppd_sheet
        g_prescaler = g_presc[name] if g_presc else 0.0
        g_total = g_spiral + g_bank + g_bias + g_input + g_added + g_prescaler
        out[name] = {"g_spiral": g_spiral, "g_bank": g_bank + g_bias, "g_devices": g_input,
                     "g_load": g_added, "g_presc": g_prescaler,
                     "g_total": g_total, "c_side": c_side,
                     "bw_open": g_total / (2 * math.pi * c_side)}
    return out


def pair_gm(probe, w_pair, i_tail):
    """What the cross-coupled pair takes off the loss a side at a tail current, from its ac at
    the probe's densities a device (log-log between them, in proportion below the first)."""
    density = i_tail / 2 / w_pair
    if density <= 0:
        return 0.0
    if density < probe["density"][0]:
        return probe["g"][0] * density / probe["density"][0] * w_pair
    return float(np.exp(np.interp(np.log(density), np.log(probe["density"]),
                                  np.log(probe["g"])))) * w_pair


def detected_current(probe, w_pair, loss):
    """The tail current that the detection window finds: the pair's gm over the loss by DETECT's
    bandwidth."""
    need = loss["g_total"] + 2 * math.pi * loss["c_side"] * DETECT
    most = 2 * w_pair * probe["density"][-1]
    if pair_gm(probe, w_pair, most) < need:
        return None
    return brentq(lambda i: pair_gm(probe, w_pair, i) - need, 1e-7, most, xtol=1e-12)


def pair_probe(corner, f0):
    """The pair's admittance a width at PROBE_DENSITIES, from an ac of its cell at the corner:
    {"density", "g" (what it takes off the loss), "c"} per metre of each device."""
    text = cells.environment().get_template("ccpair.spice.j2").render(
        header="ccpair alone, for the sizing", pair=cells.device(PAIR_PROBE), l=cells.um(L_CORE))
    tails = [2 * PAIR_PROBE * d for d in PROBE_DENSITIES]
    try:
        found = biassim.pair_admittance(text, corner, tails, f0)
    except biassim.BiasError as e:
        raise SizingError(str(e)) from None
    g = np.array([-gside / PAIR_PROBE for _, gside, _ in found])
    if not np.all(np.diff(g) > 0):
        raise SizingError(f"ccpair at {corner.name}: the pair's gm does not rise with its current")
    return {"density": np.array(PROBE_DENSITIES), "g": g,
            "c": np.array([c / PAIR_PROBE for _, _, c in found])}


def bias_currents(bias, corners):
    text = cells.environment().get_template("cgbias.spice.j2").render(
        header="cgbias alone, for the sizing", **cells.bias_variables(bias))
    try:
        return biassim.currents(text, corners)
    except biassim.BiasError as e:
        raise SizingError(str(e)) from None


def corner_plan(probe, loss, w_pair, i_unit, detected, gm_in, gm_id):
    """One corner's threshold code, calibrated code, bandwidth there and the bands of bandwidth
    and gain over a threshold anywhere within its code; gm_id is the pair's at the threshold."""
    def bw(code):
        return (loss["g_total"] - pair_gm(probe, w_pair, (code + TAIL_BASE) * i_unit)) / (
            2 * math.pi * loss["c_side"])

    def gain(width):
        if width <= 0:
            return math.inf
        return 20 * math.log10(gm_in / (2 * math.pi * loss["c_side"] * width))
    threshold = detected / i_unit - TAIL_BASE
    tail_cal = max(math.ceil(threshold) - BACKOFF, 0)
    band = (bw(threshold + 1 - BACKOFF), bw(max(threshold - BACKOFF, 0)))
    return {"threshold": threshold, "tail_cal": tail_cal, "left": threshold - BACKOFF + TAIL_BASE,
            "code_left": threshold - BACKOFF,
            "gm_id": gm_id,
            "bw_cal": bw(tail_cal), "band": band, "gain_band": (gain(band[1]), gain(band[0])),
            "step": bw(tail_cal) - bw(tail_cal + 1)}


def plan_fails(plan):
    """Why a plan breaks a bound of the calibration, or None: the pair's current left after
    backoff, the lowest threshold code over BACKOFF, and the slow corner's threshold + MARGIN +
    TOP_HEADROOM within the codes."""
    least = min(plan, key=lambda name: plan[name]["left"])
    if plan[least]["left"] < LEFT_LEAST:
        return (f"{least}'s pair keeps {plan[least]['left']:.2f} units after backoff, under "
                f"{LEFT_LEAST:g}")
    least = min(plan, key=lambda name: plan[name]["code_left"])
    if plan[least]["code_left"] < CODE_LEAST:
        return (f"{least}'s threshold code {plan[least]['threshold']:.2f} is less than "
                f"{CODE_LEAST:g} over BACKOFF")
    if plan["tt"]["gm_id"] > GM_ID_PAIR_MOST:
        return f"the pair sits at gm/ID {plan['tt']['gm_id']:.1f} at tt's threshold, over {GM_ID_PAIR_MOST:g}"
    most = max(plan, key=lambda name: plan[name]["threshold"])
    if math.ceil(plan[most]["threshold"]) + MARGIN + TOP_HEADROOM > CODES - 1:
        return (f"{most}'s threshold {plan[most]['threshold']:.2f} + MARGIN + TOP_HEADROOM is over "
                f"{CODES - 1}")
    return None


def margin(plan, bw_row, gain_row=None):
    """The least margin of every corner's bands to the rows, in fractions of each row's width;
    without gain_row, of the bandwidth bands alone."""
    out = []
    for p in plan.values():
        pairs = [(p["band"], bw_row)] + ([(p["gain_band"], gain_row)] if gain_row else [])
        for (low, high), (row_low, row_high) in pairs:
            out.append(min(low - row_low, row_high - high) / (row_high - row_low))
    return min(out)


def holds(plan, bw):
    """The corners whose band does not contain bw."""
    return [name for name, p in plan.items() if not p["band"][0] <= bw <= p["band"][1]]


# THE TARGET

def check_positive(f0, bw):
    if not all(math.isfinite(v) and v > 0 for v in (f0, bw)):
        raise SizingError(f"f0 {f0:g} Hz and bw {bw:g} Hz must be positive")


def bw_row(specs):
    return specs["bandwidth"]["min"] * 1e6, specs["bandwidth"]["max"] * 1e6


def check_bw(bw, specs):
    low, high = bw_row(specs)
    if not low <= bw <= high:
        raise SizingError(f"bw {units.format(bw, 'Hz', digits=6)} lies outside the bandwidth "
                          f"row's {low / 1e6:g} to {high / 1e6:g} MHz")


def check_target(f0, bw, gain_db=12.0, limits_path=LIMITS):
    """The command's ranges, checked before any sizing: bw within the bandwidth row, gain within
    the gain row and f0 within the tuning rows, the band that the specification asks the core to
    cover."""
    check_positive(f0, bw)
    _, specs = read_limits(limits_path)
    low, high = specs["tuning_low"]["max"] * 1e9, specs["tuning_high"]["min"] * 1e9
    if not low * (1 - 1e-9) <= f0 <= high * (1 + 1e-9):
        raise SizingError(f"f0 {units.format(f0, 'Hz', digits=6)} lies outside the tuning "
                          f"rows' {low / 1e9:g} to {high / 1e9:g} GHz")
    check_bw(bw, specs)
    gain_low, gain_high = specs["gain"]["min"], specs["gain"]["max"]
    if not (math.isfinite(gain_db) and gain_low <= gain_db <= gain_high):
        raise SizingError(f"gain {gain_db:g} dB lies outside the gain row's {gain_low:g} to "
                          f"{gain_high:g} dB")


# THE CORE

def size(f0, bw, gain_db=12.0, spiral_path=SPIRAL_MODEL, limits_path=LIMITS, tables=gmid_tables.TABLES,
         prescaler_current=0.0):
    """The core's numbers as {block: {name: figure}} and each corner's loss and threshold code.
    f0 is not held to the tuning rows here (check_target does that for the command), so that the
    bank's and the step's own refusals can be reached."""
    check_positive(f0, bw)
    if not math.isfinite(gain_db):
        raise SizingError(f"gain {gain_db!r} dB must be a number")
    corners, specs = read_limits(limits_path)
    check_bw(bw, specs)
    bw_low, bw_high = bw_row(specs)
    sp = read_spiral(spiral_path)
    nmos = {name: lookup.load("sg13_lv_nmos", name, tables) for name in corners}
    pmos = {name: lookup.load("sg13_lv_pmos", name, tables) for name in corners}
    pmos_tt = pmos["tt"]
    w0 = 2 * math.pi * f0
    out = {"target": {"f0": figure(f0, "Hz", "--f0"), "bw": figure(bw, "Hz", "--bw"),
                      "gain": figure(gain_db, "dB", "--gain")}}
    t = out["tank"] = tank(f0, sp, specs)
    c_total = t["c_total"]["value"]

    # INPUT PAIR
    q_loaded = f0 / bw
    r_loaded = q_loaded / (w0 * c_total)
    gm_in = 10 ** (gain_db / 20) / r_loaded
    at_in = lookup.lookup_in(nmos["tt"], L_INPUT, GM_ID_INPUT, VDS_TABLE)
    i_in = gm_in / GM_ID_INPUT
    w_in = snap(i_in / at_in["id"])

    # REFERENCE: a unit at GM_ID_MIRROR, and the rppd that sets its loop at tt. Its current at
    # the aim, simulated at each corner, gives the corners' ratios; the unit's width follows the
    # current, so its density and those ratios stay as the plan changes the current.
    at_ref = lookup.lookup_in(nmos["tt"], L_MIRROR, GM_ID_MIRROR, VDS_TABLE)
    at_p = lookup.lookup_in(pmos_tt, L_PMIRROR, GM_ID_PMIRROR, VDS_TABLE)

    def reference(i_unit, n_input):
        r_w = 1e-6
        return {"w_unit": snap(i_unit / at_ref["id"]), "l_mirror": L_MIRROR,
                "w_pmirror": snap(i_unit / at_p["id"]), "hbt_ratio": HBT_RATIO, "r_w": r_w,
                "r_l": snap(UT_TT * math.log(HBT_RATIO) / i_unit / RPPD_TYP * r_w),
                "w_cas_slice": snap(i_unit * (CODES - 1 + TAIL_BASE)
                                    / ((CASCODE_MIDDLE + TAIL_BASE) * CASCODE_DENSITY)),
                "w_vbin": snap(w_in * i_unit / (n_input * i_unit / 2)),
                "r_vbin_l": snap(HEADROOM / i_unit / RPPD_TYP * r_w)}
    first = {name: value[0] for name, value in
             bias_currents(reference(I_REF, 1), corners).items()}
    ratio = {name: first[name] / first["tt"] for name in corners}

    # PAIR, BANK AND UNIT: for each width of the pair the bank and the loss (its capacitance is
    # part of the tank), then the unit at tt whose bands of bandwidth and gain lie inside the rows
    # with the widest margin and contain --bw at every corner
    # The prescaler on OUTP and its load on OUTN, each side alike, with CAL_EN low (make presc-load)
    try:
        measured = presc.read_load()
    except presc.PrescError as e:
        raise SizingError(str(e)) from None
    g_presc = {name: (measured[name][("presc", "low")][0] + measured[name][("prescload", "-")][0]) / 2
               for name in corners}
    c_presc = (measured["tt"][("presc", "low")][1] + measured["tt"][("prescload", "-")][1]) / 2

    # The pair's capacitance a side per width, from an ac of the cell at tt: the tables' cgg, cgd
    # and a drain junction a finger came out a quarter over it, since its fingers share diffusions
    probes = {name: pair_probe(corners[name], f0) for name in corners}
    c_pair = float(np.interp(np.log(PAIR_C_DENSITY), np.log(probes["tt"]["density"]),
                             probes["tt"]["c"]))
    gain_row = (specs["gain"]["min"], specs["gain"]["max"])

    def tank_with(w_pair, g_load):
        c_fixed = (t["c_spiral"]["value"] + LOAD + c_presc + w_pair * c_pair
                   + w_in * (at_in["cgd"] + JUNCTION))
        b = bank(f0, sp, c_fixed, t["f_low"]["value"], t["f_high"]["value"], nmos["slow_hot"],
                 corners["slow_hot"].vdd)
        loss = losses(f0, sp, corners, nmos, c_fixed, b, w_pair, w_in, at_in["vgs"] + HEADROOM,
                      pmos, g_load, g_presc)
        return c_fixed, b, loss

    @functools.lru_cache(maxsize=None)
    def input_gm(name, i_unit, n_input):
        at = lookup.at_density(nmos[name], L_INPUT, n_input * i_unit / 2 / w_in, VDS_TABLE)
        return at["gm"] * w_in

    def gm_ids(w_pair, detected):
        return {name: lookup.at_density(nmos[name], L_CORE, detected[name] / 2 / w_pair,
                                        VDS_TABLE)["gm_id"] for name in corners}

    def plan_for(w_pair, loss, detected, gm_id, i_units, n_input):
        return {name: corner_plan(probes[name], loss[name], w_pair, i_units[name], detected[name],
                                  input_gm(name, i_units[name], n_input), gm_id[name])
                for name in corners}

    step_max = specs["tuning_step"]["max"] * 1e6
    steps = [tank_with(w_pair, 0.0)[1]["step_top"]["value"] for w_pair in PAIR_WIDTHS]
    if min(steps) > step_max:
        raise SizingError(f"the bank's largest step, {min(steps) / 1e6:.0f} MHz at the least, is "
                          f"over the tuning_step row's {step_max / 1e6:g} MHz")
    supply_max = specs["supply"]["max"] * 1e-3
    least = 2 * i_in + UNIT_RANGE[0] * UNIT_STEP * (4 + CODES - 1 + TAIL_BASE) + prescaler_current
    if least > supply_max:
        raise SizingError(f"the core's current, at least {least * 1e3:.2f} mA at code 15 and tt, is "
                          f"over the supply row's {supply_max * 1e3:g} mA")

    def search(ratio):
        """The plan with the widest margin, for units that stand to the aim at tt as ratio says."""
        best, refusals, reach = None, [], []
        for w_pair, g_load in itertools.product(PAIR_WIDTHS, LOADS):
            c_fixed, b, loss = tank_with(w_pair, g_load)
            if b["step_top"]["value"] > step_max:
                continue
            detected = {name: detected_current(probes[name], w_pair, loss[name]) for name in corners}
            if None in detected.values():
                refusals.append(f"a pair of {w_pair * 1e6:g} um can't reach the loss")
                continue
            gm_id = gm_ids(w_pair, detected)
            for step in range(UNIT_RANGE[0], UNIT_RANGE[1] + 1):
                i_tt = step * UNIT_STEP
                n_input = max(1, round(2 * i_in / i_tt))
                plan = plan_for(w_pair, loss, detected, gm_id, {n: i_tt * ratio[n] for n in corners},
                                n_input)
                why = plan_fails(plan)
                if why:
                    refusals.append(why)
                    continue
                low = max(p["band"][0] for p in plan.values())
                high = min(p["band"][1] for p in plan.values())
                if low <= high and margin(plan, (bw_low, bw_high)) >= 0:
                    reach.append((low, high))
                if holds(plan, bw):
                    continue
                score = margin(plan, (bw_low, bw_high), gain_row)
                if score < 0:
                    refusals.append(f"the bands leave the rows by {-score:.0%} of a row's width")
                    continue
                if best is None or score > best[0]:
                    best = (score, w_pair, g_load, i_tt, n_input)
        if best is None:
            if reach:
                low, high = min(r[0] for r in reach), max(r[1] for r in reach)
                raise SizingError(f"bw {units.format(bw, 'Hz', digits=6)}: the calibrated band holds "
                                  f"one bandwidth at every corner, inside the row, only from "
                                  f"{low / 1e6:.1f} to {high / 1e6:.1f} MHz")
            raise SizingError("no width of the pair, fixed loss and unit keep every corner's bands "
                              "inside the rows and meet the calibration's bounds: "
                              f"{min(refusals, key=len) if refusals else 'no plan'}")
        return best[1:]

    # The search takes the corners' ratios of the reference at its first aim; the reference drawn
    # for the plan found is simulated again for the figures below. A second search with its ratios
    # moved the plan to a slow corner whose threshold the tuning bench put at 15 (make tuning,
    # 2026-12-26), so the first plan stands.
    w_pair, g_load, i_unit, n_input = search(ratio)
    bias = reference(i_unit, n_input)
    i_ref = {name: value[0] for name, value in bias_currents(bias, corners).items()}
    c_fixed, b, loss = tank_with(w_pair, g_load)
    b["c_fixed_side"] = figure(c_fixed, "F", "c_spiral + c_load + the prescaler's (tt, "
                                             "data/presc_load.txt) + "
                                             "the pair's, from an ac of the cell at tt + the "
                                             "input pair's cgd and junction, gm/ID tables at tt")
    out["capbank"] = b

    # THE CHOSEN PLAN, with the reference simulated at its own current
    detected = {name: detected_current(probes[name], w_pair, loss[name]) for name in corners}
    plan = plan_for(w_pair, loss, detected, gm_ids(w_pair, detected), i_ref, n_input)
    vcm = at_in["vgs"] + HEADROOM
    w_unit = bias["w_unit"]
    w_cascode = snap((CODES - 1 + TAIL_BASE) * i_unit / CASCODE_DENSITY)

    supply = i_unit * (4 + n_input + CODES - 1 + TAIL_BASE) + prescaler_current
    if supply > supply_max:
        raise SizingError(f"the core's current, {supply * 1e3:.2f} mA at code 15 and tt, is over the "
                          f"supply row's {supply_max * 1e3:g} mA")

    out["ccpair"] = {
        "w": figure(w_pair, "m", "of PAIR_WIDTHS, the plan with the widest margin"),
        "l": figure(L_CORE, "m", "the kit's least length"),
        "gm_id_tt": figure(plan["tt"]["gm_id"], "1/V", f"at tt's detected threshold, tables; at "
                                                       f"most {GM_ID_PAIR_MOST:g}")}
    out["taildac"] = {
        "i_unit": figure(i_unit, "A", "of UNIT_RANGE, the plan with the widest margin, at tt"),
        "w_unit": figure(w_unit, "m", f"i_unit / (ID/W at gm/ID {GM_ID_MIRROR:g}, L "
                                      f"{L_MIRROR * 1e6:g} um, tt), the reference's own unit"),
        "l_unit": figure(L_MIRROR, "m", "current sources"),
        "w_switch": figure(w_unit, "m", "one unit width at L 0.13 um a unit: at VGS = VDD its drop "
                                        "is a few mV"),
        "w_cascode": figure(w_cascode, "m", "(15 + TAIL_BASE) i_unit / CASCODE_DENSITY, L 0.13 um"),
        "base_units": figure(TAIL_BASE, "", "units always on under the four bits")}
    out["cgbias"] = {
        "w_unit": figure(w_unit, "m", "the DAC's unit: the reference's first NMOS"),
        "i_aim": figure(i_unit, "A", "the reference's aim at tt: one unit"),
        "hbt_ratio": figure(HBT_RATIO, "", "npn13G2 in parallel against one"),
        "r_w": figure(bias["r_w"], "m", "rppd width"),
        "r_l": figure(bias["r_l"], "m", "UT ln(HBT_RATIO)/i_unit / 260 Ohm/sq x r_w, tt"),
        "w_pmirror": figure(bias["w_pmirror"], "m", f"i_unit / (ID/W of sg13_lv_pmos at gm/ID "
                                                    f"{GM_ID_PMIRROR:g}, L {L_PMIRROR * 1e6:g} um, "
                                                    "tt)"),
        "w_cas_slice": figure(bias["w_cas_slice"], "m", "the cascode's width over its units at "
                                                        "code 8, CASCODE_MIDDLE + TAIL_BASE: VCAS "
                                                        "is a unit's VGS and the cascode's at "
                                                        "code 8"),
        "w_vbin": figure(bias["w_vbin"], "m", "w_in i_unit/(the input tail/2): the input pair's "
                                              "current density"),
        "r_vbin_l": figure(bias["r_vbin_l"], "m", "HEADROOM / i_unit / 260 Ohm/sq x r_w"),
        "vcm": figure(vcm, "V", "VGS of the input pair at tt + HEADROOM: the inputs' common mode")}
    out["gmstage"] = {
        "gm": figure(gm_in, "S", "10^(gain/20) / R_L, R_L = (f0/bw)/(2 pi f0 c_total): half "
                                 "circuit, Vod/Vid = gm R_L"),
        "r_loaded": figure(r_loaded, "Ohm", "(f0/bw)/(2 pi f0 c_total), a side"),
        "w": figure(w_in, "m", "gm/GM_ID_INPUT / (ID/W at gm/ID 10, L 0.25 um, tt)"),
        "l": figure(L_INPUT, "m", "L_INPUT"),
        "tail_units": figure(n_input, "", "round(2 gm/GM_ID_INPUT / i_unit), DAC units")}
    r_load = 2 / g_load if g_load else 0.0
    out["load"] = {
        "g": figure(g_load, "S", "of LOADS, a side at res_typ: the plan with the widest margin"),
        "r": figure(r_load, "Ohm", "2/g, rppd from OUTP to OUTN"),
        "r_w": figure(LOAD_W, "m", "rppd width"),
        "r_l": figure(snap(r_load / RPPD_TYP * LOAD_W), "m", "r / 260 Ohm/sq x r_w")}
    out["corners"] = {name: {
        "g_spiral": figure(loss[name]["g_spiral"], "S", "R/(R^2 + (2 pi f0 L)^2), R of the model "
                                                        "file at the corner"),
        "g_bank": figure(loss[name]["g_bank"], "S", "(2 pi f0 8 c_unit)^2 ron_8/2 at code 8, and "
                                                    "(c_unit/(c_unit + c_j))^2/R of the three "
                                                    "branches off"),
        "g_load": figure(loss[name]["g_load"], "S", "the fixed loss at the corner's sheet "
                                                    "resistance"),
        "g_presc": figure(loss[name]["g_presc"], "S", "the prescaler on OUTP and its load on OUTN, "
                                                      "CAL_EN low, data/presc_load.txt"),
        "g_devices": figure(loss[name]["g_devices"], "S", "gds of the input pair and gm cgd/cgg "
                                                          "x^2/(1 + x^2), x = 2 pi f0 R_gate cgg; "
                                                          "the cross-coupled pair's gds is taken "
                                                          "off its gm"),
        "c_side": figure(loss[name]["c_side"], "F", "c_fixed_side + MIM(c_fix + 8 c_unit) + 7 "
                                                    "c_off at code 8"),
        "bw_open": figure(loss[name]["bw_open"], "Hz", "g_total/(2 pi c_side), the tank alone"),
        "i_ref": figure(i_ref[name], "A", "the reference's current, ngspice op of cgbias: one unit"),
        "i_detected": figure(detected[name], "A", "the tail current at which gm = g_total + 2 pi "
                                                  "c_side DETECT, tables"),
        "threshold": figure(plan[name]["threshold"], "", "i_detected / i_ref - TAIL_BASE, codes"),
        "tail_cal": figure(plan[name]["tail_cal"], "", "ceil(threshold) - BACKOFF"),
        "bw_cal": figure(plan[name]["bw_cal"], "Hz", "(g_total - gm at tail_cal + TAIL_BASE "
                                                     "units)/(2 pi c_side)"),
        "step": figure(plan[name]["step"], "Hz", "the bandwidth that one code removes at tail_cal"),
        "bw_low": figure(plan[name]["band"][0], "Hz", "the threshold at the top of its code"),
        "bw_high": figure(plan[name]["band"][1], "Hz", "the threshold at the bottom of its code"),
        "gain_low": figure(plan[name]["gain_band"][0], "dB", "gm_in/(2 pi c_side bw_high), gm_in "
                                                             "from the tables at the input tail"),
        "gain_high": figure(plan[name]["gain_band"][1], "dB", "gm_in/(2 pi c_side bw_low)")}
        for name in corners}
    out["supply"] = figure(supply, "A", "i_unit x (4 reference branches + the input tail's units "
                                        "+ 15 + TAIL_BASE) + the prescaler, at tt")
    return out


def presc_figures():
    """The prescaler's sizes, as its stand-alone test holds them."""
    return {k: figure(value, "", "the prescaler's sizes, held by tests/test_presc.py")
            for k, value in presc.DEFAULTS.items()}
