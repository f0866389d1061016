"""The calibration state machine: rtl/qbpf_cal.v under Icarus against dowlq/cal/model.py on every
output of every cycle, each vector's final codes against a hand-worked expectation, Verilator's
lint, the planted faults, and the coverage figure."""
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from dowlq import section
from dowlq.cal import icarus as calrun, model as calmodel

import vectors

ROOT = Path(__file__).resolve().parent.parent
VECTORS = ROOT / "tests" / "cases" / "cal"
FAULTS = ["cal_no_neighbour", "cal_backoff_step1", "cal_window_short", "cal_neighbour_exact",
          "cal_neighbour_wrap", "cal_count_free"]
CASES = {case.name: case for case in calmodel.CASES}
SAYS = {fault["name"]: fault["says"] for fault in
        tomllib.loads((ROOT / "signoff" / "qbpf.toml").read_text())["fault"]}


def vector_paths():
    return sorted(VECTORS.glob("*.vec"))


def test_vectors_are_the_models(tmp_path):
    calmodel.main([str(tmp_path)])
    made = sorted(p.name for p in tmp_path.glob("*.vec"))
    assert made == sorted(p.name for p in vector_paths()) and len(made) == len(calmodel.CASES)
    for name in made:
        assert (tmp_path / name).read_text() == (VECTORS / name).read_text(), name


@pytest.mark.parametrize("name", sorted(CASES))
def test_model_ends_where_worked_by_hand(name):
    case = CASES[name]
    _, outputs = calmodel.run(case)
    cap, tail, cal_en, done, fail = outputs[-1]
    assert (cap, tail, done, fail) == case.expect and cal_en == 0


def test_a_calibration_takes_72_cycles():
    # 3 (WD + 1) + WD + 5 (W + 1) + 4 (WD + 1) = 72
    inputs, outputs = calmodel.run(CASES["nominal"])
    assert inputs[1] == (1, 1)
    assert [n for n, o in enumerate(outputs) if o[3]][0] == 1 + 72


@pytest.mark.parametrize("thresholds, count_tail", [
    ([8] * 16, 11),                 # oscillating at 8 on cap 8 reads 9, so 9 + MARGIN
    ([9] * 16, 11),
    ([10] * 16, 12),
])
def test_step_1_takes_tail_8_as_quiet(thresholds, count_tail):
    """Step 1 tries 12, then 10 or 14, then one code more; the cap search runs at its threshold
    + MARGIN, and a tank that already oscillates at 8 is counted at 11."""
    case = calmodel.Case("step_1", calmodel.Tank(thresholds, calmodel.EDGES), 240)
    _, outputs = calmodel.run(case)
    assert outputs[2][1] == 12
    assert {o[1] for o in outputs[24:44]} == {count_tail}


def test_a_start_while_busy_is_not_taken():
    _, outputs = calmodel.run(CASES["start_twice"])
    done = [n for n, o in enumerate(outputs) if o[3]]
    assert done[0] == 73 and outputs[89][3] == 1 and outputs[91][3] == 0


@pytest.mark.parametrize("k,threshold,tail,edges", [
    (2, 8, 8, [0, 0, 66, 66]),   # ceil(2/1) = 2 cycles of start-up
    (2, 8, 9, [0, 66, 66, 66]),  # ceil(2/2) = 1
    (2, 8, 7, [0, 0, 0, 0]),     # under the threshold
])
def test_tank_start_up(k, threshold, tail, edges):
    tank = calmodel.Tank([threshold] * 16, [66] * 16, startup=k)
    assert [tank.cycle(0, tail, n) for n in range(4)] == edges


# THE RTL'S PARAMETERS
# The sizing takes BACKOFF and MARGIN from the model, so the RTL's defaults must be the same
SHARED = ("BACKOFF", "MARGIN")
PARAMETER = re.compile(r"^\s*parameter\b.*$", re.M)
PARAMETER_LINE = re.compile(r"^\s*parameter\s+integer\s+(\w+)\s*=\s*(\d+)\s*,?\s*(//.*)?$")


def rtl_parameters(text, names=SHARED):
    """{name: default} of the named integer parameters of a module's header."""
    found = {}
    for line in PARAMETER.findall(text):
        match = PARAMETER_LINE.match(line)
        if match is None:
            raise ValueError(f"not a parameter line: {line.strip()!r}")
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise ValueError(f"parameter {name} declared twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no parameter {', '.join(missing)}")
    return {name: found[name] for name in names}


