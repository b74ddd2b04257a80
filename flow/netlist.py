#!/usr/bin/env python3
"""netlist.py CELL...: xschem batch netlisting of cells/CELL/CELL.sch with the
kit's xschemrc into build/sch/CELL.spice (X-device calls, for ngspice) and
build/sch/CELL.cdl (M-lines with the kit's model names, the form of the kit's
sg13g2_stdcell.cdl, which the KLayout LVS deck's reader takes as --netlist)."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import celldef  # noqa: E402
from common import (BUILD, CELLS_DIR, FlowError, check_cell, kit, main_guard, publish,  # noqa: E402
                    fresh_dir, retire, run, tool)

SCH = BUILD / "sch"


def symbol_pins(cell):
    """Pin names of cells/CELL/CELL.sym in their drawn order (= subckt order),
    which must be the definition's pin order."""
    sym = CELLS_DIR / cell / f"{cell}.sym"
    if not sym.is_file():
        raise FlowError(f"missing symbol {sym}")
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", sym.read_text(), re.M)
    want = celldef.load(cell).names()
    if pins != want:
        raise FlowError(f"symbol {sym}: pins {' '.join(pins)} differ from the definition's "
                        f"{' '.join(want)} (cells/{cell}/{cell}.json)")
    return pins


def xschem_netlist(cell, work, lvs):
    """Run xschem once; returns the netlist text. lvs=True selects the symbols'
    lvs_format (M-lines) instead of format (X-lines)."""
    k = kit()
    sch = CELLS_DIR / cell / f"{cell}.sch"
    if not sch.is_file():
        raise FlowError(f"missing schematic {sch}")
    out = f"{cell}.{'cdl' if lvs else 'spice'}"
    tcl = "set top_is_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    log = work / f"xschem_{'cdl' if lvs else 'spice'}.log"
    # HOME in the private folder: xschem writes its user config there.
    run([tool("xschem"), "--rcfile", k / "libs.tech/xschem/xschemrc", "-n", "-s", "-q", "-x",
         "--tcl", tcl, "-o", work, "-N", out, sch],
        cwd=work, log=log, env={"PDK": "ihp-sg13g2", "HOME": str(work)})
    path = work / out
    if not path.is_file():
        raise FlowError(f"xschem wrote no netlist for {sch} (log: {log})")
    return path.read_text()


def check_netlist(cell, text, pins, src):
    """A schematic that does not netlist cleanly is an error, not an output."""
    if "IS MISSING" in text:
        miss = re.search(r"^\*\s*(\S+) -\s*(\S+)\s+IS MISSING", text, re.M)
        raise FlowError(f"{src}: symbol {miss.group(2) if miss else '?'} missing "
                        f"(instance {miss.group(1) if miss else '?'})")
    head = re.search(rf"^\.subckt {re.escape(cell)}\b(.*)$", text, re.M | re.I)
    if not head:
        raise FlowError(f"{src}: no .subckt {cell} in the xschem netlist")
    if head.group(1).split() != pins:
        raise FlowError(f"{src}: subckt pins {head.group(1).split()} differ from symbol pins {pins}")
    if not re.search(r"^[MX]\S+\s", text, re.M):
        raise FlowError(f"{src}: netlist has no devices")


def cdl_in(cell, work):
    """The cell's CDL netlisted afresh into the folder `work` (a gate's own copy)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    text = xschem_netlist(cell, work, True)
    check_netlist(cell, text, symbol_pins(cell), CELLS_DIR / cell / f"{cell}.sch")
    cdl = work / f"{cell}.cdl"
    cdl.write_text(text)
    return cdl


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    for cell in a.cells:
        check_cell(cell)
    kit()
    tool("xschem")
    for cell in a.cells:
        pins = symbol_pins(cell)
        finals = {ext: SCH / f"{cell}.{ext}" for ext in ("spice", "cdl")}
        retire(*finals.values())
        work = fresh_dir(SCH / f".netlist_{cell}")
        outs = {}
        for lvs, ext in ((False, "spice"), (True, "cdl")):
            text = xschem_netlist(cell, work, lvs)
            check_netlist(cell, text, pins, CELLS_DIR / cell / f"{cell}.sch")
            tmp = work / f"final.{ext}"
            tmp.write_text(text)
            outs[ext] = tmp
        for ext, tmp in outs.items():
            publish(tmp, finals[ext])
            print(f"netlist: {finals[ext]}")


if __name__ == "__main__":
    main_guard(main)
