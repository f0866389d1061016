"""The tank spiral's layout: python -m dowlq.layout.spiral GEOMETRY.json OUT.gds

TopMetal2 turns with square corners, a TopMetal1 underpass through TopVia2 arrays, the IND marker
with its pins and labels (layout rules, section 6.12), and a patterned ground shield of Metal1.
The geometry (dout, w, s, turns in metres) comes from dowlq.inductor.geometry.walk, so the
layout is the spiral that the model rated.
"""
import json
import math
import os
import sys
import tempfile

import klayout.db as db

from dowlq import kit
from dowlq.inductor import geometry

CELL = "spiral"
DBU = 0.001  # um

_K = kit.LAYERS
TM2, TM2_TEXT, TM1, TV2 = _K["TopMetal2"], _K["TopMetal2.text"], _K["TopMetal1"], _K["TopVia2"]
M1, M1_TEXT = _K["Metal1"], _K["Metal1.text"]
IND, IND_PIN, IND_TEXT, TEXT = _K["IND"], _K["IND.pin"], _K["IND.text"], _K["TEXT"]
ACTIV, PSD, CONT = _K["Activ"], _K["pSD"], _K["Cont"]

STUB = 10.0     # um of lead beyond IND, where the port label sits
PIN = 2.0       # um, depth of an IND:pin rectangle into IND
# The kit's LVS deck takes d from the sides of the metal's bounding box that neither touch a pin
# nor meet a side that does; a pin flush with the outer turn's edge would touch two sides.
PIN_INSET = 1.0  # um

# Shield: narrow fingers keep eddy currents small; the gap keeps sectors and rim pieces apart.
SHIELD_FINGER = 3.0   # um
SHIELD_GAP = 0.5      # um
SHIELD_RIM = 5.0      # um
SHIELD_OVER = 5.0     # um beyond the turns' outer edge
VSS_WIDTH = 10.0      # um


class LayoutError(ValueError):
    """Bad input: the message is one line naming the file and the key."""


