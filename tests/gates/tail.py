"""Gate of what an edge still draws after the energy window (issue 24): every
report's table 'energy after the window' (every cell, supply, input edge, corner;
from the window's end to 100 us, and its last decade) re-simulated on tests/xcheck's
own deck and integrated by its own code (tests/xcheck/tail.py); the table removed and
garbled in copies of the report (tests/gates/hold.py input_probes)."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import common
from spice import CORNERS            # the corner names only

sys.path.insert(0, str(common.ROOT / "tests"))
from cases import report_damage as rd                    # noqa: E402
from gates.hold import figure_problems, input_probes, tolerance_edges  # noqa: E402  (one comparison, one probe)
from xcheck import hold as xh        # noqa: E402  (report columns of our cells)
from xcheck import sim               # noqa: E402
from xcheck import tail as xt        # noqa: E402

# The report bench table's energy tolerance (relative, absolute floor J); measured
# agreement 0.1 % (0.04 aJ on the figures near zero).
TOL = (0.01, 5e-19)


def gate_tail_energy(run_dir):
    """Each report's energy after the window, every supply, input edge and corner,
    both spans, against this path's deck within TOL.  Just past: every figure 1.5x its
    tolerance either way is caught, 0.5x is not; per corner the edges swapped, the
    supplies swapped, every figure x2 and x0.5 are caught; the table removed, its
    first figure garbled (without its unit, `nan` with it, `-`), each row deleted
    (its figures named missing), its header's first cell and first corner's written
    backwards (input_probes).  The table holds no worst, least or greatest figure
    (flow/report.py tail_section takes none): no least-for-greatest copy."""
    words = {c.split("_")[0]: c for c in CORNERS}
    for cell in common.cells():
        col = xh.column(cell)
        text = (common.ROOT / "reports" / f"{cell}.md").read_text()
        claims = xt.read_tail(text, col.inp)
        with ThreadPoolExecutor(max_workers=sim.SLOTS) as pool:
            runs = dict(zip(words, pool.map(lambda w: xt.tail(col, words[w], Path(run_dir) / cell / w), words)))
        measured = {(*k, w): v for w, r in runs.items() for k, v in r.items()}
        bad = figure_problems(claims, measured, TOL, "J")
        assert not bad, f"{cell}.md energy after the window: {bad[0]}" + (
            f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
        tolerance_edges(f"{cell}.md tail", claims, measured, TOL, "J")
        swap_edge = {"rise": "fall", "fall": "rise"}
        swap_sup = {"VDD": "VDDH", "VDDH": "VDD"}
        for w in words:
            mine = {k: v for k, v in claims.items() if k[3] == w}
            for what, damaged in (
                    ("edges swapped", {(s, e, x, c): claims[s, swap_edge[e], x, c] for s, e, x, c in mine}),
                    ("supplies swapped", {(s, e, x, c): claims[swap_sup[s], e, x, c] for s, e, x, c in mine}),
                    ("x2", {k: 2 * v for k, v in mine.items()}), ("x0.5", {k: 0.5 * v for k, v in mine.items()})):
                assert figure_problems({**claims, **damaged}, measured, TOL, "J"), f"{cell}.md tail at {w} with {what}: not caught"
        head, rows = rd.table(text, xt.TABLE)
        read = lambda t: xt.read_tail(t, col.inp)    # noqa: E731
        input_probes(f"{cell}.md tail", text, xt.TABLE, read, lambda t: figure_problems(read(t), measured, TOL, "J"),
                     [(rows[0][0], head[1])], [r[0] for r in rows])
