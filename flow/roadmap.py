#!/usr/bin/env python3
"""The roadmap's deliverables inside the project, and one unmet row per deliverable
not built.

usage: roadmap.py [--source PATH]   copy the deliverables table of ../shared/ROADMAP.md
                                    into tests/fixtures/roadmap.tsv with its origin
                                    (source, sha256, command, date), then as --unmet
       roadmap.py --unmet           decide from the tree which IDs are built and
                                    write their rows of tests/unmet.tsv
       roadmap.py --check [--source PATH]   print every problem(), exit 1 if any

`make roadmap` runs the first form.

Built or not is decided from the tree, never from a list of built IDs: every ID has
evidence lines in tests/roadmap_evidence.tsv (ID, rule, arguments; all lines of an
ID must hold, a line `ID<tab>or` starts another set of lines, any one set suffices).
RULES below holds each rule: its check (None when it holds, else the first reason
it does not) and its damages (edits of the tree, each of which must make a holding
line fail; tests/gates/unmet.py applies them to a copy of the tree).  Cell names come
from the evidence table or the deliverable's own text ("NAME: ..."), never
from here.

tests/unmet.tsv keeps the measured shortfalls (flow/report.py's CELL/ rows) and
holds one row per unbuilt ID:
  deliverable ID: TEXT <tab> built (ROADMAP ID) <tab> not built <tab> roadmap/ID
written through report.merge_unmet (rows whose last column starts "roadmap/"
replaced, every other row kept, published atomically)."""
import argparse
import ast
import datetime
import functools
import hashlib
import importlib.util
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block  # noqa: E402  (verilog_instances: the one reader of a design's instances)
import celldef  # noqa: E402
import lef  # noqa: E402  (SITE_WIDTH_UM)
import libcheck  # noqa: E402
import report  # noqa: E402  (tables, read_unmet, merge_unmet: the one reader and writer of tests/unmet.tsv)
import spice  # noqa: E402
import verilog  # noqa: E402  (MODULE_RE)
from common import ROOT, FlowError, main_guard, publish  # noqa: E402

SOURCE = ROOT.parent / "shared" / "ROADMAP.md"
SOURCE_NAME = "../shared/ROADMAP.md"          # as the fixture names it (beside the clone)
SECTION = "## The deliverables, one ID each"
COLUMNS = ("ID", "release", "kind", "deliverable")
FIXTURE = Path("tests/fixtures/roadmap.tsv")     # paths below are relative to a tree's root
EVIDENCE = Path("tests/roadmap_evidence.tsv")
UNMET = Path("tests/unmet.tsv")
EVIDENCE_HEAD = "ID\trule\targuments"
COMMAND = "make roadmap (python3 flow/roadmap.py)"
PREFIX = "roadmap"                                # unmet rows: last column roadmap/ID
ID_RE = re.compile(r"^[A-Z][0-9]+$")
NAME_RE = re.compile(r"^(\w+):")                  # a deliverable that names its cell
GONE = "_gone"                                    # what a damage appends to a name
CORNER_KINDS = {c.split("_")[0]: c for c in spice.CORNERS}


# ------------------------------------------------------------------ the copy
def extract(source=SOURCE):
    """(sha256 of the source, [(ID, release, kind, deliverable)]) of the table under
    SECTION; FlowError (one line) when the file cannot be read or the table is not
    the expected one."""
    source = Path(source)
    try:
        data = source.read_bytes()
    except OSError as e:
        raise FlowError(f"cannot read the roadmap {source} ({e.strerror}); ../shared must lie beside the clone")
    lines = data.decode("utf-8", errors="replace").splitlines()
    if SECTION not in lines:
        raise FlowError(f"{source}: no section '{SECTION}'")
    start = lines.index(SECTION) + 1
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("## ")), len(lines))
    found = report.tables("\n".join(lines[start:end]))
    if list(found) != [COLUMNS]:
        raise FlowError(f"{source}: the section's one table must have columns {' | '.join(COLUMNS)}")
    body = [ln for ln in lines[start:end] if ln.startswith("|")][2:]   # less header and ---
    rows = [(k,) + tuple(v) for k, v in found[COLUMNS].items()]
    if len(rows) != len(body):
        raise FlowError(f"{source}: an ID is listed twice in the deliverables table")
    for r in rows:
        if len(r) != len(COLUMNS) or not ID_RE.match(r[0]) or not all(r):
            raise FlowError(f"{source}: bad deliverables row {' | '.join(r)}")
    return hashlib.sha256(data).hexdigest(), rows


