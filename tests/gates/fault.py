"""The user's planted fault: a copy of lsup_fb_x1 whose feedback PMOS (MP31) has
its gate moved from the output X to the mirror node MIR (the mirror PMOS's
drain, which the output buffer reads; tests/cases/lsup_fb_x1_lvs_fb_gate_mirror.tcl).

Two gates, each must catch it:
- LVS of the copy against the clean schematic mismatches, naming MP31 and the
  nets MIR and X;
- its VDDH current held after the input rises is higher than the clean cell's.
  The copy's MP31 cuts the diode branch while MIR is still rising, so MIR stalls
  near 2.1 V and the output buffer draws crowbar current; only leakage lifts MIR
  further, over milliseconds (typ: 2.12 V 20 ns after the edge, 2.47 V at 1 us,
  2.73 V at 20 us).  The current is therefore taken HOLD_S after the input edge
  (100 periods of the block's 10 ns clock), not from the operating point, which
  is the state reached after that leakage has done its work.  The clean cell's
  MIR is at its rail within the edge.
The comparison itself is probed just past its limit: the clean current scaled
by 1 + 1.5x and 1 + 0.5x the tolerance must and must not count as a rise."""
import re
from pathlib import Path

import common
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


def _copies(run_dir):
    """(clean CDL, clean GDS, faulted GDS), drawn afresh in run_dir."""
    common.kit()
    run_dir = Path(run_dir)
    cdl = flow_netlist.cdl_in(CELL, run_dir / "sch")
    clean = flow_layout.build(CELL, out=run_dir / "clean")
    edit = run_dir / "fault_edit.tcl"
    edit.write_text(f"source {{{CASE}}}\n")
    fault = flow_layout.build(CELL, edit=edit, out=run_dir / "fault")
    return cdl, clean, fault


def gate_fault_fb_gate_mirror_lvs(run_dir):
    """The clean lsup_fb_x1 matches; the copy with MP31's gate on MIR mismatches,
    with MP31 and the nets MIR and X among the reasons and the log's verdict."""
    cdl, clean, fault = _copies(run_dir)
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


def gate_fault_fb_gate_mirror_static_current(run_dir):
    """At typ and slow, the faulted copy's VDDH current held after A rises is
    above the clean cell's by more than RISE_TOL (both extracted afresh); the
    comparison is probed at 1 + 1.5x and 1 + 0.5x RISE_TOL of the clean value."""
    _, clean, fault = _copies(run_dir)
    run_dir = Path(run_dir)
    nets = {name: flow_pex.extract(CELL, gds, run_dir / f"pex_{name}")
            for name, gds in (("clean", clean), ("fault", fault))}
    for corner in CORNERS:
        got = {name: held_vddh_current(n, corner, run_dir / f"sim_{name}") for name, n in nets.items()}
        (f_held, f_dc), (c_held, c_dc) = got["fault"], got["clean"]
        assert rose(f_held, c_held), (f"{corner}: faulted VDDH current {f_held:.4g} A {HOLD_S:g} s after A "
                                      f"rose is not above the clean {c_held:.4g} A")
        print(f"{corner}: held VDDH current clean {c_held:.4g} A, fault {f_held:.4g} A; "
              f"operating point clean {c_dc:.4g} A, fault {f_dc:.4g} A")
        for k, must in ((1.5, True), (0.5, False)):
            assert rose(c_held * (1 + k * RISE_TOL), c_held) == must, \
                f"{corner}: the clean current x(1 + {k} x {RISE_TOL}) judged {'not ' if must else ''}a rise"
