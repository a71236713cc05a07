"""The review table names every finding, and the tests it cites exist."""
import re

from conftest import ROOT

TABLE = ROOT / "doc" / "design_review.rst"
FINDINGS = ([f"O{k}" for k in range(1, 6)] + [f"L{k}" for k in range(1, 6)]
            + [f"B{k}" for k in range(1, 6)] + ["G1"] + [f"R2-{k}" for k in range(1, 4)]
            + [f"M{k}" for k in range(1, 6)] + [f"N{k}" for k in range(1, 9)]
            + [f"E{k}" for k in range(1, 5)] + [f"S{k}" for k in range(1, 8)]
            + [f"P{k}" for k in range(1, 6)] + [f"Q{k}" for k in range(1, 6)]
            + [f"F{k}" for k in range(1, 9)] + [f"W{k}" for k in range(1, 6)])
COLUMNS = ["id", "failing case", "severity", "fix, or the reason for none", "test or run"]


def rows() -> list[list[str]]:
    """Cells of every list-table row; a table's last cell runs on into the prose after it."""
    out = []
    for block in re.split(r"^   \* - ", TABLE.read_text(), flags=re.MULTILINE)[1:]:
        cells = re.split(r"^     - ", block, flags=re.MULTILINE)
        out.append([" ".join(cell.split()) for cell in cells])
    return out


def test_every_table_has_the_columns():
    headers = [row for row in rows() if row[0] == "id"]
    assert len(headers) == 10
    assert all(row[:4] == COLUMNS[:4] and row[4].startswith(COLUMNS[4]) for row in headers)


def test_every_finding_has_one_row_with_a_severity():
    findings = [row for row in rows() if row[0] != "id"]
    assert [row[0] for row in findings] == FINDINGS
    assert all(len(row) == 5 and row[2] in ("high", "medium", "low") for row in findings)


def test_cited_tests_exist():
    text = " ".join(TABLE.read_text().split())
    cited = re.findall(r"(tests/\w+\.py)::(\w+)", text)
    cited += re.findall(r"(tests/\w+\.py)::\w+`` and ``::(\w+)", text)
    assert len(cited) >= 5
    for path, name in cited:
        assert re.search(rf"^def {name}\(", (ROOT / path).read_text(), re.MULTILINE), (path, name)
    for path in re.findall(r"(tests/\w+\.py|doc/[\w/]+\.md)", text):
        assert (ROOT / path).is_file(), path
