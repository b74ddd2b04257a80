#!/usr/bin/env python3
"""report.py CELL...: the reports of each cell against the kit cell its definition
compares with (kit_cell), written once by the build into build/reports/:
CELL.md per cell, README.md (every cell and kit cell ranked), unmet.tsv (the
cells' rows: every figure where ours is worse than the kit's) and report.json
(the data every table is rendered from, for tests/gates/sim.py's probes).
`--publish` copies them to reports/ and merges the rows into tests/unmet.tsv
(`make` does); `--check` compares build/reports with reports/ and tests/unmet.tsv.

Where each figure comes from:
  bench, ours   the fresh Liberty (build/views/coshift_CORNER.lib) at its index
                point (bench.BENCH_SLEW_NS, bench.BENCH_LOAD_PF): delays by timing
                sense, energy = internal_power per supply plus the load's 1/2 C V^2 on
                the output's supply, static current = leakage_power per state and pg
                pin / voltage (liberty_figures); no bench deck.
  kit columns   tests/fixtures/kit_cells.json (flow/kitcells.py, make kit-fixture:
                the same bench, lowest VDDL and Monte-Carlo on the kit's netlist, once).
  lowest VDDL   at the slow corner (VDDH at its slow value) the lowest VDDL on a
                VDDL_GRID_V grid at which the bench still works (verilog_model.function_problems:
                every figure measured, every pulse sample within 10 % of the
                rail the function gives).  The value works and 10 mV below fails,
                both simulated.  When the committed report holds a value, that value
                and 10 mV below are simulated first; when they decide (works, fails),
                the search is done; else bisection by count between VDDL_FLOOR_V and
                the corner's VDDL, both ends simulated first.
  Monte-Carlo   slow corner, VDDL MC_VDDL_V: seeds 1..N (`.option seed` through
                spice.header), one instance of the cell per deck on the pulse
                (bench.measure_pulse); a sample fails when function_problems finds
                anything.  The reports hold N = MC_N, every seed listed;
                `--mc N CELL` writes N samples of the cell and its kit cell to
                build/mc/CELL.md only.
  tail          bench.measure_tail() on our cells: the bench point's settled edges run
                on to spice.TAIL_NS; each supply's energy after the window and over
                the tail's last decade, per edge and corner (beside the window figure).
  held input    bench.held() on our cells: the VDDH current HOLD_TIMES_NS after one
                settled edge, the input then held, at every kit MOS section
                (HOLD_PROCESS, HOLD_TEMP_C, the typ supplies) and over HOLD_MC_N
                mismatch samples (mos_tt_mismatch); the kit cell is not held.
  estimates     flow/estimate.py (F7's alpha C V^2 f and short-circuit energy from
                the extracted capacitances), ours only, context only.
  document      the figures (tr, tf, pwr) that follow the definition's `document`
                label in the reference document, context only.
  area          layout bounding box (gds_area), ours from build/gds, the kit's in the fixture.

usage: report.py CELL...               (build/reports/; make report)
       report.py --publish CELL...     (build/reports/ -> reports/, rows into tests/unmet.tsv)
       report.py --check CELL...       (build/reports/ against reports/ and tests/unmet.tsv)
       report.py --mc N CELL...        (N Monte-Carlo samples to build/mc/CELL.md)
"""
import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import verilog_model  # noqa: E402
import celldef  # noqa: E402
import estimate  # noqa: E402
import kitcells  # noqa: E402
import libcheck  # noqa: E402
import spice  # noqa: E402
from common import (BUILD, ROOT, FlowError, check_cell, kit, main_guard, publish, retire,  # noqa: E402
                    fresh_dir, python_exe)
from spice import CORNERS  # noqa: E402

REPORTS = ROOT / "reports"
RANKING = REPORTS / "README.md"
UNMET = ROOT / "tests" / "unmet.tsv"
OUT = BUILD / "reports"            # written by the build; published to REPORTS by `make`
DATA = "report.json"               # in OUT: the data the tables are rendered from
MC_DIR = BUILD / "mc"
DOCS = ROOT.parent / "shared" / "docs"
SLOW = next(c for c in CORNERS if c.startswith("slow"))
VDDL_GRID_V = 0.01                 # the lowest-VDDL grid
VDDL_FLOOR_V = 0.30                # the search's lower end (must fail)
MC_VDDL_V = 0.90
MC_N = 50                          # Monte-Carlo samples in the committed reports (CI), every one listed
# Held input: the input's level held after one settled edge (bench.hold_deck), at
# each of the kit's MOS sections at HOLD_TEMP_C and the typ corner's supplies; the
# VDDH current HOLD_TIMES_NS after the edge starts (100 ms: the time of issue 22's
# case; 10 s: settled, the operating point's state).  Over HOLD_LIMIT_A a held
# state has a static current path (a row of tests/unmet.tsv); mismatch: the kit's
# mos_tt_mismatch, seeds 1..HOLD_MC_N, one cell per deck, held the last time.
HOLD_PROCESS = ("tt", "ss", "ff", "sf", "fs")
HOLD_TEMP_C = 25
HOLD_TIMES_NS = (1e8, 1e10)
HOLD_LIMIT_A = 1e-9
HOLD_MC_N = 40
HOLD_STATES = (("hi", "rise", "high"), ("lo", "fall", "low"))   # state, the edge into it, word
# Two tolerances per kind of figure (unit), each (relative, absolute floor):
# FRESH: a committed figure against a fresh run of the same code (deterministic: one
#   ngspice thread, fixed seeds, and one layout extracts to one netlist, pex.canonical(),
#   byte for byte; the report prints 4 digits); each floor below 1 % of the smallest figure of its
#   kind; volts: 1 mV (the lowest-VDDL grid is 10 mV).
# AGREE: a figure against the same figure from another code path (flow/char.py's
#   Liberty, the Verilog model, tests/xcheck); also the measurement tolerance: a
#   gap to the kit cell inside it is no row of tests/unmet.tsv.  Measured
#   agreement is in README.md; static currents: the 3 %.
FRESH = {"s": (0.01, 1e-14), "J": (0.01, 1e-19), "A": (0.01, 1e-16), "um2": (0.0, 1e-3),
         "V": (0.0, 1e-3), "A/V2": (0.01, 1e-9), "F": (0.01, 1e-20), "W": (0.01, 1e-12)}
AGREE = {"s": (0.01, 1e-12), "J": (0.02, 5e-19), "A": (0.03, 1e-16)}
PREFIX = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]
SI = {p: f for f, p in PREFIX}
NUMBER_RE = re.compile(r"([-+0-9.eE]+) ?([afpnum]?)(s|J|A/V2|A|um2|V|F|W)")


def figures(cdef):
    """[(key, label, unit)] of the bench table, labels in the cell's own pin names."""
    inp, out = bench.shifter(cdef)
    lo, hi = "VDDL", "VDDH"                       # the library's supplies (each power pin's `supply`)
    si, so = cdef.supply_of(inp).upper(), cdef.supply_of(out).upper()
    rows = [(f"delay_{e}", f"delay {e} ({inp} 50 % {si} -> {out} 50 % {so})", "s") for e in bench.EDGES]
    for sup, pin in (("vddl", lo), ("vddh", hi)):
        rows += [(f"e_{sup}_rise", f"energy from {pin}, {inp} rising", "J"),
                 (f"e_{sup}_fall", f"energy from {pin}, {inp} falling", "J"),
                 (f"e_{sup}_cycle", f"energy from {pin}, full cycle", "J")]
    for sup, pin in (("vddl", lo), ("vddh", hi)):
        rows += [(f"i_{sup}_hi", f"static current from {pin}, {inp} high", "A"),
                 (f"i_{sup}_lo", f"static current from {pin}, {inp} low", "A")]
    return rows


AREA = ("area", "area (layout bounding box, all layers)", "um2")
# compared with the kit cell (tests/unmet.tsv): energy per full cycle only, since
# per edge two negative numbers can make the better figure look worse
UNMET_KEYS = ("delay_rise", "delay_fall", "e_vddl_cycle", "e_vddh_cycle",
              "i_vddl_hi", "i_vddl_lo", "i_vddh_hi", "i_vddh_lo")
