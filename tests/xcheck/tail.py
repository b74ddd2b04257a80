"""What an edge still draws after the energy window, on tests/xcheck's own deck
and reader (issue 24); it imports nothing from flow/.

Definition restated: the settled edge pair of sim.py (a rising-input and a
falling-input instance, each with its own supplies, from its DC operating point;
the input a linear ramp from T0 = 1 ns, 0.6 ns 20-80 % (1 ns 0-100 %), 5 fF load)
run on to T0 + TAIL; per instance and supply the energy drawn from the window's
end (T0 + sim.WINDOW) to T0 + TAIL, and over the last decade (T0 + TAIL / 10 to
T0 + TAIL), less the static current of the state reached (the other instance's
current at t = 0, its operating point) over the same span.  The currents are
written by `wrdata` (15 digits) and integrated here on the simulator's points."""
import re
from pathlib import Path

from common import FlowError

from . import sim
from .report import tables, value

TAIL = 100e-6
RAMP = 1e-9
LOAD = 5e-15
STEP_COUNT = 2000
OPTIONS = "method=gear reltol=1e-4 trtol=0.3 chgtol=1e-20 abstol=1e-15"
WINDOWS = {"after": sim.T0 + sim.WINDOW, "decade": sim.T0 + TAIL / 10}
SUPPLIES = ("VDD", "VDDH")
SUPPLY_WORD = {"VDD": "VDDL", "VDDH": "VDDH"}      # the reports' names of the library's supplies
TABLE = "energy after the window"                   # the report table's header, first cell


def tail(col, corner, run_dir):
    """{(supply 'VDD'|'VDDH', input edge 'rise'|'fall', 'after'|'decade'): J} of one
    report column at a corner (sim.corner() names)."""
    c = sim.corner(corner)
    s = c["supplies"]
    vin = s[col.in_supply]
    order = sim.subckt_ports(col.netlist, col.name)
    net = {port: pin for pin, port in col.ports.items()}
    lines = [f"* xcheck tail {col.name} {corner}", f'.include "{Path(col.netlist).resolve()}"',
             f".lib cornerMOSlv.lib {c['model']}", f".lib cornerMOShv.lib {c['model']}", f".temp {c['temp']:g}"]
    for edge, (v0, v1) in (("rise", (0.0, vin)), ("fall", (vin, 0.0))):
        node = {col.inp: f"in_{edge}", col.out: f"out_{edge}", "VSS": "0"}
        for sup in SUPPLIES:
            node[sup] = f"{sup.lower()}_{edge}"
            lines.append(f"v{sup.lower()}_{edge} {sup.lower()}_{edge} 0 {s[sup]:.9g}")
        lines += [f"vin_{edge} in_{edge} 0 PWL(0 {v0:.9g} {sim.T0:.9g} {v0:.9g} {sim.T0 + RAMP:.9g} {v1:.9g})",
                  f"x{edge} " + " ".join(node[net[p]] for p in order) + f" {col.name}",
                  f"cload_{edge} out_{edge} 0 {LOAD:.9g}"]
    vecs = [f"i(v{sup.lower()}_{edge})" for edge in ("rise", "fall") for sup in SUPPLIES]
    stop = sim.T0 + TAIL
    lines += [".control", f"set numdgt={sim.DIGITS}", "set wr_singlescale", "set wr_vecnames", f"option {OPTIONS}",
              # a fraction of a step past the end (a whole number of steps ends in "Timestep too small")
              f"tran {RAMP / 100:.9g} {stop + 0.37 * stop / STEP_COUNT:.9g} 0 {stop / STEP_COUNT:.9g}",
              "wrdata tail.dat " + " ".join(vecs), "quit", ".endc", ".end", ""]
    sim.run_ngspice("\n".join(lines), run_dir, "tail", ["tail.dat"])
    w = sim.read_wrdata(Path(run_dir) / "tail.dat", vecs)
    t = w["scale"]
    out = {}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for sup in SUPPLIES:
            drawn = [-i for i in w[f"i(v{sup.lower()}_{edge})"]]
            static = -w[f"i(v{sup.lower()}_{other})"][0]
            for what, begin in WINDOWS.items():
                q = sim.integral(t, drawn, begin, stop) - static * (stop - begin)
                out[sup, edge, what] = s[sup] * q
    return out


def read_tail(text, inp):
    """{(supply 'VDD'|'VDDH', edge, 'after'|'decade', corner word): J} of a report's
    table 'energy after the window' (rows 'energy from VDDH, A falling, 20 ns to 100 us')."""
    found = [(h, rows) for h, rows in tables(text) if h[0] == TABLE]
    if len(found) != 1:
        raise FlowError(f"report has no table '{TABLE}'")
    head, rows = found[0]
    word_of = {v: k for k, v in SUPPLY_WORD.items()}
    out = {}
    for r in rows:
        m = re.fullmatch(rf"energy from (\w+), {re.escape(inp)} (rising|falling), (.+) to (.+)", r[0])
        if not m or m.group(1) not in word_of:
            raise FlowError(f"tail row '{r[0]}' is not 'energy from VDDL|VDDH, {inp} rising|falling, T1 to T2'")
        start, end = value(m.group(3)), value(m.group(4))
        what = {round(sim.WINDOW / TAIL, 9): "after", 0.1: "decade"}.get(round(start / end, 9))
        if what is None or abs(end - TAIL) > 1e-12:
            raise FlowError(f"tail row '{r[0]}': not from {sim.WINDOW:g} s or {TAIL / 10:g} s to {TAIL:g} s")
        edge = "rise" if m.group(2) == "rising" else "fall"
        for word, cell in zip(head[1:], r[1:]):
            out[word_of[m.group(1)], edge, what, word] = value(cell)
    return out
