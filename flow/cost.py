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
                                       gate times tests/run.py schedules by
  cost.py --log FILE --against FILE2   the per-cell increment measured as the
                                       difference of two runs with different cell
                                       counts (COSHIFT_CELLS), per step and gate

Records (build/cost/records.jsonl, one JSON line each, appended by
common.record_cost): `step` (a make recipe), `gate` (tests/run.py), `run` (every
tool run through common.run, tagged with the step or gate it belongs to).
A tool run belongs to a cell when the cell's name is a word of its command or
its folder; a step or gate's per-cell part is the sum over its tool runs of
each cell, its fixed part the rest.  The projection to N cells adds, per step
and gate, N times the mean per-cell part of the cells measured, per cell kind:
logic (LH, HL, iso) or physical-only (tie, fill, tap), on 2 cores as the
measured run packed them (its wall time per core-second, when it ran on 2
cores; else core-seconds / 2).  Runs in one folder that names no cell (a batched
DRC run, the block) count as fixed there; --against measures them too: the
increment of every step and gate that passed in both runs is (core-s of the
larger run - core-s of the smaller) / (the difference in cells).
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
import celldef  # noqa: E402
import common  # noqa: E402
from common import BUILD, ROOT, FlowError, main_guard, publish  # noqa: E402

LOG = BUILD / "cost" / "records.jsonl"
TABLE = ROOT / "tests" / "cost.tsv"
LOGIC_KINDS = ("LH", "HL", "iso")
PROJECT_TO = (12, 25)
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
    for r in records:
        if r["kind"] == "run" and r["tag"] in out and not (r["tag"].startswith("step:")
                                                          and out[r["tag"]]["cells"]):
            c = cell_of(r, cells)
            if c:
                out[r["tag"]]["cells"][c] += r["cpu"] or 0.0
    return out


def kind_of(cell):
    return "logic" if celldef.load(cell).kind in LOGIC_KINDS else "physical"


def table(records):
    cells = common.library_cells()
    t = tally(records, cells)
    measured = {c for v in t.values() for c in v["cells"]}
    kinds = {c: kind_of(c) for c in cells}
    rows = []
    for tag, v in sorted(t.items(), key=lambda kv: -kv[1]["cpu"]):
        per = defaultdict(list)
        for c in cells:
            per[kinds[c]].append(v["cells"].get(c, 0.0))
        mean = {k: sum(x) / len(x) for k, x in per.items()}
        fixed = v["cpu"] - sum(v["cells"].values())
        rows.append(dict(tag=tag, wall=v["wall"], cpu=v["cpu"], fixed=fixed, per=mean))
    return rows, cells, kinds, measured


def fmt_min(s):
    return f"{s / 60:.1f}"


def render(records, log):
    rows, cells, kinds, measured = table(records)
    total_cpu = sum(r["cpu"] for r in rows)
    counts = defaultdict(int)
    for c in cells:
        counts[kinds[c]] += 1
    run_wall = [r for r in records if r["kind"] == "total"]
    wall = run_wall[-1]["wall"] if run_wall else None
    cores = run_wall[-1].get("cores") if run_wall else None
    # wall time per core-second as the measured run packed it on 2 cores
    packing = wall / total_cpu if wall and cores == CORES else 1.0 / CORES
    per_logic = sum(r["per"].get("logic", 0.0) for r in rows)
    per_phys = sum(r["per"].get("physical", 0.0) for r in rows)
    fixed = total_cpu - per_logic * counts["logic"] - per_phys * counts["physical"]
    lines = [f"# cost of the run recorded in {log}", "",
             f"cells: {len(cells)} ({counts['logic']} logic, {counts['physical']} physical-only)"
             + (f"; the run took {fmt_min(wall)} min on {cores} cores" if wall else ""), "",
             "| step or gate | wall (s) | core-s | fixed core-s | per logic cell core-s |",
             "|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['tag']} | {r['wall']:.0f} | {r['cpu']:.0f} | {r['fixed']:.0f} | "
                     f"{r['per'].get('logic', 0.0):.0f} |")
    lines += ["", f"| | core-s | 2-core min |", "|---|---|---|",
              f"| whole run, {len(cells)} cells | {total_cpu:.0f} | {fmt_min(total_cpu * packing)} |",
              f"| fixed part | {fixed:.0f} | {fmt_min(fixed * packing)} |",
              f"| per logic cell | {per_logic:.0f} | {fmt_min(per_logic * packing)} |"]
    if counts["physical"]:
        lines.append(f"| per physical-only cell | {per_phys:.0f} | {fmt_min(per_phys * packing)} |")
    else:
        lines.append("| per physical-only cell | none measured (no tie/fill/tap cell yet) | |")
    for n in PROJECT_TO:
        # the library's mix of kinds kept; with no physical cell measured, all logic (the larger)
        cpu = fixed + n * per_logic
        lines.append(f"| projected, {n} logic cells | {cpu:.0f} | {fmt_min(cpu * packing)} |")
    lines.append("")
    lines.append(f"(2-core minutes: core-seconds x {packing:.3f} s of 2-core wall per core-second"
                 + (", as the measured 2-core run packed them)" if cores == CORES else
                    ", perfect packing: the run was not pinned to 2 cores)"))
    return "\n".join(lines), rows


def run_cells(records):
    """The cells a run worked on (its total record), or None."""
    totals = [r for r in records if r["kind"] == "total"]
    return totals[-1]["argv"][1:] if totals and len(totals[-1]["argv"]) > 1 else None


def increment(records, other):
    """Markdown: the measured per-cell increment, `records` (more cells) against `other`."""
    cells_a, cells_b = run_cells(records), run_cells(other)
    if not cells_a or not cells_b or len(cells_a) == len(cells_b):
        raise FlowError("--against needs two runs (make test) with different cell counts")
    if len(cells_a) < len(cells_b):
        records, other, cells_a, cells_b = other, records, cells_b, cells_a
    lib = common.library_cells()
    ta, tb = tally(records, lib), tally(other, lib)
    n = len(cells_a) - len(cells_b)
    lines = [f"increment per cell: {len(cells_a)} cells ({' '.join(cells_a)}) against {len(cells_b)} "
             f"({' '.join(cells_b)})", "", "| step or gate | core-s, larger run | core-s, smaller run | per cell |",
             "|---|---|---|---|"]
    total, skipped = 0.0, []
    for tag in sorted(set(ta) | set(tb), key=lambda k: -ta.get(k, tb.get(k))["cpu"]):
        a, b = ta.get(tag), tb.get(tag)
        if a is None or b is None or a.get("status", "PASS") != "PASS" or b.get("status", "PASS") != "PASS":
            skipped.append(tag)
            continue
        per = (a["cpu"] - b["cpu"]) / n
        total += per
        lines.append(f"| {tag} | {a['cpu']:.0f} | {b['cpu']:.0f} | {per:.1f} |")
    lines.append(f"| all | | | {total:.0f} core-s |")
    if skipped:
        lines += ["", "not in both runs, or failed in one (counted as fixed): " + ", ".join(skipped)]
    return "\n".join(lines), total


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
    text, _ = render(records, a.log)
    print(text)
    if a.against:
        text, _ = increment(records, read(a.against))
        print()
        print(text)
    if a.write:
        write_table(records)
        print(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main) or 0)
