"""The core on its schematic at fixed codes, CAL_EN low: the tuning curve over the cap codes, the
bandwidth and gain against the tail code at cap 8, the threshold code from the ac bandwidth and from
transients, idd; and the cost of a calibration transient with the prescaler running.

python -m dowlq.qbpf.tuning [--cells cells] [-j N] [--out build/tuning] (make tuning). Each ngspice run
is one thread in a run folder of its own; runs go side by side up to -j.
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
from pathlib import Path

import jinja2
import numpy as np

from dowlq import ROOT, atomic, kit, ngspice, wrdata
from dowlq.qbpf import benches, sizing as sizing_rules
from dowlq.qbpf.response import peak

TEMPLATE = ROOT / "benches" / "tuning.sp.j2"
AC = {"ac_points": 801, "ac_start": "1.6G", "ac_stop": "3.2G"}
TRAN_STEP = "14p"       # the plan's maximum step for the calibration transient
THRESHOLD_STOP = "80n"
COST_STOP = 1e-6
KICK = "200u"
GROWTH = 1.5            # late over early amplitude that counts as growing
TIME_LIMIT_S = 1800
LOG_LINES = 12


class BenchError(Exception):
    """A run that failed or an output that can't be read; a line, or a run's log."""


# DECKS

def render(corner, sizing, cells, runs, cal_en=False, kick=None):
    template = jinja2.Template(TEMPLATE.read_text(), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)
    includes = [ROOT / "models" / "spiral.lib", ROOT / "cells" / "spiral.spice"]
    includes += [Path(cells) / f"{cell}.spice" for cell in benches.CORE_CELLS]
    runs = [{**r, "cap_bits": [(r["cap"] >> k) & 1 for k in range(4)],
             "tail_bits": [(r["tail"] >> k) & 1 for k in range(4)]} for r in runs]
    return template.render(
        corner=corner.name, process=corner.process, cap=corner.cap, res=corner.res, hbt=corner.hbt,
        temp=f"{corner.temp:g}", tm2_rs_scale=f"{corner.tm2_rs_scale:g}", vdd=f"{corner.vdd:g}",
        cal_en="high" if cal_en else "low", cal_en_v=f"{corner.vdd:g}" if cal_en else "0",
        vcm=f"{sizing['cgbias']['vcm']['value']:.4f}", includes=[str(p) for p in includes],
        runs=runs, kick=kick, tran_step=TRAN_STEP, **AC)


def count_tail(threshold):
    """The tail code that step 2 counts at: step 1 takes STEP1_QUIET as quiet, so it reads a
    threshold of STEP1_QUIET + 1 where the tank already oscillates lower."""
    return min(max(threshold, sizing_rules.STEP1_QUIET + 1) + sizing_rules.MARGIN, 15)


def calibrated_tail(threshold):
    """The tail code the calibration keeps: the lowest code that oscillates, less BACKOFF."""
    return max(math.ceil(threshold) - sizing_rules.BACKOFF, 0)


def ac_runs(tail):
    runs = [{"label": "op", "kind": "op", "cap": 8, "tail": tail}]
    runs += [{"label": f"cap{k}", "kind": "ac", "cap": k, "tail": tail} for k in range(16)]
    runs += [{"label": f"tail{n}", "kind": "ac", "cap": 8, "tail": n} for n in range(16)]
    return runs


def threshold_runs(predicted):
    middle = math.ceil(predicted)
    codes = range(max(middle - 2, 0), min(middle + 2, 15) + 1)
    return [{"label": f"tran{n}", "kind": "tran", "cap": 8, "tail": n, "stop": THRESHOLD_STOP}
            for n in codes]


# RUNS

def run_deck(text, folder, label):
    """ngspice on a deck in its own folder: (log, CPU seconds, peak memory in bytes)."""
    try:
        return ngspice.run(folder, "deck.sp", text, label, TIME_LIMIT_S, LOG_LINES)
    except (ngspice.SetupError, ngspice.RunError) as e:
        raise BenchError(str(e)) from None


def read_columns(path, columns):
    try:
        return wrdata.read(path, columns, least=3)
    except (wrdata.WrdataError, OSError) as e:
        raise BenchError(str(e)) from None


# MEASUREMENTS

def threshold_from_bandwidth(widths):
    """The tail code where the small-signal bandwidth at cap 8 extrapolates to zero: a line through
    the last three codes before the narrowest."""
    known = [(n, w) for n, w in enumerate(widths) if w is not None]
    if len(known) < 4:
        raise BenchError("fewer than four tail codes with a bandwidth")
    narrowest = min(known, key=lambda item: item[1])[0]
    before = [(n, w) for n, w in known if n < narrowest][-3:]
    if len(before) < 2:
        return None
    n, w = np.array(before, dtype=float).T
    slope, offset = np.polyfit(n, w, 1)
    return float(-offset / slope) if slope < 0 else None


def grows(t, v, stop):
    """Late over early amplitude of a kicked transient."""
    early = np.max(np.abs(v[(t > 5e-9) & (t < 15e-9)]))
    late = np.max(np.abs(v[t > stop - 10e-9]))
    return float(late / early)


def frequency(t, v, since):
    """Frequency from the rising zero crossings of v after since."""
    keep = t >= since
    t, v = t[keep], v[keep]
    up = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(up) < 3:
        return None
    crossings = t[up] - v[up] * (t[up + 1] - t[up]) / (v[up + 1] - v[up])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def to_seconds(text):
    value = text.rstrip("s")
    for suffix, scale in (("n", 1e-9), ("p", 1e-12), ("u", 1e-6)):
        if value.endswith(suffix):
            return float(value[:-1]) * scale
    return float(value)


# ONE CORNER

def small_signal(corner, sizing, cells, jobs_pool, workdir, transients=True):
    """One corner's ac runs at fixed codes and, with transients, the kicked transients round the
    sizing's threshold."""
    predicted = sizing["corners"][corner.name]["threshold"]["value"]
    tail = calibrated_tail(predicted)
    ac_dir = Path(workdir) / f"{corner.name}_ac"
    tran_dir = Path(workdir) / f"{corner.name}_tran"
    ac_dir.mkdir()
    tran_dir.mkdir()
    ac_job = jobs_pool.submit(run_deck, render(corner, sizing, cells, ac_runs(tail)), ac_dir,
                              f"{corner.name} ac")
    tran = threshold_runs(predicted)
    if transients:
        tran_job = jobs_pool.submit(run_deck, render(corner, sizing, cells, tran, kick=KICK),
                                    tran_dir, f"{corner.name} transients")
    out, _, _ = ac_job.result()
    found = re.search(r"^op idd (\S+)", out, re.M)
    if not found:
        raise BenchError(f"{corner.name}: no idd in the ac run's log")
    result = {"predicted": predicted, "tail_cal": tail, "idd": float(found.group(1))}
    caps, tails = [], []
    for k in range(16):
        d = read_columns(ac_dir / f"cap{k}.txt", 2)
        caps.append(peak(d[:, 0], d[:, 1]))
    for n in range(16):
        d = read_columns(ac_dir / f"tail{n}.txt", 2)
        tails.append(peak(d[:, 0], d[:, 1]))
    centres = [c for c, _, _ in caps]
    result["cap"] = [{"code": k, "f0": c, "gain_db": g, "bw": w} for k, (c, g, w) in enumerate(caps)]
    result["tail"] = [{"code": n, "f0": c, "gain_db": g, "bw": w} for n, (c, g, w) in enumerate(tails)]
    result["fmin"], result["fmax"] = min(centres), max(centres)
    result["step_max"] = max(abs(a - b) for a, b in zip(centres, centres[1:]))
    result["threshold_ac"] = threshold_from_bandwidth([w for _, _, w in tails])
    if not transients:
        return result
    tran_job.result()
    ratios = {}
    for r in tran:
        d = read_columns(tran_dir / f"{r['label']}.txt", 3)
        ratios[r["tail"]] = grows(d[:, 0], d[:, 1], to_seconds(r["stop"]))
    result["growth"] = {str(n): v for n, v in ratios.items()}
    growing = [n for n, v in sorted(ratios.items()) if v > GROWTH]
    result["threshold_tran"] = growing[0] if growing else None
    if growing and growing[0] == min(ratios):
        result["threshold_tran_note"] = "the lowest code tried already grows"
    return result


