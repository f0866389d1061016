"""Current crowding in the spiral's winding: a 2-D solve of its cross-section.

The winding is cut across its centre line: ceil(turns) strips on one side and floor(turns) on the
other, the outer strip's centre at dout/2 - w/2, pitch w + s, the two sides carrying opposite
currents and every strip the same current, as in a series winding. Each strip is meshed into
rectangular cells (finer toward its edges); the cells' partial inductances per unit length come
from the exact geometric mean distance of two rectangles, and the cells of a strip share one
voltage drop. The power at 1 A gives R per unit length: skin and crowding together, R_ac / R_dc of
the winding. Straight infinite strips stand for the four sides of a square turn; the corners and
the perpendicular sides' field are left out.

Kuhn and Ibrahim, "Analysis of Current Crowding Effects in Multiturn Spiral Inductors" (IEEE
Transactions on Microwave Theory and Techniques, vol. 49, no. 1, January 2001), derive a closed
form for the onset of crowding; only the paper's abstract and introduction were readable here.
"""
import functools
import math
from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * math.pi  # H/m

# A pair of cells further apart than this many of their larger side takes the centre distance for
# its geometric mean distance. The closed form below cancels terms of order D^4 down to the cells'
# areas, so it loses digits far out; at the threshold the centre distance is within 0.3% in ln d.
NEAR = 6.0


@dataclass(frozen=True)
class Crowding:
    per_strip: np.ndarray  # Ohm/m, each strip at the common current
    total: float           # Ohm/m, the strips in series
    dc: float              # Ohm/m, rho / (w t) of one strip


# GEOMETRIC MEAN DISTANCE

def _antiderivative(u, v):
    """A fourth antiderivative of ln r, twice in u and twice in v (checked by differentiation)."""
    r2 = u * u + v * v
    safe = np.where(r2 > 0, r2, 1.0)
    log_term = -(u ** 4 - 6 * u * u * v * v + v ** 4) * np.log(safe) / 24
    with np.errstate(divide="ignore", invalid="ignore"):
        atan_u = np.where(u != 0, u ** 3 * v * np.arctan(v / np.where(u != 0, u, 1.0)), 0.0)
        atan_v = np.where(v != 0, u * v ** 3 * np.arctan(u / np.where(v != 0, v, 1.0)), 0.0)
    return 0.5 * (log_term + (atan_u + atan_v) / 3 - 25 * u * u * v * v / 24)


def log_gmd(xa, ya, wa, ha, xb, yb, wb, hb):
    """Mean of ln(distance) between two rectangles given by centre and size; broadcasts."""
    total = 0.0
    for du, su in ((0.5 * (wa + wb), 1), (-0.5 * (wa + wb), 1), (0.5 * (wa - wb), -1),
                   (-0.5 * (wa - wb), -1)):
        for dv, sv in ((0.5 * (ha + hb), 1), (-0.5 * (ha + hb), 1), (0.5 * (ha - hb), -1),
                       (-0.5 * (ha - hb), -1)):
            total = total + su * sv * _antiderivative(xa - xb + du, ya - yb + dv)
    return total / (wa * ha * wb * hb)


def _log_distance(cells, others):
    """ln d for every pair: closed form where near, centre distance where far."""
    return _log_pairs(*(c[:, None] for c in cells), *(c[None, :] for c in others))


def _log_pairs(xa, ya, wa, ha, xb, yb, wb, hb):
    """ln d of broadcast pairs of rectangles: closed form where near, centre distance where far."""
    xa, ya, wa, ha, xb, yb, wb, hb = np.broadcast_arrays(xa, ya, wa, ha, xb, yb, wb, hb)
    dist = np.hypot(xa - xb, ya - yb)
    size = np.maximum(np.maximum(wa, ha), np.maximum(wb, hb))
    near = dist < NEAR * size
    out = np.log(np.where(near, 1.0, dist))
    out[near] = log_gmd(xa[near], ya[near], wa[near], ha[near], xb[near], yb[near], wb[near],
                        hb[near])
    return out


# CELL SOLVER

def solve_cells(cells, group, current, rho, f, images=None):
    """Power per group (W/m at 1 A) of rectangular cells carrying the given group currents.

    cells is (x, y, w, h) of arrays. Every cell of a group sees the same voltage drop per unit
    length. images, when given, are cells that carry the same current as cells (a mirror plane)
    and are not solved for."""
    return solve_cells_at(cells, group, current, [rho], f, images)[0]


def solve_cells_at(cells, group, current, rhos, f, images=None):
    """solve_cells at each resistivity of rhos, the partial inductances computed once."""
    x, y, w, h = (np.asarray(c, dtype=float) for c in cells)
    log_d = _log_distance((x, y, w, h), (x, y, w, h))
    if images is not None:
        log_d = log_d + _log_distance((x, y, w, h), tuple(np.asarray(c, float) for c in images))
    return [_solve(log_d, rho / (w * h), group, current, f) for rho in rhos]


def _solve(log_d, r, group, current, f):
    group = np.asarray(group)
    current = np.asarray(current, dtype=complex)
    # Partial inductance per unit length
    z = -1j * 2 * math.pi * f * MU0 / (2 * math.pi) * log_d
    z[np.diag_indices_from(z)] += r

    # Strip voltages from the group currents
    incidence = (group[:, None] == np.arange(len(current))[None, :]).astype(complex)
    x_fil = np.linalg.solve(z, incidence)
    admittance = incidence.T @ x_fil
    volts = np.linalg.solve(admittance, current)
    i_fil = x_fil @ volts
    return np.bincount(group, weights=r * np.abs(i_fil) ** 2, minlength=len(current))


