"""Gate: README.md's gate table describes every gate of tests/gates.

The table's heading promises, for each gate, what it checks, its limit, the
cases just past the limit that must fail and what must pass.  Rows that lost
their text (two bare numbers from a cost table in their place) went unnoticed
once; this gate reads the table and holds every gate that tests/run.py runs to
one row with all four cells written."""
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
README = ROOT / "README.md"
SECTION = "## Gates: each limit and the cases just past it"
COLUMNS = ("gate", "checks", "limit", "just past: must fail", "must pass")
# The least a cell must say: words of two letters or more (a bare figure such as
# "11.0" or "10.2 s" says nothing of what is checked)
LEAST_WORDS = {"checks": 4, "limit": 1, "just past: must fail": 2, "must pass": 1}
WORD = re.compile(r"[A-Za-z]{2,}")
GATE_NAME = re.compile(r"^(\w+)\.(gate_\w+)$")


def discovered_gates():
    """'module.gate_name' of every gate tests/run.py runs (its own discovery)."""
    spec = importlib.util.spec_from_file_location("coshift_run", ROOT / "tests" / "run.py")
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    return {f"{m}.{g}" for m, g in run.discover()}


def table_rows(text):
    """[(line number, [cells])] of every table row in the gates section (header
    and separator rows left out); cells split on unescaped '|'."""
    start = text.find("\n" + SECTION + "\n")
    assert start >= 0, f"README.md has no section '{SECTION}'"
    rows = []
    first = text.count("\n", 0, start) + 2
    for n, line in enumerate(text[start + 1:].splitlines()[1:], first + 1):
        if line.startswith("## "):
            break
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if [c.lower() for c in cells] == list(COLUMNS) or all(set(c) <= set("-: ") for c in cells):
            continue
        rows.append((n, cells))
    return rows


def row_gates(cell):
    """The gate names of a row's first cell: 'mod.gate_a, mod.gate_b' or the
    shorthand 'mod.gate_x_typ, _slow, _fast' (a suffix replaces the last word)."""
    names, last = [], None
    for part in (p.strip() for p in cell.strip("` ").split(",") if p.strip()):
        if part.startswith("_") and last:
            module, gate = GATE_NAME.match(last).groups()
            part = f"{module}.{gate.rsplit('_', 1)[0]}{part}"
        names.append(part)
        last = part
    return names


def problems(text, gates):
    """One line per gate without a described row, per row naming no such gate,
    and per row whose cells are missing or say too little."""
    bad, described = [], set()
    for n, cells in table_rows(text):
        if len(cells) != len(COLUMNS):
            bad.append(f"README.md line {n}: {len(cells)} cells, not the {len(COLUMNS)} columns "
                       f"({', '.join(COLUMNS)})")
            continue
        names = row_gates(cells[0])
        for name in names:
            if not GATE_NAME.match(name) or name not in gates:
                bad.append(f"README.md line {n}: no gate {name} in tests/gates")
        for column, cell in zip(COLUMNS[1:], cells[1:]):
            if len(WORD.findall(cell)) < LEAST_WORDS[column]:
                bad.append(f"README.md line {n} ({', '.join(names) or 'continued'}): '{column}' says "
                           f"{cell!r}, fewer than {LEAST_WORDS[column]} words")
        described.update(names)
    bad += [f"README.md: gate {g} has no row in '{SECTION}'" for g in sorted(gates - described)]
    return bad


def damaged_copies(text, gates):
    """[(what, README text, gate set)], each just past what problems() holds:
    one row's text replaced by two bare numbers (as it once was); a row deleted;
    a gate with no row; a row naming a gate one letter longer; each described
    cell of a row emptied; its 'checks' cut to one word fewer than the least."""
    n, cells = next((n, c) for n, c in table_rows(text) if len(row_gates(c[0])) == 1)
    lines = text.splitlines(keepends=True)
    line = lines[n - 1]

    def with_line(new):
        return "".join(lines[:n - 1] + [new] + lines[n:])

    def row(cs):
        return "| " + " | ".join(cs) + " |\n"
    out = [("row text replaced by two numbers", with_line(f"| {cells[0]} | 11.0 | 10.3 |\n"), gates),
           ("row deleted", with_line(""), gates),
           ("a gate without a row", text, gates | {"readme.gate_readme_new_unwritten"}),
           ("a row naming no gate", text.replace(line, line + row([cells[0] + "x"] + cells[1:]), 1), gates)]
    for i, column in enumerate(COLUMNS[1:], 1):
        out.append((f"'{column}' empty", with_line(row(cells[:i] + [""] + cells[i + 1:])), gates))
    words = WORD.findall(cells[1])
    short = " ".join(words[:LEAST_WORDS["checks"] - 1])
    out.append(("'checks' one word short", with_line(row(cells[:1] + [short] + cells[2:])), gates))
    return out, (n, cells)


def gate_readme_describes_every_gate(run_dir):
    """Every gate of tests/gates has a row in README.md's gate table with what it
    checks, its limit, the just-past cases and what must pass.  Just past: each
    damaged copy (damaged_copies) must fail; the row cut to exactly the least
    words it may hold must pass."""
    text, gates = README.read_text(), discovered_gates()
    assert gates, "tests/run.py discovers no gate"
    bad = problems(text, gates)
    assert not bad, f"{bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    copies, (n, cells) = damaged_copies(text, gates)
    for what, damaged, gate_set in copies:
        assert problems(damaged, gate_set), f"README.md with {what} (line {n}, {cells[0]}): not caught"
    # the limit itself: 'checks' with exactly the least words it may hold passes
    least = " ".join(WORD.findall(cells[1])[:LEAST_WORDS["checks"]])
    lines = text.splitlines(keepends=True)
    lines[n - 1] = "| " + " | ".join(cells[:1] + [least] + cells[2:]) + " |\n"
    left = problems("".join(lines), gates)
    assert not left, f"README.md with 'checks' of exactly {LEAST_WORDS['checks']} words: {left[0]}"