def test_rtl_parameters_are_the_models():
    values = rtl_parameters(calrun.RTL[0].read_text())
    assert values == {name: getattr(calmodel, name) for name in SHARED}
    assert values == {"BACKOFF": 5, "MARGIN": 2}


@pytest.mark.parametrize("old,new,message", [
    ("BACKOFF = 5,", "BACKOFF = five,", "not a parameter line"),
    ("BACKOFF = 5,", "BACKOFF = ,", "not a parameter line"),
    ("BACKOFF = 5,", "BACKOFF = 5'd5,", "not a parameter line"),
    ("parameter integer BACKOFF", "parameter integr BACKOFF", "not a parameter line"),
    ("parameter integer BACKOFF", "localparam integer BACKOFF", "no parameter BACKOFF"),
    ("parameter integer MARGIN", "parameter integer MARGINS", "no parameter MARGIN"),
    ("parameter integer W ", "parameter integer BACKOFF ", "BACKOFF declared twice"),
])
def test_a_garbled_or_missing_parameter_fails(old, new, message):
    text = calrun.RTL[0].read_text()
    assert text.count(old) == 1
    with pytest.raises(ValueError, match=message):
        rtl_parameters(text.replace(old, new))


@pytest.mark.parametrize("old,new", [("BACKOFF = 5,", "BACKOFF = 4,"),
                                     ("BACKOFF = 5,", "BACKOFF = 6,"),
                                     ("MARGIN  = 2,", "MARGIN  = 3,")])
def test_a_parameter_one_code_off_differs(old, new):
    text = calrun.RTL[0].read_text()
    assert text.count(old) == 1
    values = rtl_parameters(text.replace(old, new))
    assert values != {name: getattr(calmodel, name) for name in SHARED}


@pytest.fixture(scope="module")
def icarus():
    return calrun.icarus(vector_paths())


@pytest.mark.parametrize("name", sorted(CASES))
def test_rtl_matches_the_model_every_cycle(icarus, name):
    result = icarus[name]
    assert result["verdict"] == "PASS", result["output"]
    assert result["final"] == CASES[name].expect


def test_lint_is_clean():
    clean, text = calrun.lint()
    assert clean, text


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_is_caught(tmp_path, fault):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in calrun.RTL:
        shutil.copy(source, rtl / source.name)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    p = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert any((rtl / s.name).read_text() != s.read_text() for s in calrun.RTL)
    results = calrun.icarus(vector_paths(), rtl=[rtl / s.name for s in calrun.RTL])
    caught = sorted(n for n, r in results.items() if r["verdict"] != "PASS")
    print(f"{fault}: caught by {len(caught)} of {len(results)} vectors: {', '.join(caught)}")
    assert caught

    # The [[fault]] entry's says must be in the lines make cal-check prints
    lines = [calrun.summary(n, r) for n, r in results.items()]
    assert any(line.startswith(SAYS[fault] + ":") for line in lines), SAYS[fault]


def test_a_garbled_vector_gives_no_verdict(tmp_path):
    bad = tmp_path / "garbled.vec"
    bad.write_text("240 2 -1 90 -1 0\n" + "8 " * 16 + "\n" + "60 " * 16 + "\n0 0 8 0 x\n")
    with pytest.raises(calrun.CalError, match="no verdict"):
        calrun.icarus([bad])
    with pytest.raises(calrun.CalError, match="no verdict"):
        calrun.icarus([tmp_path / "absent.vec"])


# Icarus reads x, z and ? as numbers and would read a short header on into the thresholds
@pytest.mark.parametrize("header", [
    "241 2 -1 90 40 x",
    "241 2 -1 90 40 ?",
    "241 2 -1 90 x 2",
    "241 2 -1 90 40 2x",
    "241 2 -1 90 40",
    "241 2 -1 90",
    "241 2 -1 90 40 2 0",
    "24x 2 -1 90 40 2",
    "241 2 -1 90 -2 2",
    "241 2 -1 90 45 -1",
])
def test_a_garbled_header_gives_no_verdict(tmp_path, header):
    lines = (VECTORS / "recount_above_nearer.vec").read_text().splitlines()
    assert lines[0] == "241 2 -1 90 45 2"
    bad = tmp_path / "garbled.vec"
    bad.write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(calrun.CalError, match="no verdict"):
        calrun.icarus([bad])


