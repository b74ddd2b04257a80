"""Gates: the kit's KLayout LVS (flow/lvs.py: run_lvs.py --run_mode=deep, verdict
read from the lvsdb's pairs and error entries and from the run log) matches
lsup_cm_x1's layout with its xschem netlist, and reports a mismatch, for the
right reason, on every copy just past a limit.  The layout is drawn afresh from
its Tcl source and the CDL netlisted afresh from the schematic in the gate's
own folder; each case runs in its own sub-folder.

The kit deck compares MOS W and L with KLayout's default tolerance (relative
1e-6), so each limit is the drawn value itself:
- device sizes: MN2's W +1 % and -1 % and its L one kit grid step longer, and
  MN1 drawn as an sg13_lv_nmos (no ThickGateOx) where an sg13_hv_nmos belongs
  (layout edits: tests/cases/lsup_cm_x1_lvs_mn2_resize.tcl, _mn1_redraw.tcl);
- connectivity: an extra device (MN1's line taken out of the CDL), a missing
  device (MN1 erased from the layout), a short between A and AN, an open (the
  only contact of NET to its gates removed), the supplies' labels swapped;
- port order (every cell of the run): its CDL with two signal ports, and with
  two supply ports, exchanged in the .subckt line; a port missing from it and
  one extra; and the netlists of ../shared/cases/c-lvs-port-swap.
Every view that lists a cell's ports as built or committed (build/sch's SPICE and
CDL, the extracted netlist, LEF, Verilog and its model, each corner's Liberty) is held to
the definition's order by readers of this file's own (gate_lvs_views_port_order),
and flow/verilog.py must refuse a model out of order
(gate_lvs_verilog_model_port_order); no LVS run in either.
Each reason is checked: the device or net named with its sizes, not a crash."""
import json
import re
import shutil
import sys
from pathlib import Path

# flow/ is on sys.path (tests/run.py)
import celldef
import layout as flow_layout
import lvs as flow_lvs
import netlist as flow_netlist
from spice import CORNERS            # the corner names only

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests"))
from cases import port_damage             # noqa: E402
from xcheck import liberty as xliberty    # noqa: E402
common = flow_lvs.common
CELL = "lsup_cm_x1"
# Every caught mismatch must also carry the deck's own verdict from the run log.
LOG_MISMATCH = r"^log \S+: " + re.escape(flow_lvs.LOG_MISMATCH) + "$"


def _clean(run_dir, cell=CELL):
    """The clean cell, drawn and compared in run_dir/clean: (cdl, gds, lvs run dir)."""
    common.kit()
    cdl = flow_netlist.cdl_in(cell, Path(run_dir) / "sch")
    d = Path(run_dir) / "clean"
    gds = flow_layout.build(cell, out=d)
    ok, why = flow_lvs.run(cell, gds, cdl, d / "lvs")
    assert ok, f"clean {cell}: LVS mismatch: {'; '.join(why[:4])}"
    return cdl, gds, d / "lvs"


def _size(cdl_text, device):
    """(model, W um, L um) of one device of the CDL."""
    m = re.search(rf"^M{device}\s+(?:\S+\s+){{4}}(\S+)\s+w=([\d.]+)u\s+l=([\d.]+)u", cdl_text, re.M)
    assert m, f"no device {device} with w= and l= in the CDL"
    return m.group(1), float(m.group(2)), float(m.group(3))


ANY = r"\S+"  # any layout device name ($1, $2 ...)


def _dev(name_re, model, w, l):
    """Regex of a device as flow/lvs.py names it in a reason; name_re a regex."""
    return name_re + re.escape(f" {model} W={w:.6g} L={l:.6g}")


def kit_rule_nm(name):
    """One value of the kit's DRC rule table (its deck's JSON: grid, V1_c1, ...), in nm."""
    path = common.kit() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    return round(json.loads(path.read_text())["drc_rules"][name] * 1000)


