"""Two-port conversions as the geometry study writes them (section II.2, equations 2 to 21), on
arrays of shape (points, 2, 2). Equation (8) prints C = -Y/Y21; the determinant is meant,
C = -(Y11 Y22 - Y12 Y21)/Y21, as Pozar's table gives it."""
import numpy as np


def _parts(m):
    return m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]


def _matrix(a11, a12, a21, a22):
    out = np.empty(np.shape(a11) + (2, 2), dtype=complex)
    out[..., 0, 0], out[..., 0, 1], out[..., 1, 0], out[..., 1, 1] = a11, a12, a21, a22
    return out


def s_to_y(s, z0):
    """Equations (2) to (5)."""
    s11, s12, s21, s22 = _parts(s)
    y0 = 1.0 / z0
    den = (1 + s11) * (1 + s22) - s12 * s21
    return _matrix(y0 * ((1 - s11) * (1 + s22) + s12 * s21) / den, y0 * -2 * s12 / den,
                   y0 * -2 * s21 / den, y0 * ((1 + s11) * (1 - s22) + s12 * s21) / den)


def y_to_abcd(y):
    """Equations (6) to (9), (8) with the determinant."""
    y11, y12, y21, y22 = _parts(y)
    return _matrix(-y22 / y21, -1 / y21, -(y11 * y22 - y12 * y21) / y21, -y11 / y21)


def s_to_abcd(s, z0):
    """Equations (10) to (13)."""
    s11, s12, s21, s22 = _parts(s)
    two = 2 * s21
    return _matrix(((1 + s11) * (1 - s22) + s12 * s21) / two,
                   z0 * ((1 + s11) * (1 + s22) - s12 * s21) / two,
                   ((1 - s11) * (1 - s22) - s12 * s21) / (z0 * two),
                   ((1 - s11) * (1 + s22) + s12 * s21) / two)


def abcd_to_y(abcd):
    """Equations (14) to (17)."""
    a, b, c, d = _parts(abcd)
    return _matrix(d / b, (b * c - a * d) / b, -1 / b, a / b)


def y_to_s(y, z0):
    """Equations (18) to (21)."""
    y11, y12, y21, y22 = _parts(y)
    y0 = 1.0 / z0
    det = (y0 + y11) * (y0 + y22) - y12 * y21
    return _matrix(((y0 - y11) * (y0 + y22) + y12 * y21) / det, -2 * y12 * y0 / det,
                   -2 * y21 * y0 / det, ((y0 + y11) * (y0 - y22) + y12 * y21) / det)


def shunt(y):
    """ABCD of an admittance y from the line to ground."""
    one, zero = np.ones_like(y), np.zeros_like(y)
    return _matrix(one, zero, y, one)


def series(z):
    """ABCD of an impedance z in the line."""
    one, zero = np.ones_like(z), np.zeros_like(z)
    return _matrix(one, z, zero, one)


def inverse(m):
    """The inverse of each 2x2 matrix by its adjugate; a singular one gives inf or nan, not an
    error, so that the caller can name the frequency."""
    a, b, c, d = _parts(m)
    det = a * d - b * c
    return _matrix(d / det, -b / det, -c / det, a / det)