# recount_above_farther's outputs keep code 5, which needs code 6's recount at 244 or more: a
# glitch of at least 4 edges in one of the cycles that the fifth window counts, 45 to 48. Cycle 44,
# in which the window sets cap 6, is not counted, since the gate opens half a cycle later.
@pytest.mark.parametrize("glitch_at,glitch_edges,verdict", [
    (45, 5, "PASS"), (48, 5, "PASS"), (44, 5, "FAIL"), (49, 5, "FAIL"), (-1, 5, "FAIL"),
    (45, 4, "PASS"), (45, 3, "FAIL"),
])
def test_the_bench_places_the_glitch(tmp_path, glitch_at, glitch_edges, verdict):
    lines = (VECTORS / "recount_above_farther.vec").read_text().splitlines()
    assert lines[0] == "241 2 -1 90 45 5"
    moved = tmp_path / "moved.vec"
    moved.write_text("\n".join([f"241 2 -1 90 {glitch_at} {glitch_edges}"] + lines[1:]) + "\n")
    assert calrun.icarus([moved])["moved"]["verdict"] == verdict


def test_a_failing_line_counts_the_cycles_that_differ():
    output = ("MISMATCH cycle 50: cap 5 tail 0 cal_en 1 done 0 fail 0, model 6 0 1 0 0\n"
              "FAIL tests/cases/cal/target_nearer_upper.vec, 40 cycles of 90 differ\n")
    result = calrun.read_verdict("target_nearer_upper.vec", output)
    assert (result["verdict"], result["differ"], result["cycles"]) == ("FAIL", 40, 90)
    line = calrun.summary("target_nearer_upper", result)
    assert line == "FAIL target_nearer_upper: 40 of 90 cycles differ"


@pytest.mark.parametrize("output", [
    "PASS nominal.vec, 90 cycles, final cap 6 tail\n",
    "FAIL nominal.vec, 40 cycles differ\n",
    "FAIL nominal.vec, 4O cycles of 90 differ\n",
    "PASS nominal.vec, 90 cycles, final cap 6 tail 4 done 1 fail 0\n"
    "FAIL nominal.vec, 1 cycles of 90 differ\n",
    "",
])
def test_a_garbled_line_gives_no_verdict(output):
    with pytest.raises(calrun.CalError, match="no verdict"):
        calrun.read_verdict("nominal.vec", output)


def test_an_altered_output_fails_on_that_cycle_alone(tmp_path):
    altered = vectors.nominal_with_done_dropped(tmp_path)
    result = calrun.icarus([altered])["nominal_altered"]
    assert (result["verdict"], result["differ"], result["cycles"]) == ("FAIL", 1, 90)
    assert calrun.summary("nominal_altered", result) == "FAIL nominal_altered: 1 of 90 cycles differ"


@pytest.fixture(scope="module")
def cover():
    return calrun.coverage(vector_paths())


def test_committed_section_is_a_rerun(icarus, cover):
    doc = ROOT / "doc" / "calibration.md"
    text = doc.read_text()
    clean, _ = calrun.lint()
    lines = calrun.section(icarus, clean, cover)
    assert section.splice(text, lines, str(doc), calrun.BEGIN, calrun.END) == text


def test_coverage_of_a_garbled_vector_fails(tmp_path):
    # The Verilator build prints the bench's ERROR and then a PASS of 0 cycles
    lines = (VECTORS / "nominal.vec").read_text().splitlines()
    bad = tmp_path / "garbled.vec"
    bad.write_text("\n".join(["240 2 -1 90 -1"] + lines[1:]) + "\n")
    with pytest.raises(calrun.CalError, match="garbled.vec: the bench gave no verdict"):
        calrun.coverage([bad])


def test_coverage_is_counted(cover):
    print("coverage of the RTL: " + ", ".join(f"{k} {h}/{n}" for k, (h, n) in sorted(cover.items())))
    for kind in ("line", "branch", "toggle"):
        hit, points = cover[kind]
        assert 0 < hit <= points
