"""The PTAT reference from a supply with no initial condition: cgbias alone after a step and a ramp
of VDD at the corners and the cold and hot crossings, then the whole core calibrated 1 us after VDD
steps up, against the same calibration from an operating point.

python -m dowlq.qbpf.startup [--out build/startup] [--record data/startup.txt] [--reuse]
(make startup). Each ngspice run is one thread in a run folder of its own.
"""
import argparse
import concurrent.futures
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from dowlq import ROOT, atomic, ngspice, wrdata
from dowlq.qbpf import benches, sizing as sizing_rules

CELLS = ROOT / "cells"
LIBS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
CROSSINGS = (("tt_cold", "tt", -40, 1.2), ("slow_cold", "ss", -40, 1.08),
             ("slow_cold_high", "ss", -40, 1.32), ("fast_cold_low", "ff", -40, 1.08),
             ("fast_hot_low", "ff", 85, 1.08))
CORE_CONDITIONS = ("tt", "slow_hot", "fast_cold", "tt_cold")
RAMPS = (("step", 1e-9, 20e-6), ("ramp", 100e-6, 130e-6))    # VDD's rise and the run's stop
# The on state that each start must reach: the step again, with 100 uA pulled from PG for 20 ns
KICK = "IKICK pg 0 pulse(0 100u 2n 0.1n 0.1n 20n 1)\n"
BAND = 0.02              # NB within 2% of its value at the run's end
SETTLE_LIMIT = 0.5e-6    # after VDD reaches its value
DRIFT = 0.005            # NB over the run's last 2 us
JOBS = 4
BIAS_TIME_LIMIT_S = 300
CORE_TIME_LIMIT_S = 3600

BIAS_DECK = """* cgbias alone from VDD {label} at {name}: written by python -m dowlq.qbpf.startup
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{lib}
.lib cornerHBT.lib hbt_{lib}
.lib cornerCAP.lib cap_{lib}
.temp {temp:g}
.include {cell}
VDD vdd 0 pwl(0 0 {rise:g} {vdd:g})
XB vdd 0 nb pg vbin vcas cgbias
{kick}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n {stop:g} uic
wrdata nb.txt v(nb) v(vdd)
.endc
.end
"""

class StartupError(Exception):
    """A run that failed, or a record or waveform that can't be read; one line."""


def conditions():
    """{name: (process, temp, vdd, tm2_rs_scale)}: the limits file's corners, then the crossings."""
    corners, _ = sizing_rules.read_limits()
    out = {name: (c.process, c.temp, c.vdd, c.tm2_rs_scale) for name, c in corners.items()}
    tm2 = {c.process: c.tm2_rs_scale for c in corners.values()}
    for name, process, temp, vdd in CROSSINGS:
        out[name] = (process, temp, vdd, tm2[process])
    return out


def settle(time_s, nb, vdd_at, reference=None, window=2e-6):
    """(NB's value at the end, the time after vdd_at from which NB stays within BAND of the
    reference (its end value without one), or inf when it ends outside, NB's drift over the last
    window as a fraction). StartupError when the trace can't be read."""
    time_s, nb = np.asarray(time_s, float), np.asarray(nb, float)
    if time_s.ndim != 1 or time_s.size < 10 or time_s.size != nb.size \
            or not np.all(np.isfinite(time_s)) or not np.all(np.isfinite(nb)) \
            or np.any(np.diff(time_s) < 0):
        raise StartupError("NB's trace is not a time axis that never falls, with a finite value each")
    final = nb[-1]
    aim = final if reference is None else reference
    if aim <= 0:
        raise StartupError(f"NB ends at {aim:g} V, so the reference never started")
    outside = np.flatnonzero(np.abs(nb - aim) > BAND * aim)
    if outside.size and outside[-1] == nb.size - 1:
        settled = float("inf")
    else:
        settled = max((time_s[outside[-1] + 1] if outside.size else time_s[0]) - vdd_at, 0.0)
    earlier = np.interp(time_s[-1] - window, time_s, nb)
    return final, settled, abs(final - earlier) / aim


