"""The slow_hot mismatch bench (make slow-hot-mismatch): its verdict on a sample just past each row,
its reading of a run folder, its refusals, and the committed record, which no test reruns."""
import numpy as np
import pytest

from dowlq.qbpf import mismatch

RECORD = mismatch.ROOT / "data" / "mismatch_slow_hot.txt"
ROWS = ((60.0, 160.0), (9.0, 15.0))


def sample(fail=0.0, bw=90e6, gain=12.0, threshold=13.0):
    return {"fail": fail, "cap": 5.0, "tail": 9.0, "done_us": 1.8, "centre": 2.39e9,
            "gain_db": gain, "bw": bw, "threshold": threshold}


@pytest.mark.parametrize("case,says", [
    (sample(), None),
    (sample(fail=1.0), "the calibration failed"),
    (sample(bw=None), "no -3 dB bandwidth"),
    (sample(bw=60.0e6), None),
    (sample(bw=59.9e6), "bandwidth 59.9 MHz outside 60 to 160"),
    (sample(bw=160.0e6), None),
    (sample(bw=160.1e6), "bandwidth 160.1 MHz outside"),
    (sample(gain=9.0), None),
    (sample(gain=8.99), "gain 8.99 dB outside 9 to 15"),
    (sample(gain=15.01), "gain 15.01 dB outside"),
])
def test_verdict_just_past_each_row(case, says):
    why = mismatch.verdict(case, *ROWS)
    assert why is None if says is None else says in why, why


@pytest.mark.parametrize("order", [(12.4, 14.9), (14.9, 12.4)])
def test_the_record_takes_the_least_and_greatest_threshold_in_either_order(tmp_path, order):
    corner = mismatch.sizing_rules.read_limits()[0]["slow_hot"]
    found = {None: sample(), 36001: sample(threshold=order[0]), 36002: sample(threshold=order[1]),
             36003: sample(threshold=None, fail=1.0)}
    misses = mismatch.record(tmp_path / "r.txt", corner, found, ROWS, 60.0, False)
    text = (tmp_path / "r.txt").read_text()
    assert "threshold at cap 8 over the samples: 12.40 to 14.90, none by code 15 in 1" in text
    assert "calibrations failed: 1; samples missing a row: 1" in text
    assert misses == ["36003: the calibration failed"]


def write_run(folder, log, widths=True):
    folder.mkdir()
    (folder / "ngspice.log").write_text(log)
    f = np.linspace(1.6e9, 3.2e9, 801)

    def tank(width):
        return 1 / np.sqrt(1 + ((f - 2.4e9) / (width / 2)) ** 2)
    lines = ["frequency hm"] + [f"{a:.6e} {b:.6e}" for a, b in zip(f, tank(90e6))]
    (folder / "calibrated.txt").write_text("\n".join(lines) + "\n")
    for n in range(16 if widths else 3):
        width = abs(13.4 - n) * 20e6 + 1e6
        lines = ["frequency hm"] + [f"{a:.6e} {b:.6e}" for a, b in zip(f, tank(width))]
        (folder / f"tail{n}.txt").write_text("\n".join(lines) + "\n")


LOG = "cal_fail = 0\ncap_code = 5\ntail_code = 9\ndone_us = 1.81254\n"


def test_a_run_folder_is_read(tmp_path):
    write_run(tmp_path / "run", LOG)
    found = mismatch.read(tmp_path / "run")
    assert (found["fail"], found["cap"], found["tail"]) == (0.0, 5.0, 9.0)
    assert found["bw"] == pytest.approx(90e6, rel=0.01)
    # a line through codes 10 to 12, (13.4 - n) 20 MHz + 1 MHz, reaches zero at 13.45
    assert found["threshold"] == pytest.approx(13.45, abs=0.01)


@pytest.mark.parametrize("log,widths,says", [
    (LOG.replace("tail_code = 9\n", ""), True, "no tail_code"),
    (LOG.replace("tail_code = 9", "tail_code = nan?"), True, "tail_code is"),
    (LOG, False, "tail3.txt"),
])
def test_a_garbled_or_missing_run_fails(tmp_path, log, widths, says):
    write_run(tmp_path / "run", log, widths)
    with pytest.raises(mismatch.MismatchError, match=says):
        mismatch.read(tmp_path / "run")


@pytest.mark.parametrize("argv", [["--corner", "nokit_hot"], ["--samples", "-1"],
                                  ["--samples", "201"]])
def test_input_out_of_range_is_refused_and_writes_nothing(tmp_path, capsys, argv):
    record = tmp_path / "record.txt"
    assert mismatch.main(argv + ["--record", str(record), "--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and not record.exists() and not (tmp_path / "out").exists()