def fixture_text(sha, rows, date):
    head = [f"# The deliverables table of {SOURCE_NAME} (section \"{SECTION[3:]}\"), copied by a command;",
            "# never edit by hand, rerun the command.",
            f"# source: {SOURCE_NAME}",
            f"# sha256: {sha}",
            f"# command: {COMMAND}",
            f"# date: {date}",
            "\t".join(COLUMNS)]
    return "\n".join(head + ["\t".join(r) for r in rows]) + "\n"


def read_fixture(path):
    """({key: value} of the '# key: value' lines, [(ID, release, kind, deliverable)])."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no roadmap copy {path} (make roadmap)")
    meta, rows, head = {}, [], None
    for ln in path.read_text().splitlines():
        if ln.startswith("#"):
            m = re.match(r"#\s*(\w+):\s*(.*)$", ln)
            if m:
                meta[m.group(1)] = m.group(2)
        elif head is None:
            head = tuple(ln.split("\t"))
            if head != COLUMNS:
                raise FlowError(f"{path}: header is not {' '.join(COLUMNS)}")
        elif ln.strip():
            rows.append(tuple(ln.split("\t")))
    return meta, rows


def copy_problems(fixture, source):
    """[] when the fixture is what extract() gives now (its own date kept), else one line."""
    sha, rows = extract(source)          # first: without ../shared, that is the one line
    meta, _ = read_fixture(fixture)
    want = fixture_text(sha, rows, meta.get("date", "")).splitlines()
    have = Path(fixture).read_text().splitlines()
    for i, (w, h) in enumerate(zip(want, have)):
        if w != h:
            return [f"stale roadmap copy {fixture} line {i + 1}: {h!r}, fresh from {source}: {w!r} (make roadmap)"]
    if len(want) != len(have):
        return [f"stale roadmap copy {fixture}: {len(have)} lines, fresh from {source}: {len(want)} (make roadmap)"]
    return []


# ------------------------------------------------------------------ the tree
_PARSED = {}     # (reader, content sha1) -> parsed: a file read again only when it changed


def _parsed(path, reader):
    """reader(path) of an existing file, None when absent; parsed once per content."""
    path = Path(path)
    if not path.is_file():
        return None
    key = (reader, hashlib.sha1(path.read_bytes()).hexdigest())
    if key not in _PARSED:
        _PARSED[key] = reader(path)
    return _PARSED[key]


def _cell_definition(path):
    """The CellDef of a definition file, or the one-line reason it is bad."""
    try:
        return celldef.load_file(path)
    except FlowError as e:
        return str(e)


def _python_names(path):
    """(top-level function names, every name and attribute used, every string) of a
    Python file; none when it does not parse (its gates cannot run)."""
    try:
        tree = ast.parse(Path(path).read_text())
    except SyntaxError:
        return set(), set(), set()
    tops = {n.name for n in tree.body if isinstance(n, ast.FunctionDef)}
    used, strings = set(), set()
    for n in ast.walk(tree):
        if isinstance(n, ast.Name):
            used.add(n.id)
        elif isinstance(n, ast.Attribute):
            used.add(n.attr)
        elif isinstance(n, ast.Constant) and isinstance(n.value, str):
            strings.add(n.value)
    return tops, used, strings


def _lib_cells(path):
    return {g.name: g for g in libcheck.parse(path).sub("cell")}


def _modules(path):
    return set(verilog.MODULE_RE.findall(Path(path).read_text()))


def _report_tables(path):
    return report.tables(Path(path).read_text())


def _lef_macros(path):
    return lef_reader().parse(path)


class Tree:
    """What a tree (its root) holds."""

    def __init__(self, root):
        self.root = Path(root)
        self._memo = {}

    def _once(self, key, make):
        if key not in self._memo:
            self._memo[key] = make()
        return self._memo[key]

    def path(self, rel):
        return self.root / rel

    def text(self, rel):
        p = self.path(rel)
        return p.read_text(errors="replace") if p.is_file() else None

    def cells(self):
        """{name: CellDef, or the one-line reason its definition is bad}."""
        top = self.root / "cells"
        return self._once("cells", lambda: {
            d.name: _parsed(d / f"{d.name}.json", _cell_definition)
            for d in sorted(top.iterdir() if top.is_dir() else []) if (d / f"{d.name}.json").is_file()})

    def good_cells(self):
        return {n: c for n, c in self.cells().items() if not isinstance(c, str)}

    def lef(self):
        """{macro: {'size': (w, h), ...}} of views/coshift.lef ({} when absent)."""
        return _parsed(self.path("views/coshift.lef"), _lef_macros) or {}

    def lib_cells(self, corner):
        """{cell: Group} of views/coshift_CORNER.lib ({} when absent)."""
        return _parsed(self.path(f"views/coshift_{corner}.lib"), _lib_cells) or {}

    def modules(self):
        return _parsed(self.path("views/coshift.v"), _modules) or set()

    def defs(self, rel):
        """(top-level function names, names and attributes used, strings) of a Python file."""
        return _parsed(self.path(rel), _python_names) or (set(), set(), set())

    def gate_files(self):
        return sorted(str(p.relative_to(self.root)) for p in (self.root / "tests" / "gates").glob("*.py"))

    def report_tables(self, cell):
        return _parsed(self.path(f"reports/{cell}.md"), _report_tables) or {}


@functools.lru_cache(maxsize=None)
def lef_reader():
    """tests/gates/lef.py, whose parse() is the one LEF reader."""
    spec = importlib.util.spec_from_file_location("lef_gate", ROOT / "tests" / "gates" / "lef.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ------------------------------------------------------------------ damage edits
def _renamed(text, pattern, flags=re.M):
    """text with every match of pattern (group 1: the name) given the GONE suffix."""
    return re.sub(pattern, lambda m: m.group(0)[:m.end(1) - m.start(0)] + GONE + m.group(0)[m.end(1) - m.start(0):],
                  text, flags=flags)


def view_damages(tree, name):
    """One damage per place a cell must appear: its definition, the LEF macro, the
    cell of each corner's Liberty, the Verilog module."""
    n = re.escape(name)
    out = [(f"{name}: definition removed", f"cells/{name}/{name}.json", None),
           (f"{name}: LEF macro renamed", "views/coshift.lef",
            _renamed(tree.text("views/coshift.lef") or "", rf"^(?:MACRO|END)\s+({n})\b"))]
    for corner in spice.CORNERS:
        rel = f"views/coshift_{corner}.lib"
        out.append((f"{name}: Liberty {corner} cell renamed", rel,
                    _renamed(tree.text(rel) or "", rf"\bcell\s*\(\s*\"?({n})\b")))
    out.append((f"{name}: Verilog module renamed", "views/coshift.v",
                _renamed(tree.text("views/coshift.v") or "", rf"^\s*module\s+({n})\b")))
    return out


