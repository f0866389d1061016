"""rtl/qbpf_cal.v in ngspice through d_cosim, against the vectors of dowlq/cal/model.py.
python -m dowlq.cal.cosim VECTOR... (the library from make cosim)."""
import argparse
import concurrent.futures
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dowlq import ROOT, ngspice, wrdata
from dowlq.cal import model as calmodel

BUILD = ROOT / "build" / "cosim"
LIBRARY = BUILD / "qbpf_cal.so"
VECTORS = ROOT / "tests" / "cases" / "cal"
RUNS = BUILD / "runs"

VDD = 1.2
PERIOD_PS = 25000       # REF, 40 MHz
CHECK_PS = 1000         # outputs read this long after REF rises
BURST_PS = 10000        # the tank's DIV edges of a cycle follow the check within this
RAMP_PS = 20            # rise and fall of every driven edge
BRIDGE_DELAY = "10p"
LEVEL = 0.1             # within this fraction of VDD from a rail is a logic level
MAX_CYCLES = 512
# Denser DIV edges than this in one cycle, a glitch's among them, would merge the PWL ramps
MAX_EDGES = BURST_PS // (4 * RAMP_PS)
TIME_LIMIT_S = 300
LOG_LINES = 12

# The library's ports, as qbpf_cal declares them: name and width
INPUTS = {"ref_clk": 1, "rst_n": 1, "start": 1, "div": 1, "target": 10}
OUTPUTS = {"cap": 4, "tail": 4, "cal_en": 1, "done": 1, "fail": 1}

# ngspice messages of a co-simulation that did not run as written
COSIM_TROUBLE = re.compile(r"cannot open shared library|failed to load simulation|no entry function|"
                           r"mismatched xspice/co-simulator|in the past|impossible delay|"
                           r"queue overflow|time is behind", re.I)
PORT_LINE = re.compile(r"^VL_DATA\(\d+,(\w+),(\d+),(\d+)\)$")


class CosimError(Exception):
    """The run can't give a verdict: a missing or garbled input, or a failed ngspice run."""


@dataclass
class Vector:
    name: str
    target: int
    tank: calmodel.Tank
    inputs: list            # (rst_n, start) a cycle
    outputs: list           # (cap, tail, cal_en, done, fail) a cycle


@dataclass
class Result:
    name: str
    cycles: int
    got: list
    want: list
    seconds: float
    mismatches: list = field(default_factory=list)   # cycle numbers

    @property
    def verdict(self):
        return "FAIL" if self.mismatches else "PASS"

    def line(self):
        if not self.mismatches:
            cap, tail, cal_en, done, fail = self.got[-1]
            return (f"PASS {self.name}: {self.cycles} cycles, final cap {cap} tail {tail} "
                    f"cal_en {cal_en} done {done} fail {fail}; ngspice {self.seconds:.1f} s")
        n = self.mismatches[0]
        return (f"FAIL {self.name}: {len(self.mismatches)} of {self.cycles} cycles differ, the first "
                f"cycle {n}: cap, tail, cal_en, done, fail {self.got[n]}, vector {self.want[n]}")


# THE VECTOR

