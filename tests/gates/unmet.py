"""Unmet-list gates: tests/unmet.tsv holds one row for every roadmap deliverable
not built, and none for a built one; the roadmap copy (tests/fixtures/roadmap.tsv)
is what `make roadmap` extracts from ../shared/ROADMAP.md now; every ID has evidence
lines (tests/roadmap_evidence.tsv) from which flow/roadmap.py decides, from the
tree, whether it is built.  No simulation: files are read, never built.

gate_unmet_rows_and_copy   the real tree passes; damaged copies of tests/unmet.tsv,
                           of the roadmap copy and of the evidence table each fail
                           on the problem their damage must cause; an absent
                           ../shared is one line.
gate_unmet_evidence        in a copy of the tree, each damage of each evidence line
                           of each built ID (flow/roadmap.py RULES: a file removed,
                           a gate renamed, a cell missing from one view, a report row
                           or value removed, a block instance removed ...) makes
                           that ID unbuilt, so the committed tests/unmet.tsv, which
                           lacks its row, fails; the restored copy passes again.
gate_unmet_evidence_planted  the other side: each unbuilt ID's evidence planted in
                           a copy of the tree (tests/cases/roadmap_plant.py) makes
                           it built, so its committed row fails the gate; each
                           damage of the planted evidence makes it unbuilt again."""
import importlib.util
import shutil
from pathlib import Path

import common
import report
import roadmap

_spec = importlib.util.spec_from_file_location("roadmap_plant", common.ROOT / "tests" / "cases" / "roadmap_plant.py")
plants = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plants)


def _fails_with(bad, word):
    return any(word in b for b in bad)


def _write_unmet(path, head, rows):
    Path(path).write_text("\n".join([head] + ["\t".join(r) for r in rows]) + "\n")
    return path


def _clean(root=common.ROOT):
    """Status of the tree; asserts the real files pass (else no probe proves anything)."""
    bad = roadmap.problems(root)
    assert not bad, bad[0] + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    rm = roadmap.Roadmap(root)
    return rm, rm.status()


def row_probes(rm, status, head, rows):
    """{name: (unmet rows, word the problems must carry)}: each unbuilt ID's row
    dropped; a row added for each built ID; an unbuilt ID's row with its ID changed
    to an unknown one and to another unbuilt one; each column of that row changed.
    (With every ID built, the unknown ID is an added row.)"""
    built = [i for i, w in status.items() if w is None]
    unbuilt = [i for i, w in status.items() if w is not None]
    out = {}
    for i in unbuilt:
        out[f"{i} row dropped"] = ([r for r in rows if r[-1] != f"{roadmap.PREFIX}/{i}"],
                                   f"lacks the row of unbuilt {i}")
    for i in built:
        out[f"row added for built {i}"] = (rows + [roadmap.unmet_row(rm.by_id[i])], f"{i} is built")
    if not unbuilt:
        bogus = roadmap.unmet_row(rm.rows[0])[:3] + [f"{roadmap.PREFIX}/{rm.rows[0][0]}9"]
        out["row added for an unknown ID"] = (rows + [bogus], f"unknown ID '{rm.rows[0][0]}9'")
        return out
    first = next(r for r in rows if r[-1] == f"{roadmap.PREFIX}/{unbuilt[0]}")
    changes = [(unbuilt[0] + "9", f"unknown ID '{unbuilt[0]}9'")]
    changes += [(unbuilt[1], f"two rows for {unbuilt[1]}")] if len(unbuilt) > 1 else []
    for new, word in changes:
        changed = first[:3] + [f"{roadmap.PREFIX}/{new}"]
        out[f"{unbuilt[0]} row's ID changed to {new}"] = ([changed if r is first else r for r in rows], word)
    for col in range(3):
        changed = list(first)
        changed[col] += " x"
        out[f"{unbuilt[0]} row column {col + 1} changed"] = ([changed if r is first else r for r in rows],
                                                             f"row of {unbuilt[0]} is")
    return out