def in_views(tree, name):
    """None when cell `name` has a good definition, a LEF macro, a cell in every
    corner's Liberty and a Verilog module; else the first one missing."""
    cdef = tree.cells().get(name)
    if cdef is None:
        return f"no cells/{name}/{name}.json"
    if isinstance(cdef, str):
        return cdef
    if name not in tree.lef():
        return f"no MACRO {name} in views/coshift.lef"
    for corner in spice.CORNERS:
        if name not in tree.lib_cells(corner):
            return f"no cell {name} in views/coshift_{corner}.lib"
    if name not in tree.modules():
        return f"no module {name} in views/coshift.v"
    return None


def _split(arg):
    return [a for a in arg.split(",") if a]


# ------------------------------------------------------------------ the rules
# Each rule: check(tree, row, args) -> None or reason; damages(tree, row, args) ->
# [(label, relative path, new text or None = removed)], each of which makes a
# holding line fail.  row is the deliverable's (ID, release, kind, deliverable).

def cell_name(row, args):
    if args:
        return args[0]
    m = NAME_RE.match(row[3])
    if not m:
        raise FlowError(f"rule cell for {row[0]}: no name argument and the deliverable names no cell")
    return m.group(1)


def check_cell(tree, row, args):
    name = cell_name(row, args)
    return in_views(tree, name) or (None if tree.path(f"reports/{name}.md").is_file()
                                    else f"no reports/{name}.md")


