"""The one way a test plants a bug in a copy of the project's code (the rule: a
bug planted in project code is a patch applied by a test to a copy, which starts
with a comment saying it is a deliberate test bug).

plant(path, old, new, reason) patches the copied file at `path` and puts the
marker first (after a `#!` line and a Python coding line, which must stay first):

    <comment> DELIBERATE TEST BUG (<who>): <what it plants><comment end>

in the file's own comment syntax (COMMENTS), <who> the planting test's file and
function.  marker_problem(path) says what is wrong with a file's marker, or
None; the committed layout damage scripts (tests/cases/*.tcl, sourced after a
cell's script) carry the same marker, written by hand.  tests/gates/code_bugs.py
holds every planting site and every such script to it."""
import inspect
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MARKER = "DELIBERATE TEST BUG"
# comment syntax (opening, closing) by suffix or file name; a file of no known
# syntax (JSON, an xschem schematic) cannot carry the marker, so no bug is planted in it
COMMENTS = {".py": ("#", ""), ".tcl": ("#", ""), ".sdc": ("#", ""), ".sh": ("#", ""), ".mk": ("#", ""),
            "Makefile": ("#", ""), ".lef": ("#", ""), ".v": ("//", ""), ".sv": ("//", ""),
            ".spice": ("*", ""), ".cdl": ("*", ""), ".cir": ("*", ""), ".sp": ("*", ""),
            ".lib": ("/*", " */"), ".md": ("<!--", " -->")}
SHEBANG = "#!"
CODING = re.compile(r"^[ \t\f]*#.*?coding[:=][ \t]*[-\w.]+")   # PEP 263: must stay on line 1 or 2


class PlantError(Exception):
    """A bug could not be planted as asked (no match, no comment syntax, a bad reason)."""


def comment_syntax(path, text=None):
    """(opening, closing) of a comment in the file at `path`: by its suffix or name;
    a file without either that starts with `#!` (a script such as .ci/run) takes '#'."""
    path = Path(path)
    syntax = COMMENTS.get(path.suffix) or COMMENTS.get(path.name)
    if syntax is None and path.suffix == "":
        first = (text if text is not None else path.read_text(errors="replace")).split("\n", 1)[0]
        syntax = COMMENTS[".sh"] if first.startswith(SHEBANG) else None
    return syntax


def _head(lines, syntax):
    """How many leading lines must stay before the marker: a `#!` line and, in a
    '#' file, a coding line after it (or first)."""
    n = 0
    if syntax[0] == "#" and n < len(lines) and lines[n].startswith(SHEBANG):
        n += 1
    if syntax[0] == "#" and n < len(lines) and CODING.match(lines[n]):
        n += 1
    return n


def marker_line(syntax, who, reason):
    opening, closing = syntax
    for part in (who, reason):
        if not part.strip() or "\n" in part or "\r" in part or (closing and closing.strip() in part) \
                or part.rstrip().endswith("\\"):
            raise PlantError(f"{part!r} cannot stand in a one-line {opening} comment")
    return f"{opening} {MARKER} ({who}): {reason}{closing}"


def marker_problem(path, text=None):
    """None when the file starts with its marker, in its own comment syntax, after
    the lines that must stay first; else what is wrong."""
    path = Path(path)
    text = path.read_text(errors="replace") if text is None else text
    syntax = comment_syntax(path, text)
    if syntax is None:
        return f"{path}: no known comment syntax for a file like {path.name}, so it cannot carry the marker"
    lines = text.splitlines()
    at = _head(lines, syntax)
    opening, closing = syntax
    good = re.compile(rf"^{re.escape(opening)} {MARKER} \((.+?)\): \S.*{re.escape(closing)}$")
    if at < len(lines) and good.match(lines[at]):
        if at + 1 < len(lines) and lines[at + 1].startswith(SHEBANG):
            return f"{path}: a {SHEBANG} line below the marker (it must stay first, the marker after it)"
        return None
    where = next((i for i, ln in enumerate(lines) if MARKER in ln), None)
    if where is None:
        return f"{path}: no '{MARKER}' comment"
    line = lines[where]
    if where != at:
        return f"{path}: the '{MARKER}' comment is on line {where + 1}, not line {at + 1} (the first it may take)"
    return f"{path}: line {where + 1} {line[:60]!r} is not a '{opening} {MARKER} (who): what{closing}' comment " \
           f"(the comment syntax of {path.name})"


def _caller():
    """'tests/... FUNCTION' of the code that called plant()."""
    frame = inspect.stack()[2]
    f = Path(frame.filename).resolve()
    return f"{f.relative_to(ROOT) if f.is_relative_to(ROOT) else f} {frame.function}"


def plant(path, old, new, reason, count=1):
    """Plant a bug in the copied file at `path`: `old` (a string, or a compiled
    re.Pattern whose template or function `new` may use) replaced by `new`,
    exactly `count` times (None: at least once), then the marker with `reason`
    (one line: what the bug is) put first.  Returns the path."""
    path = Path(path)
    text = path.read_text()
    syntax = comment_syntax(path, text)
    if syntax is None:
        raise PlantError(f"{path}: no known comment syntax, so a bug planted in it could not say so")
    if isinstance(old, re.Pattern):
        patched, n = old.subn(new, text)
    else:
        n = text.count(old) if old else 0
        patched = text.replace(old, new) if n else text
    if n == 0 or (count is not None and n != count):
        raise PlantError(f"{path}: the patch {getattr(old, 'pattern', old)!r} matched {n} times, "
                         f"not {count or 'at least once'}: no bug planted")
    lines = patched.splitlines(keepends=True)
    at = _head([ln.rstrip("\n") for ln in lines], syntax)
    lines.insert(at, marker_line(syntax, f"planted in this copy by {_caller()}", reason) + "\n")
    path.write_text("".join(lines))
    problem = marker_problem(path)
    if problem:
        raise PlantError(problem)
    return path