UNITS = {"delay_rise": "s", "delay_fall": "s", "e_vddl_rise": "J", "e_vddl_fall": "J", "e_vddl_cycle": "J",
         "e_vddh_rise": "J", "e_vddh_fall": "J", "e_vddh_cycle": "J", "i_vddl_hi": "A", "i_vddl_lo": "A",
         "i_vddh_hi": "A", "i_vddh_lo": "A"}


def fmt(v, unit):
    """4 significant digits with an SI prefix ("563.1 ps"); area plain in um2; lowest
    VDDL values are grid points, printed as such."""
    if v is None:
        return "-"
    if unit == "um2":
        return f"{v:.3f} um2"
    f, p = PREFIX[0]
    for f2, p2 in PREFIX:
        if abs(v) >= f2:
            f, p = f2, p2
    return f"{v / f:.4g} {p}{unit}"


def unfmt(text):
    m = NUMBER_RE.fullmatch(text.strip())
    if not m:
        raise FlowError(f"cannot read figure '{text}'")
    return float(m.group(1)) * (1 if m.group(3) == "um2" else SI[m.group(2)])


def unit_of(text):
    m = NUMBER_RE.fullmatch(text.strip())
    return m.group(3) if m else None


def short(corner):
    return corner.split("_")[0]


def gds_area(gds, cell):
    """Bounding box of all layers of `cell` in `gds`, um2 (the kit's I/O level shifter has
    no prBoundary and is not in the kit LEF, so both cells are measured this way)."""
    if not Path(gds).is_file():
        raise FlowError(f"missing layout {gds} (run make gds)")
    code = ("import sys,klayout.db as db\nl=db.Layout();l.read(sys.argv[1])\n"
            "c=l.cell(sys.argv[2])\nb=c.dbbox() if c else None\n"
            "print(b.width()*b.height() if b else 'none', b.width() if b else 0, b.height() if b else 0)\n")
    p = subprocess.run([python_exe(), "-c", code, str(gds), cell], capture_output=True, text=True)
    out = p.stdout.split()
    if p.returncode != 0 or not out or out[0] == "none":
        raise FlowError(f"no cell {cell} readable in {gds}")
    return float(out[0]), float(out[1]), float(out[2])


def doc_file():
    found = sorted(DOCS.glob("000_*.txt"))
    return found[0] if found else None


def doc_figures(label):
    """{'tr', 'tf', 'pwr' (those present), 'period', 'sources'} that follow `*label`
    in the reference document, up to the next netlist label; None when absent."""
    path = doc_file()
    if label is None or path is None:
        return None
    text = path.read_text(errors="replace")
    m = re.search(rf"^\*{re.escape(label)}\s*$", text, re.M)
    if not m:
        return None
    nxt = re.search(r"^\*LC\.\S+\s*$", text[m.end():], re.M)
    part = text[m.end():m.end() + nxt.start()] if nxt else text[m.end():]
    got = {k: float(x.group(1)) for k in ("tr", "tf", "pwr")
           for x in [re.search(rf"\({k}\)\s*=\s*([-+0-9.eE]+)", part)] if x}
    pulse = re.search(r"PULSE\(([^)]*)\)", part, re.I)
    if pulse:
        period = pulse.group(1).split()[-1]
        got["period"] = estimate.number(period.rstrip("sS"))
    got["sources"] = ", ".join(f"{a} {b}" for a, b in re.findall(r"^\s*(V\w+)\s+\w+\s+0\s+([0-9.]+[vV])\s*$",
                                                                   part, re.M))
    return got


# ---------------------------------------------------------------- measurement
class Subject:
    """One column: one of our cells or a kit cell, with the netlist and pin map the bench drives."""
    def __init__(self, name, cdef, of_kit):
        self.name, self.cdef, self.of_kit = name, cdef, of_kit
        k = kit()
        if of_kit:
            lib = cdef.kit_cell["library"]
            self.netlist = bench.kit_netlist(cdef)
            self.pins = cdef.kit_cell["pins"]
            self.gds = k / "libs.ref" / lib / "gds" / f"{lib}.gds"
        else:
            self.netlist = BUILD / "pex" / f"{name}.spice"
            self.pins = {p: p for p in cdef.names()}
            self.gds = BUILD / "gds" / f"{name}.gds"

    def bench(self, corner, run_dir, vddl=None):
        return bench.measure(self.netlist, self.name, self.cdef, self.pins, corner, run_dir, vddl)

    def pulse(self, corner, run_dir, vddl, seed):
        return bench.measure_pulse(self.netlist, self.name, self.cdef, self.pins, corner, run_dir, vddl, seed)


def subjects(cells):
    """{name: Subject} of the cells and, once each, the kit cells they compare with."""
    out = {}
    for cell in cells:
        cdef = celldef.load(cell)
        out[cell] = Subject(cell, cdef, False)
        out.setdefault(cdef.kit_cell["name"], Subject(cdef.kit_cell["name"], cdef, True))
    return out


def grid(v):
    return round(v / VDDL_GRID_V)


def lowest_vddl(subj, run_dir, start=None):
    """{'value': V, 'steps', 'tried': [(V, problems)], 'search'}: the lowest working VDDL
    at SLOW on the grid.  With `start` (the committed value), start and one grid step
    below are simulated first and decide when start works and below fails; else
    bisection by count.  value None when the cell fails at its corner's VDDL, or
    works at the floor."""
    tried = {}

    def works(k):
        if k not in tried:
            r = subj.bench(SLOW, Path(run_dir) / f"vddl_{k}", vddl=k * VDDL_GRID_V)
            tried[k] = verilog_model.function_problems(subj.cdef, r)
        return not tried[k]

    lo, hi = grid(VDDL_FLOOR_V), grid(spice.corner(SLOW)["vddl"])
    steps = math.ceil(math.log2(hi - lo))        # fixed by the range: the count of bisections
    value, search = None, "bisection"
    if start is not None and lo < grid(start) <= hi and works(grid(start)) and not works(grid(start) - 1):
        value, search = round(grid(start) * VDDL_GRID_V, 6), "from the committed value"
    elif works(hi) and not works(lo):
        for _ in range(steps):
            if hi - lo <= 1:
                break
            mid = (lo + hi) // 2
            lo, hi = (lo, mid) if works(mid) else (mid, hi)
        assert hi - lo == 1, "bisection did not close in its step count"
        value = round(hi * VDDL_GRID_V, 6)
    return {"value": value, "steps": steps, "search": search,
            "tried": [(round(k * VDDL_GRID_V, 6), tried[k]) for k in sorted(tried)]}


def hold_currents(subj, mos, state, hold_ns, run_dir, seeds=None):
    """[(proc or 'mc', state, hold ns or seed, VDDH current drawn, A)] of one held
    state (HOLD_STATES) hold_ns after its edge at `mos`, HOLD_TEMP_C and the typ
    corner's supplies; with `seeds`, one drawn cell per seed (the mismatch section)."""
    edge = next(e for st, e, _ in HOLD_STATES if st == state)
    typ = spice.corner(next(iter(CORNERS)))
    v = {sup: typ[sup] for sup in bench.SUPPLY_NETS}
    name = f"hold_{mos}_{state}_{hold_ns:g}" + ("_mismatch" if seeds else "")
    got = bench.held(subj.netlist, subj.name, subj.cdef, subj.pins, mos, HOLD_TEMP_C, v, edge, hold_ns,
                     Path(run_dir) / name, seeds)
    if seeds:
        return [["mc", state, seed, got[seed]["vddh"]] for seed in seeds]
    return [[mos.removeprefix("mos_"), state, hold_ns, got["vddh"]]]


def mc_sample(subj, seed, run_dir):
    """(seed, passes, delay_rise, delay_fall, first problem or '')."""
    r = subj.pulse(SLOW, Path(run_dir) / f"mc_{seed}", MC_VDDL_V, seed)
    bad = verilog_model.function_problems(subj.cdef, r)
    return (seed, not bad, r.get("delay_rise"), r.get("delay_fall"), bad[0] if bad else "")


