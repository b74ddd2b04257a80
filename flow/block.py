#!/usr/bin/env python3
"""block.py: place and route coshift_block (block/) with OpenROAD-flow-scripts
on the ihp-sg13g2 platform, time it with OpenSTA against block/spec, and sign
it off with the kit's KLayout decks.

usage: block.py [--out DIR] [--library LIB]   (defaults build/block and build;
                                               COSHIFT_LIBRARY, when set, is
                                               LIB's default)

Inputs, from the library's build folder LIB (build/, made by `make gds netlist
lef lib`): LIB/views/coshift.lef, LIB/views/coshift_<corner>_*.lib for each
corner of block/spec, and for every cell of cells/ that block/coshift_block.v
instantiates (the block's masters) LIB/gds/CELL.gds and LIB/sch/CELL.cdl.
Another LIB (a copy of one moment's cells with their views) keeps a run apart
from builds going on in build/.

The masters come from the design Verilog and cells/; those whose definition
(cells/CELL/CELL.json, flow/celldef.py) has a power pin on supply vddh are the
VDDH masters, which block/*.tcl place under the VDDH straps (COSHIFT_MASTERS
and COSHIFT_VDDH_MASTERS, `master pin` pairs, in the environment). No cell is
named here.

block/spec is the only place the block's timing constraints are written
(read_spec); everything below that is a constraint is derived from it.
Steps, all inside DIR:
  coshift_block.sdc      the SDC generated from block/spec (sdc_text), ORFS's SDC_FILE
  orfs/                  ORFS work folder (WORK_HOME), NUM_CORES=2, fixed seed; the
                         spec's settings (ABC clock period, driver and load, CORNERS,
                         each corner's Liberty, RCX_RULES) on make's command line
  orfs_*.log             make's output per target (each ORFS step logs under orfs/logs/)
  sta/CORNER/            one OpenSTA session per corner, one thread (block/sta.tcl,
                         sta_batch): the corner's Liberty files and 6_final.v read
                         once, then each case below from a clean state
  sdc_input/, sdc_final/ OpenSTA's reading (write_sdc) of the generated SDC and of
                         ORFS's 6_final.sdc (first corner, no SPEF)
  timing/CORNER/         6_final.v with 6_final.spef, the corner's Liberty files and
                         the sign-off SDC (the spec with the clock propagated, as
                         after CTS)
  coshift_block.gds      the flow's merged final GDS
  coshift_block.cdl      the routed netlist + kit stdcell CDL + our cells' CDL
  drc/                   flow/drc.py check_gds: run_drc.py --no_density, NW.b1.nets, NW.b1.merged
  lvs/                   flow/lvs.py: run_lvs.py deep, merged GDS against coshift_block.cdl
  vddh_open/             one LVS run (vddh_open_batch) of, side by side, per row of
                         VDDH masters and per master in it a copy of the block with
                         the Via2 cuts feeding that master's first instance's VDDH
                         track removed (each must NOT match, read per copy from the
                         lvsdb) and an unchanged copy (must match)
  result.json            the record read by tests/gates/block.py
result.json is removed at the start and published last, so a failed run never
leaves one. Exit 0 only when verdict() finds nothing: DRC clean, LVS match,
every VDDH-open copy mismatches, every VDDH master instance's VDDH track
joined to the VDDH strap by its master's full set of Via2 cuts
(vddh_cut_counts: the hook's rule on the master's VDDH pin geometry and the
strap's width) and no stray cut, every VDDH master instance's VDDH pin on net
VDDH, every cell of cells/ instantiated and each master's routed instance count
equal to block/coshift_block.v's, every constraint in force equal to
block/spec, and the timing checks of every corner met.
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import celldef  # noqa: E402  (cells/CELL/CELL.json)
import common  # noqa: E402
import drc  # noqa: E402  (kit run_drc.py + NW.b1.nets + NW.b1.merged, counted from the lyrdb)
import lef  # noqa: E402  (the pin geometry the LEF is written from)
import lvs  # noqa: E402  (kit run_lvs.py deep, verdict read from the lvsdb)
from common import BUILD, ROOT, FlowError, fresh_dir, kit, main_guard, publish, run  # noqa: E402

DESIGN = "coshift_block"
PLATFORM = "ihp-sg13g2"
BLOCK = ROOT / "block"
SPEC = BLOCK / "spec"
STA_TCL = BLOCK / "sta.tcl"
NUM_CORES = 2
# GDS layers (kit layer table)
VIA2 = (29, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA2_NAME = "Via2"  # the cut layer's name in the tech LEF
TECH_LEF = "sg13g2_tech.lef"
# The DEF reader (the platform's KLayout tech: produce-net-names,
# produce-inst-names) keeps net and instance names as this GDS property.
NET_NAME_PROPERTY = 1
INSTANCE_NAME_PROPERTY = 1
# The hook's Via2 cuts (block/post_pdn.tcl reads these): the tech via, one per
# VDDH_CUT_PITCH_UM along each VDDH master's track, VDDH_CUT_MARGIN_UM clear of
# the cell's ends (Via2 space 0.22 to a neighbour's cuts, and its Metal2 end).
VDDH_VIA = "Via2_XX"
VDDH_CUT_PITCH_UM = 0.96
VDDH_CUT_MARGIN_UM = 0.48
# The VDDH-open LVS batch (vddh_open_batch): its top cell, the unchanged copy's
# name, the space between copies; the block's ground net (block/pdn.tcl), which
# the substrate joins across copies.
OPEN_BATCH_TOP = "vddh_open_batch"
OPEN_BATCH_CLEAN = f"{DESIGN}_clean"
OPEN_BATCH_GAP_UM = 20.0
GROUND_NET = "VSS"
# the strap over a track is looked for this far either side of it (under half
# the 7.56 um between the two shifter rows' straps)
ROW_REACH_UM = 1.0
# the block's 3.3 V net, and the library supply (celldef) its masters' pins carry
TRACK_NET = "VDDH"
TRACK_SUPPLY = "vddh"
# Numbers read back from a tool agree with the spec within this (relative,
# absolute floor 1e-9): OpenSTA keeps constraints as 32-bit floats.
SAME_REL = 1e-6


# --- block/spec ----------------------------------------------------------------

# key: converters of its values, in order
SPEC_KEYS = {
    "clock_port": (str,), "clock_period": (float,),
    "input_delay": (float,), "output_delay": (float,), "output_load": (float,),
    "driving_cell": (str, str),
    "max_transition": (float,), "max_capacitance": (float,), "max_fanout": (int,),
    "derate_early": (float,), "derate_late": (float,),
}
# may be absent: clock_uncertainty SETUP HOLD (ns)
OPTIONAL_KEYS = {"clock_uncertainty": (float, float)}
CHECKS = ("setup", "hold")


def read_spec(path=SPEC):
    """block/spec as a dict: one entry per key (a tuple when it has several
    values) and "corners": {name: {"rc": rules file, "checks": [...]}}."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    spec, corners = {}, {}
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        f = raw.split("#", 1)[0].split()
        if not f:
            continue
        key, vals, where = f[0], f[1:], f"{path}:{n}"
        if key == "corner":
            if len(vals) < 2 or vals[0] in corners or any(c not in CHECKS for c in vals[2:]):
                raise FlowError(f"{where}: want `corner NAME RC_RULES [{'|'.join(CHECKS)}]...` once per NAME")
            corners[vals[0]] = {"rc": vals[1], "checks": vals[2:]}
            continue
        conv = SPEC_KEYS.get(key) or OPTIONAL_KEYS.get(key)
        if conv is None or key in spec or len(vals) != len(conv):
            raise FlowError(f"{where}: unknown, repeated or malformed `{key}` "
                            f"(keys: {' '.join(list(SPEC_KEYS) + list(OPTIONAL_KEYS))} corner)")
        try:
            v = tuple(c(x) for c, x in zip(conv, vals))
        except ValueError:
            raise FlowError(f"{where}: bad value in `{raw.strip()}`")
        spec[key] = v[0] if len(v) == 1 else v
    missing = [k for k in SPEC_KEYS if k not in spec] + ([] if corners else ["corner"])
    if missing:
        raise FlowError(f"{path}: missing {' '.join(missing)}")
    spec["corners"] = corners
    return spec


