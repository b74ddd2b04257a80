"""Cross-check gates of the reports (issue 5, 14): the figures only the reports have
(lowest working VDDL, Monte-Carlo, estimates) on tests/xcheck's own decks and reader;
the figures the reports derive (Monte-Carlo statistics and failure count, the ranks of
reports/README.md) recomputed by tests/xcheck's own code from the listed data; every
figure the reports take from the kit fixture (tests/fixtures/kit_cells.json, where the
kit columns come from) on this path's decks, simulated once and compared with the
fixture, its edited copies in ../shared/cases/c-kit-fixture-edited and the reports' kit
columns.  The bench table of our cells is checked in tests/gates/xcheck.py on the
corner gates' measurement."""
import copy
import functools
import importlib.util
import json
import re
import sys
from pathlib import Path

import common
from common import FlowError
from spice import CORNERS            # the corner names only

sys.path.insert(0, str(common.ROOT / "tests"))
from xcheck import report as xr      # noqa: E402
from xcheck import sim               # noqa: E402

# the report bench-table tolerances of tests/gates/xcheck.py (REPORT_TOL), one definition
_spec = importlib.util.spec_from_file_location("xcheck_gates", common.ROOT / "tests" / "gates" / "xcheck.py")
_xg = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_xg)
REPORT_TOL = _xg.REPORT_TOL
REPORT_POINT = (0.6, 0.005)          # ns, pF: the bench point (the documents' 1 ns edge into 5 fF)

# Tolerances: MC delays (this path's 10 ps pulse deck against the flow's, same seed,
# same extracted netlist, same draws) and the estimates (same formulas, own parser and deck).
SLOW_CORNER = next(c for c in CORNERS if c.startswith("slow"))
TYP_CORNER = next(iter(CORNERS))
MC_CORNER = xr.corner_name(SLOW_CORNER, xr.MC_VDDL)   # the Monte-Carlo samples' corner
MC_DELAY_TOL = 0.002                 # relative
ESTIMATE_TOL = (0.005, 1e-19)        # relative, absolute floor (J)


def _reports():
    """{cell: report text} of every cell of cells/."""
    out = {}
    for cell in common.cells():
        path = common.ROOT / "reports" / f"{cell}.md"
        assert path.is_file(), f"missing report {path}"
        out[cell] = path.read_text()
    return out


def _columns(cell):
    return {c.name: c for c in (xr.Column(cell, False), xr.Column(cell, True))}


def vddl_claim_problems(value, works, first=False):
    """The lowest-VDDL claim: works(value) and not works(value - 10 mV); works(v) -> bool,
    works.known(v) -> whether it is simulated already.  With first: stop at the first
    problem, judging the simulated half first (a just-past probe needs one)."""
    halves = [(round(value, 2), True, f"does not work at {value:.2f} V"),
              (round(value - xr.GRID, 2), False, f"still works at {value - xr.GRID:.2f} V, 10 mV below")]
    if first:
        halves.sort(key=lambda h: not works.known(h[0]))
    bad = []
    for v, must_work, text in halves:
        if works(v) != must_work:
            bad.append(text)
            if first:
                break
    return bad


def _works(col, run_dir, memo):
    def works(v):
        if (col.name, v) not in memo:
            memo[col.name, v] = not xr.works(col, SLOW_CORNER, v, Path(run_dir) / col.name)
        return memo[col.name, v]
    works.known = lambda v: (col.name, v) in memo
    return works


def check_vddl_claim(where, value, works):
    """The claim holds, and moved one grid step up and down it is caught."""
    bad = vddl_claim_problems(value, works)
    assert not bad, f"{where} lowest VDDL {value:.2f} V: {bad[0]}"
    for step in (1, -1):
        assert vddl_claim_problems(value + step * xr.GRID, works, first=True), \
            f"{where} lowest VDDL moved {step * 10:+d} mV is not caught"


def gate_xcheck_report_vddl(run_dir):
    """Each report's lowest working VDDL (slow) of our cell on this path's decks: works
    at the value, fails 10 mV below (the kit cell's: gate_xcheck_report_kit, on the
    fixture).  Just past: the value 10 mV higher (then it works 10 mV below) and 10 mV
    lower (it does not work there) are caught."""
    memo = {}
    for cell, text in _reports().items():
        claims = xr.read_vddl(text)
        cols = _columns(cell)
        assert set(claims) == set(cols), f"{cell}.md: lowest-VDDL rows {sorted(claims)}, expected {sorted(cols)}"
        value = claims[cell]
        assert value is not None, f"{cell}.md: {cell} has no lowest working VDDL"
        check_vddl_claim(f"{cell}.md: {cell}", value, _works(cols[cell], run_dir, memo))