def um(x):
    """Metres to um on the 5 nm grid."""
    return round(x * 1e6 / 0.005) * 0.005


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def bar(seg, w):
    """A centre line drawn as a rectangle w wide, extended w/2 at both ends (square corners)."""
    x0, y0, x1, y1 = seg
    h = w / 2
    return box(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def via_array(cx, cy, w, rules):
    """TopVia2 cuts centred in the w by w square at (cx, cy): TV2.a size, TV2.b space."""
    a, b = um(rules["TV2.a"]), um(rules["TV2.b"])
    n = geometry.via_side(w * 1e-6, rules)
    if n < 1:
        raise LayoutError(f"w {w:g} um holds no TopVia2 cut")
    span = n * a + (n - 1) * b
    x0 = round((cx - span / 2) / 0.005) * 0.005
    y0 = round((cy - span / 2) / 0.005) * 0.005
    return [db.DBox(x0 + i * (a + b), y0 + j * (a + b), x0 + i * (a + b) + a, y0 + j * (a + b) + a)
            for i in range(n) for j in range(n)]


def cont_row(act, rules):
    """One row of Cont cuts along the Activ box act: Cnt.a size, Cnt.b space, Cnt.c enclosure."""
    a, b, enc = um(rules["Cnt.a"]), um(rules["Cnt.b"]), um(rules["Cnt.c"])
    n = int(math.floor((act.width() - 2 * enc + b) / (a + b) + 1e-9))
    span = n * a + (n - 1) * b
    x0 = round((act.center().x - span / 2) / 0.005) * 0.005
    y0 = round((act.center().y - a / 2) / 0.005) * 0.005
    return [db.DBox(x0 + i * (a + b), y0, x0 + i * (a + b) + a, y0 + a) for i in range(n)]


def shield(x0, x1):
    """Metal1 shield over the square x0..x1 (both axes): four triangular sectors of fingers at
    right angles to the turns above, joined by a rim that is cut once at the top-left corner,
    so the shield is a tree and no loop closes around the centre."""
    L = x1 - x0
    fw, g, rw = SHIELD_FINGER, SHIELD_GAP, SHIELD_RIM
    region = db.Region(db.DBox(x0, x0, x1, x1).to_itype(DBU))
    region -= db.Region(db.DBox(x0 + rw, x0 + rw, x1 - rw, x1 - rw).to_itype(DBU))
    # The cut: the left rim stops short of the top rim.
    region -= db.Region(db.DBox(x0, x1 - rw - 2 * g - fw, x0 + rw, x1 - rw).to_itype(DBU))
    # Bottom sector in its own frame (u, v from the bottom-left corner); rotations about the
    # centre give the other three. A finger at u = a ends g below the two diagonals.
    fingers = []
    a = rw + g
    while a + fw <= L - rw - g + 1e-9:
        tip = min(a, L - a - fw) - g
        if tip - rw >= fw:
            fingers.append((a, 0.0, a + fw, tip))
        a += fw + g
    c = x0 + L / 2
    for k in range(4):
        rot = db.DCplxTrans(1.0, 90.0 * k, False, c, c) * db.DCplxTrans(db.DVector(-L / 2, -L / 2))
        for u0, v0, u1, v1 in fingers:
            region.insert((rot * db.DBox(u0, v0, u1, v1)).to_itype(DBU))
    return region.merged()


def draw(sp):
    """The spiral cell for a checked geometry; returns the klayout.db Layout."""
    rules = kit.rules()
    lay = geometry.walk(sp)
    w = um(sp.w)
    D = um(sp.dout)
    ix0, iy0, ix1, iy1 = (um(v) for v in lay.ind_box)

    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell(CELL)
    L = {k: ly.layer(*v) for k, v in dict(TM2=TM2, TM2_TEXT=TM2_TEXT, TM1=TM1, TV2=TV2, M1=M1,
                                            M1_TEXT=M1_TEXT, IND=IND, IND_PIN=IND_PIN,
                                            IND_TEXT=IND_TEXT, TEXT=TEXT, ACTIV=ACTIV, PSD=PSD,
                                            CONT=CONT).items()}

    def seg(t):
        return tuple(um(v) for v in t)

    tm2 = db.Region()
    for t in lay.turns:
        tm2.insert(bar(seg(t), w).to_itype(DBU))

    # Leads run on past the IND edge to a stub where the port label sits.
    ports = []
    for name, lead in (("LA", seg(lay.la_lead)), ("LB", seg(lay.lb_lead))):
        tm2.insert(bar(lead, w).to_itype(DBU))
        x0, y0, x1, y1 = lead
        if y0 == y1:
            d = -1 if min(x0, x1) <= ix0 else 1
            ex = ix0 if d < 0 else ix1
            tm2.insert(box(ex, y0 - w / 2, ex + d * STUB, y0 + w / 2).to_itype(DBU))
            pin = box(ex, y0 - w / 2 + PIN_INSET, ex - d * PIN, y0 + w / 2 - PIN_INSET)
            outside = db.DPoint(ex + d * STUB / 2, y0)
        else:
            d = -1 if min(y0, y1) <= iy0 else 1
            ey = iy0 if d < 0 else iy1
            tm2.insert(box(x0 - w / 2, ey, x0 + w / 2, ey + d * STUB).to_itype(DBU))
            pin = box(x0 - w / 2 + PIN_INSET, ey, x0 + w / 2 - PIN_INSET, ey - d * PIN)
            outside = db.DPoint(x0, ey + d * STUB / 2)
        ports.append((name, pin, outside))

    # The LB pad beyond the outer turn, over the underpass's outer via.
    vx, vy = (um(v) for v in lay.vias[1])
    tm2.insert(box(vx - w / 2, vy - w / 2, vx + w / 2, vy + w / 2).to_itype(DBU))
    top.shapes(L["TM2"]).insert(tm2.merged())

    top.shapes(L["TM1"]).insert(bar(seg(lay.underpass), w))
    for cx, cy in lay.vias:
        for cut in via_array(um(cx), um(cy), w, rules):
            top.shapes(L["TV2"]).insert(cut)

    ind = box(ix0, iy0, ix1, iy1)
    top.shapes(L["IND"]).insert(ind)
    for name, pin, outside in ports:
        top.shapes(L["IND_PIN"]).insert(pin)
        top.shapes(L["IND_TEXT"]).insert(db.DText(name, db.DTrans(pin.center() - db.DPoint())))
        top.shapes(L["TM2_TEXT"]).insert(db.DText(name, db.DTrans(outside - db.DPoint())))
    top.shapes(L["TEXT"]).insert(db.DText("inductor2", db.DTrans(db.DVector(D / 2, D / 2))))

    s0, s1 = -SHIELD_OVER, D + SHIELD_OVER
    m1 = shield(s0, s1)
    # VSS leaves the bottom rim at the middle and crosses the IND edge to its label.
    vss_end = iy0 - STUB
    m1.insert(box(D / 2 - VSS_WIDTH / 2, s0 + SHIELD_RIM, D / 2 + VSS_WIDTH / 2, vss_end)
              .to_itype(DBU))
    top.shapes(L["M1"]).insert(m1.merged())
    top.shapes(L["M1_TEXT"]).insert(db.DText("VSS", db.DTrans(db.DVector(D / 2, iy0 - STUB / 2))))
    # The deck gives the spiral a third terminal on the substrate under IND; this tap ties the
    # substrate to the shield's VSS, outside IND.
    tap = box(D / 2 - VSS_WIDTH / 2 + 1, vss_end + 1, D / 2 + VSS_WIDTH / 2 - 1, vss_end + 2)
    top.shapes(L["ACTIV"]).insert(tap)
    top.shapes(L["PSD"]).insert(tap.enlarged(0.2, 0.2))
    for cut in cont_row(tap, rules):
        top.shapes(L["CONT"]).insert(cut)
    return ly


def read_geometry(path):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise LayoutError(f"{path}: can't read the geometry ({e.strerror})") from None
    except ValueError as e:
        raise LayoutError(f"{path}:{getattr(e, 'lineno', 1)}: not JSON") from None
    # The geometry part of what `dowlq ind --json` writes.
    geo = data.get("geometry") if isinstance(data, dict) else None
    if not isinstance(geo, dict):
        raise LayoutError(f"{path}: no geometry object (write it with dowlq ind --json)")
    vals = {}
    for key, name in (("dout", "dout_m"), ("w", "w_m"), ("s", "s_m"), ("turns", "turns")):
        v = geo.get(name)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise LayoutError(f"{path}: key geometry.{name} missing or not a number")
        vals[key] = float(v)
    try:
        return geometry.check(geometry.Spiral(vals["dout"], vals["w"], vals["s"], vals["turns"]))
    except geometry.GeometryError as e:
        raise LayoutError(f"{path}: {e}") from None


def write(ly, out):
    """Whole or not at all: a temporary file beside out, renamed when complete."""
    d = os.path.dirname(os.path.abspath(out))
    try:
        os.makedirs(d, exist_ok=True)
        fd, tmp = tempfile.mkstemp(prefix=f".{os.path.basename(out)}.", dir=d)
        os.close(fd)
    except OSError as e:
        raise LayoutError(f"{out}: can't write ({e.strerror})") from None
    try:
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        ly.write(tmp, opts)
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    except (OSError, RuntimeError) as e:
        os.unlink(tmp)
        raise LayoutError(f"{out}: can't write ({getattr(e, 'strerror', None) or e})") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m dowlq.layout.spiral GEOMETRY.json OUT.gds", file=sys.stderr)
        return 2
    try:
        sp = read_geometry(argv[0])
        write(draw(sp), argv[1])
    except (LayoutError, kit.KitError) as e:
        print(f"spiral: {e}", file=sys.stderr)
        return 2
    print(f"spiral: {sp.label()} -> {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
