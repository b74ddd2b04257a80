"""Gate: every bug a test plants in the project's code says so in its first lines.

A bug planted in project code is a patch applied by a test to a copy of a code
file (flow/*.py and *.tcl, the Makefile, .ci/run, template/, block/ scripts,
cells/*/*.tcl and *.v, tests/ code) that the test then runs; tests/cases/
planted_bug.py plant() is the one way to apply one, and it starts the patched
copy with a `DELIBERATE TEST BUG (who): what` comment in the file's comment
syntax.  Damaged copies of data the flow writes or reads (Liberty, LEF, views,
netlists, reports, SDC, SPEF, logs, definitions, roadmap evidence) are handed to
a checker to be rejected; they are not code and carry no marker.

gate_code_bugs_marked holds the tree to it:
- static: no Python file of tests/ (plant()'s module aside) writes a file whose
  path names a code file of the project (open for writing, write_text,
  write_bytes, a shutil/os copy or move of anything but that file's original,
  a `sed -i` or `patch` command, or a function that hands its argument on to
  one of these, followed into its callers) except through plant();
- the committed layout damage scripts, tests/cases/*.tcl (sourced after a
  cell's script into a copy of the cell), each start with the marker;
- probes: plant() on copies of real code files (Tcl, a Python script with its
  `#!` line, Verilog, .ci/run, the Makefile) gives a marked copy that differs
  from the original by the marker and the patch only and still parses; a
  patched copy without the marker, the marker one line past the first it may
  take (line 2; line 3 below a `#!` line), the marker in another
  file kind's comment syntax (// in Tcl, # in Verilog, * in Python) and the
  marker above a `#!` line are each reported; plant() refuses a patch that
  matches nothing or too often, a file without comment syntax (JSON) and a
  reason that would break its comment; the scan flags planting sites that
  bypass plant() (the gates' earlier sites as they were written, a helper
  function, open(..., "a"), sed -i, a patched file copied over the copy's) and
  passes plant(), writes of new test files or data and an original copied."""
import ast
import fnmatch
import py_compile
import re
import shutil
import subprocess
import sys
from pathlib import Path

import common

sys.path.insert(0, str(common.ROOT / "tests"))
from cases import planted_bug  # noqa: E402

TESTS = common.ROOT / "tests"
CASES = TESTS / "cases"
# code: what the flow, CI or the gates run or read as a program or a design source
CODE_DIRS = ("flow", "template", "cells", "block", "tests", ".ci")
CODE_SUFFIXES = {".py", ".tcl", ".sdc", ".sh", ".mk", ".v", ".sv", ".sch", ".sym"}
SKIP_DIRS = {"build", ".git", "__pycache__"}
ANY = "*"                     # a path part the scan cannot know
PARAM = "\0param:"            # a part that is a function's parameter (followed into its callers)
WRITE_METHODS = {"write_text", "write_bytes"}
PATCH_COMMANDS = {"patch"}    # commands that patch a file; sed counts with -i
MOVERS = {"copy", "copy2", "copyfile", "move", "replace", "rename"}   # shutil./os. calls that put a file in place
FUNCS = (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)


def code_files(root=common.ROOT):
    """Relative paths (tuples of parts) of the project's code files."""
    out = [("Makefile",)] if (root / "Makefile").is_file() else []
    for d in CODE_DIRS:
        for p in sorted((root / d).rglob("*")):
            rel = p.relative_to(root)
            if not p.is_file() or SKIP_DIRS & set(rel.parts):
                continue
            if p.suffix in CODE_SUFFIXES or (p.suffix == "" and p.read_bytes()[:2] == b"#!"):
                out.append(rel.parts)
    return out


