"""Gates of the held input (issue 22): the reports' held VDDH currents (every cell,
the kit's five MOS sections, both input states, 100 ms and 10 s after the edge)
and their mismatch yield, re-simulated on tests/xcheck's own decks and read by its
own reader (tests/xcheck/hold.py); the figures the reports derive (over-limit count,
seeds, largest, the ranking's held columns) recomputed; and the case deck of
../shared/cases/c-fb-held-current run as given on the build's netlist and set
against the report's figure for its corner, state and time.  Each gate also damages
a copy of the table it reads (tests/cases/report_damage.py: removed, garbled, a row
deleted, a header written backwards; input_probes) and writes the least figure where
the greatest belongs, in both orders of the figures (the summary's largest, the
ranking's worst kit corner, the samples re-run nearest the limit); all in memory on
the figures the gate has."""
import copy
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import common
from common import FlowError

sys.path.insert(0, str(common.ROOT / "tests"))
from cases import report_damage as rd   # noqa: E402
from xcheck import hold as xh      # noqa: E402
from xcheck import report as xr    # noqa: E402
from xcheck import sim             # noqa: E402

# A held current against this path's: the reports' tolerance for static currents
# (relative, absolute floor A); measured agreement 0.3 % (lsup_fb_x1 at fs, A high,
# 100 ms, in the middle of its sag), under 0.05 % elsewhere.
TOL = (0.03, 1e-16)
MC_N = 40                          # the reports' mismatch samples per state
CASE = "c-fb-held-current"
CASE_TIME_TOL = 0.005              # a case's measure time against a held time of the reports


def _tol(want):
    return max(TOL[1], TOL[0] * abs(want))


def _report(cell):
    path = common.ROOT / "reports" / f"{cell}.md"
    assert path.is_file(), f"missing report {path}"
    return path.read_text()


def _held(cell):
    """(this path's report column of `cell`, the report's held-input tables)."""
    col = xh.column(cell)
    return col, xh.read_held(_report(cell), col.inp)


def figure_problems(claims, measured, tol=TOL, unit="A"):
    """One line per claimed figure {key: value} outside `tol` (relative, absolute
    floor) of this path's or not a number, missing (xr.missing), or not re-simulated
    (also tests/gates/tail.py's)."""
    bad = []
    for key, want in measured.items():
        got = claims.get(key)
        if got is None:
            bad.append(xr.missing(key))
        elif not abs(got - want) <= max(tol[1], tol[0] * abs(want)):      # a NaN is off too
            bad.append(f"{key}: report {got}, cross-check {want:.6g} {unit}")
    return bad + [f"{key}: reported, not re-simulated" for key in claims.keys() - measured.keys()]


def _judged(judge, text):
    """judge(text)'s problem lines; a reader's refusal (FlowError) is one."""
    try:
        return judge(text)
    except FlowError as e:
        return [f"FlowError: {e}"]


def input_probes(where, text, first, read, judge, at, rows):
    """The report's table `first` (the start of its header's first cell) removed;
    each cell of `at` [(row label, column header)] garbled (its value without its
    unit, `nan` with its unit, `-`); the header's first cell and each `at` column's
    header written backwards: each caught, judge(copy) naming a problem or a reader
    refusing the copy (FlowError).  Each row of `rows` (labels) deleted: the figures
    it held (read(text)'s keys less read(copy)'s: never none) each named missing by
    judge(copy) (xr.missing).  read(text) -> {key: figure}, judge(text) -> problem
    lines; the clean text passes.  Also tests/gates/tail.py's."""
    bad = judge(text)
    assert not bad, f"{where}: {bad[0]}"
    copies = [("the table removed", rd.table_removed(text, first)),
              ("the header's first cell backwards", rd.header_backwards(text, first))]
    for label, column in at:
        copies += rd.garbled(text, first, label, column)
    copies += [(f"column '{c}' header backwards", rd.header_backwards(text, first, c)) for c in {c for _, c in at}]
    for what, damaged in copies:
        assert damaged != text, f"{where} with {what}: the copy is not damaged"
        assert _judged(judge, damaged), f"{where} with {what}: not caught"
    for label in rows:
        damaged = rd.row_deleted(text, first, label)
        lost = read(text).keys() - read(damaged).keys()
        assert lost, f"{where} with row '{label}' deleted: the reader still holds every figure"
        bad = _judged(judge, damaged)
        unnamed = [k for k in lost if xr.missing(k) not in bad]
        assert not unnamed, f"{where} with row '{label}' deleted: {unnamed[0]} not named missing " \
                            f"({bad[0] if bad else 'no problem'})"


def tolerance_edges(where, claims, measured, tol=TOL, unit="A"):
    """Every figure moved 1.5x its tolerance either way is caught by
    figure_problems, 0.5x is not."""
    for key, want in measured.items():
        step = max(tol[1], tol[0] * abs(want))
        for k in (1.5, -1.5, 0.5, -0.5):
            caught = bool(figure_problems({**claims, key: want + k * step}, measured, tol, unit))
            assert caught == (abs(k) > 1), f"{where} {key} moved {k:+g}x its tolerance: " \
                                           f"{'caught' if caught else 'not caught'}"


