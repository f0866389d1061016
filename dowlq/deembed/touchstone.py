"""Touchstone 1.0 two-port files, read and written.

Option line `# <Hz|kHz|MHz|GHz> <S|Y|Z> <RI|MA|DB> R <z0>` (defaults GHz S MA R 50), `!` comments,
nine numbers a frequency in the order N11 N21 N12 N22, a record free to run over continuation lines
but starting on a line of its own. Y and Z are normalised to z0, as version 1.0 writes them.
Each number's resolution is kept as read, half a unit in its last printed digit. One-port files
and Touchstone 2.0 keywords are refused.
"""
import math
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from dowlq.deembed import twoport

UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
KINDS = ("S", "Y", "Z")
FORMATS = ("RI", "MA", "DB")
RECORD = 9
PORTS = re.compile(r"\.s(\d+)p", re.IGNORECASE)


class TouchstoneError(ValueError):
    """A file that can't be read as a two-port; one line naming the file and, where known, the line."""


@dataclass(frozen=True)
class Printed:
    values: np.ndarray      # (points, 8), the numbers after each frequency
    tokens: list            # the file's text of each, for the half units
    kind: str
    form: str

    # Worked out on first use, since reading alone does not need it
    @cached_property
    def half_unit(self):
        """(points, 8) half a unit in each number's last printed digit."""
        return np.array([[_half_unit(token) for token in record] for record in self.tokens])


@dataclass(frozen=True)
class TwoPort:
    f: np.ndarray       # Hz, rising
    s: np.ndarray       # (points, 2, 2) complex, referred to z0
    z0: float = 50.0
    printed: Printed | None = None  # None when not read from a file

    @property
    def y(self):
        return twoport.s_to_y(self.s, self.z0)

    @property
    def z(self):
        return twoport.inverse(self.y)

    def raised(self, column):
        """A copy with the printed numbers of one column (0 to 7) half a unit higher."""
        p = self.printed
        values = p.values.copy()
        values[:, column] += p.half_unit[:, column]
        return TwoPort(self.f, _s(values, p.kind, p.form, self.z0), self.z0,
                       Printed(values, p.tokens, p.kind, p.form))


def _options(tokens, where):
    unit, kind, form, z0 = "GHZ", "S", "MA", 50.0
    k = 0
    while k < len(tokens):
        word = tokens[k].upper()
        if word in UNITS:
            unit = word
        elif word in KINDS:
            kind = word
        elif word in FORMATS:
            form = word
        elif word == "R":
            try:
                z0 = float(tokens[k + 1])
            except (IndexError, ValueError):
                raise TouchstoneError(f"{where}: R needs a reference resistance") from None
            if not (math.isfinite(z0) and z0 > 0):
                raise TouchstoneError(f"{where}: reference resistance {tokens[k + 1]} must be positive")
            k += 1
        else:
            raise TouchstoneError(f"{where}: unknown option {tokens[k]!r} (Hz kHz MHz GHz, S Y Z, "
                                  f"RI MA DB, R z0)")
        k += 1
    return UNITS[unit], kind, form, z0


def _pairs(values, form):
    a, b = values[:, 0::2], values[:, 1::2]
    if form == "RI":
        return a + 1j * b
    mag = a if form == "MA" else 10 ** (a / 20)
    return mag * np.exp(1j * np.deg2rad(b))


def _s(values, kind, form, z0):
    """S from the eight printed numbers of each point."""
    pairs = _pairs(values, form)
    m = np.empty((len(values), 2, 2), dtype=complex)
    m[:, 0, 0], m[:, 1, 0], m[:, 0, 1], m[:, 1, 1] = pairs.T
    if kind == "Y":
        return twoport.y_to_s(m / z0, z0)
    if kind == "Z":
        return twoport.y_to_s(twoport.inverse(m * z0), z0)
    return m


