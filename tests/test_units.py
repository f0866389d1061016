"""SI prefixes on the command line (design review, DR1): every number of the plan's section 1."""
import math

import pytest

from dowlq import units

# Every number that the command lines of the plan's section 1 hold, with its meaning.
SECTION_1 = [
    ("2.5n", 2.5e-9),    # --L 2.5n: 2.5 nH
    ("2.4G", 2.4e9),     # --f 2.4G, --at 2.4G, --f0 2.4G: 2.4 GHz
    ("150u", 150e-6),    # --dout 150u: 150 um
    ("9.5u", 9.5e-6),    # --w 9.5u
    ("1.5u", 1.5e-6),    # --s 1.5u
    ("4.5", 4.5),        # --turns 4.5
    ("100M", 100e6),     # --bw 100M: 100 MHz, not SPICE's 100 milli
    ("300u", 300e-6),    # --dmax 300u
    ("9", 9.0),          # --qmin 9
    ("12", 12.0),        # --gain 12
    ("0.13u", 0.13e-6),  # --l 0.13u,0.25u,0.5u,1u
    ("0.25u", 0.25e-6),
    ("0.5u", 0.5e-6),
    ("1u", 1e-6),
]


@pytest.mark.parametrize("text,value", SECTION_1)
def test_section_1_numbers(text, value):
    assert math.isclose(units.parse(text), value, rel_tol=1e-12)


def test_case_sensitive_milli_and_mega():
    assert math.isclose(units.parse("100m"), 0.1)
    assert math.isclose(units.parse("100M"), 1e8)
    assert math.isclose(units.parse("100meg"), 1e8)
    assert units.parse("100M") != units.parse("100m")


def test_units_after_prefix():
    assert math.isclose(units.parse("2.4GHz"), 2.4e9)
    assert math.isclose(units.parse("2.5nH"), 2.5e-9)
    assert math.isclose(units.parse("1e-6"), 1e-6)


@pytest.mark.parametrize("bad", ["", "G", "2.5x", "2.5nn", "1.2.3", "abc", "1e999", "--1", "2.5 n H"])
def test_garbled_numbers_fail(bad):
    with pytest.raises(ValueError):
        units.parse(bad)


def test_format_round_trip():
    for x in (2.5e-9, 2.4e9, 150e-6, 100e6, 4.5):
        assert math.isclose(units.parse(units.format(x, digits=12)), x, rel_tol=1e-9)


@pytest.mark.parametrize("x,unit,text", [(0.1, "Hz", "100 mHz"), (2.4e9, "Hz", "2.4 GHz"),
                                         (-2e-9, "H", "-2 nH"), (258, "m", "258 m"),
                                         (258e-6, "m", "258 um"), (0, "m", "0 m")])
def test_format_with_a_unit_joins_the_prefix_to_it(x, unit, text):
    assert units.format(x, unit) == text