def _just_past(where, claims, measured):
    """Every figure moved 1.5x its tolerance either way is caught, 0.5x is not; the
    states swapped, the supplies swapped, every figure x2 and x0.5 are caught, and
    the two hold times swapped wherever they differ by more than twice the tolerance."""
    tolerance_edges(where, claims, measured)
    swap = {"hi": "lo", "lo": "hi"}
    damaged = {"states swapped": {(p, st, h): claims[p, swap[st], h] for p, st, h in claims},
               "every figure x2": {k: 2 * v for k, v in claims.items()},
               "every figure x0.5": {k: 0.5 * v for k, v in claims.items()}}
    for what, damage in damaged.items():
        assert figure_problems(damage, measured), f"{where} with {what}: not caught"
    times = sorted({h for _, _, h in claims})
    for p, st, h in measured:
        other = (p, st, times[1 - times.index(h)])
        if abs(measured[p, st, h] - measured[other]) > 2 * _tol(measured[p, st, h]):
            assert figure_problems({**claims, (p, st, h): claims[other]}, measured), \
                f"{where} {p} {st}: the {other[2]:g} s figure as the {h:g} s one not caught"


def gate_hold_corners(run_dir):
    """Each report's held VDDH current at every kit MOS section, both input states,
    both hold times, re-simulated on this path's deck (one transient per state to
    10 s, read at both times) within TOL.  Just past: every figure 1.5x its tolerance
    either way (0.5x passes), the states swapped, the VDD current in place of the
    VDDH one, every figure x2 and x0.5, the two times swapped where they differ; the
    corner table removed, its first figure garbled, each row deleted (its figures
    named missing), its header's first cell and first column's written backwards
    (input_probes).  The table has no worst or least figure (the ranking's worst
    kit corner: gate_hold_derived)."""
    first = xh.TABLES["corners"]
    for cell in common.cells():
        col, held = _held(cell)
        keys = [(p, st) for p in xh.PROCESS for st in xh.STATES]
        with ThreadPoolExecutor(max_workers=sim.SLOTS) as pool:
            runs = dict(zip(keys, pool.map(lambda k: xh.hold(col, *k, Path(run_dir) / cell / f"{k[0]}_{k[1]}"), keys)))
        measured = {(p, st, h): runs[p, st][h, "VDDH"] for p, st in keys for h in xh.HOLD_S}
        bad = figure_problems(held["corners"], measured)
        assert not bad, f"{cell}.md held input: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
        _just_past(f"{cell}.md held input", held["corners"], measured)
        vdd = {(p, st, h): runs[p, st][h, "VDD"] for p, st in keys for h in xh.HOLD_S}
        assert figure_problems(vdd, measured), f"{cell}.md held input with the VDD currents: not caught"
        text = _report(cell)
        head, rows = rd.table(text, first)
        read = lambda t: xh.read_held(t, col.inp)["corners"]    # noqa: E731
        input_probes(f"{cell}.md held input", text, first, read, lambda t: figure_problems(read(t), measured),
                     [(rows[0][0], head[1])], [r[0] for r in rows])


def mismatch_problems(held, state, rerun):
    """The re-run seeds' verdicts (over LIMIT_A or not) against the report's seed
    table, and their currents where the report has them over the limit (a state with
    a static current path is settled; under it the level of a node held by fA
    currents depends on the solver's path: lsup_fb_x1 seed 18, A low, 142 pA in the
    flow's deck, 0.92 pA in this path's and at its operating point)."""
    bad = []
    for seed, want in rerun.items():
        got = held["seeds"].get(seed, {}).get(state)
        if got is None:
            bad.append(xr.missing((seed, state)))
        elif not math.isfinite(got):
            bad.append(f"seed {seed} {state}: report {got} A is not a current")
        elif (got > xh.LIMIT_A) != (want > xh.LIMIT_A):
            bad.append(f"seed {seed} {state}: report {got:.4g} A, cross-check {want:.4g} A (limit {xh.LIMIT_A:g} A)")
        elif got > xh.LIMIT_A and abs(got - want) > _tol(want):
            bad.append(f"seed {seed} {state}: report {got:.4g} A, cross-check {want:.6g} A")
    return bad


def _with_seed(held, seed, state, value):
    h = copy.deepcopy(held)
    h["seeds"][seed][state] = value
    return h


def _seeds_mirror(held):
    """{seed: its mirror}: the seed table's seeds in reverse order."""
    seeds = sorted(held["seeds"])
    return dict(zip(seeds, reversed(seeds)))


