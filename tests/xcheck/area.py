"""A cell's area, read by this path itself: the placement size of each MACRO of a
LEF (SIZE x BY y, microns; its own reader), and the bounding box of all drawn
layers of a GDS cell (what the reports call area; KLayout's reader)."""
import re
from pathlib import Path

from common import FlowError

MACRO_RE = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
SIZE_RE = re.compile(r"^\s*SIZE\s+([-+0-9.eE]+)\s+BY\s+([-+0-9.eE]+)\s*;", re.M)


def sizes(path):
    """{macro: (width, height)} in microns; FlowError (one line) for a missing file or
    a MACRO without exactly one SIZE."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing LEF {path}")
    text = re.sub(r"#[^\n]*", "", path.read_text(errors="replace"))
    out = {}
    for m in MACRO_RE.finditer(text):
        # SIZE of the macro itself, not of a PIN or OBS inside it (they have none)
        found = SIZE_RE.findall(m.group(2))
        if len(found) != 1:
            raise FlowError(f"{path}: MACRO {m.group(1)} has {len(found)} SIZE statements")
        out[m.group(1)] = (float(found[0][0]), float(found[0][1]))
    return out


def bbox_area(gds, cell):
    """um2 of the bounding box of all layers of `cell` in the GDS file."""
    width, height = bbox(gds, cell)
    return width * height


def bbox(gds, cell):
    """(width, height) in um of the bounding box of all layers of `cell` in the GDS file."""
    import klayout.db as kdb
    if not Path(gds).is_file():
        raise FlowError(f"missing layout {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise FlowError(f"no cell {cell} in {gds}")
    box = c.dbbox()
    return box.width(), box.height()
