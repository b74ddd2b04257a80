"""Gates: the kit's KLayout DRC plus flow/drc.py's NWell checks find zero
violations on every cell of cells/ in every context `make drc` runs (alone,
between kit cells, flipped, mirrored, stacked between flipped kit rows, 2x3
array, two rows on a shared VSS rail with one VDDH net), and fail where they
must, each placement named by its copy and context:
  - just past each limit: one spacing (M1.b), one width (M1.a), one enclosure
    (Cnt.d) and NW.b1.nets, each drawn at the rule (passes) and 5 nm past it
    (fails naming that rule and no other), alone, in the row and in the array;
  - the shared-VSS rows with two VDDH nets (NW.b1.nets);
  - the substrate tie erased (LU.b) among clean copies: the batch's spacing
    keeps one copy's ties from hiding another's latch-up;
  - the two NWells drawn touching (NW.b1.merged, which the kit deck and
    NW.b1.nets miss), and each kind of merge on its own (ties of two nets,
    1.2 V and 3.3 V PMOS in one well).
Each gate is one batch, one kit-deck run (flow/drc.py check_batch); the clean
copies lie beside the failing ones, so a marker counted in the wrong copy
fails too.  A third batch holds every layout copy the LVS and fault gates
compare or simulate, each of which must be DRC-clean, so that LVS or the
simulation alone catches its damage.
Every gate draws the cells afresh from their Tcl sources into its own run
folder; a damaged or limit copy is the same script plus edits from
tests/cases/ (flow/layout.py --edit)."""
import importlib.util
from pathlib import Path

# flow/ is on sys.path (tests/run.py)
import layout as flow_layout
import drc as flow_drc
import netlist as flow_netlist

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CELL = "lsup_cm_x1"
# rule -> its edit in tests/cases (lsup_cm_x1_<edit>.tcl), which draws the
# rule's dimension at rule + EDIT(offset) nm; the four lie far apart, so one
# copy per side carries all of them
LIMIT_EDITS = {
    "M1.b": "drc_limit_m1_space",
    "M1.a": "drc_limit_m1_width",
    "Cnt.d": "drc_limit_cont_poly_enc",
    flow_drc.NW_B1_RULE: "drc_limit_nwell_space",
}
LIMIT_CONTEXTS = ("alone", "row", "array")
PAST = -5  # nm: one step of the kit's 5 nm grid past each rule
# the damaged-copies gate's own probe: a copy clean but for one rule, 5 nm past it
PROBE_RULE = "M1.b"
# the copy without its substrate tie, and the rule that must find it
NO_TIE, NO_TIE_RULE = "drc_no_substrate_tie", "LU.b"


