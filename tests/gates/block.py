"""Gate: coshift_block, placed and routed by OpenROAD, meets block/spec, times
clean, holds every cell of cells/ as often as the design says, signs off with
the kit's decks, and VDDH really reaches every instance of every master with
a VDDH supply pin (flow/block.py). The cells' views, GDS and CDL come from
build/ (`make`), or from the library build folder COSHIFT_LIBRARY names.

One gate runs the flow once (ORFS, DRC, LVS and the VDDH-open LVS batch) and
checks, each with the damaged copies or just-past probes it must catch
(tests/cases/block_damage.py makes them from this run's outputs). The OpenSTA
cases are queued and run in one session per corner (Run.flush), each case
from a clean state; each session runs its first case again at its end and
must give the same files.
- constraints: the generated SDC as OpenSTA reads it, ORFS's final SDC, the
  sign-off SDC of each corner, the flow settings (ABC period, driver, load;
  Liberty files and RC rules per corner) and the derates in force equal
  block/spec (damage: every spec value one step up and down, each SDC command
  missing, three extra constraints, each flow setting one step off, a derate
  one step off measured through a path's arrival);
  (damage, every corner in turn: the corner missing in ORFS and in the
  sign-off, its coshift view swapped for the next corner's, its kit Liberty at
  another operating point, another SPEF; an extra corner);
- timing (OpenSTA on 6_final.v + 6_final.spef, every corner of block/spec):
  setup WNS >= 0 at the setup corner (slow), hold WNS >= 0 at the hold corner
  (fast), no max transition, capacitance or fanout violation and every net
  annotated at every corner (probes: the period, a hold uncertainty and each
  limit 1 ps / 0.1 fF / 1 past the measured worst fails, at it passes; a SPEF
  with one net unannotated fails);
- every cell of cells/ is instantiated in block/coshift_block.v (damage: the
  design without one cell's instances, for each cell), and the routed netlist
  holds as many instances of each master as the design (damage per master:
  one removed, one added);
- every VDDH master instance's VDDH pin is on net VDDH in the routed netlist
  (damage per master: its first instance's VDDH renamed);
- the merged GDS is DRC clean (damage: a clip around the first master
  instance with two Metal2 squares 0.10 um apart, below M2.b 0.21);
- LVS of the merged GDS against the routed netlist matches, and for every row
  of VDDH masters and every master in it, a copy with that master's first
  instance's VDDH Via2 cuts removed mismatches (the copies and an unchanged
  copy side by side in one LVS run, each its own circuit, read per copy; the
  unchanged copy must match);
- every VDDH master instance's VDDH track is joined to the VDDH strap by
  exactly its master's full set of Via2 cuts (the hook's rule on the master's
  VDDH pin geometry, with the cut fitting across the strap's width), and no
  stray Via2 cut sits on the track off the strap (damage, each failing on
  exactly the damaged instance, naming it and the counts: each master's first
  instance with one cut removed and with one cut added half a pitch past its
  first; the instance with the largest set left with one cut; one cut moved
  half its height off the strap; the row-0 strap 10 nm narrower than a cut,
  which fails every instance of the row; the strap exactly as wide as a cut
  passes).
"""
import importlib.util
import math
import re
from pathlib import Path

import block as flow_block  # flow/ is on sys.path (tests/run.py)

common = flow_block.common
_spec = importlib.util.spec_from_file_location("block_damage", common.ROOT / "tests" / "cases" / "block_damage.py")
damage = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(damage)

CLIP_MARGIN_UM = 4.0
DAMAGE_GAP_UM = 0.10
DAMAGE_RULE = "M2.b"  # Metal2 space 0.21
# the strap width probe: a strap this much narrower than a Via2 cut holds none
STRAP_STEP_UM = 0.01
# the limit probes set a limit at the measured worst value rounded up to this
# (the value is read with 9 decimals from 32-bit floats)
AT_LIMIT_RES = 1e-6