def committed_vddl(cell):
    """The lowest working VDDL of `cell` in the committed reports/CELL.md, or None."""
    path = REPORTS / f"{cell}.md"
    if not path.is_file():
        return None
    for head, rows in tables(path.read_text()).items():
        if head[:2] == ("cell", "lowest working VDDL") and cell in rows:
            text = rows[cell][0]
            return None if unit_of(text) != "V" else round(unfmt(text), 6)
    return None


def measure_all(cells, run_dir, mc_n=MC_N, only_mc=False, views=BUILD / "views"):
    """Every figure of the reports of `cells` (and their kit cells) in one dict:
    bench {(name, corner): figures with e_<supply>_cycle}, areas {name: (um2, w, h)},
    vddl {name: lowest_vddl()}, mc {name: [mc_sample()]}, est {(cell, corner): estimate},
    with subjects {name: Subject} and mc_n.  Ours: bench from the Liberty in `views`,
    the rest simulated; kit cells: from the fixture (only_mc: simulated, mc_n samples)."""
    for cell in cells:
        check_cell(cell)
    subs = subjects(cells)
    run_dir = Path(run_dir)
    res = {"subjects": subs, "mc_n": mc_n, "bench": {}, "vddl": {}, "est": {}, "areas": {}, "mc": {},
           "hold": {}, "tail": {}, "kit_fixture": not only_mc}
    jobs = {}
    fixture = None if only_mc else kitcells.load()
    for name, sj in subs.items():
        if not Path(sj.netlist).is_file():
            raise FlowError(f"missing netlist {sj.netlist} (make pex)")
        d = run_dir / name
        if sj.of_kit and not only_mc:
            e = kitcells.entry_for(sj.cdef, fixture)
            if e["mc"]["n"] != mc_n:
                raise FlowError(f"kit fixture {kitcells.FIXTURE}: {name} holds {e['mc']['n']} Monte-Carlo "
                                f"samples, the reports {mc_n} (make kit-fixture)")
            res["bench"].update({(name, c): dict(e["bench"][c]) for c in CORNERS})
            res["vddl"][name] = dict(e["vddl"], tried=[tuple(t) for t in e["vddl"]["tried"]])
            res["mc"][name] = [tuple(x) for x in e["mc"]["samples"]]
            res["areas"][name] = tuple(e["area"])
            continue
        jobs.update({("mc", name, s): (mc_sample, sj, s, d) for s in range(1, mc_n + 1)})
        if only_mc:
            continue
        jobs[("vddl", name)] = (lowest_vddl, sj, d, committed_vddl(name))
        jobs.update({("hold", name, proc, st, t): (hold_currents, sj, f"mos_{proc}", st, t, d / "hold")
                     for proc in HOLD_PROCESS for st, _, _ in HOLD_STATES for t in HOLD_TIMES_NS})
        jobs.update({("hold", name, "mc", st): (hold_currents, sj, "mos_tt", st, HOLD_TIMES_NS[-1], d / "hold",
                                                list(range(1, HOLD_MC_N + 1))) for st, _, _ in HOLD_STATES})
        jobs.update({("est", name, c): (estimate.estimate, sj.netlist, name, sj.cdef, c, d / f"est_{c}")
                     for c in CORNERS})
        jobs.update({("tail", name, c): (bench.measure_tail, sj.netlist, name, sj.cdef, sj.pins, c, d / f"tail_{c}")
                     for c in CORNERS})
        for c in CORNERS:
            figs, _, bad = liberty_figures(name, c, Path(views) / f"coshift_{c}.lib")
            if bad:
                raise FlowError(bad[0])
            res["bench"][(name, c)] = figs
        res["areas"][name] = gds_area(sj.gds, name)
    with ThreadPoolExecutor(max_workers=bench.SLOTS) as pool:
        futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
        done = {key: f.result() for key, f in futures.items()}
    for name in subs:
        if ("mc", name, 1) in done:
            res["mc"][name] = [done[("mc", name, s)] for s in range(1, mc_n + 1)]
    for key, r in done.items():
        if key[0] == "vddl":
            res["vddl"][key[1]] = r
        elif key[0] == "est":
            res["est"][key[1:]] = r
        elif key[0] == "tail":
            figs, statics = r
            bad = [k for k, i in statics.items() if not close(i, res["bench"][key[1:]][k], AGREE["A"])]
            if bad:
                raise FlowError(f"tail of {key[1]} at {key[2]}: {bad[0]} {statics[bad[0]]:.4g} A at the operating "
                                f"point, the Liberty's {res['bench'][key[1:]][bad[0]]:.4g} A (run: {run_dir / key[1]})")
            res["tail"][key[1:]] = figs
        elif key[0] == "hold":
            res["hold"].setdefault(key[1], {}).update({tuple(x[:3]): x[3] for x in r})
    return res


# ---------------------------------------------------------------- the data behind the tables
def to_json(res, cells):
    """report.json: res without the Subjects (rebuilt from `cells` by from_json)."""
    return json.dumps({"cells": list(cells), "mc_n": res["mc_n"],
                       "bench": [[n, c, f] for (n, c), f in res["bench"].items()],
                       "est": [[n, c, e] for (n, c), e in res["est"].items()],
                       "tail": [[n, c, f] for (n, c), f in res["tail"].items()],
                       "vddl": res["vddl"], "mc": res["mc"], "areas": res["areas"],
                       "hold": {n: [[*k, v] for k, v in h.items()] for n, h in res["hold"].items()}},
                      indent=0) + "\n"


def from_json(text):
    """(res, cells) from report.json's text."""
    d = json.loads(text)
    res = {"subjects": subjects(d["cells"]), "mc_n": d["mc_n"], "kit_fixture": True,
           "bench": {(n, c): f for n, c, f in d["bench"]},
           "est": {(n, c): e for n, c, e in d["est"]},
           "tail": {(n, c): f for n, c, f in d["tail"]},
           "vddl": {n: dict(v, tried=[tuple(t) for t in v["tried"]]) for n, v in d["vddl"].items()},
           "mc": {n: [tuple(s) for s in v] for n, v in d["mc"].items()},
           "areas": {n: tuple(a) for n, a in d["areas"].items()},
           "hold": {n: {tuple(r[:3]): r[3] for r in rows} for n, rows in d["hold"].items()}}
    return res, d["cells"]


# ---------------------------------------------------------------- rendering
def table(rows):
    head = rows[0]
    return "\n".join("| " + " | ".join(r) + " |" for r in [head, ["---"] * len(head)] + rows[1:])


def mc_stats(samples, key):
    """(mean, standard deviation, smallest, largest) of sample field `key` over the passing samples."""
    vals = [s[key] for s in samples if s[1] and s[key] is not None]
    if not vals:
        return None, None, None, None
    mean = sum(vals) / len(vals)
    sd = (sum((v - mean) ** 2 for v in vals) / (len(vals) - 1)) ** 0.5 if len(vals) > 1 else 0.0
    return mean, sd, min(vals), max(vals)


MC_STATS = ("mean", "standard deviation", "smallest", "largest")


def failing(samples):
    return [s[0] for s in samples if not s[1]]