def mc_problems(claim, rerun, every=False):
    """A column's Monte-Carlo claim against this path's reruns of its fixed sample of
    seeds (xr.mc_rerun_seeds), or of every seed; rerun(seed) -> (passes, rise, fall)."""
    bad = []
    for seed in sorted(claim["seeds"]) if every else xr.mc_rerun_seeds(claim):
        ok, rise, fall = rerun(seed)
        said = claim["seeds"][seed][2]
        if ok != said:
            bad.append(f"seed {seed}: report says {'pass' if said else 'fail'}, cross-check {'pass' if ok else 'fail'}")
        elif ok:
            for what, got, want in (("rise", claim["seeds"][seed][0], rise), ("fall", claim["seeds"][seed][1], fall)):
                if got is None or abs(got - want) > MC_DELAY_TOL * abs(want):
                    bad.append(f"seed {seed}: delay {what} {got}, cross-check {want:.6g} s")
    return bad


def _flipped(claim, seed):
    """The claim with one seed's result flipped, its failing list and count following."""
    c = copy.deepcopy(claim)
    r, f, p = c["seeds"][seed]
    c["seeds"][seed] = (r, f, not p)
    c["failing"] = sorted(set(c["failing"]) ^ {seed})
    c["failures"] = len(c["failing"])
    return c


def check_mc_column(where, claim, rerun, every=False):
    """A report column's Monte-Carlo claim agrees with rerun (mc_problems), and just
    past it: the lowest passing seed listed as failing and the lowest failing seed
    listed as passing (count and list following) are caught; every listed rise delay
    moved 1.5x the tolerance either way is caught, 0.5x not."""
    bad = mc_problems(claim, rerun, every)
    assert not bad, f"{where}: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    passing = [s for s in sorted(claim["seeds"]) if claim["seeds"][s][2]]
    failing = [s for s in sorted(claim["seeds"]) if not claim["seeds"][s][2]]
    for label, seeds in (("passing seed listed as failing", passing), ("failing seed listed as passing", failing)):
        if seeds:
            assert mc_problems(_flipped(claim, seeds[0]), rerun, every), f"{where}: seed {seeds[0]}, {label}, not caught"
    for k in (1.5, -1.5, 0.5, -0.5):
        moved = dict(claim, seeds={s: ((r * (1 + k * MC_DELAY_TOL) if r else r), f, p)
                                   for s, (r, f, p) in claim["seeds"].items()})
        caught = bool(mc_problems(moved, rerun, every))
        assert caught == (abs(k) > 1 and bool(passing)), \
            f"{where}: rise delays moved {k:+g}x the tolerance: {'caught' if caught else 'not caught'}"


def gate_xcheck_report_mc(run_dir):
    """Each report's Monte-Carlo seeds of our cell (the kit cell's column: in
    gate_xcheck_report_kit, on the simulation its fixture is checked with): a fixed
    sample (the 3 lowest passing and the 3 lowest failing seeds of the column's table,
    xr.mc_rerun_seeds) re-run on this path's one-instance pulse deck (same seed, same
    netlist: the same draws; xr.mc_results) gives the same verdict, and passing seeds
    the same delays within MC_DELAY_TOL; with check_mc_column's just-past cases."""
    for cell, text in _reports().items():
        claims = xr.read_mc(text)
        cols = _columns(cell)
        assert set(claims) == set(cols), f"{cell}.md: Monte-Carlo columns {sorted(claims)}, expected {sorted(cols)}"
        col, claim, memo = cols[cell], claims[cell], {}
        memo.update(xr.mc_results(col, MC_CORNER, Path(run_dir) / cell / "seeds", xr.mc_rerun_seeds(claim)))

        def rerun(s, col=col, memo=memo, cell=cell):
            if s not in memo:           # a seed a flipped claim's fixed sample adds
                memo[s] = xr.mc_results(col, MC_CORNER, Path(run_dir) / cell / f"seed{s}", [s])[s]
            return memo[s]
        check_mc_column(f"{cell}.md: Monte-Carlo of {cell}", claim, rerun)


