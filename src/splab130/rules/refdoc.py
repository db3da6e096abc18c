"""Read the SKY130 rule-criteria document (an HTML page copied into tests/fixtures/ by `make fixtures`).

Figures are looked up by their "Variable name" column; nothing from the document is retyped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from html.parser import HTMLParser
from pathlib import Path

from ..errors import InputError

REPO = Path(__file__).resolve().parents[3]
DEFAULT_DOC = REPO / "tests" / "fixtures" / "sky130-design-rule-criteria-and-assumptions.txt"


@dataclass(frozen=True)
class Figure:
    name: str        # the document's variable name, e.g. NPNWLU
    value: float
    units: str
    text: str        # the row's description as the document words it
    table: str       # the table caption


class _Tables(HTMLParser):
    """Collects (caption, rows of cell texts) for every <table>."""

    def __init__(self):
        super().__init__()
        self.tables: list[tuple[str, list[list[str]]]] = []
        self._caption, self._rows, self._row, self._cell = "", [], None, None
        self._in_caption = False
        self._in_headerlink = False      # the page's permalink mark after a caption: not its text

    def handle_starttag(self, tag, attrs):
        if tag == "a" and "headerlink" in (dict(attrs).get("class") or ""):
            self._in_headerlink = True
        elif tag == "table":
            self._caption, self._rows = "", []
        elif tag == "caption":
            self._in_caption = True
        elif tag == "tr":
            self._row = []
        elif tag in ("td", "th") and self._row is not None:
            self._cell = ""

    def handle_endtag(self, tag):
        if tag == "a":
            self._in_headerlink = False
        elif tag == "caption":
            self._in_caption = False
        elif tag in ("td", "th") and self._cell is not None:
            self._row.append(" ".join(self._cell.split()))
            self._cell = None
        elif tag == "tr" and self._row is not None:
            self._rows.append(self._row)
            self._row = None
        elif tag == "table":
            self.tables.append((re.sub(r"[^\w)]+$", "", self._caption.strip()), self._rows))

    def handle_data(self, data):
        if self._in_headerlink:
            return
        if self._in_caption:
            self._caption += data
        elif self._cell is not None:
            self._cell += data


NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


def read_figures(path: str | Path | None = None) -> dict[str, Figure]:
    p = Path(path) if path else DEFAULT_DOC
    try:
        text = p.read_text(errors="replace")
    except OSError as e:
        raise InputError(f"{p}: cannot read the rule-criteria document ({e.strerror or e}); run `make fixtures`") from None
    parser = _Tables()
    parser.feed(text)
    figures: dict[str, Figure] = {}
    for caption, rows in parser.tables:
        for row in rows:
            cells = [c for c in row if c]
            nums = [c for c in cells[1:] if NUMBER.match(c)]
            if len(cells) < 2 or not nums:
                continue
            name = cells[-1]
            if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
                continue
            units = next((c for c in cells[1:-1] if c in ("um", "nm", "V", "deg")), "um")
            figures.setdefault(name, Figure(name, float(nums[-1]), units, cells[0], caption))
    if not figures:
        raise InputError(f"{p}: no rule-criteria tables found (not the SKY130 Design Rule Criteria page?)")
    return figures
