"""Inductance of a spiral's straight segments by Greenhouse's sum.

L = sum of the self partial inductances + sum of the mutuals of every pair of parallel segments,
positive where the currents run the same way, negative where they oppose; perpendicular segments
add nothing (H. M. Greenhouse, "Design of Planar Rectangular Microelectronic Inductors", as cited
in the de-embedding paper, section 2-3).
"""
import numpy as np

from dowlq.inductor.geometry import GeometryError

# mu0 / (4 pi), H/m
_MU0_4PI = 1e-7

# Greenhouse's series for the geometric mean distance of two equal rectangles side by side.
_GMD_SERIES = np.array([12.0, 60.0, 168.0, 360.0, 660.0])
# A rectangle's own geometric mean distance over (w + t).
_SELF_GMD = 0.2235


def self_inductance(length, w, t):
    """Greenhouse: 2 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)] nH with l in cm, here in metres and H."""
    p = w + t
    return 2e-7 * length * (np.log(2 * length / p) + 0.50049 + p / (3 * length))


def gmd(dist, w, t):
    """Geometric mean distance of two equal parallel rectangles whose centre lines lie dist apart.

    The series converges only where dist >= w; below that the only pairs are a segment and the
    one stacked above or beside it end to end (the underpass and its TopMetal2 lead), and the centre
    distance stands in: the exact mean of the logarithm over two 10 um by 3 um sections 5.3 um apart
    is 6.4 um, so the centre distance errs small, not large. Collinear pieces take the
    rectangle's own GMD."""
    dist = np.asarray(dist, dtype=float)
    r = np.where(dist >= w, dist / w, 1.0)
    lnr = -np.sum(1.0 / (_GMD_SERIES[:, None] * r[None, :] ** (2 * np.arange(1, 6)[:, None])), axis=0)
    d = np.where(dist >= w, dist * np.exp(lnr), dist)
    return np.maximum(d, _SELF_GMD * (w + t))


def _f(u, d):
    return u * np.arcsinh(u / d) - np.hypot(u, d)


def mutual(a1, a2, b1, b2, d):
    """Neumann's integral for two parallel filaments a1..a2 and b1..b2 on one axis, d apart;
    any axial offset, overlapping or not. Positive for currents running the same way."""
    return _MU0_4PI * (_f(a2 - b1, d) - _f(a1 - b1, d) - _f(a2 - b2, d) + _f(a1 - b2, d))


def _validate(seg):
    x0, y0, x1, y1 = seg.x0, seg.y0, seg.x1, seg.y1
    vals = np.concatenate([x0, y0, x1, y1, seg.z, seg.w, seg.t])
    if not np.all(np.isfinite(vals)):
        raise GeometryError("a segment has a coordinate, width or thickness that is not finite")
    length = seg.length
    for name, arr in (("length", length), ("width", seg.w), ("thickness", seg.t)):
        bad = np.flatnonzero(arr <= 0)
        if bad.size:
            raise GeometryError(f"segment {bad[0]}: {name} {arr[bad[0]]:.4g} m, must be positive")
    # Perpendicular pairs add nothing only if every segment runs along x or y.
    oblique = np.flatnonzero((x0 != x1) & (y0 != y1))
    if oblique.size:
        raise GeometryError(f"segment {oblique[0]} runs neither along x nor along y")
    return length


def inductance(seg):
    """Total inductance in H of Segments (geometry.segments) in current order."""
    length = _validate(seg)
    total = float(np.sum(self_inductance(length, seg.w, seg.t)))
    along_x = seg.y0 == seg.y1
    for mask in (along_x, ~along_x):
        idx = np.flatnonzero(mask)
        if idx.size < 2:
            continue
        if mask is along_x:
            a0, a1, c = seg.x0[idx], seg.x1[idx], seg.y0[idx]
        else:
            a0, a1, c = seg.y0[idx], seg.y1[idx], seg.x0[idx]
        lo, hi, sign = np.minimum(a0, a1), np.maximum(a0, a1), np.sign(a1 - a0)
        i, j = np.triu_indices(idx.size, 1)
        dist = np.hypot(c[i] - c[j], seg.z[idx][i] - seg.z[idx][j])
        w = 0.5 * (seg.w[idx][i] + seg.w[idx][j])
        t = 0.5 * (seg.t[idx][i] + seg.t[idx][j])
        m = mutual(lo[i], hi[i], lo[j], hi[j], gmd(dist, w, t))
        total += 2.0 * float(np.sum(sign[i] * sign[j] * m))
    return total
