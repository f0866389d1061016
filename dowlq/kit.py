"""The kit's facts, read where the kit keeps them.

Metal stack (thickness, height over the substrate, sheet resistance): the kit's ITF file.
Layout rules (TM2.a, TM2.b, TV2.a ...): the JSON of values that the kit's KLayout DRC deck reads.
Transistor sizes (least and greatest L and W): the technology parameters of the kit's PCells.
Temperature coefficients and the TopMetal2 spread are printed only in the process specification
(section 2.13, a PDF); they stand here as constants with that citation, and a test reads the PDF.
"""
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from dowlq import units

EPS0 = 8.8541878128e-12  # F/m
MU0 = 4e-7 * 3.141592653589793  # H/m

# Process specification, section 2.13: TC1RSTM2, TC1RSTM1 (ppm/K, about T0 = 300 K, taken as 27 C,
# the nominal temperature of the kit's models) and RSTM2 min/typ/max (mOhm/sq).
TC1 = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6, "Metal1": 3400e-6}
RSTM2_RANGE = (7.5e-3, 11e-3, 14.5e-3)
TNOM = 27.0
SUBSTRATE_OHM_CM = 50.0  # process specification, section 2.13, RSBLK typical
SILICON_ER = 11.9


# The layout rules' layer table (section 3): (layer, datatype). Purpose 25 is the text that LVS
# and Magic read, 2 the IND pin.
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25), "pSD": (14, 0),
    "IND": (27, 0), "IND.pin": (27, 2), "IND.text": (27, 25), "TEXT": (63, 0),
    "TopMetal1": (126, 0), "TopMetal1.text": (126, 25), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "TopMetal2.text": (134, 25),
}


class KitError(Exception):
    """A kit file is missing or can't be read; the message is one line naming file and line."""


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float  # m
    height: float     # m, bottom of the conductor over the substrate
    rsheet: float     # Ohm/sq, typical
    wmin: float       # m
    smin: float       # m


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area: float  # m2 of one cut
    r: float     # Ohm per cut


@dataclass(frozen=True)
class Stack:
    conductors: dict
    dielectrics: list  # (name, thickness m, er), top to bottom as in the ITF
    vias: dict
    path: str

    def er_between(self, lower, upper):
        """Thickness-weighted mean permittivity of the dielectric from lower's top to upper's bottom."""
        lo = self.conductors[lower].height + self.conductors[lower].thickness
        hi = self.conductors[upper].height
        return self._er_mean(lo, hi)

    def er_below(self, name):
        return self._er_mean(0.0, self.conductors[name].height)

    def _er_mean(self, lo, hi):
        # A series stack of slabs: the plate capacitance uses d / sum(t_i / er_i).
        z, inv = 0.0, 0.0
        for _, t, er in reversed(self.dielectrics):
            a, b = max(z, lo), min(z + t, hi)
            if b > a:
                inv += (b - a) / er
            z += t
        if hi <= lo or inv == 0:
            raise KitError(f"{self.path}: no dielectric between {lo:.3g} m and {hi:.3g} m")
        return (hi - lo) / inv


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit is needed at $PDK_ROOT/ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def itf_path():
    return pdk_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


_ITF_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}\s*$")


