import io
import shlex
from dataclasses import dataclass

import numpy as np

from dowlq.deembed import deembed, touchstone

FLOAT_FLOOR = 1e-9  # relative, what float64 and the conversions leave between the routes
ELEMENTS = ("11", "12", "21", "22")


class DeembedError(Exception):
    """A request that can't be served; one line."""


class RoutesDisagree(Exception):
    """The two routes of a method differ by more than the files' digits allow; one line."""


@dataclass(frozen=True)
class Agreement:
    method: str
    f: float        # Hz, the point where gap over bound is greatest
    gap: float      # relative, |subtraction - cascade| / |subtraction| of one Y element
    bound: float    # relative, the same element's

    @property
    def holds(self):
        return self.gap <= self.bound


def _ghz(f):
    return f"{f / 1e9:.6g} GHz"


def routes(dut, open_, short=None):
    """{method: (Y by subtraction, Y by the cascade)} of open and, with a short, open-short."""
    out = {"open": (deembed.open_y(dut, open_), deembed.cascade_open_y(dut, open_))}
    if short is not None:
        out["open-short"] = (deembed.open_short_y(dut, open_, short),
                             deembed.cascade_open_short_y(dut, open_, short))
    return out


def results(dut, open_, short=None):
    """[(method, Y)] raw, open and, with a short, open-short, the subtraction route's; and
    routes()."""
    both = routes(dut, open_, short)
    return [("raw", dut.y)] + [(method, pair[0]) for method, pair in both.items()], both


def spread(dut, open_, short, both):
    """{method: (points, 2, 2)} how far each Y element can move with the files' rounding. Each
    printed number in turn is raised by half a unit in its last digit and both routes rerun; the
    moves of each route are summed in magnitude over the numbers, and the larger route's sum is
    kept. This is the first-order worst case, and a file not read from text adds nothing."""
    total = {method: np.zeros(pair[0].shape) for method, pair in both.items()}
    files = [dut, open_, short]
    for index, tp in enumerate(files):
        if tp is None or tp.printed is None:
            continue
        for column in range(tp.printed.values.shape[1]):
            moved = list(files)
            moved[index] = tp.raised(column)
            for method, (a, b) in routes(*moved).items():
                ref_a, ref_b = both[method]
                total[method] += np.maximum(np.abs(a - ref_a), np.abs(b - ref_b))
    return total


def agreement(f, both, moves):
    """The routes' gap against its bound where their ratio is greatest, over every method, point
    and Y element. The bound is the element's spread plus FLOAT_FLOOR, relative to the element.
    DeembedError where a result is not finite or an element is zero within its spread."""
    worst, worst_ratio = None, -1.0
    for method, (a, b) in both.items():
        move, size = moves[method], np.abs(a)
        bad = ~(np.isfinite(a) & np.isfinite(b) & np.isfinite(move))
        zero = ~bad & (size <= move)
        for mask, why in ((bad, "Y is not finite"), (zero, "Y{} is zero within the files' digits")):
            if mask.any():
                k, i, j = np.argwhere(mask)[0]
                raise DeembedError(f"the de-embedded network is singular at {_ghz(f[k])} "
                                   f"({method}: {why.format(ELEMENTS[2 * i + j])})")
        gap = np.abs(a - b) / size
        bound = move / size + FLOAT_FLOOR
        ratio = gap / bound
        k, i, j = np.unravel_index(np.argmax(ratio), ratio.shape)
        if ratio[k, i, j] > worst_ratio:
            worst_ratio = ratio[k, i, j]
            worst = Agreement(method, float(f[k]), float(gap[k, i, j]), float(bound[k, i, j]))
    return worst


def at(f, y, where):
    """Y at the frequency where, a listed point or linear between the two around it."""
    if not f[0] * (1 - 1e-9) <= where <= f[-1] * (1 + 1e-9):
        raise DeembedError(f"--at {_ghz(where)} lies outside the files' {_ghz(f[0])} to {_ghz(f[-1])}")
    k = int(np.argmin(np.abs(f - where)))
    if abs(f[k] - where) <= 1e-9 * where:
        return y[k], f"{_ghz(where)}"
    hi = int(np.searchsorted(f, where))
    t = (where - f[hi - 1]) / (f[hi] - f[hi - 1])
    return (1 - t) * y[hi - 1] + t * y[hi], f"{_ghz(where)}, Y linear between {_ghz(f[hi - 1])} and {_ghz(f[hi])}"


