"""Parasitic-capacitance gates (issue 23): the netlists the Liberty, the reports and
the sim gates are characterised from (build/pex/CELL.spice, flow/pex.py) against a
second, independent extraction of the same layouts (tests/xcheck/parasitics.py:
its own Magic script on build/gds/CELL.gds, its own .ext and SPICE readers).

gate_parasitics_match_layout: one extraction of every cell of the run (and of the
cell of each case netlist) in one Magic run, against which every input is compared
(compute once, compare several times): the built netlists must agree per net and
per pair of nets; the case ../shared/cases/c-pex-no-parasitics and the damaged
copies of tests/cases/pex_damage.py must fail, each naming what it damaged; the
copies half a tolerance off must pass.
gate_parasitics_pex_refuses_none: flow/pex.py itself refuses to publish a netlist
without capacitors (one line naming its log), in a copy of the flow whose
flow/pex.tcl has a bug planted (tests/cases/planted_bug.py): cthresh infinite, the
cause issue 23's case names.
gate_parasitics_bad_input: the cross-check's readers and extraction on bad input,
one line naming the file."""
import random
import re
import shutil
import sys
from pathlib import Path

import common

sys.path.insert(0, str(common.ROOT / "tests"))
from cases import pex_damage as damage  # noqa: E402
from cases import planted_bug           # noqa: E402  (the one way a bug is planted in a copy of code)
from gates import input as bad_input    # noqa: E402  (the flow scripts' one-line error check)
from xcheck import parasitics as xp     # noqa: E402

CASE = "c-pex-no-parasitics"                     # ../shared/cases/CASE: lsup_cm_x1 without its capacitors
NO_CAPS = "no parasitic capacitor at all"      # problems()'s first words for a netlist without any
SHOWN = 6                                        # problem lines quoted in a failure


def netlist(cell):
    return common.BUILD / "pex" / f"{cell}.spice"


def case_netlists():
    """{path: cell} of the case's netlists (the cell from each one's subcircuit)."""
    paths = sorted(common.shared_case(CASE).glob("*.spice"))
    assert paths, f"no case netlist in {common.shared_case(CASE)}"
    out = {}
    for path in paths:
        cell, _ = xp.read_spice(path)
        assert cell in common.library_cells(), f"{path}: subcircuit {cell} is no cell of cells/"
        out[path] = cell
    return out


def _named(problems, patterns):
    """The patterns no problem line matches."""
    return [p for p in patterns if not any(re.search(p, ln) for ln in problems)]


def _show(problems):
    more = f" ... and {len(problems) - SHOWN} more" if len(problems) > SHOWN else ""
    return "; ".join(problems[:SHOWN]) + more