def build_copy(cell, tcl, params, out):
    """A damaged layout: `cell` drawn with tests/cases/`tcl` sourced after its
    script, each parameter set as Tcl EDIT(key) by the wrapper out/edit.tcl.
    Returns out/CELL.gds.  The one way every damaged layout copy is built."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    edit = out / "edit.tcl"
    edit.write_text("".join(f"set EDIT({k}) {v}\n" for k, v in params.items()) + f"source {{{CASES / tcl}}}\n")
    return flow_layout.build(cell, edit=edit, out=out)


def damaged_layouts(cdl_text):
    """Every damaged layout of the LVS gates, as (name, cell, case Tcl, params)
    for build_copy; cdl_text is the cell's CDL (the device sizes set the edits).
    Each is kit-DRC clean: it carries its LVS damage only."""
    return [(c["name"], CELL, c["tcl"], c.get("params", {}))
            for c in _device_cases(cdl_text) + _connectivity_cases(cdl_text) if c.get("tcl")]


def _case(run_dir, clean_cdl, clean_gds, name, expect, tcl=None, params=None, cdl_text=None,
          cell=CELL, deck_sees=True):
    """Run one case in run_dir/name: the layout with `tcl` sourced after the
    cell script (parameters as Tcl EDIT(key)), or the clean layout against
    `cdl_text`.  Returns '' when LVS fails with every `expect` regex among its
    reasons (and the run log's verdict, where the kit deck can see the damage:
    `deck_sees`), else what went wrong."""
    d = Path(run_dir) / name
    d.mkdir(parents=True)
    gds, cdl = clean_gds, clean_cdl
    if tcl:
        gds = build_copy(cell, tcl, params or {}, d)
    if cdl_text is not None:
        cdl = d / f"{cell}.cdl"
        cdl.write_text(cdl_text)
    try:
        ok, why = flow_lvs.run(cell, gds, cdl, d / "lvs")
    except common.FlowError as e:
        return f"{name}: LVS did not run: {e}"
    if ok:
        return f"{name}: LVS reports a match"
    for want in list(expect) + [LOG_MISMATCH] * deck_sees:
        if not any(re.search(want, w) for w in why):
            return f"{name}: caught, but without a reason matching {want!r}: {'; '.join(why[:5])}"
    return ""


def _all_caught(run_dir, cases):
    clean_cdl, clean_gds, _ = _clean(run_dir)
    text = clean_cdl.read_text()
    bad = [r for r in (_case(run_dir, clean_cdl, clean_gds, **c) for c in cases(text)) if r]
    assert not bad, " | ".join(bad)


def _device_cases(cdl_text):
    grid = kit_rule_nm("grid")
    model2, w2, l2 = _size(cdl_text, "MN2")
    # 1 % of MN2's W must be a whole number of grid steps to be drawn exactly
    dw = round(w2 * 1000) // 100
    assert dw * 100 == round(w2 * 1000) and dw % grid == 0, \
        f"1 % of MN2's W ({w2} um) is not on the {grid} nm grid"
    cases = []
    for name, dw_nm, dl_nm in (("w_plus_1pct", dw, 0), ("w_minus_1pct", -dw, 0), ("l_plus_grid", 0, grid)):
        drawn = _dev(ANY, model2, w2 + dw_nm / 1000, l2 + dl_nm / 1000)
        cases.append(dict(name=name, tcl=f"{CELL}_lvs_mn2_resize.tcl", params={"dw": dw_nm, "dl": dl_nm},
                          expect=[rf"^device {drawn} \(layout\) / {_dev('MN2', model2, w2, l2)} \(schematic\): "]))
    model1, w1, l1 = _size(cdl_text, "MN1")
    assert model1 == "sg13_hv_nmos", f"MN1 is {model1}, the lv-for-hv case needs an sg13_hv_nmos"
    cases.append(dict(name="lv_for_hv", tcl=f"{CELL}_lvs_mn1_redraw.tcl", params={"mn1": "lv"},
                      expect=[rf"^device {_dev(ANY, 'sg13_lv_nmos', w1, l1)} \(layout\) / "
                              rf"{_dev('MN1', model1, w1, l1)} \(schematic\): "]))
    return cases


def _connectivity_cases(cdl_text):
    model1, w1, l1 = _size(cdl_text, "MN1")
    without_mn1, n = re.subn(r"^MMN1\s.*\n", "", cdl_text, flags=re.M)
    assert n == 1, f"MN1's line found {n} times in the CDL"
    return [
        # the layout holds a device the schematic lacks
        dict(name="extra_device", cdl_text=without_mn1,
             expect=[rf"^device {_dev(ANY, model1, w1, l1)} \(layout\) / - \(schematic\): "]),
        # the schematic holds a device the layout lacks
        dict(name="missing_device", tcl=f"{CELL}_lvs_mn1_redraw.tcl", params={"mn1": "none"},
             expect=[rf"^device - \(layout\) / {_dev('MN1', model1, w1, l1)} \(schematic\): "]),
        # A and AN one layout net
        dict(name="short_a_an", tcl=f"{CELL}_lvs_short.tcl",
             expect=[r"^net (A,AN|AN,A) \(layout\) / "]),
        # NET split: its gate side is an unnamed layout net
        dict(name="contact_removed", tcl=f"{CELL}_lvs_contact_removed.tcl",
             expect=[r"^net \$\d+ \(layout\) / NET \(schematic\): "]),
        dict(name="supplies_swapped", tcl=f"{CELL}_lvs_supplies_swapped.tcl",
             expect=[r"^pin VDD: on layout net VDDH$", r"^pin VDDH: on layout net VDD$",
                     r"^lvsdb \S+: compare error in circuit \S+: Port mismatch"]),
    ]


SUBCKT = r"^(\.subckt\s+{cell})\s.*$"


def with_ports(cdl_text, cell, ports):
    """cdl_text with `ports` as the .subckt line of `cell` (every other line unchanged)."""
    text, n = re.subn(SUBCKT.format(cell=re.escape(cell)), lambda m: f"{m.group(1)} {' '.join(ports)}",
                      cdl_text, count=1, flags=re.M | re.I)
    assert n == 1, f"no .subckt {cell} line in the CDL"
    return text


def swapped_port_expectation(ports, got):
    """The reason flow/lvs.py must give for `got`, a reordering of the
    definition's `ports` in which exactly two have exchanged places."""
    moved = [p for p, g in zip(ports, got) if p.upper() != g.upper()]
    assert len(moved) == 2 and sorted(map(str.upper, ports)) == sorted(map(str.upper, got)), \
        f"{' '.join(got)} is not {' '.join(ports)} with two ports exchanged"
    return rf"^port order: .*: ports {moved[0]} and {moved[1]} swapped$"


