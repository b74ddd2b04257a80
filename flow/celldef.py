"""A cell's definition, cells/CELL/CELL.json: the one source of its ports.

    cell        the folder's name
    title       one line: what the cell is
    kind        LH / HL (level shifter up / down), iso, tie, fill, tap
    pins        in subcircuit order; each {name, direction} with direction
                input / output / power / ground;
                signal pins (input, output): related_power, related_ground
                (a power / ground pin of the cell); outputs: function
                (Liberty syntax over the cell's inputs, e.g. "A", "!A", "A&B");
                power pins: supply, the library supply they carry (vddl, vddh;
                spice.CORNERS gives each one's voltage per corner)
    kit_cell    {library, name, pins: {our pin: kit pin}}: the kit cell the
                reports compare with (every pin mapped)
    document    the reference document's netlist label (000_*.txt), or null

Everything in flow/ that needs a pin, a direction, a supply or a function reads
it from here; a bad definition is a one-line FlowError naming the file."""
import itertools
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

KINDS = ("LH", "HL", "iso", "tie", "fill", "tap")
SUPPLIES = ("vddl", "vddh")
DIRECTIONS = ("input", "output", "power", "ground")
KEYS = {"cell", "title", "kind", "pins", "kit_cell", "document"}
PIN_KEYS = {"input": {"name", "direction", "related_power", "related_ground"},
            "output": {"name", "direction", "related_power", "related_ground", "function"},
            "power": {"name", "direction", "supply"},
            "ground": {"name", "direction"}}
NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
# Liberty function syntax: identifiers, ! ' & * | + ^ ( ) 0 1 and spaces
FUNCTION_TOKEN_RE = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(!|'|&|\*|\||\+|\^|\(|\)))")


class Pin:
    def __init__(self, d):
        self.name = d["name"]
        self.direction = d["direction"]
        self.related_power = d.get("related_power")
        self.related_ground = d.get("related_ground")
        self.function = d.get("function")
        self.supply = d.get("supply")

    @property
    def is_signal(self):
        return self.direction in ("input", "output")

    def __repr__(self):
        return f"Pin({self.name} {self.direction})"


def function_inputs(expr):
    """Identifiers of a Liberty function, in order of appearance."""
    names, pos = [], 0
    while pos < len(expr.rstrip()):
        m = FUNCTION_TOKEN_RE.match(expr, pos)
        if not m or m.end() == pos:
            raise ValueError(f"bad character at '{expr[pos:]}'")
        if m.group(1) and m.group(1) not in names:
            names.append(m.group(1))
        pos = m.end()
    return names


def evaluate(expr, values):
    """Value (0/1) of a Liberty function for {input: 0/1}."""
    py, pos, expr = [], 0, expr.rstrip()
    while pos < len(expr):
        m = FUNCTION_TOKEN_RE.match(expr, pos)
        name, const, op = m.groups()
        if name:
            py.append(str(int(values[name])))
        elif const:
            py.append(const)
        elif op == "'":   # postfix NOT: wrap the preceding operand
            py.append("^1")
        else:
            py.append({"!": " 1^", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^",
                       "(": "(", ")": ")"}[op])
        pos = m.end()
    return int(eval("".join(py), {"__builtins__": {}})) & 1  # tokens checked above


class CellDef:
    def __init__(self, path, d):
        self.path = Path(path)
        self.name = d["cell"]
        self.title = d["title"]
        self.kind = d["kind"]
        self.pins = [Pin(p) for p in d["pins"]]
        self.kit_cell = d["kit_cell"]
        self.document = d["document"]

    def pin(self, name):
        return next(p for p in self.pins if p.name == name)

    def names(self, *directions):
        return [p.name for p in self.pins if not directions or p.direction in directions]

    @property
    def inputs(self):
        return [p for p in self.pins if p.direction == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins if p.direction == "output"]

    @property
    def powers(self):
        return [p for p in self.pins if p.direction == "power"]

    @property
    def ground(self):
        return next(p for p in self.pins if p.direction == "ground")

    def supply_pin(self, supply):
        """The power pin carrying library supply `supply` (vddl, vddh), or None."""
        return next((p for p in self.powers if p.supply == supply), None)

    def supply_of(self, pin_name):
        """Library supply of a signal pin's related power pin."""
        return self.pin(self.pin(pin_name).related_power).supply

    def input_states(self):
        """Every input combination as {input: 0/1}, inputs in pin order."""
        ins = [p.name for p in self.inputs]
        return [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]

    def output_value(self, out, state):
        return evaluate(self.pin(out).function, state)

    def arcs(self):
        """Timing arcs: (input, output, sense, side) per output and each input
        its function depends on; `side` holds the other inputs at the first
        combination under which this input switches the output."""
        found = []
        for o in self.outputs:
            for i in function_inputs(o.function):
                others = [p.name for p in self.inputs if p.name != i]
                for v in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, v))
                    lo = self.output_value(o.name, dict(side, **{i: 0}))
                    hi = self.output_value(o.name, dict(side, **{i: 1}))
                    if lo != hi:
                        found.append((i, o.name, "positive_unate" if hi else "negative_unate", side))
                        break
        return found