def fixture_probes(text):
    """{name: damaged roadmap copy}: one row removed, one extra row, both at once
    (as many lines as the fresh copy), one deliverable changed by one character,
    the recorded sha256 changed."""
    lines = text.splitlines(keepends=True)
    rows = [i for i, ln in enumerate(lines) if not ln.startswith("#") and not ln.startswith("ID\t")]
    sha = next(i for i, ln in enumerate(lines) if ln.startswith("# sha256:"))
    last = lines[rows[-1]].rstrip("\n").split("\t")
    extra = "\t".join([last[0][0] + str(int(last[0][1:]) + 1)] + last[1:]) + "\n"
    return {
        "one row removed": "".join(lines[:rows[-1]] + lines[rows[-1] + 1:]),
        "one extra row": "".join(lines + [extra]),
        "one row removed, one extra row (same length)": "".join(lines[:rows[0]] + lines[rows[0] + 1:] + [extra]),
        "a deliverable changed": "".join(lines[:rows[0]] + [lines[rows[0]].replace("\n", ".\n")] + lines[rows[0] + 1:]),
        "sha256 changed": "".join(lines[:sha] + [lines[sha].replace("# sha256: ", "# sha256: 0")] + lines[sha + 1:]),
    }


def evidence_probes(text, ids):
    """{name: (damaged evidence table, word)}: the lines of each of `ids` (a built
    and an unbuilt ID) removed; a line for an ID not in the roadmap; an unknown
    rule; a rule with one argument too many."""
    lines = text.splitlines(keepends=True)
    out = {f"{i} evidence removed": ("".join(ln for ln in lines if not ln.startswith(i + "\t")),
                                     f"{i}: no evidence rule") for i in ids}
    out.update({
        "evidence for Z1": (text + "Z1\tfiles\tREADME.md\n", "Z1: evidence for an ID not in the roadmap"),
        "unknown rule": (text + f"{ids[0]}\tfile\tREADME.md\n", "unknown rule 'file'"),
        "argument too many": (text + f"{ids[0]}\tbuilt\tT1\tC1\n", "rule built takes"),
    })
    return out


def source_probes(text):
    """{name: (damaged ROADMAP.md, word of its one problem line)}: the section
    renamed, a column renamed, an ID listed twice, a row one cell short."""
    lines = text.splitlines(keepends=True)
    row = next(i for i, ln in enumerate(lines) if ln.startswith("| C1 |"))
    head = next(i for i, ln in enumerate(lines) if ln.startswith("| ID |"))
    short = "|".join(lines[row].split("|")[:-2]) + "|\n"
    return {
        "section renamed": (text.replace(roadmap.SECTION, roadmap.SECTION + "s"), "no section"),
        "column renamed": ("".join(lines[:head] + [lines[head].replace("| release |", "| rel |")] + lines[head + 1:]),
                           "must have columns"),
        "an ID listed twice": ("".join(lines[:row + 1] + lines[row:]), "listed twice"),
        "a row one cell short": ("".join(lines[:row] + [short] + lines[row + 1:]), "bad deliverables row"),
    }


def gate_unmet_rows_and_copy(run_dir):
    """The real tree passes (every unbuilt ID has its row, no built ID has one, the
    copy is fresh, every ID has evidence); each probe of row_probes,
    fixture_probes and evidence_probes fails on its own problem; with ../shared
    absent, or a roadmap of source_probes, the check is one line saying so."""
    run_dir = Path(run_dir)
    rm, status = _clean()
    head, rows = report.read_unmet(common.ROOT / roadmap.UNMET)
    missed = []
    for name, (damaged, word) in row_probes(rm, status, head, rows).items():
        bad = roadmap.problems(unmet=_write_unmet(run_dir / "unmet.tsv", head, damaged))
        if not _fails_with(bad, word):
            missed.append(f"unmet.tsv {name}: {bad[:2]}")
    for name, text in fixture_probes((common.ROOT / roadmap.FIXTURE).read_text()).items():
        (run_dir / "roadmap.tsv").write_text(text)
        bad = roadmap.problems(fixture=run_dir / "roadmap.tsv")
        if not _fails_with(bad, "stale roadmap copy"):
            missed.append(f"roadmap copy {name}: {bad[:2]}")
    ids = [next((i for i, w in status.items() if (w is None) == built), None) for built in (True, False)]
    for name, (text, word) in evidence_probes((common.ROOT / roadmap.EVIDENCE).read_text(),
                                              [i for i in ids if i]).items():
        (run_dir / "evidence.tsv").write_text(text)
        bad = roadmap.problems(evidence=run_dir / "evidence.tsv")
        if not _fails_with(bad, word):
            missed.append(f"evidence table {name}: {bad[:2]}")
    absent = run_dir / "no_shared" / "ROADMAP.md"
    bad = roadmap.problems(source=absent)
    if len(bad) != 1 or not bad[0].startswith(f"cannot read the roadmap {absent}"):
        missed.append(f"../shared absent: {bad[:2]}")
    for name, (text, word) in source_probes(roadmap.SOURCE.read_text()).items():
        (run_dir / "ROADMAP.md").write_text(text)
        bad = roadmap.problems(source=run_dir / "ROADMAP.md")
        if len(bad) != 1 or word not in bad[0]:
            missed.append(f"roadmap {name}: {bad[:2]}")
    assert not missed, f"{len(missed)} damaged copies pass: " + "; ".join(missed)


