"""The spiral's pi model, and its L, R, Q and self-resonance.

Series L (Greenhouse), R and Cs between the ports; at each port Cox to the substrate node, then Csi
parallel Rsi to ground (the geometry study, section II.1, figure 2, after Long and Copeland). Over
the patterned ground shield (Metal1 tied to VSS) Cox ends on the shield, Rsi and Csi are absent, and
equation (1) of the geometry study reads omega L / r_s.

Without the shield the substrate under the spiral is taken as a disk of the footprint's area
(dout by dout) on a half-space of the kit's resistivity: R = rho / (4 a), from the capacitance
8 eps a of a thin disk, and R C = rho eps for any electrode in a uniform medium. Each port carries
half the footprint, so Rsi1 = 2 R and Csi1 = rho eps / Rsi1.
"""
import math
from dataclasses import dataclass

from dowlq import kit
from dowlq.inductor import crowding, geometry, greenhouse

SHIELD = "Metal1"
UNDERPASS_VIA = "TopVia2"
F_LEAST = 10e6  # Hz, the lowest rating frequency: the self-resonance is looked for from here

# The winding's resistance at the rating frequency comes from the 2-D solve of its cross-section
# (crowding.py): skin and crowding together, fitted as R_dc (a k + b sqrt(k)) over the resistivity
# k times typical, so that a corner's higher resistivity gets its deeper skin. The underpass keeps
# the one-sided skin factor below, scaled linearly (0.124 Ohm of the tank's 2.55 Ohm). Both hold the
# rating frequency's factors at every frequency.


def skin_factor(rsheet, t, f):
    """R_ac / R_dc = t / (delta (1 - exp(-t/delta))), delta = sqrt(rho / (pi f mu0)), rho = rsheet t."""
    delta = math.sqrt(rsheet * t / (math.pi * f * kit.MU0))
    return t / (delta * (1.0 - math.exp(-t / delta)))


@dataclass(frozen=True)
class PiModel:
    L: float          # H, Greenhouse
    R: float          # Ohm, typical sheet resistance at 27 C, at f_rating
    Cs: float         # F, LA to LB
    Cox1: float       # F, LA to the shield
    Cox2: float       # F, LB to the shield or the substrate node
    f_rating: float   # Hz
    r_dc: dict        # Ohm per part: layers and the via arrays
    skin: dict        # R_ac / R_dc at f_rating of the layers other than the winding's
    Rsi1: float = 0.0  # Ohm, substrate node to ground; 0 over the shield
    Csi1: float = 0.0  # F, across Rsi1
    Rroot: float = 0.0  # Ohm, the part of R that follows sqrt(resistivity)
    winding: tuple = ()  # (layer, a, b): the winding's F(k) = a + b / sqrt(k)

    @property
    def shielded(self):
        return self.Rsi1 == 0.0

    def r(self, corner):
        """R at a corner: (R - Rroot) k + Rroot sqrt(k), k the sheet-resistance scale times
        1 + tc1 dT. The square root's temperature factor is 1 + tc1/2 dT - tc1^2/8 dT^2, the form
        that the model file's tc1 and tc2 can carry (0.14% from the root at -40 C)."""
        scale = corner.params["tm2_rs_scale"]
        tc, dt = kit.TC1["TopMetal2"], corner.temp - kit.TNOM
        root = math.sqrt(scale) * (1.0 + tc / 2 * dt - tc * tc / 8 * dt * dt)
        return (self.R - self.Rroot) * scale * (1.0 + tc * dt) + self.Rroot * root

    def y11(self, f, corner, cs=None, csi=None):
        """Y11 with LB grounded; cs and csi replace the model's Cs and Csi1."""
        w = 2 * math.pi * f
        cs = self.Cs if cs is None else cs
        csi = self.Csi1 if csi is None else csi
        shunt = 1j * w * self.Cox1
        if not self.shielded:
            shunt = 1.0 / (1.0 / shunt + self.Rsi1 / complex(1.0, w * self.Rsi1 * csi))
        return 1.0 / complex(self.r(corner), w * self.L) + 1j * w * cs + shunt

    def q(self, f, corner):
        y = self.y11(f, corner)
        return -y.imag / y.real

    def q_eq1(self, f, corner):
        """Equation (1) of the geometry study; over the shield r_si1 = 0 and it reads omega L / r_s."""
        w = 2 * math.pi * f
        w_ox = 1.0 / math.sqrt(self.L * self.Cox1)
        x = w * self.Cox1 * self.Rsi1
        return w * self.L / (self.r(corner) + (w / w_ox) ** 4 * self.Rsi1 / (1.0 + x * x))

    def l_eff(self, f, corner):
        """Im(Z11)/omega with LB grounded, the specification's inductance."""
        return (1.0 / self.y11(f, corner)).imag / (2 * math.pi * f)

    def f_sr(self, corner):
        """Where Im(Y11) = 0 with LB grounded; None if it never is. Over the shield
        omega^2 = 1/(L C) - (R/L)^2; over the substrate the first rise through zero, found on a
        log grid from 10 MHz to 1 THz and closed by bisection."""
        if self.shielded:
            c, r = self.Cs + self.Cox1, self.r(corner)
            w2 = 1.0 / (self.L * c) - (r / self.L) ** 2
            return math.sqrt(w2) / (2 * math.pi) if w2 > 0 else None
        grid = [F_LEAST * 10 ** (k / 200) for k in range(1001)]
        for lo, hi in zip(grid, grid[1:]):
            if self.y11(lo, corner).imag < 0 <= self.y11(hi, corner).imag:
                for _ in range(60):
                    mid = math.sqrt(lo * hi)
                    lo, hi = (mid, hi) if self.y11(mid, corner).imag < 0 else (lo, mid)
                return math.sqrt(lo * hi)
        return None


