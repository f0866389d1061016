import json
import math
import re

import pytest

from dowlq import ngspice
from dowlq.qbpf import benches

SIZING = json.loads(benches.SIZING.read_text())


def test_committed_decks_are_a_rerun():
    for name, text in benches.decks(SIZING).items():
        assert (benches.ROOT / "benches" / f"{name}.sp").read_text() == text, name


def test_count_target_by_hand():
    # 2.4 GHz less tt's pull of 7.35 MHz, in 100 ns of tank periods: 2392.65 MHz x 100 ns = 239.27
    assert benches.target() == 239


@pytest.mark.xfail(strict=True, reason="listed miss: NOISE_OHMS is 802 Ohm, while the sizing's own "
                   "tt figures give 2/(2 pi bw_open c_side) = 494 Ohm across the tank, so the "
                   "benches' tank noise density is 2.1 dB low; found by reasoning and not changed, "
                   "since every calibration's decisions would move with it (dowlq:size-qbpf)")
def test_tank_noise_is_the_tanks_own_loss_at_tt():
    # Each side's loss g to AC ground makes 4kTg; the differential part of the two is 4kT(g/2)
    # between the outputs, so R = 2/g, and g = 2 pi bw_open c_side
    tt = SIZING["corners"]["tt"]
    loss_ohms = 2 / (2 * math.pi * tt["bw_open"]["value"] * tt["c_side"]["value"])
    assert benches.NOISE_OHMS == pytest.approx(loss_ohms, rel=0.1)


def test_pull_is_the_committed_records_at_tt():
    lines = [line.split(",") for line in (benches.ROOT / "data" / "tuning.csv").read_text()
             .splitlines() if not line.startswith("#")]
    header, rows = lines[0], {row[0]: dict(zip(lines[0], row)) for row in lines[1:]}
    assert "pull_mhz" in header
    assert benches.PULL == float(rows["tt"]["pull_mhz"]) * 1e6


def test_decks_start_with_their_title_and_name_the_generator():
    for name, text in benches.decks(SIZING).items():
        first = text.splitlines()[0]
        assert first.startswith(f"* {name}: ") and "python -m dowlq.qbpf.benches" in first


def test_input_common_mode_is_the_sizings():
    vcm = f"{SIZING['cgbias']['vcm']['value']:.4f}"
    for text in benches.decks(SIZING).values():
        drives = [line for line in text.splitlines() if line.startswith("VIN")]
        assert drives and any(f"dc {vcm}" in line for line in drives)


def test_noise_density_by_hand():
    # 4kT/R at 300 K and 802 Ohm is 2.065e-23 A^2/Hz; held for 1 ns, sigma^2 = 2.065e-14 A^2
    assert abs(benches.noise_sigma() ** 2 / 2.065e-14 - 1) < 1e-3
    for text in benches.decks(SIZING).values():
        lines = [line for line in text.splitlines() if line.startswith(("VNI", "VNQ"))]
        assert len(lines) == 2 and all("trrandom(2 1e-09 0 1.4373e-07 0)" in line for line in lines)
        assert ("BTN outp outn i=noise*(v(ni)*cos(1.507964e+10*time)"
                "+v(nq)*sin(1.507964e+10*time))") in text
        assert ".param noise=1" in text


def noise_run(tmp_path, seed):
    folder = tmp_path / f"seed_{seed}"
    folder.mkdir(exist_ok=True)
    deck = (f"* tank noise alone into 1 Ohm\n.option seed={seed}\n.param noise=1\n"
            f"{benches.tank_noise()}\n"
            "ROUT outp outn 1\nRG outn 0 1\n.control\n"
            "tran 14p 400n 0 14p\nlet i = v(outp,outn)\nmeas tran irms rms i from=0 to=400n\n"
            "let points = length(time)\necho \"points = $&points\"\n"
            "meas tran at_a find i at=37.3n\nmeas tran at_b find i at=111.1n\n"
            "meas tran at_c find i at=222.2n\n.endc\n.end\n")
    log, _, _ = ngspice.run(folder, "noise.sp", deck, f"noise seed {seed}", 300)
    found = dict(re.findall(r"^(irms|points|at_a|at_b|at_c)\s*=\s*(\S+)", log, re.M))
    assert len(found) == 5, log[-2000:]
    return {k: float(v) for k, v in found.items()}