def damage_cell(tree, row, args):
    name = cell_name(row, args)
    return view_damages(tree, name) + [(f"{name}: report removed", f"reports/{name}.md", None)]


def check_files(tree, row, args):
    return next((f"no {a}" for a in args if not tree.path(a).is_file()), None)


def damage_files(tree, row, args):
    return [(f"{a} removed", a, None) for a in args]


def _def_file(tree, files, name):
    return next((f for f in files if name in tree.defs(f)[0]), None)


def _def_damage(tree, rel, name):
    return (f"def {name} renamed in {rel}", rel,
            _renamed(tree.text(rel), rf"^def\s+({re.escape(name)})\s*\("))


def check_gates(tree, row, args):
    return next((f"no gate {a} in tests/gates" for a in args if not _def_file(tree, tree.gate_files(), a)), None)


def damage_gates(tree, row, args):
    return [_def_damage(tree, _def_file(tree, tree.gate_files(), a), a) for a in args]


def check_defs(tree, row, args):
    rel, names = args[0], args[1:]
    return next((f"no function {a} in {rel}" for a in names if a not in tree.defs(rel)[0]), None)


def damage_defs(tree, row, args):
    return [_def_damage(tree, args[0], a) for a in args[1:]]


def check_uses(tree, row, args):
    rel, names = args[0], args[1:]
    return next((f"{rel} does not use {a}" for a in names if a not in tree.defs(rel)[1]), None)


def damage_uses(tree, row, args):
    return [(f"{a} renamed in {args[0]}", args[0], _renamed(tree.text(args[0]), rf"\b({re.escape(a)})\b"))
            for a in args[1:]]


def check_strings(tree, row, args):
    rel, texts = args[0], args[1:]
    return next((f"no string {a!r} in {rel}" for a in texts if a not in tree.defs(rel)[2]), None)


def damage_strings(tree, row, args):
    out = []
    for a in args[1:]:
        q = re.escape(a)
        out.append((f"string {a!r} changed in {args[0]}", args[0],
                    _renamed(tree.text(args[0]), rf"[\"']({q})[\"']")))
    return out


def check_built(tree, row, args):
    if args[0] not in tree.by_id:
        return f"unknown ID {args[0]}"
    why = tree.why_not(args[0])
    return None if why is None else f"{args[0]} not built ({why})"


def damage_built(tree, row, args):
    return tree.damages(args[0])


def _cells_where(tree, kind, test=lambda c: True):
    return [n for n, c in tree.good_cells().items() if c.kind == kind and test(c)]


def check_kind(tree, row, args):
    found = [n for n in _cells_where(tree, args[0]) if in_views(tree, n) is None]
    return None if found else f"no cell of kind {args[0]} in every view"


def damage_kind(tree, row, args):
    return [d for n in _cells_where(tree, args[0]) for d in view_damages(tree, n)]


def _tie_cells(tree, supply, func):
    def fits(c):
        return any(o.function.strip() == func and c.supply_of(o.name) == supply for o in c.outputs)
    return _cells_where(tree, "tie", fits)


def check_tie(tree, row, args):
    supply, funcs = args[0], args[1:]
    for f in funcs:
        if not any(in_views(tree, n) is None for n in _tie_cells(tree, supply, f)):
            return f"no tie cell with function {f} on {supply} in every view"
    return None


def damage_tie(tree, row, args):
    return [d for f in args[1:] for n in _tie_cells(tree, args[0], f) for d in view_damages(tree, n)]


def _sites(tree, name):
    size = (tree.lef().get(name) or {}).get("size")
    return round(size[0] / lef.SITE_WIDTH_UM, 6) if size else None