def mc_section(cell, res):
    kitname = res["subjects"][cell].cdef.kit_cell["name"]
    names = (cell, kitname)
    inp, out = bench.shifter(res["subjects"][cell].cdef)
    n = res["mc_n"]
    c = spice.corner(SLOW)
    rows = [["figure"] + list(names),
            [f"samples (seeds 1..{n})"] + [str(len(res["mc"][x])) for x in names],
            ["functional failures"] + [str(len(failing(res["mc"][x]))) for x in names],
            ["failing seeds"] + [" ".join(map(str, failing(res["mc"][x]))) or "none" for x in names]]
    for key, e in ((2, "rise"), (3, "fall")):
        stats = {x: mc_stats(res["mc"][x], key) for x in names}
        for i, what in enumerate(MC_STATS):
            rows.append([f"delay {e}, {what} of the passing samples"] + [fmt(stats[x][i], "s") for x in names])
    seeds = [["seed"] + [f"{x} {w}" for x in names for w in ("delay rise", "delay fall", "result")]]
    for s in range(1, n + 1):
        row = [str(s)]
        for x in names:
            _, ok, dr, df, why = res["mc"][x][s - 1]
            row += [fmt(dr, "s"), fmt(df, "s"), "pass" if ok else "fail"]
        seeds.append(row)
    return f"""## Monte-Carlo mismatch (slow corner, VDDL {MC_VDDL_V:.2f} V, VDDH {c['vddh']:g} V)

The kit's {c['mos']}_mismatch sections, `.option seed=N` in the deck for seeds 1..{n}: each
sample is ONE instance of the cell (one drawn cell) on the pulse input (10 ps step), 5 fF load.
A sample fails when a pulse sample ({len(bench.SAMPLE_TIMES)} of them, 4 ns after each input edge
and before the first) is not within 10 % of the rail the function {out} = {res['subjects'][cell].cdef.pin(out).function}
gives, or a delay (first input rise, first input fall) is not measured. {kitname}'s samples are
{"those of tests/fixtures/kit_cells.json (the same deck, measured once)" if res["kit_fixture"] else "simulated in this run"}.
`python3 flow/report.py --mc 200 {cell}` (make mc) writes 200 samples of both to build/mc/{cell}.md.
The statistics are of the passing samples in the seed table below, which lists every seed;
tests/xcheck recomputes them from it and re-runs a fixed few of its seeds on its own decks.

{table(rows)}

{table(seeds)}
"""


def held(res, cell, proc, state, at):
    """The held VDDH current of `cell` at kit section mos_<proc> ('mc': the mismatch
    sample of seed `at`), state 'hi'/'lo', `at` ns after the edge (or the seed)."""
    value = res["hold"][cell].get((proc, state, at))
    if value is None:
        raise FlowError(f"report data: no held current of {cell} at {proc} {state} {at}")
    return value


def held_over(res, cell, state):
    """Seeds of the mismatch samples whose held current (state) exceeds HOLD_LIMIT_A."""
    return [s for s in range(1, HOLD_MC_N + 1) if held(res, cell, "mc", state, s) > HOLD_LIMIT_A]


def held_worst(res, cell):
    """The largest held VDDH current over the kit corners and states, HOLD_TIMES_NS[-1]."""
    return max(held(res, cell, proc, st, HOLD_TIMES_NS[-1]) for proc in HOLD_PROCESS for st, _, _ in HOLD_STATES)


def hold_conditions():
    """'25 C, VDD 1.2 V, VDDH 3.3 V': the held input's temperature and supplies."""
    typ = spice.corner(next(iter(CORNERS)))
    return f"{HOLD_TEMP_C} C, VDDL {typ['vddl']:g} V, VDDH {typ['vddh']:g} V"


def hold_section(cell, res):
    cdef = res["subjects"][cell].cdef
    inp = bench.shifter(cdef)[0]
    limit, last = fmt(HOLD_LIMIT_A, "A"), fmt(HOLD_TIMES_NS[-1] * 1e-9, "s")
    head = [f"kit corner ({hold_conditions()})"] + [f"{inp} {word}, {fmt(t * 1e-9, 's')}"
                                                    for _, _, word in HOLD_STATES for t in HOLD_TIMES_NS]
    rows = [head] + [[proc] + [fmt(held(res, cell, proc, st, t), "A") for st, _, _ in HOLD_STATES for t in HOLD_TIMES_NS]
                     for proc in HOLD_PROCESS]
    words = [word for _, _, word in HOLD_STATES]
    summary = [[f"held VDDH current after {last}, mismatch"] + [f"{inp} {w}" for w in words],
               [f"samples (seeds 1..{HOLD_MC_N})"] + [str(HOLD_MC_N) for _ in words],
               [f"over {limit}"] + [str(len(held_over(res, cell, st))) for st, _, _ in HOLD_STATES],
               [f"seeds over {limit}"] + [" ".join(map(str, held_over(res, cell, st))) or "none"
                                          for st, _, _ in HOLD_STATES]]
    top = [max(range(1, HOLD_MC_N + 1), key=lambda s: held(res, cell, "mc", st, s)) for st, _, _ in HOLD_STATES]
    summary.append(["largest"] + [fmt(held(res, cell, "mc", st, s), "A") for (st, _, _), s in zip(HOLD_STATES, top)])
    summary.append(["seed of the largest"] + [str(s) for s in top])
    seeds = [["mismatch seed"] + [f"{inp} {w}" for w in words]]
    seeds += [[str(s)] + [fmt(held(res, cell, "mc", st, s), "A") for st, _, _ in HOLD_STATES]
              for s in range(1, HOLD_MC_N + 1)]
    return f"""## Held input: VDDH current at the kit's process corners and over mismatch

{inp} rises (or falls) once, the bench's 1 ns edge from the settled DC state of the level it
leaves (5 fF load, one instance), and is then held; the table gives the current drawn from VDDH
{' and '.join(fmt(t * 1e-9, 's') for t in HOLD_TIMES_NS)} after the edge starts, at each of the kit's
MOS sections ({', '.join(f'mos_{p}' for p in HOLD_PROCESS)} of cornerMOSlv.lib and cornerMOShv.lib),
{hold_conditions()} (flow/bench.py hold_deck: Gear, abstol 1e-15 A, {spice.LONG_STEPS} steps per run).
After {last} the transient has settled: a node held by fA currents can take a second to reach
its DC state (the {fmt(HOLD_TIMES_NS[0] * 1e-9, 's')} value is on the way) and can stall short of it. A held current
above {limit} counts as a static current path (a row of tests/unmet.tsv); below it the value is a
leakage level whose size, at such a node, depends on the solver's path (the same sample 1 pA at
its operating point, 100-200 pA in a transient), so tests/gates/hold.py compares only the
verdict of those samples. The static currents of the bench table above are the Liberty's
operating points at typ, slow and fast.

{table(rows)}

Mismatch: the kit's mos_tt_mismatch sections, seeds 1..{HOLD_MC_N} (the draws of `.option seed=N`), each
sample one drawn cell, {inp} held {last} after the edge into each state (same seed: the same cell).
tests/gates/hold.py re-simulates every corner and the samples nearest {limit} on its own decks.

{table(summary)}

{table(seeds)}
"""


def vddl_section(cell, res):
    kitname = res["subjects"][cell].cdef.kit_cell["name"]
    c = spice.corner(SLOW)
    rows = [["cell", "lowest working VDDL", "deciding VDDL points"]]
    for x in (cell, kitname):
        v = res["vddl"][x]
        if v["value"] is not None:
            shown = [(t, p) for t, p in v["tried"] if grid(t) in (grid(v["value"]) - 1, grid(v["value"]))]
        else:
            shown = v["tried"]
        rows.append([x, f"{v['value']:.2f} V" if v["value"] is not None else "none",
                     " ".join(f"{t:.2f}{'' if not p else 'x'}" for t, p in shown)])
    return f"""## Lowest working VDDL (slow corner, VDDH {c['vddh']:g} V)

The full bench (both settled edges and the pulse) at {c['mos']}, {c['temp']} C, VDDH {c['vddh']:g} V,
with VDDL on a {VDDL_GRID_V * 1e3:g} mV grid; the cell works when every figure is measured and every
pulse sample lies within 10 % of the rail its function gives. The value works and
{VDDL_GRID_V * 1e3:g} mV below fails: both points are simulated and listed (an x marks the point that
failed). Search: the committed value and {VDDL_GRID_V * 1e3:g} mV below first; when they do not decide,
bisection by count between {VDDL_FLOOR_V:.2f} V (must fail) and {c['vddl']:g} V (must work).
{kitname}: tests/fixtures/kit_cells.json (bisection, once).

{table(rows)}
"""


