"""Greenhouse's sum: the straight bar of the de-embedding paper, section 2-2, and refused segments."""

import numpy as np
import pytest

from compare import within
from dowlq.inductor import geometry, greenhouse

BAR_PAPER = 0.83e-9  # the de-embedding paper, section 2-2: the 40 x 10 x 1000 um bar
# By hand: 2 (0.1 cm) [ln(2 x 0.1 / 0.005) + 0.50049 + 0.005 / 0.3] nH = 0.2 x 4.2060 = 0.841 nH
BAR_HAND = 0.841e-9


def bar(length=1000e-6, w=40e-6, t=10e-6):
    one = lambda v: np.array([v], dtype=float)
    return geometry.Segments(x0=one(0.0), y0=one(0.0), x1=one(length), y1=one(0.0), z=one(20e-6),
                             w=one(w), t=one(t), layer=["bar"])


def test_bar_against_hand_value():
    assert within(greenhouse.inductance(bar()), BAR_HAND, 0.001)


def test_bar_against_paper():
    assert within(greenhouse.inductance(bar()), BAR_PAPER, 0.02)


@pytest.mark.parametrize("factor", [1.0201, 0.9799])
def test_check_refuses_just_past_2_percent(factor):
    assert not within(BAR_PAPER * factor, BAR_PAPER, 0.02)
    assert within(BAR_PAPER * (1 + (factor - 1) * 0.99), BAR_PAPER, 0.02)


@pytest.mark.parametrize("kw,what", [({"length": 0.0}, "length"), ({"w": -40e-6}, "width"),
                                     ({"t": 0.0}, "thickness")])
def test_garbled_segment_raises(kw, what):
    with pytest.raises(geometry.GeometryError, match=what):
        greenhouse.inductance(bar(**kw))


def test_oblique_segment_raises():
    s = bar()
    s.y1[0] = 10e-6
    with pytest.raises(geometry.GeometryError, match="neither along x nor along y"):
        greenhouse.inductance(s)


def test_mutual_of_equal_filaments():
    # Two equal filaments l apart by d: (mu0 / 2 pi) [l asinh(l/d) - sqrt(l^2 + d^2) + d].
    l, d = 100e-6, 12e-6
    ref = 2e-7 * (l * np.arcsinh(l / d) - np.hypot(l, d) + d)
    assert within(greenhouse.mutual(0.0, l, 0.0, l, d), ref, 1e-12)


def test_mutual_is_additive_along_the_axis():
    # Neumann's integral over a split filament is the sum over its parts: any offset is exact.
    d = 7e-6
    whole = greenhouse.mutual(0.0, 80e-6, 30e-6, 150e-6, d)
    parts = greenhouse.mutual(0.0, 50e-6, 30e-6, 150e-6, d) + greenhouse.mutual(50e-6, 80e-6, 30e-6,
                                                                                  150e-6, d)
    assert within(whole, parts, 1e-9)


def test_gmd_series_against_the_mean_log():
    # Coplanar turns 10 um wide, 3 um thick, 12 um apart: the mean of ln r over both sections,
    # 60 x 60 points each, is 11.30 um; the series gives 11.20 um, 0.9% low.
    assert within(float(greenhouse.gmd(np.array([12e-6]), 10e-6, 3e-6)[0]), 11.30e-6, 0.01)


def test_gmd_floor_for_collinear_pieces():
    assert within(float(greenhouse.gmd(np.array([0.0]), 10e-6, 3e-6)[0]), 0.2235 * 13e-6, 1e-12)
