#!/usr/bin/env python3
"""The one transient bench for coshift's level shifters (ours and the kit's
the kit cell each definition names alike), run through spice.simulate(); its deck
(deck()) is also flow/char.py's, one deck per input-slew index with every load.

The cell's pins come from its definition (cells/CELL/CELL.json: one input, one
output, the power pins and their supplies); the kit's cell is driven through the
definition's kit_cell pin map.

Stimulus: the reference documents' pulse (spice.pulse_source(): 000_*.txt, LC.FIG3:
PULSE(0 V 5n 1n 1n 4n 10n), 50 ns) with V = the input's supply at the corner (VDDL:
1.2 V typ), from an ideal source straight into the input of the "pulse" instance;
and per load two more instances with a linear input ramp, one rising and one
falling at EDGE_START_NS, each from the settled DC state (the transient's operating
point) of the level it leaves.  The bench's load: LOAD_F (5 fF, a plain capacitor
from the output to ground, about the input of four sg13g2_inv_1) on every
instance.  Every instance has its own supplies.

Figures (from two ngspice runs per netlist and corner: the edge pair, and the
pulse instance alone; in one deck the pulse's nine edges would make every
instance take small steps, 4x the time):
  delay_rise/fall  edge instances: input crossing half its supply -> output crossing
                   half its own (an up-shifter at typ: the issue's 0.6 V -> 1.65 V).
  e_<supply>_rise/fall  energy drawn from that supply per input edge: the supply's
                   energy over spice.ENERGY_WINDOW_NS from the edge start, less the
                   settled static current of the state before the input's 50 %
                   point and of the state after it (their operating points); the
                   load's 1/2 C V^2 is in it (flow/char.py's Liberty takes it out).
  i_<supply>_hi/lo static supply current with the input high / low: the edge
                   instances' operating points (settled DC).
  samples          the pulse instance's output voltage 4 ns after every input edge
                   (and before the first one), for the model check and the full-swing check.
  crossings        every crossing of half the output's supply by the pulse
                   instance's output, in time order: [(t, "1" rising / "0" falling)].
The 1 ns 0-100 % edge is a 0.6 ns 20-80 % slew: (BENCH_SLEW_NS, BENCH_LOAD_PF) is an
index point of flow/char.py's tables, so these figures meet the Liberty without
interpolation (char.py writes them from its own deck at that point:
build/char/CORNER.bench.json).  Figures name supplies by the library's supply
(vddl, vddh), not by pin.  Options: the VDDL voltage (the lowest-working-VDDL
sweep) and a mismatch seed (the kit's mos_*_mismatch sections, Monte-Carlo).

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

SLEW_LO, SLEW_HI = 0.2, 0.8            # transition thresholds, fraction of the pin's supply
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)   # 0-100 % ramp time per 20-80 % slew
LOAD_F = spice.PULSE_LOAD_PF * 1e-12
RAMP = spice.PULSE_RAMP_NS * 1e-9                  # the document's 0-100 % edge
BENCH_SLEW_NS = round(spice.PULSE_RAMP_NS / RAMP_PER_SLEW, 6)   # its 20-80 % time
BENCH_LOAD_PF = round(LOAD_F * 1e12, 6)
TSTOP = spice.PULSE_STOP_NS * 1e-9
# pulse input edges: rise at 5, 15, ...; fall at 10, 20, ... (ramp + width = half a period)
HALF_PERIOD = spice.PULSE_PERIOD_NS / 2 * 1e-9
EDGE_TIMES = [spice.PULSE_DELAY_NS * 1e-9 + HALF_PERIOD * k
              for k in range(int((spice.PULSE_STOP_NS - spice.PULSE_DELAY_NS) / (spice.PULSE_PERIOD_NS / 2)))]
SETTLE = 4e-9                                      # sample the output this long after an edge starts
SAMPLE_TIMES = [EDGE_TIMES[0] - 1e-9] + [t + SETTLE for t in EDGE_TIMES]
EDGE_START_NS = 1.0                                # the edge instances' input edge
EDGE_END_NS = EDGE_START_NS + spice.ENERGY_WINDOW_NS   # the end of their energy window
WINDOW = spice.ENERGY_WINDOW_NS * 1e-9             # energy window from the edge start
SLOTS = 2                                          # at most this many of our ngspice runs at once
EDGES = ("rise", "fall")                           # of the input
SUPPLY_NETS = spice.SUPPLIES
PULSE_TAG = "p"                                    # the pulse instance's tag in a deck


def kit_netlist(cdef):
    """The kit's SPICE netlist of the definition's kit_cell library."""
    lib = cdef.kit_cell["library"]
    return kit() / "libs.ref" / lib / "spice" / f"{lib}.spi"


def drives(cdef):
    """Whether this bench can drive the cell: one input, one output."""
    return len(cdef.inputs) == 1 and len(cdef.outputs) == 1


def shifter(cdef):
    """(input pin, output pin) of a one-input, one-output cell: what this bench drives."""
    if not drives(cdef):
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


def supply_sources(cdef, v, tag):
    """One instance's own supply sources (their currents stay apart): (lines,
    {pin: net}); source V<supply><tag> on net <supply><tag>, ground on 0."""
    nets = {p.name: f"{p.supply}{tag}" for p in cdef.powers}
    nets[cdef.ground.name] = "0"
    return [f"V{p.supply}{tag} {p.supply}{tag} 0 {v[p.supply]}" for p in cdef.powers], nets


def the_arc(cdef):
    """The arc of a one-input, one-output cell: (input, output, sense, side)."""
    inp, out = shifter(cdef)
    return next(a for a in cdef.arcs() if a[:2] == (inp, out))


def edge_tag(e, j):
    """Tag of the edge instance with input edge e at load index j: r0, f0, r1, ..."""
    return f"{e[0]}{j}"


def side_sources(cdef, side, v):
    """Sources holding the arc's side inputs (`side`: {pin: 0 or 1}) at their levels."""
    return [f"Vside_{name} side_{name} 0 {val * v[cdef.supply_of(name)]}" for name, val in side.items()]