def _port_swap_cases(cell, cdl_text):
    """The cell's CDL with two signal ports, and with two supply ports,
    exchanged in its .subckt line (every device line unchanged): both still
    match in the kit deck, which pairs pins by their nets."""
    d = celldef.load(cell)
    ports, signals, supplies = d.names(), d.names("input", "output"), d.names("power", "ground")
    pairs = {"signal": (signals + supplies)[:2], "supply": supplies[:2]}
    cases = []
    for kind, (a, b) in pairs.items():
        got = [{a: b, b: a}.get(p, p) for p in ports]
        cases.append(dict(name=f"{kind}_ports_{a}_{b}_swapped", cell=cell, deck_sees=False,
                          cdl_text=with_ports(cdl_text, cell, got), expect=[swapped_port_expectation(ports, got)]))
    return cases


def gate_lvs_match_port_swaps_caught(run_dir):
    """Every cell of the run matches its schematic, and each of its port-swap
    copies (_port_swap_cases) fails, naming the two ports."""
    common.kit()
    cells = common.cells()
    assert cells, "no cells under cells/"
    bad = []
    for cell in cells:
        cdl, gds, _ = _clean(Path(run_dir) / cell, cell)
        bad += [_case(Path(run_dir) / cell, cdl, gds, **c) for c in _port_swap_cases(cell, cdl.read_text())]
    bad = [b for b in bad if b]
    assert not bad, " | ".join(bad)