def cost(corner, sizing, cells, threshold, ac_result, workdir):
    """A transient of COST_STOP with CAL_EN high and cap 8 at the tail that the state machine
    counts at, threshold + MARGIN, where step 1 reads no threshold under STEP1_QUIET + 1: CPU
    seconds per simulated us, peak memory, and the oscillation against the small-signal peak at
    that tail and at the calibrated tail, threshold - BACKOFF, where the filter operates (the
    pull)."""
    tail = count_tail(threshold)
    folder = Path(workdir) / f"{corner.name}_cost"
    folder.mkdir()
    runs = [{"label": "cost", "kind": "tran", "cap": 8, "tail": tail, "stop": f"{COST_STOP * 1e9:g}n"}]
    _, seconds, memory = run_deck(render(corner, sizing, cells, runs, cal_en=True, kick=KICK),
                                  folder, f"{corner.name} cost")
    d = read_columns(folder / "cost.txt", 3)
    t, vd, div = d[:, 0], d[:, 1], d[:, 2]
    f_tank = frequency(t, vd, COST_STOP / 2)
    f_div = frequency(t, div - corner.vdd / 2, COST_STOP / 2)
    small = ac_result["tail"][tail]["f0"]
    operating = ac_result["tail"][max(threshold - sizing_rules.BACKOFF, 0)]["f0"]
    return {"tail": tail, "seconds_per_us": seconds / (COST_STOP * 1e6), "memory_bytes": memory,
            "points": len(t), "f_tank": f_tank, "f_div2": None if f_div is None else 2 * f_div,
            "f_small_signal": small, "f_operating": operating,
            "offset": None if f_tank is None else f_tank - small,
            "pull": None if f_tank is None else f_tank - operating,
            "amplitude": float(np.max(np.abs(vd[t > COST_STOP / 2])))}