def num(v):
    """A number as SDC or make text: at most 10 significant digits, no trailing zeros."""
    return f"{v:.10g}"


def sdc_text(spec, propagated):
    """The SDC of block/spec. propagated: the clock timed through its tree (the
    sign-off, and ORFS from CTS on); ORFS itself is handed the ideal clock."""
    clk = spec["clock_port"]
    cell, pin = spec["driving_cell"]
    clock = f"[get_clocks {{{clk}}}]"
    data_in = f"[delete_from_list [all_inputs] [get_ports {{{clk}}}]]"
    lines = ["# generated by flow/block.py from block/spec: edit block/spec, not this file",
             f"create_clock -name {clk} -period {num(spec['clock_period'])} [get_ports {{{clk}}}]"]
    if propagated:
        lines.append(f"set_propagated_clock {clock}")
    if "clock_uncertainty" in spec:
        setup, hold = spec["clock_uncertainty"]
        lines += [f"set_clock_uncertainty -setup {num(setup)} {clock}",
                  f"set_clock_uncertainty -hold {num(hold)} {clock}"]
    lines += [
        f"set_input_delay {num(spec['input_delay'])} -clock {clock} {data_in}",
        f"set_output_delay {num(spec['output_delay'])} -clock {clock} [all_outputs]",
        f"set_load {num(spec['output_load'])} [all_outputs]",
        f"set_driving_cell -lib_cell {cell} -pin {pin} {data_in}",
        f"set_max_transition {num(spec['max_transition'])} [current_design]",
        f"set_max_capacitance {num(spec['max_capacitance'])} [current_design]",
        f"set_max_fanout {num(spec['max_fanout'])} [current_design]",
        f"set_timing_derate -early {num(spec['derate_early'])}",
        f"set_timing_derate -late {num(spec['derate_late'])}",
    ]
    return "\n".join(lines) + "\n"


# --- an SDC as OpenSTA reads it, against block/spec ------------------------------

# Tcl words of a write_sdc line: [command ...] with braces inside, {...}, or a word
_WORD = re.compile(r"\[(?:\{[^}]*\}|[^\]{])*\]|\{[^}]*\}|\S+")
# options followed by a value in write_sdc's output
VALUE_OPTIONS = {"-name", "-period", "-waveform", "-clock", "-lib_cell", "-pin", "-library",
                 "-input_transition_rise", "-input_transition_fall", "-from", "-to", "-through"}
# flags write_sdc always writes whose meaning is the default here (one delay per
# port, a pin load)
IMPLIED_FLAGS = {"-add_delay", "-pin_load"}


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


def _objects(word):
    """(kind, names) of `[get_ports {a b}]`, `[current_design]`; None otherwise."""
    m = re.fullmatch(r"\[(\w+)\s*(.*)\]", word, re.S)
    if not m:
        return None
    arg = m.group(2).strip()
    names = tuple((arg[1:-1] if arg.startswith("{") else arg).split()) or ("",)
    return m.group(1), names


def _value(word):
    n = _number(word)
    if n is not None:
        return n
    obj = _objects(word)
    if obj:
        return " ".join(obj[1])
    if word.startswith("{"):
        inner = word[1:-1].split()
        nums = [_number(w) for w in inner]
        return tuple(nums) if inner and None not in nums else " ".join(inner)
    return word


def parse_sdc(text):
    """The constraints of an SDC written by OpenSTA's write_sdc, one entry per
    object: {(command, object kind, object, flags): ((option, value)...)}, the
    command's positional value under option ''. An unknown command is just
    another entry (so it shows as an extra constraint)."""
    out = {}
    for line in re.sub(r"\\\n", " ", text).splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = _WORD.findall(line)
        flags, vals, objs, i = [], [], [], 1
        while i < len(words):
            w = words[i]
            if w.startswith("-") and _number(w) is None:
                if w in VALUE_OPTIONS and i + 1 < len(words):
                    vals.append((w, _value(words[i + 1])))
                    i += 2
                    continue
                if w not in IMPLIED_FLAGS:
                    flags.append(w)
            elif _objects(w):
                objs.append(_objects(w))
            else:
                vals.append(("", _value(w)))
            i += 1
        vals = tuple(sorted(vals, key=lambda kv: kv[0]))
        for kind, name in [(k, n) for k, names in objs for n in names] or [("", "")]:
            key = (words[0], kind, name, tuple(sorted(flags)))
            if key in out:  # a second copy of one constraint is an extra one
                key += (len(out),)
            out[key] = vals
    return out


def expected_constraints(spec, inputs, outputs, propagated):
    """parse_sdc's form of block/spec for a design with these ports."""
    clk = spec["clock_port"]
    cell, pin = spec["driving_cell"]
    e = {("current_design", "", "", ()): (("", DESIGN),),
         ("create_clock", "get_ports", clk, ()): (("-name", clk), ("-period", spec["clock_period"]))}
    if propagated:
        e[("set_propagated_clock", "get_clocks", clk, ())] = ()
    if "clock_uncertainty" in spec:
        # write_sdc names the clock bare: set_clock_uncertainty -setup 0.1 clk
        for flag, v in zip(("-setup", "-hold"), spec["clock_uncertainty"]):
            e[("set_clock_uncertainty", "", "", (flag,))] = (("", v), ("", clk))
    for p in inputs:
        if p == clk:
            continue
        e[("set_input_delay", "get_ports", p, ())] = (("", spec["input_delay"]), ("-clock", clk))
        # a driving cell with an ideal edge at its own input (write_sdc states it)
        e[("set_driving_cell", "get_ports", p, ())] = (
            ("-input_transition_fall", 0.0), ("-input_transition_rise", 0.0),
            ("-lib_cell", cell), ("-pin", pin))
    for p in outputs:
        e[("set_output_delay", "get_ports", p, ())] = (("", spec["output_delay"]), ("-clock", clk))
        e[("set_load", "get_ports", p, ())] = (("", spec["output_load"]),)
    for cmd in ("max_transition", "max_capacitance", "max_fanout"):
        e[(f"set_{cmd}", "current_design", "", ())] = (("", float(spec[cmd])),)
    for side in ("early", "late"):
        e[("set_timing_derate", "", "", (f"-{side}",))] = (("", spec[f"derate_{side}"]),)
    return e