def drc_damaged_clip(gds, masters, run_dir):
    """Violations found in a clip of the first (lowest, leftmost) instance of
    our masters and its neighbours with two Metal2 squares 0.10 um apart (M2.b
    is 0.21)."""
    import klayout.db as kdb
    ly, top, cells = flow_block.read_block_gds(gds, masters)
    inst = flow_block.master_rows(top, cells)[0][0][1]
    box = inst.bbox().enlarged(int(CLIP_MARGIN_UM / ly.dbu), int(CLIP_MARGIN_UM / ly.dbu))
    clip_index = ly.clip(top.cell_index(), box)
    clip = ly.cell(clip_index)
    clip.name = "block_clip"
    m2 = ly.layer(*flow_block.METAL2)
    # a free spot of the clip (nothing on Metal2 within 1 um), scanned in a
    # fixed order, gets two Metal2 squares 0.10 um apart
    um = lambda v: int(round(v / ly.dbu))
    metal2 = kdb.Region(clip.begin_shapes_rec(m2))
    spot = None
    step = um(0.5)
    for y in range(box.bottom + um(1.0), box.top - um(2.0), step):
        for x in range(box.left + um(1.0), box.right - um(2.0), step):
            keep_out = kdb.Region(kdb.Box(x - um(1.0), y - um(1.0), x + um(1.7), y + um(1.3)))
            if metal2.interacting(keep_out).is_empty():
                spot = (x, y)
                break
        if spot:
            break
    assert spot, "no free Metal2 spot in the clip for the DRC damage"
    x, y = spot
    clip.shapes(m2).insert(kdb.Box(x, y, x + um(0.3), y + um(0.3)))
    clip.shapes(m2).insert(kdb.Box(x + um(0.3 + DAMAGE_GAP_UM), y, x + um(0.6 + DAMAGE_GAP_UM), y + um(0.3)))
    out = Path(run_dir) / "block_clip.gds"
    opts = kdb.SaveLayoutOptions()
    opts.add_cell(clip_index)
    ly.write(str(out), opts)
    _, by_rule = flow_block.drc.run(out, "block_clip", Path(run_dir) / "drc_damaged")
    # only the damage's own rule counts: the clip's cut edges may break others
    return by_rule.get(DAMAGE_RULE, 0)


class Case:
    """One queued OpenSTA case; `result` is its sta_batch dict after Run.flush()."""

    def __init__(self, out, sdc, spef):
        self.out, self.sdc, self.spef, self.result = out, sdc, spef, None


class Run:
    """The fresh run's inputs to OpenSTA, for the damaged copies and probes.
    Cases are queued (sta, timing) and run by flush(): one OpenSTA session per
    corner, which reads the Liberty files and the netlist once and starts each
    case from a clean state; each session ends by running its first case again,
    which must give the same files (nothing carried over between cases)."""

    def __init__(self, run_dir, r):
        self.dir = Path(run_dir)
        self.spec = flow_block.read_spec()
        self.settings = r["flow_settings"]
        self.results = flow_block.orfs_paths(self.settings["WORK_HOME"])["results"]
        self.netlist = self.results / "6_final.v"
        self.spef = self.results / "6_final.spef"
        self.corners = list(self.spec["corners"])
        self.libs = {c: self.settings[f"{c.upper()}_LIB_FILES"].split() for c in self.corners}
        self.n = 0
        self.queue = {}

    def sta(self, name, sdc_text, corner, spef=None):
        """Queue an OpenSTA case on an SDC text; spef True: this run's SPEF."""
        self.n += 1
        d = self.dir / "cases" / f"{self.n:03d}_{re.sub(r'[^A-Za-z0-9_.+=-]+', '_', name)}"
        d.mkdir(parents=True, exist_ok=True)
        sdc = d / "case.sdc"
        sdc.write_text(sdc_text)
        case = Case(d / corner, sdc, self.spef if spef is True else spef)
        self.queue.setdefault(corner, []).append(case)
        return case

    def timing(self, name, spec, corners=None, spef=True):
        """Queue the one timing routine on a spec copy; returns a function
        giving its verdict (failure lines) once flushed."""
        text = flow_block.sdc_text(spec, propagated=True)
        runs = {c: self.sta(name, text, c, spef) for c in corners or self.corners}
        return lambda: flow_block.timing_failures(spec, {c: k.result for c, k in runs.items()})

    def flush(self, problems):
        for corner, cases in sorted(self.queue.items()):
            first = cases[0]
            again = Case(first.out.with_name(first.out.name + "_again"), first.sdc, first.spef)
            found = flow_block.sta_batch(self.libs[corner], self.netlist,
                                         [(k.out, k.sdc, k.spef) for k in cases + [again]],
                                         self.dir / "cases" / f"session_{corner}")
            for k, r in zip(cases + [again], found):
                k.result = r
            for name in ("result.txt", "sdc_as_read.sdc"):
                if (first.out / name).read_text() != (again.out / name).read_text():
                    problems.append(f"OpenSTA session {corner}: its first case run again at the end "
                                    f"gives another {name} ({first.out}, {again.out})")
        self.queue = {}


