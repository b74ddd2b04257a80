#!/usr/bin/env python3
"""coshift's test runner.

Every gate is a function named gate_* in tests/gates/*.py taking one argument,
a run folder of its own (build/tests/<gate>).  A gate passes by returning,
fails by raising (AssertionError or anything else), and reports `nokit` (a
failure) when the kit is missing.  The last line is `N passed, N failed`.

Stages (the user's order: central cells and the routed block first, more cells
after these pass; `make test` runs them in turn):
  --stage 1   every gate over the central cells (definition kind LH or HL), the
              block included; a failure ends the whole run here, with the summary.
  --stage 2   every gate over the other cells (iso, tie, fill, tap); the summary
              counts stage 1's gates too (build/tests/stage1.json).  With no such
              cell it runs no gate and says so.
  (no --stage: every gate over $COSHIFT_CELLS or every cell, one summary.)
Gates start longest first (their times in tests/cost.tsv; gates not listed
first of all), so the last cores are not left waiting on one long gate.
Each gate's wall time and core-seconds (its process and every tool it ran) are
printed and recorded in build/cost/records.jsonl for flow/cost.py.

Usage: tests/run.py [-j JOBS] [-k SUBSTRING]... [--stage 1|2] [--build-failed]
"""
import argparse
import importlib.util
import json
import os
import shutil
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "flow"))
import common  # noqa: E402
from common import NoKit, FlowError  # noqa: E402

COST_TABLE = HERE / "cost.tsv"            # gate -> seconds of the last measured run (flow/cost.py --write)
COST_LOG = common.BUILD / "cost" / "records.jsonl"
STAGE1_COUNTS = common.BUILD / "tests" / "stage1.json"
CENTRAL_KINDS = ("LH", "HL")              # stage 1: the level shifters


def discover():
    gates = []
    for path in sorted((HERE / "gates").glob("*.py")):
        spec = importlib.util.spec_from_file_location(path.stem, path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        for name in sorted(dir(mod)):
            if name.startswith("gate_") and callable(getattr(mod, name)):
                gates.append((path.stem, name))
    return gates


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def run_one(item):
    module, name = item
    gate = f"{module}.{name}"
    os.environ[common.COST_TAG_ENV] = f"gate:{gate}"
    spec = importlib.util.spec_from_file_location(module, HERE / "gates" / f"{module}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    run_dir = ROOT / "build" / "tests" / gate
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0, c0 = time.monotonic(), cpu_seconds()
    try:
        getattr(mod, name)(run_dir)
        status, msg = "PASS", ""
    except NoKit as e:
        status, msg = "NOKIT", f"nokit: {e}"
    except (AssertionError, FlowError) as e:
        status, msg = "FAIL", str(e) or "assertion failed"
    except Exception:
        status, msg = "FAIL", traceback.format_exc(limit=3)
    return module, name, status, msg, time.monotonic() - t0, cpu_seconds() - c0


def expected_seconds():
    """{gate: seconds} from tests/cost.tsv (absent: no expectation)."""
    if not COST_TABLE.is_file():
        return {}
    out = {}
    for ln in COST_TABLE.read_text().splitlines():
        parts = ln.split("\t")
        if len(parts) >= 2 and not ln.startswith("#") and parts[0] != "gate":
            try:
                out[parts[0]] = float(parts[1])
            except ValueError:
                pass
    return out


def longest_first(gates):
    """Gates in longest-processing-time order; gates without a measured time first."""
    seconds = expected_seconds()
    return sorted(gates, key=lambda g: -seconds.get(f"{g[0]}.{g[1]}", float("inf")))


def stage_cells(stage):
    """The cells of a stage, among those the run works on ($COSHIFT_CELLS, else the
    library): 1 = kinds CENTRAL_KINDS, 2 = the others."""
    import celldef
    cells = common.cells()
    central = [c for c in cells if celldef.load(c).kind in CENTRAL_KINDS]
    return central if stage == 1 else [c for c in cells if c not in central]


def run_gates(gates, jobs):
    """Run the gates, print a line each as they end; (passed, failed)."""
    passed = failed = 0
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_one, g) for g in longest_first(gates)]
        for f in as_completed(futures):
            module, name, status, msg, dt, cpu = f.result()
            print(f"{status:5} {module}.{name} ({dt:.1f} s, {cpu:.1f} core-s)", flush=True)
            if msg:
                print("      " + msg.strip().replace("\n", "\n      "), flush=True)
            common.record_cost("gate", [f"{module}.{name}", status], ROOT, dt, None, cpu=cpu)
            if status == "PASS":
                passed += 1
            else:
                failed += 1
    return passed, failed


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("-k", action="append", default=[], help="run gates whose name contains this")
    ap.add_argument("--stage", type=int, choices=(1, 2))
    ap.add_argument("--build-failed", action="store_true",
                    help="with --stage 2: the stage's build failed; count it and run no gate")
    a = ap.parse_args()
    COST_LOG.parent.mkdir(parents=True, exist_ok=True)
    os.environ[common.COST_LOG_ENV] = str(COST_LOG)          # this tree's records, also for a copy run inside a gate
    gates = [g for g in discover() if not a.k or any(k in f"{g[0]}.{g[1]}" for k in a.k)]
    before = (0, 0)
    if a.stage == 2:
        if not STAGE1_COUNTS.is_file():
            print("FAIL  stage 2: stage 1 has not passed in this run (no build/tests/stage1.json)")
            print("0 passed, 1 failed")
            return 1
        before = tuple(json.loads(STAGE1_COUNTS.read_text()))
        STAGE1_COUNTS.unlink()
    if a.build_failed:
        print("FAIL  build: a build step failed (its error line above names its log)")
        print(f"{before[0]} passed, {before[1] + 1} failed")
        return 1
    if a.stage:
        cells = stage_cells(a.stage)
        kinds = "/".join(CENTRAL_KINDS) if a.stage == 1 else "other"
        if not cells:
            print(f"stage {a.stage}: no cells of kind {kinds}: no gate runs")
            gates = []
        else:
            print(f"stage {a.stage}: {' '.join(cells)}", flush=True)
            os.environ[common.CELLS_ENV] = " ".join(cells)
    passed, failed = run_gates(gates, a.jobs) if gates else (0, 0)
    if not gates and a.stage != 2:
        print("no gates found")
        failed += 1
    passed, failed = passed + before[0], failed + before[1]
    if a.stage == 1 and failed == 0:
        STAGE1_COUNTS.parent.mkdir(parents=True, exist_ok=True)
        STAGE1_COUNTS.write_text(json.dumps([passed, failed]))
        print(f"stage 1 done, {passed} gates passed")
        return 0
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