def wire_instance(d, netlist, subckt, cdef, pins, v, arc, tag, load_pf):
    """Append one instance's own supplies, the instance (input on net a<tag>, side
    inputs on side_<pin>) and its load to deck lines `d`; its output's vector."""
    inp, out, _, side = arc
    sup, nets = supply_sources(cdef, v, tag)
    nets.update({p: f"side_{p}" for p in side})
    nets.update({o.name: f"x{o.name.lower()}{tag}" for o in cdef.outputs})
    nets[inp] = f"a{tag}"
    d.extend(sup)
    d.append(instance(f"dut{tag}", netlist, subckt, pins, nets).rstrip("\n"))
    d.append(f"Cload{tag} {nets[out]} 0 {load_pf}p")
    return f"v({nets[out]})"


def deck(netlist, subckt, cdef, pins, corner_name, vddl=None, seed=None, *, arc=None,
         slew_ns=BENCH_SLEW_NS, loads_pf=(BENCH_LOAD_PF,), pulse=True, name="deck",
         settings=spice.STEP_CONTROL, tail_ns=None):
    """One transient of `subckt` in `netlist` (its ports mapped by `pins`) for
    `arc` (default: the shifter's one arc; side inputs held at their levels):
    per load in loads_pf (pF) a rising-input and a falling-input instance, each
    from its settled DC state, the input ramp (slew_ns 20-80 %) at EDGE_START_NS;
    with `pulse`, one more instance with LOAD_F on the documents' pulse, its
    output written to the wave file of run `name` (spice.read_waves).  Every
    instance has its own supplies.  Measures per edge instance (tag r0, f0, ...):
    delay, tr (20-80 %), xend (output at the window's end), qa (input charge), q
    and i per supply (charge over the window, operating-point current); pulse:
    p_delay_rise/fall (first input rise / fall), p_s<k> (SAMPLE_TIMES).  With
    tail_ns (no pulse): the run goes on to tail_ns after the edge starts
    (spice.TAIL steps, `settings` unused) and measures per edge instance and supply
    ta (the energy drawn from the window's end to tail_ns) and td (from tail_ns / 10
    to tail_ns), each less the static current of the state reached (the other edge
    instance's operating point), subtracted inside ngspice: a .meas integral prints
    6 digits, 33 fJ of the 8.9 nJ that 27 uA draw at 3.3 V over 100 us."""
    inp, out, _, side = arc or the_arc(cdef)
    v = levels(cdef, corner_name, vddl)
    vin, vout = v[cdef.supply_of(inp)], v[cdef.supply_of(out)]
    ramp = slew_ns * RAMP_PER_SLEW
    d = [f"* coshift deck: {subckt} from {netlist}, {inp}->{out}, corner {corner_name}, supplies {v}, "
         f"slew {slew_ns} ns, loads {' '.join(f'{c:g}' for c in loads_pf)} pF"
         + (", pulse" if pulse else "") + (f", seed {seed}" if seed is not None else ""),
         spice.header(corner_name, seed).rstrip("\n"), f'.include "{Path(netlist).resolve()}"']
    d += side_sources(cdef, side, v)
    start = {"rise": 0.0, "fall": vin}
    if loads_pf:
        d += [spice.ramp_source(f"Vin_{e}", f"in_{e}", start[e], vin - start[e], EDGE_START_NS, ramp)
              for e in EDGES]
    meas = []
    t0, t1 = f"{EDGE_START_NS:g}n", f"{EDGE_END_NS:g}n"
    lo, mid, hi = SLEW_LO * vout, 0.5 * vout, SLEW_HI * vout

    def wire(tag, load_pf):
        return wire_instance(d, netlist, subckt, cdef, pins, v, (inp, out, None, side), tag, load_pf)
    for j, load in enumerate(loads_pf):
        for e in EDGES:
            k = edge_tag(e, j)
            # a 0 V source in series with the input: its current is the pin's charge
            d.append(f"Va{k} in_{e} a{k} 0")
            x = wire(k, load)
            meas += [
                f".meas tran delay{k} trig v(in_{e}) val={vin / 2} cross=1 targ {x} val={mid} cross=1",
                f".meas tran tr{k} trig {x} val={lo} cross=1 targ {x} val={hi} cross=1",
                f".meas tran xend{k} find {x} at={t1}",
                f".meas tran qa{k} integ i(va{k}) from={t0} to={t1}"]
            for sup in SUPPLY_NETS:
                if cdef.supply_pin(sup):
                    meas += [f".meas tran q{sup}{k} integ i(v{sup}{k}) from={t0} to={t1}",
                             f".meas tran i{sup}{k} find i(v{sup}{k}) at=0"]
    waves = ()
    stop = EDGE_END_NS if loads_pf else 0.0
    if tail_ns is not None:
        settings, stop = spice.long_transient(spice.TAIL, EDGE_START_NS + tail_ns)
        stop -= spice.STOP_MARGIN_NS
        meas += tail_measures(cdef, v, loads_pf, tail_ns)
    if pulse:
        p = PULSE_TAG
        d.append(spice.pulse_source(f"Vin{p}", f"a{p}", vin))
        x = wire(p, BENCH_LOAD_PF)
        for e, t in zip(EDGES, EDGE_TIMES):
            meas.append(f".meas tran {p}_delay_{e} trig v(a{p}) val={vin / 2} {e}=1 "
                        f"targ {x} val={mid} cross=1 td={ns(t)}")
        meas += [f".meas tran {p}_s{k} find {x} at={ns(t)}" for k, t in enumerate(SAMPLE_TIMES)]
        waves = (pulse_output(cdef, (inp, out)),)
        stop = max(stop, spice.PULSE_STOP_NS)
    d += settings.lines(stop + spice.STOP_MARGIN_NS, waves, spice.wave_file(name))
    return "\n".join(d + meas + [".end", ""])


