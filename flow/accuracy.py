#!/usr/bin/env python3
"""The flow's ngspice settings against references: every deck of a fixed list run
with spice.STEP_CONTROL (the flow's setting), with the setting it replaced
(BEFORE: a fixed 2 ps step at ngspice's default tolerances) and with
spice.REFERENCE (a fixed 0.25 ps step); prints per entry type the worst relative
and absolute error of each setting against the reference and the ngspice time of
each.  Not part of CI (the references take about 40 min on 2 cores); the same
inputs give the same figures (a reference is kept by its deck's checksum in
--ref-dir and re-used while the deck is unchanged).

usage: accuracy.py [--out DIR] [--ref-dir DIR] [--jobs N] [--corner C]... [CELL ...]

The decks (every cell, default all under cells/):
  slew      flow/char.py's deck (every load, a rising and a falling instance each)
            at the fastest, the bench's and the slowest slew index, every corner:
            the Liberty's cell_rise/fall, transitions, internal power per supply,
            pin capacitance, and the transient's operating-point currents;
  pulse     flow/char.py's pulse instance (the bench's samples, crossings and
            pulse delays), every corner;
  vddl      flow/bench.py's bench at the slow corner at the cell's lowest working
            VDDL (committed reports/CELL.md) and 10 mV below: its figures and
            whether it works (verilog_model.function_problems);
  mc        flow/bench.py's Monte-Carlo deck (report.MC_VDDL_V, seed MC_SEED);
  kit       flow/bench.py's bench on the kit cell each definition names, typ;
  leakage   flow/char.py's leakage operating point against reltol REFERENCE_LEAKAGE_RELTOL.
"""
import argparse
import hashlib
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import celldef  # noqa: E402
import char  # noqa: E402
import common  # noqa: E402
import report  # noqa: E402
import spice  # noqa: E402
import verilog_model  # noqa: E402
from common import BUILD, main_guard  # noqa: E402

# the setting the flow used before (char.py: 2 ps step and ceiling, ngspice's default
# tolerances; bench.py then took 1 ps / 2 ps, its Monte-Carlo deck 10 ps)
BEFORE = spice.Transient("2 ps fixed (before)", "reltol=1e-3", 0.002, 0.002)
SETTINGS = {"flow": spice.STEP_CONTROL, "before": BEFORE, "reference": spice.REFERENCE}
SLEW_INDICES = (0, char.SLEWS.index(bench.BENCH_SLEW_NS), len(char.SLEWS) - 1)
MC_SEED = 1
# the leakage deck's reference: README "Leakage" (3e-6 converged; 1e-6 returned non-solutions)
REFERENCE_LEAKAGE_RELTOL = 3e-6
ELAPSED_RE = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


# ---------------------------------------------------------------- the decks
class Entry:
    """One deck of the list: kind, what it is, and how to run and read it."""
    def __init__(self, kind, label, cdef, netlist, subckt, pins, corner, **kw):
        self.kind, self.label, self.cdef, self.netlist = kind, label, cdef, netlist
        self.subckt, self.pins, self.corner, self.kw = subckt, pins, corner, kw
        self.arc = bench.the_arc(cdef)

    def decks(self, settings):
        """[(run name, deck text)] of this entry under `settings`."""
        common_args = (self.netlist, self.subckt, self.cdef, self.pins, self.corner)
        kw = dict(vddl=self.kw.get("vddl"), seed=self.kw.get("seed"), arc=self.arc, settings=settings)
        if self.kind == "slew":
            return [("slew", bench.deck(*common_args, slew_ns=self.kw["slew"], loads_pf=char.LOADS,
                                        pulse=False, name="slew", **kw))]
        if self.kind == "leakage":
            if settings is not spice.REFERENCE:
                return [("leakage", char.leakage_deck(self.cdef, self.netlist, self.corner))]
            # one instance per deck: with both states in one deck at reltol 3e-6, lsup_fb_x1
            # at fast converged only through gmin stepping, onto its other DC solution (uA)
            return [(f"leakage_s{k}", char.leakage_deck(self.cdef, self.netlist, self.corner,
                                                        REFERENCE_LEAKAGE_RELTOL, [k]))
                    for k in range(len(self.cdef.input_states()))]
        runs = [("pulse", bench.deck(*common_args, loads_pf=(), name="pulse", **kw))]
        if self.kind in ("vddl", "kit"):
            runs.append(("edges", bench.deck(*common_args, pulse=False, name="edges", **kw)))
        return runs

    def figures(self, got):
        """{figure key: value} from {run name: (measures, waves, log text)}."""
        v = bench.levels(self.cdef, self.corner, self.kw.get("vddl"))
        if self.kind == "slew":
            m = got["slew"][0]
            figs = {}
            for j, row in enumerate(char.rows(self.cdef, self.arc, self.corner, self.kw["slew"], m, "")):
                figs.update({f"{k}@{j}": val for k, val in row.items() if isinstance(val, float)
                             and k not in ("slew", "load")})
            return figs
        if self.kind == "leakage":
            return {f"i({pin})@s{k}": a for name, (_, _, log) in got.items()
                    for (k, pin), a in char.leakage_currents(self.cdef, log).items()}
        m, waves, _ = got["pulse"]
        edges = got["edges"][0] if "edges" in got else None
        r = bench.result(m, waves, self.cdef, self.arc, self.corner, v, 0 if edges else None, edges)
        figs = {f"sample@{k}": vx for k, (_, _, vx) in enumerate(r["samples"]) if vx is not None}
        figs.update({f"crossing@{k}": t for k, (t, _) in enumerate(r["crossings"])})
        figs["crossings"] = "".join(d for _, d in r["crossings"])
        figs["works"] = not verilog_model.function_problems(self.cdef, r)
        figs.update({k: val for k, val in r.items() if k.startswith(("delay_", "e_", "i_")) and val is not None})
        return figs