def nearest_probes(where, held, reruns):
    """The samples nearest the limit decide the count over it: the least sample over
    the limit moved under it and the greatest under it moved over it, each caught by
    mismatch_problems on the seeds xh.rerun_seeds chooses, in the seed order given
    and reversed (every sample moved to its mirror seed, the re-runs with it): a
    choice made with max for min, or by seed order, leaves one out.  reruns: {(state,
    seed): A} of the gate's re-runs."""
    mirror = _seeds_mirror(held)
    orders = (("", held, reruns),
              (", the seed order reversed", {**held, "seeds": {s: held["seeds"][mirror[s]] for s in mirror}},
               {(st, mirror[s]): v for (st, s), v in reruns.items()}))
    for order, h, r in orders:
        for st in xh.STATES:
            chosen = {s: r[st, s] for s in xh.rerun_seeds(h, st) if (st, s) in r}
            vals = {s: d[st] for s, d in h["seeds"].items()}
            over = [s for s in vals if vals[s] > xh.LIMIT_A]
            under = [s for s in vals if s not in over]
            for what, pick, among, moved in (("least over the limit", min, over, xh.LIMIT_A / 10),
                                             ("greatest under the limit", max, under, xh.LIMIT_A * 10)):
                if among:
                    seed = pick(among, key=vals.get)
                    assert mismatch_problems(_with_seed(h, seed, st, moved), st, chosen), \
                        f"{where}{order}: the {what} ({st}, seed {seed}) moved across it: not caught"


def gate_hold_mismatch(run_dir):
    """Each report's mismatch samples nearest the limit (xh.rerun_seeds: the 3
    smallest over 1 nA and the 3 largest under it, per state) re-run on this path's
    deck (same seed, same netlist: the same drawn cell): the same verdict, and over
    the limit the same current within TOL.  Just past: each re-run seed's value moved
    across the limit (its verdict flipped) is caught; each over-limit value 1.5x its
    tolerance either way is caught, 0.5x is not; the least sample over the limit and
    the greatest under it moved across it, in the seed order given and reversed
    (nearest_probes); the seed table removed, a re-run sample garbled, each re-run
    seed's row deleted (its figures named missing), the header's first cell and the
    garbled column's written backwards (input_probes)."""
    first = xh.TABLES["seeds"]
    for cell in common.cells():
        col, held = _held(cell)
        jobs = [(st, s) for st in xh.STATES for s in xh.rerun_seeds(held, st)]
        with ThreadPoolExecutor(max_workers=sim.SLOTS) as pool:
            got = pool.map(lambda j: xh.hold(col, "tt", j[0], Path(run_dir) / cell / f"{j[0]}_seed{j[1]}", j[1],
                                             xh.MC_STEP_COUNT), jobs)
            reruns = {j: r[xh.HOLD_S[-1], "VDDH"] for j, r in zip(jobs, got)}
        for st in xh.STATES:
            rerun = {s: v for (x, s), v in reruns.items() if x == st}
            bad = mismatch_problems(held, st, rerun)
            assert not bad, f"{cell}.md held input, mismatch: {bad[0]}"
            for seed, want in rerun.items():
                flipped = xh.LIMIT_A / 10 if held["seeds"][seed][st] > xh.LIMIT_A else xh.LIMIT_A * 10
                assert mismatch_problems(_with_seed(held, seed, st, flipped), st, rerun), \
                    f"{cell}.md mismatch seed {seed} {st} moved across the limit: not caught"
                if want > xh.LIMIT_A:
                    for k in (1.5, -1.5, 0.5, -0.5):
                        caught = bool(mismatch_problems(_with_seed(held, seed, st, want + k * _tol(want)), st, rerun))
                        assert caught == (abs(k) > 1), f"{cell}.md mismatch seed {seed} {st} moved {k:+g}x: " \
                                                       f"{'caught' if caught else 'not caught'}"
        nearest_probes(f"{cell}.md mismatch", held, reruns)
        text = _report(cell)

        def judge(t, col=col, reruns=reruns):
            h = xh.read_held(t, col.inp)
            return [p for st in xh.STATES
                    for p in mismatch_problems(h, st, {s: v for (x, s), v in reruns.items() if x == st})]
        # a re-run sample over the limit where there is one (its figure is compared, not only its verdict)
        st, seed = max(jobs, key=lambda j: held["seeds"][j[1]][j[0]] > xh.LIMIT_A)
        input_probes(f"{cell}.md mismatch", text, first,       # the figures it reads: the re-run ones
                     lambda t: {(s, x): v for s, d in xh.read_held(t, col.inp)["seeds"].items()
                                for x, v in d.items() if (x, s) in reruns},
                     judge, [(str(seed), f"{col.inp} {xh.STATES[st]}")], sorted({str(s) for _, s in jobs}, key=int))


RANKING = "cell"                       # reports/README.md's table, its header's first cell


def held_columns(columns):
    """(worst kit corner, samples over the limit): the ranking's held column headers, or None."""
    worst = next((c for c in columns if c.startswith("held VDDH") and "worst" in c), None)
    over = next((c for c in columns if c.startswith("held VDDH over")), None)
    return worst, over