# ------------------------------------------------------------------ the scan
class Scope:
    """Names assigned in one function (or the module) and its parameters."""

    def __init__(self, node, parent):
        self.parent, self.assigned, self.params = parent, {}, []
        if isinstance(node, FUNCS):
            a = node.args
            self.params = [x.arg for x in a.posonlyargs + a.args + a.kwonlyargs]
        body = node.body if isinstance(node.body, list) else [node.body]
        for sub in body:
            for n in _walk_scope(sub):
                if isinstance(n, ast.Assign):
                    for t in n.targets:
                        self._bind(t, n.value)
                elif isinstance(n, (ast.AnnAssign, ast.NamedExpr)) and n.value is not None:
                    self._bind(n.target, n.value)
                elif isinstance(n, ast.withitem) and n.optional_vars is not None:
                    self._bind(n.optional_vars, n.context_expr)

    def _bind(self, target, value):
        if isinstance(target, ast.Name):
            self.assigned.setdefault(target.id, []).append(value)
        elif isinstance(target, (ast.Tuple, ast.List)):
            values = value.elts if isinstance(value, (ast.Tuple, ast.List)) and \
                len(value.elts) == len(target.elts) else [None] * len(target.elts)
            for t, v in zip(target.elts, values):
                self._bind(t, v)

    def lookup(self, name):
        """('assigned', [values]) / ('param', None) / (None, None)."""
        s = self
        while s:
            if name in s.assigned:
                return "assigned", s.assigned[name]
            if name in s.params:
                return "param", None
            s = s.parent
        return None, None


def _walk_scope(node):
    """Nodes of one scope: nested functions are their own (class bodies are walked)."""
    yield node
    for child in ast.iter_child_nodes(node):
        if not isinstance(child, FUNCS):
            yield from _walk_scope(child)


def _split(s):
    return tuple(p for p in s.split("/") if p) or (ANY,)


def _concat(alternatives, limit=32):
    out = [()]
    for alts in alternatives:
        out = [a + b for a in out for b in alts][:limit]
    return out


def path_parts(node, scope, depth=0):
    """Every path `node` may be, as tuples of parts (ANY: unknown; PARAM+name: a
    parameter of the scope's function)."""
    if node is None or depth > 12:
        return [(ANY,)]
    rec = lambda n: path_parts(n, scope, depth + 1)  # noqa: E731
    if isinstance(node, ast.Constant) and isinstance(node.value, str):
        return [_split(node.value)]
    if isinstance(node, ast.JoinedStr):
        return [_split("".join(v.value if isinstance(v, ast.Constant) else ANY for v in node.values))]
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div):
        return _concat([rec(node.left), rec(node.right)])
    if isinstance(node, ast.Name):
        kind, values = scope.lookup(node.id)
        if kind == "param":
            return [(PARAM + node.id,)]
        if kind == "assigned":
            return [p for v in values for p in rec(v)][:32]
        return [(ANY,)]
    if isinstance(node, ast.Attribute) and node.attr == "parent":
        return [p[:-1] if len(p) > 1 and p[-1] != ANY else p + (ANY,) for p in rec(node.value)]
    if isinstance(node, ast.Call):
        f, args = node.func, node.args
        name = f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else ""
        if name in ("Path", "PurePath", "PosixPath", "str", "fspath") and args:
            return _concat([rec(a) for a in args])
        if name == "join" and isinstance(f, ast.Attribute) and isinstance(f.value, ast.Attribute) \
                and f.value.attr == "path" and args:
            return _concat([rec(a) for a in args])
        if isinstance(f, ast.Attribute) and name in ("resolve", "absolute", "expanduser"):
            return rec(f.value)
        if isinstance(f, ast.Attribute) and name == "joinpath":
            return _concat([rec(f.value)] + [rec(a) for a in args])
        if isinstance(f, ast.Attribute) and name == "with_name" and args:
            return _concat([[p[:-1] for p in rec(f.value)], rec(args[0])])
    return [(ANY,)]


def _writes_mode(call, position):
    mode = next((k.value for k in call.keywords if k.arg == "mode"),
                call.args[position] if len(call.args) > position else None)
    if mode is None:
        return False
    if isinstance(mode, ast.Constant) and isinstance(mode.value, str):
        return bool(set(mode.value) & set("wax+"))
    return True     # a mode the scan cannot read may write


def _const_list(node):
    if isinstance(node, (ast.List, ast.Tuple)):
        return [e.value if isinstance(e, ast.Constant) and isinstance(e.value, str) else None for e in node.elts]
    return None


def _calls(tree):
    """(call, scope, enclosing function name) of every call in the module."""
    out = []

    def visit(node, scope, func):
        for n in _walk_scope(node):
            if isinstance(n, ast.Call):
                out.append((n, scope, func))
            for child in ast.iter_child_nodes(n):
                if isinstance(child, FUNCS):
                    visit(child, Scope(child, scope), getattr(child, "name", func))
    visit(tree, Scope(tree, None), "<module>")
    return out