def constraint_cases(run, problems):
    """Each damaged SDC copy must differ from block/spec (queued; returns the check)."""
    spec = run.spec
    first = run.corners[0]
    text = flow_block.sdc_text(spec, propagated=False)
    clean = run.sta("clean", text, first)
    cases = [(n, flow_block.sdc_text(s, propagated=False), cmd)
             for n, s, cmd in damage.spec_nudges(spec, run.libs[first])]
    cases += damage.sdc_missing(text) + damage.sdc_extra(text, spec)
    queued = [(name, cmd, run.sta(name, damaged, first)) for name, damaged, cmd in cases]

    def check():
        diffs = flow_block.sdc_differences(spec, clean.result, False)
        if diffs:
            problems.append(f"constraints: the clean SDC differs from block/spec: {diffs[:3]}")
        for name, cmd, case in queued:
            diffs = flow_block.sdc_differences(spec, case.result, False)
            # the damaged command itself must be among the differences
            if not any(cmd in re.split(r"[\s:]+", d)[:2] for d in diffs):
                problems.append(f"constraints: SDC with {name}: no {cmd} difference ({diffs[:2]})")
    return check


def derate_cases(run, problems):
    """The derate measured through a path's arrival must catch a derate one
    step off (the damaged SDC timed like the real one; queued, returns the check)."""
    spec, first = run.spec, run.corners[0]
    queued = [(name, run.sta(name, flow_block.sdc_text(s, propagated=True), first, spef=True))
              for name, s, _ in damage.spec_nudges(spec, run.libs[first]) if name.startswith("derate_")]

    def check():
        for name, case in queued:
            if not flow_block.derate_differences(spec, first, case.result):
                problems.append(f"derates: {name} not seen in the arrival at {case.result['derate_pin']}")
    return check


def other_point_lib(libs, corner):
    """A kit Liberty of the corner's name (FAMILY_<corner>_*.lib) at another
    operating point than the one the corner reads."""
    kit_lib = next(Path(f) for f in libs if not Path(f).name.startswith("coshift_"))
    prefix = kit_lib.name[:kit_lib.name.index(f"_{corner}_") + len(corner) + 2]
    others = [p for p in sorted(kit_lib.parent.glob(prefix + "*.lib"))
              if flow_block.liberty_nominal(p) != flow_block.liberty_nominal(kit_lib)]
    assert others, f"no kit Liberty {prefix}*.lib at another operating point than {kit_lib.name}"
    return str(others[0])