def _mc_stat_damage(claim):
    """[(label, damaged claim, must fail)]: the failure count one up and one down; for each
    edge the largest written as the smallest and the smallest as the largest; mean and
    deviation 1.5x their bound either way (must fail) and 0.5x (must pass); smallest and
    largest one printed digit off."""
    out = []
    for k in (1, -1):
        c = copy.deepcopy(claim)
        c["failures"] += k
        out.append((f"failure count {k:+d}", c, True))
    for edge in ("rise", "fall"):
        bounds = xr.mc_stat_bounds(claim, edge)
        if bounds["mean"][0] is None:
            continue
        for a, b in (("largest", "smallest"), ("smallest", "largest")):
            c = copy.deepcopy(claim)
            c["stats"][edge, a] = claim["stats"][edge, b]
            out.append((f"{edge} {a} written as the {b}", c, True))
        for word in ("mean", "standard deviation"):
            want, tol = bounds[word]
            for k in (1.5, -1.5, 0.5, -0.5):
                c = copy.deepcopy(claim)
                c["stats"][edge, word] = want + k * tol
                out.append((f"{edge} {word} {k:+g}x its bound", c, abs(k) > 1))
        for word in ("smallest", "largest"):
            for k in (1, -1):
                c = copy.deepcopy(claim)
                c["stats"][edge, word] += k * 2 * xr.half_ulp(claim["stats"][edge, word])
                out.append((f"{edge} {word} one printed digit {k:+d}", c, True))
    return out


def _row_replaced(text, label, by):
    """The report text with table row `label`'s cells replaced by those of row `by`."""
    rows = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("|")}
    assert label in rows and by in rows, f"report has no rows '{label}' and '{by}'"
    return text.replace(rows[label], rows[by].replace(by, label, 1))


def gate_xcheck_report_derived(run_dir):
    """The figures the reports derive, recomputed by this path's own code from what they
    list: each column's Monte-Carlo samples, failure count, failing seeds, mean,
    deviation, smallest and largest from its seed table (mean and deviation within the
    print rounding, the rest exact); reports/README.md's ranks from its own values.
    Damaged copies: the count one up and one down, the largest written as the smallest
    (and the reverse), mean and deviation 1.5x their bound either way, smallest and
    largest one printed digit off, the ranks reversed: each caught; 0.5x passes."""
    planted = 0                       # columns the largest-as-smallest copy was caught in
    for cell, text in _reports().items():
        for name, claim in xr.read_mc(text).items():
            bad = xr.mc_derived_problems(claim)
            assert not bad, f"{cell}.md: Monte-Carlo of {name}: {bad[0]}"
            for label, damaged, must_fail in _mc_stat_damage(claim):
                caught = bool(xr.mc_derived_problems(damaged))
                assert caught == must_fail, f"{cell}.md: {name} Monte-Carlo {label}: " \
                                            f"{'caught' if caught else 'not caught'}"
        # the planted error as a damaged copy of the text: every "largest" row written as the smallest
        damaged = text
        for edge in ("rise", "fall"):
            damaged = _row_replaced(damaged, f"delay {edge}, largest of the passing samples",
                                    f"delay {edge}, smallest of the passing samples")
        caught = [n for n, c in xr.read_mc(damaged).items() if xr.mc_derived_problems(c)]
        passing = [n for n, c in xr.read_mc(text).items() if c["stats"]["rise", "mean"] is not None]
        # (a report whose columns have no passing sample prints "-" for both: nothing to damage)
        assert caught == passing, f"{cell}.md with the largest written as the smallest: " \
                                  f"caught in {caught}, columns with passing samples {passing}"
        planted += len(caught)
    assert planted, "no report column has passing Monte-Carlo samples: the largest-as-smallest copy was never tried"
    path = common.ROOT / "reports" / "README.md"
    assert path.is_file(), f"missing {path}"
    text = path.read_text()
    columns, table = xr.read_ranking(text)
    assert set(table) >= set(common.cells()), f"{path.name} ranks {sorted(table)}, not every cell"
    bad = xr.rank_problems(columns, table)
    assert not bad, f"{path.name}: {bad[0]}"
    n = len(table)
    # the planted error as a damaged copy of the text: every rank r written as n + 1 - r
    reversed_ = re.sub(r"\((\d+)\) \|", lambda m: f"({n + 1 - int(m.group(1))}) |", text)
    assert reversed_ != text and xr.rank_problems(*xr.read_ranking(reversed_)), f"{path.name}: ranks reversed not caught"
    for j, col in enumerate(columns):
        ranked = [c for c, row in table.items() if row[j][1] is not None]
        if len({table[c][j][0] for c in ranked}) < 2:
            continue
        best = min(ranked, key=lambda c: table[c][j][0])
        worst = max(ranked, key=lambda c: table[c][j][0])
        swapped = copy.deepcopy(table)
        swapped[best][j], swapped[worst][j] = (table[best][j][0], table[worst][j][1]), (table[worst][j][0], table[best][j][1])
        assert xr.rank_problems(columns, swapped), f"{path.name}: {col}: the best and worst ranks swapped not caught"


