# dowlq

dowlq sizes inductor-based RF filters on IHP SG13G2 with 1.2 V sg13_lv devices. It rates rectangular
spiral inductors (Greenhouse sum, pi model) and searches for the spiral of an inductance, de-embeds
Touchstone two-ports, builds gm/ID tables of the 1.2 V transistors, sizes the Q-enhanced LC
bandpass core and renders its schematics, draws the tank spiral with klayout.db, extracts it and
hands it to `signoff`. It has the calibration's state machine in Verilog with its Python model,
and benches that calibrate the core on its schematic through ngspice's d_cosim and measure every
row of the filter's specification. The core's layout comes later; what is not built or not met yet
is listed in `signoff/pending`.

## Two commands

On a fresh machine, from a clone:

    make qbpf     # the main job: venv, spiral model, layout, extraction, d_cosim build, sign-off
    make test     # the tests

Both make the virtual environment `.venv` on first use: numpy, scipy, optuna, jinja2, klayout and
matplotlib from PyPI, and pytest, docutils and scikit-rf for the tests. `.ci/run` installs the
Debian packages that the tests and the d_cosim build use, runs `make test`, then
`make signoff-spiral` and `make signoff-qbpf`, prints each stage's minutes and `signoff/pending`,
and fails if the whole run takes over the specification's 60 minutes.

## What the project needs on the machine

