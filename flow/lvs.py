#!/usr/bin/env python3
"""LVS: the kit's KLayout deck (run_lvs.py --run_mode=deep) compares
build/gds/CELL.gds with the xschem netlist build/sch/CELL.cdl (flow/netlist.py).

run_lvs.py exits 0 on a mismatch, so the verdict is read from everything the
run leaves, and any one of these fails it:
- the lvsdb's cross-reference (klayout.db.LayoutVsSchematic): every circuit,
  net, device and pin pair must match, and every schematic pin must sit on the
  layout net of the same name (the deck pairs nets by topology, so swapped
  supply labels alone would pass);
- the CDL's .subckt line against the cell definition's pin order
  (cells/CELL/CELL.json): KLayout pairs pins by their nets, so a .subckt line
  with two ports exchanged still matches, and it drops a port that no device
  uses, so the line is read from the netlist file itself;
- the lvsdb's error log entries: those of the extraction (LayoutVsSchematic's
  each_log_entry) and those of the compare, e.g. "Port mismatch" (kept per
  circuit in the lvsdb's cross-reference part, which klayout.db does not
  expose, so they are read from the text);
- the run log: the deck's "Netlists don't match", or no verdict line at all.
The kit deck compares W and L of a MOS with KLayout's default tolerance (no
equal_parameters on its MOS classes): relative 1e-6, i.e. exactly.

usage: lvs.py CELL... [--gds FILE] [--cdl FILE] [--run-dir DIR]
Prints one line per cell; exit 1 on any mismatch.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402


# The deck's own verdict lines (sg13g2.lvs, logged to stdout = our run log).
LOG_MISMATCH = "Netlists don't match"
LOG_MATCH = "Congratulations! Netlists match."

# lvsdb tokens: quoted strings, "key(" (key may be empty), ")", bare words.
_LVSDB_TOKEN = re.compile(r"""'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*"|[^\s(),'"]*\(|\)|[^\s(),'"]+""")
# Short and long keys of the lvsdb format (KLayout dbLayoutVsSchematicFormatDefs.h).
_XREF, _CIRCUIT, _LOG, _ENTRY, _TEXT = ("Z", "xref"), ("X", "circuit"), ("L", "log"), ("M", "entry"), ("B", "description")
_SEVERITY = {"E": "error", "error": "error", "W": "warning", "warning": "warning", "I": "info", "info": "info"}


def compare_log_entries(lvsdb):
    """(circuit, severity, message) of every log entry of the lvsdb's
    cross-reference part (the compare's, e.g. "Port mismatch").  A streaming
    read: the block's lvsdb runs to megabytes."""
    text = Path(lvsdb).read_text(errors="replace")
    stack = []  # per open bracket: [key, words directly inside]
    found = []
    for m in _LVSDB_TOKEN.finditer(text):
        tok = m.group()
        if tok[0] in "'\"":
            if stack:
                stack[-1][1].append(re.sub(r"\\(.)", r"\1", tok[1:-1]))
        elif tok.endswith("("):
            stack.append([tok[:-1], []])
        elif tok == ")":
            if not stack:
                break
            key, words = stack.pop()
            keys = [k for k, _ in stack]
            if key in _TEXT and stack:
                stack[-1][1].append(words[0] if words else "")
            elif key in _ENTRY and len(keys) == 3 and keys[0] in _XREF and keys[1] in _CIRCUIT \
                    and keys[2] in _LOG:
                circuit = next((w for w in stack[1][1] if w), "?")
                found.append((circuit, _SEVERITY.get(words[0] if words else "", "?"),
                              " ".join(" ".join(w for w in words[1:] if w).split())))
            elif not key and stack:
                stack[-1][1].append(None)  # "()": no object on this side
        elif stack:
            stack[-1][1].append(tok)
    return found


def log_reasons(log):
    """Reasons from the run log: the deck's verdict line."""
    text = Path(log).read_text(errors="replace")
    if LOG_MISMATCH in text:
        return [f"log {log}: {LOG_MISMATCH}"]
    if LOG_MATCH not in text:
        return [f"log {log}: no verdict line ({LOG_MATCH!r} or {LOG_MISMATCH!r})"]
    return []


def verdict(lvsdb, log, cell):
    """(ok, reasons) from a run_lvs.py lvsdb and its run log; each reason one line."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    # Device and net pairs first: they say what differs; the logs follow.
    bad = xref_reasons(lvs, cell)
    bad += [f"lvsdb {lvsdb}: extraction error in {e.cell_name or cell}: {e.message}"
            for e in lvs.each_log_entry() if e.severity == db.LogEntryData.Error]
    bad += [f"lvsdb {lvsdb}: compare {sev} in circuit {c}: {msg}"
            for c, sev, msg in compare_log_entries(lvsdb) if sev == "error"]
    bad += log_reasons(log)
    return not bad, bad


def definition_ports(cell):
    """The definition's pin names in subcircuit order when `cell` is a library
    cell; None for another circuit (the block, whose ports its Verilog orders)."""
    if cell not in common.library_cells():
        return None
    import celldef
    return celldef.load(cell).names()


def subckt_ports(cdl, cell):
    """The ports of `cell`'s .subckt line in the netlist file (continuation
    lines joined, parameters dropped), or None when there is no such line."""
    text = re.sub(r"\n\+", " ", Path(cdl).read_text(errors="replace"))
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}(?:\s+(.*))?$", text, re.M | re.I)
    if not m:
        return None
    return [t for t in (m.group(1) or "").split() if "=" not in t and t.upper() != "PARAMS:"]


def port_order_reasons(cell, cdl):
    """The netlist's port order against the definition's (which every view
    follows, tests/gates/lvs.py gate_lvs_views_port_order): a difference connects
    A to X, or VDD to VDDH, for every user who instantiates the cell by position."""
    ports = definition_ports(cell)
    if ports is None:
        return []
    got = subckt_ports(cdl, cell)
    if got is None:
        return [f"port order: no .subckt {cell} line in {cdl}"]
    import celldef
    detail = celldef.order_difference(ports, got, key=str.upper)
    if not detail:
        return []
    where = (common.CELLS_DIR / cell / f"{cell}.json").relative_to(common.ROOT)
    return [f"port order: {cdl} .subckt {cell} {' '.join(got)}, definition {where} "
            f"{' '.join(ports)}: {detail}"]


def _describe(obj):
    """Name of a net, pin or device of a pair ("-": none); a device with its
    class and W/L, so a parameter mismatch says what differs."""
    if obj is None:
        return "-"
    name = obj.expanded_name()
    if not hasattr(obj, "device_class"):
        return name
    dc = obj.device_class()
    size = "".join(f" {p}={obj.parameter(p):.6g}" for p in ("W", "L") if dc.has_parameter(p))
    return f"{name} {dc.name}{size}"


def xref_reasons(lvs, cell):
    """Reasons from the cross-reference pairs and the pin names."""
    import klayout.db as db
    xref = lvs.xref()
    if xref is None:
        return ["no cross reference in the lvsdb"]
    match = db.NetlistCrossReference.Match
    # A net, pin or circuit matched "with warning" was matched ambiguously
    # (e.g. symmetric nets); a device pair with a warning differs in its
    # parameters (W, L) or its class (sg13_lv_nmos for sg13_hv_nmos): a mismatch.
    good = (match, db.NetlistCrossReference.MatchWithWarning)
    bad = []
    top_pairs = 0
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (b or a).name
        if cp.status() not in good:
            bad.append(f"circuit {cname}: {cp.status()}")
        if (a and a.name.lower() == cell.lower()) or (b and b.name.lower() == cell.lower()):
            top_pairs += 1
        for kind, pairs, ok in (("net", xref.each_net_pair(cp), good),
                                ("device", xref.each_device_pair(cp), (match,)),
                                ("pin", xref.each_pin_pair(cp), good)):
            for p in pairs:
                if p.status() not in ok:
                    bad.append(f"{kind} {_describe(p.first())} (layout) / {_describe(p.second())} "
                               f"(schematic): {p.status()}")
        if a and b:
            # A schematic port must land on the layout net carrying its name.
            for p in xref.each_net_pair(cp):
                ln, sn = p.first(), p.second()
                if ln is None or sn is None or sn.pin_count() == 0:
                    continue
                if ln.name and ln.name.upper() != sn.name.upper():
                    bad.append(f"pin {sn.name}: on layout net {ln.name}")
    if top_pairs == 0:
        bad.append(f"no circuit {cell} compared")
    return bad


def run(cell, gds, cdl, run_dir):
    """Run the kit LVS for one cell into run_dir; returns (ok, reasons)."""
    k = common.kit()
    gds, cdl, run_dir = Path(gds), Path(cdl), Path(run_dir)
    if not gds.is_file():
        raise common.FlowError(f"missing layout {gds} (run flow/layout.py {cell})")
    if not cdl.is_file():
        raise common.FlowError(f"missing schematic netlist {cdl} (run flow/netlist.py {cell})")
    # emptied first: the kit deck appends to its own logs in run_dir, and a
    # mismatch line left from an earlier run would be read as this run's
    common.fresh_dir(run_dir)
    deck = k / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    log = run_dir / "run_lvs.log"
    # run_lvs.py exits 0 on a mismatch and non-zero only when the run broke
    rc = common.run([common.python_exe(), deck, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}",
                     f"--run_dir={run_dir}", "--run_mode=deep"], log=log, check=False).returncode
    if rc:
        raise common.FlowError(f"run_lvs.py failed on {cell} with exit {rc} (log: {log})")
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise common.FlowError(f"run_lvs.py wrote no lvsdb for {cell} (log: {log})")
    ok, bad = verdict(dbs[0], log, cell)
    bad += port_order_reasons(cell, cdl)
    return not bad, bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--gds")
    ap.add_argument("--cdl")
    ap.add_argument("--run-dir")
    a = ap.parse_args()
    for c in a.cells:
        common.check_cell(c)
    if len(a.cells) > 1 and (a.gds or a.cdl):
        raise common.FlowError("--gds/--cdl take one cell")
    failed = 0
    for c in a.cells:
        gds = a.gds or common.BUILD / "gds" / f"{c}.gds"
        cdl = a.cdl or common.BUILD / "sch" / f"{c}.cdl"
        rd = Path(a.run_dir) if a.run_dir else common.BUILD / "lvs" / c
        ok, why = run(c, gds, cdl, rd)
        print(f"{c}: LVS {'match' if ok else 'MISMATCH'}" + ("" if ok else ": " + "; ".join(why[:6])))
        failed += not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(common.main_guard(main) or 0)