def report(names, dut, rows, agreed, where):
    out = [f"dut: {names['dut']}, {len(dut.f)} points from {_ghz(dut.f[0])} to {_ghz(dut.f[-1])}, "
           f"z0 {dut.z0:g} Ohm",
           f"open: {names['open']}" + (f"; short: {names['short']}" if names.get("short") else "")]
    first = True
    for method, y in rows:
        y_at, said = at(dut.f, y, where)
        if first:
            out += [f"at {said}, port 2 shorted (Z11 = 1/Y11, Q = -Im(Y11)/Re(Y11)):",
                    f"{'method':<11} {'L (nH)':>8} {'R (Ohm)':>8} {'Q':>8}"]
            first = False
        L, R, Q = deembed.port2_shorted(y_at, where)
        out.append(f"{method:<11} {L * 1e9:>8.5f} {R:>8.4f} {Q:>8.3f}")
    out.append(f"routes: subtraction against the geometry study's cascade, {agreed.gap:.2g} apart "
               f"(relative) at {_ghz(agreed.f)} in {agreed.method}, where the files' digits allow "
               f"{agreed.bound:.2g}")
    return out


def plot(dut, rows, title):
    """PNG bytes: L and Q with port 2 shorted against frequency, one line a method."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, low) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for method, y in rows:
        L, _, Q = deembed.port2_shorted(y, dut.f)
        top.plot(dut.f / 1e9, L * 1e9, label=method)
        low.plot(dut.f / 1e9, Q, label=method)
    top.set_ylabel("Im(Z11)/w, port 2 shorted (nH)")
    low.set_ylabel("Q = -Im(Y11)/Re(Y11)")
    low.set_xlabel("frequency (GHz)")
    low_l = min(np.min(deembed.port2_shorted(y, dut.f)[0][: len(dut.f) // 3]) for _, y in rows)
    top.set_ylim(0, 3 * low_l * 1e9)
    low.set_ylim(bottom=0)
    for ax in (top, low):
        ax.grid(True, lw=0.3)
    top.legend()
    top.set_title(title, fontsize=9)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100, metadata={"Software": None})
    plt.close(fig)
    return buf.getvalue()


def load(dut_path, open_path, short_path=None):
    """The device's, the open's and the short's (or None) two-ports, on one frequency list."""
    dut = touchstone.read(dut_path)
    open_ = touchstone.read(open_path)
    short = touchstone.read(short_path) if short_path else None
    named = [(str(dut_path), dut), (str(open_path), open_)]
    if short is not None:
        named.append((str(short_path), short))
    touchstone.same_frequencies(*named)
    return dut, open_, short


def run(a, argv):
    """(stdout text, [(path, content, option)]) of dowlq deembed."""
    names = {"dut": a.dut, "open": a.open, "short": a.short}
    dut, open_, short = load(a.dut, a.open, a.short)
    if not a.at > 0:
        raise DeembedError(f"--at {a.at:g} Hz: must be positive")

    # Singular inputs give inf and nan, which agreement() names; numpy's warnings stay quiet
    with np.errstate(all="ignore"):
        rows, both = results(dut, open_, short)
        agreed = agreement(dut.f, both, spread(dut, open_, short, both))
        text = report(names, dut, rows, agreed, a.at)
    if not agreed.holds:
        raise RoutesDisagree(f"the two routes of {agreed.method} differ by {agreed.gap:.3g} "
                             f"(relative) at {_ghz(agreed.f)}, over the {agreed.bound:.3g} that "
                             f"the files' digits allow")
    outputs = []
    method, y = rows[-1]
    if a.output:
        command = "dowlq " + shlex.join(argv)
        body = touchstone.text(deembed.as_twoport(dut, y=y),
                               [f"Generated by: {command}", f"{method} de-embedded"])
        outputs.append((a.output, body, "-o"))
        text.append(f"written: {a.output}, {method}")
    if a.plot:
        with np.errstate(all="ignore"):
            outputs.append((a.plot, plot(dut, rows, f"{names['dut']}, de-embedded"), "--plot"))
    return "\n".join(text), outputs
