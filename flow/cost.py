#!/usr/bin/env python3
"""What a test run costs, per build step and per gate, and what it will cost
with more cells.

  cost.py step NAME [CELL] -- CMD...   run CMD as build step NAME (of CELL, for a
                                       per-cell step), recording its wall time and
                                       core-seconds (make's recipes use this)
  cost.py --total START                record the whole run's wall time since START
                                       (seconds since the epoch) and its cores
  cost.py [--log FILE] [--write]       the table of the last run (`make cost`);
                                       --write also refreshes tests/cost.tsv, the
                                       gate times tests/run.py schedules by, and
                                       the ci/ rows of tests/unmet.tsv (a 2-core
                                       run's cost over the budget)
  cost.py --log FILE --against FILE2   the per-cell increment measured as the
                                       difference of two runs with different cell
                                       counts (COSHIFT_CELLS), per step and gate

Records (build/cost/records.jsonl, one JSON line each, appended by
common.record_cost): `step` (a make recipe), `gate` (tests/run.py), `run` (every
tool run through common.run, tagged with the step or gate it belongs to).
A tool run belongs to a cell when the cell's name is a word of its command or
its folder; a step or gate's per-cell part is the mean over the run's cells of
their tool runs, its fixed part the rest.  Runs in one folder that names no cell
(a batched DRC run, the block) count as fixed that way; --against measures them
too: the per-cell part of every step and gate that passed in both runs is
(core-s of the larger run - core-s of the smaller) / (the difference in cells).
A logic cell (LH, HL, iso) goes through every step and gate; a physical-only
cell (tie, fill, tap) through the layout steps and gates (PHYSICAL_RE).  The
projection to the roadmap's 12 and 25 cells adds their per-cell parts to the
fixed part, on 2 cores as the measured run packed them (its wall time per
core-second, when it ran on 2 cores; else core-seconds / 2).
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BUILD, ROOT, FlowError, main_guard, publish  # noqa: E402

LOG = BUILD / "cost" / "records.jsonl"
TABLE = ROOT / "tests" / "cost.tsv"
# the roadmap's releases: 1 = 7 logic cells (C1-C7) and 5 physical-only (tie high
# and low, fill 1/2/4, or a tap); 2 = 25 cells; and the same counts all logic
PROJECT_TO = {12: (7, 5), 25: (20, 5), "12 ": (12, 0), "25 ": (25, 0)}
PHYSICAL_RE = re.compile(r"step:(gds|netlist|pex|lef)|gate:(drc|lvs|lef|xor)\.")
CORES = 2


def step(name, cell, cmd):
    """Run one build step, recorded; return its exit code."""
    if not cmd:
        raise FlowError("cost.py step: no command after --")
    os.environ[common.COST_TAG_ENV] = f"step:{name}"
    t0 = time.monotonic()
    p = subprocess.Popen(cmd)
    usage = common._wait(p)
    common.record_cost("step", [name] + ([cell] if cell else []), os.getcwd(), time.monotonic() - t0, usage)
    return p.returncode


def read(log):
    log = Path(log)
    if not log.is_file():
        raise FlowError(f"no cost records {log} (run make test first)")
    out = []
    for k, ln in enumerate(log.read_text().splitlines(), 1):
        try:
            out.append(json.loads(ln))
        except json.JSONDecodeError:
            raise FlowError(f"unreadable cost record {log} line {k}") from None
    return out


def cell_of(record, cells):
    """The cell a record's command or folder names (one word of it), or None."""
    words = set(re.split(r"[^A-Za-z0-9_]+", " ".join(record["argv"]) + " " + record["cwd"]))
    named = [c for c in cells if c in words]
    return named[0] if len(named) == 1 else None


def tally(records, cells):
    """{tag: {'wall', 'cpu', 'cells': {cell: cpu}}} for every step and gate."""
    out = defaultdict(lambda: {"wall": 0.0, "cpu": 0.0, "cells": defaultdict(float), "n": 0})
    per_cell_steps = set()
    for r in records:
        if r["kind"] in ("step", "gate"):
            tag = f"{r['kind']}:{r['argv'][0]}"
            t = out[tag]
            if r["kind"] == "gate" and len(r["argv"]) > 1:
                t["status"] = r["argv"][1]
            t["wall"] += r["wall"]
            t["cpu"] += r["cpu"] or 0.0
            t["n"] += 1
            if r["kind"] == "step" and len(r["argv"]) > 1:      # a per-cell step: all of it is the cell's
                t["cells"][r["argv"][1]] += r["cpu"] or 0.0
                per_cell_steps.add(tag)
    for r in records:
        if r["kind"] == "run" and r["tag"] in out and r["tag"] not in per_cell_steps:
            c = cell_of(r, cells)
            if c:
                out[r["tag"]]["cells"][c] += r["cpu"] or 0.0
    return out


