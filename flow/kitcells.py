#!/usr/bin/env python3
"""kitcells.py: measure the kit cells that the cell definitions compare with
(cells/*/CELL.json "kit_cell") once, on the flow's own bench, into the committed
fixture tests/fixtures/kit_cells.json.  The kit does not change between runs, so
the reports (flow/report.py) take the kit columns from the fixture; CI re-simulates
a fixed sample of it on this bench (sample(), tests/gates/report_kit.py), which fails
when the kit or the bench changed, and every figure the reports take from it on
tests/xcheck's own decks (tests/gates/xcheck_report.py gate_xcheck_report_kit).

Per kit cell, the figures report.py shows for a column:
  bench    flow/bench.py measure() at every corner of spice.CORNERS (delays,
           energy per supply per edge and per cycle, static currents)
  vddl     report.lowest_vddl(): the full bisection at the slow corner
  mc       report.mc_sample() for seeds 1..report.MC_N (bench.measure_pulse)
  area     report.gds_area() of the kit's GDS
with their origin: the kit (its CHANGELOG's first version heading and the sha256
of versions.txt), the netlist and GDS files with their sha256, the bench's deck
settings, the command and the date.

The sample CI re-simulates on this bench (sample()): the typ bench point,
Monte-Carlo seed SAMPLE_SEED, and the lowest working VDDL and 10 mV below it.

usage: kitcells.py             (make kit-fixture: every kit cell the definitions name)
"""
import datetime
import hashlib
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import celldef  # noqa: E402
import spice  # noqa: E402
from common import ROOT, FlowError, kit, main_guard, publish, fresh_dir, BUILD, library_cells  # noqa: E402

FIXTURE = ROOT / "tests" / "fixtures" / "kit_cells.json"
COMMAND = "make kit-fixture (python3 flow/kitcells.py)"
SAMPLE_SEED = 1                     # the Monte-Carlo seed CI re-simulates
# A re-simulation of the sample on the flow's bench is the same deterministic
# simulation as the fixture's: relative 0.1 %, with report.FRESH's floors.
SAMPLE_REL = 0.001


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def kit_version():
    """What the kit tree says of its version: the first '## [...]' heading of its
    CHANGELOG.md and the sha256 of versions.txt (its tool versions)."""
    k = kit()
    log = k / "CHANGELOG.md"
    head = re.search(r"^## (\[.*)$", log.read_text(errors="replace"), re.M) if log.is_file() else None
    versions = k / "versions.txt"
    return {"changelog": head.group(1).strip() if head else "no version heading in CHANGELOG.md",
            "versions.txt sha256": sha256(versions) if versions.is_file() else "no versions.txt"}


def ngspice_version():
    """ngspice's own version line (`ngspice -v`)."""
    from common import run
    out = run(["ngspice", "-v"], check=False).stdout
    found = re.search(r"ngspice-\S+", out)
    return found.group(0) if found else out.strip().splitlines()[0] if out.strip() else "unknown"


def kit_files(cdef):
    """(netlist, gds) of the definition's kit cell, and their paths under the kit."""
    k = kit()
    lib = cdef.kit_cell["library"]
    net = bench.kit_netlist(cdef)
    gds = k / "libs.ref" / lib / "gds" / f"{lib}.gds"
    return net, gds, {"netlist": str(net.relative_to(k)), "gds": str(gds.relative_to(k))}


def kit_cells(cells=None):
    """{kit cell name: a definition naming it} over the cells (default: every
    library cell); two definitions wiring one kit cell differently is an error."""
    out = {}
    for cell in cells or library_cells():
        cdef = celldef.load(cell)
        name = cdef.kit_cell["name"]
        if name in out and (out[name].kit_cell["pins"] != cdef.kit_cell["pins"]
                            or out[name].kit_cell["library"] != cdef.kit_cell["library"]):
            raise FlowError(f"{cell} and {out[name].name} wire kit cell {name} differently")
        out.setdefault(name, cdef)
    return out


DECK_SETTING_RE = re.compile(r"^\s*(\.tran|\.options?|\.temp|\.lib|tran\s|set\s)", re.I)


def deck_settings(folder):
    """The settings lines (.tran, .option, .temp, .lib, control-block tran/set) of the
    decks the bench wrote into `folder`: what a fixture figure depends on besides the
    netlist, read from the decks themselves."""
    lines = []
    for deck in sorted(Path(folder).rglob("*.sp")):
        lines += [ln.strip() for ln in deck.read_text(errors="replace").splitlines() if DECK_SETTING_RE.match(ln)]
    return list(dict.fromkeys(lines))


