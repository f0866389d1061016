"""A rectangular spiral as straight segments, with the sign of the current in each.

Frame: the outer edge of the turns spans 0..dout in x and y. The spiral starts at the bottom-left
corner, runs east along the bottom and winds inward counter-clockwise, `turns` turns in quarter
steps (4 * turns segments). The outer end leaves west, straight on from the first segment, to the
IND edge: port LA. The inner end drops through TopVia2 to a TopMetal1 underpass that leaves at a
right angle across the side on which the last segment lies, rises through TopVia2 to a TopMetal2
pad beyond the outer turn, and runs on to the IND edge: port LB. With 3.5 or 4.5 turns the last
segment lies on the east side, so the ports sit on opposite sides (the geometry study, section II.2).

Segments run in the direction of the current from LA to LB; two parallel segments whose
directions agree couple with a positive mutual inductance.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from dowlq import kit, units

GRID = 0.01e-6  # the layout grid, 10 nm

# RANGE
# The kit's inductor cells and layout rules set least sizes only (TM2.a and TM2.b, 2.0 um), so the
# range that the command rates is the model's. Lengths start at half of those rules, 1 um. A
# geometry between that and a rule is rated with the rule's warning, as the geometry study's 1.5 um
# space is, and a length under 1 um is taken for a wrong prefix. The model has no edge of its own
# at large sizes. The 1 mm keeps it near the sizes it has been run at (the study's 150 and 200 um,
# the search's 400 um), and a length given in metres lies far outside. The crowding solve's time
# grows with the cube of the turns, 1 s at 20 turns.
LENGTH_RANGE = (1e-6, 1e-3)  # m, dout, w and s
TURNS_RANGE = (1.5, 20)


class GeometryError(ValueError):
    """A geometry the kit's rules or the spiral's own form refuse; the message is one line."""


@dataclass(frozen=True)
class Spiral:
    dout: float   # m, outer edge to outer edge
    w: float      # m, turn width
    s: float      # m, space between turns
    turns: float  # in quarter steps
    metal: str = "TopMetal2"

    @property
    def pitch(self):
        return self.w + self.s

    @property
    def din(self):
        """Inner opening, the geometry study's and Mohan's definition: dout - 2 n w - 2 (n - 1) s."""
        return self.dout - 2 * self.turns * self.w - 2 * (self.turns - 1) * self.s

    @property
    def davg(self):
        return 0.5 * (self.dout + self.din)

    @property
    def fill(self):
        return (self.dout - self.din) / (self.dout + self.din)

    @property
    def gap(self):
        """Space from the outer turn to the TopMetal2 pad of the underpass's far end."""
        return max(self.s, kit.rules()["TM2.b"])

    @property
    def margin(self):
        """Space from the turns' outer edge to the IND edge on every side; the leads run across it."""
        return snap(max(10e-6, self.gap + self.w + 5e-6))

    def label(self):
        return (f"dout {self.dout * 1e6:g} um, w {self.w * 1e6:g} um, s {self.s * 1e6:g} um, "
                f"{self.turns:g} turns")


def snap(x):
    return round(x / GRID) * GRID


def um_text(x):
    """Metres as um with at least one decimal: 2e-6 gives '2.0', 1.99e-6 gives '1.99'."""
    text = f"{x * 1e6:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def length_range():
    return f"{units.format(LENGTH_RANGE[0], 'm')} to {units.format(LENGTH_RANGE[1], 'm')}"


def check_range(sp):
    """Refuse a dout, w, s or turns outside the range that the model rates; GeometryError with one
    line names the first such quantity and the range."""
    low, high = LENGTH_RANGE
    for name, v in (("dout", sp.dout), ("w", sp.w), ("s", sp.s)):
        if not low <= v <= high:
            raise GeometryError(f"{name} {units.format(v, 'm')} is outside {length_range()}, "
                                f"the model's range")
    if not TURNS_RANGE[0] <= sp.turns <= TURNS_RANGE[1]:
        raise GeometryError(f"turns {sp.turns:g} is outside {TURNS_RANGE[0]:g} to "
                            f"{TURNS_RANGE[1]:g}, the model's range")
    return sp