def ranking_problems(ranking, helds):
    """reports/README.md's held columns against each cell's report: the worst kit
    corner at the last hold time (the largest of both states) and the mismatch
    samples over the limit (both states); {cell: read_held()}; a cell not ranked is
    named missing (xr.missing)."""
    columns, rows = xr.read_ranking(ranking)
    names = held_columns(columns)
    if None in names:
        return [f"ranking has no held columns (columns: {', '.join(columns)})"]
    worst, over = (columns.index(c) for c in names)
    bad = []
    for cell, held in helds.items():
        if cell not in rows:
            bad.append(xr.missing(cell))
            continue
        last = max(h for _, _, h in held["corners"])
        want = max(v for (p, st, h), v in held["corners"].items() if h == last)
        if rows[cell][worst][0] != want:
            bad.append(f"{cell}: ranking's worst held current {rows[cell][worst][0]}, its report's {want}")
        count = sum(len(xh.seeds_over(held, st)) for st in xh.STATES)
        if rows[cell][over][0] != count:
            bad.append(f"{cell}: ranking's samples over the limit {rows[cell][over][0]}, its report's {count}")
    return bad


def _seeds_reversed(text, inp):
    """The report text with its seed table's samples in reverse seed order (each row
    holds its mirror seed's figures, _seeds_mirror) and the summary's seeds mapped
    alike: the same samples, the other order."""
    seeds, summary = xh.TABLES["seeds"], xh.TABLES["summary"]
    mirror = _seeds_mirror(xh.read_held(text, inp))
    head, rows = rd.table(text, seeds)
    row = {r[0]: r for r in rows}
    out = rd.with_cells(text, seeds, {(str(s), c): row[str(mirror[s])][j] for s in mirror
                                      for j, c in enumerate(head) if j})
    labels = xh.summary_labels(MC_N)
    edits = {}
    for w in xh.STATES.values():
        column = f"{inp} {w}"
        edits[labels["seed"], column] = str(mirror[int(rd.cell(text, summary, labels["seed"], column))])
        listed = rd.cell(text, summary, labels["seeds"], column)
        edits[labels["seeds"], column] = "none" if listed == "none" else \
            " ".join(map(str, sorted(mirror[int(s)] for s in listed.split())))
    return rd.with_cells(out, summary, edits)


def largest_probes(where, text, inp):
    """The summary's largest sample per state, in the seed order given and reversed
    (_seeds_reversed): the clean copy passes; the least sample written as the largest
    (its value and seed, as a min in place of the max writes them; its value alone;
    its seed alone) is caught in each state whose least and largest differ.  Returns
    the number of (order, state) tried."""
    seeds, summary = xh.TABLES["seeds"], xh.TABLES["summary"]
    labels = xh.summary_labels(MC_N)
    tried = 0
    for order, t in (("", text), (", the seed order reversed", _seeds_reversed(text, inp))):
        held = xh.read_held(t, inp)
        bad = xh.summary_problems(held, MC_N)
        assert not bad, f"{where}{order}: {bad[0]}"
        for st, w in xh.STATES.items():
            column = f"{inp} {w}"
            vals = {s: d[st] for s, d in held["seeds"].items()}
            least = min(vals, key=vals.get)
            if vals[least] == max(vals.values()):
                continue
            printed = rd.cell(t, seeds, str(least), column)
            for what, edits in (("value and seed", {labels["largest"]: printed, labels["seed"]: str(least)}),
                                ("value", {labels["largest"]: printed}), ("seed", {labels["seed"]: str(least)})):
                damaged = rd.with_cells(t, summary, {(lab, column): v for lab, v in edits.items()})
                assert xh.summary_problems(xh.read_held(damaged, inp), MC_N), \
                    f"{where}{order}, {column}: the least sample's {what} written as the largest's: not caught"
            tried += 1
    return tried


def worst_probes(ranking, texts, helds):
    """reports/README.md's worst kit corner of each cell, its report's corner figures
    in the reading order given and reversed (at each hold time, the figure of each
    (corner, state) moved to its mirror): the clean ranking passes; the least figure
    at the last hold time written as the worst, and the worst at the first hold time
    where it differs from the last one's, are caught.  Returns the number of cells
    tried."""
    worst = held_columns(xr.read_ranking(ranking)[0])[0]
    tried = 0
    for cell, held in helds.items():
        corners = held["corners"]
        times = sorted({h for _, _, h in corners})
        at = {h: [k for k in corners if k[2] == h] for h in times}
        mirrored = {k: corners[m] for h in times for k, m in zip(at[h], reversed(at[h]))}
        last = [corners[k] for k in at[times[-1]]]
        candidates = (("the least figure at the last hold time", min(last)),
                      ("the worst at the first hold time", max(corners[k] for k in at[times[0]])))
        damages = [(what, v) for what, v in candidates if v != max(last)]
        _, rows = rd.table(texts[cell], xh.TABLES["corners"])
        rank = re.fullmatch(r".* \((\d+)\)", rd.cell(ranking, RANKING, cell, worst)).group(1)
        for order, c in (("", corners), (", its corners in reverse order", mirrored)):
            reordered = {**helds, cell: {**held, "corners": c}}
            bad = ranking_problems(ranking, reordered)
            assert not bad, f"reports/README.md{order}: {bad[0]}"
            for what, v in damages:
                printed = next(x for r in rows for x in r[1:] if xr.value(x) == v)
                damaged = rd.with_cells(ranking, RANKING, {(cell, worst): f"{printed} ({rank})"})
                assert ranking_problems(damaged, reordered), \
                    f"reports/README.md{order}: {cell}'s {what} ({printed}) written as its worst kit corner: not caught"
        tried += bool(damages)
    return tried


