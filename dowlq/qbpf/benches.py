"""The qbpf benches from benches/qbpf.sp.j2: filter and caltone for sign-off, mismatch for make
slow-hot-mismatch and startup for make startup (a test holds the committed decks to a rerun); the
head of the project's own decks of the whole core, and the end of their commands."""
import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from dowlq import ROOT

TEMPLATE = ROOT / "benches" / "qbpf.sp.j2"
CELLS = ROOT / "cells"
SIZING = CELLS / "qbpf.json"
CORE_CELLS = ("capbank", "ccpair", "taildac", "cgbias", "gmstage", "presc", "prescload", "qbpf")

F0 = 2.4e9
COUNT_WINDOW = 100e-9       # W = 4 REF cycles; both DIV edges, so one count a tank period
# The pull at tt: the oscillation that the state machine counts (cap 8, the tail that step 2 counts
# at, CAL_EN high) against the small-signal peak where the filter then operates (the calibrated tail,
# CAL_EN low), from data/tuning.csv (make tuning). The target aims the count there, so that the
# operating centre lands on F0.
PULL = -7.35e6
TONES = (2.395e9, 2.405e9)
TONE_VOLTS = 0.01           # each tone, differential, -30 dBm referred to 50 Ohm
CALTONE_VOLTS = 0.0316      # -20 dBm referred to 50 Ohm
START_NS = 1000             # the calibration's reset released this long after VDD starts

# TANK NOISE
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 300
NOISE_OHMS = 802            # across the tank at tt's open bandwidth
NOISE_HOLD = 1e-9           # each hold is a breakpoint
NOISE_CARRIER = F0


def noise_sigma():
    """The held Gaussians' deviation (A): sigma^2 hold = 4kT/R, the one-sided density of the
    modulated current at the carrier."""
    return (4 * BOLTZMANN * NOISE_KELVIN / NOISE_OHMS / NOISE_HOLD) ** 0.5


def tank_noise():
    """Two seeded Gaussians held for NOISE_HOLD, in phase and in quadrature on the carrier."""
    sigma = noise_sigma()
    return "\n".join([
        f"VNI ni 0 dc 0 trrandom(2 {NOISE_HOLD:g} 0 {sigma:.4e} 0)",
        f"VNQ nq 0 dc 0 trrandom(2 {NOISE_HOLD:g} 0 {sigma:.4e} 0)",
        f"BTN outp outn i=noise*(v(ni)*cos({2 * math.pi * NOISE_CARRIER:.6e}*time)"
        f"+v(nq)*sin({2 * math.pi * NOISE_CARRIER:.6e}*time))"])


def target():
    return round((F0 + PULL) * COUNT_WINDOW)


def sources(vcm, first, second=None, ac=False):
    """Input sources on sp and sn: a tone of the parameter tone (differential amplitude, zero
    until the run raises it) at first, optionally a second, and the ac drive on the first. A
    transient and its operating point take a source's sin offset, not its dc value, so each
    source's offset is its dc value and the inputs sit at vcm in every analysis."""
    lines = []
    for side, phase in (("P", 0), ("N", 180)):
        node = f"s{side.lower()}"
        drive = f" ac 0.5{' 180' if phase else ''}" if ac else ""
        if second is None:
            lines.append(f"VIN{side} {node} 0 dc {vcm}{drive} sin({vcm} {{tone/2}} {first:g} 0 0 {phase})")
        else:
            lines.append(f"VIN{side} {node} x{side.lower()} dc 0{drive} sin(0 {{tone/2}} {first:g} 0 0 {phase})")
            lines.append(f"VIN{side}2 x{side.lower()} 0 dc {vcm} sin({vcm} {{tone/2}} {second:g} 0 0 {phase})")
    return "\n".join(lines)


def core_header(title, process, res, hbt, cap, temp, vdd, tm2, seed=None):
    """The head of a deck of the whole core, for the project's own benches of it: a first line of
    title, the kit's corner libraries (their mismatch libraries and that seed when seed is given),
    temperature and supply, the spiral's model and cell, the core's cells, and then the corner's
    tm2_rs_scale."""
    drawn = "" if seed is None else "_mismatch"
    cells = "\n".join((CELLS / f"{cell}.spice").read_text() for cell in CORE_CELLS)
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{process}{drawn}",
        f".lib cornerRES.lib res_{res}{drawn}",
        f".lib cornerHBT.lib hbt_{hbt}{drawn}",
        f".lib cornerCAP.lib cap_{cap}{drawn}",
        f".option seed={1 if seed is None else seed}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".include {ROOT / 'models' / 'spiral.lib'}",
        f".include {CELLS / 'spiral.spice'}",
        cells,
        "* The spiral's model sets tm2_rs_scale to 1; the corner's value must come after it.",
        f".param tm2_rs_scale={tm2:g}", ""])


def report(record, misses):
    """The end of a command that writes a record: its path and each miss on stdout, and the exit
    code, 1 when anything missed."""
    print(f"written: {record}")
    for line in misses:
        print(f"miss: {line}")
    return 1 if misses else 0


def decks(sizing):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE.parent),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = env.get_template(TEMPLATE.name)
    vcm = f"{sizing['cgbias']['vcm']['value']:.4f}"
    common = {"target": target(), "vcm": vcm, "noise": tank_noise(), "supply": "{vdd}", "start_ns": 0}
    benches = {
        "filter": {"title": "the qbpf core calibrated to 2.4 GHz through d_cosim, then measured at "
                            "the codes found, two tones 10 MHz apart last",
                   "params": [("tone", 0), ("noise", 1)], "tone": TONE_VOLTS,
                   "inputs": sources(vcm, *TONES, ac=True)},
        "caltone": {"title": "calibration quiet and again with a -20 dBm tone at 2.4 GHz on the "
                             "input; the codes must not move",
                    "params": [("tone", 0), ("noise", 1)], "tone": CALTONE_VOLTS,
                    "inputs": sources(vcm, F0)},
        "mismatch": {"title": "the qbpf core calibrated to 2.4 GHz through d_cosim, its response at "
                              "the codes found and at cap 8 over the sixteen tail codes, CAL_EN low",
                     "params": [("tone", 0), ("noise", 1)], "inputs": sources(vcm, F0, ac=True)},
        "startup": {"title": "the calibration started 1 us after VDD, from an operating point and "
                             "from VDD stepped up from 0 V with no initial condition",
                    "params": [("tone", 0), ("noise", 1), ("vdd_from", "{vdd}")],
                    "supply": "pwl(0 {vdd_from} 1n {vdd})", "start_ns": START_NS,
                    "stop": f"{(START_NS + 1820) / 1000:g}u", "inputs": sources(vcm, F0)},
    }
    out = {}
    for name, values in benches.items():
        values = {"tone": 0, **common, **values}
        out[name] = template.render(bench=name, **values)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dowlq.qbpf.benches", description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "benches"))
    args = parser.parse_args(argv)
    sizing = json.loads(SIZING.read_text())
    for name, text in decks(sizing).items():
        path = Path(args.out) / f"{name}.sp"
        path.write_text(text)
        print(f"written: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
