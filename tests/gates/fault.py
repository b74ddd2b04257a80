"""The user's planted fault: a copy of lsup_fb_x1 whose feedback PMOS (MP31) has
its gate moved from the output X to the mirror node MIR (the mirror PMOS's
drain, which the output buffer reads; tests/cases/lsup_fb_x1_lvs_fb_gate_mirror.tcl:
one Via1 moved, one Metal2 wire added; kit-DRC clean).

Two gates, each must catch it:
- LVS of the copy against the clean schematic mismatches, naming MP31 and the
  nets MIR and X; and the copy differs from the clean layout only by that
  re-wiring (rewiring_problems: Metal1, Via1 and Metal2 only, inside the edit
  region, every label in place), so nothing but the gate connection is caught;
- its VDDH current held after the input rises is higher than the clean cell's.
  The copy's MP31 cuts the diode branch while MIR is still rising, so MIR stalls
  near 2.1 V and the output buffer draws crowbar current; only leakage lifts MIR
  further, over milliseconds (typ: 2.12 V 20 ns after the edge, 2.47 V at 1 us,
  2.73 V at 20 us).  The current is therefore taken HOLD_S after the input edge
  (100 periods of the block's 10 ns clock), not from the operating point, which
  is the state reached after that leakage has done its work.  The clean cell's
  MIR is at its rail within the edge.
The comparison is probed just past its limit by copies that go through the same
simulation and measurement: the clean extracted netlist plus one DC current
source inside the cell drawing 1.5x and 0.5x RISE_TOL of the clean held current
from VDDH to VSS (with_vddh_draw); the first must be judged a rise, the second
not, at each corner.  The region check is probed on copies of the faulted GDS:
one Metal1 grid square just outside the region, one GatPoly square inside it and
one label moved by a grid step must each be reported; the Metal1 square just
inside the region must not."""
import importlib.util
import re
from pathlib import Path

import common
import drc as flow_drc
import layout as flow_layout
import lvs as flow_lvs
import netlist as flow_netlist
import pex as flow_pex
import spice

CELL = "lsup_fb_x1"
CASE = common.ROOT / "tests" / "cases" / f"{CELL}_lvs_fb_gate_mirror.tcl"
CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C")
HOLD_S = 1e-6          # s after the input edge at which the held current is read
EDGE_S = 5e-9          # input edge start (from the settled low state), 1 ns ramp
TMAX_S = 1e-10         # step ceiling: the current at HOLD_S within 0.1 % of a 20 ps run
RISE_TOL = 0.03        # a rise is more than 3 % (the static-current tolerance of report.AGREE)
# what the re-wiring may change: (layer, datatype) of Metal1, Via1, Metal2
M1, VIA1, M2 = flow_drc.L_METALS[0], flow_drc.L_VIAS[0], flow_drc.L_METALS[1]
REWIRE_LAYERS = {M1: "Metal1", VIA1: "Via1", M2: "Metal2"}


def _module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# netlist edits (tests/cases/sim_damage.py) and the one builder of damaged layouts (tests/gates/lvs.py)
damage = _module("sim_damage", common.ROOT / "tests" / "cases" / "sim_damage.py")
lvs_gate = _module("lvs_gate", Path(__file__).resolve().parent / "lvs.py")


def damaged_layouts():
    """The planted fault as (name, cell, case Tcl, params) for lvs.build_copy
    (kit-DRC clean, like every damaged layout)."""
    return [("fb_gate_mirror", CELL, CASE.name, {})]


def _copies(run_dir):
    """(clean CDL, clean GDS, faulted GDS), drawn afresh in run_dir."""
    common.kit()
    run_dir = Path(run_dir)
    cdl = flow_netlist.cdl_in(CELL, run_dir / "sch")
    clean = flow_layout.build(CELL, out=run_dir / "clean")
    (_, cell, tcl, params), = damaged_layouts()
    return cdl, clean, lvs_gate.build_copy(cell, tcl, params, run_dir / "fault")


