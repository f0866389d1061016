"""The doubled tail (tests/faults/tail_doubled.patch) against the calibration: the tuning bench at
tt on a patched copy of the cells, its threshold where the small-signal bandwidth reaches zero. The
fault halves the threshold in units, and with the DAC's base of three units that puts the lowest
code that oscillates under BACKOFF, where step 3 of the state machine fails (rtl/qbpf_cal.v), which
voids every row of the filter bench. The tuning bench's transients are not run, since their codes
are chosen round the sizing's threshold, which the fault moves."""
import concurrent.futures
import json
import math
import shutil
import subprocess
from pathlib import Path

from dowlq.qbpf import sizing as qbpf, tuning

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "tail_doubled.patch"


def threshold_at_tt(cells, work):
    corners, _ = qbpf.read_limits()
    sizing = json.loads((cells / "qbpf.json").read_text())
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        result = tuning.small_signal(corners["tt"], sizing, cells, pool, work, transients=False)
    return result["threshold_ac"]


def test_the_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_doubled_tail_fails_the_calibration(tmp_path):
    cells = tmp_path / "project" / "cells"
    shutil.copytree(ROOT / "cells", cells)
    p = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path / "project",
                       capture_output=True, text=True, timeout=30)
    assert p.returncode == 0, p.stdout + p.stderr
    work = tmp_path / "work"
    work.mkdir()
    threshold = threshold_at_tt(cells, work)
    print(f"doubled tail at tt: threshold {threshold:.2f} codes")
    assert threshold is not None and math.ceil(threshold) < qbpf.BACKOFF