def same(a, b):
    """Two spec/tool values agree (numbers within SAME_REL)."""
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) <= max(SAME_REL * max(abs(a), abs(b)), 1e-9)
    if isinstance(a, tuple) and isinstance(b, tuple):
        return len(a) == len(b) and all(same(x, y) for x, y in zip(a, b))
    return a == b


def constraint_differences(expected, found):
    """One line per constraint missing, extra or different."""
    show = lambda k: " ".join(str(x) for x in (k[0], k[2], *k[3]) if x != "")
    out = []
    for k in sorted(set(expected) | set(found), key=str):
        if k not in found:
            out.append(f"missing {show(k)} {expected[k]}")
        elif k not in expected:
            out.append(f"extra {show(k)} {found[k]}")
        elif not same(expected[k], found[k]):
            out.append(f"{show(k)}: spec {expected[k]}, in force {found[k]}")
    return out


def sdc_differences(spec, sta_result, propagated):
    """block/spec against the SDC an OpenSTA case read (its write_sdc copy)."""
    found = parse_sdc(Path(sta_result["sdc_as_read"]).read_text())
    want = expected_constraints(spec, sta_result["input"], sta_result["output"], propagated)
    return constraint_differences(want, found)


# --- OpenSTA -----------------------------------------------------------------------

def sta_batch(libs, netlist, cases, session):
    """block/sta.tcl on one corner, one thread, one session: reads the Liberty
    files and the netlist once, then each case (out, sdc, spef or None) from a
    clean state in a fresh folder `out`: the SDC (and what OpenSTA made of it),
    with a SPEF also the timing. `session` is a folder for the session's own
    log and case list. Returns each case's result.txt as a dict, in order
    (see block/sta.tcl); a case without one is a one-line error naming its log."""
    session = fresh_dir(session)
    log = session / "sta.log"
    listing = session / "cases.txt"
    outs = [fresh_dir(out) for out, _, _ in cases]
    listing.write_text("".join(f"{{{o}}} {{{sdc}}} {{{spef or '-'}}}\n" for o, (_, sdc, spef) in zip(outs, cases)))
    env = {"COSHIFT_LIBERTY": " ".join(str(p) for p in libs), "COSHIFT_NETLIST": str(netlist),
           "COSHIFT_DESIGN": DESIGN, "COSHIFT_CASES": str(listing)}
    run([common.tool("sta"), "-no_splash", "-threads", "1", "-exit", STA_TCL],
        env=env, log=log, check=False)
    return [sta_result(out, spef, log) for out, (_, _, spef) in zip(outs, cases)]


def sta_result(out, spef, session_log):
    """One case's result.txt (block/sta.tcl) as a dict."""
    res = out / "result.txt"
    log = out / "sta.log"
    if not res.is_file():
        where = log if log.is_file() else session_log
        first = next((ln.strip() for ln in where.read_text(errors="replace").splitlines()
                      if ln.startswith("Error")), "no Error line")
        raise FlowError(f"sta wrote no result: {first} (log: {where})")
    r = {"liberty": [], "input": [], "output": [], "sdc_as_read": str(out / "sdc_as_read.sdc"),
         "log": str(log)}
    for line in res.read_text().splitlines():
        key, _, val = line.partition(" ")
        if key in ("liberty", "input", "output"):
            r[key].append(val)
        else:
            n = _number(val)
            r[key] = val if n is None else n
    if spef:
        rpt = (out / "annotation.rpt").read_text()
        for key, pat in (("unannotated_drivers", r"Found (\d+) unannotated drivers"),
                         ("partially_annotated_drivers", r"Found (\d+) partially unannotated drivers")):
            m = re.search(pat, rpt)
            if not m:
                raise FlowError(f"no '{pat}' in {out / 'annotation.rpt'} (log: {log})")
            r[key] = int(m.group(1))
    return r


def timing_failures(spec, timing):
    """One line per timing check not met. timing: {corner: sta_batch result with
    SPEF}. Setup and hold are signed off at the corners block/spec names for
    them; max transition, capacitance and fanout and the SPEF annotation at
    every corner."""
    bad = []
    for corner, t in sorted(timing.items()):
        checks = spec["corners"][corner]["checks"]
        for check in CHECKS:
            if check in checks and t[f"{check}_ws"] < 0:
                bad.append(f"{corner}: {check} WNS {t[f'{check}_ws']:.4f} ns, TNS {t[f'{check}_tns']:.4f} ns "
                           f"(report: {Path(t['log']).parent / (check + '.rpt')})")
        for kind in ("max_slew", "max_capacitance", "max_fanout"):
            if t[f"{kind}_violations"]:
                bad.append(f"{corner}: {t[f'{kind}_violations']:.0f} {kind} violations "
                           f"(report: {Path(t['log']).parent / (kind + '.rpt')})")
        if t["unannotated_drivers"] or t["partially_annotated_drivers"]:
            bad.append(f"{corner}: {t['unannotated_drivers']} unannotated and "
                       f"{t['partially_annotated_drivers']} partially annotated nets in {t['spef']} "
                       f"(report: {Path(t['log']).parent / 'annotation.rpt'})")
    return bad


def derate_differences(spec, corner, t):
    """The derates in force: the arrival at one register output with the SDC's
    derates over the arrival without them must be the spec's derate (every
    delay on that path is a cell or net delay)."""
    bad = []
    for side, mm in (("late", "max"), ("early", "min")):
        ratio = t[f"arrival_{mm}_derated"] / t[f"arrival_{mm}_underated"]
        if not abs(ratio - spec[f"derate_{side}"]) <= 1e-5:
            bad.append(f"{corner}: {side} derate in force {ratio:.6f} at {t['derate_pin']}, "
                       f"spec {spec[f'derate_{side}']}")
    return bad


# --- flow settings ------------------------------------------------------------------

def corner_views(spec, views_dir):
    """{corner: LIB/views/coshift_<corner>_*.lib} for every corner of the spec."""
    out = {}
    for corner in spec["corners"]:
        found = sorted(Path(views_dir).glob(f"coshift_{corner}_*.lib"))
        if len(found) != 1:
            raise FlowError(f"want one {views_dir}/coshift_{corner}_*.lib for corner {corner} "
                            f"of {SPEC}, found {len(found)} (run `make lib`)")
        out[corner] = found[0]
    return out


def liberty_nominal(path):
    """(nom_process, nom_voltage, nom_temperature) of a Liberty file's header."""
    with open(path, errors="replace") as f:
        head = f.read(20000)
    vals = []
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        m = re.search(rf"\b{key}\s*:\s*([-+0-9.eE]+)\s*;", head)
        if not m:
            raise FlowError(f"{path}: no {key} in its header")
        vals.append(float(m.group(1)))
    return tuple(vals)


