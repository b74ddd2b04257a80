"""The held input on tests/xcheck's own decks and reader (issue 22): it imports
nothing from flow/ (the definition is read with json.load through report.Column).

Definition restated: one instance of the cell (5 fF load) starts from the DC
operating point of one input level; the input moves to the other level on a 1 ns
linear ramp from T0 = 1 ns (the bench's 0.6 ns 20-80 % edge) and stays there; the
current drawn from VDDH HOLD_S after T0 is the held current of the level reached
(high: 'hi', low: 'lo').  Process: the kit's mos_tt, mos_ss, mos_ff, mos_sf and
mos_fs sections at 25 C, VDD 1.2 V and VDDH 3.3 V (the typ corner's supplies);
mismatch: mos_tt_mismatch with `.option seed=N`, one cell per deck.  A held
current over LIMIT_A is a static current path.

One transient per state to the last hold time (Gear, abstol 1e-15 A, a step
ceiling of STEP_COUNT steps over the run), both supply currents written by
`wrdata` and read at each hold time here (the flow runs one transient per hold
time and reads ngspice's .meas)."""
import re
from pathlib import Path

from common import FlowError

from . import sim
from .report import Column, SI_TEXT, tables, value

T0 = 1e-9
RAMP = 1e-9
LOAD = 5e-15
HOLD_S = (0.1, 10.0)
PROCESS = ("tt", "ss", "ff", "sf", "fs")
TEMP_C = 25
TYP = "typ_1p20V_3p30V_25C"          # the corner whose supplies the holds use
LIMIT_A = 1e-9
STATES = {"hi": "high", "lo": "low"}
STEP_COUNT = 5000         # the 100 ms value of a sagging node within 0.3 % of a 10 us-step run
MC_STEP_COUNT = 1000      # the last time only: within 0.8 % of STEP_COUNT's (fb seeds 13 23 24 31 A high)
OPTIONS = "method=gear reltol=1e-4 trtol=0.3 abstol=1e-15"
def hold(col, process, state, run_dir, seed=None, steps=STEP_COUNT):
    """{(hold time s, supply 'VDD'|'VDDH'): current drawn, A} of one held state
    (`steps`: the step ceiling's count over the run; MC_STEP_COUNT where only the
    last time is read)."""
    s = sim.corner(TYP)["supplies"]
    vin = s[col.in_supply]
    model = f"mos_{process}" + ("_mismatch" if seed is not None else "")
    order = sim.subckt_ports(col.netlist, col.name)
    net = {port: pin for pin, port in col.ports.items()}
    node = {col.inp: "in", col.out: "out", "VSS": "0", "VDD": "vdd", "VDDH": "vddh"}
    start, end = (0.0, vin) if state == "hi" else (vin, 0.0)
    stop = HOLD_S[-1] + T0
    lines = [f"* xcheck hold {col.name} {model} {state} seed {seed}", f'.include "{Path(col.netlist).resolve()}"',
             f".lib cornerMOSlv.lib {model}", f".lib cornerMOShv.lib {model}", f".temp {TEMP_C:g}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f"vvdd vdd 0 {s['VDD']:.9g}", f"vvddh vddh 0 {s['VDDH']:.9g}",
              f"vin in 0 PWL(0 {start:.9g} {T0:.9g} {start:.9g} {T0 + RAMP:.9g} {end:.9g})",
              "xdut " + " ".join(node[net[p]] for p in order) + f" {col.name}", f"cload out 0 {LOAD:.9g}",
              ".control", f"set numdgt={sim.DIGITS}", "set wr_singlescale", "set wr_vecnames", f"option {OPTIONS}",
              # the stop a fraction of a step past the last hold (a whole number of steps ends
              # in "Timestep too small", ngspice 45)
              f"tran {RAMP / 10:.9g} {stop + 0.37 * stop / steps:.9g} 0 {stop / steps:.9g}",
              "wrdata hold.dat i(vvdd) i(vvddh)", "quit", ".endc", ".end", ""]
    sim.run_ngspice("\n".join(lines), run_dir, "hold", ["hold.dat"])
    w = sim.read_wrdata(Path(run_dir) / "hold.dat", ["i(vvdd)", "i(vvddh)"])
    return {(h, sup): -sim.value_at(w["scale"], w[f"i(v{sup.lower()})"], T0 + h)
            for h in HOLD_S for sup in ("VDD", "VDDH")}


def column(cell):
    """Our cell as tests/xcheck's report column (its definition, extracted netlist)."""
    return Column(cell, False)