def read_itf(path=None):
    """Read the ITF's stack. A dielectric is measured from the top of the one below; a conductor
    sits on the top of the dielectric listed just below it (the ITF's rule), so its height over
    the substrate is the sum of the dielectric thicknesses below it."""
    path = Path(path) if path else itf_path()
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise KitError(f"{path}: can't read the ITF file ({e.strerror})") from None
    layers, vias, seen = [], {}, set()
    for no, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("$") or s.startswith("TECHNOLOGY"):
            continue
        m = _ITF_LINE.match(s)
        if not m:
            raise KitError(f"{path}:{no}: unreadable ITF line: {s[:60]}")
        kind, name, body = m.groups()
        try:
            fields = dict(kv.split("=") for kv in body.split())
        except ValueError:
            raise KitError(f"{path}:{no}: unreadable ITF fields: {body.strip()[:60]}") from None
        try:
            if kind == "VIA":
                vias[name] = Via(name, fields["FROM"], fields["TO"], float(fields["AREA"]) * 1e-12,
                                 float(fields["RPV"]))
                continue
            t = float(fields["THICKNESS"]) * 1e-6
            if t <= 0:
                raise ValueError
            if kind == "DIELECTRIC":
                # The ITF lists oxTopMetal2 twice in a row; one layer is meant.
                if (name, t) in seen and layers and layers[-1][1] == name:
                    continue
                seen.add((name, t))
                layers.append(("D", name, t, float(fields["ER"])))
            else:
                layers.append(("C", name, t, float(fields["RPSQ"]),
                               float(fields["WMIN"]) * 1e-6, float(fields["SMIN"]) * 1e-6))
        except (KeyError, ValueError):
            raise KitError(f"{path}:{no}: {kind} {name} lacks a field or has a bad number") from None
    dielectrics = [(l[1], l[2], l[3]) for l in layers if l[0] == "D"]
    conductors = {}
    z = 0.0
    for l in reversed(layers):
        if l[0] == "D":
            z += l[2]
        else:
            conductors[l[1]] = Conductor(l[1], l[2], z, l[3], l[4], l[5])
    for need in ("TopMetal2", "TopMetal1", "Metal1"):
        if need not in conductors:
            raise KitError(f"{path}: no CONDUCTOR {need}")
    if "TopVia2" not in vias:
        raise KitError(f"{path}: no VIA TopVia2")
    return Stack(conductors, dielectrics, vias, str(path))


def rules_path():
    return (pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
            / "sg13g2_tech_default.json")


# Rules that are fractions of area, not lengths.
_DENSITIES = {"M1.j", "M1.k", "TM1.c", "TM1.d", "TM2.c", "TM2.d"}


def read_rules(path=None):
    """Layout rules as the layout rules name them ('TM2.a'), in metres (densities stay fractions)."""
    path = Path(path) if path else rules_path()
    try:
        data = json.loads(path.read_text())
        raw = data["drc_rules"]
    except OSError as e:
        raise KitError(f"{path}: can't read the rule values ({e.strerror})") from None
    except (ValueError, KeyError, TypeError) as e:
        raise KitError(f"{path}: not the kit's rule JSON ({type(e).__name__})") from None
    rules = {}
    for k, v in raw.items():
        if not isinstance(v, (int, float)):
            continue
        name = k.replace("_", ".", 1)
        rules[name] = float(v) if name in _DENSITIES else float(v) * 1e-6
    for need in ("TM2.a", "TM2.b", "TM1.a", "TM1.b", "TV2.a", "TV2.b", "TV2.c", "TV2.d",
                 "M1.a", "M1.b"):
        if need not in rules:
            raise KitError(f"{path}: no rule {need}")
    return rules


_stack = None
_rules = None


def stack():
    global _stack
    if _stack is None:
        _stack = read_itf()
    return _stack


def rules():
    global _rules
    if _rules is None:
        _rules = read_rules()
    return _rules


def pcell_params_path():
    return (pdk_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
            / "sg13g2_tech.json")


# The PCells' parameter prefix of each 1.2 V transistor
_PCELL_PREFIX = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass(frozen=True)
class MosSizes:
    l_min: float  # m
    l_max: float
    w_min: float  # m, one finger
    w_max: float


def read_mos_sizes(device, path=None):
    """The PCell's least and greatest L and W of a 1.2 V transistor (nmos_minL, nmos_maxW ...)."""
    path = Path(path) if path else pcell_params_path()
    prefix = _PCELL_PREFIX.get(device)
    if prefix is None:
        raise KitError(f"{path}: no PCell parameters for {device}")
    try:
        params = json.loads(path.read_text())["techParams"]
    except OSError as e:
        raise KitError(f"{path}: can't read the PCell parameters ({e.strerror})") from None
    except (ValueError, KeyError, TypeError) as e:
        raise KitError(f"{path}: not the kit's PCell parameters ({type(e).__name__})") from None
    values = []
    for name in ("minL", "maxL", "minW", "maxW"):
        key = f"{prefix}_{name}"
        try:
            values.append(units.parse(params[key]))
        except (KeyError, TypeError):
            raise KitError(f"{path}: no {key}") from None
        except ValueError:
            raise KitError(f"{path}: {key} is not a length: {params[key]!r}") from None
    sizes = MosSizes(*values)
    if not (0 < sizes.l_min < sizes.l_max and 0 < sizes.w_min < sizes.w_max):
        raise KitError(f"{path}: {prefix}_minL to maxL or minW to maxW is not a range")
    return sizes