# ---------------------------------------------------------------- the kit fixture: every figure the reports take from it
KIT_CASES = common.ROOT.parent / "shared" / "cases" / "c-kit-fixture-edited"   # issue 21's edited fixtures, read in place
KIT_BENCH_KEYS = ([f"delay_{e}" for e in ("rise", "fall")]
                  + [f"e_{s}_{e}" for s in ("vddl", "vddh") for e in ("rise", "fall", "cycle")]
                  + [f"i_{s}_{st}" for s in ("vddl", "vddh") for st in ("hi", "lo")])
KIT_ENTRY_KEYS = ("library", "pins", "netlist", "gds", "netlist_sha256", "gds_sha256", "area", "bench", "vddl", "mc")
SIZE_TOL = (0.0, 0.001)          # um: the kit cell's width and height, printed to 1 nm
MISSING = object()               # a key path the fixture does not hold
KIT_SHOWN = 6                    # problem lines a failure shows (all in the run folder)


def _path(keys):
    """A fixture key path as the problems name it: cells.NAME.bench.CORNER.KEY, list items [i]."""
    return "".join(f"[{k}]" if isinstance(k, int) else f".{k}" for k in keys).lstrip(".")


def _at(node, keys):
    """The value at a key path, or MISSING."""
    for k in keys:
        try:
            node = node[k]
        except (KeyError, IndexError, TypeError):
            return MISSING
    return node


def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _shown(v):
    return "missing" if v is MISSING else f"{v:.6g}" if _number(v) else repr(v)


class KitRun:
    """One kit cell on this path's own decks, each simulation run once, when first
    asked for, and kept: the bench point at a corner, the layout's bounding box, works
    at a VDDL (the lowest-VDDL claim), Monte-Carlo seeds (xr.mc_results)."""
    def __init__(self, cell, run_dir):
        self.col = xr.Column(cell, True)
        self.dir = Path(run_dir) / self.col.name
        self.benches, self.seeds, self.vddl, self.box = {}, {}, {}, None
        self.works = _works(self.col, run_dir, self.vddl)

    def bench(self, corner):
        if corner not in self.benches:
            c = self.col
            self.benches[corner] = sim.measure_edges(c.netlist, c.name, c.ports, c.inp, c.out, c.in_supply,
                                                     c.out_supply, corner, *REPORT_POINT, self.dir / corner)
        return self.benches[corner]

    def bbox(self):
        """(um2, width, height) of the kit's GDS cell."""
        if self.box is None:
            from xcheck import area
            w, h = area.bbox(self.col.gds, self.col.name)
            self.box = (w * h, w, h)
        return self.box

    def mc(self, seeds):
        todo = [s for s in seeds if s not in self.seeds]
        if todo:
            self.seeds.update(xr.mc_results(self.col, MC_CORNER, self.dir / f"mc{len(self.seeds)}", todo))
        return {s: self.seeds[s] for s in seeds}

    def prefetch(self, entry):
        """The simulations the entry's figures need, sim.SLOTS at once, longest first."""
        from concurrent.futures import ThreadPoolExecutor
        n, samples = _listed(entry)
        jobs = [lambda: self.mc(range(1, len(samples[:n]) + 1))]
        value = _at(entry, ("vddl", "value"))
        if _number(value):
            jobs += [lambda v=v: self.works(v) for v in (round(value, 2), round(value - xr.GRID, 2))]
        jobs += [lambda c=c: self.bench(c) for c in CORNERS] + [self.bbox]
        with ThreadPoolExecutor(max_workers=sim.SLOTS) as pool:
            for f in [pool.submit(j) for j in jobs]:
                f.result()


