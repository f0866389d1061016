"""Engineering numbers in and out, with SI prefixes.

The command line uses SI prefixes, case-sensitive, so that `--bw 100M` is 100 MHz and
`--dmax 300u` is 300 um (design review, DR1). SPICE decks keep SPICE's own rule, where M is milli;
this module is for the command line only.
"""
import math
import re

PREFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "M": 1e6, "meg": 1e6, "G": 1e9, "T": 1e12,
}

# A number, then at most one prefix, then an optional unit of letters (Hz, H, m, Ohm ...).
# 'meg' comes first so that it is not read as 'm' and the unit 'eg'.
_NUMBER = re.compile(
    r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkMGT])?([A-Za-z]*)\s*$")
_UNITS = {"", "Hz", "H", "m", "F", "Ohm", "ohm", "s", "V", "A", "W"}


def parse(text):
    """Read '2.5n', '2.4G', '150u', '100M' or '4.5' as a float; ValueError names the text."""
    if not isinstance(text, str):
        raise ValueError(f"not a number: {text!r}")
    m = _NUMBER.match(text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    value, prefix, unit = m.groups()
    if unit not in _UNITS:
        raise ValueError(f"unknown prefix or unit in {text!r} (prefixes: f p n u m k M G T meg)")
    x = float(value) * (PREFIXES[prefix] if prefix else 1.0)
    if not math.isfinite(x):
        raise ValueError(f"not a finite number: {text!r}")
    return x


def format(x, unit="", digits=4):
    """Write x with the prefix that leaves one to three digits before the point: 2.5n, or with a
    unit 2.5 nH."""
    if x == 0 or not math.isfinite(x):
        return f"{x:g} {unit}" if unit else f"{x:g}"
    exp = int(math.floor(math.log10(abs(x)) / 3) * 3)
    exp = max(-15, min(12, exp))
    names = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}
    number = f"{x / 10 ** exp:.{digits}g}"
    return f"{number} {names[exp]}{unit}" if unit else number + names[exp]
