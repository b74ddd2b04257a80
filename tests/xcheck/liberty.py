"""A Liberty reader of its own: the text becomes nested groups holding simple
attributes (`name : value ;`), complex attributes (`name (a, b) ;`) and
subgroups (`name (args) { ... }`).  Every item keeps its character span in the
text so that a scripted edit can change exactly one entry.  Also: tables by
index position, and a small evaluator for Liberty boolean functions."""
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    """The text is not Liberty this reader understands (with file and line)."""


@dataclass
class Value:
    text: str                 # without quotes
    span: tuple               # (start, end) in the source, quotes included


@dataclass
class Group:
    kind: str
    args: list                # [Value]
    span: tuple               # the whole group, header to closing brace
    line: int
    attrs: dict = field(default_factory=dict)     # name -> Value
    complex: dict = field(default_factory=dict)   # name -> [[Value, ...], ...] (may repeat)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0].text if self.args else ""

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def attr(self, key, default=None):
        v = self.attrs.get(key)
        return v.text if v is not None else default


# Tokens: quoted string, punctuation, or a bare word (anything else up to a
# delimiter).  Comments and backslash-newline continuations are whitespace.
TOKEN_RE = re.compile(r'"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"]+)', re.S)
SKIP_RE = re.compile(r'(?:\s+|/\*.*?\*/|//[^\n]*|\\[ \t]*\n)+', re.S)


def _tokens(text, where):
    pos, n = 0, len(text)
    while True:
        m = SKIP_RE.match(text, pos)
        if m:
            pos = m.end()
        if pos >= n:
            return
        m = TOKEN_RE.match(text, pos)
        if not m:
            raise LibertyError(f"{where}:{text.count(chr(10), 0, pos) + 1}: cannot read {text[pos:pos + 20]!r}")
        kind = "str" if m.group(1) is not None else "punct" if m.group(2) else "word"
        val = m.group(1) if kind == "str" else m.group(0)
        yield kind, val, (m.start(), m.end())
        pos = m.end()


class _Parser:
    def __init__(self, text, where):
        self.text, self.where = text, where
        self.toks = list(_tokens(text, where))
        self.i = 0

    def line(self, pos):
        return self.text.count("\n", 0, pos) + 1

    def fail(self, msg):
        pos = self.toks[self.i][2][0] if self.i < len(self.toks) else len(self.text)
        raise LibertyError(f"{self.where}:{self.line(pos)}: {msg}")

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None, None)

    def take(self, punct=None):
        tok = self.peek()
        if tok[0] is None:
            self.fail("unexpected end of file")
        if punct is not None and not (tok[0] == "punct" and tok[1] == punct):
            self.fail(f"expected '{punct}', found '{tok[1]}'")
        self.i += 1
        return tok

    def value(self):
        kind, val, span = self.take()
        if kind == "punct":
            self.fail(f"expected a value, found '{val}'")
        return Value(val, span)

    def statement(self, parent):
        kind, name, span = self.take()
        if kind != "word":
            self.fail(f"expected an attribute or group name, found '{name}'")
        sep = self.take()
        if sep[1] == ":":
            # simple attribute: the value may be several bare words (an unquoted expression)
            parts = []
            while self.peek()[1] != ";":
                if self.peek()[0] is None or self.peek()[1] in "{}":
                    self.fail(f"attribute '{name}' has no closing ';'")
                parts.append(self.value())
            self.take(";")
            if not parts:
                self.fail(f"attribute '{name}' has no value")
            if name in parent.attrs:
                self.fail(f"attribute '{name}' given twice in {parent.kind}({parent.name})")
            parent.attrs[name] = Value(" ".join(p.text for p in parts), (parts[0].span[0], parts[-1].span[1]))
            return
        if sep[1] != "(":
            self.fail(f"expected ':' or '(' after '{name}'")
        args = []
        while self.peek()[1] != ")":
            args.append(self.value())
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        nxt = self.peek()
        if nxt[1] == "{":
            self.take("{")
            g = Group(name, args, (span[0], None), self.line(span[0]))
            while self.peek()[1] != "}":
                self.statement(g)
            g.span = (span[0], self.take("}")[2][1])
            parent.groups.append(g)
        else:
            self.take(";")
            parent.complex.setdefault(name, []).append(args)