def substrate(sp):
    """Rsi1 and Csi1 of each port over the bare substrate."""
    rho = kit.SUBSTRATE_OHM_CM * 1e-2
    radius = sp.dout / math.sqrt(math.pi)
    rsi1 = 2 * rho / (4 * radius)
    return rsi1, rho * kit.EPS0 * kit.SILICON_ER / rsi1


def build(sp, f, stack=None, rules=None, shield=True, mesh=crowding.WINDING_MESH):
    """The pi model of a formed Spiral (geometry.check_form), its resistance taken at f; over
    the Metal1 shield, or over the bare substrate with shield=False. mesh is the crowding solve's
    cells across and through each strip; the search screens on a coarser one, and with None the
    winding takes the one-sided skin factor like the other layers (the search's quick L)."""
    if not (math.isfinite(f) and f > 0):
        raise ValueError(f"rating frequency {f!r}: must be a positive number")
    stack = stack or kit.stack()
    geometry.check_form(sp)
    seg = geometry.segments(sp, stack)
    lay = geometry.walk(sp)
    L = greenhouse.inductance(seg)
    plate = stack.conductors[SHIELD]
    shield_top = plate.height + plate.thickness
    r_dc, skin, cox = {}, {}, 0.0
    R, Rroot, winding = 0.0, 0.0, ()
    for name in dict.fromkeys(seg.layer):
        c = stack.conductors[name]
        rows = [k for k, l in enumerate(seg.layer) if l == name]
        squares = float(sum(seg.length[k] / seg.w[k] for k in rows))
        area = float(sum(seg.length[k] * seg.w[k] for k in rows))
        r_dc[name] = c.rsheet * squares
        if name == sp.metal and mesh:
            a, b = crowding.winding_factor(sp.dout, sp.w, sp.s, sp.turns, c.rsheet, c.thickness,
                                           f, mesh)
            winding = (name, a, b)
            R += r_dc[name] * (a + b)
            Rroot += r_dc[name] * b
        else:
            skin[name] = skin_factor(c.rsheet, c.thickness, f)
            R += r_dc[name] * skin[name]
        # Centre-line length times width: a right-angle corner gains and loses the same w^2 / 4.
        if shield:
            cox += kit.EPS0 * stack.er_between(SHIELD, name) * area / (c.height - shield_top)
        else:
            cox += kit.EPS0 * stack.er_below(name) * area / c.height
    via = stack.vias[UNDERPASS_VIA]
    # A width under TM2.a holds no cut at the rules' enclosure. Such a geometry is still rated,
    # with its TM2.a warning, as if one cut fitted.
    cuts = max(geometry.via_count(sp.w, rules), 1)
    r_dc[UNDERPASS_VIA] = 2 * via.r / cuts
    R += r_dc[UNDERPASS_VIA]
    top, low = stack.conductors[via.upper], stack.conductors[via.lower]
    gap = top.height - (low.height + low.thickness)
    cs = lay.crossings * sp.w * sp.w * kit.EPS0 * stack.er_between(via.lower, via.upper) / gap
    rsi1, csi1 = substrate(sp) if not shield else (0.0, 0.0)
    return PiModel(L=L, R=R, Cs=cs, Cox1=cox / 2, Cox2=cox / 2, f_rating=f, r_dc=r_dc, skin=skin,
                   Rsi1=rsi1, Csi1=csi1, Rroot=Rroot, winding=winding)


