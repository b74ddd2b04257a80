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
Each reason is checked: the device or net named with its sizes, not a crash."""
import json
import re
import shutil
from pathlib import Path

# flow/ is on sys.path (tests/run.py)
import celldef
import layout as flow_layout
import lvs as flow_lvs
import netlist as flow_netlist

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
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

