#!/usr/bin/env python3
"""The one transient bench for coshift's level shifters (ours and the kit's
the kit cell each definition names alike), run through spice.simulate().

The cell's pins come from its definition (cells/CELL/CELL.json: one input, one
output, the power pins and their supplies); the kit's cell is driven through the
definition's kit_cell pin map.

Stimulus: the reference documents' pulse (000_*.txt, LC.FIG3: PULSE(0 V 5n 1n
1n 4n 10n), 50 ns) with V = the input's supply at the corner (VDDL: 1.2 V typ), from an
ideal source straight into the input of the "pulse" instance; and two more
instances with the same 1 ns edge, one rising and one falling at EDGE_START,
each from the settled DC state (the transient's operating point) of the level
it leaves.  Load: LOAD_F (5 fF, a plain capacitor from the output to ground,
about the input of four sg13g2_inv_1).  Every instance has its own supplies.

Figures (all from one ngspice run per netlist and corner):
  delay_rise/fall  edge instances: input crossing half its supply -> output crossing
                   half its own (an up-shifter at typ: the issue's 0.6 V -> 1.65 V).
  e_<supply>_rise/fall  energy drawn from that supply per input edge: the supply's
                   energy over spice.ENERGY_WINDOW_NS from the edge start, less the
                   settled static current of the state before the input's 50 %
                   point and of the state after it (their operating points).
  i_<supply>_hi/lo static supply current with the input high / low: the edge
                   instances' operating points (settled DC).
  samples          the pulse instance's output voltage 4 ns after every input edge
                   (and before the first one), for the model check and the full-swing check.
The 1 ns 0-100 % edge is a 0.6 ns 20-80 % slew: (BENCH_SLEW_NS, BENCH_LOAD_PF) is an
index point of flow/char.py's tables, so these figures meet the Liberty without
interpolation.  Figures name supplies by the library's supply (vddl, vddh), not by pin.
Options: the VDDL voltage (the lowest-working-VDDL sweep) and a mismatch seed
(the kit's mos_*_mismatch sections, Monte-Carlo).

Usage: bench.py CELL [--kit] [--netlist N] [--corner C] [--vddl V] [--seed N] [--model V]
"""
import argparse
import fcntl
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BUILD, FlowError, kit, main_guard  # noqa: E402
import celldef  # noqa: E402
import spice  # noqa: E402

LOAD_F = 5e-15
RAMP = 1e-9                                        # the document's 0-100 % edge
BENCH_SLEW_NS = round(RAMP * 0.6 * 1e9, 6)         # its 20-80 % time
BENCH_LOAD_PF = round(LOAD_F * 1e12, 6)
TSTOP = 50e-9
EDGE_TIMES = [5e-9 + 5e-9 * k for k in range(9)]   # pulse input edges: rise at 5, 15, ...; fall at 10, 20, ...
SETTLE = 4e-9                                      # sample the output this long after an edge starts
SAMPLE_TIMES = [EDGE_TIMES[0] - 1e-9] + [t + SETTLE for t in EDGE_TIMES]
EDGE_START = 5e-9                                  # the edge instances' input edge
WINDOW = spice.ENERGY_WINDOW_NS * 1e-9             # energy window from the edge start
SLOTS = 2                                          # at most this many of our ngspice runs at once
TSTEP, TMAX = "1p", "2p"                           # step and its ceiling: delays and energies within
                                                   # 0.1 % of a 1 ps run (flow/char.py's step is 2 ps too)
EDGES = ("rise", "fall")                           # of the input
SUPPLY_NETS = spice.SUPPLIES


def kit_netlist(cdef):
    """The kit's SPICE netlist of the definition's kit_cell library."""
    lib = cdef.kit_cell["library"]
    return kit() / "libs.ref" / lib / "spice" / f"{lib}.spi"


def shifter(cdef):
    """(input pin, output pin) of a one-input, one-output cell: what this bench drives."""
    if len(cdef.inputs) != 1 or len(cdef.outputs) != 1:
        raise FlowError(f"bench: {cdef.name} has {len(cdef.inputs)} inputs and {len(cdef.outputs)} "
                        f"outputs; the bench drives one input and reads one output")
    return cdef.inputs[0].name, cdef.outputs[0].name