def entries(cells, corners):
    out = []
    subs = report.subjects(cells)
    for cell in cells:
        cdef = celldef.load(cell)
        netlist = char.pex_netlist(cdef, BUILD / "pex").resolve()
        sub = subs[cell]
        for c in corners:
            for i in SLEW_INDICES:
                out.append(Entry("slew", f"{cell} {c} slew {char.SLEWS[i]} ns", cdef, netlist, cell, sub.pins, c,
                                 slew=char.SLEWS[i]))
            out.append(Entry("pulse", f"{cell} {c} pulse", cdef, netlist, cell, sub.pins, c))
            out.append(Entry("leakage", f"{cell} {c} leakage", cdef, netlist, cell, sub.pins, c))
        low = report.committed_vddl(cell)
        if low is not None:
            for vddl in (low, round(low - report.VDDL_GRID_V, 6)):
                out.append(Entry("vddl", f"{cell} {report.SLOW} VDDL {vddl:g} V", cdef, netlist, cell, sub.pins,
                                 report.SLOW, vddl=vddl))
        out.append(Entry("mc", f"{cell} {report.SLOW} VDDL {report.MC_VDDL_V:g} V seed {MC_SEED}", cdef, netlist,
                         cell, sub.pins, report.SLOW, vddl=report.MC_VDDL_V, seed=MC_SEED))
    seen = set()
    for cell in cells:
        kit = subs[celldef.load(cell).kit_cell["name"]]
        if kit.name not in seen:
            seen.add(kit.name)
            typ = next(iter(spice.CORNERS))
            out.append(Entry("kit", f"{kit.name} {typ}", kit.cdef, kit.netlist, kit.name, kit.pins, typ))
    return out


# ---------------------------------------------------------------- running
def run_deck(name, text, run_dir, cache):
    """(measures, waves, log text, ngspice seconds) of one deck; with `cache` (a
    folder), kept there by the deck's checksum and re-used."""
    key = hashlib.sha256(text.encode()).hexdigest()[:20]
    hit = Path(cache) / f"{key}.json" if cache else None
    if hit and hit.is_file():
        d = json.loads(hit.read_text())
        return d["m"], {k: [tuple(p) for p in v] for k, v in d["waves"].items()}, d["log"], d["seconds"]
    folder = Path(cache) / key if cache else Path(run_dir)
    m = spice.simulate(text, folder, name=name)
    waves = re.findall(r"^wrdata \S+ (.*)$", text, re.M)
    w = spice.read_waves(folder, name, waves[0].split()) if waves else {}
    log = (folder / f"{name}.log").read_text(errors="replace")
    seconds = float(ELAPSED_RE.search(log).group(1)) if ELAPSED_RE.search(log) else 0.0
    if hit:
        tmp = hit.with_name(hit.name + ".tmp")
        tmp.write_text(json.dumps({"m": m, "waves": w, "log": log, "seconds": seconds}))
        common.publish(tmp, hit)
    return m, w, log, seconds


def run_all(items, out_dir, ref_dir, jobs):
    """{(entry index, setting): ({run: (m, waves, log)}, seconds)}."""
    work = []
    for k, e in enumerate(items):
        for s, settings in SETTINGS.items():
            for name, text in e.decks(settings):
                work.append((k, s, name, text))
    # the references first: the longest runs spread over the jobs
    work.sort(key=lambda w: w[1] != "reference")

    def one(w):
        k, s, name, text = w
        cache = ref_dir if s == "reference" else None
        return w, run_deck(name, text, Path(out_dir) / s / f"e{k}", cache)
    got = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (k, s, name, _), (m, waves, log, sec) in pool.map(one, work):
            runs, total = got.get((k, s), ({}, 0.0))
            runs[name] = (m, waves, log)
            got[(k, s)] = (runs, total + sec)
    return got


# ---------------------------------------------------------------- comparing
# entry type of a figure key (before "@"), and its absolute unit for the table
TYPES = [
    (r"cell_(rise|fall)$", "cell_rise/fall (ns)", 1e3, "ps"),
    (r"(rise|fall)_transition$", "rise/fall_transition (ns)", 1e3, "ps"),
    (r"(rise|fall)_power_(\w+)$", "internal_power {2} (pJ)", 1e6, "aJ"),
    (r"cap_(rise|fall)$", "pin capacitance (pF)", 1e6, "aF"),
    (r"i_\w+_(lo|hi)$", "static current (transient operating point)", 1e12, "pA"),
    (r"i\(\w+\)$", "leakage (operating point, A)", 1e12, "pA"),
    (r"delay_(rise|fall)$", "bench delays (s)", 1e12, "ps"),
    (r"e_(\w+)_(rise|fall)$", "bench energy {1} (J)", 1e18, "aJ"),
    (r"sample$", "pulse samples (V)", 1e3, "mV"),
    (r"crossing$", "pulse crossings (s)", 1e12, "ps"),
]


