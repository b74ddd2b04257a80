#!/usr/bin/env python3
"""Extract build/gds/CELL.gds with Magic (flow/pex.tcl): parasitic capacitance,
no resistors, sg13_lv/hv device calls for ngspice with the kit models.
Writes build/pex/CELL.spice with subckt pins in the cell's port order
(inputs, outputs, VDD VDDH VSS; read from the port numbers in build/mag/CELL.mag),
its elements in one order (canonical()): Magic writes the same capacitors in
another order and under other names on every run.

usage: pex.py CELL... [--gds FILE --out DIR]
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import celldef  # noqa: E402
import common  # noqa: E402
from common import FlowError  # noqa: E402
from layout import run_magic  # noqa: E402


def port_order(cell):
    """Pin names ordered by their Magic port index in build/mag/CELL.mag."""
    mag = common.BUILD / "mag" / f"{cell}.mag"
    if not mag.is_file():
        raise common.FlowError(f"missing {mag} (run flow/layout.py {cell} first)")
    ports, name = {}, None
    for line in mag.read_text().splitlines():
        f = line.split()
        if f and f[0] in ("rlabel", "flabel", "label"):
            name = f[-1]
        elif f and f[0] == "port" and name:
            ports[int(f[1])] = name
            name = None
    if not ports:
        raise common.FlowError(f"no ports in {mag}")
    order = [ports[i] for i in sorted(ports)]
    want = celldef.load(cell).names()
    if order != want:
        raise common.FlowError(f"{mag}: ports {' '.join(order)} differ from the definition's "
                               f"{' '.join(want)} (cells/{cell}/{cell}.json)")
    return order


def canonical(text, where):
    """`text`, one extracted subcircuit, with its capacitors in an order and under
    names that depend only on what they connect: each one's two nodes in name
    order, sorted by nodes and value, named C0...  Magic writes the capacitors of
    one layout in another order, under other names, their nodes either way round,
    on every run (its node hash); the simulator's path follows element order, and
    a held current 10 s after its edge moved 1.5 % with it (issue 28).
    The devices keep Magic's order and names, which follow the layout and are the
    same on every run: that order decides which mismatch draw of a Monte-Carlo
    seed each device gets (sorted, seed 23 of lsup_fb_x1 is another cell: 0.4 pA
    held, not 42 nA).  Any other element, or a second subcircuit, is refused:
    no order would be decided for it."""
    head, devices, caps, tail = [], [], [], []
    part = head
    for line in text.splitlines():
        f = line.split()
        word = f[0].lower() if f else ""
        if part is head:
            head.append(line)
            if word == ".subckt":
                part = devices
        elif word == ".ends":
            part = tail
            tail.append(line)
        elif part is tail:
            if word and not word.startswith("*"):
                raise FlowError(f"{where}: '{line.strip()}' after the subcircuit's .ends")
            tail.append(line)
        elif not word or word.startswith("*"):
            continue                      # Magic writes none inside; a comment has no place to keep
        elif word.startswith("x") and len(f) >= 3:
            devices.append(line)
        elif word.startswith("c") and len(f) == 4:
            caps.append(sorted(f[1:3]) + [f[3]])
        else:
            raise FlowError(f"{where}: element '{line.strip()}' is neither a device call nor a capacitor")
    if part is not tail:
        raise FlowError(f"{where}: no subcircuit with its .ends")
    return "\n".join(head + devices
                     + [f"C{i} {' '.join(c)}" for i, c in enumerate(sorted(caps))] + tail) + "\n"


def extract(cell, gds=None, out=None):
    k = common.kit()
    common.check_cell(cell)
    gds = Path(gds) if gds else common.BUILD / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise common.FlowError(f"missing layout {gds} (run flow/layout.py {cell} first)")
    pins = port_order(cell)
    final = Path(out) / f"{cell}.spice" if out else common.BUILD / "pex" / f"{cell}.spice"
    env = {"COSHIFT_GDS": str(gds.resolve()), "COSHIFT_CELL": cell, "COSHIFT_PINS": " ".join(pins)}
    work, log = run_magic(k, common.ROOT / "flow" / "pex.tcl", [final], "pex", env)
    spice = work / f"{cell}.spice"
    text = spice.read_text() if spice.is_file() else ""
    m = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M)
    if not m or m.group(1).split() != pins:
        got = m.group(1) if m else "no subckt"
        raise common.FlowError(f"extraction of {cell}: pins '{got}', expected '{' '.join(pins)}' "
                               f"(log: {log})")
    if not re.search(r"^X\S* .* sg13_(lv|hv)_[np]mos ", text, re.M):
        raise common.FlowError(f"extraction of {cell}: no sg13 MOS devices (log: {log})")
    # the Liberty and reports are characterised from this netlist: without its
    # parasitics every delay comes out 12-26 % short (issue 23)
    if not re.search(r"^C\S* \S+ \S+ \S+", text, re.M | re.I):
        raise common.FlowError(f"extraction of {cell}: no parasitic capacitor in the netlist (log: {log})")
    spice.write_text(canonical(text, f"extraction of {cell} (log: {log})"))
    common.publish(spice, final)
    return final


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--gds")
    ap.add_argument("--out")
    a = ap.parse_args()
    for c in a.cells:
        common.check_cell(c)
    for c in a.cells:
        print(extract(c, a.gds, a.out))


if __name__ == "__main__":
    common.main_guard(main)