def check_form(sp):
    """Refuse a geometry that cannot exist or that the segment model cannot walk; GeometryError
    with one line names the reason. Kit rules are left to rule_breaks()."""
    if sp.metal not in ("TopMetal2", "TopMetal1"):
        raise GeometryError(f"metal {sp.metal}: TopMetal2 or TopMetal1")
    if not all(math.isfinite(v) for v in (sp.dout, sp.w, sp.s, sp.turns)):
        raise GeometryError("dout, w, s and turns must be finite numbers")
    if abs(sp.turns * 4 - round(sp.turns * 4)) > 1e-9 or sp.turns < 1.5:
        raise GeometryError(f"turns {sp.turns:g}: quarter steps, 1.5 or more")
    for name, v in (("w", sp.w), ("s", sp.s)):
        if v <= 0:
            raise GeometryError(f"{name} {um_text(v)} um: must be above zero")
    if sp.din <= 0:
        raise GeometryError(f"inner opening {sp.din * 1e6:.4g} um: dout {sp.dout * 1e6:g} um is too "
                            f"small for {sp.turns:g} turns of {sp.w * 1e6:g} um at {sp.s * 1e6:g} um")
    return sp


def rule_breaks(sp):
    """The kit rules and drawing limits that a formed geometry breaks, one line each."""
    r = kit.rules()
    pre = "TM2" if sp.metal == "TopMetal2" else "TM1"
    breaks = []
    for name, v, rule in (("w", sp.w, pre + ".a"), ("s", sp.s, pre + ".b")):
        if v < r[rule] - 1e-12:
            breaks.append(f"{name} {um_text(v)} um is under {rule}, {um_text(r[rule])} um")
    for name, v in (("w", sp.w), ("s", sp.s), ("dout", sp.dout)):
        if abs(v - snap(v)) > 1e-12:
            breaks.append(f"{name} {v * 1e6:g} um is off the 0.01 um grid")
    # The underpass's inner via square must fit inside the inner opening's last segment.
    if sp.din < sp.w:
        breaks.append(f"inner opening {sp.din * 1e6:.4g} um is under the width "
                      f"{sp.w * 1e6:g} um: no room for the inner via")
    return breaks


def check(sp):
    """What the model file and the layout take: a formed geometry in range that breaks no rule."""
    check_range(check_form(sp))
    breaks = rule_breaks(sp)
    if breaks:
        raise GeometryError(breaks[0])
    return sp


_DIRS = [(1, 0), (0, 1), (-1, 0), (0, -1)]  # east, north, west, south


@dataclass
class Layout:
    """The spiral's drawable facts, in metres, in the frame above."""
    turns: list        # [(x0, y0, x1, y1)] centre lines of the wound segments, in current order
    la_lead: tuple     # centre line of the LA lead, from the IND edge to the first turn
    underpass: tuple   # TopMetal1 centre line, inner via to outer pad
    lb_lead: tuple     # TopMetal2 centre line, outer pad to the IND edge
    vias: list         # [(cx, cy)] centres of the two via squares (w by w)
    exit_dir: tuple    # unit vector of the underpass
    ind_box: tuple     # (x0, y0, x1, y1) of the IND marker
    crossings: int     # turns that the underpass passes under
    w: float
    metal: str


