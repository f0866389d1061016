"""The qbpf sign-off benches (filter and caltone) from benches/qbpf.sp.j2; a test holds the
committed decks to a rerun."""
import argparse
import json
import sys
from pathlib import Path

import jinja2
import numpy as np

from dowlq import ROOT

TEMPLATE = ROOT / "benches" / "qbpf.sp.j2"
SIZING = ROOT / "cells" / "qbpf.json"

F0 = 2.4e9
COUNT_WINDOW = 100e-9       # W = 4 REF cycles; both DIV edges, so one count a tank period
# The oscillation at threshold + MARGIN against the small-signal peak at cap 8, tt (make tuning,
# 2026-12-26; -2.6 MHz at slow_hot, -6.5 MHz at fast_cold): the count that the state machine
# compares is the oscillation's.
OSCILLATION_OFFSET = -0.68e6
TONES = (2.395e9, 2.405e9)
TONE_VOLTS = 0.01           # each tone, differential, -30 dBm referred to 50 Ohm
CALTONE_VOLTS = 0.0316      # -20 dBm referred to 50 Ohm

# TANK NOISE
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 300
NOISE_OHMS = 802            # across the tank at tt's open bandwidth
NOISE_BAND = (1.901e9, 2.899e9)   # odd MHz, off the two-tone record's 10 MHz bins
NOISE_SPACING = 2e6         # the tones repeat every 500 ns
NOISE_GROUPS = 8
NOISE_PHASE_SEED = 1


def noise_tones():
    """Frequencies, the common amplitude (A) and the fixed phases (degrees) of the tank's noise."""
    low, high = NOISE_BAND
    count = round((high - low) / NOISE_SPACING) + 1
    freqs = low + NOISE_SPACING * np.arange(count)
    density = 4 * BOLTZMANN * NOISE_KELVIN / NOISE_OHMS
    amplitude = float(np.sqrt(2 * density * NOISE_SPACING))
    phases = np.random.default_rng(NOISE_PHASE_SEED).uniform(0, 360, count)
    return freqs, amplitude, phases


def tank_noise():
    """Sine sources by group into 1 Ohm nodes, in phase (na) and in quadrature (nb), and one
    B source that turns each group by the phase that the run's seed draws."""
    freqs, amplitude, phases = noise_tones()
    lines = []
    for group in range(NOISE_GROUPS):
        lines += [f"VTH{group} th{group} 0 dc 0 trrandom(1 10u 0 3.14159265 0)",
                  f"RNA{group} na{group} 0 1 noisy=0",
                  f"RNB{group} nb{group} 0 1 noisy=0"]
    for index, (freq, phase) in enumerate(zip(freqs, phases)):
        group = index % NOISE_GROUPS
        lines.append(f"INA{index} 0 na{group} sin(0 {amplitude:.5e} {freq:.6e} 0 0 {phase:.2f})")
        lines.append(f"INB{index} 0 nb{group} sin(0 {amplitude:.5e} {freq:.6e} 0 0 "
                     f"{(phase + 90) % 360:.2f})")
    terms = [f"cos(v(th{group}))*v(na{group})+sin(v(th{group}))*v(nb{group})"
             for group in range(NOISE_GROUPS)]
    lines.append("BTN outp outn i=" + terms[0])
    lines += [f"+ +{term}" for term in terms[1:]]
    return "\n".join(lines)


def target():
    return round((F0 + OSCILLATION_OFFSET) * COUNT_WINDOW)


def sources(vcm, first, second=None, ac=False):
    """Input sources on sp and sn: a tone of the parameter tone (differential amplitude, zero
    until the run raises it) at first, optionally a second, and the ac drive on the first."""
    lines = []
    for side, phase in (("P", 0), ("N", 180)):
        node = f"s{side.lower()}"
        drive = f" ac 0.5{' 180' if phase else ''}" if ac else ""
        if second is None:
            lines.append(f"VIN{side} {node} 0 dc {vcm}{drive} sin({vcm} {{tone/2}} {first:g} 0 0 {phase})")
        else:
            lines.append(f"VIN{side} {node} x{side.lower()} dc 0{drive} sin(0 {{tone/2}} {first:g} 0 0 {phase})")
            lines.append(f"VIN{side}2 x{side.lower()} 0 dc {vcm} sin(0 {{tone/2}} {second:g} 0 0 {phase})")
    return "\n".join(lines)


def decks(sizing):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE.parent),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = env.get_template(TEMPLATE.name)
    vcm = f"{sizing['cgbias']['vcm']['value']:.4f}"
    common = {"target": target(), "vcm": vcm, "noise": tank_noise()}
    benches = {
        "filter": {"title": "the qbpf core calibrated to 2.4 GHz through d_cosim, then measured at "
                            "the codes found, two tones 10 MHz apart last",
                   "params": [("tone", 0)], "tone": TONE_VOLTS,
                   "inputs": sources(vcm, *TONES, ac=True)},
        "caltone": {"title": "calibration quiet and again with a -20 dBm tone at 2.4 GHz on the "
                             "input; the codes must not move",
                    "params": [("tone", 0)], "tone": CALTONE_VOLTS, "inputs": sources(vcm, F0)},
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
