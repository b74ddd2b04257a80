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
import math
import re
from pathlib import Path

from common import FlowError

from . import sim
from .report import Column, SI_TEXT, missing, tables, value

T0 = 1e-9
RAMP = 1e-9
LOAD = 5e-15
HOLD_S = (0.1, 10.0)
PROCESS = ("tt", "ss", "ff", "sf", "fs")
TEMP_C = 25
TYP = "typ_1p20V_3p30V_25C"          # the corner whose supplies the holds use
LIMIT_TEXT = "1 nA"                  # as the summary's rows name it
LIMIT_A = value(LIMIT_TEXT)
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
# The held-input tables by their header's first cell: its start (the seed table's: the whole cell)
TABLES = {"corners": "kit corner", "seeds": "mismatch seed", "summary": "held VDDH current after"}


def read_held(text, inp):
    """{'corners': {(process, state, hold s): A}, 'seeds': {seed: {state: A}},
    'summary': {(row label, state): text}, 'limit': A} from a report's held-input
    tables (column headers '<inp> high, 100 ms', ...; the input pin `inp`)."""
    found = {}
    for head, rows in tables(text):
        for name, start in TABLES.items():
            if head[0] == start or (name != "seeds" and head[0].startswith(start)):
                found[name] = (head, rows)
    absent = [k for k in TABLES if k not in found]
    if absent:
        raise FlowError(f"report has no held-input table ({', '.join(absent)})")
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
    return [s for s, v in sorted(held["seeds"].items()) if v.get(state, 0.0) > limit]


def rerun_seeds(held, state, count=3):
    """The samples nearest the limit that decide the count: the `count` smallest over
    it and the `count` largest under it (all of a kind when fewer)."""
    over = sorted(seeds_over(held, state), key=lambda s: held["seeds"][s][state])
    under = sorted((s for s in held["seeds"] if s not in over), key=lambda s: -held["seeds"][s][state])
    return sorted(over[:count] + under[:count])


def summary_labels(n):
    """{what: row label} of the held-input summary of n samples per state."""
    return {"samples": f"samples (seeds 1..{n})", "count": f"over {LIMIT_TEXT}",
            "seeds": f"seeds over {LIMIT_TEXT}", "largest": "largest", "seed": "seed of the largest"}


def summary_problems(held, n):
    """The summary table of a report's held-input section against its own seed
    table: samples n (seeds 1..n all listed, each a finite current per state), the
    count and the seeds over the limit, the largest and its seed, per state; a row
    or seed the report lacks is named missing (report.missing: (row label, state),
    (seed, state))."""
    seeds = held["seeds"]
    bad = [f"seed {s}: not one of 1..{n}" for s in sorted(set(seeds) - set(range(1, n + 1)))]
    bad += [missing((s, st)) for s in range(1, n + 1) for st in STATES if st not in seeds.get(s, {})]
    bad += [f"seed {s} {st}: {v} A is not a current" for s, d in sorted(seeds.items()) for st, v in d.items()
            if not math.isfinite(v)]
    if held["limit"] != LIMIT_A:
        bad.append(f"summary limit {held['limit']} A, this path's {LIMIT_A} A")
    labels = summary_labels(n)
    for st in STATES:
        rows = {lab: v for (lab, s), v in held["summary"].items() if s == st}
        bad += [missing((lab, st)) for lab in labels.values() if lab not in rows]
        over = seeds_over(held, st)
        if rows.get(labels["samples"], str(n)) != str(n):
            bad.append(f"{st}: samples {rows[labels['samples']]}, expected {n}")
        if rows.get(labels["count"], str(len(over))) != str(len(over)):
            bad.append(f"{st}: {rows[labels['count']]} over the limit, the seed table has {len(over)}")
        listed = " ".join(map(str, over)) or "none"
        if rows.get(labels["seeds"], listed) != listed:
            bad.append(f"{st}: seeds over the limit '{rows[labels['seeds']]}', the seed table's {over}")
        vals = {s: d[st] for s, d in seeds.items() if st in d and math.isfinite(d[st])}
        if not vals:
            continue
        top = max(vals.values())
        tops = [str(s) for s, v in vals.items() if v == top]      # samples printed alike: any of them
        if labels["largest"] in rows and value(rows[labels["largest"]]) != top:
            bad.append(f"{st}: largest {rows[labels['largest']]}, the seed table's {top:.4g} A (seed {tops[0]})")
        if rows.get(labels["seed"], tops[0]) not in tops:
            bad.append(f"{st}: seed of the largest {rows[labels['seed']]}, the seed table's {' or '.join(tops)} "
                       f"({top:.4g} A)")
    return bad