def gate_hold_derived(run_dir):
    """The figures the reports derive from their held-input tables, recomputed by
    this path: the summary (samples 1..40, the count and the seeds over 1 nA, the
    largest and its seed, per state) from the seed table; reports/README.md's held
    columns (worst kit corner after 10 s, samples over 1 nA) from each cell's
    report.  Just past: the count one up and one down, a seed over the limit left
    out of the list and one under it added (where the state has one), the largest
    written as the second largest's value and its seed as the second largest's
    (where they differ), the ranking's worst current x2 and its count one up: each
    caught.  Least for greatest, in both orders: the least sample written as the
    largest (largest_probes), the least corner figure and the first hold time's
    worst written as the ranking's worst kit corner (worst_probes).  Removed and
    garbled (input_probes): the summary, the seed table and the ranking each
    removed; the summary's largest (A high), the largest sample's seed-table figure
    and the ranking's two held figures of the first cell garbled; every summary row,
    every seed row and every cell's ranking row deleted (their figures named
    missing); the headers' first cells and the garbled columns' written backwards."""
    texts, helds = {}, {}
    largest_tried = 0
    labels = xh.summary_labels(MC_N)
    for cell in common.cells():
        col = xh.column(cell)
        texts[cell] = text = _report(cell)
        helds[cell] = held = xh.read_held(text, col.inp)
        bad = xh.summary_problems(held, MC_N)
        assert not bad, f"{cell}.md held input: {bad[0]}"
        for st in xh.STATES:
            over = xh.seeds_over(held, st)
            under = [s for s in held["seeds"] if s not in over]
            by_size = sorted(held["seeds"], key=lambda s: held["seeds"][s][st])
            damages = [("count +1", labels["count"], str(len(over) + 1)),
                       ("count -1", labels["count"], str(len(over) - 1))]
            if held["seeds"][by_size[-2]][st] != held["seeds"][by_size[-1]][st]:
                damages += [("largest as the second largest", labels["largest"],
                             f"{held['seeds'][by_size[-2]][st]:.6g} A"),
                            ("the second largest's seed", labels["seed"], str(by_size[-2]))]
            if over:
                damages.append(("an over-limit seed left out", labels["seeds"], " ".join(map(str, over[1:])) or "none"))
            if under:
                damages.append(("an under-limit seed listed", labels["seeds"],
                                " ".join(map(str, sorted(over + under[:1])))))
            for what, label, value in damages:
                damaged = copy.deepcopy(held)
                damaged["summary"][label, st] = value
                assert xh.summary_problems(damaged, MC_N), f"{cell}.md held input {st} with {what}: not caught"
        largest_tried += largest_probes(f"{cell}.md held input", text, col.inp)
        judge = lambda t, col=col: xh.summary_problems(xh.read_held(t, col.inp), MC_N)   # noqa: E731
        high = f"{col.inp} {xh.STATES['hi']}"
        input_probes(f"{cell}.md held summary", text, xh.TABLES["summary"],
                     lambda t, col=col: xh.read_held(t, col.inp)["summary"], judge,
                     [(labels["largest"], high)], list(labels.values()))
        top = max(held["seeds"], key=lambda s: held["seeds"][s]["hi"])
        input_probes(f"{cell}.md held seed table", text, xh.TABLES["seeds"],
                     lambda t, col=col: {(s, x): v for s, d in xh.read_held(t, col.inp)["seeds"].items()
                                         for x, v in d.items()},
                     judge, [(str(top), high)], [str(s) for s in sorted(held["seeds"])])
    assert largest_tried, "no state's least and largest samples differ: the least-for-largest copies were never tried"
    ranking = (common.ROOT / "reports" / "README.md").read_text()
    bad = ranking_problems(ranking, helds)
    assert not bad, f"reports/README.md: {bad[0]}"
    worst, over = held_columns(xr.read_ranking(ranking)[0])
    cell = next(iter(helds))
    for name, column in (("worst", worst), ("over", over)):
        was = rd.cell(ranking, RANKING, cell, column)
        m = re.fullmatch(r"([-+0-9.eE]+)(.*) \((\d+)\)", was)
        value = f"{2 * float(m.group(1)):.4g}" if name == "worst" else str(int(m.group(1)) + 1)
        damaged = rd.with_cells(ranking, RANKING, {(cell, column): f"{value}{m.group(2)} ({m.group(3)})"})
        assert ranking_problems(damaged, helds), \
            f"reports/README.md with {cell}'s held {name} column damaged: not caught"
    assert worst_probes(ranking, texts, helds), \
        "no cell's least and worst kit-corner figures differ: the least-for-worst copies were never tried"
    input_probes("reports/README.md held columns", ranking, RANKING,
                 lambda t: {c: r for c, r in xr.read_ranking(t)[1].items() if c in helds},
                 lambda t: ranking_problems(t, helds), [(cell, worst), (cell, over)], list(helds))


