"""The count-read bench's readings of made-up waveforms, the cap search against the model, and its
failures on missing or garbled inputs."""
from pathlib import Path

import numpy as np
import pytest

from dowlq.cal import countread, model
from dowlq.qbpf import benches

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.001


def steps(t, changes):
    """A logic waveform, low at first, that toggles at each time in changes."""
    return (np.searchsorted(np.sort(changes), t, side="right") % 2).astype(float)


def counter(t, moves):
    """Bit columns from {bit: [toggle times]}."""
    bits = np.zeros((len(t), 10))
    for bit, times in moves.items():
        bits[:, bit] = steps(t, times)
    return bits


# FREE READS

def test_free_errors_against_a_hand_count():
    t = np.arange(0, 5.0, STEP)
    div = steps(t, [1.0, 2.0, 3.0, 4.0])
    # 0 to 1 at 1.2; 1 to 2 through 0 (bit 0 at 2.2, bit 1 at 2.4); 3 at 3.2; 3 to 4 through 2
    # and 0 (bit 0 at 4.2, bit 1 at 4.3, bit 2 at 4.4)
    bits = counter(t, {0: [1.2, 2.2, 3.2, 4.2], 1: [2.4, 4.3], 2: [4.4]})
    instants = np.array([0.5, 1.1, 1.5, 2.3, 3.5, 4.25, 4.35, 4.6])
    errors = countread.free_errors(t, div, bits, 1.0, instants)
    assert list(errors) == [0, -1, 0, -2, 0, -2, -4, 0]
    found = countread.shares(errors)
    assert found[1] == (0.5, 0.0)
    assert found[4] == (0.125, 0.0)
    assert found[16] == (0.0, 0.0)


def test_errors_wrap_at_1024():
    assert list(countread.wrapped([1023 - 0, 0 - 1023, 512, -513])) == [-1, 1, -512, 511]


def test_shares_take_each_size_and_over():
    found = countread.shares([-4, -3, 3, 4])
    assert found[4] == (0.25, 0.25)
    assert found[1] == (0.5, 0.5)
    assert found[16] == (0.0, 0.0)
    with pytest.raises(countread.CountReadError):
        countread.shares([])


# GATED READS
# REF period 1, rising at 0.1, 1.1 ...: the window opens at 1.1, the gate from 1.6 to 5.6, the read
# at 6.1, the next gate at 6.6.

def gated_bench(late=None):
    t = np.arange(0, 7.0, STEP)
    ref = steps(t, [0.1 + k / 2 for k in range(14)])
    div = steps(t, [2.0, 2.5, 3.0, 3.5, 4.0])
    moves = {0: [2.1, 2.6, 3.1, 3.6, 4.1], 1: [2.65, 3.65], 2: [3.7]}
    if late is not None:
        moves[0].append(late)
    return t, div, ref, counter(t, moves)


def test_gated_clean_read():
    t, div, ref, bits = gated_bench()
    [window] = countread.gated_windows(t, div, ref, bits, 1.0, 1)
    assert (window["read"], window["settled"], window["counted"]) == (5, 5, 5)
    assert window["error"] == 0 and window["boundary"] == 0
    assert window["settle"] == pytest.approx(4.1 - 5.6, abs=2 * STEP)
    assert window["before_read"] == pytest.approx(0.5, abs=2 * STEP)


def test_gated_read_one_edge_off_is_reported():
    t, div, ref, bits = gated_bench(late=6.3)
    [window] = countread.gated_windows(t, div, ref, bits, 1.0, 1)
    assert (window["read"], window["settled"]) == (5, 4)
    assert window["error"] == 1
    assert window["settle"] == pytest.approx(0.7, abs=2 * STEP)
    errors, boundary, settle, before = countread.gated_summary([window])
    assert errors == 1 and boundary == {0: 1}