def order_difference(want, got, key=str):
    """What differs between a view's port list `got` and the definition's `want`
    (names compared through `key`, e.g. str.upper for a case-blind netlist): ""
    when they are the same in the same order, else "missing P", "extra Q",
    "P listed twice", "ports P and Q swapped" or "Q in P's place, ..."."""
    want_k, got_k = [key(p) for p in want], [key(g) for g in got]
    if got_k == want_k:
        return ""
    missing = [p for p in want if key(p) not in got_k]
    extra = [g for g in got if key(g) not in want_k]
    twice = [g for k, g in enumerate(got) if got_k[k] in got_k[:k]]
    if missing or extra or twice:
        return "; ".join(s for s in (missing and "missing " + " ".join(missing),
                                     extra and "extra " + " ".join(extra),
                                     twice and " ".join(twice) + " listed twice") if s)
    moved = [k for k in range(len(want)) if got_k[k] != want_k[k]]
    if len(moved) == 2 and got_k[moved[0]] == want_k[moved[1]] and got_k[moved[1]] == want_k[moved[0]]:
        return f"ports {want[moved[0]]} and {want[moved[1]]} swapped"
    return ", ".join(f"{got[k]} in {want[k]}'s place" for k in moved)


def _fail(path, why):
    raise common.FlowError(f"bad cell definition {path}: {why}")