# ---------------------------------------------------------------- the case deck
CASE_LIB = re.compile(r"^\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+mos_(\w+?)(_mismatch)?\s*$", re.M | re.I)
CASE_SOURCE = re.compile(r"^(V\w+)\s+(\S+)\s+0\s+(.*)$", re.M | re.I)
CASE_MEAS = re.compile(r"^\.meas\w*\s+tran\s+(\w+)\s+find\s+i\((\w+)\)\s+at=(\S+)", re.M | re.I)


def case_claims(text, path):
    """What a held-input case deck measures, in the reports' terms: [(measure name,
    cell, process, state, hold s)] for each `.meas ... find i(V...) at=T` of the
    VDDH source; FlowError (one line naming the deck) when it holds what the reports
    do not (another temperature, supplies, a VDDL current, a hold time they lack)."""
    def fail(why):
        raise FlowError(f"case {path}: {why}")
    libs = CASE_LIB.findall(text)
    if len({(p.lower(), bool(mm)) for _, p, mm in libs}) != 1 or any(mm for _, _, mm in libs):
        fail(f"model sections {libs}: the reports hold one of {', '.join(xh.PROCESS)} without mismatch")
    process = libs[0][1].lower()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if process not in xh.PROCESS or not temp or xr.spice_number(temp.group(1)) != xh.TEMP_C:
        fail(f"mos_{process} at {temp.group(1) if temp else 'no .temp'}: the reports hold "
             f"{', '.join(xh.PROCESS)} at {xh.TEMP_C} C")
    inc = re.search(r"^\.include\s+\"?([^\"\s]+)\"?", text, re.M | re.I)
    cell = Path(inc.group(1)).stem if inc else None
    if cell not in common.cells():
        fail(f"includes {inc.group(1) if inc else 'no netlist'}, not a cell's extracted netlist")
    col = xh.column(cell)
    x = re.search(rf"^X\w*\s+(.*)\s+{re.escape(cell)}\s*$", text, re.M | re.I)
    order = sim.subckt_ports(col.netlist, cell)
    if not x or len(x.group(1).split()) != len(order):
        fail(f"no instance of {cell} with its {len(order)} ports")
    net_of = {port.lower(): net for port, net in zip(order, x.group(1).split())}
    pin_net = {pin: net_of[port.lower()] for pin, port in col.ports.items()}
    sources = {net.lower(): (name.lower(), val.strip()) for name, net, val in CASE_SOURCE.findall(text)}
    pin_net = {pin: net.lower() for pin, net in pin_net.items()}
    volts = sim.corner(xh.TYP)["supplies"]
    for pin in ("VDD", "VDDH"):
        name, val = sources.get(pin_net[pin], (None, ""))
        if name is None or xr.spice_number(val) != volts[pin]:
            fail(f"{pin} at {val or 'no source'}: the reports hold {volts[pin]:g} V")
    src, wave = sources.get(pin_net[col.inp], (None, ""))
    pwl = re.fullmatch(r"PWL\s*\((.*)\)", wave, re.I)
    if not pwl:
        fail(f"input {col.inp} not driven by a PWL edge")
    pts = [xr.spice_number(v) for v in pwl.group(1).split()]
    times, levels = pts[0::2], pts[1::2]
    vin = volts[col.in_supply]
    if len(set(levels)) != 2 or levels[0] != levels[1] or {levels[0], levels[-1]} != {0.0, vin}:
        fail(f"input PWL {pwl.group(1)}: not one edge between 0 and {vin:g} V")
    state = "hi" if levels[-1] == vin else "lo"
    edge = times[1]
    out = []
    for name, source, at in CASE_MEAS.findall(text):
        pin = next((p for p, n in pin_net.items() if sources.get(n, (None,))[0] == source.lower()), None)
        if pin != "VDDH":
            fail(f"measure {name} reads i({source}), not the VDDH source")
        hold = xr.spice_number(at) - edge
        near = [h for h in xh.HOLD_S if abs(hold - h) <= CASE_TIME_TOL * h]
        if not near:
            fail(f"measure {name} at {hold:g} s after the edge: the reports hold "
                 f"{', '.join(f'{h:g} s' for h in xh.HOLD_S)}")
        out.append((name.lower(), cell, process, state, near[0]))
    if not out:
        fail("no .meas of a supply current")
    return out