def test_gated_run_too_short_fails():
    t, div, ref, bits = gated_bench()
    with pytest.raises(countread.CountReadError):
        countread.gated_windows(t, div, ref, bits, 1.0, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_gated_summary_takes_the_latest_settle_and_least_margin(order):
    windows = [{"error": 0, "boundary": 0, "settle": 0.3, "before_read": 12.6},
               {"error": 1, "boundary": -1, "settle": 0.31, "before_read": 12.5}][::order]
    errors, boundary, settle, before = countread.gated_summary(windows)
    assert (errors, boundary, settle, before) == (1, {0: 1, -1: 1}, 0.31, 12.5)


# THE CAP SEARCH

EDGES = [66 - k for k in range(16)]
STEPPED = [70 - 2 * k + (k % 3 == 0) for k in range(16)]


@pytest.mark.parametrize("edges", [EDGES, STEPPED])
@pytest.mark.parametrize("target", [200, 204, 236, 237, 238, 239, 240, 241, 242, 243, 261, 262,
                                    263, 264, 270, 300])
def test_cap_search_matches_the_model(edges, target):
    case = model.Case("search", model.Tank(model.FLAT8, edges), target)
    _, outputs = model.run(case)
    cap, _, _, done, fail = outputs[-1]
    assert done == 1
    assert countread.cap_search(lambda code: model.W * edges[code], target) == (cap, bool(fail))


@pytest.mark.parametrize("low,high,kept", [(243, 240, 6), (242, 239, 5), (243, 239, 5)])
def test_cap_search_keeps_the_nearer_and_the_result_on_a_tie(low, high, kept):
    # Code 5 counts low (above the target, kept), code 6 high (below): target 241
    counts = {code: 300 - 10 * code for code in range(16)}
    counts.update({5: low, 6: high})
    assert countread.cap_search(counts.__getitem__, 241) == (kept, False)


def test_draws_land_on_the_clean_code():
    frequencies = [2.6e9 - 20e6 * k for k in range(16)]
    codes, failed, outside = countread.draws(frequencies, frequencies, np.array([]), 239,
                                             (2.365e9, 2.435e9), 1, number=200)
    # 239 lies halfway between code 10 (240) and code 11 (238): the result, 10, is kept
    assert codes[10] == 1.0 and failed == 0.0 and outside == 0.0


# INPUTS

def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    rows = ["time v(div)"] + [f"{k}e-12 0.0" for k in range(200)]
    rows[50] = "5e-11 0.0x"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(countread.CountReadError):
        countread.read_waves(path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(countread.CountReadError):
        countread.read_waves(tmp_path / "waves.txt", 2)


def test_missing_netlist_fails(tmp_path):
    corners, _ = countread.sizing_rules.read_limits()
    with pytest.raises(countread.CountReadError):
        countread.deck("gated", corners["tt"], tmp_path / "gated.spice", 1e-6)


def test_missing_cpu_time_fails(tmp_path):
    with pytest.raises(countread.CountReadError):
        countread.cpu_of(tmp_path)


def test_pull_without_its_column_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("# a record\ncorner,offset_mhz\ntt,0.13\n")
    with pytest.raises(countread.CountReadError):
        countread.read_pull(path)
    assert countread.read_pull()["tt"] == pytest.approx(benches.PULL)


def test_synthesis_maps_both_latches(tmp_path):
    netlists = countread.synthesize(tmp_path)
    gated = netlists["gated"].read_text()
    assert ".SUBCKT div_count ref_clk rst_n count_en div" in gated
    assert "sg13g2_dllrq_1" in gated and "sg13g2_dlhrq_1" in gated
    free = netlists["free"].read_text()
    assert ".SUBCKT free_count rst_n div" in free and "dlhrq" not in free


def test_record_names_its_generator():
    first = (ROOT / "data" / "count_read.txt").read_text().splitlines()[0]
    assert first.startswith("# generated by python -m dowlq.cal.countread (make count-read)")


@pytest.mark.parametrize("args", [["--windows", "0"], ["--windows", "101"], ["--windows", "3x"],
                                  ["--free-stop", "200"], ["--free-stop", "99n"],
                                  ["--free-stop", "2.1u"], ["--free-stop", "200q"]])
def test_out_of_range_arguments_are_refused(tmp_path, capsys, args):
    record = tmp_path / "record.txt"
    with pytest.raises(SystemExit) as exit_info:
        countread.main(args + ["--out", str(tmp_path / "runs"), "--record", str(record)])
    assert exit_info.value.code == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not record.exists() and not (tmp_path / "runs").exists()