def table(records, against=None):
    """Rows {tag, wall, cpu, fixed, per} per step and gate, and the run's cells.
    per: core-s per cell of the run, by attribution (tool runs naming a cell), or,
    with `against` (another run's records), measured as the difference of the two
    runs where the step or gate passed in both."""
    cells = run_cells(records) or common.library_cells()
    t = tally(records, cells)
    inc = increments(records, against)[0] if against else {}
    rows = []
    for tag, v in sorted(t.items(), key=lambda kv: -kv[1]["cpu"]):
        per = inc.get(tag, sum(v["cells"].values()) / len(cells))
        rows.append(dict(tag=tag, wall=v["wall"], cpu=v["cpu"], per=per, fixed=v["cpu"] - per * len(cells),
                         measured=tag in inc))
    return rows, cells


def fmt_min(s):
    return f"{s / 60:.1f}"


def render(records, log, against=None):
    rows, cells = table(records, against)
    total_cpu = sum(r["cpu"] for r in rows)
    run_wall = [r for r in records if r["kind"] == "total"]
    wall = run_wall[-1]["wall"] if run_wall else None
    cores = run_wall[-1].get("cores") if run_wall else None
    # wall time per core-second as the measured run packed it on 2 cores
    packing = wall / total_cpu if wall and cores == CORES else 1.0 / CORES
    per_logic = sum(r["per"] for r in rows)
    # a physical-only cell (tie, fill, tap) goes through the layout steps and gates only
    per_phys = sum(r["per"] for r in rows if PHYSICAL_RE.search(r["tag"]))
    fixed = total_cpu - per_logic * len(cells)
    how = "measured against a run of other cells (*: attributed)" if against else \
        "attributed: tool runs naming the cell"
    lines = [f"# cost of the run recorded in {log}", "",
             f"cells: {len(cells)} ({' '.join(cells)})"
             + (f"; the run took {fmt_min(wall)} min on {cores} cores" if wall else ""), "",
             f"| step or gate | wall (s) | core-s | fixed core-s | per cell core-s ({how}) |",
             "|---|---|---|---|---|"]
    for r in rows:
        star = "*" if against and not r["measured"] else ""
        lines.append(f"| {r['tag']} | {r['wall']:.0f} | {r['cpu']:.0f} | {r['fixed']:.0f} | {r['per']:.1f}{star} |")
    lines += ["", "| | core-s | 2-core min |", "|---|---|---|",
              f"| whole run, {len(cells)} cells | {total_cpu:.0f} | {fmt_min(total_cpu * packing)} |",
              f"| fixed part | {fixed:.0f} | {fmt_min(fixed * packing)} |",
              f"| per logic cell | {per_logic:.0f} | {fmt_min(per_logic * packing)} |",
              f"| per physical-only cell (its layout steps and gates: {PHYSICAL_RE.pattern}) | "
              f"{per_phys:.0f} | {fmt_min(per_phys * packing)} |"]
    for n, (logic, phys) in PROJECT_TO.items():
        cpu = fixed + logic * per_logic + phys * per_phys
        lines.append(f"| projected, {n} cells ({logic} logic, {phys} physical-only) | {cpu:.0f} | "
                     f"{fmt_min(cpu * packing)} |")
    lines.append("")
    lines.append(f"(2-core minutes: core-seconds x {packing:.3f} s of 2-core wall per core-second"
                 + (", as the measured 2-core run packed them)" if cores == CORES else
                    ", perfect packing: the run was not pinned to 2 cores)"))
    return "\n".join(lines), rows


def run_cells(records):
    """The cells a run worked on (its total record), or None."""
    totals = [r for r in records if r["kind"] == "total"]
    return totals[-1]["argv"][1:] if totals and len(totals[-1]["argv"]) > 1 else None