- The IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`).
- ngspice 45 (with its vlnggen script), Magic, KLayout, Icarus Verilog, Verilator 5, Yosys, g++ and
  GNU Make on PATH; Python 3.11 or newer.
- `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/spiral.toml`
  and `signoff run signoff/qbpf.toml`.
  Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is on the list of open items, `signoff/pending`, with its reason.
- pdftotext (Debian's poppler-utils), with which a test reads the kit's process specification.

## The spiral

    .venv/bin/dowlq ind --dout 258u --w 26u --s 2u --turns 4

rates one geometry: inductance, series resistance, Q as -Im(Y11)/Re(Y11) and by the geometry study's
equation (1), self-resonance and the pi model's elements, at the three corners of the specification.
Numbers take SI prefixes, case-sensitive (f p n u m k M G T, and meg): `100M` is 100 MHz.

The kit's inductor cells and layout rules give least sizes only, so the command rates over the
model's own range and refuses anything outside it with one line on stderr, exit 2, before any
rating and with nothing written:

| quantity | rated from | to | why the ends |
| --- | --- | --- | --- |
| dout, w, s | 1 um | 1 mm | Below, half of TM2.a and TM2.b, to catch a wrong prefix. Above, sizes near those the model has been run at, to catch a length given in metres. |
| turns | 1.5 | 20 | The segment model's least. The crowding solve's time grows with the cube of the turns, 1 s at 20. |
| --f | 10 MHz | the self-resonance | The self-resonance is looked for from 10 MHz. At or above the lowest f_SR of the three corners, L and Q have no meaning. |

For example, `--dout 258` (258 m) gives `dowlq ind: argument --dout: dout 258 m is outside 1 um
to 1 mm, the model's range`, and the tank spiral at `--f 20G` gives `dowlq ind: argument --f:
20 GHz is at or above the self-resonance, 8.423 GHz at slow_hot; L and Q are rated only below it`
(both run on 2026-12-25).
A geometry whose turns leave no inner opening is refused in the same way.

Inside the range, a geometry that breaks a kit rule is still rated, with one warning line on
stderr that names the rule, and exit 0. The geometry study's first spiral is such a case:

    .venv/bin/dowlq ind --dout 150u --w 9.5u --s 1.5u --turns 4.5
    dowlq ind: warning: s 1.5 um is under TM2.b, 2.0 um; rated, but --model and the layout refuse it

`--model` and the layout refuse that geometry with exit 2 and write nothing.

The model file that `--model` writes (`.subckt inductor2`, the name the kit's LVS deck extracts)
sets `tm2_rs_scale` to 1 itself, so a deck that only includes it runs at typical sheet resistance.
In ngspice the last global `.param` in deck order wins, so a deck sets its corner after the
`.include` of the model file. A value set before it is replaced by the file's 1.

`--substrate` rates the spiral without the shield: at each port Cox ends on a substrate node that
Rsi parallel Csi ties to ground, from the kit's 50 Ohm cm. The series resistance of the winding
comes from a 2-D solve of its cross-section, skin and crowding together, at the rating frequency.

    .venv/bin/dowlq check eq1

checks the geometry study's equation (1), times 1 - (f/f_SR)^2, against an ngspice .ac of the
written subcircuit on the study's two spirals without the shield, at 1, 2 and 2.4 GHz: within 2%,
exit 0; over it, exit 1; no ngspice or an unread output, exit 2. `make check-model` runs it and
`make test-model` the model's tests; four planted faults of the model must fail one of them.
`make study` rates the geometry study's spirals and its width and turns sweep without the shield,
runs the search's four documented lines, and rewrites the two generated sections of
`doc/inductor-study.md`.

## The spiral search

    .venv/bin/dowlq ind --L 2.5n --f 2.4G --metal TopMetal2

searches for the spiral with the highest Q at tt whose Im(Z11)/w at 2.4 GHz lies within 2% of
2.5 nH, with its self-resonance at three times the frequency or above at every corner, dout up to
`--dmax` (400u), width and space from the kit's rules and on the 0.01 um grid, whole turns 2 to 8
(`--half-turns` adds the half steps). `--objective area --qmin 9 --corner slow_hot` finds the
smallest dout that keeps Q 9 at slow_hot instead.

The search prints the best geometry and the best of each other turn count, with L, R and Q at each
corner, f_SR and area. Below the table come the best's pi model, as a rating prints it, and the
rating command of the best. The pi model's series L is lower than the table's L, which is Im(Z11)/w
at tt: the shunt C lifts it to about L / (1 - (f/f_SR)^2) below the self-resonance, and a line
works that out for the best. The best's model file is written to
`build/ind/spiral_<L>nH_<f>GHz.lib` (`_area` added for the area objective), and its path is
printed. `--model` names another file, and `--json` and `--plot` write the table and the best's L
and Q from 0.5 to 10 GHz. `--solver optuna` takes optuna's TPE sampler instead of scipy's
differential evolution. Both are seeded (`--seed`, 1) and stop after a count of evaluations
(`--evals`, 200 a turn count).

`--dmax` takes the range of dout above, and a dmax that holds no spiral of the least width is
refused. A target whose 2% band lies wholly outside what the bounds can give is refused before
the search with that span. Its low end is the Greenhouse L of the fewest turns at the least width
and space around the least inner opening, less 0.1% for the series R, which takes Im(Z11)/w a
little under the series L. Its high end is the Greenhouse L of the least width and space at dmax
at the turn count that gives most, times 9/8, the most that the shunt C can lift Im(Z11)/w with
f_SR at three times f. With the defaults the span is 0.03275 nH to 66.74 nH (`dowlq ind --L
2.5`, 2026-12-25), so `--L 2.5` (2.5 H) is refused. A target inside the span that no geometry
reaches exits 2 and names the nearest L found. `--L -2n` is refused as not positive.

`--metal TopMetal1` searches on TopMetal1 with its own rules (TM1.a, TM1.b), but its corners still
scale by TopMetal2's sheet resistance and temperature coefficient. It writes no model file, and the
output says so in its `model:` line. The runs and how the search works are in
`doc/inductor-study.md`; `python benchmarks/ind.py` times a rating and a search.

## De-embedding

    .venv/bin/dowlq deembed dut.s2p --open open.s2p [--short short.s2p] [-o out.s2p] [--at 2.4G] [--plot FILE.png]

reads Touchstone 1.0 two-ports (Hz to GHz; S, Y or Z; RI, MA or DB; any reference resistance),
removes the open structure's Y and, with `--short`, the short structure's Z after it, and prints L,
R and Q with port 2 shorted for the raw, open and open-short results at `--at`. `-o` writes the
last of them, `--plot` draws L and Q against frequency.

Each method runs by subtraction and by the geometry study's cascade of ABCD matrices, the same
algebra, so their gap is rounding. The bound on it comes from the files' digits: each number is
raised by half a unit in its last printed digit, both routes are rerun, and the moves are summed,
plus 1e-9 for float64. The last line printed gives the gap and the bound where the gap comes
closest to its bound. Exit 1 means the gap is over the bound somewhere, and the line names both.
Nothing is written then.

A file that can't be read exits 2 with one line naming the file and line, and nothing is written.
This covers a frequency list that does not rise, a short record, a word that is not a number, an
unknown option, files on different frequency lists, a one-port (by its `.s1p` extension or its 3
numbers a line) and Touchstone 2.0 (`[Version]`). A de-embedded network that is singular at some
frequency, for instance with the device's file given as the open, exits 2 naming that frequency.
`make check-deembed` compares both methods with scikit-rf on the synthetic structures of
`tests/cases/deembed` and on their copies rounded to 9 and 6 digits (`make deembed-cases` reruns
their ngspice decks), and `make deembed-doc` rewrites the generated section of `doc/deembed.md`.

## gm/ID tables

    .venv/bin/dowlq gmid sg13_lv_nmos [--corner tt] [--l 0.13u,0.25u,0.5u,1u] [--w 10u] [-j N] [-o build/gmid]

sweeps sg13_lv_nmos or sg13_lv_pmos in ngspice with the kit's models at a corner of the
specification (its process, temperature and supply) and writes the table as `.npz` and `.csv`,
with a plot, to `build/gmid`. Each length is one ngspice run of one thread in its own folder, up
to `-j` at once (all cores by default). A missing `-o` folder is made once the runs are done.
A length or a width outside the range of the kit's PCell (one finger), an `-o` that can't be made
as a folder and a failed run each stop the command with one line, a failed run adding the last
lines of its log, and nothing is written.

The sizing reads the six committed tables in `data/gmid`, and only `make gmid` writes them, so a
sweep of one's own never replaces them. Each table records the command that made it without `-o`
and `-j`, which leave the table as it is, so a rerun of `make gmid` writes the same bytes.
`make gmid-doc` writes their section of `doc/gmid.md`. In Python, `dowlq.gmid.lookup.lookup(device,
corner, l, gm_id=..., vds=...)` interpolates a table.

## The filter core

    .venv/bin/dowlq size qbpf --f0 2.4G --bw 100M [--gain 12]

sizes the core from the tank spiral's model and the gm/ID tables and writes `qbpf.json` (every
figure with the equation that made it, and each corner's expected threshold code) and the cells'
schematics `{cgbias,taildac,ccpair,gmstage,capbank,presc,prescload,qbpf}.spice`, rendered from
the Jinja2 templates in `dowlq/qbpf/templates`, into `build/qbpf` or the `-o` folder, which is made
when missing. It prints each corner's open bandwidth, threshold code, calibrated tail code and
bandwidth there, and the bands of bandwidth and gain over a threshold anywhere within its code. The committed sizing in `cells/` is written by `make cells` alone
(`-o cells`), and its files record the command without the folder, so a rerun leaves them
unchanged; a test holds them to a rerun.

Before any sizing, `--f0` must lie between the specification's tuning rows, `--bw` within its
bandwidth row and `--gain` within its gain row, so a slip of prefix (`--bw 100m` is 0.1 Hz) is
refused by range, with the range in the message. A target the core can't meet exits 2 with one
line and writes nothing: a `--bw` that no plan's bands hold at every corner names the bandwidths
that they can hold, and an `-o` that can't be made is refused alike.

`make tuning` runs the core on its schematic at fixed codes with CAL_EN low at the three corners
(`benches/tuning.sp.j2`): the centre at each cap code, bandwidth and gain against the tail code at
cap 8, the threshold code from the bandwidth and from kicked transients, idd, and at each corner a
1 us transient with the prescaler running, for its cost and the oscillation's offset from the
small-signal peak at its own tail and at the calibrated tail (the pull, whose tt figure sets the
benches' count target). It takes a few minutes on 8 cores and writes `build/tuning/results.json`
and `data/tuning.csv`, each corner's calibrated point by the sizing and by the bench, which a test
holds within one code and 15% of bandwidth, the pull and the oscillation's amplitude in that
transient; `make qbpf-doc` writes the results into `doc/datasheet-qbpf.md`.

`make presc-load` writes `data/presc_load.txt`, the prescaler's input admittance at 2.4 GHz on
OUTP (CAL_EN high and low) and on OUTN (prescload) at the three corners, for the sizing to read.
`python -m dowlq.qbpf.presc cost [--cell FILE]` times 400 ns of the prescaler alone on a 0.1 V
sine at tt, on one thread.

`make presc-margin` runs the prescaler alone over 30 mismatch samples and the nominal devices at
each corner, and finds by bisection the least sine amplitude on OUT at 2.4 GHz that it divides and
the largest that leaves DIV still. It writes `data/presc_margin.txt` with each corner's worst
against the tank's amplitude from `data/tuning.csv` and the tank's noise; its header gives the run's
minutes and jobs. No test reruns it, and a test holds the file's rows to each other.
`python -m dowlq.qbpf.presc point AMP [--corner NAME] [--seed N]` runs one amplitude. Both refuse
an amplitude outside 1 mV to 0.6 V or an unknown corner with one line and exit 2.

`make startup` runs the PTAT reference from a supply with no initial condition: cgbias alone after a
1 ns step and a 100 us ramp of VDD at the three corners and five crossings, each against a run whose
start is kicked, and the whole core calibrated 1 us after VDD steps up from 0 V
(`benches/startup.sp`) at tt, slow_hot, fast_cold and tt at -40 C, against the same calibration from
an operating point. It writes `data/startup.txt` (about 13 minutes on 4 jobs), which a test reads;
no test reruns it.

`make slow-hot-mismatch` calibrates the core at slow_hot without mismatch and over 30 of the kit's
mismatch samples (`benches/mismatch.sp`, seed 36000 + sample), and records for each its codes and
fail, the bandwidth and gain at the codes found, and its threshold at cap 8 from an ac over the
sixteen tail codes. It writes `data/mismatch_slow_hot.txt` (32.6 minutes on 7 jobs beside a
sign-off), which a test reads; no test reruns it. `python -m dowlq.qbpf.mismatch --corner NAME
--samples N` runs another corner or count into `data/mismatch_NAME.txt`, and refuses an unknown
corner or a count outside 0 to 200 with one line and exit 2.

## The calibration state machine

`rtl/qbpf_cal.v` (with `rtl/div_count.v` and `rtl/ripple10.v`) calibrates the core's tail and cap
codes against a count target; `dowlq/cal/model.py` is the same machine cycle by cycle with a tank to
drive it, and writes the vectors in `tests/cases/cal` (`make cal-vectors`). `make cal` runs the RTL
against every vector under Icarus, comparing every output of every cycle, lints it with Verilator
and prints its coverage; `make cal-doc` writes the vector list into `doc/calibration.md`. `make
cosim` builds the same RTL with ngspice's vlnggen script (Verilator and g++) into
`build/cosim/qbpf_cal.so` for ngspice's d_cosim, and `python -m dowlq.cal.cosim VECTOR...` runs
vectors through it, comparing every output of every cycle. Icarus and Verilator are on PATH for the
tests, and `.ci/run` installs them where they are missing. `make count-read` synthesizes the edge
count to the kit's standard cells with Yosys, runs it as transistors at tt and slow_hot and writes
`data/count_read.txt` (about two hours on two cores; no test reruns it).

## The filter benches

`benches/filter.sp`, `benches/caltone.sp`, `benches/mismatch.sp` and `benches/startup.sp` are
written by `make benches` from `benches/qbpf.sp.j2`; sign-off runs the first two, `make
slow-hot-mismatch` the third and `make startup` the fourth. Each
calibrates the core to 2.4 GHz through the d_cosim build, the tank started from seeded noise.
`filter` then holds the codes found and measures quiet, idd, the ac response, the noise, the sixteen
cap codes and a two-tone transient without the tank noise; `dowlq/qbpf/filterpost.py` turns its
files into the figures. `caltone` calibrates quiet and again with a -20 dBm tone at 2.4 GHz and
prints how far the codes moved. While the core has no layout, its rows are judged on the schematic:

    signoff sim signoff/qbpf.toml filter --schematic --samples 0

## The spiral's own checks

    .venv/bin/dowlq check layout build/gds/spiral.gds spiral
    .venv/bin/dowlq check paths build/gds/spiral.gds spiral

`check layout` finds the patterned ground shield under each spiral (its Metal1 covers at least 80%
of the footprint inside IND, no loop closes in it, and it carries a VSS label). `check paths` follows
the metal from LA to LB through the TopVia2 arrays and the underpass and prints the path's length and
turns; an open or a short fails, with its place. Each prints a line a spiral and exits 0 when all
holds, exits 1 with what failed on stderr, and exits 2 on a missing or unreadable GDS or cell.
`make check-spiral` runs both on the drawn tank spiral, and `make signoff` runs them first. Four
planted faults of the layout generator (`tests/faults/`) must fail them in sign-off's faults check.

`make datasheet` sweeps the extracted spiral from 0.5 to 10 GHz at the three corners and rewrites the
sweep section and plot of `doc/datasheet-spiral.md`. Sign-off rebuilds the section into `build/datasheet/`
and fails when the committed one differs, so run it after any change of the spiral.

The tank's geometry is set once, in the Makefile (`SPIRAL`); `make models` writes `models/spiral.lib`
from it, and a test holds the committed file to a rebuild.

## The source tree

Each part of the flow is a package of `dowlq/`:

| Package | What it holds |
|---|---|
| `dowlq/inductor` | the spiral's model (geometry, Greenhouse sum, current sheet, crowding, pi model, model file), the search, the geometry study, the spiral's datasheet and their document sections |
| `dowlq/deembed` | Touchstone files, open and open-short de-embedding, the command and its section |
| `dowlq/gmid` | the gm/ID sweeps and tables, the lookup that the sizing reads, their section |
| `dowlq/qbpf` | the core's sizing and device choices, the schematics' templates, the prescaler's sizes, its input admittance and cost runs, the bias and tuning benches, the sign-off decks' writer, the filter bench's post-processing and the datasheet section |
| `dowlq/cal` | the calibration's Python model, its Icarus run and the d_cosim co-simulation |
| `dowlq/layout`, `dowlq/extract` | the drawn cells and their extraction |
| `dowlq/check` | the layout and path checks, and equation (1) against ngspice |

At the top are the command line and what every part shares: the kit, units, corners, the ngspice
run, wrdata files, atomic writes and section splicing. No module imports another that imports it
back (`tests/test_tree.py`).

## The specification

`signoff/spiral.limits.toml` and `signoff/qbpf.limits.toml` are locked copies of the specification;
`make lock` copies them in by content (developers only) and they are never edited. `signoff lock`
compares them with the lock. `signoff/pending` holds each row of the locked list of open items
until what it names is built and passes; it may add only rows whose reason starts with 'tool:'.

## Where the figures are

- `doc/datasheet-spiral.md`: the tank spiral's signed-off L and Q at the three corners, and its
  L, R and Q from 0.5 to 10 GHz with self-resonance and area.
- `doc/spiral-choice.md`: the candidates rated to pick the tank spiral.
- `doc/inductor-study.md`: the geometry study's spirals and sweep rated by dowlq, beside the
  study's 1 to 6 nH and Q below 5, and the spiral search's runs.
- `doc/deembed.md`: `dowlq deembed` on the synthetic structures, against scikit-rf.
- `doc/gmid.md`: the gm/ID tables of both transistors at the three corners, with their plots.
- `doc/datasheet-qbpf.md`: the core's sizing and its tuning bench at three corners.
- `doc/calibration.md`: the calibration's ports, steps and vectors.
- `doc/lvs-spiral.md`: what the kit's LVS deck measures on a rectangular spiral, trial by trial.
- `doc/design_review.rst`: the review table, a row for each finding of the design review and each
  case of the second review, with its severity, its fix and the test or pending row that covers it.

## Tests

Test inputs that the project writes are in `tests/cases/`; files taken from elsewhere go in
`tests/fixtures/`.