def settings_cases(run, r, problems):
    """Each flow setting one off must differ from block/spec."""
    spec = run.spec
    others = {c: other_point_lib(run.libs[c], c) for c in run.corners}
    timing = r["timing"]
    cases = damage.settings_damages(spec, run.settings, r["flow_observed"], timing, others)
    for name, s, o, t in cases:
        if not flow_block.settings_differences(spec, s, o, t):
            problems.append(f"flow settings: {name} passed")
    return len(cases)


def probe(run, problems, what, kind, spec_at, spec_past, corners=None, spef=True):
    """At the limit the timing verdict is clean; just past it, it names `kind`
    (queued; returns the check)."""
    at = run.timing(f"{what}_at", spec_at, corners, spef)
    past = run.timing(f"{what}_past", spec_past, corners, spef)

    def check():
        if at():
            problems.append(f"timing probe {what}: at the limit it fails: {at()[:2]}")
        if not any(kind in p for p in past()):
            problems.append(f"timing probe {what}: just past the limit no {kind} failure ({past()[:2]})")
    return check


def timing_probes(run, timing, problems):
    """The limit probes (queued; returns the check)."""
    spec = run.spec
    w = damage.with_value
    step = damage.TIME_STEP
    checks = []
    # setup: the period at which the worst setup slack of the setup corners is 0
    setup_corners = [c for c in run.corners if "setup" in spec["corners"][c]["checks"]]
    hold_corners = [c for c in run.corners if "hold" in spec["corners"][c]["checks"]]
    assert setup_corners and hold_corners, "block/spec signs off no setup or no hold corner"
    p0 = spec["clock_period"] - min(timing[c]["setup_ws"] for c in setup_corners)
    checks.append(probe(run, problems, "period", "setup", w(spec, "clock_period", round(p0 + step, 6)),
                        w(spec, "clock_period", round(p0 - step, 6)), setup_corners))
    # hold: an extra hold uncertainty equal to the worst hold slack
    su, hu = spec.get("clock_uncertainty", (0.0, 0.0))
    h0 = hu + min(timing[c]["hold_ws"] for c in hold_corners)
    checks.append(probe(run, problems, "hold_uncertainty", "hold",
                        w(spec, "clock_uncertainty", (su, round(h0 - step, 6))),
                        w(spec, "clock_uncertainty", (su, round(h0 + step, 6))), hold_corners))
    # each limit at the worst value any corner has, and one step below it
    for key, worst, step_, kind in (("max_transition", "worst_slew", step, "max_slew"),
                                    ("max_capacitance", "worst_load", damage.CAP_STEP, "max_capacitance"),
                                    ("max_fanout", "worst_fanout", damage.FANOUT_STEP, "max_fanout")):
        v = max(timing[c][worst] for c in run.corners)
        if isinstance(spec[key], int):
            at, past = int(round(v)), int(round(v)) - step_
        else:
            at = round(math.ceil(v / AT_LIMIT_RES) * AT_LIMIT_RES, 9)
            past = round(at - step_, 9)
        checks.append(probe(run, problems, key, kind, w(spec, key, at), w(spec, key, past)))
    # a SPEF with one net unannotated
    cut = run.dir / "cases" / "spef_unannotated.spef"
    net = damage.spef_unannotated(run.spef, cut)
    unannotated = run.timing("spef_unannotated", spec, spef=cut)

    def check():
        for c in checks:
            c()
        if not any("annotated" in p for p in unannotated()):
            problems.append(f"timing probe SPEF without net {net}: not caught ({unannotated()[:2]})")
    return check