def case_problems(claims, results, reports):
    """The case's currents (ngspice's measures {name: A, source current}) against
    the reports' figures {cell: read_held()} within TOL."""
    bad = []
    for name, cell, process, state, hold in claims:
        got = -results[name] if name in results else None
        want = reports[cell]["corners"].get((process, state, hold))
        if got is None or want is None or abs(got - want) > _tol(want):
            bad.append(f"{name}: the case draws {got} A from VDDH ({cell}, mos_{process}, {state}, {hold:g} s), "
                       f"the report {want} A")
    return bad


def gate_hold_case(run_dir):
    """The case decks of ../shared/cases/c-fb-held-current run as given (ngspice in a
    folder with the kit's .spiceinit, build/ reached as the deck names it), each
    current measure set against the report's held figure for its cell, kit corner,
    input state and hold time (the measure's time within 0.5 % of one) within TOL.
    Just past: the report's figure 1.5x the tolerance either way from the case's
    result (0.5x passes); the other state's, the other time's and the tt corner's
    figure in its place; a case at a corner, time or temperature the reports do not
    hold is one line naming the deck."""
    decks = sorted(common.shared_case(CASE).glob("*.sp"))
    assert decks, f"no .sp in {common.shared_case(CASE)}"
    for path in decks:
        text = path.read_text()
        claims = case_claims(text, path)
        folder = Path(run_dir) / path.stem
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "build"
        if not link.exists():
            link.symlink_to(common.BUILD)
        log = sim.run_ngspice(text, folder, path.stem, [])
        results = {k.lower(): float(v) for k, v in
                   re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log.read_text(errors="replace"), re.M)}
        reports = {c: _held(c)[1] for c in {cl[1] for cl in claims}}
        bad = case_problems(claims, results, reports)
        assert not bad, f"{path.name}: {bad[0]} (log: {log})"
        for name, cell, process, state, hold in claims:
            got = -results[name]
            key = (process, state, hold)
            for k in (1.5, -1.5, 0.5, -0.5):
                moved = copy.deepcopy(reports)
                moved[cell]["corners"][key] = got + k * _tol(got)
                caught = bool(case_problems(claims, results, moved))
                assert caught == (abs(k) > 1), f"{path.name}: the report's figure {k:+g}x the tolerance from the " \
                                               f"case: {'caught' if caught else 'not caught'}"
            other_time = next(h for h in xh.HOLD_S if h != hold)
            for what, other in (("the other state's", (process, "lo" if state == "hi" else "hi", hold)),
                                ("the other time's", (process, state, other_time)), ("tt's", ("tt", state, hold))):
                moved = copy.deepcopy(reports)
                moved[cell]["corners"][key] = reports[cell]["corners"][other]
                assert case_problems(claims, results, moved), f"{path.name}: {what} figure in its place not caught"
        for what, edit in (("at 125 C", lambda t: re.sub(r"^\.temp\s+\S+", ".temp 125", t, flags=re.M)),
                           ("at 50 ms", lambda t: re.sub(r"at=\S+", "at=50m", t)),
                           ("with mismatch", lambda t: re.sub(r"(mos_\w+)", r"\1_mismatch", t))):
            try:
                case_claims(edit(text), path)
                raise AssertionError(f"{path.name} {what}: taken for a figure the reports hold")
            except FlowError as e:
                assert str(path) in str(e), f"{path.name} {what}: the error does not name the deck: {e}"


# ------------------------------------------------------- what the texts claim (issue 30)
# A clause of a cell's own texts that denies a static current: "no static mirror
# current", "neither input state draws a static ...", "without a static ...".
DENIAL = re.compile(r"\b(no|neither|without|never)\b[^.;:()]*?\bstatic\b", re.I)
CLAUSE = re.compile(r"(?<=[.;])\s+|\n\s*\n|\s*\|\s*")      # sentences, clauses, table cells
OLD_FB_CLAIM = "so neither input state draws a static mirror current."   # issue 30's case, lsup_fb_x1.sch


def cell_texts(cell, readme=None):
    """{where: text} of what a cell's sources and the README (`readme`: its text,
    default README.md) say in words: the schematic's text blocks, the layout
    script's comments, the definition's title, the model's comments, the README's
    row of the cell."""
    import celldef
    d = common.CELLS_DIR / cell
    sch, tcl, v = (d / f"{cell}.{ext}" for ext in ("sch", "tcl", "v"))
    readme = (common.ROOT / "README.md").read_text() if readme is None else readme
    row = [ln for ln in readme.splitlines() if ln.startswith(f"| {cell} |")]
    if len(row) != 1:
        raise FlowError(f"README.md: {len(row)} rows of cell {cell}, not one")
    return {str(sch): "\n\n".join(re.findall(r"^T \{(.*?)\}", sch.read_text(), re.S | re.M)),
            str(tcl): " ".join(ln.lstrip("#").strip() for ln in tcl.read_text().splitlines() if ln.startswith("#")),
            f"{d / cell}.json title": celldef.load(cell).title,
            str(v): " ".join(re.findall(r"//(.*)", v.read_text())),
            "README.md cell row": row[0]}


