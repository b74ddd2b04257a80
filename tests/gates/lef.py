"""LEF gates: the committed views/coshift.lef is what flow/lef.py makes from the
layout, and every LEF shape lies on the layout on the same net (checked through
KLayout net extraction, lef.Nets, not through the label lookup that drew the pins)."""
import re
import subprocess
import sys
from pathlib import Path

import common
import lef as lefgen

FLOW = common.ROOT / "flow"
GDS_DIR = common.BUILD / "gds"
COMMITTED = common.VIEWS / "coshift.lef"


def regenerate(run_dir):
    """Run flow/lef.py for every cell into run_dir; returns the file."""
    common.kit()
    assert common.cells(), "no cells under cells/"
    out = Path(run_dir) / "coshift.lef"
    p = subprocess.run([sys.executable, str(FLOW / "lef.py"), "--out", str(out),
                        "--gds-dir", str(GDS_DIR)] + common.cells(),
                       capture_output=True, text=True)
    assert p.returncode == 0, f"flow/lef.py failed: {(p.stderr or p.stdout).strip()}"
    return out


def differs(a, b):
    """None when files a and b are byte-for-byte equal, else a one-line reason."""
    if not Path(a).is_file():
        return f"{a} does not exist"
    ta, tb = Path(a).read_bytes(), Path(b).read_bytes()
    if ta == tb:
        return None
    la, lb = ta.decode().splitlines(), tb.decode().splitlines()
    for i, (x, y) in enumerate(zip(la, lb)):
        if x != y:
            return f"{a} differs from {b} at line {i + 1}: {x.strip()!r} vs {y.strip()!r}"
    return f"{a} ({len(la)} lines) differs in length from {b} ({len(lb)} lines)"


def parse(path):
    """{macro: {'size': (w, h), 'pins': {pin: [(layer, (x1,y1,x2,y2))]},
    'attrs': {pin: {'DIRECTION': .., 'USE': ..}}, 'obs': [...]}}"""
    macros, macro, pin, obs, layer = {}, None, None, False, None
    for raw in Path(path).read_text().splitlines():
        tok = raw.split("#")[0].replace(";", " ").split()
        if not tok:
            continue
        key = tok[0]
        if key == "MACRO":
            macro = macros.setdefault(tok[1], {"size": None, "pins": {}, "attrs": {}, "obs": []})
        elif macro is None:
            continue
        elif key == "SIZE":
            macro["size"] = (float(tok[1]), float(tok[3]))
        elif key == "PIN":
            pin, obs = macro["pins"].setdefault(tok[1], []), False
            attrs = macro["attrs"].setdefault(tok[1], {})
        elif key in ("DIRECTION", "USE") and pin is not None:
            attrs[key] = tok[1]
        elif key == "OBS":
            pin, obs = None, True
        elif key == "LAYER":
            layer = tok[1]
        elif key == "RECT":
            rect = (layer, tuple(float(v) for v in tok[1:5]))
            (macro["obs"] if obs else pin).append(rect)
        elif key == "END" and len(tok) > 1 and tok[1] in macros:
            macro, pin, obs = None, None, False
    return macros


