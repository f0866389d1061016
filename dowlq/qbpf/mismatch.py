"""The calibration at an extreme corner over the kit's mismatch samples: for each sample, the whole
calibration on transistors (the RTL through d_cosim, REF 40 MHz, the sign-off's target), its codes
and fail, the bandwidth and gain at the codes found, and the small-signal threshold at cap 8 (the
tail code where the ac bandwidth at cap 8, CAL_EN low, extrapolates to zero, as in make tuning).

python -m dowlq.qbpf.mismatch [--corner slow_hot] [--samples 30] [--record PATH] [--reuse]
(make slow-hot-mismatch). Sample k draws the kit's mismatch libraries with seed SEED_BASE + k; the
nominal run has none. Each ngspice run is one thread in a run folder of its own.
"""
import argparse
import concurrent.futures
import json
import re
import sys
import time
from pathlib import Path

from dowlq import ROOT, atomic, ngspice, wrdata
from dowlq.qbpf import benches, sizing as sizing_rules, tuning
from dowlq.qbpf.response import peak

CELLS = ROOT / "cells"
SEED_BASE = 36000
SAMPLES = 30
JOBS = 7
TIME_LIMIT_S = 3600


class MismatchError(Exception):
    """A run that failed, or a log or response that can't be read; one line."""


def seeds(count):
    return [SEED_BASE + k for k in range(1, count + 1)]


def deck(corner, sizing, seed=None):
    """The mismatch bench at corner; seed None is the corner without mismatch."""
    label = "nominal" if seed is None else f"seed {seed}"
    header = benches.core_header(f"mismatch at {corner.name}, {label}: written by python -m "
                                 "dowlq.qbpf.mismatch", corner.process, corner.res, corner.hbt,
                                 corner.cap, corner.temp, corner.vdd, corner.tm2_rs_scale, seed)
    return header + benches.decks(sizing)["mismatch"].replace("$ROOT", str(ROOT))


def run(folder, corner, sizing, seed):
    label = f"{corner.name} {'nominal' if seed is None else f'seed {seed}'}"
    try:
        ngspice.run(folder, "deck.sp", deck(corner, sizing, seed), label, TIME_LIMIT_S)
    except (ngspice.SetupError, ngspice.RunError) as e:
        raise MismatchError(str(e).splitlines()[0]) from None


def read_response(path):
    try:
        data = wrdata.read(path, 2, least=3)
    except OSError as e:
        raise MismatchError(f"{path}: can't be read ({e.strerror or e})") from None
    except wrdata.WrdataError as e:
        raise MismatchError(str(e)) from None
    return peak(data[:, 0], data[:, 1])


def read(folder):
    """One sample's figures from its run folder: fail, cap, tail, done_us, centre, gain_db, bw
    (None where the response has no -3 dB width) and threshold (None where no code before the
    narrowest bandwidth falls towards zero)."""
    folder = Path(folder)
    try:
        log = (folder / "ngspice.log").read_text()
    except OSError as e:
        raise MismatchError(f"{folder}: no log ({e.strerror or e})") from None
    out = {}
    for key, name in (("cal_fail", "fail"), ("cap_code", "cap"), ("tail_code", "tail"),
                      ("done_us", "done_us")):
        m = re.search(rf"^{key} = (\S+)$", log, re.M)
        if not m:
            raise MismatchError(f"{folder}: no {key} in the log")
        try:
            out[name] = float(m.group(1))
        except ValueError:
            raise MismatchError(f"{folder}: {key} is {m.group(1)!r}") from None
    out["centre"], out["gain_db"], out["bw"] = read_response(folder / "calibrated.txt")
    widths = [read_response(folder / f"tail{n}.txt")[2] for n in range(16)]
    try:
        out["threshold"] = tuning.threshold_from_bandwidth(widths)
    except tuning.BenchError as e:
        raise MismatchError(f"{folder}: {e}") from None
    return out


def verdict(sample, bw_row, gain_row):
    """Why one sample misses, or None: a failed calibration, or bandwidth or gain at the codes
    found outside the specification's rows."""
    if sample["fail"] > 0.5:
        return "the calibration failed"
    if sample["bw"] is None:
        return "no -3 dB bandwidth at the codes found"
    why = []
    if not bw_row[0] <= sample["bw"] / 1e6 <= bw_row[1]:
        why.append(f"bandwidth {sample['bw'] / 1e6:.1f} MHz outside {bw_row[0]:g} to {bw_row[1]:g}")
    if not gain_row[0] <= sample["gain_db"] <= gain_row[1]:
        why.append(f"gain {sample['gain_db']:.2f} dB outside {gain_row[0]:g} to {gain_row[1]:g}")
    return "; ".join(why) or None


def simulate(out, corner, sizing, names, reuse):
    if reuse:
        return
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = []
        for seed in names:
            folder = Path(out) / (f"seed{seed}" if seed else "nominal")
            folder.mkdir(parents=True, exist_ok=True)
            futures.append(pool.submit(run, folder, corner, sizing, seed))
        for future in futures:
            future.result()


