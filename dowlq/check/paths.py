"""The spiral's metal as one path: python -m dowlq.check.paths GDS CELL

TopMetal2 and TopMetal1 are merged per layer into pieces; a TopVia2 array that lands on a piece
of each joins them. The check passes when the piece that holds the LA label and the piece that
holds the LB label are joined, and the pieces between them form one path: no piece encloses a
hole and no two pieces are joined twice, either of which is a loop, so a short between turns.
The kit's LVS deck reads d = 0 for a spiral whose ports leave on two sides, so its LVS can't pass
for such a spiral; this check follows the metal of any of them.

Exit 0 with one line; 1 naming the open or the short; 2 for a missing or unreadable GDS or cell.
"""
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from dowlq import kit

_K = kit.LAYERS
TM2, TM2_TEXT = _K["TopMetal2"], _K["TopMetal2.text"]
TM1, TM1_TEXT = _K["TopMetal1"], _K["TopMetal1.text"]
TV2 = _K["TopVia2"]
METALS = (("TopMetal2", TM2, TM2_TEXT), ("TopMetal1", TM1, TM1_TEXT))


class InputError(Exception):
    """The GDS or the cell can't be read; the message is one line."""


@dataclass
class Result:
    ok: bool
    line: str


def load(gds, cell):
    if not os.path.isfile(gds):
        raise InputError(f"{gds}: no such file")
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise InputError(f"{gds}: not a readable GDS ({str(e).splitlines()[0][:80]})") from None
    if not ly.has_cell(cell):
        raise InputError(f"{gds}: no cell {cell}")
    return ly, ly.cell(cell)


def check(gds, cell):
    ly, top = load(gds, cell)
    dbu = ly.dbu

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    def labels(ld):
        li = ly.find_layer(*ld)
        if li is None:
            return []
        out = []
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = it.trans() * sh.text.trans
                out.append((sh.text.string, db.Point(t.disp.x, t.disp.y)))
            it.next()
        return out

    # Nodes: (metal, polygon). Labels find their node by the point they sit on.
    nodes = []
    for name, drawn, text in METALS:
        for p in region(drawn).each():
            nodes.append((name, p))
    ports = {}
    for name, drawn, text in METALS:
        for s, pt in labels(text):
            if s in ("LA", "LB") and s not in ports:
                hit = [i for i, (m, p) in enumerate(nodes) if m == name and p.inside(pt)]
                if hit:
                    ports[s] = hit[0]
    for s in ("LA", "LB"):
        if s not in ports:
            return Result(False, f"{cell}: no {s} label on TopMetal2 or TopMetal1 metal")

    # Edges: clusters of TopVia2 cuts. Cuts of one array lie TV2.b apart, so sizing by a bit
    # more than half of it joins an array into one cluster.
    grow = int(round(kit.rules()["TV2.b"] * 1e6 / dbu / 2)) + 10
    cuts = region(TV2)
    edges = []
    for cl in cuts.sized(grow).merged().each():
        touched = [i for i, (m, p) in enumerate(nodes)
                   if not (db.Region(p) & (cuts & db.Region(cl))).is_empty()]
        edges += [(touched[0], j, cl.bbox().center()) for j in touched[1:]]

    adj = {i: [] for i in range(len(nodes))}
    for a, b, _ in edges:
        adj[a].append(b)
        adj[b].append(a)
    seen, stack = {ports["LA"]}, [ports["LA"]]
    while stack:
        for j in adj[stack.pop()]:
            if j not in seen:
                seen.add(j)
                stack.append(j)

    def where(pt):
        return f"({pt.x * dbu:.2f}, {pt.y * dbu:.2f}) um"

    if ports["LB"] not in seen:
        # Name the open by the closest approach of LA's side to LB's side on the same metal.
        la = db.Region()
        lb = db.Region()
        for i, (m, p) in enumerate(nodes):
            if m == "TopMetal2":
                (la if i in seen else lb).insert(p)
        pairs = la.separation_check(lb, int(1e6), metrics=db.Metrics.Euclidian)
        best = min(pairs.each(), key=lambda ep: ep.distance(), default=None)
        at = f" at {where(best.bbox().center())}, a gap of {best.distance() * dbu:.2f} um" \
            if best else ""
        return Result(False, f"{cell}: open between LA and LB on TopMetal2{at}")

    for i in seen:
        m, p = nodes[i]
        if p.holes():
            h = db.Polygon(list(p.each_point_hole(0))).bbox().center()
            return Result(False, f"{cell}: short: the {m} piece around {where(h)} closes a loop")
    inner = [e for e in edges if e[0] in seen]
    root = {i: i for i in seen}

    def find(i):
        while root[i] != i:
            i = root[i]
        return i

    for a, b, at in inner:
        ra, rb = find(a), find(b)
        if ra == rb:
            return Result(False, f"{cell}: short: the TopVia2 array at {where(at)} closes a loop")
        root[ra] = rb
    counts = {name: sum(1 for i in seen if nodes[i][0] == name) for name, _, _ in METALS}
    return Result(True, f"{cell}: one path from LA to LB through {counts['TopMetal2']} TopMetal2 "
                        f"and {counts['TopMetal1']} TopMetal1 pieces, {len(inner)} TopVia2 arrays")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m dowlq.check.paths GDS CELL", file=sys.stderr)
        return 2
    try:
        r = check(argv[0], argv[1])
    except (InputError, kit.KitError) as e:
        print(f"paths: {e}", file=sys.stderr)
        return 2
    print(f"paths: {r.line}", file=sys.stdout if r.ok else sys.stderr)
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