def _listed(entry):
    """(n, every Monte-Carlo sample listed); n the listed count when it is not a count."""
    samples = _at(entry, ("mc", "samples"))
    samples = samples if isinstance(samples, list) else []
    n = _at(entry, ("mc", "n"))
    return (n if isinstance(n, int) and not isinstance(n, bool) else len(samples)), samples


class Fig:
    """One figure the reports take from the fixture, at a key path, with this path's
    value `want`: kind 'tol' (within tol = (relative, floor) of want), 'exact' (equal,
    of want's type), 'vddl' (the lowest-VDDL claim: works there, fails 10 mV below),
    'verdict' (a lowest-VDDL point's problem list: empty when want is True)."""
    def __init__(self, keys, kind, stored, want, tol=None, source="simulated"):
        self.keys, self.kind, self.stored, self.want, self.tol, self.source = keys, kind, stored, want, tol, source

    def problem(self, works):
        """The line naming this figure, stored against this path's, when they disagree."""
        s, want, where = self.stored, self.want, _path(self.keys)
        if self.kind == "vddl":
            bad = ["missing"] if s is MISSING else ["not a voltage"] if not _number(s) else \
                vddl_claim_problems(s, works, first=True)
            return f"{where}: stored {_shown(s)}, simulated: {bad[0]}" if bad else None
        if s is MISSING:
            return f"{where}: missing, {self.source} {_shown(want)}"
        if self.kind == "verdict":
            said = isinstance(s, list) and not s
            return None if said == want else \
                f"{where}: stored {'works' if said else 'fails'}, simulated {'works' if want else 'fails'}"
        if self.kind == "tol" and _number(s):
            rel, floor = self.tol
            if abs(s - want) <= max(floor, rel * abs(want)):
                return None
        elif self.kind == "exact" and s == want and type(s) is type(want):
            return None
        return f"{where}: stored {_shown(s)}, {self.source} {_shown(want)}"


@functools.lru_cache(maxsize=1)
def _named_kit_cells():
    """The kit cells the definitions of cells/ name (cells/*/CELL.json kit_cell)."""
    return {xr.definition(c)["kit_cell"]["name"] for c in common.library_cells()}


def kit_figures(cells, runs):
    """([Fig], [(key path, line)]) of the fixture's "cells" against this path's runs
    {kit cell: KitRun} (the kit cells of this run's definitions): every figure the
    reports print for a kit cell or decide a tests/unmet.tsv row by (the bench
    figures at every corner, the area, width and height, the lowest working VDDL and
    the two points printed beside it, every Monte-Carlo seed's number, verdict and
    delays, the sample count and VDDL), and the structural problems: a kit file's
    sha256; a kit cell missing; a kit cell, entry key, corner, bench key or
    Monte-Carlo sample the reports do not take, or a sample short of n."""
    figs = []
    bad = list(xr.kit_file_problems({n: e for n, e in cells.items() if n in runs}))
    bad += [(f"cells.{n}", f"cells.{n}: a kit cell no definition names") for n in cells if n not in _named_kit_cells()]
    for name, run in runs.items():
        top = ("cells", name)
        entry = cells.get(name, MISSING)
        if not isinstance(entry, dict):
            bad.append((_path(top), f"{_path(top)}: missing (the kit cell of {run.col.name})"))
            continue

        def extra(keys, why):
            bad.append((_path(top + keys), f"{_path(top + keys)}: {why}"))

        def fig(keys, kind, want, tol=None, source="simulated"):
            figs.append(Fig(top + keys, kind, _at(entry, keys), want, tol, source))
        for k in entry:
            if k not in KIT_ENTRY_KEYS:
                extra((k,), "a key the reports do not take")
        bench = entry.get("bench")
        for corner in bench if isinstance(bench, dict) else ():
            if corner not in CORNERS:
                extra(("bench", corner), "not a corner of the reports")
            elif isinstance(bench[corner], dict):
                for k in bench[corner]:
                    if k not in KIT_BENCH_KEYS:
                        extra(("bench", corner, k), "not a figure of the reports")
        for corner in CORNERS:
            r = run.bench(corner)
            for key in KIT_BENCH_KEYS:
                fig(("bench", corner, key), "tol", xr.fixture_figure(key, r),
                    REPORT_TOL[{"d": "s", "e": "J", "i": "A"}[key[0]]])
        for i, (tol, want) in enumerate(zip((REPORT_TOL["um2"], SIZE_TOL, SIZE_TOL), run.bbox())):
            fig(("area", i), "tol", want, tol)
        fig(("vddl", "value"), "vddl", None)
        value, tried = _at(entry, ("vddl", "value")), _at(entry, ("vddl", "tried"))
        if _number(value) and not vddl_claim_problems(value, run.works, first=True):
            # the two points printed beside the value, each marked by its verdict
            for v in (round(value, 2), round(value - xr.GRID, 2)):
                i = next((i for i, t in enumerate(tried if isinstance(tried, list) else [])
                          if isinstance(t, list) and t and _number(t[0]) and round(t[0], 2) == v), None)
                if i is None:
                    extra(("vddl", "tried"), f"no point at {v:.2f} V")
                else:
                    fig(("vddl", "tried", i, 1), "verdict", run.works(v))
        n, every = _listed(entry)
        samples, listed = every[:n], len(every)
        fig(("mc", "n"), "exact", listed, source="samples listed")
        fig(("mc", "vddl"), "exact", xr.MC_VDDL, source="this path's")
        for i in range(min(n, listed), max(n, listed)):
            extra(("mc", "samples", i), f"missing (n = {n})" if i < n else f"past n = {n}")
        results = run.mc(range(1, len(samples) + 1))
        for i in range(len(samples)):
            passes, rise, fall = results[i + 1]
            fig(("mc", "samples", i, 0), "exact", i + 1, source="the seed of its row")
            fig(("mc", "samples", i, 1), "exact", passes)
            for j, d in ((2, rise), (3, fall)):
                fig(("mc", "samples", i, j), "exact" if d is None else "tol", d, (MC_DELAY_TOL, 0.0))
    return figs, bad