def bias_run(folder, name, condition, ramp, kick=False, cell=CELLS / "cgbias.spice"):
    process, temp, vdd, _ = condition
    label, rise, stop = ramp
    deck = BIAS_DECK.format(label=label + (", kicked" if kick else ""), name=name, process=process,
                            lib=LIBS[process], temp=temp, cell=cell, rise=rise,
                            vdd=vdd, stop=stop, kick=KICK if kick else "")
    ngspice.run(folder, "deck.sp", deck, f"cgbias {label} at {name}", BIAS_TIME_LIMIT_S)


def bias_read(folder, rise, reference=None):
    d = read_columns(Path(folder) / "nb.txt", 3)
    return settle(d[:, 0], d[:, 1], rise, reference)


def core_deck(name, condition, sizing):
    process, temp, vdd, tm2 = condition
    lib = LIBS[process]
    header = benches.core_header(f"startup at {name}: written by python -m dowlq.qbpf.startup",
                                 process, lib, lib, lib, temp, vdd, tm2)
    body = benches.decks(sizing)["startup"].replace("$ROOT", str(ROOT))
    return header + body


def core_run(folder, name, condition, sizing):
    ngspice.run(folder, "deck.sp", core_deck(name, condition, sizing), f"core at {name}",
                CORE_TIME_LIMIT_S)


def core_read(folder, reference):
    """Both calibrations' codes, fail and end, and NB's settling from the stepped supply up to the
    calibration's start; from there the DAC's switching moves NB by more than BAND."""
    log = (Path(folder) / "ngspice.log").read_text()
    found = {}
    for key in ("cal_fail", "cap_code", "tail_code", "done_us"):
        for suffix in ("_op", ""):
            m = re.search(rf"^{key}{suffix} = (\S+)", log, re.M)
            if not m:
                raise StartupError(f"{folder}: no {key}{suffix} in the log")
            try:
                found[key + suffix] = float(m.group(1))
            except ValueError:
                raise StartupError(f"{folder}: {key}{suffix} is {m.group(1)!r}") from None
    d = read_columns(Path(folder) / "supply.txt", 3)
    d = d[d[:, 0] <= benches.START_NS * 1e-9]
    final, settled, drift = settle(d[:, 0], d[:, 1], 1e-9, reference, window=0.2e-6)
    return {**found, "nb": final, "settle_us": settled * 1e6, "drift": drift}


def read_columns(path, count):
    try:
        return wrdata.read(path, count, least=10)
    except OSError as e:
        raise StartupError(f"{path}: can't be read ({e.strerror or e})") from None
    except wrdata.WrdataError as e:
        raise StartupError(str(e)) from None


def simulate(out, names, sizing, reuse):
    out = Path(out)
    jobs = []
    for name, condition in names.items():
        jobs.append((out / f"bias_kicked_{name}", bias_run, (name, condition, RAMPS[0], True)))
        for ramp in RAMPS:
            jobs.append((out / f"bias_{ramp[0]}_{name}", bias_run, (name, condition, ramp)))
        if name in CORE_CONDITIONS:
            jobs.append((out / f"core_{name}", core_run, (name, condition, sizing)))
    if not reuse:
        # the four core runs first, since each takes minutes
        jobs.sort(key=lambda job: job[1] is not core_run)
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = []
            for folder, run, args in jobs:
                folder.mkdir(parents=True, exist_ok=True)
                futures.append(pool.submit(run, folder, *args))
            for future in futures:
                future.result()


def measure(out, names):
    """({(condition, ramp): (NB at the end, settled, drift, the kicked run's NB)},
    {condition: the core's figures})."""
    out = Path(out)
    on = {name: bias_read(out / f"bias_kicked_{name}", RAMPS[0][1])[0] for name in names}
    bias = {(name, ramp[0]): bias_read(out / f"bias_{ramp[0]}_{name}", ramp[1], on[name]) + (on[name],)
            for name in names for ramp in RAMPS}
    core = {name: core_read(out / f"core_{name}", on[name]) for name in names
            if name in CORE_CONDITIONS}
    return bias, core


