import io
import json

import numpy as np

from dowlq.inductor import crowding, pimodel, search

PLOT_SPAN = (0.5e9, 10e9)
PLOT_POINTS = 200


def _mesh(mesh):
    return f"{mesh[0]}x{mesh[1]}"


def _solver(name):
    return "scipy differential_evolution" if name == "scipy" else "optuna TPE"


def _um(x):
    return f"{x * 1e6:.2f}"


def lifted(L, f, f_sr):
    """The series L as Im(Z11)/omega shows it below the self-resonance, L / (1 - (f/f_SR)^2): the
    shunt C in parallel lifts it. Over the shield the two agree to order 1/Q^2."""
    return L / (1 - (f / f_sr) ** 2)


def report(result, target, solver, seed, corner_set, model=None):
    w_min, s_min = search.rules(target.metal)
    counts = search.turn_counts(target.half_turns)
    step = "whole and half" if target.half_turns else "whole"
    goal = (f"the highest Q at {target.corner}" if target.objective == "q" else
            f"the smallest dout with Q {target.qmin:g} or more at {target.corner}")
    out = [
        f"target: L {target.L * 1e9:.4g} nH +-{search.TOLERANCE:.0%} (Im(Z11)/w at "
        f"{search.L_CORNER}, LB grounded) at {target.f / 1e9:.4g} GHz, {target.metal} over the "
        f"Metal1 shield",
        f"bounds: dout up to {_um(target.dmax)} um, w {_um(w_min)} to {_um(search.W_MAX)} um, "
        f"s {_um(s_min)} to {_um(search.S_MAX)} um, {step} turns {counts[0]:g} to {counts[-1]:g}, "
        f"f_SR {search.FSR_FACTOR * target.f / 1e9:.4g} GHz or above at every corner",
        f"objective: {goal}",
        f"solver: {_solver(solver)}, seed {seed}, {result.evaluations} evaluations "
        f"({result.per_count} a turn count), {result.rated} geometries screened on the "
        f"{_mesh(search.SCREEN_MESH)} crowding mesh, {result.rerated} rated on the model's "
        f"{_mesh(crowding.WINDING_MESH)}",
    ]
    names = list(corner_set)
    head = (f"{'':>4} {'turns':>5} {'dout':>7} {'w':>6} {'s':>6} {'L':>7} "
            + " ".join(f"{'R ' + n:>13}" for n in names) + " "
            + " ".join(f"{'Q ' + n:>11}" for n in names) + f" {'f_SR':>6} {'area':>7}")
    units = (f"{'':>4} {'':>5} {'um':>7} {'um':>6} {'um':>6} {'nH':>7} "
             + " ".join(f"{'Ohm':>13}" for _ in names) + " "
             + " ".join(f"{'':>11}" for _ in names) + f" {'GHz':>6} {'um2':>7}")
    out += [head, units]
    for k, c in enumerate(result.picks):
        sp = c.spiral
        label = "best" if k == 0 else f"{k + 1}"
        out.append(f"{label:>4} {sp.turns:>5g} {_um(sp.dout):>7} {_um(sp.w):>6} {_um(sp.s):>6} "
                   f"{c.L * 1e9:>7.4f} "
                   + " ".join(f"{c.ratings[n].R:>13.4f}" for n in names) + " "
                   + " ".join(f"{c.q(n):>11.3f}" for n in names)
                   + f" {c.f_sr / 1e9:>6.2f} {c.area * 1e12:>7.0f}")
    out.append("area: dout squared; the cell adds its IND margins")
    pick = result.picks[0]
    best, pm, tt = pick.spiral, pick.model, pick.ratings[search.L_CORNER]
    out += [f"best's {line}" for line in pimodel.describe(pm)]
    out.append(f"Im(Z11)/w is the pi model's L lifted by its shunt C below the self-resonance: "
               f"{pm.L * 1e9:.4f} nH / (1 - ({target.f / 1e9:.4g} GHz / {tt.f_sr / 1e9:.4g} GHz)^2) "
               f"= {lifted(pm.L, target.f, tt.f_sr) * 1e9:.4f} nH at {search.L_CORNER}, "
               f"{tt.L_eff * 1e9:.4f} nH rated")
    if model:
        out.append(f"model: {model}, .subckt inductor2 of the best")
    else:
        out.append(f"model: none, the model file is for TopMetal2 spirals, not {target.metal}")
    out.append(f"rate it: dowlq ind --dout {_um(best.dout)}u --w {_um(best.w)}u "
               f"--s {_um(best.s)}u --turns {best.turns:g} --f {target.f / 1e9:.6g}G")
    return "\n".join(out)


def as_json(result, target, solver, seed, command):
    picks = []
    for c in result.picks:
        sp = c.spiral
        picks.append({
            "geometry": {"dout_m": sp.dout, "w_m": sp.w, "s_m": sp.s, "turns": sp.turns,
                         "din_m": sp.din, "metal": sp.metal},
            "L_h": c.L, "f_sr_hz": c.f_sr, "area_m2": c.area,
            "corners": {n: {"L_eff_h": r.L_eff, "R_ohm": r.R, "q": r.q}
                        for n, r in c.ratings.items()},
        })
    return json.dumps({
        "command": command,
        "target": {"L_h": target.L, "f_hz": target.f, "tolerance": search.TOLERANCE,
                   "metal": target.metal, "dmax_m": target.dmax, "objective": target.objective,
                   "qmin": target.qmin, "corner": target.corner, "half_turns": target.half_turns},
        "solver": solver, "seed": seed, "evaluations": result.evaluations,
        "per_turn_count": result.per_count, "screened": result.rated, "rerated": result.rerated,
        "picks": picks,
    }, indent=2) + "\n"


def plot(result, target, corner_set):
    """PNG bytes: L and Q of the best pick from 0.5 to 10 GHz at each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    best = result.picks[0]
    f = np.linspace(*PLOT_SPAN, PLOT_POINTS)
    fig, (top, low) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for name, corner in corner_set.items():
        top.plot(f / 1e9, [best.model.l_eff(x, corner) * 1e9 for x in f], label=name)
        low.plot(f / 1e9, [best.model.q(x, corner) for x in f], label=name)
    for ax in (top, low):
        ax.axvline(target.f / 1e9, color="grey", lw=0.8, ls="--")
        ax.grid(True, lw=0.3)
    top.set_ylim(0, 3 * target.L * 1e9)
    low.set_ylim(bottom=0)
    top.set_ylabel("Im(Z11)/w (nH)")
    low.set_ylabel("Q = -Im(Y11)/Re(Y11)")
    low.set_xlabel("frequency (GHz)")
    top.legend()
    top.set_title(f"{best.spiral.label()}, R held at {target.f / 1e9:.4g} GHz", fontsize=9)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100, metadata={"Software": None})
    plt.close(fig)
    return buf.getvalue()


def progress_bar(stream):
    """A progress callback that redraws one line on a terminal; None when the stream is not one."""
    if not stream.isatty():
        return None

    def draw(done, total):
        if done == total or done % 20 == 0:
            filled = int(30 * done / total)
            stream.write(f"\rsearching [{'#' * filled}{'.' * (30 - filled)}] {done}/{total}")
            if done == total:
                stream.write("\n")
            stream.flush()
    return draw