def _numbers(tokens, where):
    try:
        # float() takes 1_000, Touchstone does not
        if any("_" in token for token in tokens):
            raise ValueError
        numbers = [float(token) for token in tokens]
    except ValueError:
        bad = next(token for token in tokens if "_" in token or not _is_number(token))
        raise TouchstoneError(f"{where}: {bad!r} is not a number") from None
    if not all(map(math.isfinite, numbers)):
        raise TouchstoneError(f"{where}: a number that is not finite")
    return numbers


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _half_unit(token):
    mantissa, _, exponent = token.lower().partition("e")
    return 0.5 * 10.0 ** (int(exponent or 0) - len(mantissa.partition(".")[2]))


def parse(text, label):
    """The TwoPort in text; label names the file in errors."""
    options, records, current, written, start, widths = None, [], [], [], 0, set()
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            raise TouchstoneError(f"{label}:{no}: Touchstone 2.0 is not read "
                                  f"({line.split()[0]})")
        if line.startswith("#"):
            if options is None:
                options = _options(line[1:].split(), f"{label}:{no}")
            continue
        tokens = line.split()
        numbers = _numbers(tokens, f"{label}:{no}")
        widths.add(len(numbers))
        if not current:
            start = no
        current += numbers
        written += tokens
        if len(current) > RECORD:
            raise TouchstoneError(f"{label}:{no}: {len(current)} numbers in the record from line "
                                  f"{start}; a two-port record holds {RECORD}")
        if len(current) == RECORD:
            records.append((start, current, written[1:]))
            current, written = [], []

    # A one-port file read as a two-port would join three lines into a record
    if widths == {3}:
        raise TouchstoneError(f"{label} is a one-port (3 numbers a line); only two-ports are read")
    if current:
        raise TouchstoneError(f"{label}:{start}: short record, {len(current)} of {RECORD} numbers")
    if not records:
        raise TouchstoneError(f"{label}: no data")
    scale, kind, form, z0 = options or _options([], label)
    data = np.array([numbers for _, numbers, _ in records])
    tokens = [written for _, _, written in records]
    f = data[:, 0] * scale
    for k in range(1, len(f)):
        if not f[k] > f[k - 1]:
            raise TouchstoneError(f"{label}:{records[k][0]}: frequency {data[k, 0]:g} does not rise "
                                  f"above {data[k - 1, 0]:g}")
    if f[0] < 0:
        raise TouchstoneError(f"{label}:{records[0][0]}: a negative frequency")
    values = data[:, 1:]
    return TwoPort(f=f, s=_s(values, kind, form, z0), z0=z0,
                   printed=Printed(values, tokens, kind, form))


def read(path):
    path = Path(path)
    ports = PORTS.fullmatch(path.suffix)
    if ports and int(ports.group(1)) != 2:
        count = int(ports.group(1))
        kind = "a one-port" if count == 1 else f"a {count}-port"
        raise TouchstoneError(f"{path} is {kind} ({path.suffix}); only two-ports are read")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise TouchstoneError(f"{path}: can't read it ({getattr(e, 'strerror', None) or e})") from None
    return parse(text, str(path))


def text(tp, header):
    """A Touchstone 1.0 file in Hz, S, RI at the two-port's z0; header lines become comments."""
    lines = [f"! {h}" for h in header] + [f"# Hz S RI R {tp.z0:g}"]
    for f, s in zip(tp.f, tp.s):
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{f:.15e} " + " ".join(f"{v.real:.15e} {v.imag:.15e}" for v in values))
    return "\n".join(lines) + "\n"


def same_frequencies(*named):
    """Refuse two-ports on different frequency lists; named is (label, TwoPort) pairs."""
    (first, ref), rest = named[0], named[1:]
    for label, tp in rest:
        if len(tp.f) != len(ref.f) or not np.allclose(tp.f, ref.f, rtol=1e-9, atol=0):
            raise TouchstoneError(f"{label}: its {len(tp.f)} frequencies from {tp.f[0]:g} to "
                                  f"{tp.f[-1]:g} Hz are not those of {first} ({len(ref.f)} from "
                                  f"{ref.f[0]:g} to {ref.f[-1]:g} Hz)")
        if tp.z0 != ref.z0:
            raise TouchstoneError(f"{label}: reference resistance {tp.z0:g} Ohm, {first} has "
                                  f"{ref.z0:g} Ohm")
