import re
from pathlib import Path

import docutils.core
import docutils.nodes
import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"
FINDINGS = ([f"DR{k}" for k in range(1, 12)] + [f"BR{k}" for k in range(1, 6)]
            + [f"S{k}" for k in range(1, 5)] + ["CR9"])
SEVERITIES = {"high", "medium", "none"}


def rows(text):
    # Warnings are errors here, so a table that renders badly fails.
    tree = docutils.core.publish_doctree(
        text, settings_overrides={"halt_level": 2, "report_level": 2, "warning_stream": False})
    tables = list(tree.findall(docutils.nodes.table))
    assert len(tables) == 1
    body = []
    for row in tables[0].findall(docutils.nodes.row):
        body.append([entry.astext() for entry in row.findall(docutils.nodes.entry)])
    assert body[0] == ["Failing case", "Severity", "Fix or reason for none", "Test or run"]
    return body[1:]


def pending_keys():
    keys = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def test_renders_with_every_finding_once():
    ids = [re.match(r"(\w+)\.", r[0]).group(1) for r in rows(TABLE.read_text())]
    assert ids == FINDINGS


def test_each_row_has_a_severity_and_names_what_covers_it():
    keys = pending_keys()
    for case, severity, fix, test in rows(TABLE.read_text()):
        assert severity in SEVERITIES and fix and test, case
        for name in re.findall(r"``([^`]+)``", test):
            if "/" in name or name.startswith("."):
                assert (ROOT / name.split("::")[0]).exists(), f"{case}: {name} is not in the tree"
            elif re.fullmatch(r"[\w*-]+:[\w*:-]+", name):
                assert name in keys, f"{case}: {name} is not a row of signoff/pending"


def test_a_missing_finding_fails():
    text = TABLE.read_text()
    start = text.index("   * - DR7.")
    cut = text[:start] + text[text.index("   * - DR8."):]
    with pytest.raises(AssertionError):
        assert [re.match(r"(\w+)\.", r[0]).group(1) for r in rows(cut)] == FINDINGS


def test_a_garbled_table_fails():
    text = TABLE.read_text().replace("   * - DR3.", "   *- DR3.", 1)
    with pytest.raises(Exception):
        rows(text)