def _gate_module(name):
    """Another gate file of tests/gates, for the copies it builds."""
    spec = importlib.util.spec_from_file_location(f"gates_{name}", Path(__file__).with_name(f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _gds(run_dir, edit=None, cell=CELL):
    out = Path(run_dir) / ("gds_" + (Path(edit).stem if edit else f"clean_{cell}"))
    return flow_layout.build(cell, edit=edit, out=out)


def _case(name):
    return CASES / f"{CELL}_{name}.tcl"


def _edit_copy(run_dir, name, cases, params=None, cell=CELL):
    """`cell` with the tests/cases files `cases` sourced after its script, the
    parameters set first as Tcl EDIT(key): the wrapper run_dir/name.tcl."""
    edit = Path(run_dir) / f"{name}.tcl"
    edit.write_text("".join(f"set EDIT({k}) {v}\n" for k, v in (params or {}).items())
                    + "".join(f"source {{{c}}}\n" for c in cases))
    return flow_layout.build(cell, edit=edit, out=Path(run_dir) / f"gds_{name}")


def _limit_copy(run_dir, offset):
    """lsup_cm_x1 with every LIMIT_EDITS edit at rule + offset nm."""
    return _edit_copy(run_dir, f"limits_{'at_rule' if offset == 0 else 'past'}",
                      [_case(e) for e in LIMIT_EDITS.values()], {"offset": offset})


def _unexpected(results, expect):
    """One line for every placement whose rules are not exactly `expect`'s
    (an empty set: no violation at all)."""
    bad = []
    for key, want in expect.items():
        total, by_rule = results[key]
        if set(by_rule) != want:
            name, context = key
            got = " ".join(f"{r}={n}" for r, n in sorted(by_rule.items())) or "none"
            bad.append(f"{name} {context}: {total} violation(s) {got}" if not want else
                       f"{name} {context}: expected {' '.join(sorted(want))} and no other rule, got {got}")
    return bad


def gate_drc_contexts(run_dir):
    """One batch: every cell in every clean context (0 violations); the limit
    copies at the rules (0) and 5 nm past (each rule of LIMIT_EDITS, no other)
    alone, in the row and in the array; the shared-VSS rows with two VDDH nets
    (NW.b1.nets alone); the copy without substrate tie among clean copies
    (LU.b alone)."""
    run_dir = Path(run_dir)
    cells = flow_layout.common.cells()
    assert cells, "no cells under cells/"
    clean = {cell: _gds(run_dir, cell=cell) for cell in cells}
    at, past = _limit_copy(run_dir, 0), _limit_copy(run_dir, PAST)
    P = flow_drc.Placement
    placements = [P(cell, cell, clean[cell], ctx) for cell in cells for ctx in flow_drc.CONTEXTS]
    expect = {(p.name, p.context): set() for p in placements}
    # the copy without substrate tie in the middle, clean copies on both sides
    no_tie = P(f"{CELL} without substrate tie", CELL, _gds(run_dir, _case(NO_TIE)), "alone")
    placements.insert(len(placements) // 2, no_tie)
    expect[(no_tie.name, no_tie.context)] = {NO_TIE_RULE}
    for ctx in LIMIT_CONTEXTS:
        for name, gds, want in ((f"{CELL} limit edits at the rules", at, set()),
                                (f"{CELL} limit edits {-PAST} nm past", past, set(LIMIT_EDITS))):
            placements.append(P(name, CELL, gds, ctx))
            expect[(name, ctx)] = want
    # the same rows with the VDDH tracks not joined: two nets, NW.b1 (1.80)
    # applies, which only NW.b1.nets sees (the kit deck joins the nets through
    # the channels)
    two_vddh = P(CELL, CELL, clean.get(CELL) or _gds(run_dir), "shared_vss_two_vddh")
    placements.append(two_vddh)
    expect[(two_vddh.name, two_vddh.context)] = {flow_drc.NW_B1_RULE}
    bad = _unexpected(flow_drc.check_batch(placements, run_dir / "drc"), expect)
    assert not bad, " | ".join(bad)


def gate_drc_nwell_touch_caught(run_dir):
    """One batch: the two NWells drawn touching, and each kind of merge on its
    own (ties of two nets only, 1.2 V and 3.3 V PMOS only): NW.b1.merged and no
    other rule on each (one merged shape: the kit deck and NW.b1.nets see
    nothing), and each copy's wells of each kind counted."""
    run_dir = Path(run_dir)
    # case -> (wells with ties of two nets, wells with 1.2 V and 3.3 V PMOS)
    kinds = {"drc_nwell_touch": (1, 1), "drc_nwell_touch_ties": (1, 0), "drc_nwell_touch_pmos": (0, 1)}
    gds = {case: _gds(run_dir, _case(case)) for case in kinds}
    placements = [flow_drc.Placement(case, CELL, g, "alone") for case, g in gds.items()]
    bad = _unexpected(flow_drc.check_batch(placements, run_dir / "drc"),
                      {(case, "alone"): {flow_drc.NW_MERGED_RULE} for case in kinds})
    for case, want in kinds.items():
        got = tuple(len(w) for w in flow_drc.nwell_merged(flow_drc.nwells(gds[case], CELL)[0]))
        if got != want:
            bad.append(f"{case}: (mixed-tie wells, mixed-PMOS wells) {got}, expected {want}")
    assert not bad, " | ".join(bad)


def _lvs_and_fault_copies(run_dir):
    """Every layout copy the LVS and fault gates compare or simulate, built by
    their one builder (lvs.build_copy) from their lists: [(name, cell, gds)]."""
    run_dir = Path(run_dir)
    lvs, fault = _gate_module("lvs"), _gate_module("fault")
    # the clean cells (the fault gates' reference, the LVS gates' clean run and
    # CDL-only cases)
    copies = [(f"{cell} (clean)", cell, _gds(run_dir, cell=cell)) for cell in sorted({lvs.CELL, fault.CELL})]
    cdl_text = flow_netlist.cdl_in(lvs.CELL, run_dir / "sch").read_text()
    for name, cell, tcl, params in lvs.damaged_layouts(cdl_text) + fault.damaged_layouts():
        label = " ".join([Path(tcl).stem] + [f"{k}={v}" for k, v in params.items()])
        copies.append((f"{name} ({label})", cell, lvs.build_copy(cell, tcl, params, run_dir / f"copy_{name}")))
    return copies


def gate_drc_damaged_copies_clean(run_dir):
    """One batch: every damaged layout copy of the LVS and fault gates alone
    must have 0 violations (kit decks, NW.b1.nets, NW.b1.merged), so that only
    its meant damage differs; each dirty copy is named with its rule counts.
    Probe: lsup_cm_x1 with its M1.b edit 5 nm past the rule in the same batch
    must be reported, for M1.b and no other rule."""
    run_dir = Path(run_dir)
    copies = _lvs_and_fault_copies(run_dir)
    probe = _edit_copy(run_dir, "probe", [_case(LIMIT_EDITS[PROBE_RULE])], {"offset": PAST})
    probe_name = f"{CELL} {LIMIT_EDITS[PROBE_RULE]} {-PAST} nm past (probe)"
    P = flow_drc.Placement
    placements = [P(name, cell, gds, "alone") for name, cell, gds in copies]
    placements.append(P(probe_name, CELL, probe, "alone"))
    results = flow_drc.check_batch(placements, run_dir / "drc")
    probe_bad = _unexpected(results, {(probe_name, "alone"): {PROBE_RULE}})
    assert not probe_bad, f"the probe is not caught as it must be: {probe_bad[0]}"
    bad = _unexpected(results, {(name, "alone"): set() for name, _, _ in copies})
    assert not bad, f"{len(bad)} of {len(copies)} LVS/fault layout copies not DRC-clean: " + " | ".join(bad)
