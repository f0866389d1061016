"""DIV's edge count read on REF, as gates: the free-running counters of 5a5e178 and the gated ones of
rtl/div_count.v, synthesized to the kit's standard cells and run as transistors at tt and slow_hot,
then the cap search drawn with the read errors found there.

python -m dowlq.cal.countread [--out build/count_read] [--reuse] (make count-read)
"""
import argparse
import concurrent.futures
import csv
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

from dowlq import ROOT, atomic, kit, ngspice, units, wrdata
from dowlq.qbpf import benches as qbpf_benches
from dowlq.qbpf import presc
from dowlq.qbpf import sizing as sizing_rules
from dowlq.qbpf import tuning
from dowlq.qbpf.response import peak

SYNTH = ROOT / "benches" / "count_read" / "synth.tcl"
TEMPLATE = ROOT / "benches" / "count_read" / "count_read.sp.j2"
RECORD = ROOT / "data" / "count_read.txt"
TUNING = ROOT / "data" / "tuning.csv"
COMMAND = "python -m dowlq.cal.countread (make count-read)"

CORNERS = {"tt": 6, "slow_hot": 8}  # the calibrated tail code
COUNTERS = ("free", "gated")

# BENCH
DIV_FREQUENCY = 1.203e9     # 150.375 DIV periods a window, so the gate's edges walk over DIV's phase
REF_PERIOD = 25e-9
EDGE = 30e-12
STEP = "10p"
RELEASE = 3e-9              # rst_n rises
DIV_DELAY = 5e-9
ENABLE_DELAY = 100e-12      # count_en after REF's rising edge
W = 4                       # count window, REF cycles of count
GAP = 1                     # REF cycles from the count's end to the read
FIRST = 1                   # REF rising edge that opens the first window
WINDOWS = 8
FREE_STOP = 200e-9
# A window of the gated run costs about 700 CPU seconds; the free run needs 100 DIV periods
WINDOWS_SERVED = (1, 100)
STOP_SERVED = (100e-9, 2e-6)
READS = 20000
SEED = 35
TIME_LIMIT_S = 4 * 3600
JOBS = 2

# DRAWS
DRAWS = 1000
COUNT_WINDOW = W * REF_PERIOD
BITS = 1024
AC_CAP_RUNS = 16


class CountReadError(Exception):
    """A run that failed, or an input that is missing or can't be read; one line or a run's log."""


# WAVEFORMS

def crossings(t, v, level):
    """(times, directions) where v crosses level, linearly interpolated; direction 1 rising, 0
    falling."""
    above = v >= level
    at = np.nonzero(above[:-1] != above[1:])[0]
    v0, v1 = v[at], v[at + 1]
    times = t[at] + (level - v0) / (v1 - v0) * (t[at + 1] - t[at])
    return times, above[at + 1].astype(int)


def levels(t, v, level, instants):
    """The logic level of v at each instant: the last crossing before it, or v's first sample."""
    times, directions = crossings(t, v, level)
    last = np.searchsorted(times, instants, side="left") - 1
    start = int(v[0] >= level)
    if len(times) == 0:
        return np.full(len(instants), start)
    return np.where(last < 0, start, directions[np.maximum(last, 0)])


def words(t, bits, level, instants):
    """The number on bits (columns, LSB first) at each instant."""
    value = np.zeros(len(instants), dtype=int)
    for k in range(bits.shape[1]):
        value += levels(t, bits[:, k], level, instants) << k
    return value


def edges_before(t, v, level, instants):
    """Rising plus falling crossings of v before each instant."""
    times, _ = crossings(t, v, level)
    return np.searchsorted(times, instants, side="left")


