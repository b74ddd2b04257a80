#!/usr/bin/env python3
"""Write coshift's Verilog view: each cell's functional model (cells/CELL/CELL.v)
with a specify block whose delays are the Liberty's.

usage: verilog.py --lib LIB --out FILE CELL...

Each timing arc of the Liberty becomes `(IN => OUT) = (rise, fall);` with rise and
fall the arc's cell_rise and cell_fall at the nominal point NOMINAL_SLEW (ns) and
NOMINAL_LOAD (pF), in ns.  The nominal point is the report bench's (flow/bench.py:
the reference documents' 1 ns edge, 0.6 ns 20-80 %, into 5 fF, about four
sg13g2_inv_1 inputs), an index point of the tables, so no interpolation enters, and
the model's edges can be checked against the extracted netlist on the same stimulus
(tests/gates/sim.py).
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import celldef  # noqa: E402
from common import CELLS_DIR, FlowError, check_cell, main_guard, publish, retire  # noqa: E402
from bench import BENCH_LOAD_PF as NOMINAL_LOAD, BENCH_SLEW_NS as NOMINAL_SLEW  # noqa: E402
from libcheck import lookup, parse  # noqa: E402
MODULE_RE = re.compile(r"^\s*module\s+(\w+)\b.*?^\s*endmodule\b", re.S | re.M)
SPECIFY_RE = re.compile(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", re.S | re.M)
ARC_RE = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)\s*;")


def fmt(x):
    return f"{x:.6g}"


def arcs(lib, cell_name):
    """[(in, out, rise, fall)] of a cell at the nominal point, from the Liberty."""
    cell = next((c for c in lib.sub("cell") if c.name == cell_name), None)
    if cell is None:
        raise FlowError(f"cell {cell_name} not in Liberty {lib.name}")
    out = []
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            rf = []
            for kind in ("cell_rise", "cell_fall"):
                g = t.sub(kind)
                if not g:
                    raise FlowError(f"{cell_name}/{pin.name}: no {kind} in Liberty {lib.name}")
                rf.append(lookup(lib, g[0], NOMINAL_SLEW, NOMINAL_LOAD))
            out.append((t.attrs["related_pin"], pin.name, rf[0], rf[1]))
    return out


def specify_arcs(text):
    """{(module, in, out): (rise, fall)} from the specify blocks of a Verilog text."""
    return {(mod.group(1), m.group(1), m.group(2)): (float(m.group(3)), float(m.group(4)))
            for mod in MODULE_RE.finditer(text) for m in ARC_RE.finditer(mod.group(0))}


def model_ports(text):
    """{port: 'input'|'output'} declared in a module's text, in order."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    ports = {}
    for m in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
        for name in re.findall(r"\w+", re.sub(r"\b(wire|reg|logic)\b", " ", m.group(2))):
            ports.setdefault(name, m.group(1))
    return ports


def header_ports(module):
    """The port names of a module's header `module NAME (P, Q);` in order ([] for
    `module NAME;`), or None when the header is not of that form."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", " ", module, flags=re.S)
    m = re.match(r"\s*module\s+\w+\s*(?:\((.*?)\))?\s*;", body, re.S)
    if m is None:
        return None
    if m.group(1) is None or not m.group(1).strip():
        return []
    names = [re.fullmatch(r"\s*(\w+)\s*", item) for item in m.group(1).split(",")]
    return None if None in names else [n.group(1) for n in names]


def module_text(cell, src=None):
    """The model's module (cells/CELL/CELL.v, or the file `src`), without a
    specify block; its header must list the definition's signal pins in the
    definition's order (a user may connect the cell by position), declared
    with their directions."""
    src = Path(src) if src else CELLS_DIR / cell / f"{cell}.v"
    if not src.is_file():
        raise FlowError(f"missing Verilog model {src}")
    m = next((m for m in MODULE_RE.finditer(src.read_text()) if m.group(1) == cell), None)
    if m is None:
        raise FlowError(f"unparsable Verilog model {src}: no module {cell}")
    cdef = celldef.load(cell)
    header, order = header_ports(m.group(0)), cdef.names("input", "output")
    if header is None:
        raise FlowError(f"unparsable Verilog model {src}: module {cell} header is not "
                        f"`module {cell} ({', '.join(order)});`")
    differs = celldef.order_difference(order, header)
    if differs:
        raise FlowError(f"Verilog model {src}: module {cell} ({', '.join(header)}) is not the "
                        f"definition's signal pins in its order ({', '.join(order)}, {cdef.path.name}): {differs}")
    want = {p.name: p.direction for p in cdef.pins if p.is_signal}
    got = model_ports(m.group(0))
    if got != want:
        raise FlowError(f"Verilog model {src}: ports {got} differ from the definition's signal pins "
                        f"{want} ({cdef.path.name})")
    return SPECIFY_RE.sub("", m.group(0))


def cell_verilog(cell, lib):
    body = module_text(cell)
    spec = ["  specify\n"] + [f"    ({i} => {o}) = ({fmt(r)}, {fmt(f)});\n"
                              for i, o, r, f in arcs(lib, cell)] + ["  endspecify\n"]
    head, tail = body.rsplit("endmodule", 1)
    return f"`celldefine\n{head.rstrip()}\n{''.join(spec)}endmodule{tail}\n`endcelldefine\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    for cell in a.cells:
        check_cell(cell)
    lib = parse(a.lib)
    out = Path(a.out)
    retire(out)
    text = (f"// coshift cells: functional models from cells/*/*.v; specify delays (ns) are\n"
            f"// {lib.name} cell_rise / cell_fall at input slew {NOMINAL_SLEW} ns and load\n"
            f"// {NOMINAL_LOAD} pF.  Written by flow/verilog.py; do not edit by hand.\n"
            f"`timescale 1ns/1ps\n\n"
            + "\n".join(cell_verilog(cell, lib) for cell in a.cells))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    publish(tmp, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main_guard(main)
