"""Damaged copies of a report's markdown tables (reports/CELL.md, reports/README.md) for
the held-input and energy-tail gates (tests/gates/hold.py, tests/gates/tail.py): scripted
edits of the committed text, so they follow every rebuilt report.  Each copy differs from
the text only by its damage.  A table is named by the start of its header's first cell
(exactly one table may match), a cell by (row label, column header).

  table_removed     the table taken out (header, rule and rows)
  garbled           one cell: its value without its unit, `nan` with its unit, `-`
  row_deleted       one data row taken out
  header_backwards  the header's first cell, or one column's header, written backwards
  with_cells        cells replaced by given texts (the gates' least-for-greatest and
                    reordered copies)
Tables are written by flow/report.py table(): `| a | b |` rows, a `| --- |` rule."""
import re

NUMBER_UNIT = re.compile(r"([-+0-9.eE]+)( ?[afpnum]?(?:s|J|V|A))?")


def _cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _line(cells):
    return "| " + " | ".join(cells) + " |"


def _locate(text, first):
    """(lines, header index, [data row indices]) of the one table whose header's
    first cell starts with `first`."""
    lines = text.split("\n")
    heads = [i for i, ln in enumerate(lines) if ln.startswith("|") and (i == 0 or not lines[i - 1].startswith("|"))
             and _cells(ln)[0].startswith(first)]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} tables whose header starts '{first}', not one")
    h = heads[0]
    end = h + 1
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    if end < h + 2 or not all(re.fullmatch(r"-+", c) for c in _cells(lines[h + 1])):
        raise ValueError(f"table '{first}' has no rule under its header")
    return lines, h, list(range(h + 2, end))


def table(text, first):
    """(header cells, [row cells]) of the table, as the damage functions see it."""
    lines, h, data = _locate(text, first)
    return _cells(lines[h]), [_cells(lines[i]) for i in data]


def cell(text, first, label, column):
    head, rows = table(text, first)
    return next(r for r in rows if r[0] == label)[head.index(column)]


def with_cells(text, first, edits):
    """The text with the table's cells {(row label, column header): new text} replaced
    (row label None: the header row); every cell looked up in the undamaged table."""
    lines, h, data = _locate(text, first)
    head = _cells(lines[h])
    rows = {_cells(lines[i])[0]: i for i in data}
    new = {}
    for (label, column), value in edits.items():
        if column not in head or (label is not None and label not in rows):
            raise ValueError(f"table '{first}' has no cell ({label}, {column})")
        i = h if label is None else rows[label]
        cells = new.get(i) or _cells(lines[i])
        if _line(_cells(lines[i])) != lines[i]:
            raise ValueError(f"table '{first}' line {lines[i]!r} is not written as flow/report.py writes rows")
        cells[head.index(column)] = value
        new[i] = cells
    for i, cells in new.items():
        lines[i] = _line(cells)
    return "\n".join(lines)


def table_removed(text, first):
    lines, h, data = _locate(text, first)
    end = (data[-1] if data else h + 1) + 1
    # the blank line the table stood between goes with it
    if h > 0 and end < len(lines) and not lines[h - 1].strip() and not lines[end].strip():
        end += 1
    return "\n".join(lines[:h] + lines[end:])


def row_deleted(text, first, label):
    lines, h, data = _locate(text, first)
    i = next((i for i in data if _cells(lines[i])[0] == label), None)
    if i is None:
        raise ValueError(f"table '{first}' has no row '{label}'")
    return "\n".join(lines[:i] + lines[i + 1:])


def garbled(text, first, label, column):
    """[(what, copy)]: the cell's value without its unit (where it has one), `nan` with
    its unit, `-`."""
    was = cell(text, first, label, column)
    m = NUMBER_UNIT.search(was)
    if not m or was == "-":
        raise ValueError(f"table '{first}' cell ({label}, {column}) '{was}' holds no number")
    out = []
    if m.group(2):
        out.append(("a value without its unit", was[:m.start()] + m.group(1) + was[m.end():]))
    out += [("nan with its unit", was[:m.start()] + "nan" + (m.group(2) or "") + was[m.end():]), ("'-'", "-")]
    return [(f"{what} ({label}, {column}: '{new}')", with_cells(text, first, {(label, column): new}))
            for what, new in out]


def header_backwards(text, first, column=None):
    """The header's first cell (column None) or the column's header written backwards."""
    head, _ = table(text, first)
    name = head[0] if column is None else column
    return with_cells(text, first, {(None, name): name[::-1]})