def kit_problems(cells, runs):
    """[(key path, line)]: every figure of the fixture's "cells" off this path's simulation."""
    figs, bad = kit_figures(cells, runs)
    return bad + [(_path(f.keys), line) for f in figs for line in [f.problem(runs[f.keys[1]].works)] if line]


def _damaged(cells, keys, value=MISSING):
    """A copy of the fixture's cells with the value at keys (below "cells") set, or
    removed (a list item: the list cut before it, its row's later items going too)."""
    c = copy.deepcopy(cells)
    node = _at(c, keys[1:-1])
    if value is MISSING:
        if isinstance(node, list):
            del node[keys[-1]:]
        else:
            del node[keys[-1]]
    elif isinstance(node, list) and keys[-1] == len(node):
        node.append(value)
    else:
        node[keys[-1]] = value
    return c


def kit_probes(cells, runs):
    """[(what, damaged cells, key path, must fail, only that path)] just past every
    figure of kit_figures: a 'tol' figure moved 1.5x its tolerance up and down (must
    fail) and 0.5x (must pass); an 'exact' one changed (a verdict flipped, a seed or
    count one up and down, the Monte-Carlo VDDL a grid step up and down, a number
    where none was measured); the lowest VDDL a grid step up and down; each printed
    point's verdict flipped; each figure removed; an extra corner, bench key, entry
    key, kit cell and Monte-Carlo sample."""
    figs, _ = kit_figures(cells, runs)
    out = []
    for f in figs:
        s, where = f.stored, _path(f.keys)
        if f.kind == "tol":
            rel, floor = f.tol
            for k in (1.5, -1.5, 0.5, -0.5):
                out.append((f"{where} {k:+g}x its tolerance",
                            _damaged(cells, f.keys, f.want + k * max(floor, rel * abs(f.want))), where, abs(k) > 1, True))
        elif f.kind == "vddl":
            out += [(f"{where} {k * 10:+d} mV", _damaged(cells, f.keys, round(s + k * xr.GRID, 6)), where, True, True)
                    for k in (1, -1)]
        elif f.kind == "verdict":
            out.append((f"{where} flipped", _damaged(cells, f.keys, [] if s else ["flipped"]), where, True, True))
        else:
            changed = ([not s] if isinstance(s, bool) else [s + 1, s - 1] if isinstance(s, int)
                       else [round(s + xr.GRID, 6), round(s - xr.GRID, 6)] if _number(s) else [1e-9])
            # (a count changed also leaves a sample missing or past it: named too)
            out += [(f"{where} {_shown(s)} -> {_shown(v)}", _damaged(cells, f.keys, v), where, True, f.keys[-1] != "n")
                    for v in changed]
        out.append((f"{where} removed", _damaged(cells, f.keys), where, True, False))
    for name in runs:
        top = ("cells", name)
        entry = cells[name]
        corner = next(iter(CORNERS))
        samples = entry["mc"]["samples"]
        for keys, value in ((("bench", f"extra_{corner}"), entry["bench"][corner]),
                            (("bench", corner, "delay_extra"), entry["bench"][corner]["delay_rise"]),
                            (("extra",), 0), (("mc", "samples", len(samples)), [len(samples) + 1, False, None, None, ""])):
            out.append((f"extra {_path(top + keys)}", _damaged(cells, top + keys, value), _path(top + keys), True, False))
        keys = ("cells", f"extra_{name}")
        out.append((f"extra {_path(keys)}", _damaged(cells, keys, entry), _path(keys), True, True))
    return out