def _write_targets(call, writers):
    """Path expressions `call` writes (or hands on to a writing function), with
    the parts appended after them: [(expr, suffix parts, what, source)]; source:
    the file a copy or move puts there (the same code file's original is no patch)."""
    f = call.func
    out = []
    if isinstance(f, ast.Attribute) and f.attr in WRITE_METHODS:
        out.append((f.value, (), f.attr, None))
    elif isinstance(f, ast.Attribute) and f.attr == "open" and _writes_mode(call, 0):
        out.append((f.value, (), "open for writing", None))
    elif isinstance(f, ast.Name) and f.id == "open" and call.args and _writes_mode(call, 1):
        out.append((call.args[0], (), "open for writing", None))
    name = f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else None
    if name in MOVERS and isinstance(f, ast.Attribute) and isinstance(f.value, ast.Name) \
            and f.value.id in ("shutil", "os") and len(call.args) >= 2:
        out.append((call.args[1], (), f"{f.value.id}.{name} (from {ast.unparse(call.args[0])[:60]})", call.args[0]))
    for (params, suffix) in writers.get(name, []):
        for i, p in params:
            arg = call.args[i] if i < len(call.args) else next((k.value for k in call.keywords if k.arg == p), None)
            if arg is not None:
                out.append((arg, suffix, f"{name}() (writes its argument {p})", None))
    for a in call.args:
        words = _const_list(a)
        if words and words[0] is not None and (Path(words[0]).name in PATCH_COMMANDS or (
                Path(words[0]).name == "sed" and any(w and w.startswith("-i") for w in words))):
            out += [(e, (), f"`{' '.join(w or '...' for w in words[:3])}`", None) for e in a.elts[1:]
                    if not isinstance(e, ast.Constant) or "/" in str(e.value)]
    return out


def names_code(parts, code, exact=False):
    """The code file (relative path) a write target's parts name, or None: the
    parts end in the file's path (whatever the copy's root before it), or in its
    last parts after an unknown one; at least one part so matched is fully known.
    exact: the parts end in the whole path, every part of it known."""
    p = [ANY if x.startswith(PARAM) else x for x in parts]
    for rel in code:
        k = min(len(p), len(rel))
        tail = p[len(p) - k:]
        if exact and (k < len(rel) or any(ANY in x for x in tail)):
            continue
        if (k == len(rel) or p[0] == ANY) and any(ANY not in x for x in tail) and \
                all(fnmatch.fnmatchcase(r, q) for r, q in zip(rel[len(rel) - k:], tail)):
            return "/".join(rel)
    return None


def bypasses(files, code=None, root=common.ROOT):
    """'file:line: what' of every write into a code file's path that does not go
    through planted_bug.plant, in the Python files `files`."""
    code = code_files() if code is None else code
    parsed = []
    for path in files:
        tree = ast.parse(Path(path).read_text(), str(path))
        parsed.append((path, _calls(tree)))
    # functions that write a path made from one of their parameters, followed
    # through their callers until no new one appears
    writers, found = {}, {}
    for _ in range(6):
        changed = False
        for path, calls in parsed:
            for call, scope, func in calls:
                for expr, suffix, what, source in _write_targets(call, writers):
                    if source is not None and all(names_code(p, code, exact=True)
                                                  for p in path_parts(source, scope)):
                        continue        # an original code file copied unchanged: no patch
                    for parts in path_parts(expr, scope):
                        head = parts[0] if parts else ""
                        if head.startswith(PARAM) and func != "<module>":
                            pname = head[len(PARAM):]
                            params = [(i, n) for i, n in enumerate(scope.params) if n == pname]
                            entry = (tuple(params), parts[1:] + suffix)
                            if params and entry not in writers.setdefault(func, []):
                                writers[func].append(entry)
                                changed = True
                        hit = names_code(parts + suffix, code)
                        if hit:
                            rel = Path(path).resolve()
                            rel = rel.relative_to(root) if rel.is_relative_to(root) else rel
                            shown = "/".join(f"<{x[len(PARAM):]}>" if x.startswith(PARAM) else x
                                             for x in parts + suffix)
                            found[f"{rel}:{call.lineno}: {what} on {shown} (code file {hit})"] = 1
        if not changed:
            break
    return sorted(found)