def tail_measures(cdef, v, loads_pf, tail_ns):
    """deck()'s tail measures (see deck()), times in seconds (ngspice 45's .meas reads
    "at=1e+05n"-style times past the run)."""
    end = (EDGE_START_NS + tail_ns) * 1e-9
    windows = (("ta", EDGE_END_NS * 1e-9), ("td", (EDGE_START_NS + tail_ns / 10) * 1e-9))
    meas = []
    for j in range(len(loads_pf)):
        for e, other in (("rise", "fall"), ("fall", "rise")):
            k, o = edge_tag(e, j), edge_tag(other, j)
            for sup in SUPPLY_NETS:
                if not cdef.supply_pin(sup):
                    continue
                for q, begin in windows:
                    meas += [f".meas tran {q}q{sup}{k} integ i(v{sup}{k}) from={begin:.12g} to={end:.12g}",
                             f".meas tran {q}{sup}{k} param='{v[sup]:.9g}*(-{q}q{sup}{k} + i{sup}{o}*"
                             f"{end - begin:.12g})'"]
    return meas


def tail(m, cdef, j=0):
    """({tail_<supply>_<edge>: J from the window's end to the tail's, tailD_<supply>_<edge>:
    J over its last decade}, missing measure names) of a deck(tail_ns=...) run."""
    figs, missing = {}, []
    for e in EDGES:
        for sup in SUPPLY_NETS:
            if not cdef.supply_pin(sup):
                continue
            for q, key in (("ta", f"tail_{sup}_{e}"), ("td", f"tailD_{sup}_{e}")):
                name = f"{q}{sup}{edge_tag(e, j)}"
                if name in m:
                    figs[key] = m[name]
                else:
                    missing.append(name)
    return figs, missing


