"""Cross-check gates of the reports (issue 5, 14): the figures only the reports have
(lowest working VDDL, Monte-Carlo, estimates) on tests/xcheck's own decks and reader;
the figures the reports derive (Monte-Carlo statistics and failure count, the ranks of
reports/README.md) recomputed by tests/xcheck's own code from the listed data; the kit
fixture's sample (tests/fixtures/kit_cells.json, where the kit columns come from) on
this path's decks.  The bench table of our cells is checked in tests/gates/xcheck.py
on the corner gates' measurement."""
import copy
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
MC_DELAY_TOL = 0.002                 # relative
ESTIMATE_TOL = (0.005, 1e-19)        # relative, absolute floor (J)
KIT_SAMPLE_SEED = 1                  # the fixture's Monte-Carlo seed this path re-runs (kitcells.SAMPLE_SEED)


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


def mc_problems(claim, rerun):
    """A column's Monte-Carlo claim against this path's reruns of its fixed sample of
    seeds (xr.mc_rerun_seeds); rerun(seed) -> (passes, rise, fall)."""
    bad = []
    for seed in xr.mc_rerun_seeds(claim):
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


def gate_xcheck_report_mc(run_dir):
    """Each report's Monte-Carlo seeds, both columns: a fixed sample (the 3 lowest
    passing and the 3 lowest failing seeds of each column's table, xr.mc_rerun_seeds)
    re-run on this path's one-instance pulse deck (same seed, same netlist: the same
    draws) gives the same verdict, and passing seeds the same delays within
    MC_DELAY_TOL.  Just past: the lowest passing seed listed as failing and the lowest
    failing seed listed as passing (count and list following), each caught; every
    listed rise delay moved 1.5x the tolerance either way caught, 0.5x not."""
    memo = {}
    for cell, text in _reports().items():
        claims = xr.read_mc(text)
        cols = _columns(cell)
        assert set(claims) == set(cols), f"{cell}.md: Monte-Carlo columns {sorted(claims)}, expected {sorted(cols)}"
        for name, claim in claims.items():
            col = cols[name]

            def rerun(s, name=name, col=col):
                if (name, s) not in memo:
                    r = xr.pulse(col, xr.corner_name(SLOW_CORNER, xr.MC_VDDL), Path(run_dir) / name / f"seed{s}", s)
                    memo[name, s] = (not xr.pulse_problems(col, r), r["delays"]["rise"], r["delays"]["fall"])
                return memo[name, s]
            bad = mc_problems(claim, rerun)
            assert not bad, f"{cell}.md: Monte-Carlo of {name}: {bad[0]}" + (
                f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
            passing = [s for s in sorted(claim["seeds"]) if claim["seeds"][s][2]]
            failing = [s for s in sorted(claim["seeds"]) if not claim["seeds"][s][2]]
            for label, seeds in (("passing seed listed as failing", passing), ("failing seed listed as passing", failing)):
                if seeds:
                    assert mc_problems(_flipped(claim, seeds[0]), rerun), \
                        f"{cell}.md: {name} Monte-Carlo seed {seeds[0]}, {label}, not caught"
            for k in (1.5, -1.5, 0.5, -0.5):
                moved = dict(claim, seeds={s: ((r * (1 + k * MC_DELAY_TOL) if r else r), f, p)
                                           for s, (r, f, p) in claim["seeds"].items()})
                caught = bool(mc_problems(moved, rerun))
                assert caught == (abs(k) > 1 and bool(passing)), \
                    f"{cell}.md: {name} Monte-Carlo rise delays moved {k:+g}x the tolerance: " \
                    f"{'caught' if caught else 'not caught'}"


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


def _kit_bench_problems(name, entry, r, kit_area):
    """The fixture's typ bench figures and area against this path's measurement r."""
    bad = []
    for key, want in entry["bench"][TYP_CORNER].items():
        got = xr.fixture_figure(key, r)
        unit = {"d": "s", "e": "J", "i": "A"}[key[0]]
        rel, floor = REPORT_TOL[unit]
        if got is None or abs(want - got) > max(floor, rel * abs(got)):
            bad.append(f"{name} {key} at {TYP_CORNER}: fixture {want:.6g}, cross-check {got}")
    rel, floor = REPORT_TOL["um2"]
    if abs(entry["area"][0] - kit_area) > max(floor, rel * kit_area):
        bad.append(f"{name} area: fixture {entry['area'][0]:.4f} um2, cross-check {kit_area:.4f} um2")
    return bad


def _kit_mc_problems(name, entry, rerun):
    s = entry["mc"]["samples"][KIT_SAMPLE_SEED - 1]
    ok, rise, fall = rerun
    bad = []
    if s[1] != ok:
        bad.append(f"{name} Monte-Carlo seed {s[0]}: fixture {'pass' if s[1] else 'fail'}, cross-check "
                   f"{'pass' if ok else 'fail'}")
    elif ok:
        for what, got, want in (("rise", s[2], rise), ("fall", s[3], fall)):
            if got is None or abs(got - want) > MC_DELAY_TOL * abs(want):
                bad.append(f"{name} Monte-Carlo seed {s[0]} delay {what}: fixture {got}, cross-check {want:.6g} s")
    return bad


def gate_xcheck_report_kit(run_dir):
    """The kit fixture's sample on this path's own decks, for each kit cell the
    definitions name (read with json.load, the kit files' sha256 with hashlib): every
    typ bench figure at the bench point within the report tolerances (REPORT_TOL) and
    the area; Monte-Carlo seed KIT_SAMPLE_SEED's verdict (and delays when it passes,
    MC_DELAY_TOL); the lowest working VDDL works and 10 mV below fails.  Just past:
    every bench figure and the area 1.5x its tolerance either way (0.5x passes), the
    verdict flipped, the lowest VDDL 10 mV up and down, a wrong sha256, a missing
    fixture: each caught."""
    from xcheck import area          # this path's GDS bounding box
    run_dir = Path(run_dir)
    cells = xr.read_fixture()
    try:
        xr.read_fixture(run_dir / "no_fixture.json")
        raise AssertionError("a missing fixture is not caught")
    except FlowError as e:
        assert "no_fixture.json" in str(e), f"a missing fixture is not named: {e}"
    data = json.loads(xr.FIXTURE.read_text())
    for name in cells:
        bad = copy.deepcopy(data)
        h = bad["cells"][name]["netlist_sha256"]
        bad["cells"][name]["netlist_sha256"] = ("0" if h[0] != "0" else "1") + h[1:]
        path = run_dir / "wrong_sha256.json"
        path.write_text(json.dumps(bad))
        try:
            xr.read_fixture(path)
            raise AssertionError(f"a wrong netlist sha256 of {name} is not caught")
        except FlowError as e:
            assert "sha256" in str(e), f"a wrong sha256 is caught for another reason: {e}"
    memo = {}
    for cell in common.cells():
        col = xr.Column(cell, True)
        assert col.name in cells, f"kit fixture has no {col.name} ({cell}'s kit cell)"
        if col.name in memo:
            continue
        memo[col.name] = True
        entry = cells[col.name]
        r = sim.measure_edges(col.netlist, col.name, col.ports, col.inp, col.out, col.in_supply, col.out_supply,
                              TYP_CORNER, REPORT_POINT[0], REPORT_POINT[1], run_dir / col.name / "typ")
        kit_area = area.bbox_area(common.kit() / entry["gds"], col.name)
        bad = _kit_bench_problems(col.name, entry, r, kit_area)
        assert not bad, f"kit fixture: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
        for key, v in list(entry["bench"][TYP_CORNER].items()) + [("area", entry["area"][0])]:
            unit = "um2" if key == "area" else {"d": "s", "e": "J", "i": "A"}[key[0]]
            rel, floor = REPORT_TOL[unit]
            want = kit_area if key == "area" else xr.fixture_figure(key, r)
            tol = max(floor, rel * abs(want))
            for k in (1.5, -1.5, 0.5, -0.5):
                moved = copy.deepcopy(entry)
                if key == "area":
                    moved["area"][0] = want + k * tol
                else:
                    moved["bench"][TYP_CORNER][key] = want + k * tol
                caught = bool(_kit_bench_problems(col.name, moved, r, kit_area))
                assert caught == (abs(k) > 1), f"{col.name} fixture {key} moved {k:+g}x its tolerance: " \
                                               f"{'caught' if caught else 'not caught'}"
        p = xr.pulse(col, xr.corner_name(SLOW_CORNER, xr.MC_VDDL), run_dir / col.name / "mc", KIT_SAMPLE_SEED)
        rerun = (not xr.pulse_problems(col, p), p["delays"]["rise"], p["delays"]["fall"])
        bad = _kit_mc_problems(col.name, entry, rerun)
        assert not bad, f"kit fixture: {bad[0]}"
        flipped = copy.deepcopy(entry)
        flipped["mc"]["samples"][KIT_SAMPLE_SEED - 1][1] = not rerun[0]
        assert _kit_mc_problems(col.name, flipped, rerun), f"{col.name} fixture Monte-Carlo verdict flipped not caught"
        value = entry["vddl"]["value"]
        assert value is not None, f"kit fixture: {col.name} has no lowest working VDDL"
        check_vddl_claim(f"kit fixture: {col.name}", value, _works(col, run_dir, {}))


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