def walk(sp):
    """Centre lines of the spiral, its leads and underpass (check() first)."""
    w, p, n4 = sp.w, sp.pitch, int(round(sp.turns * 4))
    a0 = sp.dout - w
    x, y = w / 2, w / 2
    turns = []
    for k in range(n4):
        length = a0 if k == 0 else a0 - p * ((k - 1) // 2)
        dx, dy = _DIRS[k % 4]
        x1, y1 = x + dx * length, y + dy * length
        turns.append((x, y, x1, y1))
        x, y = x1, y1
    m = sp.margin
    la_lead = (-m, w / 2, w / 2, w / 2)
    last = (n4 - 1) % 4
    # The underpass leaves across the side of the last segment: bottom (E) south, right (N) east,
    # top (W) north, left (S) west.
    ex, ey = {0: (0, -1), 1: (1, 0), 2: (0, 1), 3: (-1, 0)}[last]
    xe, ye = x, y
    pad_off = sp.gap + w / 2
    if ex:
        px = sp.dout + pad_off if ex > 0 else -pad_off
        under = (xe, ye, px, ye)
        edge = sp.dout + m if ex > 0 else -m
        lb = (px, ye, edge, ye)
        crossed = [t for t in turns[:-1] if t[0] == t[2] and (t[0] - xe) * ex > 0
                   and min(t[1], t[3]) - w / 2 <= ye <= max(t[1], t[3]) + w / 2]
        pad = (px, ye)
    else:
        py = sp.dout + pad_off if ey > 0 else -pad_off
        under = (xe, ye, xe, py)
        edge = sp.dout + m if ey > 0 else -m
        lb = (xe, py, xe, edge)
        crossed = [t for t in turns[:-1] if t[1] == t[3] and (t[1] - ye) * ey > 0
                   and min(t[0], t[2]) - w / 2 <= xe <= max(t[0], t[2]) + w / 2]
        pad = (xe, py)
    return Layout(turns=turns, la_lead=la_lead, underpass=under, lb_lead=lb,
                  vias=[(xe, ye), pad], exit_dir=(ex, ey), ind_box=(-m, -m, sp.dout + m, sp.dout + m),
                  crossings=len(crossed), w=w, metal=sp.metal)


@dataclass
class Segments:
    """Straight conductors for the Greenhouse sum: centre lines in current order, in metres."""
    x0: np.ndarray
    y0: np.ndarray
    x1: np.ndarray
    y1: np.ndarray
    z: np.ndarray       # height of the conductor's centre over the substrate
    w: np.ndarray
    t: np.ndarray
    layer: list = field(default_factory=list)

    @property
    def length(self):
        return np.hypot(self.x1 - self.x0, self.y1 - self.y0)

    def __len__(self):
        return len(self.x0)


def segments(sp, stack=None):
    """The conductors inside IND as straight segments: LA lead merged into the first turn, the
    wound turns, the underpass on TopMetal1 and the LB pad and lead on the spiral's metal."""
    stack = stack or kit.stack()
    lay = walk(sp)
    top = stack.conductors[sp.metal]
    under = stack.conductors["TopMetal1" if sp.metal == "TopMetal2" else "Metal5"]
    rows = []
    first = lay.turns[0]
    rows.append(((lay.la_lead[0], first[1], first[2], first[3]), top))
    rows += [(t, top) for t in lay.turns[1:]]
    rows.append((lay.underpass, under))
    rows.append((lay.lb_lead, top))
    rows = [(c, m) for c, m in rows if abs(c[2] - c[0]) + abs(c[3] - c[1]) > 0]
    arr = np.array([c for c, _ in rows], dtype=float)
    return Segments(
        x0=arr[:, 0], y0=arr[:, 1], x1=arr[:, 2], y1=arr[:, 3],
        z=np.array([m.height + m.thickness / 2 for _, m in rows]),
        w=np.full(len(rows), sp.w),
        t=np.array([m.thickness for _, m in rows]),
        layer=[m.name for _, m in rows])


def via_side(w, rules=None):
    """TopVia2 cuts along one side of a w by w square at the layout rules' size, space and
    enclosure; the layout draws this many by this many, and the model counts them."""
    r = rules or kit.rules()
    a, b = r["TV2.a"], r["TV2.b"]
    enc = max(r["TV2.c"], r["TV2.d"])
    return max(int(math.floor((w - 2 * enc + b) / (a + b) + 1e-9)), 0)


def via_count(w, rules=None):
    """TopVia2 cuts that fit in a w by w square."""
    return via_side(w, rules) ** 2


def lvs_sizes(sp):
    """w, s, d and nr_r as the kit's LVS deck measures this drawing (the LVS record of the spiral,
    doc/lvs-spiral.md): w and s the narrowest TopMetal2 width and space inside IND; nr_r the count
    of TopMetal2 pieces inside IND (the turns with the LA lead, and the underpass's pad with the LB
    lead); d the extent of the metal along the side that both ports cross, less
    2 (nr_r - 1) s + 2 nr_r w. Only whole turns bring LB out on LA's side; with the ports on two
    sides the deck reads d = 0, which sign-off refuses in a schematic."""
    nr_r = 2
    lay = walk(sp)
    if lay.exit_dir != (-1, 0):
        return {"w": sp.w, "s": sp.s, "d": 0.0, "nr_r": nr_r}
    d = sp.dout - 2 * (nr_r - 1) * sp.s - 2 * nr_r * sp.w
    return {"w": sp.w, "s": sp.s, "d": snap(max(d, 0.0)), "nr_r": nr_r}