def _validate(path, d):
    if not isinstance(d, dict):
        _fail(path, "not a JSON object")
    for k in sorted(KEYS - set(d)):
        _fail(path, f"missing key '{k}'")
    for k in sorted(set(d) - KEYS):
        _fail(path, f"unknown key '{k}'")
    if d["cell"] != path.stem:
        _fail(path, f"cell '{d['cell']}' is not the folder's name '{path.stem}'")
    if d["kind"] not in KINDS:
        _fail(path, f"unknown kind '{d['kind']}' (kinds: {' '.join(KINDS)})")
    pins = d["pins"]
    if not isinstance(pins, list) or not pins:
        _fail(path, "no pins")
    names = []
    for p in pins:
        if not isinstance(p, dict) or "name" not in p or "direction" not in p:
            _fail(path, f"pin entry {p!r} needs name and direction")
        n, dr = p["name"], p["direction"]
        if not isinstance(n, str) or not NAME_RE.match(n):
            _fail(path, f"bad pin name {n!r}")
        if n in names:
            _fail(path, f"pin '{n}' listed twice")
        names.append(n)
        if dr not in DIRECTIONS:
            _fail(path, f"pin '{n}': unknown direction '{dr}' (directions: {' '.join(DIRECTIONS)})")
        for k in sorted(PIN_KEYS[dr] - set(p)):
            _fail(path, f"{dr} pin '{n}' has no {k}")
        for k in sorted(set(p) - PIN_KEYS[dr]):
            _fail(path, f"{dr} pin '{n}': unknown key '{k}'")
        if dr == "power" and p["supply"] not in SUPPLIES:
            _fail(path, f"power pin '{n}': unknown supply '{p['supply']}' (supplies: {' '.join(SUPPLIES)})")
    by = {p["name"]: p for p in pins}
    grounds = [p["name"] for p in pins if p["direction"] == "ground"]
    if len(grounds) != 1:
        _fail(path, f"{len(grounds)} ground pins (one expected)")
    supplies = [p["supply"] for p in pins if p["direction"] == "power"]
    if len(set(supplies)) != len(supplies):
        _fail(path, "two power pins carry the same supply")
    inputs = [p["name"] for p in pins if p["direction"] == "input"]
    for p in pins:
        if p["direction"] not in ("input", "output"):
            continue
        for key, want in (("related_power", "power"), ("related_ground", "ground")):
            r = p[key]
            if r not in by:
                _fail(path, f"pin '{p['name']}': {key} '{r}' is not a pin of the cell")
            if by[r]["direction"] != want:
                _fail(path, f"pin '{p['name']}': {key} '{r}' is not a {want} pin")
        if p["direction"] == "output":
            try:
                used = function_inputs(p["function"])
            except (ValueError, TypeError) as e:
                _fail(path, f"pin '{p['name']}': bad function {p['function']!r} ({e})")
            for u in used:
                if u not in inputs:
                    _fail(path, f"pin '{p['name']}': function names '{u}', not an input of the cell")
    if d["kind"] in ("LH", "HL"):
        outs = [p for p in pins if p["direction"] == "output"]
        if len(inputs) != 1 or len(outs) != 1:
            _fail(path, f"a level shifter has one input and one output ({len(inputs)} and {len(outs)})")
        want = ("vddl", "vddh") if d["kind"] == "LH" else ("vddh", "vddl")
        have = (by[by[inputs[0]]["related_power"]]["supply"], by[outs[0]["related_power"]]["supply"])
        if have != want:
            _fail(path, f"kind {d['kind']} needs the input on {want[0]} and the output on {want[1]}, "
                        f"not {have[0]} and {have[1]}")
    if d["kind"] in ("fill", "tap") and (inputs or any(p["direction"] == "output" for p in pins)):
        _fail(path, f"a {d['kind']} cell has no signal pins")
    kc = d["kit_cell"]
    if not isinstance(kc, dict) or set(kc) != {"library", "name", "pins"}:
        _fail(path, "kit_cell needs exactly library, name and pins")
    if set(kc["pins"]) != set(names):
        miss = sorted(set(names) - set(kc["pins"])) or sorted(set(kc["pins"]) - set(names))
        _fail(path, f"kit_cell pins do not map the cell's pins one to one ({' '.join(miss)})")
    if d["document"] is not None and not isinstance(d["document"], str):
        _fail(path, "document is a netlist label like \"LC.FIG5\" or null")


_CACHE = {}


def load(cell):
    """The definition of `cell` (checked), or FlowError."""
    common.check_cell(cell)
    if cell not in _CACHE:
        _CACHE[cell] = load_file(common.CELLS_DIR / cell / f"{cell}.json")
    return _CACHE[cell]


def load_file(path):
    """A definition from a path (also damaged copies in the gates), checked."""
    path = Path(path)
    if not path.is_file():
        raise common.FlowError(f"no cell definition {path}")
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        _fail(path, f"not JSON ({e.msg}, line {e.lineno})")
    _validate(path, d)
    return CellDef(path, d)


def _main():
    """`celldef.py [CELL...]` or `celldef.py --file PATH`: check and summarise."""
    args = sys.argv[1:]
    defs = [load_file(args[1])] if args[:1] == ["--file"] and len(args) == 2 else \
        [load(c) for c in args or common.cells()]
    for d in defs:
        print(f"{d.name}: {d.kind} pins {' '.join(d.names())} arcs "
              + " ".join(f"{i}->{o} {sense}" for i, o, sense, _ in d.arcs()))


if __name__ == "__main__":
    common.main_guard(_main)