def settled(m, cdef, arc, v, j, slew_ns):
    """(figures, missing) of the edge pair at load index j of a deck() run
    (measures `m`), SI units, keyed by input edge: delay_<e>, tr_<e>, xend_<e>,
    cap_<e> (the input's charge over its supply), e_<supply>_<e> (the load's
    1/2 C V^2 included), i_<supply>_lo/hi.  `missing` names each absent measure
    as <measure>_<edge> (delay_rise, q_vddh_fall, ...); a figure needing one is
    left out."""
    inp = arc[0]
    sups = [s for s in SUPPLY_NETS if cdef.supply_pin(s)]
    names = {key: key for key in ("delay", "tr", "xend", "qa")}
    names.update({f"{q}{s}": f"{q}_{s}" for q in "qi" for s in sups})
    missing = [f"{names[key]}_{e}" for key in names for e in EDGES if f"{key}{edge_tag(e, j)}" not in m]
    have = lambda *keys: not any(f"{names[k]}_{e}" in missing for k in keys for e in EDGES)  # noqa: E731
    get = lambda key, e: m[f"{key}{edge_tag(e, j)}"]   # noqa: E731
    r = {}
    t50 = slew_ns * RAMP_PER_SLEW * 1e-9 / 2     # a linear ramp crosses its 50 % point half-way
    for s in sups:
        if not have(f"i{s}"):
            continue
        # ngspice's source current is positive into the + node: a supplying source reads
        # negative; the rising instance starts with the input low, the falling one with it high
        r[f"i_{s}_lo"], r[f"i_{s}_hi"] = -get(f"i{s}", "rise"), -get(f"i{s}", "fall")
        if have(f"q{s}"):
            for e, before, after in (("rise", "lo", "hi"), ("fall", "hi", "lo")):
                static_q = r[f"i_{s}_{before}"] * t50 + r[f"i_{s}_{after}"] * (WINDOW - t50)
                r[f"e_{s}_{e}"] = v[s] * (-get(f"q{s}", e) - static_q)
    for key, fig in (("delay", "delay"), ("tr", "tr"), ("xend", "xend")):
        if have(key):
            for e in EDGES:
                r[f"{fig}_{e}"] = abs(get(key, e)) if key == "tr" else get(key, e)
    if have("qa"):
        # Va's current runs from the stimulus into the pin: charge in is +integ on the rise
        vin = v[cdef.supply_of(inp)]
        r["cap_rise"], r["cap_fall"] = get("qa", "rise") / vin, -get("qa", "fall") / vin
    return r, missing


def pulse_output(cdef, arc):
    """The wave vector of the pulse instance's output (deck(), spice.read_waves)."""
    return f"v(x{arc[1].lower()}{PULSE_TAG})"


# the bench's settled figures (bench.measure(), build/char/CORNER.bench.json)
BENCH_FIGURES = ("delay", "e", "i")


def result(m, waves, cdef, arc, corner_name, v, j=None, edges=None):
    """The bench's result from a deck() run with the pulse (measures `m`, its
    waves) and, with j, the settled figures of the edge pair at load index j of
    the deck run whose measures are `edges` (default `m`); without j, the delays
    from the pulse's first rise and fall.  The supplies, 'missing' (figures not
    measured), 'samples', 'crossings' and the figures (SI units)."""
    inp, out = arc[:2]
    vi, vo = v[cdef.supply_of(inp)], v[cdef.supply_of(out)]
    r = dict(corner=corner_name, vin=vi, vout=vo, **v)
    p = PULSE_TAG
    r["samples"] = [(t, input_level(t), m.get(f"{p}_s{k}")) for k, t in enumerate(SAMPLE_TIMES)]
    r["crossings"] = spice.crossings(waves[pulse_output(cdef, arc)], vo / 2)
    r["missing"] = [f"s{k}" for k in range(len(SAMPLE_TIMES)) if f"{p}_s{k}" not in m]
    if j is None:
        r["missing"] += [f"delay_{e}" for e in EDGES if f"{p}_delay_{e}" not in m]
        r.update({f"delay_{e}": m.get(f"{p}_delay_{e}") for e in EDGES})
        return r
    figs, missing = settled(m if edges is None else edges, cdef, arc, v, j, BENCH_SLEW_NS)
    r["missing"] += [k for k in missing if k.split("_")[0] in ("delay", "q", "i")]
    r.update({k: val for k, val in figs.items() if k.split("_")[0] in BENCH_FIGURES})
    return r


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


