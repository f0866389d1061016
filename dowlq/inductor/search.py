import dataclasses
import math
import warnings
from dataclasses import dataclass

import numpy as np

from dowlq import corners, kit, units
from dowlq.inductor import crowding, geometry, greenhouse, pimodel
from dowlq.inductor.sheet import inductance as sheet_l

# BOUNDS AND TARGETS
W_MAX = 40e-6
S_MAX = 10e-6
TURNS_MAX = 8
TOLERANCE = 0.02    # |L / target - 1|
FSR_FACTOR = 3.0    # f_SR at every corner over the rating frequency
BOOST = 1 / (1 - FSR_FACTOR ** -2)  # the most the shunt C lifts Im(Z11)/omega over L, 9/8
# R^2 C / L takes Im(Z11)/omega under the series L, by 0.009% on the least spiral, so the least
# end of the reach is taken 0.1% low.
DIP = 1e-3
L_CORNER = "tt"     # L is Im(Z11)/omega at f here, LB grounded, as sign-off reads it
KEEP = 5
DMAX = 400e-6       # m, the largest dout unless asked
MODEL_FOLDER = "build/ind"

# The crowding solve on the model's own mesh takes 10 to 100 ms a rating, so the solvers screen on
# a coarse mesh, 1.4% to 2.2% under the model's in R_ac/R_dc at 2.4 GHz. Each turn count scales the
# screen's winding resistance by the two meshes' ratio at one geometry of its bounds, and its best
# few screened geometries are rated again on the model's mesh, which alone decides and is reported.
SCREEN_MESH = (8, 2)
RERATE = 6

SOLVERS = ("scipy", "optuna")
OBJECTIVES = ("q", "area")


class SearchError(Exception):
    """No geometry meets the target, or the target itself is unusable; the message is one line."""


@dataclass(frozen=True)
class Target:
    L: float                # H
    f: float                # Hz
    metal: str = "TopMetal2"
    dmax: float = DMAX
    objective: str = "q"    # q: the highest Q at the corner; area: the smallest dout with Q >= qmin
    qmin: float = None
    corner: str = "tt"
    half_turns: bool = False


@dataclass(frozen=True)
class Candidate:
    spiral: geometry.Spiral
    model: pimodel.PiModel
    ratings: dict           # corner name to pimodel.Rating
    violation: tuple        # each <= 0 when met: L band, f_SR, and Q >= qmin for the area objective

    @property
    def L(self):
        return self.ratings[L_CORNER].L_eff

    def q(self, corner):
        return self.ratings[corner].q

    @property
    def f_sr(self):
        """The lowest self-resonance over the corners; None where one has none."""
        found = [r.f_sr for r in self.ratings.values()]
        return None if None in found else min(found)

    @property
    def area(self):
        return self.spiral.dout ** 2

    @property
    def feasible(self):
        return all(v <= 0 for v in self.violation)


@dataclass(frozen=True)
class Result:
    picks: list             # Candidates, best first, one a turn count, up to KEEP
    evaluations: int        # calls of the objective and constraints by the solver, screening mesh
    rated: int              # distinct geometries rated on the screening mesh
    rerated: int            # geometries rated again on the model's mesh
    per_count: int          # the solver's calls a turn count


def rules(metal):
    """Least width and space of the metal, from the kit's layout rules."""
    pre = {"TopMetal2": "TM2", "TopMetal1": "TM1"}.get(metal)
    if pre is None:
        raise SearchError(f"metal {metal}: TopMetal2 or TopMetal1")
    r = kit.rules()
    return r[pre + ".a"], r[pre + ".b"]


def turn_counts(half_turns):
    step = 0.5 if half_turns else 1.0
    first = 1.5 if half_turns else 2.0
    return [first + step * k for k in range(int(round((TURNS_MAX - first) / step)) + 1)]


def _check(target, corner_set):
    if not (math.isfinite(target.L) and target.L > 0):
        raise SearchError(f"L {target.L!r}: must be a positive number")
    if not (math.isfinite(target.f) and target.f > 0):
        raise SearchError(f"f {target.f!r}: must be a positive number")
    if target.objective not in OBJECTIVES:
        raise SearchError(f"objective {target.objective}: q or area")
    if target.objective == "area" and not (target.qmin is not None and math.isfinite(target.qmin)
                                          and target.qmin > 0):
        raise SearchError("the area objective needs a positive qmin")
    for name in (target.corner, L_CORNER):
        if name not in corner_set:
            raise SearchError(f"corner {name}: one of {', '.join(corner_set)}")
    w_min, s_min = rules(target.metal)
    why = dmax_refusal(target) or reach_refusal(target)
    if why:
        raise SearchError(why)
    return w_min, s_min