PORT_SWAP_CASE = "c-lvs-port-swap"


def gate_lvs_port_order_case(run_dir):
    """../shared/cases/c-lvs-port-swap: each netlist there (two ports exchanged
    in its .subckt line) against the clean layout of the cell it names must
    fail LVS naming the two ports; and that cell's own CDL with a port missing
    from the .subckt line, and with one extra, must fail naming it (the clean
    CDL matches in gate_lvs_match_port_swaps_caught)."""
    common.kit()
    files = sorted(common.shared_case(PORT_SWAP_CASE).glob("*.cdl"))
    assert files, f"no .cdl in {common.shared_case(PORT_SWAP_CASE)}"
    run_dir, bad, gds_of = Path(run_dir), [], {}
    for f in files:
        m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", f.read_text(), re.M | re.I)
        assert m, f"{f}: no .subckt line"
        cell, got = common.check_cell(m.group(1)), m.group(2).split()
        if cell not in gds_of:
            gds_of[cell] = flow_layout.build(cell, out=run_dir / "clean" / cell)
        expect = [swapped_port_expectation(celldef.load(cell).names(), got)]
        bad.append(_case(run_dir, f, gds_of[cell], f.stem, expect, cell=cell, deck_sees=False))
    for cell, gds in gds_of.items():
        text = flow_netlist.cdl_in(cell, run_dir / "sch" / cell).read_text()
        ports = celldef.load(cell).names()
        for name, got, want in (("port_missing", ports[1:], rf": missing {ports[0]}$"),
                                ("port_extra", ports + ["EXTRA"], r": extra EXTRA$")):
            bad.append(_case(run_dir, None, gds, f"{cell}_{name}", [rf"^port order: .*{want}"], cell=cell,
                             cdl_text=with_ports(text, cell, got), deck_sees=False))
    bad = [b for b in bad if b]
    assert not bad, " | ".join(bad)


def gate_lvs_device_just_past_caught(run_dir):
    _all_caught(run_dir, _device_cases)


def gate_lvs_connectivity_caught(run_dir):
    _all_caught(run_dir, _connectivity_cases)


def _doctored(src, dst, anchor, insert, before=False):
    """Copy src to dst with `insert` placed after (or before) the first line
    matching `anchor`; the anchor must be there, or nothing was doctored."""
    text = Path(src).read_text()
    m = re.search(anchor, text, re.M)
    assert m, f"{src}: no line matching {anchor!r} to doctor"
    at = m.start() if before else m.end()
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(text[:at] + insert + text[at:])
    return Path(dst)


