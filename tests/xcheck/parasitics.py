"""The layout's parasitic capacitance, found by this path itself: its own Magic
script (parasitics.tcl, not flow/pex.tcl) extracts build/gds/CELL.gds, its own
reader takes the capacitances from Magic's .ext files (no ext2spice), and its own
SPICE reader takes the capacitors of a netlist; problems() compares the two per
net (each net's total capacitance to all others and to the substrate) and per
pair of nets (coupling).

Tolerance, measured on every cell: the flow's netlist is ext2spice's writing of
the same extraction, which rounds each capacitor to 0.01 aF and writes any under
1 aF as 0 (Magic's esSIvalue).  Worst difference of a net's total: 0.89 aF of
lsup_cm_x1's X (its 0.89 aF to AN written as 0), 0.24 % of 373 aF; of a pair:
that 0.89 aF.  TOTAL_TOL is 1 %, four times the worst: a netlist with every
capacitor moved by half the tolerance still passes (0.24 + 0.5 %), one moved by
1.5 times fails.  Pairs: the same relative tolerance plus PAIR_FLOOR, 1 aF, the
most ext2spice drops from one pair.  For scale: the kit's high- and low-C
extraction styles (ngspice(hrhc), (lrlc)) move lsup_cm_x1's net totals 7-12 %."""
import shlex
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import common
from common import FlowError

SCRIPT = Path(__file__).resolve().with_name("parasitics.tcl")
AF = 1e-18                      # F
TOTAL_TOL = 0.01                # relative, a net's total capacitance
PAIR_TOL = 0.01                 # relative, the capacitance between two nets ...
PAIR_FLOOR = 1 * AF             # ... plus this (F)

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass
class Caps:
    """The capacitors between the nets of one cell, as one source gives them."""
    source: str                                   # the file read
    pairs: dict = field(default_factory=dict)     # (net, net) sorted -> F, summed
    nets: set = field(default_factory=set)        # every net named
    alias: dict = field(default_factory=dict)     # another name of a net -> its name here
    count: int = 0                                # capacitors read

    def add(self, a, b, value):
        a, b = (self.alias.get(n, n) for n in (a, b))
        key = tuple(sorted((a, b)))
        self.pairs[key] = self.pairs.get(key, 0.0) + value
        self.nets.update(key)
        self.count += 1

    def totals(self):
        """{net: F}: each net's capacitance to every other net and the substrate."""
        out = defaultdict(float)
        for (a, b), c in self.pairs.items():
            out[a] += c
            if b != a:
                out[b] += c
        return out

    def name(self, net):
        return self.alias.get(net, net)


def extract(layouts, work):
    """{cell: Caps} of {cell: GDS path}: one Magic run (parasitics.tcl) for all,
    in the folder `work` (its log kept there)."""
    kit = common.kit()
    for cell, gds in layouts.items():
        if not Path(gds).is_file():
            raise FlowError(f"missing layout {gds}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for cell in layouts:
        (work / f"{cell}.ext").unlink(missing_ok=True)
    log = work / "magic.log"
    rc = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    env = {"XCHECK_LAYOUTS": " ".join(f"{c} {Path(g).resolve()}" for c, g in layouts.items())}
    p = common.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, SCRIPT], cwd=work, log=log,
                   env=env, check=False)
    if p.returncode:
        raise FlowError(f"Magic failed with exit {p.returncode} on the cross-check extraction (log: {log})")
    return {cell: read_ext(work / f"{cell}.ext", log) for cell in layouts}


