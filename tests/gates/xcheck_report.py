"""Cross-check gates of the reports (issue 5): every figure of reports/CELL.md
against tests/xcheck's own decks and reader (the lowest working VDDL, the
Monte-Carlo result, the F7 estimates); the bench table is checked in
tests/gates/xcheck.py on the corner gates' measurement."""
import sys
from pathlib import Path

import common
from spice import CORNERS            # the corner names only

sys.path.insert(0, str(common.ROOT / "tests"))
from xcheck import report as xr      # noqa: E402


# ---------------------------------------------------------------- the reports' lowest VDDL, Monte-Carlo, estimates
# tests/xcheck/report.py re-simulates them on its own decks.  Tolerances: MC delays
# (this path's 10 ps pulse deck against the flow's, same seed, same extracted
# netlist, same draws) and the estimates (same formulas, own parser and deck).

SLOW_CORNER = next(c for c in CORNERS if c.startswith("slow"))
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


def vddl_claim_problems(value, works):
    """The lowest-VDDL claim: works(value) and not works(value - 10 mV); works(v) -> bool."""
    bad = []
    if not works(round(value, 2)):
        bad.append(f"does not work at {value:.2f} V")
    if works(round(value - xr.GRID, 2)):
        bad.append(f"still works at {value - xr.GRID:.2f} V, 10 mV below")
    return bad


def gate_xcheck_report_vddl(run_dir):
    """Each report's lowest working VDDL (slow), ours and the kit cell's, on this path's
    decks: works at the value, fails 10 mV below.  Just past: the value 10 mV higher
    (then it works 10 mV below) and 10 mV lower (it does not work there) are caught."""
    memo = {}
    for cell, text in _reports().items():
        claims = xr.read_vddl(text)
        cols = _columns(cell)
        assert set(claims) == set(cols), f"{cell}.md: lowest-VDDL rows {sorted(claims)}, expected {sorted(cols)}"
        for name, value in claims.items():
            assert value is not None, f"{cell}.md: {name} has no lowest working VDDL"
            col = cols[name]

            def works(v, col=col):
                if (col.name, v) not in memo:
                    memo[col.name, v] = not xr.works(col, SLOW_CORNER, v, Path(run_dir) / col.name)
                return memo[col.name, v]
            bad = vddl_claim_problems(value, works)
            assert not bad, f"{cell}.md: {name} lowest VDDL {value:.2f} V: {bad[0]}"
            for step in (1, -1):
                assert vddl_claim_problems(value + step * xr.GRID, works), \
                    f"{cell}.md: {name} lowest VDDL moved {step * 10:+d} mV is not caught"


def mc_problems(claim, reruns):
    """A column's Monte-Carlo claim {'n', 'failures', 'failing', 'seeds'} against this
    path's reruns {seed: (passes, rise, fall)}."""
    bad = []
    if claim["failures"] != len(claim["failing"]) or claim["failures"] < 0:
        bad.append(f"{claim['failures']} failures, {len(claim['failing'])} failing seeds listed")
    # the seed table is shared by the report's columns: it holds at least seeds 1..10
    # and every failing seed of this column
    must = set(range(1, min(10, claim["n"]) + 1)) | set(claim["failing"])
    if must - set(claim["seeds"]):
        bad.append(f"seed table lacks seeds {sorted(must - set(claim['seeds']))}")
    listed = must | set(claim["seeds"])
    for seed, (rise, fall, passes) in claim["seeds"].items():
        if passes == (seed in claim["failing"]):
            bad.append(f"seed {seed}: table says {'pass' if passes else 'fail'}, failing list disagrees")
    for seed in sorted(listed):
        ok, rise, fall = reruns[seed]
        said = seed not in claim["failing"]
        if ok != said:
            bad.append(f"seed {seed}: report says {'pass' if said else 'fail'}, cross-check {'pass' if ok else 'fail'}")
        elif ok and seed in claim["seeds"]:
            for what, got, want in (("rise", claim["seeds"][seed][0], rise), ("fall", claim["seeds"][seed][1], fall)):
                if got is None or abs(got - want) > MC_DELAY_TOL * abs(want):
                    bad.append(f"seed {seed}: delay {what} {got}, cross-check {want:.6g} s")
    return bad


def _mc_damaged(claim):
    """[(label, damaged claim)] just past: the count one up and one down, a passing seed
    listed as failing, a failing seed listed as passing (count moved with them)."""
    import copy
    out = []
    for k in (1, -1):
        c = copy.deepcopy(claim)
        c["failures"] += k
        out.append((f"count {k:+d}", c))
    passing = [s for s in sorted(claim["seeds"]) if claim["seeds"][s][2]]
    if passing:
        c = copy.deepcopy(claim)
        c["failing"] = sorted(c["failing"] + [passing[0]])
        c["failures"] += 1
        r, f, _ = c["seeds"][passing[0]]
        c["seeds"][passing[0]] = (r, f, False)
        out.append((f"seed {passing[0]} listed as failing", c))
    if claim["failing"]:
        c = copy.deepcopy(claim)
        s = c["failing"].pop()
        c["failures"] -= 1
        r, f, _ = c["seeds"][s]
        c["seeds"][s] = (r, f, True)
        out.append((f"seed {s} listed as passing", c))
    return out


def gate_xcheck_report_mc(run_dir):
    """Each report's Monte-Carlo result, both columns: seeds 1..10 and every failing seed
    re-run on this path's one-instance pulse deck (same seed, same netlist: the same
    draws) give the same verdict, and passing seeds the same delays within
    MC_DELAY_TOL.  Just past: the failure count one up and one down, a passing seed
    listed as failing and a failing one as passing, each caught; every listed delay
    moved 1.5x the tolerance either way caught, 0.5x not."""
    memo = {}
    for cell, text in _reports().items():
        claims = xr.read_mc(text)
        cols = _columns(cell)
        assert set(claims) == set(cols), f"{cell}.md: Monte-Carlo columns {sorted(claims)}, expected {sorted(cols)}"
        for name, claim in claims.items():
            col = cols[name]
            seeds = set(range(1, min(10, claim["n"]) + 1)) | set(claim["failing"]) | set(claim["seeds"])
            for s in sorted(seeds):
                if (name, s) not in memo:
                    r = xr.pulse(col, xr.corner_name(SLOW_CORNER, xr.MC_VDDL), Path(run_dir) / name / f"seed{s}", s)
                    memo[name, s] = (not xr.pulse_problems(col, r), r["delays"]["rise"], r["delays"]["fall"])
            reruns = {s: memo[name, s] for s in seeds}
            bad = mc_problems(claim, reruns)
            assert not bad, f"{cell}.md: Monte-Carlo of {name}: {bad[0]}" + (
                f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
            for label, damaged in _mc_damaged(claim):
                assert mc_problems(damaged, reruns), f"{cell}.md: {name} Monte-Carlo {label} not caught"
            for k in (1.5, -1.5, 0.5, -0.5):
                moved = dict(claim, seeds={s: ((r * (1 + k * MC_DELAY_TOL) if r else r), f, p)
                                           for s, (r, f, p) in claim["seeds"].items()})
                moved_ok = [s for s, v in claim["seeds"].items() if v[2]]
                caught = bool(mc_problems(moved, reruns))
                assert caught == (abs(k) > 1 and bool(moved_ok)), \
                    f"{cell}.md: {name} Monte-Carlo rise delays moved {k:+g}x the tolerance: " \
                    f"{'caught' if caught else 'not caught'}"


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