def scanned_files():
    """The Python files of tests/ the scan reads: all but plant()'s own module."""
    own = Path(planted_bug.__file__).resolve()
    return [p for p in sorted(TESTS.rglob("*.py"))
            if p.resolve() != own and not SKIP_DIRS & set(p.relative_to(TESTS).parts)]


def plant_sites(files):
    """'file:line' of every call of planted_bug.plant() in `files`."""
    out = []
    for path in files:
        for n in ast.walk(ast.parse(Path(path).read_text())):
            if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.func.attr == "plant" \
                    and isinstance(n.func.value, ast.Name) and n.func.value.id == "planted_bug":
                out.append(f"{Path(path).relative_to(common.ROOT)}:{n.lineno}")
    return out


# ------------------------------------------------------------------ the probes
# planting sites as gates wrote them before plant() existed (and other ways round
# it): each must be flagged, naming the code file
BYPASS_PROBES = {
    "parasitics_before": ("flow/pex.tcl", '''
import re, shutil
def gate_x(run_dir):
    copy = run_dir / "repo"
    shutil.copytree(ROOT / "flow", copy / "flow")
    tcl = copy / "flow" / "pex.tcl"
    text, n = re.subn(r"^ext2spice cthresh 0$", "ext2spice cthresh infinite", tcl.read_text(), flags=re.M)
    tcl.write_text(text)
'''),
    "input_before": ("flow/pex.tcl", '''
def gate_x(run_dir):
    copy = Path(run_dir) / "repo"
    pex_tcl = copy / "flow" / "pex.tcl"
    pex_tcl.write_text('error "planted failure"\\n' + pex_tcl.read_text())
'''),
    "runner_stub": ("tests/run.py", '''
def gate_x(run_dir):
    (run_dir / "repo" / "tests" / "run.py").write_text("print(1)")
'''),
    "open_append_makefile": ("Makefile", '''
def gate_x(run_dir):
    with open(run_dir / "repo" / "Makefile", "a") as f:
        f.write("all:\\n\\tfalse\\n")
'''),
    "helper_function": ("cells/*/*.tcl", '''
def _put(dst, text):
    Path(dst).write_text(text)
def _edit(root, cell, text):
    _put(Path(root) / "cells" / cell / f"{cell}.tcl", text)
def gate_x(run_dir):
    _edit(run_dir / "repo", "lsup_cm_x1", "box 0 0 1 1")
'''),
    "sed_in_place": ("flow/pex.tcl", '''
import subprocess
def gate_x(run_dir):
    subprocess.run(["sed", "-i", "s/cthresh 0/cthresh infinite/", str(run_dir / "repo" / "flow" / "pex.tcl")])
'''),
    "copied_over": ("flow/pex.py", '''
import shutil
def gate_x(run_dir):
    tmp = run_dir / "patched.txt"
    tmp.write_text((ROOT / "flow" / "pex.py").read_text().replace("== 0", "< 0"))
    shutil.copy(tmp, run_dir / "repo" / "flow" / "pex.py")
'''),
    "ci_script": (".ci/run", '''
def gate_x(run_dir):
    ci = run_dir / "repo" / ".ci" / "run"
    ci.write_bytes(ci.read_bytes().replace(b"exit 1", b"exit 0"))
'''),
}
# sites that are not a bypass: plant() itself, new test files, data copies
CLEAN_PROBE = '''
import re
def gate_x(run_dir):
    copy = run_dir / "repo"
    planted_bug.plant(copy / "flow" / "pex.tcl", re.compile(r"^ext2spice cthresh 0$", re.M),
                      "ext2spice cthresh infinite", "no capacitor written")
    (run_dir / "edit.tcl").write_text("set EDIT(offset) 0\\n")
    (copy / "tests" / "gates" / "stub.py").write_text("def gate_a(run_dir): pass\\n")
    (copy / "tests" / "cost.tsv").write_text("gate\\tseconds\\n")
    (copy / "views" / "coshift.lef").write_text("VERSION 5.8 ;\\n")
    with open(copy / "flow" / "pex.tcl") as f:
        f.read()
    shutil.copy2(ROOT / "tests" / "run.py", copy / "tests" / "run.py")
'''

