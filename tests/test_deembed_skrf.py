"""dowlq's open and open-short de-embedding against scikit-rf's Open and OpenShort, on every point
of ngspice's synthetic structures, through the same loader that dowlq deembed uses, and on the
same structures rounded to 9 and 6 digits."""
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.calibration.deembedding import Open, OpenShort

from dowlq.deembed import command

CASES = Path(__file__).resolve().parent / "cases" / "deembed"
LIMIT = 1e-6  # relative, each Y element at each point
ROUNDED = sorted(p.name for p in (CASES / "rounded").iterdir())


def worst(ours, theirs):
    return float(np.max(np.abs(ours - theirs) / np.abs(theirs)))


def network(name, folder=CASES):
    return skrf.Network(str(folder / f"{name}.s2p"))


def scikit_rf(folder, short=True):
    if not short:
        return Open(dummy_open=network("open", folder)).deembed(network("dut_100", folder)).y
    method = OpenShort(dummy_open=network("open", folder), dummy_short=network("short_100", folder))
    return method.deembed(network("dut_100", folder)).y


@pytest.mark.parametrize("feed", [100, 200])
def test_open_equals_scikit_rf(feed):
    dut, open_, _ = command.load(CASES / f"dut_{feed}.s2p", CASES / "open.s2p")
    rows, _ = command.results(dut, open_)
    theirs = Open(dummy_open=network("open")).deembed(network(f"dut_{feed}"))
    assert np.array_equal(theirs.f, dut.f)
    gap = worst(dict(rows)["open"], theirs.y)
    print(f"open, {feed} um feeds: worst relative difference {gap:.3g}")
    assert gap < LIMIT


@pytest.mark.parametrize("feed", [100, 200])
def test_open_short_equals_scikit_rf(feed):
    dut, open_, short = command.load(CASES / f"dut_{feed}.s2p", CASES / "open.s2p",
                                     CASES / f"short_{feed}.s2p")
    rows, _ = command.results(dut, open_, short)
    theirs = OpenShort(dummy_open=network("open"),
                       dummy_short=network(f"short_{feed}")).deembed(network(f"dut_{feed}"))
    gap = worst(dict(rows)["open-short"], theirs.y)
    print(f"open-short, {feed} um feeds: worst relative difference {gap:.3g}")
    assert gap < LIMIT


@pytest.mark.parametrize("name", ROUNDED)
def test_rounded_files_within_their_digits_of_scikit_rf(name):
    # On the same files the two must agree as on the 15-digit ones. Against scikit-rf on the
    # 15-digit files, the error must stay within the spread that the digits allow, and reach at
    # least 0.3 of it somewhere, so that the spread is a bound and not a loose one.
    folder = CASES / "rounded" / name
    dut, open_, short = command.load(folder / "dut_100.s2p", folder / "open.s2p",
                                     folder / "short_100.s2p")
    rows, both = command.results(dut, open_, short)
    moves = command.spread(dut, open_, short, both)
    for method, short_too in (("open", False), ("open-short", True)):
        ours = dict(rows)[method]
        assert worst(ours, scikit_rf(folder, short_too)) < LIMIT
        full = scikit_rf(CASES, short_too)
        used = float(np.max(np.abs(ours - full) / (moves[method] + command.FLOAT_FLOOR * np.abs(full))))
        print(f"{name} {method}: worst error over its spread {used:.3f}")
        assert 0.3 < used <= 1
