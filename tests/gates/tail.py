"""Gate of what an edge still draws after the energy window (issue 24): every
report's table 'energy after the window' (every cell, supply, input edge, corner;
from the window's end to 100 us, and its last decade) re-simulated on tests/xcheck's
own deck and integrated by its own code (tests/xcheck/tail.py)."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import common
from spice import CORNERS            # the corner names only

sys.path.insert(0, str(common.ROOT / "tests"))
from xcheck import hold as xh        # noqa: E402  (report columns of our cells)
from xcheck import sim               # noqa: E402
from xcheck import tail as xt        # noqa: E402

# The report bench table's energy tolerance (relative, absolute floor J); measured
# agreement 0.1 % (0.04 aJ on the figures near zero).
TOL = (0.01, 5e-19)


def _tol(want):
    return max(TOL[1], TOL[0] * abs(want))


def tail_problems(claims, measured):
    """One line per claimed figure {(supply, edge, window, corner word): J} outside
    TOL of this path's, missing, or not re-simulated."""
    bad = [f"{key}: report {claims.get(key)}, cross-check {want:.6g} J" for key, want in measured.items()
           if claims.get(key) is None or abs(claims[key] - want) > _tol(want)]
    return bad + [f"{key}: reported, not re-simulated" for key in claims.keys() - measured.keys()]


def gate_tail_energy(run_dir):
    """Each report's energy after the window, every supply, input edge and corner,
    both spans, against this path's deck within TOL.  Just past: every figure 1.5x its
    tolerance either way is caught, 0.5x is not; per corner the edges swapped, the
    supplies swapped, every figure x2 and x0.5 are caught."""
    words = {c.split("_")[0]: c for c in CORNERS}
    for cell in common.cells():
        col = xh.column(cell)
        claims = xt.read_tail((common.ROOT / "reports" / f"{cell}.md").read_text(), col.inp)
        with ThreadPoolExecutor(max_workers=sim.SLOTS) as pool:
            runs = dict(zip(words, pool.map(lambda w: xt.tail(col, words[w], Path(run_dir) / cell / w), words)))
        measured = {(*k, w): v for w, r in runs.items() for k, v in r.items()}
        bad = tail_problems(claims, measured)
        assert not bad, f"{cell}.md energy after the window: {bad[0]}" + (
            f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
        for key, want in measured.items():
            for k in (1.5, -1.5, 0.5, -0.5):
                caught = bool(tail_problems({**claims, key: want + k * _tol(want)}, measured))
                assert caught == (abs(k) > 1), f"{cell}.md tail {key} moved {k:+g}x its tolerance: " \
                                               f"{'caught' if caught else 'not caught'}"
        swap_edge = {"rise": "fall", "fall": "rise"}
        swap_sup = {"VDD": "VDDH", "VDDH": "VDD"}
        for w in words:
            mine = {k: v for k, v in claims.items() if k[3] == w}
            for what, damaged in (
                    ("edges swapped", {(s, e, x, c): claims[s, swap_edge[e], x, c] for s, e, x, c in mine}),
                    ("supplies swapped", {(s, e, x, c): claims[swap_sup[s], e, x, c] for s, e, x, c in mine}),
                    ("x2", {k: 2 * v for k, v in mine.items()}), ("x0.5", {k: 0.5 * v for k, v in mine.items()})):
                assert tail_problems({**claims, **damaged}, measured), f"{cell}.md tail at {w} with {what}: not caught"