def estimate_section(cell, res):
    cdef = res["subjects"][cell].cdef
    lo, hi = "VDDL", "VDDH"
    rows = [["figure"] + [short(c) for c in CORNERS]]
    for key, what in (("e_dyn", "alpha C V^2 (extracted C + load)"), ("e_sc", "short-circuit (F7, pairs)")):
        for sup, pin in (("vddl", lo), ("vddh", hi)):
            rows.append([f"{what}, from {pin}, per cycle"] + [fmt(res["est"][(cell, c)][f"{key}_{sup}"], "J")
                                                              for c in CORNERS])
    for sup, pin in (("vddl", lo), ("vddh", hi)):
        rows.append([f"estimate total, from {pin}, per cycle"]
                    + [fmt(res["est"][(cell, c)][f"e_dyn_{sup}"] + res["est"][(cell, c)][f"e_sc_{sup}"], "J")
                       for c in CORNERS])
        rows.append([f"simulated (bench), from {pin}, full cycle"]
                    + [fmt(res["bench"][(cell, c)][f"e_{sup}_cycle"], "J") for c in CORNERS])
    typ = next(iter(CORNERS))
    e = res["est"][(cell, typ)]
    nodes = [["node", "capacitance", "level, input low", "input high", "charged from"]]
    for n, ctot, vlo, vhi, sup in e["nodes"]:
        nodes.append([n, fmt(ctot, "F"), fmt(vlo, "V"), fmt(vhi, "V"),
                      sup.upper() if sup else "does not swing"])
    pairs = [["pair (gate -> output)", "supply", "beta", "VT"]]
    for g, o, sup, beta, vt in e["pairs"]:
        pairs.append([f"{g} -> {o}", sup.upper(), fmt(beta, "A/V2"), fmt(vt, "V")])
    return f"""## Energy per cycle: estimates from the extracted capacitances (context only)

Never a pass mark. Formulas from F7 (../shared/docs/003_*.txt), as flow/estimate.py applies them:
- alpha C V^2 f: every node that swings (more than {estimate.SWING_FRAC:.0%} of the lower supply between the
  operating points with the input low and high) charges once per input cycle (alpha = 1 per cycle),
  from the supply nearest its high level; a capacitor C from it to a node o draws C (dV - dV_o) V_s
  on its rising edge. E = sum over nodes, P = E f. Capacitors: build/pex/{cell}.spice plus the 5 fF load;
  device (gate, junction) capacitances are inside the models and not counted.
- short-circuit: F7's Imean = 2 (2/T) int beta/2 (Vin - VT)^2 dt over a linear edge gives
  P_sc = beta/12 (V - 2 VT)^3 t_rf / T, so E_sc = beta/12 (V - 2 VT)^3 t_rf per cycle, for each complementary
  pair (beta the smaller device's, VT the mean of VTn and |VTp|, both fitted to the square law at
  |Vgs| = 3V/8 and V/2; t_rf = the bench's {bench.RAMP * 1e9:g} ns input ramp). Ratioed stages (the mirror) have
  no F7 formula: their crowbar charge is in the gap to the simulated energy.

{table(rows)}

Nodes and pairs at {short(typ)}:

{table(nodes)}

{table(pairs)}
"""


def doc_line(cdef):
    d = doc_figures(cdef.document)
    if d is None:
        return f"{cdef.document or 'no document label'}: not found in ../shared/docs/000_*.txt"
    parts = [f"{k} {fmt(d[k], 's')}" for k in ("tr", "tf") if k in d]
    if "pwr" in d:
        parts.append(f"average power {fmt(d['pwr'], 'W')}")
        if "period" in d:
            parts.append(f"times the pulse period {fmt(d['period'], 's')}: {fmt(d['pwr'] * d['period'], 'J')} per cycle")
    return (f"{cdef.document} (0.35 um process, the deck's sources {d['sources']}, no load, the whole deck's "
            f"average power): " + ", ".join(parts))


def tail_section(cell, res):
    cdef = res["subjects"][cell].cdef
    inp = bench.shifter(cdef)[0]
    window, end = fmt(spice.ENERGY_WINDOW_NS * 1e-9, "s"), fmt(spice.TAIL_NS * 1e-9, "s")
    decade = fmt(spice.TAIL_NS * 1e-10, "s")
    rows = [["energy after the window"] + [short(c) for c in CORNERS]]
    for sup in bench.SUPPLY_NETS:
        for e, word in (("rise", "rising"), ("fall", "falling")):
            for key, span in (("tail", f"{window} to {end}"), ("tailD", f"{decade} to {end}")):
                rows.append([f"energy from {sup.upper()}, {inp} {word}, {span}"]
                            + [fmt(res["tail"][(cell, c)][f"{key}_{sup}_{e}"], "J") for c in CORNERS])
    return f"""## Energy after the window

What each edge of {cell} still draws after the {window} of the energy figures above: the bench's
settled edges (same edge, load and corners) run on to {end} after the edge starts (flow/bench.py
deck(tail_ns=...): Gear, chgtol 1e-20, abstol 1e-15 A, {spice.LONG_STEPS} steps), and each supply's energy
from the window's end to {end}, and over its last decade ({decade} to {end}), less the settled static
current of the state reached, as in the window figure. The window figure plus the first is the
energy of an edge followed by {end} of rest; the last decade is what a 1/t tail still adds per decade
at {end} (near zero: settled). Not run for {cdef.kit_cell['name']}. tests/gates/tail.py re-simulates every
figure on its own deck.

{table(rows)}
"""


def main_table(cell, res):
    cdef = res["subjects"][cell].cdef
    kitname = cdef.kit_cell["name"]
    head = ["figure"] + [f"{n} {short(c)}" for c in CORNERS for n in (cell, kitname)]
    rows = [head, [AREA[1]] + [fmt(res["areas"][n][0], "um2") for c in CORNERS for n in (cell, kitname)]]
    for key, label, unit in figures(cdef):
        rows.append([label] + [fmt(res["bench"][(n, c)].get(key), unit) for c in CORNERS for n in (cell, kitname)])
    return table(rows)


def render(cell, res):
    cdef = res["subjects"][cell].cdef
    kitname = cdef.kit_cell["name"]
    inp, out = bench.shifter(cdef)
    areas = res["areas"]
    corners = "; ".join(f"{short(c)} = {CORNERS[c]['mos']}, {CORNERS[c]['temp']} C, "
                        + ", ".join(f"{p.name} {CORNERS[c][p.supply]} V" for p in cdef.powers) for c in CORNERS)
    unmet = unmet_rows(cell, res)
    window = f"{spice.ENERGY_WINDOW_NS:g} ns"
    return f"""# {cell} vs the kit's {kitname}

{cdef.title}.
Written by the build (`make report`: flow/report.py into build/reports/, published here by `make`);
tests/gates/sim.py fails when any table of this file, reports/README.md or the {cell} rows of
tests/unmet.tsv disagree with the build's, and when {cell}'s figures disagree with the committed
Liberty at the bench point ({bench.BENCH_SLEW_NS:g} ns, {bench.BENCH_LOAD_PF:g} pF); tests/gates/xcheck.py and
tests/gates/xcheck_report.py re-simulate {cell}'s bench figures, its lowest VDDL, a fixed few
Monte-Carlo seeds and the estimates on their own decks and recompute the Monte-Carlo statistics;
every figure of {kitname} this file takes from tests/fixtures/kit_cells.json is re-simulated by
tests/gates/xcheck_report.py's own decks, and a fixed sample of it by the flow's bench (report_kit);
tests/gates/hold.py and tests/gates/tail.py re-simulate the held currents and the energy after the window.

Bench, the same definition for both cells: the input from an ideal source with the
reference documents' 1 ns edge (0.6 ns 20-80 %), starting from the settled DC state of the
level it leaves; load 5 fF to ground at the output. {cell}: its Liberty (flow/char.py on its
Magic-extracted netlist, build/pex, with parasitic C) at that index point: cell_rise/cell_fall by
timing sense, internal_power per supply plus 1/2 C V^2 of the load on the output's supply,
leakage_power per state and supply over its voltage. {kitname}: flow/bench.py on the kit's own
netlist ({cdef.kit_cell['library']}.spi, pins {' '.join(f'{a}={b}' for a, b in cdef.kit_cell['pins'].items())}), measured once into
tests/fixtures/kit_cells.json (make kit-fixture).
Corners: {corners}.
Delays from the input's 50 % to the output's 50 %, each of its own supply. Energy per transition,
per supply: the supply's energy over the {window} after the input edge starts, less its settled
static current (before the input's 50 % point that of the state left, after it that of the state
reached); it includes the load's charge (C V^2 from the output's supply when {out} rises). A full
cycle is the sum of both edges; the comparison with {kitname} uses it, not single edges. Static
currents: operating point (settled DC). Area: bounding box of all drawn layers
({cell} {areas[cell][1]:.3f} x {areas[cell][2]:.3f} um, {kitname} {areas[kitname][1]:.3f} x {areas[kitname][2]:.3f} um).

{main_table(cell, res)}

{tail_section(cell, res)}
{vddl_section(cell, res)}
{mc_section(cell, res)}
{hold_section(cell, res)}
{estimate_section(cell, res)}
Worse than {kitname} by more than the measurement tolerance (also rows of tests/unmet.tsv):
{', '.join(sorted({f'{r[0]} ({r[3].split("/")[1].split("_")[0]})' for r in unmet})) or 'none'}.

Reference document, for context only (never a pass mark): {doc_line(cdef)}.
"""