def describe(pm):
    """The pi model's elements in two lines, as the rating and the search print them."""
    r_dc = ", ".join(f"{k} {v:.4g} Ohm" for k, v in pm.r_dc.items())
    skin = ", ".join(f"{k} {v:.4f}" for k, v in pm.skin.items())
    shunt = f"Cox {pm.Cox1 * 1e15:.4g} fF at each port"
    if not pm.shielded:
        shunt += f", then Rsi {pm.Rsi1:.4g} Ohm parallel Csi {pm.Csi1 * 1e15:.4g} fF"
    layer, a, b = pm.winding
    return [f"pi model: L {pm.L * 1e9:.4f} nH, R {pm.R:.4f} Ohm (27 C, tm2_rs_scale 1, at "
            f"{pm.f_rating / 1e9:.3f} GHz, held), Cs {pm.Cs * 1e15:.4g} fF, {shunt}",
            f"R at DC: {r_dc}; {layer} skin and crowding (2-D solve): R_ac/R_dc {a:.4f} + "
            f"{b:.4f}/sqrt(k), {a + b:.4f} at typical; skin factor: {skin}"]


@dataclass(frozen=True)
class Rating:
    corner: str
    f: float
    L: float       # H, Greenhouse
    L_eff: float   # H, Im(Z11)/omega
    R: float       # Ohm at the corner
    q: float       # -Im(Y11)/Re(Y11)
    q_eq1: float   # omega L / r_s
    f_sr: float    # Hz, or None


def not_inductive(ratings, inductive):
    """Why a rating at f cannot stand, or None: f at or above the lowest self-resonance over the
    corners, or a corner with no self-resonance whose Y11 is not inductive at f. inductive maps a
    corner name to Im(Y11) < 0 at f. One line."""
    f = ratings[0].f
    found = [r for r in ratings if r.f_sr is not None]
    least = min(found, key=lambda r: r.f_sr, default=None)
    if least is not None and f >= least.f_sr:
        return (f"{f / 1e9:.4g} GHz is at or above the self-resonance, {least.f_sr / 1e9:.4g} GHz "
                f"at {least.corner}; L and Q are rated only below it")
    for r in ratings:
        if r.f_sr is None and not inductive[r.corner]:
            return (f"at {f / 1e9:.4g} GHz the spiral is not inductive at {r.corner} and has no "
                    f"self-resonance from {F_LEAST / 1e6:g} MHz to 1 THz")
    return None


def rate(sp, f, corner, model=None):
    """L, R, both Q and the self-resonance of a Spiral at f and a corners.Corner."""
    pm = model or build(sp, f)
    return Rating(corner=corner.name, f=f, L=pm.L, L_eff=pm.l_eff(f, corner), R=pm.r(corner),
                  q=pm.q(f, corner), q_eq1=pm.q_eq1(f, corner), f_sr=pm.f_sr(corner))