def characterise(sizing, cells, jobs, cost_corners=("tt", "slow_hot", "fast_cold")):
    corners, _ = sizing_rules.read_limits()
    # Each corner's coordinator waits on its runs, so the coordinators have threads of their own
    # and the pool's -j threads run ngspice alone; in one pool, -j 3 or fewer held every thread
    # in a coordinator and no run started.
    with tempfile.TemporaryDirectory(prefix="tuning.") as work, \
            concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as coordinators:
        futures = {name: coordinators.submit(small_signal, c, sizing, cells, pool, work)
                   for name, c in corners.items()}
        results = {name: f.result() for name, f in futures.items()}
        costs = {}
        for name in cost_corners:
            r = results[name]
            threshold = r["threshold_tran"] if r["threshold_tran"] is not None else \
                math.ceil(r["predicted"])
            costs[name] = pool.submit(cost, corners[name], sizing, cells, threshold, r, work)
        for name, f in costs.items():
            results[name]["cost"] = f.result()
    return results


def calibrated(r):
    """(tail code, bandwidth, gain, one code's step there) where the calibration stops: the lowest
    tail code that grows in the transients, less BACKOFF, at cap 8; None without growth."""
    if r["threshold_tran"] is None:
        return None
    code = max(r["threshold_tran"] - sizing_rules.BACKOFF, 0)
    here, above = r["tail"][code], r["tail"][min(code + 1, 15)]
    step = None if here["bw"] is None or above["bw"] is None else here["bw"] - above["bw"]
    return code, here["bw"], here["gain_db"], step


SUMMARY_COLUMNS = ("corner", "threshold_sizing", "threshold_bench", "tail_sizing", "tail_bench",
                   "bw_sizing_mhz", "bw_bench_mhz", "step_sizing_mhz", "step_bench_mhz",
                   "gain_bench_db", "offset_mhz", "pull_mhz", "amplitude_mv")