def damaged_copies(text, layout):
    """(label, damaged netlist text, patterns its problems must all match; None:
    must pass) of one cell's clean netlist, with the layout's Caps for the limits."""
    net = lambda n: rf"net {re.escape(n)} "                                      # noqa: E731
    pair = lambda *p: "between {} and {} ".format(*map(re.escape, sorted(p)))  # noqa: E731
    nets = sorted(layout.nets)
    every = [net(n) for n in nets if layout.totals().get(n)]
    out = [("every capacitor removed", damage.without_capacitors(text), [NO_CAPS] + every)]
    out += [(f"net {n}'s capacitors removed", damage.without_net(text, n), [rf"net {re.escape(n)} has 0\.0+ fF"])
            for n in nets]
    for factor in (2, 0.5):
        out.append((f"every capacitor x{factor}", damage.scaled(text, factor), every))
    for k, must in ((1.5, every), (0.5, None)):
        for sign in (1, -1):
            f = 1 + sign * k * xp.TOTAL_TOL
            out.append((f"every capacitor x{f:g} ({k} x the tolerance)", damage.scaled(text, f), must))
    # a capacitor on the wrong net: the largest one, each of its ends in turn moved to
    # the first net it does not touch
    _, _, caps = xp.capacitor_lines(text)
    _, big, a, b, _ = max(caps, key=lambda c: c[4])
    other = next(n for n in nets if n not in (a, b))
    for old, keep in ((a, b), (b, a)):
        out.append((f"{big} moved from {old} to {other}", damage.moved(text, big, old, other),
                    [net(old), net(other), pair(keep, old), pair(keep, other)]))
    # what flow/pex.py's own check (at least one capacitor) lets through
    kept = caps[0][2:4]
    out.append((f"only {caps[0][1]} kept", damage.only_first(text),
                [net(n) for n in nets if n not in kept and layout.totals().get(n)]))
    # a net the layout does not have, on a capacitor under every value tolerance
    pin = xp.capacitor_lines(text)[1][0]
    extra = f"{pin}_not_in_layout"
    out.append((f"extra net {extra}", damage.added(text, pin, extra, 0.5 * xp.PAIR_FLOOR),
                [rf"net {re.escape(extra)} \(.*\) is not in the layout"]))
    # pairs just past their tolerance: the smallest (none: an extra capacitor the
    # layout does not have) moved up, the largest moved down
    pairs = {(x, y): layout.pairs.get((x, y), 0.0) for x in nets for y in nets if x < y}
    low = min(pairs, key=lambda p: (pairs[p], p))
    high = max(pairs, key=lambda p: (pairs[p], p))
    for p, sign in ((low, 1), (high, -1)):
        tol = xp.PAIR_TOL * pairs[p] + xp.PAIR_FLOOR
        for k, must in ((1.5, [pair(*p)]), (0.5, None)):
            value = pairs[p] + sign * k * tol
            out.append((f"{p[0]}-{p[1]} {xp.ff(pairs[p])} -> {xp.ff(value)} ({k} x its tolerance)",
                        damage.pair_set(text, p[0], p[1], value), must))
    return out


def gate_parasitics_match_layout(run_dir):
    """Every run cell's build/pex netlist against the cross-check's extraction of
    its layout: each net's total capacitance within TOTAL_TOL, each pair of nets
    within PAIR_TOL + PAIR_FLOOR, no net the layout lacks.  The case's netlists must
    fail naming the missing parasitics; every damaged copy must fail naming what it
    damaged; the half-tolerance copies must pass."""
    run_dir = Path(run_dir)
    cases = case_netlists()
    cells = sorted(set(common.cells()) | set(cases.values()))
    layouts = xp.extract({c: common.BUILD / "gds" / f"{c}.gds" for c in cells}, run_dir / "extract")
    wrong, clean = [], []
    for cell in common.cells():
        found = xp.problems(layouts[cell], xp.read_spice(netlist(cell), layouts[cell].alias)[1])
        if found:
            wrong.append(f"{cell}: {_show(found)}")
        else:
            clean.append(cell)       # the damaged copies below are edits of a netlist that passes
    for path, cell in cases.items():
        found = xp.problems(layouts[cell], xp.read_spice(path, layouts[cell].alias)[1])
        if not found or NO_CAPS not in found[0] or str(path) not in found[0]:
            wrong.append(f"case {path} not failed naming the missing parasitics: {_show(found) or 'passed'}")
    copies = run_dir / "damaged"
    copies.mkdir()
    for cell in clean:
        layout = layouts[cell]
        for i, (label, text, must) in enumerate(damaged_copies(netlist(cell).read_text(), layout)):
            path = copies / f"{cell}_{i}.spice"
            path.write_text(text)
            found = xp.problems(layout, xp.read_spice(path, layout.alias)[1])
            if must is None and found:
                wrong.append(f"{cell}, {label} (within tolerance) failed: {_show(found)}")
            elif must is not None and (missed := _named(found, must)):
                wrong.append(f"{cell}, {label} ({path.name}): no problem matches {missed[0]!r} "
                             f"({_show(found) or 'passed'})")
    assert not wrong, f"{len(wrong)} problem(s): " + " | ".join(wrong)


