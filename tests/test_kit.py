"""The kit's facts as dowlq reads them, against the kit's own files."""
import json
import math
import re
import shutil
import subprocess

import pytest

from dowlq import kit


def test_itf_values():
    s = kit.read_itf()
    tm2, tm1 = s.conductors["TopMetal2"], s.conductors["TopMetal1"]
    # The ITF's lines: TopMetal2 THICKNESS=3.0 RPSQ=0.011, TopMetal1 THICKNESS=2.0 RPSQ=0.018.
    assert math.isclose(tm2.thickness, 3.0e-6)
    assert math.isclose(tm1.thickness, 2.0e-6)
    assert math.isclose(tm2.rsheet, 0.011)
    assert math.isclose(tm1.rsheet, 0.018)
    # Height by hand: the dielectrics below TopMetal2 are oxTopMetal1 4.8, ox5 1.34, ox4 1.03,
    # ox3 1.03, ox2 1.03, ox1 0.92, dummyOx 0.64, nitride 0.04, fox 0.4 and Trench 0.4 um: 11.63 um.
    assert math.isclose(tm2.height, 11.63e-6, rel_tol=1e-9)
    assert math.isclose(tm1.height, 11.63e-6 - 4.8e-6, rel_tol=1e-9)
    assert math.isclose(s.vias["TopVia2"].r, 1.1)


def test_rules_named_as_the_layout_rules():
    r = kit.read_rules()
    assert math.isclose(r["TM2.a"], 2.0e-6) and math.isclose(r["TM2.b"], 2.0e-6)
    assert math.isclose(r["TV2.a"], 0.9e-6)
    assert math.isclose(r["TM2.c"], 0.25)  # a density stays a fraction


def _one_line_error(path, fn):
    with pytest.raises(kit.KitError) as e:
        fn(path)
    msg = str(e.value)
    assert "\n" not in msg and str(path) in msg
    return msg


def test_missing_itf_fails(tmp_path):
    _one_line_error(tmp_path / "none.itf", kit.read_itf)


def test_garbled_itf_fails(tmp_path):
    good = kit.itf_path().read_text()
    bad = tmp_path / "bad.itf"
    bad.write_text(good.replace("THICKNESS=3.0", "THICKNESS=three", 1))
    assert ":" in _one_line_error(bad, kit.read_itf)
    bad.write_text(good.replace("CONDUCTOR TopMetal2", "CONDUCTOR TopMetal2 {", 1))
    _one_line_error(bad, kit.read_itf)
    bad.write_text(re.sub(r"CONDUCTOR TopMetal2 .*\n", "", good))
    assert "TopMetal2" in _one_line_error(bad, kit.read_itf)


def test_missing_or_garbled_rules_fail(tmp_path):
    _one_line_error(tmp_path / "none.json", kit.read_rules)
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    _one_line_error(bad, kit.read_rules)
    bad.write_text('{"drc_rules": {"TM2_a": 2.0}}')
    _one_line_error(bad, kit.read_rules)


def kit_pdf_text(name):
    """One of the kit's PDFs in libs.doc/doc as text, its whitespace runs made single spaces."""
    exe = shutil.which("pdftotext")
    assert exe, f"pdftotext (poppler-utils) is needed to read {name}"
    pdf = kit.pdk_root() / "libs.doc" / "doc" / name
    text = subprocess.run([exe, "-layout", str(pdf), "-"], capture_output=True, text=True,
                          check=True).stdout
    return " ".join(text.split())


def test_constants_against_the_process_specification():
    """The temperature coefficients and the TopMetal2 spread that kit.py quotes, read from the
    process specification PDF (section 2.13)."""
    flat = kit_pdf_text("SG13G2_os_process_spec.pdf")
    assert re.search(r"TC1RSTM2 ppm/K 3800", flat)
    assert re.search(r"TC1RSTM1 ppm/K 3700", flat)
    assert re.search(r"RSTM2 m\S* 7\.5 11 14\.5", flat)
    assert kit.TC1["TopMetal2"] == 3800e-6 and kit.TC1["TopMetal1"] == 3700e-6
    assert kit.RSTM2_RANGE == (7.5e-3, 11e-3, 14.5e-3)


# TRANSISTOR SIZES

@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mos_sizes(device):
    # The PCell parameters: nmos_minL 0.13u, nmos_maxL 10u, nmos_minW 0.15u, nmos_maxW 10u, the same
    # for pmos
    s = kit.read_mos_sizes(device)
    assert math.isclose(s.l_min, 0.13e-6) and math.isclose(s.l_max, 10e-6)
    assert math.isclose(s.w_min, 0.15e-6) and math.isclose(s.w_max, 10e-6)


def test_least_sizes_against_the_layout_rules():
    """The least L and W against the layout rules PDF: Gat.a1 and Gat.a2 (section 5.8, GatPoly
    width for the channel length of the 1.2 V NFET and PFET) and Act.a (section 5.5)."""
    flat = kit_pdf_text("SG13G2_os_layout_rules.pdf")
    gate = {m[0]: float(m[1]) for m in re.findall(
        r"(Gat\.a[12]) Min\. GatPoly width for channel length of 1\.2 V [NP]FET (\S+)", flat)}
    active = re.search(r"Act\.a Min\. Activ width (\S+)", flat)
    assert set(gate) == {"Gat.a1", "Gat.a2"} and active
    for device, rule in (("sg13_lv_nmos", "Gat.a1"), ("sg13_lv_pmos", "Gat.a2")):
        s = kit.read_mos_sizes(device)
        assert math.isclose(s.l_min, gate[rule] * 1e-6)
        assert math.isclose(s.w_min, float(active.group(1)) * 1e-6)


def test_missing_or_garbled_pcell_parameters_fail(tmp_path):
    def read(path):
        return kit.read_mos_sizes("sg13_lv_nmos", path)
    _one_line_error(tmp_path / "none.json", read)
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    _one_line_error(bad, read)
    good = {"nmos_minL": "0.13u", "nmos_maxL": "10u", "nmos_minW": "0.15u", "nmos_maxW": "10u"}
    for key, value, says in (("nmos_maxW", None, "no nmos_maxW"),
                             ("nmos_minL", "0.13x", "nmos_minL is not a length"),
                             ("nmos_minL", "20u", "not a range"),
                             ("nmos_maxW", "0.1u", "not a range")):
        params = dict(good)
        if value is None:
            del params[key]
        else:
            params[key] = value
        bad.write_text(json.dumps({"techParams": params}))
        assert says in _one_line_error(bad, read)
    bad.write_text(json.dumps({"techParams": good}))
    assert kit.read_mos_sizes("sg13_lv_nmos", bad).l_min == 0.13e-6
    with pytest.raises(kit.KitError, match="nokit_lv_nmos"):
        kit.read_mos_sizes("nokit_lv_nmos", bad)