def fmt(value, scale=1.0, digits=2):
    return "none" if value is None else f"{value / scale:.{digits}f}"


def spread(values, digits=2):
    """'least to greatest (mean +- sigma)' of values, or 'none'."""
    if not values:
        return "none"
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5 if len(values) > 1 else 0.0
    return (f"{min(values):.{digits}f} to {max(values):.{digits}f} (mean {mean:.{digits}f} +- "
            f"{sigma:.{digits}f})")


def record(path, corner, found, rows, wall, reuse):
    """Writes the record; returns its miss lines."""
    bw_row, gain_row = rows
    lines = [f"# generated by python -m dowlq.qbpf.mismatch (make slow-hot-mismatch) on "
             f"{time.strftime('%Y-%m-%d', time.gmtime())}",
             f"# {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, "
             f"cap {corner.cap}, hbt {corner.hbt}, tm2_rs_scale {corner.tm2_rs_scale:g}; the kit's "
             f"mismatch libraries, seed {SEED_BASE} + sample; target {benches.target()}",
             "# threshold: the tail code where the ac bandwidth at cap 8 (CAL_EN low) extrapolates "
             "to zero, none where it does not by code 15",
             f"# {'measured from the finished runs (--reuse)' if reuse else f'{wall / 60:.1f} minutes on {JOBS} jobs'}",
             "", "sample,threshold_cap8,fail,cap,tail,centre_ghz,bw_mhz,gain_db,miss"]
    misses = []
    for seed, s in found.items():
        why = verdict(s, bw_row, gain_row)
        name = "nominal" if seed is None else str(seed)
        if why:
            misses.append(f"{name}: {why}")
        lines.append(f"{name},{fmt(s['threshold'])},{s['fail']:g},{s['cap']:g},{s['tail']:g},"
                     f"{fmt(s['centre'], 1e9, 4)},{fmt(s['bw'], 1e6, 1)},{s['gain_db']:.2f},"
                     f"{why or ''}")
    drawn = [s for seed, s in found.items() if seed is not None]
    known = [s["threshold"] for s in drawn if s["threshold"] is not None]
    failed = sum(s["fail"] > 0.5 for s in drawn)
    calibrated = [s for s in drawn if s["fail"] <= 0.5 and s["bw"] is not None]
    lines += ["", "## summary",
              f"samples: {len(drawn)}; calibrations failed: {failed}; samples missing a row: "
              f"{sum(1 for seed in found if seed is not None and verdict(found[seed], bw_row, gain_row))}",
              f"threshold at cap 8 over the samples: {spread(known)}, none by code 15 in "
              f"{len(drawn) - len(known)}",
              f"over the {len(calibrated)} samples calibrated: bandwidth {spread([s['bw'] / 1e6 for s in calibrated], 1)} "
              f"MHz, gain {spread([s['gain_db'] for s in calibrated])} dB"]
    lines += ["", "## misses"] + (misses or ["none"])
    atomic.write_all([(path, "\n".join(lines) + "\n")])
    return misses


def rows():
    _, specs = sizing_rules.read_limits()
    return ((specs["bandwidth"]["min"], specs["bandwidth"]["max"]),
            (specs["gain"]["min"], specs["gain"]["max"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dowlq.qbpf.mismatch", description=__doc__)
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--record", help="default data/mismatch_CORNER.txt")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the runs already in --out instead of running them")
    args = parser.parse_args(argv)
    try:
        corners, _ = sizing_rules.read_limits()
        if args.corner not in corners:
            raise MismatchError(f"corner {args.corner!r} is not one of the limits file's "
                                f"({', '.join(corners)})")
        if not 0 <= args.samples <= 200:
            raise MismatchError(f"--samples {args.samples} lies outside 0 to 200")
    except (MismatchError, sizing_rules.SizingError) as e:
        print(f"python -m dowlq.qbpf.mismatch: {e}", file=sys.stderr)
        return 2
    corner = corners[args.corner]
    args.record = args.record or str(ROOT / "data" / f"mismatch_{corner.name}.txt")
    try:
        sizing = json.loads((CELLS / "qbpf.json").read_text())
        names = [None] + seeds(args.samples)
        out = Path(args.out) / corner.name
        start = time.monotonic()
        simulate(out, corner, sizing, names, args.reuse)
        found = {seed: read(out / (f"seed{seed}" if seed else "nominal")) for seed in names}
        misses = record(args.record, corner, found, rows(), time.monotonic() - start, args.reuse)
    except (MismatchError, sizing_rules.SizingError, OSError, ValueError) as e:
        print(f"python -m dowlq.qbpf.mismatch: {e}".splitlines()[0], file=sys.stderr)
        return 1
    return benches.report(args.record, misses)


if __name__ == "__main__":
    sys.exit(main())