def parse_text(text, where="<text>"):
    """The library group of a Liberty text."""
    p = _Parser(text, where)
    top = Group("", [], (0, len(text)), 1)
    while p.peek()[0] is not None:
        p.statement(top)
    libs = top.sub("library")
    if len(libs) != 1 or top.attrs or top.complex or len(top.groups) != 1:
        raise LibertyError(f"{where}: expected exactly one library group at the top level")
    return libs[0]


def parse(path):
    path = Path(path)
    return parse_text(path.read_text(), str(path))


# ---------------------------------------------------------------- numbers and tables
def numbers(text):
    """Floats of a comma-separated list ("0.1, 0.2")."""
    try:
        return [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text[:40]!r}") from None


def complex_once(group, key):
    """The single occurrence of a complex attribute, as a list of Value, or None."""
    occ = group.complex.get(key)
    if not occ:
        return None
    if len(occ) != 1:
        raise LibertyError(f"{group.kind}({group.name}) line {group.line}: '{key}' given {len(occ)} times")
    return occ[0]


@dataclass
class Table:
    group: Group              # cell_rise, rise_power, ...
    template: Group
    index_1: list             # floats, by position
    index_2: list
    rows: list                # rows[i][j] belongs to index_1[i], index_2[j]

    def at(self, i, j):
        return self.rows[i][j]


TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


def table(lib, group):
    """A 2-D table group read by position: its own index_1/index_2, else its template's."""
    tmpl_name = group.name
    tmpls = [t for k in TEMPLATE_KINDS for t in lib.sub(k, tmpl_name)]
    if len(tmpls) != 1:
        raise LibertyError(f"{group.kind} line {group.line}: template '{tmpl_name}' defined {len(tmpls)} times")
    tmpl = tmpls[0]
    idx = []
    for key in ("index_1", "index_2"):
        v = complex_once(group, key) or complex_once(tmpl, key)
        if not v or len(v) != 1:
            raise LibertyError(f"{group.kind} line {group.line}: no single {key}")
        idx.append(numbers(v[0].text))
    vals = complex_once(group, "values")
    if not vals:
        raise LibertyError(f"{group.kind} line {group.line}: no values")
    rows = [numbers(v.text) for v in vals]
    if len(rows) != len(idx[0]) or any(len(r) != len(idx[1]) for r in rows):
        raise LibertyError(f"{group.kind} line {group.line}: values are not {len(idx[0])} x {len(idx[1])}")
    return Table(group, tmpl, idx[0], idx[1], rows)


# ---------------------------------------------------------------- boolean functions
# Liberty precedence: inversion first, then XOR, then AND, then OR, left to right.
BOOL_TOKEN_RE = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'&*|+^()]))")


def _bool_tokens(expr):
    pos, out = 0, []
    expr = expr.rstrip()
    while pos < len(expr):
        m = BOOL_TOKEN_RE.match(expr, pos)
        if not m or m.end() == pos:
            raise LibertyError(f"cannot read boolean function {expr!r} at {pos}")
        out.append(m.group(1) and ("id", m.group(1)) or m.group(2) and ("const", m.group(2))
                   or ("op", m.group(3)))
        pos = m.end()
    return out


def evaluate(expr, values):
    """Value (True/False) of a Liberty function string for {name: bool}.
    Operators: ! and postfix ' (not), ^ (xor), & * and juxtaposition (and), | + (or)."""
    toks = _bool_tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        kind, val = take() if pos < len(toks) else (None, None)
        if kind == "id":
            if val not in values:
                raise LibertyError(f"function {expr!r}: unknown name '{val}'")
            out = values[val]
        elif kind == "const":
            out = val == "1"
        elif (kind, val) == ("op", "("):
            out = or_expr()
            if take() != ("op", ")"):
                raise LibertyError(f"function {expr!r}: missing ')'")
        elif (kind, val) == ("op", "!"):
            return not primary()
        else:
            raise LibertyError(f"function {expr!r}: unexpected {val!r}")
        while peek() == ("op", "'"):
            take()
            out = not out
        return out

    def xor_expr():
        out = primary()
        while peek() == ("op", "^"):
            take()
            out = out != primary()
        return out

    def starts_operand(tok):
        return tok[0] in ("id", "const") or tok in (("op", "("), ("op", "!"))

    def and_expr():
        out = xor_expr()
        while peek() in (("op", "&"), ("op", "*")) or starts_operand(peek()):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            out = xor_expr() and out
        return out

    def or_expr():
        out = and_expr()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            out = and_expr() or out
        return out

    result = or_expr()
    if pos != len(toks):
        raise LibertyError(f"function {expr!r}: unexpected {toks[pos][1]!r}")
    return result