def check(lef_path, gds_dir):
    """List of one-line problems between a LEF file and the cells' GDS:
    - SIZE is the prBoundary, on the CoreSite grid, one row high;
    - the pins are the cell's ports (Verilog model + supplies), none missing or
      extra, with the port's DIRECTION and USE;
    - every pin RECT lies on layout metal of that pin's net (KLayout net
      extraction, lef.Nets, not the label lookup that drew the pins), a signal
      pin covers all metal of its net, a supply pin spans the cell width;
    - every OBS RECT lies on layout metal, and pins and OBS together cover all
      Metal1 and Metal2 of the layout (a missing OBS or pin rectangle leaves
      metal the router does not know of)."""
    import klayout.db as db
    problems = []
    macros = parse(lef_path)
    for cell in common.cells():
        if cell not in macros:
            problems.append(f"{cell}: no MACRO in {lef_path}")
            continue
        m = macros[cell]
        layout, top = lefgen.load(Path(gds_dir) / f"{cell}.gds")
        dbu, box, nets = layout.dbu, lefgen.boundary(layout, top), lefgen.Nets(layout, top)
        metal = {m: lefgen.region(layout, top, l) for m, l in lefgen.METALS.items()}
        to_dbu = lambda v: int(round(v / dbu))  # noqa: E731
        region_of = lambda rs, layer: db.Region([db.Box(*(to_dbu(v) for v in r))  # noqa: E731
                                                 for l, r in rs if l == layer]).merged()
        width, height = to_dbu(m["size"][0]), to_dbu(m["size"][1])
        if (width, height) != (box.width(), box.height()):
            problems.append(f"{cell}: SIZE {m['size']} is not the prBoundary {box}")
        if width % to_dbu(lefgen.SITE_WIDTH_UM) or height != to_dbu(lefgen.ROW_HEIGHT_UM):
            problems.append(f"{cell}: SIZE {m['size']} not k x {lefgen.SITE_WIDTH_UM} by "
                            f"{lefgen.ROW_HEIGHT_UM}")
        expected = lefgen.lef_pins(cell)
        supplies = [p for p, (_, use) in expected.items() if use != "SIGNAL"]
        for pin, (direction, use) in expected.items():
            if not m["pins"].get(pin):
                problems.append(f"{cell}: pin {pin} missing or without shapes")
                continue
            got = m["attrs"].get(pin, {})
            for key, want in (("DIRECTION", direction), ("USE", use)):
                if got.get(key) != want:
                    problems.append(f"{cell}: pin {pin} {key} {got.get(key)}, the cell's is {want}")
        for pin in m["pins"]:
            if pin not in expected:
                problems.append(f"{cell}: pin {pin} is not a port of the cell")
        for pin, shapes in m["pins"].items():
            for layer, r in shapes:
                rect = db.Region(db.Box(*(to_dbu(v) for v in r)))
                if layer not in lefgen.METALS or not (rect - nets.shapes(pin, layer)).is_empty():
                    problems.append(f"{cell}: pin {pin} RECT {' '.join(map(str, r))} on {layer} "
                                    f"is not on the {pin} net of the layout")
            if pin in supplies and not any(
                    to_dbu(r[0]) <= 0 and to_dbu(r[2]) >= box.width() for _, r in shapes):
                problems.append(f"{cell}: supply pin {pin} has no shape across the cell width")
            if pin in expected and pin not in supplies:
                for layer in lefgen.METALS:
                    left = nets.shapes(pin, layer) - region_of(shapes, layer)
                    if not left.is_empty():
                        problems.append(f"{cell}: {layer} of net {pin} at {left.bbox()} "
                                        f"is not in pin {pin}")
        for layer, r in m["obs"]:
            rect = db.Region(db.Box(*(to_dbu(v) for v in r)))
            if layer not in metal or not (rect - metal[layer]).is_empty():
                problems.append(f"{cell}: OBS RECT {' '.join(map(str, r))} on {layer} "
                                f"is not on the layout's {layer}")
        every = [s for shapes in m["pins"].values() for s in shapes] + m["obs"]
        for layer in lefgen.METALS:
            left = metal[layer] - region_of(every, layer)
            if not left.is_empty():
                problems.append(f"{cell}: layout {layer} at {left.bbox()} is in no pin and no OBS")
    return problems


def run_cells_lef(path, out):
    """A copy of the LEF at `out` without the MACROs of library cells this run does
    not build (a test stage or $COSHIFT_CELLS): the rest stays byte for byte."""
    lines = Path(path).read_text().splitlines(keepends=True)
    drop = set(common.library_cells()) - set(common.cells())
    keep, skipping, after = [], None, False
    for ln in lines:
        words = ln.split()
        if words[:1] == ["MACRO"] and words[1] in drop:
            skipping = words[1]
        if skipping is None and not (after and not words):
            keep.append(ln)
        after = False
        if skipping is not None and words == ["END", skipping]:
            skipping, after = None, True          # and the blank line that separates it
    Path(out).write_text("".join(keep))
    return out


def gate_lef_equals_committed(run_dir):
    """views/coshift.lef (its MACROs of this run's cells) is byte-for-byte what
    flow/lef.py makes from build/gds."""
    fresh = regenerate(run_dir)
    committed = COMMITTED if not COMMITTED.is_file() else run_cells_lef(COMMITTED, Path(run_dir) / "committed.lef")
    reason = differs(committed, fresh)
    assert reason is None, reason


def gate_lef_matches_gds(run_dir):
    """Every LEF pin/OBS rectangle lies on layout metal of the same net; SIZE is
    the prBoundary, on the CoreSite grid and one row high."""
    fresh = regenerate(run_dir)
    problems = check(fresh, GDS_DIR)
    assert not problems, f"{len(problems)} LEF/GDS problem(s): {problems[0]}"


STEP_UM = 0.005  # one layout grid step: every edit below is just past its limit


def _block(text, pin):
    """(start, end) of PIN pin ... END pin, or of OBS ... END when pin is None."""
    pat = r"  OBS\n.*?\n  END\n" if pin is None else rf"  PIN {pin}\n.*?  END {pin}\n"
    m = re.search(pat, text, re.S)
    assert m, f"no {'OBS' if pin is None else 'PIN ' + pin} in the fresh LEF"
    return m.start(), m.end()


