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
