# dowlq

dowlq sizes inductor-based RF filters on IHP SG13G2 with 1.2 V sg13_lv devices. It rates rectangular
spiral inductors (Greenhouse sum, pi model), draws the tank spiral with klayout.db, extracts it and
hands it to `signoff`. The filter block, the search, de-embedding and gm/ID tables come later; what
is not built yet is listed in `signoff/pending`.

## Two commands

On a fresh machine, from a clone:

    make qbpf     # the main job: venv, spiral model, layout, extraction, sign-off
    make test     # the tests

Both make the virtual environment `.venv` (numpy, scipy, jinja2 and klayout from PyPI) on first use.
`.ci/run` installs the Debian packages that the tests use, runs `make test`, then `make signoff`, and
prints `signoff/pending`.

## What the project needs on the machine

- The IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`).
- ngspice 45, Magic, KLayout and GNU Make on PATH; Python 3.11 or newer.
- `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/spiral.toml`.
  Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is on the list of open items, `signoff/pending`, with its reason.
- pdftotext (Debian's poppler-utils), with which a test reads the kit's process specification.

## The spiral

    .venv/bin/dowlq ind --dout 258u --w 26u --s 2u --turns 4

rates one geometry: inductance, series resistance, Q as -Im(Y11)/Re(Y11) and by the geometry study's
equation (1), self-resonance and the pi model's elements, at the three corners of the specification.
Numbers take SI prefixes, case-sensitive (f p n u m k M G T, and meg): `100M` is 100 MHz.
The tank's geometry is set once, in the Makefile (`SPIRAL`); `make models` writes `models/spiral.lib`
from it, and a test holds the committed file to a rebuild.

## The specification

`signoff/spiral.limits.toml` and `signoff/qbpf.limits.toml` are locked copies of the specification;
`make lock` copies them in (developers only) and they are never edited. `signoff/pending` started as
the locked list of open items and only narrows as parts are built.

## Where the figures are

- `docs/datasheet-spiral.md`: the tank spiral's signed-off L and Q at the three corners.
- `docs/spiral-choice.md`: the candidates rated to pick the tank spiral.
- `docs/lvs-spiral.md`: what the kit's LVS deck measures on a rectangular spiral, trial by trial.
- `docs/review.md`: the design review's findings, and the cases of the second review, with what
  closes each.