def verdicts(bias, core):
    """The lines that miss: NB not settled within SETTLE_LIMIT or still drifting, a calibration
    that failed, or codes that differ between the two starts."""
    misses = []
    for (name, ramp), (final, settled, drift, on) in bias.items():
        if not (settled <= SETTLE_LIMIT and drift <= DRIFT):
            misses.append(f"cgbias {ramp} at {name}: NB {final:.4f} V against {on:.4f} V, settled "
                          f"{settled * 1e6:.3f} us after VDD, drift {drift:.2%}")
    for name, r in core.items():
        if r["cal_fail_op"] or r["cal_fail"]:
            misses.append(f"core at {name}: a calibration failed")
        if (r["cap_code"], r["tail_code"]) != (r["cap_code_op"], r["tail_code_op"]):
            misses.append(f"core at {name}: codes {r['cap_code']:g}, {r['tail_code']:g} from the step "
                          f"against {r['cap_code_op']:g}, {r['tail_code_op']:g} from an operating point")
        if not (r["settle_us"] * 1e-6 <= SETTLE_LIMIT and r["drift"] <= DRIFT):
            misses.append(f"core at {name}: NB settled {r['settle_us']:.3f} us after VDD, drift "
                          f"{r['drift']:.2%}")
    return misses


def record(path, names, bias, core, wall, reuse):
    lines = [f"# generated by python -m dowlq.qbpf.startup (make startup) on "
             f"{time.strftime('%Y-%m-%d', time.gmtime())}",
             f"# NB settled: the time after VDD reaches its value from which NB stays within "
             f"{BAND:.0%} of the kicked run's; drift: over the run's last 2 us, and in the core over "
             f"the 0.2 us before the calibration starts",
             f"# the core's calibration starts {benches.START_NS / 1000:g} us after VDD starts to rise "
             f"(a 1 ns step); {'measured from the finished runs (--reuse)' if reuse else f'{wall / 60:.1f} minutes on {JOBS} jobs'}",
             "", "## cgbias alone",
             "condition,process,temp,vdd,ramp,nb_on_v,nb_v,settled_us,drift"]
    for (name, ramp), (final, settled, drift, on) in bias.items():
        process, temp, vdd, _ = names[name]
        lines.append(f"{name},{process},{temp:g},{vdd:g},{ramp},{on:.4f},{final:.4f},"
                     f"{settled * 1e6:.3f},{drift:.5f}")
    lines += ["", "## the core, calibrated from an operating point and from VDD stepped up",
              "condition,cap_op,tail_op,fail_op,cap,tail,fail,done_us,nb_v,settled_us,drift"]
    for name, r in core.items():
        lines.append(f"{name},{r['cap_code_op']:g},{r['tail_code_op']:g},{r['cal_fail_op']:g},"
                     f"{r['cap_code']:g},{r['tail_code']:g},{r['cal_fail']:g},{r['done_us']:.4f},"
                     f"{r['nb']:.4f},{r['settle_us']:.3f},{r['drift']:.5f}")
    misses = verdicts(bias, core)
    lines += ["", "## misses"] + (misses or ["none"])
    atomic.write_all([(path, "\n".join(lines) + "\n")])
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dowlq.qbpf.startup", description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "startup"))
    parser.add_argument("--record", default=str(ROOT / "data" / "startup.txt"))
    parser.add_argument("--reuse", action="store_true",
                        help="measure the runs already in --out instead of running them")
    args = parser.parse_args(argv)
    try:
        names = conditions()
        sizing = json.loads((CELLS / "qbpf.json").read_text())
        start = time.monotonic()
        simulate(args.out, names, sizing, args.reuse)
        bias, core = measure(args.out, names)
        misses = record(args.record, names, bias, core, time.monotonic() - start, args.reuse)
    except (StartupError, sizing_rules.SizingError, ngspice.SetupError, ngspice.RunError, OSError,
            ValueError) as e:
        print(f"python -m dowlq.qbpf.startup: {e}".splitlines()[0], file=sys.stderr)
        return 1
    return benches.report(args.record, misses)


if __name__ == "__main__":
    sys.exit(main())