def _fill_cells(tree, sites):
    def fits(c):
        return {p.supply for p in c.powers} == set(celldef.SUPPLIES)
    return [n for n in _cells_where(tree, "fill", fits) if _sites(tree, n) == int(sites)]


def check_fill(tree, row, args):
    for s in args:
        if not any(in_views(tree, n) is None for n in _fill_cells(tree, s)):
            return f"no fill cell {s} sites wide carrying {' and '.join(celldef.SUPPLIES)} in every view"
    return None


def damage_fill(tree, row, args):
    out = []
    for s in args:
        for n in _fill_cells(tree, s):
            size = re.compile(rf"(^MACRO\s+{re.escape(n)}\b.*?^\s*SIZE\s+)(\S+)", re.S | re.M)
            out += view_damages(tree, n)
            out.append((f"{n}: LEF width one site more", "views/coshift.lef",
                        size.sub(lambda m: m.group(1) + f"{float(m.group(2)) + lef.SITE_WIDTH_UM:.3f}",
                                 tree.text("views/coshift.lef"), count=1)))
    return out


def _report_cells(tree):
    """Cells that switch (a definition with an input): each has a report."""
    return [n for n, c in tree.good_cells().items() if c.inputs]


def _report_rows(tree, cell, corners, label):
    """[(table header, row label, [value per corner column])] of the rows starting with label."""
    out = []
    for head, rows in tree.report_tables(cell).items():
        cols = []
        for k in corners:
            col = [i for i, h in enumerate(head[1:]) if h.split() and h.split()[-1] == k
                   and (len(h.split()) == 1 or h.split()[0] == cell)]
            cols.append(col[0] if col else None)
        if None in cols:
            continue
        out += [(head, lab, [vals[i] if i < len(vals) else "" for i in cols])
                for lab, vals in rows.items() if lab.startswith(label)]
    return out


def check_report_rows(tree, row, args):
    corners, labels = _split(args[0]), args[1:]
    bad = [k for k in corners if k not in CORNER_KINDS]
    if bad:
        raise FlowError(f"rule report_rows: unknown corner {bad[0]} (corners: {' '.join(CORNER_KINDS)})")
    cells = _report_cells(tree)
    if not cells:
        return "no cell with an input, so no report"
    for cell in cells:
        if not tree.path(f"reports/{cell}.md").is_file():
            return f"no reports/{cell}.md"
        for lab in labels:
            found = _report_rows(tree, cell, corners, lab)
            if not found:
                return f"reports/{cell}.md: no row '{lab}...' with columns {' '.join(corners)}"
            for _, lab2, vals in found:
                for k, v in zip(corners, vals):
                    if v in ("", "-"):
                        return f"reports/{cell}.md: row '{lab2}' has no {k} value"
    return None


def damage_report_rows(tree, row, args):
    corners, labels = _split(args[0]), args[1:]
    cell = _report_cells(tree)[0]
    rel = f"reports/{cell}.md"
    text = tree.text(rel)
    out = []
    for lab in labels:
        gone = re.sub(rf"^\|\s*{re.escape(lab)}[^\n]*\n", "", text, flags=re.M)
        out.append((f"{rel}: rows '{lab}...' removed", rel, gone))
        head, lab2, _ = _report_rows(tree, cell, corners, lab)[0]
        for k in corners:
            col = 1 + next(i for i, h in enumerate(head[1:]) if h.split()[-1] == k
                           and (len(h.split()) == 1 or h.split()[0] == cell))
            line = next(ln for ln in text.splitlines() if ln.startswith("|")
                        and ln.strip("|").split("|")[0].strip() == lab2)
            cells_ = line.split("|")
            cells_[1 + col] = " - "
            out.append((f"{rel}: row '{lab2}' {k} value removed", rel, text.replace(line, "|".join(cells_), 1)))
    return out


def check_block_instantiates(tree, row, args):
    text = tree.text(args[0])
    if text is None:
        return f"no {args[0]}"
    missing = [n for n in tree.cells() if not block.verilog_instances(text, n)]
    return f"{args[0]} instantiates no {missing[0]}" if missing else None


