"""Median time of one rating of a 6-turn spiral at three corners, on the model's crowding mesh and
on the search's screening mesh, with the crowding cache cleared each run; then the median time of
the specification's search and its evaluations a second. Goals: a rating under 1 ms, a search
under 10 s, on one core (dowlq keeps OpenBLAS to one thread). Nothing here fails on time."""
import argparse
import statistics
import sys
import time

from dowlq import corners
from dowlq.inductor import crowding, geometry, pimodel, search

SPIRAL = geometry.Spiral(300e-6, 12e-6, 2e-6, 6)
F = 2.4e9
RATING_GOAL_S = 1e-3
SEARCH_GOAL_S = 10.0


def rating_time(mesh, runs):
    corner_set = corners.read()
    times = []
    for _ in range(runs):
        crowding.winding_factor.cache_clear()
        start = time.perf_counter()
        pm = pimodel.build(SPIRAL, F, mesh=mesh)
        for c in corner_set.values():
            pimodel.rate(SPIRAL, F, c, pm)
        times.append(time.perf_counter() - start)
    return statistics.median(times)


def search_time(runs):
    target = search.Target(L=2.5e-9, f=F)
    times, evaluations = [], 0
    for _ in range(runs):
        crowding.winding_factor.cache_clear()
        start = time.perf_counter()
        result = search.search(target)
        times.append(time.perf_counter() - start)
        evaluations = result.evaluations
    return statistics.median(times), evaluations


def verdict(value, goal):
    return "meets" if value < goal else "misses"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benchmarks/ind.py", description=__doc__)
    parser.add_argument("--ratings", type=int, default=21, help="rating runs (21)")
    parser.add_argument("--searches", type=int, default=3, help="search runs (3)")
    args = parser.parse_args(argv)
    print(f"spiral: {SPIRAL.label()}, rated at {F / 1e9:g} GHz at three corners")
    for name, mesh in (("model's mesh", crowding.WINDING_MESH), ("screening mesh", search.SCREEN_MESH)):
        t = rating_time(mesh, args.ratings)
        print(f"one rating, {name} {mesh[0]}x{mesh[1]}: median {t * 1e3:.2f} ms of {args.ratings} "
              f"runs; {verdict(t, RATING_GOAL_S)} the 1 ms goal")
    t, evaluations = search_time(args.searches)
    print(f"search, dowlq ind --L 2.5n --f 2.4G --metal TopMetal2: median {t:.2f} s of "
          f"{args.searches} runs, {evaluations} evaluations, {evaluations / t:.0f} a second; "
          f"{verdict(t, SEARCH_GOAL_S)} the 10 s goal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