def netlist_cases(run, r, cdl, problems):
    """Every cell of cells/ in the design, each master's count, each VDDH
    master's VDDH pins: the clean netlists pass, each damaged copy fails."""
    design_v = (flow_block.BLOCK / f"{flow_block.DESIGN}.v").read_text()
    routed_v = run.netlist.read_text()
    # (the clean design and routed netlist: verdict's instance_differences)
    for cell in r["masters"]:
        # the design without this cell, the routed netlist as it is
        without = damage.verilog_master_removed(design_v, cell)
        if not any(f"instantiates no {cell} " in d for d in flow_block.instance_differences(without, routed_v)):
            problems.append(f"cell check: the design without {cell} passed")
    for master in r["masters"]:
        for name, fn in (("removed", damage.verilog_instance_removed), ("added", damage.verilog_instance_added)):
            diffs = flow_block.instance_differences(design_v, fn(routed_v, master))
            if not any(f" {master} (" in d for d in diffs):
                problems.append(f"instance count: a routed netlist with one {master} {name} passed")
    # the VDDH pins: each VDDH master's first instance with its VDDH pin off net VDDH
    vddh = r["vddh_masters"]
    nets = flow_block.check_vddh_pins(cdl, vddh)
    for master, pin in sorted(vddh.items()):
        first = sorted(flow_block.instance_pins(cdl, flow_block.DESIGN, master))[0]
        pins = flow_block.subckt_pins(cdl, master)
        damaged = re.sub(rf"^(X{re.escape(first)}(?: \S+){{{pins.index(pin)}}}) {flow_block.TRACK_NET} (.*{re.escape(master)})$",
                         rf"\1 {flow_block.TRACK_NET}_cut \2", cdl, count=1, flags=re.M)
        assert damaged != cdl, f"could not damage {first}'s {pin} in the routed netlist"
        try:
            flow_block.check_vddh_pins(damaged, vddh)
            problems.append(f"VDDH pin check missed {first} ({master}) with {pin} off net {flow_block.TRACK_NET}")
        except common.FlowError as e:
            if first not in str(e):
                problems.append(f"VDDH pin check on {first} ({master}) off VDDH named something else: {e}")
    if len(nets) != sum(n["design"] for m, n in r["instances"].items() if m in vddh):
        problems.append(f"VDDH pins checked on {len(nets)} instances, the design has "
                        f"{sum(n['design'] for m, n in r['instances'].items() if m in vddh)} of {sorted(vddh)}")


def vddh_cut_cases(ly, r, problems):
    """The cut count (flow_block.vddh_cut_counts, cut_differences): the clean
    block passes with every VDDH master instance at its full set; each damaged
    copy fails on exactly the damaged instance, naming it and the counts."""
    vddh = r["vddh_masters"]
    clean = r["vddh_cuts"]
    n_design = sum(n["design"] for m, n in r["instances"].items() if m in vddh)
    if len(clean) != n_design or any(c["full"] <= 0 or c["found"] != c["full"] for c in clean):
        problems.append(f"VDDH cuts: the clean block's counts {clean} (want {n_design} instances, "
                        f"each at a full set > 0)")
        return
    cut = flow_block.via_cut_um(flow_block.VDDH_VIA)
    # the first instance of each master (row 0), and the one with the largest full set
    firsts = {}
    for c in clean:
        firsts.setdefault(c["master"], c)
    largest = max(clean, key=lambda c: (c["full"], -c["row"]))
    cases = []
    for c in firsts.values():
        cases.append((f"{c['instance']} one cut removed", c, c["full"] - 1, 0,
                      damage.vddh_cuts_removed(ly, vddh, c["instance"], 1)))
        cases.append((f"{c['instance']} one cut added", c, c["full"] + 1, 0,
                      damage.vddh_cut_added(ly, vddh, c["instance"])))
    c = largest
    cases.append((f"{c['instance']} all but one of {c['full']} cuts removed", c, 1, 0,
                  damage.vddh_cuts_removed(ly, vddh, c["instance"], c["full"] - 1)))
    c = clean[0]
    cases.append((f"{c['instance']} one cut half off the strap", c, c["full"] - 1, 1,
                  damage.vddh_cut_off_strap(ly, vddh, c["instance"], cut)))
    # the strap over row 0 as wide as a cut (every site still holds one) and
    # 10 nm narrower (no site does: every instance of the row fails)
    row0 = [c for c in clean if c["row"] == 0]
    at_limit = damage.vddh_strap_width(ly, vddh, row0[0]["instance"], cut[1])
    bad = flow_block.cut_differences(flow_block.vddh_cut_counts(at_limit, vddh, cut))
    if bad:
        problems.append(f"VDDH cuts: the row-0 strap as wide as a cut ({cut[1]} um) fails: {bad}")
    narrow = damage.vddh_strap_width(ly, vddh, row0[0]["instance"], round(cut[1] - STRAP_STEP_UM, 3))
    bad = flow_block.cut_differences(flow_block.vddh_cut_counts(narrow, vddh, cut))
    named = sorted(b.split(" ")[0] for b in bad if "full set 0" in b)
    if len(bad) != len(row0) or named != sorted(c["instance"] for c in row0):
        problems.append(f"VDDH cuts: the row-0 strap {STRAP_STEP_UM * 1000:g} nm narrower than a cut: "
                        f"want full set 0 on {sorted(c['instance'] for c in row0)}, got {bad}")
    for name, c, found, stray, damaged in cases:
        bad = flow_block.cut_differences(flow_block.vddh_cut_counts(damaged, vddh, cut))
        want = f"{found} of its full set of {c['full']} "
        if len(bad) != 1 or not bad[0].startswith(f"{c['instance']} (") or want not in bad[0] \
                or (stray and f"{stray} stray" not in bad[0]):
            problems.append(f"VDDH cuts: {name}: want one line naming {c['instance']} with "
                            f"'{want}'{f' and {stray} stray' if stray else ''}, got {bad}")
    return len(cases) + 2