def increments(records, other):
    """({tag: core-s per cell}, cells of the larger run, of the smaller): every step
    and gate that passed in both runs, (core-s of the larger - of the smaller) /
    the difference in cells."""
    cells_a, cells_b = run_cells(records), run_cells(other)
    if not cells_a or not cells_b or len(cells_a) == len(cells_b):
        raise FlowError("--against needs two runs (make test) with different cell counts")
    if len(cells_a) < len(cells_b):
        records, other, cells_a, cells_b = other, records, cells_b, cells_a
    lib = common.library_cells()
    ta, tb = tally(records, lib), tally(other, lib)
    n = len(cells_a) - len(cells_b)
    out = {tag: (ta[tag]["cpu"] - tb[tag]["cpu"]) / n for tag in set(ta) & set(tb)
           if ta[tag].get("status", "PASS") == "PASS" and tb[tag].get("status", "PASS") == "PASS"}
    return out, cells_a, cells_b


def write_table(records):
    gates = defaultdict(float)
    for r in records:
        if r["kind"] == "gate":
            gates[r["argv"][0]] = max(gates[r["argv"][0]], r["wall"])
    tmp = TABLE.with_suffix(".tsv.tmp")
    tmp.write_text("# gate wall seconds of the last measured run (flow/cost.py --write); "
                   "tests/run.py starts the longest first\ngate\tseconds\n"
                   + "".join(f"{g}\t{s:.0f}\n" for g, s in sorted(gates.items(), key=lambda kv: -kv[1])))
    publish(tmp, TABLE)


# the budget of issue 14: CI within 60 min on 2 cores at 25 cells, and each added
# logic cell (its build steps and its share of the gates) within 2.5 min
BUDGET_MIN = 60.0
PER_CELL_MIN = 2.5
UNMET_PREFIX = "ci"


def unmet_rows(records):
    """tests/unmet.tsv rows (last column ci/...) for what the run's cost misses: each
    cell's attributed cost (2-core minutes) over PER_CELL_MIN, each projection over
    BUDGET_MIN.  Only a run pinned to 2 cores measures them."""
    totals = [r for r in records if r["kind"] == "total"]
    if not totals or totals[-1].get("cores") != CORES:
        raise FlowError(f"the last run was not on {CORES} cores: its 2-core cost is not measured")
    cells = run_cells(records) or common.library_cells()
    t = tally(records, cells)
    cpu = sum(v["cpu"] for v in t.values())
    packing = totals[-1]["wall"] / cpu
    rows = []
    for c in cells:
        minutes = sum(v["cells"].get(c, 0.0) for v in t.values()) * packing / 60
        if minutes > PER_CELL_MIN:
            rows.append([f"CI cost of one logic cell on {CORES} cores (make cost)", f"<= {PER_CELL_MIN} min",
                         f"{minutes:.2f} min", f"{UNMET_PREFIX}/{c}"])
    text, _ = render(records, "")
    for ln in text.splitlines():
        if ln.startswith("| projected,"):
            label, _, minutes = [x.strip() for x in ln.strip("|").split("|")]
            if float(minutes) > BUDGET_MIN:
                rows.append([f"CI time, {label} (make cost)", f"<= {BUDGET_MIN:g} min", f"{minutes} min",
                             f"{UNMET_PREFIX}/{CORES}_cores"])
    return rows


def main():
    if sys.argv[1:2] == ["step"]:
        args = sys.argv[2:]
        if "--" not in args:
            raise FlowError("usage: cost.py step NAME [CELL] -- CMD...")
        k = args.index("--")
        if not 1 <= k <= 2:
            raise FlowError("usage: cost.py step NAME [CELL] -- CMD...")
        return step(args[0], args[1] if k == 2 else None, args[k + 1:])
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--log", default=str(LOG))
    ap.add_argument("--write", action="store_true", help="refresh tests/cost.tsv")
    ap.add_argument("--total", type=float, metavar="START", help="record the run's wall time since START")
    ap.add_argument("--against", metavar="LOG", help="another run's records: the per-cell increment")
    a = ap.parse_args()
    if a.total is not None:
        common.record_cost("total", ["make test"] + common.cells(), ROOT, time.time() - a.total, None, cpu=None)
        return 0
    records = read(a.log)
    text, _ = render(records, a.log, read(a.against) if a.against else None)
    print(text)
    if a.write:
        import report                          # the one writer of tests/unmet.tsv's rows
        report.merge_unmet([UNMET_PREFIX], unmet_rows(records))
        write_table(records)
        print(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main) or 0)