def gate_lvs_verdict_reads_log_and_lvsdb(run_dir):
    """Each reader of flow/lvs.py's verdict alone: a real clean run's lvsdb and
    log, each doctored in one place, must fail with exactly one reason naming
    the doctored file, while the untouched pair passes."""
    _, _, clean = _clean(run_dir)
    lvsdb, log = clean / f"{CELL}.lvsdb", clean / "run_lvs.log"
    ok, why = flow_lvs.verdict(lvsdb, log, CELL)
    assert ok, f"clean pair: {why}"
    cases = {}
    # the compare's error entry as a real run writes it (supplies swapped)
    d = Path(run_dir) / "compare_error"
    cases["compare_error"] = (
        _doctored(lvsdb, d / lvsdb.name, rf"^Z\(\n X\({CELL} \S+ 1\n",
                  "  L(\n   M(E B('Port mismatch \\'VDD\\' vs. \\'VDDH\\''))\n  )\n"),
        shutil.copy(log, d / log.name), "lvsdb", r"compare error in circuit \S+: Port mismatch 'VDD' vs\. 'VDDH'$")
    # an extraction error entry in the layout part
    d = Path(run_dir) / "extraction_error"
    cases["extraction_error"] = (
        _doctored(lvsdb, d / lvsdb.name, r"^ K\(", f" H(E B('injected extraction error') C({CELL}))\n",
                  before=True),
        shutil.copy(log, d / log.name), "lvsdb", r"extraction error in \S+: injected extraction error$")
    # the deck's verdict line turned into its mismatch line
    d = Path(run_dir) / "log_mismatch"
    d.mkdir()
    text = log.read_text()
    assert text.count(flow_lvs.LOG_MATCH) == 1, f"{log}: no single {flow_lvs.LOG_MATCH!r}"
    (d / log.name).write_text(text.replace(f"INFO : {flow_lvs.LOG_MATCH}", f"ERROR : {flow_lvs.LOG_MISMATCH}"))
    cases["log_mismatch"] = (shutil.copy(lvsdb, d / lvsdb.name), d / log.name, "log",
                             re.escape(flow_lvs.LOG_MISMATCH) + "$")
    # a log without any verdict line (a run cut short)
    d = Path(run_dir) / "log_no_verdict"
    d.mkdir()
    (d / log.name).write_text("".join(ln for ln in text.splitlines(True) if flow_lvs.LOG_MATCH not in ln))
    cases["log_no_verdict"] = (shutil.copy(lvsdb, d / lvsdb.name), d / log.name, "log", r"no verdict line")
    bad = []
    for name, (db_path, log_path, kind, want) in cases.items():
        ok, why = flow_lvs.verdict(db_path, log_path, CELL)
        named = db_path if kind == "lvsdb" else log_path
        if ok:
            bad.append(f"{name}: verdict match")
        elif len(why) != 1 or not why[0].startswith(f"{kind} {named}: ") or not re.search(want, why[0]):
            bad.append(f"{name}: expected one reason '{kind} {named}: ...{want}', got {why}")
    assert not bad, " | ".join(bad)



# ------------------------------------------------------------ every view's port order
# Each view that lists a cell's ports, read by a reader of its own here (not the
# flow's writer): {kind of port: [(name, (start, end))]} in file order, or
# ValueError when the port list cannot be read.  The spans let
# tests/cases/port_damage.py damage exactly one port list.
def _blanked(text, comment):
    """text with every match of `comment` turned into spaces (newlines kept): spans stay."""
    return re.sub(comment, lambda m: re.sub(r"[^\n]", " ", m.group()), text, flags=re.S)


def read_subckt(text, cell):
    """The .subckt line of `cell` (+ continuation lines; parameters end it)."""
    m = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}(?=\s)(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} line")
    ports = []
    for t in re.finditer(r"\S+", re.sub(r"\n\+", "\n ", m.group(1))):
        if "=" in t.group() or t.group().upper() == "PARAMS:":
            break
        if not celldef.NAME_RE.match(t.group()):
            raise ValueError(f".subckt {cell}: {t.group()!r} is not a port name")
        ports.append((t.group(), (m.start(1) + t.start(), m.start(1) + t.end())))
    return {".subckt ports": ports}


VERILOG_PORT = re.compile(r"\s*(?:(?:input|output|inout)\s+)?(?:(?:wire|reg)\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*")


