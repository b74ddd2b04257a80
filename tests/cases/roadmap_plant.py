"""Planted evidence for the unmet-list gate (tests/gates/unmet.py): scripted edits
of a COPY of the tree that make an evidence line of tests/roadmap_evidence.tsv hold,
one function per rule of flow/roadmap.py RULES, so that an unbuilt ID can be shown
to turn built (and its committed unmet row then to fail the gate).

A planted cell is an existing cell of the copy renamed in every place a cell
appears: its definition (changed as the rule needs: kind, pins), its LEF macro
(optionally another width), its cell group in every corner's Liberty, its Verilog
module and its report.  Nothing planted is a real deliverable; it only has the shape
the evidence rules read."""
import json
import re
from pathlib import Path

import lef
import roadmap
import spice
import verilog


class NotPlantable(Exception):
    """The rule's evidence cannot be made in today's tree (the reason says why)."""


def _edit(path, change):
    path = Path(path)
    path.write_text(change(path.read_text()))


def _append(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as f:
        f.write(text)


def _group(text, start):
    """End index (after the closing brace) of the { } group opened after `start`."""
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return i


def _source_cell(rm):
    """The first cell with an input and a report: what planted cells are made of."""
    return next(n for n, c in sorted(rm.good_cells().items()) if c.inputs and rm.path(f"reports/{n}.md").is_file())


def copy_cell(root, name, src, change=None, sites=None):
    """Cell `name` made of cell `src` in every place a cell appears; change(definition
    dict) edits its definition, sites sets its LEF width in sites."""
    root = Path(root)
    d = json.loads((root / "cells" / src / f"{src}.json").read_text())
    d["cell"] = name
    if change:
        change(d)
    (root / "cells" / name).mkdir(parents=True, exist_ok=True)
    (root / "cells" / name / f"{name}.json").write_text(json.dumps(d, indent=2))
    s = re.escape(src)

    def lef_text(text):
        m = re.search(rf"^MACRO {s}\n.*?^END {s}\n", text, re.S | re.M)
        block = re.sub(rf"\b{s}\b", name, m.group(0))
        if sites is not None:
            block = re.sub(r"^(\s*SIZE\s+)\S+", rf"\g<1>{sites * lef.SITE_WIDTH_UM:.2f}", block, flags=re.M)
        end = text.index("END LIBRARY")
        return text[:end] + block + "\n" + text[end:]
    _edit(root / "views" / "coshift.lef", lef_text)
    for corner in spice.CORNERS:
        def lib_text(text):
            start = re.search(rf"\bcell\s*\(\s*\"?{s}\"?\s*\)", text).start()
            block = re.sub(rf"\b{s}\b", name, text[start:_group(text, start)])
            end = text.rindex("}")
            return text[:end] + "  " + block + "\n" + text[end:]
        _edit(root / "views" / f"coshift_{corner}.lib", lib_text)
    module = next(m.group(0) for m in verilog.MODULE_RE.finditer((root / "views" / "coshift.v").read_text())
                  if m.group(1) == src)
    _append(root / "views" / "coshift.v", "\n" + re.sub(rf"\b{s}\b", name, module) + "\n")
    report = root / "reports" / f"{src}.md"
    (root / "reports" / f"{name}.md").write_text(re.sub(rf"\b{s}\b", name, report.read_text()))


def _keep_pins(d, keep):
    """The definition with only the pins keep(pin) accepts (kit_cell map too)."""
    d["pins"] = [p for p in d["pins"] if keep(p)]
    names = {p["name"] for p in d["pins"]}
    d["kit_cell"]["pins"] = {k: v for k, v in d["kit_cell"]["pins"].items() if k in names}


def _no_signals(kind):
    def change(d):
        d["kind"] = kind
        _keep_pins(d, lambda p: p["direction"] in ("power", "ground"))
    return change


def _supplies(d):
    return {p["supply"]: p["name"] for p in d["pins"] if p["direction"] == "power"}


# ------------------------------------------------ one planting per rule
# plant_RULE(root, rm, row, args): rm is flow/roadmap.Roadmap of the copy before the planting.

def plant_cell(root, rm, row, args):
    copy_cell(root, roadmap.cell_name(row, args), _source_cell(rm))


def plant_files(root, rm, row, args):
    for a in args:
        _append(Path(root) / a, "planted\n")


def _defs(path, names):
    _append(path, "".join(f"\n\ndef {n}(run_dir):\n    raise AssertionError('planted')\n" for n in names))


def plant_gates(root, rm, row, args):
    _defs(Path(root) / "tests" / "gates" / "planted.py", args)


def plant_defs(root, rm, row, args):
    _defs(Path(root) / args[0], args[1:])


def plant_uses(root, rm, row, args):
    _append(Path(root) / args[0], "".join(f"\n_planted = {n}\n" for n in args[1:]))


def plant_strings(root, rm, row, args):
    _append(Path(root) / args[0], "".join(f"\n_planted = {a!r}\n" for a in args[1:]))


def plant_built(root, rm, row, args):
    plant(root, rm, args[0], 0)


def plant_kind(root, rm, row, args):
    kind = args[0]
    copy_cell(root, f"planted_{kind}", _source_cell(rm),
               _no_signals(kind) if kind in ("fill", "tap") else (lambda d: d.update(kind=kind)))


def plant_tie(root, rm, row, args):
    supply, funcs = args[0], args[1:]
    for i, f in enumerate(funcs):
        def change(d, f=f):
            d["kind"] = "tie"
            pin = _supplies(d)[supply]
            _keep_pins(d, lambda p: p["direction"] != "input")
            for p in d["pins"]:
                if p["direction"] == "output":
                    p.update(function=f, related_power=pin)
        copy_cell(root, f"planted_tie{i}", _source_cell(rm), change)


def plant_fill(root, rm, row, args):
    for s in args:
        copy_cell(root, f"planted_fill{s}", _source_cell(rm), _no_signals("fill"), sites=int(s))


def plant_report_rows(root, rm, row, args):
    corners, labels = args[0].split(","), args[1:]
    for cell in [n for n, c in rm.good_cells().items() if c.inputs]:
        def add(text, cell=cell):
            lines = text.splitlines(keepends=True)
            head = next(i for i, ln in enumerate(lines) if ln.startswith("| ")
                        and all(f" {cell} {k} " in ln or f" {k} " in ln for k in corners))
            width = lines[head].count("|") - 2
            rows = [f"| {lab} (planted) |" + " 1 fJ |" * width + "\n" for lab in labels]
            return "".join(lines[:head + 2] + rows + lines[head + 2:])
        _edit(Path(root) / "reports" / f"{cell}.md", add)


def plant_block_instantiates(root, rm, row, args):
    missing = [n for n in rm.cells() if not roadmap.block.verilog_instances(rm.text(args[0]), n)]
    _edit(Path(root) / args[0], lambda t: t.replace(
        "endmodule", "".join(f"  {n} planted{i} ();\n" for i, n in enumerate(missing)) + "endmodule", 1))


def example(pattern, cell):
    """A line the simple pattern of an each_cell rule matches for `cell`
    (flags, anchors, \\b, \\s and escapes only); NotPlantable otherwise."""
    text = pattern.replace("{cell}", cell)
    text = re.sub(r"^\(\?\w+\)", "", text).lstrip("^")
    text = re.sub(r"\\s[+*]", " ", text).replace("\\b", "")
    text = re.sub(r"\\(.)", r"\1", text)
    if not re.search(pattern.format(cell=re.escape(cell)), text, re.M):
        raise NotPlantable(f"each_cell pattern {pattern!r} is not a simple one")
    return text


def plant_each_cell(root, rm, row, args):
    lines = dict.fromkeys(example(args[1], n) + "\n" for n in rm.cells())   # once when the pattern names no cell
    _append(Path(root) / args[0], "".join(lines))


def plant_lib_pin_attr(root, rm, row, args):
    direction, attr = args
    for corner in spice.CORNERS:
        _edit(Path(root) / "views" / f"coshift_{corner}.lib", lambda t: re.sub(
            rf"^(\s*)direction\s*:\s*{direction}\s*;", rf'\g<0>\n\g<1>{attr} : "planted";', t, flags=re.M))


def plant_drives(root, rm, row, args):
    for base, others in roadmap.drive_sets(rm, args[0].split(","), args[1], args[2:]).items():
        for o in others:
            copy_cell(root, o, base)


def plant_min_cells(root, rm, row, args):
    src = _source_cell(rm)
    for i in range(int(args[0]) - len(rm.good_cells())):
        copy_cell(root, f"planted_cell{i}", src)


def plant_kind_inputs(root, rm, row, args):
    raise NotPlantable("flow/celldef.py gives a level shifter one input, so no enable-gated shifter "
                       "can be defined until celldef allows it")


PLANTS = {rule: globals()["plant_" + rule] for rule in roadmap.RULES}
UNPLANTABLE = {"kind_inputs"}     # rules whose plant raises NotPlantable by design (see there)


def plant(root, rm, ident, alternative):
    """Make every line of ID's evidence set number `alternative` hold in the copy at root."""
    for rule, args in rm.evidence[ident][alternative]:
        now = roadmap.Roadmap(root)
        if roadmap.RULES[rule][0](now, rm.by_id[ident], args) is not None:   # lines that hold stay as they are
            PLANTS[rule](root, now, rm.by_id[ident], args)
