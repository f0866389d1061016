"""The prescaler's sizes and schematics; its input admittance on both tank nodes, its cost, and
the amplitudes on OUT that it divides and that leave DIV still, over mismatch.

python -m dowlq.qbpf.presc load data/presc_load.txt (make presc-load) writes the admittance file
that the sizing reads. python -m dowlq.qbpf.presc cost [--cell FILE] times a transient of the
prescaler alone. python -m dowlq.qbpf.presc margin data/presc_margin.txt (make presc-margin)
searches both amplitudes at every corner over fixed mismatch samples and writes them with the
margins to the tank's oscillation and to its noise; python -m dowlq.qbpf.presc point AMP tells
whether one amplitude divides. Each ngspice run is one thread in a run folder of its own.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import jinja2

from dowlq import ROOT, atomic, ngspice, wrdata
from dowlq.qbpf import benches

TEMPLATES = Path(__file__).parent / "templates"
BENCH = ROOT / "benches" / "presc.sp.j2"
LIMITS = ROOT / "signoff" / "qbpf.limits.toml"
LOAD_FILE = ROOT / "data" / "presc_load.txt"
LOAD_COMMAND = "make presc-load (python -m dowlq.qbpf.presc load data/presc_load.txt)"

DEFAULTS = {
    "l": "0.13u",
    # LIMITER
    "c_couple_w": "8u", "c_couple_l": "8u",         # about 97 fF
    "r_bias_w": "0.5u", "r_bias_l": "60u",          # about 31 kOhm at res_typ
    "inv1_wn": "4u", "inv1_wp": "8u", "inv1_ng": 2,
    # GAIN STAGE, AC-coupled and self-biased as the limiter is
    "c_gain_w": "8u", "c_gain_l": "8u",             # about 97 fF
    "inv2_wn": "4u", "inv2_wp": "8u", "inv2_ng": 2,
    # SQUARING, NMOS 2.4 times wider than the gain stage's ratio: the dead zone
    "square_wn": "2.4u", "square_wp": "2u", "square_ng": 2,
    # DIVIDER, ENABLE AND OUTPUT
    "tspc_wn": "0.15u", "tspc_wp": "0.3u",
    "hold_w": "0.6u", "pullup_w": "0.3u",
    "buf_wn": "0.3u", "buf_wp": "0.6u",
    # LOAD ON OUTN
    "clock_load_w": "1.14u", "clock_load_l": "1.15u",  # the kit's smallest MIM, about 2 fF
}

FREQ = 2.4e9
LOAD_KEYS = {("presc", "high"): "high", ("presc", "low"): "low", ("prescload", "-"): "load"}
LOAD_ROWS = tuple(LOAD_KEYS)
TIME_LIMIT_S = 600


class PrescError(Exception):
    """A run that failed, a value left out, or an admittance file that can't be read; one message."""


# CELLS

def template(cell="presc"):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(f"{cell}.spice.j2")


def render(header, cell="presc", **overrides):
    """The cell's netlist; header is the SPICE comment on its first line."""
    return template(cell).render({**DEFAULTS, **overrides, "header": header})