def dmax_refusal(target):
    """One line when dmax lies outside the range of dout or holds no spiral, else None."""
    low, high = geometry.LENGTH_RANGE
    if not low <= target.dmax <= high:
        return (f"dmax {units.format(target.dmax, 'm')} is outside {geometry.length_range()}, "
                f"the model's range of dout")
    if reach(target) is None:
        return (f"dmax {units.format(target.dmax, 'm')} holds no spiral of "
                f"{rules(target.metal)[0] * 1e6:g} um turns")
    return None


def model_path(target):
    """Where the search writes the best's model file unless --model names one."""
    name = f"spiral_{target.L * 1e9:g}nH_{target.f / 1e9:g}GHz"
    return f"{MODEL_FOLDER}/{name}{'_area' if target.objective == 'area' else ''}.lib"


def reach(target):
    """(least, most) Im(Z11)/omega that the bounds can give, or None where no spiral fits in dmax.
    The least is the Greenhouse L of the fewest turns at the least width and space around an
    inner opening of one width, less DIP. The most is that of the least width and space at dmax,
    at the turn count that gives most, times BOOST. L falls with w and s and grows with dout and
    the turns."""
    w, s = rules(target.metal)
    dmax = _floor_grid(target.dmax)

    def greenhouse_l(dout, n):
        sp = geometry.Spiral(dout=dout, w=w, s=s, turns=n, metal=target.metal)
        return greenhouse.inductance(geometry.segments(sp))

    fits = [n for n in turn_counts(target.half_turns)
            if _ceil_grid(2 * n * w + 2 * (n - 1) * s + w) <= dmax]
    if not fits:
        return None
    n = fits[0]
    least = greenhouse_l(_ceil_grid(2 * n * w + 2 * (n - 1) * s + w), n)
    most = max(greenhouse_l(dmax, n) for n in fits)
    return least * (1 - DIP), most * BOOST


def reach_refusal(target):
    """One line when the target's band lies wholly outside reach(target), else None (dmax_refusal
    first)."""
    least, most = reach(target)
    if target.L * (1 + TOLERANCE) < least or target.L * (1 - TOLERANCE) > most:
        return (f"L {units.format(target.L, 'H')} is outside the search's reach, "
                f"{least * 1e9:.4g} nH to {most * 1e9:.4g} nH on {target.metal} with dout up to "
                f"{units.format(target.dmax, 'm')}")
    return None


class _Rater:
    """Rates geometries once each, on one mesh, and keeps every rating."""

    def __init__(self, target, corner_set, mesh):
        self.target, self.corner_set, self.mesh = target, corner_set, mesh
        self.seen = {}
        self.scale = 1.0

    def __call__(self, sp):
        key = (sp.turns, round(sp.dout / geometry.GRID), round(sp.w / geometry.GRID),
               round(sp.s / geometry.GRID))
        if key not in self.seen:
            self.seen[key] = self._rate(sp)
        return self.seen[key]

    def _rate(self, sp):
        t = self.target
        pm = pimodel.build(sp, t.f, mesh=self.mesh)
        if self.scale != 1.0:
            layer, a, b = pm.winding
            extra = pm.r_dc[layer] * (a + b) * (self.scale - 1.0)
            pm = dataclasses.replace(pm, R=pm.R + extra, Rroot=pm.Rroot * self.scale)
        ratings = {name: pimodel.rate(sp, t.f, c, pm) for name, c in self.corner_set.items()}
        cand = Candidate(sp, pm, ratings, ())
        fsr = cand.f_sr
        violation = [abs(cand.L / t.L - 1) - TOLERANCE,
                     1.0 if fsr is None else 1 - fsr / (FSR_FACTOR * t.f)]
        if t.objective == "area":
            violation.append(1 - cand.q(t.corner) / t.qmin)
        return Candidate(sp, pm, ratings, tuple(violation))


def objective(cand, target):
    """What the solvers minimise: -Q at the corner, or dout over dmax."""
    if target.objective == "area":
        return cand.spiral.dout / target.dmax
    return -cand.q(target.corner)


def _ceil_grid(x):
    return math.ceil(x / geometry.GRID - 1e-6) * geometry.GRID


def _floor_grid(x):
    return math.floor(x / geometry.GRID + 1e-6) * geometry.GRID