def ranking(res, cells):
    """reports/README.md: every cell and kit cell of `cells`' reports, one row each."""
    typ = next(iter(CORNERS))
    names = list(cells) + sorted({res["subjects"][c].cdef.kit_cell["name"] for c in cells})
    cols = [("area", "um2", lambda n: res["areas"][n][0])]
    for key, what in (("delay_rise", "delay rise"), ("delay_fall", "delay fall"),
                      ("e_vddl_cycle", "energy/cycle VDDL"), ("e_vddh_cycle", "energy/cycle VDDH"),
                      ("i_vddh_lo", "static VDDH, input low"), ("i_vddh_hi", "static VDDH, input high")):
        cols.append((f"{what} {short(typ)}", UNITS[key], lambda n, key=key: res["bench"][(n, typ)][key]))
    cols.append((f"static VDDH, input low {short(SLOW)}", "A", lambda n: res["bench"][(n, SLOW)]["i_vddh_lo"]))
    last = fmt(HOLD_TIMES_NS[-1] * 1e-9, "s")
    ours = lambda n: n in res["hold"]   # noqa: E731  (the kit cell is not held: "-")
    cols.append((f"held VDDH {last}, worst kit corner", "A", lambda n: held_worst(res, n) if ours(n) else None))
    cols.append((f"held VDDH over {fmt(HOLD_LIMIT_A, 'A')}, mismatch /{len(HOLD_STATES) * HOLD_MC_N}", "",
                 lambda n: sum(len(held_over(res, n, st)) for st, _, _ in HOLD_STATES) if ours(n) else None))
    cols.append(("lowest VDDL (slow)", "V", lambda n: res["vddl"][n]["value"]))
    cols.append((f"MC failures /{res['mc_n']}", "", lambda n: len(failing(res["mc"][n]))))
    rows = [["cell"] + [c[0] for c in cols]]
    for n in names:
        row = [n]
        for _, unit, get in cols:
            vals = [get(x) for x in names]
            v = get(n)
            rank = 1 + sum(1 for x in vals if x is not None and v is not None and x < v)
            text = f"{v:.2f} V" if unit == "V" and v is not None else str(v) if unit == "" else fmt(v, unit)
            row.append(f"{text} ({rank})" if v is not None else "-")
        rows.append(row)
    return f"""# coshift cells ranked

Written by the build (`make report`, flow/report.py {' '.join(cells)}); tests/gates/sim.py checks it
against the build's like the per-cell reports, tests/gates/xcheck_report.py recomputes the ranks. Each figure with its rank in parentheses (1 = smallest =
best; energy per cycle is the bench's full cycle, both edges). The per-cell reports (reports/CELL.md)
hold every corner, the definitions and the context (estimates, the documents' figures).
The static VDDH columns are operating points at typ and slow; the held columns hold the input
for {fmt(HOLD_TIMES_NS[-1] * 1e-9, "s")} at each of the kit's MOS sections {"/".join(HOLD_PROCESS)} ({hold_conditions()}; the largest of
both states) and over {HOLD_MC_N} mismatch samples per state (samples over {fmt(HOLD_LIMIT_A, "A")}, both states): a
cell that ranks first at typ can still draw uA at another corner. The kit cell is not held ("-").

{table(rows)}
"""


def beyond(a, b, tol):
    """True when a exceeds b by more than the tolerance (rel, floor)."""
    rel, floor = tol
    return a - b > max(floor, rel * max(abs(a), abs(b)))


def close(a, b, tol):
    return not beyond(a, b, tol) and not beyond(b, a, tol)


VDDL_LABEL = "lowest working VDDL (slow)"
MC_LABEL = f"Monte-Carlo functional failures (slow, VDDL {MC_VDDL_V:.2f} V)"


def unmet_rows(cell, res):
    """[figure, goal, measured, cell/corner] for every figure where ours exceeds the
    kit's by more than the measurement tolerance (AGREE); lowest VDDL and
    Monte-Carlo failures: any excess (grid points and counts); every held state
    (kit corner, and mismatch samples) over HOLD_LIMIT_A after the last hold time."""
    cdef = res["subjects"][cell].cdef
    kitname = cdef.kit_cell["name"]
    labels = {k: lab for k, lab, _ in figures(cdef)}
    rows = []
    areas = res["areas"]
    if areas[cell][0] > areas[kitname][0]:
        rows.append([AREA[1], f"<= {fmt(areas[kitname][0], 'um2')} ({kitname})", fmt(areas[cell][0], "um2"),
                     f"{cell}/all"])
    for c in CORNERS:
        for key in UNMET_KEYS:
            ours, kits = res["bench"][(cell, c)][key], res["bench"][(kitname, c)][key]
            if beyond(ours, kits, AGREE[UNITS[key]]):
                rows.append([labels[key], f"<= {fmt(kits, UNITS[key])} ({kitname})", fmt(ours, UNITS[key]),
                             f"{cell}/{c}"])
    ours, kits = res["vddl"][cell]["value"], res["vddl"][kitname]["value"]
    if ours is None or (kits is not None and ours > kits + VDDL_GRID_V / 2):
        rows.append([VDDL_LABEL, f"<= {kits:.2f} V ({kitname})" if kits is not None else "a value",
                     f"{ours:.2f} V" if ours is not None else "none", f"{cell}/{SLOW}"])
    ours, kits = len(failing(res["mc"][cell])), len(failing(res["mc"][kitname]))
    if ours > kits:
        rows.append([MC_LABEL, f"<= {kits} of {res['mc_n']} ({kitname})", f"{ours} of {res['mc_n']}",
                     f"{cell}/{SLOW}"])
    typ = spice.corner(next(iter(CORNERS)))
    where = f"{typ['vddl']:.2f}V_{typ['vddh']:.2f}V_{HOLD_TEMP_C}C".replace(".", "p")
    last = HOLD_TIMES_NS[-1]
    for st, _, word in HOLD_STATES:
        label = f"held current from VDDH, {bench.shifter(cdef)[0]} {word}, {fmt(last * 1e-9, 's')} after the edge"
        goal = f"<= {fmt(HOLD_LIMIT_A, 'A')} (no static current path)"
        rows += [[label, goal, fmt(held(res, cell, proc, st, last), "A"), f"{cell}/{proc}_{where}"]
                 for proc in HOLD_PROCESS if held(res, cell, proc, st, last) > HOLD_LIMIT_A]
        over = held_over(res, cell, st)
        if over:
            rows.append([f"{label}, mismatch samples over {fmt(HOLD_LIMIT_A, 'A')}", f"0 of {HOLD_MC_N}",
                         f"{len(over)} of {HOLD_MC_N}", f"{cell}/tt_mismatch_{where}"])
    return rows


def read_unmet(path=UNMET):
    lines = Path(path).read_text().splitlines()
    return lines[0], [ln.split("\t") for ln in lines[1:] if ln.strip()]


UNMET_HEAD = "figure\tgoal\tmeasured\tcell/corner"


