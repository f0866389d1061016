"""Wall time of the whole gm/ID table of one device at one corner (four ngspice runs, one a
length), with one run at a time and with as many as the cores, medians of several runs. Nothing
here fails on time."""
import argparse
import os
import statistics
import sys
import time

from dowlq import gmid


def wall(device, corner, jobs, runs):
    times = []
    for _ in range(runs):
        start = time.perf_counter()
        gmid.table(device, corner, jobs=jobs)
        times.append(time.perf_counter() - start)
    return statistics.median(times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benchmarks/gmid.py", description=__doc__)
    parser.add_argument("--device", default="sg13_lv_nmos")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=int, default=5, help="runs of each (5)")
    args = parser.parse_args(argv)
    corner = gmid.corners()[args.corner]
    cores = os.cpu_count() or 1
    one = wall(args.device, corner, 1, args.runs)
    many = wall(args.device, corner, cores, args.runs)
    print(f"{args.device} at {args.corner}, {len(gmid.LENGTHS)} lengths, medians of {args.runs}:")
    print(f"-j 1: {one:.3f} s; -j {cores}: {many:.3f} s; {one / many:.2f} times faster")
    return 0


if __name__ == "__main__":
    sys.exit(main())