# STRIP CROSS-SECTION

def _edges(length, count):
    """Cell edges over 0..length, bunched toward both ends where the skin current sits."""
    k = np.arange(count + 1)
    return 0.5 * length * (1 - np.cos(np.pi * k / count))


def strip_resistance(x, w, t, rho, f, current=None, mesh=(32, 8)):
    """R per unit length of coplanar strips (centres x, width w, thickness t) at f.

    current holds +1 or -1 per strip, all at the same magnitude as in a series winding; by
    default every strip runs the same way. mesh is the cell count across the width and through
    the thickness; the thickness count must be even."""
    return strip_resistances(x, w, t, [rho], f, current, mesh)[0]


def strip_resistances(x, w, t, rhos, f, current=None, mesh=(32, 8)):
    """strip_resistance at each resistivity of rhos, on one mesh."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    current = np.ones(len(x)) if current is None else np.asarray(current, dtype=float)
    n_w, n_t = mesh
    if x.size == 0:
        raise ValueError("no strips")
    if not all(math.isfinite(v) and v > 0 for v in (w, t, *rhos)):
        raise ValueError(f"w {w!r}, t {t!r}, rho {list(rhos)!r}: must be positive numbers")
    if not (math.isfinite(f) and f >= 0):
        raise ValueError(f"frequency {f!r}: must be zero or positive")
    if not np.all(np.isfinite(x)):
        raise ValueError("a strip position is not finite")
    if np.any(np.diff(np.sort(x)) < w * (1 - 1e-9)):
        raise ValueError("strips overlap: centres closer than the width")
    if current.shape != x.shape or not np.all(np.abs(current) == 1):
        raise ValueError("current: one +1 or -1 per strip")
    if int(n_w) != n_w or int(n_t) != n_t or n_w < 1 or n_t < 2 or n_t % 2:
        raise ValueError(f"mesh {mesh!r}: a whole count across, an even count of 2 or more through")

    # Lower half of each strip; the upper half is its mirror and carries the same current
    ex = _edges(w, n_w) - w / 2
    ey = _edges(t, n_t)[: n_t // 2 + 1] - t / 2
    cx, cy = np.meshgrid(0.5 * (ex[1:] + ex[:-1]), 0.5 * (ey[1:] + ey[:-1]))
    dx, dy = np.meshgrid(np.diff(ex), np.diff(ey))
    cell = (cx.ravel(), cy.ravel(), dx.ravel(), dy.ravel())
    per = cell[0].size
    group = np.repeat(np.arange(x.size), per)

    # Every strip has the same cells, so a block of ln d depends only on the offset of the two
    # strips: each distinct offset is computed once, with its mirror.
    offset = x[None, :] - x[:, None]
    keys, first, which = np.unique(np.round(offset / w, 9), return_index=True, return_inverse=True)
    d = offset.ravel()[first][:, None, None]
    a = tuple(c[None, :, None] for c in cell)
    b = tuple(c[None, None, :] for c in cell)
    blocks = (_log_pairs(*a, b[0] + d, b[1], b[2], b[3])
              + _log_pairs(*a, b[0] + d, -b[1], b[2], b[3]))
    log_d = blocks[which.reshape(offset.shape)].transpose(0, 2, 1, 3).reshape(group.size, group.size)
    area = np.tile(cell[2] * cell[3], x.size)

    # Each half carries half the strip current, so the power doubles back
    out = []
    for rho in rhos:
        p = _solve(log_d, rho / area, group, current / 2, f)
        out.append(Crowding(per_strip=2 * p, total=float(2 * p.sum()), dc=rho / (w * t)))
    return out


# THE WINDING
# Resistivity over typical at which the winding is solved; the specification's corners span
# 0.508 (fast_cold) to 1.608 (slow_hot), sheet-resistance scale times the temperature coefficient.
FIT_K = (0.5, 0.7, 1.0, 1.4, 2.0)
# Cells across and through each strip. On the tank spiral at 2.4 GHz this mesh gives F 0.6% under
# a 64 by 12 mesh (2.3712 and 2.3847).
WINDING_MESH = (16, 4)


def cross_section(dout, w, s, turns):
    """Strip centres (m) and current signs of the winding cut across its centre line."""
    pitch = w + s
    right = [dout / 2 - w / 2 - k * pitch for k in range(math.ceil(turns))]
    left = [-(dout / 2 - w / 2 - k * pitch) for k in range(max(math.floor(turns), 1))]
    x = np.array(left + right)
    return x, np.concatenate([-np.ones(len(left)), np.ones(len(right))])


@functools.lru_cache(maxsize=256)
def winding_factor(dout, w, s, turns, rsheet, t, f, mesh=WINDING_MESH):
    """(a, b) of F(k) = a + b / sqrt(k): the winding's R_ac / R_dc at k times the typical
    resistivity, least squares over FIT_K, on a mesh of cells across and through each strip. At high frequency R_ac follows sqrt(resistivity), so
    R_ac = R_dc (a k + b sqrt(k)) with R_dc at typical. Where the fit finds b <= 0 (no skin, as at
    low frequency) it returns (mean F, 0)."""
    x, current = cross_section(dout, w, s, turns)
    ks = np.array(FIT_K)
    cuts = strip_resistances(x, w, t, [rsheet * t * k for k in ks], f, current=current,
                             mesh=mesh)
    factor = np.array([c.total / (len(x) * c.dc) for c in cuts])
    design = np.vstack([np.ones_like(ks), ks ** -0.5]).T
    (a, b), *_ = np.linalg.lstsq(design, factor, rcond=None)
    if b <= 0:
        return float(factor.mean()), 0.0
    return float(a), float(b)