# (code file to copy, patch, reason, how to check the copy still parses or None)
PLANT_PROBES = [
    ("flow/pex.tcl", (re.compile(r"^ext2spice cthresh 0$", re.M), "ext2spice cthresh infinite"),
     "ext2spice cthresh 0 made cthresh infinite: no capacitor written", None),
    ("tests/run.py", ("CENTRAL_KINDS = (\"LH\", \"HL\")", "CENTRAL_KINDS = (\"LH\",)"),
     "HL cells left out of stage 1", "python"),
    ("cells/lsup_cm_x1/lsup_cm_x1.v", ("buf (X, A);", "not (X, A);"), "the model inverts: X = !A", None),
    (".ci/run", ('TOOLS="magic ', 'TOOLS="'), "magic left out of the tool check", "bash"),
    ("Makefile", (re.compile(r"^test:", re.M), "test_gone:"), "the test target renamed", None),
]


def _parses(path, how):
    if how == "python":
        py_compile.compile(str(path), doraise=True)
    elif how == "bash":
        p = subprocess.run(["bash", "-n", str(path)], capture_output=True, text=True)
        assert p.returncode == 0, f"bash -n {path}: {p.stderr.strip()[:200]}"


def _copy(run_dir, rel, name):
    dst = Path(run_dir) / name / rel
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(common.ROOT / rel, dst)
    return dst


def plant_probe_problems(run_dir):
    """What plant() and marker_problem() get wrong on the probes (empty: nothing)."""
    wrong = []
    for i, (rel, (old, new), reason, how) in enumerate(PLANT_PROBES):
        dst = _copy(run_dir, rel, f"planted_{i}")
        original = dst.read_text()
        try:
            planted_bug.plant(dst, old, new, reason)
        except planted_bug.PlantError as e:
            wrong.append(f"plant() refused {rel}: {e}")
            continue
        text = dst.read_text()
        if (p := planted_bug.marker_problem(dst)):
            wrong.append(f"plant() on {rel}: {p}")
        lines = text.splitlines(keepends=True)
        at = next((j for j, ln in enumerate(lines) if planted_bug.MARKER in ln), None)
        if at is None:
            wrong.append(f"plant() on {rel}: no marker in the copy")
            continue
        unmarked = "".join(lines[:at] + lines[at + 1:])
        unpatched = old.sub(new, original) if isinstance(old, re.Pattern) else original.replace(old, new)
        if unmarked != unpatched:
            wrong.append(f"plant() on {rel}: the copy is more than the original, the patch and the marker")
        if reason not in lines[at] or "tests/gates/code_bugs.py plant_probe_problems" not in lines[at]:
            wrong.append(f"plant() on {rel}: the marker {lines[at].strip()!r} lacks the reason or the planting site")
        if original.startswith("#!") and not text.startswith(original.split("\n", 1)[0] + "\n"):
            wrong.append(f"plant() on {rel}: the #! line is no longer first")
        try:
            _parses(dst, how)
        except Exception as e:     # noqa: BLE001  (any parse failure is the finding)
            wrong.append(f"plant() on {rel}: the marked copy does not parse: {e}")
    # must be reported: (name, file, text)
    tcl = (common.ROOT / "flow" / "pex.tcl").read_text()
    patched = tcl.replace("ext2spice cthresh 0", "ext2spice cthresh infinite")
    def mark(c):
        return f"{c} {planted_bug.MARKER} (tests/gates/code_bugs.py probe): cthresh infinite\n"
    five = patched.splitlines(keepends=True)
    verilog = (common.ROOT / "cells/lsup_cm_x1/lsup_cm_x1.v").read_text().replace("buf (X, A);", "not (X, A);")
    runner = (common.ROOT / "tests/run.py").read_text()
    run_lines = runner.splitlines(keepends=True)
    bad = [("patched, no marker", "pex.tcl", patched),
           ("marker on line 2, one past the first", "pex.tcl", "".join(five[:1] + [mark("#")] + five[1:])),
           ("marker on line 3, one past the #! line's", "run.py",
            "".join(run_lines[:2] + [mark("#")] + run_lines[2:])),
           ("// marker in Tcl", "pex.tcl", mark("//") + patched),
           ("# marker in Verilog", "lsup_cm_x1.v", mark("#") + verilog),
           ("* marker in Python", "run.py", runner.replace("\n", "\n" + mark("*"), 1)),
           ("marker above the #! line", "run.py", mark("#") + runner),
           ("marker without what it plants", "pex.tcl", f"# {planted_bug.MARKER}\n" + patched),
           ("/* marker left open in Liberty", "x.lib", f"/* {planted_bug.MARKER} (probe): x\nlibrary (x) {{ }}\n")]
    for name, fname, text in bad:
        path = Path(run_dir) / "unmarked" / re.sub(r"\W+", "_", name) / fname
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        if planted_bug.marker_problem(path) is None:
            wrong.append(f"marker_problem passed a copy with {name}")
    # plant() must refuse, leaving the file as it was
    refuse = [("a patch that matches nothing", "flow/pex.tcl", "ext2spice cthresh 7", "x", "no match", 1),
              ("a patch that matches more often than asked", "flow/pex.tcl", "ext2spice", "ext2spice", "x", 1),
              ("a file without comment syntax", "cells/lsup_cm_x1/lsup_cm_x1.json", "\"cell\"", "\"cell\"", "x", 1),
              ("a reason of two lines", "flow/pex.tcl", "ext2spice cthresh 0", "ext2spice cthresh 1", "a\nb", 1),
              ("a reason ending in a backslash", "flow/pex.tcl", "ext2spice cthresh 0", "ext2spice cthresh 1",
               "a \\", 1)]
    for i, (name, rel, old, new, reason, count) in enumerate(refuse):
        dst = _copy(run_dir, rel, f"refused_{i}")
        before = dst.read_bytes()
        try:
            planted_bug.plant(dst, old, new, reason, count)
            wrong.append(f"plant() accepted {name}")
        except planted_bug.PlantError:
            if dst.read_bytes() != before:
                wrong.append(f"plant() refused {name} but changed the file")
    return wrong