def wrapped(difference):
    """A difference of 10-bit counts as -512 to 511."""
    return (np.asarray(difference) + BITS // 2) % BITS - BITS // 2


def free_errors(t, div, bits, vdd, instants):
    """Each read less the DIV edges before it, mod 1024."""
    read = words(t, bits, vdd / 2, instants)
    true = edges_before(t, div, vdd / 2, instants)
    return wrapped(read - true)


def edge_times(t, v, level, rising):
    times, directions = crossings(t, v, level)
    return times[directions == int(rising)]


def gated_windows(t, div, ref, bits, vdd, windows, first=FIRST, cycles=W, gap=GAP):
    """Each window's read against the settled count and against DIV's edges while the gate was
    open, and its last output transition after the gate shut (negative if before): a list of
    dicts."""
    level = vdd / 2
    rising = edge_times(t, ref, level, True)
    falling = edge_times(t, ref, level, False)
    output = [crossings(t, bits[:, k], level)[0] for k in range(bits.shape[1])]
    div_times, _ = crossings(t, div, level)
    found = []
    for n in range(windows):
        start = first + n * (cycles + gap)
        end = start + cycles + gap
        if end >= len(rising):
            raise CountReadError(f"window {n + 1}: the run ends before its read")
        opened = falling[np.searchsorted(falling, rising[start])]
        closes = falling[falling > rising[start]]
        if len(closes) < cycles + gap + 1:
            raise CountReadError(f"window {n + 1}: the run ends before the next gate opens")
        shut, reopen = closes[cycles], closes[cycles + gap]
        read_at, mark_at = rising[end], rising[start]
        read, mark, settled = words(t, bits, level, np.array([read_at, mark_at, reopen]))
        counted = int(np.count_nonzero((div_times > opened) & (div_times < shut)))
        moves = np.concatenate([times[(times > opened) & (times < reopen)] for times in output])
        if len(moves) == 0:
            raise CountReadError(f"window {n + 1}: no output moved while the gate was open")
        found.append({"read_at": float(read_at), "read": int(read), "settled": int(settled),
                      "error": int(wrapped(read - settled)),
                      "boundary": int(wrapped((read - mark) - counted)), "counted": counted,
                      "settle": float(moves.max() - shut),
                      "before_read": float(read_at - shut)})
    return found


def gated_summary(windows):
    """(reads off the settled count, {boundary difference: reads}, latest settle, least time from
    the gate's shutting to the read) over the windows."""
    if not windows:
        raise CountReadError("no gated windows")
    boundary = {}
    for w in windows:
        boundary[w["boundary"]] = boundary.get(w["boundary"], 0) + 1
    return (sum(1 for w in windows if w["error"] != 0), boundary,
            max(w["settle"] for w in windows), min(w["before_read"] for w in windows))


def shares(errors, sizes=(1, 4, 16, 64)):
    """{size: (share below -size + 1, share above size - 1)}: reads off by size or more, low and
    high."""
    errors = np.asarray(errors)
    if len(errors) == 0:
        raise CountReadError("no reads")
    return {size: (float(np.mean(errors <= -size)), float(np.mean(errors >= size)))
            for size in sizes}


# THE CAP SEARCH

def cap_search(count, target):
    """(cap, fail) of rtl/qbpf_cal.v's step 2, count(code) giving one window's count at a code:
    four successive-approximation windows from cap 8, then whichever of the result and its
    neighbour is not known, and the nearer of the two kept."""
    sar, bit_index, trial = 0, 3, 8
    low_known, count_low, count_high, last_kept = False, 0, 0, False
    while True:
        window = count(trial) % BITS
        high_freq = window > target
        last_kept = high_freq
        if high_freq:
            sar, count_low, low_known = trial, window, True
        elif bit_index == 0:
            count_high = window
        if bit_index != 0:
            bit_index -= 1
            trial = (trial if high_freq else sar) | (1 << bit_index)
            continue
        trial = min(trial + 1, 15) if high_freq else sar
        break
    window = count(trial) % BITS
    low_now = window if (not last_kept and not low_known) else count_low
    high_now = window if (last_kept and sar != 15) else count_high
    if sar == 15 and low_now > target:
        return 15, True
    if sar == 0 and low_now < target:
        return 0, True
    nearer_high = abs(high_now - target) < abs(low_now - target)
    return (sar + 1 if nearer_high else sar), False


def draw_counts(frequencies, errors, rng):
    """count(code) for one draw: the oscillation over COUNT_WINDOW, floor or ceil by a uniform
    phase, plus the end read's error less the start read's, each from errors."""
    def count(code):
        cycles = frequencies[code] * COUNT_WINDOW
        value = math.floor(cycles + rng.random())
        if len(errors):
            value += int(rng.choice(errors)) - int(rng.choice(errors))
        return value
    return count


def draws(frequencies, centres, errors, target, limits, seed, number=DRAWS):
    """(share of draws at each code, share failed, share with the centre outside limits)."""
    rng = np.random.default_rng(seed)
    codes = np.zeros(16, dtype=int)
    failed = outside = 0
    for _ in range(number):
        code, fail = cap_search(draw_counts(frequencies, errors, rng), target)
        codes[code] += 1
        failed += fail
        outside += not (limits[0] <= centres[code] <= limits[1])
    return codes / number, failed / number, outside / number


# INPUTS

def read_pull(path=TUNING):
    """Each corner's pull (Hz) from the tuning record's pull_mhz column."""
    try:
        lines = [line for line in Path(path).read_text().splitlines()
                 if line and not line.startswith("#")]
        rows = list(csv.DictReader(lines))
        return {row["corner"]: float(row["pull_mhz"]) * 1e6 for row in rows}
    except (OSError, KeyError, TypeError, ValueError) as e:
        raise CountReadError(f"{path}: no pull_mhz of each corner ({e})") from None


def centre_limits():
    _, specs = sizing_rules.read_limits()
    row = specs["centre"]
    return row["min"] * 1e9, row["max"] * 1e9


def read_waves(path, columns):
    try:
        return wrdata.read(path, columns, least=100)
    except (wrdata.WrdataError, OSError) as e:
        raise CountReadError(str(e)) from None


# RUNS

def synthesize(out):
    """Both netlists from benches/count_read/synth.tcl into out."""
    exe = shutil.which("yosys")
    if exe is None:
        raise CountReadError("yosys is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, COUNT_READ_OUT=str(out))
    done = subprocess.run([exe, "-q", "-l", str(out / "yosys.log"), "-c", str(SYNTH)], env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CountReadError(f"yosys exit {done.returncode}: {done.stderr.strip()[-400:]}")
    return {name: out / f"{name}.spice" for name in COUNTERS}


def gated_stop(windows):
    """Past the next gate's opening after the last read."""
    return (FIRST + windows * (W + GAP)) * REF_PERIOD + REF_PERIOD / 2 + 1e-9


def deck(counter, corner, netlist, stop):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CountReadError(f"{netlist}: no netlist")
    template = jinja2.Template(TEMPLATE.read_text(), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)
    period = 1 / DIV_FREQUENCY
    return template.render(
        counter=counter, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", cells=kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice"
        / "sg13g2_stdcell.spice", netlist=netlist.resolve(), release=f"{RELEASE:.6g}",
        release_end=f"{RELEASE + EDGE:.6g}", edge=f"{EDGE:.6g}", div_delay=f"{DIV_DELAY:.6g}",
        div_high=f"{period / 2 - EDGE:.6e}", div_period=f"{period:.6e}",
        ref_high=f"{REF_PERIOD / 2 - EDGE:.6e}", ref_period=f"{REF_PERIOD:.6g}",
        enable_delay=f"{FIRST * REF_PERIOD + ENABLE_DELAY:.6e}",
        enable_high=f"{W * REF_PERIOD - EDGE:.6e}", enable_period=f"{(W + GAP) * REF_PERIOD:.6e}",
        step=STEP, stop=f"{stop:.6g}")


def run_one(folder, text, label):
    """ngspice in folder; its CPU seconds are kept beside the waves for --reuse."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        _, seconds, _ = ngspice.run(folder, "deck.sp", text, label, TIME_LIMIT_S)
    except (ngspice.SetupError, ngspice.RunError) as e:
        raise CountReadError(str(e)) from None
    (folder / "cpu.json").write_text(json.dumps({"label": label, "cpu_s": seconds}))
    return seconds


def cpu_of(folder):
    try:
        return json.loads((Path(folder) / "cpu.json").read_text())["cpu_s"]
    except (OSError, ValueError, KeyError) as e:
        raise CountReadError(f"{folder}: no CPU time of a finished run ({e})") from None


def ac_deck(corner, sizing, tail):
    runs = [{"label": f"cap{k}", "kind": "ac", "cap": k, "tail": tail} for k in range(AC_CAP_RUNS)]
    return tuning.render(corner, sizing, ROOT / "cells", runs)


def simulate(out, corners, windows, free_stop, reuse):
    """Every run's folder, run unless --reuse finds it finished."""
    netlists = {name: out / f"{name}.spice" for name in COUNTERS} if reuse else synthesize(out)
    sizing = json.loads((ROOT / "cells" / "qbpf.json").read_text())
    jobs = []
    for counter in ("gated", "free"):
        stop = gated_stop(windows) if counter == "gated" else free_stop
        for name, corner in corners.items():
            jobs.append((out / f"{counter}_{name}", deck(counter, corner, netlists[counter], stop),
                         f"{counter} {name}"))
    for name, corner in corners.items():
        jobs.append((out / f"ac_{name}", ac_deck(corner, sizing, CORNERS[name]), f"ac {name}"))
    if not reuse:
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            for future in [pool.submit(run_one, *job) for job in jobs]:
                future.result()
    return {label: cpu_of(folder) for folder, _, label in jobs}


# MEASUREMENTS

def measure(out, corners, windows, free_stop):
    rng = np.random.default_rng(SEED)
    found = {}
    for name, corner in corners.items():
        vdd = corner.vdd
        d = read_waves(out / f"free_{name}" / "waves.txt", 12)
        instants = np.sort(rng.uniform(RELEASE + 2e-9, free_stop, READS))
        errors = free_errors(d[:, 0], d[:, 1], d[:, 2:], vdd, instants)
        d = read_waves(out / f"gated_{name}" / "waves.txt", 13)
        gated = gated_windows(d[:, 0], d[:, 1], d[:, 2], d[:, 3:], vdd, windows)
        peaks = []
        for k in range(AC_CAP_RUNS):
            a = read_waves(out / f"ac_{name}" / f"cap{k}.txt", 2)
            peaks.append(peak(a[:, 0], a[:, 1])[0])
        found[name] = {"free": errors, "gated": gated, "peaks": peaks}
    return found


def record(found, cpu, free_stop, reuse=False):
    pull = read_pull()
    limits = centre_limits()
    target = qbpf_benches.target()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [f"# generated by {COMMAND} on {time.strftime('%Y-%m-%d', time.gmtime())} at {commit}",
             f"# DIV {DIV_FREQUENCY / 1e9:g} GHz, REF {1 / REF_PERIOD / 1e6:g} MHz, edges "
             f"{EDGE * 1e12:g} ps, step {STEP}; seed {SEED}"]
    if reuse:
        lines.append("# measured from the finished runs in the run folders (--reuse)")
    lines += ["", "## free: reads at random instants, read less DIV edges before it",
              "corner,counter,reads,stop_ns,low_1,high_1,low_4,high_4,low_16,high_16,low_64,"
              "high_64,worst_low,worst_high,cpu_s"]
    for name, f in found.items():
        s = shares(f["free"])
        lines.append(",".join([name, "free", str(len(f["free"])), f"{free_stop * 1e9:g}"]
                              + [f"{x:.4f}" for size in (1, 4, 16, 64) for x in s[size]]
                              + [str(int(np.min(f["free"]))), str(int(np.max(f["free"]))),
                                 f"{cpu[f'free {name}']:.0f}"]))
    lines += ["", "## gated: reads at the REF edge that ends each window",
              "corner,counter,reads,read_errors,boundary_counts,worst_settle_ns,before_read_ns,cpu_s"]
    for name, f in found.items():
        g = f["gated"]
        errors, boundary, settle, before = gated_summary(g)
        shown = " ".join(f"{k:+d}:{v}" for k, v in sorted(boundary.items()))
        lines.append(",".join([name, "gated", str(len(g)), str(errors), shown,
                               f"{settle * 1e9:.3f}", f"{before * 1e9:.3f}",
                               f"{cpu[f'gated {name}']:.0f}"]))
    lines += ["", f"## cap search, {DRAWS} draws a corner, target {target}, centre "
              f"{limits[0] / 1e9:g} to {limits[1] / 1e9:g} GHz",
              "corner,tail,pull_mhz,reads,codes,failed,outside,ac_cpu_s"]
    for name, f in found.items():
        frequencies = [p + pull[name] for p in f["peaks"]]
        for k, (reads, errors) in enumerate((("clean", []), ("free", f["free"]),
                                             ("gated", [w["error"] for w in f["gated"]]))):
            codes, failed, outside = draws(frequencies, f["peaks"], np.asarray(errors), target,
                                           limits, SEED + k)
            shown = " ".join(f"{c}:{s:.3f}" for c, s in enumerate(codes) if s > 0)
            lines.append(",".join([name, str(CORNERS[name]), f"{pull[name] / 1e6:.2f}", reads,
                                   shown, f"{failed:.3f}", f"{outside:.3f}",
                                   f"{cpu[f'ac {name}']:.0f}"]))
    lines += ["", "## small-signal peak at each cap code, GHz", "corner," + ",".join(
        str(k) for k in range(AC_CAP_RUNS))]
    for name, f in found.items():
        lines.append(name + "," + ",".join(f"{p / 1e9:.4f}" for p in f["peaks"]))
    return "\n".join(lines) + "\n"


def windows_served(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a count of windows: {text}") from None
    if not WINDOWS_SERVED[0] <= value <= WINDOWS_SERVED[1]:
        raise argparse.ArgumentTypeError(
            f"{value} windows is outside {WINDOWS_SERVED[0]} to {WINDOWS_SERVED[1]}")
    return value


def stop_served(text):
    try:
        value = units.parse(text)
    except ValueError as e:
        raise argparse.ArgumentTypeError(str(e)) from None
    if not STOP_SERVED[0] <= value <= STOP_SERVED[1]:
        raise argparse.ArgumentTypeError(
            f"{text} is outside {STOP_SERVED[0] * 1e9:g} ns to {STOP_SERVED[1] * 1e6:g} us; give "
            "the unit, 200n")
    return value


def main(argv=None):
    parser = presc.Parser(prog="python -m dowlq.cal.countread", description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "count_read"))
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--windows", type=windows_served, default=WINDOWS)
    parser.add_argument("--free-stop", type=stop_served, default=FREE_STOP)
    parser.add_argument("--reuse", action="store_true",
                        help="measure the runs already in --out instead of running them")
    args = parser.parse_args(argv)
    try:
        limits, _ = sizing_rules.read_limits()
        corners = {name: limits[name] for name in CORNERS}
        out = Path(args.out)
        cpu = simulate(out, corners, args.windows, args.free_stop, args.reuse)
        found = measure(out, corners, args.windows, args.free_stop)
        text = record(found, cpu, args.free_stop, args.reuse)
        atomic.write_all([(args.record, text)])
    except (CountReadError, OSError, ValueError, KeyError, kit.KitError,
            sizing_rules.SizingError, tuning.BenchError) as e:
        print(f"python -m dowlq.cal.countread: {e}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