class _Space:
    """One turn count's variables (w, s, v) on the layout grid. v places the inductance in the
    band, L = target (1 + v TOLERANCE), and dout is found for it, between the least that leaves an
    inner opening of w (room for the inner via) and dmax."""

    SPAN = 0.9    # of the band, so that the found dout stays inside it
    CLOSE = 1e-3  # relative, on the quick L

    def __init__(self, target, turns, w_min, s_min, corner):
        self.target, self.turns, self.corner = target, turns, corner
        self.bounds = [(w_min, W_MAX), (s_min, S_MAX), (-self.SPAN, self.SPAN)]
        self.nearest = (math.inf, None, None)  # |L / target - 1|, L and Spiral of the quick L
        # Both solvers start from two corners of the box besides their own draw: the least width
        # and space at the band's foot, where the most L fits in dmax, and the widest turns at the
        # least space at its head, where the least R does; picks often press on a bound.
        self.seeds = [(w_min, s_min, -self.SPAN), (W_MAX, s_min, self.SPAN)]

    def _quick_l(self, sp):
        """Im(Z11)/omega with the one-sided skin factor; R barely moves it (0.1% at Q 10)."""
        return pimodel.build(sp, self.target.f, mesh=None).l_eff(self.target.f, self.corner)

    def _sheet_dout(self, w, s, goal, low, high):
        """dout at which the current sheet gives goal, by bisection, within [low, high]."""
        def sheet(d):
            return sheet_l(geometry.Spiral(dout=d, w=w, s=s, turns=self.turns))
        if sheet(low) >= goal:
            return low
        if sheet(high) <= goal:
            return high
        for _ in range(40):
            mid = 0.5 * (low + high)
            low, high = (mid, high) if sheet(mid) < goal else (low, mid)
        return 0.5 * (low + high)

    def spiral(self, x):
        """The Spiral at x, or how far the band lies outside the dout span (> 0) where none fits.
        The current sheet, scaled by the quick L over it, gives dout; a few rounds close it."""
        w_min, s_min = self.bounds[0][0], self.bounds[1][0]
        w = max(geometry.snap(x[0]), w_min)
        s = max(geometry.snap(x[1]), s_min)
        goal = self.target.L * (1 + x[2] * TOLERANCE)
        n = self.turns
        low = _ceil_grid(2 * n * w + 2 * (n - 1) * s + w)
        high = _floor_grid(self.target.dmax)
        if low > high:
            return 1.0 + (low - high) / high
        scale, sp = 1.0, None
        for _ in range(6):
            dout = geometry.snap(self._sheet_dout(w, s, goal / scale, low, high))
            dout = min(max(dout, low), high)
            sp = geometry.Spiral(dout=dout, w=w, s=s, turns=n, metal=self.target.metal)
            quick = self._quick_l(sp)
            self.nearest = min(self.nearest, (abs(quick / self.target.L - 1), quick, sp),
                               key=lambda item: item[0])
            if abs(quick / goal - 1) < self.CLOSE:
                break
            if dout in (low, high) and (quick > goal) == (dout == low):
                return abs(quick / goal - 1)
            scale = quick / sheet_l(sp)
        return sp

    def mesh_ratio(self, fine, coarse, corner):
        """The model's R_ac/R_dc over the screen's at the corner's resistivity, at the geometric
        mean width, least space and the middle of the band; 1 where no such spiral fits."""
        sp = self.spiral([math.sqrt(W_MAX * self.bounds[0][0]), self.bounds[1][0], 0.0])
        if not isinstance(sp, geometry.Spiral):
            return 1.0
        c = kit.stack().conductors[sp.metal]
        args = (sp.dout, sp.w, sp.s, sp.turns, c.rsheet, c.thickness, self.target.f)
        k = corner.params["tm2_rs_scale"] * (1 + kit.TC1["TopMetal2"] * (corner.temp - kit.TNOM))

        def factor(mesh):
            a, b = crowding.winding_factor(*args, mesh)
            return a + b / math.sqrt(k)
        return factor(fine) / factor(coarse)


class _Spent(Exception):
    """The turn count's share of evaluations is used up."""


class _Count:
    """Solver calls against the budget, with a progress report. A run stops at its share."""

    def __init__(self, budget, progress):
        self.budget, self.progress, self.done, self.stop = budget, progress, 0, 0

    def share(self, calls):
        self.stop = self.done + calls

    def tick(self):
        if self.done >= self.stop:
            raise _Spent
        self.done += 1
        if self.progress:
            self.progress(self.done, self.budget)


def _violations(space, rater, x):
    sp = space.spiral(x)
    if not isinstance(sp, geometry.Spiral):
        return np.array([sp] * (2 if space.target.objective == "q" else 3)), None
    cand = rater(sp)
    return np.array(cand.violation), cand


def _scipy(space, rater, count, evals, seed):
    from scipy.optimize import NonlinearConstraint, differential_evolution
    from scipy.stats import qmc

    size = 5  # members a variable; at 200 calls a turn count a small population converges further
    low, high = (np.array(b) for b in zip(*space.bounds))
    members = size * len(space.bounds)
    drawn = qmc.LatinHypercube(d=len(space.bounds), seed=seed).random(members - len(space.seeds))
    start = np.vstack([np.array(space.seeds), low + drawn * (high - low)])

    def constraint(x):
        count.tick()
        return _violations(space, rater, x)[0]

    def energy(x):
        _, cand = _violations(space, rater, x)
        return objective(cand, space.target)

    with warnings.catch_warnings():
        # scipy warns when the first generation holds no feasible member; the search goes on
        warnings.simplefilter("ignore", UserWarning)
        try:
            differential_evolution(energy, space.bounds, seed=seed, maxiter=evals, polish=False,
                                   tol=0, init=start,
                                   constraints=NonlinearConstraint(constraint, -np.inf, 0.0))
        except _Spent:
            pass


