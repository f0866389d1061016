import json
import math
import re
import shutil
import subprocess

from dowlq.qbpf import benches

SIZING = json.loads(benches.SIZING.read_text())


def test_committed_decks_are_a_rerun():
    for name, text in benches.decks(SIZING).items():
        assert (benches.ROOT / "benches" / f"{name}.sp").read_text() == text, name


def test_count_target_by_hand():
    # 2.4 GHz and the oscillation's 0.68 MHz under the small-signal peak, 100 ns of tank periods
    assert benches.target() == 240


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
    # 4kT/R at 300 K and 802 Ohm is 2.065e-23 A^2/Hz; each tone carries that over 2 MHz
    freqs, amplitude, phases = benches.noise_tones()
    assert len(freqs) == 500 and len(phases) == 500
    assert abs(amplitude ** 2 / 2 / benches.NOISE_SPACING / 2.065e-23 - 1) < 1e-3
    assert freqs[0] == 1.901e9 and abs(freqs[-1] - 2.899e9) < 1
    # Off the two-tone record's 10 MHz bins, so no tone sits on an intermodulation product
    assert all(round(f / 1e6) % 10 for f in freqs)


def test_every_tone_is_in_the_decks():
    freqs, amplitude, _ = benches.noise_tones()
    for text in benches.decks(SIZING).values():
        lines = [line for line in text.splitlines() if line.startswith(("INA", "INB"))]
        assert len(lines) == 2 * len(freqs)
        assert all(f"sin(0 {amplitude:.5e} " in line for line in lines)
        assert "trrandom(2 100p" not in text


def noise_run(tmp_path, seed):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    deck = tmp_path / f"noise_{seed}.sp"
    deck.write_text(f"* tank noise alone into 1 Ohm\n.option seed={seed}\n{benches.tank_noise()}\n"
                    "ROUT outp outn 1\nRG outn 0 1\n.control\nset num_threads=1\n"
                    "tran 14p 200n 0 14p\nlet i = v(outp,outn)\nmeas tran irms rms i from=0 to=200n\n"
                    "let points = length(time)\necho \"points = $&points\"\n"
                    "meas tran early find i at=37.3n\n.endc\n.end\n")
    p = subprocess.run([exe, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    found = dict(re.findall(r"^(irms|points|early)\s*=\s*(\S+)", p.stdout, re.M))
    assert p.returncode == 0 and len(found) == 3, p.stdout[-2000:] + p.stderr[-2000:]
    return {k: float(v) for k, v in found.items()}


def test_noise_level_seed_and_no_breakpoints(tmp_path):
    freqs, amplitude, _ = benches.noise_tones()
    expected = math.sqrt(len(freqs) * amplitude ** 2 / 2)
    first, again, other = noise_run(tmp_path, 1), noise_run(tmp_path, 1), noise_run(tmp_path, 2)
    for run in (first, other):
        assert abs(run["irms"] / expected - 1) < 0.15
    assert again == first
    assert abs(other["early"] - first["early"]) > 0.1 * expected
    # Only the maximum step sets the points: no source breaks the transient
    assert first["points"] < 200e-9 / 14e-12 * 1.01