def summary(command, sizing, results, cells="cells"):
    """Each corner's calibrated point by the sizing and by the bench, as CSV under a comment."""
    lines = [f"# generated by {command} from {cells}/qbpf.json ({sizing['command']})",
             ",".join(SUMMARY_COLUMNS)]
    for name, r in results.items():
        s = sizing["corners"][name]
        at = calibrated(r)
        cost = r.get("cost", {})
        offset, pull, amplitude = cost.get("offset"), cost.get("pull"), cost.get("amplitude")

        def mhz(x):
            return "" if x is None else f"{x / 1e6:.2f}"
        lines.append(",".join([
            name, f"{s['threshold']['value']:.2f}", str(r["threshold_tran"]),
            str(int(s["tail_cal"]["value"])), "" if at is None else str(at[0]),
            mhz(s["bw_cal"]["value"]), "" if at is None else mhz(at[1]), mhz(s["step"]["value"]),
            "" if at is None else mhz(at[3]), "" if at is None else f"{at[2]:.2f}", mhz(offset),
            mhz(pull), "" if amplitude is None else f"{amplitude * 1e3:.1f}"]))
    return "\n".join(lines) + "\n"


CODE_TOLERANCE = 1       # codes between the sizing's calibrated tail and the bench's
BW_TOLERANCE = 0.15      # of the sizing's bandwidth there


def against_sizing(text):
    """The corners where the bench's calibrated tail lies over CODE_TOLERANCE from the sizing's,
    or its bandwidth over BW_TOLERANCE from the sizing's, as lines; BenchError on a record that
    can't be read."""
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not rows or rows[0].split(",") != list(SUMMARY_COLUMNS):
        raise BenchError("the record has no header line of its columns")
    misses = []
    for line in rows[1:]:
        cells = dict(zip(SUMMARY_COLUMNS, line.split(",")))
        try:
            tail_s, tail_b = int(cells["tail_sizing"]), int(cells["tail_bench"])
            bw_s, bw_b = float(cells["bw_sizing_mhz"]), float(cells["bw_bench_mhz"])
        except (KeyError, ValueError):
            raise BenchError(f"the record's line can't be read: {line}") from None
        if abs(tail_b - tail_s) > CODE_TOLERANCE:
            misses.append(f"{cells['corner']}: tail {tail_b} on the bench, {tail_s} by the sizing")
        if abs(bw_b - bw_s) > BW_TOLERANCE * bw_s:
            misses.append(f"{cells['corner']}: {bw_b:.1f} MHz on the bench, {bw_s:.1f} MHz by the "
                          f"sizing")
    if len(rows) != 4:
        raise BenchError(f"the record holds {len(rows) - 1} corners, not 3")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dowlq.qbpf.tuning", description=__doc__)
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=str(ROOT / "build" / "tuning"))
    parser.add_argument("--record", help="also write each corner's calibrated point here "
                                         "(make tuning: data/tuning.csv)")
    args = parser.parse_args(argv)
    try:
        sizing = json.loads((Path(args.cells) / "qbpf.json").read_text())
        start = time.monotonic()
        results = characterise(sizing, args.cells, args.jobs)
        wall = time.monotonic() - start
    except (BenchError, OSError, KeyError, ValueError, kit.KitError) as e:
        print(f"python -m dowlq.qbpf.tuning: {e}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    record = {"command": "python -m dowlq.qbpf.tuning" + ("" if argv is None else " " + " ".join(argv)),
              "date": time.strftime("%Y-%m-%d", time.gmtime()), "jobs": args.jobs, "wall_s": wall,
              "corners": results}
    (out / "results.json").write_text(json.dumps(record, indent=1))
    if args.record:
        cells = Path(args.cells).resolve()
        shown = cells.relative_to(ROOT) if cells.is_relative_to(ROOT) else cells
        atomic.write_all([(args.record, summary(record["command"], sizing, results, shown))])
    for name, r in results.items():
        print(f"{name}: f0 {r['fmin'] / 1e9:.4f} to {r['fmax'] / 1e9:.4f} GHz, largest step "
              f"{r['step_max'] / 1e6:.1f} MHz; threshold predicted {r['predicted']:.2f}, from the "
              f"bandwidth {r['threshold_ac']}, from transients {r['threshold_tran']}; idd "
              f"{r['idd'] * 1e3:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