def orfs_settings(spec, views, sdc):
    """The ORFS settings block/spec decides, given on make's command line."""
    rcs = {c["rc"] for c in spec["corners"].values()}
    if len(rcs) != 1:
        raise FlowError(f"{SPEC}: ORFS extracts one SPEF, so every corner needs the same RC rules "
                        f"(found {' '.join(sorted(rcs))})")
    s = {"SDC_FILE": str(sdc),
         "ABC_CLOCK_PERIOD_IN_PS": num(spec["clock_period"] * 1000),
         "ABC_DRIVER_CELL": spec["driving_cell"][0],
         "ABC_LOAD_IN_FF": num(spec["output_load"] * 1000),
         "CORNERS": " ".join(spec["corners"]),
         "RCX_RULES": str(flow_home() / "platforms" / PLATFORM / rcs.pop())}
    for corner in spec["corners"]:
        s[f"ADDITIONAL_{corner.upper()}_LIBS"] = str(views[f"lib_{corner}"])
    return s


def orfs_paths(work):
    base = Path(PLATFORM) / DESIGN / "base"
    return {k: Path(work) / k / base for k in ("results", "objects", "logs")}


def orfs_observed(work):
    """What ORFS used, read from its outputs: the ABC clock period (ps), driver
    and load (fF) synthesis ran with; the Liberty files per corner and the RCX
    rules of its final report (the step that extracts 6_final.spef)."""
    p = orfs_paths(work)
    need = [p["results"] / "clock_period.txt", p["objects"] / "abc.constr", p["logs"] / "6_report.log"]
    for f in need:
        if not f.is_file():
            raise FlowError(f"ORFS left no {f}")
    obs = {"abc_clock_period_ps": _number(need[0].read_text().strip()),
           "abc_driver_cell": None, "abc_load_ff": None, "liberty": {}, "rcx_rules": []}
    for line in need[1].read_text().splitlines():
        f = line.split()
        if f[:1] == ["set_driving_cell"] and len(f) > 1:
            obs["abc_driver_cell"] = f[1]
        elif f[:1] == ["set_load"] and len(f) > 1:
            obs["abc_load_ff"] = _number(f[1])
    report = need[2].read_text(errors="replace")
    for m in re.finditer(r"^read_liberty(?: -corner (\S+))? (\S+)\s*$", report, re.M):
        obs["liberty"].setdefault(m.group(1) or "", []).append(m.group(2))
    obs["rcx_rules"] = re.findall(r"Reading extraction model file (\S+) \.\.\.", report)
    return obs


def settings_differences(spec, settings, observed, timing):
    """block/spec against the flow settings in force: ABC's clock period,
    driver and load; per corner the Liberty files ORFS's final report read and
    those each timing run read (both the corner's <CORNER>_LIB_FILES, all at
    one operating point, one of them our view of that corner), and the RC rules
    ORFS extracted the SPEF with, which every corner is timed with."""
    bad = []
    for what, want, got in (
            ("ABC clock period (ps)", spec["clock_period"] * 1000, observed["abc_clock_period_ps"]),
            ("ABC driver cell", spec["driving_cell"][0], observed["abc_driver_cell"]),
            ("ABC output load (fF)", spec["output_load"] * 1000, observed["abc_load_ff"])):
        if got is None or not same(want, got):
            bad.append(f"{what}: spec {want}, flow {got}")
    if set(observed["liberty"]) != set(spec["corners"]):
        bad.append(f"ORFS timed corners {sorted(observed['liberty'])}, spec {sorted(spec['corners'])}")
    if set(timing) != set(spec["corners"]):
        bad.append(f"signed off corners {sorted(timing)}, spec {sorted(spec['corners'])}")
    for corner, c in sorted(spec["corners"].items()):
        want = sorted(settings.get(f"{corner.upper()}_LIB_FILES", "").split())
        for who, got in (("ORFS", observed["liberty"].get(corner)),
                         ("sta", timing.get(corner, {}).get("liberty"))):
            if got is not None and sorted(got) != want:
                bad.append(f"{corner}: {who} read Liberty {sorted(got)}, flow setting {want}")
        points = {f: liberty_nominal(f) for f in want}
        if len(set(points.values())) != 1:
            bad.append(f"{corner}: Liberty files at different operating points {points}")
        if not any(Path(f).name.startswith(f"coshift_{corner}_") for f in want):
            bad.append(f"{corner}: none of {want} is our coshift_{corner} view")
        rcx = [Path(f).name for f in observed["rcx_rules"]]
        if rcx != [c["rc"]]:
            bad.append(f"{corner}: SPEF extracted with {rcx}, spec {c['rc']}")
        t = timing.get(corner)
        if t and Path(t["spef"]) != orfs_paths(settings["WORK_HOME"])["results"] / "6_final.spef":
            bad.append(f"{corner}: timed with {t['spef']}, not ORFS's 6_final.spef")
    return bad


# --- inputs ------------------------------------------------------------------

def default_library():
    """The library's build folder: build/ (`make`), or COSHIFT_LIBRARY when set."""
    return Path(os.environ.get("COSHIFT_LIBRARY") or BUILD)


def inputs(spec, library, masters):
    """Paths of the views the block needs; a missing one is a one-line error."""
    library = Path(library).resolve()
    views_dir = library / "views"
    need = {
        "lef": views_dir / "coshift.lef",
        "gds": [library / "gds" / f"{c}.gds" for c in masters],
        "cdl": [library / "sch" / f"{c}.cdl" for c in masters],
    }
    for key, val in need.items():
        for p in val if isinstance(val, list) else [val]:
            if not p.is_file():
                raise FlowError(f"missing {p} (run `make gds netlist lef lib`)")
    need.update({f"lib_{c}": p for c, p in corner_views(spec, views_dir).items()})
    return need


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("missing tool OpenROAD-flow-scripts (FLOW_HOME unset or without Makefile)")
    return Path(home)


# --- netlists ----------------------------------------------------------------