def _optuna(space, rater, count, evals, seed):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)

    def trial_energy(trial):
        count.tick()
        x = [trial.suggest_float(name, lo, hi) for name, (lo, hi) in zip("wsv", space.bounds)]
        v, cand = _violations(space, rater, x)
        for k, value in enumerate(v):
            trial.set_constraint(f"c{k}", float(value))
        return objective(cand, space.target) if cand else 1.0 + float(v[0])

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
        for x in space.seeds:
            study.enqueue_trial(dict(zip("wsv", x)))
        try:
            study.optimize(trial_energy, n_trials=evals)
        except _Spent:
            pass


def _rank(cands, target):
    """Feasible first, then by the objective; among the infeasible, the least violation."""
    def key(c):
        if c.feasible:
            return (0, objective(c, target), c.spiral.dout)
        return (1, max(c.violation), c.spiral.dout)
    return sorted(cands, key=key)


def search(target, solver="scipy", seed=1, evals=1400, progress=None, corner_set=None):
    """The best geometry and the best of each other turn count, up to KEEP, rated on the model's
    mesh. evals is the solvers' budget of calls in all, shared evenly by the turn counts."""
    corner_set = corners.read() if corner_set is None else corner_set
    w_min, s_min = _check(target, corner_set)
    if solver not in SOLVERS:
        raise SearchError(f"solver {solver}: scipy or optuna")
    counts = turn_counts(target.half_turns)
    if int(evals) != evals or evals < 60 * len(counts):
        raise SearchError(f"evals {evals}: a whole number, at least 60 a turn count "
                          f"({60 * len(counts)})")
    share = int(evals) // len(counts)
    count = _Count(share * len(counts), progress)
    screen = _Rater(target, corner_set, SCREEN_MESH)
    fine = _Rater(target, corner_set, crowding.WINDING_MESH)
    run = _scipy if solver == "scipy" else _optuna

    best, spaces = [], []
    for n in counts:
        space = _Space(target, n, w_min, s_min, corner_set[L_CORNER])
        spaces.append(space)
        start = len(screen.seen)
        screen.scale = space.mesh_ratio(crowding.WINDING_MESH, SCREEN_MESH,
                                        corner_set[target.corner])
        count.share(share)
        run(space, screen, count, share, seed)
        mine = list(screen.seen.values())[start:]
        top = [c for c in _rank(mine, target) if c.feasible][:RERATE]
        rerated = [fine(c.spiral) for c in top]
        kept = [c for c in _rank(rerated, target) if c.feasible]
        if kept:
            best.append(kept[0])
    if not best:
        raise SearchError(_refusal(target, spaces, list(screen.seen.values()),
                                  list(fine.seen.values())))
    return Result(picks=_rank(best, target)[:KEEP], evaluations=count.done,
                  rated=len(screen.seen), rerated=len(fine.seen), per_count=share)


def _refusal(target, spaces, screened, rerated):
    """Why nothing was kept: the L band not reached, naming the nearest L found, or reached
    without the self-resonance or the Q asked for, naming the best found."""
    want = f"L {target.L * 1e9:.4g} nH +-{TOLERANCE:.0%} at {target.f / 1e9:.4g} GHz"
    in_band = [c for c in screened if c.violation[0] <= 0]
    if not in_band:
        err, quick, sp = min((s.nearest for s in spaces), key=lambda item: item[0])
        if sp is None:
            return f"no geometry within the bounds reaches {want}: no spiral fits in dmax"
        return (f"no geometry within the bounds reaches {want}; the nearest L found is "
                f"{quick * 1e9:.4g} nH ({sp.label()})")
    least = FSR_FACTOR * target.f
    resonant = [c for c in in_band if c.f_sr is not None and c.f_sr >= least]
    if not resonant:
        highest = max(c.f_sr or 0.0 for c in in_band)
        return (f"geometries reach {want}, but none has f_SR at {least / 1e9:.4g} GHz or above at "
                f"every corner (highest {highest / 1e9:.4g} GHz)")
    # Only the area objective's Q can be left; the model's mesh decides where it rated any
    judged = [c for c in rerated if c.violation[0] <= 0 and c.violation[1] <= 0] or resonant
    q = max(c.q(target.corner) for c in judged)
    return (f"geometries reach {want} with f_SR at {least / 1e9:.4g} GHz or above, but none has "
            f"Q {target.qmin:g} or more at {target.corner} (highest {q:.4g})")