def input_level(t):
    """Logic value the pulse settles to after time t (0 before the first edge)."""
    n = sum(1 for e in EDGE_TIMES if e <= t)
    return n % 2


def subckt_ports(netlist, name):
    """Port names on the .subckt line of `name` (continuation lines joined)."""
    path = Path(netlist)
    if not path.is_file():
        raise FlowError(f"missing netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise FlowError(f"no .subckt {name} in netlist {path}")
    return [p for p in m.group(1).split() if "=" not in p]


def instance(inst, netlist, subckt, pins, nets):
    """An X line calling `subckt` in its own port order; `pins` maps the
    definition's pins to the subckt's port names, `nets` maps pins to deck nets."""
    ports = subckt_ports(netlist, subckt)
    by_port = {pins[r].lower(): nets[r] for r in pins}
    missing = [p for p in ports if p.lower() not in by_port]
    absent = [pins[r] for r in pins if pins[r].lower() not in [p.lower() for p in ports]]
    if missing or absent:
        raise FlowError(f"{netlist}: subckt {subckt} ports {ports} do not match pins "
                        f"{list(pins.values())}")
    return f"X{inst} {' '.join(by_port[p.lower()] for p in ports)} {subckt}\n"


def ns(t):
    return f"{t * 1e9:.6g}n"


def levels(cdef, corner_name, vddl=None):
    """{supply: volts} at a corner, VDDL optionally replaced (the VDDL sweep)."""
    c = spice.corner(corner_name)
    v = {sup: c[sup] for sup in SUPPLY_NETS}
    if vddl is not None:
        v["vddl"] = vddl
    return v


def deck(netlist, subckt, cdef, pins, corner_name, vddl=None, seed=None):
    inp, out = shifter(cdef)
    v = levels(cdef, corner_name, vddl)
    vi, vo = v[cdef.supply_of(inp)], v[cdef.supply_of(out)]
    d = [f"* coshift bench: {subckt} from {netlist}, corner {corner_name}, supplies {v}\n",
         spice.header(corner_name, seed), f'.include "{Path(netlist).resolve()}"\n']
    start = {"pulse": f"PULSE(0 {vi} 5n 1n 1n 4n 10n)",
             "rise": f"PWL(0 0 {ns(EDGE_START)} 0 {ns(EDGE_START + RAMP)} {vi})",
             "fall": f"PWL(0 {vi} {ns(EDGE_START)} {vi} {ns(EDGE_START + RAMP)} 0)"}
    for tag, source in start.items():
        sfx = "" if tag == "pulse" else f"_{tag}"
        n = {p.name: f"{p.supply}{sfx}" for p in cdef.powers}
        n.update({cdef.ground.name: "0", inp: f"a{sfx}", out: f"x{sfx}"})
        d += [f"V{p.supply}{sfx} {p.supply}{sfx} 0 {v[p.supply]}\n" for p in cdef.powers]
        d += [f"Vin{sfx} a{sfx} 0 {source}\n", instance(f"dut{sfx}", netlist, subckt, pins, n),
              f"Cload{sfx} x{sfx} 0 {LOAD_F}\n"]
    d.append(f".tran {TSTEP} {ns(TSTOP)} 0 {TMAX}\n")
    t0, t1 = ns(EDGE_START), ns(EDGE_START + WINDOW)
    for e in EDGES:
        d.append(f".meas tran bm_delay_{e} trig v(a_{e}) val={vi / 2} cross=1 "
                 f"targ v(x_{e}) val={vo / 2} cross=1\n")
        for sup in SUPPLY_NETS:
            d.append(f".meas tran bm_q_{sup}_{e} integ i(V{sup}_{e}) from={t0} to={t1}\n")
            d.append(f".meas tran bm_i_{sup}_{e} find i(V{sup}_{e}) at=0\n")
    for k, t in enumerate(SAMPLE_TIMES):
        d.append(f".meas tran bm_s{k} find v(x) at={ns(t)}\n")
    d.append(".end\n")
    return "".join(d)


class _Slot:
    """Machine-wide limit on concurrent bench ngspice runs (lock files in build/)."""
    def __enter__(self):
        lockdir = BUILD / "locks"
        lockdir.mkdir(parents=True, exist_ok=True)
        while True:
            for i in range(SLOTS):
                f = open(lockdir / f"ngspice_bench.{i}", "w")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    self.f = f
                    return self
                except BlockingIOError:
                    f.close()
            f = open(lockdir / "ngspice_bench.0", "w")
            fcntl.flock(f, fcntl.LOCK_EX)          # block on slot 0 rather than spin
            self.f = f
            return self

    def __exit__(self, *exc):
        self.f.close()


def measure(netlist, subckt, cdef, pins, corner_name, run_dir, vddl=None, seed=None):
    """Run the bench on `subckt` of `netlist`, wired by `pins` ({definition pin:
    subckt port}); returns a dict of figures (SI units) plus 'samples':
    [(time, input logic value, output volts)], and the supplies used."""
    text = deck(netlist, subckt, cdef, pins, corner_name, vddl, seed)
    v = levels(cdef, corner_name, vddl)
    inp, out = shifter(cdef)
    tag = "" if vddl is None and seed is None else f"_{vddl}_{seed}"
    with _Slot():
        try:
            m = spice.simulate(text, run_dir, name=f"bench_{subckt}_{corner_name}{tag}")
        except FlowError as e:
            raise FlowError(f"netlist {netlist} at {corner_name}: {e}") from None
    need = [f"bm_delay_{e}" for e in EDGES] + [f"bm_s{k}" for k in range(len(SAMPLE_TIMES))]
    need += [f"bm_{q}_{s}_{e}" for q in ("q", "i") for s in SUPPLY_NETS for e in EDGES]
    r = dict(corner=corner_name, vin=v[cdef.supply_of(inp)], vout=v[cdef.supply_of(out)], **v,
             missing=[k[3:] for k in need if k not in m])
    r["samples"] = [(t, input_level(t), m.get(f"bm_s{k}")) for k, t in enumerate(SAMPLE_TIMES)]
    if r["missing"]:
        return r
    # ngspice's source current is positive into the + node: a supplying source reads negative.
    t50 = RAMP / 2                      # a linear ramp crosses its 50 % point half-way
    for s in SUPPLY_NETS:
        # the rising instance starts with the input low, the falling one with it high
        r[f"i_{s}_lo"], r[f"i_{s}_hi"] = -m[f"bm_i_{s}_rise"], -m[f"bm_i_{s}_fall"]
        for e, before, after in (("rise", "lo", "hi"), ("fall", "hi", "lo")):
            static_q = r[f"i_{s}_{before}"] * t50 + r[f"i_{s}_{after}"] * (WINDOW - t50)
            r[f"e_{s}_{e}"] = v[s] * (-m[f"bm_q_{s}_{e}"] - static_q)
    for e in EDGES:
        r[f"delay_{e}"] = m[f"bm_delay_{e}"]
    return r


def measure_cell(cell, corner_name, run_dir, netlist=None, vddl=None, seed=None, of_kit=False):
    """The bench on one of our cells (its extracted netlist unless `netlist` is
    given) or, with of_kit, on the kit cell its definition compares with."""
    cdef = celldef.load(cell)
    if of_kit:
        return measure(netlist or kit_netlist(cdef), cdef.kit_cell["name"], cdef, cdef.kit_cell["pins"],
                       corner_name, run_dir, vddl, seed)
    return measure(netlist or BUILD / "pex" / f"{cell}.spice", cell, cdef, {p: p for p in cdef.names()},
                   corner_name, run_dir, vddl, seed)


# The Monte-Carlo deck (flow/report.py): ONE instance of the cell, so a sample is
# one drawn cell, with the pulse input; a functional check, so a coarser step.
MC_TSTEP, MC_TMAX = "10p", "10p"


def measure_pulse(netlist, subckt, cdef, pins, corner_name, run_dir, vddl=None, seed=None):
    """One instance on the pulse alone (the Monte-Carlo sample): {'samples', 'missing',
    'delay_rise', 'delay_fall' (first input rise at 5 ns, first fall at 10 ns), 'vout', ...}."""
    inp, out = shifter(cdef)
    v = levels(cdef, corner_name, vddl)
    vi, vo = v[cdef.supply_of(inp)], v[cdef.supply_of(out)]
    n = {p.name: p.supply for p in cdef.powers}
    n.update({cdef.ground.name: "0", inp: "a", out: "x"})
    d = [f"* coshift Monte-Carlo sample: {subckt} from {netlist}, corner {corner_name}, supplies {v}, seed {seed}\n",
         spice.header(corner_name, seed), f'.include "{Path(netlist).resolve()}"\n']
    d += [f"V{p.supply} {p.supply} 0 {v[p.supply]}\n" for p in cdef.powers]
    d += [f"Vin a 0 PULSE(0 {vi} 5n 1n 1n 4n 10n)\n", instance("dut", netlist, subckt, pins, n),
          f"Cload x 0 {LOAD_F}\n", f".tran {MC_TSTEP} {ns(TSTOP)} 0 {MC_TMAX}\n"]
    for e, t in zip(EDGES, EDGE_TIMES):
        d.append(f".meas tran bm_delay_{e} trig v(a) val={vi / 2} {e}=1 "
                 f"targ v(x) val={vo / 2} cross=1 td={ns(t)}\n")
    d += [f".meas tran bm_s{k} find v(x) at={ns(t)}\n" for k, t in enumerate(SAMPLE_TIMES)]
    d.append(".end\n")
    with _Slot():
        try:
            m = spice.simulate("".join(d), run_dir, name=f"pulse_{subckt}_{corner_name}_{vddl}_{seed}")
        except FlowError as e:
            raise FlowError(f"netlist {netlist} at {corner_name}: {e}") from None
    need = [f"bm_delay_{e}" for e in EDGES] + [f"bm_s{k}" for k in range(len(SAMPLE_TIMES))]
    r = dict(corner=corner_name, vin=vi, vout=vo, **v, missing=[k[3:] for k in need if k not in m])
    r["samples"] = [(t, input_level(t), m.get(f"bm_s{k}")) for k, t in enumerate(SAMPLE_TIMES)]
    for e in EDGES:
        r[f"delay_{e}"] = m.get(f"bm_delay_{e}")
    return r


def main():
    import verilog_model  # the Verilog model's run and check (it imports this module)
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--kit", action="store_true", help="the kit cell the definition compares with")
    ap.add_argument("--netlist", help="default: build/pex/CELL.spice (with --kit: the kit's netlist)")
    ap.add_argument("--corner", default="typ_1p20V_3p30V_25C")
    ap.add_argument("--vddl", type=float)
    ap.add_argument("--seed", type=int, help="Monte-Carlo: mismatch models with this seed")
    ap.add_argument("--model", help="Verilog model file; the module is CELL")
    a = ap.parse_args()
    kit()
    cdef = celldef.load(a.cell)
    inp, out = shifter(cdef)
    name = cdef.kit_cell["name"] if a.kit else a.cell
    d = BUILD / "bench" / f"{name}_{a.corner}"   # kept: deck and log for a look
    r = measure_cell(a.cell, a.corner, d, a.netlist, a.vddl, a.seed, a.kit)
    model = verilog_model.model_run(a.model, a.cell, d, inp, out) if a.model else None
    for k, v in r.items():
        if k != "samples":
            print(f"{k}: {v}")
    for t, ai, vx in r["samples"]:
        print(f"sample t={t * 1e9:.0f}ns {inp}={ai} {out}={vx}")
    if model:
        for t, e, dm in verilog_model.model_delays(model):
            print(f"model: input {e} at {t * 1e9:.1f} ns, output "
                  + (f"{dm * 1e12:.1f} ps later" if dm is not None else "does not follow"))
        bad = verilog_model.check(r, model)
        print("model check: " + ("ok" if not bad else "; ".join(bad)))
        return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main_guard(main) or 0)