def _flat(gds):
    """{(layer, datatype): merged Region}, {(layer, datatype): sorted texts} of CELL, flat, in nm."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    assert top is not None, f"{gds} has no cell {CELL}"
    to_nm = db.ICplxTrans(ly.dbu / 0.001)
    shapes, texts = {}, {}
    for li in ly.layer_indexes():
        key = (ly.get_info(li).layer, ly.get_info(li).datatype)
        shapes[key] = db.Region(top.begin_shapes_rec(li)).transformed(to_nm).merged()
        it = top.begin_shapes_rec(li)
        t = []
        while not it.at_end():
            if it.shape().is_text():
                tx = it.shape().text.transformed(to_nm * it.trans())
                t.append((tx.string, tx.x, tx.y))
            it.next()
        texts[key] = sorted(t)
    return shapes, texts


def rewiring_problems(clean, fault):
    """What the faulted layout changes beyond re-wiring: only Metal1, Via1 and
    Metal2 may differ from the clean layout, and only inside the edit region,
    the box around the Via1 cuts taken out and put in grown by a via landing
    (V1.c1); every label stays.  `clean` and `fault` are _flat() results.
    Returns (problems, region)."""
    import klayout.db as db
    (cs, ct), (fs, ft) = clean, fault
    empty = db.Region()
    moved_vias = cs.get(VIA1, empty) ^ fs.get(VIA1, empty)
    if moved_vias.is_empty():
        return ["no Via1 moved"], None
    region = moved_vias.bbox().enlarged(lvs_gate.kit_rule_nm("V1_c1"))
    problems = []
    for key in sorted(set(cs) | set(fs)):
        diff = cs.get(key, empty) ^ fs.get(key, empty)
        if diff.is_empty():
            pass
        elif key not in REWIRE_LAYERS:
            problems.append(f"layer {key[0]}/{key[1]} differs at {diff.bbox()}")
        elif not diff.bbox().inside(region):
            problems.append(f"{REWIRE_LAYERS[key]} differs at {diff.bbox()}, beyond the edit region {region}")
        if ct.get(key, []) != ft.get(key, []):
            gone = sorted(set(ct.get(key, [])) - set(ft.get(key, [])))
            problems.append(f"labels on {key[0]}/{key[1]} differ: {gone[:2]} not in place")
    return problems, region


def _rewiring_probes(fault, region):
    """Copies of the faulted layout (_flat() form) each just past the region
    check: [(name, copy, must be reported)]."""
    import copy
    import klayout.db as db
    g = lvs_gate.kit_rule_nm("grid")
    shapes, texts = fault
    m1, poly = M1, flow_drc.L_POLY
    # a grid square in a corner of the region free of Metal1 and GatPoly in the
    # copy, and one grid step around it
    x, y = next((x, y) for x, y in ((region.right - g, region.bottom), (region.right - g, region.top - g),
                                    (region.left, region.bottom), (region.left, region.top - g))
                if all(shapes.get(k, db.Region()).interacting(db.Region(db.Box(x, y, x + g, y + g).enlarged(g)))
                       .is_empty() for k in (m1, poly)))
    dx = g if x + g == region.right else -g

    def probe(layer, box=None, text_shift=False):
        s, t = dict(shapes), copy.deepcopy(texts)
        if box is not None:
            s[layer] = (s.get(layer, db.Region()) + db.Region(box)).merged()
        if text_shift:
            key = next(k for k, v in t.items() if v)
            name, tx, ty = t[key][0]
            t[key][0] = (name, tx + g, ty)
        return s, t

    inside = db.Box(x, y, x + g, y + g)
    return [("metal1_grid_outside", probe(m1, inside.moved(dx, 0)), True),
            ("gatpoly_inside", probe(poly, inside), True),
            ("label_moved", probe(None, text_shift=True), True),
            ("metal1_grid_inside", probe(m1, inside), False)]


def gate_fault_fb_gate_mirror_lvs(run_dir):
    """The clean lsup_fb_x1 matches; the copy with MP31's gate on MIR mismatches,
    with MP31 and the nets MIR and X among the reasons and the log's verdict;
    and the copy differs from the clean layout only by the re-wiring."""
    cdl, clean, fault = _copies(run_dir)
    clean_flat, fault_flat = _flat(clean), _flat(fault)
    problems, region = rewiring_problems(clean_flat, fault_flat)
    assert not problems, f"faulted {CELL} is more than the re-wired gate: {'; '.join(problems[:4])}"
    wrong = [f"{name}: {'not ' if must else ''}reported"
             for name, probe, must in _rewiring_probes(fault_flat, region)
             if bool(rewiring_problems(clean_flat, probe)[0]) != must]
    assert not wrong, f"the re-wiring check's probes: {'; '.join(wrong)}"
    ok, why = flow_lvs.run(CELL, clean, cdl, Path(run_dir) / "lvs_clean")
    assert ok, f"clean {CELL}: LVS mismatch: {'; '.join(why[:3])}"
    ok, why = flow_lvs.run(CELL, fault, cdl, Path(run_dir) / "lvs_fault")
    assert not ok, f"{CELL} with MP31's gate on MIR: LVS reports a match"
    want = [r"^device \S+ sg13_hv_pmos .* / MP31 ", r"^net MIR \(layout\)", r"^net X \(layout\)",
            r"^log \S+: " + re.escape(flow_lvs.LOG_MISMATCH) + "$"]
    missing = [w for w in want if not any(re.search(w, r) for r in why)]
    assert not missing, f"fault caught without reason {missing[0]!r}: {'; '.join(why[:6])}"


def held_vddh_current(netlist, corner, run_dir):
    """VDDH current (A, drawn from the supply) HOLD_S after the input rises, the
    cell starting from its settled low state; and the operating-point current
    with the input high (the DC state)."""
    c = spice.corner(corner)
    vl, vh = c["vddl"], c["vddh"]
    deck = f"""* {CELL} held VDDH current, {corner}
{spice.header(corner)}.include {Path(netlist).resolve()}
Vvdd vdd 0 {vl}
Vvddh vddh 0 {vh}
Va a 0 PWL(0 0 {EDGE_S} 0 {EDGE_S + 1e-9} {vl})
Xdut a x vdd vddh 0 {CELL}
Cload x 0 5f
Vb b 0 {vl}
Xdc b xdc vdd2 vddh2 0 {CELL}
Vvdd2 vdd2 0 {vl}
Vvddh2 vddh2 0 {vh}
.tran 1p {EDGE_S + HOLD_S + 1e-8} 0 {TMAX_S}
.meas tran held find i(Vvddh) at={EDGE_S + HOLD_S}
.meas tran xheld find v(x) at={EDGE_S + HOLD_S}
.meas tran dc find i(Vvddh2) at=0
.end
"""
    m = spice.simulate(deck, run_dir, name=f"held_{corner}")
    missing = [k for k in ("held", "xheld", "dc") if k not in m]
    assert not missing, f"{netlist} {corner}: measure {missing[0]} failed (log: {Path(run_dir) / f'held_{corner}.log'})"
    assert m["xheld"] > 0.9 * vh, f"{netlist} {corner}: X {m['xheld']:.3f} V is not high after A rose"
    return -m["held"], -m["dc"]


def rose(fault, clean):
    """True when the faulted current exceeds the clean one by more than RISE_TOL."""
    return fault > clean * (1 + RISE_TOL)


def with_vddh_draw(src, dst, amps):
    """Copy of the extracted netlist src with one DC current source inside the
    cell drawing `amps` from VDDH to VSS; nothing else differs."""
    lines = damage._join(Path(src).read_text()).splitlines()
    _, end = damage._top(lines, CELL)
    lines[end:end] = [f"I_probe VDDH VSS DC {amps:.9g}"]
    Path(dst).write_text("\n".join(lines) + "\n")
    return Path(dst)


def gate_fault_fb_gate_mirror_static_current(run_dir):
    """At typ and slow, the faulted copy's VDDH current held after A rises is
    above the clean cell's by more than RISE_TOL (both extracted afresh); the
    clean netlist drawing 1.5x RISE_TOL more must be judged a rise, 0.5x not."""
    _, clean, fault = _copies(run_dir)
    run_dir = Path(run_dir)
    nets = {name: flow_pex.extract(CELL, gds, run_dir / f"pex_{name}")
            for name, gds in (("clean", clean), ("fault", fault))}
    for corner in CORNERS:
        got = {name: held_vddh_current(n, corner, run_dir / f"sim_{name}") for name, n in nets.items()}
        (f_held, f_dc), (c_held, c_dc) = got["fault"], got["clean"]
        print(f"{corner}: held VDDH current clean {c_held:.4g} A, fault {f_held:.4g} A; "
              f"operating point clean {c_dc:.4g} A, fault {f_dc:.4g} A")
        assert rose(f_held, c_held), (f"{corner}: faulted VDDH current {f_held:.4g} A {HOLD_S:g} s after A "
                                      f"rose is not above the clean {c_held:.4g} A")
        for k, must in ((1.5, True), (0.5, False)):
            name = f"draw_{k:g}x_{corner}"
            probe = with_vddh_draw(nets["clean"], run_dir / f"{name}.spice", c_held * k * RISE_TOL)
            p_held, _ = held_vddh_current(probe, corner, run_dir / f"sim_{name}")
            print(f"{corner}: clean + {k:g} x {RISE_TOL} x held current: {p_held:.6g} A")
            assert rose(p_held, c_held) == must, \
                (f"{corner}: the clean netlist drawing {k:g} x {RISE_TOL} of its held current more from VDDH "
                 f"({p_held:.6g} A against {c_held:.6g} A) judged {'not ' if must else ''}a rise")