def merge_unmet(cells, rows, path=UNMET):
    """Replace the rows of `cells` (last column starting 'CELL/') in tests/unmet.tsv by
    `rows`; every other row (other cells', 'roadmap/...') stays as it is."""
    head, old = read_unmet(path) if Path(path).is_file() else (UNMET_HEAD, [])
    mine = [i for i, r in enumerate(old) if any(r[-1].startswith(f"{c}/") for c in cells)]
    at = mine[0] if mine else len(old)                # where the cells' rows stood
    keep = [r for i, r in enumerate(old) if i not in mine]
    at -= sum(1 for i in mine if i < at)
    tmp = Path(path).with_suffix(".tsv.tmp")
    tmp.write_text("\n".join([head] + ["\t".join(r) for r in keep[:at] + rows + keep[at:]]) + "\n")
    publish(tmp, path)


def cell_rows(lines, cells):
    """The rows of `cells` among tests/unmet.tsv's lines (column lists)."""
    return [r for r in lines if any(r[-1].startswith(f"{c}/") for c in cells)]


# ---------------------------------------------------------------- reading back
def tables(text):
    """{header row (tuple): {row label: [cells]}} of every markdown table in text."""
    out, head = {}, None
    for ln in text.splitlines():
        if not ln.startswith("|"):
            head = None
            continue
        cells_ = [x.strip() for x in ln.strip().strip("|").split("|")]
        if head is None:
            head = tuple(cells_)
            out[head] = {}
        elif set(cells_) != {"---"}:
            out[head][cells_[0]] = cells_[1:]
    return out


def same_cell(a, b):
    """A committed table cell against a fresh one: numbers with a unit within FRESH
    (a trailing rank "(n)" must be equal), anything else equal."""
    rank = re.compile(r"^(.*?)( \(\d+\))?$")
    (va, ra), (vb, rb) = rank.match(a).groups(), rank.match(b).groups()
    ua, ub = unit_of(va), unit_of(vb)
    if ua and ua == ub and ra == rb:
        return close(unfmt(va), unfmt(vb), FRESH[ua])
    return a == b


def compare_text(name, committed, fresh):
    """Problems (one line each) between the tables of a committed file and a fresh rendering."""
    bad = []
    old, new = tables(committed), tables(fresh)
    for head, rows in new.items():
        if head not in old:
            bad.append(f"{name}: no table '{' | '.join(head)}'")
            continue
        for label in old[head].keys() - rows.keys():
            bad.append(f"{name}: extra row '{label}' in table '{head[0]} | {head[1]}'")
        for label, cells_ in rows.items():
            have = old[head].get(label)
            if have is None:
                bad.append(f"{name}: no row '{label}' in table '{head[0]} | {head[1]}'")
                continue
            for col, a, b in zip(head[1:], have, cells_):
                if not same_cell(a, b):
                    bad.append(f"{name}: {label}, {col}: committed {a}, fresh {b}")
            if len(have) != len(cells_):
                bad.append(f"{name}: row '{label}' has {len(have)} cells, fresh {len(cells_)}")
    for head in old.keys() - new.keys():
        bad.append(f"{name}: stale table '{' | '.join(head)}'")
    return bad


def compare(cell, res, report_text, unmet_lines):
    """Problems (one line each) between a fresh measurement and the committed
    report text and unmet rows (list of column lists)."""
    bad = compare_text(f"{cell}.md", report_text, render(cell, res))
    want = {(r[0], r[3]): r for r in unmet_rows(cell, res)}
    have = {(r[0], r[3]): r for r in unmet_lines if len(r) == 4 and r[3].startswith(f"{cell}/")}
    for k in want.keys() - have.keys():
        bad.append(f"tests/unmet.tsv lacks row: {k[0]} at {k[1]} (measured {want[k][2]}, goal {want[k][1]})")
    for k in have.keys() - want.keys():
        bad.append(f"tests/unmet.tsv has a stale row: {k[0]} at {k[1]}")
    for k in want.keys() & have.keys():
        for i, what in ((1, "goal"), (2, "measured")):
            a, b = (x[i].split(" (")[0].removeprefix("<= ") for x in (have[k], want[k]))
            if not same_cell(a, b):
                bad.append(f"tests/unmet.tsv {k[0]} at {k[1]}: {what} {have[k][i]}, fresh {want[k][i]}")
    return bad


def read_report(cell, text):
    """({(name, corner): {key: value}}, {name: area}, problems) from a report's bench table."""
    cdef = celldef.load(cell)
    kitname = cdef.kit_cell["name"]
    cols = [(n, c) for c in CORNERS for n in (cell, kitname)]
    head = tuple(["figure"] + [f"{n} {short(c)}" for n, c in cols])
    rows = tables(text).get(head, {})
    figs, areas, bad = {col: {} for col in cols}, {}, []
    if not rows:
        return figs, areas, [f"report has no table '{' | '.join(head)}'"]
    for key, label, _ in [AREA] + figures(cdef):
        if label not in rows:
            bad.append(f"report has no row '{label}'")
            continue
        for (n, c), text_ in zip(cols, rows[label]):
            try:
                value = unfmt(text_)
            except FlowError as e:
                bad.append(f"report row '{label}' {n} {short(c)}: {e}")
                continue
            if key == "area":
                areas[n] = value
            else:
                figs[(n, c)][key] = value
    return figs, areas, bad


def labels(cell):
    return {k: lab for k, lab, _ in figures(celldef.load(cell))}