def _edit_rect(text, pin, pick, change):
    """Apply change(x1, y1, x2, y2) -> str to the RECT of `pin` (None: OBS) that
    pick(list of rects) chooses."""
    a, b = _block(text, pin)
    found = list(re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;\n", text[a:b]))
    assert found, f"no RECT in {pin or 'OBS'}"
    m = pick(found)
    new = change(*map(float, m.groups()))
    return text[:a + m.start()] + new + text[a + m.end():]


def _rect(x1, y1, x2, y2):
    return f"RECT {x1:g} {y1:g} {x2:g} {y2:g} ;\n"


def damaged_lefs(text, cell):
    """{name: (LEF text, problem text the check must report)}: each kind of fault
    the LEF/GDS check looks for, just past its limit (one 5 nm grid step, one
    rectangle, one pin, one word), on each side (missing and extra, too small
    and too large)."""
    signals = [p for p, (_, use) in lefgen.lef_pins(cell).items() if use == "SIGNAL"]
    sig = signals[0]
    first = lambda rs: rs[0]  # noqa: E731
    partial = lambda rs: next(m for m in rs if float(m.group(1)) > 0)  # a supply rect short of the width  # noqa: E731
    d = STEP_UM
    a, b = _block(text, None)
    pa, pb = _block(text, sig)
    wrong_dir = {"INPUT": "OUTPUT", "OUTPUT": "INPUT"}
    return {
        "pin_rect_moved_5nm": (_edit_rect(text, sig, first, lambda x1, y1, x2, y2: _rect(x1 + d, y1, x2 + d, y2)),
                               f"pin {sig} RECT"),
        "pin_rect_grown_5nm": (_edit_rect(text, sig, first, lambda x1, y1, x2, y2: _rect(x1, y1, x2, y2 + d)),
                               f"pin {sig} RECT"),
        "pin_rect_shrunk_5nm": (_edit_rect(text, sig, first, lambda x1, y1, x2, y2: _rect(x1, y1, x2, y2 - d)),
                                f"is not in pin {sig}"),
        "pin_rect_missing": (_edit_rect(text, sig, first, lambda *r: ""), f"is not in pin {sig}"),
        "supply_rect_missing": (_edit_rect(text, "VDD", partial, lambda *r: ""), "in no pin and no OBS"),
        "supply_rect_shrunk_5nm": (_edit_rect(text, "VDD", partial,
                                              lambda x1, y1, x2, y2: _rect(x1 + d, y1, x2, y2)),
                                   "in no pin and no OBS"),
        "obs_missing": (text[:a] + text[b:], "in no pin and no OBS"),
        "obs_rect_moved_5nm": (_edit_rect(text, None, first, lambda x1, y1, x2, y2: _rect(x1 - d, y1, x2 - d, y2)),
                               "OBS RECT"),
        "pin_missing": (text[:pa] + text[pb:], f"pin {sig} missing"),
        "pin_extra": (text[:pb] + text[pa:pb].replace(sig, sig + "_extra") + text[pb:],
                      f"pin {sig}_extra is not a port"),
        "direction_wrong": (text[:pa] + re.sub(r"DIRECTION (\w+)", lambda m: f"DIRECTION {wrong_dir[m.group(1)]}",
                                                text[pa:pb], count=1) + text[pb:],
                            f"pin {sig} DIRECTION"),
        "use_signal_on_supply": (re.sub(r"(  PIN VDDH\n    DIRECTION \w+ ;\n    USE )POWER", r"\1SIGNAL", text),
                                 "pin VDDH USE SIGNAL"),
        "use_power_on_ground": (re.sub(r"(  PIN VSS\n    DIRECTION \w+ ;\n    USE )GROUND", r"\1POWER", text),
                                "pin VSS USE POWER"),
        "size_5nm_wider": (re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) + d:g} BY", text, count=1),
                           "is not the prBoundary"),
        "size_5nm_narrower": (re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) - d:g} BY", text, count=1),
                              "is not the prBoundary"),
    }


def gate_lef_damaged_copies_caught(run_dir):
    """Each damaged copy of damaged_lefs() is reported by the LEF/GDS check itself
    (with the problem its fault must cause) and by the byte comparison; the fresh
    LEF has no problem."""
    fresh = regenerate(run_dir)
    assert check(fresh, GDS_DIR) == [], "fresh LEF has LEF/GDS problems"
    cell = common.cells()[0]
    missed = []
    for name, (text, expect) in damaged_lefs(fresh.read_text(), cell).items():
        damaged = Path(run_dir) / f"{name}.lef"
        damaged.write_text(text)
        assert text != fresh.read_text(), f"damaged copy {name} is unchanged"
        assert differs(damaged, fresh) is not None, f"equality check missed {name}"
        problems = check(damaged, GDS_DIR)
        if not any(expect in p for p in problems):
            missed.append(f"{name} (want '{expect}', got {problems[:2]})")
    assert not missed, f"LEF/GDS check missed {len(missed)} damaged copies: " + "; ".join(missed)