def run(netlist, subckt, cdef, pins, corner_name, run_dir, name, vddl=None, seed=None, **kw):
    """deck() through spice.simulate() in a bench slot: (measures, waves)."""
    text = deck(netlist, subckt, cdef, pins, corner_name, vddl, seed, name=name, **kw)
    with _Slot():
        try:
            m = spice.simulate(text, run_dir, name=name)
        except FlowError as e:
            raise FlowError(f"netlist {netlist} at {corner_name}: {e}") from None
    pulse = [pulse_output(cdef, kw.get("arc") or the_arc(cdef))] if kw.get("pulse", True) else []
    return m, spice.read_waves(run_dir, name, pulse) if pulse else {}


def measure(netlist, subckt, cdef, pins, corner_name, run_dir, vddl=None, seed=None):
    """Run the bench on `subckt` of `netlist`, wired by `pins` ({definition pin:
    subckt port}); returns a dict of figures (SI units) plus 'samples':
    [(time, input logic value, output volts)], 'crossings' and the supplies used."""
    tag = "" if vddl is None and seed is None else f"_{vddl}_{seed}"
    name = f"bench_{subckt}_{corner_name}{tag}"
    edges, _ = run(netlist, subckt, cdef, pins, corner_name, run_dir, name, vddl, seed, pulse=False)
    m, waves = run(netlist, subckt, cdef, pins, corner_name, run_dir, f"{name}_pulse", vddl, seed, loads_pf=())
    return result(m, waves, cdef, the_arc(cdef), corner_name, levels(cdef, corner_name, vddl), 0, edges)


def measure_cell(cell, corner_name, run_dir, netlist=None, vddl=None, seed=None, of_kit=False):
    """The bench on one of our cells (its extracted netlist unless `netlist` is
    given) or, with of_kit, on the kit cell its definition compares with."""
    cdef = celldef.load(cell)
    if of_kit:
        return measure(netlist or kit_netlist(cdef), cdef.kit_cell["name"], cdef, cdef.kit_cell["pins"],
                       corner_name, run_dir, vddl, seed)
    return measure(netlist or BUILD / "pex" / f"{cell}.spice", cell, cdef, {p: p for p in cdef.names()},
                   corner_name, run_dir, vddl, seed)


def measure_tail(netlist, subckt, cdef, pins, corner_name, run_dir):
    """The settled edge pair at the bench point run on to spice.TAIL_NS (deck(tail_ns=)):
    (tail() figures, the edge instances' static currents i_<supply>_lo/hi)."""
    name = f"tail_{subckt}_{corner_name}"
    m, _ = run(netlist, subckt, cdef, pins, corner_name, run_dir, name, pulse=False, tail_ns=spice.TAIL_NS)
    figs, missing = tail(m, cdef)
    statics = {k: val for k, val in settled(m, cdef, the_arc(cdef), levels(cdef, corner_name), 0, BENCH_SLEW_NS)[0].items()
               if k.startswith("i_")}
    missing += [f"i_{s}_{st}" for s in SUPPLY_NETS if cdef.supply_pin(s) for st in ("lo", "hi")
                if f"i_{s}_{st}" not in statics]
    if missing:
        raise FlowError(f"tail of {subckt} at {corner_name}: measure {missing[0]} missing "
                        f"(log: {Path(run_dir) / (name + '.log')})")
    return figs, statics


def measure_pulse(netlist, subckt, cdef, pins, corner_name, run_dir, vddl=None, seed=None):
    """One instance on the pulse alone (the Monte-Carlo sample: one drawn cell):
    {'samples', 'crossings', 'missing', 'delay_rise', 'delay_fall' (first input
    rise at 5 ns, first fall at 10 ns), 'vout', ...}."""
    name = f"pulse_{subckt}_{corner_name}_{vddl}_{seed}"
    m, waves = run(netlist, subckt, cdef, pins, corner_name, run_dir, name, vddl, seed, loads_pf=())
    return result(m, waves, cdef, the_arc(cdef), corner_name, levels(cdef, corner_name, vddl))