def test_noise_level_seed_and_breakpoints(tmp_path):
    sigma = benches.noise_sigma()
    first, again, other = noise_run(tmp_path, 1), noise_run(tmp_path, 1), noise_run(tmp_path, 2)
    # 800 holds of two Gaussians: the rms within 10% of sigma
    for run in (first, other):
        assert abs(run["irms"] / sigma - 1) < 0.1
    assert again == first
    assert max(abs(other[k] - first[k]) for k in ("at_a", "at_b", "at_c")) > 0.3 * sigma
    # One breakpoint a hold: at most 8% more points than the maximum step alone gives
    assert first["points"] < 400e-9 / 14e-12 * 1.08


def test_two_tones_run_without_the_tank_noise():
    # The calibration keeps the noise; the two-tone transient after it does not
    text = benches.decks(SIZING)["filter"]
    control = text[text.index(".control"):]
    first_tran = control.index("tran 14p 2.04u")
    noise_off = control.index("alterparam noise=0")
    tone_tran = control.index("tran 14p 150n")
    assert first_tran < noise_off < tone_tran
    assert "alterparam noise=0" not in benches.decks(SIZING)["caltone"]


def input_levels(tmp_path, drives, label):
    """The inputs' levels (V) on sp and sn in an operating point and at the start of a transient,
    with tone at zero and the inputs open behind 50 Ohm into 1 pF."""
    folder = tmp_path / label
    folder.mkdir()
    deck = (f"* {label}\n.param tone=0\n{drives}\nRSP sp inp 50\nRSN sn inn 50\n"
            "CP inp 0 1p\nCN inn 0 1p\n.control\nop\nlet op_p = v(sp)\nlet op_n = v(sn)\n"
            "echo \"op = $&op_p $&op_n\"\ntran 10p 100p\nmeas tran tr_p find v(inp) at=50p\n"
            "meas tran tr_n find v(inn) at=50p\necho \"tran = $&tr_p $&tr_n\"\n.endc\n.end\n")
    log, _, _ = ngspice.run(folder, "in.sp", deck, label, 60)
    found = {k: [float(p), float(n)]
             for k, p, n in re.findall(r"^(op|tran) = (\S+) (\S+)", log, re.M)}
    assert set(found) == {"op", "tran"}, log[-2000:]
    return found


def test_inputs_sit_at_the_common_mode_in_a_transient(tmp_path):
    # A transient's operating point takes a sin's offset, not the source's dc value: the filter
    # deck's second tone once had offset 0, so after calibration its inputs sat at 0 V.
    vcm = SIZING["cgbias"]["vcm"]["value"]
    for label, second in (("two", benches.TONES[1]), ("one", None)):
        levels = input_levels(tmp_path, benches.sources(f"{vcm:.4f}", benches.TONES[0], second,
                                                        ac=True), label)
        for value in levels["op"] + levels["tran"]:
            assert abs(value - vcm) < 1e-4, (label, levels)
    old = benches.sources(f"{vcm:.4f}", *benches.TONES, ac=True)
    old = old.replace(f"sin({vcm:.4f} ", "sin(0 ")
    levels = input_levels(tmp_path, old, "offset_zero")
    assert abs(levels["op"][0] - vcm) < 1e-4 and abs(levels["tran"][0]) < 1e-4


def test_a_record_command_ends_with_its_path_its_misses_and_exit_1_on_a_miss(capsys):
    assert benches.report("data/x.txt", []) == 0
    assert capsys.readouterr().out == "written: data/x.txt\n"
    assert benches.report("data/x.txt", ["tt: a", "slow_hot: b"]) == 1
    assert capsys.readouterr().out == "written: data/x.txt\nmiss: tt: a\nmiss: slow_hot: b\n"
