"""The d_cosim build of rtl/qbpf_cal.v in ngspice against the calibration vectors, every output of
every cycle, and the checker's own failures."""
import shutil
import subprocess
from pathlib import Path

import pytest

from dowlq.cal import cosim

import vectors

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["nominal", "moves_by_2", "quiet_at_step_2", "target_below_code_15", "reset_in_step_3",
         "recount_above_farther"]


@pytest.fixture(scope="module")
def library():
    p = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, (p.stdout + p.stderr)[-3000:]
    assert cosim.LIBRARY.is_file()
    return cosim.LIBRARY


@pytest.fixture(scope="module")
def results(library):
    paths = [cosim.VECTORS / f"{name}.vec" for name in NAMES]
    return cosim.run_vectors(paths, library, jobs=len(paths))


@pytest.mark.parametrize("name", NAMES)
def test_cosim_matches_the_vector_every_cycle(results, name):
    result = results[name]
    assert not isinstance(result, cosim.CosimError), str(result)
    print(result.line())
    assert result.verdict == "PASS", result.line()
    assert result.got == result.want and result.cycles == len(result.want) > 0


# THE CHECKER

def test_an_altered_output_fails(library, tmp_path):
    altered = vectors.nominal_with_done_dropped(tmp_path)
    result = cosim.run_vector(altered, library, tmp_path / "runs")
    assert result.verdict == "FAIL" and result.mismatches == [80], result.line()
    assert result.line().startswith("FAIL nominal_altered: 1 of 90 cycles differ")


def test_a_garbled_vector_fails(library, tmp_path, capsys):
    lines = (cosim.VECTORS / "nominal.vec").read_text().splitlines()
    lines[3 + 10] = "1 0 8 x 1 0 0"
    garbled = tmp_path / "garbled.vec"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(cosim.CosimError, match="garbled.vec:14: not a line of integers"):
        cosim.run_vector(garbled, library, tmp_path / "runs")
    assert cosim.main([str(garbled)]) == 1
    assert capsys.readouterr().out.startswith("FAIL garbled: ")


# A garbled header, and the glitch's fields just past their limits (59 edges more than
# code 0's 66 reach 125, the densest burst the PWL source takes)
@pytest.mark.parametrize("header,message", [
    ("241 2 -1 90 46 x", "garbled.vec:1: not a line of integers"),
    ("241 2 -1 90 4.6 5", "garbled.vec:1: not a line of integers"),
    ("24x 2 -1 90 46 5", "garbled.vec:1: not a line of integers"),
    ("241 2 -1 90 46", "garbled.vec:1: 5 numbers, 6 expected"),
    ("241 2 -1 90", "garbled.vec:1: 4 numbers, 6 expected"),
    ("241 2 -1 90 46 5 0", "garbled.vec:1: 7 numbers, 6 expected"),
    ("241 2 -1 90 -2 5", "garbled.vec:1: glitch cycle outside -1 to 512"),
    ("241 2 -1 90 513 5", "garbled.vec:1: glitch cycle outside -1 to 512"),
    ("241 2 -1 90 46 -1", "garbled.vec:1: glitch edges outside 0 to 59"),
    ("241 2 -1 90 46 60", "garbled.vec:1: glitch edges outside 0 to 59"),
])
def test_a_garbled_header_fails(library, tmp_path, capsys, header, message):
    lines = (cosim.VECTORS / "recount_above_farther.vec").read_text().splitlines()
    garbled = tmp_path / "garbled.vec"
    garbled.write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(cosim.CosimError, match=message):
        cosim.read_vector(garbled)
    assert cosim.main(["--library", str(library), str(garbled)]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL garbled: {message}")


@pytest.mark.parametrize("glitch_at,glitch_edges", [(-1, 0), (512, 0), (46, 0), (46, 59)])
def test_a_header_at_the_limits_is_read(tmp_path, glitch_at, glitch_edges):
    lines = (cosim.VECTORS / "recount_above_farther.vec").read_text().splitlines()
    edge = tmp_path / "edge.vec"
    edge.write_text("\n".join([f"241 2 -1 90 {glitch_at} {glitch_edges}"] + lines[1:]) + "\n")
    tank = cosim.read_vector(edge).tank
    assert (tank.glitch_at, tank.glitch_edges) == (glitch_at, glitch_edges)


def test_the_glitch_adds_its_edges_in_its_cycle():
    vector = cosim.read_vector(cosim.VECTORS / "recount_above_farther.vec")
    assert (vector.tank.glitch_at, vector.tank.glitch_edges) == (45, 5)
    times = cosim.div_edges(vector)
    per_cycle = [sum(n * cosim.PERIOD_PS <= t < (n + 1) * cosim.PERIOD_PS for t in times)
                 for n in (43, 44, 45, 46)]
    # cap 5 (61), then cap 6 (60) from cycle 44, with the glitch's 5 in cycle 45
    assert per_cycle == [61, 60, 65, 60]


def test_a_short_vector_fails(library, tmp_path):
    lines = (cosim.VECTORS / "nominal.vec").read_text().splitlines()
    short = tmp_path / "short.vec"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(cosim.CosimError, match="89 cycle lines, the header says 90"):
        cosim.run_vector(short, library, tmp_path / "runs")


def test_a_missing_vector_fails(capsys):
    assert cosim.main(["no_such_vector"]) == 1
    assert capsys.readouterr().out.startswith("FAIL no_such_vector: ")


def test_a_missing_library_fails(tmp_path, capsys):
    with pytest.raises(cosim.CosimError, match="no such file"):
        cosim.run_vector(cosim.VECTORS / "nominal.vec", tmp_path / "qbpf_cal.so", tmp_path / "runs")
    assert cosim.main(["--library", str(tmp_path / "qbpf_cal.so"), "nominal"]) == 1
    assert "FAIL nominal: " in capsys.readouterr().out


def test_a_library_ngspice_cannot_load_fails(library, tmp_path):
    # ngspice exits 0 and runs on with the outputs held at 0; the log tells
    shutil.copytree(library.parent / "qbpf_cal_obj_dir", tmp_path / "qbpf_cal_obj_dir")
    (tmp_path / "qbpf_cal.so").write_text("not a library\n")
    with pytest.raises(cosim.CosimError, match="failed to load"):
        cosim.run_vector(cosim.VECTORS / "nominal.vec", tmp_path / "qbpf_cal.so", tmp_path / "runs")


def test_an_unread_output_line_fails(library, tmp_path):
    vector = cosim.read_vector(cosim.VECTORS / "nominal.vec")
    outputs = cosim.ports(library.parent / "qbpf_cal_obj_dir" / "outputs.h", cosim.OUTPUTS)
    path = tmp_path / "outputs.txt"
    path.write_text("time" + " v" * 11 + "\n" + "0 " * 12 + "\n" + "1e-9 0 0 nan? 0\n")
    with pytest.raises(cosim.CosimError, match="outputs.txt:3"):
        cosim.read_outputs(path, vector, outputs)