def read_module(text, cell):
    """The header `module CELL (P, Q);` of `cell` (`module CELL;`: no port)."""
    body = _blanked(text, r"//[^\n]*|/\*.*?\*/")
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\b", body)
    if not m:
        raise ValueError(f"no module {cell}")
    h = re.compile(r"\s*(?:\(([^()]*)\))?\s*;").match(body, m.end())
    if not h:
        raise ValueError(f"module {cell}: no `(ports);` after its name")
    ports, pos = [], h.start(1)
    if h.group(1) is not None and h.group(1).strip():
        for item in h.group(1).split(","):
            p = VERILOG_PORT.fullmatch(item)
            if not p:
                raise ValueError(f"module {cell}: {item.strip()!r} is not a port")
            ports.append((p.group(1), (pos + p.start(1), pos + p.end(1))))
            pos += len(item) + 1
    return {"module ports": ports}


def read_macro(text, cell):
    """The PINs of MACRO `cell`, each from its PIN line to its END line."""
    body = _blanked(text, r"#[^\n]*")
    m = re.search(rf"^[ \t]*MACRO[ \t]+{re.escape(cell)}[ \t]*\n(.*?)^[ \t]*END[ \t]+{re.escape(cell)}[ \t]*$",
                  body, re.M | re.S)
    if not m:
        raise ValueError(f"no MACRO {cell} ... END {cell}")
    ports, open_pin = [], None
    for ln in re.finditer(r"[^\n]*\n?", m.group(1)):
        words, at = ln.group().split(), m.start(1) + ln.start()
        if words[:1] == ["PIN"]:
            if open_pin or len(words) != 2:
                raise ValueError(f"MACRO {cell}: {ln.group().strip()!r} inside PIN {open_pin[0]}" if open_pin
                                 else f"MACRO {cell}: {ln.group().strip()!r} is not `PIN NAME`")
            open_pin = (words[1], at)
        elif open_pin and words == ["END", open_pin[0]]:
            ports.append((open_pin[0], (open_pin[1], at + len(ln.group()))))
            open_pin = None
        elif open_pin and words[:1] in (["OBS"], ["MACRO"]):
            raise ValueError(f"MACRO {cell}: {words[0]} inside PIN {open_pin[0]}")
    if open_pin:
        raise ValueError(f"MACRO {cell}: PIN {open_pin[0]} has no END {open_pin[0]}")
    return {"PINs": ports}


def read_liberty_cell(text, cell):
    """The pg_pin and pin groups of cell `cell` (tests/xcheck's Liberty reader)."""
    try:
        cells = xliberty.parse_text(text, "Liberty line").sub("cell", cell)
    except xliberty.LibertyError as e:
        raise ValueError(str(e)) from None
    if len(cells) != 1:
        raise ValueError(f"{len(cells)} cell groups named {cell}")
    return {kind + "s": [(g.name, g.span) for g in cells[0].sub(kind)] for kind in ("pg_pin", "pin")}


class PortView:
    """A view that lists a cell's ports: label, file of a cell, reader, the
    definition's names each kind of port must list, the kind of port whose list
    `garble` (tests/cases/port_damage.py, on its first two ports) makes
    unreadable, and the key names compare by (a netlist is case-blind)."""

    def __init__(self, label, path, read, want, garble_kind, garble, key=str):
        self.label, self.path, self.read, self.want = label, path, read, want
        self.garble_kind, self.garble, self.key = garble_kind, garble, key