def scan_probe_problems(run_dir, code):
    """What the scan misses or flags wrongly on the probe sources."""
    wrong = []
    d = Path(run_dir) / "scan_probes"
    d.mkdir(parents=True, exist_ok=True)
    for name, (want, source) in BYPASS_PROBES.items():
        path = d / f"{name}.py"
        path.write_text(source)
        found = bypasses([path], code)
        if not any(fnmatch.fnmatchcase(f.rsplit("(code file ", 1)[1].rstrip(")"), want) for f in found):
            wrong.append(f"bypass {name} not flagged on {want}: {found}")
    path = d / "clean.py"
    path.write_text(CLEAN_PROBE)
    found = bypasses([path], code)
    if found:
        wrong.append(f"plant() and writes of new or data files flagged: {found}")
    return wrong


def gate_code_bugs_marked(run_dir):
    """No test writes into a copy of a code file but through plant(); every
    committed layout damage script starts with the marker; plant(), the marker
    check and the scan are each right on their probes."""
    run_dir = Path(run_dir)
    code = code_files()
    assert any(rel == ("flow", "pex.tcl") for rel in code), "flow/pex.tcl is not among the code files"
    files = scanned_files()
    problems = [f"bypasses plant(): {b}" for b in bypasses(files, code)]
    own = f"{Path(__file__).resolve().relative_to(common.ROOT)}:"
    sites = [s for s in plant_sites(files) if not s.startswith(own)]
    if not sites:
        problems.append("no planted_bug.plant() call in tests/ outside this gate: planting sites gone or not seen")
    scripts = sorted(CASES.glob("*.tcl"))
    if not scripts:
        problems.append(f"no layout damage script in {CASES}")
    problems += [p for p in map(planted_bug.marker_problem, scripts) if p]
    problems += plant_probe_problems(run_dir)
    problems += scan_probe_problems(run_dir, code)
    print(f"{len(files)} files scanned, {len(sites)} plant() sites ({', '.join(sites)}), "
          f"{len(scripts)} layout damage scripts")
    assert not problems, f"{len(problems)} problem(s): " + " | ".join(problems)