def read_ext(path, log=None):
    """Caps of a flat Magic .ext file: each node's capacitance to the substrate
    node (`node NAME R C ...`, to the net of the `substrate` line), the coupling
    capacitors (`cap A B C`), both in aF times the `scale` line's cscale; `equiv`
    names join a net."""
    path = Path(path)
    where = f" (log: {log})" if log else ""
    if not path.is_file():
        raise FlowError(f"missing extraction {path}{where}")
    rows = [shlex.split(ln) for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if any(r[0] in ("use", "merge") for r in rows):
        raise FlowError(f"{path}: a hierarchical extraction (use/merge lines); this reader takes flat cells")
    subs = [r[1] for r in rows if r[0] == "substrate"]
    if len(subs) != 1:
        raise FlowError(f"{path}: {len(subs)} substrate nodes, expected one{where}")
    caps = Caps(str(path))
    for r in rows:                      # equiv lines may follow the nodes they join
        if r[0] == "equiv":
            a, b = (caps.name(n) for n in r[1:3])
            for k, v in list(caps.alias.items()):
                if v == b:
                    caps.alias[k] = a
            if a != b:
                caps.alias[b] = a
    cscale = next((float(r[2]) for r in rows if r[0] == "scale"), 1.0) * AF
    nodes = 0
    for r in rows:
        if r[0] in ("node", "substrate"):
            nodes += 1
            caps.nets.add(caps.name(r[1]))
            if r[0] == "node" and float(r[3]):
                caps.add(r[1], subs[0], float(r[3]) * cscale)
        elif r[0] == "cap":
            caps.add(r[1], r[2], float(r[3]) * cscale)
    if not nodes:
        raise FlowError(f"{path}: no nets extracted{where}")
    return caps


def spice_value(token):
    """A SPICE number with its scale suffix ('0.04244f', '1e-15', '0'), or None."""
    t = token.lower()
    i = len(t)
    while i and not (t[i - 1].isdigit() or t[i - 1] == "."):
        i -= 1
    try:
        number = float(t[:i])
    except ValueError:
        return None
    rest = t[i:]
    unit = next((s for s in ("meg", "mil") if rest.startswith(s)), rest[:1])
    if unit and unit not in SPICE_SCALE:
        return None                     # letters after the scale ('fF') are ignored, others refused
    return number * SPICE_SCALE.get(unit, 1.0)


def capacitor_lines(text):
    """(cell, pins, [(line index, name, net, net, F), ...]) of the one subcircuit of
    a SPICE netlist; continuation lines joined, comments skipped.  ValueError names
    the line that does not read."""
    lines = text.replace("\n+", " ").splitlines()
    cell, pins, caps, inside = None, [], [], False
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        word = tok[0].lower()
        if word == ".subckt":
            if cell is not None:
                raise ValueError(f"a second subcircuit {tok[1]}")
            cell, pins, inside = tok[1], tok[2:], True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            value = spice_value(tok[3]) if len(tok) > 3 else None
            if value is None:
                raise ValueError(f"line {i + 1} is not a capacitor 'C NET NET VALUE': {ln.strip()}")
            caps.append((i, tok[0], tok[1], tok[2], value))
    if cell is None:
        raise ValueError("no .subckt")
    return cell, pins, caps


def read_spice(path, alias=None):
    """(cell, Caps) of a SPICE netlist's subcircuit; net names mapped through
    `alias` (the layout's other names of a net).  FlowError names the file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing netlist {path}")
    try:
        cell, pins, lines = capacitor_lines(path.read_text(errors="replace"))
    except ValueError as e:
        raise FlowError(f"{path}: {e}")
    caps = Caps(str(path), alias=dict(alias or {}))
    caps.nets.update(caps.name(p) for p in pins)
    for _, _, a, b, value in lines:
        caps.add(a, b, value)
    return cell, caps


def ff(value):
    """A capacitance (F) as the problem lines write it."""
    return f"{value / 1e-15:.5f} fF"


def problems(layout, netlist):
    """Lines naming each net and pair of nets whose capacitance in the netlist
    differs from the layout's beyond the tolerance, with both values and files;
    [] when they agree."""
    out = []
    if netlist.count == 0 and layout.count:
        out.append(f"{netlist.source}: no parasitic capacitor at all; the layout's "
                   f"extraction {layout.source} has {layout.count} capacitors, "
                   f"{ff(sum(layout.pairs.values()))} between {len(layout.nets)} nets")
    mine, theirs = netlist.totals(), layout.totals()
    for net in sorted(netlist.nets | layout.nets):
        got, want = mine.get(net, 0.0), theirs.get(net, 0.0)
        if net not in layout.nets:
            out.append(f"{netlist.source}: net {net} ({ff(got)}) is not in the layout's "
                       f"extraction {layout.source}")
        elif abs(got - want) > TOTAL_TOL * want:
            out.append(f"{netlist.source}: net {net} has {ff(got)} in all, the layout "
                       f"{ff(want)} ({layout.source}; tolerance {TOTAL_TOL:.0%})")
    for pair in sorted(set(netlist.pairs) | set(layout.pairs)):
        got, want = netlist.pairs.get(pair, 0.0), layout.pairs.get(pair, 0.0)
        if abs(got - want) > PAIR_TOL * want + PAIR_FLOOR:
            out.append(f"{netlist.source}: between {pair[0]} and {pair[1]} {ff(got)}, the layout "
                       f"{ff(want)} ({layout.source}; tolerance {PAIR_TOL:.0%} + "
                       f"{PAIR_FLOOR / AF:g} aF)")
    return out