def tree_copy(dst):
    """The working tree without build products, for damaging."""
    shutil.copytree(common.ROOT, dst, symlinks=True,
                    ignore=lambda d, names: [n for n in names if n in ("build", ".git", "__pycache__")])
    return Path(dst)


def damage_misses(root, ident, has_row=False):
    """Apply each damage of ID's holding evidence to the tree at root, one at a time,
    each restored after; (one line per damage that leaves ID built, number of
    damages applied).  The committed tests/unmet.tsv lacks ID's row (a built ID):
    the damaged tree must fail on it; it has the row (planted evidence): the
    problem that the built ID keeps its row must go."""
    missed, count = [], 0
    damages = roadmap.Roadmap(root).damages(ident)
    if not damages:
        missed.append(f"{ident}: no damage for its evidence")
    for label, rel, new in damages:
        path = Path(root) / rel
        old = path.read_bytes()
        if new is not None and new.encode() == old:
            missed.append(f"{ident}: damage '{label}' changes nothing")
            continue
        path.unlink() if new is None else path.write_text(new)
        try:
            now = roadmap.Roadmap(root).status()[ident]
            bad = roadmap.problems(root)
        finally:
            path.write_bytes(old)
        count += 1
        caught = (not _fails_with(bad, f"{ident} is built") if has_row
                  else _fails_with(bad, f"lacks the row of unbuilt {ident}"))
        if now is None or not caught:
            missed.append(f"{ident}: '{label}' still counts as built ({bad[:1]})")
    return missed, count


def gate_unmet_evidence(run_dir):
    """A copy of the tree decides every ID as the tree does and passes; for each
    built ID each damage of its holding evidence (roadmap.Roadmap.damages) turns it
    unbuilt and the gate then fails on its missing unmet row; each damage restored,
    the copy passes again."""
    _, status = _clean()
    root = tree_copy(Path(run_dir) / "tree")
    _, copied = _clean(root)
    assert copied == status, f"the copy of the tree decides otherwise: {copied} against {status}"
    missed, count = [], 0
    for ident in [i for i, w in status.items() if w is None]:
        m, n = damage_misses(root, ident)
        missed, count = missed + m, count + n
    _, after = _clean(root)
    assert after == status, "the restored copy decides otherwise"
    assert count, "no damage applied"
    assert not missed, f"{len(missed)} of {count} damages missed: " + "; ".join(missed)


def gate_unmet_evidence_planted(run_dir):
    """The other side: for each unbuilt ID and each set of its evidence lines, a copy
    of the tree with that evidence planted (tests/cases/roadmap_plant.py) decides
    the ID built, so the gate fails on the row the ID keeps; each damage of the
    planted evidence turns it unbuilt again.  An ID whose evidence uses a rule of
    roadmap_plant.UNPLANTABLE is named in no probe (the plant says why)."""
    run_dir = Path(run_dir)
    _, status = _clean()
    base = tree_copy(run_dir / "base")
    rm = roadmap.Roadmap(base)
    missed, planted, count = [], 0, 0
    for ident in [i for i, w in status.items() if w is not None]:
        for alt, lines in enumerate(rm.evidence[ident]):
            if any(rule in plants.UNPLANTABLE for rule, _ in lines):
                continue
            work = run_dir / f"{ident}_{alt}"
            shutil.copytree(base, work, symlinks=True)
            try:
                plants.plant(work, rm, ident, alt)
            except plants.NotPlantable as e:
                missed.append(f"{ident}: {e}")
                continue
            planted += 1
            why = roadmap.Roadmap(work).status()[ident]
            bad = roadmap.problems(work)
            if why is not None or not _fails_with(bad, f"{ident} is built"):
                missed.append(f"{ident} evidence set {alt + 1} planted: still unbuilt ({why}; {bad[:1]})")
            else:
                m, n = damage_misses(work, ident, has_row=True)
                missed, count = missed + m, count + n
            shutil.rmtree(work)
    assert planted or all(w is None for w in status.values()), "nothing planted"
    assert not missed, f"{len(missed)} misses ({planted} plantings, {count} damages): " + "; ".join(missed)