def damage_block_instantiates(tree, row, args):
    text = tree.text(args[0])
    return [(f"{args[0]}: instances of {n} removed", args[0],
             re.sub(rf"^\s*{re.escape(n)}\s+[^\n]*\n", "", text, flags=re.M)) for n in tree.cells()]


def check_each_cell(tree, row, args):
    rel, pattern = args
    text = tree.text(rel)
    if text is None:
        return f"no {rel}"
    if not tree.cells():
        return "no cells"
    missing = [n for n in tree.cells() if not re.search(pattern.format(cell=re.escape(n)), text, re.M)]
    return f"{rel}: no /{pattern}/ for {missing[0]}" if missing else None


def damage_each_cell(tree, row, args):
    rel, pattern = args
    text = tree.text(rel)
    return [(f"{rel}: {n}'s entry renamed", rel,
             re.sub(pattern.format(cell=re.escape(n)), lambda m: m.group(0) + GONE, text, count=1, flags=re.M))
            for n in tree.cells()]


def check_lib_pin_attr(tree, row, args):
    direction, attr = args
    for corner in spice.CORNERS:
        libs = tree.lib_cells(corner)
        for n in tree.cells():
            pins = [p for p in libs[n].sub("pin") if p.attrs.get("direction") == direction] if n in libs else []
            if not pins:
                return f"views/coshift_{corner}.lib: no {direction} pin of {n}"
            if any(attr not in p.attrs for p in pins):
                return f"views/coshift_{corner}.lib: a {direction} pin of {n} has no {attr}"
    return None


def damage_lib_pin_attr(tree, row, args):
    out = []
    for corner in spice.CORNERS:
        rel = f"views/coshift_{corner}.lib"
        out.append((f"{rel}: first {args[1]} removed", rel,
                    re.sub(rf"^[ \t]*{re.escape(args[1])}\s*:[^;]*;[ \t]*\n", "", tree.text(rel), count=1, flags=re.M)))
    return out


def drive_sets(tree, kinds, base, others):
    """{base cell: [its cell of each other drive]} for every cell of the kinds whose
    name ends in _BASE (lsx_x1 -> lsx_x2, lsx_x4)."""
    good = tree.good_cells()
    return {n: [n[:-len(base)] + o for o in others]
            for n in sorted(good) if good[n].kind in kinds and n.endswith("_" + base)}


def check_drives(tree, row, args):
    kinds, base, others = _split(args[0]), args[1], args[2:]
    sets = drive_sets(tree, kinds, base, others)
    if not sets:
        return f"no *_{base} cell of kind {' '.join(kinds)}"
    for n, drives in sets.items():
        for o in drives:
            why = in_views(tree, o)
            if why:
                return f"{n} has no {o} ({why})"
    return None


def damage_drives(tree, row, args):
    sets = drive_sets(tree, _split(args[0]), args[1], args[2:])
    return [d for drives in sets.values() for o in drives for d in view_damages(tree, o)]


def check_min_cells(tree, row, args):
    n = len(tree.good_cells())
    return None if n >= int(args[0]) else f"{n} cells, fewer than {args[0]}"


def damage_min_cells(tree, row, args):
    names = sorted(tree.good_cells())
    return [(f"{names[0]}: definition removed", f"cells/{names[0]}/{names[0]}.json", None)] if names else []


def _with_inputs(tree, kinds, count):
    return [n for n, c in tree.good_cells().items() if c.kind in kinds and len(c.inputs) >= int(count)]


def check_kind_inputs(tree, row, args):
    found = [n for n in _with_inputs(tree, _split(args[0]), args[1]) if in_views(tree, n) is None]
    return None if found else f"no cell of kind {args[0]} with {args[1]} inputs or more in every view"


def damage_kind_inputs(tree, row, args):
    return [d for n in _with_inputs(tree, _split(args[0]), args[1]) for d in view_damages(tree, n)]


