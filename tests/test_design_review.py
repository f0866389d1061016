import fnmatch
import re
from pathlib import Path

import docutils.core
import docutils.nodes
import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"
CASES = ROOT / "tests" / "cases" / "design_review"
FINDINGS = ([f"DR{k}" for k in range(1, 12)] + [f"BR{k}" for k in range(1, 6)]
            + [f"S{k}" for k in range(1, 5)] + [f"CR{k}" for k in range(1, 17)])
SEVERITIES = {"high", "medium", "none"}
KEY = re.compile(r"[\w*-]+:[\w*:/-]+")


def rows(text):
    # Warnings are errors here, so a table that renders badly fails.
    tree = docutils.core.publish_doctree(
        text, settings_overrides={"halt_level": 2, "report_level": 2, "warning_stream": False})
    tables = list(tree.findall(docutils.nodes.table))
    assert len(tables) == 1
    body = [list(row.findall(docutils.nodes.entry))
            for row in tables[0].findall(docutils.nodes.row)]
    assert [entry.astext() for entry in body[0]] == [
        "Failing case", "Severity", "Fix or reason for none", "Test or run"]
    return body[1:]


def texts(table):
    return [[entry.astext() for entry in row] for row in table]


def pending_keys(path=ROOT / "signoff" / "pending"):
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def misnamed(table, keys):
    """What the table's literals name that the tree or signoff/pending does not hold."""
    problems = []
    for row in table:
        case = row[0].astext().split(".")[0]
        for literal in (node for entry in row for node in entry.findall(docutils.nodes.literal)):
            name = literal.astext()

            # pending keys, with * matching rows
            if KEY.fullmatch(name):
                if name not in keys and not any(fnmatch.fnmatchcase(key, name) for key in keys):
                    problems.append(f"{case}: {name} is not a row of signoff/pending")
                continue

            # files, alone or in a command line; absolute paths are the host's
            for word in name.split():
                if "/" not in word or word.startswith(("/", "-")):
                    continue
                path, _, function = word.partition("::")
                if not (ROOT / path).exists():
                    problems.append(f"{case}: {path} is not in the tree")
                elif function and not re.search(rf"^def {re.escape(function)}\(",
                                                (ROOT / path).read_text(), re.M):
                    problems.append(f"{case}: {path} defines no {function}")
    return problems


def test_renders_with_every_finding_once():
    ids = [re.match(r"(\w+)\.", row[0]).group(1) for row in texts(rows(TABLE.read_text()))]
    assert ids == FINDINGS


def test_each_row_has_a_severity_and_a_fix_and_a_test():
    for case, severity, fix, test in texts(rows(TABLE.read_text())):
        assert severity in SEVERITIES and fix and test, case


def test_each_row_names_what_exists():
    assert misnamed(rows(TABLE.read_text()), pending_keys()) == []


def test_the_table_names_files_and_keys():
    names = [node.astext() for row in rows(TABLE.read_text()) for entry in row
             for node in entry.findall(docutils.nodes.literal)]
    assert any(KEY.fullmatch(name) for name in names)
    assert any("/" in name for name in names)


# CASES
# Small tables against their own pending rows: the first names only what exists, each of the
# others one thing that does not.
def case(name):
    return misnamed(rows((CASES / f"{name}.rst").read_text()), pending_keys(CASES / "pending"))


def test_a_table_naming_what_exists_passes():
    assert case("named") == []


@pytest.mark.parametrize("name, problem", [
    ("made_up_key", "X1: dowlq:no-such-row is not a row of signoff/pending"),
    ("made_up_wildcard", "X1: dowlq:no-such-* is not a row of signoff/pending"),
    ("missing_file", "X1: tests/test_no_such_file.py is not in the tree"),
    ("missing_file_in_command", "X1: signoff/no_such.toml is not in the tree"),
    ("missing_test", "X1: tests/test_design_review.py defines no test_no_such_test"),
])
def test_a_name_that_does_not_exist_fails(name, problem):
    assert case(name) == [problem]


def test_a_missing_finding_fails():
    text = TABLE.read_text()
    start = text.index("   * - DR7.")
    cut = text[:start] + text[text.index("   * - DR8."):]
    with pytest.raises(AssertionError):
        assert [re.match(r"(\w+)\.", row[0]).group(1) for row in texts(rows(cut))] == FINDINGS


def test_a_garbled_table_fails():
    text = TABLE.read_text().replace("   * - DR3.", "   *- DR3.", 1)
    with pytest.raises(Exception):
        rows(text)
