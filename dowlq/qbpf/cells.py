"""The core's schematics from its sizing: one Jinja2 template a cell, every size a variable."""
import math
from pathlib import Path

import jinja2

from dowlq.qbpf import devices

TEMPLATES = Path(__file__).resolve().parent / "templates"
CELLS = ("cgbias", "taildac", "ccpair", "gmstage", "capbank", "presc", "prescload", "qbpf")
# Widest finger, the gm/ID tables' width: wider devices take the kit device's ng. The PSP models
# bend per unit width beyond it (a 25.69 um PMOS drew less than an 11.75 um one at one bias).
FINGER_MAX = 10e-6
L_STARTUP = 20e-6


def um(x):
    return f"{x * 1e6:.2f}u"


def fingers(w):
    n = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    return n, devices.snap(w / n)


def device(w):
    """One instance of equal fingers, none for zero: {"w": total width, "ng": fingers}. The kit's
    PSP model takes ng as NF, so a wide device costs the transient one evaluation, not one a finger."""
    if w < devices.GRID:
        return None
    n, finger = fingers(w)
    return {"w": um(n * finger), "ng": n}


def units(w, count):
    """count unit devices of width w as one instance, so that binary weights stay exact."""
    n, finger = fingers(w)
    return {"w": um(count * n * finger), "ng": count * n}


def bias_variables(bias):
    """cgbias's template variables from its numbers: widths and lengths in m."""
    return {"unit": device(bias["w_unit"]), "l_mirror": um(bias["l_mirror"]),
            "pmirror": device(bias["w_pmirror"]), "l_pmirror": um(devices.L_PMIRROR),
            "hbt_ratio": int(bias["hbt_ratio"]), "w_follower": um(devices.W_FOLLOWER),
            "c_loop_side": um(devices.C_LOOP_SIDE),
            "r_w": um(bias["r_w"]), "r_l": um(bias["r_l"]), "l_startup": um(L_STARTUP),
            "cas_slice": device(bias["w_cas_slice"]), "w_vbin": um(bias["w_vbin"]),
            "l_core": um(devices.L_CORE), "r_vbin_l": um(bias["r_vbin_l"])}


def variables(sizing):
    """{cell: template variables} from the sizing's figures."""
    def v(block, key):
        return sizing[block][key]["value"]

    bias = {k: v("cgbias", k) for k in ("w_unit", "w_pmirror", "hbt_ratio", "r_w", "r_l",
                                         "w_cas_slice", "w_vbin", "r_vbin_l")}
    bias["l_mirror"] = v("taildac", "l_unit")
    reference = {"w_unit": um(v("cgbias", "w_unit")), "l_mirror": um(v("taildac", "l_unit"))}
    return {
        "cgbias": bias_variables(bias),
        "taildac": {"l_mirror": um(v("taildac", "l_unit")),
                    "cascode": device(v("taildac", "w_cascode")),
                    "bits": [units(v("taildac", "w_unit"), 2 ** bit) for bit in range(4)],
                    "switches": [units(v("taildac", "w_switch"), 2 ** bit) for bit in range(4)],
                    "base": units(v("taildac", "w_unit"), v("taildac", "base_units")),
                    "base_switch": units(v("taildac", "w_switch"), v("taildac", "base_units")),
                    "base_units": v("taildac", "base_units"),
                    "l_core": um(devices.L_CORE)},
        "ccpair": {"pair": device(v("ccpair", "w")), "l": um(v("ccpair", "l"))},
        "gmstage": {**reference, "pair": device(v("gmstage", "w")), "l": um(v("gmstage", "l")),
                    "tail": units(v("cgbias", "w_unit"), v("gmstage", "tail_units")),
                    "gate_n": device(devices.GATE_SWITCH[0]),
                    "gate_p": device(devices.GATE_SWITCH[1]),
                    "gate_series": device(devices.SERIES_GATE),
                    "c_vbin_side": um(devices.C_VBIN_SIDE)},
        "capbank": {"mim_fix_side": um(v("capbank", "mim_fix_side")),
                    "mim_sides": [um(devices.snap(devices.mim_side(v("capbank", "c_unit") * 2 ** bit)))
                                  for bit in range(4)],
                    "switches": [units(v("capbank", "w_switch_unit"), 2 ** bit) for bit in range(4)],
                    "l": um(devices.L_CORE),
                    "r_w": um(0.5e-6), "r_l": um(0.5e-6 * v("capbank", "bias_squares"))},
        "presc": {k: f["value"] for k, f in sizing["presc"].items()},
        "prescload": {k: f["value"] for k, f in sizing["presc"].items()},
        "qbpf": {"load": {"w": um(v("load", "r_w")), "l": um(v("load", "r_l"))}
                 if v("load", "r_l") > 0 else None},
    }


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_all(sizing, header):
    """{cell: SPICE text}; a variable missing from a template's inputs is an error."""
    env = environment()
    values = variables(sizing)
    return {cell: env.get_template(f"{cell}.spice.j2").render(header=header, **values[cell])
            for cell in CELLS}