def port_views():
    """Every view that lists a cell's ports: the schematic netlists (build/sch:
    xschem's SPICE and CDL), the extracted netlist, the library views (LEF,
    Verilog, each corner's Liberty) and the Verilog model they are made from."""
    subckt = lambda label, path: PortView(  # noqa: E731
        label, path, read_subckt, lambda d: {".subckt ports": d.names()},
        ".subckt ports", lambda t, ps: port_damage.separator_made(t, ps, ","), key=str.upper)
    liberty = lambda corner: PortView(  # noqa: E731
        f"Liberty {corner}", lambda c: common.VIEWS / f"coshift_{corner}.lib", read_liberty_cell,
        lambda d: {"pg_pins": d.names("power", "ground"), "pins": d.names("input", "output")},
        "pins", lambda t, ps: port_damage.closing_removed(t, ps, r"\}"))
    verilog = lambda label, path: PortView(  # noqa: E731
        label, path, read_module, lambda d: {"module ports": d.names("input", "output")},
        "module ports", lambda t, ps: port_damage.separator_made(t, ps, " "))
    return [subckt("schematic SPICE", lambda c: common.BUILD / "sch" / f"{c}.spice"),
            subckt("schematic CDL", lambda c: common.BUILD / "sch" / f"{c}.cdl"),
            subckt("extracted netlist", lambda c: common.BUILD / "pex" / f"{c}.spice"),
            PortView("LEF", lambda c: common.VIEWS / "coshift.lef", read_macro, lambda d: {"PINs": d.names()},
                     "PINs", lambda t, ps: port_damage.closing_removed(t, ps, r"[ \t]*END[ \t]+\w+[ \t]*\n?")),
            verilog("Verilog", lambda c: common.VIEWS / "coshift.v"),
            verilog("Verilog model", lambda c: common.CELLS_DIR / c / f"{c}.v")] \
        + [liberty(corner) for corner in CORNERS]


def view_port_problems(view, cell, path=None):
    """One line per kind of port of `cell` that `view` (the file, or `path`) does
    not list exactly as the definition does, in its order; each names the view,
    the file and the cell."""
    path = Path(path) if path else view.path(cell)
    where = f"{view.label} {path}, cell {cell}"
    if not path.is_file():
        return [f"{where}: no such file"]
    try:
        got = view.read(path.read_text(errors="replace"), cell)
    except ValueError as e:
        return [f"{where}: port list unparsable: {e}"]
    d = celldef.load(cell)
    out = []
    for kind, want in view.want(d).items():
        listed = [n for n, _ in got.get(kind, [])]
        differs = celldef.order_difference(want, listed, key=view.key)
        if differs:
            out.append(f"{where}: {kind} {' '.join(listed) or '(none)'}, definition "
                       f"{d.path.relative_to(common.ROOT)} {' '.join(want)}: {differs}")
    return out


EXTRA_PORT = "EXTRA"
DAMAGES = ("signal ports swapped", "supply ports swapped", "port missing", "extra port", "garbled", "removed")


def possible_damages(view, d):
    """The DAMAGES a copy of `view` can carry for definition `d`: a swap where a
    kind of port holds two pins of that class, a missing port where it holds
    one, an extra one (after the last, separated as the last two are) and the
    garbling where it holds two."""
    wants = view.want(d)
    sizes = lambda pins: max(len([p for p in w if p in pins]) for w in wants.values())  # noqa: E731
    return {DAMAGES[0]: sizes(d.names("input", "output")) >= 2, DAMAGES[1]: sizes(d.names("power", "ground")) >= 2,
            DAMAGES[2]: sizes(d.names()) >= 1, DAMAGES[3]: sizes(d.names()) >= 2,
            DAMAGES[4]: len(wants[view.garble_kind]) >= 2, DAMAGES[5]: True}


def damaged_port_lists(view, text, cell):
    """[(damage (one of DAMAGES), name, damaged text or None for the file removed,
    what the problem line must say)]: the first two signal ports exchanged, the
    first two supply ports exchanged (in the kind of port that holds them), for
    each kind of port its first port missing and an extra one after its last;
    the garble_kind list garbled; the file removed."""
    d = celldef.load(cell)
    got = view.read(text, cell)
    out = []
    for kind, ports in got.items():
        names = [n for n, _ in ports]
        for damage, pins in ((DAMAGES[0], d.names("input", "output")), (DAMAGES[1], d.names("power", "ground"))):
            pair = [p for p in pins if p in names][:2]
            if len(pair) == 2:
                out.append((damage, f"{kind} {pair[0]} {pair[1]} swapped", port_damage.swapped(text, ports, *pair),
                            f"ports {pair[0]} and {pair[1]} swapped"))
        if ports:
            out.append((DAMAGES[2], f"{kind} {names[0]} missing", port_damage.without(text, ports, names[0]),
                        f"missing {names[0]}"))
        if len(ports) >= 2:
            out.append((DAMAGES[3], f"{kind} {EXTRA_PORT} extra", port_damage.with_extra(text, ports, EXTRA_PORT),
                        f"extra {EXTRA_PORT}"))
    if len(got[view.garble_kind]) >= 2:
        out.append((DAMAGES[4], "garbled", view.garble(text, got[view.garble_kind]), "port list unparsable"))
    out.append((DAMAGES[5], "removed", None, "no such file"))
    return out