def bench_settings(run_dir, name):
    """The origin's bench: the settings of the typ bench deck and of a Monte-Carlo deck,
    the energy window, and the lowest-VDDL and Monte-Carlo definitions."""
    import report
    typ = next(iter(spice.CORNERS))
    return {"bench deck (typ)": deck_settings(Path(run_dir) / name / typ),
            "Monte-Carlo deck (seed 1)": deck_settings(Path(run_dir) / name / "mc_1"),
            "energy window": f"{spice.ENERGY_WINDOW_NS:g} ns", "corners": spice.CORNERS,
            "lowest VDDL": f"slow, grid {report.VDDL_GRID_V:g} V, floor {report.VDDL_FLOOR_V:g} V",
            "Monte-Carlo": f"slow, VDDL {report.MC_VDDL_V:g} V, seeds 1..{report.MC_N}"}


def figures_of(r):
    """The bench result's figures (report.UNITS keys, per-cycle energies added)."""
    import report
    out = {k: r[k] for k in report.UNITS if not k.endswith("_cycle")}
    for sup in bench.SUPPLY_NETS:
        out[f"e_{sup}_cycle"] = r[f"e_{sup}_rise"] + r[f"e_{sup}_fall"]
    return out


def measure(run_dir, cells=None):
    """The fixture's data: {'origin', 'cells': {kit cell: entry}} (see the docstring)."""
    import report
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir)
    entries, jobs = {}, {}
    for name, cdef in kit_cells(cells).items():
        net, gds, rel = kit_files(cdef)
        sj = report.Subject(name, cdef, True)
        entries[name] = dict(library=cdef.kit_cell["library"], pins=cdef.kit_cell["pins"], **rel,
                             netlist_sha256=sha256(net), gds_sha256=sha256(gds))
        d = run_dir / name
        jobs.update({(name, "bench", c): (sj.bench, c, d / c) for c in spice.CORNERS})
        jobs[(name, "vddl")] = (report.lowest_vddl, sj, d)
        jobs.update({(name, "mc", s): (report.mc_sample, sj, s, d) for s in range(1, report.MC_N + 1)})
        entries[name]["area"] = report.gds_area(gds, name)
    with ThreadPoolExecutor(max_workers=bench.SLOTS) as pool:
        futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
        done = {key: f.result() for key, f in futures.items()}
    for name, e in entries.items():
        e["bench"] = {}
        for c in spice.CORNERS:
            r = done[(name, "bench", c)]
            if r["missing"]:
                raise FlowError(f"{name} at {c}: bench could not measure {', '.join(r['missing'])}")
            e["bench"][c] = figures_of(r)
        e["vddl"] = done[(name, "vddl")]
        e["mc"] = {"n": report.MC_N, "vddl": report.MC_VDDL_V,
                   "samples": [list(done[(name, "mc", s)]) for s in range(1, report.MC_N + 1)]}
    origin = {"kit": {"root": "$PDK_ROOT/ihp-sg13g2", **kit_version()}, "ngspice": ngspice_version(),
              "bench": {name: bench_settings(run_dir, name) for name in entries}, "command": COMMAND,
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    return {"origin": origin, "cells": entries}


def load(path=FIXTURE):
    """The fixture, checked against the kit in place: one FlowError line when it is
    missing, unreadable, or measured on other kit files (sha256)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing kit fixture {path} (make kit-fixture)")
    try:
        data = json.loads(path.read_text())
        entries = data["cells"]
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError(f"unreadable kit fixture {path}: {e}") from None
    bad = origin_problems(data)
    if bad:
        raise FlowError(f"kit fixture {path}: {bad[0]} (make kit-fixture)")
    return entries


def origin_problems(data):
    """One line per kit file whose sha256 is not the fixture's."""
    k = kit()
    bad = []
    for name, e in data["cells"].items():
        for what in ("netlist", "gds"):
            f = k / e[what]
            if not f.is_file():
                bad.append(f"{name}: kit file {f} is gone")
            elif sha256(f) != e[f"{what}_sha256"]:
                bad.append(f"{name}: {f} has sha256 {sha256(f)[:12]}..., the fixture was measured "
                           f"on {e[f'{what}_sha256'][:12]}...")
    return bad


def entry_for(cdef, entries):
    name = cdef.kit_cell["name"]
    if name not in entries:
        raise FlowError(f"kit fixture {FIXTURE} has no {name} ({cdef.name}'s kit cell; make kit-fixture)")
    e = entries[name]
    if e["pins"] != cdef.kit_cell["pins"] or e["library"] != cdef.kit_cell["library"]:
        raise FlowError(f"kit fixture {FIXTURE}: {name} was measured as {e['library']} {e['pins']}, "
                        f"{cdef.name} names {cdef.kit_cell['library']} {cdef.kit_cell['pins']} (make kit-fixture)")
    return e


# ---------------------------------------------------------------- the sample CI re-simulates
def sample(name, cdef, entry, run_dir):
    """The fixed sample, re-simulated on the flow's bench: {'bench': typ figures,
    'mc': mc_sample() of SAMPLE_SEED, 'vddl': {grid step: problems} at the fixture's value
    and 10 mV below, keyed by grid step (report.grid)}."""
    import report
    import verilog_model
    sj = report.Subject(name, cdef, True)
    typ = next(iter(spice.CORNERS))
    run_dir = Path(run_dir)
    r = sj.bench(typ, run_dir / "typ")
    if r["missing"]:
        raise FlowError(f"{name} at {typ}: bench could not measure {', '.join(r['missing'])}")
    out = {"bench": figures_of(r), "mc": list(report.mc_sample(sj, SAMPLE_SEED, run_dir)), "vddl": {}}
    value = entry["vddl"]["value"]
    if value is not None:
        for k in (report.grid(value), report.grid(value) - 1):
            res = sj.bench(report.SLOW, run_dir / f"vddl_{k}", vddl=k * report.VDDL_GRID_V)
            out["vddl"][k] = verilog_model.function_problems(cdef, res)
    return out


def sample_problems(name, entry, got):
    """One line per sample figure off the fixture: every typ bench figure beyond
    SAMPLE_REL (floors report.FRESH), the Monte-Carlo seed's verdict and delays,
    the lowest VDDL not working at its value or still working 10 mV below."""
    import report
    typ = next(iter(spice.CORNERS))
    bad = []
    for key, want in entry["bench"][typ].items():
        tol = (SAMPLE_REL, report.FRESH[report.UNITS[key]][1])
        if key not in got["bench"] or not report.close(got["bench"][key], want, tol):
            bad.append(f"{name} {key} at {typ}: fixture {want:.6g}, re-simulated {got['bench'].get(key)}")
    want = entry["mc"]["samples"][SAMPLE_SEED - 1]
    seed, ok, rise, fall, _ = got["mc"]
    if (seed, ok) != tuple(want[:2]):
        bad.append(f"{name} Monte-Carlo seed {seed}: fixture {'pass' if want[1] else 'fail'}, "
                   f"re-simulated {'pass' if ok else 'fail'}")
    for what, a, b in (("rise", want[2], rise), ("fall", want[3], fall)):
        if (a is None) != (b is None) or (a is not None and not report.close(a, b, (SAMPLE_REL, 0.0))):
            bad.append(f"{name} Monte-Carlo seed {seed} delay {what}: fixture {a}, re-simulated {b}")
    value = entry["vddl"]["value"]
    if value is None:
        bad.append(f"{name}: the fixture has no lowest working VDDL")
    else:
        for k, must_work in ((report.grid(value), True), (report.grid(value) - 1, False)):
            v = k * report.VDDL_GRID_V
            if k not in got["vddl"]:
                bad.append(f"{name}: VDDL {v:.2f} V is not in the re-simulated sample")
            elif must_work and got["vddl"][k]:
                bad.append(f"{name} does not work at its lowest VDDL {v:.2f} V: {got['vddl'][k][0]}")
            elif not must_work and not got["vddl"][k]:
                bad.append(f"{name} still works at {v:.2f} V, 10 mV below its lowest VDDL")
    return bad


def main():
    import argparse
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.parse_args()
    kit()                                   # nokit before anything is touched
    data = measure(fresh_dir(BUILD / "kit_fixture"))
    tmp = FIXTURE.with_suffix(".json.tmp")
    tmp.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    publish(tmp, FIXTURE)
    for name, e in data["cells"].items():
        fails = sum(1 for s in e["mc"]["samples"] if not s[1])
        print(f"kit fixture: {FIXTURE}: {name} from {e['netlist']} (sha256 {e['netlist_sha256'][:12]}...), "
              f"lowest VDDL {e['vddl']['value']}, {fails} of {e['mc']['n']} Monte-Carlo samples fail")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main) or 0)