def entry_type(entry, key):
    base = key.split("@")[0]
    for pat, name, scale, unit in TYPES:
        mm = re.match(pat, base)
        if mm:
            kind = "" if entry.kind in ("slew", "leakage") else f" [{entry.kind}]"
            return name.format(*([None] + list(mm.groups()))) + kind, scale, unit
    return None


def compare(items, got):
    """{setting: {entry type: [worst rel, worst abs (scaled), where, unit]}} and
    the list of verdict/count mismatches."""
    worst, wrong = {}, []
    for k, e in enumerate(items):
        ref = e.figures(got[(k, "reference")][0])
        for s in SETTINGS:
            if s == "reference":
                continue
            fig = e.figures(got[(k, s)][0])
            for key, rv in ref.items():
                if isinstance(rv, (bool, str)):
                    if fig.get(key) != rv:
                        wrong.append(f"{s}: {e.label} {key}: {fig.get(key)!r}, reference {rv!r}")
                    continue
                if key not in fig:
                    wrong.append(f"{s}: {e.label} {key}: not measured (reference {rv:g})")
                    continue
                t = entry_type(e, key)
                if t is None:
                    continue
                name, scale, unit = t
                rel = abs(fig[key] - rv) / abs(rv) if rv else 0.0
                ab = abs(fig[key] - rv) * scale
                w = worst.setdefault(s, {}).setdefault(name, [0.0, 0.0, "", unit])
                if rel > w[0] and name.split()[0] not in ("pulse",):
                    w[0], w[2] = rel, f"{e.label} {key}"
                if ab > w[1]:
                    w[1] = ab
                    if name.split()[0] == "pulse":
                        w[2] = f"{e.label} {key}"
            for key in fig:
                if key not in ref:
                    wrong.append(f"{s}: {e.label} {key}: measured, not in the reference")
    return worst, wrong


def times(items, got):
    """{setting: {deck kind: seconds}} of ngspice (its own elapsed time)."""
    out = {}
    for (k, s), (_, sec) in got.items():
        d = out.setdefault(s, {})
        d[items[k].kind] = d.get(items[k].kind, 0.0) + sec
    return out


def table(items, got):
    worst, wrong = compare(items, got)
    t = times(items, got)
    lines = ["| entry type | " + " | ".join(f"{SETTINGS[s].label}: worst rel. / abs." for s in worst) + " |",
             "|---|" + "---|" * len(worst)]
    for name in sorted({n for w in worst.values() for n in w}):
        cells = []
        for s in worst:
            rel, ab, where, unit = worst[s].get(name, [0.0, 0.0, "", ""])
            rel_text = "-" if name.startswith("pulse") else f"{rel * 100:.4f} %"
            cells.append(f"{rel_text} / {ab:.3g} {unit} ({where})")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", "| deck kind | decks | " + " | ".join(f"{SETTINGS[s].label} (s)" for s in SETTINGS) + " |",
              "|---|---|" + "---|" * len(SETTINGS)]
    for kind in dict.fromkeys(e.kind for e in items):
        n = sum(1 for e in items if e.kind == kind)
        # an .op run prints no time of its own: "-"
        lines.append(f"| {kind} | {n} | " + " | ".join(f"{t[s][kind]:.1f}" if t.get(s, {}).get(kind) else "-"
                                                       for s in SETTINGS) + " |")
    lines.append(f"| all | {len(items)} | " + " | ".join(f"{sum(t.get(s, {}).values()):.1f}" for s in SETTINGS)
                 + " |")
    lines += ["", f"verdicts, crossing counts and measures that differ from the reference: {len(wrong)}"]
    lines += [f"- {w}" for w in wrong]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "accuracy"), help="run folder and accuracy.md")
    ap.add_argument("--ref-dir", help="kept reference runs (default OUT/ref)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs in parallel (one thread each)")
    ap.add_argument("--corner", action="append", help="a corner to run (repeatable; default every corner)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    common.kit()
    common.tool("ngspice")
    corners = a.corner or list(spice.CORNERS)
    for c in corners:
        spice.corner(c)
    cells = a.cells or common.cells()
    for cell in cells:
        common.check_cell(cell)
    out = Path(a.out)
    ref_dir = Path(a.ref_dir) if a.ref_dir else out / "ref"
    ref_dir.mkdir(parents=True, exist_ok=True)
    items = entries(cells, corners)
    got = run_all(items, out / "runs", ref_dir, a.jobs)
    text = table(items, got)
    path = out / "accuracy.md"
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    common.publish(tmp, path)
    print(text, end="")
    print(f"wrote {path}")


if __name__ == "__main__":
    main_guard(main)