# rule: (check, damages, number of arguments: (least, most or None))
RULES = {
    "cell": (check_cell, damage_cell, (0, 1)),
    "files": (check_files, damage_files, (1, None)),
    "gates": (check_gates, damage_gates, (1, None)),
    "defs": (check_defs, damage_defs, (2, None)),
    "uses": (check_uses, damage_uses, (2, None)),
    "strings": (check_strings, damage_strings, (2, None)),
    "built": (check_built, damage_built, (1, 1)),
    "kind": (check_kind, damage_kind, (1, 1)),
    "tie": (check_tie, damage_tie, (2, None)),
    "fill": (check_fill, damage_fill, (1, None)),
    "report_rows": (check_report_rows, damage_report_rows, (2, None)),
    "block_instantiates": (check_block_instantiates, damage_block_instantiates, (1, 1)),
    "each_cell": (check_each_cell, damage_each_cell, (2, 2)),
    "lib_pin_attr": (check_lib_pin_attr, damage_lib_pin_attr, (2, 2)),
    "drives": (check_drives, damage_drives, (3, None)),
    "min_cells": (check_min_cells, damage_min_cells, (1, 1)),
    "kind_inputs": (check_kind_inputs, damage_kind_inputs, (2, 2)),
}


def read_evidence(path):
    """({ID: [[(rule, args)], ...] one list per alternative}, [problem lines])."""
    path = Path(path)
    if not path.is_file():
        return {}, [f"no evidence table {path}"]
    out, bad, head = {}, [], None
    for i, ln in enumerate(path.read_text().splitlines(), 1):
        if not ln.strip() or ln.startswith("#"):
            continue
        if head is None:
            head = ln
            if ln != EVIDENCE_HEAD:
                bad.append(f"{path}:{i}: header is not {EVIDENCE_HEAD!r}")
            continue
        f = ln.split("\t")
        ident, rule, args = f[0], (f[1] if len(f) > 1 else ""), f[2:]
        alts = out.setdefault(ident, [[]])
        if rule == "or" and not args:
            alts.append([])
            continue
        if rule not in RULES:
            bad.append(f"{path}:{i}: {ident}: unknown rule {rule!r} (rules: or {' '.join(RULES)})")
            continue
        least, most = RULES[rule][2]
        if len(args) < least or (most is not None and len(args) > most):
            bad.append(f"{path}:{i}: {ident}: rule {rule} takes {least}..{most or 'any'} arguments, not {len(args)}")
            continue
        alts[-1].append((rule, args))
    for ident, alts in out.items():
        if any(not a for a in alts):
            bad.append(f"{path}: {ident}: an empty set of evidence lines")
    return out, bad


class Roadmap(Tree):
    """A tree with its roadmap copy and evidence table: which IDs are built."""

    def __init__(self, root, fixture=None, evidence=None):
        super().__init__(root)
        self.fixture = Path(fixture) if fixture else self.root / FIXTURE
        self.meta, self.rows = read_fixture(self.fixture)
        self.by_id = {r[0]: r for r in self.rows}
        self.evidence, self.evidence_problems = read_evidence(evidence or self.root / EVIDENCE)
        self._busy = set()

    def why_not(self, ident):
        """None when some set of ID's evidence lines all hold, else the first set's first failing line."""
        return self._once(("why", ident), lambda: self._why_not(ident))

    def _why_not(self, ident):
        if ident in self._busy:
            raise FlowError(f"evidence of {ident} depends on itself")
        self._busy.add(ident)
        try:
            reasons = []
            for alt in self.evidence.get(ident, []):
                why = next((f"{rule}: {w}" for rule, args in alt
                            for w in [RULES[rule][0](self, self.by_id[ident], args)] if w), None)
                if why is None:
                    return None
                reasons.append(why)
            return reasons[0] if reasons else "no evidence rule"
        finally:
            self._busy.discard(ident)

    def status(self):
        """{ID: None (built) or the reason it is not}."""
        return self._once("status", lambda: {r[0]: self.why_not(r[0]) for r in self.rows})

    def damages(self, ident):
        """The damages of every line of the first set of ID's lines that holds."""
        for alt in self.evidence.get(ident, []):
            if all(RULES[rule][0](self, self.by_id[ident], args) is None for rule, args in alt):
                return [d for rule, args in alt for d in RULES[rule][1](self, self.by_id[ident], args)]
        return []


def unmet_row(row):
    ident, _, _, text = row
    return [f"deliverable {ident}: {text}", f"built (ROADMAP {ident})", "not built", f"{PREFIX}/{ident}"]


