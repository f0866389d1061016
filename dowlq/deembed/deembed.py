"""Open and open-short de-embedding of a two-port (Accurate De-embedding Scheme for RF MEMS
Inductor, section 2-2), each by two routes: by subtraction of Y and Z, and by the geometry study's
cascade (section II.2, figure 5), where the pads' shunts leave by inverse ABCD matrices and the
rest by subtraction. The two routes are the same algebra, so they differ by rounding alone."""
import numpy as np

from dowlq.deembed import twoport
from dowlq.deembed.touchstone import TwoPort


def open_y(meas, open_):
    """Y of the DUT: Y_meas - Y_open."""
    return meas.y - open_.y


def less_z(y, z):
    """(y^-1 - z)^-1, worked as y (1 - z y)^-1. A device with no path to ground (a series element
    alone) has a singular Y, and inverting it first would lose every digit of the result."""
    return y @ twoport.inverse(np.eye(2) - z @ y)


def open_short_y(meas, open_, short):
    """Y of the DUT from its Z: ((Y_meas - Y_open)^-1 - (Y_short - Y_open)^-1)^-1."""
    return less_z(meas.y - open_.y, twoport.inverse(short.y - open_.y))


def cascade_open_y(meas, open_):
    """The open by the cascade. The open is a pi: a shunt at each port, which the inverse ABCD of
    each removes, and the coupling between the ports, subtracted as Y."""
    yo = open_.y
    shunt1 = twoport.shunt(yo[:, 0, 0] + yo[:, 0, 1])
    shunt2 = twoport.shunt(yo[:, 1, 1] + yo[:, 1, 0])
    inner = twoport.inverse(shunt1) @ twoport.s_to_abcd(meas.s, meas.z0) @ twoport.inverse(shunt2)
    coupling = np.empty_like(yo)
    coupling[:, 0, 0], coupling[:, 0, 1] = -yo[:, 0, 1], yo[:, 0, 1]
    coupling[:, 1, 0], coupling[:, 1, 1] = yo[:, 1, 0], -yo[:, 1, 0]
    return twoport.abcd_to_y(inner) - coupling


def cascade_open_short_y(meas, open_, short):
    """The open-short by the cascade. After the open, the short is a tee: a series impedance at
    each port, which the inverse ABCD of each removes, and a branch common to both, subtracted as
    Z."""
    zs = twoport.inverse(cascade_open_y(short, open_))
    series1 = twoport.series(zs[:, 0, 0] - zs[:, 0, 1])
    series2 = twoport.series(zs[:, 1, 1] - zs[:, 1, 0])
    opened = twoport.y_to_abcd(cascade_open_y(meas, open_))
    inner = twoport.inverse(series1) @ opened @ twoport.inverse(series2)
    common = np.empty_like(zs)
    common[:, 0, 0], common[:, 0, 1] = zs[:, 0, 1], zs[:, 0, 1]
    common[:, 1, 0], common[:, 1, 1] = zs[:, 1, 0], zs[:, 1, 0]
    return less_z(twoport.abcd_to_y(inner), common)


def as_twoport(like, y):
    """A TwoPort on like's frequencies and z0 from Y."""
    return TwoPort(f=like.f, s=twoport.y_to_s(y, like.z0), z0=like.z0)


def port2_shorted(y, f):
    """(L, R, Q) with port 2 shorted: Im(Z11)/w and Re(Z11) of Z11 = 1/Y11, Q = -Im(Y11)/Re(Y11)."""
    y11 = y[..., 0, 0]
    z11 = 1 / y11
    return z11.imag / (2 * np.pi * f), z11.real, -y11.imag / y11.real
