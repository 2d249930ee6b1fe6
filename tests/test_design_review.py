"""Design review table tests"""

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

from fileadder import ROOT

REVIEW = ROOT / "doc" / "design_review.rst"
CASES = ROOT / "tests" / "cases"

# Findings of both reviews of the plan, then those found while building
FINDINGS = [f"R{number}" for number in range(1, 26)] + ["R32"] + ["P1", "P2", "P3", "P4", "P5", "P6", "P7", "P8", "P9", "P10", "P11", "P12", "P13", "P14"]
COLUMNS = ["Finding", "Failing case", "Severity", "Fix or reason for none", "Covered by"]
SEVERITIES = {"blocking", "major", "minor"}


def cells(row):
    return [entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]


def read_table(path):
    """Rows of the review table by finding; any docutils warning stops the parse."""
    print(f"parsing {path}")
    text = path.read_text()
    tree = docutils.core.publish_doctree(
        text, source_path=str(path),
        settings_overrides={"halt_level": 2, "report_level": 2})

    tables = list(tree.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise ValueError(f"{path}: {len(tables)} tables, expected one")
    heads = [cells(row) for row in tables[0].findall(docutils.nodes.thead)]
    if heads != [COLUMNS]:
        raise ValueError(f"{path}: header {heads}, expected {COLUMNS}")

    rows = {}
    for body in tables[0].findall(docutils.nodes.tbody):
        for row in body.findall(docutils.nodes.row):
            values = cells(row)
            if values[0] in rows:
                raise ValueError(f"{path}: {values[0]} has two rows")
            rows[values[0]] = dict(zip(COLUMNS, values))
    return rows


def missing_findings(rows):
    return [name for name in FINDINGS if name not in rows]


# Committed table
@pytest.fixture(scope="module")
def table():
    return read_table(REVIEW)


def test_review_has_every_finding(table):
    assert missing_findings(table) == []


def test_review_names_no_other_finding(table):
    assert sorted(set(table) - set(FINDINGS)) == []


@pytest.mark.parametrize("name", FINDINGS)
def test_row_is_filled(table, name):
    row = table[name]
    assert all(row[column] for column in COLUMNS), row
    assert row["Severity"] in SEVERITIES


# Inputs that must fail
def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "design_review.rst")


def test_garbled_table_fails():
    with pytest.raises(docutils.utils.SystemMessage):
        read_table(CASES / "design_review_garbled.rst")


def test_short_table_misses_findings():
    assert missing_findings(read_table(CASES / "design_review_short.rst")) == FINDINGS[3:]


def test_duplicate_row_fails(tmp_path):
    text = (CASES / "design_review_short.rst").read_text()
    path = tmp_path / "design_review.rst"
    path.write_text(text.replace("   * - R3", "   * - R2"))
    with pytest.raises(ValueError, match="R2 has two rows"):
        read_table(path)