def unmet_rows(rm):
    st = rm.status()
    return [unmet_row(r) for r in rm.rows if st.get(r[0]) is not None]


def problems(root=ROOT, source=SOURCE, unmet=None, fixture=None, evidence=None):
    """Every disagreement, one line each: the source unreadable (that line only); the
    copy stale; an ID without evidence, evidence for no ID, a bad evidence line; an
    unmet row for an unknown ID, twice, for a built ID, or not the fresh row; an
    unbuilt ID without its row."""
    root = Path(root)
    fixture = Path(fixture) if fixture else root / FIXTURE
    try:
        bad = copy_problems(fixture, source)
    except FlowError as e:
        return [str(e)]
    try:
        rm = Roadmap(root, fixture, evidence)
    except FlowError as e:
        return bad + [str(e)]
    bad += rm.evidence_problems
    bad += [f"{i}: no evidence rule" for i in rm.by_id if i not in rm.evidence]
    bad += [f"{i}: evidence for an ID not in the roadmap" for i in rm.evidence if i not in rm.by_id]
    try:
        st = rm.status()
    except FlowError as e:
        return bad + [str(e)]
    _, have = report.read_unmet(unmet or root / UNMET)
    seen = {}
    for r in have:
        if not r[-1].startswith(PREFIX + "/"):
            continue
        ident = r[-1][len(PREFIX) + 1:]
        if ident not in rm.by_id:
            bad.append(f"tests/unmet.tsv: row for an unknown ID {ident!r}")
        elif ident in seen:
            bad.append(f"tests/unmet.tsv: two rows for {ident}")
        elif st.get(ident) is None:
            bad.append(f"tests/unmet.tsv: {ident} is built (its evidence holds) but keeps its row")
        elif r != unmet_row(rm.by_id[ident]):
            bad.append(f"tests/unmet.tsv: row of {ident} is {r}, fresh {unmet_row(rm.by_id[ident])} (make roadmap)")
        seen[ident] = r
    bad += [f"tests/unmet.tsv lacks the row of unbuilt {i} ({why})"
            for i, why in st.items() if why is not None and i not in seen]
    return bad


def write_fixture(source, root=ROOT):
    """The fresh copy; its date is today's unless the copy already holds this very
    table from this very source (then nothing changes)."""
    sha, rows = extract(source)
    final = Path(root) / FIXTURE
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    try:
        meta, old = read_fixture(final)
        if meta.get("sha256") == sha and old == rows:
            date = meta.get("date", date)
    except FlowError:
        pass                # no copy yet, or a broken one: replaced
    tmp = final.with_suffix(".tsv.tmp")
    tmp.write_text(fixture_text(sha, rows, date))
    publish(tmp, final)
    return final, rows


def write_unmet(root=ROOT):
    rm = Roadmap(root)
    bad = rm.evidence_problems + [f"{i}: no evidence rule" for i in rm.by_id if i not in rm.evidence]
    if bad:
        raise FlowError(f"{bad[0]} (+{len(bad) - 1} more)" if len(bad) > 1 else bad[0])
    rows = unmet_rows(rm)
    report.merge_unmet([PREFIX], rows, Path(root) / UNMET)
    for r in rm.rows:
        why = rm.status()[r[0]]
        print(f"{r[0]:4} {'built' if why is None else 'not built: ' + why}")
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--source", default=str(SOURCE), help=f"the roadmap (default {SOURCE_NAME})")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--unmet", action="store_true", help="only the unmet rows, from the committed copy")
    mode.add_argument("--check", action="store_true", help="print every problem, write nothing")
    a = ap.parse_args()
    if a.check:
        bad = problems(source=a.source)
        print("\n".join(bad) or "roadmap copy, evidence and unmet rows agree")
        return 1 if bad else 0
    if not a.unmet:
        final, rows = write_fixture(a.source)
        print(f"roadmap: {len(rows)} deliverables from {a.source} into {final}")
    rows = write_unmet()
    print(f"roadmap: {len(rows)} unbuilt deliverables in {ROOT / UNMET}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
