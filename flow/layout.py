#!/usr/bin/env python3
"""Draw a cell with Magic (flow/layout.tcl: template + cells/CELL/CELL.tcl) and
write build/gds/CELL.gds and build/mag/CELL.mag.

usage: layout.py CELL... [--edit TCL --out DIR]
  --edit TCL  source TCL after the cell script (damaged copies in tests/cases/);
  --out DIR   write DIR/CELL.gds instead of build/gds (used with --edit so a
              damaged copy never lands where a real view is expected).
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import celldef  # noqa: E402
import common  # noqa: E402


def magic_cmd(k, script):
    rc = k / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    return [common.tool("magic"), "-dnull", "-noconsole", "-rcfile", rc, script]


def postprocess(gds, post, cell):
    """Add the implant boxes the cell script recorded (cs_implant: layers
    Magic only generates, e.g. a pSD band matched to the kit's) to the GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise common.FlowError(f"Magic wrote no cell '{cell}' into {gds}")
    for line in Path(post).read_text().splitlines():
        if line.strip():
            layer, dt, x0, y0, x1, y1 = (int(v) for v in line.split())
            top.shapes(ly.layer(layer, dt)).insert(db.Box(x0, y0, x1, y1))
    ly.write(str(gds))


def magic_errors(text):
    """Error lines of a Magic log before its GDS output (file paths, which may
    contain the word, are not read)."""
    head = text.split("Generating output")[0]
    words = lambda ln: " ".join(w for w in ln.split() if "/" not in w)  # noqa: E731
    return [ln.strip() for ln in head.splitlines() if re.search(r"\berror\b", words(ln), re.I)]


def run_magic(k, script, finals, step, env):
    """Magic on a flow Tcl script, in a kept folder beside finals[0], after the
    outputs `finals` are removed (once the tool is known to be there).  Returns
    (work folder, log); a non-zero exit or an error line in the log is a
    FlowError naming the log."""
    cmd = magic_cmd(k, script)
    common.retire(*finals)
    first = Path(finals[0])
    work = common.fresh_dir(first.parent / f".{step}_{first.stem}")
    log = work / "magic.log"
    rc = common.run(cmd, cwd=work, env=dict(env, COSHIFT_OUT=str(work)), log=log, check=False).returncode
    bad = magic_errors(log.read_text(errors="replace"))
    if rc or bad:
        why = bad[0] if bad else f"exit {rc}"
        raise common.FlowError(f"Magic failed on {step} of {first.stem}: {why} (log: {log})")
    return work, log


def build(cell, edit=None, out=None):
    k = common.kit()
    common.check_cell(cell)
    out_gds = Path(out) / f"{cell}.gds" if out else common.BUILD / "gds" / f"{cell}.gds"
    out_mag = None if out else common.BUILD / "mag" / f"{cell}.mag"
    cdef = celldef.load(cell)
    env = {"COSHIFT_ROOT": str(common.ROOT), "COSHIFT_CELL": cell,
           "COSHIFT_PORTS": " ".join(f"{p.name}:{p.direction}:{p.supply or ''}" for p in cdef.pins),
           "COSHIFT_EDIT": str(Path(edit).resolve()) if edit else ""}
    work, log = run_magic(k, common.ROOT / "flow" / "layout.tcl",
                          [out_gds] + ([out_mag] if out_mag else []), "layout", env)
    gds = work / f"{cell}.gds"
    if not gds.is_file():
        raise common.FlowError(f"Magic wrote no GDS for {cell} (log: {log})")
    postprocess(gds, work / f"{cell}.post", cell)
    common.publish(gds, out_gds)
    if out_mag:
        common.publish(work / f"{cell}.mag", out_mag)
    return out_gds


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--edit")
    ap.add_argument("--out")
    a = ap.parse_args()
    if a.edit and not a.out:
        raise common.FlowError("--edit needs --out (a damaged copy must not replace build/gds)")
    for c in a.cells:
        common.check_cell(c)
    for c in a.cells:
        print(build(c, a.edit, a.out))


if __name__ == "__main__":
    common.main_guard(main)