HOLD_TAG = "h"                                     # the held instance's tag in a deck


def hold_deck(netlist, subckt, cdef, pins, mos, temp, v, edge, hold_ns, seeds=None, circuit="hold.cir"):
    """One instance (the shifter's arc, LOAD_F) at the kit's MOS section `mos`,
    `temp` C, supplies `v`: its input edge `edge` (the bench's 1 ns ramp at
    EDGE_START_NS) from the settled DC state of the level it leaves, then held
    (spice.HOLD steps); measures i<supply>: each supply's current hold_ns after the
    edge starts.  Returns {file name: text}: the deck "hold.sp"; with `seeds` (the
    kit's mismatch sections, one drawn cell per seed) also the circuit file
    `circuit`, which the deck sources once per seed after `setseed N` (the draws of
    `.option seed=N` in a deck of its own: equal on all 80 held samples compared;
    one ngspice start for all, 27 against 44 core-s), measures i<supply>_<seed>."""
    arc = the_arc(cdef)
    inp = arc[0]
    vin = v[cdef.supply_of(inp)]
    start = 0.0 if edge == "rise" else vin
    end = EDGE_START_NS + hold_ns
    d = [f"* coshift hold: {subckt} from {netlist}, {mos}, {temp} C, supplies {v}, input {edge} and held "
         f"{hold_ns:g} ns" + (f", seeds {seeds[0]}..{seeds[-1]}" if seeds else ""),
         spice.models(mos, temp, mismatch=bool(seeds)).rstrip("\n"),
         f'.include "{Path(netlist).resolve()}"']
    d += side_sources(cdef, arc[3], v)
    d.append(spice.ramp_source(f"Vin{HOLD_TAG}", f"a{HOLD_TAG}", start, vin - start, EDGE_START_NS,
                               BENCH_SLEW_NS * RAMP_PER_SLEW))
    wire_instance(d, netlist, subckt, cdef, pins, v, arc, HOLD_TAG, BENCH_LOAD_PF)
    settings, stop = spice.long_transient(spice.HOLD, end)
    tran = settings.lines(stop)
    # the time in seconds: ngspice 45's .meas reads "at=1e+10n" as out of the run
    at = f"at={end * 1e-9:.12g}"
    sups = [sup for sup in SUPPLY_NETS if cdef.supply_pin(sup)]
    if not seeds:
        meas = [f".meas tran i{sup} find i(v{sup}{HOLD_TAG}) {at}" for sup in sups]
        return {"hold.sp": "\n".join(d + tran + meas + [".end", ""])}
    control = [f"* coshift hold: {subckt}, {mos}, input {edge}, held {hold_ns:g} ns, one cell per seed", ".control"]
    for k, seed in enumerate(seeds):
        control += [f"setseed {int(seed)}", f"source {circuit}" if k == 0 else "mc_source",
                    tran[1].lstrip(".")] + [f"meas tran i{sup}_{seed} find i(v{sup}{HOLD_TAG}) {at}" for sup in sups]
    control += ["quit", ".endc", ".end", ""]
    return {"hold.sp": "\n".join(control), circuit: "\n".join(d + tran[:1] + [".end", ""])}


def held(netlist, subckt, cdef, pins, mos, temp, v, edge, hold_ns, run_dir, seeds=None):
    """hold_deck() through spice.simulate() in a bench slot: {supply: current
    drawn, A}; with `seeds`, {seed: {supply: A}}."""
    files = hold_deck(netlist, subckt, cdef, pins, mos, temp, v, edge, hold_ns, seeds)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        if name != "hold.sp":
            (run_dir / name).write_text(text)
    with _Slot():
        m = spice.simulate(files["hold.sp"], run_dir, name="hold")
    sups = [s for s in SUPPLY_NETS if cdef.supply_pin(s)]
    keys = {(seed, s): f"i{s}" + (f"_{seed}" if seed is not None else "") for seed in (seeds or [None]) for s in sups}
    lost = [k for k in keys.values() if k not in m]
    if lost:
        raise FlowError(f"hold of {subckt}: no measure {lost[0]} (log: {run_dir / 'hold.log'})")
    got = {seed: {s: -m[keys[seed, s]] for s in sups} for seed in (seeds or [None])}
    return got if seeds else got[None]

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