def gate_parasitics_pex_refuses_none(run_dir):
    """flow/pex.py refuses a netlist without capacitors.  In a copy of flow/, the
    definitions and the run cells' built layouts, with flow/pex.tcl's `ext2spice
    cthresh 0` made `cthresh infinite` (no capacitor written; planted_bug.plant,
    which marks the copy as a deliberate test bug) and each cell's built
    netlist planted as an earlier output: exit 2, one line naming the missing
    capacitors and a log that exists, the refused cell's netlist gone.  The other
    side is the build itself: flow/pex.py published every run cell's netlist, each
    with capacitors (read here, not extracted again)."""
    common.kit()
    cells = common.cells()
    for cell in cells:
        assert xp.capacitor_lines(netlist(cell).read_text())[2], \
            f"{netlist(cell)}: flow/pex.py published a netlist without capacitors"
    copy = Path(run_dir) / "repo"
    shutil.copytree(common.ROOT / "flow", copy / "flow", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(common.CELLS_DIR, copy / "cells")
    for cell in cells:
        for sub, ext in (("gds", "gds"), ("mag", "mag"), ("pex", "spice")):
            (copy / "build" / sub).mkdir(parents=True, exist_ok=True)
            shutil.copy2(common.BUILD / sub / f"{cell}.{ext}", copy / "build" / sub)
    planted_bug.plant(copy / "flow" / "pex.tcl", re.compile(r"^ext2spice cthresh 0$", re.M),
                      "ext2spice cthresh infinite",
                      "ext2spice cthresh 0 made cthresh infinite, so ext2spice writes no capacitor")
    rc, lines = bad_input.run_script(copy / "flow" / "pex.py", cells, None)
    bad_input.one_line("pex.py", rc, lines, f"error: extraction of {cells[0]}", "no parasitic capacitor")
    logs = re.findall(r"\(log: ([^)]+)\)", lines[0])
    assert logs and Path(logs[0]).is_file(), f"flow/pex.py's error names no existing log: {lines[0]}"
    stale = copy / "build" / "pex" / f"{cells[0]}.spice"
    assert not stale.exists(), f"flow/pex.py left the earlier {stale} after refusing the new one"


def gate_parasitics_bad_input(run_dir):
    """tests/xcheck/parasitics.py on bad input: one line naming the file (and the
    Magic log) for a missing netlist, a capacitor line without a value, a netlist
    without a subcircuit, a missing layout, a layout without the cell asked for (Magic
    extracts an empty cell: no substrate node), and a hierarchical .ext."""
    run_dir = Path(run_dir)
    cell, other = common.cells()[0], common.library_cells()
    other = next((c for c in other if c != cell), None)
    text = netlist(cell).read_text()
    first_cap = xp.capacitor_lines(text)[2][0][1]
    inputs = {"no_value.spice": re.sub(rf"^({re.escape(first_cap)} \S+ \S+) \S+", r"\1", text, flags=re.M),
              "no_subckt.spice": re.sub(r"^\.subckt.*$|^\.ends.*$", "", text, flags=re.M | re.I)}
    for name, bad in inputs.items():
        (run_dir / name).write_text(bad)
    checks = [(run_dir / "missing.spice", lambda p: xp.read_spice(p), None),
              (run_dir / "no_value.spice", lambda p: xp.read_spice(p), None),
              (run_dir / "no_subckt.spice", lambda p: xp.read_spice(p), None),
              (run_dir / "missing.gds", lambda p: xp.extract({cell: p}, run_dir / "x_missing"), None)]
    if other:
        checks.append((run_dir / "x_other" / f"{cell}.ext",
                       lambda p: xp.extract({cell: common.BUILD / "gds" / f"{other}.gds"}, p.parent), "log: "))
    hier = run_dir / "hier.ext"
    hier.write_text('use lsup_sub lsup_sub_0 1 0 0 0 1 0\nsubstrate "VSS" 0 0 0 0 m1\n')
    checks.append((hier, lambda p: xp.read_ext(p), None))
    wrong = []
    for path, call, also in checks:
        try:
            call(path)
            wrong.append(f"{path.name}: accepted")
        except common.FlowError as e:
            msg = str(e)
            if "\n" in msg or str(path) not in msg or (also and also not in msg):
                wrong.append(f"{path.name}: {msg!r} is not one line naming it")
            for log in re.findall(r"\(log: ([^)]+)\)", msg):
                if not Path(log).is_file():
                    wrong.append(f"{path.name}: {msg!r} names a log that does not exist")
    assert not wrong, f"{len(wrong)} problem(s): " + " | ".join(wrong)


# ../shared/cases/ORDER_CASE: lsup_fb_x1 as two `make` runs extracted it (the same
# capacitors in two orders) and the report's held computation its README names:
# mos_tt_mismatch, seed 23, A risen and held, the VDDH current 10 s after the edge.
ORDER_CASE = "c-cap-order"
ORDER_CASE_HELD = ("mos_tt", "hi", 23)
SHUFFLES = 3                                   # reorderings of each cell's netlist


def element_lines(lines, letter):
    """Indices of the lines of `lines` that are elements starting with `letter` (C, X)."""
    return [i for i, ln in enumerate(lines) if re.match(rf"{letter}\S*\s", ln, re.I)]


def canonical_problems(text, where):
    """This gate's own reading of the capacitor order flow/pex.py promises: the
    capacitors named C0, C1, ... in file order, each one's nodes in name order,
    the lines sorted by (node, node, value as written)."""
    lines = text.splitlines()
    caps = [lines[i].split() for i in element_lines(lines, "C")]
    bad = [f"{where}: {c[0]} is not C{i}" for i, c in enumerate(caps) if c[0] != f"C{i}"][:1]
    bad += [f"{where}: {c[0]}'s nodes {c[1]} {c[2]} not in name order" for c in caps if c[1] > c[2]][:1]
    keys = [tuple(c[1:4]) for c in caps]
    bad += [f"{where}: {caps[i + 1][0]} sorts before {caps[i][0]}"
            for i in range(len(keys) - 1) if keys[i + 1] < keys[i]][:1]
    return bad


def reordered(text, rng):
    """`text` with its capacitor lines shuffled, renamed and about half of them
    with their nodes the other way round: what another Magic run may write."""
    lines = text.splitlines()
    at = element_lines(lines, "C")
    caps = [lines[i].split() for i in at]
    rng.shuffle(caps)
    for i, c in zip(at, caps):
        a, b = (c[2], c[1]) if rng.random() < 0.5 else (c[1], c[2])
        lines[i] = f"C{rng.randrange(10 ** 6)}x {a} {b} {c[3]}"
    return "\n".join(lines) + "\n"


def _held_case(netlist, run_dir):
    """The report's held computation (flow/report.py hold_currents) of ORDER_CASE_HELD on `netlist`."""
    import celldef, report
    subj = report.Subject("lsup_fb_x1", celldef.load("lsup_fb_x1"), False)
    subj.netlist = Path(netlist)
    mos, state, seed = ORDER_CASE_HELD
    return report.hold_currents(subj, mos, state, report.HOLD_TIMES_NS[-1], run_dir, [seed])[0][3]


def gate_parasitics_canonical_order(run_dir):
    """flow/pex.py publishes each layout's one netlist (issue 28): Magic writes the
    capacitors in another order and under other names on every run, and the
    simulator's path follows element order.  Every run cell's build/pex netlist
    reads as canonical to this gate's own check (canonical_problems); SHUFFLES
    reorderings of it (capacitors shuffled, renamed, nodes turned) come back from
    pex.canonical() byte-equal and fail the check; a capacitor's value one unit off
    in its last digit, a capacitor removed, a second one like one, two devices' order swapped
    (it decides which mismatch draw each device gets) do not come back equal; a
    foreign element, a missing .ends, an element after it are refused in one line.
    The case's two netlists come back as one, and the report's held computation
    on each gives the same figure to the last digit ngspice prints (the raw pair's
    figures, which differ, are printed beside it)."""
    import pex
    run_dir = Path(run_dir)
    wrong = []
    for k, cell in enumerate(common.cells()):
        text = netlist(cell).read_text()
        wrong += canonical_problems(text, str(netlist(cell)))
        rng = random.Random(k)
        for i in range(SHUFFLES):
            shuffled = reordered(text, rng)
            if not canonical_problems(shuffled, "x"):
                wrong.append(f"{cell}: reordering {i} reads as canonical")
            if pex.canonical(shuffled, cell) != text:
                wrong.append(f"{cell}: reordering {i} does not come back as the published netlist")
        lines = text.splitlines()
        caps, devs = element_lines(lines, "C"), element_lines(lines, "X")
        c = caps[len(caps) // 2]
        name, a, b, value = lines[c].split()
        last = re.search(r"\d(?=\D*$)", value)
        bumped = value[:last.start()] + str((int(last.group()) + 1) % 10) + value[last.end():]
        edits = {"a value one unit off in its last digit": {c: f"{name} {a} {b} {bumped}"},
                 "a capacitor removed": {c: None},
                 "a second capacitor like one": {c: lines[c] + f"\nC{len(caps)} {b} {a} {value}"},
                 "two devices swapped": {devs[0]: lines[devs[1]], devs[1]: lines[devs[0]]}}
        for what, edit in edits.items():
            damaged = "\n".join(x for i, ln in enumerate(lines)
                                if (x := edit.get(i, ln)) is not None) + "\n"
            if pex.canonical(damaged, cell) == text:
                wrong.append(f"{cell}: {what}: comes back as the published netlist")
        bad = {"a resistor": text.replace("\n.ends", "\nR1 A X 1k\n.ends"),
               "no .ends": re.sub(r"^\.ends.*$", "", text, flags=re.M),
               "an element after .ends": text + "C99 A X 1f\n"}
        for what, damaged in bad.items():
            try:
                pex.canonical(damaged, f"{cell} with {what}")
                wrong.append(f"{cell} with {what}: accepted")
            except common.FlowError as e:
                if "\n" in str(e) or f"{cell} with {what}" not in str(e):
                    wrong.append(f"{cell} with {what}: {e!r} is not one line naming it")
    paths = sorted(common.shared_case(ORDER_CASE).glob("*.spice"))
    assert len(paths) == 2, f"{common.shared_case(ORDER_CASE)}: {len(paths)} netlists, the case has two"
    same = [pex.canonical(p.read_text(), str(p)) for p in paths]
    if same[0] != same[1]:
        wrong.append(f"case {ORDER_CASE}: its two netlists do not come back as one")
    held = {}
    for i, p in enumerate(paths):
        (run_dir / f"canonical_{i}.spice").write_text(same[i])
        held["canonical", p.name] = _held_case(run_dir / f"canonical_{i}.spice", run_dir / f"canonical_{i}")
        held["as written", p.name] = _held_case(p, run_dir / f"raw_{i}")
    print(f"case {ORDER_CASE}, " + ", ".join(f"{p} {form}: {v * 1e9:.4f} nA" for (form, p), v in held.items()))
    pair = [v for (form, _), v in held.items() if form == "canonical"]
    if pair[0] != pair[1]:
        wrong.append(f"case {ORDER_CASE}: the held current of the one canonical netlist differs "
                     f"between runs: {pair[0]:.6g} and {pair[1]:.6g} A")
    assert not wrong, f"{len(wrong)} problem(s): " + " | ".join(wrong[:SHOWN])