def static_paths(held):
    """The held-input tables' exceptions to 'no static current': the kit sections
    with a held current over the limit (either state, either time) and 'mismatch'
    when any sample is."""
    out = {proc for (proc, _, _), a in held["corners"].items() if not a <= xh.LIMIT_A}
    if any(not a <= xh.LIMIT_A for d in held["seeds"].values() for a in d.values()):
        out.add("mismatch")
    return out


def claim_problems(texts, paths):
    """Each clause of `texts` ({where: text}) that denies a static current must name
    every exception in `paths` (a kit section by its name, 'mismatch'): a denial
    is true only where the report's held input bears it out."""
    bad = []
    for where, text in texts.items():
        for clause in CLAUSE.split(text):
            if m := DENIAL.search(clause):
                unnamed = sorted(p for p in paths if not re.search(rf"\b{p}\b", clause, re.I))
                if unnamed:
                    said = " ".join(clause[max(0, m.start() - 60):m.end() + 60].split())
                    bad.append(f"{where}: '...{said}...' denies a static current, "
                               f"and the held input has one at {', '.join(unnamed)}")
    return bad


def gate_hold_claims(run_dir):
    """What each cell's schematic text, layout-script comments, definition title,
    model comments and README row say of static current agrees with its report's
    held input: a clause that denies a static current names every kit section
    where a held current is over 1 nA and, if a mismatch sample is, the mismatch
    samples.  Just past: issue 30's old lsup_fb_x1 sentence put back in its
    schematic text; each exception a denial names taken out of it in turn; a cell
    whose texts deny a static current with a report that has none given, in a copy
    of that report, one kit section's figure and then one mismatch sample just over
    the limit (1.01 nA; at 1.00 nA it still passes); the held tables removed and a
    cell's README row removed (one line naming it)."""
    wrong = []
    reports, denying = {}, []
    for cell in common.cells():
        col, held = _held(cell)
        texts, paths = cell_texts(cell), static_paths(held)
        reports[cell] = (col, held, texts)
        wrong += claim_problems(texts, paths)
        clauses = [(w, c) for w, t in texts.items() for c in CLAUSE.split(t) if DENIAL.search(c)]
        if clauses and not paths:
            denying.append(cell)
        for where, clause in clauses:
            for p in sorted(paths):          # each exception taken out of the clause
                cut = re.sub(rf"\b{p}\b", "", clause, flags=re.I)
                if not claim_problems({where: cut}, paths):
                    wrong.append(f"{where}: its denial without '{p}' not caught")
    fb = "lsup_fb_x1"
    if fb in reports:
        _, held, texts = reports[fb]
        sch = next(w for w in texts if w.endswith(".sch"))
        old = {sch: re.sub(r"then MP31 \(gate X\) cuts the diode branch.*?\(reports/lsup_fb_x1\.md,\s*Held input\)\.",
                           "then MP31 (gate X) cuts the diode branch, " + OLD_FB_CLAIM, texts[sch], flags=re.S)}
        if old[sch] == texts[sch] or not claim_problems(old, static_paths(held)):
            wrong.append(f"{sch} with issue 30's old sentence: not caught")
    for cell in denying:                      # a report that gains a static path
        col, held, texts = reports[cell]
        proc, st, h = next(iter(held["corners"]))
        seed = next(iter(held["seeds"]))
        for what, at in (("kit section", ("corners", (proc, st, h))), ("mismatch sample", ("seeds", seed))):
            for value, caught in ((1.01 * xh.LIMIT_A, True), (1.00 * xh.LIMIT_A, False)):
                h2 = copy.deepcopy(held)
                if at[0] == "corners":
                    h2["corners"][at[1]] = value
                else:
                    h2["seeds"][at[1]][st] = value
                got = bool(claim_problems(texts, static_paths(h2)))
                if got != caught:
                    wrong.append(f"{cell}: a {what} at {value:.3g} A under its denial: "
                                 f"{'caught' if got else 'not caught'}")
    cell = common.cells()[0]
    readme = (common.ROOT / "README.md").read_text()
    for what, call in (("held tables removed", lambda: xh.read_held(
                            rd.table_removed(_report(cell), xh.TABLES["corners"]), reports[cell][0].inp)),
                       ("README row removed", lambda: cell_texts(cell, "\n".join(
                           ln for ln in readme.splitlines() if not ln.startswith(f"| {cell} |"))))):
        try:
            call()
            wrong.append(f"{cell}: {what}: accepted")
        except FlowError as e:
            if "\n" in str(e):
                wrong.append(f"{cell}: {what}: '{e}' is not one line")
    assert not wrong, f"{len(wrong)} problem(s): " + " | ".join(wrong[:8])