def _case_check(case, landed, runs, run_dir):
    """An edited fixture against the same simulation: it must fail, naming every figure
    where it differs from the landed fixture and nothing else (its lines are kept in
    run_dir/CASE.problems.txt)."""
    try:
        cells = json.loads(case.read_text())["cells"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise AssertionError(f"case {case}: unreadable ({e})") from None
    bad = kit_problems(cells, runs)
    (Path(run_dir) / f"{case.stem}.problems.txt").write_text("".join(line + "\n" for _, line in bad))
    named = {p for p, _ in bad}

    def checked(c):
        figs, structural = kit_figures(c, runs)
        return {f.keys for f in figs}, {p for p, _ in structural}
    (was, was_extra), (now, now_extra) = checked(landed), checked(cells)
    edited = {_path(k) for k in was | now if _at(landed, k[1:]) != _at(cells, k[1:])} | (now_extra - was_extra)
    assert bad, f"case {case}: passes against the simulation"
    assert named == edited, f"case {case}: " + "; ".join(
        [f"{p} is edited, no problem names it" for p in sorted(edited - named)]
        + [f"{p} is not edited, yet named" for p in sorted(named - edited)])
    print(f"case {case.name} fails as it must: " + "; ".join(line for _, line in bad))


def gate_xcheck_report_kit(run_dir):
    """The kit fixture (tests/fixtures/kit_cells.json, read with json.load, the kit files'
    sha256 with hashlib) against this path's own simulation of each kit cell the run's
    definitions name, every figure the reports print for it or decide a tests/unmet.tsv
    row by (kit_figures): the bench point at every corner (12 figures each, REPORT_TOL),
    the area (0.01 um2), width and height (1 nm), the lowest working VDDL (works there,
    fails 10 mV below) and the verdicts of those two printed points, every Monte-Carlo
    seed's number, verdict and delays (MC_DELAY_TOL; xr.mc_results: failing seeds
    decided on the first 15 ns), the sample count and VDDL.  Simulated once, compared
    twice: with the landed fixture (no problem) and with every edited fixture of
    ../shared/cases/c-kit-fixture-edited (each must fail, naming exactly the key paths
    it edits, stored against simulated).  Just past (kit_probes, no new simulation):
    every figure moved 1.5x its tolerance up and down fails and 0.5x passes, every
    exact figure changed, the VDDL a grid step up and down, a point's verdict flipped,
    every figure removed, an extra corner, bench key, entry key, kit cell and sample;
    a wrong sha256 and a missing fixture: each caught naming its key path."""
    run_dir = Path(run_dir)
    cells = xr.read_fixture()
    try:
        xr.read_fixture(run_dir / "no_fixture.json")
        raise AssertionError("a missing fixture is not caught")
    except FlowError as e:
        assert "no_fixture.json" in str(e), f"a missing fixture is not named: {e}"
    runs = {}
    for cell in common.cells():
        name = xr.definition(cell)["kit_cell"]["name"]
        if name not in runs:
            runs[name] = KitRun(cell, run_dir)
            runs[name].prefetch(cells.get(name))
    data = json.loads(xr.FIXTURE.read_text())
    for name in runs:
        for what in ("netlist", "gds"):
            damaged = copy.deepcopy(data)
            h = damaged["cells"][name][f"{what}_sha256"]
            damaged["cells"][name][f"{what}_sha256"] = ("0" if h[0] != "0" else "1") + h[1:]
            path = run_dir / f"wrong_{what}_sha256.json"
            path.write_text(json.dumps(damaged))
            try:
                xr.read_fixture(path)
                raise AssertionError(f"a wrong {what} sha256 of {name} is not caught")
            except FlowError as e:
                assert f"cells.{name}.{what}_sha256" in str(e), f"a wrong {what} sha256 is caught for another reason: {e}"
    bad = [line for _, line in kit_problems(cells, runs)]
    listed = run_dir / "kit_fixture.problems.txt"
    listed.write_text("".join(line + "\n" for line in bad))
    assert not bad, f"kit fixture {xr.FIXTURE}: " + "; ".join(bad[:KIT_SHOWN]) + (
        f" (+{len(bad) - KIT_SHOWN} more: {listed})" if len(bad) > KIT_SHOWN else "")
    cases = sorted(KIT_CASES.glob("*.json"))
    assert cases, f"no edited fixture in {KIT_CASES} (../shared must lie beside the clone)"
    for case in cases:
        _case_check(case, cells, runs, run_dir)
    wrong = []
    for what, damaged, where, must_fail, only in kit_probes(cells, runs):
        named = {p for p, _ in kit_problems(damaged, runs)}
        if must_fail and (where not in named or (only and named != {where})):
            wrong.append(f"{what}: named {sorted(named)[:3]}")
        elif not must_fail and named:
            wrong.append(f"{what} is within its tolerance, yet named {sorted(named)[:3]}")
    (run_dir / "just_past_wrong.txt").write_text("".join(w + "\n" for w in wrong))
    assert not wrong, f"kit fixture just past: {wrong[0]}" + (f" (+{len(wrong) - 1} more)" if len(wrong) > 1 else "")
    # the reports' kit columns of what only the reports have, against the same simulation
    for cell, text in _reports().items():
        name = xr.definition(cell)["kit_cell"]["name"]
        run, value = runs[name], xr.read_vddl(text).get(name)
        assert value is not None, f"{cell}.md: no lowest working VDDL of {name}"
        check_vddl_claim(f"{cell}.md: {name}", value, run.works)
        claim = xr.read_mc(text).get(name)
        assert claim, f"{cell}.md: no Monte-Carlo column of {name}"
        check_mc_column(f"{cell}.md: Monte-Carlo of {name}", claim, lambda s, run=run: run.mc([s])[s], every=True)


def estimate_problems(claims, recomputed):
    """One line per reported estimate outside ESTIMATE_TOL of this path's."""
    bad = []
    for key, got in claims.items():
        want = recomputed.get(key)
        if want is None or abs(got - want) > max(ESTIMATE_TOL[1], ESTIMATE_TOL[0] * abs(want)):
            bad.append(f"estimate {key}: report {got:.6g} J, cross-check {want}")
    return bad


def gate_xcheck_report_estimates(run_dir):
    """Each report's F7 estimates (alpha C V^2 and short-circuit, per supply, every
    corner) recomputed from the extracted netlist by this path's own parser and
    deck within ESTIMATE_TOL; every estimate moved 1.5x the tolerance either way is
    caught, 0.5x is not."""
    words = {c.split("_")[0]: c for c in CORNERS}
    for cell, text in _reports().items():
        claims = xr.read_estimates(text)
        assert {k[2] for k in claims} == set(words), f"{cell}.md: estimate columns {sorted({k[2] for k in claims})}"
        recomputed = {}
        for word, corner in words.items():
            for (kind, pin), v in xr.recompute_estimates(cell, corner, Path(run_dir) / cell / word).items():
                recomputed[kind, pin, word] = v
        bad = estimate_problems(claims, recomputed)
        assert not bad, f"{cell}.md: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
        for key, v in claims.items():
            if v == 0:
                continue
            for k in (1.5, -1.5, 0.5, -0.5):
                moved = dict(claims)
                moved[key] = v + k * max(ESTIMATE_TOL[1], ESTIMATE_TOL[0] * abs(recomputed[key]))
                caught = bool(estimate_problems(moved, recomputed))
                assert caught == (abs(k) > 1), f"{cell}.md: estimate {key} moved {k:+g}x: " \
                                               f"{'caught' if caught else 'not caught'}"