# ---------------------------------------------------------------- the report's tables
def read_held(text, inp):
    """{'corners': {(process, state, hold s): A}, 'seeds': {seed: {state: A}},
    'summary': {(row label, state): text}, 'limit': A} from a report's held-input
    tables (column headers '<inp> high, 100 ms', ...; the input pin `inp`)."""
    found = {}
    for head, rows in tables(text):
        if head[0].startswith("kit corner"):
            found["corners"] = (head, rows)
        elif head[0] == "mismatch seed":
            found["seeds"] = (head, rows)
        elif head[0].startswith("held VDDH current after"):
            found["summary"] = (head, rows)
    missing = [k for k in ("corners", "seeds", "summary") if k not in found]
    if missing:
        raise FlowError(f"report has no held-input table ({', '.join(missing)})")
    words = {f"{inp} {w}": st for st, w in STATES.items()}
    out = {"corners": {}, "seeds": {}, "summary": {}}
    head, rows = found["corners"]
    cols = []
    for h in head[1:]:
        m = re.fullmatch(r"(.*), (.*)", h)
        if not m or m.group(1) not in words:
            raise FlowError(f"held-input table column '{h}' is not '<input> high|low, <time>'")
        cols.append((words[m.group(1)], value(m.group(2))))
    for r in rows:
        for (st, h), cell in zip(cols, r[1:]):
            out["corners"][r[0], st, h] = value(cell)
    head, rows = found["seeds"]
    states = [words.get(h) for h in head[1:]]
    if None in states:
        raise FlowError(f"held-input seed table columns {head[1:]} are not the input's states")
    for r in rows:
        out["seeds"][int(r[0])] = {st: value(c) for st, c in zip(states, r[1:])}
    head, rows = found["summary"]
    states = [words.get(h) for h in head[1:]]
    for r in rows:
        for st, c in zip(states, r[1:]):
            out["summary"][r[0], st] = c
    limit = [lab for lab, _ in out["summary"] if lab.startswith("over ")]
    out["limit"] = value(limit[0].removeprefix("over ")) if limit else None
    return out


def seeds_over(held, state, limit=LIMIT_A):
    """Seeds of the seed table whose held current (state) is over the limit, in order."""
    return [s for s, v in sorted(held["seeds"].items()) if v[state] > limit]


def rerun_seeds(held, state, count=3):
    """The samples nearest the limit that decide the count: the `count` smallest over
    it and the `count` largest under it (all of a kind when fewer)."""
    over = sorted(seeds_over(held, state), key=lambda s: held["seeds"][s][state])
    under = sorted((s for s in held["seeds"] if s not in over), key=lambda s: -held["seeds"][s][state])
    return sorted(over[:count] + under[:count])


def summary_problems(held, n):
    """The summary table of a report's held-input section against its own seed
    table: samples n (seeds 1..n all listed), the count and the seeds over the
    limit, the largest and its seed, per state."""
    bad = []
    if sorted(held["seeds"]) != list(range(1, n + 1)):
        bad.append(f"seed table lists {len(held['seeds'])} seeds, not 1..{n}")
    if held["limit"] != LIMIT_A:
        bad.append(f"summary limit {held['limit']} A, this path's {LIMIT_A} A")
    for st in STATES:
        rows = {lab: held["summary"].get((lab, st)) for lab, s in held["summary"] if s == st}
        over = seeds_over(held, st)
        label = next((lab for lab in rows if lab.startswith("samples")), None)
        if label is None or rows[label] != str(n):
            bad.append(f"{st}: samples {rows.get(label)}, expected {n}")
        count = next((v for lab, v in rows.items() if lab.startswith("over ")), None)
        if count != str(len(over)):
            bad.append(f"{st}: {count} over the limit, the seed table has {len(over)}")
        listed = next((v for lab, v in rows.items() if lab.startswith("seeds over")), None)
        if listed != (" ".join(map(str, over)) or "none"):
            bad.append(f"{st}: seeds over the limit '{listed}', the seed table's {over}")
        top = max(held["seeds"], key=lambda s: held["seeds"][s][st])
        if rows.get("seed of the largest") != str(top) or value(rows.get("largest") or "-") != held["seeds"][top][st]:
            bad.append(f"{st}: largest {rows.get('largest')} (seed {rows.get('seed of the largest')}), the seed "
                       f"table's {held['seeds'][top][st]:.4g} A (seed {top})")
    return bad