def cdl_lines(text):
    """Logical lines of a CDL/SPICE text ('+' continuations joined, comments dropped)."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_pins(text, name):
    for line in cdl_lines(text):
        f = line.split()
        if f[0].upper() == ".SUBCKT" and f[1] == name:
            return f[2:]
    raise FlowError(f"no .SUBCKT {name} in the CDL")


def instance_pins(text, top, master):
    """{instance: {pin: net}} of every `master` instance in subckt `top`."""
    pins = subckt_pins(text, master)
    found, inside = {}, False
    for line in cdl_lines(text):
        f = line.split()
        if f[0].upper() == ".SUBCKT":
            inside = f[1] == top
        elif f[0].upper() == ".ENDS":
            inside = False
        elif inside and f[0][0] in "Xx" and f[-1] == master:
            nets = [n for n in f[1:-1] if "=" not in n]
            if len(nets) != len(pins):
                raise FlowError(f"instance {f[0]} of {master}: {len(nets)} nets for {len(pins)} pins")
            found[f[0][1:]] = dict(zip(pins, nets))
    return found


def design_masters(design_v):
    """The cells of cells/ the design Verilog instantiates, in cells/ order."""
    return [c for c in common.cells() if verilog_instances(design_v, c)]


def vddh_masters(masters):
    """{master: its VDDH pin} for every master whose definition has a power pin
    on supply vddh (the pin's name is the definition's)."""
    out = {}
    for m in masters:
        pin = celldef.load(m).supply_pin(TRACK_SUPPLY)
        if pin is not None:
            out[m] = pin.name
    return out


def check_vddh_pins(cdl_text, vddh):
    """Every instance of every VDDH master (vddh: {master: pin}) in the routed
    netlist has its VDDH pin on net VDDH, and the top cell has a VDDH port.
    Returns {instance: net}; raises on a miss."""
    top_pins = subckt_pins(cdl_text, DESIGN)
    if TRACK_NET not in top_pins:
        raise FlowError(f"routed netlist: {DESIGN} has no {TRACK_NET} port")
    if not vddh:
        raise FlowError(f"routed netlist: the design has no master with a {TRACK_SUPPLY} power pin")
    nets, bad = {}, []
    for master, pin in sorted(vddh.items()):
        found = instance_pins(cdl_text, DESIGN, master)
        if not found:
            raise FlowError(f"routed netlist: no {master} instance in {DESIGN}")
        for inst, pins in sorted(found.items()):
            nets[inst] = pins.get(pin)
            if nets[inst] != TRACK_NET:
                bad.append(f"{inst}({master}).{pin}:{nets[inst]}")
    if bad:
        raise FlowError(f"routed netlist: VDDH pins not on {TRACK_NET}: {' '.join(bad)}")
    return nets


def verilog_instances(text, master):
    """Names of the `master` instances of a structural Verilog text."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    return sorted(re.findall(rf"^\s*{re.escape(master)}\s+(\\\S+|\w+)\s*\(", text, re.M))


def instance_counts(design_v, routed_v):
    """{cell: {"design": n, "routed": n}} for every cell of cells/."""
    return {c: {"design": len(verilog_instances(design_v, c)), "routed": len(verilog_instances(routed_v, c))}
            for c in common.cells()}


def instance_differences(design_v, routed_v):
    """One line per cell of cells/ the design does not instantiate, and per
    master whose routed instance count differs from the design's."""
    bad = []
    for c in common.cells():
        want, got = verilog_instances(design_v, c), verilog_instances(routed_v, c)
        if not want:
            bad.append(f"the design instantiates no {c} (every cell of cells/ belongs in the block)")
        elif len(got) != len(want):
            bad.append(f"routed netlist has {len(got)} {c} ({' '.join(got)}), "
                       f"the design {len(want)} ({' '.join(want)})")
    return bad


# --- VDDH: the hook's Via2 cuts on every VDDH master instance ---------------------

def read_block_gds(gds, masters):
    """(layout, top cell, {master: cell}) of the merged GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return (ly, *block_cells(ly, masters, gds))


def block_cells(ly, masters, where):
    """(top cell, {master: cell}) of a block layout (`where` names it in an error)."""
    top = ly.cell(DESIGN)
    cells = {m: ly.cell(m) for m in masters}
    missing = [m for m, c in cells.items() if c is None]
    if top is None or missing:
        raise FlowError(f"{where}: no {' '.join(([DESIGN] if top is None else []) + missing)} cell")
    return top, cells


def master_rows(top, cells):
    """The instances of the masters (cells: {master: cell}) in `top` by row:
    rows bottom-up, each [(master, instance)] left to right."""
    by_index = {c.cell_index(): m for m, c in cells.items()}
    rows = {}
    for i in top.each_inst():
        if i.cell_index in by_index:
            rows.setdefault(i.bbox().bottom, []).append((by_index[i.cell_index], i))
    return [sorted(rows[y], key=lambda mi: mi[1].bbox().left) for y in sorted(rows)]


def instance_name(inst):
    """The routed instance name the DEF reader stores on a GDS instance (its
    property INSTANCE_NAME_PROPERTY), or the placement when there is none."""
    name = inst.property(INSTANCE_NAME_PROPERTY)
    return str(name) if name is not None else f"@{inst.trans.disp}"


def vddh_tracks(ly, cells, vddh):
    """{master: Region}: each VDDH master's VDDH track in its own coordinates,
    the Metal2 its VDDH pin label sits on (what its LEF pin is, flow/lef.py)."""
    tracks = {}
    for master, pin in sorted(vddh.items()):
        pins, _ = lef.pin_regions(ly, cells[master], [pin])
        if "Metal2" not in pins[pin]:
            raise FlowError(f"{master}: the {pin} label is on no Metal2 track")
        tracks[master] = pins[pin]["Metal2"]
    return tracks


def via_cut_um(via):
    """(width, height) in um of the cut of a via of the platform's tech LEF."""
    path = flow_home() / "platforms" / PLATFORM / "lef" / TECH_LEF
    text = path.read_text(errors="replace")
    m = re.search(rf"^\s*VIA\s+{re.escape(via)}\b(.*?)^\s*END\s+{re.escape(via)}\b", text, re.M | re.S | re.I)
    cut = m and re.search(rf"LAYER\s+{VIA2_NAME}\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", m.group(1))
    if not cut:
        raise FlowError(f"{path}: no VIA {via} with a {VIA2_NAME} RECT")
    x0, y0, x1, y1 = (float(v) for v in cut.groups())
    return x1 - x0, y1 - y0


def vddh_strap(ly, top):
    """Region of the VDDH straps: the top cell's Metal3 shapes the DEF reader
    marked as net VDDH."""
    import klayout.db as kdb
    strap = kdb.Region()
    m3 = ly.find_layer(*METAL3)
    if m3 is not None:
        for sh in top.shapes(m3).each():
            if sh.property(NET_NAME_PROPERTY) == TRACK_NET:
                strap.insert(sh.polygon)
    return strap.merged()


def cut_sites(track_box, strap, cut, dbu):
    """The hook's cut centres on one placed VDDH track (block/post_pdn.tcl's
    rule, the same for every master): on the track's centre line, from
    VDDH_CUT_MARGIN_UM inside its left end, one every VDDH_CUT_PITCH_UM up to
    VDDH_CUT_MARGIN_UM before its right end. Empty when a cut (w, h um) does
    not fit across the track and the strap's width (measured where the strap
    crosses the middle of the track)."""
    import klayout.db as kdb
    nm = lambda um: int(round(um / dbu))
    pitch, margin = nm(VDDH_CUT_PITCH_UM), nm(VDDH_CUT_MARGIN_UM)
    half = nm(cut[1]) // 2
    yc = (track_box.bottom + track_box.top) // 2
    xm = (track_box.left + track_box.right) // 2
    reach = nm(ROW_REACH_UM)
    width = (strap & kdb.Region(kdb.Box(xm - 1, yc - reach, xm + 1, yc + reach))).bbox()
    fits = (not width.empty() and width.bottom <= yc - half and width.top >= yc + half
            and track_box.bottom <= yc - half and track_box.top >= yc + half)
    if not fits:
        return []
    return [(x, yc) for x in range(track_box.left + margin, track_box.right - margin + 1, pitch)]


def instance_cuts(ly, top, area):
    """What carries a Via2 cut onto a placed VDDH track (Region `area`) in the
    top cell: [(instance, None)] for via instances, [(None, shape)] for Via2
    shapes drawn in the top cell itself."""
    import klayout.db as kdb
    v2 = ly.find_layer(*VIA2)
    if v2 is None:
        return []
    found = []
    for inst in top.each_inst():
        child = ly.cell(inst.cell_index)
        if child.is_leaf() and not child.shapes(v2).is_empty() and \
                not kdb.Region(child.begin_shapes_rec(v2)).transformed(inst.trans).interacting(area).is_empty():
            found.append((inst, None))
    for sh in top.shapes(v2).each():
        if not kdb.Region(sh.polygon).interacting(area).is_empty():
            found.append((None, sh))
    return found


def vddh_cut_counts(ly, vddh, cut):
    """For every instance of every VDDH master (vddh: {master: pin}): the
    Via2 cuts that join its VDDH track to the VDDH strap (inside both) against
    its master's full set (cut_sites on the master's track under the strap),
    and the stray Via2 cuts on the track that miss the strap. [{instance,
    master, row, origin_um, full, found, stray}], rows bottom-up."""
    import klayout.db as kdb
    top, cells = block_cells(ly, vddh, "block layout")
    tracks = vddh_tracks(ly, cells, vddh)
    strap = vddh_strap(ly, top)
    v2 = ly.find_layer(*VIA2)
    cuts = kdb.Region(top.begin_shapes_rec(v2)).merged() if v2 is not None else kdb.Region()
    out = []
    for r, row in enumerate(master_rows(top, cells)):
        for master, inst in row:
            track = tracks[master].transformed(inst.trans)
            sites = cut_sites(track.bbox(), strap, cut, ly.dbu)
            on_track = cuts.interacting(track)
            joined = on_track.inside(track & strap)
            out.append({"instance": instance_name(inst), "master": master, "row": r,
                        "origin_um": placement_um(inst, ly.dbu),
                        "full": len(sites), "found": joined.count(),
                        "stray": on_track.count() - joined.count()})
    return out


def cut_differences(counts):
    """One line per VDDH master instance without exactly its full set of
    Via2 cuts onto the strap (or with a stray cut on its track), naming it
    and the counts; a master with an empty full set is one too."""
    bad = []
    for c in counts:
        where = f"{c['instance']} ({c['master']}, row {c['row']}, at {c['origin_um']} um)"
        if c["full"] == 0:
            bad.append(f"{where}: no Via2 site on its VDDH track under the VDDH strap (full set 0; "
                       f"{c['found']} cuts join track and strap, {c['stray']} stray)")
        elif c["found"] != c["full"] or c["stray"]:
            bad.append(f"{where}: {c['found']} of its full set of {c['full']} VDDH Via2 cuts join "
                       f"track and strap" + (f", {c['stray']} stray on the track off the strap" if c["stray"] else ""))
    return bad


def vddh_open_cases(ly, vddh):
    """[(row, master)]: every VDDH master in every row of VDDH masters of the
    block layout."""
    top, cells = block_cells(ly, vddh, "block layout")
    return [(r, m) for r, row in enumerate(master_rows(top, cells)) for m in sorted({m for m, _ in row})]


def remove_cuts(items):
    """Delete what instance_cuts found (or a part of it)."""
    for inst, shape in items:
        (inst or shape).delete()


def placement_um(inst, dbu):
    """An instance's placement (origin of its cell) in um."""
    d = inst.trans.disp
    return [round(d.x * dbu, 3), round(d.y * dbu, 3)]


def track_cuts(ly, top, cells, vddh, inst):
    """(placed VDDH track Region, instance_cuts on it) of one VDDH master
    instance; the cuts sorted left to right."""
    master = next(m for m, c in cells.items() if c.cell_index() == inst.cell_index)
    area = vddh_tracks(ly, {master: cells[master]}, {master: vddh[master]})[master].transformed(inst.trans)
    left = lambda item: (item[0].bbox() if item[0] is not None else item[1].bbox()).left
    return area, sorted(instance_cuts(ly, top, area), key=left)


def open_vddh(ly, top, cells, vddh, row, master):
    """Remove from `top` (a copy of the block's top cell) every Via2 cut from
    the VDDH strap onto the VDDH track of the first (leftmost) instance of
    `master` in row `row` of VDDH masters (track_cuts). Returns (number
    removed, the instance's placement in um)."""
    import klayout.db as kdb
    rows = master_rows(top, cells)
    victim = next((i for m, i in (rows[row] if row < len(rows) else []) if m == master), None)
    if victim is None:
        raise FlowError(f"{top.name}: no {master} in row {row} of VDDH masters ({len(rows)} rows)")
    area, items = track_cuts(ly, top, cells, vddh, victim)
    if not items:
        raise FlowError(f"{top.name}: no Via2 over the VDDH track of row {row}'s first {master} to remove")
    remove_cuts(items)
    v2 = ly.find_layer(*VIA2)
    own = kdb.Region(cells[master].begin_shapes_rec(v2)).transformed(victim.trans)
    if not (kdb.Region(top.begin_shapes_rec(v2)).interacting(area) - own).is_empty():
        raise FlowError(f"{top.name}: Via2 cuts remain on the opened VDDH track")
    return len(items), placement_um(victim, ly.dbu)


def open_copy_name(row, master):
    return f"{DESIGN}_row{row}_{master}"


def vddh_open_batch(layout, cdl_text, vddh, cases, out):
    """One LVS layout and schematic for the VDDH-open copies: side by side
    under OPEN_BATCH_TOP, a copy of the block's top cell per case (row,
    master) named open_copy_name, with that instance's VDDH cuts removed
    (open_vddh), and an unchanged copy named OPEN_BATCH_CLEAN; each copy
    shares the master cells. The schematic holds the routed block's
    subcircuit under each copy's name. A copy below the batch's top connects
    to it only through the substrate, which joins every copy's ground: so each
    copy's subcircuit keeps GROUND_NET as its one port, the block's other
    ports become its inner nets (named as before). Writes out/OPEN_BATCH_TOP
    .gds and .cdl; returns ({case: (cuts removed, placement um)}, gds, cdl)."""
    import klayout.db as kdb
    ly = layout.dup()
    top, cells = block_cells(ly, vddh, "block layout")
    lines = cdl_lines(cdl_text)
    start = next((i for i, ln in enumerate(lines) if ln.split()[0].upper() == ".SUBCKT" and ln.split()[1:2] == [DESIGN]), None)
    end = next((i for i in range(start or 0, len(lines)) if lines[i].upper().startswith(".ENDS")), None)
    if start is None or end is None or GROUND_NET not in lines[start].split()[2:]:
        raise FlowError(f"routed netlist: no .SUBCKT {DESIGN} with a {GROUND_NET} port")
    body = lines[start + 1:end]
    batch = ly.create_cell(OPEN_BATCH_TOP)
    step = top.bbox().width() + int(round(OPEN_BATCH_GAP_UM / ly.dbu))
    found, subckts, calls = {}, [], []
    for k, case in enumerate([None] + list(cases)):
        name = OPEN_BATCH_CLEAN if case is None else open_copy_name(*case)
        copy = ly.create_cell(name)
        copy.copy_shapes(top)
        copy.copy_instances(top)
        if case is not None:
            found[case] = open_vddh(ly, copy, cells, vddh, *case)
        batch.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(kdb.Vector(k * step, 0))))
        subckts.append("\n".join([f".SUBCKT {name} {GROUND_NET}"] + body + [".ENDS"]))
        calls.append(f"Xcopy{k} {GROUND_NET} {name}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds, cdl = out / f"{OPEN_BATCH_TOP}.gds", out / f"{OPEN_BATCH_TOP}.cdl"
    opts = kdb.SaveLayoutOptions()
    opts.add_cell(batch.cell_index())
    tmp = out / f"{OPEN_BATCH_TOP}.tmp.gds"
    ly.write(str(tmp), opts)
    publish(tmp, gds)
    masters_only = lines[:start] + lines[end + 1:]
    write_text(cdl, "\n".join(masters_only + subckts + [f".SUBCKT {OPEN_BATCH_TOP}"] + calls + [".ENDS"]) + "\n")
    return found, gds, cdl


def copy_verdicts(lvsdb, names, reasons):
    """{copy: (matched, reasons)} for the named copies of an LVS batch: a copy
    matches when its circuit pair's status in the lvsdb is Match (or
    MatchWithWarning, as flow/lvs.py counts it) and none of the run's reasons
    (lvs.run's: its compare and extraction errors name their circuit) is an
    error in it; a copy without a circuit pair is an error."""
    import klayout.db as db
    run = db.LayoutVsSchematic()
    run.read(str(lvsdb))
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    pairs = {(cp.first() or cp.second()).name.lower(): cp for cp in run.xref().each_circuit_pair()}
    out = {}
    for name in names:
        cp = pairs.get(name.lower())
        if cp is None:
            raise FlowError(f"{lvsdb}: no circuit {name} in the cross-reference")
        why = [] if cp.status() in good else [f"circuit {name}: {cp.status()}"]
        why += [r for r in reasons if re.search(rf"error in (circuit )?{re.escape(name)}:", r, re.I)]
        out[name] = (not why, why)
    return out


# --- the run -------------------------------------------------------------------

def orfs_make(out, views, settings, masters, vddh):
    """make's command (with block/spec's settings) and environment for ORFS:
    the masters (cells of cells/ in the design) and the VDDH masters with
    their VDDH pin (`master pin` pairs) for block/*.tcl and config.mk."""
    make = [common.tool("make"), "-f", flow_home() / "Makefile", f"DESIGN_CONFIG={BLOCK / 'config.mk'}"]
    make += [f"{k}={v}" for k, v in sorted(settings.items()) if k != "WORK_HOME"]
    env = {
        "WORK_HOME": settings["WORK_HOME"],
        "NUM_CORES": str(NUM_CORES),
        "COSHIFT_LEF": str(views["lef"]),
        "COSHIFT_GDS": " ".join(str(p) for p in views["gds"]),
        "COSHIFT_MASTERS_CDL": str(Path(out) / "masters.cdl"),
        "COSHIFT_MASTERS": " ".join(masters),
        "COSHIFT_VDDH_MASTERS": " ".join(f"{m} {p}" for m, p in sorted(vddh.items())),
        "COSHIFT_VDDH_VIA": VDDH_VIA,
        "COSHIFT_VDDH_CUT_PITCH_UM": num(VDDH_CUT_PITCH_UM),
        "COSHIFT_VDDH_CUT_MARGIN_UM": num(VDDH_CUT_MARGIN_UM),
    }
    return make, env


def orfs_print(make, env, names, log):
    """ORFS's resolved value of each variable (make print-NAME)."""
    p = run(make + [f"print-{n}" for n in names], env=env, log=log, check=False)
    text = Path(log).read_text(errors="replace")
    vals = {m.group(1): m.group(2).strip() for m in re.finditer(r"^(\w+): ?(.*)$", text, re.M)}
    missing = [n for n in names if n not in vals]
    if p.returncode or missing:
        raise FlowError(f"ORFS print-{' print-'.join(missing) or names[0]} failed (log: {log})")
    return {n: vals[n] for n in names}


def orfs(make, env, work, log_dir):
    """Run ORFS to the final GDS and the routed CDL. Returns the results folder.
    On a failure the error names the ORFS step log holding the first [ERROR
    line (or make's own log)."""
    fresh_dir(work)
    paths = orfs_paths(work)
    results = paths["results"]
    for target, log in (("finish", "orfs_finish.log"), (f"{results}/6_final.cdl", "orfs_cdl.log")):
        log = log_dir / log
        if run(make + [target], cwd=work, env=env, log=log, check=False).returncode:
            where, first = log, None
            for step_log in sorted(paths["logs"].glob("*.log"), key=lambda p: p.stat().st_mtime):
                first = next((ln.strip() for ln in step_log.read_text(errors="replace").splitlines()
                              if ln.startswith("[ERROR")), None)
                if first:
                    where = step_log
                    break
            if not first:
                first = next((ln.strip() for ln in log.read_text(errors="replace").splitlines()
                              if ln.startswith(("[ERROR", "Error", "make: ***"))), "no [ERROR] line")
            raise FlowError(f"ORFS {Path(target).name} failed: {first} (log: {where})")
    for name in ("6_final.gds", "6_final.cdl", "6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"ORFS finished without {results / name} (log: {log_dir / 'orfs_finish.log'})")
    return results


def write_text(path, text):
    tmp = Path(str(path) + ".tmp")
    tmp.write_text(text)
    publish(tmp, path)


def build(out, library=None):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    result_path = out / "result.json"
    result_path.unlink(missing_ok=True)
    kit()
    spec = read_spec()
    design_v = (BLOCK / f"{DESIGN}.v").read_text()
    masters = design_masters(design_v)
    vddh = vddh_masters(masters)
    views = inputs(spec, library or default_library(), masters)
    times = {}

    # masters for write_cdl and LVS: kit stdcells, then our cells
    k_cdl = flow_home() / "platforms" / PLATFORM / "cdl" / "sg13g2_stdcell.cdl"
    masters_cdl = out / "masters.cdl"
    write_text(masters_cdl, k_cdl.read_text() + "\n" + "\n".join(p.read_text() for p in views["cdl"]))

    # the SDCs of block/spec: ORFS's (ideal clock) and the sign-off's (propagated)
    sdc = out / f"{DESIGN}.sdc"
    write_text(sdc, sdc_text(spec, propagated=False))
    signoff_sdc = out / f"{DESIGN}_signoff.sdc"
    write_text(signoff_sdc, sdc_text(spec, propagated=True))

    work = out / "orfs"
    settings = dict(orfs_settings(spec, views, sdc), WORK_HOME=str(work))
    make, env = orfs_make(out, views, settings, masters, vddh)
    resolved = orfs_print(make, env, [f"{c.upper()}_LIB_FILES" for c in spec["corners"]],
                          out / "orfs_settings.log")
    settings.update(resolved)

    t = time.monotonic()
    results = orfs(make, env, work, out)
    times["orfs_s"] = round(time.monotonic() - t, 1)

    gds = out / f"{DESIGN}.gds"
    shutil.copyfile(results / "6_final.gds", out / "gds.tmp")
    publish(out / "gds.tmp", gds)
    cdl = out / f"{DESIGN}.cdl"
    write_text(cdl, (results / "6_final.cdl").read_text() + "\n" + masters_cdl.read_text())
    vddh_nets = check_vddh_pins(cdl.read_text(), vddh)
    routed_v = results / "6_final.v"
    routed_text = routed_v.read_text()

    # constraints and timing: OpenSTA, one session per corner; the first corner
    # also reads back the generated SDC and ORFS's final SDC
    t = time.monotonic()
    corners = list(spec["corners"])
    libs = {c: settings[f"{c.upper()}_LIB_FILES"].split() for c in corners}
    constraint_bad, timing, read_back = [], {}, {}
    sdcs = (("input", sdc, False), ("final", results / "6_final.sdc", True))
    for c in corners:
        cases = [(out / "timing" / c, signoff_sdc, results / "6_final.spef")]
        if c == corners[0]:
            cases += [(out / f"sdc_{name}", path, None) for name, path, _ in sdcs]
        found = sta_batch(libs[c], routed_v, cases, out / "sta" / c)
        timing[c] = found[0]
        read_back.update(zip((name for name, _, _ in sdcs), found[1:]))
    for name, path, propagated in sdcs:
        constraint_bad += [f"{name} SDC ({path.name}): {d}" for d in sdc_differences(spec, read_back[name], propagated)]
    for c in corners:
        constraint_bad += [f"sign-off SDC at {c}: {d}" for d in sdc_differences(spec, timing[c], True)]
        constraint_bad += derate_differences(spec, c, timing[c])
    observed = orfs_observed(work)
    constraint_bad += settings_differences(spec, settings, observed, timing)
    times["sta_s"] = round(time.monotonic() - t, 1)

    t = time.monotonic()
    n_drc, drc_by_rule = drc.check_gds(gds, DESIGN, fresh_dir(out / "drc"))
    times["drc_s"] = round(time.monotonic() - t, 1)

    t = time.monotonic()
    lvs_match, lvs_why = lvs.run(DESIGN, gds, cdl, fresh_dir(out / "lvs"))
    times["lvs_s"] = round(time.monotonic() - t, 1)

    # every VDDH master instance holds its full set of Via2 cuts onto the strap
    t = time.monotonic()
    layout = read_block_gds(gds, vddh)[0]
    vddh_cuts = vddh_cut_counts(layout, vddh, via_cut_um(VDDH_VIA))
    times["vddh_cuts_s"] = round(time.monotonic() - t, 1)

    # the VDDH-open copies and a clean control in one LVS run, each its own circuit
    t = time.monotonic()
    cases = vddh_open_cases(layout, vddh)
    opened, open_gds, open_cdl = vddh_open_batch(layout, cdl.read_text(), vddh, cases, fresh_dir(out / "vddh_open"))
    # (the batch as a whole mismatches: only the per-copy verdicts count)
    _, reasons = lvs.run(OPEN_BATCH_TOP, open_gds, open_cdl, out / "vddh_open" / "lvs")
    lvsdb = sorted((out / "vddh_open" / "lvs").glob("*.lvsdb"))[0]
    verdicts = copy_verdicts(lvsdb, [OPEN_BATCH_CLEAN] + [open_copy_name(*c) for c in cases], reasons)
    vddh_open = [{"row": row, "master": master, "origin_um": opened[(row, master)][1],
                  "cuts_removed": opened[(row, master)][0],
                  "lvs_match": verdicts[open_copy_name(row, master)][0],
                  "lvs_reasons": verdicts[open_copy_name(row, master)][1][:4]} for row, master in cases]
    vddh_open_clean = {"lvs_match": verdicts[OPEN_BATCH_CLEAN][0], "reasons": verdicts[OPEN_BATCH_CLEAN][1],
                       "lvsdb": str(lvsdb)}
    times["vddh_open_lvs_s"] = round(time.monotonic() - t, 1)

    keep = ("setup_ws", "setup_tns", "hold_ws", "hold_tns", "max_slew_violations",
            "max_capacitance_violations", "max_fanout_violations", "worst_slew", "worst_load",
            "worst_fanout", "unannotated_drivers", "partially_annotated_drivers", "derate_pin",
            "arrival_max_derated", "arrival_max_underated", "arrival_min_derated",
            "arrival_min_underated", "liberty", "spef", "log")
    result = {
        "design": DESIGN,
        "spec": {k: v for k, v in spec.items()},
        "views": {k: [str(p) for p in v] if isinstance(v, list) else str(v) for k, v in views.items()},
        "flow_settings": settings,
        "flow_observed": observed,
        "constraint_differences": constraint_bad,
        "timing": {c: {k: timing[c][k] for k in keep} for c in corners},
        "timing_failures": timing_failures(spec, timing),
        "masters": masters,
        "vddh_masters": vddh,
        "instances": instance_counts(design_v, routed_text),
        "instance_differences": instance_differences(design_v, routed_text),
        "drc_violations": n_drc,
        "drc_by_rule": drc_by_rule,
        "lvs_match": lvs_match,
        "lvs_mismatches": lvs_why[:20],
        "vddh_open": vddh_open,
        "vddh_open_clean": vddh_open_clean,
        "vddh_cuts": vddh_cuts,
        "vddh_nets": vddh_nets,
        "times": times,
        "num_cores": NUM_CORES,
    }
    write_text(result_path, json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result


def verdict(r):
    """One-line reasons the block is not signed off (empty when it is)."""
    bad = []
    if r["drc_violations"]:
        bad.append(f"DRC {r['drc_violations']} violations {r['drc_by_rule']}")
    if not r["lvs_match"]:
        bad.append("LVS mismatch: " + "; ".join(r["lvs_mismatches"][:4]))
    for v in r["vddh_open"]:
        if v["lvs_match"]:
            bad.append(f"LVS matched a copy with VDDH open on row {v['row']}'s first {v['master']}")
    if not r["vddh_open_clean"]["lvs_match"]:
        bad.append(f"the clean copy in the VDDH-open LVS batch does not match: "
                   f"{'; '.join(r['vddh_open_clean']['reasons'][:4])} ({r['vddh_open_clean']['lvsdb']})")
    bad += cut_differences(r["vddh_cuts"])
    bad += r["instance_differences"]
    bad += [f"constraint: {d}" for d in r["constraint_differences"]]
    bad += [f"timing: {d}" for d in r["timing_failures"]]
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "block"))
    ap.add_argument("--library", default=str(default_library()),
                    help="the library's build folder: views/ (coshift.lef, coshift_<corner>_*.lib), gds/, sch/")
    a = ap.parse_args()
    r = build(a.out, a.library)
    summary = " ".join(f"{c}: setup WNS {t['setup_ws']:.3f} TNS {t['setup_tns']:.3f}, "
                       f"hold WNS {t['hold_ws']:.3f} TNS {t['hold_tns']:.3f} ns;"
                       for c, t in r["timing"].items())
    routed = ", ".join(f"{n['routed']} {c}" for c, n in r["instances"].items())
    print(f"block: DRC {r['drc_violations']}, LVS {'match' if r['lvs_match'] else 'MISMATCH'}, "
          f"VDDH open caught in {sum(not v['lvs_match'] for v in r['vddh_open'])} of "
          f"{len(r['vddh_open'])} copies (row x master), routed {routed}, "
          f"{len(r['constraint_differences'])} constraint differences, {summary} times {r['times']}")
    bad = verdict(r)
    if bad:
        raise FlowError("block not signed off: " + "; ".join(bad))


if __name__ == "__main__":
    main_guard(main)
