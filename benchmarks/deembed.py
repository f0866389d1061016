"""Open-short de-embedding of 1,001-point files, dowlq against scikit-rf in one run: each reads the
three files and de-embeds, median of several runs, and the ratio of the two. dowlq deembed's check
of its two routes against the files' digits is timed apart. The files are the synthetic structures
of tests/cases/deembed (100 um feeds) with S interpolated linearly onto 1,001 points from 0.5 to
10 GHz. Nothing here fails on time."""
import argparse
import statistics
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
import skrf
from skrf.calibration.deembedding import OpenShort

from dowlq.deembed import command, touchstone

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "deembed"
POINTS = 1001


def dense(name, outdir):
    tp = touchstone.read(CASES / f"{name}.s2p")
    f = np.linspace(tp.f[0], tp.f[-1], POINTS)
    s = np.empty((POINTS, 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = (np.interp(f, tp.f, tp.s[:, i, j].real)
                          + 1j * np.interp(f, tp.f, tp.s[:, i, j].imag))
    path = outdir / f"{name}.s2p"
    path.write_text(touchstone.text(touchstone.TwoPort(f, s), [f"{name}, {POINTS} points"]))
    return path


def ours(dut, open_, short):
    rows, _ = command.results(*command.load(dut, open_, short))
    return rows[-1][1]


def checked(dut, open_, short):
    networks = command.load(dut, open_, short)
    rows, both = command.results(*networks)
    return command.agreement(networks[0].f, both, command.spread(*networks, both))


def theirs(dut, open_, short):
    method = OpenShort(dummy_open=skrf.Network(str(open_)), dummy_short=skrf.Network(str(short)))
    return method.deembed(skrf.Network(str(dut))).y


def median_time(work, files, runs):
    times = []
    for _ in range(runs):
        start = time.perf_counter()
        work(*files)
        times.append(time.perf_counter() - start)
    return statistics.median(times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benchmarks/deembed.py", description=__doc__)
    parser.add_argument("--runs", type=int, default=21, help="runs of each (21)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as tmp:
        files = [dense(name, Path(tmp)) for name in ("dut_100", "open", "short_100")]
        gap = np.max(np.abs(ours(*files) - theirs(*files)) / np.abs(theirs(*files)))
        t_ours = median_time(ours, files, args.runs)
        t_theirs = median_time(theirs, files, args.runs)
        t_checked = median_time(checked, files, args.runs)
    print(f"open-short of {POINTS}-point files, reading included, median of {args.runs} runs:")
    print(f"dowlq {t_ours * 1e3:.2f} ms, scikit-rf {t_theirs * 1e3:.2f} ms, dowlq over scikit-rf "
          f"{t_ours / t_theirs:.2f}; results {gap:.2g} apart at most (relative)")
    print(f"dowlq with the routes' check against the files' digits {t_checked * 1e3:.2f} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