def liberty_figures(cell, corner, lib_path):
    """({key: SI value}, {key: where it comes from}, problems) of `cell` in a Liberty at
    the bench point (bench.BENCH_SLEW_NS, bench.BENCH_LOAD_PF), in the bench's
    definitions: delay by timing sense from cell_rise/cell_fall; energy per input edge
    and supply = internal_power of the output's edge for that pg pin plus, on the
    output's supply, the load's 1/2 C V^2 (which the Liberty leaves to the tool);
    full cycle = both edges; static current = leakage_power of the state and pg pin
    over its voltage."""
    lib = libcheck.parse(lib_path)
    where = f"{cell} {short(corner)}: {Path(lib_path).name}"
    cg = next((g for g in lib.sub("cell") if g.name == cell), None)
    if cg is None:
        return {}, {}, [f"{where} has no cell {cell}"]
    volts = {a[0]: float(a[1]) for a in lib.complex.get("voltage_map", [])}
    inputs = [p for p in cg.sub("pin") if p.attrs.get("direction") == "input"]
    outputs = [p for p in cg.sub("pin") if p.attrs.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or not outputs[0].sub("timing"):
        return {}, {}, [f"{where}: {cell} is not a one-input, one-output cell with a timing arc"]
    inp, out = inputs[0].name, outputs[0]
    timing = out.sub("timing")[0]
    sense = timing.attrs.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        return {}, {}, [f"{where}: timing_sense {sense} is not a unate sense"]
    out_edge = {e: (e if sense == "positive_unate" else ("fall" if e == "rise" else "rise")) for e in bench.EDGES}
    slew, load = bench.BENCH_SLEW_NS, bench.BENCH_LOAD_PF
    figs, src, bad = {}, {}, []

    def at_point(group):
        i1, i2, rows = libcheck.table(lib, group)
        if slew not in i1 or load not in i2:
            bad.append(f"{where}: {group.kind} (line {group.line}) has no index point ({slew}, {load})")
            return None
        return rows[i1.index(slew)][i2.index(load)]

    cdef = celldef.load(cell)
    supply_pin = {s: cdef.supply_pin(s).name for s in bench.SUPPLY_NETS}
    for e in bench.EDGES:
        g = timing.sub(f"cell_{out_edge[e]}")
        value = at_point(g[0]) if g else None
        if not g:
            bad.append(f"{where}: no cell_{out_edge[e]} table")
        if value is not None:
            figs[f"delay_{e}"], src[f"delay_{e}"] = value * 1e-9, f"Liberty cell_{out_edge[e]}"
        for sup, pg in supply_pin.items():
            ip = [g for g in out.sub("internal_power") if g.attrs.get("related_pg_pin") == pg]
            tab = ip[0].sub(f"{out_edge[e]}_power") if ip else []
            if not tab:
                bad.append(f"{where}: no internal_power {out_edge[e]}_power for {pg}")
                continue
            value = at_point(tab[0])
            if value is None:
                continue
            switching = 0.5 * load * 1e-12 * volts[pg] ** 2 if out.attrs.get("related_power_pin") == pg else 0.0
            figs[f"e_{sup}_{e}"] = value * 1e-12 + switching
            src[f"e_{sup}_{e}"] = f"Liberty {pg} {out_edge[e]}_power + {fmt(switching, 'J')} (1/2 C V^2)"
    for sup in bench.SUPPLY_NETS:
        if all(f"e_{sup}_{e}" in figs for e in bench.EDGES):
            figs[f"e_{sup}_cycle"] = sum(figs[f"e_{sup}_{e}"] for e in bench.EDGES)
            src[f"e_{sup}_cycle"] = "the sum of both edges' Liberty figures"
    for st, when in (("hi", inp), ("lo", f"!{inp}")):
        for sup, pg in supply_pin.items():
            g = [g for g in cg.sub("leakage_power")
                 if g.attrs.get("when") == when and g.attrs.get("related_pg_pin") == pg]
            if len(g) != 1:
                bad.append(f"{where}: {len(g)} leakage_power groups for when {when}, {pg}")
                continue
            figs[f"i_{sup}_{st}"] = float(g[0].attrs["value"]) * 1e-12 / volts[pg]
            src[f"i_{sup}_{st}"] = f"Liberty leakage_power when {when} {pg} / {volts[pg]} V"
    return figs, src, bad


def liberty_problems(cell, corner, figures, lib_path):
    """Problems (one line each) between one corner's bench figures of `cell` (delays,
    energy per supply per edge, static currents; SI units) and the cell's Liberty
    at the bench point (liberty_figures), within AGREE."""
    lib_figs, src, bad = liberty_figures(cell, corner, lib_path)
    where = f"{cell} {short(corner)}: {Path(lib_path).name}"
    label = labels(cell)
    for key, want in lib_figs.items():
        if key.endswith("_cycle") or key not in figures:
            continue
        if not close(figures[key], want, AGREE[UNITS[key]]):
            bad.append(f"{where}: {label[key]} {fmt(figures[key], UNITS[key])}, {src[key]} "
                       f"{fmt(want, UNITS[key])}")
    return bad


def write(final, text):
    tmp = final.with_suffix(final.suffix + ".tmp")
    tmp.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(text)
    publish(tmp, final)


def read_built(out=OUT):
    """(res, cells, {cell or 'README': text}, unmet rows) of the build's reports."""
    data = Path(out) / DATA
    if not data.is_file():
        raise FlowError(f"missing {data} (make report)")
    res, cells = from_json(data.read_text())
    texts = {}
    for name, path in [(c, Path(out) / f"{c}.md") for c in cells] + [("README", Path(out) / RANKING.name)]:
        if not path.is_file():
            raise FlowError(f"missing {path} (make report)")
        texts[name] = path.read_text()
    path = Path(out) / UNMET.name
    if not path.is_file():
        raise FlowError(f"missing {path} (make report)")
    return res, cells, texts, read_unmet(path)[1]


def built_problems(res, cells, texts, rows, views=BUILD / "views"):
    """The build's reports against what they are made of: every text and row exactly
    as rendered from report.json; our bench figures exactly the Liberty's in `views`,
    the kit's exactly the fixture's (a report older than its Liberty or fixture fails)."""
    bad = [f"build/reports/{c}.md is not what report.json renders" for c in cells if texts[c] != render(c, res)]
    if texts["README"] != ranking(res, cells):
        bad.append("build/reports/README.md is not what report.json renders")
    if rows != [r for c in cells for r in unmet_rows(c, res)]:
        bad.append("build/reports/unmet.tsv is not what report.json renders")
    fixture = kitcells.load()
    for name, sj in res["subjects"].items():
        for c in CORNERS:
            want = (kitcells.entry_for(sj.cdef, fixture)["bench"][c] if sj.of_kit
                    else liberty_figures(name, c, Path(views) / f"coshift_{c}.lib")[0])
            if res["bench"][(name, c)] != want:
                bad.append(f"build/reports: {name} at {c} differs from its "
                           f"{'fixture' if sj.of_kit else 'Liberty in ' + str(views)}")
    return bad


def published_problems(res, cells, committed, unmet_lines, ranked=None):
    """Problems (one line each) of the committed reports {cell or 'README': text} and
    tests/unmet.tsv's lines against `res` (report.FRESH tolerances); the README's
    ranking against the ranking of the cells `ranked` (None: not compared)."""
    bad = [p for c in cells for p in compare(c, res, committed.get(c, ""), unmet_lines)]
    if ranked is not None:
        bad += compare_text(RANKING.name, committed.get("README", ""), ranking(res, ranked))
    return bad


def committed_texts(cells):
    """{cell or 'README': text of reports/} ('' when missing)."""
    paths = [(c, REPORTS / f"{c}.md") for c in cells] + [("README", RANKING)]
    return {k: p.read_text() if p.is_file() else "" for k, p in paths}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="+")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--publish", action="store_true", help="build/reports/ -> reports/, rows into tests/unmet.tsv")
    mode.add_argument("--check", action="store_true", help="build/reports/ against reports/ and tests/unmet.tsv")
    mode.add_argument("--mc", type=int, metavar="N", help="Monte-Carlo only, N samples, to build/mc/CELL.md")
    a = ap.parse_args()
    for cell in a.cells:
        check_cell(cell)
    if a.mc is not None and a.mc < 1:
        raise FlowError(f"--mc {a.mc}: the sample count must be 1 or more")
    if a.publish or a.check:
        res, cells, texts, rows = read_built()
        if sorted(cells) != sorted(a.cells):
            raise FlowError(f"build/reports holds {' '.join(cells)}, not {' '.join(a.cells)} (make report)")
        bad = built_problems(res, cells, texts, rows)
        if a.check:
            bad += published_problems(res, cells, committed_texts(cells), read_unmet()[1], ranked=cells)
            print("reports: " + ("agree with build/reports" if not bad else "; ".join(bad)))
            return 1 if bad else 0
        if bad:
            raise FlowError(f"build/reports is stale: {bad[0]} (make report)")
        for name in cells + ["README"]:
            final = RANKING if name == "README" else REPORTS / f"{name}.md"
            write(final, texts[name])
        merge_unmet(cells, rows)
        print(f"reports: published {len(cells)} reports and README.md to {REPORTS}, {len(rows)} rows into {UNMET}")
        return 0
    # kept after the run: a failed bench names its log in here
    run_dir = fresh_dir(BUILD / ("mc_runs" if a.mc else "report_runs"))
    if a.mc:
        res = measure_all(a.cells, run_dir, mc_n=a.mc, only_mc=True)
        for cell in a.cells:
            final = MC_DIR / f"{cell}.md"
            write(final, f"# {cell}: {a.mc} Monte-Carlo samples\n\n" + mc_section(cell, res))
            print(f"mc: {final}, {len(failing(res['mc'][cell]))} of {a.mc} samples fail")
        return 0
    res = measure_all(a.cells, run_dir)
    rows = [r for c in a.cells for r in unmet_rows(c, res)]
    for f in [OUT / f"{c}.md" for c in a.cells] + [OUT / RANKING.name, OUT / UNMET.name, OUT / DATA]:
        retire(f)
    for cell in a.cells:
        write(OUT / f"{cell}.md", render(cell, res))
        v = res["vddl"][cell]
        print(f"report: {OUT / (cell + '.md')} (lowest VDDL {v['value']} V {v['search']}, "
              f"{len(v['tried'])} points simulated)")
    write(OUT / RANKING.name, ranking(res, a.cells))
    write(OUT / UNMET.name, "\n".join([UNMET_HEAD] + ["\t".join(r) for r in rows]) + "\n")
    write(OUT / DATA, to_json(res, a.cells))          # last: its presence marks a complete set
    print(f"report: {OUT}: README.md, {len(rows)} unmet rows, {DATA}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main) or 0)