def corners(path=LIMITS):
    """{name: corner table} from the specification's limits file."""
    try:
        return {c["name"]: c for c in tomllib.loads(Path(path).read_text())["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise PrescError(f"{path}: can't read the corners ({e})") from None


# RUNS

def deck(kind, corner, cell="presc.spice", seed=None, **values):
    """The bench of kind at corner; with a seed, the kit's mismatch libraries and that seed."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH.parent),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(BENCH.name).render(
        kind=kind, corner=corner["name"], process=corner["process"], cap=corner["cap"],
        res=corner["res"], temp=corner["temp"], vdd=corner["vdd"], cell=cell, pi=math.pi,
        seed=seed, **values)


def run(folder, text, keys, label):
    """ngspice on a deck in folder: ({key: value} from its `key = value` lines, CPU seconds)."""
    try:
        log, seconds, _ = ngspice.run(folder, "deck.sp", text, label, TIME_LIMIT_S)
    except (ngspice.SetupError, ngspice.RunError) as e:
        raise PrescError(str(e)) from None
    values = {}
    for key in keys:
        found = re.search(rf"^{key} = (\S+)$", log, re.M)
        try:
            values[key] = float(found.group(1))
        except (AttributeError, ValueError):
            values[key] = math.nan
        if not math.isfinite(values[key]):
            tail = "\n".join(log.strip().splitlines()[-12:])
            raise PrescError(f"{label}: no number for {key}; the log ends:\n{tail}")
    return values, seconds


# ADMITTANCE

def load_at(corner, folder):
    """{(cell, CAL_EN): (G in S, C in F)} at FREQ, Y = I/V into OUT."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = "".join(render(f"{cell} with DEFAULTS: written by python -m dowlq.qbpf.presc", cell)
                    for cell in ("presc", "prescload"))
    (folder / "presc.spice").write_text(cells)
    keys = [f"{part}_{name}" for name in LOAD_KEYS.values() for part in ("g", "c")]
    values, _ = run(folder, deck("load", corner, freq=FREQ), keys, f"{folder}: {corner['name']} load")
    return {row: (values[f"g_{name}"], values[f"c_{name}"]) for row, name in LOAD_KEYS.items()}


def measure_load(workdir, jobs=None, limits=LIMITS):
    """{corner: {(cell, CAL_EN): (G, C)}} at every corner of the limits file, a run each."""
    table = corners(limits)
    jobs = jobs or min(len(table), os.cpu_count() or 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(load_at, c, Path(workdir) / f"{name}_load")
                   for name, c in table.items()}
        return {name: f.result() for name, f in futures.items()}


def format_load(load):
    lines = [f"# generated by {LOAD_COMMAND}; do not edit",
             f"# input admittance at {FREQ / 1e9:g} GHz, Y = I/V into OUT: G = Re(Y) in S,"
             " C = Im(Y)/(2 pi f) in F",
             "# corner cell cal_en g c"]
    for name, rows in load.items():
        for cell, cal_en in LOAD_ROWS:
            g, c = rows[(cell, cal_en)]
            lines.append(f"{name} {cell} {cal_en} {g:.4e} {c:.4e}")
    return "\n".join(lines) + "\n"


def generated_text(path, what, kind):
    """A generated file's text; PrescError naming what it holds when it is missing or hand-made."""
    try:
        text = path.read_text()
    except OSError as e:
        raise PrescError(f"{path}: can't read the prescaler's {what} ({e.strerror})") from None
    if not text.startswith("# generated by "):
        raise PrescError(f"{path}: not a generated {kind} file")
    return text


def read_load(path=LOAD_FILE):
    """The admittance file as {corner: {(cell, CAL_EN): (G, C)}}, every row of every corner."""
    path = Path(path)
    text = generated_text(path, "load", "admittance")
    load = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            name, cell, cal_en, g, c = words
            row = (cell, cal_en)
            if row not in LOAD_KEYS:
                raise ValueError
            g, c = float(g), float(c)
            if not (math.isfinite(g) and math.isfinite(c)):
                raise ValueError
        except ValueError:
            raise PrescError(f"{path}:{number}: not 'corner cell cal_en g c': {line}") from None
        load.setdefault(name, {})[row] = (g, c)
    if not load:
        raise PrescError(f"{path}: no rows")
    for name, rows in load.items():
        missing = [f"{cell} {cal_en}" for cell, cal_en in LOAD_ROWS if (cell, cal_en) not in rows]
        if missing:
            raise PrescError(f"{path}: {name} lacks {', '.join(missing)}")
    return load


def mismatch(rows):
    """Largest relative difference of OUTN's load from OUTP's, over G and C and both CAL_EN levels."""
    g_load, c_load = rows[("prescload", "-")]
    worst = 0.0
    for cal_en in ("high", "low"):
        g, c = rows[("presc", cal_en)]
        worst = max(worst, abs(g_load - g) / abs(g), abs(c_load - c) / abs(c))
    return worst


# COST

def cost(workdir, cell_text=None, corner="tt", stop=400e-9, amp=0.1, freq=FREQ, step="14p",
         edges=400):
    """A transient of the prescaler alone on a sine of amp, one thread: CPU seconds per simulated
    us, points and DIV's frequency over edges rising edges."""
    folder = Path(workdir) / f"{corner}_cost"
    folder.mkdir(parents=True, exist_ok=True)
    text = cell_text or render("presc with DEFAULTS: written by python -m dowlq.qbpf.presc")
    (folder / "presc.spice").write_text(text)
    values, seconds = run(folder, deck("cost", corners()[corner], freq=freq, amp=amp, step=step,
                                       stop=f"{stop * 1e9:g}n", edges=edges),
                          ["points", "f_div"], f"{folder}: {corner} cost")
    return {"seconds": seconds, "seconds_per_us": seconds / (stop * 1e6), **values}


# MARGIN
MARGIN_FILE = ROOT / "data" / "presc_margin.txt"
MARGIN_COMMAND = "make presc-margin (python -m dowlq.qbpf.presc margin data/presc_margin.txt)"
TUNING_FILE = ROOT / "data" / "tuning.csv"
SIZING_FILE = ROOT / "cells" / "qbpf.json"
SAMPLES = 30
SAMPLES_MAX = 200
SEED_BASE = 24000           # sample k draws the kit's mismatch with seed SEED_BASE + k
# V on OUT. The limiter's gate is AC-coupled at about VDD/2, so past 0.6 V it would swing beyond
# the rails, outside the 1.2 V devices' rating.
AMP_SERVED = (1e-3, 0.6)
LOW_AMP = 2e-3
HIGH_AMP = 0.4
STEPS = 8                   # geometric, 2 mV to 400 mV in steps of 2.1%
MARGIN_STEP = "14p"         # the calibration transient's maximum step
SETTLE = 10e-9
WINDOW = 30e-9
EDGE_SLACK = 1
STILL_SWING = 0.1           # V of DIV, as tests/test_presc.py holds a quiet tank
REST_MATCH = 1e-6           # V; one sample's op must not move between its runs


def crossings(v, level):
    """(rising, falling) crossings of level between neighbouring points."""
    high = v > level
    return int(((~high[:-1]) & high[1:]).sum()), int((high[:-1] & ~high[1:]).sum())


def classify(t, div, vdd, freq=FREQ):
    """('divides', 'still' or 'other', {rising, falling, low, high}) of DIV after SETTLE: it
    divides when it crosses VDD/2 at f/2 both ways within EDGE_SLACK edges, and is still when it
    swings less than STILL_SWING."""
    keep = t >= SETTLE
    t, div = t[keep], div[keep]
    if len(t) < 3:
        raise PrescError("DIV's waveform has fewer than 3 points after the settling time")
    expected = freq / 2 * (t[-1] - t[0])
    rising, falling = crossings(div, vdd / 2)
    detail = {"rising": rising, "falling": falling, "low": float(div.min()),
              "high": float(div.max())}
    if abs(rising - expected) <= EDGE_SLACK and abs(falling - expected) <= EDGE_SLACK:
        return "divides", detail
    if div.max() - div.min() < STILL_SWING:
        return "still", detail
    return "other", detail


def point(folder, corner, amp, seed=None):
    """(outcome, the limiter's resting level, DIV's edges and levels) of one transient of the
    prescaler alone on a sine of amp on OUT, with CAL_EN high; seed None is the corner without
    mismatch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "presc.spice").write_text(render("presc with DEFAULTS: written by python -m "
                                               "dowlq.qbpf.presc"))
    text = deck("margin", corner, seed=seed, freq=FREQ, amp=f"{amp:.6g}", step=MARGIN_STEP,
                stop=f"{(SETTLE + WINDOW) * 1e9:g}n")
    label = f"{folder}: {corner['name']} at {amp * 1e3:.3g} mV"
    values, _ = run(folder, text, ["rest"], label)
    try:
        data = wrdata.read(folder / "div.txt", 2, least=3)
    except (wrdata.WrdataError, OSError) as e:
        raise PrescError(f"{label}: {e}") from None
    outcome, detail = classify(data[:, 0], data[:, 1], corner["vdd"])
    return outcome, values["rest"], detail


def bisect(past, low, high, steps=STEPS):
    """(low, high) after steps geometric halvings, past(low) False and past(high) True kept.
    The ends themselves are not tried."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if past(middle):
            high = middle
        else:
            low = middle
    return low, high


def search(folder, corner, seed=None, low=LOW_AMP, high=HIGH_AMP, steps=STEPS):
    """(least amplitude found dividing, largest found still) for one sample, by two bisections
    from low to high that share their runs. None where DIV does not divide at high, or is not
    still at low: a figure, not a failed run."""
    outcomes, rests = {}, set()
    name = "nominal" if seed is None else f"seed {seed}"

    def outcome(amp):
        if amp not in outcomes:
            outcomes[amp], rest, _ = point(Path(folder) / f"run{len(outcomes)}", corner, amp,
                                           seed)
            rests.add(rest)
            if max(rests) - min(rests) > REST_MATCH:
                raise PrescError(f"{corner['name']} {name}: the limiter's resting level moved "
                                 f"between runs of one sample ({min(rests):.6f} to "
                                 f"{max(rests):.6f} V)")
        return outcomes[amp]

    if outcome(low) == "divides":
        raise PrescError(f"{corner['name']} {name}: DIV divides {low * 1e3:g} mV, the search's "
                         "lower end")
    divided = still = None
    if outcome(high) == "divides":
        divided = bisect(lambda amp: outcome(amp) == "divides", low, high, steps)[1]
    if outcome(low) == "still":
        still = bisect(lambda amp: outcome(amp) != "still", low, high, steps)[0]
    if divided is not None and still is not None and still >= divided:
        raise PrescError(f"{corner['name']} {name}: still at {still * 1e3:.2f} mV over the "
                         f"{divided * 1e3:.2f} mV found dividing")
    return divided, still


def worst(samples):
    """{seed: (divided, still)} -> (greatest divided, its seed, least still, its seed). A None
    divided (never divides) is the greatest and a None still (never still) the least."""
    if not samples:
        raise PrescError("no samples to take the worst of")
    divided_seed = max(samples, key=lambda seed: (samples[seed][0] is None,
                                                  samples[seed][0] or 0.0))
    still_seed = min(samples, key=lambda seed: (samples[seed][1] is not None,
                                                samples[seed][1] or 0.0))
    return samples[divided_seed][0], divided_seed, samples[still_seed][1], still_seed


def seeds(count):
    return [SEED_BASE + k for k in range(1, count + 1)]


def tuning_column(column, scale, path=TUNING_FILE):
    """{corner: value * scale} of one column of the tuning record."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and line[0] != "#"]
    except OSError as e:
        raise PrescError(f"{path}: can't read the tuning record ({e.strerror})") from None
    if not lines or column not in lines[0].split(","):
        raise PrescError(f"{path}: no {column} column; make tuning writes it")
    header = lines[0].split(",")
    values = {}
    for line in lines[1:]:
        cells = dict(zip(header, line.split(",")))
        try:
            value = float(cells[column]) * scale
            if not (math.isfinite(value) and value > 0):
                raise ValueError
        except (KeyError, ValueError):
            raise PrescError(f"{path}: no {column} in the line {line}") from None
        values[cells["corner"]] = value
    return values


def tank_amplitudes(path=TUNING_FILE):
    """{corner: differential amplitude in V} at threshold + MARGIN, cap 8, from the tuning record."""
    return tuning_column("amplitude_mv", 1e-3, path)


def tank_steps(path=TUNING_FILE):
    """{corner: one code's step of bandwidth in Hz} on the tuning bench."""
    return tuning_column("step_bench_mhz", 1e6, path)


def noise_rms(c_side, bandwidth):
    """The tank's noise on OUTP in V rms: the filter bench's current density 4kT/R across the
    tank (benches.NOISE_OHMS), whose differential capacitance is c_side/2 and whose -3 dB width
    is bandwidth; half the differential voltage, sqrt(S R_d^2 (pi/2) B) with R_d = 1/(2 pi B C_d)."""
    density = 4 * benches.BOLTZMANN * benches.NOISE_KELVIN / benches.NOISE_OHMS
    c_diff = c_side / 2
    return math.sqrt(density / (8 * math.pi * bandwidth * c_diff ** 2)) / 2


def margins(samples, tank, noise):
    """One corner's figures from {seed: (divided, still)}, the tank's differential amplitude
    and the noise on OUTP (V rms). A margin is None where its worst is."""
    divided, divided_seed, still, still_seed = worst(samples)
    return {"divided": divided, "divided_seed": divided_seed, "still": still,
            "still_seed": still_seed, "tank": tank / 2, "noise": noise,
            "tank_db": None if divided is None else 20 * math.log10(tank / 2 / divided),
            "noise_db": None if still is None else 20 * math.log10(still / noise)}


def measure_margin(workdir, names, count, jobs, low=LOW_AMP, high=HIGH_AMP, steps=STEPS):
    """{corner: {seed or None: (divided, still)}} over count samples and the nominal run."""
    table = corners()
    tasks = [(name, seed) for name in names for seed in [None] + seeds(count)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(name, seed): pool.submit(
            search, Path(workdir) / f"{name}_{seed or 'nominal'}", table[name], seed, low, high,
            steps) for name, seed in tasks}
        found = {}
        for (name, seed), future in futures.items():
            found.setdefault(name, {})[seed] = future.result()
    return found


def shown(value, scale, digits=2):
    return "none" if value is None else f"{value * scale:.{digits}f}"


def format_margin(found, figures, count, low, high, steps, note):
    lines = [f"# generated by {MARGIN_COMMAND}; do not edit",
             f"# DIV against a sine on OUT at {FREQ / 1e9:g} GHz with CAL_EN high, the prescaler "
             "alone (benches/presc.sp.j2),",
             f"# {steps} geometric bisection steps from {low * 1e3:g} to {high * 1e3:g} mV, "
             f"{count} mismatch samples a corner (seeds {SEED_BASE + 1} to {SEED_BASE + count}); "
             f"{note}",
             "# divided: least amplitude that DIV divides; still: largest that leaves DIV still;",
             f"# none: not dividing at {high * 1e3:g} mV, or not still at {low * 1e3:g} mV",
             "# sample corner seed divided_mv still_mv"]
    for name, samples in found.items():
        for seed, (divided, still) in samples.items():
            lines.append(f"sample {name} {seed or 'nominal'} {shown(divided, 1e3)} "
                         f"{shown(still, 1e3)}")
    lines += ["# worst over the samples, the tank's amplitude at threshold + MARGIN on OUTP (half "
              "the differential one, data/tuning.csv) and its noise there at one code's step of",
              "# bandwidth; tank_db = tank over divided, noise_db = still over noise",
              "# corner name divided_mv still_mv tank_mv noise_uv tank_db noise_db"]
    for name, f in figures.items():
        lines.append(f"corner {name} {shown(f['divided'], 1e3)} {shown(f['still'], 1e3)} "
                     f"{f['tank'] * 1e3:.2f} {f['noise'] * 1e6:.2f} {shown(f['tank_db'], 1)} "
                     f"{shown(f['noise_db'], 1)}")
    return "\n".join(lines) + "\n"


def number(word, scale=1.0, positive=False):
    """A file's number, or None for 'none'; ValueError otherwise."""
    if word == "none":
        return None
    value = float(word)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(word)
    return value * scale


def differs(a, b, tolerance):
    return (a is None) != (b is None) or (a is not None and abs(a - b) > tolerance)


def read_margin(path=MARGIN_FILE):
    """The margin file as ({corner: {seed or None: (divided, still)}}, {corner: figures}), each
    corner's worst held to its samples and its margins to its figures."""
    path = Path(path)
    text = generated_text(path, "margins", "margin")
    found, figures = {}, {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if words[0] == "sample" and len(words) == 5:
                seed = None if words[2] == "nominal" else int(words[2])
                found.setdefault(words[1], {})[seed] = (number(words[3], 1e-3, True),
                                                        number(words[4], 1e-3, True))
            elif words[0] == "corner" and len(words) == 8:
                figures[words[1]] = {
                    "divided": number(words[2], 1e-3, True), "still": number(words[3], 1e-3, True),
                    "tank": float(number(words[4], 1e-3, True)),
                    "noise": float(number(words[5], 1e-6, True)),
                    "tank_db": number(words[6]), "noise_db": number(words[7])}
            else:
                raise ValueError
        except (ValueError, TypeError):
            raise PrescError(f"{path}:{line_number}: not a sample or corner row: {line}") from None
    if not figures:
        raise PrescError(f"{path}: no corner rows")
    if set(found) != set(figures):
        raise PrescError(f"{path}: samples for {', '.join(sorted(found)) or 'no corner'}, "
                         f"figures for {', '.join(sorted(figures))}")
    for name, f in figures.items():
        samples = {seed: v for seed, v in found[name].items() if seed is not None}
        if None not in found[name] or not samples:
            raise PrescError(f"{path}: {name} lacks its nominal row or its samples")
        if any(divided is not None and still is not None and still >= divided
               for divided, still in found[name].values()):
            raise PrescError(f"{path}: {name} has a sample still at or over its divided amplitude")
        expected = margins(samples, 2 * f["tank"], f["noise"])
        if (differs(expected["divided"], f["divided"], 6e-6)
                or differs(expected["still"], f["still"], 6e-6)
                or differs(expected["tank_db"], f["tank_db"], 0.02)
                or differs(expected["noise_db"], f["noise_db"], 0.02)):
            raise PrescError(f"{path}: {name}'s corner row does not follow from its samples")
    return found, figures


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    """argparse with its complaint on one line and exit 2."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def amplitude(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an amplitude in V: {text}") from None
    if not AMP_SERVED[0] <= value <= AMP_SERVED[1]:
        raise argparse.ArgumentTypeError(
            f"{text} V is outside the {AMP_SERVED[0] * 1e3:g} mV to {AMP_SERVED[1]:g} V that the "
            "bench serves")
    return value


def known_corners(names):
    table = corners()
    unknown = [name for name in names if name not in table]
    if unknown:
        raise PrescError(f"no corner {', '.join(unknown)} in {LIMITS.name}; known: "
                         f"{', '.join(table)}")
    return names


def run_margin(args, work):
    names = known_corners(args.corner or list(corners()))
    if not 1 <= args.samples <= SAMPLES_MAX:
        raise PrescError(f"--samples {args.samples}: 1 to {SAMPLES_MAX}")
    if not 1 <= args.steps <= 20:
        raise PrescError(f"--steps {args.steps}: 1 to 20")
    if args.low >= args.high:
        raise PrescError(f"--low {args.low:g} V is not under --high {args.high:g} V")
    if not Path(args.file).resolve().parent.is_dir():
        raise PrescError(f"{args.file}: no such folder to write into")
    tank = tank_amplitudes()
    steps = tank_steps()
    sizing = json.loads(SIZING_FILE.read_text())
    missing = [name for name in names if name not in tank or name not in sizing["corners"]]
    if missing:
        raise PrescError(f"no tank amplitude or sizing for {', '.join(missing)}")
    jobs = args.jobs or min(len(os.sched_getaffinity(0)), len(names) * (args.samples + 1))
    start = time.monotonic()
    found = measure_margin(work, names, args.samples, jobs, args.low, args.high, args.steps)
    wall = time.monotonic() - start
    figures = {}
    for name in names:
        samples = {seed: v for seed, v in found[name].items() if seed is not None}
        noise = noise_rms(sizing["corners"][name]["c_side"]["value"], steps[name])
        figures[name] = margins(samples, tank[name], noise)
    note = (f"run of {time.strftime('%Y-%m-%d', time.gmtime())}, {wall / 60:.1f} minutes on "
            f"{jobs} jobs")
    atomic.write_all([(args.file, format_margin(found, figures, args.samples, args.low,
                                                args.high, args.steps, note))])
    for name, f in figures.items():
        nominal = found[name][None]
        print(f"{name}: divides from {shown(f['divided'], 1e3)} mV at worst (seed "
              f"{f['divided_seed']}, nominal {shown(nominal[0], 1e3)}), still up to "
              f"{shown(f['still'], 1e3)} mV at worst (seed {f['still_seed']}, nominal "
              f"{shown(nominal[1], 1e3)}; none is never still); tank {f['tank'] * 1e3:.1f} mV, "
              f"{shown(f['tank_db'], 1, 1)} dB over; noise {f['noise'] * 1e6:.1f} uV rms, "
              f"{shown(f['noise_db'], 1, 1)} dB under")
        never = [seed for seed, (divided, still) in found[name].items() if still is None]
        if never:
            print(f"{name}: DIV not still at {args.low * 1e3:g} mV with seed "
                  f"{', '.join(str(seed or 'nominal') for seed in never)}")
    print(f"written: {args.file} ({note})")


def main(argv=None):
    parser = Parser(prog="python -m dowlq.qbpf.presc", description=__doc__,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="action", required=True)
    load_parser = sub.add_parser("load", help="write the admittance file")
    load_parser.add_argument("file", nargs="?", default=str(LOAD_FILE))
    cost_parser = sub.add_parser("cost", help="time a transient of the prescaler alone")
    cost_parser.add_argument("--cell", help="a presc netlist in place of the one from DEFAULTS")
    cost_parser.add_argument("--corner", default="tt")
    cost_parser.add_argument("--stop", type=float, default=400e-9)
    margin_parser = sub.add_parser("margin", help="write the margin file")
    margin_parser.add_argument("file", nargs="?", default=str(MARGIN_FILE))
    margin_parser.add_argument("--corner", action="append", help="one corner; all when left out")
    margin_parser.add_argument("--samples", type=int, default=SAMPLES)
    margin_parser.add_argument("--steps", type=int, default=STEPS)
    margin_parser.add_argument("--low", type=amplitude, default=LOW_AMP)
    margin_parser.add_argument("--high", type=amplitude, default=HIGH_AMP)
    margin_parser.add_argument("-j", "--jobs", type=int)
    point_parser = sub.add_parser("point", help="whether one amplitude on OUT divides")
    point_parser.add_argument("amp", type=amplitude, help="V on OUT")
    point_parser.add_argument("--corner", default="tt")
    point_parser.add_argument("--seed", type=int, help="a mismatch sample; nominal when left out")
    args = parser.parse_args(argv)

    try:
        if args.action in ("cost", "point"):
            known_corners([args.corner])
        with tempfile.TemporaryDirectory(prefix="presc.") as work:
            if args.action == "load":
                load = measure_load(work)
                atomic.write_all([(args.file, format_load(load))])
                for name, rows in load.items():
                    print(f"{name}: " + ", ".join(
                        f"{cell} {cal_en} {g * 1e6:.1f} uS {c * 1e15:.2f} fF"
                        for (cell, cal_en), (g, c) in rows.items())
                          + f"; OUTN off OUTP by {mismatch(rows):.1%} at most")
                print(f"written: {args.file}")
            elif args.action == "margin":
                run_margin(args, work)
            elif args.action == "point":
                outcome, rest, d = point(Path(work) / "point", corners()[args.corner],
                                         args.amp, args.seed)
                print(f"{args.corner}, {args.amp * 1e3:g} mV, "
                      f"{'nominal' if args.seed is None else f'seed {args.seed}'}: {outcome}; "
                      f"DIV from {d['low']:.3f} to {d['high']:.3f} V, {d['rising']} rising and "
                      f"{d['falling']} falling edges at VDD/2 in {WINDOW * 1e9:g} ns; limiter at "
                      f"rest {rest:.4f} V")
            else:
                cell_text = Path(args.cell).read_text() if args.cell else None
                r = cost(work, cell_text, args.corner, args.stop)
                print(f"{args.corner}: {r['seconds']:.2f} CPU s for {args.stop * 1e9:g} ns, "
                      f"{r['seconds_per_us']:.2f} s per simulated us, {r['points']:.0f} points, "
                      f"DIV at {r['f_div'] / 1e9:.4f} GHz ({time.strftime('%Y-%m-%d', time.gmtime())})")
    except (PrescError, OSError, ValueError, KeyError) as e:
        print(f"python -m dowlq.qbpf.presc: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