def read_vector(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise CosimError(f"{path}: can't read ({e.strerror})") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    def numbers(index, count, what):
        if index >= len(lines):
            raise CosimError(f"{path.name}: ends before line {index + 1} ({what})")
        try:
            values = [int(x) for x in lines[index].split()]
        except ValueError:
            raise CosimError(f"{path.name}:{index + 1}: not a line of integers ({what})") from None
        if len(values) != count:
            raise CosimError(f"{path.name}:{index + 1}: {len(values)} numbers, {count} expected "
                             f"({what})")
        return values

    def within(index, values, low, high, what):
        if any(not low <= v <= high for v in values):
            raise CosimError(f"{path.name}:{index + 1}: {what} outside {low} to {high}")

    target, startup, quiet_from, cycles, glitch_at, glitch_edges = numbers(
        0, 6, "target, start-up, quiet cycle, cycles, glitch cycle, glitch edges")
    within(0, [target], 0, 1023, "target")
    within(0, [cycles], 1, MAX_CYCLES, "cycles")
    within(0, [startup], 0, MAX_CYCLES, "start-up")
    within(0, [quiet_from], -1, MAX_CYCLES, "quiet cycle")
    within(0, [glitch_at], -1, MAX_CYCLES, "glitch cycle")
    thresholds = numbers(1, 16, "thresholds")
    within(1, thresholds, 0, calmodel.NEVER, "a threshold")
    edges = numbers(2, 16, "DIV edges a cycle")
    within(2, edges, 0, MAX_EDGES, "DIV edges a cycle")
    within(0, [glitch_edges], 0, MAX_EDGES - max(edges), "glitch edges")
    if len(lines) != 3 + cycles:
        raise CosimError(f"{path.name}: {len(lines) - 3} cycle lines, the header says {cycles}")

    inputs, outputs = [], []
    for index in range(3, 3 + cycles):
        rst_n, start, cap, tail, cal_en, done, fail = numbers(
            index, 7, "rst_n, start, cap, tail, cal_en, done, fail")
        within(index, [cap, tail], 0, 15, "a code")
        within(index, [rst_n, start, cal_en, done, fail], 0, 1, "a logic level")
        inputs.append((rst_n, start))
        outputs.append((cap, tail, cal_en, done, fail))
    tank = calmodel.Tank(thresholds, edges, startup, quiet_from, glitch_at, glitch_edges)
    return Vector(path.stem, target, tank, inputs, outputs)


def div_edges(vector):
    """Times (ps) of the DIV edges, placed as tests/qbpf_cal_tb.v places them. The bench takes each
    cycle's edges from the codes it has just read; here they come from the vector's codes, which
    are the same up to the first cycle that differs, and that cycle fails."""
    tank = calmodel.Tank(list(vector.tank.thresholds), list(vector.tank.edges), vector.tank.startup,
                         vector.tank.quiet_from, vector.tank.glitch_at, vector.tank.glitch_edges)
    times = []
    for n, ((rst_n, _), (cap, tail, *_)) in enumerate(zip(vector.inputs, vector.outputs)):
        if not rst_n:
            tank.age = 0
        emit = tank.cycle(cap, tail, n)
        if emit:
            check = n * PERIOD_PS + PERIOD_PS // 2 + CHECK_PS
            times += [check + k * (BURST_PS // emit) for k in range(1, emit + 1)]
    return times


# THE DECK

def ports(header, wanted):
    """(name, msb, lsb) of each port in the order of vlnggen's header, which is Verilator's and
    not the module's. The ports must be exactly the wanted ones."""
    try:
        text = header.read_text()
    except OSError as e:
        raise CosimError(f"{header}: can't read ({e.strerror}); make cosim writes it") from None
    out = []
    for line in text.splitlines():
        found = PORT_LINE.match(line.strip())
        if found:
            out.append((found.group(1), int(found.group(2)), int(found.group(3))))
        elif line.strip() and not line.startswith("/*"):
            raise CosimError(f"{header.name}: a line that isn't read: {line.strip()}")
    if {name: msb - lsb + 1 for name, msb, lsb in out} != wanted or len(out) != len(wanted):
        raise CosimError(f"{header}: ports {out}, not those of qbpf_cal")
    return out


def nodes(port_list):
    """One node a bit, most significant bit first, as d_cosim takes a bus."""
    out = []
    for name, msb, lsb in port_list:
        out += [name] if msb == lsb == 0 else [f"{name}{bit}" for bit in range(msb, lsb - 1, -1)]
    return out


def pwl(initial, changes):
    """PWL points (ps, V) of a logic signal from its level at 0 and its (ps, level) changes, each
    ramp centred on its time."""
    points = [(0, initial * VDD)]
    level = initial
    for when, new in changes:
        if new != level:
            points += [(when - RAMP_PS // 2, level * VDD), (when + RAMP_PS // 2, new * VDD)]
            level = new
    return points


def source(name, node, points):
    pairs = [f"{t}p {v:g}" for t, v in points]
    lines = [f"{name} {node} 0 PWL("]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def deck(vector, library, inputs, outputs):
    stop = len(vector.inputs) * PERIOD_PS
    half = PERIOD_PS // 2
    rst_n = pwl(vector.inputs[0][0], [(n * PERIOD_PS, r) for n, (r, _) in
                                      enumerate(vector.inputs) if n])
    start = pwl(vector.inputs[0][1], [(n * PERIOD_PS, s) for n, (_, s) in
                                      enumerate(vector.inputs) if n])
    level = 0
    changes = []
    for when in div_edges(vector):
        level ^= 1
        changes.append((when, level))
    div = pwl(0, changes)

    analog_in, analog_out = nodes(inputs), nodes(outputs)
    digital_in = [f"d_{n}" for n in analog_in]
    digital_out = [f"d_{n}" for n in analog_out]
    target = [f"Vtarget{bit} target{bit} 0 DC {VDD * ((vector.target >> bit) & 1):g}"
              for bit in range(9, -1, -1)]
    return "\n".join([
        f"* rtl/qbpf_cal.v under d_cosim, vector {vector.name} (written by python -m dowlq.cal.cosim)",
        f'.model cal d_cosim simulation="{library}" delay={BRIDGE_DELAY}',
        f".model to_digital adc_bridge in_low={VDD / 2:g} in_high={VDD / 2:g} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
        f".model to_analog dac_bridge out_low=0 out_high={VDD:g} t_rise={RAMP_PS}p "
        f"t_fall={RAMP_PS}p",
        "",
        "* REF rises at the middle of each cycle, the other inputs change at its start",
        f"Vref ref_clk 0 PULSE(0 {VDD:g} {half - RAMP_PS // 2}p {RAMP_PS}p {RAMP_PS}p "
        f"{half - RAMP_PS}p {PERIOD_PS}p)",
        source("Vrst", "rst_n", rst_n),
        source("Vstart", "start", start),
        source("Vdiv", "div", div),
        *target,
        "",
        f"Ain [{' '.join(analog_in)}] [{' '.join(digital_in)}] to_digital",
        f"Acal [{' '.join(digital_in)}] [{' '.join(digital_out)}] cal",
        f"Aout [{' '.join(digital_out)}] [{' '.join(analog_out)}] to_analog",
        "",
        ".control",
        "set num_threads=1",
        f"tran 500p {stop}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata outputs.txt " + " ".join(f"v({n})" for n in analog_out),
        ".endc",
        ".end",
        ""])


# THE RUN

def read_outputs(path, vector, outputs):
    """(cap, tail, cal_en, done, fail) of every cycle at its check time."""
    bits = nodes(outputs)
    try:
        data = wrdata.read(path, 1 + len(bits))
    except (wrdata.WrdataError, OSError) as e:
        raise CosimError(str(e)) from None
    t = data[:, 0] * 1e12
    checks = [n * PERIOD_PS + PERIOD_PS // 2 + CHECK_PS for n in range(len(vector.inputs))]
    if t[-1] < checks[-1]:
        raise CosimError(f"{path.name}: ends at {t[-1]:.0f} ps, before the last check")
    levels = {}
    for k, node in enumerate(bits):
        v = np.interp(checks, t, data[:, 1 + k])
        for n, value in enumerate(v):
            if LEVEL * VDD < value < (1 - LEVEL) * VDD:
                raise CosimError(f"{vector.name}: {node} at cycle {n} is {value:.3g} V, between "
                                 f"the logic levels")
        levels[node] = (v > VDD / 2).astype(int)
    got = []
    for n in range(len(checks)):
        row = []
        for name, msb, lsb in outputs:
            names = nodes([(name, msb, lsb)])
            row.append(int("".join(str(levels[b][n]) for b in names), 2))
        got.append(tuple(row))
    return got


def run_vector(path, library=LIBRARY, runs=RUNS):
    """Result of one vector in its own run folder, runs/NAME; CosimError when there is no verdict."""
    library = Path(library)
    if not library.is_file():
        raise CosimError(f"{library}: no such file; make cosim builds it")
    inputs = ports(library.parent / f"{library.stem}_obj_dir" / "inputs.h", INPUTS)
    outputs = ports(library.parent / f"{library.stem}_obj_dir" / "outputs.h", OUTPUTS)
    vector = read_vector(path)

    folder = Path(runs) / vector.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        log, seconds, _ = ngspice.run(folder, "cal.sp", deck(vector, library.resolve(), inputs, outputs),
                                      vector.name, TIME_LIMIT_S, LOG_LINES)
    except ngspice.SetupError as e:
        raise CosimError(str(e)) from None
    except ngspice.RunError as e:
        log, failure = (folder / "ngspice.log").read_text(), str(e)
    else:
        failure = None
    # ngspice runs on with a d_cosim that failed to load, its outputs held at 0
    trouble = [line.strip() for line in log.splitlines() if COSIM_TROUBLE.search(line)]
    if trouble:
        raise CosimError(f"{vector.name}: d_cosim: {'; '.join(trouble[:3])}")
    if failure:
        raise CosimError(failure)

    got = read_outputs(folder / "outputs.txt", vector, outputs)
    mismatches = [n for n, (a, b) in enumerate(zip(got, vector.outputs)) if a != b]
    return Result(vector.name, len(got), got, vector.outputs, seconds, mismatches)


def vector_path(name):
    path = Path(name)
    return path if path.suffix == ".vec" or len(path.parts) > 1 else VECTORS / f"{name}.vec"


def run_vectors(paths, library=LIBRARY, runs=RUNS, jobs=None):
    """{name: Result or CosimError} of every vector, side by side, one ngspice thread each."""
    def one(path):
        try:
            return run_vector(path, library, runs)
        except CosimError as e:
            return e

    names = [Path(p).stem for p in paths]
    if len(set(names)) != len(names):
        raise CosimError("two vectors of one name would share a run folder")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        return dict(zip(names, pool.map(one, paths)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dowlq.cal.cosim", description=__doc__)
    parser.add_argument("vectors", nargs="+", metavar="VECTOR",
                        help="a name in tests/cases/cal, or a path to a .vec file")
    parser.add_argument("--library", default=str(LIBRARY), help="the d_cosim library")
    parser.add_argument("--jobs", type=int, help="ngspice runs side by side (all cores)")
    args = parser.parse_args(argv)
    try:
        results = run_vectors([vector_path(v) for v in args.vectors], args.library, RUNS,
                              args.jobs)
    except CosimError as e:
        print(f"python -m dowlq.cal.cosim: {e}", file=sys.stderr)
        return 2
    passed = True
    for name, result in results.items():
        if isinstance(result, CosimError):
            print(f"FAIL {name}: {result}")
            passed = False
        else:
            print(result.line())
            passed = passed and result.verdict == "PASS"
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