def _caught(problems, view, cell, expect):
    """A problem line names the view, the cell and says `expect`."""
    return any(p.startswith(f"{view.label} ") and f", cell {cell}: " in p and expect in p for p in problems)


def gate_lvs_views_port_order(run_dir):
    """Every view that lists a run cell's ports (port_views()) lists exactly the
    definition's, in its order (a Liberty: its pg_pins and its pins each in the
    definition's order); each damaged copy (damaged_port_lists()) fails naming
    the view and the cell; every damage a view can carry (possible_damages())
    for some run cell is made for one at least."""
    run_dir, bad = Path(run_dir), []
    for view in port_views():
        made, possible = set(), set()
        for cell in common.cells():
            possible |= {k for k, can in possible_damages(view, celldef.load(cell)).items() if can}
            clean = view.path(cell)
            problems = view_port_problems(view, cell)
            if problems:
                bad.append(problems[0])
                continue
            text = clean.read_text()
            for damage, name, damaged, expect in damaged_port_lists(view, text, cell):
                path = run_dir / re.sub(r"\W+", "_", f"{view.label}_{cell}_{name}") / clean.name
                if damaged is not None:
                    assert damaged != text, f"{view.label} {cell} {name}: the copy is unchanged"
                    path.parent.mkdir(parents=True)
                    path.write_text(damaged)
                made.add(damage)
                got = view_port_problems(view, cell, path)
                if not _caught(got, view, cell, expect):
                    bad.append(f"{view.label} {cell} {name}: not caught as '{expect}' (got {got[:2]})")
        lacking = [d for d in DAMAGES if d in possible and d not in made]
        if lacking:
            bad.append(f"{view.label}: no {', '.join(lacking)} copy for any run cell")
    assert not bad, f"{len(bad)} port-order problem(s): " + " | ".join(bad[:6])


def gate_lvs_verilog_model_port_order(run_dir):
    """flow/verilog.py (module_text) takes a cell's model cells/CELL/CELL.v only
    when its header lists the definition's signal pins in the definition's
    order: every run cell's model is taken, and each damaged copy of it
    (damaged_port_lists() on the "Verilog model" view) is refused with one line
    naming the copy and what differs."""
    import verilog as flow_verilog
    view = next(v for v in port_views() if v.label == "Verilog model")
    flow_says = {"garbled": "unparsable Verilog model", "removed": "missing Verilog model"}
    run_dir, bad = Path(run_dir), []
    for cell in common.cells():
        flow_verilog.module_text(cell)
        src = view.path(cell)
        text = src.read_text()
        for damage, name, damaged, expect in damaged_port_lists(view, text, cell):
            path = run_dir / re.sub(r"\W+", "_", f"{cell}_{name}") / src.name
            if damaged is not None:
                path.parent.mkdir(parents=True)
                path.write_text(damaged)
            want = flow_says.get(damage, expect)
            try:
                flow_verilog.module_text(cell, path)
                bad.append(f"{cell} {name}: taken")
            except common.FlowError as e:
                if "\n" in str(e) or str(path) not in str(e) or want not in str(e):
                    bad.append(f"{cell} {name}: refused, but not in one line naming {path} and '{want}': {e}")
    assert not bad, f"flow/verilog.py judged {len(bad)} model copies wrong: " + " | ".join(bad[:6])
