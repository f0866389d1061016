"""dowlq's open and open-short de-embedding against scikit-rf's Open and OpenShort, on every point
of ngspice's synthetic structures, through the same loader that dowlq deembed uses."""
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.calibration.deembedding import Open, OpenShort

from dowlq.deembed import command

CASES = Path(__file__).resolve().parent / "cases" / "deembed"
LIMIT = 1e-6  # relative, each Y element at each point


def worst(ours, theirs):
    return float(np.max(np.abs(ours - theirs) / np.abs(theirs)))


def network(name):
    return skrf.Network(str(CASES / f"{name}.s2p"))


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
