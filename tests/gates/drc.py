"""Gates: the kit's KLayout DRC plus flow/drc.py's NWell checks find zero
violations on lsup_cm_x1 in every context `make drc` runs (alone, between kit
cells, flipped, mirrored, stacked between flipped kit rows, 2x3 array, two rows
on a shared VSS rail with one VDDH net), and fail where they must:
  - just past each limit: one spacing (M1.b), one width (M1.a), one enclosure
    (Cnt.d) and NW.b1.nets, each drawn at the rule (passes) and 5 nm past it
    (fails naming that rule and no other), alone, in the row and in the array;
  - the shared-VSS rows with two VDDH nets (NW.b1.nets);
  - the two NWells drawn touching (NW.b1.merged, which the kit deck and
    NW.b1.nets miss), and each kind of merge on its own (ties of two nets,
    1.2 V and 3.3 V PMOS in one well).
Every gate draws the cell afresh from its Tcl source into its own run folder;
a damaged or limit copy is the same script plus edits from tests/cases/
(flow/layout.py --edit)."""
from pathlib import Path

# flow/ is on sys.path (tests/run.py)
import layout as flow_layout
import drc as flow_drc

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
PAST = -5  # nm: one step of the kit's 5 nm grid past each rule


def _gds(run_dir, edit=None, cell=CELL):
    out = Path(run_dir) / ("gds_" + (Path(edit).stem if edit else f"clean_{cell}"))
    return flow_layout.build(cell, edit=edit, out=out)


def _case(name):
    return CASES / f"{CELL}_{name}.tcl"


def _context(run_dir, name):
    """Every cell of cells/, drawn afresh, clean in context `name`."""
    cells = flow_layout.common.cells()
    assert cells, "no cells under cells/"
    for cell in cells:
        total, by_rule = flow_drc.check_context(cell, name, _gds(run_dir, cell=cell),
                                                Path(run_dir) / f"drc_{cell}")
        assert total == 0, f"{cell} {name}: {total} DRC violation(s): {by_rule}"


def _limit_copy(run_dir, offset):
    """lsup_cm_x1 with every LIMIT_EDITS edit at rule + offset nm."""
    edit = Path(run_dir) / f"limits_{'at_rule' if offset == 0 else 'past'}.tcl"
    edit.write_text(f"set EDIT(offset) {offset}\n"
                    + "".join(f"source {{{_case(e)}}}\n" for e in LIMIT_EDITS.values()))
    return _gds(run_dir, edit)


def _limits(run_dir, context):
    """At the rules: no violation; 5 nm past: each rule of LIMIT_EDITS named, no other."""
    run_dir = Path(run_dir)
    at, past = _limit_copy(run_dir, 0), _limit_copy(run_dir, PAST)
    total, by_rule = flow_drc.check_context(CELL, context, at, run_dir / "drc_at_rule")
    assert total == 0, f"{CELL} {context}, edits at the rule: {total} violation(s): {by_rule}"
    total, by_rule = flow_drc.check_context(CELL, context, past, run_dir / "drc_past")
    missing = sorted(r for r in LIMIT_EDITS if by_rule.get(r, 0) < 1)
    extra = sorted(set(by_rule) - set(LIMIT_EDITS))
    assert not missing and not extra, (f"{CELL} {context}, edits {-PAST} nm past the rule: "
                                       f"missing {missing}, unexpected {extra} (got {by_rule})")


def gate_drc_alone(run_dir):
    _context(run_dir, "alone")


def gate_drc_row(run_dir):
    _context(run_dir, "row")


def gate_drc_row_flipped(run_dir):
    _context(run_dir, "row_flipped")


def gate_drc_row_mirrored(run_dir):
    _context(run_dir, "row_mirrored")


def gate_drc_stacked(run_dir):
    _context(run_dir, "stacked")


def gate_drc_array(run_dir):
    _context(run_dir, "array")


def gate_drc_shared_vss(run_dir):
    # 3.3 V NWells of the two rows 0.78 um apart on one VDDH net: NW.b (0.62) holds
    _context(run_dir, "shared_vss")


def gate_drc_shared_vss_two_vddh_caught(run_dir):
    # the same rows with the VDDH tracks not joined: two nets, NW.b1 (1.80) applies,
    # which only NW.b1.nets sees (the kit deck joins the nets through the channels)
    total, by_rule = flow_drc.check_context(CELL, "shared_vss_two_vddh", _gds(run_dir),
                                            Path(run_dir) / "drc")
    assert set(by_rule) == {flow_drc.NW_B1_RULE}, \
        f"shared_vss_two_vddh: expected {flow_drc.NW_B1_RULE} alone, got {by_rule}"


def gate_drc_limits_alone(run_dir):
    _limits(run_dir, "alone")


def gate_drc_limits_row(run_dir):
    _limits(run_dir, "row")


def gate_drc_limits_array(run_dir):
    _limits(run_dir, "array")


def gate_drc_nwell_touch_caught(run_dir):
    run_dir = Path(run_dir)
    touch = _gds(run_dir, _case("drc_nwell_touch"))
    total, by_rule = flow_drc.check_gds(touch, CELL, run_dir / "drc_touch")
    # one merged shape: the kit deck and NW.b1.nets see nothing, NW.b1.merged must
    assert set(by_rule) == {flow_drc.NW_MERGED_RULE}, \
        f"touching NWells: expected {flow_drc.NW_MERGED_RULE} alone, got {by_rule}"
    # each kind on its own: (wells with ties of two nets, wells with 1.2 V and 3.3 V PMOS)
    for case, kinds in (("drc_nwell_touch", (1, 1)), ("drc_nwell_touch_ties", (1, 0)),
                        ("drc_nwell_touch_pmos", (0, 1))):
        gds = touch if case == "drc_nwell_touch" else _gds(run_dir, _case(case))
        got = flow_drc.nwell_merged(flow_drc.nwells(gds, CELL))
        assert got == kinds, f"{case}: (mixed-tie wells, mixed-PMOS wells) {got}, expected {kinds}"