def gate_block_signoff(run_dir):
    common.kit()
    run_dir = Path(run_dir)
    try:
        r = flow_block.build(run_dir / "block")
    except common.FlowError as e:
        raise AssertionError(f"block flow: {e}")
    run = Run(run_dir, r)
    problems = [f"sign-off: {b}" for b in flow_block.verdict(r)]

    # OpenSTA cases: all queued, run in one session per corner, then checked
    checks = [constraint_cases(run, problems), derate_cases(run, problems),
              timing_probes(run, r["timing"], problems)]
    run.flush(problems)
    for check in checks:
        check()
    settings_cases(run, r, problems)
    netlist_cases(run, r, (run_dir / "block" / f"{flow_block.DESIGN}.cdl").read_text(), problems)

    # DRC
    gds = run_dir / "block" / f"{flow_block.DESIGN}.gds"
    n = drc_damaged_clip(gds, r["masters"], run_dir)
    if n == 0:
        problems.append(f"block DRC missed a Metal2 space cut to {DAMAGE_GAP_UM} um ({DAMAGE_RULE}) beside our cell")

    # VDDH cuts: every VDDH master instance's full set
    layout = flow_block.read_block_gds(gds, r["vddh_masters"])[0]
    vddh_cut_cases(layout, r, problems)

    # VDDH open: one copy per row and VDDH master (each must fail LVS, verdict);
    # the block wants two rows or more, each holding every VDDH master
    found = flow_block.vddh_open_cases(layout, r["vddh_masters"])
    rows = sorted({row for row, _ in found})
    want = [(row, m) for row in rows for m in sorted(r["vddh_masters"])]
    got = [(v["row"], v["master"]) for v in r["vddh_open"]]
    if len(rows) < 2 or found != want or got != want:
        problems.append(f"VDDH open: copies for {got}, the layout's rows hold {found}, "
                        f"want {want} (2 rows or more, each with every VDDH master)")
    for v in r["vddh_open"]:
        if v["cuts_removed"] <= 0:
            problems.append(f"VDDH open row {v['row']} {v['master']}: no Via2 removed")
    assert not problems, f"{len(problems)} problem(s): " + "; ".join(problems)
