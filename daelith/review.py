"""Design review table reader."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from docutils import nodes
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

COLUMNS = ("id", "failing case", "severity", "fix or reason for none", "test or run", "state")
SEVERITIES = ("high", "medium", "low")
STATES = ("answered", "partly", "open")
PATH_RE = re.compile(r"(?<![\w/.-])((?:[\w.-]+/)+[\w.*-]+\.\w+)(?:::(\w+))?")
MAKE_RE = re.compile(r"\bmake ([\w-]+)")


class ReviewError(Exception):
    """The table can't be read: a missing file, broken reStructuredText or no table."""


@dataclass(frozen=True)
class Finding:
    """One row of the table, its fields in the order of COLUMNS."""

    id: str
    failing_case: str
    severity: str
    fix: str
    covered_by: str
    state: str


def read(path: Path) -> list[Finding]:
    """The rows of the one list-table in `path`; a broken table is an error."""
    if not path.is_file():
        raise ReviewError(f"{path}: no such file")
    settings = {"report_level": 5, "halt_level": 2, "warning_stream": False,
                "file_insertion_enabled": False, "raw_enabled": False}
    try:
        tree = publish_doctree(path.read_text(), source_path=str(path),
                               settings_overrides=settings)
    except SystemMessage as error:
        first = str(error).strip().splitlines()[0]
        raise ReviewError(f"{path}: not well-formed reStructuredText: {first}") from None
    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        raise ReviewError(f"{path}: {len(tables)} tables; the review is one list-table")
    rows = [[entry.astext().strip() for entry in row.findall(nodes.entry)]
            for row in tables[0].findall(nodes.row)]
    if not rows or tuple(r.lower() for r in rows[0]) != COLUMNS:
        raise ReviewError(f"{path}: the header must be {', '.join(COLUMNS)}; "
                          f"it is {', '.join(rows[0]) if rows else 'missing'}")
    return [Finding(*(" ".join(field.split()) for field in row)) for row in rows[1:]]


def references(text: str) -> tuple[list[tuple[str, str | None]], list[str]]:
    """The committed files (with a test name after ::) and make targets a field names."""
    files = [(path, test) for path, test in PATH_RE.findall(text) if not path.startswith("build/")]
    return [(p, t or None) for p, t in files], MAKE_RE.findall(text)


def _missing(root: Path, text: str) -> list[str]:
    """What the field names that the project does not hold."""
    files, targets = references(text)
    if not files and not targets:
        return ["names no test file and no make target"]
    wrong = []
    for path, test in files:
        if not (root / path).is_file():
            wrong.append(f"names {path}, which does not exist")
        elif test and not re.search(rf"^\s*def {test}\b", (root / path).read_text(), re.M):
            wrong.append(f"names {path}::{test}, which {path} does not define")
    makefile = (root / "Makefile").read_text() if (root / "Makefile").is_file() else ""
    for target in targets:
        if not re.search(rf"^{re.escape(target)}\s*:", makefile, re.M):
            wrong.append(f"names make {target}, which the Makefile does not define")
    return wrong


def problems(path: Path, findings: list[str], root: Path) -> list[str]:
    """Every fault of the table at `path` against the findings it must answer."""
    rows = read(path)
    out = []
    seen: dict[str, int] = {}
    for row in rows:
        seen[row.id] = seen.get(row.id, 0) + 1
        for column, value in zip(COLUMNS, (row.id, row.failing_case, row.severity, row.fix,
                                           row.covered_by, row.state)):
            if not value:
                out.append(f"{row.id or '(no id)'}: {column} is empty")
        if row.severity and row.severity not in SEVERITIES:
            out.append(f"{row.id}: severity {row.severity!r} is not one of {SEVERITIES}")
        if row.state and row.state not in STATES:
            out.append(f"{row.id}: state {row.state!r} is not one of {STATES}")
        if row.state == "answered":
            out += [f"{row.id}: answered, but its test or run {m}"
                    for m in _missing(root, row.covered_by)]
        if row.id and row.id not in findings:
            out.append(f"{row.id}: not a finding of the review")
    out += [f"{f}: no row" for f in findings if f not in seen]
    out += [f"{f}: {n} rows" for f, n in seen.items() if n > 1]
    return out
